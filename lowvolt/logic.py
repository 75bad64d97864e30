"""Logic function, timing_sense and sensitising side-input states, derived from the transistor
netlist by switch-level evaluation (never typed per cell)."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .kit import KitError
from .netlist import Transistor

X = None  # unknown / contested node


def evaluate(transistors: list[Transistor], inputs: dict[str, int],
             vdd: str = "VDD", vss: str = "VSS") -> dict[str, int | None]:
    """Steady-state node values for one input vector.

    A node is 1 if a path of surely-on switches joins it to VDD and no path of possibly-on
    switches joins it to VSS (and the converse for 0). Repeated until internal gates settle,
    which static CMOS (buffers, XNOR, the FA's inner carry) needs.
    """
    nodes = {n for t in transistors for n in (t.drain, t.gate, t.source)}
    value: dict[str, int | None] = {n: X for n in nodes}
    value.update(inputs)
    value[vdd], value[vss] = 1, 0
    for _ in range(len(nodes) + 1):
        sure, maybe = [], []
        for t in transistors:
            g = value.get(t.gate)
            on = g is not X and (g == 1) == t.is_nmos
            if on:
                sure.append((t.drain, t.source))
            if g is X or on:
                maybe.append((t.drain, t.source))
        to_vdd_sure, to_vss_sure = _reach(sure, vdd), _reach(sure, vss)
        to_vdd_maybe, to_vss_maybe = _reach(maybe, vdd), _reach(maybe, vss)
        new = dict(value)
        for n in nodes:
            if n in inputs or n in (vdd, vss):
                continue
            if n in to_vdd_sure and n not in to_vss_maybe:
                new[n] = 1
            elif n in to_vss_sure and n not in to_vdd_maybe:
                new[n] = 0
            else:
                new[n] = X
        if new == value:
            return value
        value = new
    return value


def _reach(edges: list[tuple[str, str]], start: str) -> set[str]:
    adj: dict[str, list[str]] = {}
    for a, b in edges:
        adj.setdefault(a, []).append(b)
        adj.setdefault(b, []).append(a)
    seen, todo = {start}, [start]
    while todo:
        n = todo.pop()
        for m in adj.get(n, []):
            # Rails are sources, not conductors: a path through VSS does not reach VDD.
            if m not in seen:
                seen.add(m)
                if m not in ("VDD", "VSS"):
                    todo.append(m)
    return seen


@dataclass(frozen=True)
class CellLogic:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    truth: dict[str, dict[tuple[int, ...], int]]   # output -> input vector -> value

    def value(self, output: str, state: dict[str, int]) -> int:
        return self.truth[output][tuple(state[p] for p in self.inputs)]


def derive(ports: tuple[str, ...], transistors: list[Transistor], cell: str) -> CellLogic:
    gates = {t.gate for t in transistors}
    channel = {n for t in transistors for n in (t.drain, t.source)}
    signal = [p for p in ports if p not in ("VDD", "VSS")]
    inputs = tuple(p for p in signal if p in gates and p not in channel)
    outputs = tuple(p for p in signal if p in channel)
    if not outputs or (not inputs and len(outputs) != len(signal)):
        raise KitError(f"{cell}: cannot tell inputs from outputs in the netlist")
    if not inputs:
        return CellLogic((), outputs, {o: {(): tie_value(transistors, o, cell)} for o in outputs})
    truth: dict[str, dict[tuple[int, ...], int]] = {o: {} for o in outputs}
    for vec in itertools.product((0, 1), repeat=len(inputs)):
        val = evaluate(transistors, dict(zip(inputs, vec)))
        for o in outputs:
            if val[o] is X:
                raise KitError(f"{cell}: output {o} is not driven to a rail for inputs "
                               f"{dict(zip(inputs, vec))} (switch-level)")
            truth[o][vec] = val[o]
    return CellLogic(inputs, outputs, truth)


def tie_value(transistors: list[Transistor], output: str, cell: str) -> int:
    """The constant a cell with no inputs (TIEHIx1, TIELOx1) holds on an output: the one value
    that, assumed on the output, is driven back onto it through surely-on switches (the tie
    cell's output closes a loop through its inner node, which evaluation from all-unknown
    never resolves)."""
    held = []
    for v in (0, 1):
        others = [t for t in transistors if output not in (t.drain, t.source)]
        inner = evaluate(others, {output: v})
        drivers = [t for t in transistors if output in (t.drain, t.source)]
        # the output's own switches, gated by the inner nodes the assumed value set
        on = [(t.drain, t.source) for t in drivers
              if inner.get(t.gate) is not X and (inner.get(t.gate) == 1) == t.is_nmos]
        maybe = [(t.drain, t.source) for t in drivers
                 if inner.get(t.gate) is X or (inner.get(t.gate) == 1) == t.is_nmos]
        rail, other = ("VDD", "VSS") if v else ("VSS", "VDD")
        if output in _reach(on, rail) and output not in _reach(maybe, other):
            held.append(v)
    if len(held) != 1:
        raise KitError(f"{cell}: output {output} of a cell with no inputs holds "
                       + ("no" if not held else "either") + " value (switch-level)")
    return held[0]


# --- Boolean function as a Liberty string -----------------------------------------------

def _combine(a: tuple, b: tuple):
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) == 1 and None not in (a[diff[0]], b[diff[0]]):
        return a[:diff[0]] + (None,) + a[diff[0] + 1:]
    return None


def minimal_sop(inputs: tuple[str, ...], ones: list[tuple[int, ...]]) -> list[tuple]:
    """Quine-McCluskey prime implicants and a smallest cover (exact for the few inputs of a cell)."""
    terms = set(ones)
    primes: set[tuple] = set()
    while terms:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms, key=str), 2):
            c = _combine(a, b)
            if c is not None:
                merged.add(c)
                used.update((a, b))
        primes |= terms - used
        terms = merged

    def covers(p, m):
        return all(x is None or x == y for x, y in zip(p, m))

    primes_l = sorted(primes, key=lambda p: (-sum(x is None for x in p), str(p)))
    # The essential primes (each the only cover of some minterm) are in every smallest cover;
    # where they cover every minterm they are the one smallest cover, found without the search
    # below, which takes combinations of up to 27 primes for AOI333xp33 (27 primes, all
    # essential) and never ends.
    by_minterm = [[p for p in primes_l if covers(p, m)] for m in ones]
    essential = {ps[0] for ps in by_minterm if len(ps) == 1}
    if all(any(p in essential for p in ps) for ps in by_minterm):
        return [p for p in primes_l if p in essential]
    for k in range(1, len(primes_l) + 1):
        for combo in itertools.combinations(primes_l, k):
            if all(any(covers(p, m) for p in combo) for m in ones):
                return list(combo)
    return primes_l


def function_string(logic: CellLogic, output: str) -> str:
    ones = [v for v, out in logic.truth[output].items() if out == 1]
    if not ones:
        return "0"
    if len(ones) == 2 ** len(logic.inputs):
        return "1"
    cover = minimal_sop(logic.inputs, ones)

    def term(p):
        lits = [(n if x == 1 else "!" + n) for n, x in zip(logic.inputs, p) if x is not None]
        return lits

    terms = [term(p) for p in cover]
    if len(terms) == 1:
        return " * ".join(terms[0]) if len(terms[0]) == 1 else "(" + " * ".join(terms[0]) + ")"
    return " + ".join(t[0] if len(t) == 1 else "(" + " * ".join(t) + ")" for t in terms)


# --- Arcs: sensitising states and timing sense ------------------------------------------

@dataclass(frozen=True)
class SideState:
    related_pin: str
    output: str
    state: tuple[tuple[str, int], ...]   # side inputs and their values, in pin order
    timing_sense: str                    # positive_unate or negative_unate in this state

    @property
    def when(self) -> str:
        lits = [n if v else "!" + n for n, v in self.state]
        return lits[0] if len(lits) == 1 else "(" + " * ".join(lits) + ")"

    @property
    def sdf_cond(self) -> str:
        # No outer parentheses: OpenSTA 3.1.0's read_sdf fails to match a parenthesised COND
        # whose last literal is positive, "(A2 & ~B1 & B2)", to the arc it wrote it from
        # (Warning 191, IOPATH not found); the bare form matches every arc.
        return " & ".join(n if v else "~" + n for n, v in self.state)


def side_states(logic: CellLogic, related_pin: str, output: str) -> list[SideState]:
    side = [p for p in logic.inputs if p != related_pin]
    out = []
    for vec in itertools.product((0, 1), repeat=len(side)):
        state = dict(zip(side, vec))
        lo = logic.value(output, {**state, related_pin: 0})
        hi = logic.value(output, {**state, related_pin: 1})
        if lo != hi:
            sense = "positive_unate" if hi == 1 else "negative_unate"
            out.append(SideState(related_pin, output, tuple(zip(side, vec)), sense))
    return out


def pin_sense(states: list[SideState]) -> str:
    senses = {s.timing_sense for s in states}
    return senses.pop() if len(senses) == 1 else "non_unate"
