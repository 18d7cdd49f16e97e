"""Adder fault rating tests."""

import itertools
import json
import subprocess

import pytest

from support import ROOT
from thickcell.studies import faultrating as rating
from thickcell.studies.faultrating import Circuit, Instance, RatingError
from thickcell.studies.faults import vector_sequence, walk

REPORTS = ROOT / "reports" / "faults"
TT = "tt_025C_3v30"


# made-up models

def entry(device, fault, state, rows, near=()):
    return {"device": device, "fault": fault, "gate": "", "state": state, "failing": False, "keeps_state": False,
            "table": [[*row, []] for row in rows], "near": [list(row) for row in near]}


BUFFER_ROWS = [["", "0", "0", ""], ["", "1", "1", ""]]


def buffer_model(faults, corner=TT):
    """BUF made up: Y = A, with the faults given."""
    return {"generator": "test", "cell": "BUF", "inputs": ["A"], "outputs": ["Y"],
            "row": ["held", "vector", "outputs", "next", "after"],
            "corners": {corner: {"vdd": 3.3, "vil": 1.1, "vih": 1.7,
                                 "faults": [entry("", "none", [], BUFFER_ROWS), *faults]}}}


def write_model(folder, name, data):
    path = folder / f"{name}.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# stuck-open pull-down: Y floats at A = 0 and keeps its held level
FLOATING = entry("MN", "stuck-open", ["Y"], [["0", "0", "0", "0"], ["1", "0", "1", "1"], ["0", "1", "1", "1"],
                                             ["1", "1", "1", "1"]])
# stuck-closed pull-up against the pull-down: X at A = 0
FIGHTING = entry("MP", "stuck-closed", [], [["", "0", "X", ""], ["", "1", "1", ""]])
# a fault that never shows
HIDDEN = entry("MP", "stuck-open", [], BUFFER_ROWS)


@pytest.fixture
def buffers(tmp_path):
    write_model(tmp_path, "BUF", buffer_model([FLOATING, FIGHTING, HIDDEN]))
    return rating.read_libraries(tmp_path, TT, ["BUF"])


def chain(length=2):
    nets = ["A", *[f"n{index}" for index in range(1, length)], "Y"]
    return Circuit("chain", ["A"], ["Y"], [Instance(f"buffer_{index + 1}", "BUF", (nets[index],), (nets[index + 1],))
                                          for index in range(length)])


def test_models_are_read(buffers):
    library = buffers["BUF"]
    assert library.function("0") == "0" and library.function("1") == "1"
    floating = library.faults[(("MN", "stuck-open"),)]
    assert floating.state == ["Y"] and floating.held == ["0", "1"]
    assert floating.answers("1", "0") == {("1", "1")}


@pytest.mark.parametrize("text, message", [
    ("{", "not JSON"),
    (json.dumps({"cell": "BUF"}), "no 'inputs'"),
    (json.dumps(buffer_model([], corner="ss")), "no 'tt_025C_3v30'"),
    (json.dumps(buffer_model([entry("MN", "stuck-open", ["Y"], [["0", "0", "0"]])])), "cannot read the row"),
    (json.dumps(buffer_model([entry("MN", "stuck-open", ["Y"], [["2", "0", "0", "0"], ["0", "1", "1", "0"]])])),
     "cannot read the row"),
    (json.dumps(buffer_model([entry("MN", "stuck-open", [], [["", "0", "0", ""]])])), "every vector"),
    (json.dumps(buffer_model([entry(["MN", "MP"], "stuck-open", [], BUFFER_ROWS)])), "not alike"),
    (json.dumps(buffer_model([HIDDEN, HIDDEN])), "twice"),
    (json.dumps(buffer_model([entry("MP", "stuck-open", [], BUFFER_ROWS, near=[["", "0", "1", ""]])])),
     "not a row of the table"),
    (json.dumps(buffer_model([entry("MP", "stuck-open", [], BUFFER_ROWS, near=[["", "0", "0"]])])),
     "not a row of the table"),
    (json.dumps(buffer_model([{key: value for key, value in HIDDEN.items() if key != "near"}])), "no 'near'"),
    (json.dumps({**buffer_model([]), "corners": {TT: {"faults": [entry("", "none", [], [*BUFFER_ROWS,
                                                                                       ["", "0", "1", ""]])]}}}),
     "one answer at every vector"),
    (json.dumps({**buffer_model([]), "corners": {TT: {"faults": [FLOATING]}}}), "one answer at every vector"),
    (json.dumps({**buffer_model([]), "corners": {TT: {"faults": [entry("", "none", [], [["", "0", "X", ""],
                                                                                        ["", "1", "1", ""]])]}}}),
     "reads X"),
])
def test_garbled_model_fails_with_its_path(tmp_path, text, message):
    path = write_model(tmp_path, "BUF", text)
    with pytest.raises(RatingError, match=message) as error:
        rating.read_library(path, TT)
    assert str(path) in str(error.value)


