"""Variant comparison: area, delay, energy and the yield figures of every variant of the margin sweep."""

import argparse
import json
import os
import shlex
import shutil
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from fractions import Fraction
from pathlib import Path

from ..layout.reader import ReadError
from ..layout.rules import POLICIES, RuleError, load_rules
from ..layout.template import TemplateError, load_template
from ..views.characterise import (CharacteriseError, Raw, Unit, check_netlist, load_corners, load_settings, logic_cells, parse,
                                  plan, run_ngspice, summarise, write_deck)
from ..views.corners import CornerError
from ..views.devicemodels import ModelError, write_trimmed
from ..views.sources import cell_names, source_arguments
from ..views.summary import FigureError, costliest_energy, largest_capacitance, worst_delay
from .sweep import SweepError, margins, read_each, read_yields, stopped_cells, variant_name

SETTINGS = "template/characterise.toml"
# the 3.3 V corners, the main configuration's
LIMITS = "signoff/thickcell.limits.toml"
CONFIG = "signoff/thickcell.toml"
EXTRACT = "signoff extract"
GENERATOR = "thickcell compare"
# arc cases an instance runs, one a transient: XOR3_1 and XNOR3_1 have 24 and the other cells 12 or
# fewer, so each variant runs 12 transients of about equal size. One instance a cell took 24 transients
# and 24.5 s of ngspice a variant, and one instance a case one transient and 76 s (most of it netlist
# expansion); 12 takes 20.8 s
ROUNDS = 12


class CompareError(Exception):
    pass


@dataclass
class Point:
    """Where every variant is simulated: one corner, one input slew and one load."""
    corner: str
    slew_ns: float
    load_pf: float


@dataclass
class Figures:
    """One logic cell of one variant; a figure that could not be had is None, with its stop named."""
    area_um2: float = None
    delay_ns: float = None
    delay_arc: str = ""
    delay_edge: str = ""
    energy_pj: float = None
    energy_input: str = ""
    capacitance_ff: float = None
    capacitance_pin: str = ""
    margin_entries: int = None
    nets_doubled: int = None
    nets_with_cuts: int = None
    stops: list = field(default_factory=list)


def load_point(path=SETTINGS):
    try:
        data = tomllib.loads(Path(path).read_text())["comparison"]
        point = Point(str(data["corner"]), float(data["slew_ns"]), float(data["load_pf"]))
    except FileNotFoundError:
        raise CompareError(f"{path}: no such settings file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: cannot read the comparison point ({error})") from None
    if point.slew_ns <= 0 or point.load_pf <= 0:
        raise CompareError(f"{path}: the comparison's slew and load must be above zero")
    return point


# figures of one cell from the characteriser's summary at one slew and load

def arc_delays(summary):
    """Both edges of every arc: (delay in ns, arc, edge) entries."""
    return [(arc[f"cell_{edge}"][0][0], f"{arc['pin']} to {arc['output']}", edge)
            for arc in summary["arcs"] for edge in ("rise", "fall")]


def input_energies(summary):
    """Rise plus fall internal energy in pJ of each input and output; where the arc is split by
    sense, the costlier part, as the datasheet reads the Liberty."""
    energies = {}
    for arc in summary["arcs"]:
        key = f"{arc['pin']} to {arc['output']}"
        energy = arc["rise_energy"][0][0] + arc["fall_energy"][0][0]
        energies[key] = max(energies.get(key, energy), energy)
    return energies


def input_capacitances(summary):
    """Capacitance in fF of each input."""
    return {pin: values["capacitance"] * 1000 for pin, values in summary["pins"].items()}


def figures_of(summary, area, yields):
    """A cell's figures from its summary at the point, its area and its yield figures."""
    try:
        delay, arc, edge = worst_delay(arc_delays(summary), summary["cell"])
        energy, energy_input = costliest_energy(input_energies(summary), summary["cell"])
        capacitance, pin = largest_capacitance(input_capacitances(summary), summary["cell"])
    except FigureError as error:
        raise CompareError(str(error)) from None
    entries, doubled, nets = yields
    return Figures(area, delay, arc, edge, energy, energy_input, capacitance, pin, entries, doubled, nets)


# one variant

