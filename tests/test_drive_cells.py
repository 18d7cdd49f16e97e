"""Drive, tie and fill cells: fingers, cells with no input, INV_4 against INV_1 and the ties at their rails."""

import os
import re
import shutil
import signal
import subprocess

import pytest

from support import CELLS, ROOT, TT
from thickcell.draw import draw
from thickcell.liberty import interpolate, read_library
from thickcell.magic import lef_class
from thickcell.reader import ReadError, read_cell
from thickcell.retarget import retarget

LIBERTY = ROOT / "lib" / "thickcell__tt_025C_3v30.lib"


def edited_copy(tmp_path, name, old, new):
    """Copy a library cell with one piece of its placement replaced."""
    folder = tmp_path / name
    shutil.copytree(CELLS / name, folder)
    place = folder / f"{name}.place.toml"
    text = place.read_text()
    assert text.count(old) == 1, f"expected one {old!r} in {place}"
    place.write_text(text.replace(old, new))
    return folder, place


# fingers and cells with no input

def test_fingers_with_an_output_landing_left_out_are_refused(tmp_path, rules, template):
    print("INV_4 with both met1 straps on track 1, which join the middle N landing of Y, removed")
    folder, place = edited_copy(tmp_path, "INV_4", '  { net = "Y", layer = "met1", track = 1, first = 4, last = 8 },\n',
                                "")
    text = place.read_text()
    strap = '  { net = "Y", layer = "met1", track = 1, first = 0, last = 4 },\n'
    assert text.count(strap) == 1
    place.write_text(text.replace(strap, ""))
    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)
    message = str(caught.value)
    print(message)
    assert str(place) in message and caught.value.line > 0
    assert "net Y is not joined" in message and "column 8 P row; column 4 N row)" in message


def test_one_strap_left_out_still_joins_the_fingers(tmp_path, rules, template):
    print("INV_4 with only the strap from column 4 to 8 on track 1 removed: column 8 still joins through "
          "its li1 and track 10")
    folder, place = edited_copy(tmp_path, "INV_4", '  { net = "Y", layer = "met1", track = 1, first = 4, last = 8 },\n',
                                "")
    assert read_cell(folder, template, rules).name == "INV_4"


def test_cell_with_no_input_is_read_and_built(rules, template):
    cell = read_cell(CELLS / "TIEHI", template, rules)
    assert (cell.inputs, cell.outputs) == ([], ["HI"])
    assert cell.function["HI"]({}) == 1
    drawing = draw(retarget(cell, rules), template, rules)
    assert drawing.width == pytest.approx(3 * template.site)
    assert lef_class(cell) == "CORE TIEHIGH"
    assert lef_class(read_cell(CELLS / "TIELO", template, rules)) == "CORE TIELOW"


def test_function_naming_a_pin_the_netlist_lacks_is_refused(tmp_path, rules, template):
    folder, place = edited_copy(tmp_path, "TIEHI", 'function = { HI = "1" }', 'function = { HI = "A" }')
    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)
    print(caught.value)
    assert "function of HI reads A, which is no input port" in str(caught.value)
    assert str(place) in str(caught.value)


def test_fill_4_is_four_sites(rules, template):
    cell = read_cell(CELLS / "FILL_4", template, rules)
    drawing = draw(cell, template, rules)
    assert drawing.width == pytest.approx(4 * template.site)
    assert lef_class(cell) == "CORE SPACER"


# INV_4 against four INV_1

def pin_capacitance(library, cell, pin):
    return float(library.one("cell", cell).one("pin", pin).attributes["capacitance"])


def worst_delay(library, cell, output, slew, load):
    timing = library.one("cell", cell).one("pin", output).one("timing")
    return max(interpolate(timing.one(table), slew, load) for table in ("cell_rise", "cell_fall"))


def test_inv_4_is_four_inv_1():
    library = read_library(LIBERTY)
    single, quad = pin_capacitance(library, "INV_1", "A"), pin_capacitance(library, "INV_4", "A")
    delay_1 = worst_delay(library, "INV_1", "Y", 0.1, 0.02)
    delay_4 = worst_delay(library, "INV_4", "Y", 0.1, 0.08)
    print(f"input capacitance: INV_4 {quad:.5f} pF, four INV_1 {4 * single:.5f} pF; "
          f"worst delay at 0.1 ns: INV_1 into 0.02 pF {delay_1:.4f} ns, INV_4 into 0.08 pF {delay_4:.4f} ns")
    assert quad == pytest.approx(4 * single, rel=0.15)
    assert delay_4 == pytest.approx(delay_1, rel=0.15)
    # a factor of 2 in either figure would fail
    assert not quad == pytest.approx(2 * single, rel=0.15)
    assert not delay_4 == pytest.approx(2 * delay_1, rel=0.15)


