"""Gate columns and their pads."""

from ..geometry import Rect
from ..rules import snap_up
from .drawing import DrawError, Part, device_span


def draw_gates(drawing):
    for column in drawing.cell.columns:
        if column.is_gate:
            net = draw_gate(drawing, column)
            draw_pad(drawing, column, net)


def draw_gate(drawing, column):
    """The poly stripe over the channel of each row's device, reaching poly.8 past the diffusion."""
    geometry, rules = drawing.geometry, drawing.rules
    index = column.index
    part = Part(f"gate{index}", 2 * index)
    rowdevices = {row: drawing.devices[column.entry(row)[1]] for row in ("n", "p")
                  if column.entry(row) and column.entry(row)[0] == "device"}
    lengths = {device.length for device in rowdevices.values()}
    if len(lengths) > 1:
        raise DrawError(f"{drawing.cell.place_path}: column {index} shares a gate between lengths {sorted(lengths)}")
    length = lengths.pop()
    net = next(iter(rowdevices.values())).gate

    contact_y = drawing.template.gate_contact_y(rules)
    low = contact_y - geometry.poly_over_cut
    high = contact_y + geometry.cut + geometry.poly_over_cut
    for row, device in rowdevices.items():
        y0, y1 = device_span(geometry, row, device.width)
        part.shapes.append(Rect(f"mv{row}diff", 0, y0, length, y1, f"{row}gate"))
        if row == "n":
            low = min(low, y0 - rules("poly.8"))
        else:
            high = max(high, y1 + rules("poly.8"))
    part.shapes.append(Rect("poly", 0, low, length, high, net))
    drawing.parts[part.node] = part
    return net


def draw_pad(drawing, column, net):
    """Poly contacts in the gate-contact row with their poly head and li1, and risers to li1 straps."""
    geometry, grid = drawing.geometry, drawing.grid
    index = column.index
    pad = Part(f"pad{index}", 2 * index - 1)
    pad_cuts = 2 if drawing.rules.policy == "widen" else 1
    if pad_cuts == 1:
        drawing.single.append(f"gate {net} (column {index})")

    contact_y = drawing.template.gate_contact_y(drawing.rules)
    span = pad_cuts * geometry.cut + (pad_cuts - 1) * geometry.cut_space
    for number in range(pad_cuts):
        x = number * geometry.cut_pitch
        pad.shapes.append(Rect("polycont", x, contact_y, x + geometry.cut, contact_y + geometry.cut, net))
    pad.shapes.append(Rect("poly", -geometry.poly_over_cut_end, contact_y - geometry.poly_over_cut,
                           span + geometry.poly_over_cut_end,
                           contact_y + geometry.cut + geometry.poly_over_cut, net))

    extra = max(0.0, snap_up((geometry.li_width - span) / 2, grid))
    li0, li1 = contact_y - geometry.li_over_cut, contact_y + geometry.cut + geometry.li_over_cut
    pad.shapes.append(Rect("locali", -extra, li0, span + extra, li1, net))
    drawing.anchors[(index, "gate")] = pad.shapes[-1]
    for strap in drawing.row_straps(net, index):
        b0, b1 = drawing.band(strap)
        pad.shapes.append(Rect("locali", -extra, min(li0, b0), -extra + geometry.li_width, max(li1, b1), net))
    drawing.parts[pad.node] = pad
    drawing.notes[f"pad{index}"] = pad_cuts