def extract(cells, folder, work, extract_command, config, timeout):
    """signoff extract of the variant's cells under its [vars]; the netlist of each cell that it
    wrote, and the stop of each that it did not."""
    name = folder.name
    netlists = work / "extracted"
    netlists.mkdir(parents=True, exist_ok=True)
    logs = work / "logs"
    command = [*shlex.split(extract_command), str(config), *cells, "-D", f"variant=-{name}",
               "-D", f"build={folder}", "-D", f"views={folder / 'lef'}",
               "--to", str(netlists), "--out", str(logs), "-j", "1"]
    try:
        run = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               stdin=subprocess.DEVNULL, start_new_session=True)
    except OSError as error:
        return {}, {cell: f"can't run {command[0]}: {error}" for cell in cells}
    try:
        stdout, stderr = run.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # kill the whole session, so that no Magic or netgen run of signoff's is left behind
        os.killpg(run.pid, signal.SIGKILL)
        run.communicate()
        return {}, {cell: f"signoff extract gave no end within {timeout:g} s" for cell in cells}
    printed = stdout + "\n" + stderr
    (work / "extract.log").write_text(f"{shlex.join(command)}\nexit {run.returncode}\n{printed}")
    wrote = {Path(line.removeprefix("wrote ").strip()).resolve()
             for line in printed.splitlines() if line.startswith("wrote ")}
    found, stops = {}, {}
    for cell in cells:
        netlist = netlists / f"{cell}.spice"
        if netlist.resolve() in wrote and netlist.is_file():
            found[cell] = netlist
            continue
        said = [line.strip() for line in printed.splitlines() if cell in line.split(":")[0].split()]
        stops[cell] = (f"signoff extract wrote no {netlist}"
                       + (f": {said[-1]}" if said else f"; see {work / 'extract.log'}"))
    return found, stops


def simulate(cells, netlists, corner, settings, work):
    """One deck of every cell that extracted, each cell split into instances of at most ROUNDS arc cases,
    the n-th case of every instance in the n-th transient; the summary of each cell at the point, and the
    stop of each that has none."""
    stops = {}
    units = {}
    for cell in cells:
        if cell.name not in netlists:
            continue
        try:
            check_netlist(cell, netlists[cell.name])
        except CharacteriseError as error:
            stops[cell.name] = str(error)
            continue
        cases = [case for case in plan(cell) if case.kind == "arc"]
        units[cell.name] = [Unit(cell, netlists[cell.name], cases[start:start + ROUNDS], f"{cell.name}_{start}")
                            for start in range(0, len(cases), ROUNDS)]
    if not units:
        return {}, stops
    deck = write_deck([unit for group in units.values() for unit in group], corner, settings,
                      f"variant comparison of {work.parent.name}")
    try:
        log = run_ngspice(deck, work)
    except CharacteriseError as error:
        return {}, {**stops, **{name: str(error) for name in units}}

    # gather each cell's cases from its instances, and sum up its tables as the characteriser does
    summaries = {}
    for cell in cells:
        if cell.name not in units:
            continue
        raw = Raw()
        try:
            for unit in units[cell.name]:
                found = parse(log, cell, corner, settings, unit.cases, unit.label)
                raw.points.update(found.points)
                raw.leakage = found.leakage
            cases = [case for unit in units[cell.name] for case in unit.cases]
            summaries[cell.name] = summarise(cell, corner, settings, cases, raw)
        except CharacteriseError as error:
            stops[cell.name] = f"{work / 'ngspice.log'}: {error}"
    return summaries, stops


def read_areas(folder, cells):
    return read_each(folder, cells, "cells", "cell summary", lambda data: float(data["area_um2"]))


