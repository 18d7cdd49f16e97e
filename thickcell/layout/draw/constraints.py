"""Constraint arcs between the parts and from the cell's sides."""

from ..compact import LEFT
from ..geometry import gap
from .drawing import RIGHT, DrawError


def constrain(drawing):
    runs = diffusion_runs(drawing.cell)
    space_parts(drawing, runs)
    space_gates(drawing)
    bound_sides(drawing)
    join_pads(drawing)


def diffusion_runs(cell):
    """Number the unbroken diffusion runs of each row, so that shapes of one run need no space."""
    runs = {}
    for row in ("n", "p"):
        current = 0
        previous_filled = False
        for column in cell.columns:
            entry = column.entry(row)
            filled = bool(entry) and entry[0] != "break"
            if filled and not previous_filled:
                current += 1
            if filled:
                runs[(column.index, row)] = f"{row}{current}"
            previous_filled = filled
    return runs


def same_diffusion(runs, a, b, index_a, index_b):
    rows = {a.layer[2], b.layer[2]}
    if len(rows) != 1:
        return False
    row = rows.pop()
    return runs.get((index_a, row)) is not None and runs.get((index_a, row)) == runs.get((index_b, row))


def space_parts(drawing, runs):
    """Spacing arcs between the shapes of every two parts that face each other in y."""
    ordered = sorted(drawing.parts.values(), key=lambda part: part.key)
    for position, first in enumerate(ordered):
        for second in ordered[position + 1:]:
            if first.key == second.key:
                continue
            index_a, index_b = (first.key + 1) // 2, (second.key + 1) // 2
            for a in first.shapes:
                for b in second.shapes:
                    space = drawing.spacing.get((a.layer, b.layer))
                    if space is None:
                        continue
                    # conductors of one net may meet; cuts keep their spacing whatever their nets
                    if a.net == b.net and a.layer in ("locali", "poly", "metal1"):
                        continue
                    if a.layer.endswith("diff") and same_diffusion(runs, a, b, index_a, index_b):
                        continue
                    if gap(a.y0, a.y1, b.y0, b.y1) >= space - 1e-9:
                        continue
                    drawing.graph.arc(first.node, second.node, a.x1 + space - b.x0,
                                      f"{a.layer} {a.net} in {first.node} / {b.layer} {b.net} in {second.node}")


def space_gates(drawing):
    """Gates on either side of an uncontacted landing keep poly.2 and poly.7. Where the two
    devices beside any landing differ in width, the wider one's diffusion past the narrower
    one's reaches poly.7 from its own gate and keeps poly.4 from the other gate."""
    for row in ("n", "p"):
        for column in drawing.cell.columns:
            entry = column.entry(row)
            if not entry or entry[0] != "net":
                continue
            index = column.index
            left, right = drawing.neighbours(index, row)
            if not (left and left[0] == "device" and right and right[0] == "device"):
                if entry[1] in drawing.inner:
                    raise DrawError(f"{drawing.cell.place_path}: {entry[1]} in column {index} joins nothing")
                continue
            rooms = []
            if entry[1] in drawing.inner:
                rooms.append((max(drawing.rules("poly.2"), drawing.rules("poly.7")), ""))
            if drawing.devices[left[1]].width != drawing.devices[right[1]].width:
                rooms.append((drawing.rules("poly.7") + drawing.rules("poly.4"), ", unequal widths"))
            for room, why in rooms:
                drawing.graph.arc(f"gate{index - 1}", f"gate{index + 1}", drawing.devices[left[1]].length + room,
                                  f"gate {left[1]} / gate {right[1]}{why}")


def bound_sides(drawing):
    drawing.graph.graph.add_node(RIGHT)
    for part in drawing.parts.values():
        for shape in part.shapes:
            half = drawing.sides.get(shape.layer)
            if half is None:
                continue
            drawing.graph.arc(LEFT, part.node, half - shape.x0, f"left side / {shape.layer} in {part.node}")
            drawing.graph.arc(part.node, RIGHT, shape.x1 + half, f"{shape.layer} in {part.node} / right side")


def join_pads(drawing):
    """Each pad's poly head overlaps its stripe by a poly width."""
    for column in drawing.cell.columns:
        if column.is_gate:
            pad = drawing.parts[f"pad{column.index}"]
            head = next(shape for shape in pad.shapes if shape.layer == "poly")
            drawing.graph.arc(f"gate{column.index}", pad.node, drawing.overlap - head.x1,
                              f"pad of column {column.index}")
