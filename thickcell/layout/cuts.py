"""Conductors and cuts of a built layout."""

from dataclasses import dataclass

import klayout.db as db

from .layers import DIFF, LI1, LICON, MCON, MET1, MET2, POLY, TAP, VIA

CUT_NAMES = {LICON: "licon", MCON: "mcon", VIA: "via"}

# cut layer: the conductors below it and the one above it
STACKS = {
    LICON: (("diff", "tap", "poly"), "li1"),
    MCON: (("li1",), "met1"),
    VIA: (("met1",), "met2"),
}


class LayoutError(Exception):
    pass


@dataclass
class Cut:
    layer: tuple
    index: int          # position among the top cell's shapes on its layer, after flattening
    box: db.Box
    dbu: float

    def place(self):
        center = self.box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f})"


@dataclass
class Group:
    transition: str
    cuts: list
    lower: tuple = ()   # (conductor, piece) pairs below the cuts
    upper: tuple = ()   # and above them

    def place(self):
        box = db.Box()
        for cut in self.cuts:
            box += cut.box
        center, dbu = box.center(), self.cuts[0].dbu
        return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def load(gds, cell):
    """The layout in a GDS file and its cell CELL, flattened."""
    if not gds.is_file():
        raise LayoutError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"can't read {gds}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{gds} holds no cell {cell}")
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def pieces(shapes):
    return list(shapes.merged().each())


def touched(polygons, box):
    probe = db.Region(box)
    return [index for index, polygon in enumerate(polygons)
            if polygon.bbox().overlaps(box) and not (db.Region(polygon) & probe).is_empty()]


def conductors(layout, top):
    """Merged pieces of each conducting layer. Diffusion is split by poly into its source and drain pieces."""
    diff, tap, poly, li1, met1, met2 = (region(layout, top, layer) for layer in (DIFF, TAP, POLY, LI1, MET1, MET2))
    return {"diff": pieces(diff - poly), "tap": pieces(tap), "poly": pieces(poly),
            "li1": pieces(li1), "met1": pieces(met1), "met2": pieces(met2)}


def group_cuts(layout, top, shapes=None):
    """Cuts of each layer, grouped by the lower and upper merged shapes that they join."""
    shapes = conductors(layout, top) if shapes is None else shapes
    groups = {}
    for layer, (lowers, upper_kind) in STACKS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for position, shape in enumerate(top.shapes(index).each()):
            if shape.is_text():
                continue
            cut = Cut(layer, position, shape.bbox(), layout.dbu)
            lower = tuple((kind, piece) for kind in lowers for piece in touched(shapes[kind], cut.box))
            upper = tuple((upper_kind, piece) for piece in touched(shapes[upper_kind], cut.box))
            if not lower or not upper:
                raise LayoutError(f"{CUT_NAMES[layer]} at {cut.place()} um joins no "
                                  f"{'/'.join(lowers) if not lower else upper_kind}")
            kinds = "+".join(dict.fromkeys(kind for kind, _ in lower))
            key = (layer, lower, upper)
            groups.setdefault(key, Group(f"{kinds} to {upper_kind}", [], lower, upper)).cuts.append(cut)
    return list(groups.values())
