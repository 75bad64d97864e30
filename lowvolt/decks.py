"""SPICE decks from jinja2 templates. One arc at one corner is a deck per input slew (the load
axis is in each deck as one copy of the cell per load), each its own ngspice batch process."""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING

import jinja2
import numpy as np

from . import pwl
from .arcs import Arc
from .corners import Corner
from .logic import CellLogic
from .netlist import CellNetlist
from .reference import Header
from .simulate import Deck

if TYPE_CHECKING:
    from .driver import Driver

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)


# Where each flavour's drive turns exponential: its constant-current threshold plus ~60 mV
# (reports/devicefit.md, TT: VT0 R 289-293 mV, L 225-228, SL 163-167). With R's knee for
# every flavour, BUFx8_SL at TT_150mV_25C got windows ~40x longer than its edges needed
# (microseconds of 3 ps steps) and two of its decks were killed at 900 s.
KNEE = {"R": 0.35, "L": 0.29, "SL": 0.225}


def drive_resistance(vdd: float, flavour: str = "R") -> float:
    """A pessimistic effective drive resistance (ohm) of the weakest cell at this supply.

    About 6 kohm at 0.7 V for an xp33 stack; it rises as 1/V above threshold and
    exponentially (about 80 mV/decade) below the flavour's knee (R: ~0.35 V). It only sizes
    the first window; an output that has not settled within it is re-run with the window
    doubled.
    """
    r = 6e3 * 0.7 / vdd
    knee = KNEE[flavour]
    if vdd < knee:
        r *= 10 ** ((knee - vdd) / 0.08)
    return r


def abstol(vdd: float) -> float:
    """Newton's absolute current tolerance, scaled to the weakest cell's drive current, with
    a floor.

    ngspice's 1e-12 A made the extracted FAx1 fail with "timestep too small" near t=0 and ran
    5x slower; a millionth of the drive current (about 1e-10 A at 0.7 V) changed delays by
    under 0.1 % where both ran. At 150 mV that rule gives 2e-14 A, below what Newton can
    resolve in the extracted FAx1 at SS/100 C: ~30 iterations a step and over 900 s for one
    transient. With 1e-12 A it took 2 iterations a step, and delay and transition moved by
    under 0.1 % against 1e-13 A (FAx1 CI->SN, SS_150mV_100C).
    """
    return max(vdd / drive_resistance(vdd) * 1e-6, ABSTOL_FLOOR)


ABSTOL_FLOOR = 1e-12

# ohm from every node to ground (.option rshunt)
RSHUNT = 1e12
# Newton's current tolerance for the leakage operating points: the drive-scaled abstol
# (1.2e-10 A at 0.7 V) is larger than a NAND3xp33's whole leakage and left it 0.6 % off a run
# with ngspice's default; 1e-15 A is far below any cell's leakage at any corner here.
LEAKAGE_ABSTOL = 1e-15


def rshunt_option() -> str:
    return f"{RSHUNT:.0e}".replace("e+", "e")


@dataclass(frozen=True)
class Window:
    t_first: float
    ramp: float
    t_second: float
    tstop: float
    tmax: float


