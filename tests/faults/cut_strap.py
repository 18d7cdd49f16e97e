"""Deliberate test bug: erase one li1 strap from a built cell.

This is a planted fault for signoff's fault check, never part of the build.
It takes a cell and a net, finds the li1 strap of that net in the cell's
drawing, erases li1 under it from build/mag/CELL.mag and writes the GDS and
LEF again with Magic. The placement is left alone, so the reader still
accepts the cell, and only the layout loses the join.

    build/venv/bin/python tests/faults/cut_strap.py XOR3_1 AXB
"""

import sys
from pathlib import Path

from thickcell.draw import draw
from thickcell.magic import stream, units
from thickcell.reader import read_cell
from thickcell.retarget import retarget
from thickcell.rules import load_rules
from thickcell.template import load_template


def strap_boxes(name, net):
    rules = load_rules("rules/sky130_thick.toml")
    template = load_template("template/thick12.toml")
    cell = retarget(read_cell(Path("cells") / name, template, rules), rules)
    drawing = draw(cell, template, rules)
    boxes = []
    for strap in cell.straps:
        if strap.net != net or strap.layer != "li1":
            continue
        y = template.li_track(rules, strap.track)
        low, high = round(y - rules("li.1") / 2, 6), round(y + rules("li.1") / 2, 6)
        boxes += [(rect.x0, low, rect.x1, high) for rect in drawing.rects
                  if rect.layer == "locali" and rect.net == net and (rect.y0, rect.y1) == (low, high)]
    return boxes


def erase(lines, box):
    """Cut the box out of every locali tile of the .mag text."""
    x0, y0, x1, y1 = (units(value) for value in box)
    out, section, cut = [], None, 0
    for line in lines:
        if line.startswith("<<"):
            section = line
        if section != "<< locali >>" or not line.startswith("rect "):
            out.append(line)
            continue
        a0, b0, a1, b1 = (int(word) for word in line.split()[1:5])
        if a1 <= x0 or a0 >= x1 or b1 <= y0 or b0 >= y1:
            out.append(line)
            continue
        cut += 1
        pieces = [(a0, b0, a1, min(b1, y0)), (a0, max(b0, y1), a1, b1),
                  (a0, max(b0, y0), min(a1, x0), min(b1, y1)), (max(a0, x1), max(b0, y0), a1, min(b1, y1))]
        out += [f"rect {p0} {q0} {p1} {q1}" for p0, q0, p1, q1 in pieces if p1 > p0 and q1 > q0]
    return out, cut


def main(name, net):
    boxes = strap_boxes(name, net)
    if not boxes:
        sys.exit(f"cut_strap: {name} has no li1 strap of {net}")
    path = Path("build/mag") / f"{name}.mag"
    lines = path.read_text().splitlines()
    for box in boxes:
        lines, cut = erase(lines, box)
        print(f"cut_strap: erased li1 of {net} in {name} at {box} ({cut} tiles)")
        if not cut:
            sys.exit(f"cut_strap: no li1 under the {net} strap at {box}")
    path.write_text("\n".join(lines) + "\n")
    stream([name], "build/mag", "build/gds", "build/lef", "build/log")


if __name__ == "__main__":
    main(*sys.argv[1:3])