def test_missing_model_fails_with_its_path(tmp_path):
    with pytest.raises(RatingError, match=f"{tmp_path / 'BUF.json'}: no such fault model"):
        rating.read_libraries(tmp_path, TT, ["BUF"])


def test_missing_pair_model_fails_with_its_path(tmp_path):
    write_model(tmp_path, "BUF", buffer_model([]))
    with pytest.raises(RatingError, match=str(tmp_path / "pairs" / "BUF.json")):
        rating.read_libraries(tmp_path, TT, ["BUF"], tmp_path / "pairs")


# levels

def test_merge_keeps_what_agrees():
    assert rating.merge([("01", "1"), ("01", "1")]) == ("01", "1")
    assert rating.merge([("01", "1"), ("11", "0")]) == ("X1", "X")


def test_key_never_reached_takes_what_every_held_level_agrees_on(tmp_path):
    # held 0 is seen only at A = 1, where held 1 gives the same answer, and at A = 0 held 1 is never seen
    rows = [["1", "0", "0", "0"], ["0", "1", "1", "1"], ["1", "1", "1", "1"]]
    write_model(tmp_path, "BUF", buffer_model([entry("MN", "stuck-open", ["Y"], rows)]))
    model = rating.read_library(tmp_path / "BUF.json", TT).faults[(("MN", "stuck-open"),)]
    assert model.answers("0", "0") == {("0", "0")}
    rows = [["1", "0", "0", "0"], ["X", "0", "1", "1"], ["0", "1", "1", "1"]]
    write_model(tmp_path, "BUF", buffer_model([entry("MN", "stuck-open", ["Y"], rows)]))
    model = rating.read_library(tmp_path / "BUF.json", TT).faults[(("MN", "stuck-open"),)]
    assert model.answers("0", "0") == {("X", "X")}


def test_input_at_x_takes_both_levels(buffers):
    majority = rating.Library("MAJ", ["A", "B", "C"], ["X"], None, {})
    table = {("", "".join(bits)): frozenset([(str(int(sum(map(int, bits)) >= 2)), "")])
             for bits in itertools.product("01", repeat=3)}
    majority.good = rating.Model("MAJ", (), [], table, [""])
    assert rating.outputs_of(majority.good, "", "X11") == {"1"}
    assert rating.outputs_of(majority.good, "", "X10") == {"X"}
    assert rating.outputs_of(buffers["BUF"].good, "", "X") == {"X"}


# circuits

def test_floating_output_fails_from_either_held_level(buffers):
    library = buffers["BUF"]
    circuit = chain()
    found = rating.failures(circuit, buffers, {"buffer_2": library.faults[(("MN", "stuck-open"),)]})
    assert found == {("Y", "0")}


def test_x_passes_through_the_next_cell(buffers):
    library = buffers["BUF"]
    found = rating.failures(chain(), buffers, {"buffer_1": library.faults[(("MP", "stuck-closed"),)]})
    assert found == {("Y", "0")}


