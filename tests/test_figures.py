import cmath
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import figures  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


# READING
def test_read_values_takes_meas_and_echo_lines():
    text = "iout_full           =  7.000000e-06 from=  2.1e-04 to=  2.5e-04\ntrim_code = 93\nnoise\n"
    assert figures.read_values(text) == {"iout_full": 7e-6, "trim_code": 93}


def test_failed_measure_is_not_a_number():
    values = figures.read_values("iout_full = failed\n")
    with pytest.raises(figures.FigureError):
        figures.need(values, "iout_full")


def test_missing_value_fails():
    with pytest.raises(figures.FigureError, match="iout_half"):
        figures.function({"iout_full": 7e-6})


# FUNCTION
def test_gain_error_of_a_known_output():
    assert figures.gain_error_pct(7.071068e-6 * 1.03) == pytest.approx(3.0, abs=1e-3)
    assert figures.gain_error_pct(7.071068e-6 * 0.97) == pytest.approx(3.0, abs=1e-3)


def test_half_scale_error_in_percent_of_full_scale():
    assert figures.half_scale_error_pct(7e-6, 3.5e-6) == pytest.approx(0)
    assert figures.half_scale_error_pct(7e-6, 3.57e-6) == pytest.approx(1.0)
    # twice the half-scale output is a 50% error, not 100%
    assert figures.half_scale_error_pct(7e-6, 7e-6) == pytest.approx(50.0)


def test_half_scale_needs_a_positive_full_scale():
    with pytest.raises(figures.FigureError):
        figures.half_scale_error_pct(-7e-6, 3.5e-6)


# LINEARITY
def test_straight_line_has_no_error():
    levels = {level: 1e-7 + 7e-6 * level for level in figures.LINEARITY_LEVELS}
    assert figures.linearity_error_pct(levels) == pytest.approx(0, abs=1e-9)


def test_linearity_error_at_full_scale_is_found():
    levels = {level: 7e-6 * level for level in figures.LINEARITY_LEVELS}
    levels[1.0] *= 0.98
    assert figures.linearity_error_pct(levels) == pytest.approx(2.0)


def test_linearity_line_goes_through_20_and_80_percent():
    # a bent 40% point counts, the 20% and 80% points define the line
    levels = {level: 7e-6 * level for level in figures.LINEARITY_LEVELS}
    levels[0.4] += 7e-8
    assert figures.linearity_error_pct(levels) == pytest.approx(1.0)


def test_linearity_of_a_falling_output_fails():
    levels = {level: 7e-6 * (1 - level) for level in figures.LINEARITY_LEVELS}
    with pytest.raises(figures.FigureError):
        figures.linearity_error_pct(levels)


# MISMATCH
def mismatch_values(at_100=7e-6, at_30=2.1e-6, tag="", **changes):
    """Operating points and settled transient windows that all read at_100 and at_30."""
    levels = {"iout_100_high": at_100, "iout_100_low": at_100, "iout_30_high": at_30, "iout_30_low": at_30,
              "iout_100_early": at_100, "iout_100_late": at_100, "iout_30_early": at_30, "iout_30_late": at_30,
              "ripple_30": 0.02 * at_30}
    values = {name + tag: value for name, value in levels.items()}
    return values | {"trim_code": 93.0, "zero_ua": 1.2, "residual_ua": -0.004} | changes


def test_chop_states_combine_as_rms():
    # 3 and 4 give 3.536, not their mean 3.5 nor the root of the sum of squares 5
    assert figures.chopped(3e-6, 4e-6) == pytest.approx(math.sqrt(12.5) * 1e-6)
    assert figures.chopped(4e-6, 3e-6) == pytest.approx(math.sqrt(12.5) * 1e-6)
    assert figures.chopped(2.1e-6, 2.1e-6) == pytest.approx(2.1e-6)


