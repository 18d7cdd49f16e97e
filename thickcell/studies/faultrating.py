"""The adder's fault rating: the cells' fault models combined at logic level."""

import argparse
import itertools
import json
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR = "thickcell rating"
LEVELS = "01X"
PAPER = "A fault-tolerant ripple-carry adder with controllable-polarity transistors"

# the paper's figures for controllable-polarity transistors
PAPER_TABLE_IV = {"000": (0, 2, 0, 0), "001": (2, 0, 0, 2), "010": (2, 0, 0, 0), "011": (0, 2, 2, 0),
                  "100": (2, 0, 0, 2), "101": (0, 2, 0, 0), "110": (0, 2, 2, 0), "111": (2, 0, 0, 0)}
PAPER_TABLE_IV_TOTALS = (8, 8, 4, 4)
PAPER_TABLE_IV_FAULTS = 16
PAPER_MASKED = (40, 64)
PAPER_TABLE_V = {"none": (80, 40, 40, 160), "ABC CAB BAC": (80, 32, 32, 144), "BCA ACB CBA": (80, 28, 28, 136)}
PAPER_TABLE_VI = {"single": (256, 0, "0"), "double": (32640, 136, "0.41")}

# the input connections of the paper's Table V: the operand that each replica's pins A, B and C take
CONNECTIONS = {"none": ("ABC", "ABC", "ABC"), "ABC CAB BAC": ("ABC", "CAB", "BAC"),
               "BCA ACB CBA": ("BCA", "ACB", "CBA")}
BLOCK_CONNECTION = "BCA ACB CBA"

# MAJ3_1's output inverter in its schematic (cells/MAJ3_1/MAJ3_1.spice)
OUTPUT_INVERTER = {"MAJ3_1": ("MN6", "MP6")}


class RatingError(Exception):
    pass


def all_vectors(count):
    """Every input vector of count inputs, first input first."""
    return ["".join(bits) for bits in itertools.product("01", repeat=count)]


# models

@dataclass
class Model:
    """One cell with no fault, one fault or one pair of faults: (held levels, vector) to its answers."""
    cell: str
    faults: tuple                  # ((device, kind), ...), empty for the fault-free cell
    state: list
    table: dict                    # (held, vector) -> frozenset of (outputs, next)
    held: list = field(default_factory=list)
    seen: dict = field(default_factory=dict, repr=False, compare=False)   # outputs_of's answers, kept
    near: frozenset = frozenset()  # (held, vector, outputs, next) of answers from a reading near VIL or VIH

    def answers(self, held, vector):
        """The answers at a vector of 0 and 1 levels. A key that the transient never reached takes the
        answer that every held level gave at that vector where they agree, and X where they do not."""
        found = self.table.get((held, vector))
        if found is not None:
            return found
        known = [answer for (_, other), answers in self.table.items() if other == vector for answer in answers]
        return frozenset([merge(known)])


def merge(answers):
    """The ternary merge of answers: each level kept where all agree, X where they differ."""
    outputs = "".join(levels[0] if len(set(levels)) == 1 else "X" for levels in zip(*(a[0] for a in answers)))
    following = "".join(levels[0] if len(set(levels)) == 1 else "X" for levels in zip(*(a[1] for a in answers)))
    return outputs, following


@dataclass
class Library:
    """The fault models of one cell at one corner."""
    cell: str
    inputs: list
    outputs: list
    good: Model
    faults: dict                   # fault key -> Model

    def function(self, vector):
        [answer] = self.good.table[("", vector)]
        return answer[0]


def _key(device, kind, path, number):
    if isinstance(device, list) != isinstance(kind, list):
        raise RatingError(f"{path}: fault {number}: device and fault are not alike")
    if isinstance(device, list):
        if len(device) != 2 or len(kind) != 2:
            raise RatingError(f"{path}: fault {number}: a pair names two devices and two faults")
        return tuple(sorted(zip(device, kind)))
    return () if kind == "none" else ((device, kind),)