# Step cap as a fraction of the fastest edge (input ramp or output transition) in a run, for
# the driver chain and the path (small decks): 1/25 kept delay and slew within 0.3 % of a run
# with a 10x finer cap.
STEPS_PER_EDGE = 25
# The arc decks: the first step cap is a guess (ARC_STEPS_PER_EDGE steps over an edge as long
# as the input's or the drive estimate's time constant, a quarter of it); what is judged is the
# output edge itself: a run is kept only with at least EDGE_POINTS time points between the
# output's slew thresholds, else it is re-run with a cap that gives them. The OSDI BSIM-CMG gives
# ngspice no truncation-error estimate (trtol 1, 3 or 7 placed the same time points), so only
# the cap and the input's PWL corners place points. Measured on NAND2xp5, NOR2xp33, XNOR2xp5,
# MAJIxp5 and AOI22xp5 R at TT_700mV_25C against the cap of 1/25 of the output's 10-90 % time
# this replaced: every delay within 0.47 %, transition within 0.74 %, pin capacitance within
# 0.14 %, for 228 s of ngspice CPU instead of 439 s; with 12 points transitions moved by up to
# 2.3 % for the same CPU. A slow input on a small load makes an output edge 30x shorter than
# the input's: a first cap from the input's time alone left 1-2 points on it.
ARC_STEPS_PER_EDGE = 10
EDGE_POINTS = 20
# The window of a run re-run for its step (characterize.run_arc_job): to its output's 50 %
# crossing plus this many of its measured transitions. Against the drive estimate's windows
# (bench/bench_library.py, ten cells R, both codes at once on two cores each): the same delays
# and transitions (same caps, same points up to the edge), energies within 1.26 % of the arc's
# energy per cycle (the supply's settling judged as before, in the shorter window), and 6 %
# (TT_700mV_25C) and 13.5 % (TT_150mV_25C) less ngspice CPU; 12-20 % fewer time points, but
# the points cut lay where the circuit is quiet, which Newton solves in few iterations.
SETTLE_TRANSITIONS = 10


def _settle(vdd: float, ramp: float, load_f: float, stretch: int, flavour: str) -> tuple[float, float]:
    """(tau, settle): a pessimistic output time constant (load plus a guess at the cell's own
    output load) and the time an output is given to settle after its input edge starts."""
    tau = drive_resistance(vdd, flavour) * (load_f + 2.0) * 1e-15
    return tau, (2.0 * ramp + 6.0 * tau) * 2 ** stretch


def _tmax(ramp: float, tau: float, steps: int = STEPS_PER_EDGE) -> float:
    # A slow input ramp makes a slow output edge too, within a few times.
    return max(tau, ramp) / 4.0 / steps


def window(vdd: float, ramp: float, load_f: float, stretch: int = 0,
           tmax: float | None = None, flavour: str = "R") -> Window:
    """Time axis of a transient with two edges (the driver chain, the path): the first edge,
    time to settle, the second edge, settle.

    The settle time is pessimistic (it re-runs doubled if the output has not reached its
    rail); the step cap is optimistic (it re-runs finer if an output edge was faster).
    """
    tau, settle = _settle(vdd, ramp, load_f, stretch, flavour)
    t_first = 0.05 * ramp + 0.5 * tau
    t_second = t_first + ramp + settle
    tstop = t_second + ramp + settle
    return Window(t_first, ramp, t_second, tstop, _tmax(ramp, tau) if tmax is None else tmax)


@dataclass(frozen=True)
class EdgeWindow:
    """Time axis of a transient with one input edge from a DC start: the edge starts at td,
    the measurements end at t_end (just inside tstop: ngspice's last point can fall a rounding
    short of it); t_check (four fifths of the window) judges whether the supply has settled;
    from t_tail (nine tenths) the late current is averaged; t_before is in the operating point
    before the edge."""
    td: float
    tstop: float
    tmax: float

    @property
    def t_end(self) -> float:
        return self.td + 0.999 * (self.tstop - self.td)

    @property
    def t_check(self) -> float:
        return self.td + 0.8 * (self.t_end - self.td)

    @property
    def t_tail(self) -> float:
        return self.td + 0.9 * (self.t_end - self.td)

    @property
    def t_before(self) -> float:
        return self.td / 2


def edge_window(vdd: float, ramp: float, load_f: float, stretch: int = 0,
                tmax: float | None = None, flavour: str = "R", settle: float | None = None) -> EdgeWindow:
    """The window of one edge: the input rests at its level before the edge, makes its edge
    at td and the cell settles (a window doubled per stretch), for `settle` after the edge
    where given (a time measured from the run's own edge), else as the drive estimate says."""
    tau, guess = _settle(vdd, ramp, load_f, stretch, flavour)
    settle = guess if settle is None else settle
    td = 0.05 * ramp + 0.5 * tau
    return EdgeWindow(td, td + ramp + settle,
                      _tmax(ramp, tau, ARC_STEPS_PER_EDGE) if tmax is None else tmax)


