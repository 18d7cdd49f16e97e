"""Retargeting of 1.8 V devices to g5v0d10v5 devices."""

from dataclasses import replace
from pathlib import Path

THICK_MODELS = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr__pfet_g5v0d10v5",
}


class RetargetError(Exception):
    pass


def thick_width(width, rules):
    """A 1.8 V device's width as the thick-oxide device takes it: raised to the kit's floor, on the grid."""
    return rules.snap(max(width, rules.kit("difftap.2")))


def retarget(cell, rules):
    """Swap each device for its thick-oxide twin, with L and W raised to the kit's floors."""
    length_floor = rules.kit("poly.13")
    devices = {}
    for name, device in cell.devices.items():
        if device.model not in THICK_MODELS:
            raise RetargetError(f"{cell.spice_path}:{device.line}: no thick-oxide twin for {device.model}")
        devices[name] = replace(
            device,
            model=THICK_MODELS[device.model],
            length=rules.snap(max(device.length, length_floor)),
            width=thick_width(device.width, rules),
        )
    return replace(cell, devices=devices)


def write_schematic(cell, path):
    """LVS schematic of the retargeted cell, written from the source and never from the layout."""
    lines = [
        f"* {cell.name} LVS schematic",
        f"* Written by thickcell from {cell.spice_path}; do not edit.",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    for device in cell.devices.values():
        name = device.name if device.name[0].upper() == "X" else "X" + device.name
        lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={device.width:g} l={device.length:g}")
    lines.append(f".ends {cell.name}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
