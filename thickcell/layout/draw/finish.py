"""Rails, gap fills, well and labels of a logic cell, then its self-check."""

from ..geometry import Rect, narrow_gaps
from ..model import SUPPLIES
from .check import self_check
from .drawing import RIGHT, DrawError, Drawing
from .rails import rail_labels, rails, well


def finish_cell(drawing):
    """Rails, well and labels, then the spacing self-check."""
    cell, template, width = drawing.cell, drawing.template, drawing.width
    drawing.rects.extend(rails(template, drawing.rules, width, contacts=True))
    fill_gaps(drawing)
    drawing.rects.append(well(template, width, overhang=True))
    labels = []
    for number, port in enumerate(cell.ports, 1):
        if port in SUPPLIES:
            continue
        pin, owner, li = drawing.pins[port]
        centre = drawing.x[pin.node]
        labels.append((port, Rect("locali", round(centre - drawing.pin_left, 6), li.y0,
                                  round(centre + drawing.pin_right, 6), li.y1, port), number))
    labels.extend(rail_labels(cell, template, width))

    result = Drawing(cell.name, width, drawing.rects, labels, "logic", drawing.notes, drawing.single,
                     drawing.x[RIGHT], drawing.binding)
    self_check(result, template, drawing.rules)
    return result


def fill_gaps(drawing):
    """Fill each notch or slot narrower than li.3, m1.2 or poly.2 inside one net's li1, met1 or
    poly, where pieces of one net that are drawn apart meet with a jog: a landing's li1 and a
    head's, or the poly heads of two pads of one gate net in neighbouring gate columns. Poly is
    never filled over diffusion, where it would make a transistor; such a gap is left for the
    self-check to name."""
    diffusion = [rect for rect in drawing.rects if rect.layer in ("mvndiff", "mvpdiff")]
    for layer, rule in (("locali", "li.3"), ("metal1", "m1.2"), ("poly", "poly.2")):
        for _ in range(4):
            try:
                found = narrow_gaps(drawing.rects, layer, drawing.rules(rule))
            except ValueError as error:
                raise DrawError(f"{drawing.cell.place_path}: {error}") from None
            if layer == "poly":
                found = [gap for gap in found if not any(
                    gap.x0 < rect.x1 and rect.x0 < gap.x1 and gap.y0 < rect.y1 and rect.y0 < gap.y1
                    for rect in diffusion)]
            if not found:
                break
            drawing.rects.extend(found)
        else:
            raise DrawError(f"{drawing.cell.place_path}: {layer} gaps inside nets still open after 4 passes")
