"""Calibration bench: the logic's search and the deck's own search on the same circuit and corner."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from figures import need, report, setting  # noqa: E402
from runs import ROOT, inline, simulate_together  # noqa: E402

DECKS = {"logic": "benches/calibration.sp", "search": "benches/calibration_search.sp"}
CLOCK_PERIOD = 1e-6


def trim_code(values, vdd):
    levels = need(values, *(f"trim{position}_end" for position in range(8)))
    return sum(2 ** position for position, level in enumerate(levels) if level > vdd / 2)


def figures(logic, search, vdd):
    release, done = need(logic, "reset_release", "done_at")
    code_logic = trim_code(logic, vdd)
    (code_search,) = need(search, "trim_code")
    return {"cycles": (done - release) / CLOCK_PERIOD, "code_logic": code_logic, "code_search": code_search,
            "code_difference": abs(code_logic - code_search)}


def measure():
    # The two runs share nothing, so they run side by side and the bench takes as long as the longer.
    folder, vdd = setting("SIGNOFF_DIR"), float(setting("SIGNOFF_VDD"))
    runs = simulate_together({name: "\n".join(inline(os.path.join(ROOT, deck))) for name, deck in DECKS.items()}, folder)
    return figures(runs["logic"], runs["search"], vdd)


if __name__ == "__main__":
    sys.exit(report(measure))
