"""The characterisation step: kit -> arcs -> decks -> results -> tables, per cell x flavour x corner."""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import lef
from .arcs import Arc, cell_arcs
from .corners import Corner, is_kit_corner, kit_corners
from .dc import run_dc
from .decks import (EDGES, MEASURES, SETTLE_TRANSITIONS, Deck, Run, arc_deck, coarse_runs,
                    drive_resistance, unsettled_runs)
from .driver import Driver, derive as derive_driver, linear
from .grid import (REFINE_PASSES, REFINE_TOL, SHIPPED_NOTE, Extreme, SlewGrid, extremes,
                   interpolation_error, round_sig, scaled_grid, untested)
from .kit import Kit, KitError, cell_name
from .logic import CellLogic, derive, function_string
from .measure import edge_point, edge_tables, input_capacitance
from .netlist import CellNetlist, cell_transistors, load_cell
from .power import (EdgeContext, LeakageState, PowerGroup, edge_energy, energy_point, ill_conditioned,
                    leakage_currents, leakage_states, supply_settled)
from .reference import POWER_TABLES, TABLES, Header, header_for, read_cell, use_disk_cache
from .simulate import Ledger, Result, SimulationError, Simulator, run_all
from .spec import gate

CELLS = ("INVx2", "NAND2xp5", "NOR2xp33", "NAND3xp33", "AOI22xp5", "OAI211xp5", "XNOR2xp5", "MAJIxp5", "FAx1", "BUFx8")
MAX_STRETCH = 6   # window doublings before an unsettled output is an error
# Window doublings spent on the energy alone (the supply not yet back at the new state's
# leakage, power.ENERGY_SETTLE*); past them the run is kept as it is: what its window's last
# fifth still added is then at most 2**-ENERGY_MAX_STRETCH of what the first window's did.
ENERGY_MAX_STRETCH = 3
# An energy's interpolation error in the grid refinement is judged against at least this share
# of the leakage energy over its window: lowvolt validate's own floor.
LEAKAGE_SCALE = gate("reference_power_leak_floor")


@dataclass
class TimingGroup:
    pin: str
    related_pin: str
    timing_sense: str
    when: str | None
    sdf_cond: str | None
    tables: dict[str, np.ndarray]


@dataclass
class CellModel:
    cell: str
    flavour: str
    corner: Corner
    name: str
    area: float
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    index_1: np.ndarray
    index_2: np.ndarray
    capacitance: dict[str, tuple[float, float, float]]   # pin -> (capacitance, rise, fall)
    timing: list[TimingGroup]
    netlist_kind: str
    decks: int = 0
    ngspice_cpu: float = 0.0
    cached: int = 0
    floor_cpu: float | None = None   # ngspice CPU of the final grid's transients alone
    grid_note: str = SHIPPED_NOTE
    refined: str = ""        # which points refinement added to this cell's grid, and why
    leakage: list[LeakageState] = field(default_factory=list)
    cell_leakage: float | None = None     # leakage_power_unit
    power: list[PowerGroup] = field(default_factory=list)
    driver: Driver | None = None   # the input waveform the tables hold for (None: linear ramps)


@dataclass
class CellPlan:
    cell: str
    flavour: str
    corner: Corner
    header: Header
    logic: CellLogic
    arcs: list[Arc]
    net: CellNetlist
    index_1: np.ndarray
    index_2: np.ndarray
    area: float
    netlist_kind: str
    driver: Driver
    grid_note: str = SHIPPED_NOTE
    refined: str = ""
    # output voltages (V) at DC per input vector, from ngspice (check_logic): where a ratioed
    # or leaky output settles, which below threshold is up to ~8 % of VDD off the rail
    levels: dict[tuple[int, ...], dict[str, float]] | None = None
    # DC current (A) from VDD per input vector, plain netlist, no shunts (check_logic)
    leakage: dict[tuple[int, ...], float] | None = None
    # the plain (.cdl) netlist, for the leakage operating points: on the extracted one the VDD
    # source's current moved by up to 1e-11 A between solver settings (40 % of a NAND3xp33
    # state's leakage), on the plain one by 1.3e-12 A at most; at DC the nets' resistors
    # carry pA, so the two are the same circuit
    dc_net: CellNetlist | None = None


class NoSwitchError(RuntimeError):
    """An arc whose output never crosses the library's thresholds at this corner."""

    def __init__(self, cell: str, corner: str, arc: str, why: str):
        self.cell, self.corner, self.arc = cell, corner, arc
        super().__init__(f"{cell} at {corner}, arc {arc}: {why}: the cell does not switch at this corner")


