"""Layout and delay pictures."""

import math
import re

import klayout.db as db
import pytest

from support import built_file
from thickcell.layout.layers import BOUNDARY, LICON, MET1
from thickcell.views.picture import PictureError, delay_plot, layout_picture

CURVES = {
    "tt_025C_3v30": [(2, 0.21), (7, 0.27), (20, 0.43), (45, 0.74), (100, 1.42)],
    "ss_100C_3v00": [(2, 0.34), (7, 0.44), (20, 0.70), (45, 1.21), (100, 2.33)],
}


def gid_count(svg, layer):
    return len(re.findall(rf'<g id="{layer}_\d+">', svg))


def write_gds(path, boundary=True):
    """PIC: two overlapping met1 rectangles and one apart, three licon1 squares and a label A."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("PIC")
    if boundary:
        cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, 1440, 4440))
    met1 = cell.shapes(layout.layer(*MET1))
    for box in [(0, -240, 1440, 240), (1000, 0, 1300, 1500), (100, 4200, 1340, 4680)]:
        met1.insert(db.Box(*box))
    licon = cell.shapes(layout.layer(*LICON))
    for x in (200, 600, 1000):
        licon.insert(db.Box(x, 2000, x + 170, 2170))
    cell.shapes(layout.layer(67, 5)).insert(db.Text("A", db.Trans(db.Vector(700, 1200))))
    layout.write(str(path))
    return path


def test_layout_picture_draws_merged_shapes(tmp_path):
    gds = write_gds(tmp_path / "PIC.gds")
    svg = tmp_path / "PIC.svg"
    counts = layout_picture(gds, "PIC", svg, "build/gds/PIC.gds")
    text = svg.read_text()
    print(counts)

    assert counts == {"licon1": 3, "met1": 2}
    assert gid_count(text, "licon1") == 3
    assert gid_count(text, "met1") == 2
    assert re.search(r"<text\b[^>]*>A</text>", text)
    assert "met1 (68/20)" in text and "licon1 (66/44)" in text and "li1 (67/20)" not in text
    assert str(tmp_path) not in text
    assert text.splitlines()[1] == ("<!-- PIC layout: written by thickcell datasheet "
                                    "from build/gds/PIC.gds; do not edit -->")


@pytest.mark.built
def test_layout_picture_counts_cuts_of_built_cell(built, tmp_path):
    gds = built_file(built, "gds/MAJ3_1.gds", "make cells")

    # count the cuts as drawn, one shape each
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("MAJ3_1")
    cuts = sum(1 for _ in cell.begin_shapes_rec(layout.find_layer(*LICON)))
    print(f"MAJ3_1: {cuts} licon1 shapes in {gds}")

    svg = tmp_path / "MAJ3_1.svg"
    counts = layout_picture(gds, "MAJ3_1", svg, "build/gds/MAJ3_1.gds")
    assert cuts > 0
    assert counts["licon1"] == cuts
    assert gid_count(svg.read_text(), "licon1") == cuts


def test_pictures_are_reproducible(tmp_path):
    gds = write_gds(tmp_path / "PIC.gds")

    # write each picture twice into different folders
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        layout_picture(gds, "PIC", tmp_path / folder / "PIC.svg", "build/gds/PIC.gds")
        delay_plot("PIC", CURVES, tmp_path / folder / "PIC_delay.svg", "build/lib/thick12.lib")
    for name in ("PIC.svg", "PIC_delay.svg"):
        print(f"{name}: {(tmp_path / 'first' / name).stat().st_size} bytes")
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name


def test_unreadable_layout_is_refused(tmp_path):
    valid = write_gds(tmp_path / "PIC.gds").read_bytes()
    cases = {
        "missing.gds": None,
        "garbled.gds": bytes((index * 73 + 41) % 256 for index in range(600)),
        "truncated.gds": valid[:len(valid) // 2],
    }

    # write each broken file and draw it
    for name, data in cases.items():
        gds = tmp_path / name
        if data is not None:
            gds.write_bytes(data)
        with pytest.raises(PictureError) as caught:
            layout_picture(gds, "PIC", tmp_path / "PIC.svg", name)
        print(caught.value)
        assert str(gds) in str(caught.value)
    assert not (tmp_path / "PIC.svg").exists()


def test_layout_without_cell_or_outline_is_refused(tmp_path):
    gds = write_gds(tmp_path / "PIC.gds")
    with pytest.raises(PictureError, match="no cell NOR2_1") as caught:
        layout_picture(gds, "NOR2_1", tmp_path / "PIC.svg", "PIC.gds")
    assert str(gds) in str(caught.value)

    bare = write_gds(tmp_path / "BARE.gds", boundary=False)
    with pytest.raises(PictureError, match="prBoundary") as caught:
        layout_picture(bare, "PIC", tmp_path / "PIC.svg", "BARE.gds")
    print(caught.value)
    assert str(bare) in str(caught.value)


def test_delay_plot_draws_each_corner(tmp_path):
    svg = tmp_path / "MAJ3_1_delay.svg"
    delay_plot("MAJ3_1", CURVES, svg, "build/lib/thick12.lib")
    text = svg.read_text()

    assert re.findall(r'<g id="(delay_[^"]+)">', text) == ["delay_tt_025C_3v30", "delay_ss_100C_3v00"]
    assert "MAJ3_1 worst delay at 0.1 ns input slew" in text
    assert text.splitlines()[1] == ("<!-- MAJ3_1 delay against load: written by thickcell datasheet "
                                    "from build/lib/thick12.lib; do not edit -->")


@pytest.mark.parametrize("curves, reason", [
    ({}, "no corner"),
    ({"tt_025C_3v30": CURVES["tt_025C_3v30"], "ss_100C_3v00": []}, "ss_100C_3v00 has no points"),
    ({"tt_025C_3v30": [(2, 0.21), (7, math.nan)]}, "nan"),
    ({"tt_025C_3v30": [(2, 0.21), (7, -0.1)]}, "-0.1"),
    ({"tt_025C_3v30": [(math.inf, 0.21)]}, "inf"),
])
def test_delay_plot_refuses_bad_curves(tmp_path, curves, reason):
    svg = tmp_path / "MAJ3_1_delay.svg"
    with pytest.raises(PictureError, match=reason) as caught:
        delay_plot("MAJ3_1", curves, svg, "build/lib/thick12.lib")
    print(caught.value)
    assert "MAJ3_1" in str(caught.value)
    assert not svg.exists()