def read_library(path, corner):
    """A cell's fault models at one corner from the fault study's JSON; a missing or garbled file fails
    with its path."""
    path = Path(path)
    if not path.is_file():
        raise RatingError(f"{path}: no such fault model")
    try:
        data = json.loads(path.read_text())
        cell, inputs, outputs = str(data["cell"]), list(data["inputs"]), list(data["outputs"])
        entries = data["corners"][corner]["faults"]
    except json.JSONDecodeError as error:
        raise RatingError(f"{path}: not JSON ({error})") from None
    except KeyError as error:
        raise RatingError(f"{path}: no {error} in the model (corner {corner})") from None
    except TypeError:
        raise RatingError(f"{path}: the model is not laid out as the fault study writes it") from None
    models = {}
    for number, entry in enumerate(entries, start=1):
        try:
            key = _key(entry["device"], entry["fault"], path, number)
            state, rows, near = list(entry["state"]), entry["table"], entry["near"]
        except (KeyError, TypeError) as error:
            raise RatingError(f"{path}: fault {number}: no {error}") from None
        table = {}
        for row in rows:
            if not inputs and isinstance(row, list) and len(row) == 5 and row[1] == "-":
                row = [row[0], "", *row[2:]]       # the study labels the one vector of a cell with no input "-"
            if (not isinstance(row, list) or len(row) != 5 or not all(isinstance(item, str) for item in row[:4])
                    or len(row[0]) != len(state) or len(row[1]) != len(inputs) or len(row[2]) != len(outputs)
                    or len(row[3]) != len(state) or set("".join(row[:4])) - set(LEVELS) or set(row[1]) - set("01")):
                raise RatingError(f"{path}: fault {number}: cannot read the row {row}")
            table.setdefault((row[0], row[1]), set()).add((row[2], row[3]))
        if {vector for _, vector in table} != set(all_vectors(len(inputs))):
            raise RatingError(f"{path}: fault {number}: the table does not hold every vector")
        if not isinstance(near, list) or not all(isinstance(row, list) and len(row) == 4 and
                                                 (row[2], row[3]) in table.get(tuple(row[:2]), ()) for row in near):
            raise RatingError(f"{path}: fault {number}: a row under near is not a row of the table")
        if key in models:
            raise RatingError(f"{path}: fault {number}: {key} twice")
        held = sorted({held for held, _ in table})
        models[key] = Model(cell, key, state, {item: frozenset(answers) for item, answers in table.items()}, held,
                            near=frozenset(tuple(row) for row in near))
    good = models.pop((), None)
    if good is None or good.state or any(len(good.table.get(("", vector), ())) != 1
                                         for vector in all_vectors(len(inputs))):
        raise RatingError(f"{path}: the fault-free model does not give one answer at every vector")
    if any(set(answer[0]) - set("01") for answers in good.table.values() for answer in answers):
        raise RatingError(f"{path}: the fault-free model reads X")
    return Library(cell, inputs, outputs, good, models)


def read_libraries(folder, corner, cells, pairs=None):
    """Every cell's single faults, with the pairs inside each cell where a folder of pairs is given."""
    libraries = {}
    for name in cells:
        library = read_library(Path(folder) / f"{name}.json", corner)
        if pairs is not None:
            paired = read_library(Path(pairs) / f"{name}.json", corner)
            if paired.inputs != library.inputs or paired.outputs != library.outputs:
                raise RatingError(f"{Path(pairs) / (name + '.json')}: the pins differ from the single faults'")
            library.faults.update({key: model for key, model in paired.faults.items() if len(key) == 2})
        libraries[name] = library
    return libraries


# circuits

@dataclass
class Instance:
    name: str
    cell: str
    inputs: tuple                  # nets on the cell's inputs, in the model's order
    outputs: tuple                 # nets on the cell's outputs


@dataclass
class Circuit:
    name: str
    inputs: list
    outputs: list
    instances: list                # in the order that signals flow


def figure5_adder():
    """The paper's 1-bit adder of its Figure 5: sum, inverted sum, carry and inverted carry, each one gate,
    from operands A and B and the carry in Cin."""
    pins = ("A", "B", "Cin")
    return Circuit("adder", list(pins), ["S", "nS", "C", "nC"], [
        Instance("sum", "XOR3_1", pins, ("S",)), Instance("inverted_sum", "XNOR3_1", pins, ("nS",)),
        Instance("carry", "MAJ3_1", pins, ("C",)), Instance("inverted_carry", "MIN3_1", pins, ("nC",))])


