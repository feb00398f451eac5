"""Saturation bench: the least V_DS - V_DSAT of the IP's transistors in operation, at the input extremes."""

import fnmatch
import math
import os
import re
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(__file__))
from figures import FigureError, report, setting  # noqa: E402
from runs import ROOT, inline, simulate  # noqa: E402

DECK = "benches/saturation.sp"
COMMON_MODES = (0.85, 0.95)
# At zero input the loop rests on zgen's clamp and the OTA's output stage leaves saturation by
# design, so the points are the signal's extremes only.
DIFFERENTIALS = (-0.112, 0.112)
CHOP_STATES = (0, 1)
CODE = 128
MIN_CURRENT = 1e-9  # below the trim DAC's half unit of about 7 nA, above the leakage of an open bit

# SWITCHES
# Devices that work as switches or logic. They sit in triode or off by design, so they are left out.
SWITCHES = [  # (block, instance) name patterns
    ("vtoi", "xsw_*"),  # input transmission gates
    ("vtoi", "xcal_*"),  # transmission gates to the divider midpoint, open in operation
    ("vtoi", "xc[hx]_*"),  # chopper transmission gates
    ("integ", "xs[np]"),  # reset switch across C_avg
    ("zgen", "xtg[np]"),  # transmission gate into the transconductor
    ("zgen", "xoff"),  # parks the transconductor in calibration
    ("zgen", "xs[124cz]"),  # hold current switches, and the pull-down of hs without a hold current
    ("zgen", "xn[pn][124]"),  # NOR of the hold selects
    ("zgen", "xna[1-4]"),  # NAND of cal and that NOR
    ("zgen", "xpu"),  # lifts pg in calibration without a hold current
    ("trimdac", "xs[12]_*"),  # bit switches, in triode when closed
    ("trimdac", "xi[np][0-7]"),  # bit complement inverters
    ("trimdac", "xs[asl]"),  # start-up: the detector, in triode once vbn is up, and the two switches it opens
    ("latch", "*"),  # clocked comparator and its SR latch
    ("sky130_fd_sc_*", "*"),  # kit logic cells
]

KIT_PREFIX = "sky130_fd_pr__"
KIT_FET = re.compile(r"^sky130_fd_pr__(?:esd_)?([np])fet_\w+$")

Device = namedtuple("Device", "path model polarity chain drain gate source geometry")
Reading = namedtuple("Reading", "device point margin_mv current")


# NETLIST
def without_control(lines):
    """The lines outside .control blocks, which hold the deck's own trim search."""
    kept, in_control = [], False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif not in_control:
            kept.append(line)
    return kept


def logical_lines(text):
    """Lines with continuations joined and comments and control blocks dropped, in lower case."""
    lines = []
    for raw in without_control(text.lower().splitlines()):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def without_parameters(words):
    for index, word in enumerate(words):
        if word == "params:":
            return words[:index]
        if "=" in word:
            return words[:index - 1] if word.startswith("=") else words[:index]
    return words


def parse(text):
    """Subcircuits as {name: (ports, instances)} and the top level's instances, each (name, nodes, cell, size)."""
    cells, top, inside = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1]
            cells[inside] = (without_parameters(words[2:]), [])
        elif words[0] == ".ends":
            inside = None
        elif words[0].startswith("x"):
            named = without_parameters(words)
            if len(named) < 3:
                raise FigureError(f"cannot read the instance line '{line}'")
            size = dict(re.findall(r"\b(w|l|nf)\s*=\s*(\S+)", " ".join(words[len(named):])))
            (cells[inside][1] if inside else top).append((named[0], named[1:-1], named[-1], size))
    return cells, top


def devices(text):
    """Every kit transistor below the top level, with its path, its nets and the (block, instance) pairs above it."""
    cells, top = parse(text)
    found = []

    def walk(instances, block, path, chain, nets):
        for instance, nodes, cell, size in instances:
            here, where = chain + [(block, instance)], ".".join(path + [instance])
            connected = [nets.get(node, node if node == "0" else ".".join(path + [node])) for node in nodes]
            if cell in cells:
                ports, inner = cells[cell]
                if len(ports) != len(nodes):
                    raise FigureError(f"instance {where} has {len(nodes)} nodes and its cell {cell} {len(ports)} ports")
                walk(inner, cell, path + [instance], here, dict(zip(ports, connected)))
            elif KIT_FET.match(cell):
                drain, gate, source = connected[:3]
                geometry = tuple(size.get(key) for key in ("w", "l", "nf"))
                found.append(Device(where, cell, KIT_FET.match(cell)[1], here, drain, gate, source, geometry))
            elif not cell.startswith(KIT_PREFIX):
                raise FigureError(f"instance {where} is of cell {cell}, which the netlist does not hold")

    walk(top, "", [], [], {})
    return found


def stacked_below(found):
    """Paths of devices that feed the source of an identical device on the same gate.

    Such a stack acts as one transistor of twice the length, whose lower part works in triode by design.
    A pair that also meets at the other end is in parallel, not stacked.
    """
    above = {}
    for device in found:
        above.setdefault((device.model, device.geometry, device.gate, device.source), set()).add(device.drain)
    return {device.path for device in found
            if above.get((device.model, device.geometry, device.gate, device.drain), set()) - {device.source}}


def with_includes(path):
    """A netlist file with its own includes written out."""
    lines = []
    for line in open(path).read().splitlines():
        match = re.match(r"\s*\.inc\w*\s+['\"]?([^'\"\s]+)", line, re.I)
        lines += with_includes(os.path.join(os.path.dirname(path), match[1])).splitlines() if match else [line]
    return "\n".join(lines)


