"""Datasheet writer tests."""

import os
import re
import shutil
from pathlib import Path

import pytest

from support import CELLS, ROOT
from thickcell.layout.reader import read_cell
from thickcell.views import datasheet
from thickcell.views.corners import Corner
from thickcell.views.liberty import LibertyError, read_library
from thickcell.views.summary import costliest_energy, largest_capacitance, worst_delay

KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / datasheet.KIT_LIBERTY


def table(name, rows):
    values = ", \\\n".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
    return f'{name} ("t") {{ index_1 ("0.05, 0.2"); index_2 ("0.01, 0.03"); values ({values}); }}'


def flat(value):
    return [[value, value], [value, value]]


def timing(related, rise, fall, rise_slew=0.1, fall_slew=0.2, when=None):
    condition = f'when : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "{related}"; timing_sense : "positive_unate"; {condition} '
            f'{table("cell_rise", flat(rise))} {table("cell_fall", flat(fall))} '
            f'{table("rise_transition", flat(rise_slew))} {table("fall_transition", flat(fall_slew))} }}')


def power(related, rise, fall):
    return (f'internal_power () {{ related_pin : "{related}"; '
            f'{table("rise_power", flat(rise))} {table("fall_power", flat(fall))} }}')


def cell_text(name, pins, output):
    inputs = "".join(f'pin ("{pin}") {{ direction : "input"; capacitance : {capacitance}; }}'
                     for pin, capacitance in pins.items())
    return (f'cell ("{name}") {{ area : 10; cell_leakage_power : 0.5; {inputs} '
            f'pin ("X") {{ direction : "output"; {output} }} }}')


def cell_group(tmp_path, pins, output):
    path = tmp_path / "made.lib"
    path.write_text(f'library ("made") {{ {cell_text("MADE", pins, output)} }}\n')
    return read_library(path).one("cell", "MADE")


# derived figures against hand calculations and a second reading

def test_kit_delay_interpolated_by_hand():
    """maj3_1 C to X at 0.1 ns and 20 fF, from the four table points read off the kit's Liberty."""
    library = read_library(KIT)
    group = library.one("cell", "sky130_fd_sc_hd__maj3_1")

    # weights between slews 0.0531329 and 0.122474 ns, and loads 0.00882184 and 0.0229662 pF
    across = (0.1 - 0.0531329) / (0.122474 - 0.0531329)
    down = (0.02 - 0.00882184) / (0.0229662 - 0.00882184)
    fall = ((1 - across) * ((1 - down) * 0.3912366 + down * 0.4612262)
            + across * ((1 - down) * 0.4117799 + down * 0.4817146))
    rise = ((1 - across) * ((1 - down) * 0.1985944 + down * 0.2951217)
            + across * ((1 - down) * 0.2230804 + down * 0.3196696))
    assert fall == pytest.approx(0.46040, abs=1e-5) and rise == pytest.approx(0.29146, abs=1e-5)

    timings = datasheet.arcs(group)[("C", "X")]
    edge, delay, _ = datasheet.slower_edge(timings, 0.1, 0.02)
    assert (edge, delay) == ("fall", pytest.approx(fall, abs=1e-6))
    assert worst_delay(datasheet.arc_delays(group, 0.1, 0.02), "TEST") == (pytest.approx(fall, abs=1e-6), "C to X", "fall")


def test_kit_energy_interpolated_by_hand():
    """maj3_1 C to X rise plus fall internal energy at 0.1 ns and 20 fF."""
    group = read_library(KIT).one("cell", "sky130_fd_sc_hd__maj3_1")
    across = (0.1 - 0.05313293) / (0.1224745 - 0.05313293)
    down = (0.02 - 0.008821836) / (0.02296618 - 0.008821836)
    rise = ((1 - across) * ((1 - down) * 0.0269903 + down * 0.049912)
            + across * ((1 - down) * 0.0267961 + down * 0.0497183))
    fall = ((1 - across) * ((1 - down) * 0.0013928 + down * -0.0203396)
            + across * ((1 - down) * 0.0011252 + down * -0.020682))
    assert rise + fall == pytest.approx(0.028971, abs=1e-6)
    assert datasheet.arc_energy(group, "C", "X", 0.1, 0.02) == pytest.approx(rise + fall, abs=1e-7)


