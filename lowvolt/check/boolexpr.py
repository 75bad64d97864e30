"""Liberty Boolean expressions (pin `function`, `when`) read by a small parser of their own,
never by eval.

Liberty's operators, loosest first: `+` or `|` (OR), `^` (XOR), `*`, `&` or two operands side
by side (AND), then `!` before or `'` after an operand (NOT); parentheses; 0 and 1.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|([01])|(\S))")


class ExprError(ValueError):
    pass


@dataclass(frozen=True)
class Expr:
    """A parsed expression: a tree of ("pin", name), ("const", 0|1), ("not", e),
    ("and"|"or"|"xor", e1, e2)."""
    text: str
    tree: tuple

    @property
    def pins(self) -> frozenset[str]:
        def walk(t):
            if t[0] == "pin":
                return {t[1]}
            if t[0] == "const":
                return set()
            return set().union(*(walk(x) for x in t[1:]))
        return frozenset(walk(self.tree))

    def __call__(self, values: dict[str, int]) -> int:
        def ev(t) -> int:
            op = t[0]
            if op == "pin":
                if t[1] not in values:
                    raise ExprError(f"{self.text!r}: no value for pin {t[1]}")
                return 1 if values[t[1]] else 0
            if op == "const":
                return t[1]
            if op == "not":
                return 1 - ev(t[1])
            a, b = ev(t[1]), ev(t[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
        return ev(self.tree)

    def satisfying(self, pins: tuple[str, ...]) -> list[dict[str, int]]:
        """Every assignment of `pins` (which must cover the expression's) that makes it 1."""
        extra = self.pins - set(pins)
        if extra:
            raise ExprError(f"{self.text!r} names pin(s) {', '.join(sorted(extra))} not among {pins}")
        out = []
        for bits in itertools.product((0, 1), repeat=len(pins)):
            v = dict(zip(pins, bits))
            if self(v):
                out.append(v)
        return out


def parse(text: str) -> Expr:
    toks = []
    pos = 0
    s = text.strip().strip('"')
    while pos < len(s):
        m = _TOKEN.match(s, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            toks.append(("pin", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        else:
            toks.append(("op", m.group(3)))
    if s[pos:].strip():
        raise ExprError(f"cannot read {text!r} at {s[pos:]!r}")
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take(op=None):
        nonlocal i
        t = peek()
        if t is None or (op is not None and t != ("op", op)):
            raise ExprError(f"{text!r}: expected {op or 'an operand'} at token {i + 1}")
        i += 1
        return t

    def orx():
        t = xor()
        while peek() in (("op", "+"), ("op", "|")):
            take()
            t = ("or", t, xor())
        return t

    def xor():
        t = andx()
        while peek() == ("op", "^"):
            take()
            t = ("xor", t, andx())
        return t

    def starts_operand(t) -> bool:
        return t is not None and (t[0] in ("pin", "const") or t in (("op", "("), ("op", "!"), ("op", "~")))

    def andx():
        t = unary()
        while True:
            nxt = peek()
            if nxt in (("op", "*"), ("op", "&")):
                take()
                t = ("and", t, unary())
            elif starts_operand(nxt):        # two operands side by side: AND
                t = ("and", t, unary())
            else:
                return t

    def unary():
        t = peek()
        if t in (("op", "!"), ("op", "~")):
            take()
            return ("not", unary())
        e = primary()
        while peek() == ("op", "'"):
            take()
            e = ("not", e)
        return e

    def primary():
        t = peek()
        if t == ("op", "("):
            take("(")
            e = orx()
            take(")")
            return e
        if t is not None and t[0] in ("pin", "const"):
            take()
            return t
        raise ExprError(f"{text!r}: expected an operand at token {i + 1}")

    if not toks:
        raise ExprError(f"empty expression {text!r}")
    tree = orx()
    if i != len(toks):
        raise ExprError(f"{text!r}: unexpected {toks[i][1]!r} at token {i + 1}")
    return Expr(text, tree)