def test_fault_in_no_instance_fails(buffers):
    with pytest.raises(RatingError, match="no instance buffer_3"):
        rating.failures(chain(), buffers, {"buffer_3": buffers["BUF"].good})


def test_hidden_fault_is_transparent(buffers):
    library = buffers["BUF"]
    assert rating.transparent(library.faults[(("MP", "stuck-open"),)], library)
    assert not rating.transparent(library.faults[(("MN", "stuck-open"),)], library)


def test_pair_in_one_cell_needs_its_simulated_model(buffers):
    with pytest.raises(RatingError, match="no simulated model of BUF"):
        rating.rate_doubles(chain(), buffers)


def test_pairs_in_two_cells_and_in_one(buffers, tmp_path):
    # the pair in one buffer fails at both vectors; across buffers the failures add up
    pair = entry(["MN", "MP"], ["stuck-open", "stuck-closed"], [], [["", "0", "1", ""], ["", "1", "0", ""]])
    write_model(tmp_path, "BUF", buffer_model([FLOATING, FIGHTING, HIDDEN]))
    (tmp_path / "pairs").mkdir()
    write_model(tmp_path / "pairs", "BUF", buffer_model([pair, entry(["MN", "MP"], ["stuck-open", "stuck-open"], [],
                                                                      BUFFER_ROWS)]))
    libraries = rating.read_libraries(tmp_path, TT, ["BUF"], tmp_path / "pairs")
    doubles = rating.rate_doubles(chain(), libraries)
    first, second = ("buffer_1", (("MN", "stuck-open"),)), ("buffer_1", (("MP", "stuck-closed"),))
    assert doubles[(first, second)] == {("Y", "0"), ("Y", "1")}
    across = (("buffer_1", (("MN", "stuck-open"),)), ("buffer_2", (("MP", "stuck-open"),)))
    assert doubles[across] == {("Y", "0")}
    # a transistor's own two faults make no pair: of a buffer's 3 faults on 2 devices, 2 pairs sit on two
    # devices of one buffer, and 3 x 3 pairs lie across the buffers
    assert len(doubles) == 2 * 2 + 9


def test_reading_near_a_limit_is_followed_and_counted_apart(tmp_path):
    # a pair whose floating Y read near VIL at 0 after held 1: the study gave that key X and the other
    # level 1 under near; the rating follows both, and counts the key near a limit, not as two answers
    rows = [["0", "0", "0", "0"], ["1", "0", "X", "X"], ["1", "0", "1", "1"], ["0", "1", "1", "1"],
            ["1", "1", "1", "1"], ["X", "0", "X", "X"], ["X", "1", "1", "1"]]
    pair = entry(["MN", "MP"], ["stuck-open", "stuck-open"], ["Y"], rows, near=[["1", "0", "1", "1"]])
    write_model(tmp_path, "BUF", buffer_model([FLOATING, FIGHTING, HIDDEN]))
    (tmp_path / "pairs").mkdir()
    write_model(tmp_path / "pairs", "BUF", buffer_model([pair]))
    library = rating.read_libraries(tmp_path, TT, ["BUF"], tmp_path / "pairs")["BUF"]
    model = library.faults[(("MN", "stuck-open"), ("MP", "stuck-open"))]
    assert model.answers("1", "0") == {("X", "X"), ("1", "1")}
    counts = rating.count_pairs(library)
    assert (counts["timed"], counts["near"], counts["state"]) == (0, 1, 1)

    # the same second level measured after another vector is a key with two answers
    measured = entry(["MN", "MP"], ["stuck-open", "stuck-open"], ["Y"], rows)
    write_model(tmp_path / "pairs", "BUF", buffer_model([measured]))
    library = rating.read_libraries(tmp_path, TT, ["BUF"], tmp_path / "pairs")["BUF"]
    counts = rating.count_pairs(library)
    assert (counts["timed"], counts["near"]) == (1, 0)


