import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
from figures import (FULL_SCALE_RMS, FigureError, chopped, need, read_complex_table, read_values,  # noqa: E402
                     report, setting)
from runs import ROOT, inline, insert_probe, simulate  # noqa: E402

# DESIGN CONSTANTS
STEP_NS = 1.0
CODE_MID = 128
DAC_OFFSET_LSB = 0.5  # the DAC's built-in half step
LATCH_OFFSET = 0.0  # not measured, the latch is taken as ideal
PRECISE_UNITS = 4  # units of the core's precise array in each position

PARAMETER_NAMES = ("step_ns", "gx", "vtoi_pole_hz", "ios", "io", "z0", "lsb", "code_mid", "dac_offset_lsb",
                   "core_pole_hz", "cavg", "gz", "vcut", "vclamp", "vsum", "ih1", "ih2", "ih4", "latch_offset")

# OPERATING POINTS
FULL_SCALE_DC = 0.141421  # V, the full-scale RMS as a DC input
LEVELS = (10, 20, 30, 50, 70, 100)  # % FS
CHOP_STATES = {"high": 1, "low": 0}
AC_LEVEL = 50
AC_REFERENCE_HZ = 10e6

# PROBES
# (name, subcircuit, instance, node on the instance line, whether the instance drives that node)
SHUNT_PROBES = [("shunt_p", "vtoi", "xsh_p", "source_p", False),
                ("shunt_n", "vtoi", "xsh_n", "source_n", False)]
CORE_PROBES = [("core_bias", "imarc_analog", "xcore", "ib_core", False),
               ("core_sum", "imarc_analog", "xcore", "sum", True)]

DECKS = {"blocks": "benches/model_blocks.sp", "hold": "benches/model_hold.sp"}
PARAMS_FILE = "imarc.params"


# NAMES
def point(level, state):
    return f"{level}_{state}"


def dc_input(level):
    return FULL_SCALE_DC * level / 100


# BLOCK RUNS
def operating_points():
    """Control lines for the DC points at the searched code, the zero input included, and the ac run."""
    lines = [".control"]
    for level in (0, *LEVELS):
        for state, chop_level in CHOP_STATES.items():
            name = point(level, state)
            lines += [f"alterparam chop_level = {chop_level}", f"alterparam vdiff = {dc_input(level):.6f}",
                      "reset", "op", f"let iout_{name} = i(vmeter)", f"let vavg_{name} = v(xdut.vavg)",
                      f"let sum_{name} = v(xdut.sum)", f"let shunt_p_{name} = -i(v.xdut.xvtoi.vshunt_p)",
                      f"let shunt_n_{name} = -i(v.xdut.xvtoi.vshunt_n)", f"let unit_{name} = i(v.xdut.vcore_bias)"]
            lines += [f"print {quantity}_{name}" for quantity in ("iout", "vavg", "sum", "shunt_p", "shunt_n", "unit")]

    # AC RUN
    # The ctl nodes drive the core's position sinks, so their difference is I_x up to the sinks' gm.
    lines += ["alterparam chop_level = 1", f"alterparam vdiff = {dc_input(AC_LEVEL):.6f}", "reset",
              "ac dec 20 1meg 3g", "let vtoi_ac = v(xdut.ctl_n) - v(xdut.ctl_p)",
              "wrdata model_ac.txt vtoi_ac i(v.xdut.vcore_sum)", ".endc"]
    return "\n".join(lines)


def port_index(text, subckt, instance, node):
    """Position of a node on an instance line, counted from 0, so a probe follows the netlist's port order."""
    lines, inside = text.lower().split("\n"), None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif inside == subckt and words[0] == instance:
            more = index + 1
            while more < len(lines) and lines[more].startswith("+"):
                words += lines[more][1:].split()
                more += 1
            if node in words[1:]:
                return words[1:].index(node)
    raise FigureError(f"instance {instance} in subcircuit {subckt} has no node {node}")


