#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extraction into one instance each.

    python3 tools/merge_fingers.py build/extracted/core.spice spice/core.spice build/extracted/core_merged.spice

Magic extracts every finger of a drawn transistor as a device of its own (894 instances in the
core, against 62 in its schematic), and ngspice then spends most of a whole-circuit bench on them.
Fingers with the same model, width and length on the same four nets are one transistor to the
circuit; this writes them as one instance with m = mult = N:

- w and l stay the finger's, so the kit's width terms in delvto and its size bins see what they see
  on the finger-level netlist; m multiplies the finger, so the current is the sum of the N fingers;
- mult = N divides the one mismatch draw by sqrt(N), which is the spread of the mean of N
  independent finger draws, so the merged transistor keeps the mismatch of the drawn one;
- each finger's drain and source areas and perimeters are the mean over the N fingers, taken on a
  common orientation, so the junctions add up to the same totals;
- every other line (resistor segments, capacitors, the wiring capacitance) is kept as it is.

Each merged transistor takes the name and the drain of the schematic's transistor of the same model
on the same four nets (the extraction keeps the schematic's net names), so benches that probe a
device by its instance name find it and read its V_DS the right way round; a transistor with no
such twin, a dummy, is named Xdummy<n>.

The output is generated: rerun this script, never edit it.
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw)
    return lines


def is_fet(words):
    return (words[0][0] in "xX" and len(words) >= 6 and "fet" in words[5]
            and all("=" not in w for w in words[1:6]))


def terminals(d, g, s, b):
    """The four nets with drain and source in a fixed order, as a transistor is symmetric."""
    return (min(d, s), g, max(d, s), b)


def schematic_names(lines):
    """Name and drain net of each schematic transistor, by model and terminals; None where two share them."""
    names = {}
    for line in lines:
        words = line.split()
        if words and is_fet(words):
            key = (words[5], *terminals(*words[1:5]))
            names[key] = None if key in names else (words[0], words[1])
    return names


def merge(lines, names):
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if not words or not is_fet(words):
            out.append(("line", line))
            continue
        d, g, s, b, model = words[1:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise ValueError(f"unread word '{word}' in: {line}")
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
        if set(params) - {"w", "l", "ad", "as", "pd", "ps"}:
            raise ValueError(f"unexpected parameter in: {line}")
        flip = s < d
        d, g, s, b = terminals(d, g, s, b)
        key = (model, params["w"], params["l"], d, g, s, b)
        if key not in groups:
            groups[key] = {"n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(("fet", key))
        group = groups[key]
        group["n"] += 1
        group["ad"] += params.get("as" if flip else "ad", 0.0)
        group["as"] += params.get("ad" if flip else "as", 0.0)
        group["pd"] += params.get("ps" if flip else "pd", 0.0)
        group["ps"] += params.get("pd" if flip else "ps", 0.0)
    taken = {item.split()[0] for kind, item in out if kind == "line" and item.split()}
    text, dummies = [], 0
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, w, l, d, g, s, b = item
        group = groups[item]
        n = group["n"]
        ad, as_, pd, ps = (group[key] / n for key in ("ad", "as", "pd", "ps"))
        name, drain = names.get((model, d, g, s, b)) or (None, d)
        if name is None or name in taken:
            name = f"Xdummy{dummies}"
            dummies += 1
        taken.add(name)
        if drain != d:  # the schematic's drain comes first, as benches read V_DS in that order
            d, s, ad, as_, pd, ps = s, d, as_, ad, ps, pd
        text.append(
            f"{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} m={n} mult={n}")
    fingers = sum(g["n"] for g in groups.values())
    return text, fingers, len(groups), dummies


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.splitlines()[2].strip())
    source, schematic, target = sys.argv[1:]
    names = schematic_names(logical_lines(schematic))
    text, fingers, merged, dummies = merge(logical_lines(source), names)
    if not merged:
        sys.exit(f"{source}: no transistor found")
    header = [f"* generated by tools/merge_fingers.py from {source}, names from {schematic}: "
              f"{fingers} fingers merged into {merged} transistors, {dummies} of them unnamed; "
              "rerun it, never edit this file"]
    with open(target, "w") as handle:
        handle.write("\n".join(header + text) + "\n")
    print(f"{target}: {fingers} fingers merged into {merged} transistors, {dummies} of them unnamed")


if __name__ == "__main__":
    main()
