"""Library summary: worst delay at one table point, input capacitance and leakage, and each tie
cell's drive."""

import argparse
import sys

from .liberty import LibertyError, read_library
from .verilog import VerilogError, path_delays


def cell_summary(cell_group, slew, load):
    """Worst delay over every pin and edge, the largest input capacitance and the mean leakage."""
    worst = None
    for pin in cell_group.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for related, entry in path_delays(cell_group, pin.names[0], slew, load).items():
            for edge in ("rise", "fall"):
                if worst is None or entry[edge] > worst[0]:
                    worst = (entry[edge], f"{related} to {pin.names[0]}, output {edge}")
    inputs = [(float(pin.attributes["capacitance"]), pin.names[0])
              for pin in cell_group.find("pin") if pin.attributes.get("direction") == "input"]
    if worst is None and not inputs:
        return tie_summary(cell_group)
    if worst is None or not inputs:
        raise LibertyError(f"cell {cell_group.names[0]} has no arc or no input")
    capacitance = max(inputs)
    return {"cell": cell_group.names[0], "delay_ns": worst[0], "arc": worst[1],
            "capacitance_ff": capacitance[0] * 1000, "capacitance_pin": capacitance[1],
            "leakage_nw": float(cell_group.attributes["cell_leakage_power"])}


def tie_summary(cell_group):
    """A cell with no input and no arc: each output's constant, its resistance to its rail and the leakage."""
    outputs = []
    for pin in cell_group.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        if pin.attributes.get("function") not in ("0", "1") or "pulling_resistance" not in pin.attributes:
            raise LibertyError(f"cell {cell_group.names[0]} has no input and no arc, and its output "
                               f"{pin.names[0]} is no tie output with a pulling_resistance")
        outputs.append((pin.names[0], pin.attributes["function"], float(pin.attributes["pulling_resistance"])))
    if not outputs:
        raise LibertyError(f"cell {cell_group.names[0]} has no arc, no input and no output")
    return {"cell": cell_group.names[0], "ties": outputs,
            "leakage_nw": float(cell_group.attributes["cell_leakage_power"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thickcell summary", description="print a table of the library's figures")
    parser.add_argument("libraries", nargs="+")
    parser.add_argument("--slew", type=float, default=0.1, help="input slew in ns")
    parser.add_argument("--load", type=float, default=0.02, help="output load in pF")
    arguments = parser.parse_args(argv)

    rows = []
    try:
        for path in arguments.libraries:
            library = read_library(path)
            corner = library.attributes["default_operating_conditions"]
            for cell in library.find("cell"):
                rows.append((cell_summary(cell, arguments.slew, arguments.load), corner))
    except (LibertyError, VerilogError, KeyError, ValueError) as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1

    order = sorted(rows, key=lambda item: (item[0]["cell"], item[1] != "tt_025C_3v30"))
    print(f"| cell | corner | worst delay at {arguments.slew:g} ns, {arguments.load * 1000:g} fF (ns) | arc "
          "| largest input capacitance (fF) | mean leakage (nW) |")
    print("|---|---|---|---|---|---|")
    for row, corner in order:
        if "ties" not in row:
            print(f"| {row['cell']} | {corner} | {row['delay_ns']:.3f} | {row['arc']} "
                  f"| {row['capacitance_ff']:.2f} ({row['capacitance_pin']}) | {row['leakage_nw']:.3f} |")
    ties = [(row, corner) for row, corner in order if "ties" in row]
    if ties:
        print()
        print("| tie cell | corner | output | resistance to its rail (kohm) | mean leakage (nW) |")
        print("|---|---|---|---|---|")
        for row, corner in ties:
            for output, function, resistance in row["ties"]:
                print(f"| {row['cell']} | {corner} | {output} = {function} | {resistance:.2f} "
                      f"| {row['leakage_nw']:.3g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
