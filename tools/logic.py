import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BASE = os.path.join(ROOT, "tests/cases/logic/base.params")
RESET_SOURCES = ["rtl/imarc_cal.sv", "tests/logic/reset_tb.sv"]
BENCH_SOURCES = ["rtl/imarc_cal.sv", "model/imarc.sv", "tests/logic/imarc_tb.sv"]
HOLD = {0: None, 1: "ih1", 2: "ih2", 3: "ih4"}
FULL_SCALE = 0.2  # V peak

# CASES
# Each case places the loop zero on an ideal code, the point where the calibration residual at the
# held current crosses zero. Half-way points keep the latch clear of a tie, and the zref cases sit just
# above a code so that the pedestal after calibration stays close to I_h.
CASES = [{"name": f"code_{code:03d}", "ideal": code + 0.5} for code in (0, 1, 64, 127, 128, 129, 200, 254, 255)]
CASES += [
    {"name": "code_below_range", "ideal": -3.5},
    {"name": "code_above_range", "ideal": 258.5},
    {"name": "code_just_below_64", "ideal": 63.9},
    {"name": "code_just_above_64", "ideal": 64.1},
]
CASES += [{"name": f"zref_{zref:02b}", "ideal": 128.05, "zref": zref} for zref in range(4)]
CASES += [
    {"name": "reset_in_search", "ideal": 170.5, "reset_cycle": 70},
    {"name": "reset_in_operation", "ideal": 170.5, "zref": 3, "reset_cycle": 200},
    {"name": "input_sine", "ideal": 90.5, "amplitude": FULL_SCALE, "frequency": 1e6},
    {"name": "input_dc_positive", "ideal": 90.5, "amplitude": FULL_SCALE},
    {"name": "input_dc_negative", "ideal": 90.5, "zref": 2, "amplitude": -FULL_SCALE},
]


class BenchError(Exception):
    pass


# PARAMETER FILES
def read_params(text):
    values = {}
    for line in text.splitlines():
        if "=" not in line or line.lstrip().startswith("#"):
            continue
        name, value = line.split("=", 1)
        values[name.strip()] = float(value)
    return values


def replace_params(text, changes):
    lines = []
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip() if "=" in line and not line.lstrip().startswith("#") else None
        lines.append(f"{name} = {changes[name]!r}" if name in changes else line)
    return "\n".join(lines) + "\n"


# MODEL EQUATIONS
def hold_current(params, zref):
    return params[HOLD[zref]] if HOLD[zref] else 0.0


def loop_zero(params, ideal, hold):
    """z0 that puts the zero of the calibration residual at the ideal code."""
    step = params["lsb"] * params["io"]
    return step * (ideal - params["code_mid"] + params["dac_offset_lsb"]) - 2 * (params["ios"] ** 2 - hold ** 2)


def searched_code(ideal):
    """The SAR keeps a trial bit while the residual is not negative, so it truncates the ideal code."""
    return min(255, max(0, math.floor(ideal)))


def pedestal(params, z0, code):
    """I_z at zero input after calibration, where 2(I_os^2 - I_z^2) + z0 - t(code) is zero.

    Without a root the residual stays negative, vavg runs to its clamp and I_z is zero.
    """
    trim = params["lsb"] * params["io"] * (code - params["code_mid"] + params["dac_offset_lsb"])
    square = (z0 + 2 * params["ios"] ** 2 - trim) / 2
    return math.sqrt(square) if square > 0 else 0.0


def plusargs(case, params):
    zref = case.get("zref", 0)
    hold = hold_current(params, zref)
    z0 = loop_zero(params, case["ideal"], hold)
    code = searched_code(case["ideal"])
    arguments = [f"+run={case['name']}", f"+code={code}", f"+zref={zref}", f"+hold={hold!r}",
                 f"+pedestal={pedestal(params, z0, code)!r}"]
    for name in ("reset_cycle", "amplitude", "frequency"):
        if name in case:
            arguments.append(f"+{name}={case[name]}")
    return z0, arguments


# SIMULATION
def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{log} has {len(found)} lines '{name} = N', not one")
    return int(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; run this through the sign-off command", file=sys.stderr)
        return 1
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    try:
        # RESET TEST
        reset_vvp = os.path.join(folder, "reset_tb.vvp")
        run(["iverilog", "-g2012", "-o", reset_vvp] + RESET_SOURCES, os.path.join(folder, "reset_compile.log"))
        log = os.path.join(folder, "reset.log")
        unknown = figure(run(["vvp", "-n", reset_vvp], log), "unknown_outputs", log)

        # MODEL BENCH
        bench_vvp = os.path.join(folder, "imarc_tb.vvp")
        run(["iverilog", "-g2012", "-o", bench_vvp] + BENCH_SOURCES, os.path.join(folder, "imarc_compile.log"))
        base = open(BASE).read()
        params = read_params(base)
        failures = 0
        for case in CASES:
            z0, arguments = plusargs(case, params)
            path = os.path.join(folder, f"{case['name']}.params")
            with open(path, "w") as stream:
                stream.write(replace_params(base, {"z0": z0}))
            log = os.path.join(folder, f"{case['name']}.log")
            output = run(["vvp", "-n", bench_vvp, f"+imarc_params={path}"] + arguments, log)
            for line in output.splitlines():
                if line.startswith("FAIL "):
                    print(line)
            failures += figure(output, "failures", log)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
