"""Absolute shapes: every part at its x and the diffusion between them."""

from ..geometry import Rect
from .drawing import device_span


def place_shapes(drawing):
    place_parts(drawing)
    fill_diffusion(drawing)


def place_parts(drawing):
    x = drawing.x
    for part in drawing.parts.values():
        drawing.rects.extend(shape.moved(x[part.node]) for shape in part.shapes)
    for port, (pin, owner, li) in drawing.pins.items():
        placed = li.moved(x[owner.node])
        centre = x[pin.node]
        drawing.rects.append(Rect("locali", min(placed.x0, round(centre - drawing.pin_left, 6)), placed.y0,
                                  max(placed.x1, round(centre + drawing.pin_right, 6)), placed.y1, port))


def fill_diffusion(drawing):
    """Diffusion between each gate and the landings or gate beside it in its run: at the narrower
    width of the two devices that share the landing, and past it only near the wider device."""
    x = drawing.x
    keep = drawing.rules("poly.4")
    for row in ("n", "p"):
        for column in drawing.cell.columns:
            entry = column.entry(row)
            if not entry or entry[0] != "device":
                continue
            device = drawing.devices[entry[1]]
            gate_x = x[f"gate{column.index}"]
            for step in (-1, 1):
                other = drawing.cell.columns[column.index + step]
                neighbour = other.entry(row)
                if neighbour[1] in drawing.inner and step == -1:
                    continue

                # the far edge of the run piece, and the device across the landing, if any
                across = drawing.cell.columns[column.index + 2 * step] if 0 <= column.index + 2 * step < len(
                    drawing.cell.columns) else None
                facing = across.entry(row) if across else None
                facing = drawing.devices[facing[1]] if facing and facing[0] == "device" else None
                if neighbour[1] in drawing.inner:
                    far = x[f"gate{column.index + 2}"]
                else:
                    land = [shape.moved(x[f"land{other.index}"]) for shape in drawing.parts[f"land{other.index}"].shapes
                            if shape.layer == f"mv{row}diff"]
                    far = land[0].x1 if step == 1 else land[0].x0
                near = gate_x + device.length if step == 1 else gate_x

                # the width that both devices share runs the whole way; the rest stops poly.4 short
                shared = min(device.width, facing.width) if facing else device.width
                y0, y1 = device_span(drawing.geometry, row, shared)
                name = f"{row}inner{other.index}" if neighbour[1] in drawing.inner else f"{row}fill{other.index}"
                drawing.rects.append(Rect(f"mv{row}diff", min(near, far), y0, max(near, far), y1, name))
                if facing and device.width > facing.width:
                    w0, w1 = device_span(drawing.geometry, row, device.width)
                    low, high = (w0, y0) if row == "n" else (y1, w1)
                    if step == 1:
                        stop = min(far, x[f"gate{across.index}"] - keep)
                    else:
                        stop = max(far, x[f"gate{across.index}"] + facing.length + keep)
                    drawing.rects.append(Rect(f"mv{row}diff", round(min(near, stop), 6), low,
                                              round(max(near, stop), 6), high, name))
                if facing and facing.width > device.width and neighbour[1] in drawing.inner:
                    # the wider device across an inner net draws its own part from its side
                    w0, w1 = device_span(drawing.geometry, row, facing.width)
                    low, high = (w0, y0) if row == "n" else (y1, w1)
                    drawing.rects.append(Rect(f"mv{row}diff", round(near + keep, 6), low, far, high, name))
