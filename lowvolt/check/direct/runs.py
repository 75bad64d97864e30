"""The reference's ngspice runs: what each deck holds, and what comes back, in SI units.

Three decks, each its own template under templates/:

- dc.sp.j2: an operating point per input vector -- every output's level, the current drawn
  from VDD and into VSS, and how hard the cell drives each output held at the other rail;
- edge.sp.j2: one input edge of one pin with the other inputs held, from ngspice's operating
  point of the state before it (a DC start: nothing of an earlier edge is left in the cell),
  one transient per load with its own window and step cap;
- chain.sp.j2: a chain of inverters each on a capacitor, for a driver waveform.

Windows and step caps come from this cell's own DC drive at this corner; every run is then
checked against what it measured (the outputs at their DC level, the supply current back at
the new state's leakage, the fastest edge resolved by STEPS steps) and re-run, by a bounded
count, where it was not.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

import jinja2
import numpy as np

from ...kit import Kit
from ...simulate import Deck, SimulationError, Simulator
from .stimulus import Edge, held
from .subckt import Cell

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt.check.direct", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)

# Time points per fastest edge (the input's, or an output's, between its slew thresholds).
# The OSDI BSIM-CMG gives ngspice no truncation-error estimate, so the cap is the accuracy;
# bench/bench_reference.py measures what it buys (FAx1 R, TT_700mV_25C, pin A, 72 edges: 25 steps
# are within 0.15 % of 200 in delay, transition, energy and pin charge, at 1/7 of the CPU).
STEPS = 25
# Guesses at the cell's own output load beside the external one, made on the safe side of
# each use: a large one sizes the first window (too short costs a re-run), a small one the
# first step cap (too coarse costs a re-run). Measured on NOR2xp33 R at TT_700mV_25C: an
# output edge 10-90 % time of 13 ps on 0.36 fF, 65 ps on 2.88 fF.
SELF_LOAD_WINDOW = 2e-15
SELF_LOAD_STEP = 0.5e-15
# The first window: the edge, then this many output time constants (C V / I_drive); for the
# energy, SETTLE_TAUS_ENERGY. Below threshold inner nodes settle through leakage alone for
# tens of microseconds: on FAx1 R at TT_150mV_25C (pin A, 108 energies) a window of 10 time
# constants gave energies up to 5.3 % of the arc's cycle energy (rise + fall) off those of 40
# (median 0.06 %); at TT_700mV_25C 1.4 % (median 0.3 %).
SETTLE_TAUS = 10
SETTLE_TAUS_ENERGY = 40
MAX_RERUNS = 10           # re-runs of one deck (longer window, finer step), then an error
LEVEL_TOL = 0.02          # of VDD: an output this close to its DC level has arrived
# The supply has settled when the energy the last fifth of the window adds beyond the final
# current is within ENERGY_SETTLE of the edge's internal energy, or ENERGY_SETTLE_LOAD of the
# load's C VDD^2 where that energy is near zero. Measured on FAx1 R at TT_150mV_25C (A rising,
# B=0 CI=1, 46 fF): against C VDD^2 alone (1e-3) the window closed 6.5 % early on an energy
# 100x smaller than C VDD^2.
ENERGY_SETTLE = 1e-3
ENERGY_SETTLE_LOAD = 1e-4
# ...or within this share of the leakage energy over the window: the transient's leakage
# current is known no better, and a longer window only adds to it (below threshold the test
# above alone doubled a window to 0.1 s).
ENERGY_SETTLE_LEAK = 1e-4
# Window doublings spent on the energy alone; past them the run is kept and what its last
# fifth still added is the energy's stated uncertainty (LoadRun.energy_tail). On XNOR2xp5 R at
# TT_700mV_25C (B rising, A=0, 0.36 fF) a near-zero energy took 7 doublings (260 s) unbounded.
ENERGY_MAX_STRETCH = 2
CHAIN_SETTLE = 1e-3       # of VDD: the chain's probed node still moving at the window's end
# The chain's input ramp matches its stages' own 10-90 % time to this share. Stage 3's edge
# still depends on it: on INVx2 SL at TT_700mV_25C its time at 0.2 % of the swing moved by
# 2.4 % of its slew between ramps of 1 and 6 output time constants (so the characteriser's
# chain, driver.py, now ramps its input as fast as its stages too).
RAMP_MATCH = 0.1
DC_ABSTOL = 1e-15         # A: far below any leakage here (tens of pA at 150 mV)
# ohm from every node to ground in the transients and the logic operating points (not in the
# leakage ones): the extracted FAx1 has inner nodes that need it
RSHUNT = "1e12"


class ReferenceError(RuntimeError):
    """A reference run that gave no answer; it names its deck."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing (0..1), as the Liberty under test states them."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float

    def input(self, rising: bool) -> float:
        """The input's delay threshold as a share of its swing done."""
        return self.input_rise if rising else 1 - self.input_fall

    def output(self, rising: bool) -> tuple[float, float, float]:
        """(near slew threshold, delay threshold, far slew threshold) in shares of VDD."""
        if rising:
            return self.lower_rise, self.output_rise, self.upper_rise
        return self.upper_fall, self.output_fall, self.lower_fall


