import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")

# operator kind -> its Liberty symbols
OPERATORS = {"or": ("|", "+"), "and": ("&", "*"), "xor": ("^",)}


class BooleanError(ValueError):
    pass


def tokenize(text):
    if not isinstance(text, str):
        raise BooleanError(f"{text!r} is not a string")
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise BooleanError(f"unknown character {text[position:].lstrip()[0]!r}")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        else:
            tokens.append(("operator", operator))
        position = match.end()
    return tokens


# Liberty inverts first, then takes XOR, AND and OR, which puts XOR above AND unlike C. Two operands
# side by side are an AND. A chain of one operator becomes one node even across parentheses, because
# the Verilog writer turns each node into one gate primitive.
class _Parser:

    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, *operators):
        kind, value = self.peek()
        if kind == "operator" and value in operators:
            self.position += 1
            return True
        return False

    def starts_operand(self):
        kind, value = self.peek()
        return kind in ("name", "constant") or (kind == "operator" and value in ("!", "("))

    def chain(self, kind, operand):
        items = [operand()]
        while self.take(*OPERATORS[kind]) or (kind == "and" and self.starts_operand()):
            items.append(operand())
        flat = []
        for item in items:
            flat.extend(item[1] if item[0] == kind else [item])
        return flat[0] if len(flat) == 1 else (kind, tuple(flat))

    def either(self):
        return self.chain("or", self.both)

    def both(self):
        return self.chain("and", self.exclusive)

    def exclusive(self):
        return self.chain("xor", self.unary)

    def unary(self):
        if self.take("!"):
            return ("not", self.unary())
        node = self.primary()
        while self.take("'"):
            node = ("not", node)
        return node

    def primary(self):
        kind, value = self.peek()
        if kind is None:
            raise BooleanError("it ends where an operand is expected")
        self.position += 1
        if kind == "name":
            return ("var", value)
        if kind == "constant":
            return ("const", value)
        if value == "(":
            node = self.either()
            if not self.take(")"):
                raise BooleanError("a '(' is not closed")
            return node
        raise BooleanError(f"{value!r} where an operand is expected")


def parse(text):
    tokens = tokenize(text)
    if not tokens:
        raise BooleanError("it is empty")
    parser = _Parser(tokens)
    tree = parser.either()
    kind, value = parser.peek()
    if value == ")":
        raise BooleanError("a ')' has no '('")
    if kind is not None:
        raise BooleanError(f"{value!r} is not expected there")
    return tree


# trees

def names_in(tree):
    kind, operand = _node(tree)
    if kind == "var":
        return {operand}
    if kind == "const":
        return set()
    if kind == "not":
        return names_in(operand)
    return set().union(*(names_in(item) for item in operand))


def evaluate(tree, values):
    kind, operand = _node(tree)
    if kind == "var":
        if operand not in values:
            raise BooleanError(f"{operand} has no value")
        if values[operand] not in (0, 1):
            raise BooleanError(f"{operand} is {values[operand]!r}, not 0 or 1")
        return int(values[operand])
    if kind == "const":
        return operand
    if kind == "not":
        return 1 - evaluate(operand, values)
    results = [evaluate(item, values) for item in operand]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


def _node(tree):
    if not isinstance(tree, tuple) or len(tree) != 2:
        raise BooleanError(f"{tree!r} is not a node of a function")
    kind, operand = tree
    if kind in OPERATORS and (not isinstance(operand, tuple) or len(operand) < 2):
        raise BooleanError(f"the {kind} node {tree!r} needs two operands or more")
    if kind == "var" and not isinstance(operand, str):
        raise BooleanError(f"the input name {operand!r} is not a string")
    if kind == "const" and operand not in (0, 1):
        raise BooleanError(f"the constant {operand!r} is not 0 or 1")
    if kind not in OPERATORS and kind not in ("var", "const", "not"):
        raise BooleanError(f"{kind!r} is not a kind of node")
    return tree
