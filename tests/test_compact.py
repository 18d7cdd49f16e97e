"""Longest-path search of the constraint graph."""

import pytest

from thickcell.compact import CompactError, ConstraintGraph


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