# The two input edges of an arc deck: 1 the related pin rises (from 0), 2 it falls (from VDD).
EDGES = ((1, True), (2, False))


def _instance_fn(net: CellNetlist, related_pin: str | None, state: dict[str, int],
                 outputs: tuple[str, ...], suffix: str = ""):
    def inst(k: int | str = "") -> str:
        nodes = {"VDD": "vdd", "VSS": "vss"}
        for p, v in state.items():
            nodes[p] = "side_hi" if v else "side_lo"
        if related_pin:
            nodes[related_pin] = "in"
        for o in outputs:
            nodes[o] = f"o_{o}{suffix}{k}"
        return net.instance(str(k) or "0", nodes)
    return inst


Run = tuple[int, int]     # (load index k, input edge n)


def arc_deck(arc: Arc, net: CellNetlist, outputs: tuple[str, ...], corner: Corner,
             header: Header, driver: "Driver", model_card: Path, osdi: Path, slew_lib: float,
             loads_lib: list[float], stretch: dict[Run, int] | None = None,
             tmax: dict[Run, float] | None = None, refine: int = 0,
             which: list[Run] | None = None, settle: dict[Run, float] | None = None) -> Deck:
    """Both input edges of one arc at one input slew, for the (load, edge) runs listed in
    `which` (default all): one transient per load and edge, each from ngspice's operating
    point of the state before its edge, all in a single ngspice process. Every output of the
    cell carries the same load as the measured one. The input's edges are the library's
    driver waveform (driver.py) at this slew.

    Why a DC start per edge: with both edges in one transient the second (an input fall after
    a rise) carried the first's history -- an inner node still recovering -- and its delay
    depended on the gap between the edges (MAJIxp5_L FF_350mV_0C B->Y cell_rise 7.6 % between
    gaps of 0.4 ns and 100 ns; issue 14)."""
    vdd = corner.vdd
    ts, cs = header.time_scale, header.cap_scale
    derate = header.slew_derate_from_library
    shapes = {True: driver.rise.edge(slew_lib, derate, ts), False: driver.fall.edge(slew_lib, derate, ts)}
    duration = {r: float(shapes[r][0][-1]) for r in shapes}
    # when the input crosses its threshold, from its edge's start (the stimulus is linear
    # between its points, so this is exact)
    pct_in = {True: header.input_threshold_pct_rise, False: 100 - header.input_threshold_pct_fall}
    in_cross = {n: float(np.interp(pct_in[r] / 100, shapes[r][1], shapes[r][0])) for n, r in EDGES}
    n_loads = len(loads_lib)
    stretch = stretch or {}
    tmax = tmax or {}
    which = [(k, n) for k in range(n_loads) for n, _ in EDGES] if which is None else which
    runs = []
    for k, n in which:
        in_rise = dict(EDGES)[n]
        c = loads_lib[k]
        w = edge_window(vdd, duration[in_rise], c * cs / 1e-15, stretch.get((k, n), 0),
                        tmax.get((k, n)), net.flavour, (settle or {}).get((k, n)))
        # A "timestep too small" is retried with a finer step cap. The factor is not a power
        # of two: FAx1 at FF failed at the same time point with the cap halved or quartered
        # (the time points stay aligned) and ran with it x0.7 or x1.3.
        w = EdgeWindow(w.td, w.tstop, w.tmax * 0.7 ** refine)
        v0, v1 = (0.0, vdd) if in_rise else (vdd, 0.0)
        points = [(0.0, v0)] + pwl.edge(w.td, v0, v1, shapes[in_rise]) + \
            pwl.settle(w.td + duration[in_rise], v1, duration[in_rise] / STEPS_PER_EDGE, w.tmax)
        runs.append(dict(k=k, load=c * cs, pwl_values=pwl.values(points), pwl=pwl.spice(points),
                         tmax=w.tmax, tstop=w.tstop, window=w,
                         edge=_edge(n, in_rise, arc, header, vdd, w, duration[in_rise])))
    text = _ENV.get_template("arc_tran.sp.j2").render(
        cell=net.cell, related_pin=arc.related_pin, output=f"o_{arc.pin}", when=arc.when,
        corner=corner.name, slew_lib=slew_lib, time_unit=header.time_unit,
        model_card=model_card, temperature=corner.temperature, abstol=f"{abstol(vdd):.3g}",
        rshunt=rshunt_option(), netlist=net.text, vdd=f"{vdd:.6g}", runs=runs, outputs=[f"o_{o}" for o in outputs],
        instance=_instance_fn(net, arc.related_pin, dict(arc.side.state), outputs)(""))
    expect = tuple(f"{m}{n}_{k}" for k, n in which for m in MEASURES)
    name = (f"{net.cell}.{corner.name}.{arc.key}.slew{slew_lib:g}"
            f".loads{loads_lib[0]:g}-{loads_lib[-1]:g}x{n_loads}")
    if len(which) < 2 * n_loads:
        name += ".runs" + "-".join(f"{k}{'r' if n == 1 else 'f'}" for k, n in which)
    return Deck(name=name, text=text, includes=(model_card, osdi), expect=expect,
                meta=dict(edges=[(n, in_rise == (arc.timing_sense == "positive_unate")) for n, in_rise in EDGES],
                          vdd=vdd, copies=n_loads, runs=list(which), in_cross=in_cross,
                          duration={n: duration[r] for n, r in EDGES},
                          abstol=float(f"{abstol(vdd):.3g}"),
                          tmax={(r["k"], r["edge"]["n"]): r["tmax"] for r in runs},
                          # the window of each run: the supply's charge is integrated over it
                          windows={(r["k"], r["edge"]["n"]): r["window"] for r in runs}))