def voted_bit(odd, connection, sum_voter="MAJ3_1"):
    """One voted bit as the proof block builds it (block/voted_adder4.v): three replicas, each a sum
    cell and MAJ3_1 on permuted operands, the sums voted by MAJ3_1 and the carries by MIN3_1. An even
    bit takes A, B and the true carry Cin and gives S and nC; an odd bit inverts A and B with INV_4,
    takes the inverted carry nCin, uses XNOR3_1 for its sums and gives S and C. With MIN3_1 as the sum
    voter, the replicas give the inverted sum instead (XNOR3_1 in an even bit, XOR3_1 in an odd one), and
    the minority of the three is the true sum: a proposal that the block does not build."""
    carry_in, carry_out = ("nCin", "C") if odd else ("Cin", "nC")
    operand = {"A": "x" if odd else "A", "B": "y" if odd else "B", "C": carry_in}
    instances = []
    if odd:
        instances += [Instance("invert_a", "INV_4", ("A",), ("x",)), Instance("invert_b", "INV_4", ("B",), ("y",))]
    sum_cell = "XNOR3_1" if odd == (sum_voter == "MAJ3_1") else "XOR3_1"
    for number, pins in enumerate(CONNECTIONS[connection], start=1):
        nets = tuple(operand[letter] for letter in pins)
        instances += [Instance(f"sum_{number}", sum_cell, nets, (f"s{number}",)),
                      Instance(f"carry_{number}", "MAJ3_1", nets, (f"c{number}",))]
    instances += [Instance("sum_vote", sum_voter, ("s1", "s2", "s3"), ("S",)),
                  Instance("carry_vote", "MIN3_1", ("c1", "c2", "c3"), (carry_out,))]
    voter = "" if sum_voter == "MAJ3_1" else f", sums voted by {sum_voter}"
    return Circuit(f"{'odd' if odd else 'even'} bit, {connection}{voter}", ["A", "B", carry_in], ["S", carry_out],
                   instances)


def check_circuit(circuit, libraries):
    driven = set(circuit.inputs)
    for instance in circuit.instances:
        library = libraries.get(instance.cell)
        if library is None:
            raise RatingError(f"{circuit.name}: no fault model of {instance.cell}")
        if len(instance.inputs) != len(library.inputs) or len(instance.outputs) != len(library.outputs):
            raise RatingError(f"{circuit.name}: {instance.name} does not fit {instance.cell}'s pins")
        undriven = [net for net in instance.inputs if net not in driven]
        if undriven:
            raise RatingError(f"{circuit.name}: {instance.name} reads {', '.join(undriven)} before it is driven")
        twice = [net for net in instance.outputs if net in driven]
        if twice:
            raise RatingError(f"{circuit.name}: {instance.name} drives {', '.join(twice)}, which is already driven")
        driven.update(instance.outputs)
    missing = [net for net in circuit.outputs if net not in driven]
    if missing:
        raise RatingError(f"{circuit.name}: no instance drives {', '.join(missing)}")


# simulation

def resolutions(vector):
    """Every vector of 0 and 1 that an input vector with X levels may be."""
    choices = [("0", "1") if level == "X" else (level,) for level in vector]
    return ["".join(choice) for choice in itertools.product(*choices)]


def outputs_of(model, held, vector):
    """The set of output levels of one cell at one vector; inputs at X take every level, and answers that
    differ between them merge to X."""
    known = model.seen.get((held, vector))
    if known is None:
        if "X" not in vector:
            known = frozenset(answer[0] for answer in model.answers(held, vector))
        else:
            answers = [answer for resolved in resolutions(vector) for answer in model.answers(held, resolved)]
            known = frozenset([merge(answers)[0]])
        model.seen[(held, vector)] = known
    return known


def fault_free(circuit, libraries, vector):
    """Every net's level in the fault-free circuit at one input vector."""
    nets = dict(zip(circuit.inputs, vector))
    for instance in circuit.instances:
        [levels] = outputs_of(libraries[instance.cell].good, "", "".join(nets[net] for net in instance.inputs))
        nets.update(zip(instance.outputs, levels))
    return nets


def evaluate(circuit, libraries, chosen, held, good):
    """Every set of output levels that the circuit can give at one input vector, with the chosen models
    of its faulty instances in their held states, from the fault-free levels of that vector. Only the
    faulty instances and those that read a changed net are evaluated; an answer that a model gives
    twice branches."""
    branches = [good]
    for instance in circuit.instances:
        model = chosen.get(instance.name)
        grown = []
        for nets in branches:
            if model is None and all(nets[net] == good[net] for net in instance.inputs):
                grown.append(nets)
                continue
            cell_vector = "".join(nets[net] for net in instance.inputs)
            found = outputs_of(model or libraries[instance.cell].good, held.get(instance.name, ""), cell_vector)
            grown += [{**nets, **dict(zip(instance.outputs, levels))} for levels in found]
        branches = grown
    return {tuple(nets[net] for net in circuit.outputs) for nets in branches}


