import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import powerup  # noqa: E402
from figures import FigureError  # noqa: E402
from runs import ROOT, inline  # noqa: E402


def run(code, residual_na, vavg=(0.6, 0.9), vdd=1.8, second_na=None):
    values = {f"trim{position}_end": vdd * (code >> position & 1) for position in range(8)}
    if second_na is None:
        second_na = residual_na + (-64 if code >= 128 else 64) * 25.0
    values |= {"window_residual_na": residual_na, "second_residual_na": second_na, "vavg_low": vavg[0], "vavg_high": vavg[1],
               "vbn_at_release": 0.5331, "vbn_end": 0.5336, "vbp_at_release": 0.7995, "vbp_end": 0.7989}
    return values


def test_the_deck_gives_a_ramped_and_a_settled_body():
    bodies = powerup.bodies(inline(os.path.join(ROOT, powerup.DECK)))
    assert powerup.RAMPED in bodies["ramped"] and powerup.SETTLED not in bodies["ramped"]
    assert powerup.SETTLED in bodies["settled"] and powerup.RAMPED not in bodies["settled"]
    assert bodies["ramped"].replace(powerup.RAMPED, powerup.SETTLED) == bodies["settled"]


def test_a_deck_without_its_ramp_parameter_fails():
    with pytest.raises(FigureError, match="ramp"):
        powerup.bodies(["* no parameter here"])


def test_figures_are_ramped_less_settled():
    found = powerup.figures(run(128, 5.0), run(127, 1.5), 1.8)
    assert found["code_difference"] == 1
    assert found["window_residual_na"] == pytest.approx(3.5)
    assert found["lsb_na"] == pytest.approx(25.0)
    assert found["window_residual_lsb"] == pytest.approx(0.14)
    assert found["vbn_error_mv"] == pytest.approx(-0.5)
    assert found["vbp_error_mv"] == pytest.approx(0.6)
    assert powerup.figures(run(124, 0.0), run(128, 0.0), 1.62)["code_difference"] == -4


def test_an_integrator_at_a_rail_is_not_read():
    with pytest.raises(FigureError, match="codes 128 ramped and 127 settled.*ramped run"):
        powerup.figures(run(128, 900.0, vavg=(0.6, 1.75)), run(127, 1.5), 1.8)
    with pytest.raises(FigureError, match="settled"):
        powerup.figures(run(128, 5.0), run(127, -900.0, vavg=(0.05, 0.9)), 1.8)


def test_the_lsb_comes_from_the_second_window_of_the_settled_run():
    # cleared bit 7: the second window is at code 64, where the residual is 64 LSB higher
    assert powerup.lsb_na(-700.0, run(100, -700.0, second_na=900.0), 100) == pytest.approx(25.0)
    assert powerup.lsb_na(50.0, run(130, 50.0, second_na=-1550.0), 130) == pytest.approx(25.0)


def test_a_residual_that_moves_the_wrong_way_gives_no_lsb():
    with pytest.raises(FigureError, match="not positive"):
        powerup.lsb_na(50.0, run(130, 50.0, second_na=1650.0), 130)