# What each run of an arc deck measures (name + edge + "_" + load): delay, output slew, time
# points on the output's edge, output level at the end, charge into the pin over the input's edge, supply current before the edge
# (the operating point), supply charge to the end and to four fifths of the window.
MEASURES = "dspvqijeh"


def _edge(n: int, in_rise: bool, arc: Arc, header: Header, vdd: float, w: EdgeWindow,
          duration: float) -> dict:
    out_rise = in_rise == (arc.timing_sense == "positive_unate")
    pct_in = header.input_threshold_pct_rise if in_rise else header.input_threshold_pct_fall
    pct_out = header.output_threshold_pct_rise if out_rise else header.output_threshold_pct_fall
    lo = (header.slew_lower_threshold_pct_rise if out_rise else header.slew_lower_threshold_pct_fall) / 100
    hi = (header.slew_upper_threshold_pct_rise if out_rise else header.slew_upper_threshold_pct_fall) / 100
    return dict(
        n=n, td=f"{w.td:.6e}", in_dir="RISE" if in_rise else "FALL",
        out_dir="RISE" if out_rise else "FALL", out_rise=out_rise,
        in_thr=f"{vdd * pct_in / 100:.6g}", out_thr=f"{vdd * pct_out / 100:.6g}",
        slew_from=f"{vdd * (lo if out_rise else hi):.6g}",
        slew_to=f"{vdd * (hi if out_rise else lo):.6g}",
        t_end=f"{w.t_end:.6e}", t_check=f"{w.t_check:.6e}", t_tail=f"{w.t_tail:.6e}",
        t_before=f"{w.t_before:.6e}", ramp_end=f"{w.td + duration:.6e}")