def run_blocks(folder):
    deck = "\n".join(inline(os.path.join(ROOT, DECKS["blocks"])))
    if not os.path.exists(setting("SIGNOFF_NETLIST")):
        raise FigureError(f"there is no netlist {setting('SIGNOFF_NETLIST')}")
    with open(setting("SIGNOFF_NETLIST")) as stream:
        cells = stream.read()
    for name, subckt, instance, node, drives in SHUNT_PROBES:
        cells, _ = insert_probe(cells, subckt, instance, port_index(cells, subckt, instance, node), name, drives)
    for name, subckt, instance, node, drives in CORE_PROBES:
        deck, _ = insert_probe(deck, subckt, instance, port_index(deck, subckt, instance, node), name, drives)
    netlist = os.path.join(folder, "probed_cells.spice")
    with open(netlist, "w") as stream:
        stream.write(cells)
    parameters = [f".param {name}_v=0 {name}_i=0" for name, *_ in SHUNT_PROBES + CORE_PROBES]
    values = simulate("model_blocks", "\n".join([*parameters, deck, operating_points()]), folder, netlist)
    rows = read_complex_table(os.path.join(folder, "model_ac.txt"))
    return values, rows


def run_hold(folder):
    return simulate("model_hold", "\n".join(inline(os.path.join(ROOT, DECKS["hold"]))), folder)


# PARAMETER ARITHMETIC
def position_current(values, name):
    """I_x and the shunt bias I_b at one point, from the two shunt currents that the position sinks copy."""
    shunt_p, shunt_n = need(values, f"shunt_p_{name}", f"shunt_n_{name}")
    return (shunt_n - shunt_p) / 2, (shunt_n + shunt_p) / 2


def signal_gain(values):
    """G_x through the origin over the levels, from the change of I_x between the two chop states."""
    inputs, swings = [], []
    for level in LEVELS:
        high, _ = position_current(values, point(level, "high"))
        low, _ = position_current(values, point(level, "low"))
        inputs.append(dc_input(level))
        swings.append((high - low) / 2)
    return sum(v * swing for v, swing in zip(inputs, swings)) / sum(v * v for v in inputs)


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FigureError("a line needs two or more distinct points")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def transconductor(values):
    """G_z and V_cut of zgen from the operating points, as iout = G_z (V_cut - vavg).

    Only the levels up to half scale enter the line. zgen's PMOS bends the line at higher currents,
    and the cut-off that sets the clamp lies at the low end.
    """
    names = [point(level, state) for level in LEVELS if level <= 50 for state in CHOP_STATES]
    vavg = need(values, *(f"vavg_{name}" for name in names))
    iout = need(values, *(f"iout_{name}" for name in names))
    slope, intercept = line_fit(vavg, iout)
    if slope >= 0:
        raise FigureError(f"iout rises with vavg ({slope:g} A/V), so zgen is not in its working range")
    return -slope, intercept / -slope


def trim_step(code, residual, second_code, second_residual):
    """Current into sum per LSB from the residuals at two codes; a higher code lowers the residual."""
    if second_code == code:
        raise FigureError("the two residual runs are at the same code")
    step = (residual - second_residual) / (second_code - code)
    if step <= 0:
        raise FigureError(f"the residual does not fall as the code rises ({step:g} A per LSB)")
    return step


def zero_term(code, residual, step, io, ios):
    """z_0 that gives the model the transistors' residual at their code, with I_z held at zero."""
    return io * (residual + step * (code - CODE_MID + DAC_OFFSET_LSB)) - 2 * ios ** 2


def clamp_level(second_code, early, late, code, tolerance=0.01):
    """vavg on the clamp, read twice 2 us apart at the end of the run at the higher code."""
    if second_code < code:
        raise FigureError("the second code is below the searched one, so vavg never reaches the clamp")
    if abs(late - early) > tolerance:
        raise FigureError(f"vavg still moves from {early:.4g} V to {late:.4g} V at the end of the run, "
                          "so it is not on the clamp")
    return late