def test_mismatch_within_and_outside():
    within = figures.mismatch(mismatch_values())
    assert within["error_pct"] == pytest.approx(0, abs=1e-12)
    assert within["within"] == 1.0
    outside = figures.mismatch(mismatch_values(at_30=2.1e-6 + 0.15e-6))
    assert outside["error_pct"] == pytest.approx(100 * 0.15 / 7)
    assert outside["within"] == 0.0
    below = figures.mismatch(mismatch_values(at_30=2.1e-6 - 0.15e-6))
    assert below["error_pct"] == pytest.approx(100 * 0.15 / 7)
    # the 30% output is compared with 0.3 of the full-scale output, not the other way round
    assert figures.mismatch_error_pct(7e-6, 2.1e-6) > 100


def test_mismatch_reads_the_transient_not_the_operating_points():
    # one state on the clamp at 30% FS: the combination misses by 2.84% FS, the running loop reads 1.13% FS
    values = mismatch_values(iout_100_high=7.3825e-6, iout_100_low=4.8568e-6, iout_30_high=2.9022e-6,
                             iout_30_low=5e-12, iout_100_early=6.2436e-6, iout_100_late=6.2434e-6,
                             iout_30_early=1.9440e-6, iout_30_late=1.9436e-6)
    found = figures.mismatch(values)
    assert found["error_pct"] == pytest.approx(100 * (1.9436 - 0.3 * 6.2434) / 6.2434)
    assert found["error_pct"] == pytest.approx(1.13, abs=0.01)
    assert found["within"] == 1.0
    assert found["combined_error_pct"] == pytest.approx(2.84, abs=0.01)


def test_combination_of_unequal_chop_states_in_both_orders():
    # the mean of 1.9 and 2.3 uA is exactly 0.3 times the full scale, their RMS is 0.136% FS above it
    expected = 100 * (math.sqrt((1.9e-6 ** 2 + 2.3e-6 ** 2) / 2) - 2.1e-6) / 7e-6
    for high, low in ((1.9e-6, 2.3e-6), (2.3e-6, 1.9e-6)):
        found = figures.combined_error_pct(mismatch_values(iout_30_high=high, iout_30_low=low))
        assert found == pytest.approx(expected)
        assert found == pytest.approx(0.1357, abs=1e-4)
    for high, low in ((6.5e-6, 7.5e-6), (7.5e-6, 6.5e-6)):
        full = math.sqrt((6.5e-6 ** 2 + 7.5e-6 ** 2) / 2)
        found = figures.combined_error_pct(mismatch_values(iout_100_high=high, iout_100_low=low))
        assert found == pytest.approx(100 * abs(2.1e-6 - 0.3 * full) / full)


def test_window_change_in_percent_of_full_scale_at_either_level():
    # 3.5 nA between the windows is 0.05% of a 7 uA full scale, at either level and in either direction
    for change in (3.5e-9, -3.5e-9):
        for name in ("iout_100_early", "iout_30_early"):
            values = mismatch_values()
            values[name] += change
            error, found = figures.settled_error_pct(values)
            assert found == pytest.approx(0.05)
            assert error == pytest.approx(0, abs=1e-12)
    # the larger change is kept, whichever level has it
    for at_100, at_30 in ((2e-9, 5e-9), (5e-9, 2e-9)):
        values = mismatch_values(iout_100_early=7e-6 + at_100, iout_30_early=2.1e-6 + at_30)
        assert figures.settled_error_pct(values)[1] == pytest.approx(100 * 5e-9 / 7e-6)


def test_unsettled_windows_fail():
    # the tolerance is 0.1% FS, 7 nA on a 7 uA full scale
    for name in ("iout_100_early", "iout_30_early"):
        for change in (7.7e-9, -7.7e-9):
            values = mismatch_values()
            values[name] += change
            with pytest.raises(figures.FigureError, match="not settled"):
                figures.mismatch(values)
            values[name] -= change * 0.2
            assert figures.mismatch(values)["window_change_pct"] == pytest.approx(0.088)


