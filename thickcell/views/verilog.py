"""Verilog models, with path delays taken from the Liberty."""

import argparse
import sys
from pathlib import Path

from ..layout.function import FunctionError
from ..layout.reader import ReadError, read_cell
from ..layout.rules import RuleError, load_rules
from ..layout.template import TemplateError, load_template
from .characterise import SETTINGS, CharacteriseError, load_settings
from .liberty import LibertyError, interpolate, read_library
from .sources import cell_names, source_arguments

GENERATOR = "thickcell verilog"
POLARITY = {"positive_unate": "+", "negative_unate": "-"}


class VerilogError(Exception):
    pass


def path_delays(cell_group, output, slew, load):
    """For each related pin: the slowest rise and fall over its arcs at one table point, and the polarity."""
    delays = {}
    for pin_group in cell_group.find("pin", output):
        for timing in pin_group.find("timing"):
            related = timing.attributes.get("related_pin", "")
            sense = timing.attributes.get("timing_sense", "")
            if not related or sense not in POLARITY:
                raise VerilogError(f"{cell_group.names[0]}: a timing group of {output} lacks its pin or sense")
            rise = interpolate(timing.one("cell_rise"), slew, load)
            fall = interpolate(timing.one("cell_fall"), slew, load)
            entry = delays.setdefault(related, {"rise": rise, "fall": fall, "senses": set()})
            entry["rise"], entry["fall"] = max(entry["rise"], rise), max(entry["fall"], fall)
            entry["senses"].add(sense)
    return delays


def model_text(cell, cell_group, library_name, slew, load):
    inputs = cell.inputs
    lines = [
        f"// {cell.name} model: written by {GENERATOR} from {library_name}",
        f"// Each path delay is the slowest arc of its pin at an input slew of {slew:g} ns and a load of {load:g} pF.",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} (",
        "`ifdef USE_POWER_PINS",
        "  inout VDD,",
        "  inout VSS,",
        "`endif",
    ]
    signals = [f"  input {port}" for port in inputs] + [f"  output {port}" for port in cell.function]
    lines += [line + ("," if index < len(signals) - 1 else "") for index, line in enumerate(signals)]
    lines.append(");")

    for output, function in cell.function.items():
        lines.append(f"  assign {output} = {function.verilog()};")
    paths = []
    for output in cell.function:
        delays = path_delays(cell_group, output, slew, load)
        for pin in inputs:
            if pin not in delays:
                raise VerilogError(f"{cell.name}: the Liberty has no arc from {pin} to {output}")
            entry = delays[pin]
            polarity = POLARITY[next(iter(entry["senses"]))] if len(entry["senses"]) == 1 else ""
            paths.append(f"    ({pin} {polarity}=> {output}) = ({entry['rise']:.4f}, {entry['fall']:.4f});")
    if paths:
        lines += ["  specify", *paths, "  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def empty_model(cell):
    """A tap or fill cell: power pins only."""
    return "\n".join([
        f"// {cell.name} model: written by {GENERATOR}; a {cell.kind} cell has no logic",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} (",
        "`ifdef USE_POWER_PINS",
        "  inout VDD,",
        "  inout VSS",
        "`endif",
        ");",
        "endmodule",
        "`endcelldefine",
        "",
    ])


def write_models(names, cells_folder, template, rules, library_path, settings, folder):
    library = read_library(library_path)
    library_name = Path(library_path).name
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    slew, load = float(settings.verilog["slew_ns"]), float(settings.verilog["load_pf"])
    written = []
    for name in names:
        cell = read_cell(Path(cells_folder) / name, template, rules)
        if cell.kind == "logic":
            text = model_text(cell, library.one("cell", name), library_name, slew, load)
        else:
            text = empty_model(cell)
        (folder / f"{name}.v").write_text(text)
        written.append(name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="write Verilog models from the Liberty")
    parser.add_argument("cells", nargs="*", help="cell names (default: every folder in cells/)")
    source_arguments(parser)
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    try:
        settings = load_settings(arguments.settings)
        library = build / "lib" / f"thickcell__{settings.verilog['corner']}.lib"
        names = arguments.cells or cell_names(arguments.cells_folder)
        written = write_models(names, arguments.cells_folder, load_template(arguments.template),
                               load_rules(arguments.rules), library, settings, build / "verilog")
    except (CharacteriseError, LibertyError, VerilogError, ReadError, RuleError, TemplateError,
            FunctionError, KeyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} models into {build / 'verilog'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
