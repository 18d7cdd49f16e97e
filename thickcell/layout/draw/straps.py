"""Li1 and met1 lines between strap ends."""

from ..geometry import Rect


def draw_straps(drawing):
    x = drawing.x
    for strap in drawing.li_straps:
        b0, b1 = drawing.band(strap)
        owners = [f"{kind}{index}" for index in range(strap.first, strap.last + 1) for kind in ("land", "pad")]
        left = [shape.moved(x[node]) for node in owners if node in drawing.parts
                for shape in drawing.parts[node].shapes
                if shape.layer == "locali" and shape.net == strap.net and shape.y0 <= b0 and shape.y1 >= b1]
        first_x = min(shape.x0 for shape in left)
        last_x = max(shape.x1 for shape in left)
        drawing.rects.append(Rect("locali", first_x, b0, last_x, b1, strap.net))
    for strap, ((left_node, left_head), (right_node, right_head)) in drawing.heads:
        b0, b1 = drawing.line_band(strap)
        drawing.rects.append(Rect("metal1", left_head.metal.moved(x[left_node]).x0, b0,
                                  right_head.metal.moved(x[right_node]).x1, b1, strap.net))
