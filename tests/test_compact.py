"""Longest-path search of the constraint graph."""

import pytest

from support import CELLS
from thickcell.layout.compact import CompactError, ConstraintGraph
from thickcell.layout.draw import draw
from thickcell.layout.reader import read_cell
from thickcell.layout.retarget import retarget


@pytest.mark.parametrize("weights", [(1.0, 2.5), (2.5, 1.0)], ids=["small_first", "large_first"])
def test_parallel_arcs_keep_the_larger_weight(weights):
    graph = ConstraintGraph()
    graph.lower_bound("a", 0.3)
    for weight in weights:
        graph.arc("a", "b", weight, f"a to b, {weight}")

    x = graph.solve()

    assert x["a"] == pytest.approx(0.3)
    assert x["b"] == pytest.approx(2.8)


def test_chain_takes_the_longest_path():
    graph = ConstraintGraph()
    graph.lower_bound("a", 0.2)
    graph.lower_bound("b", 1.0)
    graph.lower_bound("c", 1.5)
    graph.arc("a", "b", 0.5)
    graph.arc("b", "c", 0.7)

    x = graph.solve()

    # b is held by its own bound (1.0 > 0.2 + 0.5), c by the path through b (1.0 + 0.7 > 1.5)
    assert x["a"] == pytest.approx(0.2)
    assert x["b"] == pytest.approx(1.0)
    assert x["c"] == pytest.approx(1.7)


def test_cycle_raises():
    graph = ConstraintGraph()
    graph.arc("a", "b", 0.1, "a to b")
    graph.arc("b", "c", 0.1, "b to c")
    graph.arc("c", "a", 0.1, "c to a")

    with pytest.raises(CompactError):
        graph.solve()


# arcs that hold a node

SHORT = [("a", "b", 0.5, "a to b"), ("b", "d", 0.5, "b to d")]
LONG = [("a", "c", 0.3, "a to c"), ("c", "d", 1.0, "c to d")]


@pytest.mark.parametrize("paths", [(SHORT, LONG), (LONG, SHORT)], ids=["short_first", "long_first"])
def test_binding_path_takes_the_longer_path(paths):
    graph = ConstraintGraph()
    graph.lower_bound("a", 0.1)
    for path in paths:
        for source, target, weight, why in path:
            graph.arc(source, target, weight, why)

    x = graph.solve()

    # through b the path is 0.1 + 0.5 + 0.5 = 1.1, through c it is 0.1 + 0.3 + 1.0 = 1.4
    assert x["d"] == pytest.approx(1.4)
    assert graph.binding_path("d") == [("a", "lower bound", 0.1), ("c", "a to c", 0.3), ("d", "c to d", 1.0)]


def test_binding_path_of_a_lower_bound_alone():
    graph = ConstraintGraph()
    graph.lower_bound("a", 0.2)
    graph.arc("a", "b", 0.5, "a to b")
    graph.lower_bound("b", 1.0, "b's own bound")

    x = graph.solve()

    assert x["b"] == pytest.approx(1.0)
    assert graph.binding_path("b") == [("b", "b's own bound", 1.0)]


# the right side of real cells

@pytest.mark.parametrize("policy", ["widen", "double", "single"])
@pytest.mark.parametrize("margin", [0.03, 0.04, 0.06])
@pytest.mark.parametrize("name", ["INV_1", "MAJ3_1"])
def test_binding_adds_up_to_the_extent(name, margin, policy, rules, template):
    print(f"{name} at {margin} um with policy {policy}")
    at_margin = rules.with_settings(margin=margin, policy=policy)
    cell = retarget(read_cell(CELLS / name, template, at_margin), at_margin)

    drawing = draw(cell, template, at_margin)

    assert drawing.binding
    assert sum(weight for why, weight in drawing.binding) == pytest.approx(drawing.extent, abs=1e-6)
    assert drawing.width >= drawing.extent - 1e-9


def test_inv1_right_side_by_hand(rules, template):
    print("INV_1 at 0.04 um with policy widen")
    at_margin = rules.with_settings(margin=0.04, policy="widen")
    cell = retarget(read_cell(CELLS / "INV_1", template, at_margin), at_margin)

    drawing = draw(cell, template, at_margin)

    # half of difftap.15a (0.34 / 2) plus licon.5a (0.04) from the left side to the VSS cut, the cut
    # (0.17) and licon.11 (0.095) to the gate, the gate length (0.50) and licon.11 to the Y cut, then
    # the cut, licon.5a and half of difftap.15a to the right side: 1.450 um, rounded up to 4 sites
    assert drawing.binding == [
        ("left side / mvndiff in land0", pytest.approx(0.210, abs=1e-9)),
        ("mvndiffc VSS in land0 / poly A in gate1", pytest.approx(0.265, abs=1e-9)),
        ("poly A in gate1 / mvndiffc Y in land2", pytest.approx(0.595, abs=1e-9)),
        ("mvndiff in land2 / right side", pytest.approx(0.380, abs=1e-9)),
    ]
    assert drawing.extent == pytest.approx(1.450, abs=1e-9)
    assert drawing.width == pytest.approx(1.92, abs=1e-9)


def test_binding_path_before_a_solve_is_empty():
    graph = ConstraintGraph()
    graph.arc("a", "b", 0.5, "a to b")

    assert graph.binding_path("b") == []
