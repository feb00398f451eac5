"""Wall time of each bench's runs in a sign-off folder, from the times of each run's command and log files."""

import os
import sys

# Each run leaves NAME.log.cmd when it starts and writes NAME.log until it ends.
LOGS = ("run.log", "command.log")


class TimesError(Exception):
    """The folder holds no finished run."""


def run_seconds(folder):
    """Seconds from a run's start to the last write of its log, or None where the folder holds no run."""
    for log in LOGS:
        path = os.path.join(folder, log)
        if os.path.exists(path) and os.path.exists(path + ".cmd"):
            return os.path.getmtime(path) - os.path.getmtime(path + ".cmd")
    return None


def bench_times(spec):
    """{bench: (runs, summed seconds, longest seconds)} for every bench folder under spec/."""
    if not os.path.isdir(spec):
        raise TimesError(f"there is no folder {spec}")
    times = {}
    for bench in sorted(os.listdir(spec)):
        runs = [os.path.join(spec, bench, run) for run in sorted(os.listdir(os.path.join(spec, bench)))
                if os.path.isdir(os.path.join(spec, bench, run))] if os.path.isdir(os.path.join(spec, bench)) else []
        seconds = [value for value in map(run_seconds, runs) if value is not None]
        if seconds:
            times[bench] = (len(seconds), sum(seconds), max(seconds))
    if not times:
        raise TimesError(f"{spec} holds no finished run")
    return times


def table(times):
    lines = ["| Bench | Runs | Summed run time (min) | Longest run (min) |", "|---|---|---|---|"]
    for bench, (runs, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {total / 60:.1f} | {longest / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    try:
        print(table(bench_times(argv[1])))
    except TimesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
