"""INV_1 width, mask-hint bands and nwell at a row end."""

import math

import klayout.db as db
import pytest

from support import CELLS, cells_of_kind
from thickcell.layout.draw import draw
from thickcell.layout.layers import BOUNDARY, DIFF, HVI, HVNTM, NSDM, NWELL, PSDM, TAP
from thickcell.layout.reader import read_cell, read_netlist
from thickcell.layout.retarget import retarget

SITE = 0.48
GRID = 0.005

# layer: (GDS layer, bands in y from template/thick12.toml)
BANDS = {
    "hvi": (HVI, [(-0.45, 5.00)]),
    "hvntm": (HVNTM, [(0.48, 1.765)]),
    "nsdm": (NSDM, [(0.38, 1.90), (4.06, 4.82)]),
    "psdm": (PSDM, [(-0.45, 0.38), (1.90, 4.06)]),
    "nwell": (NWELL, [(2.10, 5.00)]),
}


LOGIC_CELLS = cells_of_kind("logic")
TAP_CELLS = cells_of_kind("tap")


def snap_up(value, step):
    return round(math.ceil(value / step - 1e-6) * step, 6)


def merged_span(rects):
    """The x intervals covered by the rectangles, joined where they touch."""
    spans = []
    for rect in sorted(rects, key=lambda rect: rect.x0):
        if spans and rect.x0 <= spans[-1][1] + 1e-9:
            spans[-1][1] = max(spans[-1][1], rect.x1)
        else:
            spans.append([rect.x0, rect.x1])
    return [(round(low, 6), round(high, 6)) for low, high in spans]


def inv_1_figures(rules, margin):
    """N diffusion edges and cell width of INV_1, worked out from the kit minimums."""
    side = snap_up((rules.kit("difftap.15a") + margin) / 2, GRID)
    enclosure = rules.kit("licon.5a")
    cut = rules.kit("licon.1")
    cut_to_gate = rules.kit("licon.11") + margin
    gate = rules.kit("poly.13")
    diffusion = enclosure + cut + cut_to_gate + gate + cut_to_gate + cut + enclosure
    right = round(side + diffusion, 6)
    total = round(right + side, 6)
    return side, right, total, snap_up(total, SITE)


def draw_inv_1(rules, template, margin):
    at_margin = rules.with_settings(margin=margin)
    cell = retarget(read_cell(CELLS / "INV_1", template, at_margin), at_margin)
    return draw(cell, template, at_margin)


def test_inv_1_width_at_margin_003(rules, template):
    left, right, total, width = inv_1_figures(rules, 0.03)
    assert (left, right, total, width) == (0.165, 1.255, 1.42, 1.44)

    drawing = draw_inv_1(rules, template, 0.03)

    assert drawing.width == pytest.approx(1.44, abs=1e-9)
    ndiff = [rect for rect in drawing.rects if rect.layer == "mvndiff"]
    assert merged_span(ndiff) == [(0.165, 1.255)]


def test_inv_1_width_at_margin_006(rules, template):
    left, right, total, width = inv_1_figures(rules, 0.06)
    assert (left, right, total, width) == (0.18, 1.33, 1.51, 1.92)

    drawing = draw_inv_1(rules, template, 0.06)

    assert drawing.width == pytest.approx(width, abs=1e-9)
    # the right inset, 1.92 - 1.33 = 0.59 um, lies between the edge rule's 0.185 and 0.95 um, so the
    # N diffusion reaches on to the least inset, 1.92 - 0.18 = 1.74 um
    ndiff = [rect for rect in drawing.rects if rect.layer == "mvndiff"]
    assert merged_span(ndiff) == [(left, round(width - left, 6))]


# GDS reading

def read_gds(library, name):
    path = library / "gds" / f"{name}.gds"
    assert path.is_file(), f"no GDS for {name} in {library}"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert len(top) == 1 and top[0].name == name
    return layout, top[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def units(layout, value):
    return int(round(value / layout.dbu))


def cell_box(layout, cell):
    boundary = region(layout, cell, BOUNDARY)
    assert boundary.count() == 1, "expected one prBoundary box"
    box = boundary.bbox()
    assert box.left == 0 and box.bottom == 0
    return box


@pytest.mark.parametrize("name", ["INV_1", "TAP", "FILL_1"])
@pytest.mark.parametrize("band", list(BANDS))
def test_mask_hint_band(band, name, library):
    layout, cell = read_gds(library, name)
    box = cell_box(layout, cell)
    width = box.width() * layout.dbu
    assert snap_up(width, SITE) == pytest.approx(width, abs=1e-9), "cell width is not whole sites"
    layer, spans = BANDS[band]
    shapes = region(layout, cell, layer)
    assert not shapes.is_empty(), f"{name} has no {band}"

    # compare inside the cell's own x range, since Magic may grow implants past its sides
    far = units(layout, 10)
    inside = shapes & db.Region(db.Box(0, -far, box.right, far))
    expected = db.Region()
    for low, high in spans:
        expected.insert(db.Box(0, units(layout, low), box.right, units(layout, high)))
    difference = inside ^ expected
    assert difference.is_empty(), f"{band} of {name} differs from its bands at {difference.bbox()}"

    # no shape of the layer reaches past the outer band edges
    assert shapes.bbox().bottom == units(layout, spans[0][0])
    assert shapes.bbox().top == units(layout, spans[-1][1])


def test_cells_found():
    assert "INV_1" in LOGIC_CELLS
    assert "TAP" in TAP_CELLS


def pfet_count(name):
    path = CELLS / name / f"{name}.spice"
    ports, devices, port_lines = read_netlist(path, name)
    return sum(1 for device in devices.values() if device.polarity == "p")


def assert_nwell_encloses(layout, cell, inner, reach, what):
    """Grow each shape by the rule; whatever the cell's own nwell misses is a violation."""
    outside = inner.sized(units(layout, reach)) - region(layout, cell, NWELL)
    assert outside.is_empty(), f"{cell.name}: nwell encloses {what} by less than {reach} um near {outside.bbox()}"


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_row_end_nwell_encloses_pdiff(name, library, rules):
    assert pfet_count(name) > 0, f"{name} has no pfet to check"
    layout, cell = read_gds(library, name)
    pdiff = region(layout, cell, DIFF).interacting(region(layout, cell, PSDM))
    assert not pdiff.is_empty(), f"{name} has no P diffusion"
    assert_nwell_encloses(layout, cell, pdiff, rules.kit("difftap.17"), "P diffusion")


@pytest.mark.parametrize("name", TAP_CELLS)
def test_row_end_nwell_encloses_n_tap(name, library, rules):
    layout, cell = read_gds(library, name)
    ntap = region(layout, cell, TAP).interacting(region(layout, cell, NSDM))
    assert not ntap.is_empty(), f"{name} has no N tap"
    assert_nwell_encloses(layout, cell, ntap, rules.kit("difftap.19"), "the N tap")
