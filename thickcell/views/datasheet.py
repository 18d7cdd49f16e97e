"""Cell datasheets."""

import argparse
import os
import re
import sys
from pathlib import Path

from ..layout.cuts import region
from ..layout.function import states
from ..layout.layers import NWELL, TAP
from ..layout.reader import ReadError, read_cell
from ..layout.retarget import RetargetError, retarget
from ..layout.rules import RuleError, load_rules
from ..layout.template import TemplateError, load_template
from .characterise import LEAKAGE_FLOOR_AMPS
from .corners import LIMITS, CornerError, load_corners
from .liberty import LibertyError, interpolate, library_corner, read_library, table_values
from .picture import PictureError, delay_plot, layout_picture, read_layout
from .sources import cell_names, source_arguments
from .summary import costliest_energy, largest_capacitance, worst_delay

GENERATOR = "thickcell datasheet"
SLEW = 0.1
LOADS = (0.002, 0.007, 0.02, 0.045)
ENERGY_LOAD = 0.02
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CORNER = "tt_025C_1v80"
KIT_CELLS = {"XOR3_1": "xor3_1", "XNOR3_1": "xnor3_1", "MAJ3_1": "maj3_1", "MIN3_1": "maj3_1",
             "MUX2_1": "mux2_1"}
KIT_PREFIX = "sky130_fd_sc_hd__"
FLOOR_NOTE = (f"A leakage of 0 is a supply current at rest under {LEAKAGE_FLOOR_AMPS * 1e15:g} fA, below what an "
              "operating point resolves, which the characteriser writes as zero.")
CARRIES = {"tap": "the well and substrate ties of its row", "fill": "the rails and wells across a gap in a row"}
ERRORS = (CornerError, LibertyError, PictureError, ReadError, RetargetError, RuleError, TemplateError)


class DatasheetError(Exception):
    pass


# LEF

def read_lef(path, cell):
    """Class, size and pins of one macro."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: can't read the LEF ({error.__class__.__name__})") from None
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise DatasheetError(f"{path}: no MACRO {cell} ... END {cell}")
    body = macro.group(1)
    kind = re.search(r"^\s*CLASS ([A-Z ]+?) ;", body, re.M)
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M)
    if not kind or not size:
        raise DatasheetError(f"{path}: MACRO {cell} has no CLASS or no SIZE line")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise DatasheetError(f"{path}: can't read the SIZE of {cell}: {size.group(0).strip()}") from None
    pins = {}
    for name, pin in re.findall(r"^  PIN (\S+)\s*$(.*?)^  END \1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION (\S+) ;", pin)
        use = re.search(r"USE (\S+) ;", pin)
        if not direction or not use:
            raise DatasheetError(f"{path}: pin {name} of {cell} has no DIRECTION or no USE")
        pins[name] = {"direction": direction.group(1).lower(), "use": use.group(1).lower()}
    if not pins:
        raise DatasheetError(f"{path}: MACRO {cell} has no pin")
    return {"class": kind.group(1), "width": width, "height": height, "pins": pins}


# yield report

def read_yield(path, cell):
    """Margin, policy, margin entries and cut figures of one cell's yield report."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: can't read the yield report ({error.__class__.__name__})") from None

    def fail(why):
        raise DatasheetError(f"{path}: {why}")

    if not lines or not lines[0].startswith(f"# {cell}: yield report"):
        fail(f"not a yield report of {cell}")
    settings = re.fullmatch(r"margin (\S+) um, contact policy (\S+)", lines[1] if len(lines) > 1 else "")
    if not settings:
        fail("no margin and contact policy on its second line")
    report = {"margin": float(settings.group(1)), "policy": settings.group(2)}
    sections = {}
    heads = {"margin entries": r"margin entries: (\d+)", "nets": r"nets with cuts: (\d+), doubled: (\d+) .*",
             "misses": r"misses: (\d+)"}
    index = 2
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.strip():
            continue
        for key, pattern in heads.items():
            match = re.fullmatch(pattern, line)
            if match:
                break
        else:
            fail(f"line {index}: can't read '{line}'")
        rows = []
        while index < len(lines) and lines[index].startswith("  "):
            rows.append(lines[index].strip())
            index += 1
        sections[key] = ([int(value) for value in match.groups()], rows)
    if set(sections) != set(heads):
        fail(f"lacks {', '.join(sorted(set(heads) - set(sections)))}")
    (entries,), entry_rows = sections["margin entries"]
    (with_cuts, doubled), net_rows = sections["nets"]
    (missed,), miss_rows = sections["misses"]
    if entries != len(entry_rows) or with_cuts != len(net_rows) or missed != len(miss_rows) or doubled > with_cuts:
        fail("its counts don't match its rows")
    report.update(entries=entry_rows, nets_with_cuts=with_cuts, nets_doubled=doubled, misses=miss_rows)
    return report


