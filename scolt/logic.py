import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


class Function:
    """A Liberty boolean function of input pins, with the operators ! ' & * | + ^, parentheses and juxtaposition."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for name, constant, other in TOKEN.findall(text.strip()):
            if other and other not in "!'&*|+^()":
                raise FunctionError(f"{text!r}: unknown character {other!r}")
            self.tokens.append(name or constant or other)
        self.at = 0
        self.tree = self._any()
        if self.at != len(self.tokens):
            raise FunctionError(f"{text!r}: unexpected {self.tokens[self.at]!r}")
        self.pins = sorted(set(_names(self.tree)))

    def _peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"{self.text!r} ends early")
        self.at += 1
        return token

    def _any(self):
        tree = self._all()
        while self._peek() in ("|", "+"):
            self._take()
            tree = ("or", tree, self._all())
        return tree

    def _all(self):
        tree = self._either()
        while self._peek() in ("&", "*") or self._starts(self._peek()):
            if self._peek() in ("&", "*"):
                self._take()
            tree = ("and", tree, self._either())
        return tree

    @staticmethod
    def _starts(token):
        return token is not None and (token in ("(", "!") or re.fullmatch(r"\w+", token) is not None)

    def _either(self):
        tree = self._not()
        while self._peek() == "^":
            self._take()
            tree = ("xor", tree, self._not())
        return tree

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        tree = self._atom()
        while self._peek() == "'":
            self._take()
            tree = ("not", tree)
        return tree

    def _atom(self):
        token = self._take()
        if token == "(":
            tree = self._any()
            if self._take() != ")":
                raise FunctionError(f"{self.text!r}: unbalanced parentheses")
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise FunctionError(f"{self.text!r}: unexpected {token!r}")

    def __call__(self, levels):
        return _value(self.tree, levels)

    def verilog(self):
        return _verilog(self.tree)


def _names(tree):
    if tree[0] == "pin":
        yield tree[1]
    elif tree[0] != "const":
        for branch in tree[1:]:
            yield from _names(branch)


def _value(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"no level for {tree[1]}")
        return int(levels[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _value(tree[1], levels)
    left, right = _value(tree[1], levels), _value(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def _verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{_verilog(tree[1])}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({_verilog(tree[1])} {operator} {_verilog(tree[2])})"


def arcs(function, inputs):
    """[(input, sense, [side states])] of every input that the function depends on; a side state is {pin: level}."""
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        states, senses = [], set()
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = function(side | {pin: 0}), function(side | {pin: 1})
            if low != high:
                states.append(side)
                senses.add("positive_unate" if high > low else "negative_unate")
        if states:
            found.append((pin, senses.pop() if len(senses) == 1 else "non_unate", states))
    return found


def states(inputs):
    """Every input vector, as {pin: level}."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def condition(levels):
    """A Liberty when string for a vector, such as 'A&!B'; '' for none."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())
