"""The input edge of every characterisation deck: Liberty's normalized_driver_waveform.

An NLDM table holds for one input shape per slew. Below threshold a real cell's output edge is
far from a linear ramp (a NAND3xp33 output at SS_150mV_100C takes 68 % of its 10-90 % time to
reach 50 %), and a stage driven by such an edge switched up to 31 % away from the same stage
driven by a ramp of the same slew (reports/paths.md, the per-stage table of the ramp-built
libraries). So each library is characterised with the edge a real driver makes at its own
corner: stage 3 of a chain of four INVx2 of the library's flavour, each stage on the kit INVx2
grid's middle load beside the next stage's input. The load is a capacitor, not more gates: the
edge then carries the driver's own nonlinearity but not the Miller kinks of switching gate loads,
which the cell under test adds by itself. Measured on the 4-cell path, as NLDM would time it
from per-stage runs: with an INVx2 chain at fanout 4 (gate loads) the path at TT_700mV_25C came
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
from .decks import STEPS_PER_EDGE, Deck, abstol, drive_resistance, rshunt_option, window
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
MAX_RERUNS = 8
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


def chain_deck(kit: Kit, flavour: str, corner: Corner, header: Header, netlist_kind: str = "pex",
               stretch: int = 0, tmax: float | None = None) -> Deck:
    vdd = corner.vdd
    load = chain_load(kit, flavour, corner.process, header)
    net = load_cell(kit, CHAIN_CELL, flavour, netlist_kind)
    # The chain's input: a ramp about as fast as the stages' own edges (they reshape it).
    ramp = 2.2 * drive_resistance(vdd, flavour) * (load + 2e-15)
    w = window(vdd, ramp, load / 1e-15, stretch, tmax, flavour)
    gap = CHAIN_STAGES * (w.t_second - w.t_first)
    t_first, t_second = w.t_first, w.t_first + gap
    tstop = t_second + gap
    points = pwl.pulse(0.0, vdd, t_first, pwl.ramp_edge(ramp), t_second, pwl.ramp_edge(ramp))
    # The probe inverts an odd number of times: it falls on the input's rise.
    falls_first = PROBE % 2 == 1
    edges = []
    for n, td, end in ((1, t_first, t_second), (2, t_second, tstop * (1 - 1e-6))):
        rising = (n == 1) != falls_first
        edges.append(dict(n=n, td=f"{td:.6e}", dir="RISE" if rising else "FALL", rising=rising,
                          before=f"{td:.6e}", after=f"{end:.6e}",
                          check=f"{end - 0.1 * (end - td):.6e}"))
    levels = _levels(header)
    instances = [net.instance(str(k), {"A": f"n{k - 1}", "Y": f"n{k}", "VDD": "vdd", "VSS": "vss"})
                 for k in range(1, CHAIN_STAGES + 1)]
    text = _ENV.get_template("driver_chain.sp.j2").render(
        cell=net.cell, stages=CHAIN_STAGES, load=load, corner=corner.name, probe=PROBE,
        model_card=kit.model_card(corner.process), rshunt=rshunt_option(), abstol=f"{abstol(vdd):.3g}",
        temperature=corner.temperature, netlist=net.text, vdd=f"{vdd:.6g}",
        pwl=pwl.spice(points), instances=instances, tmax=w.tmax, tstop=tstop, edges=edges,
        levels=levels)
    expect = tuple(f"{m}{e['n']}" for e in edges for m in "abc") + \
        tuple(f"w{e['n']}_{k}" for e in edges for k in range(len(levels)))
    name = f"driver.{net.cell}.{corner.name}.{netlist_kind}.s{stretch}"
    if tmax is not None:
        name += f".tmax{tmax:.3g}"
    return Deck(name=name, text=text, includes=(kit.model_card(corner.process), kit.osdi),
                expect=expect, meta=dict(vdd=vdd, tmax=w.tmax, levels=levels, load=load,
                                         edges=[(e["n"], e["rising"]) for e in edges]))


def derive(sim: Simulator, kit: Kit, flavour: str, corner: Corner, header: Header,
           netlist_kind: str = "pex") -> Driver:
    """The library's driver waveform from its chain deck: re-run with a longer window while the
    probed output still moves at the window's end, with a finer step while its edge is shorter
    than STEPS_PER_EDGE steps."""
    stretch, tmax = 0, None
    for _ in range(MAX_RERUNS):
        deck = chain_deck(kit, flavour, corner, header, netlist_kind, stretch, tmax)
        try:
            res = sim.run(deck)
        except SimulationError as e:
            if e.unmeasured:       # a level never crossed: the edge had not finished
                stretch += 1
                continue
            raise
        v, vdd = res.values, deck.meta["vdd"]
        if any(abs(v[f"b{n}"] - v[f"c{n}"]) > SETTLED * vdd for n, _ in deck.meta["edges"]):
            stretch += 1
            continue
        waves, fastest = {}, math.inf
        for n, rising in deck.meta["edges"]:
            times = np.array([v[f"w{n}_{k}"] for k in range(len(deck.meta["levels"]))])
            waves[rising], slew = _normalise(deck.meta["levels"], times, header, rising, deck.name)
            fastest = min(fastest, slew)
        if fastest < STEPS_PER_EDGE * deck.meta["tmax"] * 1.05:
            tmax = fastest / STEPS_PER_EDGE / 1.2
            continue
        note = (f"normalized_driver_waveform {NAME}: the edge stage {PROBE} of a chain of "
                f"{CHAIN_STAGES} {CHAIN_CELL}_{flavour} drives at {corner.name}, each stage on "
                f"{deck.meta['load'] / header.cap_scale:g} (the kit {CHAIN_CELL} grid's middle load) "
                f"beside the next input; normalised to its 10-90 % slew, from {TAIL:.1%} to "
                f"{1 - TAIL:.1%} of its swing; the input of every deck of this library")
        return Driver(NAME, waves[True], waves[False], note)
    raise SimulationError(deck.name, None, "driver chain did not settle or resolve its edge "
                                           f"after {MAX_RERUNS} re-runs")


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