def fault_free_levels(circuit, libraries):
    return {vector: fault_free(circuit, libraries, vector) for vector in all_vectors(len(circuit.inputs))}


def failures(circuit, libraries, chosen, goods=None):
    """The (output, vector) pairs that the chosen faulty models fail: a level other than the fault-free
    one, or X, at some previous state of each faulty instance."""
    faulty = list(chosen)
    unknown = [name for name in faulty if name not in {instance.name for instance in circuit.instances}]
    if unknown:
        raise RatingError(f"{circuit.name}: no instance {', '.join(unknown)}")
    states = list(itertools.product(*(chosen[name].held for name in faulty)))
    goods = goods or fault_free_levels(circuit, libraries)
    found = set()
    for vector, good in goods.items():
        right = [good[output] for output in circuit.outputs]
        for combination in states:
            for levels in evaluate(circuit, libraries, chosen, dict(zip(faulty, combination)), good):
                found.update((output, vector) for output, level, expected in zip(circuit.outputs, levels, right)
                             if level != expected)
    return found


def transparent(model, library):
    """A fault whose outputs equal the fault-free ones at every held level and vector: no circuit can tell
    it from the fault-free cell."""
    return not failing_vectors(model, library)


def single_faults(circuit, libraries):
    """(instance, fault key) for every single fault of every instance."""
    return [(instance.name, key) for instance in circuit.instances
            for key in libraries[instance.cell].faults if len(key) == 1]


def rate_singles(circuit, libraries):
    """The failures of every single fault."""
    check_circuit(circuit, libraries)
    cells = {instance.name: instance.cell for instance in circuit.instances}
    goods = fault_free_levels(circuit, libraries)
    return {(name, key): failures(circuit, libraries, {name: libraries[cells[name]].faults[key]}, goods)
            for name, key in single_faults(circuit, libraries)}


def rate_doubles(circuit, libraries, singles=None):
    """The failures of every pair of faults on two transistors: a pair in two instances from their single
    models, a pair in one instance from its simulated pair model."""
    check_circuit(circuit, libraries)
    cells = {instance.name: instance.cell for instance in circuit.instances}
    singles = singles if singles is not None else rate_singles(circuit, libraries)
    goods = fault_free_levels(circuit, libraries)
    clear = {fault for fault in singles
             if transparent(libraries[cells[fault[0]]].faults[fault[1]], libraries[cells[fault[0]]])}
    rated = {}
    for first, second in itertools.combinations(single_faults(circuit, libraries), 2):
        (name, key), (other, other_key) = first, second
        if name == other:
            if key[0][0] == other_key[0][0]:
                continue
            pair = tuple(sorted(key + other_key))
            model = libraries[cells[name]].faults.get(pair)
            if model is None:
                raise RatingError(f"{circuit.name}: no simulated model of {cells[name]} with {pair}")
            rated[(first, second)] = failures(circuit, libraries, {name: model}, goods)
        elif first in clear:
            rated[(first, second)] = singles[second]
        elif second in clear:
            rated[(first, second)] = singles[first]
        else:
            rated[(first, second)] = failures(circuit, libraries, {name: libraries[cells[name]].faults[key],
                                                                   other: libraries[cells[other]].faults[other_key]},
                                              goods)
    return rated


# tables

def per_vector(circuit, rated):
    """For each vector and output, the faults that fail it."""
    return {vector: {output: sum((output, vector) in found for found in rated.values())
                     for output in circuit.outputs} for vector in all_vectors(len(circuit.inputs))}


def failing_outputs(circuit, rated):
    """For each output, the faults (or pairs) that fail it, and the number that fail any output."""
    counts = {output: sum(any(item[0] == output for item in found) for found in rated.values())
              for output in circuit.outputs}
    counts["any"] = sum(bool(found) for found in rated.values())
    return counts


def best_connection(totals):
    """The connections that the fewest pairs fail, in the order given."""
    least = min(totals.values())
    return [name for name, total in totals.items() if total == least]


PAIR_COUNTS = ("pairs", "failing", "apart", "together", "state", "timed", "near")


