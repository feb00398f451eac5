import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import contribution  # noqa: E402

NETLIST = """.subckt core vdd vss a b
XA1 d a s s sky130_fd_pr__nfet_01v8 w=150 l=0.25 $ loop device
XSa1 s b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8 $ sink
R1 a b 1k
.ends core
.subckt vtoi vdd vss a
xsh a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 mult=8
.ends vtoi"""


def lines(text):
    return {line.split()[0]: line for line in text.split("\n") if line and not line.startswith(".")}


def test_only_the_part_keeps_its_draw():
    kept = lines(contribution.keep_only(NETLIST, ("core", r"X[ABCD][12]$")))
    assert "mult=1e6" not in kept["XA1"]
    assert "mult=1e6 $ sink" in kept["XSa1"] and "mult=8" not in kept["XSa1"]
    assert kept["xsh"].endswith("mult=1e6")
    assert kept["R1"] == "R1 a b 1k"


def test_a_whole_block_and_every_block():
    kept = lines(contribution.keep_only(NETLIST, ("vtoi", "")))
    assert "mult=8" in kept["xsh"] and "1e6" not in kept["xsh"]
    assert "mult=1e6" in kept["XA1"] and "mult=1e6" in kept["XSa1"]
    assert contribution.keep_only(NETLIST, None) == NETLIST


def test_spread():
    assert contribution.spread([1.0, -1.0, 1.0, -1.0]) == pytest.approx(1.0)
    assert contribution.spread([2.0, 2.0]) == 0.0
    with pytest.raises(ValueError):
        contribution.spread([1.0])
