import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model  # noqa: E402
from figures import FigureError, read_values  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")

# TYPED-IN CIRCUIT
GX = 50e-6
IOS = 40e-9
IO = 20e-6
BIAS = 12e-6
CODE = 127
LSB = 27e-9
RESIDUAL = 5e-9
GZ = 16e-6
VCUT = 1.2


def circuit_values():
    """Deck values of an ideal circuit with the constants above."""
    values = {"trim_code": CODE, "residual_ua": RESIDUAL * 1e6, "second_code": CODE + 64,
              "second_ua": (RESIDUAL - 64 * LSB) * 1e6, "cavg_pf": 20.0, "clamp_early": 1.675, "clamp_late": 1.678}
    for level in (0, *model.LEVELS):
        for state, sign in (("high", 1), ("low", -1)):
            name = model.point(level, state)
            ix = sign * GX * model.dc_input(level) + IOS
            iout = math.sqrt((GX * model.dc_input(level)) ** 2 + 1e-14)
            values |= {f"shunt_p_{name}": BIAS - ix, f"shunt_n_{name}": BIAS + ix, f"unit_{name}": (IO + BIAS) / 4,
                       f"iout_{name}": iout, f"vavg_{name}": VCUT - iout / GZ, f"sum_{name}": 0.8}
    return values


def response_rows(vtoi_pole, core_pole):
    rows = []
    for step in range(61):
        frequency = 1e6 * 10 ** (step / 20)
        vtoi = 0.45 / complex(1, frequency / vtoi_pole)
        core = 3e-5 * vtoi / complex(1, frequency / core_pole)
        rows.append([frequency, vtoi.real, vtoi.imag, frequency, core.real, core.imag])
    return rows


HOLD = {"hold_none": 1e-10, "hold_1": 1.8e-7, "hold_2": 3.6e-7, "hold_4": 7.2e-7}


# POSITION CURRENTS
def test_position_current_from_shunts():
    ix, bias = model.position_current({"shunt_p_10_high": 11e-6, "shunt_n_10_high": 13e-6}, "10_high")
    assert ix == pytest.approx(1e-6)
    assert bias == pytest.approx(12e-6)


def test_signal_gain_through_origin():
    assert model.signal_gain(circuit_values()) == pytest.approx(GX)


def test_missing_shunt_fails():
    values = circuit_values()
    del values["shunt_n_30_low"]
    with pytest.raises(FigureError, match="shunt_n_30_low"):
        model.signal_gain(values)


# TRIM
def test_trim_step_from_two_codes():
    assert model.trim_step(127, 5e-9, 191, 5e-9 - 64 * 27e-9) == pytest.approx(27e-9)
    assert model.trim_step(200, 5e-9, 136, 5e-9 + 64 * 27e-9) == pytest.approx(27e-9)


def test_trim_step_must_fall_with_code():
    with pytest.raises(FigureError):
        model.trim_step(127, 5e-9, 191, 6e-9)
    with pytest.raises(FigureError):
        model.trim_step(127, 5e-9, 127, 5e-9)


def test_zero_term_gives_the_residual_back():
    z0 = model.zero_term(CODE, RESIDUAL, LSB, IO, IOS)
    trim = LSB * IO * (CODE - model.CODE_MID + model.DAC_OFFSET_LSB)
    assert (2 * IOS ** 2 + z0 - trim) / IO == pytest.approx(RESIDUAL)


# ZGEN
def test_transconductor_fit():
    gz, vcut = model.transconductor(circuit_values())
    assert gz == pytest.approx(GZ)
    assert vcut == pytest.approx(VCUT)


def test_clamp_must_be_flat():
    assert model.clamp_level(191, 1.675, 1.678, 127) == 1.678
    with pytest.raises(FigureError, match="still moves"):
        model.clamp_level(191, 1.5, 1.678, 127)
    with pytest.raises(FigureError, match="below"):
        model.clamp_level(63, 1.675, 1.678, 127)


