"""Single-cut study."""

import sys
from collections import Counter

import klayout.db as db
import pytest

from support import CASES
from thickcell.studies import cutstudy

CASE = CASES / "cutstudy"
FAKE = f"{sys.executable} {CASE / 'fake_extract.py'}"

# layer: boxes in nm of the hand-drawn cell TINY
TINY = {
    (65, 20): [(0, 0, 2000, 700)],
    (66, 20): [(900, -200, 1400, 900)],
    (66, 44): [(200, 100, 370, 270), (200, 400, 370, 570), (1600, 250, 1770, 420), (250, 1115, 420, 1285)],
    (67, 20): [(150, 50, 1820, 620), (200, 1050, 470, 1350)],
    (65, 44): [(0, 1000, 700, 1400)],
    (67, 44): [(250, 1115, 420, 1285)],
    (68, 20): [(0, 1000, 700, 1400)],
    (68, 44): [(50, 1100, 200, 1250), (500, 1100, 650, 1250)],
    (69, 20): [(0, 1000, 700, 1400)],
}


@pytest.fixture
def tiny(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("TINY")
    for (layer, datatype), boxes in TINY.items():
        for box in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    path = tmp_path / "TINY.gds"
    layout.write(str(path))
    return path


@pytest.fixture(autouse=True)
def as_bench(monkeypatch, tmp_path):
    # no netlist here: a test of TINY takes tiny_netlist, one of INV_1 that reads a netlist takes inv1_netlist
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


@pytest.fixture
def tiny_netlist(monkeypatch):
    """The reference netlist of TINY, written for these tests."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE / "TINY.spice"))


@pytest.fixture
def inv1_netlist(extracted_inv1, monkeypatch):
    """INV_1 as signoff extracted it from the test build."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted_inv1))


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in ("removals", "untried", "mismatches"):
            found[name] = int(value)
    return found


def groups_of(path, cell):
    layout, top = cutstudy.load(path, cell)
    return Counter((group.transition, len(group.cuts)) for group in cutstudy.group_cuts(layout, top))


def test_inv1_groups(library):
    # count by hand: W = 1.12 um stacks 3 licons and W = 0.74 um stacks 2 on each side of the gate,
    # the gate pad holds 2, and each rail one mcon a site over 3 sites
    found = groups_of(library / "gds" / "INV_1.gds", "INV_1")
    print(f"INV_1: {dict(found)}")
    assert found == {("diff to li1", 3): 2, ("diff to li1", 2): 2, ("poly to li1", 2): 1, ("li1 to met1", 3): 2}


def test_gate_splits_diffusion(tiny):
    # one li1 spans both sides of the gate, yet each source/drain piece is a group of its own
    found = groups_of(tiny, "TINY")
    print(f"TINY: {dict(found)}")
    assert found == {("diff to li1", 2): 1, ("diff to li1", 1): 1, ("tap to li1", 1): 1,
                     ("li1 to met1", 1): 1, ("met1 to met2", 2): 1}


def test_variant_lacks_one_cut(tiny, tmp_path):
    layout, top = cutstudy.load(tiny, "TINY")
    via = next(group for group in cutstudy.group_cuts(layout, top) if group.transition == "met1 to met2")
    cutstudy.write_variant(tiny, "TINY", via.cuts[0], tmp_path / "variant" / "TINY.gds")
    variant, variant_top = cutstudy.load(tmp_path / "variant" / "TINY.gds", "TINY")
    for (layer, datatype), boxes in TINY.items():
        shapes = variant_top.shapes(variant.find_layer(layer, datatype))
        assert shapes.size() == len(boxes) - ((layer, datatype) == (68, 44))
    vias = variant_top.shapes(variant.find_layer(68, 44))
    assert [shape.bbox() for shape in vias.each()] == [via.cuts[1].box]


def test_gate_without_contacts_is_mismatch(library, config, tmp_path):
    layout, top = cutstudy.load(library / "gds" / "INV_1.gds", "INV_1")
    gate = next(group for group in cutstudy.group_cuts(layout, top) if group.transition == "poly to li1")
    assert len(gate.cuts) == 2
    shapes = top.shapes(layout.find_layer(66, 44))
    for shape in [shape for shape in shapes.each() if shape.bbox() in [cut.box for cut in gate.cuts]]:
        shapes.erase(shape)
    variant = tmp_path / "INV_1.gds"
    layout.write(str(variant))

    verdict = cutstudy.judge(variant, "INV_1", tmp_path / "worker", 2, config=config)
    print(f"INV_1 with no gate contact: {verdict.kind}: {verdict.detail}")
    assert verdict.kind == "mismatch"
    assert verdict.detail.startswith("FAIL  INV_1: the layout does not match the schematic")


def test_inv1_study(library, config, inv1_netlist, tmp_path, capsys):
    status = cutstudy.main(["INV_1", "--gds", str(library / "gds" / "INV_1.gds"), "--work", str(tmp_path / "work"),
                            "--config", str(config)])
    output = capsys.readouterr().out
    print(f"INV_1 study: exit {status}, {figures(output)}")
    assert status == 0
    assert figures(output) == {"removals": 18, "untried": 0, "mismatches": 0}


def study(cell, gds, tmp_path, capsys, mode):
    status = cutstudy.main([cell, "--gds", str(gds), "--work", str(tmp_path / "work"), "--extract", f"{FAKE} {mode}",
                            "--timeout", "2"])
    captured = capsys.readouterr()
    print(f"{cell} from {gds.name}, {mode} extraction: exit {status}, {figures(captured.out)}")
    return status, figures(captured.out), captured.out + captured.err


@pytest.mark.parametrize("mode", ["garbled", "unwritten", "hang"])
def test_unread_verdict_fails(tiny, tiny_netlist, tmp_path, capsys, mode):
    status, found, output = study("TINY", tiny, tmp_path, capsys, mode)
    assert status != 0
    assert found == {"removals": 0, "untried": 4, "mismatches": 0}


def test_fewer_transistors_is_mismatch(tiny, tiny_netlist, tmp_path, capsys):
    status, found, output = study("TINY", tiny, tmp_path, capsys, "fewer")
    assert status == 0
    assert found == {"removals": 4, "untried": 0, "mismatches": 4}
    assert "matched, but holds 1 transistors against 2" in output


def test_missing_variant_fails(tiny, tiny_netlist, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cutstudy, "write_variant", lambda *args: None)
    status, found, output = study("TINY", tiny, tmp_path, capsys, "fewer")
    assert status != 0
    assert found == {"removals": 0, "untried": 4, "mismatches": 0}
    assert "no variant at" in output


def test_second_corner_reuses_verdicts(tiny, tiny_netlist, tmp_path, capsys, monkeypatch):
    runs = []
    for corner in ("tt", "ss"):
        (tmp_path / "bench" / corner).mkdir(parents=True)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench" / corner))
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        runs.append(study("TINY", tiny, tmp_path, capsys, "fewer"))
    assert runs[0][:2] == runs[1][:2] == (0, {"removals": 4, "untried": 0, "mismatches": 4})
    assert "[1/4]" not in runs[1][2]
    assert "same GDS and netlist as the run at tt" in runs[1][2]


@pytest.mark.parametrize("gds, message", [("missing.gds", "no GDS at"), ("garbled.gds", "can't read"),
                                          ("truncated.gds", "can't read")])
def test_bad_gds_fails(library, inv1_netlist, tmp_path, capsys, gds, message):
    built = (library / "gds" / "INV_1.gds").read_bytes()
    (tmp_path / "truncated.gds").write_bytes(built[:len(built) // 2])
    (tmp_path / "garbled.gds").write_text("not a GDS stream\n")
    path = tmp_path / gds
    status, found, output = study("INV_1", path, tmp_path, capsys, "fewer")
    assert status != 0
    assert not found
    assert message in output


@pytest.mark.parametrize("netlist, message", [(None, "SIGNOFF_NETLIST is not set"),
                                              ("missing.spice", "no netlist at"),
                                              ("TINY.spice", "holds no .subckt INV_1")])
def test_bad_netlist_fails(library, tmp_path, capsys, monkeypatch, netlist, message):
    # None: as_bench left SIGNOFF_NETLIST unset
    if netlist is not None:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE / netlist))
    status, found, output = study("INV_1", library / "gds" / "INV_1.gds", tmp_path, capsys, "fewer")
    assert status != 0
    assert not found
    assert message in output
