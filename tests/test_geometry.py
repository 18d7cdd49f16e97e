"""Gaps inside one net's shapes."""

import pytest

from support import CELLS, cell_names
from thickcell.layout.draw import draw
from thickcell.layout.geometry import Rect, narrow_gaps
from thickcell.layout.reader import read_cell
from thickcell.layout.retarget import retarget
from thickcell.layout.rules import POLICIES

# li.3 at margin 0
SPACE = 0.17
GAP_LAYERS = (("locali", "li.3"), ("poly", "poly.2"), ("metal1", "m1.2"))


def notch(width, net="X", right_net="X"):
    """Two bars 0.17 um wide and 1 um tall on a foot 0.17 um tall, with a notch of the given width."""
    right = round(0.17 + width, 6)
    return [Rect("locali", 0.0, 0.0, 0.17, 1.0, net),
            Rect("locali", right, 0.0, round(right + 0.17, 6), 1.0, right_net),
            Rect("locali", 0.0, 0.0, round(right + 0.17, 6), 0.17, net)]


def test_notch_one_grid_step_under_the_rule_is_filled():
    print("a notch of 0.165 um between two bars of X, against 0.17 um")
    found = narrow_gaps(notch(0.165), "locali", SPACE)

    assert found == [Rect("locali", 0.17, 0.17, 0.335, 1.0, "X")]


def test_notch_at_the_rule_is_left():
    print("a notch of 0.17 um between two bars of X, against 0.17 um")
    assert narrow_gaps(notch(0.17), "locali", SPACE) == []


def test_slot_between_separate_shapes_in_x():
    print("two bars of X, 0.13 um apart in x")
    rects = [Rect("locali", 0.0, 0.0, 0.17, 1.0, "X"), Rect("locali", 0.3, 0.0, 0.47, 1.0, "X")]

    assert narrow_gaps(rects, "locali", SPACE) == [Rect("locali", 0.17, 0.0, 0.3, 1.0, "X")]


def test_slot_between_separate_shapes_in_y():
    print("two strips of X, 0.13 um apart in y")
    rects = [Rect("metal1", 0.0, 0.0, 1.0, 0.17, "X"), Rect("metal1", 0.0, 0.3, 1.0, 0.47, "X")]

    assert narrow_gaps(rects, "metal1", SPACE) == [Rect("metal1", 0.0, 0.17, 1.0, 0.3, "X")]


def test_shapes_of_two_nets_are_not_reported():
    print("the notch and the slot with the right bar on another net")
    assert narrow_gaps(notch(0.165, right_net="Y"), "locali", SPACE) == []

    rects = [Rect("locali", 0.0, 0.0, 0.17, 1.0, "X"), Rect("locali", 0.3, 0.0, 0.47, 1.0, "Y")]
    assert narrow_gaps(rects, "locali", SPACE) == []


def test_gap_open_on_one_side_is_not_reported():
    print("an L of X, whose inner corner is open to the right and to the top")
    rects = [Rect("locali", 0.0, 0.0, 0.17, 1.0, "X"), Rect("locali", 0.0, 0.0, 0.3, 0.17, "X")]

    assert narrow_gaps(rects, "locali", SPACE) == []


def test_other_layers_are_not_read():
    print("the notch on locali, read on metal1")
    assert narrow_gaps(notch(0.165), "metal1", SPACE) == []


GARBLED = [
    Rect("locali", 0.3, 0.0, 0.3, 1.0, "X"),
    Rect("locali", 0.4, 0.0, 0.3, 1.0, "X"),
    Rect("locali", 0.0, 0.5, 1.0, 0.5, "X"),
    Rect("locali", 0.0, 0.6, 1.0, 0.5, "X"),
]


@pytest.mark.parametrize("garbled", GARBLED, ids=["zero width", "x reversed", "zero height", "y reversed"])
def test_shape_without_area_is_refused(garbled):
    print(f"a locali shape from ({garbled.x0}, {garbled.y0}) to ({garbled.x1}, {garbled.y1})")
    rects = notch(0.165) + [garbled]

    with pytest.raises(ValueError) as caught:
        narrow_gaps(rects, "locali", SPACE)

    assert "locali of X" in str(caught.value)
    assert "has no area" in str(caught.value)


# the library's drawings

@pytest.mark.parametrize("policy", POLICIES)
@pytest.mark.parametrize("margin", [0.0, 0.03, 0.06])
@pytest.mark.parametrize("name", cell_names())
def test_library_drawings_leave_no_gaps(name, margin, policy, rules, template):
    print(f"{name} at {margin} um with policy {policy}")
    at_margin = rules.with_settings(margin=margin, policy=policy)
    cell = retarget(read_cell(CELLS / name, template, at_margin), at_margin)

    drawing = draw(cell, template, at_margin)

    for layer, rule in GAP_LAYERS:
        assert narrow_gaps(drawing.rects, layer, at_margin(rule)) == [], f"{layer} gaps in {name}"


def test_notch_that_magic_flagged_is_filled(rules, template):
    print("MAJ3_1 at 0.06 um with policy widen, where Magic found li.3 broken inside XB near (4.45, 1.765)")
    at_margin = rules.with_settings(margin=0.06, policy="widen")
    cell = retarget(read_cell(CELLS / "MAJ3_1", template, at_margin), at_margin)

    drawing = draw(cell, template, at_margin)

    # the li1 under XB's met1 head and the li1 of its P landing reach 0.01 um left of the strap
    # between them, which leaves a slot 0.11 um tall
    assert Rect("locali", 4.445, 1.78, 4.455, 1.89, "XB") in drawing.rects
