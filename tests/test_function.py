"""Liberty functions: parsing, states and senses."""

import pytest

from thickcell.layout.function import Function, FunctionError, quiet_states, side_states, states, when

MAJ3 = "(A&B) | (B&C) | (A&C)"


def truth(function, pins):
    return [function(state) for state in states(pins)]


def test_majority_truth_table():
    assert truth(Function(MAJ3), "ABC") == [0, 0, 0, 1, 0, 1, 1, 1]


def test_xor_binds_tighter_than_and():
    # Liberty reads A ^ B & C as (A ^ B) & C; Verilog would read it as A ^ (B & C)
    function = Function("A ^ B & C")
    assert truth(function, "ABC") == [0, 0, 0, 1, 0, 1, 0, 0]
    assert function.verilog() == "((A ^ B) & C)"


def test_not_and_constants():
    assert truth(Function("!A | 0"), "A") == [1, 0]
    assert Function("!(A & 1)").verilog() == "~(A & 1'b1)"


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", "A B", "", "!"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_majority_side_states_are_both_positive():
    found = side_states(Function(MAJ3), list("ABC"), "A")
    assert found == [({"B": 0, "C": 1}, "positive_unate"), ({"B": 1, "C": 0}, "positive_unate")]
    assert quiet_states(Function(MAJ3), list("ABC"), "A") == [{"B": 0, "C": 0}, {"B": 1, "C": 1}]


def test_xor3_side_states_split_by_sense():
    found = side_states(Function("A ^ B ^ C"), list("ABC"), "B")
    positive = [state for state, sense in found if sense == "positive_unate"]
    negative = [state for state, sense in found if sense == "negative_unate"]
    assert when(positive) == "!A&!C | A&C"
    assert when(negative) == "!A&C | A&!C"
    assert quiet_states(Function("A ^ B ^ C"), list("ABC"), "B") == []


def test_inverter_is_negative_unate():
    assert side_states(Function("!A"), ["A"], "A") == [({}, "negative_unate")]
