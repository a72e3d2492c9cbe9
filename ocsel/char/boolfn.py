"""Liberty boolean function expressions: parse and evaluate.

Grammar (Liberty): `!x` and `x'` negate, `&`, `*` and juxtaposition are AND,
`|` and `+` are OR, `^` is XOR, parentheses, constants 0 and 1.
Precedence (high to low): NOT, AND, XOR, OR.
"""
from __future__ import annotations

import re

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(s: str):
    out = []
    pos = 0
    s = s.rstrip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m:
            break
        pos = m.end()
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", int(m.group(2))))
        elif m.group(3):
            c = m.group(3)
            if c not in "!'&*|+^()":
                raise ValueError(f"bad character {c!r} in function {s!r}")
            out.append(("op", c))
    return out


class Expr:
    """Parsed function; call with a dict pin -> 0/1."""

    def __init__(self, text: str):
        self.text = text
        self._t = _tokens(text)
        self._i = 0
        self.tree = self._or()
        if self._i != len(self._t):
            raise ValueError(f"trailing input in function {text!r}")
        self.pins = sorted(self._ids(self.tree))

    # recursive descent -------------------------------------------------
    def _peek(self):
        return self._t[self._i] if self._i < len(self._t) else (None, None)

    def _take(self):
        t = self._peek()
        self._i += 1
        return t

    def _or(self):
        a = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            a = ("or", a, self._xor())
        return a

    def _xor(self):
        a = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            a = ("xor", a, self._and())
        return a

    def _and(self):
        a = self._not()
        while True:
            t = self._peek()
            if t in (("op", "&"), ("op", "*")):
                self._take()
                a = ("and", a, self._not())
            elif t[0] in ("id", "const") or t in (("op", "("), ("op", "!")):
                a = ("and", a, self._not())          # juxtaposition
            else:
                return a

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        a = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            a = ("not", a)
        return a

    def _atom(self):
        kind, v = self._take()
        if kind == "id":
            return ("id", v)
        if kind == "const":
            return ("const", v)
        if (kind, v) == ("op", "("):
            a = self._or()
            if self._take() != ("op", ")"):
                raise ValueError(f"missing ')' in function {self.text!r}")
            return a
        raise ValueError(f"unexpected {v!r} in function {self.text!r}")

    def _ids(self, n):
        if n[0] == "id":
            return {n[1]}
        if n[0] == "const":
            return set()
        return set().union(*(self._ids(c) for c in n[1:]))

    def __call__(self, env: dict) -> int:
        return self._ev(self.tree, env)

    def _ev(self, n, env):
        k = n[0]
        if k == "id":
            return 1 if env[n[1]] else 0
        if k == "const":
            return n[1]
        if k == "not":
            return 1 - self._ev(n[1], env)
        a, b = self._ev(n[1], env), self._ev(n[2], env)
        return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def when(pins, state) -> str:
    """Liberty `when` string for a full input state, e.g. 'A&!B'."""
    return "&".join(p if state[p] else f"!{p}" for p in pins)
