"""The input edge of every characterisation deck: Liberty's normalized_driver_waveform.

An NLDM table holds for one input shape per slew. Below threshold a real cell's output edge is
far from a linear ramp (a NAND3xp33 output at SS_150mV_100C takes 68 % of its 10-90 % time to
reach 50 %), and a stage driven by such an edge switched up to 31 % away from the same stage
driven by a ramp of the same slew (reports/paths.md, the per-stage table of the ramp-built
libraries). So each library is characterised with the edge a real driver makes at its own
corner: stage 3 of a chain of four INVx2 of the library's flavour, each stage on the kit INVx2
grid's middle load beside the next stage's input. The chain's input is a linear ramp as fast
as the stages' own edges, found by running the chain, and each of its two edges starts from
the DC state before it (one transient per edge), so that what stage 3 makes depends on the
stages, not on a guess at their drive. The load is a capacitor, not more gates: the
edge then carries the driver's own nonlinearity but not the Miller kinks of switching gate loads,
which the cell under test adds by itself. Measured on the 4-cell path, as NLDM would time it
from per-stage runs (with the chain's input then ramped over the pessimistic drive's 10-90 %
time, not yet re-measured): with an INVx2 chain at fanout 4 (gate loads) the path at TT_700mV_25C came
out 8-10 % slow, with capacitor loads of 2.88, 5.76 or 11.52 fF within 0.5 %, and at
SS_150mV_100C (R) 8 % instead of the linear ramp's 21 %. The edge is normalised to its own slew
thresholds and scaled in time to each index_1 slew, as Liberty's normalized_driver_waveform
describes (the shipped ASAP7 libraries carry one too, their "PreDriver"). The Liberty written
says so; a Liberty without one is read as linear ramps, Liberty's default, so that the validator
plays any library back with the input its tables assume.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import jinja2
import numpy as np

from . import pwl
from .corners import Corner
from .decks import STEPS_PER_EDGE, Deck, abstol, drive_resistance, rshunt_option
from .kit import Kit
from .netlist import load_cell
from .reference import Header, read_cell
from .simulate import SimulationError, Simulator

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)

# Liberty's normalized_voltage axis: the share of the swing done. 0 and 1 are the chain's
# TAIL and 1 - TAIL points (a leaky output approaches its level exponentially, never reaching it).
LEVELS = (0.0, 0.01, 0.03, 0.06, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.94, 0.97, 0.99, 1.0)
TAIL = 0.002
CHAIN_CELL = "INVx2"
CHAIN_STAGES = 4
PROBE = 3            # two stages shape the ramp, the fourth loads the probed one
SETTLED = 0.001      # of VDD: the probed level may still move this much in the window's last tenth
SETTLE_TAUS = 4      # per stage after the input ramp, of the pessimistic drive's time constant
# The chain's input is a linear ramp as fast as the stages' own edges (they reshape it): its
# 10-90 % time within this share of the mean of the probed stage's rise and fall 10-90 % times.
# Ramped over the pessimistic drive's 10-90 % time instead (3x the stages' own for SL at
# TT_700mV_25C, 6x for R at SS_150mV_100C), the 0.2 % level came out 1.8 % and 72 % of the
# slew early against the reference's chain (README, "Input waveform").
RAMP_MATCH = 0.05
MAX_RERUNS = 10      # settle, step and ramp re-runs of the chain deck together
NAME = "INVx2_chain"


@dataclass(frozen=True)
class Waveform:
    """One transition of a driver waveform. shape[i][j]: the time at which the transition has
    done index_2[j] of its swing, from its start, in units of the measured slew (index_1[i]
    divided by the slew derate) -- for our own waveforms the same at every slew."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    shape: tuple[tuple[float, ...], ...]

    def normalised(self, slew: float) -> np.ndarray:
        """The shape at this index_1 slew (linear between rows, the end rows beyond)."""
        rows = np.array(self.shape)
        if len(rows) == 1:
            return rows[0]
        return np.array([np.interp(slew, self.index_1, rows[:, j]) for j in range(rows.shape[1])])

    def edge(self, slew: float, derate: float, time_scale: float) -> tuple[np.ndarray, np.ndarray]:
        """(seconds from the edge's start, share of the swing done) for an index_1 slew."""
        return self.normalised(slew) * slew * time_scale / derate, np.array(self.index_2)

    def duration(self, slew: float, derate: float, time_scale: float) -> float:
        return float(self.edge(slew, derate, time_scale)[0][-1])

    def time_at(self, x: float, slew: float, derate: float, time_scale: float) -> float:
        """When the edge has done x of its swing (exact: the stimulus is linear in between)."""
        t, f = self.edge(slew, derate, time_scale)
        return float(np.interp(x, f, t))

    def values(self, slews, derate: float) -> list[list[float]]:
        """Liberty's values table for these index_1 slews, in library time units."""
        return [list(self.normalised(s) * s / derate) for s in slews]


