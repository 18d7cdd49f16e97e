"""Deliberate test bug: remove the only poly contact of a gate.

This is a planted fault for signoff's fault check, never part of the build.
At the committed point every landing and gate pad holds two cuts, so the
fault first builds the cell again with contact policy single, where the
pad of each gate holds one, and then erases that one poly contact of the
net from build/mag/CELL.mag and writes the GDS and LEF again with Magic.
The net's li1 is then joined to nothing below it.

    build/venv/bin/python tests/faults/drop_only_cut.py INV_1 A
"""

import sys
from pathlib import Path

from cut_strap import erase_built
from thickcell.cli import main as thickcell
from thickcell.layout.draw import draw
from thickcell.layout.reader import read_cell
from thickcell.layout.retarget import retarget
from thickcell.layout.rules import load_rules
from thickcell.layout.template import load_template


def only_contact(name, net):
    """The one poly contact of the net, as drawn with contact policy single."""
    rules = load_rules("rules/sky130_thick.toml").with_settings(policy="single")
    template = load_template("template/thick12.toml")
    drawing = draw(retarget(read_cell(Path("cells") / name, template, rules), rules), template, rules)
    contacts = [rect for rect in drawing.rects if rect.layer == "polycont" and rect.net == net]
    if len(contacts) != 1:
        sys.exit(f"drop_only_cut: {name} drawn with policy single has {len(contacts)} poly contacts of {net}")
    return contacts[0]


def main(name, net):
    contact = only_contact(name, net)
    if thickcell(["build", name, "--policy", "single"]) != 0:
        sys.exit(f"drop_only_cut: {name} did not build with policy single")
    erase_built("drop_only_cut", name, net, (contact.x0, contact.y0, contact.x1, contact.y1), "polycont")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: drop_only_cut.py CELL NET")
    main(*sys.argv[1:])