def logic_deck(logic: CellLogic, net: CellNetlist, corner: Corner, model_card: Path,
               osdi: Path, shunts: bool = True, part: tuple[int, int] | None = None,
               solver: str = "klu noopiter", vntol: float | None = None) -> Deck:
    """A DC operating point per input vector, one copy of the cell, one ngspice process.
    shunts=False leaves out .option rshunt and tightens abstol, for the leakage currents
    (power.py; given the plain netlist, see CellPlan.dc_net). part (first, count) takes a
    slice of the vectors, numbered as in the whole table; solver and vntol are the
    fall-backs of dc.py."""
    every = list(itertools.product((0, 1), repeat=len(logic.inputs)))
    first, count = part or (0, len(every))
    vectors = every[first:first + count]
    nodes = {"VDD": "vdd", "VSS": "vss", **{p: f"i_{p}" for p in logic.inputs},
             **{o: f"o_{o}" for o in logic.outputs}}
    text = _ENV.get_template("logic_dc.sp.j2").render(
        solver=solver + (f" vntol={vntol:.3g}" if vntol else ""), first=first,
        cell=net.cell, abstol=f"{abstol(corner.vdd) if shunts else LEAKAGE_ABSTOL:.3g}",
        rshunt=rshunt_option() if shunts else None,
        model_card=model_card,
        temperature=corner.temperature, netlist=net.text, vdd=f"{corner.vdd:.6g}",
        inputs=logic.inputs, vectors=vectors, instance=net.instance("0", nodes),
        outputs=logic.outputs)
    ks = range(first, first + len(vectors))
    expect = tuple(f"r{k}_{o}" for k in ks for o in logic.outputs) + \
        tuple(f"{m}{k}" for k in ks for m in "lg")
    name = f"{net.cell}.{corner.name}." + ("logic_dc" if shunts else "leakage_dc")
    if part:
        name += f".v{first}-{first + len(vectors) - 1}"
    if solver != "klu noopiter" or vntol:
        name += "." + ("sparse" if "klu" not in solver else "klu") + (f".vntol{vntol:g}" if vntol else "")
    return Deck(name=name, text=text, includes=(model_card, osdi), expect=expect,
                meta=dict(vectors=vectors, first=first))


def unsettled_runs(deck: Deck, values: dict[str, float], finals: dict[int, float]) -> list[Run]:
    """Runs whose output had not come within 2 % of VDD of its DC level (finals, per edge) by
    the end. Below threshold that level is off the rail."""
    vdd = deck.meta["vdd"]
    return [(k, n) for k, n in deck.meta["runs"]
            if not math.isfinite(values[f"v{n}_{k}"]) or abs(values[f"v{n}_{k}"] - finals[n]) > 0.02 * vdd]


def coarse_runs(deck: Deck, values: dict[str, float], fine: dict[Run, float] | None = None) -> dict[Run, float]:
    """Runs whose output edge had fewer than EDGE_POINTS time points between its slew
    thresholds, with the cap that gives it EDGE_POINTS and a fifth (the input ramp needs no cap:
    its corners are breakpoints and it is linear between); and the runs named in `fine` (run ->
    its output's 10-90 % time) whose cap was above a EDGE_POINTS-th of that time."""
    out = {}
    fine = fine or {}
    for k, n in deck.meta["runs"]:
        slew = values[f"s{n}_{k}"]
        cap = deck.meta["tmax"][(k, n)]
        if not slew > 0:
            # An edge faster than one step can come back out of order (ngspice interpolates
            # the crossings inside one step): no measurement, only a finer step.
            out[(k, n)] = cap / 10
        elif values[f"p{n}_{k}"] < EDGE_POINTS or ((k, n) in fine and cap > 1.05 * fine[(k, n)] / EDGE_POINTS):
            out[(k, n)] = min(slew / (1.2 * EDGE_POINTS), cap / 2)
    return out
