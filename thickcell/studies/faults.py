"""Transistor fault study of the extracted logic cells."""

import argparse
import itertools
import json
import math
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import networkx as nx

from ..layout.reader import ReadError
from ..layout.retarget import retarget
from ..layout.rules import RuleError, load_rules
from ..layout.template import TemplateError, load_template
from ..views.characterise import NUMBER, CharacteriseError, check_netlist, load_corners, logic_cells, run_ngspice
from ..views.corners import CornerError
from ..views.devicemodels import ModelError, write_trimmed
from ..views.sources import cell_names, source_arguments

SETTINGS = "template/faults.toml"
SIMULATION = "template/characterise.toml"
# the 3.3 V corners, the main configuration's
LIMITS = "signoff/thickcell.limits.toml"
GENERATOR = "thickcell faults"
CONVERGENCE = "make convergence"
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
    options: dict = field(default_factory=dict)    # ngspice's .options, name to value
    spread_v: float = 0.1
    converged_mv: float = 10.0
    model_file: str = ""                            # the models as the settings name them, before expansion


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
    vectors: list                                   # the fault-free copy's sequence, the deck's longest
    folder: Path
    samples: dict = field(default_factory=dict)     # fault tag -> one row of node voltages a vector
    results: list = field(default_factory=list)     # each copy analysed, in the order of faults
    sweep: tuple = None
    library: Path = None                            # trimmed device models, or None for the kit's library
    pairs: bool = False                             # a deck of pairs of faults
    sequences: dict = field(default_factory=dict)   # fault tag -> its own shorter sequence, where it has one

    def sequence(self, fault):
        return self.sequences.get(fault.tag, self.vectors)


