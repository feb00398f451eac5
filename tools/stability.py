"""Stability bench: the OTA in its own capacitive loop and the local loops of vtoi and core, broken by Tian probes."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from figures import loop_margin, report, setting  # noqa: E402
from runs import ROOT, inline, insert_probe, simulate  # noqa: E402

# PROBES
# (name, subcircuit, instance, port counted from 0, whether that port drives its node, path of the
# subcircuit's instance in the bench)
OTA_LOOP = ("ota", "imarc_analog", "xota", 3, False, "xdut")
LOCAL_LOOPS = [
    ("shunt_p", "vtoi", "xsh_p", 1, False, "xdut.xvtoi"),
    ("shunt_n", "vtoi", "xsh_n", 1, False, "xdut.xvtoi"),
    ("tail_1", "core", "xt1", 1, False, "xdut.xcore"),
    ("tail_2", "core", "xt2", 1, False, "xdut.xcore"),
]
INPUTS = (-0.2, 0.0, 0.2)  # DC differential inputs at the full-scale peak and zero

# At zero input the averaging loop rests on zgen's clamp whenever the trimmed residual is negative,
# and the OTA's output stage then sits in saturation with no loop around it, so the OTA's margin
# is taken at the two full-scale levels only.
OTA_LEVELS = (0, 2)


def control(probes):
    lines = [".control"]
    for level_index, level in enumerate(INPUTS):
        lines.append(f"alterparam vdiff = {level}")
        for name, node, path in probes:
            if name == OTA_LOOP[0] and level_index not in OTA_LEVELS:
                continue
            stem = f"{name}_{level_index}"
            lines += [f"alterparam {name}_v = 1", f"alterparam {name}_i = 0", "reset", "ac dec 20 10 3g",
                      f"wrdata {stem}_voltage.txt v({path}.{node})",
                      f"alterparam {name}_v = 0", f"alterparam {name}_i = 1", "reset", "ac dec 20 10 3g",
                      f"wrdata {stem}_current.txt -i(v.{path}.v{name})", f"alterparam {name}_i = 0"]
    return "\n".join(lines + [".endc"])


def measure():
    folder = setting("SIGNOFF_DIR")
    deck = "\n".join(inline(os.path.join(ROOT, "benches/stability.sp")))
    with open(setting("SIGNOFF_NETLIST")) as stream:
        cells = stream.read()
    probes, parameters = [], []
    for name, subckt, instance, port, drives, path in [OTA_LOOP, *LOCAL_LOOPS]:
        if subckt == "imarc_analog":
            deck, node = insert_probe(deck, subckt, instance, port, name, drives)
        else:
            cells, node = insert_probe(cells, subckt, instance, port, name, drives)
        probes.append((name, node, path))
        parameters.append(f".param {name}_v=0 {name}_i=0")
    netlist = os.path.join(folder, "probed_cells.spice")
    with open(netlist, "w") as stream:
        stream.write(cells)
    simulate("stability", "\n".join([*parameters, deck, control(probes)]), folder, netlist)
    margins = {}
    for name, _, _ in probes:
        levels = OTA_LEVELS if name == OTA_LOOP[0] else range(len(INPUTS))
        stems = [os.path.join(folder, f"{name}_{level_index}") for level_index in levels]
        margins[f"{name}_pm_deg"] = min(loop_margin(f"{stem}_voltage.txt", f"{stem}_current.txt") for stem in stems)
    margins["local_pm_deg"] = min(value for name, value in margins.items() if name != "ota_pm_deg")
    return margins


if __name__ == "__main__":
    sys.exit(report(measure))