def check_cells(cells: list[str], kit: Kit | None = None) -> list[str]:
    """The combinational cells of the kit that `cells` names (names, families, globs, `all`;
    cellset.py); CELLS is only the default sample."""
    from .cellset import select
    from .kit import find_kit
    return select(kit or find_kit(), cells)


def plan_cell(kit: Kit, cell: str, flavour: str, corner: Corner, netlist_kind: str = "pex",
              header: Header | None = None, driver: Driver | None = None) -> CellPlan:
    """Everything needed to deck one cell at one corner. header (default: the shipped one) sets
    thresholds and units; driver is the input waveform (default a linear ramp until
    characterize derives the library's own)."""
    header = header or header_for(kit, flavour, corner.process)
    ref = read_cell(kit, cell, flavour, corner.process)
    ports, fets = cell_transistors(kit, cell, flavour)
    logic = derive(ports, fets, cell_name(cell, flavour))
    net = load_cell(kit, cell, flavour, netlist_kind)
    if set(net.inputs_outputs) != set(logic.inputs + logic.outputs):
        raise KitError(f"{net.cell}: {netlist_kind} ports {net.ports} differ from the plain netlist's {ports}")
    return CellPlan(cell, flavour, corner, header, logic, cell_arcs(cell, logic), net,
                    ref.index_1, ref.index_2, lef.area(kit.lef(flavour), cell_name(cell, flavour)),
                    netlist_kind, driver or linear(header),
                    dc_net=load_cell(kit, cell, flavour, "cdl"))


@dataclass(frozen=True)
class ArcJob:
    plan: CellPlan
    arc: Arc
    slew: float
    model_card: Path
    osdi: Path
    loads: tuple[float, ...] | None = None   # default: the cell's index_2
    # whether the supply must settle too (the power tables); the slew calibration needs only
    # the transitions
    energy: bool = True

    @property
    def load_axis(self) -> list[float]:
        return list(self.loads) if self.loads is not None else list(self.plan.index_2)

    def deck(self, stretch: dict[Run, int] | None = None, tmax: dict[Run, float] | None = None,
             refine: int = 0, which: list[Run] | None = None,
             settle: dict[Run, float] | None = None) -> Deck:
        p = self.plan
        return arc_deck(self.arc, p.net, p.logic.outputs, p.corner, p.header, p.driver, self.model_card,
                        self.osdi, self.slew, self.load_axis, stretch=stretch, tmax=tmax,
                        refine=refine, which=which, settle=settle)


def edge_vectors(plan: CellPlan, arc: Arc) -> dict[int, tuple[tuple[int, ...], tuple[int, ...]]]:
    """The input vector before and after each input edge of the arc's deck (1: rises, 2: falls)."""
    state = dict(arc.side.state)

    def vec(v):
        return tuple({**state, arc.related_pin: v}[p] for p in plan.logic.inputs)
    return {1: (vec(0), vec(1)), 2: (vec(1), vec(0))}


def final_levels(plan: CellPlan, arc: Arc) -> dict[int, float]:
    """The DC output voltage after each input edge of the arc's deck (1: input rose, 2: fell)."""
    if plan.levels is None:
        raise RuntimeError(f"{plan.net.cell}: DC levels missing; run check_logic first")
    return {n: plan.levels[after][arc.pin] for n, (_, after) in edge_vectors(plan, arc).items()}


def edge_contexts(plan: CellPlan, arc: Arc) -> dict[int, EdgeContext]:
    """How many outputs rise on each edge (every output carries the deck's load, so each rising
    one takes C V^2 from the supply) and how many switch."""
    if plan.levels is None:
        raise RuntimeError(f"{plan.net.cell}: DC levels missing; run check_logic first")
    half = plan.corner.vdd / 2
    out = {}
    for n, (before, after) in edge_vectors(plan, arc).items():
        step = [plan.levels[after][o] - plan.levels[before][o] for o in plan.logic.outputs]
        out[n] = EdgeContext(sum(d > half for d in step), sum(abs(d) > half for d in step))
    return out


