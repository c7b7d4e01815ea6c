import pytest

from bitcalm import library
from bitcalm.char import logic, run


def entry(name):
    return next(item for item in library.cells() if item["name"] == name)


def arcs(name):
    return sorted((arc.kind, arc.pin, arc.side, arc.sense) for arc in logic.Cell(entry(name)).arcs())


def side(**values):
    return tuple(sorted(values.items()))


@pytest.mark.parametrize("expression, values, expected", [
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("!A&B", {"A": 1, "B": 1}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
    ("!(A|B)", {"A": 0, "B": 1}, 0),
    ("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 1}, 1),
])
def test_not_binds_tighter_than_and_than_or(expression, values, expected):
    assert logic.evaluate(expression, values) == expected


@pytest.mark.parametrize("expression", ["A&", "(A", "A B", "A^B", ""])
def test_garbled_expression_fails(expression):
    with pytest.raises(logic.LogicError):
        logic.evaluate(expression, {"A": 1, "B": 0})


def test_name_that_is_no_input_fails():
    with pytest.raises(logic.LogicError, match="no input"):
        logic.evaluate("A&C", {"A": 1, "B": 0})


def test_einvp_arcs():
    assert arcs("bcr_einvp_1") == sorted([
        ("delay", "A", side(TE=1), "negative_unate"),
        ("enable", "TE", side(A=0), "positive_unate"),
        ("enable", "TE", side(A=1), "positive_unate"),
        ("disable", "TE", side(A=0), "negative_unate"),
        ("disable", "TE", side(A=1), "negative_unate"),
        ("quiet", "A", side(TE=0), ""),
        ("floating", "Z", side(A=0, TE=0), ""),
        ("floating", "Z", side(A=1, TE=0), ""),
    ])


def test_mux2_arcs():
    assert arcs("bcr_mux2_1") == sorted([
        ("delay", "A0", side(A1=0, S=0), "positive_unate"),
        ("delay", "A0", side(A1=1, S=0), "positive_unate"),
        ("delay", "A1", side(A0=0, S=1), "positive_unate"),
        ("delay", "A1", side(A0=1, S=1), "positive_unate"),
        ("delay", "S", side(A0=0, A1=1), "positive_unate"),
        ("delay", "S", side(A0=1, A1=0), "negative_unate"),
        ("quiet", "A0", side(A1=0, S=1), ""),
        ("quiet", "A0", side(A1=1, S=1), ""),
        ("quiet", "A1", side(A0=0, S=0), ""),
        ("quiet", "A1", side(A0=1, S=0), ""),
        ("quiet", "S", side(A0=0, A1=0), ""),
        ("quiet", "S", side(A0=1, A1=1), ""),
    ])


def test_sequential_entry_fails():
    with pytest.raises(logic.LogicError, match="sequential"):
        logic.Cell(entry("bcr_dfftg_1"))


# each candidate is the slower one at two of the four points, with transitions of its own
EARLY = {"cell_rise": [[1.0, 5.0], [3.0, 2.0]], "rise_transition": [[10.0, 50.0], [30.0, 20.0]]}
LATE = {"cell_rise": [[2.0, 4.0], [3.5, 1.0]], "rise_transition": [[200.0, 400.0], [350.0, 100.0]]}


@pytest.mark.parametrize("candidates", [[EARLY, LATE], [LATE, EARLY]])
def test_slowest_takes_delay_and_transition_of_one_side_state(candidates):
    delay, transition = run.slowest(candidates, "rise")
    assert delay == [[2.0, 5.0], [3.5, 2.0]]
    assert transition == [[200.0, 50.0], [350.0, 20.0]]
