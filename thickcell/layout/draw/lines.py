"""Strap lines kept clear of other nets."""

from ..geometry import gap
from .drawing import DrawError


def space_lines(drawing):
    space_li_straps(drawing)
    space_metal_lines(drawing)
    space_metal_heads(drawing)


def space_li_straps(drawing):
    """A li1 strap spans its end columns, and li1 of other nets on its track stays outside them."""
    for strap in drawing.li_straps:
        b0, b1 = drawing.band(strap)
        ends = []
        for index in (strap.first, strap.last):
            node = drawing.end_node(index)
            wires = [shape for shape in drawing.parts[node].shapes
                     if shape.layer == "locali" and shape.net == strap.net and shape.y0 <= b0 and shape.y1 >= b1]
            if not wires:
                raise DrawError(f"{drawing.cell.place_path}:{strap.line}: strap {strap.net} ends in column {index}, "
                                f"where {strap.net} has no li1")
            ends.append((node, min(shape.x0 for shape in wires), max(shape.x1 for shape in wires)))
        (left_node, left_x, _), (right_node, _, right_x) = ends
        clear_line(drawing, strap, "locali", (b0, b1), drawing.geometry.li_space,
                   (left_node, left_x), (right_node, right_x), ("li1", "strap"))


def space_metal_lines(drawing):
    """Other met1 beside a met1 strap's line keeps m1.2, and no line crosses another net's met1."""
    for strap, ((left_node, left_head), (right_node, right_head)) in drawing.heads:
        clear_line(drawing, strap, "metal1", drawing.line_band(strap), drawing.rules("m1.2"),
                   (left_node, left_head.metal.x0), (right_node, right_head.metal.x1),
                   ("met1", "met1 strap"))


def clear_line(drawing, strap, layer, band, space, left, right, names):
    """Shapes of other nets on the layer that come within space of a strap's line in y stay
    left of its left end or right of its right end; one between its ends stops the drawing."""
    (left_node, left_x), (right_node, right_x) = left, right
    shape_name, line_name = names
    left_key, right_key = drawing.parts[left_node].key, drawing.parts[right_node].key
    for part in drawing.parts.values():
        for shape in part.shapes:
            if shape.layer != layer or shape.net == strap.net:
                continue
            if gap(shape.y0, shape.y1, *band) >= space - 1e-9:
                continue
            if part.key < left_key:
                drawing.graph.arc(part.node, left_node, shape.x1 + space - left_x,
                                  f"{shape_name} {shape.net} / {line_name} {strap.net}")
            elif part.key > right_key:
                drawing.graph.arc(right_node, part.node, right_x + space - shape.x0,
                                  f"{line_name} {strap.net} / {shape_name} {shape.net}")
            else:
                raise DrawError(f"{drawing.cell.place_path}:{strap.line}: {line_name} {strap.net} on track "
                                f"{strap.track} crosses {shape_name} of {shape.net} in {part.node}")


def space_metal_heads(drawing):
    """Two met1 straps of different nets on tracks too close for m1.2 follow one another in x."""
    metal_space = drawing.rules("m1.2")
    for position, (first, first_ends) in enumerate(drawing.heads):
        for second, second_ends in drawing.heads[position + 1:]:
            if first.net == second.net:
                continue
            if gap(*drawing.line_band(first), *drawing.line_band(second)) >= metal_space - 1e-9:
                continue
            keys = [[drawing.parts[node].key for node, head in ends] for ends in (first_ends, second_ends)]
            if keys[0][1] < keys[1][0]:
                (node_a, head_a), (node_b, head_b) = first_ends[1], second_ends[0]
            elif keys[1][1] < keys[0][0]:
                (node_a, head_a), (node_b, head_b) = second_ends[1], first_ends[0]
            else:
                raise DrawError(f"{drawing.cell.place_path}:{second.line}: met1 straps {first.net} and "
                                f"{second.net} overlap on tracks {first.track} and {second.track}")
            drawing.graph.arc(node_a, node_b, head_a.metal.x1 + metal_space - head_b.metal.x0,
                              f"met1 strap / met1 strap ({first.net}, {second.net})")