@pytest.mark.parametrize("instances, message", [
    ([Instance("buffer", "BUF", ("n",), ("Y",))], "reads n before it is driven"),
    ([Instance("buffer", "BUF", ("A",), ("A",))], "drives A, which is already driven"),
    ([Instance("buffer", "INV", ("A",), ("Y",))], "no fault model of INV"),
    ([Instance("buffer", "BUF", ("A", "A"), ("Y",))], "does not fit"),
    ([Instance("buffer", "BUF", ("A",), ("n",))], "no instance drives Y"),
])
def test_bad_circuit_fails(buffers, instances, message):
    with pytest.raises(RatingError, match=message):
        rating.check_circuit(Circuit("bad", ["A"], ["Y"], instances), buffers)


def test_best_connection_in_both_orders():
    assert rating.best_connection({"none": 10, "ABC CAB BAC": 9}) == ["ABC CAB BAC"]
    assert rating.best_connection({"none": 9, "ABC CAB BAC": 10}) == ["none"]
    assert rating.best_connection({"none": 9, "ABC CAB BAC": 9}) == ["none", "ABC CAB BAC"]


def test_voted_bit_follows_the_block():
    # block/voted_adder4.v: sum_1 (.A(y), .B(carry_in), .C(x)), sum_2 (.A(x), .B(carry_in), .C(y)),
    # sum_3 (.A(carry_in), .B(y), .C(x))
    even = {instance.name: instance for instance in rating.voted_bit(False, rating.BLOCK_CONNECTION).instances}
    assert [even[f"sum_{number}"].inputs for number in (1, 2, 3)] == [("B", "Cin", "A"), ("A", "Cin", "B"),
                                                                      ("Cin", "B", "A")]
    assert even["carry_vote"].cell == "MIN3_1" and even["carry_vote"].outputs == ("nC",)
    odd = {instance.name: instance for instance in rating.voted_bit(True, rating.BLOCK_CONNECTION).instances}
    assert odd["sum_1"].cell == "XNOR3_1" and odd["sum_1"].inputs == ("y", "nCin", "x")
    assert odd["invert_a"].cell == "INV_4" and odd["carry_vote"].outputs == ("C",)
    proposal = {instance.name: instance for instance in rating.voted_bit(False, "none", "MIN3_1").instances}
    assert proposal["sum_1"].cell == "XNOR3_1" and proposal["sum_vote"].cell == "MIN3_1"
    assert rating.voted_bit(True, "none", "MIN3_1").instances[2].cell == "XOR3_1"
    block = (ROOT / "block" / "voted_adder4.v").read_text()
    for line in ("XOR3_1 sum_1 (.A(y), .B(carry_in), .C(x)", "XOR3_1 sum_2 (.A(x), .B(carry_in), .C(y)",
                 "XOR3_1 sum_3 (.A(carry_in), .B(y), .C(x)", "MIN3_1 carry_vote"):
        assert line in block


# the committed models

def test_fault_free_models_equal_the_verilog_models(tmp_path):
    # every vector of every cell's Verilog model in iverilog, against the fault-free model at each corner
    checked = []
    for path in sorted(REPORTS.glob("*.json")):
        data = json.loads(path.read_text())
        name, inputs, outputs = data["cell"], data["inputs"], data["outputs"]
        bench = tmp_path / f"{name}_bench.v"
        vectors = ["".join(bits) for bits in itertools.product("01", repeat=len(inputs))]
        steps = "\n".join(f"    {{{', '.join(inputs)}}} = {len(inputs)}'b{vector}; #10 "
                          f"$display(\"%b %b\", {{{', '.join(inputs)}}}, {{{', '.join(outputs)}}});"
                          for vector in vectors) if inputs else f"    #10 $display(\"- %b\", {{{', '.join(outputs)}}});"
        pins = ", ".join([*(f".{pin}({pin})" for pin in inputs), *(f".{pin}({pin})" for pin in outputs)])
        bench.write_text(f"module {name}_bench;\n  reg {', '.join(inputs) or 'unused'};\n  wire {', '.join(outputs)};\n"
                         f"  {name} tested ({pins});\n  initial begin\n{steps}\n  end\nendmodule\n")
        program = tmp_path / f"{name}.vvp"
        compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(bench),
                                   str(ROOT / "verilog" / f"{name}.v")], capture_output=True, text=True)
        assert compiled.returncode == 0, compiled.stderr
        result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        verilog = dict(line.split() for line in result.stdout.splitlines() if line.strip())
        assert len(verilog) == len(vectors or ["-"]), result.stdout
        for corner in data["corners"]:
            library = rating.read_library(path, corner)
            for vector in vectors or [""]:
                assert library.function(vector) == verilog[vector or "-"], (name, corner, vector)
        checked.append(name)
    assert len(checked) == 10, checked


