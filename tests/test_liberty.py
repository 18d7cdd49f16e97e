"""Liberty writer and reader, and the Verilog models written from it."""

import subprocess

import pytest

from support import TT, synthetic_log
from thickcell.layout.function import states
from thickcell.views.characterise import parse, plan, summarise
from thickcell.views.liberty import (Group, LibertyError, interpolate, max_capacitance, read_library, table_values,
                                     write_library)
from thickcell.views.summary import FigureError, cell_summary, costliest_energy, largest_capacitance, worst_delay
from thickcell.views.verilog import VerilogError, model_text, path_delays



@pytest.fixture(scope="module")
def library(cells, settings, tmp_path_factory):
    results = []
    for name in ("INV_1", "MAJ3_1", "XOR3_1"):
        cell, cases = cells[name], plan(cells[name])
        raw = parse(synthetic_log(cell, TT, settings, cases), cell, TT, settings, cases)
        results.append(summarise(cell, TT, settings, cases, raw))
    path = tmp_path_factory.mktemp("lib") / "thickcell__tt_025C_3v30.lib"
    write_library(path, TT, settings, results, {"INV_1": 6.3936, "MAJ3_1": 34.099, "XOR3_1": 63.936})
    return path, results


# writer and reader

def test_library_reads_back(library):
    path, results = library
    top = read_library(path)
    assert top.names == ["thickcell__tt_025C_3v30"]
    assert top.attributes["slew_lower_threshold_pct_rise"] == "20"
    majority = top.one("cell", "MAJ3_1")
    assert majority.attributes["area"] == "34.099"
    assert len(majority.find("leakage_power")) == 8

    # one unate arc a pin, with no condition, and the picked table as written
    output = majority.one("pin", "X")
    timings = output.find("timing")
    assert [timing.attributes["related_pin"] for timing in timings] == ['A', 'B', 'C']
    assert all("when" not in timing.attributes for timing in timings)
    _, _, rows = table_values(timings[0].one("cell_rise"))
    written = next(arc for arc in results[1]["arcs"] if arc["pin"] == "A")["cell_rise"]
    for row, expected in zip(rows, written, strict=True):
        assert row == pytest.approx(expected, rel=1e-5)


def test_xor3_arcs_split_by_sense_with_conditions(library):
    top = read_library(library[0])
    timings = top.one("cell", "XOR3_1").one("pin", "X").find("timing")
    assert len(timings) == 6
    conditions = {(timing.attributes["related_pin"], timing.attributes["timing_sense"]):
                  timing.attributes["when"] for timing in timings}
    assert conditions[('A', 'positive_unate')] == '!B&!C | B&C'
    assert conditions[('A', 'negative_unate')] == '!B&C | B&!C'


def test_missing_and_garbled_libraries_fail(library, tmp_path):
    with pytest.raises(LibertyError):
        read_library(tmp_path / "none.lib")
    text = library[0].read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: text.rindex("}")])
    with pytest.raises(LibertyError):
        read_library(garbled)
    short = tmp_path / "short.lib"
    short.write_text(text.replace('values ("', 'values ("9, ', 1))
    cell_rise = read_library(short).one("cell", "INV_1").one("pin", "Y").one("timing").one("cell_rise")
    with pytest.raises(LibertyError, match="do not fit"):
        table_values(cell_rise)


# interpolation

def table(first, second, rows):
    group = Group("cell_rise", ["t"])
    group.attributes["index_1"] = [[", ".join(map(str, first))]]
    group.attributes["index_2"] = [[", ".join(map(str, second))]]
    group.attributes["values"] = [[", ".join(map(str, row)) for row in rows]]
    return group


def test_interpolation_against_hand_calculation():
    group = table([0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]])
    assert interpolate(group, 0.1, 0.01) == pytest.approx(1.0)
    assert interpolate(group, 0.3, 0.03) == pytest.approx(5.0)
    # halfway on both axes: (1 + 2 + 3 + 5) / 4
    assert interpolate(group, 0.2, 0.02) == pytest.approx(2.75)
    # a quarter along the slew at the least load: 1 + 0.25 * (3 - 1)
    assert interpolate(group, 0.15, 0.01) == pytest.approx(1.5)


