"""Variant comparison: the figures it picks, the stops it keeps, its report and its run on one variant."""

import json
import re
import sys
from dataclasses import replace
from fractions import Fraction

import pytest

from support import CASES, CELLS, ROOT, TT, synthetic_log
from thickcell.layout.rules import load_rules
from thickcell.studies import compare
from thickcell.studies.compare import (CompareError, Figures, Totals, arc_delays, cheapest, compare_variant, figures_of,
                                       input_capacitances, input_energies, load_point, report, totals)
from thickcell.studies.sweep import variant_name
from thickcell.views.characterise import (CharacteriseError, Unit, load_settings, logic_cells, parse, plan, rounds,
                                          write_deck)
from thickcell.views.liberty import read_library
from thickcell.views.summary import costliest_energy, largest_capacitance, worst_delay

STUB = CASES / "compare" / "extract.py"


def arc(pin, rise, fall, rise_energy=0.1, fall_energy=0.1, sense="positive_unate", output="X"):
    return {"pin": pin, "output": output, "sense": sense, "when": "", "cell_rise": [[rise]], "cell_fall": [[fall]],
            "rise_energy": [[rise_energy]], "fall_energy": [[fall_energy]]}


def summary(arcs, pins=None):
    return {"cell": "TEST", "arcs": arcs, "pins": pins or {"A": {"capacitance": 4e-3}}}


# figures picked from a summary

def test_worst_delay_across_arcs_in_both_orders():
    slow, fast = arc("A", 0.5, 0.3), arc("B", 0.4, 0.2)

    assert worst_delay(arc_delays(summary([slow, fast])), "TEST") == (0.5, "A to X", "rise")
    assert worst_delay(arc_delays(summary([fast, slow])), "TEST") == (0.5, "A to X", "rise")


def test_worst_delay_takes_the_slower_edge_in_both_orders():
    assert worst_delay(arc_delays(summary([arc("A", 0.3, 0.5)])), "TEST") == (0.5, "A to X", "fall")
    assert worst_delay(arc_delays(summary([arc("A", 0.5, 0.3)])), "TEST") == (0.5, "A to X", "rise")


def test_costliest_input_in_both_orders():
    cheap, dear = arc("A", 0.1, 0.1, 0.1, 0.1), arc("B", 0.1, 0.1, 0.2, 0.05)

    assert costliest_energy(input_energies(summary([cheap, dear])), "TEST") == (pytest.approx(0.25), "B to X")
    assert costliest_energy(input_energies(summary([dear, cheap])), "TEST") == (pytest.approx(0.25), "B to X")


def test_costliest_part_of_a_split_input_in_both_orders():
    positive = arc("A", 0.1, 0.1, 0.1, 0.1, "positive_unate")
    negative = arc("A", 0.1, 0.1, 0.3, 0.1, "negative_unate")
    other = arc("B", 0.1, 0.1, 0.2, 0.1)

    for order in ([positive, negative, other], [other, negative, positive]):
        assert costliest_energy(input_energies(summary(order)), "TEST") == (pytest.approx(0.4), "A to X")


def test_largest_capacitance_in_both_orders():
    pins = {"A": {"capacitance": 4e-3}, "B": {"capacitance": 6e-3}}

    for order in (pins, dict(reversed(pins.items()))):
        assert largest_capacitance(input_capacitances(summary([], order)), "TEST") == (pytest.approx(6.0), "B")


def test_a_cell_with_no_arc_or_input_fails():
    yields = (0, 1, 1)
    with pytest.raises(CompareError, match="no arc"):
        figures_of(summary([]), 1.0, yields)
    with pytest.raises(CompareError, match="no input"):
        figures_of({"cell": "TEST", "arcs": [arc("A", 0.5, 0.3)], "pins": {}}, 1.0, yields)


# totals and the cheapest variant at each share

def figures(area=10.0, delay=0.5, energy=0.2, stops=()):
    return Figures(area, delay, "A to X", "rise", energy, "A to X", 4.0, "A", 0, 3, 4, list(stops))