def check_switches(plan: CellPlan, arc: Arc) -> None:
    """An output whose DC level does not pass the far slew threshold has no transition to
    measure: that is an error naming the arc, never a table of huge numbers."""
    h, vdd = plan.header, plan.corner.vdd
    for n, level in final_levels(plan, arc).items():
        out_rise = (n == 1) == (arc.timing_sense == "positive_unate")
        far = (h.slew_upper_threshold_pct_rise if out_rise else h.slew_lower_threshold_pct_fall) / 100
        if (level < far * vdd) if out_rise else (level > far * vdd):
            edge = "rise" if out_rise else "fall"
            raise NoSwitchError(plan.net.cell, plan.corner.name, arc.key,
                                f"output {arc.pin} settles at {level * 1e3:.4g} mV "
                                f"({level / vdd:.1%} of VDD) and never crosses the {far:.0%} "
                                f"threshold of its {edge}")


def run_arc_job(sim: Simulator, job: ArcJob) -> tuple[Deck, Result]:
    """One slew row of one arc, each load and input edge its own transient from a DC start.
    Runs whose output did not settle in its window are re-run with the window doubled, and so
    are runs whose supply had not come back to the new state's leakage (for the energy, a
    bounded number of times); runs whose output edge was faster than the step cap allows are
    re-run with a finer cap; the others are kept. A timestep failure is retried with a finer
    cap, up to three times. Anything else is an error naming the deck; a failed run that is
    answered by a re-run leaves nothing under failed/."""
    check_switches(job.plan, job.arc)
    finals = final_levels(job.plan, job.arc)
    ctx = edge_contexts(job.plan, job.arc)
    cs = job.plan.header.cap_scale
    loads = job.load_axis
    every = [(k, n) for k in range(len(loads)) for n, _ in EDGES]
    stretch, spent = {r: 0 for r in every}, {r: 0 for r in every}
    tmax: dict[Run, float] = {}
    settle: dict[Run, float] = {}
    refine = 0
    pending, values, windows, caps, cost = list(every), {}, {}, {}, {}
    # what the latest run of each (load, edge) measured, kept or not: the energy of one edge
    # needs the other edge's operating point (the state it ends in), and its settling is judged
    # against both edges' energies
    seen: dict[str, float] = {}
    cpu, cached = 0.0, True   # every clean run's CPU counts, re-runs included
    blind: dict[Run, int] = {}   # step-cap cuts per run that no measured edge sized
    for _ in range(2 * MAX_STRETCH + ENERGY_MAX_STRETCH + 4):
        deck = job.deck(stretch, tmax, refine, pending, settle)
        try:
            res = sim.run(deck)
        except SimulationError as e:
            if "timestep too small" in e.why.lower() and refine < 3:
                sim.discard(e)
                refine += 1
                continue
            # A delay measured but a transition not: the edge fell inside one or two steps
            # of a cap sized for a weaker cell (BUFx8 on 369 fF at 150 mV), so the crossing
            # interpolation failed. That needs a finer cap, not a longer window.
            # An output still on its way (not at its DC level) needs the longer window instead.
            vdd = job.plan.corner.vdd
            fast = [(k, n) for k, n in pending
                    if f"s{n}_{k}" in e.missing and f"d{n}_{k}" in e.values
                    and abs(e.values.get(f"v{n}_{k}", math.inf) - finals[n]) <= 0.02 * vdd]
            if e.unmeasured and fast:
                sim.discard(e)
                for r in fast:
                    tmax[r] = deck.meta["tmax"][r] / 10
                blind_cut(deck, fast, blind, "its transition did not come back")
                continue
            if e.unmeasured and max(stretch[r] for r in pending) < MAX_STRETCH:
                sim.discard(e)
                stretch.update({r: stretch[r] + 1 for r in pending})
                continue
            raise
        cpu += res.cpu
        cached &= res.cached
        late = unsettled_runs(deck, res.values, finals)
        if late and max(stretch[r] for r in late) >= MAX_STRETCH:
            raise SimulationError(deck.name, None,
                                  f"output {job.arc.pin} does not settle to its DC level within "
                                  f"{2 ** MAX_STRETCH}x the expected window: the cell does not "
                                  "switch at this corner")
        seen.update(res.values)
        supply, fine = [], {}
        if job.energy:
            # each edge with the other edge of its load as it stands: kept earlier, or in this deck
            both = replace(deck, meta={**deck.meta, "windows": {**windows, **deck.meta["windows"]}})
            for k, n in deck.meta["runs"]:
                if (k, n) in late or spent[(k, n)] >= ENERGY_MAX_STRETCH:
                    continue
                this, other = (edge_energy(both, seen, k, m, loads[k] * cs, ctx[m]) for m in (n, 3 - n))
                if not supply_settled(this, other):
                    supply.append((k, n))
                elif ill_conditioned(this, ctx[n], loads[k] * cs, job.plan.corner.vdd):
                    fine[(k, n)] = res.values[f"s{n}_{k}"]
        coarse = {r: t for r, t in coarse_runs(deck, res.values, fine).items()
                  if r not in late and r not in supply}
        blind_cut(deck, [(k, n) for k, n in coarse if not res.values[f"s{n}_{k}"] > 0], blind,
                  "its transition came back non-positive")
        for r in late + supply:
            stretch[r] += 1
            if r in settle:
                settle[r] *= 2
        # A run re-run only for its step gets a window sized from its own edge, as measured:
        # to its output's 50 % crossing plus SETTLE_TRANSITIONS transitions, at least the input's
        # edge plus two, never longer than the window it had (which the drive estimate sized
        # and which had let the output and its supply settle). Issue 18: the estimate's
        # windows were 8 to 62 output transitions long at TT_700mV_25C where the edge ended
        # within 2 to 7.5 (INVx2_R), and the re-run's cap is a 24th of the transition.
        for k, n in coarse:
            s_, d_ = res.values[f"s{n}_{k}"], res.values[f"d{n}_{k}"]
            if not s_ > 0:
                continue
            w, ramp = deck.meta["windows"][(k, n)], deck.meta["duration"][n]
            need = max(deck.meta["in_cross"][n] + d_ + SETTLE_TRANSITIONS * s_ - ramp, 2 * s_)
            settle[(k, n)] = min(need, w.tstop - w.td - ramp)
        for r in supply:
            spent[r] += 1
        tmax.update(coarse)
        for k, n in pending:
            if (k, n) not in late and (k, n) not in supply and (k, n) not in coarse:
                values.update({f"{m}{n}_{k}": res.values[f"{m}{n}_{k}"] for m in MEASURES})
                windows[(k, n)] = deck.meta["windows"][(k, n)]
                caps[(k, n)] = deck.meta["tmax"][(k, n)]
                cost[(k, n)] = run_cost(deck, res, (k, n))
        pending = sorted(set(late) | set(supply) | set(coarse))
        if not pending:
            # the last deck's meta (edges, supply, grid size) describes every run of this row;
            # the windows and step caps are each run's own, from the run it was kept from
            # cost: each kept run's share of the CPU of the process it ran in (the floor of
            # bench/bench_library.py)
            return (replace(deck, meta={**deck.meta, "runs": every, "windows": windows, "tmax": caps,
                                        "cost": cost}),
                    Result(values, cpu, cached))
    raise SimulationError(deck.name, None, "window and step did not converge after repeated re-runs")


