"""Figures of the IMARC benches, computed from the values that a deck printed."""

import cmath
import math
import os
import re
import sys

FULL_SCALE_RMS = 0.2 / math.sqrt(2) / 20e3  # 7.071 uA at the nominal R_c
LINEARITY_LEVELS = (0.2, 0.4, 0.6, 0.8, 1.0)
MISMATCH_LIMIT_PCT = 2.0

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class FigureError(Exception):
    """A value that a figure needs is missing or not a number."""


# READING
def read_values(text):
    """{name: last value} of the 'name = number' lines of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    return found


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"the log has no value for {', '.join(missing)}")
    numbers = [values[name] for name in names]
    if not all(math.isfinite(number) for number in numbers):
        raise FigureError(f"{', '.join(names)} must be finite numbers, not {numbers}")
    return numbers


# FUNCTION
def gain_error_pct(full, ideal=FULL_SCALE_RMS):
    return abs(full - ideal) / ideal * 100


def half_scale_error_pct(full, half):
    if full <= 0:
        raise FigureError(f"the output at full scale is {full:g} A, so there is no scale to compare with")
    return abs(half - full / 2) / full * 100


# LINEARITY
def linearity_error_pct(levels):
    """Largest distance from the line through the 20% and 80% points, in % of that line at 100%."""
    if set(levels) != set(LINEARITY_LEVELS):
        raise FigureError(f"linearity needs the levels {LINEARITY_LEVELS}, not {sorted(levels)}")
    slope = (levels[0.8] - levels[0.2]) / 0.6
    if slope <= 0:
        raise FigureError("the output does not rise from 20% to 80% of full scale")

    def line(fraction):
        return levels[0.2] + slope * (fraction - 0.2)

    return max(abs(levels[fraction] - line(fraction)) for fraction in LINEARITY_LEVELS) / line(1.0) * 100


# MISMATCH
TRIM_CODES = 256


def chopped(high, low):
    """DC output with the chopper running, from one operating point in each chop state.

    The loop averages the squared current over the two states, so the output is their RMS.
    """
    return math.sqrt((high ** 2 + low ** 2) / 2)


def mismatch_error_pct(at_30, at_100):
    if at_100 <= 0:
        raise FigureError(f"the output at full-scale DC is {at_100:g} A")
    return abs(at_30 - 0.3 * at_100) / at_100 * 100


def trim_figures(values):
    """The searched code, the zero-input residuals at code 128 and at that code, and whether the code is at an end."""
    code, zero, residual = need(values, "trim_code", "zero_ua", "residual_ua")
    if code != int(code) or not 0 <= code < TRIM_CODES:
        raise FigureError(f"the trim code is {code:g}, not a whole number from 0 to {TRIM_CODES - 1}")
    return {"trim_code": code, "zero_ua": zero, "residual_ua": residual, "pinned": float(code in (0, TRIM_CODES - 1))}


# One LSB moves the 30% FS reading by 1.07% FS at slow_cold, so this is a tenth of an LSB there. With
# windows about as long as the loop's time constant, what is left to settle is about their change.
WINDOW_TOLERANCE_PCT = 0.1


def settled_error_pct(values, tag=""):
    """Error at 30% FS DC from the later windows of the chopped transients, and the larger change from
    the earlier window at either level, both in % of the own FS."""
    early_100, late_100, early_30, late_30 = need(values, f"iout_100_early{tag}", f"iout_100_late{tag}",
                                                  f"iout_30_early{tag}", f"iout_30_late{tag}")
    error = mismatch_error_pct(late_30, late_100)
    change = max(abs(late_100 - early_100), abs(late_30 - early_30)) / late_100 * 100
    if change > WINDOW_TOLERANCE_PCT:
        raise FigureError(f"the chopped transients{tag} have not settled: their two windows differ by {change:.3g}% FS, "
                          f"more than {WINDOW_TOLERANCE_PCT}% FS")
    return error, change


def combined_error_pct(values, tag=""):
    """Error at 30% FS DC from the two chop states' operating points, for the record."""
    at_100 = chopped(*need(values, f"iout_100_high{tag}", f"iout_100_low{tag}"))
    at_30 = chopped(*need(values, f"iout_30_high{tag}", f"iout_30_low{tag}"))
    return mismatch_error_pct(at_30, at_100)


