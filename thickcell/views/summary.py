"""Library summary: worst delay at one table point, input capacitance and leakage, and each tie
cell's drive."""

import argparse
import sys

from .liberty import LibertyError, read_library
from .verilog import VerilogError, path_delays


class FigureError(LibertyError):
    pass


# pick a cell's figures, the first one where two are equal

def worst_delay(delays, cell):
    """The slowest of (delay, arc, edge) entries."""
    worst = None
    for entry in delays:
        if worst is None or entry[0] > worst[0]:
            worst = tuple(entry)
    if worst is None:
        raise FigureError(f"cell {cell} has no arc")
    return worst


def costliest_energy(energies, cell):
    """The arc of the largest energy in {arc: energy}: energy and arc."""
    if not energies:
        raise FigureError(f"cell {cell} has no arc")
    arc = max(energies, key=lambda name: energies[name])
    return energies[arc], arc


def largest_capacitance(capacitances, cell):
    """The input of the largest capacitance in {pin: capacitance}: capacitance and pin."""
    if not capacitances:
        raise FigureError(f"cell {cell} has no input")
    pin = max(capacitances, key=lambda name: capacitances[name])
    return capacitances[pin], pin


def cell_summary(cell_group, slew, load):
    """Worst delay over every pin and edge, the largest input capacitance and the mean leakage."""
    name = cell_group.names[0]
    delays = [(entry[edge], f"{related} to {pin.names[0]}, output {edge}")
              for pin in cell_group.find("pin") if pin.attributes.get("direction") == "output"
              for related, entry in path_delays(cell_group, pin.names[0], slew, load).items()
              for edge in ("rise", "fall")]
    inputs = {pin.names[0]: float(pin.attributes["capacitance"])
              for pin in cell_group.find("pin") if pin.attributes.get("direction") == "input"}
    if not delays and not inputs:
        return tie_summary(cell_group)
    if not delays or not inputs:
        raise LibertyError(f"cell {name} has no arc or no input")
    delay, arc = worst_delay(delays, name)
    capacitance, pin = largest_capacitance(inputs, name)
    return {"cell": name, "delay_ns": delay, "arc": arc, "capacitance_ff": capacitance * 1000, "capacitance_pin": pin,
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