# A run whose output edge gives no transition (none, or a non-positive one: its crossings came
# back out of order) gets its step cap cut tenfold, with no measurement to size the cut; at most
# this many times, so that its re-runs cost at most 10 + 100 times its first run. AO21x1_R at
# TT_700mV_25C (A2->Y, input slew 320 ps) had its cap cut to 1 fs over 5 ns and ran for more
# than 8 CPU-minutes where the cell's other 34 decks took seconds (issue 27).
MAX_BLIND_CUTS = 2


def blind_cut(deck: Deck, runs: list[Run], blind: dict[Run, int], why: str) -> None:
    """Count a tenfold cut of each run's step cap; past MAX_BLIND_CUTS the edge is an error
    naming the deck, never another re-run."""
    for r in runs:
        blind[r] = blind.get(r, 0) + 1
        if blind[r] > MAX_BLIND_CUTS:
            k, n = r
            raise SimulationError(
                deck.name, None,
                f"load {k} ({deck.meta['copies']} loads), input {'rise' if n == 1 else 'fall'}: {why} "
                f"with the step cap cut tenfold {MAX_BLIND_CUTS} times (to "
                f"{deck.meta['tmax'][r]:.3g} s): the output edge cannot be measured")


def run_cost(deck: Deck, res: Result, run: Run) -> float | None:
    """One transient's share of its process's ngspice CPU, by its share of the time points
    (each point costs a few Newton iterations of the same circuit); None where the process's
    transients were not all counted (a cached run)."""
    runs = deck.meta["runs"]
    if res.cached or len(res.points) != len(runs) or not sum(res.points):
        return None
    return res.cpu * res.points[runs.index(run)] / sum(res.points)


