"""Transistor fault study of the extracted logic cells."""

import argparse
import itertools
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .characterise import NUMBER, CharacteriseError, check_netlist, load_corners, logic_cells, run_ngspice
from .cli import cell_names, source_arguments
from .devicemodels import ModelError, write_trimmed
from .reader import ReadError
from .retarget import retarget
from .rules import RuleError, load_rules
from .template import TemplateError, load_template

SETTINGS = "template/faults.toml"
SIMULATION = "template/characterise.toml"
LIMITS = "signoff/thickcell.limits.toml"
GENERATOR = "python3 -m thickcell.faults"
RAILS = ("VDD", "VSS")
OPEN, CLOSED, NONE, PAIR = "stuck-open", "stuck-closed", "none", "pair"
CLASSES = ("correct", "masked", "faulty")
MARKS = {"correct": "c", "masked": "m", "faulty": "F"}


class FaultError(Exception):
    pass


@dataclass
class Study:
    corners: list
    reference: str
    vector_ns: float
    edge_ns: float
    delay_ns: float
    step_ns: float
    load_pf: float
    sweep_mv: float
    band_pct: float
    models: str
    copies: int = 6
    pair_cells: list = field(default_factory=list)
    pair_corners: list = field(default_factory=list)


@dataclass
class Transistor:
    """One device line of an extracted netlist."""
    line: int
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"


@dataclass
class Extracted:
    path: Path
    ports: list
    body: list
    transistors: list


@dataclass
class Fault:
    """One device with its gate tied to a rail, or no fault at all."""
    device: str
    kind: str
    rail: str = ""
    transistor: Transistor = None

    @property
    def tag(self):
        if self.kind == NONE:
            return "good"
        return f"{self.device.lower()}_{'open' if self.kind == OPEN else 'closed'}"

    @property
    def label(self):
        return "fault-free" if self.kind == NONE else f"{self.device} {self.kind}"

    @property
    def parts(self):
        return [] if self.kind == NONE else [self]


@dataclass
class Pair:
    """Two faults on two transistors of one cell."""
    first: Fault
    second: Fault
    kind = PAIR

    @property
    def device(self):
        return [self.first.device, self.second.device]

    @property
    def rail(self):
        return [self.first.rail, self.second.rail]

    @property
    def tag(self):
        return f"{self.first.tag}__{self.second.tag}"

    @property
    def label(self):
        return f"{self.first.label} + {self.second.label}"

    @property
    def parts(self):
        return [self.first, self.second]


@dataclass
class Run:
    """One cell's deck at one corner and what it printed."""
    cell: object
    corner: object
    extracted: Extracted
    faults: list
    nodes: list
    vectors: list
    folder: Path
    samples: dict = field(default_factory=dict)     # fault tag -> one row of node voltages a vector
    sweep: tuple = None
    library: Path = None                            # trimmed device models, or None for the kit's library
    pairs: bool = False                             # a deck of pairs of faults


