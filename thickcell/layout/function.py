"""Boolean functions of cell outputs, in Liberty syntax."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
PRECEDENCE = {"|": 1, "&": 2, "^": 3}
OPERATORS = {"|": "or", "&": "and", "^": "xor"}


class FunctionError(Exception):
    pass


class Function:
    """A parsed expression such as (A&B) | (B&C) | (A&C), with ! ^ & | and parentheses."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._expression(0)
        if self.position != len(self.tokens):
            raise FunctionError(f"cannot read '{text}' past '{self.tokens[self.position]}'")
        self.inputs = sorted(_names(self.tree))

    def __call__(self, values):
        return _evaluate(self.tree, values)

    def verilog(self):
        return _verilog(self.tree)

    # parser, by precedence climbing: ! then ^ then & then |

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"'{self.text}' ends too soon")
        self.position += 1
        return token

    def _expression(self, least):
        left = self._operand()
        while self._peek() in PRECEDENCE and PRECEDENCE[self._peek()] > least:
            operator = self._take()
            right = self._expression(PRECEDENCE[operator])
            left = (OPERATORS[operator], left, right)
        return left

    def _operand(self):
        token = self._take()
        if token == "!":
            return ("not", self._operand())
        if token == "(":
            inner = self._expression(0)
            if self._take() != ")":
                raise FunctionError(f"unclosed parenthesis in '{self.text}'")
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("var", token)
        raise FunctionError(f"cannot read '{token}' in '{self.text}'")


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        token = match.group(1) or match.group(2) or match.group(3)
        if token and not token.isspace():
            tokens.append(token)
    return tokens


def _names(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(_names(branch) for branch in tree[1:]))


def _evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], values)
    left, right = _evaluate(tree[1], values), _evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def _verilog(tree):
    # parenthesise every operation, because Verilog ranks & above ^ and Liberty ranks ^ above &
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{_verilog(tree[1])}"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({_verilog(tree[1])} {symbol} {_verilog(tree[2])})"


# states and arcs

def states(pins):
    """Every assignment of the pins, A as the most significant bit."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def minterm(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def when(side_states):
    """A Liberty condition true in exactly the given side states."""
    return " | ".join(minterm(state) for state in side_states)


def side_states(function, inputs, pin):
    """The states of the other inputs in which the pin moves the output, each with its sense."""
    others = [name for name in inputs if name != pin]
    found = []
    for state in states(others):
        low = function({**state, pin: 0})
        high = function({**state, pin: 1})
        if low != high:
            found.append((state, "positive_unate" if high else "negative_unate"))
    return found


def quiet_states(function, inputs, pin):
    """The states of the other inputs in which the pin does not move the output."""
    others = [name for name in inputs if name != pin]
    return [state for state in states(others) if function({**state, pin: 0}) == function({**state, pin: 1})]
