"""Leakage per input state from the DC logic deck, and internal energy per input edge from the
supply charge the arc decks integrate, in the library's units.

Internal energy of one edge (what Liberty's rise_power / fall_power hold, per transition):

    E = VDD * Q_VDD  -  n_rise * C_load * VDD^2  -  VDD * (I_before * (t50 - td) + I_after * (t_end - t50))

divided equally among the outputs that switch on the edge.
Q_VDD is the charge drawn from the VDD source from the input edge's start td to just before the
next edge t_end; n_rise the number of outputs that rise on the edge (each carries C_load); I the
DC current from VDD of the input state before and after the edge, split at the measured output's
50 % crossing t50. C_load * VDD^2 is what the supply gives for a load that rises: STA adds it
back as switching power (1/2 C V^2 per transition, rise and fall), so internal plus switching is
the measured supply energy. Only VDD is a group (related_pg_pin : VDD): the shipped library's
VSS groups count the same charge a second time at the ground pin, and OpenSTA adds the groups of
every pg pin (see compare.py).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .decks import Deck
from .reference import Header


@dataclass(frozen=True)
class LeakageCurrent:
    """DC currents of one input state (A)."""
    supply: float     # from the VDD source, shunts included: what the transients integrate too
    cell: float       # from the VDD source with no shunts: the cell's leakage


@dataclass
class LeakageState:
    when: str         # the input state, Liberty syntax
    value: float      # leakage_power_unit, related_pg_pin VDD


@dataclass
class PowerGroup:
    pin: str
    related_pin: str
    when: str | None
    tables: dict[str, np.ndarray]     # rise_power, fall_power: library energy unit


def leakage_currents(deck: Deck, shunted: dict[str, float],
                     bare: dict[str, float]) -> dict[tuple[int, ...], LeakageCurrent]:
    """Per input vector of a logic deck: from its run with .option rshunt (as the transients
    have it), and from the leakage run (plain netlist, no shunts).

    Every node gets a shunt to ground; those near VDD draw V/rshunt from the VDD source, and
    the extracted nets have tens of nodes: about 20 pA of an INVx2's 100 pA at 0.7 V. The VSS
    current lacks the gate leakage that leaves through the input pins (about 10 pA of a
    NAND3xp33's 35 pA with all inputs low). Only a run without shunts gives the current the
    cell draws from VDD."""
    return {tuple(vec): LeakageCurrent(shunted[f"l{k}"], bare[f"l{k}"])
            for k, vec in enumerate(deck.meta["vectors"])}


def state_when(inputs: tuple[str, ...], vec: tuple[int, ...]) -> str:
    lits = [p if v else "!" + p for p, v in zip(inputs, vec)]
    return lits[0] if len(lits) == 1 else "(" + " * ".join(lits) + ")"


def leakage_states(inputs: tuple[str, ...], currents: dict[tuple[int, ...], LeakageCurrent],
                   vdd: float, header: Header) -> tuple[list[LeakageState], float]:
    """leakage_power per state and cell_leakage_power, the mean over equally likely states."""
    states = [LeakageState(state_when(inputs, vec), vdd * c.cell / header.power_scale)
              for vec, c in sorted(currents.items(), reverse=True)]
    return states, float(np.mean([s.value for s in states]))


@dataclass(frozen=True)
class EdgeContext:
    """What one input edge of an arc needs besides the deck's measurements."""
    before: LeakageCurrent
    after: LeakageCurrent
    rising_outputs: int     # outputs that rise on this edge, each on the deck's load
    switching_outputs: int = 1   # outputs that rise or fall on it (FAx1: CON and SN together)


def edge_energy(deck: Deck, values: dict[str, float], k: int, n: int, load_f: float,
                ctx: EdgeContext) -> float:
    """Internal energy (J) of edge n (1: input rises, 2: falls) at load k of an arc deck."""
    vdd = deck.meta["vdd"]
    td, t_end = deck.meta["windows"][k][n - 1]
    # the output's crossing: the input's threshold crossing plus the delay
    t50 = td + deck.meta["in_cross"][n] + values[f"d{n}_{k}"]
    if not td <= t50 <= t_end:
        raise ValueError(f"deck {deck.name}: output 50 % crossing {t50:.4g} s of edge {n}, load "
                         f"{k} lies outside its integration window {td:.4g}-{t_end:.4g} s")
    # i(vdd) flows into the source's + node: drawing charge from VDD reads negative
    supply = -vdd * values[f"e{n}_{k}"]
    leak = vdd * (ctx.before.supply * (t50 - td) + ctx.after.supply * (t_end - t50))
    # STA adds the internal_power of every output pin that toggles on an input edge: where
    # several outputs switch together (FAx1's CON and SN) each group holds an equal share of
    # the cell's one internal energy, so that the edge is not counted twice.
    internal = supply - leak - ctx.rising_outputs * load_f * vdd ** 2
    return internal / max(ctx.switching_outputs, 1)


def energy_point(deck: Deck, values: dict[str, float], k: int, load_f: float, header: Header,
                 ctx: dict[int, EdgeContext]) -> dict[str, float]:
    """rise_power and fall_power (library energy unit) at load k: by the measured output's edge."""
    out = {}
    for n, out_rise in deck.meta["edges"]:
        out["rise_power" if out_rise else "fall_power"] = \
            edge_energy(deck, values, k, n, load_f, ctx[n]) / header.energy_scale
    return out
