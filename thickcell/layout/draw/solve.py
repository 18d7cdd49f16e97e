"""Solving the constraint graph."""

import math

from ..compact import CompactError
from ..geometry import gap
from ..rules import snap_up
from .drawing import RIGHT, DrawError


def solve_graph(drawing):
    """Least x of every part, with pins moved up to site lines and stripes kept under their pads."""
    site, grid = drawing.template.site, drawing.grid
    for _ in range(6):
        try:
            x = drawing.graph.solve()
        except CompactError as error:
            raise DrawError(f"{drawing.cell.place_path}: {error}") from None
        moved = pins_to_sites(drawing, x) | stripes_under_pads(drawing, x) | npc_apart(drawing, x)
        if not moved:
            break
    else:
        raise DrawError(f"{drawing.cell.place_path}: pins and pads did not settle in 6 passes")
    drawing.x = x
    drawing.width = snap_up(math.ceil(x[RIGHT] / site - 1e-6) * site, grid)
    drawing.binding = explain(drawing, RIGHT)


def pins_to_sites(drawing, x):
    site, grid = drawing.template.site, drawing.grid
    moved = False
    for port, (pin, owner, li) in drawing.pins.items():
        centre = x[pin.node]
        target = snap_up(math.ceil((centre - site / 2) / site - 1e-6) * site + site / 2, grid)
        if target - centre > 1e-6:
            drawing.moves[pin.node] = explain(drawing, pin.node) + [
                (f"pin {port} up to its site line", round(target - centre, 6))]
            drawing.graph.lower_bound(pin.node, target, f"site line of pin {port}")
            moved = True
    return moved


def explain(drawing, node):
    """The arcs that hold a node at its x, as (why, weight); a lower bound that moved a pin
    to its site line is told as the arcs that held the pin before and the move."""
    path = drawing.graph.binding_path(node)
    if path and path[0][0] in drawing.moves and path[0][1].startswith("site line of pin "):
        return drawing.moves[path[0][0]] + [(why, weight) for target, why, weight in path[1:]]
    return [(why, weight) for target, why, weight in path]


def stripes_under_pads(drawing, x):
    moved = False
    for column in drawing.cell.columns:
        if not column.is_gate:
            continue
        index = column.index
        head = next(shape for shape in drawing.parts[f"pad{index}"].shapes if shape.layer == "poly")
        length = next(shape for shape in drawing.parts[f"gate{index}"].shapes if shape.layer == "poly").x1
        if x[f"pad{index}"] + head.x0 > x[f"gate{index}"] + length - drawing.overlap + 1e-6:
            drawing.graph.lower_bound(f"gate{index}", x[f"pad{index}"] + head.x0 - length + drawing.overlap,
                                      f"stripe of column {index}")
            moved = True
    return moved


def npc_apart(drawing, x):
    """Poly contacts of two parts whose npc would lie between npc.2 and npc.2 plus the margin.

    Magic grows npc by licon.15 around each poly contact. A gap under the kit's npc.2 is bridged by
    the drawing (bridge_npc); a wider one is pushed out to npc.2 with the margin."""
    grow, kit, wanted = drawing.rules("licon.15"), drawing.rules.kit("npc.2"), drawing.rules("npc.2")
    contacts = sorted(((round(x[part.node] + shape.x0, 6), round(x[part.node] + shape.x1, 6), shape, part)
                       for part in drawing.parts.values() for shape in part.shapes if shape.layer == "polycont"),
                      key=lambda item: item[0])
    moved = False
    for position, (a0, a1, a, first) in enumerate(contacts):
        for b0, b1, b, second in contacts[position + 1:]:
            if first is second:
                continue
            across = max(0.0, gap(a.y0, a.y1, b.y0, b.y1) - 2 * grow)
            npc = math.hypot(max(0.0, b0 - a1 - 2 * grow), across)
            if npc < kit - 1e-9 or npc >= wanted - 1e-9:
                continue
            need = snap_up(2 * grow + math.sqrt(wanted ** 2 - across ** 2), drawing.grid)
            drawing.graph.arc(first.node, second.node, a.x1 + need - b.x0,
                              f"npc of polycont {a.net} in {first.node} / polycont {b.net} in {second.node}")
            moved = True
    return moved
