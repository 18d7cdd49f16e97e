"""Characteriser: ngspice runs on the extracted netlists, one process a cell and corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..layout.function import minterm, quiet_states, side_states, states, when
from ..layout.reader import ReadError, read_cell
from ..layout.rules import RuleError, load_rules
from ..layout.template import TemplateError, load_template
from .corners import LIMITS, CornerError, load_corners
from .devicemodels import ModelError, write_trimmed
from .liberty import write_library
from .sources import cell_names, source_arguments

SETTINGS = "template/characterise.toml"
STARTUP = "$PDK_ROOT/sky130A/libs.tech/combined/spinit"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(Exception):
    pass


@dataclass
class Settings:
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float
    slews_ns: list
    loads_pf: list
    start_ns: float
    settle_ns: float
    settle_ns_per_pf: float
    steps: int
    models: str
    verilog: dict
    libraries: dict = field(default_factory=dict)   # process -> the models trimmed to the cells' devices

    @property
    def ramp_factor(self):
        """Full ramp time over its 20 % to 80 % slew."""
        return 100.0 / (self.slew_high_pct - self.slew_low_pct)


@dataclass
class Case:
    """One switching input in one side state, for one input edge."""
    number: int
    kind: str            # "arc" moves the output, "quiet" does not
    pin: str
    output: str
    state: dict
    edge: str            # "rise" or "fall", of the input
    sense: str = ""

    @property
    def output_edge(self):
        if self.kind != "arc":
            return None
        same = self.sense == "positive_unate"
        return self.edge if same else ("fall" if self.edge == "rise" else "rise")


@dataclass
class Raw:
    points: dict = field(default_factory=dict)     # (case, slew, load) -> measures
    quiet: dict = field(default_factory=dict)      # (case, slew) -> measures
    leakage: dict = field(default_factory=dict)    # state index -> supply current
    drive: dict = field(default_factory=dict)      # constant output -> its level with no current, and with DRIVE_AMPS


def load_settings(path=SETTINGS):
    try:
        data = tomllib.loads(Path(path).read_text())
        models = os.path.expandvars(data["simulation"]["models"])
        settings = Settings(
            float(data["thresholds"]["delay"]), float(data["thresholds"]["slew_low"]),
            float(data["thresholds"]["slew_high"]),
            [float(value) for value in data["index"]["slew_ns"]],
            [float(value) for value in data["index"]["load_pf"]],
            float(data["simulation"]["start_ns"]), float(data["simulation"]["settle_ns"]),
            float(data["simulation"]["settle_ns_per_pf"]), int(data["simulation"]["steps"]),
            models, dict(data["verilog"]))
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such settings file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: cannot read the settings ({error})") from None
    for name, axis in (("slew_ns", settings.slews_ns), ("load_pf", settings.loads_pf)):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
            raise CharacteriseError(f"{path}: index {name} must rise from above zero")
    return settings


# plan

def plan(cell):
    """Every side state of every input, both edges: arcs where the output moves, quiet cases where not."""
    cases = []
    for output, function in cell.function.items():
        for pin in cell.inputs:
            for state, sense in side_states(function, cell.inputs, pin):
                for edge in ("rise", "fall"):
                    cases.append(Case(len(cases), "arc", pin, output, state, edge, sense))
            for state in quiet_states(function, cell.inputs, pin):
                for edge in ("rise", "fall"):
                    cases.append(Case(len(cases), "quiet", pin, output, state, edge))
    return cases


# deck

@dataclass
class Unit:
    """One instance of a cell in a deck: its extracted netlist and cases, with its own nodes, sources and
    supply, so that several cells, or several instances of one cell, share one ngspice run and its model
    load. Each unit of a deck has its own name, the cell's by default, which its printed lines carry."""
    cell: object
    netlist: Path
    cases: list
    name: str = ""

    @property
    def label(self):
        return self.name or self.cell.name

    @property
    def tag(self):
        return self.label.lower()

    def node(self, port):
        return f"{self.tag}_{port.lower()}"

    def source(self, pin):
        return f"v{self.node(pin)}"

    @property
    def supply(self):
        return f"vvdd_{self.tag}"