def test_voter_of_three_inverters_against_a_hand_count():
    # A drives three INV_1 replicas, voted by MAJ3_1. The committed tables at tt, read by hand:
    #   INV_1 (reports/faults/INV_1.md): MN stuck-open reads 3.54 V at A = 1, MN stuck-closed 0.68 V and
    #   MP stuck-open -0.17 V at A = 0, all F; MP stuck-closed reads 0.68 V at A = 1, m. One faulty replica
    #   gives the voter 011 or 100 (or X in one place), which the fault-free MAJ3_1 votes right: 0 of 12.
    #   MAJ3_1 (reports/faults/MAJ3_1.md) sees only 000 (A = 1) and 111 (A = 0): MN6 stuck-open reads
    #   3.54 V F at 000, MN6 stuck-closed 0.68 V F at 111, MP6 stuck-open -0.19 V F at 111, and every other
    #   fault reads c or m in both columns: 3 of 24.
    # So 3 of the 36 single faults fail. Of the 48 pairs in two replicas, those whose faults both fail at
    # one level of A fail: MN stuck-open with itself at A = 1, and MN stuck-closed or MP stuck-open with
    # either at A = 0, 1 + 4 a pair of replicas, 15 in all.
    libraries = rating.read_libraries(REPORTS, TT, ["INV_1", "MAJ3_1"])
    replicas = [Instance(f"inverter_{number}", "INV_1", ("A",), (f"a{number}",)) for number in (1, 2, 3)]
    circuit = Circuit("voter", ["A"], ["Y"], [*replicas, Instance("vote", "MAJ3_1", ("a1", "a2", "a3"), ("Y",))])
    singles = rating.rate_singles(circuit, libraries)
    assert len(singles) == 36
    assert {fault for fault, found in singles.items() if found} == {
        ("vote", (("MN6", "stuck-open"),)), ("vote", (("MN6", "stuck-closed"),)), ("vote", (("MP6", "stuck-open"),))}
    inverter = libraries["INV_1"].faults
    failing = sum(bool(rating.failures(circuit, libraries, {first: inverter[one], second: inverter[other]}))
                  for first, second in itertools.combinations([item.name for item in replicas], 2)
                  for one in inverter for other in inverter)
    assert failing == 15


# what make faults built

def built_libraries(built, cells):
    folder = built / "faults"
    for name in cells:
        assert (folder / "pairs" / f"{name}.json").is_file(), f"no {folder / 'pairs' / name}.json; run make faults"
    return rating.read_libraries(folder, TT, cells, folder / "pairs")


