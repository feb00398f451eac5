"""Tests of tools/merge_fingers.py on a small extraction written for them (tests/cases/merge)."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "merge")


def merged():
    names = merge_fingers.schematic_names(merge_fingers.logical_lines(os.path.join(CASES, "schematic.spice")))
    return merge_fingers.merge(merge_fingers.logical_lines(os.path.join(CASES, "extracted.spice")), names)


def device(text, name):
    line = next(line for line in text if line.split() and line.split()[0] == name)
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_counts():
    text, fingers, transistors, unnamed = merged()
    assert (fingers, transistors, unnamed) == (6, 4, 1)


def test_parallel_fingers_become_one_instance_with_their_mismatch_scaled():
    text, *_ = merged()
    nodes, params = device(text, "XMA")
    assert nodes == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert (params["w"], params["l"], params["m"], params["mult"]) == ("4", "1", "2", "2")


def test_areas_are_the_mean_on_one_orientation():
    # X0 has drain a (1 um^2) and X1 has its drain on vss, so a's side gets 1 and 1, vss's 2 and 3
    text, *_ = merged()
    _, params = device(text, "XMA")
    assert float(params["ad"]) == pytest.approx(1.0)
    assert float(params["as"]) == pytest.approx(2.5)
    assert float(params["pd"]) == pytest.approx(6.0)
    assert float(params["ps"]) == pytest.approx(9.0)


def test_the_schematic_drain_comes_first():
    # XMC's drain y sorts after its source a; X5 has its drain on a, X6 on y
    text, *_ = merged()
    nodes, params = device(text, "XMC")
    assert nodes[:4] == ["y", "g", "a", "vss"]
    assert float(params["ad"]) == pytest.approx(1.0)
    assert float(params["as"]) == pytest.approx(2.5)


def test_continuation_lines_are_read():
    text, *_ = merged()
    nodes, params = device(text, "XMB")
    assert nodes[:4] == ["b", "g", "vss", "vss"] and params["m"] == "1"


def test_a_transistor_with_no_schematic_twin_is_a_dummy():
    text, *_ = merged()
    nodes, params = device(text, "Xdummy0")
    assert nodes[:4] == ["vss"] * 4 and params["m"] == "1"


def test_other_lines_are_kept():
    text, *_ = merged()
    assert "X4 a net_r vdd sky130_fd_pr__res_high_po_0p35 l=12.5" in text
    assert "Cw0 a vss 1.5e-15" in text


def test_an_unknown_parameter_is_an_error():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g s b sky130_fd_pr__nfet_01v8 w=1 l=1 nrd=2"], {})


def test_numbers_with_suffixes():
    assert merge_fingers.number("2.89146k") == pytest.approx(2891.46)
    assert merge_fingers.number("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(ValueError):
        merge_fingers.number("abc")