def test_ripple_in_percent_of_the_30pct_reading():
    assert figures.ripple_pct(mismatch_values(ripple_30=0.042e-6)) == pytest.approx(2.0)
    # taken on the 30% reading, not on the full scale
    assert figures.mismatch(mismatch_values(ripple_30=0.021e-6))["ripple_pct"] == pytest.approx(1.0)
    with pytest.raises(figures.FigureError, match="ripple"):
        figures.ripple_pct(mismatch_values(ripple_30=-1e-9))
    with pytest.raises(figures.FigureError):
        figures.ripple_pct(mismatch_values(iout_30_late=0.0))


def test_common_mode_drift_takes_the_worse_drift():
    both = mismatch_values(tag="_down") | mismatch_values(tag="_up")
    for down, up in ((2.1e-6 + 0.035e-6, 2.1e-6 - 0.07e-6), (2.1e-6 - 0.07e-6, 2.1e-6 + 0.035e-6)):
        values = both | {"iout_30_early_down": down, "iout_30_late_down": down,
                         "iout_30_early_up": up, "iout_30_late_up": up}
        found = figures.common_mode_drift(values)
        assert found["error_pct"] == pytest.approx(1.0)
        assert sorted((found["error_down_pct"], found["error_up_pct"])) == pytest.approx([0.5, 1.0])
        assert found["trim_code"] == 93


def test_common_mode_drift_needs_both_drifts_settled():
    both = mismatch_values(tag="_down") | mismatch_values(tag="_up")
    for tag in ("_down", "_up"):
        values = dict(both)
        del values[f"iout_30_late{tag}"]
        with pytest.raises(figures.FigureError, match=f"iout_30_late{tag}"):
            figures.common_mode_drift(values)
        values = both | {f"iout_100_early{tag}": 7.1e-6}
        with pytest.raises(figures.FigureError, match="not settled"):
            figures.common_mode_drift(values)
    with pytest.raises(figures.FigureError):
        figures.common_mode_drift(mismatch_values())


def test_search_gives_the_trim_figures_only():
    assert figures.search({"trim_code": 130.0, "zero_ua": 0.3, "residual_ua": 0.01}) == {
        "trim_code": 130.0, "zero_ua": 0.3, "residual_ua": 0.01, "pinned": 0.0}
    with pytest.raises(figures.FigureError, match="trim code"):
        figures.search({"trim_code": 130.5, "zero_ua": 0.3, "residual_ua": 0.01})
    with pytest.raises(figures.FigureError, match="residual_ua"):
        figures.search({"trim_code": 130.0, "zero_ua": 0.3})


def test_mismatch_passes_the_trim_figures():
    found = figures.mismatch(mismatch_values())
    assert (found["trim_code"], found["zero_ua"], found["residual_ua"], found["pinned"]) == (93, 1.2, -0.004, 0.0)


def test_codes_at_either_end_are_pinned():
    for code, pinned in ((0, 1.0), (1, 0.0), (128, 0.0), (254, 0.0), (255, 1.0)):
        assert figures.trim_figures(mismatch_values(trim_code=float(code)))["pinned"] == pinned


def test_code_out_of_range_or_fractional_fails():
    for code in (256.0, -1.0, 93.5):
        with pytest.raises(figures.FigureError, match="trim code"):
            figures.trim_figures(mismatch_values(trim_code=code))


def test_mismatch_needs_every_value():
    for name in ("iout_100_high", "iout_100_low", "iout_30_high", "iout_30_low", "iout_100_early", "iout_100_late",
                 "iout_30_early", "iout_30_late", "ripple_30", "trim_code", "zero_ua", "residual_ua"):
        values = mismatch_values()
        del values[name]
        with pytest.raises(figures.FigureError, match=name):
            figures.mismatch(values)
    with pytest.raises(figures.FigureError):
        figures.mismatch(mismatch_values(zero_ua=math.nan))
    with pytest.raises(figures.FigureError):
        figures.mismatch(mismatch_values(iout_30_late=math.nan))


