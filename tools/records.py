"""Records too long for CI, run on the real-number model with the parameters of one corner."""

import concurrent.futures
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(__file__))
from figures import FigureError, read_values  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/imarc_cal.sv", "model/imarc.sv", "model/records_tb.sv"]
FULL_SCALE_RMS = 0.2 / math.sqrt(2)
LEVELS = [0.1 * step for step in range(1, 11)]

# CREST FACTORS
# As in Table I of the version I converter in "New Techniques for High-Frequency RMS-to-DC
# Conversion Based on a Multifunctional V-to-I Convertor": DC, a sine, and pulses of 25, 10 and
# 4 % duty.
WAVEFORMS = [("dc", 1.0), ("sine", math.sqrt(2)), ("pulse", 2.0), ("pulse", 3.16), ("pulse", 5.0)]


def read_params(path):
    with open(path) as stream:
        return read_values(stream.read())


def full_scale(params, crest):
    """The largest RMS whose peak the positions still carry, at most the IP's own full scale."""
    return min(FULL_SCALE_RMS, params["io"] / params["gx"] / crest)


def line_error_pct(levels, readings):
    """Peak deviation from the line through 20 and 80 %, in % of the line's value at full scale."""
    low, high = readings[levels.index(0.2)], readings[levels.index(0.8)]
    slope = (high - low) / 0.6

    def line(level):
        return low + slope * (level - 0.2)

    return max(abs(reading - line(level)) for level, reading in zip(levels, readings)) / line(1.0) * 100


def simulate(vvp, params_path, arguments):
    done = subprocess.run(["vvp", "-n", vvp, f"+imarc_params={params_path}", *arguments],
                          capture_output=True, text=True)
    values = read_values(done.stdout)
    if done.returncode != 0 or "iout" not in values and "iout_full" not in values:
        raise FigureError(f"the model run {' '.join(arguments)} failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    return values


def main(params_path, folder):
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "records.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, *(os.path.join(ROOT, source) for source in SOURCES)], check=True)
    params = read_params(params_path)

    runs = {}
    for shape, crest in WAVEFORMS:
        for level in LEVELS:
            rms = level * full_scale(params, crest)
            runs[(shape, crest, level)] = [f"+shape={shape}", f"+rms={rms!r}", f"+crest={crest!r}"]
    runs["noise"] = ["+shape=noise", f"+rms={0.5 * FULL_SCALE_RMS!r}", "+average=2000"]
    runs["noise_sine"] = ["+shape=sine", f"+rms={0.5 * FULL_SCALE_RMS!r}", "+average=2000"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        futures = {key: pool.submit(simulate, vvp, params_path, arguments) for key, arguments in runs.items()}
        found = {key: future.result() for key, future in futures.items()}

    print("crest factor, full scale (mV RMS), peak linearity error 10 to 100 % (% FS)")
    for shape, crest in WAVEFORMS:
        readings = [found[(shape, crest, level)]["iout"] for level in LEVELS]
        print(f"{crest:.2f}, {1e3 * full_scale(params, crest):.1f}, {line_error_pct(LEVELS, readings):.2f}")

    noise, sine = found["noise"], found["noise_sine"]
    ratio = noise["iout"] / sine["iout"] * sine["vin_rms"] / noise["vin_rms"]
    print(f"noise record, 2 ms at 50 % FS: output against a sine of equal RMS {100 * (ratio - 1):+.2f} % of reading")

    started = time.monotonic()
    record = simulate(vvp, params_path, ["+shape=function"])
    print(f"function bench record, 368 us: iout_full {record['iout_full']:.6g} A, iout_half {record['iout_half']:.6g} A, "
          f"trim {record['trim']:.0f}, {time.monotonic() - started:.1f} s of wall time")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: records.py PARAMS FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