def test_kit_capacitance_against_a_second_reading():
    """The largest input capacitance of maj3_1, read again from the Liberty's text with a pattern."""
    text = KIT.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__maj3_1")')
    block = text[start:text.index('cell ("', start + 10)]
    found = {pin: float(value) for pin, value in
             re.findall(r'pin \("([ABC])"\) \{\s*capacitance : ([0-9.]+);', block)}
    assert sorted(found) == ["A", "B", "C"]
    group = read_library(KIT).one("cell", "sky130_fd_sc_hd__maj3_1")
    assert largest_capacitance(datasheet.input_capacitances(group), "TEST") == (max(found.values()), max(found, key=found.get))
    assert largest_capacitance(datasheet.input_capacitances(group), "TEST")[1] == "C"


def test_truth_table_rows_by_hand(template, rules):
    mux = read_cell(CELLS / "MUX2_1", template, rules)
    rows = {tuple(inputs): outputs for inputs, outputs in datasheet.truth_table(mux)}
    assert mux.inputs == ["A0", "A1", "S"]
    assert rows[(1, 0, 0)] == [1] and rows[(1, 0, 1)] == [0] and rows[(0, 1, 1)] == [1]
    xnor = read_cell(CELLS / "XNOR3_1", template, rules)
    rows = {tuple(inputs): outputs for inputs, outputs in datasheet.truth_table(xnor)}
    assert rows[(0, 0, 0)] == [1] and rows[(1, 1, 0)] == [1] and rows[(1, 1, 1)] == [0]
    assert len(rows) == 8


def test_leakage_state_of_a_condition():
    assert datasheet.state_of("!A&B&!C", ["A", "B", "C"]) == (0, 1, 0)
    assert datasheet.state_of("S&!A0&A1", ["A0", "A1", "S"]) == (0, 1, 1)
    for garbled in ("A&D&C", "A&A&!B", "A&B"):
        with pytest.raises(LibertyError):
            datasheet.state_of(garbled, ["A", "B", "C"])


# picks, in both orders

def test_slower_edge_in_both_orders(tmp_path):
    group = cell_group(tmp_path, {"A": 0.002}, timing("A", 0.3, 0.2) + power("A", 0.01, 0.02))
    assert datasheet.slower_edge(datasheet.arcs(group)[("A", "X")], 0.1, 0.02) == ("rise", 0.3, 0.1)
    group = cell_group(tmp_path, {"A": 0.002}, timing("A", 0.2, 0.3) + power("A", 0.01, 0.02))
    assert datasheet.slower_edge(datasheet.arcs(group)[("A", "X")], 0.1, 0.02) == ("fall", 0.3, 0.2)


def test_slower_side_state_in_both_orders(tmp_path):
    """Two timing groups of one arc: the slower one gives the delay and its own slew."""
    for first, second in ((0.4, 0.3), (0.3, 0.4)):
        output = (timing("A", first, 0.1, rise_slew=first / 2, when="B") +
                  timing("A", second, 0.1, rise_slew=second / 2, when="!B") + power("A", 0.01, 0.02))
        group = cell_group(tmp_path, {"A": 0.002, "B": 0.002}, output)
        assert datasheet.slower_edge(datasheet.arcs(group)[("A", "X")], 0.1, 0.02) == ("rise", 0.4, 0.2)


def test_worst_arc_in_both_orders(tmp_path):
    for slow, fast in (("A", "B"), ("B", "A")):
        output = timing(slow, 0.5, 0.1) + timing(fast, 0.3, 0.1)
        group = cell_group(tmp_path, {"A": 0.002, "B": 0.002}, output)
        assert worst_delay(datasheet.arc_delays(group, 0.1, 0.02), "TEST") == (0.5, f"{slow} to X", "rise")


def test_costliest_energy_in_both_orders(tmp_path):
    for costly, cheap in (("A", "B"), ("B", "A")):
        output = (timing("A", 0.3, 0.1) + timing("B", 0.3, 0.1)
                  + power(costly, 0.03, -0.01) + power(cheap, 0.01, 0.005))
        group = cell_group(tmp_path, {"A": 0.002, "B": 0.002}, output)
        assert costliest_energy(datasheet.arc_energies(group, 0.1, 0.02), "TEST") == (pytest.approx(0.02), f"{costly} to X")


def test_largest_capacitance_in_both_orders(tmp_path):
    for pins, pin in (({"A": 0.003, "B": 0.002}, "A"), ({"A": 0.002, "B": 0.003}, "B")):
        group = cell_group(tmp_path, pins, timing("A", 0.3, 0.1))
        assert largest_capacitance(datasheet.input_capacitances(group), "TEST") == (0.003, pin)


