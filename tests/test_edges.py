"""Cell edges and npc: the N-diffusion edge rule and npc joins, at every step to the cap."""

import math
from dataclasses import replace

import klayout.db as db
import pytest

from support import CASES, CELLS, ROOT, RULES, TEMPLATE, build_command
from thickcell.cli import main as thickcell
from thickcell.layout.draw import DrawError, Drawing, LogicDrawing, draw, edge_errors, self_check, shapes, solve
from thickcell.layout.draw.edges import bridge_npc
from thickcell.layout.geometry import Rect
from thickcell.layout.layers import BOUNDARY, DIFF, NSDM
from thickcell.layout.reader import read_cell
from thickcell.layout.retarget import retarget
from thickcell.layout.rules import load_rules
from thickcell.layout.template import load_template

NPC = (95, 20)
POLICIES = ("widen", "double", "single")


def um(value):
    return round(value * 1000)


def region_of(rects, layer, grow=0.0):
    region = db.Region()
    for rect in rects:
        if rect.layer == layer:
            region.insert(db.Box(um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1)).enlarged(um(grow), um(grow)))
    return region.merged()


def facing_insets(diffusion, width):
    """Every vertical edge of merged N diffusion that has diffusion on one side only, as the inset from
    the side that it faces: the edges that an abutted neighbour's hvntm can meet, and the shielded
    ones behind them too."""
    found = []
    for edge in diffusion.edges().each():
        if edge.dx() != 0:
            continue
        x, middle = edge.p1.x, (edge.p1.y + edge.p2.y) // 2
        left = diffusion.interacting(db.Region(db.Box(x - 2, middle - 1, x - 1, middle + 1))).is_empty()
        right = diffusion.interacting(db.Region(db.Box(x + 1, middle - 1, x + 2, middle + 1))).is_empty()
        if left and not right:
            found.append(("left", x / 1000))
        elif right and not left:
            found.append(("right", round(width - x / 1000, 6)))
    return found


def broken_insets(insets, rules):
    """Insets where any two would neither merge (sum at most twice hvntm.3) nor keep hvntm.2 with the
    margin, against the least inset that a cell keeps (half of difftap.15a with the margin)."""
    # by hand from the kit: hvntm.3 0.185 um, hvntm.2 0.70 um, difftap.15a 0.30 um
    least = math.ceil(round((0.30 + rules.margin) / 2 / 0.005, 6)) * 0.005
    far = 2 * 0.185 + 0.70 + rules.margin - least
    return sorted({(side, inset) for side, inset in insets if 0.185 + 1e-9 < inset < far - 1e-9})


def npc_gaps(drawing, rules):
    """Gaps of the npc that Magic grows around poly contacts, with what the drawing joins, that lie under
    npc.2 plus the margin: the drawing must leave none, Magic's merge included."""
    npc = (region_of(drawing.rects, "polycont", rules.kit("licon.15")) + region_of(drawing.rects, "npc")).merged()
    pairs = npc.space_check(um(rules.kit("npc.2") + rules.margin), False, db.Region.Euclidian)
    return sorted(pair.distance() / 1000 for pair in pairs.each())


def li1_under_band(drawing, rules):
    li1 = region_of(drawing.rects, "locali")
    return sorted(pair.distance() / 1000 for pair in li1.width_check(um(rules("li.1")), False,
                                                                      db.Region.Euclidian).each())


def off_grid(drawing):
    """Rectangles with a coordinate off the 5 nm grid, which the .mag writer would round."""
    return [rect for rect in drawing.rects
            if any(abs(value / 0.005 - round(value / 0.005)) > 1e-6 for value in (rect.x0, rect.y0, rect.x1, rect.y1))]


def draw_at(folder, margin, policy):
    rules = load_rules(RULES).with_settings(margin=margin, policy=policy)
    template = load_template(TEMPLATE)
    return draw(retarget(read_cell(folder, template, rules), rules), template, rules), rules


def drawn_cells():
    folders = [path for base in (CELLS, CASES / "cells") for path in sorted(base.iterdir()) if path.is_dir()]
    return [folder for folder in folders if folder.name not in ("TAP", "FILL_1")]


def steps_to_the_cap():
    cap = load_template(TEMPLATE).margin_cap(load_rules(RULES)).margin
    return [round(step * 0.005, 3) for step in range(int(round(cap / 0.005)) + 1)]


# the limits

def test_edge_limits_against_a_hand_calculation(template, rules):
    # at 0.03 um: the least inset is (0.30 + 0.03) / 2 = 0.165 um; two insets of 0.185 um sum to 0.37 um,
    # where the hvntm grown 0.185 um around each meets; 0.37 + 0.70 + 0.03 - 0.165 = 0.935 um
    assert template.n_edges(rules) == (0.165, 0.185, 0.935)
    # at 0 um: 0.15 um least, 0.37 + 0.70 - 0.15 = 0.92 um
    assert template.n_edges(rules.with_settings(margin=0.0)) == (0.15, 0.185, 0.92)


