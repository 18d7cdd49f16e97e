"""Pin strips and their arcs."""

from ..compact import LEFT
from ..geometry import Rect, gap
from .drawing import RIGHT, DrawError, Part


def add_pins(drawing):
    for port, index in drawing.cell.pins.items():
        add_pin(drawing, port, index)


def add_pin(drawing, port, index):
    """A li1 strip for the pin, free in x over its column's li1, with spacing arcs to other parts."""
    geometry, left, right = drawing.geometry, drawing.pin_left, drawing.pin_right
    owner = drawing.parts[drawing.end_node(index)]
    wires = [shape for shape in owner.shapes if shape.layer == "locali" and shape.net == port]
    if not wires:
        raise DrawError(f"{drawing.cell.place_path}: pin {port} column {index} has no li1 of {port}")
    li = wires[0]

    # reach over any li1 of the port just above or below, or the strip leaves a notch
    low, high = li.y0, li.y1
    for wire in wires[1:]:
        if 0 < gap(wire.y0, wire.y1, low, high) < geometry.li_space:
            low, high = min(low, wire.y0), max(high, wire.y1)
    li = Rect("locali", li.x0, low, li.x1, high, port)
    pin = Part(f"pin{port}", owner.key, [Rect("locali", -left, li.y0, right, li.y1, port)])
    drawing.parts[pin.node] = pin
    drawing.pins[port] = (pin, owner, li)

    # arcs to the owner, to other parts and to both sides
    drawing.graph.arc(owner.node, pin.node, li.x0 + left, f"pin {port} on its column")
    for other in drawing.parts.values():
        if other.key == owner.key or other is pin:
            continue
        for shape in other.shapes:
            space = drawing.spacing.get(("locali", shape.layer))
            if space is None or shape.net == port or gap(shape.y0, shape.y1, li.y0, li.y1) >= space - 1e-9:
                continue
            if other.key < owner.key:
                drawing.graph.arc(other.node, pin.node, shape.x1 + space + left, f"{shape.net} / pin {port}")
            else:
                drawing.graph.arc(pin.node, other.node, right + space - shape.x0, f"pin {port} / {shape.net}")
    drawing.graph.arc(LEFT, pin.node, drawing.sides["locali"] + left, f"left side / pin {port}")
    drawing.graph.arc(pin.node, RIGHT, right + drawing.sides["locali"], f"pin {port} / right side")