def test_an_arc_without_energy_fails(tmp_path):
    group = cell_group(tmp_path, {"A": 0.002}, timing("A", 0.3, 0.2))
    with pytest.raises(LibertyError, match="no internal energy from A to X"):
        costliest_energy(datasheet.arc_energies(group, 0.1, 0.02), "TEST")


# the writer on a build

@pytest.fixture(scope="module")
def build(library, tmp_path_factory):
    """The test build's cells with the committed Liberty and yield reports beside them."""
    folder = tmp_path_factory.mktemp("datasheet_build")
    for kind in ("lef", "gds"):
        shutil.copytree(library / kind, folder / kind)
    shutil.copytree(ROOT / "lib", folder / "lib")
    shutil.copytree(ROOT / "reports" / "yield", folder / "yield")
    return folder


def run_writer(build, out, *cells, kit=KIT):
    arguments = [*cells, "--build", str(build), "--out", str(out), "--kit-liberty", str(kit),
                 "--cells-folder", str(CELLS), "--rules", str(ROOT / "rules" / "sky130_thick.toml"),
                 "--template", str(ROOT / "template" / "thick12.toml"), "--limits",
                 str(ROOT / "signoff" / "thickcell.limits.toml"), str(ROOT / "signoff" / "thickcell5v.limits.toml")]
    return datasheet.main(arguments)


def test_writer_pages(build, tmp_path):
    out = tmp_path / "pages"
    assert run_writer(build, out, "MAJ3_1", "TIELO", "TAP") == 0
    page = (out / "MAJ3_1.md").read_text()
    assert page.startswith("<!-- MAJ3_1 datasheet: written by thickcell datasheet")
    assert "| 1 | 1 | 0 | 1 |" in page and "| 0 | 0 | 1 | 0 |" in page
    assert "thin-oxide 1.8 V cell" in page and "sky130_fd_sc_hd__maj3_1" in page
    assert str(tmp_path) not in page and str(build) not in page
    assert "| LO | 0 (VSS) |" in (out / "TIELO.md").read_text()
    assert "| 4.44 | 6.39 | 3 | CORE WELLTAP |" in (out / "TAP.md").read_text()
    assert "| n tap in the n well | 1 |" in (out / "TAP.md").read_text()
    for name in ("MAJ3_1.svg", "MAJ3_1_delay.svg", "TAP.svg", "README.md"):
        assert (out / name).is_file(), name
    assert not (out / "TAP_delay.svg").exists()

    # every corner of both configurations, with the supply and temperature of each Liberty header
    supply = "| supply (V) | 3.30 | 3.00 | 5.00 | 4.50 | 5.50 |"
    temperature = "| temperature (C) | 25 | 100 | 25 | 100 | -40 |"
    tie = (out / "TIELO.md").read_text()
    for text in (page, tie):
        assert "## At every corner" in text and supply in text and temperature in text
    assert "| A to X worst delay (ns) |" in page and "| C to X energy (pJ) |" in page
    assert "| LO resistance to its rail (kohm) |" in tie and datasheet.FLOOR_NOTE in tie
    index = (out / "README.md").read_text()
    assert "## tt_025C_3v30 beside tt_025C_5v00" in index and "| MAJ3_1 | " in index.split("beside")[-1]


def refused(build, tmp_path, capsys, *cells, kit=KIT):
    assert run_writer(build, tmp_path / "pages", *cells, kit=kit) == 1
    return capsys.readouterr().err