# Liberty figures

def liberty_cell(library, path, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} cells named {name}")
    return found[0]


def arcs(cell_group):
    """The timing groups of each (related pin, output), in the order the Liberty gives them."""
    found = {}
    for pin in cell_group.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise LibertyError(f"cell {cell_group.names[0]}: a timing group of {pin.names[0]} has no related_pin")
            found.setdefault((related, pin.names[0]), []).append(timing)
    return found


def slower_edge(timings, slew, load):
    """The slower output edge over every timing group of an arc: edge, delay and that group's output slew."""
    worst = None
    for timing in timings:
        for edge in ("rise", "fall"):
            delay = interpolate(timing.one(f"cell_{edge}"), slew, load)
            if worst is None or delay > worst[1]:
                worst = (edge, delay, interpolate(timing.one(f"{edge}_transition"), slew, load))
    if worst is None:
        raise LibertyError("an arc with no timing group")
    return worst


def arc_delays(cell_group, slew, load):
    """The slower edge of every arc of a cell: (delay, arc, edge) entries."""
    delays = []
    for (related, output), timings in arcs(cell_group).items():
        edge, delay, _ = slower_edge(timings, slew, load)
        delays.append((delay, f"{related} to {output}", edge))
    return delays


def arc_energy(cell_group, related, output, slew, load):
    """Rise plus fall internal energy of one arc; the costliest where the Liberty splits it by condition."""
    energies = []
    for pin in cell_group.find("pin", output):
        for power in pin.find("internal_power"):
            if power.attributes.get("related_pin") == related:
                energies.append(interpolate(power.one("rise_power"), slew, load)
                                + interpolate(power.one("fall_power"), slew, load))
    if not energies:
        raise LibertyError(f"cell {cell_group.names[0]} has no internal energy from {related} to {output}")
    return max(energies)


def arc_energies(cell_group, slew, load):
    """Rise plus fall internal energy of every arc of a cell."""
    return {f"{related} to {output}": arc_energy(cell_group, related, output, slew, load)
            for related, output in arcs(cell_group)}


def input_capacitances(cell_group):
    try:
        return {pin.names[0]: float(pin.attributes["capacitance"])
                for pin in cell_group.find("pin") if pin.attributes.get("direction") == "input"}
    except (KeyError, ValueError) as error:
        raise LibertyError(f"cell {cell_group.names[0]}: an input without a readable capacitance ({error})") from None


def state_of(condition, pins):
    """The input values of a leakage condition such as !A&B&!C."""
    terms = [term.strip() for term in condition.split("&")]
    values = {}
    for term in terms:
        name = term.lstrip("!")
        if name not in pins or name in values:
            raise LibertyError(f"leakage condition '{condition}' names '{term}', which is no single input of {pins}")
        values[name] = 0 if term.startswith("!") else 1
    if set(values) != set(pins):
        raise LibertyError(f"leakage condition '{condition}' doesn't give every input of {pins}")
    return tuple(values[pin] for pin in pins)