def test_mismatch_command_prints_the_trim_figures(tmp_path):
    log = ("trial 128 from 128, dec at 1.79983 V\ncavg_pf = 20.0018\nzero_ua = -1.30892\nresidual_ua = 0.00109609\n"
           "trim_code = 81\niout_100_high = 7.0550e-06\niout_30_high = 2.1219e-06\n"
           "iout_100_low = 7.0550e-06\niout_30_low = 2.1219e-06\n"
           "iout_100_early = 7.0551e-06 from= 8.0e-06 to= 1.6e-05\niout_100_late = 7.0550e-06 from= 1.6e-05 to= 2.4e-05\n"
           "iout_30_early = 2.1221e-06 from= 8.0e-06 to= 1.6e-05\niout_30_late = 2.1219e-06 from= 1.6e-05 to= 2.4e-05\n"
           "ripple_30 = 4.2438e-08 from= 1.6e-05 to= 2.4e-05\n")
    (tmp_path / "run.log").write_text(log)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "figures.py"), "mismatch"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert "trim_code = 81\n" in done.stdout and "zero_ua = -1.30892\n" in done.stdout
    assert "residual_ua = 0.00109609\n" in done.stdout and "pinned = 0\n" in done.stdout
    assert "ripple_pct = 2\n" in done.stdout and "within = 1\n" in done.stdout


def test_unsettled_mismatch_command_fails(tmp_path):
    log = ("zero_ua = -1.3\nresidual_ua = 0.001\ntrim_code = 81\niout_100_high = 7.0e-06\niout_30_high = 2.1e-06\n"
           "iout_100_low = 7.0e-06\niout_30_low = 2.1e-06\niout_100_early = 7.0e-06\niout_100_late = 7.0e-06\n"
           "iout_30_early = 2.2e-06\niout_30_late = 2.1e-06\nripple_30 = 4.2e-08\n")
    (tmp_path / "run.log").write_text(log)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "figures.py"), "mismatch"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "not settled" in done.stderr


# BANDWIDTH
def readings_with_errors(errors, reference=3.5e-6):
    """Readings at every step from the error in percent at each step after the first."""
    return {1: reference} | {frequency: reference * (1 + error / 100)
                             for frequency, error in zip(figures.BANDWIDTH_STEPS_MHZ[1:], errors)}


def test_bandwidth_interpolates_the_first_1pct_step():
    readings = readings_with_errors([0.1, 0.3, 0.6, 1.4, 2.0, 3.0, 4.0])
    assert figures.frequency_for_error_mhz(readings) == pytest.approx(16.0)


def test_bandwidth_counts_a_fall_as_well_as_a_rise():
    readings = readings_with_errors([-0.1, -0.3, -0.6, -1.4, 0, 0, 0])
    assert figures.frequency_for_error_mhz(readings) == pytest.approx(16.0)


def test_bandwidth_crossing_below_the_first_step():
    readings = readings_with_errors([1.9, 3, 4, 5, 6, 7, 8])
    assert figures.frequency_for_error_mhz(readings) == pytest.approx(1 + 3 / 1.9)


def test_bandwidth_crossing_at_the_last_step():
    readings = readings_with_errors([0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 1.3])
    assert figures.frequency_for_error_mhz(readings) == pytest.approx(45.0)


def test_bandwidth_beyond_the_steps_is_the_last_step():
    readings = {frequency: 3.5e-6 for frequency in figures.BANDWIDTH_STEPS_MHZ}
    assert figures.frequency_for_error_mhz(readings) == 50


def bandwidth_values(errors=(0.1, 0.3, 0.6, 1.4, 2.0, 3.0, 4.0), below=(3.4996e-6, 3.4999e-6),
                     above=(3.5001e-6, 3.5e-6)):
    values = {f"iout_{frequency}": reading for frequency, reading in readings_with_errors(errors).items()}
    del values["iout_1"]
    return values | {"reference_below_1": below[0], "reference_below_2": below[1],
                     "reference_above_1": above[0], "reference_above_2": above[1]}


