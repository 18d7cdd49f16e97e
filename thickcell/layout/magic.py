"""Magic .mag writer and Magic in batch for GDS and LEF."""

import os
import subprocess
import tempfile
from pathlib import Path

UNIT = 0.005   # one .mag unit at magscale 1 2

CONTACTS_ACTIVE = ("mvndiffc", "mvpdiffc", "polycont", "mvpsubdiffcont", "mvnsubdiffcont")
PLANES = {
    "active": CONTACTS_ACTIVE + ("mvnmos", "mvpmos", "poly", "mvndiff", "mvpdiff", "mvpsubdiff", "mvnsubdiff"),
    "locali": CONTACTS_ACTIVE + ("viali", "locali"),
    "metal1": ("viali", "metal1"),
    "well": ("nwell",),
}
# order of sections in the file, as Magic writes them
ORDER = ("nwell", "mvpsubdiff", "mvnsubdiff", "mvnmos", "mvpmos", "mvndiff", "mvpdiff",
         "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont", "poly", "polycont",
         "locali", "viali", "metal1")
TRANSISTOR = {"mvndiff": "mvnmos", "mvpdiff": "mvpmos"}
# LEF class of each cell kind, for placers and filler steps
LEF_CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
# a logic cell with no input whose every output is one constant is a tie cell, for the flow's tie step
TIE_CLASS = {1: "CORE TIEHIGH", 0: "CORE TIELOW"}


def lef_class(cell):
    """The LEF class of a cell: by its kind, or a tie class for a logic cell of constant outputs."""
    if cell.kind == "logic" and cell.function and not cell.inputs:
        values = {function({}) for function in cell.function.values()}
        if len(values) == 1:
            return TIE_CLASS[values.pop()]
    return LEF_CLASS[cell.kind]


class MagicError(Exception):
    pass


def units(value):
    return int(round(value / UNIT))


def compose(rects, plane):
    """Exclusive tiles of one plane: the highest-priority type wins each piece of area."""
    priority = PLANES[plane]
    shapes = [rect for rect in rects if rect.layer in priority or
              (plane == "active" and rect.layer in TRANSISTOR)]
    if not shapes:
        return {}
    xs = sorted({units(value) for rect in shapes for value in (rect.x0, rect.x1)})
    ys = sorted({units(value) for rect in shapes for value in (rect.y0, rect.y1)})
    xi = {value: index for index, value in enumerate(xs)}
    yi = {value: index for index, value in enumerate(ys)}
    grid = {}
    for rect in shapes:
        for i in range(xi[units(rect.x0)], xi[units(rect.x1)]):
            for j in range(yi[units(rect.y0)], yi[units(rect.y1)]):
                grid.setdefault((i, j), set()).add(rect.layer)

    def winner(layers):
        if plane == "active" and "poly" in layers and "polycont" not in layers:
            for diff, device in TRANSISTOR.items():
                if diff in layers:
                    return device
        for layer in priority:
            if layer in layers:
                return layer
        return None

    cells = {}
    for (i, j), layers in grid.items():
        layer = winner(layers)
        if layer:
            cells[(i, j)] = layer

    # merge runs in x, then equal runs in y
    tiles = {}
    for j in range(len(ys) - 1):
        i = 0
        while i < len(xs) - 1:
            layer = cells.get((i, j))
            if not layer:
                i += 1
                continue
            start = i
            while i < len(xs) - 1 and cells.get((i, j)) == layer:
                i += 1
            tiles.setdefault(layer, []).append([xs[start], ys[j], xs[i], ys[j + 1]])
    merged = {}
    for layer, runs in tiles.items():
        runs.sort(key=lambda run: (run[0], run[2], run[1]))
        out = []
        for run in runs:
            if out and out[-1][0] == run[0] and out[-1][2] == run[2] and out[-1][3] == run[1]:
                out[-1][3] = run[3]
            else:
                out.append(list(run))
        merged[layer] = out
    return merged


def direction(cell, port):
    """A signal port that reaches a source or drain is an output; one that reaches only gates is an input."""
    if any(port in device.diffusion_nets for device in cell.devices.values()):
        return "output"
    return "input"