def compare_variant(folder, logic, names, corner, settings, extract_command, config, timeout):
    """Every logic cell of one built variant at the point: its figures, or its stops; and the yield
    figures of every cell of the library, with the stop of each that has none."""
    work = folder / "compare"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # find the cells that the sweep built and measured
    built_stops = stopped_cells(folder, "cells", names, folder / "build.log",
                                lambda cell: f"thickcell: {cell} stopped: ", "")
    built = [name for name in names if name not in built_stops]
    yield_stops = stopped_cells(folder, "yield", built, folder / "yield.log",
                                lambda cell: f"yieldreport {cell}: ", "")
    measured = [name for name in built if name not in yield_stops]
    try:
        areas = read_areas(folder, built)
        yields = read_yields(folder, measured)
    except SweepError as error:
        raise CompareError(str(error)) from None
    library = {"yields": yields, "stops": {**{cell: f"build: {reason}" for cell, reason in built_stops.items()},
                                           **{cell: f"yield: {reason}" for cell, reason in yield_stops.items()}}}

    # extract and simulate the logic cells that built
    wanted = [cell for cell in logic if cell.name in built]
    netlists, extract_stops = extract([cell.name for cell in wanted], folder, work, extract_command, config,
                                      timeout) if wanted else ({}, {})
    summaries, simulate_stops = simulate(wanted, netlists, corner, settings, work)

    # sum up the figures of each logic cell
    figures = {}
    for cell in logic:
        name = cell.name
        stops = [message for message, known in (
            (f"build: {built_stops.get(name)}", name in built_stops),
            (f"yield: {yield_stops.get(name)}", name in yield_stops),
            (f"extract: {extract_stops.get(name)}", name in extract_stops),
            (f"simulate: {simulate_stops.get(name)}", name in simulate_stops)) if known]
        if name in summaries:
            (work / f"{name}.json").write_text(json.dumps(summaries[name], indent=1) + "\n")
            try:
                entry = figures_of(summaries[name], areas[name], yields.get(name, (None, None, None)))
            except CompareError as error:
                entry = Figures(areas.get(name))
                stops.append(f"figures: {error}")
        else:
            entry = Figures(areas.get(name))
            if name in yields:
                entry.margin_entries, entry.nets_doubled, entry.nets_with_cuts = yields[name]
            if not stops:
                stops.append(f"simulate: no figures and no stop named; see {work}")
        entry.stops = stops
        figures[name] = entry
    return figures, library


# totals and choices

@dataclass
class Totals:
    """The library's sums of one variant; None where a cell stopped."""
    area_um2: float = None
    delay_ns: float = None
    energy_pj: float = None
    nets_doubled: int = None
    nets_with_cuts: int = None
    margin_entries: int = None

    @property
    def share(self):
        if self.nets_doubled is None or not self.nets_with_cuts:
            return None
        return Fraction(self.nets_doubled, self.nets_with_cuts)


def totals(figures, library, names):
    """Logic area, the sum of worst delays and of energies over the logic cells, and the doubled nets
    and margin entries over every cell of the library; a stop anywhere leaves the sums out."""
    result = Totals()
    cells = list(figures.values())
    if cells and not any(entry.stops for entry in cells):
        result.area_um2 = sum(entry.area_um2 for entry in cells)
        result.delay_ns = sum(entry.delay_ns for entry in cells)
        result.energy_pj = sum(entry.energy_pj for entry in cells)
    if not library["stops"] and all(name in library["yields"] for name in names):
        yields = [library["yields"][name] for name in names]
        result.margin_entries = sum(entries for entries, _, _ in yields)
        result.nets_doubled = sum(doubled for _, doubled, _ in yields)
        result.nets_with_cuts = sum(nets for _, _, nets in yields)
    return result


def cheapest(sums, order):
    """For each doubled-net share, the variant with the least sum of worst delays and the one with the
    least sum of energies; the first in order where two are equal. Variants with no share or sums are left out."""
    groups = {}
    for variant in order:
        total = sums[variant]
        if total.share is None or total.delay_ns is None:
            continue
        groups.setdefault(total.share, []).append(variant)
    rows = []
    for share in sorted(groups, reverse=True):
        members = groups[share]
        fastest = min(members, key=lambda variant: sums[variant].delay_ns)
        leanest = min(members, key=lambda variant: sums[variant].energy_pj)
        rows.append((share, members, fastest, leanest))
    return rows


# report