def test_bandwidth_reads_against_the_last_reference_window():
    found = figures.bandwidth(bandwidth_values())
    assert found["f_1pct_mhz"] == pytest.approx(16.0)
    assert found["lower_bound"] == 0
    assert found["reference_below_ua"] == pytest.approx(3.4999)
    assert found["reference_above_ua"] == pytest.approx(3.5)
    assert found["below_change_pct"] == pytest.approx(0.008572, abs=1e-6)
    assert found["above_change_pct"] == pytest.approx(-0.002857, abs=1e-6)
    assert found["reference_difference_pct"] == pytest.approx(0.002857, abs=1e-6)


def test_bandwidth_beyond_the_steps_is_a_lower_bound():
    found = figures.bandwidth(bandwidth_values(errors=[0.1] * 7))
    assert found["f_1pct_mhz"] == 50
    assert found["lower_bound"] == 1


def test_unsettled_reference_windows_fail_in_either_direction():
    for below, above in (((3.49e-6, 3.5e-6), (3.5e-6, 3.5e-6)), ((3.5e-6, 3.5e-6), (3.51e-6, 3.5e-6)),
                         ((3.5e-6, 3.49e-6), (3.49e-6, 3.49e-6)), ((3.5e-6, 3.5e-6), (3.49e-6, 3.5e-6))):
        with pytest.raises(figures.FigureError, match="not settled"):
            figures.bandwidth(bandwidth_values(below=below, above=above))


def test_reference_from_below_and_above_must_agree_in_either_order():
    for below, above in ((3.49e-6, 3.5e-6), (3.5e-6, 3.49e-6)):
        with pytest.raises(figures.FigureError, match="reference_difference_pct"):
            figures.bandwidth(bandwidth_values(below=(below, below), above=(above, above)))
    agreed = figures.bandwidth(bandwidth_values(below=(3.4970e-6, 3.4970e-6), above=(3.5e-6, 3.5e-6)))
    assert agreed["reference_difference_pct"] == pytest.approx(0.0858, abs=1e-4)


def test_reference_must_be_positive():
    with pytest.raises(figures.FigureError, match="reference windows"):
        figures.bandwidth(bandwidth_values(below=(-3.5e-6, -3.5e-6), above=(-3.5e-6, -3.5e-6)))


def test_bandwidth_needs_every_step_and_window():
    values = bandwidth_values()
    del values["iout_50"]
    with pytest.raises(figures.FigureError, match="iout_50"):
        figures.bandwidth(values)
    values = bandwidth_values()
    del values["reference_above_1"]
    with pytest.raises(figures.FigureError, match="reference_above_1"):
        figures.bandwidth(values)
    values = bandwidth_values() | {"reference_below_2": float("nan")}
    with pytest.raises(figures.FigureError, match="finite"):
        figures.bandwidth(values)
    with pytest.raises(figures.FigureError, match="steps"):
        figures.frequency_for_error_mhz({frequency: 3.5e-6 for frequency in (1, 5, 10, 15, 20)})


def test_squaring_reads_the_root_of_the_change_from_zero_input():
    # 1 % more RMS is 2.01 % more change of the mean output current.
    values = {"isum_0": 6.0e-6, "isum_1": 7.0e-6, "isum_5": 7.0e-6, "isum_10": 7.0e-6, "isum_20": 7.0e-6,
              "isum_40": 7.0e-6 + 0.0201e-6, "isum_80": 7.1e-6}
    assert figures.squaring(values)["f_1pct_mhz"] == pytest.approx(40.0, abs=0.1)


def test_squaring_needs_the_zero_input_current():
    values = {f"isum_{frequency}": 7.0e-6 for frequency in figures.SQUARING_STEPS_MHZ}
    with pytest.raises(figures.FigureError, match="isum_0"):
        figures.squaring(values)


# START-UP
def exponential(tau, final=0.707e-6, start=0.0, end=1100e-6, step=figures.STARTUP_STEP):
    times = [index * 1e-6 for index in range(int(end / 1e-6) + 1)]
    return times, [start if time <= step else final + (start - final) * math.exp(-(time - step) / tau) for time in times]