def mag_text(drawing, template, cell):
    tiles = {}
    for plane in PLANES:
        for layer, rects in compose(drawing.rects, plane).items():
            tiles.setdefault(layer, set()).update(tuple(rect) for rect in rects)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in ORDER:
        if layer in tiles:
            lines.append(f"<< {layer} >>")
            for x0, y0, x1, y1 in sorted(tiles[layer], key=lambda rect: (rect[1], rect[0])):
                lines.append(f"rect {x0} {y0} {x1} {y1}")
    unknown = set(tiles) - set(ORDER)
    if unknown:
        raise MagicError(f"{drawing.name}: no .mag section for {', '.join(sorted(unknown))}")

    lines.append("<< labels >>")
    for port, rect, number in drawing.labels:
        layer = "metal1" if rect.layer == "metal1" else "locali"
        lines.append(f"flabel {layer} s {units(rect.x0)} {units(rect.y0)} {units(rect.x1)} {units(rect.y1)} "
                     f"0 FreeSans 100 0 0 0 {port}")
        if port == "VDD":
            use = "power bidirectional"
        elif port == "VSS":
            use = "ground bidirectional"
        else:
            use = "signal " + direction(cell, port)
        lines.append(f"port {number} nsew {use}")

    width, height = units(drawing.width), units(template.height)

    def band_text(bands):
        return " ".join(f"0 {units(low)} {width} {units(high)}" for low, high in bands)

    lines += [
        "<< properties >>",
        f"string LEFclass {lef_class(cell)}",
        f"string LEFsite {template.name}",
        "string LEFsymmetry X Y",
        f"string FIXED_BBOX 0 0 {width} {height}",
        f"string MASKHINTS_HVI {band_text([template.hvi])}",
        f"string MASKHINTS_HVNTM {band_text([template.hvntm])}",
        f"string MASKHINTS_NSDM {band_text(template.nsdm)}",
        f"string MASKHINTS_PSDM {band_text(template.psdm)}",
    ]
    # npc that the drawing joins between poly contacts, added to what Magic grows around them
    npc = sorted((units(rect.x0), units(rect.y0), units(rect.x1), units(rect.y1))
                 for rect in drawing.rects if rect.layer == "npc")
    if npc:
        lines.append("string MASKHINTS_NPC " + " ".join(" ".join(map(str, box)) for box in npc))
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(drawing, template, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(mag_text(drawing, template, cell))
    temporary.replace(path)


def magic_command():
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.exists():
        raise MagicError(f"no Magic start-up file at {rcfile}; set PDK_ROOT")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def stream(names, mag_folder, gds_folder, lef_folder, log_folder):
    """Write GDS and LEF for each cell with one Magic run; any error or missing file fails."""
    mag_folder, gds_folder, lef_folder, log_folder = (
        Path(folder).resolve() for folder in (mag_folder, gds_folder, lef_folder, log_folder))
    for folder in (gds_folder, lef_folder, log_folder):
        folder.mkdir(parents=True, exist_ok=True)
    script = ["drc off", "crashbackups stop", "gds flatglob *"]
    for name in names:
        (gds_folder / f"{name}.gds").unlink(missing_ok=True)
        (lef_folder / f"{name}.lef").unlink(missing_ok=True)
        script += [
            f"load {mag_folder / name}",
            "select top cell",
            f"gds write {gds_folder / name}.gds",
            f"lef write {lef_folder / name}.lef",
        ]
    script.append("quit -noprompt")
    tag = names[0] if len(names) == 1 else "cells"
    log = log_folder / f"magic_{tag}.log"
    with tempfile.TemporaryDirectory() as folder:
        tcl = Path(folder) / "stream.tcl"
        tcl.write_text("\n".join(script) + "\n")
        result = subprocess.run(magic_command() + [str(tcl)], cwd=folder, capture_output=True, text=True,
                                timeout=600, stdin=subprocess.DEVNULL)
    log.write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if line.lower().startswith("error") or " error" in line.lower()]
    missing = [str(path) for name in names
               for path in (gds_folder / f"{name}.gds", lef_folder / f"{name}.lef") if not path.exists()]
    if result.returncode != 0 or problems or missing:
        raise MagicError(f"Magic failed (log {log}): " + "; ".join(problems + [f"no {path}" for path in missing]))

    # name the generator in each LEF
    for name in names:
        path = lef_folder / f"{name}.lef"
        path.write_text(f"# {name}, written by Magic lef write from build/mag/{name}.mag through "
                        f"thickcell build; do not edit\n" + path.read_text())
