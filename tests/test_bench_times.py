import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "bench_times.py")


def run(folder, log, start, end):
    os.makedirs(folder, exist_ok=True)
    for name, stamp in ((log + ".cmd", start), (log, end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_runs_are_summed_and_the_longest_kept(tmp_path):
    run(tmp_path / "mismatch" / "typical", "run.log", 1000, 1300)
    run(tmp_path / "mismatch" / "slow_cold_sample_1", "run.log", 1000, 1100)
    run(tmp_path / "loop" / "typical_fraction_0.1", "command.log", 2000, 2060)
    times = bench_times.bench_times(str(tmp_path))
    assert times["mismatch"] == (2, pytest.approx(400), pytest.approx(300))
    assert times["loop"] == (1, pytest.approx(60), pytest.approx(60))


def test_table_lists_the_costliest_bench_first(tmp_path):
    run(tmp_path / "loop" / "typical", "command.log", 0, 600)
    run(tmp_path / "supply" / "typical", "run.log", 0, 1200)
    lines = bench_times.table(bench_times.bench_times(str(tmp_path))).splitlines()
    assert lines[2].startswith("| supply | 1 | 20.0 | 20.0 |")
    assert lines[3].startswith("| loop | 1 | 10.0 | 10.0 |")


def test_a_run_that_never_started_is_not_counted(tmp_path):
    folder = tmp_path / "startup" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    run(tmp_path / "supply" / "typical", "run.log", 0, 30)
    assert "startup" not in bench_times.bench_times(str(tmp_path))


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(str(tmp_path))
    done = subprocess.run([sys.executable, TOOL, str(tmp_path / "missing")], capture_output=True, text=True)
    assert done.returncode == 1 and "no folder" in done.stderr
