"""Margin sweep: grid, sample, report and stopped builds."""

import json
import os
import shutil

import pytest

from support import CASES, CELLS, RULES, TEMPLATE
from thickcell.layout.rules import POLICIES
from thickcell.studies import sweep
from thickcell.studies.sweep import (SweepError, jumps, main, margins, read_widths, read_yields, sample, variant_name,
                                     yield_table)

# builds of the variants at once, one a core
JOBS = str(os.cpu_count() or 1)
SAMPLE_AT_CAP = ("widen-0.000 widen-0.030 widen-0.060 double-0.030 double-0.050 double-0.060 "
                 "single-0.030 single-0.060")


def sweep_command(cells_folder, build, *extra):
    return ["--cells-folder", str(cells_folder), "--rules", str(RULES), "--template", str(TEMPLATE),
            "--build", str(build), *extra]


def test_margins_on_the_grid():
    assert margins(0.06) == [0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06]


def test_margins_with_a_cap_between_steps():
    found = margins(0.065)

    assert len(found) == 8
    assert found[-2:] == [0.06, 0.065]


def test_sample_at_a_cap_on_the_grid():
    assert sample(0.06) == SAMPLE_AT_CAP.split()


def test_sample_at_a_cap_between_steps():
    assert sample(0.065) == ["widen-0.000", "widen-0.030", "widen-0.060", "widen-0.065",
                             "double-0.030", "double-0.050", "double-0.065", "single-0.030", "single-0.065"]


# the command

def test_wrong_sample_is_refused(tmp_path, capsys):
    print("a sample without single-0.060")
    build = tmp_path / "variants"
    given = SAMPLE_AT_CAP.removesuffix(" single-0.060")

    status = main(sweep_command(CELLS, build, "--sample", given))

    assert status == 1
    error = capsys.readouterr().err
    assert f"'{given}'" in error, error
    assert f"'{SAMPLE_AT_CAP}'" in error, error
    assert not build.exists()


def test_one_of_two_cells_stops_in_every_variant(tmp_path):
    print("INV_1 with a garbled placement beside TAP, at every margin with every policy")
    cells = tmp_path / "cells"
    shutil.copytree(CASES / "reader" / "garbled_placement" / "INV_1", cells / "INV_1")
    shutil.copytree(CELLS / "TAP", cells / "TAP")
    place = cells / "INV_1" / "INV_1.place.toml"
    build = tmp_path / "variants"

    status = main(sweep_command(cells, build, "--jobs", JOBS, "--sample", SAMPLE_AT_CAP))

    # every variant fails, with one stop each, for INV_1 alone
    assert status == 1
    report = (build / "sweep.txt").read_text()
    assert "0 of 21 variants with no stop, 21 of 42 cell builds stopped" in report, report
    stops = [line for line in report.splitlines() if line.startswith("STOP ")]
    assert len(stops) == 21, report
    for policy in POLICIES:
        for margin in margins(0.06):
            line = f"STOP {variant_name(policy, margin)} INV_1: {place}:8: garbled placement"
            assert any(stop.startswith(line) for stop in stops), f"no line '{line}' in\n{report}"

    # TAP's width and yield figures are in the tables, INV_1 shows STOP, and no share is given
    lines = report.splitlines()
    for policy in POLICIES:
        start = lines.index(f"{policy}: width in um by margin")
        rows = {line.split()[0]: line.split()[1:] for line in lines[start + 2:start + 4]}
        assert rows == {"INV_1": ["STOP"] * 7, "TAP": ["1.44"] * 7}, report
        start = lines.index(f"{policy}: margin entries, doubled nets / nets with cuts")
        rows = {line.split()[0]: line.split()[1:] for line in lines[start + 2:start + 5]}
        assert rows == {"INV_1": ["STOP"] * 7, "TAP": ["0", "2/2"] * 7, "doubled": ["-"] * 7}, report