# POLES
def test_single_pole_found():
    rows = response_rows(60e6, 1e12)
    frequencies = [row[0] for row in rows]
    magnitudes = [abs(complex(row[1], row[2])) for row in rows]
    assert model.pole_hz(frequencies, magnitudes) == pytest.approx(60e6, rel=0.02)


def test_poles_split():
    vtoi, core = model.poles(response_rows(60e6, 250e6))
    assert vtoi == pytest.approx(60e6, rel=0.02)
    assert core == pytest.approx(250e6, rel=0.02)


def test_poles_need_both_responses():
    rows = [row[:3] for row in response_rows(60e6, 250e6)]
    with pytest.raises(FigureError, match="both responses"):
        model.poles(rows)


def test_pole_beyond_the_sweep_fails():
    rows = response_rows(1e12, 1e12)
    with pytest.raises(FigureError, match="never falls"):
        model.poles(rows)


# PARAMETERS
def test_parameters_of_the_typed_in_circuit():
    params = model.parameters(circuit_values(), HOLD, response_rows(60e6, 250e6))
    assert set(params) == set(model.PARAMETER_NAMES)
    assert params["gx"] == pytest.approx(GX)
    assert params["ios"] == pytest.approx(IOS)
    assert params["io"] == pytest.approx(IO)
    assert params["lsb"] == pytest.approx(LSB)
    assert params["gz"] == pytest.approx(GZ)
    assert params["vclamp"] == 1.678
    assert params["cavg"] == pytest.approx(20e-12)
    assert params["ih4"] == pytest.approx(7.2e-7 - 1e-10)


def test_params_file_round_trip(tmp_path):
    params = model.parameters(circuit_values(), HOLD, response_rows(60e6, 250e6))
    path = tmp_path / "imarc.params"
    model.write_params(path, params)
    lines = path.read_text().splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(model.PARAMETER_NAMES)
    read = read_values(path.read_text())
    for name in model.PARAMETER_NAMES:
        assert read[name] == pytest.approx(params[name], rel=1e-8)


def test_params_file_refuses_gaps(tmp_path):
    params = dict.fromkeys(model.PARAMETER_NAMES, 1.0)
    del params["vsum"]
    with pytest.raises(FigureError, match="vsum"):
        model.write_params(tmp_path / "imarc.params", params)
    params["vsum"] = math.nan
    with pytest.raises(FigureError, match="vsum"):
        model.write_params(tmp_path / "imarc.params", params)


# FIGURES
def test_crest_error_in_percent_of_full_scale():
    assert model.crest_error_pct(3.5e-6, 3.6e-6, full_scale=10e-6) == pytest.approx(1.0)


def test_dc_error_is_the_largest_level():
    transistors = {10: 0.7e-6, 50: 3.5e-6, 100: 7.0e-6}
    found = {10: 0.72e-6, 50: 3.45e-6, 100: 7.01e-6}
    assert model.dc_error_pct(found, transistors, full_scale=10e-6) == pytest.approx(0.5)


def test_dc_error_needs_the_same_levels():
    with pytest.raises(FigureError):
        model.dc_error_pct({10: 1e-6}, {10: 1e-6, 20: 2e-6})


def test_transistor_transfer_combines_chop_states():
    values = circuit_values()
    values["iout_30_high"], values["iout_30_low"] = 2.0e-6, 2.2e-6
    assert model.transistor_transfer(values)[30] == pytest.approx(math.sqrt((4.0 + 4.84) / 2) * 1e-6)


# PROBES
def test_port_index_follows_continuations():
    text = open(os.path.join(CASES, "probe.spice")).read()
    assert model.port_index(text, "imarc_analog", "xcore", "ib_core") == 4
    assert model.port_index(text, "imarc_analog", "xcore", "sum") == 5
    with pytest.raises(FigureError):
        model.port_index(text, "imarc_analog", "xcore", "vref")

