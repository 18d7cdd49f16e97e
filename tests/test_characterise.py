"""Characteriser: side-state picking, failed measures, and its tables against second simulations."""

import json
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from support import CASES, CELLS, KIT_MODELS, ROOT, TT, built_file, kit_startup, synthetic_log
from thickcell.views.characterise import (NUMBER, Case, CharacteriseError, Unit, _check_settled, _energy_pj,
                                          characterise, leakage_nw, load_corners, load_settings, main, parse, plan,
                                          run_ngspice, slowest, startup_text, summarise, write_deck)
from thickcell.views.corners import CornerError
from thickcell.views.liberty import interpolate, read_library

CHARACTERISE = CASES / "characterise"


# picker

def test_slowest_takes_the_larger_in_either_order():
    early, late = [[1.0, 5.0]], [[2.0, 3.0]]
    assert slowest([early, late]) == ([[2.0, 5.0]], [[1, 0]])
    assert slowest([late, early]) == ([[2.0, 5.0]], [[0, 1]])


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        slowest([])


# ngspice start-up

def test_ngspice_runs_in_the_kit_mode_on_one_thread(tmp_path):
    deck = ("* start-up settings\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho mode $ngbehavior threads $num_threads\n"
            ".endc\n.end\n")
    log = run_ngspice(deck, tmp_path / "run")
    print(log)
    assert "mode hsa threads 1" in log
    assert (tmp_path / "run" / ".spiceinit").read_text() == startup_text()


def test_missing_startup_file_fails_with_its_path(tmp_path):
    missing = tmp_path / "nokit" / "spinit"
    with pytest.raises(CharacteriseError) as caught:
        startup_text(missing)
    print(caught.value)
    assert f"no ngspice start-up file {missing}" in str(caught.value)


# synthetic ngspice output

def test_side_state_picker_takes_the_slower_state_for_each_edge(cells, settings):
    cell = cells["MAJ3_1"]
    cases = plan(cell)
    raw = parse(synthetic_log(cell, TT, settings, cases), cell, TT, settings, cases)
    result = summarise(cell, TT, settings, cases, raw)

    arc = next(arc for arc in result["arcs"] if arc["pin"] == "A")
    assert arc["when"] == "" and arc["states"] == ["!B&C", "B&!C"]
    assert {state for row in arc["rise_slowest"] for state in row} == {"B&!C"}
    assert {state for row in arc["fall_slowest"] for state in row} == {"!B&C"}
    assert arc["cell_rise"][0][0] == pytest.approx(0.2 * 1.15)
    assert arc["cell_fall"][0][0] == pytest.approx(0.2 * 1.15)


@pytest.mark.parametrize("name, change", [
    ("failed measure", lambda line: re.sub(r"^(point \S+ \S+ \S+ \S+) \S+", r"\1", line)),
    ("garbled number", lambda line: line.replace("-1e-14", "-1e-1-4", 1)),
    ("slew off the index", lambda line: re.sub(r"^(point \S+ \S+) \S+", r"\1 7.7e-11", line)),
    ("case number not a whole number", lambda line: re.sub(r"^(point \S+) \S+", r"\1 0.5", line)),
    ("missing point", lambda line: ""),
    ("output never settles", lambda line: re.sub(r"-1\.2e-14 \S+", "-1.2e-14 1.5", line)),
])
def test_broken_point_fails_the_cell(cells, settings, name, change):
    cell = cells["INV_1"]
    cases = plan(cell)
    log = synthetic_log(cell, TT, settings, cases, broken=((0, 2, 3), change))
    with pytest.raises(CharacteriseError):
        raw = parse(log, cell, TT, settings, cases)
        summarise(cell, TT, settings, cases, raw)


def test_unfinished_run_and_ngspice_error_fail(cells, settings):
    cell = cells["INV_1"]
    cases = plan(cell)
    with pytest.raises(CharacteriseError, match="stopped before the end"):
        parse(synthetic_log(cell, TT, settings, cases, done=False), cell, TT, settings, cases)
    log = synthetic_log(cell, TT, settings, cases) + "Error: measure  out_delay  trig(TARG) : out of interval\n"
    with pytest.raises(CharacteriseError, match="ngspice said"):
        parse(log, cell, TT, settings, cases)


def test_settled_limit_is_one_percent_of_the_supply():
    case = Case(0, "arc", "A", "Y", {}, "rise", "negative_unate")
    _check_settled("INV_1", case, {"final": 3.3 * 0.0099}, 3.3, 0)
    with pytest.raises(CharacteriseError):
        _check_settled("INV_1", case, {"final": 3.3 * 0.0101}, 3.3, 0)
    _check_settled("INV_1", case, {"final": 3.3 * 0.9901}, 3.3, 1)
    with pytest.raises(CharacteriseError):
        _check_settled("INV_1", case, {"final": 3.3 * 0.9899}, 3.3, 1)


