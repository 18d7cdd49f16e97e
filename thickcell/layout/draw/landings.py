"""Landing columns: sources and drains with their cuts and li1."""

import math

from ..geometry import Rect
from ..model import SUPPLIES
from ..rules import snap_down, snap_up
from .drawing import DrawError, Part, device_span


def cuts_along(length, cut, space, enclosure):
    """How many cuts fit in a row across a landing of this length."""
    room = length - 2 * enclosure
    if room < cut - 1e-9:
        return 0
    return int(math.floor((room - cut) / (cut + space) + 1e-9)) + 1


def stack(geometry, low, high, count):
    """Bottom y of each of count cuts, centred between low and high on the grid."""
    size = count * geometry.cut + (count - 1) * geometry.cut_space
    start = snap_down(low + (high - low - size) / 2, geometry.r.grid)
    return [round(start + index * geometry.cut_pitch, 6) for index in range(count)]


def draw_landings(drawing):
    for column in drawing.cell.columns:
        if column.is_gate:
            continue
        part = Part(f"land{column.index}", 2 * column.index)
        for row in ("n", "p"):
            entry = column.entry(row)
            if entry and entry[0] == "net":
                draw_landing(drawing, part, column.index, row, entry[1])
        drawing.parts[part.node] = part


def landing_cuts(drawing, net, row, index, length):
    """Rows of cuts along the device width and cuts across, by the contact policy."""
    geometry = drawing.geometry
    rows_fit = cuts_along(length, geometry.cut, geometry.cut_space, geometry.diff_cut_side)
    if rows_fit == 0:
        raise DrawError(f"{drawing.cell.place_path}: landing {net} in column {index} holds no cut")
    if drawing.rules.policy == "single":
        rows_fit, across = 1, 1
    elif drawing.rules.policy == "double" or rows_fit >= 2:
        across = 1
    else:
        across = 2
    count = rows_fit * across
    drawing.notes[f"{row}{index}"] = count
    if count < 2:
        drawing.single.append(f"{net} ({row} row, column {index})")
    return rows_fit, across


def draw_landing(drawing, part, index, row, net):
    """Diffusion, cuts and li1 of one source or drain, with its wires to a rail and to li1 straps."""
    geometry = drawing.geometry
    left, right = drawing.neighbours(index, row)
    beside = [drawing.devices[item[1]] for item in (left, right) if item and item[0] == "device"]
    widths = [device.width for device in beside]
    y0, y1 = device_span(geometry, row, min(widths))
    if net in drawing.inner:
        return
    ends = [item is None or item[0] != "device" for item in (left, right)]
    rows_fit, across = landing_cuts(drawing, net, row, index, y1 - y0)
    ys = stack(geometry, y0, y1, rows_fit)
    width = across * geometry.cut + (across - 1) * geometry.cut_space

    # diffusion: licon.5c in y where it fits, else in x at the ends
    vertical = min(ys) - y0 >= geometry.diff_cut_end - 1e-9 and \
        y1 - (max(ys) + geometry.cut) >= geometry.diff_cut_end - 1e-9
    end = geometry.diff_cut_side if vertical else geometry.diff_cut_end
    d0 = -end if ends[0] else -geometry.diff_cut_side
    d1 = width + (end if ends[1] else geometry.diff_cut_side)
    part.shapes.append(Rect(f"mv{row}diff", d0, y0, d1, y1, f"{row}diff{index}"))

    # cuts and li1
    for x_index in range(across):
        x = x_index * geometry.cut_pitch
        for y in ys:
            part.shapes.append(Rect(f"mv{row}diffc", x, y, x + geometry.cut, y + geometry.cut, net))
    extra = max(0.0, snap_up((geometry.li_width - width) / 2, drawing.grid))
    li0 = ys[0] - geometry.li_over_cut
    li1 = ys[-1] + geometry.cut + geometry.li_over_cut
    x0, x1 = -extra, width + extra
    part.shapes.append(Rect("locali", x0, li0, x1, li1, net))
    drawing.anchors[(index, row)] = part.shapes[-1]

    # risers to the rail and to li1 straps
    reached = False
    if net == "VSS" and row == "n":
        part.shapes.append(Rect("locali", x0, 0, x0 + geometry.li_width, li1, net))
        reached = True
    if net == "VDD" and row == "p":
        part.shapes.append(Rect("locali", x0, li0, x0 + geometry.li_width, geometry.height, net))
        reached = True
    for strap in drawing.row_straps(net, index):
        b0, b1 = drawing.band(strap)
        part.shapes.append(Rect("locali", x0, min(li0, b0), x0 + geometry.li_width, max(li1, b1), net))
        reached = True
    if net in SUPPLIES and not reached:
        raise DrawError(f"{drawing.cell.place_path}: {net} in the {row} row of column {index} reaches no rail")
