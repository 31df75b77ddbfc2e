import pytest

from stilt.boolean import BooleanError, evaluate, names_in, parse, tokenize

A, B, C = ("var", "A"), ("var", "B"), ("var", "C")


def table(text, names=("A", "B")):
    tree = parse(text)
    rows = []
    for number in range(2 ** len(names)):
        values = {name: (number >> bit) & 1 for bit, name in enumerate(names)}
        rows.append(evaluate(tree, values))
    return rows


# tokens

def test_tokens():
    assert tokenize(" A_1 &(EN)' ") == [("name", "A_1"), ("operator", "&"), ("operator", "("), ("name", "EN"),
                                        ("operator", ")"), ("operator", "'")]
    assert tokenize("!0 + 1") == [("operator", "!"), ("constant", 0), ("operator", "+"), ("constant", 1)]
    assert tokenize("") == []


# precedence

@pytest.mark.parametrize("text, tree", [
    ("!A & B", ("and", (("not", A), B))),
    ("!A ^ B", ("xor", (("not", A), B))),
    ("A & B ^ C", ("and", (A, ("xor", (B, C))))),
    ("A ^ B & C", ("and", (("xor", (A, B)), C))),
    ("A ^ B | C", ("or", (("xor", (A, B)), C))),
    ("A | B ^ C", ("or", (A, ("xor", (B, C))))),
    ("A & B | C", ("or", (("and", (A, B)), C))),
    ("A | B & C", ("or", (A, ("and", (B, C))))),
    ("A B' | C", ("or", (("and", (A, ("not", B))), C))),
    ("A ^ B'", ("xor", (A, ("not", B)))),
    ("!A'", ("not", ("not", A))),
    ("A''", ("not", ("not", A))),
])
def test_precedence(text, tree):
    assert parse(text) == tree


def test_precedence_in_values():
    # A=1, B=1, C=0 tells XOR-before-AND from AND-before-XOR
    assert evaluate(parse("A & B ^ C"), {"A": 1, "B": 1, "C": 0}) == 1
    assert evaluate(parse("(A & B) ^ C"), {"A": 0, "B": 0, "C": 1}) == 1
    assert evaluate(parse("A & B ^ C"), {"A": 0, "B": 0, "C": 1}) == 0
    # A=1, B=0, C=0 tells AND-before-OR from OR-before-AND
    assert evaluate(parse("A | B & C"), {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate(parse("(A | B) & C"), {"A": 1, "B": 0, "C": 0}) == 0


# operators

@pytest.mark.parametrize("text, rows", [
    ("A & B", [0, 0, 0, 1]),
    ("A * B", [0, 0, 0, 1]),
    ("A B", [0, 0, 0, 1]),
    ("A | B", [0, 1, 1, 1]),
    ("A + B", [0, 1, 1, 1]),
    ("A ^ B", [0, 1, 1, 0]),
    ("!A", [1, 0, 1, 0]),
    ("A'", [1, 0, 1, 0]),
    ("B", [0, 0, 1, 1]),
    ("A | !B", [1, 1, 0, 1]),
    ("!(A & B)", [1, 1, 1, 0]),
    ("(A + B)'", [1, 0, 0, 0]),
])
def test_operators(text, rows):
    assert table(text) == rows


def test_chains_are_one_node():
    assert parse("A*B*C") == ("and", (A, B, C))
    assert parse("A & (B & C)") == ("and", (A, B, C))
    assert parse("(A | B) + C") == ("or", (A, B, C))
    assert parse("A ^ B ^ C") == ("xor", (A, B, C))
    assert table("A ^ B ^ C", ("A", "B", "C")) == [0, 1, 1, 0, 1, 0, 0, 1]


# parentheses and constants

@pytest.mark.parametrize("text, tree", [
    ("((A))", A),
    ("(A | B) & C", ("and", (("or", (A, B)), C))),
    ("A (B | C)", ("and", (A, ("or", (B, C))))),
    ("!(A ^ B)", ("not", ("xor", (A, B)))),
    ("0", ("const", 0)),
    ("1", ("const", 1)),
    ("A & 1", ("and", (A, ("const", 1)))),
])
def test_parentheses_and_constants(text, tree):
    assert parse(text) == tree


@pytest.mark.parametrize("text, rows", [
    ("0", [0, 0, 0, 0]),
    ("1", [1, 1, 1, 1]),
    ("!0", [1, 1, 1, 1]),
    ("A & 1", [0, 1, 0, 1]),
    ("A & 0", [0, 0, 0, 0]),
    ("A | 1", [1, 1, 1, 1]),
    ("A | 0", [0, 1, 0, 1]),
    ("A ^ 1", [1, 0, 1, 0]),
])
def test_constants(text, rows):
    assert table(text) == rows


@pytest.mark.parametrize("text, names", [
    ("A & EN", {"A", "EN"}),
    ("A | !EN", {"A", "EN"}),
    ("(A ^ B') & A", {"A", "B"}),
    ("1", set()),
])
def test_names(text, names):
    assert names_in(parse(text)) == names


# garbled input

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   ", "empty"),
    ("A &", "ends where an operand"),
    ("A |", "ends where an operand"),
    ("A ^", "ends where an operand"),
    ("!", "ends where an operand"),
    ("& A", "'&' where an operand"),
    ("A & | B", "'|' where an operand"),
    ("'A", "\"'\" where an operand"),
    ("(A | B", "not closed"),
    ("((A)", "not closed"),
    ("A | B)", "has no '\\('"),
    ("()", "'\\)' where an operand"),
    ("A $ B", "unknown character '\\$'"),
    ("A - B", "unknown character '-'"),
    ("A & 2", "unknown character '2'"),
    ("A & EN;", "unknown character ';'"),
])
def test_garbled(text, message):
    with pytest.raises(BooleanError, match=message):
        parse(text)


@pytest.mark.parametrize("text", [None, 1, b"A & B"])
def test_not_a_string(text):
    with pytest.raises(BooleanError, match="not a string"):
        parse(text)


def test_error_is_a_value_error():
    with pytest.raises(ValueError):
        parse("A &")


@pytest.mark.parametrize("values, message", [
    ({"A": 1}, "B has no value"),
    ({"A": 1, "B": 2}, "B is 2, not 0 or 1"),
    ({"A": 1, "B": None}, "B is None"),
])
def test_bad_values(values, message):
    with pytest.raises(BooleanError, match=message):
        evaluate(parse("A & B"), values)


@pytest.mark.parametrize("tree, message", [
    (("and", (A,)), "two operands"),
    (("and", [A, B]), "two operands"),
    (("nand", (A, B)), "not a kind of node"),
    (("const", 2), "not 0 or 1"),
    (("var", ["A"]), "not a string"),
    ("A", "not a node"),
    (("not", A, B), "not a node"),
])
def test_garbled_tree(tree, message):
    with pytest.raises(BooleanError, match=message):
        evaluate(tree, {"A": 1, "B": 1})
    with pytest.raises(BooleanError, match=message):
        names_in(tree)