def library(doubled=(3, 4), stops=None):
    return {"yields": {"INV_1": (0, *doubled), "TAP": (0, 2, 2)}, "stops": stops or {}}


def test_totals_add_logic_cells_and_every_cell_of_the_library():
    found = totals({"INV_1": figures(10, 0.5, 0.2), "BUF_2": figures(20, 0.25, 0.1)}, library(), ["INV_1", "TAP"])

    assert (found.area_um2, found.delay_ns, found.energy_pj) == (30, 0.75, pytest.approx(0.3))
    assert (found.nets_doubled, found.nets_with_cuts, found.share) == (5, 6, Fraction(5, 6))


def test_totals_leave_out_a_variant_with_a_stop():
    found = totals({"INV_1": figures(), "BUF_2": Figures(stops=["build: refused"])}, library(), ["INV_1", "TAP"])

    assert found.area_um2 is None and found.delay_ns is None and found.energy_pj is None
    found = totals({"INV_1": figures()}, library(stops={"TAP": "build: refused"}), ["INV_1", "TAP"])
    assert found.share is None


def test_cheapest_at_a_share_in_both_orders():
    sums = {("widen", 0.0): Totals(1, 4.5, 1.40, 5, 6, 0), ("widen", 0.01): Totals(1, 4.4, 1.45, 5, 6, 0),
            ("single", 0.0): Totals(1, 4.0, 1.0, 1, 6, 0)}
    for order in (list(sums), list(reversed(sums))):
        rows = {share: (fastest, leanest) for share, _, fastest, leanest in cheapest(sums, order)}
        assert rows == {Fraction(5, 6): (("widen", 0.01), ("widen", 0.0)),
                        Fraction(1, 6): (("single", 0.0), ("single", 0.0))}


def test_cheapest_leaves_out_a_variant_without_sums():
    sums = {("widen", 0.0): Totals(None, None, None, 5, 6, 0), ("widen", 0.01): Totals(1, 4.4, 1.45, 5, 6, 0)}

    assert [fastest for _, _, fastest, _ in cheapest(sums, list(sums))] == [("widen", 0.01)]


# the report

class Cell:
    def __init__(self, name):
        self.name = name


def test_report_keeps_a_stopped_cell_with_its_stop():
    points = [0.0, 0.03]
    results = {}
    for policy in ("widen", "double", "single"):
        for margin in points:
            results[(policy, margin)] = ({"INV_1": figures(6.39, 0.26, 0.028), "BUF_2": figures(19.18, 0.25, 0.16)},
                                         library())
    results[("double", 0.0)][0]["BUF_2"] = Figures(17.05, stops=["simulate: ngspice.log: no result"])
    text, stopped = report(results, ["INV_1", "TAP"], [Cell("BUF_2"), Cell("INV_1")], points, ("widen", 0.03),
                           compare.Point("tt_025C_3v30", 0.1, 0.02), "the test")

    assert stopped
    assert "- double-0.000 BUF_2: simulate: ngspice.log: no result" in text
    double = text.split("## double")[1].split("## single")[0]
    delay = next(line for line in double.splitlines() if line.startswith("|  | worst delay") and "STOP" in line)
    assert delay.split(" | ")[2] == "STOP"
    total = next(line for line in text.splitlines() if line.startswith("| double | 0.000 |"))
    assert total.split(" | ")[2:4] == ["-", "-"]
    committed = next(line for line in text.splitlines() if line.startswith("| widen | 0.030 |"))
    assert committed.split(" | ")[3] == "1.000"


# the deck of several units

def test_rounds_put_the_nth_case_of_each_unit_together(cells):
    inv, maj = cells["INV_1"], cells["MAJ3_1"]
    units = [Unit(maj, "m.spice", plan(maj)[:3]), Unit(inv, "i.spice", plan(inv)[:1])]

    together = rounds(units, "arc")
    assert [[unit.cell.name for unit, _ in group] for group in together] == [["MAJ3_1", "INV_1"], ["MAJ3_1"],
                                                                                ["MAJ3_1"]]


