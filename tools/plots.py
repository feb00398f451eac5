"""Datasheet curves from the logs of one sign-off run: python3 tools/plots.py RUN_FOLDER OUT_FOLDER RUN.

RUN names the run and its netlists, such as "CI run on commit 2651111, core extracted"; each plot
carries it under its title.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
from figures import BANDWIDTH_STEPS_MHZ, FULL_SCALE_RMS, LINEARITY_LEVELS, need, read_values  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")


def values(folder, bench, corner):
    with open(os.path.join(folder, bench, corner, "run.log"), errors="replace") as stream:
        return read_values(stream.read())


def transfer(folder, out, run):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    levels = [100 * level for level in LINEARITY_LEVELS]
    for corner in CORNERS:
        currents = need(values(folder, "linearity", corner), *(f"iout_{round(level)}" for level in levels))
        axes.plot(levels, [1e6 * current for current in currents], marker="o", label=corner)
    axes.plot([0, 100], [0, 1e6 * FULL_SCALE_RMS], color="grey", linestyle="--", label="v / R_c, nominal")
    axes.set(xlabel="1 MHz sine, % of full scale", ylabel="iout, uA", title=f"Transfer\n{run}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "transfer.png"))


def frequency(folder, out, run):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        # the 1 MHz point is the reference's last window, read from above just before the steps
        log = values(folder, "bandwidth", corner)
        currents = need(log, "reference_above_2", *(f"iout_{step}" for step in BANDWIDTH_STEPS_MHZ[1:]))
        axes.plot(BANDWIDTH_STEPS_MHZ, [100 * (current / currents[0] - 1) for current in currents], marker="o", label=corner)
    axes.axhspan(-1, 1, color="grey", alpha=0.15, label="1 % of reading")
    axes.set(xlabel="frequency, MHz", ylabel="change from 1 MHz, %", title=f"50 % FS sine against frequency\n{run}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "frequency.png"))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py RUN_FOLDER OUT_FOLDER RUN")
    os.makedirs(sys.argv[2], exist_ok=True)
    transfer(*sys.argv[1:4])
    frequency(*sys.argv[1:4])
