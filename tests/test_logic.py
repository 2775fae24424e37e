import pytest

from keenlift.logic import LogicError, arcs, evaluate, parse


def test_precedence_and_parentheses():
    assert evaluate(parse("A | B & !C"), {"A": 0, "B": 1, "C": 0})
    assert not evaluate(parse("(A | B) & C"), {"A": 1, "B": 0, "C": 0})
    assert evaluate(parse("!(A & B)"), {"A": 1, "B": 0})
    assert evaluate(parse("A ^ B"), {"A": 0, "B": 1})
    # exclusive OR binds tighter than AND in Liberty
    assert evaluate(parse("A ^ B & C"), {"A": 1, "B": 1, "C": 0}) is False
    assert evaluate(parse("A & B ^ C"), {"A": 1, "B": 1, "C": 1}) is False
    assert evaluate(parse("A & B ^ C"), {"A": 1, "B": 0, "C": 1}) is True


def test_inverter_is_one_negative_arc():
    (arc,) = arcs("!A", "Y", ["A"])
    assert (arc.related, arc.sense, arc.side_states) == ("A", "negative_unate", ((),))
    assert arc.output_edge(input_rises=True) == "fall"


def test_nand_side_state_holds_the_other_input_high():
    found = {arc.related: arc for arc in arcs("!(A & B)", "Y", ["A", "B"])}
    assert found["A"].side_states == ((("B", 1),),)
    assert found["B"].side_states == ((("A", 1),),)


def test_or_of_ands_lists_every_side_state():
    (arc,) = [arc for arc in arcs("A & B | A & C", "X", ["A", "B", "C"]) if arc.related == "A"]
    assert arc.sense == "positive_unate"
    assert set(arc.side_states) == {(("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))}


def test_exclusive_or_is_refused_until_non_unate_arcs_exist():
    with pytest.raises(LogicError, match="not unate"):
        arcs("A ^ B", "X", ["A", "B"])


@pytest.mark.parametrize("text", ["", "A B", "A'", "A &", "(A | B", "A % B", "2"])
def test_garbled_functions_fail(text):
    with pytest.raises(LogicError):
        arcs(text, "Y", ["A", "B"])


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(LogicError, match="not an input"):
        arcs("!C", "Y", ["A"])