# the tie cells at their rails, by a DC run of the extracted cells apart from the characteriser

@pytest.fixture(scope="session")
def extracted_ties(library, tmp_path_factory):
    """TIEHI and TIELO of the test build as signoff extract writes them."""
    folder = tmp_path_factory.mktemp("ties")
    config = folder / "ties.toml"
    config.write_text(f'include = "{ROOT}/signoff/thickcell.limits.toml"\n\n'
                      f'[library]\ncells = ["TIEHI", "TIELO"]\nlayout = "{library}/gds/{{cell}}.gds"\n'
                      f'schematic = "{library}/spice/{{cell}}.spice"\n'
                      f'lef = ["{library}/lef/{{cell}}.lef", "{library}/lef/thick12_site.lef"]\n')
    command = ["signoff", "extract", str(config), "TIEHI", "TIELO", "--to", str(folder), "--out",
               str(folder / "logs"), "-j", "2"]
    run = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           start_new_session=True)
    try:
        stdout, stderr = run.communicate(timeout=300)
    except subprocess.TimeoutExpired:
        os.killpg(run.pid, signal.SIGKILL)
        stdout, stderr = run.communicate()
        pytest.fail(f"signoff extract gave no end within 300 s:\n{stdout}{stderr}")
    assert run.returncode == 0, stdout + stderr
    return {name: folder / f"{name}.spice" for name in ("TIEHI", "TIELO")}


LOAD_OHMS = 330e3


def dc_run(netlist, cell, output, rail, folder):
    """Output level with no load and with LOAD_OHMS to the other rail, and the unloaded copy's supply
    current, at tt; each copy has a VDD source of its own."""
    other = "VSS" if rail == "VDD" else "VDD"
    deck = folder / f"{cell}_dc.spice"
    deck.write_text(f"""* {cell} at its rail, unloaded and loaded
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
.temp 25
vfree FREE_VDD 0 {TT.vdd}
vvdd VDD 0 {TT.vdd}
vvss VSS 0 0
xfree FREE FREE_VDD VSS {cell}
xload LOADED VDD VSS {cell}
rload LOADED {other} {LOAD_OHMS:g}
.control
op
echo "free $&v(free) loaded $&v(loaded) supply $&i(vfree)"
quit
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = re.search(r"^free (\S+) loaded (\S+) supply (\S+)$", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    return tuple(float(value) for value in found.groups())


@pytest.mark.parametrize("cell, output, rail", [("TIEHI", "HI", "VDD"), ("TIELO", "LO", "VSS")])
def test_tie_output_at_its_rail(cell, output, rail, extracted_ties, tmp_path):
    free, loaded, supply = dc_run(extracted_ties[cell], cell, output, rail, tmp_path)
    level = TT.vdd if rail == "VDD" else 0.0

    # the load and the tie's channel divide the supply: R = R_load * drop / (vdd - drop)
    drop = abs(loaded - level)
    resistance_kohm = LOAD_OHMS * drop / (TT.vdd - drop) / 1e3
    leakage_nw = TT.vdd * abs(supply) * 1e9
    group = read_library(LIBERTY).one("cell", cell)
    pin = group.one("pin", output)
    liberty = float(pin.attributes["pulling_resistance"])
    liberty_leakage = float(group.attributes["cell_leakage_power"])
    print(f"{cell}: {output} at {free:.6f} V unloaded, {loaded:.4f} V into {LOAD_OHMS / 1e3:g} kohm: "
          f"{resistance_kohm:.3f} kohm against Liberty's {liberty:.3f} kohm ({pin.attributes['driver_type']}); "
          f"leakage {leakage_nw:.4g} nW against {liberty_leakage:.4g} nW")
    assert free == pytest.approx(level, abs=1e-3)
    assert resistance_kohm == pytest.approx(liberty, rel=0.1)
    assert pin.attributes["driver_type"] == ("pull_up" if rail == "VDD" else "pull_down")
    assert liberty_leakage / 1.35 <= leakage_nw <= liberty_leakage * 1.35