def test_settling_of_a_known_exponential():
    # from 0.707 uA away to within 70.7 nA takes ln(10) time constants
    times, currents = exponential(20e-6)
    assert figures.settling_us(times, currents) == pytest.approx(20 * math.log(10), abs=1.5)


def test_slower_record_settles_later():
    assert figures.settling_us(*exponential(40e-6)) > figures.settling_us(*exponential(20e-6))


def test_unsettled_record_fails():
    times = [index * 1e-6 for index in range(1101)]
    ramp = [max(0.0, time - figures.STARTUP_STEP) * 7e-3 for time in times]
    with pytest.raises(figures.FigureError, match="not settled"):
        figures.settling_us(times, ramp)


def test_startup_takes_the_slowest_of_three(tmp_path):
    for code, tau in (("below", 10e-6), ("searched", 20e-6), ("above", 40e-6)):
        times, currents = exponential(tau)
        (tmp_path / f"startup_{code}.txt").write_text("".join(f"{t} {c}\n" for t, c in zip(times, currents)))
    assert figures.startup({}, str(tmp_path))["settle_us"] == pytest.approx(40 * math.log(10), abs=1.5)
    (tmp_path / "startup_above.txt").unlink()
    with pytest.raises(figures.FigureError, match="startup_above"):
        figures.startup({}, str(tmp_path))


# LOOP GAIN
def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def probe_runs(loop_gain, driver_impedance=100.0, load_impedance=1e4):
    """v(x) and the probe's current for a source of open-circuit voltage -a v(x) and impedance zd driving zl."""
    gain = loop_gain * (driver_impedance + load_impedance) / load_impedance
    vx = 1 / (1 + gain + driver_impedance / load_impedance)
    shared = 1 / (1 / load_impedance + (1 + gain) / driver_impedance)
    return vx, -(1 + gain) * shared / driver_impedance


def test_tian_recovers_a_known_loop_gain():
    for frequency in (10.0, 1e4, 3e5, 1e7):
        expected = two_pole(frequency)
        vx, through = probe_runs(expected)
        assert figures.tian_loop_gain(vx, through) == pytest.approx(expected, rel=1e-9)


def test_tian_with_ideal_driver_or_load():
    assert figures.tian_loop_gain(1 / 51, -1) == pytest.approx(50)
    assert figures.tian_loop_gain(0, -50 / 51) == pytest.approx(50)


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (exponent / 50) for exponent in range(50, 451)]
    gains = [two_pole(frequency) for frequency in frequencies]
    low, high = 1e3, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
    assert 50 < expected < 55
    assert figures.phase_margin_deg(frequencies, gains) == pytest.approx(expected, abs=0.2)


def test_phase_margin_of_a_single_pole_is_90():
    frequencies = [10 ** (exponent / 20) for exponent in range(0, 200)]
    gains = [1e4 / (1 + 1j * frequency / 10) for frequency in frequencies]
    assert figures.phase_margin_deg(frequencies, gains) == pytest.approx(90, abs=0.5)


def test_positive_feedback_has_no_margin():
    frequencies = [10 ** (exponent / 20) for exponent in range(0, 200)]
    gains = [-1e4] * 100 + [-1e-4] * 100
    assert figures.phase_margin_deg(frequencies, gains) == pytest.approx(0, abs=1e-9)


def test_no_crossing_fails():
    with pytest.raises(figures.FigureError):
        figures.phase_margin_deg([1, 10, 100], [0.5, 0.4, 0.3])


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "loop_voltage.txt"
    bad.write_text("1 2 3\n4 five 6\n")
    with pytest.raises(figures.FigureError, match="not a row of numbers"):
        figures.read_complex_table(str(bad))


# COMMAND LINE
def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text("iout_full = 7.0711e-06\niout_half = 3.6e-06\n")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "figures.py"), "function"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    assert "half_scale_error_pct = 0.911" in done.stdout


def test_command_without_log_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "figures.py"), "function"], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "error:" in done.stderr
