#!/usr/bin/env python3
"""Check that a merged extracted netlist has one transistor for each
transistor of the schematic.

The kit draws one mismatch sample for each device over its whole area, so a
schematic device that the layout splits into two pieces on different nets,
or that the finger merge leaves as two devices, would get two draws and
half the mismatch. Each schematic MOS must match exactly one merged device
of the same model, gate, bulk, pair of channel nets and length, with the
same total width. The finger count may differ, because the kit's draw
depends on the total area alone. The only other transistors allowed are
dummies with drain, gate and source on one net.

usage: draws.py SCHEMATIC.spice MERGED.spice CELL
"""

import re
import sys
from pathlib import Path

from merge_fingers import NetlistError, number, parameters

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\b(.*)$", re.IGNORECASE)


def subcircuit(lines, cell):
    """The lines of subcircuit cell, with continuation lines joined and
    comments dropped."""
    joined = []
    for raw in lines:
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    inside = None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = []
        elif words[0].lower().startswith(".ends") and inside is not None:
            return inside
        elif inside is not None:
            inside.append(line)
    raise NetlistError(f"no subcircuit {cell}")


def transistors(lines):
    found = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            if line.lower().startswith("x") and re.search(r"\bsg13_(?:hv|lv)_[np]mos\b", line, re.IGNORECASE):
                raise NetlistError(f"unread transistor line: {line!r}")
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"{name}: no {key}")
        if number(values.get("m", "1")) != 1:
            raise NetlistError(f"{name}: has a multiplier, which shares one draw")
        nets = [net.lower() for net in (drain, gate, source, bulk)]
        found.append({
            "name": name,
            "key": (model.lower(), nets[1], nets[3], tuple(sorted((nets[0], nets[2]))), round(number(values["l"]) * 1e9)),
            "w": number(values["w"]),
            "dummy": nets[0] == nets[1] == nets[2],
        })
    return found


def compare(schematic, merged):
    """Problems found, and the number of dummies passed over."""
    problems = []
    left = list(merged)
    for device in schematic:
        same = [other for other in left if other["key"] == device["key"]]
        for other in same:
            left.remove(other)
        if len(same) != 1:
            problems.append(f"{device['name']}: {len(same)} devices in the layout, not 1")
            continue
        other = same[0]
        if abs(other["w"] - device["w"]) > 1e-3 * device["w"]:
            problems.append(f"{device['name']}: w={other['w'] * 1e6:.4g}u in the layout, "
                            f"w={device['w'] * 1e6:.4g}u in the schematic")
    dummies = [other for other in left if other["dummy"]]
    for other in left:
        if not other["dummy"]:
            problems.append(f"{other['name']}: in the layout only")
    return problems, len(dummies)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    schematic_path, merged_path, cell = Path(argv[1]), Path(argv[2]), argv[3]
    for path in (schematic_path, merged_path):
        if not path.is_file():
            print(f"draws: {path} is missing", file=sys.stderr)
            return 2
    try:
        schematic = transistors(subcircuit(schematic_path.read_text().splitlines(), cell))
        merged = transistors(subcircuit(merged_path.read_text().splitlines(), cell))
    except NetlistError as error:
        print(f"draws: {error}", file=sys.stderr)
        return 2
    if not schematic:
        print(f"draws: {schematic_path} has no transistor in {cell}", file=sys.stderr)
        return 2
    problems, dummies = compare(schematic, merged)
    for problem in problems:
        print(f"draws: {cell}: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"draws: {cell}: {len(schematic)} transistors, one device each, and {dummies} dummy devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