def load_study(path=SETTINGS, simulation=SIMULATION):
    """The study's settings, with the model library that the characteriser reads."""
    try:
        data = tomllib.loads(Path(path).read_text())
        table, pairs, options = data["faults"], data["pairs"], data["options"]
        model_file = str(tomllib.loads(Path(simulation).read_text())["simulation"]["models"])
        models = os.path.expandvars(model_file)
        study = Study([str(name) for name in table["corners"]], str(table["reference"]),
                      float(table["vector_ns"]), float(table["edge_ns"]), float(table["delay_ns"]),
                      float(table["step_ns"]), float(table["load_pf"]), float(table["sweep_mv"]),
                      float(table["band_pct"]), models, int(table["copies"]),
                      [str(name) for name in pairs["cells"]], [str(name) for name in pairs["corners"]],
                      {str(name): float(value) for name, value in options.items()}, float(table["spread_v"]),
                      float(table["converged_mv"]), model_file)
    except FileNotFoundError as error:
        raise FaultError(f"{error.filename}: no such settings file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise FaultError(f"{path}: cannot read the fault study's settings ({error})") from None
    if not study.corners:
        raise FaultError(f"{path}: the fault study names no corner")
    if min(study.vector_ns, study.edge_ns, study.step_ns, study.load_pf, study.sweep_mv, study.band_pct,
           study.converged_mv) <= 0:
        raise FaultError(f"{path}: every time, load, step and band of the fault study must be above zero")
    if study.copies < 1:
        raise FaultError(f"{path}: a deck must hold at least one faulty copy")
    if any(name not in study.corners for name in study.pair_corners):
        raise FaultError(f"{path}: the pairs' corners must be corners of the study")
    if study.delay_ns < 0 or study.delay_ns + study.edge_ns >= study.vector_ns:
        raise FaultError(f"{path}: the input edge must end inside its vector")
    if study.step_ns > study.vector_ns:
        raise FaultError(f"{path}: the largest time step must not pass the vector's length")
    if any(not re.fullmatch(r"[a-z]+", name) or value <= 0 for name, value in study.options.items()):
        raise FaultError(f"{path}: each option is a lower-case ngspice option name with a value above zero")
    if not 0 <= study.spread_v < 1:
        raise FaultError(f"{path}: the spread of a reading with its history must be from 0 to 1 V")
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


def _nets(devices):
    return {net.lower() for device in devices for net in (device.gate, device.drain, device.source)}


def _graph(devices, named):
    """Devices and nets as a bipartite graph, each edge labelled with the roles its net plays at its device."""
    graph = nx.Graph()
    for index, device in enumerate(devices):
        graph.add_node(index, label=(device.polarity, round(device.width, 3)))
        roles = {}
        for net, role in ((device.gate, "gate"), (device.drain, "channel"), (device.source, "channel")):
            roles.setdefault(net.lower(), []).append(role)
        for net, held in roles.items():
            graph.add_node(net, label=net if net in named else None)
            graph.add_edge(index, net, roles=tuple(sorted(held)))
    return graph


def _renaming(cell, schematic, extracted):
    """Each extracted net that has no schematic name, and the schematic net that the structure maps it to."""
    ours, theirs = _nets(schematic.values()), _nets(extracted.transistors)
    if ours == theirs:
        return {}
    if len(extracted.transistors) != len(schematic):
        raise FaultError(f"{cell.name}: {extracted.path} has {len(extracted.transistors)} transistors and the "
                         f"schematic {len(schematic)} devices")

    # search for a net correspondence that keeps the shared names
    named = ours & theirs
    matcher = nx.isomorphism.GraphMatcher(
        _graph(extracted.transistors, named), _graph(schematic.values(), named),
        node_match=lambda first, second: first["label"] == second["label"],
        edge_match=lambda first, second: first["roles"] == second["roles"])
    if not matcher.is_isomorphic():
        raise FaultError(f"{cell.name}: {extracted.path} matches the schematic in no one-to-one way, with its "
                         f"nets {', '.join(sorted(theirs - named)) or 'none'} in place of the schematic's "
                         f"{', '.join(sorted(ours - named)) or 'none'}")
    return {net: matcher.mapping[net] for net in theirs - named}


def match(cell, rules, extracted):
    """Each schematic device and the extracted transistor that LVS pairs it with. Extracted nets with no
    schematic name are first renamed to the schematic nets that the circuit's structure maps them to.
    Devices are then paired by polarity, gate, terminals and width, and parallel fingers, which neither
    netlist tells apart, in the order of each netlist."""
    schematic = retarget(cell, rules).devices
    renamed = _renaming(cell, schematic, extracted)
    waiting = {}
    for transistor in extracted.transistors:
        gate, drain, source = (renamed.get(net.lower(), net)
                               for net in (transistor.gate, transistor.drain, transistor.source))
        key = _signature(transistor.polarity, gate, drain, source, transistor.width)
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


def floating_vectors(cell, extracted, fault):
    """The input vectors at which some output or inner gate net of the faulty cell can float, for some
    level of each inner gate net. At any other vector every such node is driven, so its reading does not
    depend on the vectors before. A gate between levels turns both kinds of device on, so it can only
    join nets, and the levels 0 and 1 are enough to try."""
    transistors = faulty_transistors(extracted, fault)
    logic = {node.lower() for node in logic_nodes(cell, extracted)}
    inner = sorted(logic - {output.lower() for output in cell.outputs})
    found = set()
    for vector in range(2 ** len(cell.inputs)):
        for guess in itertools.product("01", repeat=len(inner)):
            levels = {"vdd": "1", "vss": "0", **dict(zip(inner, guess))}
            levels.update({pin.lower(): str(value) for pin, value in bits(vector, cell.inputs).items()})
            if floating(transistors, levels, ["VDD", "VSS", *cell.inputs]) & logic:
                found.add(vector)
                break
    return found


def walk(inputs, floating_at):
    """The shortest sequence that enters every vector at which a node can float from every vector, and
    holds every vector, after one vector that the operating point settles and at which no node floats.
    With no such vector each vector comes once; with all of them it is the de Bruijn sequence of
    vector_sequence."""
    count = 2 ** inputs
    if len(floating_at) == count:
        return vector_sequence(inputs)
    if not floating_at:
        return [count - 1, *range(count)]

    # every edge into a floating vector, and one edge from each floating vector to each driven one,
    # which leaves every vector with as many edges in as out
    driven = [vector for vector in range(count) if vector not in floating_at]
    edges = {vector: sorted(floating_at) for vector in range(count)}
    for vector in sorted(floating_at):
        edges[vector] = edges[vector] + driven
    for vector in edges:
        edges[vector] = list(reversed(edges[vector]))

    # close one circuit over them all, and open it at a driven vector, so that the vector that settles
    # from the operating point leaves no floating node at the operating point's level
    stack, circuit = [min(floating_at)], []
    while stack:
        if edges[stack[-1]]:
            stack.append(edges[stack[-1]].pop())
        else:
            circuit.append(stack.pop())
    circuit = circuit[::-1][:-1]
    start = circuit.index(driven[0])
    return [*circuit[start:], *circuit[:start], driven[0]]


def bits(vector, inputs):
    return {pin: (vector >> (len(inputs) - 1 - place)) & 1 for place, pin in enumerate(inputs)}


def vector_label(vector, inputs):
    return "".join(str(bits(vector, inputs)[pin]) for pin in inputs) or "-"


# deck

def _seconds(value_ns):
    return f"{value_ns * 1e-9:.6g}"


def option_text(study):
    """The study's tolerances as ngspice's .options line gives them."""
    return " ".join(f"{name}={value:g}" for name, value in study.options.items())


def write_deck(run, study):
    """Each copy of one deck as its own instance on shared supply, in one transient as long as the deck's
    longest sequence. Copies with one sequence share its input sources. The reference cell's first deck
    also sweeps a fault-free copy for its transfer curve."""
    cell, corner, extracted = run.cell, run.corner, run.extracted
    vdd = corner.vdd
    models = f".include {run.library}" if run.library else f".lib {study.models} {corner.process}"
    lines = [f"* thickcell fault study of {cell.name} at {corner.name}", models, f".temp {corner.temp:g}"]
    if study.options:
        lines.append(f".options {option_text(study)}")
    names = {}
    for fault in run.faults:
        names[fault.tag], text = faulty_copy(cell, extracted, fault)
        lines.append(text)
    lines += ["vvdd vdd 0 {:g}".format(vdd), "vvss vss 0 0"]

    # inputs: one set of sources a sequence, with an edge early in each vector that changes the level.
    # Every point of a PWL source is a breakpoint that restarts the time step small, so an input that
    # keeps its level gets no point.
    sequences = list(dict.fromkeys(tuple(run.sequence(fault)) for fault in run.faults))
    for number, vectors in enumerate(sequences):
        for pin in cell.inputs:
            def level(vector):
                return vdd if bits(vector, cell.inputs)[pin] else 0
            points = [f"0 {level(vectors[0]):g}"]
            for index in range(1, len(vectors)):
                if level(vectors[index - 1]) == level(vectors[index]):
                    continue
                begin = index * study.vector_ns + study.delay_ns
                points.append(f"{_seconds(begin)} {level(vectors[index - 1]):g} "
                              f"{_seconds(begin + study.edge_ns)} {level(vectors[index]):g}")
            lines.append(f"vin{number}_{pin.lower()} in{number}_{pin.lower()} 0 pwl({' '.join(points)})")

    # instances
    load = f"{study.load_pf * 1e-12:.6g}"
    for fault in run.faults:
        number = sequences.index(tuple(run.sequence(fault)))
        nodes = []
        for port in extracted.ports:
            if port in RAILS:
                nodes.append(port.lower())
            elif port in cell.inputs:
                nodes.append(f"in{number}_{port.lower()}")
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
        run.samples[fault.tag] = [dict(zip(run.nodes, row[1:])) for row in table[1:len(run.sequence(fault)) + 1]]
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


def floating_groups(transistors, levels, driven):
    """The groups of nets that conducting devices join to each other but to no driven net. A device
    conducts with its gate at its turn-on level, between levels, or on one of its own terminals, as a
    diode-connected device does."""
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
    groups = {}
    for net in sorted({net.lower() for transistor in transistors for net in (transistor.drain, transistor.source)}):
        if root(net) not in anchored:
            groups.setdefault(root(net), set()).add(net)
    return [frozenset(group) for group in groups.values()]


def floating(transistors, levels, driven):
    """Nets with no path of conducting devices to a driven net."""
    return set().union(*floating_groups(transistors, levels, driven))


def faulty_transistors(extracted, fault):
    """The extracted transistors with each faulty gate on its rail."""
    transistors = list(extracted.transistors)
    for part in fault.parts:
        index = transistors.index(part.transistor)
        transistors[index] = Transistor(**{**part.transistor.__dict__, "gate": part.rail})
    return transistors


def near_levels(volts, low, high, spread):
    """The levels that a reading within the spread of VIL or VIH could take after another history."""
    if abs(volts - low) <= spread:
        return ["0", "X"]
    if abs(volts - high) <= spread:
        return ["X", "1"]
    return [level(volts, low, high)]


def near_limit(volts, expected, vdd, low, high, band_pct, spread):
    """Whether a reading lies within the spread of a limit that sets its class."""
    edge = vdd - band_pct / 100 * vdd if expected else band_pct / 100 * vdd
    return any(abs(volts - limit) <= spread for limit in (low, high, edge))


def analyse(run, fault, low, high, band_pct, spread=0.0):
    """One fault at one corner: each vector's output with its class, the nodes that float, and the model
    from (held levels, vector) to (outputs, new held levels). A floating node that reads within the spread
    of VIL or VIH could read the other level after another history, so its key gets that answer too; the
    inner nets that drive no gate and float at two vectors in a row are listed, since a floating node
    that shares one holds charge from further back than the previous vector."""
    cell, vdd = run.cell, run.corner.vdd
    samples = run.samples[fault.tag]
    vectors = run.sequence(fault)
    transistors = faulty_transistors(run.extracted, fault)
    nodes = {node.lower(): node for node in run.nodes}
    quiet = {net.lower() for net in run.extracted.ports} | {transistor.gate.lower() for transistor in transistors}

    # levels and floating nets after each vector
    levels, groups = [], []
    for vector, sample in zip(vectors, samples):
        known = {node.lower(): level(volts, low, high) for node, volts in sample.items()}
        known.update({pin.lower(): str(value) for pin, value in bits(vector, cell.inputs).items()})
        known.update({"vdd": "1", "vss": "0"})
        levels.append(known)
        groups.append(floating_groups(transistors, known, ["VDD", "VSS", *cell.inputs]))
    floats = [{nodes[net] for group in found for net in group if net in nodes} for found in groups]
    state = sorted(set().union(*floats[1:]), key=run.nodes.index) if len(floats) > 1 else []

    # each vector after its previous one, the first vector left out as it follows the operating point
    occurrences, carried = [], {}
    for index in range(1, len(vectors)):
        vector = vectors[index]
        label = vector_label(vector, cell.inputs)
        expected = {output: cell.function[output](bits(vector, cell.inputs)) for output in cell.outputs}
        outputs = {output: samples[index][output] for output in cell.outputs}
        classes = {output: judge(outputs[output], expected[output], vdd, low, high, band_pct)
                   for output in cell.outputs}
        before = set().union(*groups[index - 1])
        for group in groups[index]:
            if group & set(nodes):
                for net in sorted(group - quiet - set(nodes)):
                    if net in before:
                        carried.setdefault(net, set()).add(label)
        near = {node: near_levels(samples[index][node], low, high, spread) for node in floats[index]}
        occurrences.append({
            "previous": vector_label(vectors[index - 1], cell.inputs),
            "vector": label,
            "held": "".join(levels[index - 1][node.lower()] for node in state),
            "next": "".join(levels[index][node.lower()] for node in state),
            "outputs": {output: levels[index][output.lower()] for output in cell.outputs},
            "volts": outputs,
            "classes": classes,
            "distance": max(abs(outputs[output] - (vdd if expected[output] else 0.0)) for output in cell.outputs),
            "class": max(classes.values(), key=CLASSES.index),
            "near": any(near_limit(outputs[output], expected[output], vdd, low, high, band_pct, spread)
                        for output in cell.outputs if output in floats[index]),
            "choices": {node: choices for node, choices in near.items() if len(choices) > 1},
        })

    # the model: each key's answers with the previous vectors that gave them; a key with two answers
    # follows the input edges' timing within the vector, such as a glitch that charges a floating node
    table = {}
    for occurrence in occurrences:
        answers = table.setdefault((occurrence["held"], occurrence["vector"]), {})
        answer = (tuple(sorted(occurrence["outputs"].items())), occurrence["next"])
        answers.setdefault(answer, []).append(occurrence["previous"])
    conflicts = [key for key, answers in table.items() if len(answers) > 1]

    # the other levels of floating nodes near VIL or VIH, as answers of their own
    others = {}
    for occurrence in occurrences:
        if not occurrence["choices"]:
            continue
        key = (occurrence["held"], occurrence["vector"])
        names = list(occurrence["choices"])
        for picked in itertools.product(*occurrence["choices"].values()):
            outputs, following = dict(occurrence["outputs"]), list(occurrence["next"])
            for node, value in zip(names, picked):
                if node in outputs:
                    outputs[node] = value
                if node in state:
                    following[state.index(node)] = value
            answer = (tuple(sorted(outputs.items())), "".join(following))
            if answer not in table[key]:
                others.setdefault(key, {}).setdefault(answer, []).append(occurrence["previous"])

    # per vector: the worst reading, and whether the output follows the previous vector
    found = {}
    for occurrence in occurrences:
        entry = found.setdefault(occurrence["vector"], {"occurrences": [], "worst": None})
        entry["occurrences"].append(occurrence)
        reading = (occurrence["class"], occurrence["distance"], occurrence["volts"])
        entry["worst"] = reading if entry["worst"] is None else worse(entry["worst"], reading)
    for entry in found.values():
        entry["keeps_state"] = len({tuple(sorted(item["outputs"].items())) for item in entry["occurrences"]}) > 1
        entry["near"] = any(item["near"] for item in entry["occurrences"])

    classes = [occurrence["class"] for occurrence in occurrences]
    return {
        "fault": fault, "state": state, "table": table, "conflicts": conflicts, "vectors": found,
        "others": others, "carried": carried,
        "failing": "faulty" in classes, "excited": any(value != "correct" for value in classes),
        "keeps_state": any(entry["keeps_state"] for entry in found.values()),
    }


# one corner's runs

def plan_runs(cells, extracted, matched, corner, study, build, pairs=False, library=None):
    """The decks of each cell at one corner: its single faults, or its pairs, a few copies a deck, each
    deck with a fault-free copy of its own. Single faults run every ordered pair of vectors. A pair runs
    the walk of its own floating vectors, and the pairs are dealt into decks by the length of their
    walks, the fault-free copy taking the deck's longest. The reference cell's first deck of single
    faults also sweeps the transfer curve."""
    runs = []
    for cell in cells:
        good, *single = faults_of(matched[cell.name])
        full = vector_sequence(len(cell.inputs))
        if pairs:
            cases = pairs_of(matched[cell.name])
            walks = {case.tag: walk(len(cell.inputs), floating_vectors(cell, extracted[cell.name], case))
                     for case in cases}
            cases = sorted(cases, key=lambda case: len(walks[case.tag]))
        else:
            cases, walks = single, {}
        groups = [cases[start:start + study.copies] for start in range(0, len(cases), study.copies)] or [[]]
        for number, group in enumerate(groups, start=1):
            folder = build / "run" / corner.name / cell.name / f"{number:03d}"
            longest = max((walks[case.tag] for case in group if case.tag in walks), key=len, default=full)
            run = Run(cell, corner, extracted[cell.name], [good, *group], logic_nodes(cell, extracted[cell.name]),
                      longest, folder, library=library, pairs=pairs,
                      sequences={case.tag: walks[case.tag] for case in group
                                 if case.tag in walks and walks[case.tag] != longest})
            if cell.name == study.reference and number == 1 and not pairs:
                run.sweep = ()
            runs.append(run)
    return runs


def simulate(run, study, levels=None):
    """One deck run and read, and judged where the corner's VIL and VIH are given."""
    deck = write_deck(run, study)
    for stale in run.folder.glob("*.txt"):
        stale.unlink()
    try:
        run_ngspice(deck, run.folder)
    except CharacteriseError as error:
        raise FaultError(f"{run.cell.name} at {run.corner.name}: {error}") from None
    read_run(run, study)
    if levels is not None:
        judge_run(run, study, *levels[run.corner.name])
    return run


def judge_run(run, study, low, high):
    """Each copy of a deck analysed; the fault-free copy must read correct at every vector."""
    run.results = []
    for fault in run.faults:
        result = analyse(run, fault, low, high, study.band_pct, study.spread_v)
        result.update(band=study.band_pct, reference=study.reference, spread=study.spread_v)
        run.results.append(result)
    check_fault_free(run, run.results[0])


def simulate_all(work, jobs, levels=None):
    """Every deck of a list of (run, study), the largest first, each judged as soon as it is read where
    VIL and VIH are given by corner; False when one fails, each failure printed."""
    order = sorted(work, key=lambda item: -len(item[0].faults) * len(item[0].extracted.transistors) *
                   len(item[0].vectors))
    failed = False
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(simulate, run, study, levels) for run, study in order]
        for future in futures:
            try:
                future.result()
            except FaultError as error:
                print(f"faults: {error}", file=sys.stderr)
                failed = True
    return not failed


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
    """Faults, always masked, never excited, failing, keeping state, model keys with two answers, and
    entries near a limit, over the faults of one cell."""
    faulty = [result for result in results if result["fault"].kind != NONE]
    return {"transistors": len(faulty) // 2, "faults": len(faulty),
            "masked": sum(not result["failing"] for result in faulty),
            "correct": sum(not result["excited"] for result in faulty),
            "failing": sum(result["failing"] for result in faulty),
            "state": sum(result["keeps_state"] for result in faulty),
            "timed": sum(len(result["conflicts"]) for result in faulty),
            "near": sum(entry["near"] for result in faulty for entry in result["vectors"].values())}