@dataclass(frozen=True)
class Setup:
    kit: Kit
    corner: Corner
    kind: str          # pex or cdl

    @property
    def model_card(self):
        return self.kit.model_card(self.corner.process)

    @property
    def includes(self):
        return (self.model_card, self.kit.osdi)

    def common(self) -> dict:
        return dict(model_card=self.model_card, temperature=f"{self.corner.temperature:g}",
                    vdd=f"{self.corner.vdd:.6g}", corner=self.corner.name, kind=self.kind)


def _run(sim: Simulator, deck: Deck) -> dict[str, float]:
    try:
        return sim.run(deck).values
    except SimulationError as e:
        raise ReferenceError(f"reference deck {deck.name}: {e}") from e


def _abstol(drive: float) -> str:
    """Newton's current tolerance for a transient: a millionth of the cell's drive, not below
    1e-12 A (below it the extracted FAx1 needs tens of iterations a step at 150 mV)."""
    return f"{max(drive * 1e-6, 1e-12):.3g}"


# --- DC -------------------------------------------------------------------------------------

@dataclass(frozen=True)
class DcState:
    vector: tuple[int, ...]
    levels: dict[str, float]     # V per output
    supply: float                # A drawn from VDD
    ground: float                # A into VSS
    drive: dict[str, float]      # A the cell pushes into each output held at the other rail


def dc_states(sim: Simulator, setup: Setup, cell: Cell, inputs: tuple[str, ...],
              outputs: tuple[str, ...], shunt: bool = True) -> dict[tuple[int, ...], DcState]:
    """shunt=False: no rshunt, for the leakage currents (a plain netlist then)."""
    vdd = setup.corner.vdd
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    free = {"VDD": "vdd", "VSS": "vss", **{p: f"p_{p}" for p in inputs},
            **{o: f"o_{o}" for o in outputs}}
    low = {**free, "VDD": "vddf", "VSS": "vssf", **{o: f"l_{o}" for o in outputs}}
    high = {**free, "VDD": "vddf", "VSS": "vssf", **{o: f"h_{o}" for o in outputs}}
    missing = set(cell.signals) - set(inputs) - set(outputs)
    if missing:
        raise ReferenceError(f"{cell.name}: the Liberty names no pin for port(s) {sorted(missing)}")
    expect = tuple(f"{m}{k}_{o.lower()}" for k in range(len(vectors)) for o in outputs
                   for m in ("lv", "du", "dd")) \
        + tuple(f"{m}{k}" for k in range(len(vectors)) for m in ("iv", "ig"))
    name = f"ref.dc.{cell.name}.{setup.kind}.{setup.corner.name}" + ("" if shunt else ".leakage")
    # KLU first; where it finds no operating point, ngspice's own sparse solver (FAx1_L at
    # FF_770mV_0C, A=B=1 CI=0 with the outputs held: gmin and source stepping failed with KLU,
    # converged without it). Either answer is then range-checked below.
    for solver in ("klu noopiter ", "noopiter "):
        text = _ENV.get_template("dc.sp.j2").render(
            cell=cell.name, netlist=cell.text, abstol=f"{DC_ABSTOL if not shunt else 1e-12:g}",
            inputs=inputs, outputs=outputs, solver=solver,
            vectors=vectors, free=cell.line("0", free), held_low=cell.line("1", low),
            held_high=cell.line("2", high), rshunt=RSHUNT if shunt else None, **setup.common())
        deck = Deck(name + ("" if solver.startswith("klu") else ".sparse"), text, setup.includes, expect)
        try:
            v = sim.run(deck).values
            break
        except SimulationError as e:
            if solver.startswith("klu") and "timestep too small" in e.why.lower():
                sim.discard(e)
                continue
            raise ReferenceError(f"reference deck {deck.name}: {e}") from e
    out = {}
    for k, vec in enumerate(vectors):
        levels = {o: v[f"lv{k}_{o.lower()}"] for o in outputs}
        # ngspice can report a "converged" operating point that is nonsense (an output at
        # -3e14 V): an error, never a level
        bad = [o for o, x in levels.items() if not -0.1 * vdd <= x <= 1.1 * vdd]
        if bad or not all(math.isfinite(x) for x in (v[f"iv{k}"], v[f"ig{k}"])):
            raise ReferenceError(f"reference deck {deck.name}: operating point for inputs "
                                 f"{dict(zip(inputs, vec))} has {bad or 'supply currents'} out of range")
        # the pull towards the level the output settles at, from the other rail
        drive = {o: abs(v[f"{'du' if levels[o] > vdd / 2 else 'dd'}{k}_{o.lower()}"]) for o in outputs}
        out[vec] = DcState(vec, levels, -v[f"iv{k}"], v[f"ig{k}"], drive)
    return out