def broken_copy(build, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    return copy


def test_missing_liberty_fails_with_its_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    (copy / "lib" / "thickcell__ss_100C_3v00.lib").unlink()
    assert str(copy / "lib" / "thickcell__ss_100C_3v00.lib") in refused(copy, tmp_path, capsys, "INV_1")


def test_garbled_liberty_fails_with_its_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    path = copy / "lib" / "thickcell__tt_025C_3v30.lib"
    path.write_text(path.read_text()[:5000])
    assert str(path) in refused(copy, tmp_path, capsys, "INV_1")


def test_liberty_without_the_cell_fails_with_its_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    path = copy / "lib" / "thickcell__tt_025C_3v30.lib"
    path.write_text(path.read_text().replace('cell ("INV_1")', 'cell ("INV_9")'))
    assert str(path) in refused(copy, tmp_path, capsys, "INV_1")


def test_missing_and_garbled_lef_fail_with_its_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    path = copy / "lef" / "INV_1.lef"
    path.write_text(path.read_text().replace("  SIZE", "  SIZED"))
    assert f"{path}: MACRO INV_1 has no CLASS or no SIZE" in refused(copy, tmp_path, capsys, "INV_1")
    path.unlink()
    assert str(path) in refused(copy, tmp_path, capsys, "INV_1")


def test_missing_and_garbled_gds_fail_with_its_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    path = copy / "gds" / "INV_1.gds"
    path.write_bytes(path.read_bytes()[:200])
    assert str(path) in refused(copy, tmp_path, capsys, "INV_1")
    path.unlink()
    assert str(path) in refused(copy, tmp_path, capsys, "INV_1")


def test_garbled_yield_report_fails_with_its_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    path = copy / "yield" / "INV_1.txt"
    path.write_text(path.read_text().replace("nets with cuts: 4", "nets with cuts: 5"))
    assert f"{path}: its counts don't match its rows" in refused(copy, tmp_path, capsys, "INV_1")


def test_missing_kit_liberty_stops_with_its_path(build, tmp_path, capsys):
    missing = tmp_path / "nokit" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert str(missing) in refused(build, tmp_path, capsys, "MAJ3_1", kit=missing)


def test_kit_liberty_without_the_counterpart_fails_with_its_path(build, tmp_path, capsys):
    kit = tmp_path / "kit.lib"
    kit.write_text('library ("nokit") { cell ("sky130_fd_sc_hd__inv_1") { area : 1; } }\n')
    assert f"{kit}: 0 cells named sky130_fd_sc_hd__mux2_1" in refused(build, tmp_path, capsys, "MUX2_1", kit=kit)


# the corners of both configurations

def test_a_missing_5v_liberty_fails_with_its_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    path = copy / "lib" / "thickcell__ff_n40C_5v50.lib"
    path.unlink()
    assert str(path) in refused(copy, tmp_path, capsys, "INV_1")


def test_a_liberty_header_without_its_supply_fails_with_its_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    path = copy / "lib" / "thickcell__tt_025C_5v00.lib"
    path.write_text(path.read_text().replace("  nom_voltage : 5;\n", ""))
    assert f"{path}: the header gives no supply" in refused(copy, tmp_path, capsys, "INV_1")


def test_swapped_corner_libraries_fail_with_their_path(build, tmp_path, capsys):
    copy = broken_copy(build, tmp_path)
    fast, typical = copy / "lib" / "thickcell__ff_n40C_5v50.lib", copy / "lib" / "thickcell__tt_025C_5v00.lib"
    texts = fast.read_text(), typical.read_text()
    fast.write_text(texts[1])
    typical.write_text(texts[0])
    error = refused(copy, tmp_path, capsys, "INV_1")
    assert str(fast) in error or str(typical) in error


def test_the_typical_corner_is_the_first_tt_one():
    corners = [Corner("ss_100C_4v50", "ss", 4.5, 100), Corner("tt_025C_5v00", "tt", 5.0, 25),
               Corner("tt_025C_4v50", "tt", 4.5, 25)]
    assert datasheet.typical_corner(corners, "five.toml") == "tt_025C_5v00"
    assert datasheet.typical_corner(corners[::-1], "five.toml") == "tt_025C_4v50"
    with pytest.raises(datasheet.DatasheetError, match="five.toml: no tt corner"):
        datasheet.typical_corner(corners[:1], "five.toml")


def test_index_ratios_by_hand():
    figures = {"tt_025C_3v30": {"delay": 0.5, "energy": 0.2, "leakage": 0.04},
               "tt_025C_5v00": {"delay": 0.35, "energy": 0.46, "leakage": 0.1}}
    row = {"cell": "MAJ3_1", "function": "x", "area": 34.1, "delays": {}, "typical": figures}
    lines = datasheet.index_lines([row], ["tt_025C_3v30", "tt_025C_5v00"], ("tt_025C_3v30", "tt_025C_5v00"))
    # 0.35 / 0.5 = 0.70, 0.46 / 0.2 = 2.30, 0.1 / 0.04 = 2.50: the 5 V figure over the 3.3 V one
    assert "| MAJ3_1 | 0.500 | 0.350 | 0.70 | 0.2000 | 0.4600 | 2.30 | 0.0400 | 0.1000 | 2.50 |" in lines
    swapped = datasheet.index_lines([row], ["tt_025C_5v00", "tt_025C_3v30"], ("tt_025C_5v00", "tt_025C_3v30"))
    assert "| MAJ3_1 | 0.350 | 0.500 | 1.43 | 0.4600 | 0.2000 | 0.43 | 0.1000 | 0.0400 | 0.40 |" in swapped