def pole_hz(frequencies, magnitudes, reference_hz=AC_REFERENCE_HZ, rounds=5):
    """A single pole that fits the fall of |H|: its -3 dB point, with the reference corrected for that pole.

    The reference sits above the averaging loop's crossover, so it is read where the pole has
    already begun to act, and the correction is repeated until it settles.
    """
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise FigureError("a pole needs two or more points of response")
    if not frequencies[0] <= reference_hz <= frequencies[-1]:
        raise FigureError(f"the ac run does not cover {reference_hz:g} Hz")
    start = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - reference_hz))
    reference = magnitudes[start]
    if reference <= 0:
        raise FigureError("the response is zero at the reference frequency")
    pole = None
    for _ in range(rounds):
        scale = reference if pole is None else reference * math.sqrt(1 + (frequencies[start] / pole) ** 2)
        target = scale / math.sqrt(2)
        for index in range(start + 1, len(frequencies)):
            if magnitudes[index] <= target:
                low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
                share = (magnitudes[index - 1] - target) / (magnitudes[index - 1] - magnitudes[index])
                pole = math.exp(low + share * (high - low))
                break
        else:
            raise FigureError(f"the response never falls 3 dB below {frequencies[-1]:g} Hz")
    return pole


def poles(rows):
    """V-to-I and core poles from the ac run: ctl difference, and the core's output current over it.

    At typical the core's response over the ctl drive rises by about a tenth up to 10 MHz and peaks
    near 100 MHz before it falls, so its pole is a -3 dB point only. The model filters the residual with it, which
    moves the ripple on vavg and not the mean.
    """
    if any(len(row) != 6 for row in rows):
        raise FigureError("the ac run did not give both responses at every frequency")
    frequencies = [row[0] for row in rows]
    vtoi = [abs(complex(row[1], row[2])) for row in rows]
    core = [abs(complex(row[4], row[5])) / voltage if voltage > 0 else math.nan for row, voltage in zip(rows, vtoi)]
    if not all(math.isfinite(value) for value in core):
        raise FigureError("the V-to-I response is zero at some frequency of the ac run")
    return pole_hz(frequencies, vtoi), pole_hz(frequencies, core)


def parameters(values, hold, rows):
    code, residual_ua, second_code, second_ua, cavg_pf = need(values, "trim_code", "residual_ua", "second_code",
                                                              "second_ua", "cavg_pf")
    ios = sum(position_current(values, point(0, state))[0] for state in CHOP_STATES) / len(CHOP_STATES)
    bias = sum(position_current(values, point(0, state))[1] for state in CHOP_STATES) / len(CHOP_STATES)
    unit = sum(need(values, *(f"unit_{point(0, state)}" for state in CHOP_STATES))) / len(CHOP_STATES)
    io = PRECISE_UNITS * unit - bias
    if io <= 0:
        raise FigureError(f"I_o comes out at {io:g} A")
    lsb = trim_step(code, residual_ua * 1e-6, second_code, second_ua * 1e-6)
    gz, vcut = transconductor(values)
    vclamp = clamp_level(*need(values, "second_code", "clamp_early", "clamp_late"), code)
    if vclamp < vcut:
        raise FigureError(f"vavg rests at {vclamp:.4g} V with a negative residual, below the cut-off at {vcut:.4g} V")
    sums = need(values, *(f"sum_{point(level, state)}" for level in LEVELS for state in CHOP_STATES))
    none, one, two, four = need(hold, "hold_none", "hold_1", "hold_2", "hold_4")
    vtoi_pole, core_pole = poles(rows)
    return {"step_ns": STEP_NS, "gx": signal_gain(values), "vtoi_pole_hz": vtoi_pole, "ios": ios, "io": io,
            "z0": zero_term(code, residual_ua * 1e-6, lsb, io, ios), "lsb": lsb, "code_mid": CODE_MID,
            "dac_offset_lsb": DAC_OFFSET_LSB, "core_pole_hz": core_pole, "cavg": cavg_pf * 1e-12, "gz": gz,
            "vcut": vcut, "vclamp": vclamp, "vsum": sum(sums) / len(sums), "ih1": one - none, "ih2": two - none,
            "ih4": four - none, "latch_offset": LATCH_OFFSET}


