"""Proof block: the tap distance, tapcell's checkerboard and the routed adder over every vector."""

import math
import os
import re
import subprocess

import klayout.db as db
import pytest

from support import CASES, ROOT, built_file
from thickcell.layout.cuts import LayoutError
from thickcell.layout.layers import BOUNDARY, DIFF, LICON, TAP
from thickcell.studies import tapdistance
from thickcell.studies.tapdistance import TapError, contact_offset, least_inset, tap_distance

SITE = 0.48
BENCH = CASES / "block" / "voted_adder4_bench.v"
LIBERTY = ROOT / "lib" / "thickcell__tt_025C_3v30.lib"


# the tap distance

def test_tap_distance_against_a_hand_calculation():
    # 14.915 - 0.03 - 0.395 + 0.165 = 14.655 um of room; 14.655 / 0.48 = 30.53, so 30 sites, 14.40 um
    assert tap_distance(14.915, 0.03, 0.395, 0.165, SITE) == (30, 14.40)
    # at the cap the room is 14.625 - 0.015 more inset: 30 sites still
    assert tap_distance(14.915, 0.06, 0.395, 0.180, SITE) == (30, 14.40)


@pytest.mark.parametrize("reach, sites", [(14.660, 30), (14.655, 29)], ids=["just_inside", "just_past"])
def test_tap_distance_at_the_limit(reach, sites):
    # 30 sites need 14.40 + 0.395 - 0.165 + 0.03 = 14.66 um of reach
    print(f"reach {reach:.3f} um")
    assert tap_distance(reach, 0.03, 0.395, 0.165, SITE) == (sites, round(sites * SITE, 6))


@pytest.mark.parametrize("reach, margin, offset, inset, site, words", [
    (float("nan"), 0.03, 0.395, 0.165, SITE, "reach must be a number"),
    (14.915, -0.01, 0.395, 0.165, SITE, "margin must be a number"),
    (14.915, 0.03, "0.395", 0.165, SITE, "offset must be a number"),
    (14.915, 0.03, 0.395, 0.165, 0.0, "site must be wider"),
    (0.5, 0.03, 0.395, 0.165, SITE, "holds no site"),
], ids=["nan", "negative", "text", "no_site", "short_reach"])
def test_tap_distance_refuses_bad_input(reach, margin, offset, inset, site, words):
    with pytest.raises(TapError, match=words):
        tap_distance(reach, margin, offset, inset, site)