@pytest.mark.parametrize("slew, load", [(0.0999, 0.02), (0.3001, 0.02), (0.2, 0.0099), (0.2, 0.0301)])
def test_point_just_outside_the_table_fails(slew, load):
    with pytest.raises(LibertyError, match="outside"):
        interpolate(table([0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]]), slew, load)


# Verilog

def cell_with_arcs(arcs):
    cell = Group("cell", ["MAJ3_1"])
    pin = Group("pin", ["X"])
    cell.groups.append(pin)

    # one flat table a delay, so any point reads the value
    for related, sense, rise, fall in arcs:
        timing = Group("timing", [])
        timing.attributes.update({"related_pin": related, "timing_sense": sense})
        for name, value in (("cell_rise", rise), ("cell_fall", fall)):
            entry = table([0.1, 0.3], [0.01, 0.03], [[value] * 2] * 2)
            entry.kind = name
            timing.groups.append(entry)
        pin.groups.append(timing)
    return cell


@pytest.mark.parametrize("order", [1, -1])
def test_path_delay_takes_the_slower_arc_for_each_edge(order):
    arcs = [("A", "positive_unate", 1.0, 3.0), ("A", "negative_unate", 2.0, 1.5)][::order]
    delays = path_delays(cell_with_arcs(arcs), "X", 0.2, 0.02)
    assert delays["A"]["rise"] == pytest.approx(2.0)
    assert delays["A"]["fall"] == pytest.approx(3.0)
    assert delays["A"]["senses"] == {"positive_unate", "negative_unate"}


def test_missing_arc_fails(cells):
    arcs = [("A", "positive_unate", 1.0, 1.0), ("B", "positive_unate", 1.0, 1.0)]
    with pytest.raises(VerilogError, match="no arc from C to X"):
        model_text(cells["MAJ3_1"], cell_with_arcs(arcs), "test.lib", 0.2, 0.02)


def test_models_follow_their_functions(library, cells, tmp_path):
    top = read_library(library[0])
    bench = ["`timescale 1ns / 1ps", "module bench;", "  reg A, B, C;", "  wire Y, X_MAJ, X_XOR;",
             "  INV_1 inv (.A(A), .Y(Y));", "  MAJ3_1 maj (.A(A), .B(B), .C(C), .X(X_MAJ));",
             "  XOR3_1 xor3 (.A(A), .B(B), .C(C), .X(X_XOR));", "  initial begin"]
    for state in states("ABC"):
        bench += [f"    A = {state['A']}; B = {state['B']}; C = {state['C']}; #20;",
                  '    $display("%b%b%b %b %b %b", A, B, C, Y, X_MAJ, X_XOR);']
    bench += ["  end", "endmodule", ""]
    files = []
    for name in ("INV_1", "MAJ3_1", "XOR3_1"):
        path = tmp_path / f"{name}.v"
        path.write_text(model_text(cells[name], top.one("cell", name), "test.lib", 0.1, 0.02))
        files.append(str(path))
    (tmp_path / "bench.v").write_text("\n".join(bench))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"),
                               str(tmp_path / "bench.v"), *files], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if len(line.split()) == 4]
    assert len(lines) == 8, run.stdout
    for line, state in zip(lines, states("ABC")):
        a, b, c = state["A"], state["B"], state["C"]
        expected = f"{a}{b}{c} {1 - a} {int(a + b + c >= 2)} {a ^ b ^ c}"
        assert line == expected


# picks of the worst delay, the costliest energy and the largest capacitance

def test_picks_in_both_orders():
    slow, fast = (0.5, "A to X", "fall"), (0.3, "B to X", "rise")
    for delays in ([slow, fast], [fast, slow]):
        assert worst_delay(delays, "TEST") == slow
    for energies in ({"A to X": 0.02, "B to X": 0.01}, {"B to X": 0.01, "A to X": 0.02}):
        assert costliest_energy(energies, "TEST") == (0.02, "A to X")
    for capacitances in ({"A": 6.0, "B": 4.0}, {"B": 4.0, "A": 6.0}):
        assert largest_capacitance(capacitances, "TEST") == (6.0, "A")


