"""Transistor fault study tests."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from support import CASES, CELLS, ROOT, RULES, TEMPLATE, TT, kit_startup, write_netlist
from thickcell.layout.rules import load_rules
from thickcell.layout.template import load_template
from thickcell.studies import faults
from thickcell.studies.faults import CLOSED, OPEN, FaultError, Transistor
from thickcell.views.characterise import logic_cells
from thickcell.views.devicemodels import trim

STUDY = faults.load_study(ROOT / "template" / "faults.toml", ROOT / "template" / "characterise.toml")


def test_sequence_holds_every_ordered_pair():
    for inputs, length in ((3, 66), (2, 18), (1, 6), (0, 3)):
        vectors = faults.vector_sequence(inputs)
        assert len(vectors) == length
        pairs = set(zip(vectors[1:], vectors[2:])) | {(vectors[0], vectors[1])}
        assert pairs == {(first, second) for first in range(2 ** inputs) for second in range(2 ** inputs)}


def test_vector_label_puts_the_first_input_first():
    assert faults.vector_label(6, ["A", "B", "C"]) == "110"
    assert faults.bits(6, ["A", "B", "C"]) == {"A": 1, "B": 1, "C": 0}
    assert faults.vector_label(0, []) == "-"


# classes, just past each limit

@pytest.mark.parametrize("volts, expected, kind", [
    (2.97, 1, "correct"), (2.9699, 1, "masked"), (1.70, 1, "masked"), (1.6999, 1, "faulty"), (0.2, 1, "faulty"),
    (0.33, 0, "correct"), (0.3301, 0, "masked"), (1.10, 0, "masked"), (1.1001, 0, "faulty"), (3.3, 0, "faulty"),
])
def test_classes_at_their_limits(volts, expected, kind):
    assert faults.judge(volts, expected, 3.3, 1.10, 1.70, 10) == kind


def test_levels_at_their_limits():
    assert [faults.level(volts, 1.1, 1.7) for volts in (1.1, 1.1001, 1.6999, 1.7)] == ["0", "X", "X", "1"]


def test_worse_reading_in_both_orders():
    masked, faulty = ("masked", 0.9, {}), ("faulty", 0.1, {})
    assert faults.worse(masked, faulty) is faulty and faults.worse(faulty, masked) is faulty
    near, far = ("masked", 0.4, {}), ("masked", 0.8, {})
    assert faults.worse(near, far) is far and faults.worse(far, near) is far


# unity-gain points, against the roots of a curve worked by hand

def test_unity_gain_of_a_tanh_curve():
    # Y = 1.65 (1 - tanh(4 (X - 1.4))) has slope -6.6 sech^2(4 (X - 1.4)), which is -1 where
    # cosh(4 (X - 1.4)) = sqrt(6.6) = 2.5690, that is 4 (X - 1.4) = -+ ln(2.5690 + sqrt(5.6)) = -+ 1.5965,
    # at X = 1.4 -+ 0.3991
    inputs = [index * 0.001 for index in range(3301)]
    outputs = [1.65 * (1 - math.tanh(4 * (value - 1.4))) for value in inputs]
    low, high = faults.unity_gain(inputs, outputs)
    assert low == pytest.approx(1.0009, abs=2e-4)
    assert high == pytest.approx(1.7991, abs=2e-4)


def test_unity_gain_takes_the_outer_crossings_in_both_orders():
    # two dips below -1, the narrow one first and then the wide one first: VIL is always where the first
    # dip starts and VIH where the last one ends, at 0.5 + 1/3 and 4.5 + 2/3
    narrow_first = [10.0, 9.5, 7.5, 7.0, 5.0, 3.0, 2.5]
    wide_first = [10.0, 9.5, 7.5, 5.5, 5.0, 3.0, 2.5]
    for outputs in (narrow_first, wide_first):
        low, high = faults.unity_gain([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0], outputs)
        assert low == pytest.approx(0.5 + 1 / 3) and high == pytest.approx(4.5 + 2 / 3)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 1.0, 2.0, 3.0], [3.0, 2.9, 2.8, 2.7]),
    ([0.0, 1.0, 1.0, 3.0], [3.0, 2.0, 1.0, 0.0]),
    ([0.0, 1.0], [3.0, 0.0]),
])
def test_unity_gain_of_a_bad_curve_fails(inputs, outputs):
    with pytest.raises(FaultError):
        faults.unity_gain(inputs, outputs)


# floating nets

def transistor(name, drain, gate, source, polarity):
    model = f"sky130_fd_pr__{polarity}fet_g5v0d10v5"
    return Transistor(0, name, drain, gate, source, "VSS" if polarity == "n" else "VDD", model, 1.0)


INVERTER = [transistor("X0", "Y", "A", "VSS", "n"), transistor("X1", "Y", "A", "VDD", "p")]


def test_inverter_output_floats_only_with_its_device_off():
    open_p = [INVERTER[0], transistor("X1", "Y", "VDD", "VDD", "p")]
    levels = {"a": "0", "vdd": "1", "vss": "0", "y": "0"}
    assert faults.floating(open_p, levels, ["VDD", "VSS", "A"]) == {"y"}
    assert faults.floating(INVERTER, levels, ["VDD", "VSS", "A"]) == set()
    assert faults.floating(open_p, {**levels, "a": "1"}, ["VDD", "VSS", "A"]) == set()


def test_gate_on_its_own_rail_is_off_and_a_diode_conducts():
    open_n = [transistor("X0", "VSS", "VSS", "Y", "n")]
    assert faults.floating(open_n, {"vss": "0", "y": "1"}, ["VDD", "VSS"]) == {"y"}
    diode = [transistor("X0", "NG", "NG", "VSS", "n")]
    assert faults.floating(diode, {"vss": "0", "ng": "0"}, ["VDD", "VSS"]) == set()


def test_gate_between_levels_conducts():
    assert faults.floating([transistor("X0", "Y", "G", "VSS", "n")], {"g": "X", "vss": "0"}, ["VSS"]) == set()


def test_gate_with_no_level_fails():
    with pytest.raises(FaultError, match="no level"):
        faults.floating([transistor("X0", "Y", "G", "VSS", "n")], {"vss": "0"}, ["VSS"])


# extracted netlists, matching and faulty copies

INV_4_EXTRACTED = """* INV_4, extracted by Magic
.subckt INV_4 A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.74 l=0.5
X1 VDD A Y VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1.12 l=0.5
X2 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1.12 l=0.5
X3 VSS A Y VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.74 l=0.5
X4 VDD A Y VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1.12 l=0.5
X5 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.74 l=0.5
X6 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1.12 l=0.5
X7 VSS A Y VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.74 l=0.5
Cw0 A Y 1e-16
.ends INV_4
"""


@pytest.fixture(scope="module")
def inv4(template, rules):
    return logic_cells(["INV_4"], CELLS, template, rules)[0]



def test_parallel_fingers_pair_in_netlist_order(tmp_path, inv4, rules):
    extracted = faults.read_extracted(inv4, write_netlist(tmp_path, INV_4_EXTRACTED, "INV_4.spice"))
    matched = faults.match(inv4, rules, extracted)
    assert {name: item.name for name, item in matched.items()} == {
        "MN1": "X0", "MN2": "X3", "MN3": "X5", "MN4": "X7", "MP1": "X1", "MP2": "X2", "MP3": "X4", "MP4": "X6"}
    assert len(faults.faults_of(matched)) == 17


def test_transistor_with_no_schematic_twin_fails(tmp_path, inv4, rules):
    text = INV_4_EXTRACTED.replace("X7 VSS A Y VSS", "X7 VSS Y A VSS")
    extracted = faults.read_extracted(inv4, write_netlist(tmp_path, text, "INV_4.spice"))
    with pytest.raises(FaultError, match="INV_4.spice has no transistor for MN4"):
        faults.match(inv4, rules, extracted)


def test_extra_transistor_fails(tmp_path, inv4, rules):
    text = INV_4_EXTRACTED.replace("Cw0", "X8 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.74 l=0.5\nCw0")
    extracted = faults.read_extracted(inv4, write_netlist(tmp_path, text, "INV_4.spice"))
    with pytest.raises(FaultError, match="X8"):
        faults.match(inv4, rules, extracted)


@pytest.mark.parametrize("text, message", [
    (INV_4_EXTRACTED.replace(" w=0.74", "", 1), "no width"),
    (INV_4_EXTRACTED.replace("Cw0 A Y 1e-16", "X9 A Y INV_1"), "no transistor"),
    (INV_4_EXTRACTED.replace(".ends INV_4\n", ""), "no .ends"),
    (INV_4_EXTRACTED.replace("Cw0 A Y 1e-16", "+ m=2"), "continued line"),
    (INV_4_EXTRACTED.replace(".subckt INV_4 A Y", ".subckt INV_4 Y A"), "no .subckt INV_4"),
])
def test_garbled_extracted_netlist_fails_with_its_path(tmp_path, inv4, text, message):
    path = write_netlist(tmp_path, text, "INV_4.spice")
    with pytest.raises(FaultError, match=message) as error:
        faults.read_extracted(inv4, path)
    assert str(path) in str(error.value)


def test_missing_extracted_netlist_fails_with_its_path(tmp_path, inv4):
    with pytest.raises(FaultError, match=str(tmp_path / "INV_4.spice")):
        faults.read_extracted(inv4, tmp_path / "INV_4.spice")


def test_fault_naming_a_device_that_does_not_exist(tmp_path, inv4, rules):
    extracted = faults.read_extracted(inv4, write_netlist(tmp_path, INV_4_EXTRACTED, "INV_4.spice"))
    matched = faults.match(inv4, rules, extracted)
    with pytest.raises(FaultError, match="no device MN9"):
        faults.fault(matched, "MN9", OPEN)
    with pytest.raises(FaultError, match="no fault kind"):
        faults.fault(matched, "MN1", "stuck-at-1")


@pytest.mark.parametrize("device, kind, rail", [
    ("MN2", OPEN, "VSS"), ("MN2", CLOSED, "VDD"), ("MP3", OPEN, "VDD"), ("MP3", CLOSED, "VSS")])
def test_faulty_copy_ties_only_that_gate_to_its_rail(tmp_path, inv4, rules, device, kind, rail):
    extracted = faults.read_extracted(inv4, write_netlist(tmp_path, INV_4_EXTRACTED, "INV_4.spice"))
    matched = faults.match(inv4, rules, extracted)
    name, text = faults.faulty_copy(inv4, extracted, faults.fault(matched, device, kind))
    assert name == f"INV_4__{device.lower()}_{'open' if kind == OPEN else 'closed'}"
    lines = text.splitlines()
    assert lines[0] == f".subckt {name} A Y VDD VSS" and lines[-1] == f".ends {name}"
    changed = [line for line in lines[1:-1] if line not in extracted.body]
    target = matched[device]
    assert changed == [f"{target.name} {target.drain} {rail} {target.source} {target.body} {target.model} "
                       f"ad=0.1 pd=1 as=0.1 ps=1 w={target.width:g} l=0.5"]


# pairs of faults

def test_pairs_leave_out_a_transistors_own_two_faults(tmp_path, inv4, rules):
    extracted = faults.read_extracted(inv4, write_netlist(tmp_path, INV_4_EXTRACTED, "INV_4.spice"))
    matched = faults.match(inv4, rules, extracted)
    pairs = faults.pairs_of(matched)
    assert len(pairs) == 16 * 15 // 2 - 8
    assert all(pair.first.device != pair.second.device for pair in pairs)
    assert pairs[0].label == "MN1 stuck-open + MN2 stuck-open" and pairs[0].tag == "mn1_open__mn2_open"


def test_faulty_copy_of_a_pair_ties_both_gates(tmp_path, inv4, rules):
    extracted = faults.read_extracted(inv4, write_netlist(tmp_path, INV_4_EXTRACTED, "INV_4.spice"))
    matched = faults.match(inv4, rules, extracted)
    pair = faults.Pair(faults.fault(matched, "MN1", CLOSED), faults.fault(matched, "MP4", CLOSED))
    name, text = faults.faulty_copy(inv4, extracted, pair)
    assert name == "INV_4__mn1_closed__mp4_closed"
    changed = [line.split()[:3] for line in text.splitlines()[1:-1] if line not in extracted.body]
    assert changed == [["X0", "Y", "VDD"], ["X6", "Y", "VSS"]]


def test_decks_hold_a_few_copies_and_a_fault_free_one(tmp_path, inv4, rules):
    extracted = faults.read_extracted(inv4, write_netlist(tmp_path, INV_4_EXTRACTED, "INV_4.spice"))
    matched = faults.match(inv4, rules, extracted)
    runs = faults.plan_runs([inv4], {"INV_4": extracted}, {"INV_4": matched}, TT, STUDY, tmp_path)
    assert [len(run.faults) - 1 for run in runs] == [12, 4]
    assert all(run.faults[0].kind == faults.NONE and run.sweep is None for run in runs)
    assert [run.folder.name for run in runs] == ["001", "002"]
    pairs = faults.plan_runs([inv4], {"INV_4": extracted}, {"INV_4": matched}, TT, STUDY, tmp_path, pairs=True)
    assert sum(len(run.faults) - 1 for run in pairs) == 112 and all(run.pairs for run in pairs)


# settings

SETTINGS = (ROOT / "template" / "faults.toml").read_text()


def setting(key, value):
    """The committed settings with the first line of one key changed."""
    return re.sub(rf"^{key} = .*$", f"{key} = {value}", SETTINGS, count=1, flags=re.M)


@pytest.mark.parametrize("text, message", [
    ("", "cannot read"),
    (setting("corners", "[]"), "names no corner"),
    (setting("delay_ns", "4.95"), "inside its vector"),
    (setting("load_pf", "0"), "above zero"),
    (setting("copies", "0"), "at least one faulty copy"),
    (SETTINGS.replace('corners = ["tt_025C_3v30"]\n', 'corners = ["nocorner"]\n'), "pairs' corners"),
    (SETTINGS.split("[pairs]")[0], "cannot read"),
    ("[faults\n", "cannot read"),
    (setting("step_ns", "5.01"), "vector's length"),
    (setting("converged_mv", "0"), "above zero"),
    (setting("spread_v", "1.0"), "from 0 to 1 V"),
    (setting("spread_v", "-0.01"), "from 0 to 1 V"),
    (setting("reltol", "0"), "option name with a value above zero"),
    (SETTINGS.replace("reltol = ", "RELTOL = "), "option name"),
    (SETTINGS.replace("[options]", "[choices]"), "cannot read"),
])
def test_garbled_settings_fail(tmp_path, text, message):
    path = tmp_path / "faults.toml"
    path.write_text(text)
    with pytest.raises(FaultError, match=message):
        faults.load_study(path, ROOT / "template" / "characterise.toml")


def test_missing_settings_fail_with_their_path(tmp_path):
    with pytest.raises(FaultError, match=str(tmp_path / "none.toml")):
        faults.load_study(tmp_path / "none.toml", ROOT / "template" / "characterise.toml")


# tables that ngspice writes

def test_table_is_read(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time v(good_y) v(xgood.n1)\n 0.0 3.3 0.0\n 5e-09 0.0 1.0\n")
    assert faults.read_table(path, ["v(good_y)", "v(xgood.n1)"], rows=2) == [[0.0, 3.3, 0.0], [5e-9, 0.0, 1.0]]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(good_y)\n 0.0 3.3\n", "columns"),
    (" time v(good_y) v(xgood.n1)\n 0.0 3.3 nan\n", ":2: cannot read"),
    (" time v(good_y) v(xgood.n1)\n 0.0 3.3\n", ":2: cannot read"),
    (" time v(good_y) v(xgood.n1)\n 0.0 3.3 0.0\n", "1 rows, not 2"),
])
def test_garbled_table_fails_with_its_path(tmp_path, text, message):
    path = tmp_path / "good.txt"
    path.write_text(text)
    with pytest.raises(FaultError, match=message) as error:
        faults.read_table(path, ["v(good_y)", "v(xgood.n1)"], rows=2)
    assert str(path) in str(error.value)


def test_missing_table_fails_with_its_path(tmp_path):
    with pytest.raises(FaultError, match=f"{tmp_path / 'good.txt'}: ngspice wrote no table"):
        faults.read_table(tmp_path / "good.txt", ["v(good_y)"])


# the model of a fault, from samples made up to the shape of XOR3_1's MN4 stuck open

class MadeCell:
    """Y = A ^ B, whose inner node N is pulled low when A is high and high when B is low, so it floats at 01."""
    name, inputs, outputs = "MADE", ["A", "B"], ["Y"]
    function = {"Y": lambda values: values["A"] ^ values["B"]}


def made_run(outputs, inner, vectors):
    extracted = faults.Extracted(Path("made.spice"), ["A", "B", "Y", "VDD", "VSS"], [], [
        transistor("X0", "n", "A", "VSS", "n"), transistor("X1", "n", "B", "VDD", "p")])
    samples = [{"Y": out, "n": node} for out, node in zip(outputs, inner)]
    run = faults.Run(MadeCell(), TT, extracted, [faults.Fault("", faults.NONE)], ["Y", "n"], vectors, Path("made"))
    run.samples["good"] = samples
    return run


def made_result(run):
    return faults.analyse(run, run.faults[0], 1.1, 1.7, 10)


def test_output_that_follows_a_floating_inner_node_is_kept_apart():
    # 01 leaves N floating: after 00 it holds 1 and Y reads 0, after 11 it holds 0 and Y reads 3.3
    result = made_result(made_run([0.0, 0.0, 0.0, 3.3], [3.3, 3.3, 0.0, 0.0], [0, 1, 3, 1]))
    assert result["state"] == ["n"]
    assert result["table"][("1", "01")] == {((("Y", "0"),), "1"): ["00"]}
    assert result["table"][("0", "01")] == {((("Y", "1"),), "0"): ["11"]}
    assert result["conflicts"] == []
    assert result["keeps_state"] and result["failing"]
    entry = result["vectors"]["01"]
    assert entry["keeps_state"] and entry["worst"][0] == "faulty"


def test_one_key_with_two_answers_is_a_conflict():
    result = made_result(made_run([0.0, 3.3, 0.0, 0.4], [3.3] * 4, [0, 1, 0, 1]))
    assert result["conflicts"] == [("1", "01")]
    assert sorted(result["table"][("1", "01")].values()) == [["00"], ["00"]]


def test_worst_reading_of_a_vector_in_both_orders():
    for outputs in ([0.0, 3.3, 0.0, 2.5], [0.0, 2.5, 0.0, 3.3]):
        entry = made_result(made_run(outputs, [3.3] * 4, [0, 1, 0, 1]))["vectors"]["01"]
        assert entry["worst"][0] == "masked" and entry["worst"][2] == {"Y": 2.5}
        assert not entry["keeps_state"]


def test_fault_free_cell_that_reads_wrong_fails():
    run = made_run([0.0, 3.3, 0.0, 0.5], [3.3] * 4, [0, 1, 0, 1])
    with pytest.raises(FaultError, match="fault-free cell reads 0.500 V at 01 after 00"):
        faults.check_fault_free(run, made_result(run))


def test_counts_of_a_cell():
    run = made_run([0.0, 0.0, 0.0, 3.3], [3.3, 3.3, 0.0, 0.0], [0, 1, 3, 1])
    good = made_result(run)
    bad = dict(good, fault=faults.Fault("X0", OPEN, "VSS", run.extracted.transistors[0]))
    assert faults.counts([good, bad]) == {"transistors": 0, "faults": 1, "masked": 0, "correct": 0, "failing": 1,
                                          "state": 1, "timed": 0, "near": 0}


# readings near a limit, from an inverter made up with its p device stuck open, so that Y floats at A = 0

class MadeInverter:
    name, inputs, outputs = "MADEINV", ["A"], ["Y"]
    function = {"Y": lambda values: 1 - values["A"]}


def open_inverter(outputs, vectors):
    extracted = faults.Extracted(Path("made.spice"), ["A", "Y", "VDD", "VSS"], [], [
        transistor("X0", "Y", "A", "VSS", "n"), transistor("X1", "Y", "VDD", "VDD", "p")])
    run = faults.Run(MadeInverter(), TT, extracted, [faults.Fault("", faults.NONE)], ["Y"], vectors, Path("made"))
    run.samples["good"] = [{"Y": volts} for volts in outputs]
    return run


def near_result(outputs, vectors=(1, 0, 1, 1)):
    return faults.analyse(open_inverter(outputs, list(vectors)), faults.Fault("", faults.NONE), 1.1, 1.7, 10, 0.1)


@pytest.mark.parametrize("volts, levels", [
    (1.01, ["0", "X"]), (0.9899, ["0"]), (1.19, ["0", "X"]), (1.2101, ["X"]),
    (1.61, ["X", "1"]), (1.5899, ["X"]), (1.79, ["X", "1"]), (1.8101, ["1"]),
])
def test_near_levels_at_their_limits(volts, levels):
    assert faults.near_levels(volts, 1.1, 1.7, 0.1) == levels


@pytest.mark.parametrize("volts, expected, near", [
    (2.88, 1, True), (2.8699, 1, False), (3.06, 1, True), (3.0701, 1, False),
    (0.42, 0, True), (0.4301, 0, False), (0.24, 0, True), (0.2299, 0, False),
])
def test_near_band_edge_at_its_limits(volts, expected, near):
    assert faults.near_limit(volts, expected, 3.3, 1.1, 1.7, 10, 0.1) == near


def test_floating_output_near_vil_gets_both_levels():
    # at A = 0 after A = 1, Y floats and reads 1.19 V, X but within 0.1 V of VIL, so the key (held 0,
    # vector 0) also answers 0, with 0 held after
    result = near_result([0.0, 1.19, 0.0, 0.0])
    assert result["state"] == ["Y"]
    assert result["table"][("0", "0")] == {((("Y", "X"),), "X"): ["1"]}
    assert result["others"] == {("0", "0"): {((("Y", "0"),), "0"): ["1"]}}
    assert result["vectors"]["0"]["near"]


def test_floating_output_just_past_the_spread_gets_one_level():
    result = near_result([0.0, 1.2101, 0.0, 0.0])
    assert result["others"] == {} and not result["vectors"]["0"]["near"]


def test_floating_output_near_vih_gets_both_levels():
    result = near_result([0.0, 1.79, 0.0, 0.0])
    assert result["others"] == {("0", "0"): {((("Y", "X"),), "X"): ["1"]}}


def test_driven_output_near_vil_is_not_marked():
    # Y is driven low at A = 1, so its reading does not follow the vectors before
    result = near_result([0.0, 3.3, 1.05, 0.0])
    assert result["others"] == {} and not result["vectors"]["1"]["near"]


def test_floating_output_near_the_band_edge_is_marked_with_one_level():
    result = near_result([0.0, 2.90, 0.0, 0.0])
    assert result["vectors"]["0"]["near"] and result["others"] == {}


def test_model_lists_the_other_level_as_a_row_and_under_near():
    result = near_result([0.0, 1.19, 0.0, 0.0])
    result.update(band=10, reference="INV_1", spread=0.1)
    [line] = [line for line in faults.model(MadeInverter(), {"tt": (TT, 1.1, 1.7, [result])}).splitlines()
              if '"table"' in line]
    entry = json.loads(line.strip().rstrip(","))
    assert ["0", "0", "X", "X", ["1"]] in entry["table"] and ["0", "0", "0", "0", ["1"]] in entry["table"]
    assert entry["near"] == [["0", "0", "0", "0"]]


# charge from further back, from a NAND2 pull-down made up with both pull-ups stuck open

class MadeNand:
    name, inputs, outputs = "MADENAND", ["A", "B"], ["Y"]
    function = {"Y": lambda values: 1 - (values["A"] & values["B"])}


def test_stack_net_that_floats_twice_running_is_carried():
    # M floats at 00, and at 10 it joins the floating Y through the A device, so Y at 10 after 00 reads
    # charge that M kept from before 00; after 11 M was driven low, so nothing is carried
    extracted = faults.Extracted(Path("made.spice"), ["A", "B", "Y", "VDD", "VSS"], [], [
        transistor("X0", "Y", "A", "M", "n"), transistor("X1", "M", "B", "VSS", "n"),
        transistor("X2", "Y", "VDD", "VDD", "p"), transistor("X3", "Y", "VDD", "VDD", "p")])
    vectors = [3, 0, 2, 3, 2]
    run = faults.Run(MadeNand(), TT, extracted, [faults.Fault("", faults.NONE)], ["Y"], vectors, Path("made"))
    run.samples["good"] = [{"Y": volts} for volts in (0.0, 0.0, 0.0, 0.0, 0.0)]
    result = faults.analyse(run, run.faults[0], 1.1, 1.7, 10, 0.1)
    assert result["carried"] == {"m": {"10"}}


# the walk of a pair's floating vectors

@pytest.mark.parametrize("floating", [set(), {0}, {3, 5}, {0, 1, 2, 3}, {1, 2, 3, 4, 5, 6, 7}, set(range(8))])
def test_walk_enters_each_floating_vector_from_every_vector(floating):
    vectors = faults.walk(3, floating)
    transitions = list(zip(vectors, vectors[1:]))
    assert {(before, after) for before in range(8) for after in floating} <= set(transitions)
    assert set(vectors[1:]) == set(range(8))
    if floating and len(floating) < 8:
        assert len(transitions) == 16 * len(floating) - len(floating) ** 2
        assert vectors[0] not in floating
    if not floating:
        assert vectors == [7, 0, 1, 2, 3, 4, 5, 6, 7]
    if len(floating) == 8:
        assert vectors == faults.vector_sequence(3)


def test_walk_of_a_cell_with_one_input():
    assert faults.walk(1, {0}) == [1, 0, 0, 1]


INV_1_EXTRACTED = """* INV_1, extracted by Magic
.subckt INV_1 A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.74 l=0.5
X1 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1.12 l=0.5
.ends INV_1
"""


def test_floating_vectors_of_an_inverter(tmp_path, rules, template):
    [cell] = logic_cells(["INV_1"], CELLS, template, rules)
    extracted = faults.read_extracted(cell, write_netlist(tmp_path, INV_1_EXTRACTED, "INV_1.spice"))
    matched = faults.match(cell, rules, extracted)
    assert faults.floating_vectors(cell, extracted, faults.fault(matched, "MP", OPEN)) == {0}
    assert faults.floating_vectors(cell, extracted, faults.fault(matched, "MN", OPEN)) == {1}
    assert faults.floating_vectors(cell, extracted, faults.fault(matched, "MN", CLOSED)) == set()
    fighting = faults.Pair(faults.fault(matched, "MN", CLOSED), faults.fault(matched, "MP", OPEN))
    assert faults.floating_vectors(cell, extracted, fighting) == set()
    both = faults.Pair(faults.fault(matched, "MN", OPEN), faults.fault(matched, "MP", OPEN))
    assert faults.floating_vectors(cell, extracted, both) == {0, 1}


def test_pairs_run_their_own_walks_in_decks_by_length(tmp_path, rules, template):
    # MIN3_1's pairs: a deck's fault-free copy takes its longest walk, and its shorter walks are kept per copy
    [cell] = logic_cells(["MIN3_1"], CELLS, template, rules)
    extracted = faults.read_extracted(cell, CASES / "faults" / "matching" / "MIN3_1.spice")
    matched = faults.match(cell, rules, extracted)
    runs = faults.plan_runs([cell], {"MIN3_1": extracted}, {"MIN3_1": matched}, TT, STUDY, tmp_path, pairs=True)
    lengths = [len(run.vectors) for run in runs]
    assert lengths == sorted(lengths) and lengths[0] == 9 and lengths[-1] < 66
    assert sum(len(run.faults) - 1 for run in runs) == 180
    for run in runs:
        for case in run.faults[1:]:
            own = faults.walk(3, faults.floating_vectors(cell, extracted, case))
            assert run.sequence(case) == own and len(own) <= len(run.vectors)
    mixed = next(run for run in runs if run.sequences)
    deck = faults.write_deck(mixed, STUDY)
    assert len({tuple(mixed.sequence(case)) for case in mixed.faults}) == len(re.findall(r"^vin\d+_a ", deck, re.M))


# convergence: the study's readings beside a finer run's

def inverter_pair(coarse, fine, vectors=(1, 0, 1, 1)):
    return [open_inverter(coarse, list(vectors))], [open_inverter(fine, list(vectors))]


@pytest.mark.parametrize("fine, converged", [(3.01, True), (3.0101, False)])
def test_readings_just_past_the_limit(fine, converged):
    coarse, finer = inverter_pair([0.0, 3.0, 0.0, 0.0], [0.0, fine, 0.0, 0.0])
    comparison = faults.compare_runs(coarse, finer, 1.1, 1.7, STUDY)
    assert comparison["readings"] == 3 and comparison["moved"] == []
    assert comparison["worst"]["vector"] == "0" and comparison["worst"]["previous"] == "1"
    assert faults.converged(comparison, STUDY) == converged


def test_largest_difference_in_both_orders():
    for coarse, fine in (([0.0, 3.0, 0.005, 0.0], [0.0, 3.008, 0.0, 0.0]),
                         ([0.0, 3.008, 0.0, 0.0], [0.0, 3.0, 0.005, 0.0])):
        comparison = faults.compare_runs(*inverter_pair(coarse, fine), 1.1, 1.7, STUDY)
        assert comparison["worst"]["vector"] == "0"
        assert comparison["worst"]["difference"] == pytest.approx(0.008)


def test_output_whose_class_moves_within_the_limit_is_not_converged():
    # at A = 1 Y should read 0: 1.099 V is masked, 1.101 V is between VIL and VIH, so faulty
    comparison = faults.compare_runs(*inverter_pair([0.0, 3.3, 1.099, 0.0], [0.0, 3.3, 1.101, 0.0]),
                                     1.1, 1.7, STUDY)
    assert [item["classes"] for item in comparison["moved"]] == [["masked", "faulty"]]
    assert not faults.converged(comparison, STUDY)


def test_inner_node_whose_level_moves_is_not_converged():
    coarse = made_run([0.0, 3.3, 0.0, 3.3], [3.3, 1.099, 0.0, 0.0], [0, 1, 3, 1])
    fine = made_run([0.0, 3.3, 0.0, 3.3], [3.3, 1.101, 0.0, 0.0], [0, 1, 3, 1])
    comparison = faults.compare_runs([coarse], [fine], 1.1, 1.7, STUDY)
    assert [(item["node"], item["classes"]) for item in comparison["moved"]] == [("n", ["0", "X"])]


def test_decks_that_differ_in_number_or_length_fail():
    coarse, fine = inverter_pair([0.0, 3.0, 0.0, 0.0], [0.0, 3.0, 0.0, 0.0])
    with pytest.raises(FaultError, match="1 decks to compare with 0"):
        faults.compare_runs(coarse, [], 1.1, 1.7, STUDY)
    fine[0].samples["good"] = fine[0].samples["good"][:3]
    with pytest.raises(FaultError, match="not one reading a vector"):
        faults.compare_runs(coarse, fine, 1.1, 1.7, STUDY)


def test_finer_and_tighter_settings():
    assert faults.finer(STUDY).step_ns == pytest.approx(STUDY.step_ns / 10)
    assert faults.finer(STUDY).options == STUDY.options
    assert faults.tighter(STUDY).options == {name: value / 10 for name, value in STUDY.options.items()}
    assert faults.tighter(STUDY).step_ns == STUDY.step_ns


def test_convergence_report_names_the_study_settings():
    # the committed report must be made again whenever the study's step, tolerances or models change
    path = ROOT / "reports" / "faults_convergence.md"
    assert path.is_file(), f"no {path}; run make convergence"
    named = faults.read_settings(path)
    assert named["largest time step"] == f"{STUDY.step_ns:g} ns"
    assert named["options"] == faults.option_text(STUDY)
    assert named["models"] == f"{STUDY.model_file}, section {TT.process}"
    assert named["limit"] == f"{STUDY.converged_mv:g} mV and the same class"
    assert "Converged: every reading keeps its class" in path.read_text()


def test_settings_of_a_report_that_names_none_are_empty(tmp_path):
    path = tmp_path / "faults_convergence.md"
    path.write_text("# Fault study convergence\n\n| setting | value |\n|---|---|\n")
    assert faults.read_settings(path) == {}


# one cell really simulated

@pytest.fixture(scope="module")
def inv1_run(extracted_inv1, cells, rules, tmp_path_factory):
    cell = cells["INV_1"]
    extracted = faults.read_extracted(cell, extracted_inv1)
    matched = faults.match(cell, rules, extracted)
    folder = tmp_path_factory.mktemp("faults")
    study = faults.load_study(ROOT / "template" / "faults.toml", ROOT / "template" / "characterise.toml")
    [run] = faults.plan_runs([cell], {"INV_1": extracted}, {"INV_1": matched}, TT, study, folder)
    print("simulating INV_1's faults at tt", flush=True)
    return faults.simulate(run, study), study


def test_inverter_faults_simulated(inv1_run):
    run, study = inv1_run
    low, high = faults.thresholds([run], study)
    assert 0.9 < low < 1.4 < high < 2.0
    results = {fault.label: faults.analyse(run, fault, low, high, study.band_pct) for fault in run.faults}
    faults.check_fault_free(run, results["fault-free"])
    # the p device stuck open leaves Y floating low at A = 0, after every vector
    assert results["MP stuck-open"]["state"] == ["Y"] and results["MP stuck-open"]["failing"]
    assert results["MP stuck-open"]["vectors"]["0"]["worst"][0] == "faulty"
    assert results["MN stuck-closed"]["vectors"]["0"]["worst"][0] == "faulty"
    assert results["MP stuck-closed"]["vectors"]["1"]["worst"][0] == "masked"


def test_trimmed_models_simulate_as_the_kits_library(inv1_run, tmp_path):
    # the fixture's deck loads the kit's whole library; the same deck on the trimmed file must write the
    # same tables to the last digit
    run, study = inv1_run
    assert run.library is None
    library = tmp_path / "tt.spice"
    library.write_text(trim(study.models, TT.process, sorted({item.model for item in run.extracted.transistors})))
    trimmed = faults.Run(run.cell, run.corner, run.extracted, run.faults, run.nodes, run.vectors, tmp_path / "run",
                         sweep=(), library=library)
    faults.simulate(trimmed, study)
    assert f".include {library}" in (trimmed.folder / "deck.spice").read_text()
    for name in [f"{fault.tag}.txt" for fault in run.faults] + ["sweep.txt"]:
        assert (trimmed.folder / name).read_bytes() == (run.folder / name).read_bytes(), name


def copied(run, tmp_path):
    """The simulated run's folder copied, and the run read from the copy, for a test to spoil."""
    copy = tmp_path / "run"
    shutil.copytree(run.folder, copy)
    return copy, faults.Run(run.cell, run.corner, run.extracted, run.faults, run.nodes, run.vectors, copy, sweep=())