def calibrate_slews(sim: Simulator, kit: Kit, plans: list[CellPlan], jobs: int | None,
                    progress: bool = False) -> SlewGrid:
    """index_1 for one library (flavour x corner) below the kit's supply, from its cells' own
    transitions (see grid.py). Every arc runs at the smallest and largest load of its cell,
    first at a slew guessed from the drive estimate, then again at the geometric middle of
    the range that gave, so that the input slew is representative of the corner."""
    corner = plans[0].corner
    kit_grid = plans[0].index_1
    kit_vdd = next(c.vdd for c in kit_corners(kit) if c.process == corner.process)
    slew = float(np.sqrt(kit_grid[0] * kit_grid[-1])) * drive_resistance(corner.vdd) / drive_resistance(kit_vdd)
    for _ in range(2):
        jobs_ = [ArcJob(p, a, round_sig(slew), kit.model_card(corner.process), kit.osdi,
                        (float(p.index_2[0]), float(p.index_2[-1])), energy=False)
                 for p in plans for a in p.arcs]
        done = run_all(jobs_, lambda j: run_arc_job(sim, j), jobs, progress)
        small, large = [], []
        for job, (deck, res) in zip(jobs_, done):
            t = edge_tables([(deck, res.values)], job.plan.header)
            for table in ("rise_transition", "fall_transition"):
                for k, bucket in ((0, small), (1, large)):
                    bucket.append(Extreme(float(t[table][0, k]), job.plan.net.cell, job.arc.key,
                                          table, job.loads[k]))
        fastest, slowest = extremes(small, large)
        used, slew = slew, float(np.sqrt(fastest.transition * slowest.transition))
    return SlewGrid(scaled_grid(kit_grid, fastest.transition, slowest.transition),
                    fastest, slowest, round_sig(used))


def library_slews(sim: Simulator, kit: Kit, flavour: str, corner: Corner, netlist_kind: str,
                  driver: Driver, jobs: int | None, progress: bool = False) -> SlewGrid:
    """The slew grid of one whole library, whichever of its cells this run characterises, so
    that a subset run and a full run write the same grid. Pristine netlists only."""
    plans = [plan_cell(kit, c, flavour, corner, netlist_kind, driver=driver) for c in CELLS]
    run_all(plans, lambda p: check_logic(sim, p, kit), jobs, progress=False)
    return calibrate_slews(sim, kit, plans, jobs, progress)


def check_logic(sim: Simulator, plan: CellPlan, kit: Kit) -> None:
    """Cross-check the switch-level truth table with one ngspice DC run, and keep the DC
    output levels that the transients settle to."""
    card = kit.model_card(plan.corner.process)
    deck, values, _ = run_dc(sim, plan.logic, plan.net, plan.corner, card, kit.osdi)
    vdd = plan.corner.vdd
    store_levels(plan, deck, values)
    _, bare, _ = run_dc(sim, plan.logic, plan.dc_net, plan.corner, card, kit.osdi, shunts=False)
    plan.leakage = leakage_currents(deck, bare)
    for k, vec in enumerate(deck.meta["vectors"]):
        for o in plan.logic.outputs:
            want = plan.logic.truth[o][vec]
            v = values[f"r{k}_{o}"]
            # The logic value only: how close to the rail a leaky output settles is each
            # arc's concern (check_switches), not the function's.
            if abs(v - want * vdd) >= 0.5 * vdd:
                raise KitError(f"{plan.net.cell}: output {o} is {v:.4g} V in ngspice for inputs "
                               f"{dict(zip(plan.logic.inputs, vec))}, switch-level says {want} "
                               f"(deck {deck.name})")


def store_levels(plan: CellPlan, deck: Deck, values: dict[str, float]) -> None:
    plan.levels = {tuple(vec): {o: values[f"r{k}_{o}"] for o in plan.logic.outputs}
                   for k, vec in enumerate(deck.meta["vectors"])}


def cap_reference(index_1, index_2) -> tuple[int, int]:
    """Grid point (slew row, load column) at which pin capacitance is stated: the middle."""
    return len(index_1) // 2, len(index_2) // 2


def pin_capacitance(per_arc: list[tuple[float, float]]) -> tuple[float, float, float]:
    """(capacitance, rise_capacitance, fall_capacitance) of a pin from its arcs' (rise, fall):
    the median over the arcs of each, and the larger of the two as the pin's capacitance."""
    rise = float(np.median([r for r, _ in per_arc]))
    fall = float(np.median([f for _, f in per_arc]))
    return max(rise, fall), rise, fall


def default_group(groups: list[TimingGroup]) -> TimingGroup:
    """The unconditional group of a pin pair with several sensitising states: the worst case
    (pointwise maximum) over the states, so that STA without `when` stays pessimistic."""
    tables = {k: np.max([g.tables[k] for g in groups], axis=0) for k in TABLES}
    sense = pin_sense_of(groups)
    return TimingGroup(groups[0].pin, groups[0].related_pin, sense, None, None, tables)