@dataclass(frozen=True)
class Driver:
    """Rise and fall waveforms of one library. name "" is the linear ramp: nothing written."""
    name: str
    rise: Waveform
    fall: Waveform
    note: str = field(default="", compare=False)

    def waveform(self, rising: bool) -> Waveform:
        return self.rise if rising else self.fall

    def same_shape(self, other: "Driver", rtol: float = 1e-4) -> bool:
        """Equal up to the 6 digits a Liberty file keeps."""
        def close(a: Waveform, b: Waveform) -> bool:
            return (a.index_2 == b.index_2 or np.allclose(a.index_2, b.index_2, rtol=rtol)) and \
                all(np.allclose(a.normalised(s), b.normalised(s), rtol=rtol, atol=rtol * 1e-2)
                    for s in set(a.index_1) | set(b.index_1))
        return self.name == other.name and close(self.rise, other.rise) and close(self.fall, other.fall)


def _threshold_share(header: Header, rising: bool) -> tuple[float, float]:
    """The share of the swing done at the start and at the end of the measured slew."""
    if rising:
        return header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100
    return 1 - header.slew_upper_threshold_pct_fall / 100, 1 - header.slew_lower_threshold_pct_fall / 100


def linear(header: Header) -> Driver:
    """A linear ramp from rail to rail whose measured slew is the index slew."""
    def ramp(rising):
        lo, hi = _threshold_share(header, rising)
        return Waveform((1.0,), (0.0, 1.0), ((0.0, 1.0 / (hi - lo)),))
    return Driver("", ramp(True), ramp(False), "linear ramp (no normalized_driver_waveform)")


def _levels(header: Header) -> list[float]:
    """What the chain deck measures: the Liberty levels (ends at TAIL) plus each direction's
    slew thresholds, so the normalisation needs no interpolation."""
    xs = set(LEVELS[1:-1]) | {TAIL, 1 - TAIL}
    for rising in (True, False):
        xs |= set(_threshold_share(header, rising))
    return sorted({round(x, 9) for x in xs})