def test_units_of_one_name_are_refused(cells, settings):
    inv = cells["INV_1"]
    with pytest.raises(CharacteriseError, match="share a name"):
        write_deck([Unit(inv, "i.spice", plan(inv)), Unit(inv, "i.spice", plan(inv))], TT, settings, "test")


def test_two_instances_of_a_cell_include_its_netlist_once(cells, settings, tmp_path):
    inv = cells["INV_1"]
    cases = plan(inv)
    deck = write_deck([Unit(inv, tmp_path / "INV_1.spice", cases[:1], "INV_1_0"),
                       Unit(inv, tmp_path / "INV_1.spice", cases[1:], "INV_1_1")], TT, settings, "test")

    assert deck.count(".include") == 1
    assert "xinv_1_0 " in deck and "xinv_1_1 " in deck


def test_parse_reads_only_the_named_unit(cells, settings):
    inv = cells["INV_1"]
    cases = plan(inv)
    log = synthetic_log(inv, TT, settings, cases)
    other = re.sub(r"^(point|quiet|leakage) INV_1 ", r"\1 INV_1_9 ", log, flags=re.MULTILINE)
    other = re.sub(r"^(point INV_1_9 \S+ \S+ \S+) \S+", r"\1 9e-09", other, flags=re.MULTILINE)
    both = log.replace("characterisation done\n", "") + other

    assert all(values["delay"] != 9e-9 for values in parse(both, inv, TT, settings, cases).points.values())
    assert all(values["delay"] == 9e-9 for values in parse(both, inv, TT, settings, cases, "INV_1_9").points.values())


# one variant, extracted by a stand-in and simulated

def point_settings():
    point = load_point(ROOT / "template" / "characterise.toml")
    return replace(load_settings(ROOT / "template" / "characterise.toml"), slews_ns=[point.slew_ns],
                   loads_pf=[point.load_pf])


def made_variant(tmp_path, built, stopped=None):
    """A variant folder as the sweep leaves it: a summary and a yield result for each built cell."""
    folder = tmp_path / "widen-0.030"
    (folder / "cells").mkdir(parents=True)
    (folder / "yield").mkdir()
    for name, area in built.items():
        (folder / "cells" / f"{name}.json").write_text(json.dumps({"cell": name, "area_um2": area}))
        (folder / "yield" / f"{name}.json").write_text(
            json.dumps({"margin_entries": 0, "nets_doubled": 3, "nets_with_cuts": 4}))
    (folder / "build.log").write_text("".join(f"thickcell: {name} stopped: {why}\n"
                                              for name, why in (stopped or {}).items()))
    (folder / "yield.log").write_text("")
    return folder


@pytest.fixture(scope="module")
def inv_and_buf(template, rules):
    return logic_cells(["BUF_2", "INV_1"], CELLS, template, rules)


def stub(mode, source="-"):
    return f"{sys.executable} {STUB} {mode} {source}"


@pytest.fixture(scope="module")
def inv_only(tmp_path_factory, extracted_inv1, inv_and_buf):
    """A variant whose BUF_2 stopped in the build, compared with INV_1's netlist: the folder, the figures and
    the library's yield figures. Its ngspice output is the one that the garbled-output tests change."""
    folder = made_variant(tmp_path_factory.mktemp("stopped"), {"INV_1": 6.3936},
                          {"BUF_2": "the reader refused line 4"})
    found, library_figures = compare_variant(folder, inv_and_buf, ["BUF_2", "INV_1"], TT, point_settings(),
                                             stub("copy", extracted_inv1.parent), "config.toml", 300)
    return folder, found, library_figures