def failing_vectors(model, library):
    """The vectors at which a cell's model fails at some held level."""
    return {vector for vector in all_vectors(len(library.inputs)) for held in model.held
            if outputs_of(model, held, vector) != {library.function(vector)}}


def count_pairs(library):
    """The pairs inside one cell: those that fail, those that fail at a vector where neither fault fails
    alone, those that fail though neither fault ever fails alone, those whose outputs follow the held
    state, the keys with two answers from the transient, and the keys given another level by a reading
    near VIL or VIH."""
    alone = {key: failing_vectors(model, library) for key, model in library.faults.items() if len(key) == 1}
    counts = dict.fromkeys(PAIR_COUNTS, 0)
    for key, model in library.faults.items():
        if len(key) != 2:
            continue
        found = failing_vectors(model, library)
        single = [alone[(part,)] for part in key]
        counts["pairs"] += 1
        counts["failing"] += bool(found)
        counts["apart"] += bool(found - single[0] - single[1])
        counts["together"] += bool(found) and not any(single)
        measured = {item: [answer for answer in answers if (*item, *answer) not in model.near]
                    for item, answers in model.table.items()}
        counts["state"] += any(len({answer[0] for (_, other), answers in measured.items() if other == vector
                                    for answer in answers}) > 1 for vector in {vector for _, vector in model.table})
        counts["timed"] += sum(len(answers) > 1 for answers in measured.values())
        counts["near"] += sum(len(answers) < len(model.table[item]) for item, answers in measured.items())
    return counts


def rate_bit(task):
    """Single and double faults of one voted bit at one connection, for a worker process."""
    odd, connection, sum_voter, libraries = task
    circuit = voted_bit(odd, connection, sum_voter)
    singles = rate_singles(circuit, libraries)
    doubles = rate_doubles(circuit, libraries, singles)
    return odd, connection, sum_voter, circuit, singles, doubles


ROLES = ("INV_4", "replica", "voter")
PLACES = {("one cell",): "one cell", ("replica", "replica"): "two replicas", ("replica", "voter"): "a replica and a voter",
          ("voter", "voter"): "two voters", ("INV_4", "replica"): "INV_4 and a replica",
          ("INV_4", "voter"): "INV_4 and a voter", ("INV_4", "INV_4"): "both INV_4"}


def role(name):
    return "voter" if name.endswith("_vote") else "INV_4" if name.startswith("invert") else "replica"


def where(pair):
    """Where the two faults of a pair sit: in one cell, or in cells of which roles."""
    (first, _), (second, _) = pair
    if first == second:
        return PLACES[("one cell",)]
    return PLACES[tuple(sorted((role(first), role(second)), key=ROLES.index))]


# report

def _share(part, whole):
    return f"{100 * part / whole:.2f} %" if whole else "-"


def _fault(key):
    return " + ".join(f"{device} {kind}" for device, kind in key)


