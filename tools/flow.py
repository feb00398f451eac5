import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
from figures import FigureError, report, setting  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STEM = os.path.join("sky130hd", "imarc_cal", "base")
CORES = 2

_RULE = re.compile(r"^={10,}\s*$")
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
_VIOLATION = re.compile(r"^violation type: \S")
_DETAIL = re.compile(r"^\s+(srcs: |bbox = )")
_ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")


# READING
def read_report(path):
    if not os.path.isfile(path):
        raise FigureError(f"{path} is missing")
    with open(path) as stream:
        return stream.read()


def sections(text):
    """{title: body} of an ORFS report, whose sections open with a rule of '=', a title and a rule of '-'."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if _RULE.match(lines[index]) and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not _RULE.match(lines[index]):
                body.append(lines[index])
                index += 1
            found[title] = "\n".join(body)
        else:
            index += 1
    return found


def worst_slack(text, title):
    """Least slack, in ns, of the paths under one report_checks section."""
    found = sections(text)
    if title not in found:
        raise FigureError(f"the report has no section '{title}'")
    slacks = []
    for line in found[title].splitlines():
        if "slack" not in line or "(" not in line:
            continue
        match = _SLACK.match(line)
        if not match:
            raise FigureError(f"cannot read the slack line '{line.strip()}' under '{title}'")
        value, status = float(match[1]), match[2]

        # The report prints 10 ps steps, so a small miss can read as 0.00 or -0.00 and would pass a
        # limit of zero. Refuse a figure whose printed sign disagrees with the timer's verdict.
        if (status == "VIOLATED") != (value < 0):
            raise FigureError(f"slack {match[1]} marked {status} under '{title}' is below the report's resolution")
        slacks.append(value)
    if not slacks:
        raise FigureError(f"no path under '{title}'")
    return min(slacks)


def route_violations(drc_text, log_text):
    """Violations in the detailed router's final report, checked against its own last count."""
    count = 0
    for line in drc_text.splitlines():
        if _VIOLATION.match(line):
            count += 1
        elif line.strip() and not _DETAIL.match(line):
            raise FigureError(f"cannot read the router's report line '{line.strip()}'")
    counts = _ROUTER_COUNT.findall(log_text)
    if not counts:
        raise FigureError("the route log has no final count of violations")
    if int(counts[-1]) != count:
        raise FigureError(f"the router's report lists {count} violations and its log {counts[-1]}")
    return count


def figures_of(work):
    reports = os.path.join(work, "reports", STEM)
    finish = read_report(os.path.join(reports, "6_finish.rpt"))
    drc = read_report(os.path.join(reports, "5_route_drc.rpt"))
    route_log = read_report(os.path.join(work, "logs", STEM, "5_2_route.log"))
    return {
        "setup_slack_ns": worst_slack(finish, "finish report_checks -path_delay max"),
        "hold_slack_ns": worst_slack(finish, "finish report_checks -path_delay min"),
        "route_violations": route_violations(drc, route_log),
    }


# FLOW
def run_flow(work):
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    flow_home = setting("FLOW_HOME")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # Make runs inside the work folder because OpenROAD drops scratch files into its current folder.
    log = os.path.join(work, "flow.log")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as stream:
            tail = stream.read().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FigureError(f"the flow stopped with exit code {result.returncode}, see {log}")


def measure():
    work = os.path.join(os.path.abspath(setting("SIGNOFF_DIR")), "orfs")
    run_flow(work)
    return figures_of(work)


if __name__ == "__main__":
    sys.exit(report(measure))