def write_cell(path, name, shapes, boundary=(0.0, 0.0, 1.44, 4.44)):
    """A GDS of one flat cell drawn in um, with its boundary unless None."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if boundary:
        top.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(*boundary))
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_contact_offset_of_the_drawn_tap(library):
    assert contact_offset(library / "gds" / "TAP.gds") == pytest.approx(0.395, abs=1e-9)


def test_contact_offset_takes_the_nearer_side(tmp_path):
    # a contact 0.30 um from the left side and one 0.25 um from the right side
    shapes = [(TAP, 0.0, -0.2, 1.44, 0.2), (LICON, 0.30, -0.085, 0.47, 0.085), (LICON, 1.02, -0.085, 1.19, 0.085)]
    for order in (shapes, [shapes[0], shapes[2], shapes[1]]):
        assert contact_offset(write_cell(tmp_path / "TAP.gds", "TAP", order)) == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("kind", ["no_contact", "no_boundary", "missing"])
def test_contact_offset_refuses_a_bad_tap(kind, tmp_path):
    path = tmp_path / "TAP.gds"
    if kind == "no_contact":
        write_cell(path, "TAP", [(TAP, 0.0, -0.2, 1.44, 0.2), (LICON, 2.0, 2.0, 2.17, 2.17)])
    elif kind == "no_boundary":
        write_cell(path, "TAP", [(TAP, 0.0, -0.2, 1.44, 0.2), (LICON, 0.3, -0.085, 0.47, 0.085)], boundary=None)
    with pytest.raises((TapError, LayoutError)) as caught:
        contact_offset(path)
    print(caught.value)
    words = {"no_contact": "no licon on its taps", "no_boundary": "no cell boundary", "missing": "no GDS"}[kind]
    assert words in str(caught.value)


def test_least_inset_in_both_orders(tmp_path):
    near = write_cell(tmp_path / "NEAR.gds", "NEAR", [(DIFF, 0.17, 0.7, 1.0, 1.5)])
    far = write_cell(tmp_path / "FAR.gds", "FAR", [(DIFF, 0.30, 0.7, 1.2, 1.5)])
    bare = write_cell(tmp_path / "BARE.gds", "BARE", [])
    for cells in ([near, far, bare], [bare, far, near]):
        assert least_inset(cells) == (pytest.approx(0.17, abs=1e-9), "NEAR")
    # the right side counts too: 1.44 - 1.30 = 0.14
    right = write_cell(tmp_path / "RIGHT.gds", "RIGHT", [(DIFF, 0.5, 0.7, 1.30, 1.5)])
    assert least_inset([near, right]) == (pytest.approx(0.14, abs=1e-9), "RIGHT")
    with pytest.raises(TapError, match="no cell with diffusion"):
        least_inset([bare])


def test_command_on_the_built_library(library, capsys):
    assert tapdistance.main(["--build", str(library)]) == 0
    output = capsys.readouterr().out
    assert tapdistance.main(["--build", str(library), "--um"]) == 0
    alone = capsys.readouterr().out
    print(output, alone)
    assert "TAP contact offset 0.395 um, least diffusion inset 0.165 um" in output
    assert "tap distance: 30 sites, 14.40 um" in output
    assert alone == "14.40\n"


def test_command_without_a_build_summary_fails(tmp_path, capsys):
    assert tapdistance.main(["--build", str(tmp_path)]) == 1
    assert "no build summary at" in capsys.readouterr().err


# the block that make block placed and routed from the cells of make cells, and the wide block of make sweep

def placed_block(folder, made_by):
    block = folder / "block"
    for name in ("voted_adder4.def", "voted_adder4.routed.v", "tapdistance.txt"):
        built_file(block, name, made_by)
    return block


@pytest.fixture(scope="session")
def block(built):
    return placed_block(built, "make block")


@pytest.fixture(scope="session")
def wide_block(wide):
    """The block from the wide variant's cells: the table's policy at the cap of 0.06 um."""
    return placed_block(wide, "make sweep")


def test_block_that_make_has_not_built_fails(tmp_path):
    (tmp_path / "block").mkdir()
    (tmp_path / "block" / "voted_adder4.def").write_text("")
    with pytest.raises(pytest.fail.Exception, match="voted_adder4.routed.v; run make block first"):
        placed_block(tmp_path, "make block")


def placed_taps(definition):
    """TAP starts in um by row, and each row's start, end and orientation, from a DEF."""
    text = definition.read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = {}
    for name, x, y, orient, count, step in re.findall(
            r"^ROW (\S+) thick12 (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M):
        rows[int(y) / units] = (int(x) / units, (int(x) + int(count) * int(step)) / units, orient)
    if not rows:
        raise ValueError(f"{definition}: no thick12 rows")
    taps = {y: [] for y in rows}
    for x, y in re.findall(r"^\s*- \S+ TAP (?:\+ SOURCE \S+ )?\+ (?:FIXED|PLACED) \( (\d+) (\d+) \)", text, re.M):
        if int(y) / units not in taps:
            raise ValueError(f"{definition}: a TAP at y = {int(y) / units} lies on no row")
        taps[int(y) / units].append(int(x) / units)
    if not any(taps.values()):
        raise ValueError(f"{definition}: no TAP placed")
    return rows, {y: sorted(xs) for y, xs in taps.items()}


def used_distance(block):
    """The tap distance in um that the flow gave tapcell, from the block's tapdistance.txt."""
    return float(re.search(r"tap distance: \d+ sites, ([\d.]+) um", (block / "tapdistance.txt").read_text()).group(1))


def farthest_from_contacts(span, contacts):
    """Largest distance in x from a point of the span to the nearest contact interval."""
    start, end = span
    contacts = sorted(contacts)
    if not contacts:
        return math.inf
    far = max(contacts[0][0] - start, end - contacts[-1][1], 0.0)
    for (_, right), (left, _) in zip(contacts, contacts[1:]):
        far = max(far, (left - right) / 2)
    return far


@pytest.mark.built
def test_tapcell_checkerboard_keeps_every_diffusion_in_reach(block, built):
    print("each band of well, between two rows that share a rail or under a boundary row's outer rail")
    rows, taps = placed_taps(block / "voted_adder4.def")
    layout = db.Layout()
    layout.read(str(built / "gds" / "TAP.gds"))
    cell = layout.cell("TAP")
    contacts = [box.bbox().to_dtype(layout.dbu) for box in
                (db.Region(cell.begin_shapes_rec(layout.layer(*LICON))) & db.Region(cell.begin_shapes_rec(
                    layout.layer(*TAP)))).each()]
    spans = sorted({(box.left, box.right) for box in contacts})
    distance = used_distance(block)
    reach = tapdistance.REACH_UM - tapdistance.build_margin(built)

    # a band is two neighbouring rows, or the bottom and top rows alone on their outer rails
    heights = sorted(rows)
    bands = [[heights[0]]] + [[low, high] for low, high in zip(heights, heights[1:])] + [[heights[-1]]]
    found = []
    for band in bands:
        starts = sorted(x for y in band for x in taps[y])
        assert starts, f"no TAP in the band of the rows at y = {band}"
        first, last = min(rows[y][0] for y in band), max(rows[y][1] for y in band)
        intervals = [(start + left, start + right) for start in starts for left, right in spans]
        far = farthest_from_contacts((first + 0.165, last - 0.165), intervals)
        gaps = [b - a for a, b in zip([first] + starts, starts)]
        found.append((band, far, max(gaps)))
        print(f"rows at y = {band}: TAPs at {starts}, largest gap {max(gaps):.2f} um, "
              f"farthest diffusion {far:.3f} um from a contact")
    assert all(gap <= distance + 1e-6 for _, _, gap in found)
    assert all(far <= reach + 1e-6 for _, far, _ in found)


def test_farthest_point_in_both_orders():
    contacts = [(10.0, 10.2), (2.0, 2.2)]
    for order in (contacts, contacts[::-1]):
        # from 0.165 to 2.0 is 1.835; the gap 2.2 to 10.0 halves to 3.9; from 10.2 to 20 is 9.8
        assert farthest_from_contacts((0.165, 20.0), order) == pytest.approx(9.8)
    assert farthest_from_contacts((0.165, 20.0), []) == math.inf


@pytest.mark.parametrize("text, words", [
    ("UNITS DISTANCE MICRONS 1000 ;\n", "no thick12 rows"),
    ("UNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 thick12 4800 4440 N DO 105 BY 1 STEP 480 0 ;\n", "no TAP placed"),
    ("UNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 thick12 4800 4440 N DO 105 BY 1 STEP 480 0 ;\n"
     "    - TAP_0 TAP + FIXED ( 19200 8880 ) N ;\n", "lies on no row"),
], ids=["no_rows", "no_tap", "tap_off_rows"])
def test_placed_taps_refuses_a_bad_def(text, words, tmp_path):
    path = tmp_path / "bad.def"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        placed_taps(path)


# the routed netlist over every vector

def simulate(netlist, folder, test_n=1):
    """Run the bench on a netlist with the committed Verilog models, with their specify delays, and
    the test select held at test_n."""
    models = sorted((ROOT / "verilog").glob("*.v"))
    program = folder / "bench.vvp"
    compile_ = subprocess.run(["iverilog", "-gspecify", "-o", str(program), "-s", "voted_adder4_bench",
                               str(BENCH), str(netlist), *map(str, models)], capture_output=True, text=True)
    assert compile_.returncode == 0, compile_.stdout + compile_.stderr
    run = subprocess.run(["vvp", "-n", str(program), f"+test_n={test_n}"], capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def read_vectors(output):
    """The vector count and the wrong vectors as (a, b, cin, got, expected), from the bench's output."""
    wrong = []
    count = None
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["wrong"] and len(fields) == 6:
            a, b, cin = (int(field) for field in fields[1:4])
            wrong.append((a, b, cin, int(fields[4], 2), int(fields[5], 2)))
        elif fields[:1] == ["vectors"] and len(fields) == 4 and fields[2] == "wrong":
            count = (int(fields[1]), int(fields[3]))
        elif fields and "$finish called" not in line:
            raise ValueError(f"unread line from the bench: {line!r}")
    if count is None:
        raise ValueError("the bench printed no count of vectors")
    if count[1] != len(wrong):
        raise ValueError(f"the bench counts {count[1]} wrong vectors and lists {len(wrong)}")
    return count[0], wrong


@pytest.mark.built
@pytest.mark.parametrize("which", ["main", "wide"])
@pytest.mark.parametrize("test_n", [1, 0], ids=["voted", "first_replica"])
def test_routed_adder_over_every_vector(test_n, which, request, tmp_path):
    block = request.getfixturevalue("block" if which == "main" else "wide_block")
    vectors, wrong = read_vectors(simulate(block / "voted_adder4.routed.v", tmp_path, test_n))
    print(f"routed voted_adder4 of the {which} cells, test_n = {test_n}: {vectors} vectors, {len(wrong)} wrong")
    for a, b, cin, got, expected in wrong:
        print(f"miss: a = {a}, b = {b}, cin = {cin}: id, cout and sum {got:09b}, expected {expected:09b}")
    assert vectors == 512
    assert wrong == []


@pytest.mark.built
def test_bench_counts_two_swapped_sum_bits(block, tmp_path):
    print("the routed netlist with the outputs of bit 0's and bit 1's sum voters swapped")
    text = (block / "voted_adder4.routed.v").read_text()
    first, second = r".X(\bit0.sum ))", r".X(\bit1.sum ))"
    assert text.count(first) == 1 and text.count(second) == 1
    swapped = tmp_path / "swapped.v"
    swapped.write_text(text.replace(first, "@").replace(second, first).replace("@", second))

    vectors, wrong = read_vectors(simulate(swapped, tmp_path))

    # a second count in Python: sum bits 0 and 1 differ
    expected = [(a, b, cin) for a in range(16) for b in range(16) for cin in (0, 1)
                if ((a + b + cin) & 1) != ((a + b + cin) >> 1 & 1)]
    print(f"{len(wrong)} wrong of {vectors}, {len(expected)} counted in Python")
    assert vectors == 512
    assert sorted((a, b, cin) for a, b, cin, _, _ in wrong) == sorted(expected)


@pytest.mark.parametrize("output, words", [
    ("vectors 512 wrong 1\n", "counts 1 wrong vectors and lists 0"),
    ("wrong 1 2 0 010100011 010100011\n", "no count of vectors"),
    ("vectors 512 wrong 0\nsomething else\n", "unread line"),
], ids=["count_without_lines", "no_count", "garbled"])
def test_read_vectors_refuses_bad_output(output, words):
    with pytest.raises(ValueError, match=words):
        read_vectors(output)


def forced_wrong(text):
    """The routed netlist with bit 0's first sum replica and bit 2's third carry replica made to give
    the complement: an XNOR3_1 in place of the XOR3_1, a MIN3_1 in place of the MAJ3_1."""
    sum_replica = r" XOR3_1 \bit0.sums.sum_1  ("
    carry_replica = r" MAJ3_1 \bit2.carry_3  ("
    assert text.count(sum_replica) == 1 and text.count(carry_replica) == 1
    text = text.replace(sum_replica, r" XNOR3_1 \bit0.sums.sum_1  (")
    start = text.index(carry_replica)
    end = text.index(");", start)
    instance = text[start:end].replace("MAJ3_1", "MIN3_1", 1).replace(".X(", ".Y(")
    return text[:start] + instance + text[end:]


@pytest.mark.built
@pytest.mark.parametrize("test_n, wrong_count", [(1, 0), (0, 512)], ids=["voted", "first_replica"])
def test_vote_masks_a_replica_forced_wrong(test_n, wrong_count, block, tmp_path):
    print("bit 0's first sum replica and bit 2's third carry replica give the complement")
    netlist = tmp_path / "forced.v"
    netlist.write_text(forced_wrong((block / "voted_adder4.routed.v").read_text()))

    vectors, wrong = read_vectors(simulate(netlist, tmp_path, test_n))

    # the votes mask both; the test select shows the first replica's wrong sum bit 0 on every vector
    print(f"test_n = {test_n}: {len(wrong)} wrong of {vectors}")
    assert vectors == 512
    assert len(wrong) == wrong_count
    assert all(got ^ expected == 1 for _, _, _, got, expected in wrong)


def placed_cells(definition):
    """Each placed instance as (master, x, y) in um, from a DEF."""
    text = definition.read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    found = [(master, int(x) / units, int(y) / units) for master, x, y in re.findall(
        r"^\s*- \S+ (\S+) (?:\+ SOURCE \S+ )?\+ (?:FIXED|PLACED) \( (\d+) (\d+) \)", text, re.M)]
    if not found:
        raise ValueError(f"{definition}: no placed instance")
    return found


def cell_widths(lef_folder):
    widths = {}
    for path in lef_folder.glob("*.lef"):
        for name, width in re.findall(r"^MACRO (\S+)\s.*?^\s*SIZE ([\d.]+) BY", path.read_text(), re.M | re.S):
            widths[name] = float(width)
    return widths


def wide_in_boundary_rows(definition, widths, gap):
    """Instances wider than the gap in the first or last row of a DEF."""
    rows, _ = placed_taps(definition)
    boundary = (min(rows), max(rows))
    return [(master, x, y) for master, x, y in placed_cells(definition)
            if y in boundary and widths[master] > gap + 1e-6 and master != "TAP"]


@pytest.mark.built
@pytest.mark.parametrize("which", ["main", "wide"])
def test_no_cell_wider_than_the_boundary_gap_in_a_boundary_row(which, request):
    block = request.getfixturevalue("block" if which == "main" else "wide_block")
    library = block.parent
    widths = cell_widths(library / "lef")
    distance = used_distance(block)
    gap = distance - widths["TAP"]
    wide = sorted({name for name, width in widths.items() if width > gap + 1e-6 and name != "TAP"})
    found = wide_in_boundary_rows(block / "voted_adder4.def", widths, gap)
    placed = {master for master, _, _ in placed_cells(block / "voted_adder4.def")}
    print(f"gap {gap:.2f} um between boundary-row TAPs; wider cells {wide}, of which the block uses "
          f"{sorted(placed & set(wide))}; in a boundary row: {found}")
    assert placed & set(wide), "the block uses no cell wider than the gap, so the test shows nothing"
    assert found == []


@pytest.mark.parametrize("y, found", [(4440, 1), (8880, 0), (13320, 1)], ids=["first_row", "middle_row", "last_row"])
def test_wide_cell_in_a_boundary_row_is_found(y, found, tmp_path):
    path = tmp_path / "rows.def"
    rows = "".join(f"ROW ROW_{n} thick12 4800 {4440 * (n + 1)} N DO 10 BY 1 STEP 480 0 ;\n" for n in range(3))
    path.write_text(f"UNITS DISTANCE MICRONS 1000 ;\n{rows}"
                    f"    - TAP_0 TAP + FIXED ( 4800 4440 ) N ;\n    - wide XOR3_1 + PLACED ( 9600 {y} ) N ;\n"
                    f"    - narrow INV_1 + PLACED ( 19200 4440 ) N ;\n")
    widths = {"TAP": 1.44, "XOR3_1": 14.40, "INV_1": 1.44}
    assert len(wide_in_boundary_rows(path, widths, 12.96)) == found


def test_placed_cells_refuses_a_def_without_instances(tmp_path):
    path = tmp_path / "empty.def"
    path.write_text("UNITS DISTANCE MICRONS 1000 ;\n")
    with pytest.raises(ValueError, match="no placed instance"):
        placed_cells(path)