def leakages(cell_group, pins):
    """Leakage in nW for each input state, A as the most significant bit, and the cell's mean."""
    found = {}
    for group in cell_group.find("leakage_power"):
        condition = group.attributes.get("when")
        value = float(group.attributes["value"])
        found[state_of(condition, pins) if pins else ()] = value
    wanted = [tuple(state[pin] for pin in pins) for state in states(pins)]
    if sorted(found) != sorted(wanted):
        raise LibertyError(f"cell {cell_group.names[0]}: leakage is not given once for each input state")
    return {state: found[state] for state in wanted}, float(cell_group.attributes["cell_leakage_power"])


def kit_figures(cell_group, slew, load):
    """The figures that set a cell beside its kit counterpart."""
    name = cell_group.names[0]
    delay, arc, edge = worst_delay(arc_delays(cell_group, slew, load), name)
    energy, energy_arc = costliest_energy(arc_energies(cell_group, slew, load), name)
    capacitance, pin = largest_capacitance(input_capacitances(cell_group), name)
    return {"area": float(cell_group.attributes["area"]), "delay": delay, "arc": f"{arc}, output {edge}",
            "capacitance": capacitance, "pin": pin, "energy": energy, "energy_arc": energy_arc,
            "leakage": float(cell_group.attributes["cell_leakage_power"])}


# GDS

def carried(gds, cell):
    """Tap diffusion inside and outside the n well, as merged shapes."""
    layout, top = read_layout(gds, cell)
    taps = region(layout, top, TAP).merged()
    well = region(layout, top, NWELL).merged()
    return {"n tap in the n well": taps.inside(well).count(), "p tap in the substrate": taps.outside(well).count()}


# page

def number(value, digits=3):
    return f"{value:.{digits}f}"


def truth_table(cell):
    """One row a state of the inputs: input values, then output values."""
    rows = []
    for state in states(cell.inputs):
        rows.append(([state[pin] for pin in cell.inputs], [function(state) for function in cell.function.values()]))
    return rows


def function_lines(cell):
    lines = ["## Function", ""]
    lines += [f"`{output} = {function.text}`" for output, function in cell.function.items()]
    if cell.inputs and len(cell.inputs) <= 3:
        lines += ["", "| " + " | ".join(cell.inputs + cell.outputs) + " |",
                  "|" + "---|" * (len(cell.inputs) + len(cell.outputs))]
        lines += ["| " + " | ".join(str(value) for value in inputs + outputs) + " |"
                  for inputs, outputs in truth_table(cell)]
    return lines


def size_lines(lef, site):
    sites = round(lef["width"] / site)
    return ["## Size", "",
            "| width (um) | height (um) | area (um2) | sites | LEF class |", "|---|---|---|---|---|",
            f"| {lef['width']:.2f} | {lef['height']:.2f} | {lef['width'] * lef['height']:.2f} | {sites} "
            f"| {lef['class']} |"]