def report(cell, corners):
    """The fault tables of one cell, a section a corner."""
    labels = [vector_label(vector, cell.inputs) for vector in sorted(set(vector_sequence(len(cell.inputs))))]
    pins = "".join(cell.inputs) or "no input"
    spread = next(iter(corners.values()))[3][0]["spread"]
    lines = [f"# {cell.name} transistor faults", "",
             f"Generated by `{GENERATOR}` from the extracted netlist; do not edit.", "",
             "Each transistor of the extracted cell is stuck open (its gate on the rail that turns it off) and "
             "stuck closed (its gate on the rail that turns it on), and each fault is named by the schematic device "
             "that it matches. Every ordered pair of input vectors runs in one transient, and each output is read "
             "at the end of its vector. An entry is `c` (correct, within the band of its rail), `m` (masked, the "
             "right level outside the band) or `F` (faulty, the wrong level or between VIL and VIH). Where the "
             "output follows the previous vector the entry shows the worst reading and is marked `*`, and the "
             "table under it gives every previous vector.", "",
             "The readings are those of this sequence. A floating node keeps the charge that the vectors before "
             "left on it. Where it shares an inner net that drives no gate and floated at the vector before too, "
             "that charge comes from further back than the previous vector, so another sequence can move the "
             "reading (MIN3_1 with MN5 stuck open reads 0.12 V apart at 011 after 100, 000 and after 010, 000). "
             "Such nets are listed under each table. An "
             f"entry whose floating output reads within {spread:g} V of VIL, VIH or the band's edge is marked `~`, "
             "and the model gives its key both levels.", "",
             "| corner | transistors | faults | always masked | correct at every vector | failing | keeping state | "
             "keys with two answers | entries near a limit |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, low, high, results in corners.values():
        tally = counts(results)
        lines.append(f"| {corner.name} | {tally['transistors']} | {tally['faults']} | {tally['masked']} | "
                     f"{tally['correct']} | {tally['failing']} | {tally['state']} | {tally['timed']} | "
                     f"{tally['near']} |")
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
                row.append(f"{_volts(volts)} {MARKS[kind]}{'*' if entry['keeps_state'] else ''}"
                           f"{'~' if entry['near'] else ''}")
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
        carried = [(result, net) for result in results for net in sorted(result["carried"])]
        if carried:
            lines += ["", "Inner nets that drive no gate and carry charge from further back than the previous vector "
                      "into a floating node, with the vectors where they do:", "",
                      "| fault | net | vectors |", "|---|---|---|"]
            lines += [f"| {result['fault'].label} | {net.upper()} | {', '.join(sorted(result['carried'][net]))} |"
                      for result, net in carried]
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
    the previous vectors that gave this one. A floating node that read near VIL or VIH gives its key a
    row with its other level too, listed again under near."""
    data = {"generator": GENERATOR, "cell": cell.name, "inputs": cell.inputs, "outputs": cell.outputs,
            "row": ["held", "vector", "outputs", "next", "after"], "corners": {}}
    lines = {}
    for corner, low, high, results in corners.values():
        entries = []
        for result in results:
            fault = result["fault"]
            rows, near = [], []
            for key in sorted(set(result["table"]) | set(result["others"])):
                measured, other = result["table"].get(key, {}), result["others"].get(key, {})
                for (outputs, following), previous in sorted({**measured, **other}.items()):
                    row = [*key, "".join(level for _, level in outputs), following]
                    rows.append([*row, sorted(set(previous)) if len(measured) + len(other) > 1 else []])
                    if (outputs, following) in other:
                        near.append(row)
            kind = [part.kind for part in fault.parts] if fault.kind == PAIR else fault.kind
            entry = {"device": fault.device, "fault": kind, "gate": fault.rail,
                     "state": [node.upper() for node in result["state"]], "failing": result["failing"],
                     "keeps_state": result["keeps_state"], "table": rows, "near": near}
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
              "keeping state | keys with two answers | entries near a limit |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner, _, _ in levels.values():
            tally = tallies[(cell.name, corner.name)]
            lines.append(f"| {cell.name} | {corner.name} | {tally['transistors']} | {tally['faults']} | "
                         f"{tally['masked']} | {tally['correct']} | {tally['failing']} | {tally['state']} | "
                         f"{tally['timed']} | {tally['near']} |")
    return "\n".join(lines) + "\n"


# convergence

def compare_runs(coarse, fine, low, high, study):
    """Every reading of the coarse decks beside the same reading of the same decks at a finer step: the
    largest difference, and each output whose class or inner node whose level moved."""
    if len(coarse) != len(fine):
        raise FaultError(f"{len(coarse)} decks to compare with {len(fine)}")
    worst, moved, readings = None, [], 0
    for first, second in zip(coarse, fine):
        vdd = first.corner.vdd
        for fault in first.faults:
            vectors = first.sequence(fault)
            if len(first.samples.get(fault.tag, ())) != len(vectors) or \
                    len(second.samples.get(fault.tag, ())) != len(vectors):
                raise FaultError(f"{first.folder} and {second.folder}: {fault.label} has not one reading a vector "
                                 f"in each")
            for index in range(1, len(vectors)):
                expected = {output: first.cell.function[output](bits(vectors[index], first.cell.inputs))
                            for output in first.cell.outputs}
                for node in first.nodes:
                    volts = first.samples[fault.tag][index][node], second.samples[fault.tag][index][node]
                    readings += 1
                    place = {"cell": first.cell.name, "fault": fault.label, "node": node,
                             "vector": vector_label(vectors[index], first.cell.inputs),
                             "previous": vector_label(vectors[index - 1], first.cell.inputs),
                             "coarse": volts[0], "fine": volts[1], "difference": abs(volts[0] - volts[1])}
                    if worst is None or place["difference"] > worst["difference"]:
                        worst = place
                    if node in expected:
                        kinds = [judge(value, expected[node], vdd, low, high, study.band_pct) for value in volts]
                    else:
                        kinds = [level(value, low, high) for value in volts]
                    if kinds[0] != kinds[1]:
                        moved.append({**place, "classes": kinds})
    return {"readings": readings, "worst": worst, "moved": moved}


def converged(comparison, study):
    worst = comparison["worst"]
    return not comparison["moved"] and (worst is None or worst["difference"] <= study.converged_mv * 1e-3)


def finer(study):
    """The study at a tenth of its largest time step."""
    return replace(study, step_ns=study.step_ns / 10)


def tighter(study):
    """The study with each of its tolerances a tenth as large."""
    return replace(study, options={name: value / 10 for name, value in study.options.items()})


def convergence_report(study, corner, low, high, comparisons):
    """The single-fault decks of every cell at the study's settings, beside the same decks at a tenth of
    its largest step and at a tenth of its tolerances."""
    options = option_text(study) or "none"
    settings = [("largest time step", f"{study.step_ns:g} ns"), ("options", options),
                ("models", f"{study.model_file}, section {corner.process}"), ("corner", corner.name),
                ("limit", f"{study.converged_mv:g} mV and the same class")]
    lines = ["# Fault study convergence", "", f"Generated by `{CONVERGENCE}`; do not edit.", "",
             f"Every single-fault deck of every logic cell ran at {corner.name} three times: at the study's settings, "
             f"at a tenth of its largest time step ({finer(study).step_ns:g} ns), and with each tolerance a tenth as "
             "large. Every reading of every output and inner gate net at the end of each vector is compared with "
             "the study's, and each output's class and each inner net's level is judged against VIL and VIH of "
             f"the study's run ({low:.3f} V and {high:.3f} V).", "",
             "| setting | value |", "|---|---|", *[f"| {name} | {value} |" for name, value in settings]]
    moved = []
    for title, key in (("A tenth of the largest time step", "step"), ("A tenth of each tolerance", "tolerance")):
        lines += ["", f"## {title}", "",
                  "| cell | readings | largest difference (mV) | where | classes or levels moved |",
                  "|---|---|---|---|---|"]
        for name, both in comparisons.items():
            comparison = both[key]
            worst = comparison["worst"]
            where = (f"{worst['fault']}, {worst['node']} at {worst['vector']} after {worst['previous']} "
                     f"({worst['coarse']:.4f} V and {worst['fine']:.4f} V)") if worst else "-"
            difference = f"{worst['difference'] * 1e3:.2f}" if worst else "-"
            lines.append(f"| {name} | {comparison['readings']} | {difference} | {where} | {len(comparison['moved'])} |")
            moved += [(title, item) for item in comparison["moved"]]
    if moved:
        lines += ["", "## Readings whose class or level moved", "",
                  "| run | cell | fault | node | vector | previous | study (V) | other (V) | classes |",
                  "|---|---|---|---|---|---|---|---|---|"]
        lines += [f"| {title} | {item['cell']} | {item['fault']} | {item['node']} | {item['vector']} | "
                  f"{item['previous']} | {item['coarse']:.4f} | {item['fine']:.4f} | {' and '.join(item['classes'])} |"
                  for title, item in moved]
    verdict = all(converged(comparison, study) for both in comparisons.values() for comparison in both.values())
    lines += ["", "Converged: every reading keeps its class and lies within the limit in both runs." if verdict else
              "Not converged: a reading above moved its class or lies past the limit."]
    return "\n".join(lines) + "\n", verdict


def read_settings(report):
    """The settings that a convergence report names."""
    found = {}
    for line in Path(report).read_text().splitlines():
        words = [word.strip() for word in line.strip().strip("|").split("|")]
        if len(words) == 2 and words[0] in ("largest time step", "options", "models", "corner", "limit"):
            found[words[0]] = words[1]
    return found


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="stuck-open and stuck-closed fault tables of the extracted cells")
    parser.add_argument("cells", nargs="*", help="cell names (default: every logic cell in cells/)")
    source_arguments(parser)
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--simulation", default=SIMULATION, help="the characteriser's settings, for the models")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default=None, help="report folder (default: BUILD/faults)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--convergence", default=None, metavar="REPORT",
                        help="run the single faults at the first corner at the study's step and a tenth of it, "
                             "and write the comparison to REPORT instead of the tables")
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
    except (FaultError, CharacteriseError, CornerError, ReadError, RuleError, TemplateError) as error:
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

    if arguments.convergence:
        return convergence(arguments, study, corners[study.corners[0]], cells, extracted, matched, libraries)

    # a few copies a deck, the largest decks first, in run folders cleared of an earlier study's decks
    paired = [cell for cell in cells if cell.name in study.pair_cells]
    for folder in (build / "faults" / "run", build / "faults" / "pairs" / "run"):
        shutil.rmtree(folder, ignore_errors=True)
    runs = []
    for name in study.corners:
        corner = corners[name]
        runs += plan_runs(cells, extracted, matched, corner, study, build / "faults",
                          library=libraries[corner.process])
        if name in study.pair_corners:
            runs += plan_runs(paired, extracted, matched, corner, study, build / "faults" / "pairs", pairs=True,
                              library=libraries[corner.process])
    print(f"fault study: {len(runs)} decks, {sum(len(run.faults) - 1 for run in runs)} faulty copies, "
          f"{arguments.jobs} at a time", flush=True)

    # VIL and VIH of each corner first, so that every other deck is judged as soon as it is read
    sweeps = [run for run in runs if run.sweep is not None]
    if not simulate_all([(run, study) for run in sweeps], arguments.jobs):
        return 1
    try:
        levels = {name: (corners[name], *thresholds([run for run in sweeps if run.corner.name == name], study))
                  for name in study.corners}
        for run in sweeps:
            judge_run(run, study, *levels[run.corner.name][1:])
    except FaultError as error:
        print(f"faults: {error}", file=sys.stderr)
        return 1
    rest = [run for run in runs if run.sweep is None]
    if not simulate_all([(run, study) for run in rest], arguments.jobs,
                        {name: value[1:] for name, value in levels.items()}):
        return 1

    # one table a cell and corner: the first deck's fault-free copy, then every fault in the order of the
    # cell's faults or pairs
    tables, pair_tables, tallies = {}, {}, {}
    for name in study.corners:
        corner, low, high = levels[name]
        merged = {}
        for run in (run for run in runs if run.corner is corner):
            merged.setdefault((run.pairs, run.cell.name), [run.results[0]]).extend(run.results[1:])
        for (pairs, cell_name), results in merged.items():
            order = {case.tag: index for index, case in enumerate(
                (pairs_of if pairs else faults_of)(matched[cell_name]))}
            results = [results[0], *sorted(results[1:], key=lambda result: order[result["fault"].tag])]
            (pair_tables if pairs else tables).setdefault(cell_name, {})[name] = (corner, low, high, results)
            if not pairs:
                tallies[(cell_name, name)] = counts(results)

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


def convergence(arguments, study, corner, cells, extracted, matched, libraries):
    """The single-fault decks at one corner at the study's settings, at a tenth of its step and at a tenth
    of its tolerances, compared."""
    folder = Path(arguments.build) / "faults" / "convergence"
    shutil.rmtree(folder, ignore_errors=True)
    library = libraries[corner.process]
    sets = {name: (plan_runs(cells, extracted, matched, corner, settings, folder / name, library=library), settings)
            for name, settings in (("study", study), ("step", finer(study)), ("tolerance", tighter(study)))}
    print(f"fault study convergence: {len(sets['study'][0])} decks at three settings, {arguments.jobs} at a time",
          flush=True)
    if not simulate_all([(run, settings) for runs, settings in sets.values() for run in runs], arguments.jobs):
        return 1
    try:
        low, high = thresholds(sets["study"][0], study)
    except FaultError as error:
        print(f"faults: {error}", file=sys.stderr)
        return 1
    comparisons = {}
    try:
        for cell in cells:
            pick = [index for index, run in enumerate(sets["study"][0]) if run.cell is cell]
            comparisons[cell.name] = {
                key: compare_runs([sets["study"][0][index] for index in pick],
                                  [sets[key][0][index] for index in pick], low, high, study)
                for key in ("step", "tolerance")}
    except FaultError as error:
        print(f"faults: {error}", file=sys.stderr)
        return 1
    text, verdict = convergence_report(study, corner, low, high, comparisons)
    Path(arguments.convergence).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.convergence).write_text(text)
    print(f"wrote {arguments.convergence}: {'converged' if verdict else 'not converged'}", flush=True)
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
