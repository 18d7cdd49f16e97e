"""Deliberate test bug: narrow one li1 line into the margin band.

This is a planted fault for signoff's fault check, never part of the build.
It takes a cell, a net and a width, erases a strip of that width along the
right side of the net's tallest li1 line from build/mag/CELL.mag and writes
the GDS and LEF again with Magic. The li1 left there is narrower than li.1
plus the margin but no narrower than the kit's li.1, so drc and lvs still
pass and only the yield report sees it.

    build/venv/bin/python tests/faults/narrow_li1.py INV_1 Y 0.02
"""

import sys
from pathlib import Path

from cut_strap import erase_built
from thickcell.layout.draw import draw
from thickcell.layout.reader import read_cell
from thickcell.layout.retarget import retarget
from thickcell.layout.rules import load_rules
from thickcell.layout.template import load_template


def strip(name, net, trim):
    """A strip along the right side of the net's tallest li1 line of width li.1, where no other li1 of the
    net reaches past that side and no cut lies within li.5 of it, so that erasing it narrows the line without
    leaving a slot or uncovering a cut."""
    rules = load_rules("rules/sky130_thick.toml")
    template = load_template("template/thick12.toml")
    cell = retarget(read_cell(Path("cells") / name, template, rules), rules)
    drawing = draw(cell, template, rules)
    shapes = [rect for rect in drawing.rects if rect.layer == "locali" and rect.net == net]
    lines = [rect for rect in shapes if abs(rect.x1 - rect.x0 - rules("li.1")) < 1e-6]
    if not lines:
        sys.exit(f"narrow_li1: {name} has no li1 line of {net} {rules('li.1'):.3f} um wide")
    line = max(lines, key=lambda rect: rect.y1 - rect.y0)
    left = round(line.x1 - line.x0 - trim, 6)
    if not rules.kit("li.1") <= left < rules("li.1"):
        sys.exit(f"narrow_li1: {left:.3f} um of li1 left is not in the band from li.1 to li.1 plus the margin")

    # the longest stretch of the line with no li1 of the net past its right side and no cut under it
    cuts = [rect for rect in drawing.rects if rect.layer in ("polycont", "mvndiffc", "mvpdiffc", "viali")]
    blocked = sorted([(rect.y0, rect.y1) for rect in shapes if rect.x0 < line.x1 < rect.x1 - 1e-6] +
                     [(rect.y0 - rules("li.5"), rect.y1 + rules("li.5")) for rect in cuts
                      if rect.x0 < line.x1 and rect.x1 > line.x0])
    free, low = [], line.y0
    for y0, y1 in blocked:
        if y0 > low:
            free.append((low, min(y0, line.y1)))
        low = max(low, y1)
    if low < line.y1:
        free.append((low, line.y1))
    low, high = max(free, key=lambda span: span[1] - span[0])
    return (round(line.x1 - trim, 6), low, line.x1, high)


def main(name, net, trim):
    erase_built("narrow_li1", name, net, strip(name, net, float(trim)))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: narrow_li1.py CELL NET TRIM_UM")
    main(*sys.argv[1:])