def pin_sense_of(groups: list[TimingGroup]) -> str:
    senses = {g.timing_sense for g in groups}
    return senses.pop() if len(senses) == 1 else "non_unate"


def characterize(kit: Kit, cells: list[str], flavours: list[str], corners: list[Corner],
                 build: Path, netlist_kind: str = "pex", jobs: int | None = None,
                 progress: bool = True, ledger: Ledger | None = None) -> list[CellModel]:
    """ledger: where every ngspice run and each phase's time is written down (the command's
    printed CPU and bench/bench_library.py's profile)."""
    ledger = ledger if ledger is not None else Ledger()
    sim = Simulator(build, kit.osdi, ledger)
    use_disk_cache(build / "cache" / "shipped")
    with ledger.phase("planning"):
        plans = [plan_cell(kit, c, f, k, netlist_kind)
                 for k in corners for f in flavours for c in check_cells(cells, kit)]
    with ledger.phase("logic and leakage DC"):
        run_all(plans, lambda p: check_logic(sim, p, kit), jobs, progress=False)
    # One driver waveform per library, from the pristine chain (a planted fault is in the
    # cell under test, not in the driver that feeds it).
    libs = [(f, k) for f in flavours for k in corners]
    with ledger.phase("driver chain"):
        drivers = dict(zip(libs, run_all(libs, lambda fk: derive_driver(
            sim, kit, fk[0], fk[1], header_for(kit, fk[0], fk[1].process), netlist_kind), jobs,
            progress=False)))
    for p in plans:
        p.driver = drivers[(p.flavour, p.corner)]
    for f in flavours:
        for k in corners:
            if not is_kit_corner(kit, k):
                with ledger.phase("slew calibration"):
                    grid = library_slews(sim, kit, f, k, netlist_kind, drivers[(f, k)], jobs, progress)
                for p in plans:
                    if (p.flavour, p.corner) == (f, k):
                        p.index_1, p.grid_note = np.array(grid.index_1), grid.note
    store = Points()
    work = [ArcJob(p, a, float(s), kit.model_card(p.corner.process), kit.osdi)
            for p in plans for a in p.arcs for s in p.index_1]
    with ledger.phase("arc decks"):
        store.add(work, run_all(work, lambda j: run_arc_job(sim, j), jobs, progress))
    refine(sim, kit, [p for p in plans if not is_kit_corner(kit, p.corner)], store, jobs, progress)
    with ledger.phase("tables and power"):
        models = [_model(p, store) for p in plans]
    for m, p in zip(models, plans):
        m.floor_cpu = store.floor(p)
    return models


class Points:
    """Every measured (slew, load) point of every arc: (deck, values, load index in the deck).
    Tables are assembled from it on whatever grid a cell ends with."""

    def __init__(self):
        self.at: dict[tuple[int, str], dict[tuple[float, float], tuple[Deck, dict, int]]] = {}
        self.runs: dict[int, list[Result]] = {}

    def add(self, jobs: list["ArcJob"], done: list[tuple[Deck, Result]]) -> None:
        for job, (deck, res) in zip(jobs, done):
            here = self.at.setdefault((id(job.plan), job.arc.key), {})
            for k, load in enumerate(job.load_axis):
                here[(float(job.slew), float(load))] = (deck, res.values, k)
            self.runs.setdefault(id(job.plan), []).append(res)

    def values(self, plan: CellPlan, arc: Arc, slew: float, load: float) -> dict[str, float]:
        """Every table's value (timing and power) at one measured point."""
        deck, values, k = self.point(plan, arc, slew, load)
        return {**edge_point(deck, values, k, plan.header),
                **energy_point(deck, values, k, float(load) * plan.header.cap_scale, plan.header,
                               edge_contexts(plan, arc))}

    def leakage(self, plan: CellPlan, arc: Arc, slew: float, load: float) -> float:
        """The larger of the two edges' leakage energies over their windows (library energy
        unit) at one measured point."""
        deck, values, k = self.point(plan, arc, slew, load)
        ctx = edge_contexts(plan, arc)
        return max(abs(edge_energy(deck, values, k, n, float(load) * plan.header.cap_scale, ctx[n]).leakage)
                   for n, _ in EDGES) / plan.header.energy_scale

    def tables(self, plan: CellPlan, arc: Arc, slews, loads) -> dict[str, np.ndarray]:
        """The four timing and two power tables over (slew row, load column)."""
        points = [[self.values(plan, arc, s, c) for c in loads] for s in slews]
        return {t: np.array([[p[t] for p in row] for row in points]) for t in TABLES + POWER_TABLES}

    def point(self, plan: CellPlan, arc: Arc, slew: float, load: float) -> tuple[Deck, dict, int]:
        return self.at[(id(plan), arc.key)][(float(slew), float(load))]

    def floor(self, plan: CellPlan) -> float | None:
        """The ngspice CPU of only the transients on the cell's final grid, each once (its
        share of the process it was kept from); None where a share is unknown (cached)."""
        total = 0.0
        for arc in plan.arcs:
            for s in plan.index_1:
                for c in plan.index_2:
                    deck, _, k = self.point(plan, arc, s, c)
                    for n, _ in EDGES:
                        share = deck.meta["cost"].get((k, n))
                        if share is None:
                            return None
                        total += share
        return total


