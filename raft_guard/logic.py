import re
from itertools import product

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


class FunctionError(ValueError):
    pass


# PARSER (Liberty operators ! & | ^ and parentheses)

def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()":
            raise FunctionError(f"unknown symbol {symbol!r} in {text!r}")
        tokens.append(("name", name) if name else ("const", int(constant)) if constant
                      else ("op", symbol))
        position = match.end()
    if not tokens:
        raise FunctionError("empty function")
    return tokens


class Function:
    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._index = 0
        self._tree = self._either()
        if self._index != len(self._tokens):
            raise FunctionError(f"unexpected {self._tokens[self._index][1]!r} in {text!r}")
        self.inputs = tuple(sorted(set(self._names(self._tree))))

    def __call__(self, values):
        missing = set(self.inputs) - set(values)
        if missing:
            raise FunctionError(f"{self.text}: no value for {', '.join(sorted(missing))}")
        return self._evaluate(self._tree, values)

    # grammar: either = exclusive ('|' exclusive)*, exclusive = both ('^' both)*,
    # both = unary ('&' unary)*, unary = '!' unary | atom
    def _peek(self):
        return self._tokens[self._index] if self._index < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise FunctionError(f"{self.text!r} ends early")
        self._index += 1
        return token

    def _binary(self, symbol, lower, label):
        node = lower()
        while self._peek() == ("op", symbol):
            self._take()
            node = (label, node, lower())
        return node

    def _either(self):
        return self._binary("|", self._exclusive, "or")

    def _exclusive(self):
        return self._binary("^", self._both, "xor")

    def _both(self):
        return self._binary("&", self._unary, "and")

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            return ("not", self._unary())
        if (kind, value) == ("op", "("):
            node = self._either()
            if self._take() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            return node
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        raise FunctionError(f"unexpected {value!r} in {self.text!r}")

    def _names(self, node):
        if node[0] == "name":
            yield node[1]
        elif node[0] != "const":
            for child in node[1:]:
                yield from self._names(child)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "const":
            return node[1]
        if kind == "name":
            return int(bool(values[node[1]]))
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left, right = self._evaluate(node[1], values), self._evaluate(node[2], values)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# ARCS

def sensitising_states(function, pin):
    """Side-input states in which the output follows pin, with its sense in each."""
    others = [name for name in function.inputs if name != pin]
    states = []
    for bits in product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low, high = function({**side, pin: 0}), function({**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states


def timing_sense(function, pin):
    senses = {sense for _, sense in sensitising_states(function, pin)}
    if not senses:
        raise FunctionError(f"output of {function.text!r} does not depend on {pin}")
    return senses.pop() if len(senses) == 1 else "non_unate"


def when(values, names):
    """A Liberty when condition for a full input state."""
    return "&".join(name if values[name] else f"!{name}" for name in names)
