"""Straps on li1 and met1: the reader's joins and the drawn met1 over gate columns."""

import shutil

import pytest

from support import CELLS
from thickcell.draw import DrawError, draw
from thickcell.reader import ReadError, read_cell
from thickcell.retarget import retarget


def edited_cell(tmp_path, name, old, new):
    """Copy a cell of the library with one line of its placement replaced."""
    folder = tmp_path / name
    shutil.copytree(CELLS / name, folder)
    place = folder / f"{name}.place.toml"
    lines = place.read_text().splitlines(keepends=True)
    hits = [number for number, line in enumerate(lines) if old in line]
    assert len(hits) == 1, f"expected one line with {old!r} in {place}, found {len(hits)}"
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    place.write_text("".join(lines))
    return folder, hits[0] + 1


def test_xor3_inner_node_without_its_strap_is_rejected(tmp_path, rules, template):
    print("XOR3_1 with the li1 strap of AXB deleted from the placement")
    folder, line = edited_cell(tmp_path, "XOR3_1", '{ net = "AXB", layer = "li1", track = 0, first = 0, last = 0 },', "")

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)

    message = str(caught.value)
    assert "net AXB is not joined" in message, message
    assert "column 0 N row" in message and "column 0 P row" in message, message
    assert caught.value.line > 0


@pytest.mark.parametrize("track, accepted", [(0, False), (1, True), (10, True), (11, False)])
def test_met1_track_between_the_rails(track, accepted, tmp_path, rules, template):
    print(f"MAJ3_1 with its N2 strap on met1 track {track}")
    folder, line = edited_cell(tmp_path, "MAJ3_1", '"N2", layer = "met1", track = 1,',
                               f'"N2", layer = "met1", track = {track},')
    if accepted:
        read_cell(folder, template, rules)
        return

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)

    assert f"met1 track {track} is not between the rails" in str(caught.value)
    assert caught.value.line == line


BAD_ENDS = [
    ("first = 0,", "first = 1,", "met1 strap N2 ends in column 1"),
    ("first = 0, last = 8", "first = 0, last = 0", "met1 strap N2 starts and ends in column 0"),
]


@pytest.mark.parametrize("old, new, words", BAD_ENDS, ids=["on a gate of B", "on one column"])
def test_met1_strap_ends(old, new, words, tmp_path, rules, template):
    print(f"MAJ3_1 with its N2 strap changed from '{old}' to '{new}'")
    strap = '"N2", layer = "met1", track = 1, '
    folder, line = edited_cell(tmp_path, "MAJ3_1", strap + old, strap + new)

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)

    assert words in str(caught.value)
    assert caught.value.line == line


def test_met1_strap_may_not_cross_another_net(tmp_path, rules, template):
    print("XOR3_1 with A moved onto track 3, where NR1 runs from column 1 to 8")
    folder, line = edited_cell(tmp_path, "XOR3_1", '"A", layer = "met1", track = 5,', '"A", layer = "met1", track = 3,')
    cell = retarget(read_cell(folder, template, rules), rules)

    with pytest.raises(DrawError) as caught:
        draw(cell, template, rules)

    assert "met1 strap NR1 on track 3 crosses met1 of A" in str(caught.value)


def test_output_passes_gate_columns_on_met1(rules, template):
    print("MAJ3_1: XB runs from its landing in column 6 to the inverter gate in column 11")
    cell = retarget(read_cell(CELLS / "MAJ3_1", template, rules), rules)
    drawing = draw(cell, template, rules)
    metal = [rect for rect in drawing.rects if rect.layer == "metal1" and rect.net == "XB"]
    cuts = [rect for rect in drawing.rects if rect.layer == "viali" and rect.net == "XB"]
    gates = {name: [rect for rect in drawing.rects if rect.layer == "poly" and rect.net == name]
             for name in ("C", "A")}

    # the line spans the C and A gate columns between its ends
    line = max(metal, key=lambda rect: rect.width)
    for name, stripes in gates.items():
        assert any(line.x0 < stripe.x0 and stripe.x1 < line.x1 for stripe in stripes), f"XB does not pass gate {name}"

    # two mcons at each end, and no li1 of XB reaches across a gate stripe
    assert len(cuts) == 4
    assert min(cut.x0 for cut in cuts) >= line.x0 and max(cut.x1 for cut in cuts) <= line.x1
    lis = [rect for rect in drawing.rects if rect.layer == "locali" and rect.net == "XB"]
    for stripes in gates.values():
        for stripe in stripes:
            assert not any(li.x0 < stripe.x0 and stripe.x1 < li.x1 and li.y0 < stripe.y1 and stripe.y0 < li.y1
                           for li in lis)