def pin_lines(cell, lef, groups):
    corners = list(groups)
    lines = ["## Pins", "",
             "| pin | direction | use | " + " | ".join(f"capacitance at {corner} (fF)" for corner in corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    capacitances = {corner: input_capacitances(group) if group else {} for corner, group in groups.items()}
    for pin, entry in lef["pins"].items():
        cells = [number(capacitances[corner][pin] * 1000, 2) if pin in capacitances[corner] else "-"
                 for corner in corners]
        lines.append(f"| {pin} | {entry['direction']} | {entry['use']} | " + " | ".join(cells) + " |")
    return lines


def timing_lines(cell, groups):
    corners = list(groups)
    lines = ["## Delay and output slew", "",
             f"Each arc is given at its slower output edge, at {SLEW:g} ns input slew, over every side state "
             "that the Liberty gives for it. Delays run from 50 % to 50 % of the supply, and slews from 20 % "
             "to 80 %."]
    header = "| arc | figure | " + " | ".join(f"{load * 1000:g} fF" for load in LOADS) + " |"
    for corner in corners:
        lines += ["", f"### {corner}", "", header, "|---|---|" + "---|" * len(LOADS)]
        for (related, output), timings in arcs(groups[corner]).items():
            points = [slower_edge(timings, SLEW, load) for load in LOADS]
            lines.append(f"| {related} to {output} | slower edge | " + " | ".join(edge for edge, _, _ in points) + " |")
            lines.append("| | delay (ns) | " + " | ".join(number(delay) for _, delay, _ in points) + " |")
            lines.append("| | output slew (ns) | " + " | ".join(number(slew) for _, _, slew in points) + " |")
    lines += ["", f"![{cell.name} worst delay against load]({cell.name}_delay.svg)"]
    return lines


def energy_lines(groups):
    corners = list(groups)
    lines = ["## Energy", "",
             f"Rise plus fall internal energy of each arc at {SLEW:g} ns input slew and {ENERGY_LOAD * 1000:g} fF, "
             "the mean over the side states that were simulated. This is the energy that one full output cycle "
             "draws from the supply, less leakage and less the load's C V2.", "",
             "| arc | " + " | ".join(f"{corner} (pJ)" for corner in corners) + " |", "|---|" + "---|" * len(corners)]
    for related, output in arcs(groups[corners[0]]):
        lines.append(f"| {related} to {output} | " + " | ".join(
            number(arc_energy(groups[corner], related, output, SLEW, ENERGY_LOAD), 4) for corner in corners) + " |")
    return lines


def leakage_lines(cell, groups):
    corners = list(groups)
    pins = cell.inputs
    table = {corner: leakages(groups[corner], pins) for corner in corners}
    lines = ["## Leakage", ""]
    if not pins:
        lines += ["| corner | leakage (nW) |", "|---|---|"]
        lines += [f"| {corner} | {table[corner][1]:.3g} |" for corner in corners]
        if any(table[corner][1] == 0 for corner in corners):
            lines += ["", FLOOR_NOTE]
        return lines
    lines += ["| " + " | ".join(pins) + " | " + " | ".join(f"{corner} (nW)" for corner in corners) + " |",
              "|" + "---|" * (len(pins) + len(corners))]
    for state in table[corners[0]][0]:
        lines.append("| " + " | ".join(str(value) for value in state) + " | "
                     + " | ".join(f"{table[corner][0][state]:.4g}" for corner in corners) + " |")
    lines.append("| mean |" + " |" * (len(pins) - 1) + " "
                 + " | ".join(f"{table[corner][1]:.4g}" for corner in corners) + " |")
    return lines


def tie_lines(cell, groups):
    corners = list(groups)
    lines = ["## Level and drive", "",
             "| output | level | " + " | ".join(f"resistance to its rail at {corner} (kohm)" for corner in corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for output in cell.outputs:
        values = []
        for corner in corners:
            values.append(number(pulling_resistance(groups[corner], output, corner), 2))
        level = "VDD" if cell.function[output].text == "1" else "VSS"
        lines.append(f"| {output} | {cell.function[output].text} ({level}) | " + " | ".join(values) + " |")
    return lines


def corner_lines(cell, every):
    """The cell's main figures at every corner of both configurations, with each corner's supply and
    temperature as its Liberty's header gives them; every = {corner: (Corner, cell group)}."""
    corners = list(every)
    lines = ["## At every corner", ""]
    if cell.inputs:
        lines.append(f"The worst delay of each arc, over both output edges and every side state, and its rise plus "
                     f"fall internal energy, at {SLEW:g} ns input slew and {ENERGY_LOAD * 1000:g} fF, and the mean "
                     "leakage, at the 3.3 V corners of the main configuration and the 5 V corners of thickcell5v.")
    else:
        lines.append("The resistance of each output to its rail and the mean leakage, at the 3.3 V corners of the "
                     "main configuration and the 5 V corners of thickcell5v.")
    lines += ["", "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners),
              "| supply (V) | " + " | ".join(f"{every[name][0].vdd:.2f}" for name in corners) + " |",
              "| temperature (C) | " + " | ".join(f"{every[name][0].temp:g}" for name in corners) + " |"]
    if cell.inputs:
        delays = {name: {arc: delay for delay, arc, _ in arc_delays(every[name][1], SLEW, ENERGY_LOAD)}
                  for name in corners}
        energies = {name: arc_energies(every[name][1], SLEW, ENERGY_LOAD) for name in corners}
        for arc in delays[corners[0]]:
            lines.append(f"| {arc} worst delay (ns) | " + " | ".join(number(delays[name][arc]) for name in corners)
                         + " |")
        for arc in energies[corners[0]]:
            lines.append(f"| {arc} energy (pJ) | " + " | ".join(number(energies[name][arc], 4) for name in corners)
                         + " |")
    else:
        for output in cell.outputs:
            lines.append(f"| {output} resistance to its rail (kohm) | " + " | ".join(
                number(pulling_resistance(every[name][1], output, name), 2) for name in corners) + " |")
    means = [leakages(every[name][1], cell.inputs)[1] for name in corners]
    lines.append("| mean leakage (nW) | " + " | ".join(f"{mean:.4g}" for mean in means) + " |")
    if 0 in means:
        lines += ["", FLOOR_NOTE]
    return lines


def pulling_resistance(cell_group, output, corner):
    pin = cell_group.one("pin", output)
    if pin.attributes.get("function") not in ("0", "1") or "pulling_resistance" not in pin.attributes:
        raise LibertyError(f"{cell_group.names[0]} at {corner}: {output} has no constant function or no "
                           "pulling_resistance")
    return float(pin.attributes["pulling_resistance"])


def yield_lines(report):
    share = (f"{100 * report['nets_doubled'] / report['nets_with_cuts']:.1f} %" if report["nets_with_cuts"] else "-")
    lines = ["## Margin and contacts", "",
             "| margin (um) | contact policy | margin entries | nets with cuts | nets doubled | share |",
             "|---|---|---|---|---|---|",
             f"| {report['margin']:.3f} | {report['policy']} | {len(report['entries'])} | {report['nets_with_cuts']} "
             f"| {report['nets_doubled']} | {share} |"]
    for title, rows in (("Margin entries", report["entries"]), ("Single cuts", report["misses"])):
        if rows:
            lines += ["", f"{title}:", ""] + [f"- `{row}`" for row in rows]
    return lines


def carry_lines(cell, lef, taps, layers):
    what = CARRIES[cell.kind]
    rails = ", ".join(f"{pin} ({entry['use']})" for pin, entry in lef["pins"].items())
    lines = ["## What it carries", "",
             f"{cell.name} is a {lef['class']} cell. It carries {what}, and has no logic. Its pins are {rails}.", "",
             "| carried | merged shapes |", "|---|---|"]
    lines += [f"| {name} | {count} |" for name, count in taps.items()]
    lines += [f"| {layer} | {count} |" for layer, count in layers.items()]
    return lines


def kit_lines(name, ours, kit, corner):
    kit_name = KIT_PREFIX + KIT_CELLS[name]
    rows = [("area (um2)", "area", 2), ("worst delay (ns)", "delay", 3), ("largest input capacitance (fF)",
                                                                         "capacitance", 2),
            ("costliest rise plus fall internal energy (pJ)", "energy", 4), ("mean leakage (nW)", "leakage", 4)]
    lines = ["## Beside the kit", "",
             f"{kit_name} is a thin-oxide 1.8 V cell of sky130_fd_sc_hd, given for context only. Its figures are "
             f"read from `$PDK_ROOT/{KIT_LIBERTY}` at {KIT_CORNER}, and this cell's at {corner}, both at "
             f"{SLEW:g} ns input slew and {ENERGY_LOAD * 1000:g} fF. The kit's figures between its table points "
             "are interpolated linearly in slew and load."]
    if name == "MIN3_1":
        lines[-1] += " The kit has no minority cell, so MIN3_1 is set beside maj3_1."
    lines += ["", f"| figure | {name} | {kit_name} | ratio |", "|---|---|---|---|"]
    scale = {"capacitance": 1000}
    for title, key, digits in rows:
        value, other = ours[key] * scale.get(key, 1), kit[key] * scale.get(key, 1)
        ratio = f"{value / other:.2f}" if other else "-"
        lines.append(f"| {title} | {value:.{digits}f} | {other:.{digits}f} | {ratio} |")
    lines.append(f"| worst arc | {ours['arc']} | {kit['arc']} | |")
    lines.append(f"| costliest arc | {ours['energy_arc']} | {kit['energy_arc']} | |")
    return lines


def header(name, what):
    return f"<!-- {name} {what}: written by {GENERATOR} from the cell source and the build's LEF, GDS, Liberty and yield report; do not edit -->"


def datasheet(cell, lef, groups, report, site, layers, taps=None, kit=None, every=None):
    """The page of one cell as lines of Markdown: groups holds its Liberty cell at each 3.3 V corner, and
    every its corner and Liberty cell at each corner of both configurations."""
    lines = [header(cell.name, "datasheet"), f"# {cell.name}", "", describe(cell), "",
             f"![{cell.name} layout]({cell.name}.svg)", ""]
    if cell.kind == "logic" and cell.inputs:
        lines += function_lines(cell) + [""] + size_lines(lef, site) + [""] + pin_lines(cell, lef, groups)
        lines += [""] + timing_lines(cell, groups) + [""] + energy_lines(groups) + [""] + leakage_lines(cell, groups)
        lines += [""] + corner_lines(cell, every)
    elif cell.kind == "logic":
        lines += function_lines(cell) + [""] + size_lines(lef, site) + [""] + pin_lines(cell, lef, groups)
        lines += [""] + tie_lines(cell, groups) + [""] + leakage_lines(cell, groups) + [""] + corner_lines(cell, every)
    else:
        lines += size_lines(lef, site) + [""] + carry_lines(cell, lef, taps, layers)
    if cell.devices:
        lines += [""] + transistor_lines(cell)
    lines += [""] + yield_lines(report)
    if kit:
        lines += [""] + kit_lines(cell.name, kit[0], kit[1], next(iter(groups)))
    return lines


def describe(cell):
    """The source's title line as a sentence, with how the cell was made from it."""
    title = Path(cell.spice_path).read_text().splitlines()[0].lstrip("* ").removeprefix(cell.name).strip()
    what, _, source = title.partition(", 1.8 V source")
    sentence = what[:1].upper() + what[1:] + "."
    if cell.devices:
        sentence += (" It is drawn from a 1.8 V source netlist whose devices are retargeted to g5v0d10v5 "
                     "at 3.3 V.")
    return sentence


def transistor_lines(cell):
    models = {}
    for device in cell.devices.values():
        models.setdefault((device.model, device.length), []).append(device.width)
    lines = ["## Transistors", "", "| model | count | W (um) | L (um) |", "|---|---|---|---|"]
    for (model, length), widths in sorted(models.items()):
        span = f"{min(widths):g}" if min(widths) == max(widths) else f"{min(widths):g} to {max(widths):g}"
        lines.append(f"| {model} | {len(widths)} | {span} | {length:g} |")
    return lines


def index_lines(rows, corners, typical):
    """The library's table of worst delays at every corner, and the typical corners of the two
    configurations side by side; typical is (3.3 V corner, 5 V corner)."""
    low, high = typical
    lines = [header("library", "datasheet index"), "# thickcell datasheets", "",
             f"Worst delays are at {SLEW:g} ns input slew and {ENERGY_LOAD * 1000:g} fF.", "",
             "| cell | function | area (um2) | " + " | ".join(f"worst delay at {corner} (ns)" for corner in corners)
             + " | datasheet |", "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        delays = " | ".join(number(row["delays"][corner]) if corner in row["delays"] else "-" for corner in corners)
        lines.append(f"| {row['cell']} | {row['function']} | {row['area']:.2f} | {delays} "
                     f"| [{row['cell']}.md]({row['cell']}.md) |")
    lines += ["", f"## {low} beside {high}", "",
              f"Each logic cell's worst delay and costliest rise plus fall internal energy at {SLEW:g} ns input slew "
              f"and {ENERGY_LOAD * 1000:g} fF, and its mean leakage, at {low} and at {high}. The ratio is the "
              f"figure at {high} over the figure at {low}.", "",
              f"| cell | worst delay at {low} (ns) | at {high} (ns) | ratio | costliest energy at {low} (pJ) "
              f"| at {high} (pJ) | ratio | mean leakage at {low} (nW) | at {high} (nW) | ratio |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if not row["typical"]:
            continue
        cells = []
        for key, digits in (("delay", 3), ("energy", 4), ("leakage", 4)):
            first, second = row["typical"][low][key], row["typical"][high][key]
            cells += [f"{first:.{digits}f}", f"{second:.{digits}f}", f"{second / first:.2f}" if first else "-"]
        lines.append(f"| {row['cell']} | " + " | ".join(cells) + " |")
    return lines


# run

def write_cell(cell, build, out, libraries, detailed, typical, site, kit_library):
    """One cell's page, picture and plot; returns its index row. libraries = {corner: (library, path, Corner)}
    at every corner; the page's detailed tables take the corners of detailed."""
    name = cell.name
    lef = read_lef(build / "lef" / f"{name}.lef", name)
    report = read_yield(build / "yield" / f"{name}.txt", name)
    gds = build / "gds" / f"{name}.gds"
    layers = layout_picture(gds, name, out / f"{name}.svg", f"the build's GDS of {name}")
    taps = carried(gds, name) if cell.kind != "logic" else None

    # read the kit's counterpart
    kit = None
    if name in KIT_CELLS:
        library, path = kit_library()
        try:
            kit = kit_figures(liberty_cell(library, path, KIT_PREFIX + KIT_CELLS[name]), SLEW, ENERGY_LOAD)
        except (LibertyError, KeyError, ValueError) as error:
            raise DatasheetError(f"{path}: {KIT_PREFIX + KIT_CELLS[name]}: {error}") from None

    # take this cell's figures from every corner
    paths = ", ".join(str(path) for _, path, _ in libraries.values())
    try:
        every = {corner: (given, liberty_cell(library, path, name) if cell.kind == "logic" else None)
                 for corner, (library, path, given) in libraries.items()}
        groups = {corner: every[corner][1] for corner in detailed}
        delays, curves, figures = {}, {}, {}
        if cell.kind == "logic" and cell.inputs:
            for corner in detailed:
                _, loads, _ = table_values(next(iter(arcs(groups[corner]).values()))[0].one("cell_rise"))
                curves[corner] = [(load * 1000, worst_delay(arc_delays(groups[corner], SLEW, load), name)[0])
                                  for load in loads]
            for corner, (_, group) in every.items():
                delays[corner] = worst_delay(arc_delays(group, SLEW, ENERGY_LOAD), name)[0]
            for corner in typical:
                group = every[corner][1]
                figures[corner] = {"delay": delays[corner],
                                   "energy": costliest_energy(arc_energies(group, SLEW, ENERGY_LOAD), name)[0],
                                   "leakage": leakages(group, cell.inputs)[1]}
        ours = kit_figures(groups[detailed[0]], SLEW, ENERGY_LOAD) if kit else None
        lines = datasheet(cell, lef, groups, report, site, layers, taps, (ours, kit) if kit else None, every)
    except (LibertyError, KeyError, ValueError, StopIteration) as error:
        raise DatasheetError(f"{name}: can't take its figures from {paths}: {error}") from None

    # write the plot and the page
    if curves:
        delay_plot(name, curves, out / f"{name}_delay.svg", f"the build's Liberty of {name}")
    (out / f"{name}.md").write_text("\n".join(lines) + "\n")
    if cell.kind == "logic":
        function = ", ".join(f"`{output} = {function.text}`".replace("|", "\\|")
                             for output, function in cell.function.items())
    else:
        function = CARRIES[cell.kind]
    return {"cell": name, "function": function, "area": lef["width"] * lef["height"], "delays": delays,
            "typical": figures}


def typical_corner(corners, path):
    """The first tt corner of a limits file's corners."""
    for corner in corners:
        if corner.process == "tt":
            return corner.name
    raise DatasheetError(f"{path}: no tt corner")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="write a datasheet and a layout picture a cell")
    parser.add_argument("cells", nargs="*", help="cell names (default: every folder in cells/)")
    source_arguments(parser)
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default=None, help="the folder to write (default: BUILD/datasheets)")
    parser.add_argument("--kit-liberty", default=None,
                        help=f"the kit's Liberty (default: $PDK_ROOT/{KIT_LIBERTY})")
    parser.add_argument("--limits", nargs=2, default=list(LIMITS), metavar=("MAIN", "FIVE_VOLT"),
                        help="the limits files of the 3.3 V and the 5 V configuration, whose corners are read")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    out = Path(arguments.out) if arguments.out else build / "datasheets"
    kit_path = arguments.kit_liberty or (f"{os.environ['PDK_ROOT']}/{KIT_LIBERTY}" if os.environ.get("PDK_ROOT")
                                         else None)
    kit_cache = []

    def kit_library():
        if kit_path is None:
            raise DatasheetError("set PDK_ROOT or give --kit-liberty: the kit's cells are read from its Liberty")
        if not kit_cache:
            if not Path(kit_path).is_file():
                raise DatasheetError(f"{kit_path}: no such Liberty; the kit's sky130_fd_sc_hd is needed at "
                                     f"{KIT_CORNER}")
            kit_cache.append((read_library(kit_path), kit_path))
        return kit_cache[0]

    try:
        template, rules = load_template(arguments.template), load_rules(arguments.rules)
        names = arguments.cells or cell_names(arguments.cells_folder)
        main_corners, five_volt = (load_corners(path) for path in arguments.limits)
        detailed = [corner.name for corner in main_corners]
        typical = (typical_corner(main_corners, arguments.limits[0]), typical_corner(five_volt, arguments.limits[1]))
        libraries = {}
        for corner in main_corners + five_volt:
            path = build / "lib" / f"thickcell__{corner.name}.lib"
            library = read_library(path)
            given = library_corner(library, path)
            if (given.name, given.process, given.vdd, given.temp) != (corner.name, corner.process, corner.vdd,
                                                                        corner.temp):
                raise DatasheetError(f"{path}: the header gives {given}, not the limits file's {corner}")
            libraries[corner.name] = (library, path, given)
        out.mkdir(parents=True, exist_ok=True)

        # clear the pages of cells that are gone, where every cell is written
        if not arguments.cells:
            for path in [*out.glob("*.md"), *out.glob("*.svg")]:
                path.unlink()
        rows = []
        for name in names:
            cell = retarget(read_cell(Path(arguments.cells_folder) / name, template, rules), rules)
            rows.append(write_cell(cell, build, out, libraries, detailed, typical, template.site, kit_library))
            print(f"wrote {out / name}.md", flush=True)
        (out / "README.md").write_text("\n".join(index_lines(rows, list(libraries), typical)) + "\n")
    except (DatasheetError, *ERRORS) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out / 'README.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