# --- one input edge ---------------------------------------------------------------------------

@dataclass(frozen=True)
class EdgeRequest:
    pin: str
    rising: bool
    sides: tuple[tuple[str, int], ...]     # every other input and its level
    slew: float                            # index_1, library units
    loads: tuple[float, ...]               # F, on every output
    # wait until the supply current is back at the new state's leakage (for the energy);
    # otherwise until the outputs are at their DC levels (for the timing)
    energy: bool = True


@dataclass
class OutputEdge:
    rises: bool
    delay: float          # s, the input's threshold crossing to the output's
    transition: float     # s between the slew thresholds (not derated)
    crossing: float       # s from the input edge's start to the output's threshold crossing
    final: float          # V at the window's end


@dataclass
class LoadRun:
    load: float                        # F
    outputs: dict[str, OutputEdge]     # the outputs that switch on this edge
    supply_charge: float               # C drawn from VDD from the edge's start to the end
    i_before: float                    # A drawn from VDD in the state before the edge
    i_after: float                     # A drawn over the window's last tenth
    window: float                      # s from the edge's start to the end
    pin_charge: float                  # C into the pin over the input's edge
    pin_charge_settled: float          # C into the pin over the whole window
    vdd: float
    swing: float                       # V the input moves (+VDD rising, -VDD falling)
    tmax: float
    deck: str
    energy_tail: float = 0.0            # J the window's last fifth still added (see ENERGY_MAX_STRETCH)

    @property
    def leakage_energy(self) -> float:
        """J the new state's leakage takes over the window: what internal_energy subtracts,
        and the scale of its own error below threshold (reports/validate.md)."""
        return self.vdd * self.i_after * self.window

    def internal_energy(self, out: str) -> float:
        """J of the edge that belongs to output `out`: the supply's energy less what the
        loads of the rising outputs store (C VDD^2 each), less the leakage (the state before
        the edge until the output's threshold crossing, the new state's after it), shared
        equally among the outputs that switch on the edge."""
        t = self.outputs[out].crossing
        leak = self.i_before * t + self.i_after * (self.window - t)
        rising = sum(o.rises for o in self.outputs.values())
        e = self.vdd * (self.supply_charge - leak) - rising * self.load * self.vdd ** 2
        return e / len(self.outputs)

    @property
    def pin_capacitance(self) -> float:
        """F: charge into the pin over its own edge, over the swing."""
        return self.pin_charge / self.swing

    @property
    def pin_capacitance_settled(self) -> float:
        """F: charge into the pin from one DC state to the next, over the swing."""
        return self.pin_charge_settled / self.swing