def test_tap_and_fill_at_every_margin(tmp_path):
    print("FILL_1 and TAP, 21 variants, one Magic run a core")
    cells = tmp_path / "cells"
    for name in ("FILL_1", "TAP"):
        shutil.copytree(CELLS / name, cells / name)
    build = tmp_path / "variants"

    status = main(sweep_command(cells, build, "--jobs", JOBS, "--sample", SAMPLE_AT_CAP))

    report = (build / "sweep.txt").read_text()
    assert status == 0, report
    assert "21 of 21 variants with no stop, 0 of 42 cell builds stopped" in report, report
    built = sorted(path.name for path in build.iterdir() if path.is_dir())
    assert built == sorted(variant_name(policy, margin) for policy in POLICIES for margin in margins(0.06))

    # check that each variant was built at its own margin and policy
    for policy in POLICIES:
        for margin in margins(0.06):
            folder = build / variant_name(policy, margin)
            assert (folder / "gds" / "TAP.gds").is_file(), folder
            summary = json.loads((folder / "cells" / "TAP.json").read_text())
            assert (summary["margin_um"], summary["contact_policy"]) == (margin, policy), folder

    # read the width rows of each policy
    lines = report.splitlines()
    for policy in POLICIES:
        start = lines.index(f"{policy}: width in um by margin")
        rows = {line.split()[0]: line.split()[1:] for line in lines[start + 2:start + 4]}
        assert rows == {"FILL_1": ["0.48"] * 7, "TAP": ["1.44"] * 7}, report
    assert lines[lines.index("width jumps") + 1] == "none", report
    assert f"sample for signoff: {SAMPLE_AT_CAP}" in lines

    # read the yield rows: no margin entry, TAP's two rails doubled, FILL_1 with no cut
    for policy in POLICIES:
        start = lines.index(f"{policy}: margin entries, doubled nets / nets with cuts")
        rows = {line.split()[0]: line.split()[1:] for line in lines[start + 2:start + 4]}
        assert rows == {"FILL_1": ["0", "0/0"] * 7, "TAP": ["0", "2/2"] * 7}, report


def test_wrong_wide_variant_is_refused(tmp_path, capsys):
    print("the wide variant named with the double policy")
    status = main(sweep_command(CELLS, tmp_path / "variants", "--sample", SAMPLE_AT_CAP, "--wide", "double-0.060"))

    assert status == 1
    error = capsys.readouterr().err
    assert "the wide variant is 'double-0.060', but the table's policy at the cap of 0.060 um is 'widen-0.060'" \
        in error, error


def test_margin_entry_stops_the_variant(tmp_path, monkeypatch):
    print("TAP measured with two margin entries at widen 0.030 um")
    cells = tmp_path / "cells"
    shutil.copytree(CELLS / "TAP", cells / "TAP")
    build = tmp_path / "variants"

    def measured(folder, names, rules):
        entries = 2 if folder.name == "widen-0.030" else 0
        (folder / "yield").mkdir(parents=True, exist_ok=True)
        (folder / "yield" / "TAP.json").write_text(json.dumps(
            {"margin_entries": entries, "nets_doubled": 2, "nets_with_cuts": 2}))
        return ""

    monkeypatch.setattr(sweep, "measure_variant", measured)
    status = main(sweep_command(cells, build, "--jobs", JOBS, "--sample", SAMPLE_AT_CAP))

    report = (build / "sweep.txt").read_text()
    assert status == 1, report
    stops = [line for line in report.splitlines() if line.startswith("STOP ")]
    assert stops == ["STOP widen-0.030 TAP: 2 margin entries (see widen-0.030/yield/TAP.txt)"], report


def test_failed_measurement_stops_the_variant(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS / "TAP", cells / "TAP")
    build = tmp_path / "variants"
    monkeypatch.setattr(sweep, "measure_variant", lambda folder, names, rules: "yieldreport TAP: no GDS at x")

    status = main(sweep_command(cells, build, "--jobs", JOBS, "--sample", SAMPLE_AT_CAP))

    report = (build / "sweep.txt").read_text()
    assert status == 1
    assert "STOP double-0.010 TAP: yieldreport TAP: no GDS at x" in report, report


def test_yield_share_adds_nets_across_cells():
    # 1 of 4 and 3 of 3 is 4 of 7 (57.1 %), not the mean of 25 % and 100 %
    yields = {(policy, 0.0): {"ONE": (0, 1, 4), "TWO": (0, 3, 3)} for policy in POLICIES}
    for cells in (["ONE", "TWO"], ["TWO", "ONE"]):
        lines = yield_table(yields, {}, cells, [0.0])
        assert lines[2 + len(cells)] == "doubled      57.1%", lines


