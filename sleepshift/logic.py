# ----------------------------------------------------------------------------
# logic.py  cell functions in Liberty syntax, parsed and evaluated
# ----------------------------------------------------------------------------
"""Boolean functions of the cells, written as Liberty writes them."""

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class LogicError(ValueError):
    """A function that cannot be read."""


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text[position:]}' in '{text}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


class Function:
    """A parsed function: evaluate, list inputs, print for Verilog."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"trailing '{' '.join(self._tokens[self._position:])}' in '{text}'")
        self.inputs = sorted(set(self._names(self.tree)))

    # precedence: ! then & then ^ then |
    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"'{self.text}' ends too early")
        self._position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() == "|":
            self._take()
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() == "&":
            self._take()
            node = ("&", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"unbalanced parentheses in '{self.text}'")
            return node
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            raise LogicError(f"unexpected '{token}' in '{self.text}'")
        return token

    def _names(self, node):
        if isinstance(node, str):
            return [node]
        return [name for child in node[1:] for name in self._names(child)]

    def __call__(self, values):
        return self._eval(self.tree, values)

    def _eval(self, node, values):
        if isinstance(node, str):
            if node not in values:
                raise LogicError(f"no value for {node}")
            return 1 if values[node] else 0
        if node[0] == "!":
            return 1 - self._eval(node[1], values)
        left, right = self._eval(node[1], values), self._eval(node[2], values)
        return {"&": left & right, "|": left | right, "^": left ^ right}[node[0]]

    def verilog(self):
        return self._print(self.tree, {"!": "~"})

    def liberty(self):
        return self._print(self.tree, {"!": "!"})

    def _print(self, node, marks):
        if isinstance(node, str):
            return node
        if node[0] == "!":
            return marks["!"] + self._print(node[1], marks)
        return f"({self._print(node[1], marks)} {node[0]} {self._print(node[2], marks)})"

    def states(self):
        """Every input vector, in binary order of the sorted inputs."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))


def function_of(cell):
    """Output and function of a cell, from its record."""
    from sleepshift import record

    try:
        found = record.get(cell)
    except record.RecordError as error:
        raise LogicError(f"{cell}: no function ({error})") from None
    return found.output, found.function


def when(state):
    """Liberty condition for a state of some inputs, e.g. 'A&!SLEEP'."""
    return "&".join(name if value else f"!{name}" for name, value in sorted(state.items()))