def ripple_pct(values, tag=""):
    """Peak-to-peak chop-rate ripple of the 30% FS output over the later window, in % of its reading."""
    ripple, reading = need(values, f"ripple_30{tag}", f"iout_30_late{tag}")
    if ripple < 0 or reading <= 0:
        raise FigureError(f"a ripple of {ripple:g} A on a reading of {reading:g} A at 30% FS")
    return ripple / reading * 100


# BANDWIDTH
BANDWIDTH_STEPS_MHZ = (1, 4, 8, 12, 20, 30, 40, 50)
REFERENCE_AGREEMENT_PCT = 0.1


def frequency_for_error_mhz(readings, limit_pct=1.0, steps=BANDWIDTH_STEPS_MHZ):
    """Lowest frequency where the reading moves limit_pct from its 1 MHz value, interpolated between steps.

    Where no step moves that far, the highest step is returned: the figure is then a lower bound.
    """
    if set(readings) != set(steps):
        raise FigureError(f"the bandwidth needs the steps {steps} MHz, not {sorted(readings)}")
    reference = readings[steps[0]]
    if reference <= 0:
        raise FigureError(f"the output at 1 MHz is {reference:g} A")
    previous_frequency, previous_error = steps[0], 0.0
    for frequency in steps[1:]:
        error = abs(readings[frequency] / reference - 1) * 100
        if error >= limit_pct:
            share = (limit_pct - previous_error) / (error - previous_error)
            return previous_frequency + share * (frequency - previous_frequency)
        previous_frequency, previous_error = frequency, error
    return steps[-1]


def settled_reference(below, above, limit_pct=REFERENCE_AGREEMENT_PCT):
    """The 1 MHz reference from two successive windows reached from below and two reached from above.

    Each pair must agree within limit_pct, and so must the two approaches; otherwise the loop had not
    settled and the reference is refused.
    """
    for windows in (below, above):
        if min(windows) <= 0:
            raise FigureError(f"the reference windows read {windows[0]:g} and {windows[1]:g} A")
    figures = {"reference_below_ua": below[1] * 1e6, "reference_above_ua": above[1] * 1e6,
               "below_change_pct": (below[1] / below[0] - 1) * 100,
               "above_change_pct": (above[1] / above[0] - 1) * 100,
               "reference_difference_pct": (above[1] / below[1] - 1) * 100}
    for name in ("below_change_pct", "above_change_pct", "reference_difference_pct"):
        if abs(figures[name]) > limit_pct:
            raise FigureError(f"the 1 MHz reference has not settled: {name} is {figures[name]:+.4f}, more than "
                              f"{limit_pct} % (from below {below[0]:g}, {below[1]:g} A, from above {above[0]:g}, "
                              f"{above[1]:g} A)")
    return figures


# START-UP
STARTUP_STEP = 50e-6
STARTUP_BAND = 0.01 * FULL_SCALE_RMS


def settling_us(times, currents, step=STARTUP_STEP, band=STARTUP_BAND, tail=50e-6):
    """Time from the step until the output last leaves a band around its final value (mean of the tail)."""
    if len(times) < 2 or times[-1] - tail <= step:
        raise FigureError("the record ends too soon after the step")
    last = [current for time, current in zip(times, currents) if time >= times[-1] - tail]
    final = sum(last) / len(last)
    outside = [time for time, current in zip(times, currents) if time > step and abs(current - final) > band]
    if max(last) - min(last) > band / 2 or outside and outside[-1] >= times[-1] - tail:
        raise FigureError("the output has not settled by the end of the record")
    return ((outside[-1] if outside else step) - step) * 1e6


