"""Drive, tie and fill cells: fingers, cells with no input, INV_4 against INV_1 and the ties at their rails."""

import os
import re
import shutil
import subprocess

import pytest

from support import CELLS, ROOT, TT, built_file
from thickcell.layout.draw import DrawError, draw
from thickcell.layout.magic import lef_class
from thickcell.layout.reader import ReadError, read_cell
from thickcell.layout.retarget import retarget
from thickcell.views.liberty import interpolate, read_library

LIBERTY = ROOT / "lib" / "thickcell__tt_025C_3v30.lib"
TT_LIBERTY = "lib/thickcell__tt_025C_3v30.lib"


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

def extracted(built, names):
    """Cells as make lib extracted them with signoff extract, by name."""
    return {name: built_file(built, f"extracted/{name}.spice", "make lib") for name in names}


@pytest.fixture(scope="session")
def extracted_ties(built):
    return extracted(built, ["TIEHI", "TIELO"])


@pytest.fixture(scope="session")
def extracted_voters(built):
    return extracted(built, ["MIN3_1", "MAJ3_1", "INV_1", "MUX2_1"])


LOAD_OHMS = 330e3
TIES = (("TIEHI", "HI", "VDD"), ("TIELO", "LO", "VSS"))


@pytest.fixture(scope="session")
def tie_levels(extracted_ties, tmp_path_factory):
    """Each tie cell's output level with no load and with LOAD_OHMS to the other rail, and the unloaded
    copy's supply current, at tt. Each cell has a deck of its own, as in characterisation: the leakage,
    some 1e-17 A, is at ngspice's floor and moves with the rest of the circuit."""
    folder = tmp_path_factory.mktemp("tie_dc")
    found = {}
    for cell, output, rail in TIES:
        other = "VSS" if rail == "VDD" else "VDD"
        deck = folder / f"{cell}_dc.spice"
        deck.write_text(f"""* {cell} at its rail, unloaded and loaded
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {extracted_ties[cell]}
.temp 25
vfree FREE_VDD 0 {TT.vdd}
vvdd VDD 0 {TT.vdd}
vvss VSS 0 0
xfree FREE FREE_VDD VSS {cell}
xload LOADED VDD VSS {cell}
rload LOADED {other} {LOAD_OHMS:g}
.control
op
echo "levels $&v(free) $&v(loaded) $&i(vfree)"
quit
.endc
.end
""")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
        levels = re.search(r"^levels (\S+) (\S+) (\S+)$", run.stdout, re.M)
        assert levels, run.stdout + run.stderr
        found[cell] = tuple(float(value) for value in levels.groups())
    return found


@pytest.mark.built
@pytest.mark.parametrize("cell, output, rail", TIES)
def test_tie_output_at_its_rail(cell, output, rail, tie_levels, built):
    free, loaded, supply = tie_levels[cell]
    level = TT.vdd if rail == "VDD" else 0.0

    # the load and the tie's channel divide the supply: R = R_load * drop / (vdd - drop)
    drop = abs(loaded - level)
    resistance_kohm = LOAD_OHMS * drop / (TT.vdd - drop) / 1e3
    leakage_nw = TT.vdd * abs(supply) * 1e9
    group = read_library(built_file(built, TT_LIBERTY, "make lib")).one("cell", cell)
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


# the MUX2_1 select swap, in the placement and in the built layout

def test_select_swap_in_the_placement_stops_the_build(tmp_path, rules, template):
    print("MUX2_1 with the pins of S and A0 exchanged in its placement")
    folder, place = edited_copy(tmp_path, "MUX2_1", "pins = { A0 = 3, A1 = 5, S = 7, X = 14 }",
                                "pins = { A0 = 7, A1 = 5, S = 3, X = 14 }")
    cell = retarget(read_cell(folder, template, rules), rules)
    with pytest.raises(DrawError) as caught:
        draw(cell, template, rules)
    print(caught.value)
    assert "pin A0 column 7 has no li1 of A0" in str(caught.value)


def test_swap_pins_exchanges_two_labels():
    import importlib.util
    spec = importlib.util.spec_from_file_location("swap_pins", ROOT / "tests" / "faults" / "swap_pins.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    lines = ["flabel locali s 412 363 452 429 0 FreeSans 100 0 0 0 A0", "port 1 nsew signal input",
             "flabel locali s 796 363 836 501 0 FreeSans 100 0 0 0 S", "port 3 nsew signal input"]
    for first, second in (("S", "A0"), ("A0", "S")):
        out, swapped = module.swap(lines, first, second)
        assert swapped == 2
        assert out[0].endswith(" S") and out[2].endswith(" A0") and out[1::2] == lines[1::2]
    assert module.swap(lines, "S", "A9")[1] == 1


# MIN3_1 against MAJ3_1 and INV_1, and the MUX2_1 select arc against a direct simulation

def run_deck(deck, text):
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def models():
    return f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt"


