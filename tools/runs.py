"""ngspice runs of command benches: decks composed from the bench files and the sign-off netlist."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from figures import FigureError, read_values, setting

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELL_FILES = "blocks.spice"  # the cells come from the sign-off netlist instead
TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"failed!|Message: .*(failed to|cannot open|mismatched)", re.M)


def inline(path, top=True):
    """The deck with its own includes written out, less the cell files, its title and .end."""
    lines = open(path).read().replace("$ROOT", ROOT).splitlines()
    if top:
        lines = lines[1:]
    kept = []
    for line in lines:
        match = re.match(r"\s*\.inc\w*\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            if os.path.basename(match[1]) != CELL_FILES:
                kept += inline(os.path.join(os.path.dirname(path), match[1]), top=False)
        elif line.strip().lower() != ".end":
            kept.append(line)
    return kept


def insert_probe(text, subckt, instance, port, name, drives=False):
    """Split the node on one port (counted from 0) of an instance inside a subcircuit, and put a Tian probe there.

    The signal runs from the node into the port, or from the port into the node where the port drives
    it. The probe's sources are off unless the parameters NAME_v (1 V in series) or NAME_i (1 A into
    the load side) are set for an ac run. Returns the text and the load side's node name.
    """
    lines, inside = text.split("\n"), None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words[0].lower() == ".ends":
            inside = None
        elif inside == subckt.lower() and words[0].lower() == instance.lower():
            end = index
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            nodes = " ".join([line] + [more[1:] for more in lines[index + 1:end + 1]]).split()
            node = nodes[port + 1]
            split = f"{node}_{name}"
            nodes[port + 1] = split
            driver, load = (split, node) if drives else (node, split)
            probe = [f"v{name} {load} {driver} dc 0 ac {{{name}_v}}", f"i{name} 0 {load} dc 0 ac {{{name}_i}}"]
            lines[index:end + 1] = [" ".join(nodes)] + probe
            return "\n".join(lines), load
    raise FigureError(f"there is no instance {instance} in subcircuit {subckt} to probe")


def simulate(name, body, folder, netlist=None):
    """Run one deck body with the corner's header and the cells; returns the log's values."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(f"* {name}\n.include \"{setting('SIGNOFF_HEADER')}\"\n"
                     f".include \"{netlist or setting('SIGNOFF_NETLIST')}\"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(text)
    trouble = TROUBLE.search(text)
    if done.returncode != 0 or trouble:
        raise FigureError(f"the {name} run failed ({trouble[0].strip() if trouble else f'exit {done.returncode}'}); see {name}.log")
    return read_values(text)


def simulate_together(bodies, folder):
    """Run independent deck bodies {name: body} side by side; returns {name: the log's values}."""
    with ThreadPoolExecutor(len(bodies)) as pool:
        started = {name: pool.submit(simulate, name, body, folder) for name, body in bodies.items()}
        return {name: run.result() for name, run in started.items()}
