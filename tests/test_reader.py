"""Reader errors on garbled cell sources."""

import shutil
from dataclasses import dataclass

import pytest

from support import CASES, CELLS, build_command, left_behind, outputs, seed_outputs
from thickcell.cli import main
from thickcell.layout.reader import ReadError, read_cell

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
