"""Drive, tie and fill cells: fingers, cells with no input, INV_4 against INV_1 and the ties at their rails."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from support import CELLS, ROOT, TT, built_file, kit_startup
from thickcell.layout.draw import DrawError, draw
from thickcell.layout.magic import lef_class
from thickcell.layout.reader import ReadError, read_cell
from thickcell.layout.retarget import retarget
from thickcell.views.characterise import LEAKAGE_FLOOR_AMPS
from thickcell.views.corners import LIMITS, load_corners
from thickcell.views.liberty import interpolate, library_corner, read_library

LIBERTY = ROOT / "lib" / "thickcell__tt_025C_3v30.lib"
TT_LIBERTY = "lib/thickcell__tt_025C_3v30.lib"


def one_thread(deck, timeout):
    """Run ngspice on a deck in its own folder, in the kit's mode and on one thread as the start-up file
    there says."""
    kit_startup(deck.parent)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          timeout=timeout)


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
# every corner of both configurations: signoff's arcs skip the tie cells at each of them (R78)
CORNERS = [corner.name for corner in load_corners(*(ROOT / path for path in LIMITS))]


def corner_library(built, corner):
    """The built Liberty of one corner and the corner that its header gives."""
    path = built_file(built, f"lib/thickcell__{corner}.lib", "make lib")
    library = read_library(path)
    return library, library_corner(library, path)


def tie_dc(extracted_ties, corner, folder):
    """Each tie cell's output level with no load and with LOAD_OHMS to the other rail, and the unloaded
    copy's supply current, at one corner with the kit's full models. Each cell has a deck of its own, as in
    characterisation: the leakage, some 1e-17 A at tt, is at ngspice's floor and moves with the rest of the
    circuit."""
    found = {}
    for cell, output, rail in TIES:
        other = "VSS" if rail == "VDD" else "VDD"
        deck = folder / f"{cell}_{corner.name}_dc.spice"
        deck.write_text(f"""* {cell} at its rail, unloaded and loaded, at {corner.name}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}
.include {extracted_ties[cell]}
.temp {corner.temp:g}
vfree FREE_VDD 0 {corner.vdd:g}
vvdd VDD 0 {corner.vdd:g}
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
        run = one_thread(deck, 120)
        levels = re.search(r"^levels (\S+) (\S+) (\S+)$", run.stdout, re.M)
        assert levels, run.stdout + run.stderr
        found[cell] = tuple(float(value) for value in levels.groups())
    return found


@pytest.fixture(scope="session")
def tie_levels(extracted_ties, built, tmp_path_factory):
    """The DC levels of both tie cells at every corner, with each corner's supply, temperature and process
    read from the header of its built Liberty: {corner: (Corner, {cell: (free, loaded, supply current)})}."""
    folder = tmp_path_factory.mktemp("tie_dc")
    corners = {name: corner_library(built, name)[1] for name in CORNERS}

    # one folder a corner, the corners on as many ngspice processes at once as there are cores
    def run(name):
        (folder / name).mkdir()
        return tie_dc(extracted_ties, corners[name], folder / name)

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        levels = dict(zip(CORNERS, pool.map(run, CORNERS)))
    return {name: (corners[name], levels[name]) for name in CORNERS}


def drive_figures(level, rail, vdd):
    """Resistance to the rail in kohm from the loaded level, and the leakage in nW: the load and the tie's
    channel divide the supply, R = R_load * drop / (vdd - drop)."""
    free, loaded, current = level
    target = vdd if rail == "VDD" else 0.0
    drop = abs(loaded - target)
    return LOAD_OHMS * drop / (vdd - drop) / 1e3, vdd * abs(current) * 1e9, abs(free - target)


@pytest.mark.built
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell, output, rail", TIES)
def test_tie_output_at_its_rail(cell, output, rail, corner, tie_levels, built):
    header, levels = tie_levels[corner]
    resistance_kohm, leakage_nw, offset = drive_figures(levels[cell], rail, header.vdd)
    library, _ = corner_library(built, corner)
    group = library.one("cell", cell)
    pin = group.one("pin", output)
    liberty = float(pin.attributes["pulling_resistance"])
    liberty_leakage = float(group.attributes["cell_leakage_power"])
    print(f"{cell} at {corner} ({header.vdd:g} V, {header.temp:g} C): {output} {offset:.2e} V off its rail "
          f"unloaded, {levels[cell][1]:.4f} V into {LOAD_OHMS / 1e3:g} kohm: {resistance_kohm:.3f} kohm against "
          f"Liberty's {liberty:.3f} kohm ({pin.attributes['driver_type']}); leakage {leakage_nw:.4g} nW against "
          f"{liberty_leakage:.4g} nW")
    assert offset <= 1e-3
    assert resistance_kohm == pytest.approx(liberty, rel=0.1)
    assert pin.attributes["driver_type"] == ("pull_up" if rail == "VDD" else "pull_down")
    # the supply current at rest is round-off below the floor that an operating point resolves, and the
    # characteriser writes it as zero there
    if abs(levels[cell][2]) < LEAKAGE_FLOOR_AMPS:
        assert liberty_leakage == 0
    else:
        assert liberty_leakage / 1.35 <= leakage_nw <= liberty_leakage * 1.35


@pytest.mark.built
@pytest.mark.parametrize("cell, output, rail", TIES)
def test_tie_drive_at_ff_tells_the_corners_apart(cell, output, rail, tie_levels, built):
    """The resistance to its rail at ff_n40C_5v50 from the DC run lies within 10 % of that corner's Liberty
    and of no other corner's, so a swapped corner fails, and so does a factor of 2."""
    header, levels = tie_levels["ff_n40C_5v50"]
    measured = drive_figures(levels[cell], rail, header.vdd)[0]
    written = {}
    for corner in CORNERS:
        library, _ = corner_library(built, corner)
        written[corner] = float(library.one("cell", cell).one("pin", output).attributes["pulling_resistance"])
    print(f"{cell} at ff_n40C_5v50: {measured:.3f} kohm by the DC run; Liberty: "
          + ", ".join(f"{corner} {value:.3f}" for corner, value in written.items()))
    assert [corner for corner, value in written.items() if value == pytest.approx(measured, rel=0.1)] == [
        "ff_n40C_5v50"]
    for factor in (0.5, 2):
        assert not written["ff_n40C_5v50"] * factor == pytest.approx(measured, rel=0.1)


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
    run = one_thread(deck, 300)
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