def load_study(path=SETTINGS, simulation=SIMULATION):
    """The study's settings, with the model library that the characteriser reads."""
    try:
        data = tomllib.loads(Path(path).read_text())
        table, pairs = data["faults"], data["pairs"]
        models = os.path.expandvars(tomllib.loads(Path(simulation).read_text())["simulation"]["models"])
        study = Study([str(name) for name in table["corners"]], str(table["reference"]),
                      float(table["vector_ns"]), float(table["edge_ns"]), float(table["delay_ns"]),
                      float(table["step_ns"]), float(table["load_pf"]), float(table["sweep_mv"]),
                      float(table["band_pct"]), models, int(table["copies"]),
                      [str(name) for name in pairs["cells"]], [str(name) for name in pairs["corners"]])
    except FileNotFoundError as error:
        raise FaultError(f"{error.filename}: no such settings file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise FaultError(f"{path}: cannot read the fault study's settings ({error})") from None
    if not study.corners:
        raise FaultError(f"{path}: the fault study names no corner")
    if min(study.vector_ns, study.edge_ns, study.step_ns, study.load_pf, study.sweep_mv, study.band_pct) <= 0:
        raise FaultError(f"{path}: every time, load, step and band of the fault study must be above zero")
    if study.copies < 1:
        raise FaultError(f"{path}: a deck must hold at least one faulty copy")
    if any(name not in study.corners for name in study.pair_corners):
        raise FaultError(f"{path}: the pairs' corners must be corners of the study")
    if study.delay_ns < 0 or study.delay_ns + study.edge_ns >= study.vector_ns:
        raise FaultError(f"{path}: the input edge must end inside its vector")
    return study


# extracted netlist

def read_extracted(cell, path):
    """The subcircuit of an extracted netlist, with each transistor line read."""
    try:
        check_netlist(cell, path)
    except CharacteriseError as error:
        raise FaultError(str(error)) from None
    lines = Path(path).read_text(errors="replace").splitlines()
    start = next(index for index, line in enumerate(lines)
                 if re.match(rf"\.subckt\s+{re.escape(cell.name)}\s", line, re.IGNORECASE))
    body, transistors = [], []
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            break
        words = line.split()
        if words and words[0].startswith("+"):
            raise FaultError(f"{path}: a continued line is not read: {line}")
        if words and words[0][0] in "Xx" and len(words) >= 6 and "fet" in words[5]:
            width = next((value for key, value in (word.split("=", 1) for word in words[6:] if "=" in word)
                          if key.lower() == "w"), None)
            if width is None or not re.fullmatch(NUMBER, width):
                raise FaultError(f"{path}: a transistor has no width: {line}")
            transistors.append(Transistor(len(body), words[0], words[1], words[2], words[3], words[4], words[5],
                                          float(width)))
        elif words and words[0][0] in "Xx":
            raise FaultError(f"{path}: an instance that is no transistor: {line}")
        body.append(line)
    else:
        raise FaultError(f"{path}: .subckt {cell.name} has no .ends")
    return Extracted(Path(path), lines[start].split()[2:], body, transistors)


def _signature(polarity, gate, drain, source, width):
    return (polarity, gate.lower(), frozenset((drain.lower(), source.lower())), round(width, 3))


def match(cell, rules, extracted):
    """Each schematic device and the extracted transistor that LVS pairs it with. Parallel fingers with
    one gate and one pair of terminals can't be told apart by either netlist, so they are paired in
    the order of each netlist."""
    schematic = retarget(cell, rules).devices
    waiting = {}
    for transistor in extracted.transistors:
        key = _signature(transistor.polarity, transistor.gate, transistor.drain, transistor.source, transistor.width)
        waiting.setdefault(key, []).append(transistor)
    matched = {}
    for name, device in schematic.items():
        key = _signature(device.polarity, device.gate, device.drain, device.source, device.width)
        if not waiting.get(key):
            raise FaultError(f"{cell.name}: {extracted.path} has no transistor for {name} ({device.polarity}, gate "
                             f"{device.gate}, between {device.drain} and {device.source}, w={device.width:g})")
        matched[name] = waiting[key].pop(0)
    left = [transistor.name for group in waiting.values() for transistor in group]
    if left:
        raise FaultError(f"{cell.name}: {extracted.path} has transistors that no schematic device matches: "
                         f"{', '.join(left)}")
    return matched


def faults_of(matched):
    """The fault-free cell, then each device stuck open and stuck closed, in the schematic's order."""
    found = [Fault("", NONE)]
    for name in matched:
        found += [fault(matched, name, OPEN), fault(matched, name, CLOSED)]
    return found


def pairs_of(matched):
    """Every pair of faults on two transistors of the cell, in the order of the single faults. A transistor's
    own two faults make no pair: its gate cannot sit on both rails."""
    single = faults_of(matched)[1:]
    return [Pair(first, second) for first, second in itertools.combinations(single, 2)
            if first.device != second.device]


def fault(matched, device, kind):
    """A device with its gate tied to the rail that turns it off (stuck-open) or on (stuck-closed)."""
    if device not in matched:
        raise FaultError(f"no device {device} in the cell; its devices are {', '.join(matched)}")
    transistor = matched[device]
    turns_on = "VDD" if transistor.polarity == "n" else "VSS"
    turns_off = "VSS" if transistor.polarity == "n" else "VDD"
    if kind not in (OPEN, CLOSED):
        raise FaultError(f"{device}: no fault kind {kind}")
    return Fault(device, kind, turns_off if kind == OPEN else turns_on, transistor)


def faulty_copy(cell, extracted, fault):
    """The extracted subcircuit under its own name, with each faulty device's gate on its rail."""
    body = list(extracted.body)
    for part in fault.parts:
        words = body[part.transistor.line].split()
        words[2] = part.rail
        body[part.transistor.line] = " ".join(words)
    name = f"{cell.name}__{fault.tag}"
    return name, "\n".join([f".subckt {name} {' '.join(extracted.ports)}", *body, f".ends {name}"])


def logic_nodes(cell, extracted):
    """The outputs and every inner net that drives a gate: the nets that make the cell's logic state."""
    ports = {port.lower() for port in extracted.ports}
    inner = sorted({transistor.gate for transistor in extracted.transistors if transistor.gate.lower() not in ports})
    return list(cell.outputs) + inner


# vectors

def de_bruijn(symbols):
    """A cyclic sequence in which every ordered pair of the symbols occurs once."""
    if symbols == 1:
        return [0]
    sequence, word = [], [0] * 3

    def extend(position, period):
        if position > 2:
            if 2 % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for symbol in range(word[position - period] + 1, symbols):
            word[position] = symbol
            extend(position + 1, position)

    extend(1, 1)
    return sequence


def vector_sequence(inputs):
    """The cycle opened into a line that holds every ordered pair, after one vector that the operating
    point settles: 66 vectors for three inputs."""
    cycle = de_bruijn(2 ** inputs)
    return [cycle[-1], *cycle, cycle[0]]


def bits(vector, inputs):
    return {pin: (vector >> (len(inputs) - 1 - place)) & 1 for place, pin in enumerate(inputs)}


def vector_label(vector, inputs):
    return "".join(str(bits(vector, inputs)[pin]) for pin in inputs) or "-"


# deck

def _seconds(value_ns):
    return f"{value_ns * 1e-9:.6g}"


def write_deck(run, study):
    """Each copy of one deck as its own instance on shared inputs and supply, in one transient
    of the whole vector sequence; the reference cell's first deck also sweeps a fault-free copy for its
    transfer curve."""
    cell, corner, extracted = run.cell, run.corner, run.extracted
    vdd = corner.vdd
    models = f".include {run.library}" if run.library else f".lib {study.models} {corner.process}"
    lines = [f"* thickcell fault study of {cell.name} at {corner.name}", models, f".temp {corner.temp:g}"]
    names = {}
    for fault in run.faults:
        names[fault.tag], text = faulty_copy(cell, extracted, fault)
        lines.append(text)
    lines += ["vvdd vdd 0 {:g}".format(vdd), "vvss vss 0 0"]

    # inputs: one edge at the start of each vector
    for pin in cell.inputs:
        def level(vector):
            return vdd if bits(vector, cell.inputs)[pin] else 0
        points = [f"0 {level(run.vectors[0]):g}"]
        for index in range(1, len(run.vectors)):
            begin = index * study.vector_ns + study.delay_ns
            points.append(f"{_seconds(begin)} {level(run.vectors[index - 1]):g} "
                          f"{_seconds(begin + study.edge_ns)} {level(run.vectors[index]):g}")
        lines.append(f"vin_{pin.lower()} in_{pin.lower()} 0 pwl({' '.join(points)})")

    # instances
    load = f"{study.load_pf * 1e-12:.6g}"
    for fault in run.faults:
        nodes = []
        for port in extracted.ports:
            if port in RAILS:
                nodes.append(port.lower())
            elif port in cell.inputs:
                nodes.append(f"in_{port.lower()}")
            else:
                nodes.append(f"{fault.tag}_{port.lower()}")
        lines.append(f"x{fault.tag} {' '.join(nodes)} {names[fault.tag]}")
        lines += [f"cload_{fault.tag}_{output.lower()} {fault.tag}_{output.lower()} 0 {load}"
                  for output in cell.outputs]
    if run.sweep is not None:
        sweep_nodes = ["vdd" if port == "VDD" else "vss" if port == "VSS" else
                       "sweep_in" if port in cell.inputs else "sweep_out" for port in extracted.ports]
        lines += ["vsweep sweep_in 0 0", f"xsweep {' '.join(sweep_nodes)} {names['good']}",
                  f"csweep sweep_out 0 {load}"]

    # analyses
    stop = len(run.vectors) * study.vector_ns
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    if run.sweep is not None:
        lines += [f"dc vsweep 0 {vdd:g} {study.sweep_mv * 1e-3:g}", "wrdata sweep.txt v(sweep_out)", "destroy all"]
    lines += [f"tran {_seconds(study.vector_ns)} {_seconds(stop)} 0 {_seconds(study.step_ns)}", "linearize"]
    for fault in run.faults:
        lines.append(f"wrdata {fault.tag}.txt {' '.join(probe(fault, node, cell) for node in run.nodes)}")
    lines += ['echo "fault study done"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def probe(fault, node, cell):
    if node in cell.outputs:
        return f"v({fault.tag}_{node.lower()})"
    return f"v(x{fault.tag}.{node.lower()})"


# read

def read_table(path, columns, rows=None):
    """A wrdata table with one scale column and the named columns; a missing, short or garbled table fails
    with its path."""
    path = Path(path)
    if not path.is_file():
        raise FaultError(f"{path}: ngspice wrote no table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise FaultError(f"{path}: the table is empty")
    header = [word.lower() for word in lines[0]]
    expected = [column.lower() for column in columns]
    if header[1:] != expected:
        raise FaultError(f"{path}: the columns are {' '.join(lines[0][1:]) or 'none'}, not {' '.join(columns)}")
    table = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise FaultError(f"{path}:{number}: cannot read the line: {' '.join(words)}")
        table.append([float(word) for word in words])
    if rows is not None and len(table) != rows:
        raise FaultError(f"{path}: {len(table)} rows, not {rows}")
    return table


def read_run(run, study):
    """Every instance's samples: the row at the end of each vector."""
    folder = run.folder
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").is_file() else ""
    if "fault study done" not in log:
        raise FaultError(f"{folder / 'ngspice.log'}: ngspice stopped before the end of the deck")
    for fault in run.faults:
        columns = [probe(fault, node, run.cell) for node in run.nodes]
        table = read_table(folder / f"{fault.tag}.txt", columns, rows=len(run.vectors) + 1)
        for index, row in enumerate(table):
            if not math.isclose(row[0], index * study.vector_ns * 1e-9, rel_tol=1e-6, abs_tol=1e-15):
                raise FaultError(f"{folder / (fault.tag + '.txt')}: row {index + 1} is at {row[0]:g} s, not at the "
                                 f"end of a vector")
        run.samples[fault.tag] = [dict(zip(run.nodes, row[1:])) for row in table[1:]]
    if run.sweep is not None:
        table = read_table(folder / "sweep.txt", ["v(sweep_out)"])
        run.sweep = ([row[0] for row in table], [row[1] for row in table])


# judge

def unity_gain(inputs, outputs):
    """VIL and VIH: the input levels where the transfer curve's slope passes -1, first falling below it
    and last rising back above it."""
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise FaultError("the transfer curve has too few points")
    middles, slopes = [], []
    for index in range(len(inputs) - 1):
        step = inputs[index + 1] - inputs[index]
        if step <= 0:
            raise FaultError(f"the transfer curve's input does not rise at {inputs[index]:g} V")
        middles.append((inputs[index] + inputs[index + 1]) / 2)
        slopes.append((outputs[index + 1] - outputs[index]) / step)

    def crossing(index):
        share = (slopes[index] + 1) / (slopes[index] - slopes[index + 1])
        return middles[index] + share * (middles[index + 1] - middles[index])

    falls = [index for index in range(len(slopes) - 1) if slopes[index] > -1 >= slopes[index + 1]]
    rises = [index for index in range(len(slopes) - 1) if slopes[index] <= -1 < slopes[index + 1]]
    if not falls or not rises:
        raise FaultError("the transfer curve's slope never passes -1 both ways")
    low, high = crossing(falls[0]), crossing(rises[-1])
    if not low < high:
        raise FaultError(f"the unity-gain points are out of order: {low:.3f} V and {high:.3f} V")
    return low, high


def level(volts, low, high):
    """The logic level that a gate reads: 0 at or under VIL, 1 at or over VIH, X between."""
    if volts <= low:
        return "0"
    if volts >= high:
        return "1"
    return "X"


def judge(volts, expected, vdd, low, high, band_pct):
    """Correct within the band of its rail, masked at the right level outside the band, faulty at the
    wrong level or between VIL and VIH."""
    rail = vdd if expected else 0.0
    if level(volts, low, high) != str(expected):
        return "faulty"
    if abs(volts - rail) <= band_pct / 100 * vdd:
        return "correct"
    return "masked"


def worse(first, second):
    """The worse of two (class, distance from the right rail) readings: the class first, then the distance."""
    return max(first, second, key=lambda reading: (CLASSES.index(reading[0]), reading[1]))


def floating(transistors, levels, driven):
    """Nets with no path of conducting devices to a driven net. A device conducts with its gate at its
    turn-on level, between levels, or on one of its own terminals, as a diode-connected device does."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for transistor in transistors:
        gate = transistor.gate.lower()
        if gate not in levels:
            raise FaultError(f"{transistor.name}: no level for its gate {transistor.gate}")
        on = {"n": "1", "p": "0"}[transistor.polarity]
        diode = gate not in ("vdd", "vss") and gate in (transistor.drain.lower(), transistor.source.lower())
        if diode or levels[gate] in (on, "X"):
            parent[root(transistor.drain.lower())] = root(transistor.source.lower())
    anchored = {root(net.lower()) for net in driven}
    nets = {net.lower() for transistor in transistors for net in (transistor.drain, transistor.source)}
    return {net for net in nets if root(net) not in anchored}


def analyse(run, fault, low, high, band_pct):
    """One fault at one corner: each vector's output with its class, the nodes that float, and the model
    from (held levels, vector) to (outputs, new held levels)."""
    cell, vdd = run.cell, run.corner.vdd
    samples = run.samples[fault.tag]
    transistors = list(run.extracted.transistors)
    for part in fault.parts:
        index = transistors.index(part.transistor)
        transistors[index] = Transistor(**{**part.transistor.__dict__, "gate": part.rail})
    nodes = {node.lower(): node for node in run.nodes}

    # levels and floating nodes after each vector
    levels, floats = [], []
    for vector, sample in zip(run.vectors, samples):
        known = {node.lower(): level(volts, low, high) for node, volts in sample.items()}
        known.update({pin.lower(): str(value) for pin, value in bits(vector, cell.inputs).items()})
        known.update({"vdd": "1", "vss": "0"})
        levels.append(known)
        driven = ["VDD", "VSS", *cell.inputs]
        floats.append({nodes[net] for net in floating(transistors, known, driven) if net in nodes})
    state = sorted(set().union(*floats[1:]), key=run.nodes.index) if len(floats) > 1 else []

    # each vector after its previous one, the first vector left out as it follows the operating point
    occurrences = []
    for index in range(1, len(run.vectors)):
        vector = run.vectors[index]
        expected = {output: cell.function[output](bits(vector, cell.inputs)) for output in cell.outputs}
        outputs = {output: samples[index][output] for output in cell.outputs}
        classes = {output: judge(outputs[output], expected[output], vdd, low, high, band_pct)
                   for output in cell.outputs}
        occurrences.append({
            "previous": vector_label(run.vectors[index - 1], cell.inputs),
            "vector": vector_label(vector, cell.inputs),
            "held": "".join(levels[index - 1][node.lower()] for node in state),
            "next": "".join(levels[index][node.lower()] for node in state),
            "outputs": {output: levels[index][output.lower()] for output in cell.outputs},
            "volts": outputs,
            "classes": classes,
            "distance": max(abs(outputs[output] - (vdd if expected[output] else 0.0)) for output in cell.outputs),
            "class": max(classes.values(), key=CLASSES.index),
        })

    # the model: each key's answers with the previous vectors that gave them; a key with two answers
    # follows the input edges' timing within the vector, such as a glitch that charges a floating node
    table = {}
    for occurrence in occurrences:
        answers = table.setdefault((occurrence["held"], occurrence["vector"]), {})
        answer = (tuple(sorted(occurrence["outputs"].items())), occurrence["next"])
        answers.setdefault(answer, []).append(occurrence["previous"])
    conflicts = [key for key, answers in table.items() if len(answers) > 1]

    # per vector: the worst reading, and whether the output follows the previous vector
    vectors = {}
    for occurrence in occurrences:
        entry = vectors.setdefault(occurrence["vector"], {"occurrences": [], "worst": None})
        entry["occurrences"].append(occurrence)
        reading = (occurrence["class"], occurrence["distance"], occurrence["volts"])
        entry["worst"] = reading if entry["worst"] is None else worse(entry["worst"], reading)
    for entry in vectors.values():
        entry["keeps_state"] = len({tuple(sorted(item["outputs"].items())) for item in entry["occurrences"]}) > 1

    classes = [occurrence["class"] for occurrence in occurrences]
    return {
        "fault": fault, "state": state, "table": table, "conflicts": conflicts, "vectors": vectors,
        "failing": "faulty" in classes, "excited": any(value != "correct" for value in classes),
        "keeps_state": any(entry["keeps_state"] for entry in vectors.values()),
    }


# one corner's runs

def plan_runs(cells, extracted, matched, corner, study, build, pairs=False, library=None):
    """The decks of each cell at one corner: its single faults, or its pairs, a few copies a deck, each
    deck with a fault-free copy of its own. The reference cell's first deck of single faults also sweeps
    the transfer curve."""
    runs = []
    for cell in cells:
        good, *single = faults_of(matched[cell.name])
        cases = pairs_of(matched[cell.name]) if pairs else single
        groups = [cases[start:start + study.copies] for start in range(0, len(cases), study.copies)] or [[]]
        for number, group in enumerate(groups, start=1):
            folder = build / "run" / corner.name / cell.name / f"{number:03d}"
            run = Run(cell, corner, extracted[cell.name], [good, *group], logic_nodes(cell, extracted[cell.name]),
                      vector_sequence(len(cell.inputs)), folder, library=library, pairs=pairs)
            if cell.name == study.reference and number == 1 and not pairs:
                run.sweep = ()
            runs.append(run)
    return runs


def simulate(run, study):
    deck = write_deck(run, study)
    for stale in run.folder.glob("*.txt"):
        stale.unlink()
    try:
        run_ngspice(deck, run.folder)
    except CharacteriseError as error:
        raise FaultError(f"{run.cell.name} at {run.corner.name}: {error}") from None
    read_run(run, study)
    return run


def thresholds(runs, study):
    reference = next((run for run in runs if run.cell.name == study.reference and run.sweep is not None), None)
    if reference is None or not reference.sweep:
        raise FaultError(f"no transfer curve of {study.reference}, so no VIL and VIH")
    try:
        return unity_gain(*reference.sweep)
    except FaultError as error:
        raise FaultError(f"{reference.folder / 'sweep.txt'}: {error}") from None


def check_fault_free(run, result):
    bad = [item for entry in result["vectors"].values() for item in entry["occurrences"] if item["class"] != "correct"]
    if bad:
        first = bad[0]
        raise FaultError(f"{run.cell.name} at {run.corner.name}: the fault-free cell reads "
                         f"{', '.join(f'{volts:.3f} V' for volts in first['volts'].values())} at {first['vector']} "
                         f"after {first['previous']}; see {run.folder}")


# report

def _volts(values):
    return " ".join(f"{value:.2f}" for value in values.values())


def counts(results):
    """Faults, always masked, never excited, failing, keeping state, and model keys with two answers, over
    the faults of one cell."""
    faulty = [result for result in results if result["fault"].kind != NONE]
    return {"transistors": len(faulty) // 2, "faults": len(faulty),
            "masked": sum(not result["failing"] for result in faulty),
            "correct": sum(not result["excited"] for result in faulty),
            "failing": sum(result["failing"] for result in faulty),
            "state": sum(result["keeps_state"] for result in faulty),
            "timed": sum(len(result["conflicts"]) for result in faulty)}


def report(cell, corners):
    """The fault tables of one cell, a section a corner."""
    labels = [vector_label(vector, cell.inputs) for vector in sorted(set(vector_sequence(len(cell.inputs))))]
    pins = "".join(cell.inputs) or "no input"
    lines = [f"# {cell.name} transistor faults", "",
             f"Generated by `{GENERATOR}` from the extracted netlist; do not edit.", "",
             "Each transistor of the extracted cell is stuck open (its gate on the rail that turns it off) and "
             "stuck closed (its gate on the rail that turns it on), and each fault is named by the schematic device "
             "that it matches. Every ordered pair of input vectors runs in one transient, and each output is read "
             "at the end of its vector. An entry is `c` (correct, within the band of its rail), `m` (masked, the "
             "right level outside the band) or `F` (faulty, the wrong level or between VIL and VIH). Where the "
             "output follows the previous vector the entry shows the worst reading and is marked `*`, and the "
             "table under it gives every previous vector.", "",
             "| corner | transistors | faults | always masked | correct at every vector | failing | keeping state | "
             "keys with two answers |", "|---|---|---|---|---|---|---|---|"]
    for corner, low, high, results in corners.values():
        tally = counts(results)
        lines.append(f"| {corner.name} | {tally['transistors']} | {tally['faults']} | {tally['masked']} | "
                     f"{tally['correct']} | {tally['failing']} | {tally['state']} | {tally['timed']} |")
    for corner, low, high, results in corners.values():
        band = results[0]["band"]
        lines += ["", f"## {corner.name}", "",
                  f"Supply {corner.vdd:g} V, VIL {low:.3f} V and VIH {high:.3f} V from {results[0]['reference']}'s "
                  f"transfer curve, band {band:g} % of the supply ({band / 100 * corner.vdd:.2f} V).", "",
                  f"| fault | gate on | {' | '.join(labels)} | floating nodes |",
                  f"|---|---|{'---|' * len(labels)}---|"]
        for result in results:
            row = []
            for label in labels:
                entry = result["vectors"].get(label)
                if entry is None:
                    row.append("-")
                    continue
                kind, _, volts = entry["worst"]
                row.append(f"{_volts(volts)} {MARKS[kind]}{'*' if entry['keeps_state'] else ''}")
            fault = result["fault"]
            lines.append(f"| {fault.label} | {fault.rail or '-'} | {' | '.join(row)} | "
                         f"{', '.join(node.upper() for node in result['state']) or '-'} |")
        following = [(result, label) for result in results for label in labels
                     if label in result["vectors"] and result["vectors"][label]["keeps_state"]]
        if following:
            lines += ["", f"Outputs that follow the previous vector ({pins}):", "",
                      "| fault | vector | previous vectors | held levels | output (V) | class |", "|---|---|---|---|---|---|"]
            for result, label in following:
                groups = {}
                for item in result["vectors"][label]["occurrences"]:
                    key = (tuple(sorted(item["outputs"].items())), item["class"])
                    groups.setdefault(key, []).append(item)
                for (_, kind), items in sorted(groups.items(), key=lambda pair: pair[0]):
                    previous = ", ".join(sorted({item["previous"] for item in items}))
                    held = ", ".join(sorted({item["held"] for item in items})) or "-"
                    values = [value for item in items for value in item["volts"].values()]
                    span = f"{min(values):.2f}" if max(values) - min(values) < 0.005 else \
                        f"{min(values):.2f} to {max(values):.2f}"
                    lines.append(f"| {result['fault'].label} | {label} | {previous} | {held} | {span} | {kind} |")
        conflicts = [(result, key) for result in results for key in result["conflicts"]]
        if conflicts:
            lines += ["", "Keys of the model with two answers, which follow the timing of the input edges:", "",
                      "| fault | held levels | vector | previous vectors | output levels | held levels after |",
                      "|---|---|---|---|---|---|"]
            for result, key in conflicts:
                for (outputs, following), previous in sorted(result["table"][key].items()):
                    lines.append(f"| {result['fault'].label} | {key[0] or '-'} | {key[1]} | "
                                 f"{', '.join(sorted(set(previous)))} | {' '.join(level for _, level in outputs)} | "
                                 f"{following or '-'} |")
    return "\n".join(lines) + "\n"


def model(cell, corners):
    """The faulty models in a form the logic-level combination reads, one fault a line. Each row of a
    table is held levels, vector, output levels, new held levels and, where one key has two answers,
    the previous vectors that gave this one."""
    data = {"generator": GENERATOR, "cell": cell.name, "inputs": cell.inputs, "outputs": cell.outputs,
            "row": ["held", "vector", "outputs", "next", "after"], "corners": {}}
    lines = {}
    for corner, low, high, results in corners.values():
        entries = []
        for result in results:
            fault = result["fault"]
            rows = []
            for (held, vector), answers in sorted(result["table"].items()):
                for (outputs, following), previous in sorted(answers.items()):
                    after = sorted(set(previous)) if len(answers) > 1 else []
                    rows.append([held, vector, "".join(level for _, level in outputs), following, after])
            kind = [part.kind for part in fault.parts] if fault.kind == PAIR else fault.kind
            entry = {"device": fault.device, "fault": kind, "gate": fault.rail,
                     "state": [node.upper() for node in result["state"]], "failing": result["failing"],
                     "keeps_state": result["keeps_state"], "table": rows}
            marker = f"@fault{len(lines)}"
            lines[marker] = json.dumps(entry)
            entries.append(marker)
        data["corners"][corner.name] = {"vdd": corner.vdd, "vil": round(low, 4), "vih": round(high, 4),
                                        "faults": entries}
    text = json.dumps(data, indent=1)
    for marker, line in lines.items():
        text = text.replace(f'"{marker}"', line)
    return text + "\n"


def summary(cells, tallies, levels):
    lines = ["# Transistor fault study", "", f"Generated by `{GENERATOR}`; do not edit.", "",
             "| corner | VIL (V) | VIH (V) |", "|---|---|---|"]
    lines += [f"| {corner.name} | {low:.3f} | {high:.3f} |" for corner, low, high in levels.values()]
    lines += ["", "| cell | corner | transistors | faults | always masked | correct at every vector | failing | "
              "keeping state | keys with two answers |", "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner, _, _ in levels.values():
            tally = tallies[(cell.name, corner.name)]
            lines.append(f"| {cell.name} | {corner.name} | {tally['transistors']} | {tally['faults']} | "
                         f"{tally['masked']} | {tally['correct']} | {tally['failing']} | {tally['state']} | "
                         f"{tally['timed']} |")
    return "\n".join(lines) + "\n"


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="thickcell.faults",
                                     description="stuck-open and stuck-closed fault tables of the extracted cells")
    parser.add_argument("cells", nargs="*", help="cell names (default: every logic cell in cells/)")
    source_arguments(parser)
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--simulation", default=SIMULATION, help="the characteriser's settings, for the models")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default=None, help="report folder (default: BUILD/faults)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    out = Path(arguments.out) if arguments.out else build / "faults"

    # read cells, netlists and devices
    try:
        study = load_study(arguments.settings, arguments.simulation)
        corners = {corner.name: corner for corner in load_corners(arguments.limits)}
        missing = [name for name in study.corners if name not in corners]
        if missing:
            raise FaultError(f"{arguments.settings}: no corner {', '.join(missing)} in {arguments.limits}")
        template, rules = load_template(arguments.template), load_rules(arguments.rules)
        names = arguments.cells or cell_names(arguments.cells_folder)
        if study.reference not in names:
            names = [*names, study.reference]
        cells = logic_cells(names, arguments.cells_folder, template, rules)
        extracted = {cell.name: read_extracted(cell, build / "extracted" / f"{cell.name}.spice") for cell in cells}
        matched = {cell.name: match(cell, rules, extracted[cell.name]) for cell in cells}
    except (FaultError, CharacteriseError, ReadError, RuleError, TemplateError) as error:
        print(f"faults: {error}", file=sys.stderr)
        return 1

    # trim the kit's models to the cells' devices, once a process
    try:
        netlists = [item.path for item in extracted.values()]
        libraries = {process: write_trimmed(study.models, process, netlists,
                                            build / "faults" / "models" / f"{process}.spice")
                     for process in dict.fromkeys(corners[name].process for name in study.corners)}
    except ModelError as error:
        print(f"faults: {error}", file=sys.stderr)
        return 1

    # a few copies a deck, the largest decks first
    paired = [cell for cell in cells if cell.name in study.pair_cells]
    runs = []
    for name in study.corners:
        corner = corners[name]
        runs += plan_runs(cells, extracted, matched, corner, study, build / "faults",
                          library=libraries[corner.process])
        if name in study.pair_corners:
            runs += plan_runs(paired, extracted, matched, corner, study, build / "faults" / "pairs", pairs=True,
                              library=libraries[corner.process])
    order = sorted(runs, key=lambda run: -len(run.faults) * len(run.extracted.transistors) * len(run.vectors))
    print(f"fault study: {len(runs)} decks, {sum(len(run.faults) - 1 for run in runs)} faulty copies, "
          f"{arguments.jobs} at a time", flush=True)
    failed = False
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [(pool.submit(simulate, run, study), run) for run in order]
        for future, run in futures:
            try:
                future.result()
            except FaultError as error:
                print(f"faults: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 1

    # judge every copy against each corner's VIL and VIH; each deck's fault-free copy must read correct
    try:
        tables, pair_tables, tallies, levels = {}, {}, {}, {}
        for name in study.corners:
            corner = corners[name]
            here = [run for run in runs if run.corner is corner]
            low, high = thresholds(here, study)
            levels[name] = (corner, low, high)
            merged = {}
            for run in here:
                results = []
                for fault in run.faults:
                    result = analyse(run, fault, low, high, study.band_pct)
                    result.update(band=study.band_pct, reference=study.reference)
                    results.append(result)
                check_fault_free(run, results[0])
                merged.setdefault((run.pairs, run.cell.name), [results[0]]).extend(results[1:])

            # one table a cell: the first deck's fault-free copy, then every deck's faults in order
            for (pairs, cell_name), results in merged.items():
                (pair_tables if pairs else tables).setdefault(cell_name, {})[name] = (corner, low, high, results)
                if not pairs:
                    tallies[(cell_name, name)] = counts(results)
    except FaultError as error:
        print(f"faults: {error}", file=sys.stderr)
        return 1

    # write the tables and models
    out.mkdir(parents=True, exist_ok=True)
    chosen = [cell for cell in cells if not arguments.cells or cell.name in arguments.cells]
    for cell in chosen:
        (out / f"{cell.name}.md").write_text(report(cell, tables[cell.name]))
        (out / f"{cell.name}.json").write_text(model(cell, tables[cell.name]))
    (out / "pairs").mkdir(exist_ok=True)
    for cell in paired:
        (out / "pairs" / f"{cell.name}.json").write_text(model(cell, pair_tables[cell.name]))
    (out / "library.md").write_text(summary(chosen, tallies, levels))
    print(f"wrote {len(chosen)} fault tables and {len(paired)} tables of pairs in {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