def is_switch(device):
    return any(fnmatch.fnmatchcase(block, block_pattern) and fnmatch.fnmatchcase(instance, instance_pattern)
               for block, instance in device.chain for block_pattern, instance_pattern in SWITCHES)


# MARGINS
def margin_mv(polarity, v_ds, v_dsat):
    """V_DS - V_DSAT of an NMOS or V_SD - |V_DSAT| of a PMOS, in mV, from V_DS = V_D - V_S."""
    if polarity == "n":
        return (v_ds - v_dsat) * 1e3
    if polarity == "p":
        return (-v_ds - abs(v_dsat)) * 1e3
    raise FigureError(f"a transistor is n or p, not {polarity!r}")


def drain_source(polarity, reported):
    # ngspice's BSIM4 reports a PMOS's vds with its sign turned, positive in saturation.
    return reported if polarity == "n" else -reported


def worst(readings, min_current=MIN_CURRENT):
    carrying = [reading for reading in readings if abs(reading.current) > min_current]
    if not carrying:
        raise FigureError(f"no transistor carries more than {min_current:g} A")
    return min(carrying, key=lambda reading: reading.margin_mv)


# DECK
def points():
    return [(cm, vdiff, chop) for cm in COMMON_MODES for vdiff in DIFFERENTIALS for chop in CHOP_STATES]


def control(checked):
    # An operating point sees the deck's trim sources at time zero, where they hold previous, so both are set.
    lines = [".control", f"alterparam code = {CODE}", f"alterparam previous = {CODE}", "alterparam calmode = 0",
             f"foreach cm_value {' '.join(map(str, COMMON_MODES))}",
             f"foreach vdiff_value {' '.join(map(str, DIFFERENTIALS))}",
             f"foreach chop_value {' '.join(map(str, CHOP_STATES))}",
             "alterparam cm = $cm_value", "alterparam vdiff = $vdiff_value", "alterparam chop_level = $chop_value",
             "reset", "op", "echo \"saturation_point $cm_value $vdiff_value $chop_value\""]
    for index, device in enumerate(checked):
        name = f"@m.{device.path}.m{device.model}"
        lines += [f"let sat_vds = {name}[vds]", f"let sat_vdsat = {name}[vdsat]", f"let sat_id = {name}[id]",
                  f"echo \"saturation_device {index} $&sat_vds $&sat_vdsat $&sat_id\""]
    return "\n".join(lines + ["end", "end", "end", ".endc"])


def read_log(text, checked):
    """Readings of every checked device at every point from the echo lines of the log."""
    expected, found, point = points(), {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("saturation_point", "saturation_device"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise FigureError(f"cannot read the log line '{line}'") from None
        if not all(math.isfinite(number) for number in numbers):
            raise FigureError(f"the log line '{line}' holds a value that is not a number")
        if words[0] == "saturation_point":
            matches = [known for known in expected if len(numbers) == 3 and all(map(math.isclose, known, numbers))]
            if not matches:
                raise FigureError(f"the log line '{line}' names no point of the bench")
            point = matches[0]
            continue
        if point is None or len(numbers) != 4 or not numbers[0].is_integer() or not 0 <= numbers[0] < len(checked):
            raise FigureError(f"cannot read the log line '{line}'")
        device, (v_ds, v_dsat, current) = checked[int(numbers[0])], numbers[1:]
        margin = margin_mv(device.polarity, drain_source(device.polarity, v_ds), v_dsat)
        found[point, device.path] = Reading(device, point, margin, current)
    missing = [(point, device.path) for point in expected for device in checked if (point, device.path) not in found]
    if missing:
        (point, path), count = missing[0], len(missing)
        raise FigureError(f"the log has no reading of {path} at {describe(point)} ({count} missing)")
    return list(found.values())


def describe(point):
    cm, vdiff, chop = point
    return f"cm {cm:g} V, differential {vdiff * 1e3:+g} mV, chop {chop}"


# REPORT
def write_table(readings, path):
    least = {}
    for reading in readings:
        if abs(reading.current) > MIN_CURRENT and (reading.device.path not in least
                                                   or reading.margin_mv < least[reading.device.path].margin_mv):
            least[reading.device.path] = reading
    with open(path, "w") as stream:
        for reading in sorted(least.values(), key=lambda reading: reading.margin_mv):
            stream.write(f"{reading.margin_mv:9.1f} mV  {reading.current * 1e6:9.3f} uA  {reading.device.path}  "
                         f"{reading.device.model}  {describe(reading.point)}\n")


def measure():
    folder = setting("SIGNOFF_DIR")
    deck = "\n".join(without_control(inline(os.path.join(ROOT, DECK))))
    found = devices(deck + "\n" + with_includes(setting("SIGNOFF_NETLIST")))
    stacked = stacked_below(found)
    checked = [device for device in found if not is_switch(device) and device.path not in stacked]
    if not checked:
        raise FigureError("the netlist holds no transistor outside the switches")
    simulate("saturation", deck + "\n" + control(checked), folder)
    with open(os.path.join(folder, "saturation.log")) as stream:
        readings = read_log(stream.read(), checked)
    write_table(readings, os.path.join(folder, "saturation.txt"))
    least = worst(readings)
    print(f"worst device {least.device.path} ({least.device.model}), {least.margin_mv:.1f} mV at "
          f"{describe(least.point)}, {least.current * 1e6:.3g} uA")
    return {"margin_mv": least.margin_mv}


if __name__ == "__main__":
    sys.exit(report(measure))
