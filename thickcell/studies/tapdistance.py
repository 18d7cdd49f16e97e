"""Tap distance for OpenROAD's tapcell, from the kit's latch-up reach.

Magic's sky130A rules (LU.2 and LU.3) grow each tap contact by 14.915 um, through the well
that holds it, and flag any diffusion of the other type that the growth does not reach.
tapcell places TAP cells as a checkerboard: in each band of well that two rows share, a TAP
starts every d from the row start. Past the last TAP of a band the row can run on for up to d,
so the diffusion farthest from a contact lies d, plus the contact's offset from TAP's side,
less the least inset of any diffusion from its cell's side, from that contact. The distance
d is the largest whole number of sites for which that stays within the reach less the margin.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from ..layout.cuts import LayoutError, load
from ..layout.layers import BOUNDARY, DIFF, LICON, TAP
from ..layout.template import TemplateError, load_template

REACH_UM = 14.915


class TapError(Exception):
    pass


def tap_distance(reach, margin, offset, inset, site):
    """Largest whole number of sites d with d + offset - inset <= reach - margin, as (sites, um)."""
    for name, value in (("reach", reach), ("margin", margin), ("offset", offset), ("inset", inset), ("site", site)):
        if not isinstance(value, (int, float)) or math.isnan(value) or value < 0:
            raise TapError(f"{name} must be a number of um, at least 0; got {value!r}")
    if site == 0:
        raise TapError("site must be wider than 0 um")
    room = reach - margin - offset + inset
    sites = math.floor(room / site + 1e-9)
    if sites < 1:
        raise TapError(f"a reach of {reach:.3f} um less the margin {margin:.3f} um holds no site past the TAP's "
                       f"contact offset {offset:.3f} um and the inset {inset:.3f} um")
    return sites, round(sites * site, 6)


def boundary(layout, top, name):
    region = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY)))
    if region.is_empty():
        raise TapError(f"{name} has no cell boundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    return region.bbox()


def contact_offset(gds, cell="TAP"):
    """Least distance in x from a side of the TAP to the facing edge of a tap contact, in um."""
    layout, top = load(gds, cell)
    box = boundary(layout, top, cell)
    taps = db.Region(top.begin_shapes_rec(layout.layer(*TAP)))
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*LICON))) & taps
    if contacts.is_empty():
        raise TapError(f"{gds}: {cell} has no licon on its taps")
    least = min(min(contact.bbox().left - box.left, box.right - contact.bbox().right) for contact in contacts.each())
    return round(least * layout.dbu, 6)


def diffusion_inset(gds, cell):
    """Least distance in x from a side of the cell to its diffusion, in um; None if it has none."""
    layout, top = load(gds, cell)
    box = boundary(layout, top, cell)
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
    if diffusion.is_empty():
        return None
    shape = diffusion.bbox()
    return round(min(shape.left - box.left, box.right - shape.right) * layout.dbu, 6)


def least_inset(gds_files):
    """The least diffusion inset over the cells, each GDS holding the cell of its name, and the cell that sets it."""
    found = []
    for gds in gds_files:
        inset = diffusion_inset(Path(gds), Path(gds).stem)
        if inset is not None:
            found.append((inset, Path(gds).stem))
    if not found:
        raise TapError("no cell with diffusion among " + ", ".join(str(gds) for gds in gds_files))
    return min(found)


def build_margin(build):
    """The margin that the build drew its TAP with."""
    path = Path(build) / "cells" / "TAP.json"
    try:
        return float(json.loads(path.read_text())["margin_um"])
    except FileNotFoundError:
        raise TapError(f"no build summary at {path}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise TapError(f"can't read margin_um from {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thickcell tapdistance",
                                     description="The tapcell distance that the latch-up reach allows.")
    parser.add_argument("--build", default="build", help="build folder whose gds/ holds TAP and the row cells")
    parser.add_argument("--template", default="template/thick12.toml")
    parser.add_argument("--margin", type=float, help="margin in um (default: the build's)")
    parser.add_argument("--reach", type=float, default=REACH_UM, help=f"latch-up reach in um (default {REACH_UM})")
    parser.add_argument("--um", action="store_true", help="print the distance in um alone, for a flow script")
    arguments = parser.parse_args(argv)

    try:
        margin = build_margin(arguments.build) if arguments.margin is None else arguments.margin
        site = load_template(arguments.template).site
        folder = Path(arguments.build) / "gds"
        offset = contact_offset(folder / "TAP.gds")
        cells = sorted(path for path in folder.glob("*.gds") if path.stem != "TAP")
        inset, nearest = least_inset(cells)
        sites, distance = tap_distance(arguments.reach, margin, offset, inset, site)
    except (TapError, LayoutError, TemplateError) as error:
        print(f"tapdistance: {error}", file=sys.stderr)
        return 1
    if arguments.um:
        print(f"{distance:.2f}")
        return 0
    print(f"reach {arguments.reach:.3f} um, margin {margin:.3f} um, TAP contact offset {offset:.3f} um, "
          f"least diffusion inset {inset:.3f} um ({nearest})")
    print(f"tap distance: {sites} sites, {distance:.2f} um "
          f"({distance:.2f} + {offset:.3f} - {inset:.3f} = {distance + offset - inset:.3f} um "
          f"<= {arguments.reach - margin:.3f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
