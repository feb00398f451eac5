"""Start-up bench: the trim searched once, then a 10% FS step at the searched code and one LSB either way."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from figures import TRIM_CODES, FigureError, need, report, setting, startup  # noqa: E402
from runs import ROOT, inline, simulate, simulate_together  # noqa: E402

SEARCH_DECK = "benches/search.sp"
RECORD_DECK = "benches/startup.sp"
OFFSETS = {"below": -1, "searched": 0, "above": 1}  # LSB from the searched code


def record_body(code, name, deck):
    """The record deck at one trim code, with the variables its control block reads."""
    return "\n".join([".control", f"set trial_code = {code}", f"set record_file = startup_{name}.txt", ".endc", deck])


def trial_codes(searched):
    """{record: code} around the searched code, each within the DAC's range."""
    if searched != int(searched) or not 0 <= searched < TRIM_CODES:
        raise FigureError(f"the searched code is {searched:g}, not a whole number from 0 to {TRIM_CODES - 1}")
    return {name: min(max(int(searched) + offset, 0), TRIM_CODES - 1) for name, offset in OFFSETS.items()}


def measure():
    # The three records share nothing but the code, so they run side by side after the search.
    folder = setting("SIGNOFF_DIR")
    (searched,) = need(simulate("search", "\n".join(inline(os.path.join(ROOT, SEARCH_DECK))), folder), "trim_code")
    deck = "\n".join(inline(os.path.join(ROOT, RECORD_DECK)))
    simulate_together({f"startup_{name}": record_body(code, name, deck) for name, code in trial_codes(searched).items()}, folder)
    return {"trim_code": searched, **startup({}, folder)}


if __name__ == "__main__":
    sys.exit(report(measure))
