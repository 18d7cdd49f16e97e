"""N diffusion lengthened to the sides, and npc joins."""

from ..geometry import Rect, distance, gap
from .drawing import DrawError, npc_boxes, side_insets


def apply_edge_rules(drawing):
    reach_sides(drawing)
    bridge_npc(drawing)


def reach_sides(drawing):
    """Lengthen the N diffusion nearest a side toward it, to the least inset, wherever its inset
    lies between the two ranges of the edge rule (Template.n_edges). The piece runs at the width of the
    strip that it extends and must keep poly.4 from poly, licon.14 from poly contacts and
    difftap.15a from diffusion of another run; where it can't, the drawing stops."""
    rules = drawing.rules
    least, near, far = drawing.template.n_edges(rules)
    keep = {"poly": rules("poly.4"), "polycont": rules("licon.14"),
            "mvndiff": rules("difftap.15a"), "mvpdiff": rules("difftap.15a")}
    pieces = []
    for side, low, high, inset, rect in side_insets(drawing.rects, drawing.width):
        if not near + 1e-9 < inset < far - 1e-9:
            continue
        if side == "left":
            piece = Rect("mvndiff", least, low, rect.x0, high, rect.net)
        else:
            piece = Rect("mvndiff", rect.x1, low, round(drawing.width - least, 6), high, rect.net)
        run = run_of(drawing, rect)
        for shape in drawing.rects:
            space = keep.get(shape.layer)
            if space is None or shape in run or distance(shape, piece) >= space - 1e-9:
                continue
            raise DrawError(f"{drawing.cell.place_path}: N diffusion {inset:.3f} um from the {side} side "
                            f"needs at most {near:.3f} or at least {far:.3f} (hvntm.2), and can't reach "
                            f"the side past {shape.layer} of {shape.net or '?'} at ({shape.x0:.3f}, "
                            f"{shape.y0:.3f})")
        pieces.append(piece)
    drawing.rects.extend(pieces)


def run_of(drawing, rect):
    """The diffusion shapes that touch a shape, through one another: its unbroken run."""
    diffusion = [shape for shape in drawing.rects if shape.layer == rect.layer]
    run, todo = [rect], [rect]
    while todo:
        current = todo.pop()
        for shape in diffusion:
            if shape not in run and distance(shape, current) <= 1e-9:
                run.append(shape)
                todo.append(shape)
    return run


def bridge_npc(drawing):
    """Join the npc of two poly contacts that lie closer than the kit's npc.2 with drawn npc, which
    Magic writes as a mask hint. Magic's own merge closes only gaps under 0.26 um, so a gap of
    0.26 to 0.27 um would stay and break npc.2."""
    boxes = sorted(npc_boxes(drawing.rects, drawing.rules), key=lambda box: (box.x0, box.y0))
    kit = drawing.rules.kit("npc.2")
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            apart = distance(first, second)
            if not 1e-9 < apart < kit - 1e-9:
                continue
            if gap(first.x0, first.x1, second.x0, second.x1) > 0:
                x0, x1 = sorted((min(first.x1, second.x1), max(first.x0, second.x0)))
                y0, y1 = min(first.y0, second.y0), max(first.y1, second.y1)
            else:
                x0, x1 = min(first.x0, second.x0), max(first.x1, second.x1)
                y0, y1 = sorted((min(first.y1, second.y1), max(first.y0, second.y0)))
            drawing.rects.append(Rect("npc", x0, y0, x1, y1, first.net))