def test_picks_take_the_first_of_equal_values():
    assert worst_delay([(0.5, "B to X", "rise"), (0.5, "A to X", "fall")], "TEST") == (0.5, "B to X", "rise")
    assert costliest_energy({"B to X": 0.02, "A to X": 0.02}, "TEST") == (0.02, "B to X")
    assert largest_capacitance({"B": 6.0, "A": 6.0}, "TEST") == (6.0, "B")


def test_picks_of_nothing_fail():
    with pytest.raises(FigureError, match="cell TEST has no arc"):
        worst_delay([], "TEST")
    with pytest.raises(FigureError, match="cell TEST has no arc"):
        costliest_energy({}, "TEST")
    with pytest.raises(FigureError, match="cell TEST has no input"):
        largest_capacitance({}, "TEST")


# summary

def summary_cell(arcs, capacitances):
    cell = cell_with_arcs(arcs)
    cell.attributes["cell_leakage_power"] = "0.05"
    cell.one("pin", "X").attributes["direction"] = "output"
    for name, value in capacitances:
        pin = Group("pin", [name])
        pin.attributes.update({"direction": "input", "capacitance": str(value)})
        cell.groups.append(pin)
    return cell


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_arc_and_largest_input(order):
    arcs = [("A", "positive_unate", 1.0, 0.5), ("B", "positive_unate", 0.7, 1.2)][::order]
    capacitances = [("A", 0.004), ("B", 0.006)][::order]
    row = cell_summary(summary_cell(arcs, capacitances), 0.2, 0.02)
    assert row["delay_ns"] == pytest.approx(1.2)
    assert row["arc"] == "B to X, output fall"
    assert row["capacitance_ff"] == pytest.approx(6.0)
    assert row["capacitance_pin"] == "B"


def test_summary_of_a_cell_with_no_input_fails():
    with pytest.raises(LibertyError):
        cell_summary(summary_cell([("A", "positive_unate", 1.0, 0.5)], []), 0.2, 0.02)


def tie_cell(attributes):
    cell = Group("cell", ["TIE"], {"cell_leakage_power": "1e-07"})
    pin = Group("pin", ["HI"], {"direction": "output", **attributes})
    cell.groups.append(pin)
    return cell


def test_summary_of_a_tie_cell_gives_its_drive():
    row = cell_summary(tie_cell({"function": "1", "driver_type": "pull_up", "pulling_resistance": "6.533"}), 0.1, 0.02)
    assert row["ties"] == [("HI", "1", pytest.approx(6.533))]
    assert row["leakage_nw"] == pytest.approx(1e-07)


@pytest.mark.parametrize("attributes", [{"function": "1"}, {"function": "A", "pulling_resistance": "6.5"}],
                         ids=["no_resistance", "not_constant"])
def test_summary_of_a_cell_with_no_input_and_no_tie_output_fails(attributes):
    with pytest.raises(LibertyError, match="no tie output"):
        cell_summary(tie_cell(attributes), 0.1, 0.02)


# output load limit

def slew_arc(rise, fall):
    return {"output": "X", "rise_transition": [rise], "fall_transition": [fall]}


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_follows_the_slowest_arc(order):
    loads = [0.01, 0.02, 0.04]
    arcs = [slew_arc([1.0, 2.0, 4.0], [0.5, 1.0, 1.5]), slew_arc([1.0, 1.0, 2.0], [1.0, 2.5, 5.0])][::order]
    # the second arc's fall passes 3 ns first, a fifth of the way from 2.5 ns at 0.02 pF to 5 ns at 0.04 pF
    assert max_capacitance(arcs, "X", loads, 3.0) == pytest.approx(0.024)


def test_max_capacitance_at_the_limit():
    loads = [0.01, 0.02]
    assert max_capacitance([slew_arc([1.0, 3.0], [1.0, 3.0])], "X", loads, 3.0) == pytest.approx(0.02)
    assert max_capacitance([slew_arc([1.0, 3.001], [1.0, 3.0])], "X", loads, 3.0) == pytest.approx(0.01999, rel=1e-3)
    with pytest.raises(LibertyError):
        max_capacitance([slew_arc([3.001, 4.0], [1.0, 1.0])], "X", loads, 3.0)
