"""The chain of switching stages behind one timing arc, read from the transistor netlist.

The related pin toggles; a switch-level evaluation before and after tells which nodes toggle.
The output's stage is the conducting path (after the toggle) from the output to its rail; the
toggled gates on it are what drive it. If one of them is an internal node, that node's own
stage comes first (recursively), so a buffer or an XNOR's inner NAND is a stage of its own with
its own stack. Each stage also carries the path of the other network that conducted before
the toggle and is switched off by it: that current opposes the edge while the input moves.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from .devsweep import sizes
from .kit import Kit
from .logic import evaluate
from .netlist import cell_transistors

RAIL = {"p": "VDD", "n": "VSS"}


@dataclass(frozen=True)
class Link:
    nfin: int
    switching: bool          # its gate moves with the stage's input; else held on


@dataclass(frozen=True)
class Stage:
    node: str
    kind: str                        # the pulling network: "n" pulls the node down
    pull: tuple[Link, ...]           # from the rail up to the node
    oppose: tuple[Link, ...]         # the other network's path it switches off (may be empty)
    fins_gate: int                   # gate fins the node drives (its share of the next load)
    fins_drain: int                  # drain fins on the node

    @property
    def depth(self) -> int:
        return len(self.pull)


def _paths(devs, kind, node, conducts):
    """Every simple path of conducting `kind` devices from node to its rail (lists of devices)."""
    rail = RAIL[kind]
    out = []

    def walk(at, seen, path):
        for d in devs:
            if d.kind != kind or d in path or not conducts(d):
                continue
            ends = (d.drain, d.source)
            if at not in ends:
                continue
            nxt = ends[1] if ends[0] == at else ends[0]
            if nxt == rail:
                out.append(path + [d])
            elif nxt not in seen and nxt not in RAIL.values():
                walk(nxt, seen | {nxt}, path + [d])

    walk(node, {node}, [])
    return out


def _on(kind, value):
    return value is not None and (value == 1) == (kind == "n")


def _links(devs, path, state, driver) -> tuple[Link, ...]:
    """The path's devices as links, each with the fins of every device in parallel with it
    (same two nodes, conducting in `state` or moved by the driver, same role)."""
    out = []
    for d in path:
        role = d.gate == driver
        twins = [e for e in devs if e.kind == d.kind and {e.drain, e.source} == {d.drain, d.source}
                 and (e.gate == driver) == role and (role or _on(e.kind, state.get(e.gate)))]
        out.append(Link(sum(e.nfin for e in twins), role))
    return tuple(out)


@lru_cache(maxsize=None)
def arc_stages(kit: Kit, cell: str, flavour: str, output: str, related: str,
               state: tuple[tuple[str, int], ...], out_rise: bool) -> tuple[Stage, ...]:
    """Stages from the related pin to the output, first stage first."""
    _, fets = cell_transistors(kit, cell, flavour)
    devs = sizes(kit, cell, flavour)
    side = dict(state)
    out_after = 1 if out_rise else 0
    for rel_after in (0, 1):
        after = evaluate(fets, {**side, related: rel_after})
        if after[output] == out_after:
            break
    before = evaluate(fets, {**side, related: 1 - rel_after})
    if before[output] != 1 - out_after:
        raise ValueError(f"{cell}_{flavour}: {related} does not move {output} in state {side}")
    toggled = {n for n in after if after[n] is not None and before.get(n) is not None
               and after[n] != before[n]}

    def stage_of(node: str) -> list[Stage]:
        kind = "p" if after[node] == 1 else "n"
        other = "n" if kind == "p" else "p"
        pulls = [p for p in _paths(devs, kind, node, lambda d: _on(d.kind, after.get(d.gate)))
                 if any(d.gate in toggled for d in p)]
        if not pulls:
            raise ValueError(f"{cell}_{flavour}: no switched {kind} path from {node}")
        pull = min(pulls, key=len)[::-1]
        opps = [p for p in _paths(devs, other, node, lambda d: _on(d.kind, before.get(d.gate)))
                if any(d.gate in toggled for d in p)]
        opp = min(opps, key=len)[::-1] if opps else []
        drivers = {d.gate for d in pull if d.gate in toggled}
        inner = sorted(drivers - {related})
        # An internal driver switches after the pin itself, so it is the one the edge waits for.
        driver = inner[0] if inner else related
        st = Stage(node, kind, _links(devs, pull, after, driver),
                   _links(devs, opp, before, driver),
                   sum(d.nfin for d in devs if d.gate == node),
                   sum(d.nfin for d in devs if node in (d.drain, d.source)))
        return (stage_of(driver) if inner else []) + [st]

    return tuple(stage_of(output))