def diffusion_at(left, right, width=2.40):
    return [Rect("mvndiff", left, 0.84, 1.0, 1.58, "a"), Rect("mvndiff", 1.4, 0.84, round(width - right, 6), 1.58, "b")]


@pytest.mark.parametrize("inset, errors", [(0.185, 0), (0.19, 1), (0.93, 1), (0.935, 0)],
                         ids=["near_inside", "near_past", "far_past", "far_inside"])
def test_edge_rule_at_each_limit(inset, errors, template, rules):
    for left, right in ((inset, 0.165), (0.165, inset)):
        found = edge_errors(diffusion_at(left, right), 2.40, template, rules, "CASE")
        print(f"left {left:.3f}, right {right:.3f}: {found}")
        assert len(found) == errors
        if errors:
            side = "left" if left == inset else "right"
            assert f"{inset:.3f} um from the {side} side" in found[0] and "(hvntm.2)" in found[0]


def test_edge_rule_takes_the_nearest_diffusion_of_each_strip(template, rules):
    # a narrow landing at 0.165 um in front of a wider run at 0.5 um: the lower strip is open to the side
    rects = [Rect("mvndiff", 0.165, 1.16, 0.6, 1.58, "a"), Rect("mvndiff", 0.5, 0.84, 1.2, 1.16, "a")]
    for order in (rects, rects[::-1]):
        found = edge_errors(order, 2.40, template, rules, "CASE")
        assert len(found) == 1 and "0.500 um from the left side at y 0.840 to 1.160" in found[0]


def test_template_refuses_a_margin_without_a_near_range(template, rules):
    # at 0.075 um the least inset is 0.19 um, past the 0.185 um within which hvntm merges
    found = template.shortfalls(rules.with_settings(margin=0.075))
    assert ("hvntm.2", "N diffusion 0.190 um from a side (half of difftap.15a) lies past the 0.185 um "
                       "within which two cells' hvntm merge") in found
    assert not [rule for rule, detail in template.shortfalls(rules.with_settings(margin=0.07)) if rule == "hvntm.2"]


# the drawing's own steps

def test_reach_sides_lengthens_the_outer_diffusion(template, rules):
    # XOR3_1 at double 0.05 um: its right N diffusion lay 0.745 um in, and now reaches the least inset
    at = rules.with_settings(margin=0.05, policy="double")
    drawing = draw(retarget(read_cell(CELLS / "XOR3_1", template, at), at), template, at)
    diffusion = region_of(drawing.rects, "mvndiff")
    print(f"XOR3_1 at double 0.050 um: width {drawing.width:.2f} um, right edge of N diffusion "
          f"{diffusion.bbox().right / 1000:.3f} um")
    assert drawing.width == 15.36
    assert diffusion.bbox().right / 1000 == pytest.approx(15.36 - 0.175)


def test_reach_sides_stops_where_poly_is_in_the_way(monkeypatch, template, rules):
    # INV_4 at double 0.05 um has its left N diffusion 0.32 um in; poly put between it and the side,
    # which no source draws, stops the drawing with hvntm.2 named
    fill = shapes.fill_diffusion

    def with_poly(drawing):
        fill(drawing)
        left = min(rect.x0 for rect in drawing.rects if rect.layer == "mvndiff")
        drawing.rects.append(Rect("poly", 0.0, 0.9, round(left - 0.05, 6), 1.2, "P"))

    at = rules.with_settings(margin=0.05, policy="double")
    cell = retarget(read_cell(CELLS / "INV_4", template, at), at)
    draw(cell, template, at)
    monkeypatch.setattr(shapes, "fill_diffusion", with_poly)
    with pytest.raises(DrawError) as caught:
        draw(cell, template, at)
    print(caught.value)
    assert "(hvntm.2)" in str(caught.value) and "past poly of P" in str(caught.value)


def pad_pair(apart):
    """Two poly contacts whose npc, grown 0.10 um, lies apart by the given distance."""
    second = round(0.17 + 0.20 + apart, 6)
    return [Rect("polycont", 0.0, 1.8, 0.17, 1.97, "A"), Rect("polycont", second, 1.8, second + 0.17, 1.97, "B")]


@pytest.mark.parametrize("apart, bridged", [(0.265, True), (0.27, False)], ids=["under_kit", "at_kit"])
def test_bridge_npc_joins_what_magic_leaves(apart, bridged, template, rules):
    drawing = LogicDrawing.__new__(LogicDrawing)
    drawing.rules = rules
    for order in (pad_pair(apart), pad_pair(apart)[::-1]):
        drawing.rects = list(order)
        bridge_npc(drawing)
        drawn = [rect for rect in drawing.rects if rect.layer == "npc"]
        print(f"npc {apart:.3f} um apart: {drawn}")
        assert drawn == ([Rect("npc", 0.27, 1.7, round(0.27 + apart, 6), 2.07, drawn[0].net)] if bridged else [])


