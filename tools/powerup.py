"""Power-up bench: the logic's search after a 1 us supply ramp against the same search from a settled start."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from calibration import trim_code  # noqa: E402
from figures import FigureError, need, report, setting  # noqa: E402
from runs import ROOT, inline, simulate_together  # noqa: E402

DECK = "benches/powerup.sp"
RAMPED, SETTLED = ".param ramp=1", ".param ramp=0"
SWING_MARGIN = 0.1  # vavg this close to a rail has left the integrator's range


def bodies(deck_lines):
    """The ramped deck as written, and the same deck started from its operating point."""
    body = "\n".join(deck_lines)
    if body.count(RAMPED) != 1:
        raise FigureError(f"{DECK} must set '{RAMPED}' once")
    return {"ramped": body, "settled": body.replace(RAMPED, SETTLED)}


def window_residual(values, vdd, name):
    """Mean residual into sum over the first decision window, in nA, where vavg stayed in range."""
    residual, low, high = need(values, "window_residual_na", "vavg_low", "vavg_high")
    if low < SWING_MARGIN or high > vdd - SWING_MARGIN:
        raise FigureError(f"in the {name} run vavg ran from {low:.3f} to {high:.3f} V over the first window, "
                          f"within {SWING_MARGIN} V of a rail, so its residual is beyond what the integrator reads")
    return residual


def lsb_na(first, settled, code_settled):
    """One LSB at sum from the settled run, whose first window's residual is first: the residual moves by
    64 LSB from the first window (code 128) to the second (64 if the first decision cleared bit 7, else
    192), and falls as the code rises."""
    (second,) = need(settled, "second_residual_na")
    step = 64 if code_settled >= 128 else -64
    lsb = (first - second) / step
    if lsb <= 0:
        raise FigureError(f"the residual moved from {first:.4g} to {second:.4g} nA for a code step of {step}, "
                          "so the LSB it gives is not positive")
    return lsb


def figures(ramped, settled, vdd):
    code_ramped, code_settled = trim_code(ramped, vdd), trim_code(settled, vdd)
    vbn_release, vbn_end, vbp_release, vbp_end = need(ramped, "vbn_at_release", "vbn_end", "vbp_at_release", "vbp_end")
    found = {"code_ramped": code_ramped, "code_settled": code_settled, "code_difference": code_ramped - code_settled,
             "vbn_error_mv": (vbn_release - vbn_end) * 1e3, "vbp_error_mv": (vbp_release - vbp_end) * 1e3}
    try:
        first_settled = window_residual(settled, vdd, "settled")
        lsb = lsb_na(first_settled, settled, code_settled)
        difference = window_residual(ramped, vdd, "ramped") - first_settled
    except FigureError as error:
        raise FigureError(f"codes {code_ramped} ramped and {code_settled} settled, but {error}") from error
    found |= {"lsb_na": lsb, "window_residual_na": difference, "window_residual_lsb": difference / lsb}
    return found


def measure():
    # The two runs share nothing, so they run side by side and the bench takes as long as the longer.
    folder, vdd = setting("SIGNOFF_DIR"), float(setting("SIGNOFF_VDD"))
    runs = simulate_together(bodies(inline(os.path.join(ROOT, DECK))), folder)
    return figures(runs["ramped"], runs["settled"], vdd)


if __name__ == "__main__":
    sys.exit(report(measure))