def refine(sim: Simulator, kit: Kit, plans: list[CellPlan], store: Points, jobs: int | None,
           progress: bool) -> None:
    """Add grid points where interpolation needs them (grid.py): each pass measures the log
    midpoint of every untested slew interval (at all of the cell's loads) and of every untested
    load interval (at the two ends of its slew axis), keeps the midpoints where linear interpolation between
    the ends missed by more than REFINE_TOL on any table of any arc, and fills in the rows and
    columns the kept points need."""
    tested = {id(p): (set(), set()) for p in plans}
    added = {id(p): ([], []) for p in plans}
    for pass_ in range(REFINE_PASSES):
        probes, cands = [], []
        for p in plans:
            card = kit.model_card(p.corner.process)
            s_mid = untested(p.index_1, tested[id(p)][0])
            c_mid = untested(p.index_2, tested[id(p)][1])
            cands.append((p, s_mid, c_mid))
            probes += [ArcJob(p, a, m, card, kit.osdi, tuple(float(c) for c in p.index_2))
                       for a in p.arcs for _, _, m in s_mid]
            if c_mid:
                # Load midpoints are probed at the two ends of the slew axis only: a load
                # interval missed (31 of 261 misses on SL at TT_500mV_25C) where the delay
                # crosses zero at the slowest slew or bends at the fastest. A kept load gets
                # its whole column below.
                probes += [ArcJob(p, a, float(s), card, kit.osdi, tuple(m for _, _, m in c_mid))
                           for a in p.arcs for s in _ends(p.index_1)]
        if not probes:
            return
        with sim.ledger.phase("refinement probes"):
            store.add(probes, run_all(probes, lambda j: run_arc_job(sim, j), jobs, progress))
        fill = []
        for p, s_mid, c_mid in cands:
            new_s = [m for a, b, m in s_mid
                     if _worst(store, p, lambda x, c: (x, c), a, b, m, p.index_2) > REFINE_TOL]
            new_c = [m for a, b, m in c_mid
                     if _worst(store, p, lambda x, s: (s, x), a, b, m, _ends(p.index_1)) > REFINE_TOL]
            tested[id(p)][0].update((a, b) for a, b, _ in s_mid)
            tested[id(p)][1].update((a, b) for a, b, _ in c_mid)
            added[id(p)][0].extend(new_s)
            added[id(p)][1].extend(new_c)
            if new_c:
                card = kit.model_card(p.corner.process)
                inner = [float(s) for s in p.index_1 if float(s) not in _ends(p.index_1)] + new_s
                fill += [ArcJob(p, a, s, card, kit.osdi, tuple(new_c)) for a in p.arcs for s in inner]
            p.index_1 = np.array(sorted(set(map(float, p.index_1)) | set(new_s)))
            p.index_2 = np.array(sorted(set(map(float, p.index_2)) | set(new_c)))
            s_add, c_add = added[id(p)]
            p.refined = (f"refined where a midpoint missed linear interpolation by more than "
                         f"{REFINE_TOL:.1%} (a delay: of at least its step-input delay; an energy: of at "
                         f"least the arc's energy per output cycle): "
                         f"{len(s_add)} slew(s) added"
                         + (f" ({', '.join(f'{x:.4g}' for x in sorted(s_add))})" if s_add else "")
                         + f", {len(c_add)} load(s) added"
                         + (f" ({', '.join(f'{x:.4g}' for x in sorted(c_add))})" if c_add else ""))
        if progress:
            kept = sum(len(added[id(p)][0]) + len(added[id(p)][1]) for p in plans)
            print(f"refinement pass {pass_ + 1}: {len(probes)} probe decks, {kept} grid points "
                  f"added so far over {len(plans)} cells", flush=True)
        if fill:
            with sim.ledger.phase("refinement fill"):
                store.add(fill, run_all(fill, lambda j: run_arc_job(sim, j), jobs, progress))