@pytest.mark.parametrize("kind, text", [("missing", None), ("garbled", '{"margin_entries": 0,'),
                                        ("without nets", '{"margin_entries": 0}')])
def test_read_yields_names_the_result(kind, text, tmp_path):
    print(f"a yield result that is {kind}")
    path = tmp_path / "yield" / "INV_1.json"
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_text(text)

    with pytest.raises(SweepError) as caught:
        read_yields(tmp_path, ["INV_1"])

    assert str(caught.value).startswith(f"{path}: cannot read the yield result"), str(caught.value)


# width jumps

def entry(width, extent, binding):
    return (width, extent, [list(arc) for arc in binding])


BEFORE = [("left side / mvndiff in land0", 0.2), ("mvndiff in land2 / right side", 0.3), ("pin A / right side", 0.5)]
AFTER = [("left side / mvndiff in land0", 0.21), ("mvndiff in land2 / right side", 0.295),
         ("metal1 in pad3 / right side", 0.4)]


@pytest.mark.parametrize("cells", [["GROW", "SHRINK"], ["SHRINK", "GROW"]], ids=["rise_first", "fall_first"])
def test_jumps_name_the_arcs(cells):
    widths = {
        ("widen", 0.0): {"GROW": entry(1.44, 1.40, BEFORE), "SHRINK": entry(2.40, 2.30, BEFORE)},
        ("widen", 0.01): {"GROW": entry(1.44, 1.42, BEFORE), "SHRINK": entry(2.40, 2.35, BEFORE)},
        ("widen", 0.02): {"GROW": entry(1.92, 1.445, AFTER), "SHRINK": entry(1.92, 1.905, AFTER)},
    }

    found = jumps(widths, cells, [0.0, 0.01, 0.02])

    arcs = ("left side / mvndiff in land0 0.210 (+0.010); mvndiff in land2 / right side 0.295 (-0.005); "
            "metal1 in pad3 / right side 0.400 (new)")
    expected = {
        "GROW": f"GROW widen: 1.44 -> 1.92 um from 0.010 to 0.020 um, right side at 1.445 um (was 1.420); "
                f"binding arcs: {arcs}",
        "SHRINK": f"SHRINK widen: 2.40 -> 1.92 um from 0.010 to 0.020 um, right side at 1.905 um (was 2.350); "
                  f"binding arcs: {arcs}",
    }
    assert found == [expected[cell] for cell in cells]


def test_no_jump_across_a_stopped_variant():
    widths = {("double", 0.0): {"GROW": entry(1.44, 1.40, BEFORE)},
              ("double", 0.02): {"GROW": entry(1.92, 1.445, AFTER)}}

    assert jumps(widths, ["GROW"], [0.0, 0.01, 0.02]) == []


# cell summaries

def write_summary(folder, text):
    path = folder / "cells" / "INV_1.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_read_widths(tmp_path):
    write_summary(tmp_path, json.dumps({"width_um": 1.44, "extent_um": 1.42,
                                        "binding": [["left side / mvndiff in land0", 0.2]]}))

    assert read_widths(tmp_path, ["INV_1"]) == {"INV_1": (1.44, 1.42, [["left side / mvndiff in land0", 0.2]])}


BROKEN = [("missing", None), ("garbled", '{"width_um": 1.44,'), ("without width", '{"extent_um": 1.42}')]


@pytest.mark.parametrize("kind, text", BROKEN, ids=[row[0] for row in BROKEN])
def test_read_widths_names_the_summary(kind, text, tmp_path):
    print(f"a cell summary that is {kind}")
    path = tmp_path / "cells" / "INV_1.json"
    if text is not None:
        write_summary(tmp_path, text)

    with pytest.raises(SweepError) as caught:
        read_widths(tmp_path, ["INV_1"])

    assert str(caught.value).startswith(f"{path}: cannot read the cell summary"), str(caught.value)


def test_missing_cells_folder_fails(tmp_path, capsys):
    print("a cells folder that does not exist")
    status = main(sweep_command(tmp_path / "nothing", tmp_path / "variants", "--sample", SAMPLE_AT_CAP))

    assert status == 1
    assert f"no cells folder {tmp_path / 'nothing'}" in capsys.readouterr().err
