"""Zero spread at the core output over mismatch seeds, with the mismatch of all but one part removed."""

import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
BLOCKS = ["bias", "vtoi", "core", "ota", "integ", "zgen", "trimdac", "latch"]
CORNERS = {"typical": ("tt", "nom", "typical__cap_typical", 1.8, 27),
           "slow_cold": ("ss", "high", "high__cap_high", 1.62, -20),
           "fast_hot": ("ff", "low", "low__cap_low", 1.98, 85)}

# PARTS
# name: (block, instance pattern); an empty pattern keeps the whole block
PARTS = {
    "every block": None,
    "loop devices": ("core", r"X[ABCD][12]$"),
    "loop cascodes": ("core", r"XL"),
    "precise array, positions": ("core", r"XP[AB][12]|XK[AB][12]"),
    "precise array, master unit": ("core", r"XPM$|XKM$"),
    "position sinks": ("core", r"XS[ab]|XF[ab]"),
    "master sinks": ("core", r"XSM|XKM[PN]"),
    "master NMOS mirror": ("core", r"XM[DC]|XKM[DC]"),
    "master PMOS mirror": ("core", r"XP[DCS]|XK[DCS]"),
    "vtoi": ("vtoi", ""),
    "bias": ("bias", ""),
    "trimdac": ("trimdac", ""),
    "zgen, ota, integ, latch": ("zgen|ota|integ|latch", ""),
}

# The residual is read as the current that holds sum at vref with the trim at mid-scale, the
# zero that the search must cancel. The hold is an analysis probe, not part of the circuit.
BODY = """
.func trimbit(value, position) {floor(value / 2**position) - 2 * floor(value / 2**(position + 1))}
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u
xdut vdd vss inp inn iout ibias vdd 0 0 vdd 0 vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 dec imarc_analog
vplus inp 0 0.9
vminus inn 0 0.9
rload iout 0 50k
ehold xdut.sum 0 xdut.vref 0 1
.control
op
let zero_ua = i(ehold) * 1e6
print zero_ua
.endc
"""


def header(corner, seed):
    process, resistor, rescap, vdd, temp = CORNERS[corner]
    capacitor = "nom" if process == "tt" else resistor
    lines = [".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{resistor}.spice",
             f".include {KIT}/continuous/parameters_cap_{capacitor}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}.spice", f".include {KIT}/rescap/res_{rescap}__lin.spice",
              f".option seed={seed} reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def cells():
    text = "\n".join(open(os.path.join(ROOT, "spice", f"{block}.spice")).read() for block in BLOCKS)
    top = open(os.path.join(ROOT, "spice", "imarc.spice")).read().replace(".include logic.spice", "")
    top = top.replace(".include wells.spice", open(os.path.join(ROOT, "spice", "wells.spice")).read())
    return text + "\n" + top[:top.index("* WHOLE IP")]


def keep_only(text, part):
    """The netlist with a huge mult on every FET outside the part, which removes its mismatch draw."""
    if part is None:
        return text
    blocks, pattern = part
    lines, inside = [], None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        kept = bool(words) and inside is not None and re.fullmatch(blocks, inside) and (not pattern or re.match(pattern, words[0], re.I))
        if inside in BLOCKS and not kept and re.search(r"\bsky130_fd_pr__[np]fet", line):
            code, separator, comment = line.partition(" $ ")
            line = re.sub(r"\bmult=\S+", "", code).rstrip() + " mult=1e6" + separator + comment
        lines.append(line)
    return "\n".join(lines)


def zero_ua(deck_text, folder, name):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(deck_text)
    done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    match = re.search(r"^zero_ua\s*=\s*(\S+)", done.stdout, re.M)
    if done.returncode != 0 or not match:
        raise RuntimeError(f"{name}: ngspice gave no zero_ua (exit {done.returncode})")
    return float(match[1])


def spread(values):
    if len(values) < 2:
        raise ValueError("a spread needs two or more seeds")
    return statistics.pstdev(values)


def main(corner="slow_cold", seeds=40, workers=3):
    folder = os.path.join(ROOT, "build", "contribution")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    os.environ["SPICE_USERINIT_DIR"] = folder
    netlist = cells()
    print(f"| Mismatch kept in | Zero sigma at {corner} (uA) |")
    for index, (name, part) in enumerate(PARTS.items()):
        text = keep_only(netlist, part)
        decks = [(f"* contribution\n{header(corner, seed)}\n{text}\n{BODY}\n.end\n", f"part{index}_seed{seed}")
                 for seed in range(1, seeds + 1)]
        with ThreadPoolExecutor(workers) as pool:
            values = list(pool.map(lambda deck: zero_ua(deck[0], folder, deck[1]), decks))
        print(f"| {name} | {spread(values):.2f} |", flush=True)


if __name__ == "__main__":
    main(*(sys.argv[1:2] or ["slow_cold"]))