def _seconds(value_ns):
    return f"{value_ns * 1e-9:.6g}"


def _farads(value_pf):
    return f"{value_pf * 1e-12:.6g}"


def _pwl(level, vdd):
    return f"[ 0 {vdd if level else 0} ]"


def rounds(units, kind):
    """The n-th case of this kind of every unit, side by side in the n-th transient."""
    lists = [[case for case in unit.cases if case.kind == kind] for unit in units]
    count = max((len(cases) for cases in lists), default=0)
    return [[(unit, cases[number]) for unit, cases in zip(units, lists) if number < len(cases)]
            for number in range(count)]


def _levels(unit, state, vdd):
    """Every input of a unit at a level: those of the state as given, the rest low."""
    return [f"alter @{unit.source(pin)}[pwl] = {_pwl(state.get(pin, 0), vdd)}" for pin in unit.cell.inputs]


def write_deck(units, corner, settings, title):
    """One deck of several cells: leakage in every input state, the drive of each constant output, then
    each case's transients, the n-th case of every cell in one transient."""
    vdd = corner.vdd
    middle = vdd * settings.delay_pct / 100
    low, high = vdd * settings.slew_low_pct / 100, vdd * settings.slew_high_pct / 100
    start = _seconds(settings.start_ns)
    settle = _seconds(settings.settle_ns)
    per_farad = f"{settings.settle_ns_per_pf * 1e3:.6g}"
    slews = " ".join(_seconds(value) for value in settings.slews_ns)
    loads = " ".join(_farads(value) for value in settings.loads_pf)

    # circuit: each cell on its own supply, inputs and loads
    trimmed = settings.libraries.get(corner.process)
    models = f".include {trimmed}" if trimmed else f".lib {settings.models} {corner.process}"
    lines = [f"* thickcell {title} at {corner.name}", models]
    labels = [unit.label for unit in units]
    if len(set(labels)) != len(labels):
        raise CharacteriseError(f"{title}: two units of one deck share a name")
    netlists = list(dict.fromkeys(Path(unit.netlist).resolve() for unit in units))
    lines += [f".include {netlist}" for netlist in netlists]
    lines.append(f".temp {corner.temp:g}")
    for unit in units:
        cell = unit.cell
        lines += [f"{unit.supply} {unit.node('VDD')} 0 {vdd:g}", f"vvss_{unit.tag} {unit.node('VSS')} 0 0"]
        lines += [f"{unit.source(pin)} {unit.node(pin)} 0 pwl(0 0)" for pin in cell.inputs]
        lines += [f"cload_{unit.node(output)} {unit.node(output)} 0 1f" for output in cell.outputs]
        # a current source of no current on each constant output, which pulls it toward the other rail
        # only where the drive step turns it on
        lines += [f"idrive_{unit.node(output)} {unit.node(output)} 0 dc 0" if cell.function[output]({}) else
                  f"idrive_{unit.node(output)} 0 {unit.node(output)} dc 0" for output in constant_outputs(cell)]
        lines.append(f"x{unit.tag} {' '.join(unit.node(port) for port in cell.ports)} {cell.name}")
    lines += [".control", "set noaskquit", ""]

    # leakage in every input state, the n-th state of every cell in one operating point
    lines.append("* leakage")
    count = max(len(states(unit.cell.inputs)) for unit in units)
    for index in range(count):
        present = [unit for unit in units if index < len(states(unit.cell.inputs))]
        for unit in present:
            lines += _levels(unit, states(unit.cell.inputs)[index], vdd)
        lines.append("op")
        for unit in present:
            lines += [f"let leakage_{unit.tag} = i({unit.supply})",
                      f'echo "leakage {unit.label} {index} $&leakage_{unit.tag}"']
        lines.append("destroy all")

    # drive of each constant output: its level with no current drawn and with DRIVE_AMPS drawn
    for unit in units:
        for output in constant_outputs(unit.cell):
            node, source = unit.node(output), f"idrive_{unit.node(output)}"
            lines += ["", f"* drive of {unit.cell.name} {output}", "op", f"let level_free = v({node})",
                      'set free = "$&level_free"', "destroy all", f"alter {source} dc = {DRIVE_AMPS:g}", "op",
                      f"let level_loaded = v({node})", 'set loaded = "$&level_loaded"', f"alter {source} dc = 0",
                      f'echo "drive {unit.label} {output} $free $loaded"', "destroy all"]

    # switching cases: arcs at every load, quiet cases at the least
    for kind in ("arc", "quiet"):
        for together in rounds(units, kind):
            lines.append("")
            for unit, case in together:
                lines.append(f"* {unit.label} case {case.number}: {case.pin} {case.edge}, "
                             f"{minterm(case.state) or 'no side input'}")
            busy = [unit for unit, _ in together]
            idle = [unit for unit in units if not any(unit is other for other in busy)]
            for unit, case in together:
                lines += _levels(unit, case.state, vdd)
            for unit in idle:
                lines += _levels(unit, {}, vdd)
            loop_loads = loads if kind == "arc" else _farads(settings.loads_pf[0])
            lines += [
                f"foreach slew {slews}",
                f"  foreach load {loop_loads}",
                f"    let ramp = $slew * {settings.ramp_factor:.6g}",
                f"    let edge_end = {start} + ramp",
                f"    let stop_time = edge_end + {settle} + $load * {per_farad}",
                f"    let step_time = stop_time / {settings.steps}",
                "    let last_time = stop_time - step_time",
            ]
            for unit, case in together:
                begin, end = (0, vdd) if case.edge == "rise" else (vdd, 0)
                lines += [f"    alter cload_{unit.node(case.output)} = $load",
                          f"    alter @{unit.source(case.pin)}[pwl] = [ 0 {begin:g} {start} {begin:g} "
                          f"$&edge_end {end:g} ]"]
            lines.append("    tran $&step_time $&stop_time")
            for unit, case in together:
                lines += _measures(unit, case, middle, low, high)
            lines += ["    destroy all", "  end", "end"]

    lines += ["", 'echo "characterisation done"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _measures(unit, case, middle, low, high):
    """The measures of one case of one cell and the line that prints them."""
    node, output, tag = unit.node(case.pin), unit.node(case.output), unit.tag
    lines = []
    if case.kind == "arc":
        out_edge = case.output_edge
        first, second = (low, high) if out_edge == "rise" else (high, low)
        lines += [
            f"    meas tran delay_{tag} trig v({node}) val={middle:g} {case.edge}=1 "
            f"targ v({output}) val={middle:g} {out_edge}=last",
            f"    meas tran slew_{tag} trig v({output}) val={first:g} {out_edge}=last "
            f"targ v({output}) val={second:g} {out_edge}=last",
        ]
    lines += [
        f"    meas tran supply_charge_{tag} integ i({unit.supply}) from=0 to=$&stop_time",
        f"    meas tran input_charge_{tag} integ i({unit.source(case.pin)}) from=0 to=$&stop_time",
        f"    meas tran final_{tag} find v({output}) at=$&last_time",
        f"    meas tran current_start_{tag} find i({unit.supply}) at=0",
        f"    meas tran current_end_{tag} find i({unit.supply}) at=$&last_time",
    ]
    measures = (f"$&supply_charge_{tag} $&input_charge_{tag} $&final_{tag} $&current_start_{tag} "
                f"$&current_end_{tag} $&stop_time")
    if case.kind == "arc":
        lines.append(f'    echo "point {unit.label} {case.number} $slew $load $&delay_{tag} $&slew_{tag} '
                     f'{measures}"')
    else:
        lines.append(f'    echo "quiet {unit.label} {case.number} $slew $load {measures}"')
    return lines


# run

def startup_text(path=STARTUP):
    """The kit's ngspice start-up file, which sets the compatibility mode that its models are written for,
    and one thread."""
    path = Path(os.path.expandvars(path))
    if not path.is_file():
        raise CharacteriseError(f"no ngspice start-up file {path}; set PDK_ROOT")
    return path.read_text() + "set num_threads=1\n"


def run_ngspice(deck, folder):
    """Run one deck in its own folder on one thread, in the kit's mode, and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck)

    # ngspice runs a second OpenMP thread unless its start-up file says otherwise
    (folder / ".spiceinit").write_text(startup_text())
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    return log


# parse

# current that pulls a constant output off its rail, to measure its resistance to that rail
DRIVE_AMPS = 10e-6
# The least supply current at rest that an operating point resolves. A tie cell has no device off between
# its rails, and at the five corners its supply current reads between -1.5e-16 and +2.4e-17 A as gmin moves
# from 1e-12 to 1e-21 S, always a whole multiple of 2^-59 A: round-off, not leakage. Each logic cell draws
# 3e-12 A or more in every state.
LEAKAGE_FLOOR_AMPS = 1e-15
POINT_FIELDS = ("delay", "slew", "supply_charge", "input_charge", "final", "current_start", "current_end",
                "stop_time")
QUIET_FIELDS = POINT_FIELDS[2:]


def _index(value, axis, scale, what, line):
    for index, item in enumerate(axis):
        if math.isclose(value, item * scale, rel_tol=1e-6):
            return index
    raise CharacteriseError(f"{what} {value} is on no index of the table: {line}")


def parse(log, cell, corner, settings, cases, name=None):
    """Read every leakage, drive, point and quiet line of one unit, which names the unit (the cell by
    default) after its kind; a missing or unread measure fails the cell."""
    name = name or cell.name
    where = f"{name} at {corner.name}"
    for line in log.splitlines():
        if re.match(r"\s*(Error|error)\b", line) or "failed!" in line:
            raise CharacteriseError(f"{where}: ngspice said: {line.strip()}")
    raw = Raw()
    done = False
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("leakage", "point", "quiet", "drive", "characterisation"):
            continue
        if words[0] == "characterisation":
            done = line.strip() == "characterisation done"
            continue
        if len(words) < 2:
            raise CharacteriseError(f"{where}: a line names no cell: {line.strip()}")
        if words[1] != name:
            continue
        words = [words[0], *words[2:]]
        if words[0] == "drive":
            if len(words) != 4 or words[1] not in cell.outputs or not all(re.fullmatch(NUMBER, word)
                                                                           for word in words[2:]):
                raise CharacteriseError(f"{where}: a drive measure failed or could not be read: {line.strip()}")
            raw.drive[words[1]] = (float(words[2]), float(words[3]))
            continue
        numbers = words[1:]
        expected = {"leakage": 2, "point": 3 + len(POINT_FIELDS), "quiet": 3 + len(QUIET_FIELDS)}[words[0]]
        if (len(numbers) != expected or not all(re.fullmatch(NUMBER, word) for word in numbers)
                or not re.fullmatch(r"\d+", numbers[0])):
            raise CharacteriseError(f"{where}: a measure failed or could not be read: {line.strip()}")
        if words[0] == "leakage":
            raw.leakage[int(numbers[0])] = float(numbers[1])
            continue
        case = int(numbers[0])
        slew = _index(float(numbers[1]), settings.slews_ns, 1e-9, "slew", line)
        load = _index(float(numbers[2]), settings.loads_pf, 1e-12, "load", line)
        fields = POINT_FIELDS if words[0] == "point" else QUIET_FIELDS
        values = dict(zip(fields, (float(word) for word in numbers[3:])))
        if words[0] == "point":
            raw.points[(case, slew, load)] = values
        else:
            raw.quiet[(case, slew)] = values
    if not done:
        raise CharacteriseError(f"{where}: ngspice stopped before the end of the deck")

    # every expected line
    count = len(states(cell.inputs))
    missing = [index for index in range(count) if index not in raw.leakage]
    for case in cases:
        for slew in range(len(settings.slews_ns)):
            if case.kind == "arc":
                missing += [(case.number, slew, load) for load in range(len(settings.loads_pf))
                            if (case.number, slew, load) not in raw.points]
            elif (case.number, slew) not in raw.quiet:
                missing.append((case.number, slew))
    missing += [output for output in constant_outputs(cell) if output not in raw.drive]
    if missing:
        raise CharacteriseError(f"{where}: no result for {len(missing)} points, the first {missing[0]}")
    return raw


def constant_outputs(cell):
    """Outputs whose function reads no input, as a tie cell's."""
    return [output for output in cell.outputs if not cell.function[output].inputs]


# pick and sum up

def slowest(tables):
    """Point by point, the largest of several equal-sized tables, and which table gave it."""
    if not tables:
        raise CharacteriseError("no table to pick from")
    rows, columns = len(tables[0]), len(tables[0][0])
    result = [[0.0] * columns for _ in range(rows)]
    source = [[0] * columns for _ in range(rows)]
    for row in range(rows):
        for column in range(columns):
            values = [table[row][column] for table in tables]
            best = max(range(len(values)), key=lambda index: values[index])
            result[row][column], source[row][column] = values[best], best
    return result, source


def _mean(tables):
    return [[sum(values) / len(values) for values in zip(*rows)] for rows in zip(*tables)]


def _check_settled(where, case, measures, vdd, target):
    if abs(measures["final"] - target * vdd) > 0.01 * vdd:
        raise CharacteriseError(f"{where}: case {case.number} ({case.pin} {case.edge}, {minterm(case.state)}) "
                                f"ends at {measures['final']:.3f} V, not at {target * vdd:g} V")


def _energy_pj(measures, vdd, load_pf, charges_load):
    """Energy from the supply less leakage, and less the load's CV2 where the supply charges it. Leakage is the
    mean supply current at the window's two ends over the whole window, so a load still charging at the end
    (past max_capacitance) makes the energy read low."""
    total = -vdd * measures["supply_charge"]
    leakage = -vdd * (measures["current_start"] + measures["current_end"]) / 2 * measures["stop_time"]
    load = load_pf * 1e-12 * vdd * vdd if charges_load else 0.0
    return (total - leakage - load) * 1e12


def leakage_nw(current, vdd, where, state):
    """Leakage power in nW from the supply's current at rest (negative where the supply delivers it): zero
    below the floor that an operating point resolves, and an error where the supply takes current back."""
    if abs(current) < LEAKAGE_FLOOR_AMPS:
        return 0.0
    if current > 0:
        raise CharacteriseError(f"{where}: in state {minterm(state) or 'with no input'} the supply takes back "
                                f"{current:.3g} A at rest, more than the {LEAKAGE_FLOOR_AMPS:g} A that an "
                                "operating point resolves")
    return -vdd * current * 1e9


def summarise(cell, corner, settings, cases, raw):
    """Tables for Liberty: each arc group takes its slowest side state, point by point."""
    where = f"{cell.name} at {corner.name}"
    vdd = corner.vdd
    slews, loads = range(len(settings.slews_ns)), range(len(settings.loads_pf))
    middle_slew = len(settings.slews_ns) // 2

    # per case tables
    tables = {}
    for case in cases:
        if case.kind != "arc":
            continue
        function = cell.function[case.output]
        target = function({**case.state, case.pin: 1 if case.edge == "rise" else 0})
        for slew in slews:
            for load in loads:
                _check_settled(where, case, raw.points[(case.number, slew, load)], vdd, target)
        rises = case.output_edge == "rise"
        tables[case.number] = {
            "delay": [[raw.points[(case.number, s, l)]["delay"] * 1e9 for l in loads] for s in slews],
            "slew": [[raw.points[(case.number, s, l)]["slew"] * 1e9 for l in loads] for s in slews],
            "energy": [[_energy_pj(raw.points[(case.number, s, l)], vdd, settings.loads_pf[l], rises)
                        for l in loads] for s in slews],
        }

    # arc groups: one a pin, output and sense
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            senses = {}
            for case in cases:
                if case.kind == "arc" and case.pin == pin and case.output == output:
                    senses.setdefault(case.sense, []).append(case)
            for sense, group in sorted(senses.items()):
                group_states = []
                for case in group:
                    if case.state not in group_states:
                        group_states.append(case.state)
                arc = {"pin": pin, "output": output, "sense": sense,
                       "states": [minterm(state) for state in group_states],
                       "when": when(group_states) if len(senses) > 1 else ""}
                for edge in ("rise", "fall"):
                    chosen = [case for case in group if case.output_edge == edge]
                    delay, source = slowest([tables[case.number]["delay"] for case in chosen])
                    slew, _ = slowest([tables[case.number]["slew"] for case in chosen])
                    arc[f"cell_{edge}"] = delay
                    arc[f"{edge}_transition"] = slew
                    arc[f"{edge}_energy"] = _mean([tables[case.number]["energy"] for case in chosen])
                    arc[f"{edge}_slowest"] = [[minterm(chosen[index].state) for index in row] for row in source]
                    arc[f"{edge}_delay_by_state"] = {minterm(case.state): tables[case.number]["delay"]
                                                      for case in chosen}
                arcs.append(arc)

    # input energy where the output stays
    quiet = {}
    for pin in cell.inputs:
        energies = {"rise": [], "fall": []}
        for case in cases:
            if case.kind == "quiet" and case.pin == pin:
                for slew in slews:
                    measures = raw.quiet[(case.number, slew)]
                    level = cell.function[case.output](case.state | {case.pin: 0})
                    _check_settled(where, case, measures, vdd, level)
                energies[case.edge].append([_energy_pj(raw.quiet[(case.number, slew)], vdd, 0, False)
                                            for slew in slews])
        if energies["rise"]:
            quiet[pin] = {edge: [sum(column) / len(column) for column in zip(*rows)]
                          for edge, rows in energies.items()}

    # pin capacitance: charge over swing, at the middle slew and the least load, over every side state
    pins = {}
    for pin in cell.inputs:
        entry = {}
        for edge in ("rise", "fall"):
            charges = [abs(raw.points[(case.number, middle_slew, 0)]["input_charge"])
                       for case in cases if case.kind == "arc" and case.pin == pin and case.edge == edge]
            entry[f"{edge}_capacitance"] = sum(charges) / len(charges) / vdd * 1e12
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
        pins[pin] = entry

    # leakage power in nW, positive when the supply delivers it
    leakage = [{"when": minterm(state), "power_nw": leakage_nw(raw.leakage[index], vdd, where, state)}
               for index, state in enumerate(states(cell.inputs))]

    # a constant output's resistance to its rail, in kohm, from the level that DRIVE_AMPS pulls it by
    drive = {}
    for output, (free, loaded) in raw.drive.items():
        rail = vdd * cell.function[output]({})
        if abs(free - rail) > 0.1 * vdd:
            raise CharacteriseError(f"{where}: {output} rests at {free:.3f} V, more than 10 % of the supply "
                                    f"from its rail at {rail:g} V")
        drop = abs(free - loaded)
        if drop <= 0 or drop > 0.1 * vdd:
            raise CharacteriseError(f"{where}: {DRIVE_AMPS * 1e6:g} uA moves {output} by {drop:.4f} V, "
                                    f"outside 0 to 10 % of the supply")
        drive[output] = {"level_v": free, "resistance_kohm": drop / DRIVE_AMPS / 1e3}

    return {"cell": cell.name, "corner": corner.name, "inputs": cell.inputs, "outputs": cell.outputs,
            "function": {output: function.text for output, function in cell.function.items()},
            "pins": pins, "leakage": leakage, "arcs": arcs, "quiet": quiet, "drive": drive}


# one cell at one corner

def check_netlist(cell, netlist):
    """An extracted netlist that holds the cell with its ports in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{cell.name}: no extracted netlist {netlist}; run signoff extract first")
    text = netlist.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+{re.escape(' '.join(cell.ports))}\s*$",
                     text, re.MULTILINE | re.IGNORECASE):
        raise CharacteriseError(f"{cell.name}: {netlist} has no .subckt {cell.name} with ports "
                                f"{' '.join(cell.ports)}")


def characterise(cell, corner, settings, netlist, folder):
    check_netlist(cell, netlist)
    cases = plan(cell)
    deck = write_deck([Unit(cell, Path(netlist), cases)], corner, settings, f"characterisation of {cell.name}")
    log = run_ngspice(deck, folder)
    raw = parse(log, cell, corner, settings, cases)
    return summarise(cell, corner, settings, cases, raw)


def logic_cells(names, cells_folder, template, rules):
    cells = []
    for name in names:
        cell = read_cell(Path(cells_folder) / name, template, rules)
        if cell.kind == "logic":
            cells.append(cell)
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thickcell characterise",
                                     description="characterise extracted cells and write Liberty")
    parser.add_argument("cells", nargs="*", help="cell names (default: every logic cell in cells/)")
    source_arguments(parser)
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--limits", nargs="+", default=list(LIMITS),
                        help="the limits files whose corners are characterised (default: both configurations')")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    try:
        settings = load_settings(arguments.settings)
        corners = load_corners(*arguments.limits)
        template, rules = load_template(arguments.template), load_rules(arguments.rules)
        names = arguments.cells or cell_names(arguments.cells_folder)
        cells = logic_cells(names, arguments.cells_folder, template, rules)
        for cell in cells:
            check_netlist(cell, build / "extracted" / f"{cell.name}.spice")
        netlists = [build / "extracted" / f"{cell.name}.spice" for cell in cells]
        settings = replace(settings, libraries={
            process: write_trimmed(settings.models, process, netlists, build / "characterise" / "models" / f"{process}.spice")
            for process in dict.fromkeys(corner.process for corner in corners)})
    except (CharacteriseError, CornerError, ModelError, ReadError, RuleError, TemplateError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # one ngspice run a cell and corner, on a pool of threads, the longest first
    jobs = [(cell, corner) for corner in corners for cell in cells]
    jobs.sort(key=lambda job: -len(plan(job[0])) * len(job[0].devices))
    print(f"characterising {len(cells)} cells at {len(corners)} corners, {arguments.jobs} at a time", flush=True)

    def run(job):
        cell, corner = job
        folder = build / "characterise" / corner.name / cell.name
        result = characterise(cell, corner, settings, build / "extracted" / f"{cell.name}.spice", folder)
        (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"{cell.name} at {corner.name}: {len(result['arcs'])} arcs", flush=True)
        return result

    failed = False
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {pool.submit(run, job): job for job in jobs}
        for future, (cell, corner) in futures.items():
            try:
                results[(cell.name, corner.name)] = future.result()
            except CharacteriseError as error:
                print(f"characterise: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 1

    # one library a corner
    try:
        areas = {cell.name: _area(build, cell.name) for cell in cells}
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        path = build / "lib" / f"thickcell__{corner.name}.lib"
        write_library(path, corner, settings, [results[(cell.name, corner.name)] for cell in cells], areas)
        print(f"wrote {path}", flush=True)
    return 0


def _area(build, name):
    path = build / "cells" / f"{name}.json"
    try:
        return json.loads(path.read_text())["area_um2"]
    except (FileNotFoundError, KeyError, json.JSONDecodeError) as error:
        raise CharacteriseError(f"{name}: cannot read the area from {path} ({error})") from None


if __name__ == "__main__":
    sys.exit(main())
