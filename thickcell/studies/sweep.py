"""Margin sweep: every cell built at each margin up to the cap with each contact policy."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..layout.rules import POLICIES, RuleError, load_rules
from ..layout.template import TemplateError, load_template

STEP = 0.01


class SweepError(Exception):
    pass


def margins(cap):
    """Margins from 0 to the cap in 0.01 um steps, and the cap itself where it falls between steps."""
    values = []
    step = 0
    while round(step * STEP, 6) <= cap + 1e-9:
        values.append(round(step * STEP, 6))
        step += 1
    if cap - values[-1] > 1e-9:
        values.append(round(cap, 6))
    return values


def variant_name(policy, margin):
    return f"{policy}-{margin:.3f}"


def sample(cap):
    """The variants that signoff's drawn checks judge: widen at 0, 0.03, 0.06 um and the cap,
    double at 0.03, 0.05 um and the cap, and single at 0.03 um and the cap. double at 0.05 um is
    where XOR3_1 beside INV_4 or BUF_2 once broke hvntm.2."""
    names = []
    for policy, points in (("widen", (0.0, 0.03, 0.06, cap)), ("double", (0.03, 0.05, cap)),
                           ("single", (0.03, cap))):
        for margin in points:
            if margin > cap + 1e-9:
                raise SweepError(f"the sample asks {policy} at {margin} um, past the cap of {cap} um")
            name = variant_name(policy, margin)
            if name not in names:
                names.append(name)
    return names


def run_logged(command, log, what):
    """Run one step of a variant with its output in a log; the last line printed where it fails."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)
    except subprocess.TimeoutExpired:
        return f"{what} gave no end within 900 s"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        return lines[-1] if lines else f"{what} exited with {result.returncode} and printed nothing"
    return ""


def build_variant(folder, policy, margin, sources):
    """One thickcell build into the variant's own folder, going on past a cell that stops; its
    output goes to build.log there."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "thickcell", "build", "--keep-going", "--margin", f"{margin}",
               "--policy", policy, "--build", str(folder)] + sources
    return run_logged(command, folder / "build.log", "thickcell build")


def measure_variant(folder, cells, rules):
    """The yield report of the built cells of a variant, net names taken from its own schematics."""
    for cell in cells:
        (folder / "yield" / f"{cell}.json").unlink(missing_ok=True)
    command = [sys.executable, "-m", "thickcell", "yield", *cells, "--build", str(folder), "--rules", rules,
               "--netlist", str(folder / "spice" / "{cell}.spice"), "--out", str(folder / "yield")]
    return run_logged(command, folder / "yield.log", "the yield report")


def stopped_cells(folder, kind, cells, log, prefix, message):
    """Cells of a variant with no result of this kind, each with the line that its step printed
    about it, or else the step's last line."""
    lines = log.read_text().splitlines() if log.is_file() else []
    stops = {}
    for cell in cells:
        if (folder / kind / f"{cell}.json").is_file():
            continue
        said = [line.removeprefix(prefix(cell)) for line in lines if line.startswith(prefix(cell))]
        stops[cell] = said[0] if said else message or f"no {kind} result and no message in {log}"
    if message and not stops:
        # the step failed with every result written: count it against every cell
        stops = {cell: message for cell in cells}
    return stops


