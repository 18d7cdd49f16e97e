"""Deliberate test bug: swap the labels of two ports of a built cell.

This is a planted fault for signoff's fault check, never part of the build.
It exchanges the names of two port labels in build/mag/CELL.mag, after the
reader and the drawing, and writes the GDS and LEF again with Magic. The
placement and the schematic are left alone, so only the layout's ports move:
LVS must then fail.

    build/venv/bin/python tests/faults/swap_pins.py MUX2_1 S A0
"""

import sys
from pathlib import Path

from thickcell.layout.magic import stream


def swap(lines, first, second):
    """The .mag lines with the two ports' label names exchanged, and how many labels changed."""
    out, swapped = [], 0
    for line in lines:
        words = line.split()
        if words[:1] == ["flabel"] and words[-1] in (first, second):
            words[-1] = second if words[-1] == first else first
            line = " ".join(words)
            swapped += 1
        out.append(line)
    return out, swapped


def main(name, first, second):
    path = Path("build/mag") / f"{name}.mag"
    lines, swapped = swap(path.read_text().splitlines(), first, second)
    if swapped != 2:
        sys.exit(f"swap_pins: {name} has {swapped} labels named {first} or {second}, not one each")
    path.write_text("\n".join(lines) + "\n")
    print(f"swap_pins: exchanged the labels {first} and {second} of {name}")
    stream([name], "build/mag", "build/gds", "build/lef", "build/log")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: swap_pins.py CELL PORT PORT")
    main(*sys.argv[1:])
