"""Leakage per input state from the DC logic deck, and internal energy per input edge from the
supply charge the arc decks integrate, in the library's units.

Internal energy of one edge (what Liberty's rise_power / fall_power hold, per transition):

    E = VDD * (Q_VDD - I_before * (t50 - td) - I_after * (t_end - t50))  -  n_rise * C_load * VDD^2

divided equally among the outputs that switch on the edge.
Q_VDD is the charge drawn from the VDD source from the input edge's start td to the window's end
t_end, by which the supply has settled (decks.edge_window, checked by EdgeEnergy.tail); n_rise
the number of outputs that rise on the edge (each carries C_load); I_before and I_after the
current from VDD in the input state before and after the edge, each an operating point of the
arc deck itself (the transient of the edge starting from that state: same netlist, shunts and
tolerances as Q_VDD) or, where it has settled to it, the late current of the run that ends in
that state (see edge_energy), split at the measured output's 50 % crossing t50.

Why the operating point and not the current at the window's end: after an output rise the
supply still charges an inner node for tens of nanoseconds through a device with its gate at
VDD (a source follower, whose current falls off as 1/t, not exponentially): at the end of a
window in which the output had settled to 2 %, NAND2xp5_R at TT_700mV_25C still drew 250 to
930 times its leakage. Taking that current for the leakage over the whole window subtracted
0.04 fJ of a 0.29 fJ rise_power (-14 %, 23.04 fF); the charge that inner node still takes
after the window is a few hundredths of a femtojoule at most (its capacitance times what is
left of its swing). C_load * VDD^2 is what the supply gives for a load that rises: STA adds it
back as switching power (1/2 C V^2 per transition, rise and fall), so internal plus switching
is the measured supply energy. Only VDD is a group (related_pg_pin : VDD): the shipped
library's VSS groups count the same charge a second time at the ground pin, and OpenSTA adds
the groups of every pg pin (see compare.py).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .decks import Deck
from .reference import Header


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


def leakage_currents(deck: Deck, bare: dict[str, float]) -> dict[tuple[int, ...], float]:
    """The current (A) each input vector of a logic deck draws from VDD, from its leakage run
    (plain netlist, no shunts).

    Every node of the logic-check run has a shunt to ground; those near VDD draw V/rshunt from
    the VDD source, and the extracted nets have tens of nodes: about 20 pA of an INVx2's 100 pA
    at 0.7 V. The VSS current lacks the gate leakage that leaves through the input pins (about
    10 pA of a NAND3xp33's 35 pA with all inputs low). Only a run without shunts gives the
    current the cell draws from VDD."""
    return {tuple(vec): bare[f"l{k}"] for k, vec in enumerate(deck.meta["vectors"])}


def state_when(inputs: tuple[str, ...], vec: tuple[int, ...]) -> str:
    lits = [p if v else "!" + p for p, v in zip(inputs, vec)]
    if not lits:
        return ""   # a cell with no inputs (a tie cell) has one state and no condition
    return lits[0] if len(lits) == 1 else "(" + " * ".join(lits) + ")"


def leakage_states(inputs: tuple[str, ...], currents: dict[tuple[int, ...], float],
                   vdd: float, header: Header) -> tuple[list[LeakageState], float]:
    """leakage_power per state and cell_leakage_power, the mean over equally likely states."""
    states = [LeakageState(state_when(inputs, vec), vdd * c / header.power_scale)
              for vec, c in sorted(currents.items(), reverse=True)]
    return states, float(np.mean([s.value for s in states]))


@dataclass(frozen=True)
class EdgeContext:
    """What one input edge of an arc needs besides the deck's measurements."""
    rising_outputs: int     # outputs that rise on this edge, each on the deck's load
    switching_outputs: int = 1   # outputs that rise or fall on it (FAx1: CON and SN together)


SETTLED_ABSTOLS = 10

# The supply has settled when the energy the window's last fifth adds beyond the new state's
# leakage is within ENERGY_SETTLE of the arc's energy per output cycle at the point (|rise| +
# |fall| internal energy, both edges of the load: an output fall's own energy is near zero),
# or ENERGY_SETTLE_LEAK of the leakage energy over the window, or what the deck's Newton
# tolerance (abstol, the error of any current it solves, the operating points' included) puts
# on the last fifth: below threshold a leakage current is known no better than that, and a
# longer window only adds to it (FAx1_R at TT_150mV_25C took three doublings on most runs
# against the other terms alone). The first two are half and a fifth of what lowvolt validate
# allows the energy (spec.toml reference_power_floor, reference_power_leak_floor). A term in
# the load's C VDD^2 (1e-3 of it) let a rise_power be 6 % short: below threshold the internal
# energy is a few percent of C VDD^2 (NOR2xp33_L at FF_350mV_0C, 3.54 ns, 23.04 fF: 0.044 fJ
# against 2.8 fJ).
ENERGY_SETTLE = 0.01
ENERGY_SETTLE_LEAK = 4e-4


@dataclass(frozen=True)
class EdgeEnergy:
    internal: float      # J, this output's share of the edge's internal energy
    tail: float          # J the window's last fifth added beyond the new state's leakage
    leakage: float       # J the new state's leakage takes over the window
    fifth: float         # J an abstol-sized current error puts on the window's last fifth


def edge_energy(deck: Deck, values: dict[str, float], k: int, n: int, load_f: float,
                ctx: EdgeContext) -> EdgeEnergy:
    """Internal energy of edge n (1: input rises, 2: falls) at load k of an arc deck. values
    holds both edges' runs of load k: the other edge starts from this edge's final state, so
    its operating point gives the leakage after this edge."""
    vdd = deck.meta["vdd"]
    w = deck.meta["windows"][(k, n)]
    x, other = f"{n}_{k}", f"{3 - n}_{k}"
    # the output's crossing: the input's threshold crossing plus the delay
    t50 = w.td + deck.meta["in_cross"][n] + values[f"d{x}"]
    if not w.td <= t50 <= w.t_end:
        raise ValueError(f"deck {deck.name}: output 50 % crossing {t50:.4g} s of edge {n}, load "
                         f"{k} lies outside its integration window {w.td:.4g}-{w.t_end:.4g} s")
    # i(vdd) flows into the source's + node: drawing charge from VDD reads negative. Each
    # state's leakage: the late current of the run that ends in it, where that is within
    # SETTLED_ABSTOLS Newton tolerances of the state's operating point (it is then the
    # leakage, measured as the integral is); the operating point where the late current is
    # still far above it (an inner node charging through a source follower: a 1/t tail).
    # Operating points solved one after another in one process land anywhere within abstol of
    # each other (FAx1_R at TT_150mV_25C: one state's current spread by a median 1.2e-12 A,
    # 1.1 % of it, up to 6.6e-12 A, over the loads of a deck), and below threshold a window's
    # leakage energy is 100x the edge's: with operating points alone rise_power and fall_power
    # missed by up to -74 % and +46 % there (48 and 34 of 261 beyond their bounds).
    tol = SETTLED_ABSTOLS * deck.meta["abstol"]

    def leakage_of(late: float, op: float) -> float:
        return late if abs(late - op) <= tol else op
    i_before = leakage_of(-values[f"j{other}"], -values[f"i{x}"])
    i_after = leakage_of(-values[f"j{x}"], -values[f"i{other}"])
    supply = -values[f"e{x}"]
    leak = i_before * (t50 - w.td) + i_after * (w.t_end - t50)
    # STA adds the internal_power of every output pin that toggles on an input edge: where
    # several outputs switch together (FAx1's CON and SN) each group holds an equal share of
    # the cell's one internal energy, so that the edge is not counted twice.
    internal = (vdd * (supply - leak) - ctx.rising_outputs * load_f * vdd ** 2) / max(ctx.switching_outputs, 1)
    tail = vdd * ((supply + values[f"h{x}"]) - i_after * (w.t_end - w.t_check))
    leakage = vdd * i_after * (w.t_end - w.td)
    return EdgeEnergy(internal, tail, leakage, vdd * deck.meta["abstol"] * (w.t_end - w.t_check))


# An edge whose internal energy is under this share of the C VDD^2 its rising outputs draw is
# the small difference of two large charges: its supply charge must be resolved by the output
# edge's step cap itself, not only by the time points that fell on that edge. BUFx8_R at
# TT_700mV_25C (40 ps, 368.6 fF; 1.5565 fJ converged at a 1.7 ps cap, 0.9 % of C VDD^2): 34
# points on the output edge at a 56 ps cap gave 1.327 fJ (-14.7 %), 28 ps -3.2 %, 14 ps -1.3 %.
ILL_CONDITIONED = 0.05


def ill_conditioned(e: EdgeEnergy, ctx: EdgeContext, load_f: float, vdd: float) -> bool:
    return abs(e.internal) < ILL_CONDITIONED * ctx.rising_outputs * load_f * vdd ** 2


def supply_settled(this: EdgeEnergy, other: EdgeEnergy) -> bool:
    """Whether this edge's window has settled (see ENERGY_SETTLE), other being the opposite
    edge of the same load."""
    allowed = max(ENERGY_SETTLE * (abs(this.internal) + abs(other.internal)),
                  ENERGY_SETTLE_LEAK * abs(this.leakage), this.fifth)
    return abs(this.tail) <= allowed


def energy_point(deck: Deck, values: dict[str, float], k: int, load_f: float, header: Header,
                 ctx: dict[int, EdgeContext]) -> dict[str, float]:
    """rise_power and fall_power (library energy unit) at load k: by the measured output's edge."""
    out = {}
    for n, out_rise in deck.meta["edges"]:
        out["rise_power" if out_rise else "fall_power"] = \
            edge_energy(deck, values, k, n, load_f, ctx[n]).internal / header.energy_scale
    return out