def test_energy_against_hand_calculation():
    # 0.1 pC from a 3.3 V supply is 0.33 pJ, 5 nA of leakage for 10 ns takes 0.165 fJ, and a 10 fF
    # load charged to 3.3 V takes C V2 = 0.1089 pJ
    measures = {"supply_charge": -1e-13, "current_start": -5e-9, "current_end": -5e-9, "stop_time": 1e-8}
    assert _energy_pj(measures, 3.3, 0.01, False) == pytest.approx(0.33 - 0.000165)
    assert _energy_pj(measures, 3.3, 0.01, True) == pytest.approx(0.33 - 0.000165 - 0.1089)


# inputs

def test_missing_netlist_fails(cells, settings, tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise(cells["INV_1"], TT, settings, tmp_path / "INV_1.spice", tmp_path / "run")


def test_netlist_of_another_cell_fails(cells, settings, extracted_inv1, tmp_path):
    extracted = extracted_inv1.read_text()
    netlist = tmp_path / "INV_1.spice"
    netlist.write_text(extracted.replace("A Y VDD VSS", "Y A VDD VSS"))
    assert netlist.read_text() != extracted
    with pytest.raises(CharacteriseError, match="no .subckt INV_1 with ports A Y VDD VSS"):
        characterise(cells["INV_1"], TT, settings, netlist, tmp_path / "run")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("slew_ns = [0.03, 0.1,", "slew_ns = [0.1, 0.03,"),
    lambda text: text.replace("load_pf = [0.002,", "load_pf = [0,"),
    lambda text: text.replace("steps = ", "steps = [", 1),
    lambda text: text.replace("[verilog]", ""),
])
def test_garbled_settings_fail(tmp_path, change):
    good = (ROOT / "template" / "characterise.toml").read_text()
    path = tmp_path / "characterise.toml"
    path.write_text(change(good))
    assert path.read_text() != good
    with pytest.raises(CharacteriseError):
        load_settings(path)


def test_missing_settings_and_limits_fail(tmp_path):
    with pytest.raises(CharacteriseError):
        load_settings(tmp_path / "none.toml")
    with pytest.raises(CornerError):
        load_corners(tmp_path / "none.toml")


# ngspice runs

def test_stuck_output_fails_and_writes_no_liberty(tmp_path):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "cells").mkdir()
    shutil.copy(CHARACTERISE / "INV_1_stuck.spice", build / "extracted" / "INV_1.spice")
    (build / "cells" / "INV_1.json").write_text(json.dumps({"area_um2": 6.3936}))
    status = main(["INV_1", "--cells-folder", str(CELLS), "--build", str(build), "--jobs", "2",
                   "--settings", str(ROOT / "template" / "characterise.toml"),
                   "--limits", str(ROOT / "signoff" / "thickcell.limits.toml"),
                   "--rules", str(ROOT / "rules" / "sky130_thick.toml"),
                   "--template", str(ROOT / "template" / "thick12.toml")])
    assert status == 1
    assert not list((build).glob("lib/*.lib"))


