"""Reader errors on garbled cell sources."""

import shutil
from dataclasses import dataclass

import pytest

from support import CASES, CELLS, RULES, build_command, left_behind, outputs, seed_outputs, write_netlist
from thickcell.cli import main
from thickcell.layout.draw import draw
from thickcell.layout.reader import ReadError, read_cell
from thickcell.layout.retarget import retarget
from thickcell.layout.rules import POLICIES, RuleError, load_rules

ANY_LINE = -1


@dataclass(frozen=True)
class Case:
    folder: str
    faulty: str        # "spice" or "place"
    line: int          # 0 for a missing file, ANY_LINE where the fault is an absence
    words: str
    present: tuple = ("spice", "place")


CASES_READER = [
    Case("missing_netlist", "spice", 0, "no such netlist", present=("place",)),
    Case("missing_placement", "place", 0, "no such placement", present=("spice",)),
    Case("garbled_netlist", "spice", 3, "a device needs drain, gate, source"),
    Case("garbled_placement", "place", 8, "garbled placement"),
    Case("unknown_model", "spice", 3, "unknown model sky130_fd_pr__nfet_nokit"),
    Case("unplaced_device", "place", ANY_LINE, "device MN2 (netlist line 5) is not in the placement"),
    Case("unjoined_net", "place", ANY_LINE, "net Y is not joined"),
    Case("bad_track", "place", 8, "track 9 is not in the template"),
    Case("missing_function", "place", ANY_LINE, "a logic cell gives the function of each output"),
    Case("function_unknown_pin", "place", 11, "function of Y reads B, which is no input port"),
    Case("garbled_function", "place", 11, "function of Y: '!(A' ends too soon"),
    Case("wide_device", "spice", 4, "device MP is 3.100 um wide after retargeting, more than the 1.345 um "
                                    "of the P diffusion zone (2.430 to 3.775 um in template thick12); "
                                    "3 fingers would fit"),
]


def source(folder, kind):
    suffix = ".spice" if kind == "spice" else ".place.toml"
    return folder / f"INV_1{suffix}"


def check_case_files(folder, case):
    """Fail on a lost or incomplete case rather than read a missing file as the fault."""
    for kind in ("spice", "place"):
        path = source(folder, kind)
        if kind in case.present:
            assert path.is_file(), f"case input {path} is missing"
        else:
            assert not path.exists(), f"case {case.folder} must not hold {path.name}"


def check_message(message, path, case):
    if case.line == 0:
        assert message.startswith(f"{path}: "), message
    elif case.line == ANY_LINE:
        head, line, rest = message.split(":", 2)
        assert head == str(path), message
        assert int(line) > 0, message
    else:
        assert message.startswith(f"{path}:{case.line}: "), message
    assert case.words in message, message


@pytest.mark.parametrize("case", CASES_READER, ids=lambda case: case.folder)
def test_read_error_names_file_and_line(case, rules, template):
    folder = CASES / "reader" / case.folder / "INV_1"
    check_case_files(folder, case)

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)

    error = caught.value
    path = source(folder, case.faulty)
    assert str(error.path) == str(path)
    if case.line == ANY_LINE:
        assert error.line > 0
    else:
        assert error.line == case.line
    check_message(str(error), path, case)


@pytest.mark.parametrize("case", CASES_READER, ids=lambda case: case.folder)
def test_cli_read_error_leaves_no_outputs(case, tmp_path, capsys):
    folder = CASES / "reader" / case.folder / "INV_1"
    check_case_files(folder, case)

    # copy the case in as the only cell
    cells = tmp_path / "cells"
    shutil.copytree(folder, cells / "INV_1")
    build = tmp_path / "build"
    seed_outputs(build, "INV_1")

    status = main(build_command(["INV_1"], cells, build))

    assert status == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("thickcell: "), error
    check_message(error.removeprefix("thickcell: "), source(cells / "INV_1", case.faulty), case)
    assert not any(path.exists() for path in outputs(build, "INV_1"))
    assert left_behind(build, "INV_1") == []


@pytest.mark.parametrize("keep_going", [False, True], ids=["stop", "keep_going"])
def test_cli_keep_going_builds_the_other_cell(keep_going, tmp_path, capsys):
    print(f"INV_1 with a garbled placement beside TAP, {'with' if keep_going else 'without'} --keep-going")
    cells = tmp_path / "cells"
    shutil.copytree(CASES / "reader" / "garbled_placement" / "INV_1", cells / "INV_1")
    shutil.copytree(CELLS / "TAP", cells / "TAP")
    build = tmp_path / "build"
    seed_outputs(build, "INV_1")

    status = main(build_command(["INV_1", "TAP"], cells, build, *(["--keep-going"] if keep_going else [])))

    # either way the build fails, names INV_1's line, and leaves nothing of INV_1
    assert status == 1
    error = capsys.readouterr().err.strip()
    place = cells / "INV_1" / "INV_1.place.toml"
    said = f"thickcell: INV_1 stopped: {place}:8: garbled placement" if keep_going else \
        f"thickcell: {place}:8: garbled placement"
    assert error.startswith(said), error
    assert left_behind(build, "INV_1") == []

    # TAP is built only with --keep-going
    made = [path.is_file() for path in outputs(build, "TAP")]
    assert made == [keep_going] * len(made)


