"""thickcell command line."""

import argparse
import importlib
import json
import sys
from pathlib import Path

from .layout.draw import DrawError, draw
from .layout.magic import MagicError, stream, write_mag
from .layout.reader import ReadError, read_cell
from .layout.retarget import RetargetError, retarget, write_schematic
from .layout.rules import RuleError, load_rules
from .layout.site import write_site_lef
from .layout.template import TemplateError, load_template
from .views.sources import cell_names, source_arguments

ERRORS = (ReadError, RuleError, TemplateError, RetargetError, DrawError, MagicError)


def outputs(build, name):
    return [build / "spice" / f"{name}.spice", build / "mag" / f"{name}.mag",
            build / "gds" / f"{name}.gds", build / "lef" / f"{name}.lef", build / "cells" / f"{name}.json"]


def build_cells(names, cells_folder, rules, template, build, keep_going=False):
    """Read, retarget, compact and draw each cell, then stream all of them with one Magic run.

    A cell that can't be read or drawn stops the build and leaves no output of any cell; with
    keep_going it is left out alone, and the others are built. Returns the cells built and the
    reason of each cell left out."""
    for name in names:
        for path in outputs(build, name):
            path.unlink(missing_ok=True)
    built, stopped = [], {}
    try:
        template.check_margin(rules)
        for name in names:
            try:
                draw_cell(name, cells_folder, rules, template, build)
            except ERRORS as error:
                if not keep_going:
                    raise
                for path in outputs(build, name):
                    path.unlink(missing_ok=True)
                stopped[name] = str(error)
                continue
            built.append(name)
        if built:
            print(f"Magic: GDS and LEF for {', '.join(built)}", flush=True)
            stream(built, build / "mag", build / "gds", build / "lef", build / "log")
        write_site_lef(template, build / "lef" / f"{template.name}_site.lef")
    except BaseException:
        for name in names:
            for path in outputs(build, name):
                path.unlink(missing_ok=True)
        raise
    return built, stopped


def draw_cell(name, cells_folder, rules, template, build):
    """One cell's netlist, .mag and summary."""
    cell = read_cell(Path(cells_folder) / name, template, rules)
    cell = retarget(cell, rules)
    drawing = draw(cell, template, rules)
    write_schematic(cell, build / "spice" / f"{name}.spice")
    write_mag(drawing, template, cell, build / "mag" / f"{name}.mag")
    summary = {
        "cell": name,
        "width_um": drawing.width,
        "height_um": template.height,
        "area_um2": round(drawing.width * template.height, 4),
        "margin_um": rules.margin,
        "contact_policy": rules.policy,
        "cuts": drawing.cuts,
        "single_cut": drawing.single_cut,
        "extent_um": drawing.extent,
        "binding": [[why, weight] for why, weight in drawing.binding],
    }
    (build / "cells").mkdir(parents=True, exist_ok=True)
    (build / "cells" / f"{name}.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"{name}: {drawing.kind}, {drawing.width:.2f} x {template.height:.2f} um, "
          f"{len(cell.devices)} devices, single-cut landings: {len(drawing.single_cut)}", flush=True)


# the commands that hand their arguments to a step of their own, with what each one does
STEPS = {
    "characterise": ("views.characterise", "characterise every logic cell into Liberty at each corner"),
    "verilog": ("views.verilog", "write Verilog models from the typical Liberty"),
    "yield": ("studies.yieldreport", "write the yield report of cells, or the library summary"),
    "datasheet": ("views.datasheet", "write a datasheet, a layout picture and a delay plot of every cell"),
    "summary": ("views.summary", "print each cell's worst delay, largest capacitance and mean leakage"),
    "faults": ("studies.faults", "stick every transistor of every logic cell open and closed, and pairs of faults"),
    "rating": ("studies.faultrating", "combine the faulty models into the adder's rating"),
    "cutstudy": ("studies.cutstudy", "remove each doubled cut of a cell in turn and extract it again"),
    "tapdistance": ("studies.tapdistance", "print the tapcell distance that the latch-up reach allows"),
    "sweep": ("studies.sweep", "build every cell at each margin up to the cap with each policy"),
    "compare": ("studies.compare", "area, delay, energy and yield figures of every variant of the sweep"),
}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if arguments[:1] and arguments[0] in STEPS:
        module = importlib.import_module(f".{STEPS[arguments[0]][0]}", __package__)
        return module.main(arguments[1:])
    parser = argparse.ArgumentParser(prog="thickcell", description="SKY130 thick-oxide cell generator")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="build cells to .mag, GDS and LEF")
    build.add_argument("cells", nargs="*", help="cell names (default: every folder in cells/)")
    source_arguments(build)
    build.add_argument("--build", default="build")
    build.add_argument("--margin", type=float, help="margin in um, in place of the table's")
    build.add_argument("--policy", choices=("widen", "double", "single"), help="contact policy, in place of the table's")
    build.add_argument("--keep-going", action="store_true",
                       help="build the other cells where one can't be read or drawn, and name it; still fails")
    cap = commands.add_parser("margin", help="print the largest margin that the template supports")
    source_arguments(cap, cells=False)
    site = commands.add_parser("site", help="write the site LEF")
    site.add_argument("--template", default="template/thick12.toml")
    site.add_argument("output")
    for name, (_, summary) in STEPS.items():
        commands.add_parser(name, help=f"{summary} (thickcell {name} --help)")
    arguments = parser.parse_args(arguments)

    try:
        if arguments.command == "site":
            write_site_lef(load_template(arguments.template), arguments.output)
            return 0
        rules = load_rules(arguments.rules)
        if arguments.command == "margin":
            template = load_template(arguments.template)
            cap = template.margin_cap(rules)
            print(f"supported margin: {cap.margin:.3f} um; the next grid step breaks {cap.rule} ({cap.detail})")
            print(f"a met1 head beside another net's met1 line on the next track keeps m1.2 up to "
                  f"{template.head_beside_line_limit(rules):.3f} um; past that the reader refuses such a head")
            return 0
        rules = rules.with_settings(margin=arguments.margin, policy=arguments.policy)
        template = load_template(arguments.template)
        names = arguments.cells or cell_names(arguments.cells_folder)
        built, stopped = build_cells(names, arguments.cells_folder, rules, template, Path(arguments.build),
                                     arguments.keep_going)
    except ERRORS as error:
        print(f"thickcell: {error}", file=sys.stderr)
        return 1
    for name, reason in stopped.items():
        print(f"thickcell: {name} stopped: {reason}", file=sys.stderr)
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main())