def test_one_cell_stopped_keeps_its_row(inv_only):
    _, found, library_figures = inv_only

    assert found["BUF_2"].stops == ["build: the reader refused line 4"]
    assert found["BUF_2"].delay_ns is None
    inv = found["INV_1"]
    assert inv.stops == []
    assert (inv.delay_arc, inv.energy_input, inv.capacitance_pin) == ("A to Y", "A to Y", "A")
    assert 0.1 < inv.delay_ns < 1.0 and 0.005 < inv.energy_pj < 0.1 and 1 < inv.capacitance_ff < 10
    assert library_figures["stops"] == {"BUF_2": "build: the reader refused line 4"}


def test_missing_netlist_fails_with_its_path(tmp_path, inv_and_buf):
    folder = made_variant(tmp_path, {"INV_1": 6.3936})

    found, _ = compare_variant(folder, inv_and_buf[1:], ["INV_1"], TT, point_settings(), stub("none"),
                               "config.toml", 300)
    [stop] = found["INV_1"].stops
    assert stop.startswith("extract: ")
    assert str(folder / "compare" / "extracted" / "INV_1.spice") in stop
    assert "no layout to extract" in stop


def test_garbled_netlist_fails_with_its_path(tmp_path, inv_and_buf):
    folder = made_variant(tmp_path, {"INV_1": 6.3936})

    found, _ = compare_variant(folder, inv_and_buf[1:], ["INV_1"], TT, point_settings(), stub("garble"),
                               "config.toml", 300)
    [stop] = found["INV_1"].stops
    assert stop.startswith("simulate: ") and "has no .subckt INV_1" in stop
    assert str(folder / "compare" / "extracted" / "INV_1.spice") in stop


@pytest.mark.parametrize("name, change", [
    ("garbled measure", lambda log: log.replace("point INV_1_0 0 ", "point INV_1_0 0 1e-10 2e-14 failed ", 1)),
    ("cut short", lambda log: log.rsplit("point INV_1_0", 1)[0]),
])
def test_garbled_ngspice_output_fails_with_its_path(tmp_path, extracted_inv1, inv_and_buf, inv_only, monkeypatch,
                                                    name, change):
    folder = made_variant(tmp_path, {"INV_1": 6.3936})
    log = (inv_only[0] / "compare" / "ngspice.log").read_text()
    assert "point INV_1_0 1 " in log

    def changed(deck, work):
        return change(log)

    monkeypatch.setattr(compare, "run_ngspice", changed)
    found, _ = compare_variant(folder, inv_and_buf[1:], ["INV_1"], TT, point_settings(),
                               stub("copy", extracted_inv1.parent), "config.toml", 300)
    [stop] = found["INV_1"].stops
    assert stop.startswith(f"simulate: {folder / 'compare' / 'ngspice.log'}: ")


def test_ngspice_failing_names_its_log(tmp_path, extracted_inv1, inv_and_buf, monkeypatch):
    folder = made_variant(tmp_path, {"INV_1": 6.3936})

    def failing(deck, work):
        raise CharacteriseError(f"ngspice exited with 1; see {work / 'ngspice.log'}")

    monkeypatch.setattr(compare, "run_ngspice", failing)
    found, _ = compare_variant(folder, inv_and_buf[1:], ["INV_1"], TT, point_settings(),
                               stub("copy", extracted_inv1.parent), "config.toml", 300)
    assert found["INV_1"].stops == [f"simulate: ngspice exited with 1; see {folder / 'compare' / 'ngspice.log'}"]


def test_garbled_yield_result_fails_with_its_path(tmp_path, inv_and_buf):
    folder = made_variant(tmp_path, {"INV_1": 6.3936})
    (folder / "yield" / "INV_1.json").write_text('{"margin_entries": 0')

    with pytest.raises(CompareError, match=re.escape(str(folder / "yield" / "INV_1.json"))):
        compare_variant(folder, inv_and_buf[1:], ["INV_1"], TT, point_settings(), stub("none"), "config.toml", 300)


# the point and the command

def test_point_of_the_settings():
    point = load_point(ROOT / "template" / "characterise.toml")

    assert (point.corner, point.slew_ns, point.load_pf) == ("tt_025C_3v30", 0.1, 0.02)


