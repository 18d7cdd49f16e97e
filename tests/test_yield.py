"""Yield report: margin band, cut groups, net names and bad inputs."""

import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from support import CASES, ROOT, RULES, TEMPLATE
from thickcell.cli import main as thickcell
from thickcell.layout.cuts import load
from thickcell.layout.layers import BOUNDARY, DIFF, HVI, HVNTM, LI1, LICON, MCON, MET1, NSDM, NWELL, POLY, PSDM, TAP
from thickcell.layout.rules import load_rules
from thickcell.layout.template import load_template
from thickcell.studies import yieldreport

CASE = CASES / "yield"
LAYERS = {"nwell": NWELL, "diff": DIFF, "tap": TAP, "poly": POLY, "licon": LICON, "li1": LI1, "mcon": MCON,
          "met1": MET1, "hvi": HVI, "nsdm": NSDM, "psdm": PSDM, "npc": (95, 20), "hvntm": HVNTM}
MARGIN = 0.03
BANDS = tomllib.loads((CASE / "bands.toml").read_text())["case"]


def write_cell(path, name, shapes, boundary=(0.0, 0.0, 6.0, 6.0), labels=()):
    """A GDS of one flat cell drawn in um, with its boundary and li1 labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(*boundary))
    for layer, *box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for text, x, y in labels:
        top.shapes(layout.layer(67, 5)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def entries_of(path, name):
    layout, top = load(path, name)
    return yieldreport.margin_entries(layout, top, load_rules(RULES), MARGIN)


# margin band

@pytest.mark.parametrize("case", BANDS, ids=[case["name"] for case in BANDS])
def test_band(case, tmp_path):
    path = write_cell(tmp_path / "BAND.gds", "BAND", case["shapes"], case.get("boundary", (0.0, 0.0, 6.0, 6.0)))
    found = entries_of(path, "BAND")
    print(f"{case['name']}: " + ("; ".join(entry.line() for entry in found) or "no entry"))
    assert [(entry.rule, entry.value, entry.violation) for entry in found] == \
        [(rule, value, violation) for rule, value, violation in case["expect"]]


def test_entry_names_both_limits_and_the_place(tmp_path):
    path = write_cell(tmp_path / "BAND.gds", "BAND", [["li1", 2.0, 2.0, 2.18, 3.0]])
    [entry] = entries_of(path, "BAND")
    assert (entry.kit, entry.band) == (0.17, 0.2)
    assert entry.place == pytest.approx((2.09, 2.5))
    assert entry.line() == "li.1          0.180 um  kit 0.170  kit plus margin 0.200  at (2.090, 2.500)"


def test_thin_diffusion_is_refused(tmp_path):
    path = write_cell(tmp_path / "BAND.gds", "BAND", [["diff", 1.0, 1.0, 2.0, 2.0]])
    with pytest.raises(yieldreport.YieldError, match="diff outside hvi"):
        entries_of(path, "BAND")


def test_cell_without_boundary_is_refused(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("BAND")
    top.shapes(layout.layer(*LI1)).insert(db.DBox(1, 1, 2, 2))
    layout.write(str(tmp_path / "BAND.gds"))
    with pytest.raises(yieldreport.YieldError, match="no cell boundary"):
        entries_of(tmp_path / "BAND.gds", "BAND")


# cut groups and nets

def nets_case(tmp_path, labels=None):
    case = tomllib.loads((CASE / "nets.toml").read_text())
    return write_cell(tmp_path / "NETS.gds", "NETS", case["shapes"], case["boundary"],
                      case["labels"] if labels is None else labels)


def test_one_cut_two_cuts_and_two_single_groups(tmp_path):
    layout, top = load(nets_case(tmp_path), "NETS")
    nets = {net.name: net for net in yieldreport.cut_nets(layout, top, "NETS", CASE / "NETS.spice")}
    for net in nets.values():
        print(f"{net.name}: {net.groups}, doubled {net.doubled}")
    assert {name: [cuts for _, cuts, _ in net.groups] for name, net in nets.items()} == \
        {"A": [1], "B": [2], "C": [1, 1]}
    assert {name: net.doubled for name, net in nets.items()} == {"A": False, "B": True, "C": False}
    assert yieldreport.misses(list(nets.values())) == [
        "A        poly to li1    1 cut at (0.750, 1.000) um",
        "C        poly to li1    1 cut at (0.750, 3.500) um",
        "C        poly to li1    1 cut at (2.750, 3.500) um",
    ]


@pytest.mark.parametrize("labels", [[["A", 0.75, 1.0], ["B", 0.8, 1.0]], [["B", 0.75, 1.0], ["A", 0.8, 1.0]]],
                         ids=["A then B", "B then A"])
def test_two_labels_on_one_net_fail(tmp_path, labels):
    layout, top = load(nets_case(tmp_path, labels), "NETS")
    with pytest.raises(yieldreport.YieldError, match="lie on one net"):
        yieldreport.cut_nets(layout, top, "NETS", CASE / "NETS.spice")


def test_label_off_any_conductor_fails(tmp_path):
    layout, top = load(nets_case(tmp_path, [["A", 5.0, 5.0]]), "NETS")
    with pytest.raises(yieldreport.YieldError, match="lies on no li1"):
        yieldreport.cut_nets(layout, top, "NETS", CASE / "NETS.spice")


def test_unlabelled_net_without_devices_fails(tmp_path):
    layout, top = load(nets_case(tmp_path, [["A", 0.75, 1.0], ["B", 2.5, 1.0]]), "NETS")
    with pytest.raises(yieldreport.YieldError, match="has no name"):
        yieldreport.cut_nets(layout, top, "NETS", CASE / "NETS.spice")


def test_label_missing_from_the_netlist_fails(tmp_path):
    layout, top = load(nets_case(tmp_path, [["A", 0.75, 1.0], ["B", 2.5, 1.0], ["Q", 1.75, 3.5]]), "NETS")
    with pytest.raises(yieldreport.YieldError, match="labels Q name no net"):
        yieldreport.cut_nets(layout, top, "NETS", CASE / "NETS.spice")


# built cells

def report_of(library, cell, netlist, capsys, *extra):
    status = yieldreport.main([cell, "--build", str(library), "--netlist", str(netlist), *extra])
    captured = capsys.readouterr()
    print(f"{cell}: exit {status}\n{captured.out}{captured.err}")
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in yieldreport.FIGURES:
            figures[name] = int(value)
    return status, figures, captured.out + captured.err


def test_inv1_against_a_hand_count(library, extracted_inv1, capsys):
    # count by hand: A's gate pad holds 2 licons; Y's drains 3 (W = 1.12 um) and 2 (W = 0.74 um);
    # VDD and VSS each a source of 3 or 2 licons and a rail of 3 mcons, one a site over 3 sites
    status, figures, output = report_of(library, "INV_1", extracted_inv1, capsys)
    assert status == 0
    assert figures == {"margin_entries": 0, "nets_doubled": 4, "nets_with_cuts": 4}
    layout, top = load(library / "gds" / "INV_1.gds", "INV_1")
    nets = yieldreport.cut_nets(layout, top, "INV_1", extracted_inv1)
    assert {net.name: sorted((transition, cuts) for transition, cuts, _ in net.groups) for net in nets} == {
        "A": [("poly to li1", 2)],
        "VDD": [("diff to li1", 3), ("li1 to met1", 3)],
        "VSS": [("diff to li1", 2), ("li1 to met1", 3)],
        "Y": [("diff to li1", 2), ("diff to li1", 3)],
    }
    assert sum(cuts for net in nets for _, cuts, _ in net.groups) == 18


def test_inner_nets_take_the_schematic_names(library, capsys):
    # the reference is the build's own schematic, with every net name of the source
    layout, top = load(library / "gds" / "XOR3_1.gds", "XOR3_1")
    nets = yieldreport.cut_nets(layout, top, "XOR3_1", library / "spice" / "XOR3_1.spice")
    names = [net.name for net in nets]
    print(f"XOR3_1 nets with cuts: {names}")
    assert names == ["A", "AXB", "B", "C", "NR1", "NR2", "PA1", "PA2", "VDD", "VSS", "X"]


def test_another_cells_netlist_fails(library, capsys):
    status, figures, output = report_of(library, "MAJ3_1", library / "spice" / "XOR3_1.spice", capsys)
    assert status == 1
    assert not figures
    assert "holds no .subckt MAJ3_1" in output


def test_netlist_that_does_not_match_fails(library, tmp_path, capsys):
    schematic = (library / "spice" / "INV_1.spice").read_text()
    (tmp_path / "INV_1.spice").write_text(schematic.replace("w=1.12", "w=2.24"))
    status, figures, output = report_of(library, "INV_1", tmp_path / "INV_1.spice", capsys)
    assert status == 1
    assert "do not match the reference netlist" in output


@pytest.mark.parametrize("gds, message", [("missing.gds", "no GDS at"), ("garbled.gds", "can't read"),
                                          ("truncated.gds", "can't read")])
def test_bad_gds_fails(library, tmp_path, capsys, gds, message):
    built = (library / "gds" / "INV_1.gds").read_bytes()
    (tmp_path / "truncated.gds").write_bytes(built[:len(built) // 2])
    (tmp_path / "garbled.gds").write_text("not a GDS stream\n")
    status, figures, output = report_of(library, "INV_1", library / "spice" / "INV_1.spice", capsys,
                                        "--gds", str(tmp_path / gds))
    assert status == 1
    assert not figures
    assert message in output


@pytest.mark.parametrize("netlist, message", [(None, "give --netlist"), ("missing.spice", "no netlist at"),
                                              ("garbled.spice", "holds no .subckt INV_1")])
def test_bad_netlist_fails(library, tmp_path, capsys, monkeypatch, netlist, message):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "garbled.spice").write_text("\x00\x01 not a netlist\n")
    arguments = ["INV_1", "--build", str(library)]
    if netlist:
        arguments += ["--netlist", str(tmp_path / netlist)]
    status = yieldreport.main(arguments)
    output = capsys.readouterr()
    print(f"{netlist}: exit {status}\n{output.out}{output.err}")
    assert status == 1
    assert message in output.err
    assert " = " not in output.out


@pytest.mark.parametrize("summary", ["", "{\"margin_um\": 0.03}", "not json"], ids=["empty", "no policy", "garbled"])
def test_bad_build_summary_fails(library, tmp_path, capsys, summary):
    build = tmp_path / "build"
    (build / "cells").mkdir(parents=True)
    (build / "gds").mkdir()
    (build / "gds" / "INV_1.gds").write_bytes((library / "gds" / "INV_1.gds").read_bytes())
    (build / "cells" / "INV_1.json").write_text(summary)
    status, figures, output = report_of(build, "INV_1", library / "spice" / "INV_1.spice", capsys)
    assert status == 1
    assert "can't read margin_um and contact_policy" in output


def test_report_and_library_summary(library, tmp_path, capsys):
    out = tmp_path / "yield"
    for cell in ("INV_1", "TAP", "FILL_1"):
        status, figures, _ = report_of(library, cell, library / "spice" / f"{cell}.spice", capsys, "--out", str(out))
        assert status == 0
    text = (out / "INV_1.txt").read_text()
    assert text.startswith(f"# INV_1: yield report, written by thickcell yield from "
                           f"{library / 'gds' / 'INV_1.gds'}\nmargin 0.030 um, contact policy widen\n")
    assert "nets with cuts: 4, doubled: 4 (100.0 %)" in text

    assert yieldreport.main(["--library", "--out", str(out)]) == 0
    summary = (out / "library.txt").read_text()
    print(summary)
    assert "| FILL_1 | 0.030 | widen | 0 | 0 | 0 | - |" in summary
    assert "| INV_1 | 0.030 | widen | 0 | 4 | 4 | 100.0 % |" in summary
    assert "library: 6 of 6 nets with cuts doubled (100.0 %)" in summary


def test_library_share_adds_nets_not_shares():
    # 1 of 4 and 3 of 3 is 4 of 7, not the mean of 25 % and 100 %
    results = [{"cell": "X", "margin_um": 0.03, "policy": "double", "margin_entries": 0, "nets_with_cuts": 4,
                "nets_doubled": 1, "misses": ["n1", "n2", "n3"]},
               {"cell": "Y", "margin_um": 0.03, "policy": "double", "margin_entries": 0, "nets_with_cuts": 3,
                "nets_doubled": 3, "misses": []}]
    for order in (results, results[::-1]):
        lines = yieldreport.library_lines(order)
        assert "library: 4 of 7 nets with cuts doubled (57.1 %)" in lines


def test_garbled_cell_result_fails_the_summary(tmp_path, capsys):
    (tmp_path / "INV_1.json").write_text(json.dumps({"cell": "INV_1", "margin_um": 0.03}))
    assert yieldreport.main(["--library", "--out", str(tmp_path)]) == 1
    assert "can't read" in capsys.readouterr().err
    (tmp_path / "INV_1.json").unlink()
    assert yieldreport.main(["--library", "--out", str(tmp_path)]) == 1
    assert "no cell results" in capsys.readouterr().err


# cells from outside the library, built through Magic where the band is easiest to enter

@pytest.mark.parametrize("policy, margin", [("single", 0.03), ("single", 0.06), ("double", 0.06), ("widen", 0.06)])
def test_outside_cells_have_no_entry(policy, margin, tmp_path, capsys):
    build = tmp_path / "build"
    names = ["NAND2_1", "NOR2_1", "AOI21_1"]
    assert thickcell(["build", *names, "--cells-folder", str(CASES / "cells"), "--rules", str(RULES),
                      "--template", str(TEMPLATE), "--build", str(build), "--margin", str(margin),
                      "--policy", policy]) == 0
    for name in names:
        status, figures, output = report_of(build, name, build / "spice" / f"{name}.spice", capsys)
        assert status == 0
        assert figures["margin_entries"] == 0, output


def test_step_case_has_no_entry_at_any_step(tmp_path, capsys):
    print("XOR2_1, whose NR steps from met1 track 3 to track 2 in column 8, at every 0.005 um step to the cap "
          "with each policy; the builds run at once, one Magic each")
    cap = load_template(TEMPLATE).margin_cap(load_rules(RULES)).margin
    points = [(policy, round(step * 0.005, 3)) for policy in ("widen", "double", "single")
              for step in range(int(round(cap / 0.005)) + 1)]

    def build(point):
        policy, margin = point
        folder = tmp_path / f"{policy}-{margin:.3f}"
        command = [sys.executable, "-m", "thickcell", "build", "XOR2_1", "--cells-folder", str(CASES / "cells"),
                   "--rules", str(RULES), "--template", str(TEMPLATE), "--build", str(folder),
                   "--margin", str(margin), "--policy", policy]
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
        return folder, result.returncode, result.stdout + result.stderr

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        built = list(pool.map(build, points))
    found = []
    for (policy, margin), (folder, status, output) in zip(points, built):
        assert status == 0, f"{policy} {margin:.3f}: {output}"
        status, figures, output = report_of(folder, "XOR2_1", folder / "spice" / "XOR2_1.spice", capsys)
        assert status == 0, output
        found.append(f"{policy} {margin:.3f}: {figures['margin_entries']} entries, "
                     f"{figures['nets_doubled']} of {figures['nets_with_cuts']} nets doubled")
    print("\n".join(found))
    assert [line for line in found if " 0 entries" not in line] == []


def test_committed_reports_name_their_generator():
    paths = sorted((ROOT / "reports" / "yield").glob("*.txt"))
    cells = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())
    assert [path.stem for path in paths] == sorted(cells + ["library"])
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert "written by thickcell yield" in first, path


def test_parallel_devices_of_a_spice_netlist_combine(tmp_path):
    # a netlist read from SPICE keeps upper-case names; each finger must still find the one class
    path = tmp_path / "FINGERS.spice"
    path.write_text(".subckt FINGERS A Y VDD VSS\n"
                    "X0 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.74 l=0.5\n"
                    "X1 VSS A Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.74 l=0.5\n"
                    "X2 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.12 l=0.5\n"
                    ".ends FINGERS\n")
    reference = yieldreport.read_reference(path, "FINGERS")
    reference.combine_devices()
    devices = sorted((device.device_class().name.lower(), round(device.parameter("W"), 6))
                     for circuit in reference.each_circuit() for device in circuit.each_device())
    assert devices == [("sky130_fd_pr__nfet_g5v0d10v5", 1.48), ("sky130_fd_pr__pfet_g5v0d10v5", 1.12)]
