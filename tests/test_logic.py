import pytest

from jetlvf.logic import Expression, LogicError

LEVELS = {"A": 1, "B": 0, "C": 1}


@pytest.mark.parametrize("text, value", [
    ("A&B", False),
    ("A|B", True),
    ("!B", True),
    ("B'", True),
    ("A B", False),                  # a space is and
    ("A*C", True),
    ("B+C", True),
    ("A^C", False),
    ("A^B", True),
    ("B&C|A", True),                 # and before or
    ("B&(C|A)", False),
    ("!A|C", True),                  # not before or
    ("!(A|C)", False),
    ("C^A&B", False),                # xor before and
    ("C^(A&B)", True),
])
def test_expression_values(text, value):
    assert Expression(text).value(LEVELS) is value


def test_names_of_an_expression():
    assert Expression("RESET_B&!CLK&D&!Q").names == {"RESET_B", "CLK", "D", "Q"}
    assert Expression("RESET_B&Q").check_names(["RESET_B", "Q", "D"]).text == "RESET_B&Q"


@pytest.mark.parametrize("text, words", [
    ("A&&B", "garbled"),
    ("A&", "ends early"),
    ("(A|B", "unbalanced"),
    ("A)B", "garbled"),
    ("A#B", "'#'"),
    ("", "empty"),
])
def test_garbled_expression_fails(text, words):
    with pytest.raises(LogicError) as error:
        Expression(text, "cell x state y")
    assert words in str(error.value) and "cell x state y" in str(error.value)


def test_unknown_name_or_missing_level_fails():
    with pytest.raises(LogicError, match="SET_B"):
        Expression("SET_B&Q").check_names(["RESET_B", "Q"])
    with pytest.raises(LogicError, match="no level for Q"):
        Expression("A&Q").value(LEVELS)