@pytest.mark.parametrize("text, message", [
    ("[index]\nslew_ns = [0.1]\n", "cannot read the comparison point"),
    ("[comparison]\ncorner = \"tt_025C_3v30\"\nslew_ns = 0.1\n", "cannot read the comparison point"),
    ("[comparison]\ncorner = \"tt_025C_3v30\"\nslew_ns = 0\nload_pf = 0.02\n", "above zero"),
    ("[comparison\n", "cannot read the comparison point"),
])
def test_garbled_point_fails(tmp_path, text, message):
    path = tmp_path / "characterise.toml"
    path.write_text(text)
    with pytest.raises(CompareError, match=message):
        load_point(path)
    with pytest.raises(CompareError, match="no such settings file"):
        load_point(tmp_path / "missing.toml")


def test_missing_variant_folder_fails(tmp_path, capsys):
    assert compare.main(["--cells-folder", str(CELLS), "--rules", str(ROOT / "rules" / "sky130_thick.toml"),
                         "--template", str(ROOT / "template" / "thick12.toml"),
                         "--settings", str(ROOT / "template" / "characterise.toml"),
                         "--limits", str(ROOT / "signoff" / "thickcell.limits.toml"),
                         "--build", str(tmp_path), "--out", str(tmp_path / "variants.md")]) == 1
    assert f"no variant folder {tmp_path / 'widen-0.000'}" in capsys.readouterr().err
    assert not (tmp_path / "variants.md").exists()


# what make variants built

@pytest.mark.built
def test_committed_variant_against_the_committed_liberty(variants):
    """Every arc's delay at both edges and every input's energy and capacitance of the committed variant
    against the committed typical Liberty, interpolated at the comparison's point."""
    from thickcell.views.liberty import interpolate
    rules = load_rules(ROOT / "rules" / "sky130_thick.toml")
    point = load_point(ROOT / "template" / "characterise.toml")
    folder = variants / variant_name(rules.policy, rules.margin) / "compare"
    library = read_library(ROOT / "lib" / f"thickcell__{point.corner}.lib")
    summaries = sorted(folder.glob("*.json"))
    assert len(summaries) == 8, f"{folder} holds {len(summaries)} cell summaries"
    counts = {"delay": 0, "energy": 0, "capacitance": 0}
    for path in summaries:
        found = json.loads(path.read_text())
        [cell] = [group for group in library.find("cell") if group.names[0] == found["cell"]]
        for entry in found["arcs"]:
            [output] = cell.find("pin", entry["output"])
            [timing] = [group for group in output.find("timing")
                        if group.attributes.get("related_pin") == entry["pin"]
                        and group.attributes.get("timing_sense") == entry["sense"]]
            for edge in ("rise", "fall"):
                expected = interpolate(timing.one(f"cell_{edge}"), point.slew_ns, point.load_pf)
                assert entry[f"cell_{edge}"][0][0] == pytest.approx(expected, rel=0.02), (path, entry["pin"], edge)
                counts["delay"] += 1
            [power] = [group for group in output.find("internal_power")
                       if group.attributes.get("related_pin") == entry["pin"]
                       and group.attributes.get("when", "") == entry["when"]]
            expected = sum(interpolate(power.one(f"{edge}_power"), point.slew_ns, point.load_pf)
                           for edge in ("rise", "fall"))
            assert entry["rise_energy"][0][0] + entry["fall_energy"][0][0] == pytest.approx(expected, rel=0.05), \
                (path, entry["pin"], entry["when"])
            counts["energy"] += 1
        for pin, values in found["pins"].items():
            [group] = cell.find("pin", pin)
            assert values["capacitance"] == pytest.approx(float(group.attributes["capacitance"]), rel=0.02), \
                (path, pin)
            counts["capacitance"] += 1
    assert counts == {"delay": 50, "energy": 25, "capacitance": 18}