def test_cut_short_table_fails_with_its_path(inv1_run, tmp_path):
    run, study = inv1_run
    copy, moved = copied(run, tmp_path)
    table = copy / "mn_open.txt"
    table.write_text("\n".join(table.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(FaultError, match=f"{table}: 3 rows, not 7"):
        faults.read_run(moved, study)


def test_garbled_table_from_ngspice_fails_with_its_path(inv1_run, tmp_path):
    run, study = inv1_run
    copy, moved = copied(run, tmp_path)
    table = copy / "good.txt"
    table.write_text(table.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(FaultError, match=f"{table}:2: cannot read"):
        faults.read_run(moved, study)


def test_ngspice_that_stops_early_fails_with_its_log(inv1_run, tmp_path):
    run, study = inv1_run
    copy, moved = copied(run, tmp_path)
    log = copy / "ngspice.log"
    log.write_text(log.read_text().replace("fault study done", ""))
    with pytest.raises(FaultError, match=f"{log}: ngspice stopped"):
        faults.read_run(moved, study)


def test_command_writes_tables_and_fails_on_a_missing_netlist(extracted_inv1, tmp_path, capsys):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copy(extracted_inv1, build / "extracted" / "INV_1.spice")
    arguments = ["--build", str(build), "--jobs", "2", "--cells-folder", str(CELLS),
                 "--rules", str(ROOT / "rules" / "sky130_thick.toml"), "--template", str(ROOT / "template" / "thick12.toml"),
                 "--settings", str(ROOT / "template" / "faults.toml"),
                 "--simulation", str(ROOT / "template" / "characterise.toml"),
                 "--limits", str(ROOT / "signoff" / "thickcell.limits.toml")]
    assert faults.main(["MAJ3_1", *arguments]) == 1
    assert str(build / "extracted" / "MAJ3_1.spice") in capsys.readouterr().err
    print("running the study on INV_1 at both corners", flush=True)
    assert faults.main(["INV_1", *arguments]) == 0
    model = json.loads((build / "faults" / "INV_1.json").read_text())
    assert list(model["corners"]) == ["tt_025C_3v30", "ss_100C_3v00"]
    assert [entry["device"] for entry in model["corners"]["tt_025C_3v30"]["faults"]] == ["", "MN", "MN", "MP", "MP"]
    report = (build / "faults" / "INV_1.md").read_text()
    assert "| MP stuck-open | VDD |" in report and "## ss_100C_3v00" in report
    assert "| INV_1 | tt_025C_3v30 | 2 | 4 |" in (build / "faults" / "library.md").read_text()


# what make faults built

def study_model(built, name):
    path = built / "faults" / f"{name}.json"
    assert path.is_file(), f"no {path}; run make faults"
    return json.loads(path.read_text())


@pytest.mark.built
def test_xor3_inner_node_keeps_two_outputs_apart(built):
    # XOR3_1 with MN4 stuck open at 110: AXB floats, and X follows AXB's held level, 1 after 010 and 0
    # after 001, though X was 1 after both
    model = study_model(built, "XOR3_1")
    [entry] = [item for item in model["corners"]["tt_025C_3v30"]["faults"]
               if item["device"] == "MN4" and item["fault"] == OPEN]
    assert entry["state"] == ["AXB"] and entry["keeps_state"]
    rows = sorted(row for row in entry["table"] if row[1] == "110")
    assert rows == [["0", "110", "0", "0", []], ["1", "110", "1", "1", []]]


@pytest.mark.built
def test_inverter_unity_gain_points_against_a_hand_reading(built):
    # INV_1's curve at tt, read at 20 mV steps: 1.100 V 3.1348, 1.120 V 3.1153, 1.140 V 3.0942, so the slope
    # passes -1 between -0.975 at 1.110 V and -1.055 at 1.130 V, at 1.116 V; 1.660 V 0.2573, 1.680 V 0.2361,
    # 1.700 V 0.2174, so it passes back between -1.06 at 1.670 V and -0.935 at 1.690 V, at 1.680 V
    tt = study_model(built, "INV_1")["corners"]["tt_025C_3v30"]
    assert tt["vil"] == pytest.approx(1.116, abs=0.005)
    assert tt["vih"] == pytest.approx(1.680, abs=0.005)


@pytest.mark.built
def test_inverter_counts_against_a_reading_of_its_table(built):
    # INV_1 at tt: MN stuck open leaves Y high at A = 1, MN stuck closed fights MP to 0.68 V at A = 0 and
    # MP stuck open leaves Y low at A = 0, all faulty; MP stuck closed reads 0.68 V at A = 1, under VIL, so
    # masked. One fault is always masked and three fail
    tt = study_model(built, "INV_1")["corners"]["tt_025C_3v30"]
    failing = {(entry["device"], entry["fault"]): entry["failing"] for entry in tt["faults"]}
    assert failing == {("", "none"): False, ("MN", OPEN): True, ("MN", CLOSED): True, ("MP", OPEN): True,
                       ("MP", CLOSED): False}
    assert "| tt_025C_3v30 | 2 | 4 | 1 | 0 | 3 | 0 | 0 |" in (built / "faults" / "INV_1.md").read_text()


def faulty_cell(netlist, cell, name, pattern, rail):
    """A copy of an extracted cell with the one transistor that the pattern finds given a new gate."""
    lines = netlist.read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    assert len(hits) == 1, f"{pattern} finds {len(hits)} transistors in {netlist}"
    words = lines[hits[0]].split()
    words[2] = rail
    lines[hits[0]] = " ".join(words)
    text = "\n".join(lines)
    return text.replace(f".subckt {cell} ", f".subckt {name} ").replace(f".ends {cell}", f".ends {name}")


def second_simulation(name, copies, folder, step_ns, prefix):
    """Run a deck of tests/cases/faults with the study's models and tolerances, and read its line."""
    netlist = folder / "faulty.spice"
    netlist.write_text("\n".join(copies) + "\n")
    deck = (CASES / "faults" / name).read_text().replace("{models}", STUDY.models).replace("{netlist}", str(netlist))
    deck = deck.replace("{options}", faults.option_text(STUDY))
    (folder / "deck.spice").write_text(deck.replace("{step}", f"{step_ns:g}n"))
    kit_startup(folder)
    print(f"simulating {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{prefix} ")]
    assert len(lines) == 1, f"{folder / 'deck.spice'} printed no line {prefix}:\n{result.stdout}{result.stderr}"
    return [float(word) for word in lines[0].split()[1:]]


def study_reading(built, cell, tag, nodes, history):
    """The study's readings of a single fault at tt at the end of the last vector of a history that its
    sequence runs."""
    vectors = faults.vector_sequence(3)
    size = len(history)
    [index] = [index for index in range(size - 1, len(vectors)) if vectors[index - size + 1:index + 1] == history]
    [table] = (built / "faults" / "run" / TT.name / cell).glob(f"*/{tag}.txt")
    outputs = faults_cell(cell).outputs
    wanted = [f"v({tag}_{node.lower()})" if node in outputs else f"v(x{tag}.{node.lower()})" for node in nodes]
    columns = table.read_text().splitlines()[0].split()[1:]
    row = faults.read_table(table, columns, rows=len(vectors) + 1)[index + 1][1:]
    return [row[columns.index(column)] for column in wanted]


def faults_cell(name):
    return logic_cells([name], CELLS, load_template(TEMPLATE), load_rules(RULES))[0]


@pytest.mark.built
def test_maj3_faults_against_a_second_simulation(built, tmp_path):
    # MP1 is P1 A VDD and MN5 is XB C N2 in the schematic; at 101 after 000, MP1 stuck closed fights the
    # pull-down on XB, and MN5 stuck open leaves XB floating high, so X reads 0
    netlist = built / "extracted" / "MAJ3_1.spice"
    second = second_simulation("maj3_second.spice", [
        faulty_cell(netlist, "MAJ3_1", "MAJ3_1_MP1_CLOSED", r"X\d+ (p1 A VDD|VDD A p1) VDD \S*pfet", "VSS"),
        faulty_cell(netlist, "MAJ3_1", "MAJ3_1_MN5_OPEN", r"X\d+ (xb C n2|n2 C xb) VSS \S*nfet", "VSS")],
        tmp_path, STUDY.step_ns, "second")

    # the study's samples at the end of 101 where it follows 000
    study = []
    for tag in ("mp1_closed", "mn5_open"):
        study += study_reading(built, "MAJ3_1", tag, ["X", "xb"], [0, 5])
    print(f"second simulation {second}, study {study}", flush=True)
    assert second == pytest.approx(study, abs=0.010)
    assert study[1] > 0.3 and study[2] < 0.3 and study[3] > 3.0


@pytest.mark.built
def test_xnor3_reading_near_vil_against_a_tenth_of_the_step(built, tmp_path):
    # XNOR3_1 with MN9 stuck open at 100 after 111, which follows 011: X floats and reads just above VIL, so
    # a coarse step could move it across (the design review's R105). A deck of its own, at a tenth of the
    # study's largest step, must read within the convergence limit of the study
    netlist = built / "extracted" / "XNOR3_1.spice"
    [second] = second_simulation("xnor3_second.spice", [
        faulty_cell(netlist, "XNOR3_1", "XNOR3_1_MN9_OPEN", r"X\d+ (nb2 axb VSS|VSS axb nb2) VSS \S*nfet", "VSS")],
        tmp_path, faults.finer(STUDY).step_ns, "second")
    [study] = study_reading(built, "XNOR3_1", "mn9_open", ["X"], [3, 7, 4])
    tt = study_model(built, "XNOR3_1")["corners"][TT.name]
    print(f"second simulation {second:.4f} V, study {study:.4f} V, VIL {tt['vil']} V", flush=True)
    assert second == pytest.approx(study, abs=STUDY.converged_mv * 1e-3)
    assert tt["vil"] < study < tt["vil"] + STUDY.spread_v

    # the entry lies within the spread of VIL, so the model gives its key level 0 as well as X
    [entry] = [item for item in tt["faults"] if item["device"] == "MN9" and item["fault"] == OPEN]
    assert [row for row in entry["near"] if row[1] == "100" and row[2] == "0"]


@pytest.mark.built
def test_min3_reading_after_two_histories(built, tmp_path):
    # MIN3_1 with MN5 stuck open at 011 after 000: Y floats and shares charge with N1, which floated at 000
    # too, so Y reads lower after 100, 000 than after 010, 000 (the design review's R106). Both are faulty,
    # and they lie within the spread that the study marks entries by
    netlist = built / "extracted" / "MIN3_1.spice"
    first, second, first_n1, second_n1 = second_simulation("min3_history.spice", [
        faulty_cell(netlist, "MIN3_1", "MIN3_1_MN5_OPEN", r"X\d+ (n2 C Y|Y C n2) VSS \S*nfet", "VSS")],
        tmp_path, STUDY.step_ns, "histories")
    print(f"after 100, 000: {first:.3f} V (N1 {first_n1:.3f} V); after 010, 000: {second:.3f} V "
          f"(N1 {second_n1:.3f} V)", flush=True)
    assert first_n1 < 0.5 < 1.0 < second_n1
    assert 0.05 < second - first <= STUDY.spread_v
    tt = study_model(built, "MIN3_1")["corners"][TT.name]
    kinds = {faults.judge(volts, 0, TT.vdd, tt["vil"], tt["vih"], STUDY.band_pct) for volts in (first, second)}
    assert kinds == {"faulty"}

    # the study's sequence reaches 011 through 010 and 000
    [study] = study_reading(built, "MIN3_1", "mn5_open", ["Y"], [2, 0, 3])
    assert study == pytest.approx(second, abs=STUDY.converged_mv * 1e-3)


@pytest.mark.built
def test_xnor3_table_at_a_tenth_of_the_step(built, tmp_path):
    # every single-fault deck of XNOR3_1 at tt, as make faults ran it, against the same decks at a tenth
    # of the largest step: every reading within the convergence limit and in the same class
    cell = faults_cell("XNOR3_1")
    rules = load_rules(RULES)
    extracted = faults.read_extracted(cell, built / "extracted" / "XNOR3_1.spice")
    matched = {"XNOR3_1": faults.match(cell, rules, extracted)}
    library = built / "faults" / "models" / f"{TT.process}.spice"
    coarse = faults.plan_runs([cell], {"XNOR3_1": extracted}, matched, TT, STUDY, built / "faults", library=library)
    for run in coarse:
        faults.read_run(run, STUDY)
    fine = faults.plan_runs([cell], {"XNOR3_1": extracted}, matched, TT, faults.finer(STUDY), tmp_path,
                            library=library)
    print(f"simulating {len(fine)} decks of XNOR3_1 at {faults.finer(STUDY).step_ns:g} ns", flush=True)
    assert faults.simulate_all([(run, faults.finer(STUDY)) for run in fine], os.cpu_count() or 1)
    tt = study_model(built, "XNOR3_1")["corners"][TT.name]
    comparison = faults.compare_runs(coarse, fine, tt["vil"], tt["vih"], STUDY)
    print(f"{comparison['readings']} readings, largest difference {comparison['worst']['difference'] * 1e3:.2f} mV "
          f"({comparison['worst']['fault']}, {comparison['worst']['node']} at {comparison['worst']['vector']})",
          flush=True)
    assert comparison["readings"] > 10000 and comparison["moved"] == []
    assert faults.converged(comparison, STUDY)