def report(adders, bits, proposals, pair_counts, corners, pair_corner):
    """The adder's tables beside the paper's."""
    lines = ["# The adder's fault rating", "", f"Generated by `{GENERATOR}` from the fault study's models; do not edit.", "",
             f"The cells' fault models are combined at logic level into the circuits of {PAPER} (Sections 3.4 "
             "and 4), as the paper combines its gates' models. A fault fails an output at a vector when, for some "
             "held state of each faulty cell that the cell's transient reached, some answer of the models gives "
             "that output the wrong level or X. A cell that reads an input at X takes the answers of both levels, "
             "and where they differ gives X. A key that the transient never reached takes the answer that every "
             "held level gave at that vector where they agree, and X where they do not. A key whose floating "
             "node read near VIL or VIH carries both levels, and both are followed. A pair of faults in two "
             "cells is combined from their single models; a pair in one cell is its own faulty copy, simulated at "
             "transistor level. A transistor's own two faults make no pair, as its gate cannot sit on both rails; "
             "the paper's counts take every pair of its faults.", ""]

    # Table IV
    lines += [f"## The 1-bit adder, beside the paper's Table IV", "",
              "The adder of the paper's Figure 5 from XOR3_1 (S), XNOR3_1 (nS), MAJ3_1 (C) and MIN3_1 (nC), each "
              "on A, B and Cin. Each entry is the single faults that fail the output at that vector, of the "
              "faults of its cell; the paper's are for its controllable-polarity gates, 16 faults each.", ""]
    for corner in corners:
        circuit, rated, sizes = adders[corner]
        table, totals = per_vector(circuit, rated), failing_outputs(circuit, rated)
        masked = sum(not found for found in rated.values())
        lines += [f"### {corner}", "",
                  "| inputs (A B Cin) | S | nS | C | nC | the paper's S | nS | C | nC |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for vector, counts in table.items():
            ours = [f"{counts[output]}/{sizes[output]}" for output in circuit.outputs]
            paper = [f"{count}/{PAPER_TABLE_IV_FAULTS}" for count in PAPER_TABLE_IV[vector]]
            lines.append(f"| {vector} | {' | '.join(ours)} | {' | '.join(paper)} |")
        lines.append(f"| total | {' | '.join(str(totals[output]) for output in circuit.outputs)} | "
                     f"{' | '.join(str(count) for count in PAPER_TABLE_IV_TOTALS)} |")
        lines += ["", f"Always masked: {masked} of {len(rated)} single faults ({_share(masked, len(rated))}); the "
                  f"paper's Table IV: {PAPER_MASKED[0]} of {PAPER_MASKED[1]} "
                  f"({_share(*PAPER_MASKED)}).", ""]

    # Table V
    lines += [f"## The voted bit, beside the paper's Table V", "",
              f"At {pair_corner}. Each bit as `block/voted_adder4.v` builds it: three replicas, each a sum cell "
              "and MAJ3_1 on the connection's operands, the sums voted by MAJ3_1 and the carries by MIN3_1. An "
              "even bit gives S and nC; an odd bit inverts A and B with INV_4, takes nCin, uses XNOR3_1 and gives "
              "S and C. Each entry is the pairs of faults that fail that output; the paper's voted bit gives S, "
              "C and nC. The total is the sum of the columns, as the paper's is; a pair that fails two outputs "
              "counts in both, and the next column counts each failing pair once.", "",
              "| bit | input connection | pairs | S | C | nC | total | pairs failing an output | the paper's S | C | "
              "nC | total |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (odd, connection), (circuit, singles, doubles) in bits.items():
        counts = failing_outputs(circuit, doubles)
        paper = PAPER_TABLE_V[connection]
        total = sum(counts[output] for output in circuit.outputs)
        lines.append(f"| {'odd' if odd else 'even'} | {connection} | {len(doubles)} | {counts['S']} | "
                     f"{counts.get('C', '-')} | {counts.get('nC', '-')} | {total} | {counts['any']} | "
                     f"{' | '.join(str(value) for value in paper)} |")
    for odd in sorted({odd for odd, _ in bits}):
        totals = {connection: failing_outputs(circuit, doubles)["any"]
                  for (other, connection), (circuit, _, doubles) in bits.items() if other == odd}
        best = best_connection(totals)
        lines += ["", f"The {'odd' if odd else 'even'} bit: the fewest pairs fail with {' and with '.join(best)} "
                  f"({totals[best[0]]}); the paper's fewest fail with {BLOCK_CONNECTION}, which the block uses."]

    # Table VI
    lines += ["", f"## Single and double faults, beside the paper's Table VI", "",
              f"At {pair_corner}, with the block's connection {BLOCK_CONNECTION}.", "",
              "| bit | faults | count | failures | share | the paper's count | failures | share |",
              "|---|---|---|---|---|---|---|---|"]
    for (odd, connection), (circuit, singles, doubles) in bits.items():
        if connection != BLOCK_CONNECTION:
            continue
        for kind, rated in (("single", singles), ("double", doubles)):
            failing = sum(bool(found) for found in rated.values())
            count, paper, share = PAPER_TABLE_VI[kind]
            lines.append(f"| {'odd' if odd else 'even'} | {kind} | {len(rated)} | {failing} | "
                         f"{_share(failing, len(rated))} | {count:,} | {paper} | {share} % |")
    for odd, (circuit, singles, doubles) in proposals.items():
        for kind, rated in (("single", singles), ("double", doubles)):
            failing = sum(bool(found) for found in rated.values())
            lines.append(f"| {'odd' if odd else 'even'}, sums voted by MIN3_1 (not built) | {kind} | {len(rated)} | "
                         f"{failing} | {_share(failing, len(rated))} | | | |")

    # where they sit
    lines += ["", "Where the failing pairs sit, with the block's connection:", "",
              "| bit | pairs | failing | " + " | ".join(PLACES.values()) + " |",
              "|---|---|---|" + "---|" * len(PLACES)]
    for (odd, connection), (circuit, singles, doubles) in bits.items():
        if connection != BLOCK_CONNECTION:
            continue
        places = {place: [0, 0] for place in PLACES.values()}
        for pair, found in doubles.items():
            places[where(pair)][0] += 1
            places[where(pair)][1] += bool(found)
        lines.append(f"| {'odd' if odd else 'even'} | {len(doubles)} | {sum(bool(f) for f in doubles.values())} | "
                     + " | ".join(f"{failing} of {count}" for count, failing in places.values()) + " |")

    # single faults that fail
    lines += ["", "Single faults that fail a voted bit, with the block's connection:", "",
              "| bit | instance | fault | fails at (output, then the bit's inputs) |", "|---|---|---|---|"]
    for (odd, connection), (circuit, singles, doubles) in bits.items():
        if connection != BLOCK_CONNECTION:
            continue
        for (name, key), found in singles.items():
            if found:
                at = ", ".join(f"{output} {vector}" for output, vector in sorted(found))
                lines.append(f"| {'odd' if odd else 'even'} | {name} | {_fault(key)} | {at} |")

    # pairs inside one cell
    lines += ["", f"## Pairs inside one cell", "",
              f"At {pair_corner}, every pair of faults on two transistors of each cell of the voted bit, each "
              "simulated as one faulty copy. A pair that fails at a vector where neither of its faults fails "
              "alone is one that no combination of single models can find (the design review's R75). A pair's "
              "keys with two answers are those that the transient gave two answers; its keys near a limit are "
              "those that a floating node's reading near VIL or VIH gave a second level.", "",
              "| cell | pairs | failing | failing where neither fault fails alone | failing though neither fault "
              "ever fails alone | keeping state | keys with two answers | keys near a limit |",
              "|---|---|---|---|---|---|---|---|"]
    for name, counts in pair_counts.items():
        lines.append(f"| {name} | {' | '.join(str(counts[item]) for item in PAIR_COUNTS)} |")
    lines += ["", *masking(bits, proposals), ""]
    return "\n".join(lines)


def masking(bits, proposals):
    """The paragraph on where this library masks more or fewer faults than the paper's gates, from the
    counts."""
    even = bits.get((False, BLOCK_CONNECTION))
    if even is None:
        return []
    circuit, singles, doubles = even
    voter, devices = {"sum_vote": [], "carry_vote": []}, set()
    for (name, key), found in singles.items():
        if name in voter and found:
            voter[name].append(_fault(key))
            devices.update(device for device, _ in key if name == "sum_vote")
    failing = sum(bool(found) for found in doubles.values())
    with_voter = sum(bool(found) for pair, found in doubles.items() if "voter" in where(pair))
    none = bits.get((False, "none"))
    text = ["## Where this library masks more or fewer faults", "",
            "The paper's voter rests on its Table III: its controllable-polarity MAJ gate never fails at 000 and "
            "111, the only vectors that a voter sees while the three replicas agree, so no single fault of a "
            f"voter fails the voted bit. Here the sum voter MAJ3_1 fails the even bit for {len(voter['sum_vote'])} "
            f"single faults ({', '.join(voter['sum_vote']) or 'none'}), and the carry voter MIN3_1 for "
            f"{len(voter['carry_vote'])} ({', '.join(voter['carry_vote']) or 'none'})."
            + (" MAJ3_1 is an inverting majority stage followed by an output inverter "
               f"({' and '.join(OUTPUT_INVERTER['MAJ3_1'])}), and every one of these faults sits in that inverter, "
               "which sets X whatever the voter reads: a stuck-open device leaves X at its held level, and a "
               "stuck-closed one fights its partner." if devices and devices <= set(OUTPUT_INVERTER["MAJ3_1"]) else "")
            + (" MIN3_1 is one inverting stage, and none of its faults fails at 000 or 111."
               if not voter["carry_vote"] else ""), "",
            f"A fixed-polarity cell also fails for more of its own faults, and at more vectors, than the paper's "
            f"gates: a stuck-open device leaves a node floating and a stuck-closed one fights its complement, so "
            f"a voter with one fault fails at the vectors where a faulty replica makes it read 001 to 110. Of the "
            f"even bit's {len(doubles)} pairs, {failing} fail ({_share(failing, len(doubles))}), and {with_voter} "
            f"of those hold a voter's fault, where the paper's voted bit fails for 136 of 32,640 pairs (0.41 %)."]
    if none is not None:
        before = sum(bool(found) for found in none[2].values())
        text += ["", f"Permuting the replicas' inputs does not help here: {before} pairs fail the even bit with no "
                 f"permutation and {failing} with {BLOCK_CONNECTION}. The paper permutes so that one fault in two "
                 "replicas fails them at different vectors; a CMOS cell's faults fail at several vectors each, so a "
                 "permutation that parts some pairs brings others together."
                 if before <= failing else
                 f"Permuting the replicas' inputs helps: {before} pairs fail the even bit with no permutation and "
                 f"{failing} with {BLOCK_CONNECTION}."]
    proposal = proposals.get(False)
    if proposal is not None:
        _, other_singles, other_doubles = proposal
        single = sum(bool(found) for found in other_singles.values())
        double = sum(bool(found) for found in other_doubles.values())
        text += ["", "A bit that votes its sums with MIN3_1 instead, on replicas that give the inverted sum "
                 "(XNOR3_1 in an even bit, XOR3_1 on the inverted operands of an odd one), needs no output "
                 f"inverter in its voter. Rated the same way, the even bit fails for {single} single faults and "
                 f"{double} of {len(other_doubles)} pairs ({_share(double, len(other_doubles))}), against "
                 f"{len([found for found in singles.values() if found])} and {failing} as the block builds it. "
                 "The block does not build it: its test port reads the first replica's sum, which would then be "
                 "inverted."]
    return text


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="the adder's fault rating from the cells' fault models")
    parser.add_argument("--settings", default="template/faults.toml", help="the fault study's settings")
    parser.add_argument("--faults", default="build/faults", help="the single-fault models")
    parser.add_argument("--pairs", default=None, help="the models of pairs inside one cell (default: FAULTS/pairs)")
    parser.add_argument("--out", default=None, help="the report (default: FAULTS/adder.md)")
    parser.add_argument("--jobs", type=int, default=6)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.faults)
    pairs = Path(arguments.pairs) if arguments.pairs else folder / "pairs"
    out = Path(arguments.out) if arguments.out else folder / "adder.md"

    # read the corners and the models
    try:
        try:
            data = tomllib.loads(Path(arguments.settings).read_text())
            corners, [pair_corner] = list(data["faults"]["corners"]), list(data["pairs"]["corners"])
            paired = list(data["pairs"]["cells"])
        except FileNotFoundError:
            raise RatingError(f"{arguments.settings}: no such settings file") from None
        except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise RatingError(f"{arguments.settings}: cannot read the corners and the pairs' cells and corner "
                              f"({error})") from None
        adder_cells = sorted({instance.cell for instance in figure5_adder().instances})
        bit_cells = sorted({instance.cell for odd in (False, True) for instance in voted_bit(odd, "none").instances})
        missing = [name for name in bit_cells if name not in paired]
        if missing:
            raise RatingError(f"{arguments.settings}: the voted bit's {', '.join(missing)} has no pairs")
        adders = {}
        for corner in corners:
            libraries = read_libraries(folder, corner, adder_cells)
            circuit = figure5_adder()
            sizes = {instance.outputs[0]: sum(len(key) == 1 for key in libraries[instance.cell].faults)
                     for instance in circuit.instances}
            adders[corner] = (circuit, rate_singles(circuit, libraries), sizes)
        libraries = read_libraries(folder, pair_corner, bit_cells, pairs)
    except RatingError as error:
        print(f"faultrating: {error}", file=sys.stderr)
        return 1

    # rate each bit at each connection, a process each
    tasks = [(odd, connection, "MAJ3_1", libraries) for odd in (False, True) for connection in CONNECTIONS]
    tasks += [(odd, BLOCK_CONNECTION, "MIN3_1", libraries) for odd in (False, True)]
    bits, proposals = {}, {}
    try:
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            for odd, connection, sum_voter, circuit, singles, doubles in pool.map(rate_bit, tasks):
                if sum_voter == "MAJ3_1":
                    bits[(odd, connection)] = (circuit, singles, doubles)
                else:
                    proposals[odd] = (circuit, singles, doubles)
    except RatingError as error:
        print(f"faultrating: {error}", file=sys.stderr)
        return 1

    pair_counts = {name: count_pairs(libraries[name]) for name in bit_cells}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(adders, bits, proposals, pair_counts, corners, pair_corner))
    print(f"wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