@dataclass
class _Load:
    k: int
    load: float
    stretch: int = 0
    tmax: float = 0.0
    result: LoadRun | None = None


def edge_runs(sim: Simulator, setup: Setup, cell: Cell, inputs: tuple[str, ...],
              outputs: tuple[str, ...], th: Thresholds, dc: dict[tuple[int, ...], DcState],
              edge: Edge, req: EdgeRequest, time_unit: str) -> list[LoadRun]:
    """Every load of one request, each from a DC start."""
    vdd = setup.corner.vdd
    sides = dict(req.sides)
    before = tuple(sides.get(p, 0) if p != req.pin else int(not req.rising) for p in inputs)
    after = tuple(sides.get(p, 0) if p != req.pin else int(req.rising) for p in inputs)
    if set(sides) != set(inputs) - {req.pin}:
        raise ReferenceError(f"{cell.name}: edge of {req.pin} needs every other input held, got {sides}")
    switching = [o for o in outputs if abs(dc[after].levels[o] - dc[before].levels[o]) > vdd / 2]
    if not switching:
        raise ReferenceError(f"{cell.name}: {req.pin} {'rising' if req.rising else 'falling'} with "
                             f"{sides} switches no output")
    drive = min(dc[after].drive[o] for o in switching)
    in_cross = edge.when(th.input(req.rising))
    duration = edge.duration
    loads = [_Load(k, c) for k, c in enumerate(req.loads)]

    def tau(c: float, self_load: float = SELF_LOAD_WINDOW) -> float:
        return (c + self_load) * vdd / drive

    # The cap resolves the outputs' edges; the input's is resolved by its PWL corners
    for ld in loads:
        ld.tmax = 0.6 * tau(ld.load, SELF_LOAD_STEP) / STEPS
    t0 = 0.05 * (duration + tau(max(req.loads)))
    start, end = (0.0, vdd) if req.rising else (vdd, 0.0)
    stimulus = [(0.0, start)] + edge.points(t0, start, end, STEPS)
    outs = []
    for i, o in enumerate(switching):
        rises = dc[after].levels[o] > dc[before].levels[o]
        near, mid, far = th.output(rises)
        outs.append(dict(id=i, name=o, dir="RISE" if rises else "FALL", rises=rises,
                         near=f"{near * vdd:.6g}", mid=f"{mid * vdd:.6g}", far=f"{far * vdd:.6g}"))
    side_levels = [(p, f"{vdd if sides[p] else 0:.6g}") for p in inputs if p != req.pin]
    nodes = {"VDD": "vdd", "VSS": "vss", req.pin: "in", **{p: f"s_{p}" for p in sides},
             **{o: f"o_{o}" for o in outputs}}
    state = " ".join(f"{p}={b}" for p, b in req.sides)
    base = (f"ref.edge.{cell.name}.{setup.kind}.{setup.corner.name}.{req.pin}"
            f"{'r' if req.rising else 'f'}.{''.join(f'{p}{b}' for p, b in req.sides) or 'none'}"
            f".slew{req.slew:.6g}" + ("" if req.energy else ".timing"))
    for attempt in range(MAX_RERUNS + 1):
        pending = [ld for ld in loads if ld.result is None]
        if not pending:
            return [ld.result for ld in loads]
        if attempt == MAX_RERUNS:
            break
        runs = []
        for ld in pending:
            span = duration + (SETTLE_TAUS_ENERGY if req.energy else SETTLE_TAUS) * tau(ld.load) * 2 ** ld.stretch
            tstop = t0 + span
            # measured up to just inside the end: ngspice's last point can fall a rounding
            # short of tstop, and a FIND AT=tstop then finds nothing
            runs.append(dict(k=ld.k, load=ld.load, tmax=ld.tmax, tstop=tstop, t_end=t0 + 0.999 * span,
                             t_check=t0 + 0.8 * span, t_tail=t0 + 0.9 * span))
        # the held level's corners resolve the cell's own stages after the input's edge, up to
        # the coarsest cap of the loads in this deck (they share the input source)
        pwl = " ".join(f"{t:.6e} {x:.6g}" for t, x in
                       stimulus + held(t0 + duration, end, duration / STEPS, max(ld.tmax for ld in pending)))
        text = _ENV.get_template("edge.sp.j2").render(
            cell=cell.name, netlist=cell.text, pin=req.pin, rising=req.rising, sides=state,
            slew=req.slew, time_unit=time_unit, abstol=_abstol(drive), rshunt=RSHUNT, t0=t0,
            t_before=t0 / 2, t_in_end=t0 + duration, pwl=pwl, side_levels=side_levels,
            instance=cell.line("0", nodes), outputs=outputs, switching=outs, runs=runs,
            **setup.common())
        per_load = ["ib", "ie", "qa", "qb", "pe", "pw"]
        per_out = ["c", "n", "f", "z"]
        expect = tuple(f"{m}{r['k']}" for r in runs for m in per_load) + \
            tuple(f"{m}{o['id']}_{r['k']}" for r in runs for o in outs for m in per_out)
        name = base + ".loads" + "-".join(f"{ld.load * 1e15:.4g}s{ld.stretch}t{ld.tmax:.3g}" for ld in pending)
        deck = Deck(name, text, setup.includes, expect)
        try:
            values = sim.run(deck).values
        except SimulationError as e:
            if "timestep too small" in e.why.lower():
                # ngspice gave up at a time point: a finer cap moves the points off it (the
                # re-run's deck is the one kept if it fails too)
                sim.discard(e)
                for ld in pending:
                    ld.tmax *= 0.7
                continue
            if not e.unmeasured:
                raise ReferenceError(f"reference deck {deck.name}: {e}") from e
            # an output that never crossed within the window: wait longer for that load
            sim.discard(e)
            values = e.values
        for r, ld in zip(runs, pending):
            k = r["k"]
            got = [f"{m}{k}" for m in per_load] + [f"{m}{o['id']}_{k}" for o in outs for m in per_out]
            if any(g not in values or not math.isfinite(values[g]) for g in got):
                ld.stretch += 1
                continue
            v = {g: values[g] for g in got}
            res = LoadRun(ld.load, {}, -v[f"qa{k}"], -v[f"ib{k}"], -v[f"ie{k}"], r["t_end"] - t0,
                          -v[f"pe{k}"], -v[f"pw{k}"], vdd, vdd if req.rising else -vdd, ld.tmax, deck.name)
            for o in outs:
                i = o["id"]
                res.outputs[o["name"]] = OutputEdge(
                    o["rises"], v[f"c{i}_{k}"] - t0 - in_cross, v[f"f{i}_{k}"] - v[f"n{i}_{k}"],
                    v[f"c{i}_{k}"] - t0, v[f"z{i}_{k}"])
            late = any(abs(e.final - dc[after].levels[o]) > LEVEL_TOL * vdd for o, e in res.outputs.items())
            # energy the window's last fifth adds beyond the final current: zero once settled
            tail = vdd * ((-v[f"qa{k}"] + v[f"qb{k}"]) - res.i_after * (r["t_end"] - r["t_check"]))
            allowed = max(ENERGY_SETTLE * abs(res.internal_energy(switching[0])),
                          ENERGY_SETTLE_LOAD * ld.load * vdd ** 2,
                          ENERGY_SETTLE_LEAK * res.leakage_energy)
            if late or (req.energy and abs(tail) > allowed and ld.stretch < ENERGY_MAX_STRETCH):
                ld.stretch += 1
                continue
            res.energy_tail = abs(tail) if req.energy else 0.0
            fastest = min(e.transition for e in res.outputs.values())
            if not fastest > 0 or ld.tmax > fastest / STEPS * 1.05:
                ld.tmax = max(fastest, 0.0) / STEPS / 1.2 if fastest > 0 else ld.tmax / 10
                continue
            ld.result = res
    raise ReferenceError(f"reference deck {base}: loads "
                         f"{[ld.load for ld in loads if ld.result is None]} did not settle or resolve "
                         f"their edge after {MAX_RERUNS} re-runs")


