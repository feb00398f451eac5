import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import runs  # noqa: E402
from figures import FigureError  # noqa: E402


def test_inline_drops_cell_files_and_title(tmp_path):
    (tmp_path / "blocks.spice").write_text(".include core.spice\n")
    (tmp_path / "helper.spice").write_text("r1 a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include blocks.spice\n.include helper.spice\nv1 a 0 $ROOT\n.end\n")
    assert runs.inline(str(deck)) == ["r1 a b 1k", f"v1 a 0 {runs.ROOT}"]


def test_probe_splits_the_named_port_only():
    text = ".subckt top a b\nx1 a b mid cell\n+ extra\nx2 mid b cell\n.ends top\nx1 a b mid cell\n"
    probed, load = runs.insert_probe(text, "top", "x1", 2, "lp")
    assert load == "mid_lp"
    lines = probed.split("\n")
    assert lines[1] == "x1 a b mid_lp cell extra"
    assert "vlp mid_lp mid dc 0 ac {lp_v}" in lines and "ilp 0 mid_lp dc 0 ac {lp_i}" in lines
    assert lines[-2] == "x1 a b mid cell"  # the instance outside the subcircuit is untouched


def test_probe_on_a_driving_port_turns_round():
    probed, load = runs.insert_probe(".subckt top a\nx1 out a cell\n.ends top", "top", "x1", 0, "lp", drives=True)
    assert load == "out"
    assert "vlp out out_lp dc 0 ac {lp_v}" in probed.split("\n")


def test_probe_on_a_missing_instance_fails():
    with pytest.raises(FigureError, match="x9"):
        runs.insert_probe(".subckt top a\nx1 a cell\n.ends top", "top", "x9", 0, "lp")


def test_command_bench_outside_signoff_fails_with_a_message():
    import subprocess

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(runs.ROOT, "tools", "loop.py")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr and "is not set" in done.stderr


def test_runs_side_by_side_keep_their_names(monkeypatch):
    monkeypatch.setattr(runs, "simulate", lambda name, body, folder: {"deck": body, "folder": folder})
    found = runs.simulate_together({"logic": "a", "search": "b"}, "here")
    assert found == {"logic": {"deck": "a", "folder": "here"}, "search": {"deck": "b", "folder": "here"}}


def test_a_failed_run_side_by_side_fails(monkeypatch):
    def simulate(name, body, folder):
        if name == "search":
            raise runs.FigureError("the search run failed")
        return {}
    monkeypatch.setattr(runs, "simulate", simulate)
    with pytest.raises(runs.FigureError, match="search"):
        runs.simulate_together({"logic": "a", "search": "b"}, "here")