def _value(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def _ratio(value, reference):
    if value is None or not reference:
        return "-"
    return f"{value / reference:.3f}"


def _name(variant):
    return f"{variant[0]} {variant[1]:.3f}"


def report(results, names, logic, points, committed, point, command):
    """reports/variants.md: the totals, the cheapest variant at each doubled-net share, one table a
    policy and the worst arcs, from results[(policy, margin)] = (figures, library)."""
    order = [(policy, margin) for policy in POLICIES for margin in points]
    sums = {variant: totals(*results[variant], names) for variant in order}
    base = sums[committed]
    lines = [
        f"<!-- variant comparison: written by {command} from the margin sweep's variants; do not edit -->",
        "# Variant comparison",
        "",
        f"Every variant of the margin sweep: each logic cell with an arc is extracted with `signoff extract` "
        f"under the variant's settings and simulated at {point.corner}, {point.slew_ns:g} ns input slew and "
        f"{point.load_pf * 1000:g} fF, with the characteriser's deck writer: one transient for each arc edge in "
        f"each side state, the slowest taken. Energy is the rise plus fall internal energy of the input that "
        f"costs most. The ratio is to the committed variant, `{committed[0]}` at {committed[1]:.3f} um.",
        "",
        "## Library totals",
        "",
        f"Logic area, delay and energy add up the {len(logic)} logic cells; doubled nets and margin entries "
        f"count every cell of the library.",
        "",
        "| policy | margin (um) | logic area (um2) | ratio | sum of worst delays (ns) | ratio | "
        "sum of energies (pJ) | ratio | doubled nets | share (%) | margin entries |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for variant in order:
        total = sums[variant]
        share = total.share
        lines.append(
            f"| {variant[0]} | {variant[1]:.3f} | {_value(total.area_um2, 2)} | {_ratio(total.area_um2, base.area_um2)} | "
            f"{_value(total.delay_ns, 3)} | {_ratio(total.delay_ns, base.delay_ns)} | {_value(total.energy_pj, 4)} | "
            f"{_ratio(total.energy_pj, base.energy_pj)} | "
            + (f"{total.nets_doubled}/{total.nets_with_cuts}" if total.nets_with_cuts is not None else "-")
            + f" | {'-' if share is None else f'{100 * float(share):.1f}'} | {_value(total.margin_entries, 0)} |")

    # name the cheapest variant at each share
    lines += ["", "## Least delay and energy at each doubled-net share", "",
              "| doubled nets (%) | variants | least sum of worst delays | least sum of energies |",
              "|---|---|---|---|"]
    for share, members, fastest, leanest in cheapest(sums, order):
        lines.append(f"| {100 * float(share):.1f} | {', '.join(_name(variant) for variant in members)} | "
                     f"{_name(fastest)}: {sums[fastest].delay_ns:.3f} ns | "
                     f"{_name(leanest)}: {sums[leanest].energy_pj:.4f} pJ |")

    # write one table a policy
    rows = (("area (um2)", "area_um2", 2), ("worst delay (ns)", "delay_ns", 3), ("energy (pJ)", "energy_pj", 4),
            ("capacitance (fF)", "capacitance_ff", 2))
    for policy in POLICIES:
        lines += ["", f"## {policy}", "",
                  "Each entry is the figure and, after the slash, its ratio to the committed variant.", "",
                  "| cell | figure | " + " | ".join(f"{margin:.3f}" for margin in points) + " |",
                  "|---|---|" + "---|" * len(points)]
        for cell in logic:
            reference = results[committed][0][cell.name]
            for number, (title, key, digits) in enumerate(rows):
                entries = []
                for margin in points:
                    entry = results[(policy, margin)][0][cell.name]
                    value = getattr(entry, key)
                    entries.append("STOP" if value is None else
                                   f"{value:.{digits}f} / {_ratio(value, getattr(reference, key))}")
                lines.append(f"| {cell.name if number == 0 else ''} | {title} | " + " | ".join(entries) + " |")
            entries = []
            for margin in points:
                entry = results[(policy, margin)][0][cell.name]
                entries.append("STOP" if entry.nets_with_cuts is None else
                               f"{entry.nets_doubled}/{entry.nets_with_cuts}")
            lines.append("| | doubled nets | " + " | ".join(entries) + " |")

    # name the arcs and inputs that the figures come from
    lines += ["", "## Worst arcs, costliest inputs and largest capacitances", "",
              "At the committed variant, and each other variant where another arc, input or pin gives the figure.", "",
              "| cell | worst arc | elsewhere | costliest input | elsewhere | largest capacitance | elsewhere |",
              "|---|---|---|---|---|---|---|"]
    for cell in logic:
        reference = results[committed][0][cell.name]
        columns = []
        for label in (lambda entry: f"{entry.delay_arc} {entry.delay_edge}" if entry.delay_arc else "",
                      lambda entry: entry.energy_input, lambda entry: entry.capacitance_pin):
            others = [f"{_name(variant)}: {label(results[variant][0][cell.name])}" for variant in order
                      if label(results[variant][0][cell.name]) not in ("", label(reference))]
            columns += [label(reference) or "STOP", "; ".join(others) or "none"]
        lines.append(f"| {cell.name} | " + " | ".join(columns) + " |")

    # list the stops
    lines += ["", "## Stops", ""]
    stops = [f"- {variant_name(*variant)} {cell}: {stop}" for variant in order
             for cell, entry in results[variant][0].items() for stop in entry.stops]
    stops += [f"- {variant_name(*variant)} {cell}: {stop}" for variant in order
              for cell, stop in results[variant][1]["stops"].items() if cell not in results[variant][0]]
    lines += stops or ["none"]
    return "\n".join(lines) + "\n", bool(stops)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thickcell compare",
                                     description="area, delay, energy and yield figures of every variant of the sweep")
    source_arguments(parser)
    parser.add_argument("--build", default="build/variants", help="folder that holds one folder a variant")
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--extract", default=EXTRACT, help=f"command that extracts a variant's cells "
                                                           f"(default {EXTRACT})")
    parser.add_argument("--timeout", type=float, default=600, help="seconds for one variant's extraction")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/variants/variants.md")
    arguments = parser.parse_args(argv)

    # read the point, the grid of variants and the logic cells with an arc
    try:
        point = load_point(arguments.settings)
        settings = replace(load_settings(arguments.settings), slews_ns=[point.slew_ns], loads_pf=[point.load_pf])
        corners = {corner.name: corner for corner in load_corners(arguments.limits)}
        if point.corner not in corners:
            raise CompareError(f"{arguments.settings}: the comparison's corner {point.corner} is not in "
                               f"{arguments.limits}")
        rules = load_rules(arguments.rules)
        template = load_template(arguments.template)
        points = margins(template.margin_cap(rules).margin)
        names = cell_names(arguments.cells_folder)
        logic = [cell for cell in logic_cells(names, arguments.cells_folder, template, rules)
                 if any(case.kind == "arc" for case in plan(cell))]
    except (CompareError, CharacteriseError, CornerError, ReadError, RuleError, TemplateError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    committed = (rules.policy, round(rules.margin, 6))
    if committed[1] not in points:
        print(f"compare: the committed margin {rules.margin} um is on no point of the sweep", file=sys.stderr)
        return 1
    root = Path(arguments.build)
    order = [(policy, margin) for policy in POLICIES for margin in points]
    missing = [variant_name(*variant) for variant in order if not (root / variant_name(*variant)).is_dir()]
    if missing:
        print(f"compare: no variant folder {root / missing[0]} (and {len(missing) - 1} more); "
              f"run thickcell sweep first", file=sys.stderr)
        return 1

    # trim the models to the devices that the committed variant's schematics call
    try:
        corner = corners[point.corner]
        schematics = sorted((root / variant_name(*committed) / "spice").glob("*.spice"))
        if not schematics:
            raise ModelError(f"{root / variant_name(*committed) / 'spice'}: no schematic to read the devices from")
        settings = replace(settings, libraries={corner.process: write_trimmed(
            settings.models, corner.process, schematics, root / "models" / f"{corner.process}.spice")})
    except ModelError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    # compare every variant, several at a time, each with one extraction and one ngspice run
    def run(variant):
        folder = (root / variant_name(*variant)).resolve()
        return compare_variant(folder, logic, names, corners[point.corner], settings, arguments.extract,
                               arguments.config, arguments.timeout)

    try:
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = dict(zip(order, pool.map(run, order)))
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    # write the report
    text, stopped = report(results, names, logic, points, committed, point, GENERATOR)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}" + (f"; some cells stopped, see its Stops" if stopped else ""))
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main())
