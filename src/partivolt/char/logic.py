"""Liberty `function` strings: parse, evaluate, and the unateness of each input.

Operators as Liberty has them, by precedence: `!x` and `x'` (not), `^` (xor), `&`, `*` or
juxtaposition (and), `|` or `+` (or); parentheses; constants 0 and 1.
"""
import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(\S))")


def _tokens(text):
    pos, out = 0, []
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        name, const, op = m.groups()
        out.append(("name", name) if name else ("const", int(const)) if const else ("op", op))
        pos = m.end()
    return out


class _Parser:
    """Recursive descent: or := and_ (('|'|'+') and_)* ; and_ := xor (('&'|'*'|juxt) xor)* ; ..."""

    def __init__(self, text):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def _take(self):
        t = self._peek()
        self.i += 1
        return t

    def _error(self, why):
        raise ValueError(f"function \"{self.text}\": {why}")

    def parse(self):
        tree = self._or()
        if self.i != len(self.toks):
            self._error(f"unexpected '{self._peek()[1]}'")
        return tree

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, val = self._peek()
            if (kind, val) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "const") or (kind, val) in (("op", "("), ("op", "!"))):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._not()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            node = ("not", self._not())
        else:
            node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, val = self._take()
        if kind == "name":
            return ("name", val)
        if kind == "const":
            return ("const", val)
        if (kind, val) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                self._error("missing ')'")
            return node
        self._error(f"unexpected '{val}'" if val else "ends too early")


def parse(function):
    """The expression tree of a Liberty function string; ValueError on bad syntax."""
    return _Parser(function).parse()


def names(function):
    """The pin names a function reads, in order of first use."""
    out = []

    def walk(node):
        if node[0] == "name":
            if node[1] not in out:
                out.append(node[1])
        elif node[0] != "const":
            for child in node[1:]:
                walk(child)
    walk(parse(function))
    return out


def evaluate(function, values):
    """The function's value (0 or 1) for {pin: 0/1}; a pin with no value is an error."""
    def ev(node):
        op = node[0]
        if op == "name":
            if node[1] not in values:
                raise ValueError(f"function \"{function}\": no value for {node[1]}")
            return int(bool(values[node[1]]))
        if op == "const":
            return node[1]
        if op == "not":
            return 1 - ev(node[1])
        a, b = ev(node[1]), ev(node[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
    return ev(parse(function))


def timing_sense(function, pin, inputs):
    """positive_unate, negative_unate or non_unate of `function` in `pin`, over every value of the other inputs."""
    others = [p for p in inputs if p != pin]
    steps = set()
    for combo in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, combo))
        steps.add(evaluate(function, {**side, pin: 1}) - evaluate(function, {**side, pin: 0}))
    steps.discard(0)
    if steps == {1}:
        return "positive_unate"
    if steps == {-1}:
        return "negative_unate"
    if not steps:
        raise ValueError(f"function \"{function}\" does not depend on {pin}")
    return "non_unate"


def sensitises(function, pin, side):
    """True if, with the other inputs at `side`, the output follows `pin`."""
    return evaluate(function, {**side, pin: 1}) != evaluate(function, {**side, pin: 0})
