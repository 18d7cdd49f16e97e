"""Deliberate test bug: erase one li1 strap from a built cell.

This is a planted fault for signoff's fault check, never part of the build.
It takes a cell, a net and the first column of one li1 strap of that net,
finds that strap's line in the cell's drawing, erases li1 under it from
build/mag/CELL.mag and writes the GDS and LEF again with Magic. The placement
is left alone, so the reader still accepts the cell, and only the layout loses
the join.

    build/venv/bin/python tests/faults/cut_strap.py XOR3_1 AXB 0
"""

import sys
from pathlib import Path

from thickcell.layout.draw import draw
from thickcell.layout.magic import stream, units
from thickcell.layout.reader import read_cell
from thickcell.layout.retarget import retarget
from thickcell.layout.rules import load_rules
from thickcell.layout.template import load_template


def strap_box(name, net, column):
    """The drawn li1 line of the strap of a net that starts in a column."""
    rules = load_rules("rules/sky130_thick.toml")
    template = load_template("template/thick12.toml")
    cell = retarget(read_cell(Path("cells") / name, template, rules), rules)
    drawing = draw(cell, template, rules)
    straps = [strap for strap in cell.straps if strap.net == net and strap.layer == "li1"]
    chosen = [strap for strap in straps if strap.first == column]
    if len(chosen) != 1:
        sys.exit(f"cut_strap: {name} has {len(chosen)} li1 straps of {net} from column {column}")

    # draw_straps draws the lines of one track in the placement's order
    strap = chosen[0]
    low, high = template.li_band(rules, strap.track)
    lines = [(rect.x0, low, rect.x1, high) for rect in drawing.rects
             if rect.layer == "locali" and rect.net == net and (rect.y0, rect.y1) == (low, high)]
    same_track = [other for other in straps if other.track == strap.track]
    if len(lines) != len(same_track):
        sys.exit(f"cut_strap: {len(lines)} li1 lines of {net} on track {strap.track}, "
                 f"{len(same_track)} straps in the placement")
    return lines[same_track.index(strap)]


def erase(lines, box, layer="locali"):
    """Cut the box out of every tile of one layer of the .mag text."""
    x0, y0, x1, y1 = (units(value) for value in box)
    out, section, cut = [], None, 0
    for line in lines:
        if line.startswith("<<"):
            section = line
        if section != f"<< {layer} >>" or not line.startswith("rect "):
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


def erase_built(tool, name, net, box, layer="locali"):
    """Erase one layer under the box from build/mag/NAME.mag and write the GDS and LEF again."""
    path = Path("build/mag") / f"{name}.mag"
    lines, cut = erase(path.read_text().splitlines(), box, layer)
    print(f"{tool}: erased {layer} of {net} in {name} at {box} ({cut} tiles)")
    if not cut:
        sys.exit(f"{tool}: no {layer} of {net} under {box}")
    path.write_text("\n".join(lines) + "\n")
    stream([name], "build/mag", "build/gds", "build/lef", "build/log")


def main(name, net, column):
    erase_built("cut_strap", name, net, strap_box(name, net, int(column)))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: cut_strap.py CELL NET FIRST_COLUMN")
    main(*sys.argv[1:4])