@pytest.mark.built
def test_maj3_pair_of_closed_stack_devices_is_simulated(built):
    # R75: MN1 (gate A) and MN2 (gate B) are the series pull-down of XB. Both stuck closed at 000, the stack
    # fights all five pull-up devices: the pair's own transistor-level copy holds XB at a degraded high level
    # and the output inverter keeps X at 0. At 001 only MP1 and MP2 pull up, the stack wins and X reads 1,
    # though each fault alone reads 0 there; MN1 alone fails only at 010 and MN2 alone only at 100
    libraries = built_libraries(built, ["MAJ3_1"])
    library = libraries["MAJ3_1"]
    pair = library.faults[(("MN1", "stuck-closed"), ("MN2", "stuck-closed"))]
    assert rating.failing_vectors(pair, library) == {"001", "010", "100"}
    assert rating.failing_vectors(library.faults[(("MN1", "stuck-closed"),)], library) == {"010"}
    assert rating.failing_vectors(library.faults[(("MN2", "stuck-closed"),)], library) == {"100"}

    # the transistor-level readings at 000 and at 001: no node of the pair can float, so its deck holds each
    # vector once after 111
    assert pair.state == []
    vectors = walk(3, set())
    [table] = (built / "faults" / "pairs" / "run" / TT / "MAJ3_1").glob("*/mn1_closed__mn2_closed.txt")
    rows = [[float(word) for word in line.split()] for line in table.read_text().splitlines()[1:]]
    for vector, low, high in ((0, 1.7, 2.9), (1, 0.0, 1.1)):
        index = vectors.index(vector, 1)
        x, xb = rows[index + 1][1:]
        assert low < xb < high, (vector, xb)
        assert (x < 0.33) if vector == 0 else (x > 3.0), (vector, x)

    # the combination takes the pair from its own model: in a lone MAJ3_1 it fails at 001, which the two
    # single models together never give
    alone = Circuit("majority", ["A", "B", "C"], ["X"], [Instance("vote", "MAJ3_1", ("A", "B", "C"), ("X",))])
    doubles = rating.rate_doubles(alone, libraries)
    key = (("vote", (("MN1", "stuck-closed"),)), ("vote", (("MN2", "stuck-closed"),)))
    assert doubles[key] == {("X", "001"), ("X", "010"), ("X", "100")}


@pytest.mark.parametrize("odd, sum_voter", [(False, "MAJ3_1"), (True, "MAJ3_1"), (False, "MIN3_1"), (True, "MIN3_1")])
def test_fault_free_bits_add(odd, sum_voter):
    # every connection of each bit, fault-free, against A + B + carry in; an odd bit takes and gives the
    # carry inverted
    libraries = rating.read_libraries(REPORTS, TT, ["INV_4", "XOR3_1", "XNOR3_1", "MAJ3_1", "MIN3_1"])
    for connection in rating.CONNECTIONS:
        circuit = rating.voted_bit(odd, connection, sum_voter)
        levels = rating.fault_free_levels(circuit, libraries)
        for vector, nets in levels.items():
            a, b, carry = (int(bit) for bit in vector)
            carry = 1 - carry if odd else carry
            total = a + b + carry
            assert nets["S"] == str(total % 2), (circuit.name, vector)
            assert nets["C" if odd else "nC"] == str(total // 2 if odd else 1 - total // 2), (circuit.name, vector)
    adder = rating.figure5_adder()
    for vector, nets in rating.fault_free_levels(adder, libraries).items():
        total = sum(int(bit) for bit in vector)
        assert [nets[net] for net in adder.outputs] == [str(total % 2), str(1 - total % 2), str(total // 2),
                                                         str(1 - total // 2)]


def test_command_fails_on_missing_settings_models_and_pairs(tmp_path, capsys):
    assert rating.main(["--settings", str(tmp_path / "none.toml"), "--faults", str(tmp_path)]) == 1
    assert f"{tmp_path / 'none.toml'}: no such settings file" in capsys.readouterr().err
    settings = tmp_path / "faults.toml"
    text = (ROOT / "template" / "faults.toml").read_text()
    settings.write_text(text.replace('"INV_4"]', "]"))
    assert rating.main(["--settings", str(settings), "--faults", str(tmp_path)]) == 1
    assert "the voted bit's INV_4 has no pairs" in capsys.readouterr().err
    settings.write_text(text)
    assert rating.main(["--settings", str(settings), "--faults", str(tmp_path)]) == 1
    assert f"{tmp_path / 'MAJ3_1.json'}: no such fault model" in capsys.readouterr().err