def write_params(path, params):
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise FigureError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETER_NAMES if not math.isfinite(params[name])]
    if bad:
        raise FigureError(f"{', '.join(bad)} not finite")
    with open(path, "w") as stream:
        for name in PARAMETER_NAMES:
            stream.write(f"{name} = {params[name]:.9g}\n")


def transistor_transfer(values):
    """The transistors' DC output at each level, both chop states combined."""
    return {level: chopped(*need(values, f"iout_{point(level, 'high')}", f"iout_{point(level, 'low')}"))
            for level in LEVELS}


def build(folder):
    """Block runs at the corner; returns the parameters, the deck's values and the params file's path."""
    values, rows = run_blocks(folder)
    hold = run_hold(folder)
    params = parameters(values, hold, rows)
    path = os.path.join(folder, PARAMS_FILE)
    write_params(path, params)
    return params, values, path


def run_model(folder, params_path, run):
    """Compile and run the model testbench; returns its printed values."""
    bench = os.path.join(ROOT, "model/model_tb.sv")
    program = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, "rtl/imarc_cal.sv"), os.path.join(ROOT, "model/imarc.sv"), bench]
    steps = [["iverilog", "-g2012", "-o", program, *sources],
             ["vvp", "-n", program, f"+imarc_params={params_path}", f"+run={run}"]]
    text, failed = "", None
    for command in steps:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        text += done.stdout + done.stderr
        if done.returncode != 0 or "FATAL" in text.upper():
            failed = f"{command[0]} failed (exit {done.returncode}); see model_{run}.log"
            break
    with open(os.path.join(folder, f"model_{run}.log"), "w") as stream:
        stream.write(text)
    if failed:
        raise FigureError(failed)
    return read_values(text)


# FIGURES
def crest_error_pct(sine, pulse, full_scale=FULL_SCALE_RMS):
    return abs(pulse - sine) / full_scale * 100


def dc_error_pct(model, transistors, full_scale=FULL_SCALE_RMS):
    """Largest distance between the two DC transfers over the levels, in % of the FS output."""
    if set(model) != set(transistors) or not model:
        raise FigureError(f"the model has levels {sorted(model)} and the transistors {sorted(transistors)}")
    return max(abs(model[level] - transistors[level]) for level in model) / full_scale * 100


def printed_params(params):
    return {f"param_{name}": params[name] for name in PARAMETER_NAMES}


def crest():
    folder = setting("SIGNOFF_DIR")
    params, values, path = build(folder)
    found = run_model(folder, path, "crest")
    sine, pulse, model_code = need(found, "iout_sine", "iout_pulse", "model_code")
    return {**printed_params(params), "trim_code": need(values, "trim_code")[0], "model_code": model_code,
            "iout_sine": sine, "iout_pulse": pulse, "crest_error_pct": crest_error_pct(sine, pulse)}


def agreement():
    folder = setting("SIGNOFF_DIR")
    params, values, path = build(folder)
    transistors = transistor_transfer(values)
    found = run_model(folder, path, "dc")
    simulated = dict(zip(LEVELS, need(found, *(f"iout_{level}" for level in LEVELS))))
    (code,), (model_code,) = need(values, "trim_code"), need(found, "model_code")
    levels = {}
    for level in LEVELS:
        levels[f"transistors_{level}"] = transistors[level]
        levels[f"model_{level}"] = simulated[level]
    return {**printed_params(params), **levels, "trim_code": code, "model_code": model_code,
            "code_difference": abs(model_code - code), "dc_error_pct": dc_error_pct(simulated, transistors)}


BENCHES = {"crest": crest, "agreement": agreement}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: model.py {'|'.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    sys.exit(report(BENCHES[sys.argv[1]]))