# --- a driver chain -------------------------------------------------------------------------

@dataclass
class ChainEdge:
    rises: bool                 # the probed node's direction
    levels: tuple[float, ...]   # shares of its swing
    times: np.ndarray           # s at which it passes each level
    start: float                # V before the edge
    end: float                  # V at the end


def chain_edges(sim: Simulator, setup: Setup, inv: Cell, stages: int, probe: int, load: float,
                drive: float, levels: tuple[float, ...], pins=("A", "Y")) -> dict[bool, ChainEdge]:
    """A chain of `stages` copies of the inverter `inv`, each output on `load` (F); the edges
    of stage `probe` for an input rise and an input fall, each from a DC start. The chain's
    input is a linear ramp as fast as the stages' own edges (README "Input waveform": the
    stages reshape it), found by running it: its 10-90 % time is made the probed stage's, to
    within RAMP_MATCH. drive: the inverter's DC drive (A)."""
    vdd = setup.corner.vdd
    tau = (load + SELF_LOAD_WINDOW) * vdd / drive
    a, y = pins
    instances = [inv.line(str(k), {a: f"n{k - 1}", y: f"n{k}", "VDD": "vdd", "VSS": "vss"})
                 for k in range(1, stages + 1)]
    stretch, tmax, ramp = 0, 0.8 * tau / STEPS, tau
    for _ in range(MAX_RERUNS):
        t0 = tau
        tstop = t0 + ramp + stages * SETTLE_TAUS * tau * 2 ** stretch
        runs = []
        for k, in_rises in enumerate((True, False)):
            lo, hi = (0.0, vdd) if in_rises else (vdd, 0.0)
            pwl = f"0 {lo:.6g} {t0:.6e} {lo:.6g} {t0 + ramp:.6e} {hi:.6g}"
            probe_rises = in_rises == (probe % 2 == 0)
            runs.append(dict(k=k, pwl=pwl, dir="RISE" if probe_rises else "FALL", rises=probe_rises))
        text = _ENV.get_template("chain.sp.j2").render(
            cell=inv.name, netlist=inv.text, stages=stages, probe=probe, load=load,
            abstol=_abstol(drive), rshunt=RSHUNT, instances=instances, runs=runs, tmax=tmax, tstop=tstop,
            t0=t0, t_before=t0 / 2, t_end=t0 + 0.999 * (tstop - t0),
            t_check=tstop - 0.1 * (tstop - t0), levels=levels,
            **setup.common())
        expect = tuple(f"{m}{r['k']}" for r in runs for m in "abe") + \
            tuple(f"w{r['k']}_{j}" for r in runs for j in range(len(levels)))
        deck = Deck(f"ref.chain.{inv.name}.{setup.kind}.{setup.corner.name}.s{stretch}.t{tmax:.3g}"
                    f".r{ramp:.3g}", text, setup.includes, expect)
        try:
            v = sim.run(deck).values
        except SimulationError as e:
            if not e.unmeasured:
                raise ReferenceError(f"reference deck {deck.name}: {e}") from e
            sim.discard(e)
            stretch += 1
            continue
        if any(abs(v[f"b{r['k']}"] - v[f"e{r['k']}"]) > CHAIN_SETTLE * vdd for r in runs):
            stretch += 1
            continue
        out = {}
        for r in runs:
            k = r["k"]
            times = np.array([v[f"w{k}_{j}"] for j in range(len(levels))]) - t0
            if np.any(np.diff(times) <= 0):
                raise ReferenceError(f"reference deck {deck.name}: the probed edge is not monotonic")
            out[r["rises"]] = ChainEdge(r["rises"], tuple(levels), times, v[f"a{k}"], v[f"b{k}"])
        # the probed edge's own 10-90 % time must be resolved like any output edge
        own = [float(np.interp(0.9, levels, e.times) - np.interp(0.1, levels, e.times))
               for e in out.values()]
        if tmax > min(own) / STEPS * 1.05:
            tmax = min(own) / STEPS / 1.2
            continue
        # a linear ramp's 10-90 % time is 0.8 of it: as fast as the stage's own edges
        if abs(0.8 * ramp / np.mean(own) - 1) > RAMP_MATCH:
            ramp = float(np.mean(own)) / 0.8
            continue
        return out
    raise ReferenceError(f"reference chain of {inv.name} at {setup.corner.name} did not settle or "
                         f"resolve its edge after {MAX_RERUNS} re-runs")
