import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic  # noqa: E402

PARAMS = logic.read_params(open(logic.BASE).read())


def residual(params, z0, code, current, bias=None):
    """The model's residual into sum at zero input, in squared-current units."""
    bias = params["ios"] if bias is None else bias
    trim = params["lsb"] * params["io"] * (code - params["code_mid"] + params["dac_offset_lsb"])
    return 2 * (bias ** 2 - current ** 2) + z0 - trim


def test_comments_skipped_and_values_read():
    values = logic.read_params("# test values, z0 = 5\nz0 = 1e-13\n\nio = 2e-05\n")
    assert values == {"z0": 1e-13, "io": 2e-05}


def test_replace_keeps_comments_and_other_lines():
    text = "# z0 = 5 is not read\nz0 = 0\nio = 2e-05\n"
    replaced = logic.replace_params(text, {"z0": -3.25e-11})
    assert replaced.splitlines() == ["# z0 = 5 is not read", "z0 = -3.25e-11", "io = 2e-05"]
    assert logic.read_params(replaced)["z0"] == -3.25e-11


def test_base_file_has_every_model_parameter():
    names = {"step_ns", "gx", "vtoi_pole_hz", "ios", "io", "z0", "lsb", "code_mid", "dac_offset_lsb", "core_pole_hz",
             "cavg", "gz", "vcut", "vclamp", "vsum", "ih1", "ih2", "ih4", "latch_offset"}
    assert set(PARAMS) == names


@pytest.mark.parametrize("ideal", [0.5, 63.9, 64.1, 128.05, 200.5, 255.5])
@pytest.mark.parametrize("zref", [0, 1, 2, 3])
def test_sar_code_is_last_code_with_residual_not_negative(ideal, zref):
    hold = logic.hold_current(PARAMS, zref)
    z0 = logic.loop_zero(PARAMS, ideal, hold)
    code = logic.searched_code(ideal)
    assert residual(PARAMS, z0, code, hold) >= 0
    if code < 255:
        assert residual(PARAMS, z0, code + 1, hold) < 0


def test_code_pins_at_both_ends():
    assert logic.searched_code(-3.5) == 0
    assert logic.searched_code(-0.2) == 0
    assert logic.searched_code(258.5) == 255
    assert logic.searched_code(255.9) == 255


@pytest.mark.parametrize("ideal", [0.5, 64.5, 128.05, 200.5, 258.5])
@pytest.mark.parametrize("zref", [0, 3])
def test_pedestal_is_zero_of_residual(ideal, zref):
    z0 = logic.loop_zero(PARAMS, ideal, logic.hold_current(PARAMS, zref))
    code = logic.searched_code(ideal)
    found = logic.pedestal(PARAMS, z0, code)
    assert found > 0
    assert abs(residual(PARAMS, z0, code, found)) < 1e-9 * PARAMS["lsb"] * PARAMS["io"]
    assert residual(PARAMS, z0, code, found * 1.01) < 0


def test_pedestal_zero_when_residual_never_positive():
    z0 = logic.loop_zero(PARAMS, -3.5, 0.0)
    assert logic.pedestal(PARAMS, z0, 0) == 0.0


def test_pedestal_near_hold_current_for_zero_just_above_mid():
    hold = PARAMS["ih4"]
    z0 = logic.loop_zero(PARAMS, 128.05, hold)
    assert logic.pedestal(PARAMS, z0, 128) == pytest.approx(hold, rel=0.03)


def test_plusargs_carry_case_settings():
    case = {"name": "reset_in_search", "ideal": 170.5, "zref": 2, "reset_cycle": 70}
    z0, arguments = logic.plusargs(case, PARAMS)
    assert arguments[:3] == ["+run=reset_in_search", "+code=170", "+zref=2"]
    assert float(arguments[3].split("=")[1]) == PARAMS["ih2"]
    assert "+reset_cycle=70" in arguments
    assert z0 == logic.loop_zero(PARAMS, 170.5, PARAMS["ih2"])


def test_case_names_unique():
    names = [case["name"] for case in logic.CASES]
    assert len(names) == len(set(names))


def test_figure_needs_exactly_one_line():
    assert logic.figure("FAIL x\nfailures = 3\n", "failures", "log") == 3
    with pytest.raises(logic.BenchError):
        logic.figure("nothing here\n", "failures", "log")
    with pytest.raises(logic.BenchError):
        logic.figure("failures = 1\nfailures = 2\n", "failures", "log")