def read_each(folder, cells, kind, what, read):
    """One JSON file a cell from a variant's folder, each read into a tuple."""
    found = {}
    for cell in cells:
        path = folder / kind / f"{cell}.json"
        try:
            found[cell] = read(json.loads(path.read_text()))
        except (FileNotFoundError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise SweepError(f"{path}: cannot read the {what} ({error})") from None
    return found


def read_yields(folder, cells):
    """Margin entries, doubled nets and nets with cuts of each cell of a measured variant."""
    return read_each(folder, cells, "yield", "yield result", lambda data: (
        int(data["margin_entries"]), int(data["nets_doubled"]), int(data["nets_with_cuts"])))


def read_widths(folder, cells):
    """Width, right-side extent and binding arcs of each cell of a built variant."""
    return read_each(folder, cells, "cells", "cell summary", lambda data: (
        float(data["width_um"]), float(data.get("extent_um", 0.0)), data.get("binding", [])))


def jumps(widths, cells, points):
    """Each width jump of a cell between two margins of one policy, with the arcs that hold the
    right side after the jump and how much each grew since the margin before."""
    lines = []
    for policy in POLICIES:
        for cell in cells:
            previous = None
            for margin in points:
                entry = widths.get((policy, margin), {}).get(cell)
                if entry is None:
                    previous = None
                    continue
                if previous and entry[0] != previous[1][0]:
                    before = {why: weight for why, weight in previous[1][2]}
                    arcs = "; ".join(
                        f"{why} {weight:.3f}" + (f" ({weight - before[why]:+.3f})" if why in before else " (new)")
                        for why, weight in entry[2])
                    lines.append(f"{cell} {policy}: {previous[1][0]:.2f} -> {entry[0]:.2f} um from "
                                 f"{previous[0]:.3f} to {margin:.3f} um, right side at {entry[1]:.3f} um "
                                 f"(was {previous[1][1]:.3f}); binding arcs: {arcs}")
                previous = (margin, entry)
    return lines


def blocks(title, found, cells, points, size, entry, footer=None):
    """One block a policy, a row a cell and a column a margin; a cell with no figure there shows as STOP."""
    lines = []
    for policy in POLICIES:
        lines.append(f"{policy}: {title}")
        lines.append(f"{'cell':8s} " + " ".join(f"{margin:>{size}.3f}" for margin in points))
        for cell in cells:
            row = [entry(policy, margin, cell) if cell in found.get((policy, margin), {}) else f"{'STOP':>{size}s}"
                   for margin in points]
            lines.append(f"{cell:8s} " + " ".join(row))
        if footer:
            lines.append(footer(policy))
        lines.append("")
    return lines


def table(widths, cells, points):
    """Widths in um by cell and margin."""
    return blocks("width in um by margin", widths, cells, points, 6,
                  lambda policy, margin, cell: f"{widths[(policy, margin)][cell][0]:6.2f}")


def yield_table(yields, stops, cells, points):
    """Margin entries and doubled nets of nets with cuts by cell and margin, and the share of doubled nets
    over all cells, which adds nets rather than shares; a variant with a stopped cell has no share."""
    def entry(policy, margin, cell):
        entries, doubled, nets = yields[(policy, margin)][cell]
        return f"{entries:>3d} {doubled:>2d}/{nets:<2d}"

    def share(policy):
        row = []
        for margin in points:
            found = yields.get((policy, margin), {})
            whole = all(cell in found for cell in cells) and not any(
                (policy, margin, cell) in stops for cell in cells)
            nets = sum(found[cell][2] for cell in cells) if whole else 0
            row.append(f"{100 * sum(found[cell][1] for cell in cells) / nets:>8.1f}%" if nets else f"{'-':>9s}")
        return f"{'doubled':8s} " + " ".join(row)

    return blocks("margin entries, doubled nets / nets with cuts", yields, cells, points, 9, entry, share)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thickcell sweep",
                                     description="build every cell at each margin up to the cap with each policy")
    parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--rules", default="rules/sky130_thick.toml")
    parser.add_argument("--template", default="template/thick12.toml")
    parser.add_argument("--build", default="build/variants", help="folder that holds one folder a variant")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--sample", default=None,
                        help="the variants, separated by spaces, that the Makefile signs off; "
                             "must equal the sample that the cap gives")
    parser.add_argument("--wide", default=None,
                        help="the variant whose run adds the spec rows; must be the table's policy at the cap")
    arguments = parser.parse_args(argv)

    # the cap, the grid of variants and the sample
    try:
        rules = load_rules(arguments.rules)
        template = load_template(arguments.template)
        cap = template.margin_cap(rules).margin
        points = margins(cap)
        wanted = sample(cap)
    except (RuleError, TemplateError, SweepError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    if arguments.sample is not None and arguments.sample.split() != wanted:
        print(f"sweep: the sample to sign off is '{arguments.sample}', but the cap of {cap:.3f} um "
              f"gives '{' '.join(wanted)}'", file=sys.stderr)
        return 1
    if arguments.wide is not None and arguments.wide != variant_name(rules.policy, cap):
        print(f"sweep: the wide variant is '{arguments.wide}', but the table's policy at the cap of "
              f"{cap:.3f} um is '{variant_name(rules.policy, cap)}'", file=sys.stderr)
        return 1
    if not Path(arguments.cells_folder).is_dir():
        print(f"sweep: no cells folder {arguments.cells_folder}", file=sys.stderr)
        return 1
    cells = sorted(path.name for path in Path(arguments.cells_folder).iterdir() if path.is_dir())
    sources = ["--cells-folder", arguments.cells_folder, "--rules", arguments.rules, "--template", arguments.template]
    root = Path(arguments.build)

    # build every variant, several at a time; a cell that stops leaves the others of its variant built
    variants = [(policy, margin) for policy in POLICIES for margin in points]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(
            lambda variant: build_variant(root / variant_name(*variant), *variant, sources), variants))
    stops = {}
    built = {}
    for variant, message in zip(variants, results):
        folder = root / variant_name(*variant)
        stopped = stopped_cells(folder, "cells", cells, folder / "build.log",
                                lambda cell: f"thickcell: {cell} stopped: ", message)
        stops.update({(*variant, cell): reason for cell, reason in stopped.items()})
        built[variant] = [cell for cell in cells if cell not in stopped]

    # measure the built cells of every variant with the yield report
    measured = [variant for variant in variants if built[variant]]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(
            lambda variant: measure_variant(root / variant_name(*variant), built[variant], arguments.rules),
            measured))
    reported = {}
    for variant, message in zip(measured, results):
        folder = root / variant_name(*variant)
        stopped = stopped_cells(folder, "yield", built[variant], folder / "yield.log",
                                lambda cell: f"yieldreport {cell}: ", message)
        stops.update({(*variant, cell): reason for cell, reason in stopped.items()})
        reported[variant] = [cell for cell in built[variant] if cell not in stopped]

    # widths and yields of each cell that has them; a margin entry stops its cell
    widths, yields = {}, {}
    try:
        for variant in variants:
            folder = root / variant_name(*variant)
            widths[variant] = read_widths(folder, built[variant])
            yields[variant] = read_yields(folder, reported.get(variant, []))
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for variant, found in yields.items():
        for cell, (entries, _, _) in found.items():
            if entries:
                stops[(*variant, cell)] = (f"{entries} margin entr{'y' if entries == 1 else 'ies'} "
                                           f"(see {variant_name(*variant)}/yield/{cell}.txt)")
    clean = sum(1 for variant in variants if not any((*variant, cell) in stops for cell in cells))
    lines = [f"margin sweep: {len(cells)} cells, margins {' '.join(f'{m:.3f}' for m in points)} um "
             f"(cap {cap:.3f} um), policies {', '.join(POLICIES)}; {clean} of {len(variants)} variants "
             f"with no stop, {len(stops)} of {len(variants) * len(cells)} cell builds stopped", ""]
    lines += table(widths, cells, points)
    lines += yield_table(yields, stops, cells, points)
    lines.append("width jumps")
    lines += jumps(widths, cells, points) or ["none"]
    lines.append("")
    lines.append(f"sample for signoff: {' '.join(wanted)}")
    order = {variant: number for number, variant in enumerate(variants)}
    for policy, margin, cell in sorted(stops, key=lambda key: (order[key[:2]], cells.index(key[2]))):
        lines.append(f"STOP {variant_name(policy, margin)} {cell}: {stops[(policy, margin, cell)]}")
    report = "\n".join(lines) + "\n"
    root.mkdir(parents=True, exist_ok=True)
    (root / "sweep.txt").write_text(report)
    print(report, end="")
    return 1 if stops else 0


if __name__ == "__main__":
    sys.exit(main())