def read_numbers(path, fits, expected):
    """Rows of numbers from a wrdata file; every row must pass fits(row)."""
    if not os.path.exists(path):
        raise FigureError(f"there is no file {path}")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise FigureError(f"{path}:{number}: not a row of numbers") from None
            if not fits(rows[-1]):
                raise FigureError(f"{path}:{number}: expected {expected}")
    if not rows:
        raise FigureError(f"{path} is empty")
    return rows


def read_table(path, columns=2):
    return read_numbers(path, lambda row: len(row) == columns, f"{columns} columns")


# LOOP GAIN
def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two runs of a Tian probe.

    voltage_run: v(x) with 1 V injected in series (x is the probe's load side).
    current_run: current through the series source from the driver side to x, with 1 A injected into x.
    """
    vx, through = voltage_run, current_run
    if vx == 0 and through == -1:
        return complex(math.inf)
    if through == -1:  # an ideal driver takes all the injected current
        return (1 - vx) / vx
    if vx == 0:  # an ideal load takes all the injected voltage
        return -through / (through + 1)
    voltage_gain = (1 - vx) / vx
    current_gain = -through / (through + 1)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin_deg(frequencies, gains):
    """Phase margin at the first fall of |T| through 1, with the phase unwrapped from the lowest frequency."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise FigureError("a phase margin needs two or more points of loop gain")
    phases, previous = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise FigureError(f"the loop gain is {magnitudes[0]:.3g} at the lowest frequency, so there is no crossing")
    for index in range(1, len(magnitudes)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = low / (low - high)
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            # T is positive at low frequency in a negative feedback loop, so the margin is the distance from 180 deg.
            return abs(phase % 360 - 180)
    raise FigureError("the loop gain never falls through 1 in the swept range")


def read_complex_table(path):
    """Rows of wrdata output: frequency, then real and imaginary parts of each vector."""
    return read_numbers(path, lambda row: len(row) % 3 == 0, "frequency, real and imaginary columns")


def loop_margin(voltage_file, current_file):
    """Phase margin from wrdata files of v(x) (voltage run) and i(probe) (current run)."""
    voltage_rows, current_rows = read_complex_table(voltage_file), read_complex_table(current_file)
    if len(voltage_rows) != len(current_rows):
        raise FigureError("the two probe runs have different frequency points")
    frequencies, gains = [], []
    for voltage_row, current_row in zip(voltage_rows, current_rows):
        if not math.isclose(voltage_row[0], current_row[0], rel_tol=1e-9):
            raise FigureError("the two probe runs have different frequency points")
        frequencies.append(voltage_row[0])
        gains.append(tian_loop_gain(complex(voltage_row[1], voltage_row[2]), complex(current_row[1], current_row[2])))
    return phase_margin_deg(frequencies, gains)


# BENCHES
def function(values):
    full, half = need(values, "iout_full", "iout_half")
    return {"gain_error_pct": gain_error_pct(full), "half_scale_error_pct": half_scale_error_pct(full, half)}


def linearity(values):
    names = [f"iout_{round(level * 100)}" for level in LINEARITY_LEVELS]
    return {"error_pct": linearity_error_pct(dict(zip(LINEARITY_LEVELS, need(values, *names))))}


def mismatch(values):
    error, change = settled_error_pct(values)
    return {"error_pct": error, "within": float(error <= MISMATCH_LIMIT_PCT), "window_change_pct": change,
            "combined_error_pct": combined_error_pct(values), "ripple_pct": ripple_pct(values), **trim_figures(values)}


def common_mode_drift(values):
    """The worse DC transfer error of a drift down and a drift up after one search."""
    found = {}
    for tag in ("down", "up"):
        found[f"error_{tag}_pct"], found[f"window_change_{tag}_pct"] = settled_error_pct(values, f"_{tag}")
        found[f"combined_error_{tag}_pct"] = combined_error_pct(values, f"_{tag}")
    found["error_pct"] = max(found["error_down_pct"], found["error_up_pct"])
    return found | trim_figures(values)


def search(values):
    return trim_figures(values)


def chopped_transient(values):
    """The chopped transient's DC output against the two chop states' operating points, in % of its own FS."""
    figures = {}
    full = chopped(*need(values, "iout_100_high", "iout_100_low"))
    if full <= 0:
        raise FigureError(f"the output at full-scale DC is {full:g} A")
    for level in (100, 30):
        points = chopped(*need(values, f"iout_{level}_high", f"iout_{level}_low"))
        early, late = need(values, f"iout_{level}_early", f"iout_{level}_late")
        figures[f"difference_{level}_pct"] = abs(late - points) / full * 100
        figures[f"settling_{level}_pct"] = abs(late - early) / full * 100
    figures["difference_pct"] = max(figures["difference_100_pct"], figures["difference_30_pct"])
    return figures


def bandwidth(values):
    """The 1% frequency against the reference read last before the steps, which come right after it."""
    below = need(values, "reference_below_1", "reference_below_2")
    above = need(values, "reference_above_1", "reference_above_2")
    figures = settled_reference(below, above)
    steps = need(values, *(f"iout_{frequency}" for frequency in BANDWIDTH_STEPS_MHZ[1:]))
    readings = {BANDWIDTH_STEPS_MHZ[0]: above[1]} | dict(zip(BANDWIDTH_STEPS_MHZ[1:], steps))
    reached = any(abs(reading / above[1] - 1) >= 0.01 for reading in steps)
    return {"f_1pct_mhz": frequency_for_error_mhz(readings), "lower_bound": float(not reached), **figures}


# CORE ALONE
SQUARING_STEPS_MHZ = (1, 5, 10, 20, 40, 80)


def squaring(values):
    """The RMS read from the core's mean output current, which moves by I_x^2 / (I_o + I_z) from its zero-input value."""
    zero = need(values, "isum_0")[0]
    currents = need(values, *(f"isum_{frequency}" for frequency in SQUARING_STEPS_MHZ))
    readings = {frequency: math.sqrt(abs(current - zero)) for frequency, current in zip(SQUARING_STEPS_MHZ, currents)}
    return {"f_1pct_mhz": frequency_for_error_mhz(readings, steps=SQUARING_STEPS_MHZ)}


def startup(values, folder):
    times = []
    for code in ("below", "searched", "above"):
        rows = read_table(os.path.join(folder, f"startup_{code}.txt"))
        times.append(settling_us([row[0] for row in rows], [row[1] for row in rows]))
    return {"settle_us": max(times)}


def loop(values, folder):
    return {"phase_margin_deg": loop_margin(os.path.join(folder, "loop_voltage.txt"), os.path.join(folder, "loop_current.txt"))}


BENCHES = {"function": function, "linearity": linearity, "mismatch": mismatch, "bandwidth": bandwidth,
           "chopped": chopped_transient, "common_mode_drift": common_mode_drift, "search": search,
           "squaring": squaring, "loop": loop}
WITH_FILES = ("loop",)


def setting(name):
    """A variable that the sign-off command sets for a bench script."""
    if name not in os.environ:
        raise FigureError(f"{name} is not set; run this through the sign-off command")
    return os.environ[name]


def report(compute):
    """Print the figures that compute() returns as 'name = value'; the exit code of a bench script."""
    try:
        found = compute()
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def from_log(bench):
    folder = setting("SIGNOFF_DIR")
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        raise FigureError(f"there is no log {log}")
    with open(log, errors="replace") as stream:
        values = read_values(stream.read())
    return BENCHES[bench](values, folder) if bench in WITH_FILES else BENCHES[bench](values)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {'|'.join(BENCHES)}  (reads $SIGNOFF_DIR/run.log)", file=sys.stderr)
        return 2
    return report(lambda: from_log(argv[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
