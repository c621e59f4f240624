import pytest

from scolt import logic


@pytest.mark.parametrize("text, verilog", [("!A", "~A"), ("A'", "~A"), ("A B", "(A & B)"), ("A*B+C", "((A & B) | C)"),
                                           ("A|B&C", "(A | (B & C))"), ("!(A^B)", "~(A ^ B)"), ("1", "1'b1")])
def test_functions_read_with_liberty_precedence(text, verilog):
    assert logic.Function(text).verilog() == verilog


def test_function_values():
    function = logic.Function("!(A&B)")
    assert [function({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]


@pytest.mark.parametrize("text", ["A$B", "(A&B", "A&", "A)", ""])
def test_garbled_functions_fail(text):
    with pytest.raises(logic.FunctionError):
        logic.Function(text)


def test_arcs_with_senses_and_side_states():
    assert logic.arcs(logic.Function("!A"), ["A"]) == [("A", "negative_unate", [{}])]
    assert logic.arcs(logic.Function("A&B"), ["A", "B"]) == [("A", "positive_unate", [{"B": 1}]), ("B", "positive_unate", [{"A": 1}])]
    assert logic.arcs(logic.Function("A^B"), ["A", "B"])[0][1] == "non_unate"
    assert logic.arcs(logic.Function("A"), ["A", "B"]) == [("A", "positive_unate", [{"B": 0}, {"B": 1}])]


def test_conditions():
    assert logic.condition({"A": 1, "B": 0}) == "A&!B"
    assert logic.condition({}) == ""