def second_simulation(tmp_path, netlist):
    deck = (CHARACTERISE / "INV_1_second.spice").read_text()
    deck = deck.replace("{models}", KIT_MODELS).replace("{netlist}", str(netlist))
    (tmp_path / "second.spice").write_text(deck)
    kit_startup(tmp_path)
    result = subprocess.run(["ngspice", "-b", "second.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = {}
    for name in ("fall_delay", "fall_slew", "rise_delay", "rise_slew"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        assert match, f"the second simulation printed no {name}"
        measured[name] = float(match.group(1)) * 1e9
    return measured


@pytest.mark.built
def test_inv1_delay_and_slew_match_a_second_simulation(built, tmp_path):
    # the Liberty that make lib wrote from the extracted INV_1, against a deck of its own on the same netlist
    netlist = built_file(built, "extracted/INV_1.spice", "make lib")
    cell = read_library(built_file(built, "lib/thickcell__tt_025C_3v30.lib", "make lib")).one("cell", "INV_1")
    second = second_simulation(tmp_path, netlist)

    # table point: slew 0.3 ns, load 0.02 pF
    timing = cell.one("pin", "Y").one("timing")
    table = {"fall_delay": "cell_fall", "fall_slew": "fall_transition",
             "rise_delay": "cell_rise", "rise_slew": "rise_transition"}
    found = {name: interpolate(timing.one(group), 0.3, 0.02) for name, group in table.items()}
    print("INV_1 at 0.3 ns, 0.02 pF (ns):", ", ".join(f"{name} {found[name]:.4f} / {second[name]:.4f}" for name in table))
    for name in table:
        assert found[name] == pytest.approx(second[name], rel=0.02), name

    # the two edges differ by far more than the tolerance, so a swap would fail above
    assert abs(second["rise_delay"] - second["fall_delay"]) > 0.2 * second["fall_delay"]
    assert sorted(group.attributes.get("when") for group in cell.find("leakage_power")) == ["!A", "A"]


# slow input edges at ff_n40C_5v50, where the delay is near zero and the 2 ps floor binds

FF_LIBERTY = ROOT / "lib" / "thickcell__ff_n40C_5v50.lib"
# cell, output, related pin, when, table, load (pF), the deck's measures of its states
SLOW_EDGES = [("MUX2_1", "X", "S", "!A0&A1", "cell_rise", 0.02, ["mux"]),
              ("MAJ3_1", "X", "C", None, "cell_rise", 0.002, ["maj10", "maj01"]),
              ("MIN3_1", "Y", "C", None, "cell_fall", 0.007, ["min10", "min01"])]


def slow_edges(folder, netlists, step):
    """Run the slow-edge deck at one maximum step, in the kit's mode, and return its crossing times in ns."""
    folder.mkdir()
    deck = (CHARACTERISE / "slow_edges_ff.spice").read_text()
    deck = deck.replace("{models}", KIT_MODELS).replace("{netlists}", str(netlists)).replace("{step}", step)
    (folder / "deck.spice").write_text(deck)
    kit_startup(folder)
    print(f"simulating {folder.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(rf"^(\w+)\s*=\s*({NUMBER})", result.stdout, re.MULTILINE))
    names = ["input"] + [name for edge in SLOW_EDGES for name in edge[-1]]
    missing = [name for name in names if name not in found]
    assert not missing, f"{folder / 'deck.spice'} measured no {', '.join(missing)}"
    return {name: float(found[name]) * 1e9 for name in names}


def liberty_point(library, cell, output, pin, when, table, load):
    timings = [timing for timing in library.one("cell", cell).one("pin", output).find("timing")
               if timing.attributes.get("related_pin") == pin and timing.attributes.get("when") == when]
    assert len(timings) == 1, f"{cell} has {len(timings)} timing groups from {pin} when {when}"
    return interpolate(timings[0].one(table), 3.0, load)


@pytest.mark.built
def test_slow_edges_at_ff_match_a_simulation_in_the_kit_mode(built, tmp_path):
    # the committed ff_n40C_5v50 Liberty at 3 ns input slew, against the extracted cells in the kit's mode
    for name in ("MUX2_1", "MAJ3_1", "MIN3_1"):
        built_file(built, f"extracted/{name}.spice", "make lib")
    with ThreadPoolExecutor(max_workers=2) as pool:
        coarse, fine = pool.map(lambda step: slow_edges(tmp_path / f"step_{step}", built / "extracted", step),
                                ["1p", "0.1p"])
    library = read_library(FF_LIBERTY)

    # a tenth of the maximum step moves no crossing by more than 0.1 ps
    for name in fine:
        assert abs(fine[name] - coarse[name]) <= 1e-4, name

    # each point takes the slower of its states, within 5 % or 2 ps
    misses = []
    for cell, output, pin, when, table, load, names in SLOW_EDGES:
        simulated = max(fine[name] for name in names) - fine["input"]
        written = liberty_point(library, cell, output, pin, when, table, load)
        print(f"{cell} {pin} to {output} {table} at 3 ns, {load * 1e3:g} fF: Liberty {written:.4f} ns, "
              f"simulated {simulated:.4f} ns")
        if abs(written - simulated) > max(0.05 * abs(simulated), 0.002):
            misses.append(cell)
    assert not misses, f"{', '.join(misses)} past 5 % or 2 ps in {FF_LIBERTY}"


def test_deck_includes_the_trimmed_models_of_its_process(cells, settings):
    cell = cells["INV_1"]
    unit = Unit(cell, Path("INV_1.spice"), plan(cell)[:1])
    trimmed = replace(settings, libraries={TT.process: "/made/tt.spice"})
    assert "\n.include /made/tt.spice\n" in write_deck([unit], TT, trimmed, "test")
    assert f"\n.lib {settings.models} {TT.process}\n" in write_deck([unit], TT, settings, "test")


# leakage at the floor that an operating point resolves

@pytest.mark.parametrize("current, expected", [
    (-1.1e-15, 1.1e-15 * 5.5e9), (-0.9e-15, 0.0), (0.9e-15, 0.0), (-2.4286e-17, 0.0), (2.4286e-17, 0.0),
    (-3.3e-12, 3.3e-12 * 5.5e9)])
def test_leakage_below_the_floor_is_zero(current, expected):
    assert leakage_nw(current, 5.5, "TIELO at ff_n40C_5v50", {}) == pytest.approx(expected)


def test_leakage_back_into_the_supply_fails():
    with pytest.raises(CharacteriseError) as caught:
        leakage_nw(1.1e-15, 5.5, "INV_1 at ff_n40C_5v50", {"A": 1})
    print(caught.value)
    assert "INV_1 at ff_n40C_5v50: in state A the supply takes back 1.1e-15 A at rest" in str(caught.value)