def _ends(axis) -> tuple[float, float]:
    return float(axis[0]), float(axis[-1])


def _worst(store: Points, plan: CellPlan, key, a: float, b: float, m: float, across) -> float:
    """Worst interpolation error at midpoint m of [a, b] over every table and arc of the cell,
    at every grid point of the other axis; delays relative to at least their step-input delay
    (grid.py), energies to at least the arc's energy per output cycle there (rise_power plus
    fall_power, |each|: an output fall's energy crosses zero inside a grid, NAND3xp33's by 7 %
    of itself between grid points) and to at least LEAKAGE_SCALE of the leakage energy over the
    window (below threshold the leakage subtracted is 100x the internal energy and known to
    abstol; lowvolt validate floors an energy at 0.2 % of it, spec.toml)."""
    worst = 0.0
    fastest = float(plan.index_1[0])
    kinds = TABLES + POWER_TABLES
    for arc in plan.arcs:
        for other in across:
            ends = []
            for x in (a, b, m):
                t = store.values(plan, arc, *key(x, float(other)))
                ends.append([t[n] for n in kinds])
            s, c = key(m, float(other))
            step = edge_point(*store.point(plan, arc, fastest, c), plan.header)
            cycle = sum(abs(ends[2][kinds.index(n)]) for n in POWER_TABLES)
            leak = LEAKAGE_SCALE * store.leakage(plan, arc, s, c)
            scale = [abs(step[n]) if n.startswith("cell_") else max(cycle, leak) if n in POWER_TABLES
                     else 0.0 for n in kinds]
            worst = max(worst, interpolation_error(a, b, m, *ends, scale=scale))
    return worst


def _model(plan: CellPlan, store: Points) -> CellModel:
    groups: list[TimingGroup] = []
    power: list[PowerGroup] = []
    caps: dict[str, list[tuple[float, float]]] = {}
    mid_slew, mid_load = cap_reference(plan.index_1, plan.index_2)
    for arc in plan.arcs:
        tables = store.tables(plan, arc, plan.index_1, plan.index_2)
        groups.append(TimingGroup(arc.pin, arc.related_pin, arc.timing_sense, arc.when,
                                  arc.sdf_cond, {t: tables[t] for t in TABLES}))
        # One group per sensitising state, none for the worst case: as the shipped library.
        power.append(PowerGroup(arc.pin, arc.related_pin, arc.when,
                                {t: tables[t] for t in POWER_TABLES}))
        deck, values, k = store.point(plan, arc, plan.index_1[mid_slew], plan.index_2[mid_load])
        caps.setdefault(arc.related_pin, []).append(input_capacitance(deck, values, plan.header, k))
    out_groups: list[TimingGroup] = []
    for out in plan.logic.outputs:
        for pin in plan.logic.inputs:
            pair = [g for g in groups if g.pin == out and g.related_pin == pin]
            out_groups.extend(pair)
            # As the shipped library does: unate pairs with several states also get a default.
            if len(pair) > 1 and pin_sense_of(pair) != "non_unate":
                out_groups.append(default_group(pair))
    capacitance = {pin: pin_capacitance(caps[pin]) for pin in plan.logic.inputs}
    runs = store.runs.get(id(plan), [])   # none for a cell with no arcs (a tie cell)
    leakage, cell_leakage = leakage_states(plan.logic.inputs, plan.leakage, plan.corner.vdd, plan.header)
    return CellModel(
        cell=plan.cell, flavour=plan.flavour, corner=plan.corner,
        name=cell_name(plan.cell, plan.flavour), area=plan.area,
        inputs=plan.logic.inputs, outputs=plan.logic.outputs,
        functions={o: function_string(plan.logic, o) for o in plan.logic.outputs},
        index_1=plan.index_1, index_2=plan.index_2, capacitance=capacitance, timing=out_groups,
        netlist_kind=plan.netlist_kind, decks=len(runs), grid_note=plan.grid_note,
        refined=plan.refined, ngspice_cpu=sum(r.cpu for r in runs),
        cached=sum(r.cached for r in runs), leakage=leakage, cell_leakage=cell_leakage,
        power=[g for o in plan.logic.outputs for g in power if g.pin == o], driver=plan.driver)
