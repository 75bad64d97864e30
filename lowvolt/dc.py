"""The DC operating points of a cell (the logic check and the leakage currents), in decks of
bounded size, with the solver fall-backs where ngspice finds no operating point."""
from __future__ import annotations

import itertools
from dataclasses import replace
from pathlib import Path

from .corners import Corner
from .decks import logic_deck
from .logic import CellLogic
from .netlist import CellNetlist
from .simulate import Deck, SimulationError, Simulator

# Input vectors per DC deck: a nine-input cell (OAI333xp33, 512 vectors) in one process is one
# deck of 100 s that a single failed operating point loses whole; 64 is six inputs' table.
DC_VECTORS = 64
# What is tried, in order, where ngspice finds no operating point ("timestep too small"): the
# part's deck with KLU; then each vector it left without an answer alone, with ngspice's own
# sparse solver (as the independent reference does: FAx1_L at FF_770mV_0C), then with KLU and
# vntol 1e-7 instead of 1e-6. Without shunts OR5x1, OAI33xp33 and OAI333xp33 R at TT_700mV_25C
# found no operating point with KLU at some vectors; OAI33xp33 with A1..B2 high and B3 low
# (both pull-up stacks off, their inner nodes held by leakage alone) with neither solver, and
# with vntol 1e-7 it did. Which vectors converge moves with the setting (vntol 1e-7 on the
# whole part lost another vector), so only the vectors left over are re-run, each alone. NOR5xp2
# R at TT_700mV_25C, A, C, D, E high and B low (vector 23): no operating point with KLU at vntol 1e-5,
# 1e-6, 1e-7 or 1e-8, abstol 1e-14, gmin 1e-15 or reltol 1e-4, nor with the sparse solver at
# vntol 1e-6 or 1e-7; the sparse solver at vntol 1e-8 found one (7.3 pA from VDD, 11 pA into
# VSS), the last rung.
LADDER = (("klu noopiter", None), ("noopiter", None), ("klu noopiter", 1e-7), ("noopiter", 1e-8))


def dc_parts(n_inputs: int) -> list[tuple[int, int]]:
    total = 2 ** n_inputs
    return [(first, min(DC_VECTORS, total - first)) for first in range(0, total, DC_VECTORS)]


def run_dc(sim: Simulator, logic: CellLogic, net: CellNetlist, corner: Corner, model_card: Path,
           osdi: Path, shunts: bool = True) -> tuple[Deck, dict[str, float], float]:
    """Every input vector's operating point: (the first part's deck with every vector in its
    meta, the values of all parts, ngspice CPU). A vector that no rung of LADDER solves ends
    with the last rung's error, naming its deck."""
    values: dict[str, float] = {}
    cpu = 0.0
    parts = dc_parts(len(logic.inputs))
    whole = None
    for part in parts:
        deck = logic_deck(logic, net, corner, model_card, osdi, shunts=shunts,
                          part=part if len(parts) > 1 else None)
        whole = whole or deck
        got, spent, left = _answers(sim, deck, logic, range(part[0], part[0] + part[1]), not shunts)
        values.update(got)
        cpu += spent
        for k in left:
            for rung, (solver, vntol) in enumerate(LADDER[1:], start=1):
                alone = logic_deck(logic, net, corner, model_card, osdi, shunts=shunts,
                                   part=(k, 1), solver=solver, vntol=vntol)
                got, spent, missing = _answers(sim, alone, logic, [k], not shunts,
                                               last=rung == len(LADDER) - 1)
                values.update(got)
                cpu += spent
                if not missing:
                    break
    vectors = list(itertools.product((0, 1), repeat=len(logic.inputs)))
    return replace(whole, meta={**whole.meta, "vectors": vectors, "first": 0}), values, cpu


def _answers(sim: Simulator, deck: Deck, logic: CellLogic, ks, leakage: bool, last: bool = False
             ) -> tuple[dict[str, float], float, list[int]]:
    """What one DC deck answered, its CPU, and the vectors it left without an answer: where
    ngspice found no operating point, or (leakage decks) found one that draws no current from
    VDD or sinks none into VSS. KLU "converged" OAI33xp33's plain netlist at A1 A2 A3 B2 B3 high,
    B1 low (vector 59) to Y = -1.6 uV with -86 pA from VDD and -1 nA into VSS; the sparse solver, to
    71 nV, 28 pA and 33 pA. On the last rung, or for any other failure, an error naming the deck."""
    names = lambda k: [f"r{k}_{o}" for o in logic.outputs] + [f"l{k}", f"g{k}"]
    try:
        res = sim.run(deck)
        got, spent, why = dict(res.values), res.cpu, ""
    except SimulationError as e:
        if last or "timestep too small" not in e.why.lower():
            raise
        sim.discard(e)
        got = {m: e.values[m.lower()] for m in deck.expect if m.lower() in e.values}
        spent, why = 0.0, e.why
    left = [k for k in ks if not all(n in got for n in names(k))]
    bogus = [k for k in ks if k not in left and leakage and not (got[f"l{k}"] > 0 and got[f"g{k}"] > 0)]
    if bogus and last:
        k = bogus[0]
        raise SimulationError(deck.name, None, f"input vector {k}: an operating point drawing "
                              f"{got[f'l{k}']:.4g} A from VDD and sinking {got[f'g{k}']:.4g} A into "
                              "VSS is no leakage state")
    if why and not left:
        raise SimulationError(deck.name, None, why)   # every vector answered, yet ngspice failed
    left += bogus
    # a vector's answer is kept only whole
    return {n: v for n, v in got.items() if int(n[1:].split("_")[0]) not in left}, spent, sorted(left)