@pytest.mark.built
def test_min3_equals_maj3_then_inv1(extracted_voters, tmp_path):
    # every input vector, held long enough to settle, on both circuits side by side
    vectors = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    sources = []
    for index, pin in enumerate("ABC"):
        points = " ".join(f"{10 * n + 0.5}n {TT.vdd * vector[index]:g} {10 * n + 9.5}n {TT.vdd * vector[index]:g}"
                          for n, vector in enumerate(vectors))
        sources.append(f"v{pin.lower()} {pin} 0 pwl(0 0 {points})")
    lines = "\n".join(f"meas tran min_{n} find v(y_min) at={10 * n + 9}n\n"
                      f"meas tran pair_{n} find v(y_pair) at={10 * n + 9}n\n"
                      f'echo "vector {n} $&min_{n} $&pair_{n}"' for n in range(len(vectors)))
    output = run_deck(tmp_path / "min3.spice", f"""* MIN3_1 against MAJ3_1 then INV_1, extracted, tt
{models()}
.include {extracted_voters["MIN3_1"]}
.include {extracted_voters["MAJ3_1"]}
.include {extracted_voters["INV_1"]}
.temp 25
vvdd VDD 0 {TT.vdd}
vvss VSS 0 0
{chr(10).join(sources)}
xmin A B C Y_MIN VDD VSS MIN3_1
xmaj A B C X_MAJ VDD VSS MAJ3_1
xinv X_MAJ Y_PAIR VDD VSS INV_1
cmin Y_MIN 0 5f
cpair Y_PAIR 0 5f
.control
tran 10p {10 * len(vectors)}n
{lines}
quit
.endc
.end
""")
    found = {int(n): (float(one), float(two)) for n, one, two in re.findall(r"^vector (\d+) (\S+) (\S+)$", output, re.M)}
    assert sorted(found) == list(range(len(vectors))), output
    for n, (a, b, c) in enumerate(vectors):
        level = TT.vdd * (0 if a + b + c >= 2 else 1)
        one, two = found[n]
        print(f"A B C = {a}{b}{c}: MIN3_1 {one:.3f} V, MAJ3_1 then INV_1 {two:.3f} V, minority {level:g} V")
        assert one == pytest.approx(level, abs=0.1 * TT.vdd)
        assert two == pytest.approx(level, abs=0.1 * TT.vdd)


HALVES = ((0, 1, "positive_unate"), (1, 0, "negative_unate"))


@pytest.fixture(scope="session")
def select_delays(extracted_voters, tmp_path_factory):
    """S to X delays of MUX2_1 with A0 and A1 held each way, S ramping with a 0.1 ns slew (20 % to 80 %)
    into 20 fF, at tt, both halves in one deck: (delay when S rises, delay when S falls) in ns."""
    ramp = 0.1 / 0.6
    half = TT.vdd / 2
    lines, measures = [], []
    for a0, a1, _ in HALVES:
        node = f"X{a0}{a1}"
        lines += [f"va0_{a0}{a1} A0_{a0}{a1} 0 {TT.vdd * a0:g}", f"va1_{a0}{a1} A1_{a0}{a1} 0 {TT.vdd * a1:g}",
                  f"xmux_{a0}{a1} A0_{a0}{a1} A1_{a0}{a1} S {node} VDD VSS MUX2_1", f"cload_{a0}{a1} {node} 0 20f"]
        measures += [f"meas tran rise_{a0}{a1} trig v(s) val={half:g} rise=1 targ v({node.lower()}) val={half:g} cross=1",
                     f"meas tran fall_{a0}{a1} trig v(s) val={half:g} fall=1 targ v({node.lower()}) val={half:g} cross=2",
                     f'echo "select {a0}{a1} $&rise_{a0}{a1} $&fall_{a0}{a1}"']
    output = run_deck(tmp_path_factory.mktemp("mux2") / "mux2.spice", f"""* MUX2_1 select arc, both halves, extracted, tt
{models()}
.include {extracted_voters["MUX2_1"]}
.temp 25
vvdd VDD 0 {TT.vdd}
vvss VSS 0 0
vs S 0 pwl(0 0 2n 0 {2 + ramp:.4f}n {TT.vdd:g} 12n {TT.vdd:g} {12 + ramp:.4f}n 0)
{chr(10).join(lines)}
.control
tran 5p 22n
{chr(10).join(measures)}
quit
.endc
.end
""")
    found = {key: (float(rise) * 1e9, float(fall) * 1e9)
             for key, rise, fall in re.findall(r"^select (\d\d) (\S+) (\S+)$", output, re.M)}
    assert sorted(found) == ["01", "10"], output
    return found


@pytest.mark.built
@pytest.mark.parametrize("a0, a1, sense", HALVES)
def test_mux2_select_halves_match_a_direct_simulation(a0, a1, sense, select_delays, built):
    rise_s, fall_s = select_delays[f"{a0}{a1}"]

    # the Liberty arc of this half, as make lib wrote it: its sense and when, its tables at 0.1 ns and 0.02 pF
    pin = read_library(built_file(built, TT_LIBERTY, "make lib")).one("cell", "MUX2_1").one("pin", "X")
    arcs = [timing for timing in pin.find("timing") if timing.attributes["related_pin"] == "S"
            and timing.attributes["timing_sense"] == sense]
    assert len(arcs) == 1, [timing.attributes for timing in pin.find("timing")]
    arc = arcs[0]
    when = arc.attributes.get("when", "")
    table = {"positive_unate": (("cell_rise", rise_s), ("cell_fall", fall_s)),
             "negative_unate": (("cell_fall", rise_s), ("cell_rise", fall_s))}[sense]
    for name, direct in table:
        liberty = interpolate(arc.one(name), 0.1, 0.02)
        print(f"S to X, A0 = {a0}, A1 = {a1} ({sense}, when {when}): {name} {liberty:.4f} ns in Liberty, "
              f"{direct:.4f} ns direct")
        assert liberty == pytest.approx(direct, rel=0.10)
    assert when in ("A1&!A0", "!A0&A1") if sense == "positive_unate" else when in ("A0&!A1", "!A1&A0"), when