# devices against the diffusion zone of their row

MARGINS = [0.0, 0.03, 0.06]


def zone(template, row):
    low, high = template.n_zone if row == "n" else template.p_zone
    return low, high, round(high - low, 6)


def inv1_with_width(folder, row, width):
    """INV_1's placement with a made-up netlist whose device in one row has the given width."""
    folder.mkdir()
    shutil.copy(CELLS / "INV_1" / "INV_1.place.toml", folder)
    widths = {"n": 0.74, "p": 1.12, row: width}
    text = (f"* INV_1 inverter with a {row}fet {width} um wide\n"
            f".subckt INV_1 A Y VDD VSS\n"
            f"MN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={widths['n']} L=0.15\n"
            f"MP Y A VDD VDD sky130_fd_pr__pfet_01v8 W={widths['p']} L=0.15\n"
            f".ends INV_1\n")
    return write_netlist(folder, text, "INV_1.spice")


@pytest.mark.parametrize("margin", MARGINS)
@pytest.mark.parametrize("row", ["n", "p"])
def test_device_as_wide_as_its_zone_is_drawn(row, margin, tmp_path, rules, template):
    low, high, room = zone(template, row)
    folder = tmp_path / "INV_1"
    inv1_with_width(folder, row, room)

    # draw with each policy; the drawing runs its self-check before it returns
    for policy in POLICIES:
        print(f"INV_1 with a {room:.3f} um {row}fet, as wide as its zone, {policy} {margin:.3f} um")
        at_margin = rules.with_settings(margin=margin, policy=policy)
        drawing = draw(retarget(read_cell(folder, template, at_margin), at_margin), template, at_margin)
        diffusion = [rect for rect in drawing.rects if rect.layer == f"mv{row}diff"]
        assert min(rect.y0 for rect in diffusion) == pytest.approx(low, abs=1e-9)
        assert max(rect.y1 for rect in diffusion) == pytest.approx(high, abs=1e-9)


# the device's row and width, and the fingers that would fit: two fingers of 1.3475 um are
# retargeted to 1.35 um each, so 2.695 um needs three
WIDER = [("n", 0.92, 2), ("p", 1.35, 2), ("p", 2.695, 3)]


@pytest.mark.parametrize("row, width, fingers", WIDER, ids=lambda value: str(value))
def test_device_wider_than_its_zone_is_refused(row, width, fingers, tmp_path, rules, template):
    low, high, room = zone(template, row)
    spice = inv1_with_width(tmp_path / "INV_1", row, width)
    name, line = ("MN", 3) if row == "n" else ("MP", 4)

    for margin in MARGINS:
        print(f"INV_1 with a {width:.3f} um {row}fet in the {room:.3f} um {row.upper()} zone at {margin:.3f} um")
        with pytest.raises(ReadError) as caught:
            read_cell(tmp_path / "INV_1", template, rules.with_settings(margin=margin))

        error = caught.value
        message = str(error)
        assert (str(error.path), error.line) == (str(spice), line), message
        assert message.startswith(f"{spice}:{line}: "), message
        assert (f"device {name} is {width:.3f} um wide after retargeting, more than the {room:.3f} um of the "
                f"{row.upper()} diffusion zone ({low:.3f} to {high:.3f} um in template thick12); "
                f"{fingers} fingers would fit") in message, message


def test_rule_table_without_the_width_floor_stops_the_reader(tmp_path, template):
    print("INV_1 read with a rule table that lacks difftap.2, the retargeter's width floor")
    text = RULES.read_text()
    block = ('[[rule]]\nname = "difftap.2"\nkind = "device"\nlayers = ["mvdiff", "poly"]\nmin_um = 0.42\n'
             'about = "transistor width"\n\n')
    assert text.count(block) == 1, f"no difftap.2 block in {RULES}"
    table = tmp_path / "sky130_thick.toml"
    table.write_text(text.replace(block, ""))

    with pytest.raises(RuleError) as caught:
        read_cell(CELLS / "INV_1", template, load_rules(table))

    assert str(caught.value) == f"{table}: rule 'difftap.2' is missing from the table"