@pytest.mark.parametrize("apart, errors", [(0.265, 1), (0.295, 1), (0.30, 0)],
                         ids=["under_kit", "under_margin", "at_margin"])
def test_self_check_names_npc_apart(apart, errors, template, rules):
    for rects in (pad_pair(apart), pad_pair(apart)[::-1]):
        drawing = Drawing("CASE", 1.44, rects, [])
        if errors:
            with pytest.raises(DrawError, match=r"npc around poly contacts .* need 0\.300 or drawn npc between \(npc\.2\)"):
                self_check(drawing, template, rules)
        else:
            self_check(drawing, template, rules)
    joined = pad_pair(0.265) + [Rect("npc", 0.27, 1.7, 0.535, 2.07, "A")]
    self_check(Drawing("CASE", 1.44, joined, []), template, rules)


def test_npc_step_moves_the_contacts(monkeypatch):
    # without the step, MAJ3_1 at 0.06 um leaves 0.325 um of npc between two poly contacts, which the self-check names
    drawing, rules = draw_at(CELLS / "MAJ3_1", 0.06, "widen")
    assert npc_gaps(drawing, rules) == []
    monkeypatch.setattr(solve, "npc_apart", lambda drawing, x: False)
    with pytest.raises(DrawError, match=r"is 0\.325 apart, need 0\.330"):
        draw_at(CELLS / "MAJ3_1", 0.06, "widen")


def test_off_grid_shape_is_found():
    drawing, _ = draw_at(CELLS / "INV_1", 0.03, "widen")
    drawing.rects.append(replace(drawing.rects[0], x1=drawing.rects[0].x1 + 0.0025))
    assert off_grid(drawing) == [drawing.rects[-1]]


def test_facing_insets_find_both_sides_and_a_shielded_edge():
    rects = [Rect("mvndiff", 0.165, 0.84, 0.6, 1.58, "a"), Rect("mvndiff", 0.9, 0.84, 2.0, 1.58, "b")]
    insets = sorted(facing_insets(region_of(rects, "mvndiff"), 2.40))
    assert insets == [("left", 0.165), ("left", 0.9), ("right", 0.4), ("right", 1.8)]
    assert broken_insets(insets, load_rules(RULES)) == [("left", 0.9), ("right", 0.4)]


# every cell at every step to the cap, with each policy

@pytest.mark.parametrize("folder", drawn_cells(), ids=lambda folder: folder.name)
def test_every_step_keeps_the_edge_rule_npc_and_li1(folder):
    found = []
    steps = steps_to_the_cap()
    for policy in POLICIES:
        for margin in steps:
            drawing, rules = draw_at(folder, margin, policy)
            insets = facing_insets(region_of(drawing.rects, "mvndiff"), drawing.width)
            edges = broken_insets(insets, rules)
            npc, li1, loose = npc_gaps(drawing, rules), li1_under_band(drawing, rules), off_grid(drawing)
            if edges or npc or li1 or loose:
                found.append(f"{policy} {margin:.3f}: insets {edges}, npc {npc}, li1 {li1}, off the grid {loose[:2]}")
    print(f"{folder.name}: {len(found)} of {len(steps) * len(POLICIES)} drawings with an inset between the edge "
          f"rule's ranges, npc or li1 in the band, or a shape off the grid")
    assert not found, found


# through Magic

def test_magic_writes_the_drawn_npc(tmp_path):
    # INV_4 at single 0.035 um: the npc of the A contacts of columns 1 and 3 lay 0.265 um apart
    build = tmp_path / "build"
    assert thickcell(build_command(["INV_4"], CELLS, build, "--margin", "0.035", "--policy", "single")) == 0
    assert "MASKHINTS_NPC" in (build / "mag" / "INV_4.mag").read_text()
    layout = db.Layout()
    layout.read(str(build / "gds" / "INV_4.gds"))
    top = layout.top_cell()
    npc = db.Region(top.begin_shapes_rec(layout.layer(*NPC))).merged()
    pairs = [pair.distance() / 1000 for pair in npc.space_check(um(0.27), False, db.Region.Euclidian).each()]
    print(f"INV_4 at single 0.035 um: {npc.count()} npc shapes, gaps under 0.27 um {pairs}")
    assert pairs == []


def test_magic_gds_of_the_library_keeps_the_edge_rule(library, rules):
    found = {}
    for path in sorted((library / "gds").glob("*.gds")):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        ndiff = (db.Region(top.begin_shapes_rec(layout.layer(*DIFF)))
                 & db.Region(top.begin_shapes_rec(layout.layer(*NSDM)))).merged()
        if ndiff.is_empty():
            continue
        width = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox().width() / 1000
        found[path.stem] = broken_insets(facing_insets(ndiff, width), rules)
    print(found)
    assert found and not any(found.values()), found