def chain_load(kit: Kit, flavour: str, process: str, header: Header) -> float:
    """F: the middle of the kit INVx2 cell's own load grid."""
    loads = read_cell(kit, CHAIN_CELL, flavour, process).index_2
    return float(loads[len(loads) // 2]) * header.cap_scale


@dataclass(frozen=True)
class ChainWindow:
    """Time axis of each of the chain's two transients: the input ramp starts at t0 (from the
    operating point of the state before it) and the run ends at tstop."""
    t0: float
    ramp: float
    tstop: float
    tmax: float


def chain_window(vdd: float, flavour: str, load: float, ramp: float, stretch: int = 0,
                 tmax: float | None = None) -> ChainWindow:
    """The chain's own window: every stage gets SETTLE_TAUS of the pessimistic drive's time
    constants (doubled per stretch) after the input ramp; the step cap starts as an arc deck's
    does and is refined from the probed edge."""
    tau = drive_resistance(vdd, flavour) * (load + 2e-15)
    t0 = 0.1 * ramp
    tstop = t0 + ramp + CHAIN_STAGES * SETTLE_TAUS * tau * 2 ** stretch
    if tmax is None:
        tmax = max(tau, ramp) / 4.0 / STEPS_PER_EDGE
    return ChainWindow(t0, ramp, tstop, tmax)


def chain_deck(kit: Kit, flavour: str, corner: Corner, header: Header, ramp: float,
               netlist_kind: str = "pex", stretch: int = 0, tmax: float | None = None) -> Deck:
    """The chain with its input ramped over `ramp` (0-100 %, s): two transients, the input's
    rise and its fall, each from ngspice's operating point of the state before its edge."""
    vdd = corner.vdd
    load = chain_load(kit, flavour, corner.process, header)
    net = load_cell(kit, CHAIN_CELL, flavour, netlist_kind)
    w = chain_window(vdd, flavour, load, ramp, stretch, tmax)
    end = w.tstop * (1 - 1e-6)
    runs = []
    for n, in_rises in ((1, True), (2, False)):
        v0, v1 = (0.0, vdd) if in_rises else (vdd, 0.0)
        points = [(0.0, v0)] + pwl.edge(w.t0, v0, v1, pwl.ramp_edge(ramp))
        # the probe inverts an odd number of times: it falls on the input's rise
        rising = in_rises == (PROBE % 2 == 0)
        runs.append(dict(n=n, pwl=pwl.values(points), dir="RISE" if rising else "FALL",
                         rising=rising, td=f"{w.t0:.6e}", before=f"{w.t0 / 2:.6e}",
                         after=f"{end:.6e}", check=f"{end - 0.1 * (end - w.t0):.6e}"))
    levels = _levels(header)
    instances = [net.instance(str(k), {"A": f"n{k - 1}", "Y": f"n{k}", "VDD": "vdd", "VSS": "vss"})
                 for k in range(1, CHAIN_STAGES + 1)]
    text = _ENV.get_template("driver_chain.sp.j2").render(
        cell=net.cell, stages=CHAIN_STAGES, load=load, corner=corner.name, probe=PROBE,
        model_card=kit.model_card(corner.process), rshunt=rshunt_option(), abstol=f"{abstol(vdd):.3g}",
        temperature=corner.temperature, netlist=net.text, vdd=f"{vdd:.6g}", ramp=ramp,
        instances=instances, tmax=w.tmax, tstop=w.tstop, runs=runs, levels=levels)
    expect = tuple(f"{m}{r['n']}" for r in runs for m in "abc") + \
        tuple(f"w{r['n']}_{k}" for r in runs for k in range(len(levels)))
    name = f"driver.{net.cell}.{corner.name}.{netlist_kind}.s{stretch}.r{ramp:.4g}"
    if tmax is not None:
        name += f".tmax{tmax:.3g}"
    return Deck(name=name, text=text, includes=(kit.model_card(corner.process), kit.osdi),
                expect=expect, meta=dict(vdd=vdd, tmax=w.tmax, levels=levels, load=load, ramp=ramp,
                                         t0=w.t0, edges=[(r["n"], r["rising"]) for r in runs]))


def first_ramp(vdd: float, flavour: str, load: float) -> float:
    """Where the search for the input ramp starts: the 10-90 % time of the pessimistic drive
    estimate on the stage's load (2.4 to 3 times the stages' own at TT_700mV_25C, 6 times for
    R at SS_150mV_100C, 0.7 times for R at FF_350mV_0C)."""
    return 2.2 * drive_resistance(vdd, flavour) * (load + 2e-15)


def own_10_90(levels: list[float], times: np.ndarray) -> float:
    """The probed edge's own 10-90 % time (of its swing, whatever the library's thresholds)."""
    return float(times[levels.index(0.9)] - times[levels.index(0.1)])


def derive(sim: Simulator, kit: Kit, flavour: str, corner: Corner, header: Header,
           netlist_kind: str = "pex") -> Driver:
    """The library's driver waveform from its chain deck: re-run with a longer window while the
    probed output still moves at the window's end, with a finer step while its edge is shorter
    than STEPS_PER_EDGE steps, and with the input ramp made as fast as the probed stage's own
    edges while its 10-90 % time is more than RAMP_MATCH away from theirs."""
    load = chain_load(kit, flavour, corner.process, header)
    stretch, tmax, ramp = 0, None, first_ramp(corner.vdd, flavour, load)
    for _ in range(MAX_RERUNS):
        deck = chain_deck(kit, flavour, corner, header, ramp, netlist_kind, stretch, tmax)
        try:
            res = sim.run(deck)
        except SimulationError as e:
            if e.unmeasured:       # a level never crossed: the edge had not finished
                sim.discard(e)
                stretch += 1
                continue
            raise
        v, vdd = res.values, deck.meta["vdd"]
        if any(abs(v[f"b{n}"] - v[f"c{n}"]) > SETTLED * vdd for n, _ in deck.meta["edges"]):
            stretch += 1
            continue
        levels = deck.meta["levels"]
        waves, fastest, own = {}, math.inf, []
        for n, rising in deck.meta["edges"]:
            times = np.array([v[f"w{n}_{k}"] for k in range(len(levels))])
            waves[rising], slew = _normalise(levels, times, header, rising, deck.name)
            fastest = min(fastest, slew)
            own.append(own_10_90(levels, times))
        edge = min(fastest, min(own))
        # a linear ramp's 10-90 % time is 0.8 of it
        target = float(np.mean(own)) / 0.8
        if abs(ramp / target - 1) > RAMP_MATCH:
            # the re-run's step cap from the edge just measured, as the refinement below sets it
            ramp, tmax = target, edge / STEPS_PER_EDGE / 1.2
            continue
        if edge < STEPS_PER_EDGE * deck.meta["tmax"] * 1.05:
            tmax = edge / STEPS_PER_EDGE / 1.2
            continue
        note = (f"normalized_driver_waveform {NAME}: the edge stage {PROBE} of a chain of "
                f"{CHAIN_STAGES} {CHAIN_CELL}_{flavour} drives at {corner.name}, each stage on "
                f"{deck.meta['load'] / header.cap_scale:g} (the kit {CHAIN_CELL} grid's middle load) "
                f"beside the next input, the chain's input a linear ramp whose 10-90 % time is "
                f"the mean of the probed stage's own rise and fall 10-90 % times (within "
                f"{RAMP_MATCH:.0%}), each edge from the DC state before it; normalised to its "
                f"10-90 % slew, from {TAIL:.1%} to {1 - TAIL:.1%} of its swing; the input of "
                f"every deck of this library")
        return Driver(NAME, waves[True], waves[False], note)
    raise SimulationError(deck.name, None, "driver chain did not settle, resolve its edge or "
                                           f"match its input ramp after {MAX_RERUNS} re-runs")


def _normalise(levels: list[float], times: np.ndarray, header: Header, rising: bool,
               deck: str) -> tuple[Waveform, float]:
    if np.any(np.diff(times) <= 0):
        raise SimulationError(deck, None, f"the chain's {'rising' if rising else 'falling'} edge "
                                          "is not monotonic: no driver waveform")
    lo, hi = _threshold_share(header, rising)
    t_lo, t_hi = (times[levels.index(round(x, 9))] for x in (lo, hi))
    slew = t_hi - t_lo
    # Liberty's levels, the ends taken at TAIL and 1 - TAIL
    pick = [TAIL if x == 0.0 else (1 - TAIL if x == 1.0 else x) for x in LEVELS]
    t = np.array([times[levels.index(round(x, 9))] for x in pick])
    shape = tuple(float(f"{x:.6g}") for x in (t - t[0]) / slew)
    return Waveform((1.0,), LEVELS, (shape,)), float(slew)
