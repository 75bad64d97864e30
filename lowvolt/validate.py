"""The independent check of a written Liberty, whatever wrote it: its tables played back against
direct ngspice runs of the kit's pristine netlists, on grid and off grid; its timing_sense and
function against simulation; its pin capacitance against a direct measurement; and, at the
kit's corners, the shipped tables for information."""
from __future__ import annotations

import hashlib
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty
from .characterize import (ArcJob, CellModel, TimingGroup, cap_reference, plan_cell, run_arc_job,
                           store_levels)
from .compare import compare_cells, when_key
from .corners import Corner, kit_corners
from .decks import logic_deck
from .kit import Kit
from .logic import side_states
from .measure import edge_tables, input_capacitance
from .reference import TABLES
from .simulate import Simulator, run_all

TOLERANCE = 0.05   # issue 3: worst error against direct runs at unseen points


@dataclass
class Check:
    lib: str
    cell: str
    arc: str
    table: str
    point: str
    ours: float
    direct: float
    tol: float

    @property
    def corner(self) -> str:
        # Every library read back names its corner (liberty.read refuses one that does not).
        return liberty.CORNER_IN_NAME.search(self.lib).group(0)

    @property
    def error(self) -> float:
        if self.direct == 0:
            return 0.0 if self.ours == 0 else float("inf")
        return self.ours / self.direct - 1.0

    @property
    def ok(self) -> bool:
        return abs(self.error) <= self.tol

    def line(self) -> str:
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.cell} {self.arc} {self.table} at {self.point}: "
                f"liberty {self.ours:.6g}, direct {self.direct:.6g}, error {self.error:+.2%} "
                f"(tolerance {self.tol:.0%})")


def interpolate(index_1: np.ndarray, index_2: np.ndarray, values: np.ndarray,
                x: float, y: float) -> float:
    """Bilinear in the index values, extrapolating from the end segments, as OpenSTA does."""
    def seg(axis, v):
        i = int(np.clip(np.searchsorted(axis, v) - 1, 0, len(axis) - 2))
        return i, (v - axis[i]) / (axis[i + 1] - axis[i])
    i, fx = seg(index_1, x)
    j, fy = seg(index_2, y)
    v = values
    return float((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                 + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])


def _state_of(group: TimingGroup, states):
    """The side states a timing group stands for: its `when`, or all of them without one."""
    if group.when:
        key = when_key(group.when)
        return [s for s in states if frozenset(s.state) == key]
    return list(states)


def _corner_for(lib: liberty.Library, kit: Kit) -> Corner:
    for c in kit_corners(kit):
        if c == lib.corner:
            return c
    return lib.corner


def _points(cell: CellModel, rng: np.random.Generator, n: int):
    """n off-grid (slew, loads) decks inside the grid, log-uniform, and one on-grid slew row
    with all loads."""
    lo1, hi1 = np.log(cell.index_1[0]), np.log(cell.index_1[-1])
    lo2, hi2 = np.log(cell.index_2[0]), np.log(cell.index_2[-1])
    decks = []
    for _ in range(n):
        slew = float(np.exp(rng.uniform(lo1, hi1)))
        loads = tuple(sorted(float(np.exp(rng.uniform(lo2, hi2))) for _ in range(2)))
        decks.append(("off-grid", slew, loads))
    # The on-grid row is the one pin capacitance is stated at.
    decks.append(("on-grid", float(cell.index_1[cap_reference(cell.index_1, cell.index_2)[0]]),
                   tuple(float(c) for c in cell.index_2)))
    return decks


def validate(kit: Kit, paths: list[Path], build: Path, points: int = 3, seed: int = 1,
             jobs: int | None = None, netlist: str = "pex", tol: float = TOLERANCE,
             progress: bool = True) -> tuple[list[Check], list[str]]:
    sim = Simulator(build, kit.osdi)
    checks: list[Check] = []
    info: list[str] = []
    work = []   # (lib, cell, group_key, state, kind, slew, loads, job)
    plans = {}
    for path in paths:
        lib = liberty.read(path)
        corner = _corner_for(lib, kit)
        # Each library's points come from the seed and its own name, not from what else is
        # validated in the same call: one corner validated alone checks (and caches) the same
        # points as in a run over all of them.
        rng = np.random.default_rng([seed, int(hashlib.sha256(lib.name.encode()).hexdigest()[:12], 16)])
        for cell in lib.cells:
            # The pristine netlist, decked with the Liberty's own thresholds, units and driver
            # waveform (linear ramps where it has none).
            plan = plan_cell(kit, cell.cell, cell.flavour, corner, netlist, header=lib.header,
                             driver=cell.driver)
            plans[(lib.name, cell.name)] = (lib, cell, plan)
            checks += _function_checks(lib, cell, plan)
            pairs = {(g.related_pin, g.pin) for g in cell.timing}
            for rp, out in sorted(pairs):
                states = side_states(plan.logic, rp, out)
                for kind, slew, loads in _points(cell, rng, points):
                    for s in states:
                        arc = next(a for a in plan.arcs if a.related_pin == rp and a.pin == out
                                   and a.side == s)
                        job = ArcJob(plan, arc, slew, kit.model_card(corner.process), kit.osdi, loads)
                        work.append((lib.name, cell.name, rp, out, s, kind, slew, loads, job))
    def dc(p):
        deck = logic_deck(p[2].logic, p[2].net, p[2].corner, kit.model_card(p[2].corner.process), kit.osdi)
        return deck, sim.run(deck)
    sense_runs = run_all(list(plans.values()), dc, jobs, progress=False)
    for (lib, cell, plan), (deck, res) in zip(plans.values(), sense_runs):
        store_levels(plan, deck, res.values)
        checks += _sense_checks(lib, cell, plan, res.values)
    done = run_all([w[-1] for w in work], lambda j: run_arc_job(sim, j), jobs, progress)
    direct: dict = {}
    caps: dict = {}
    for w, (deck, res) in zip(work, done):
        libname, cellname, rp, out, s, kind, slew, loads, job = w
        lib, cell, plan = plans[(libname, cellname)]
        tables = edge_tables([(deck, res.values)], lib.header)
        direct[(libname, cellname, rp, out, s, kind, slew, loads)] = tables
        if kind == "on-grid":
            caps.setdefault((libname, cellname, rp), []).append(input_capacitance(
                deck, res.values, lib.header, cap_reference(cell.index_1, cell.index_2)[1]))
    for (libname, cellname), (lib, cell, plan) in plans.items():
        for g in cell.timing:
            states = _state_of(g, side_states(plan.logic, g.related_pin, g.pin))
            arc = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
            if not states:
                checks.append(Check(lib.name, cell.name, arc, "when", g.when or "-", 0.0, 1.0, tol))
                continue
            keys = [k for k in direct if k[:4] == (libname, cellname, g.related_pin, g.pin) and k[4] in states]
            by_point: dict = {}
            for k in keys:
                by_point.setdefault(k[5:], []).append(direct[k])
            for (kind, slew, loads), runs in by_point.items():
                for t in TABLES:
                    for j, load in enumerate(loads):
                        vals = [r[t][0, j] for r in runs]
                        ours = interpolate(cell.index_1, cell.index_2, g.tables[t], slew, load)
                        # A group standing for several states must lie within their envelope.
                        ref = min(vals, key=lambda v: abs(v - ours)) if not (min(vals) <= ours <= max(vals)) else ours
                        checks.append(Check(lib.name, cell.name, arc, t,
                                            f"{kind} slew {slew:.4g}, load {load:.4g}", ours, ref, tol))
        for pin, (cap, rise, fall) in cell.capacitance.items():
            meas = caps.get((libname, cellname, pin))
            if not meas:
                continue
            d_rise = float(np.median([r for r, _ in meas]))
            d_fall = float(np.median([f for _, f in meas]))
            checks.append(Check(lib.name, cell.name, pin, "rise_capacitance", "median over runs", rise, d_rise, tol))
            checks.append(Check(lib.name, cell.name, pin, "fall_capacitance", "median over runs", fall, d_fall, tol))
            lo, hi = min(d_rise, d_fall), max(d_rise, d_fall)
            checks.append(Check(lib.name, cell.name, pin, "capacitance", "within rise..fall",
                                cap, cap if lo * (1 - tol) <= cap <= hi * (1 + tol) else hi, tol))
        if lib.corner in kit_corners(kit):
            pts, _ = compare_cells(kit, liberty.Library(lib.name, lib.header, lib.corner, [cell]), "ours")
            errs = [abs(p.error) for p in pts if p.table in TABLES]
            if errs:
                info.append(f"{cell.name} {lib.corner.name}: against the shipped tables median "
                            f"{np.median(errs):.1%}, worst {max(errs):.1%} ({len(errs)} values)")
    return checks, info


def _function_checks(lib, cell: CellModel, plan) -> list[Check]:
    out = []
    for o in plan.logic.outputs:
        expr = cell.functions.get(o)
        bad = 0
        for vec in itertools.product((0, 1), repeat=len(plan.logic.inputs)):
            values = dict(zip(plan.logic.inputs, vec))
            if expr is None or _eval(expr, values) != plan.logic.truth[o][vec]:
                bad += 1
        out.append(Check(lib.name, cell.name, o, "function", expr or "(none)", float(bad), 0.0, 0.0))
    return out


def _eval(expr: str, values: dict) -> int:
    py = re.sub(r"!", " not ", expr).replace("*", " and ").replace("&", " and ") \
        .replace("+", " or ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, dict(values))))


def _sense_checks(lib, cell: CellModel, plan, values: dict) -> list[Check]:
    """timing_sense from simulation: the output's DC value on both sides of the input edge."""
    vdd = plan.corner.vdd
    vectors = list(itertools.product((0, 1), repeat=len(plan.logic.inputs)))
    out = []
    for g in cell.timing:
        states = _state_of(g, side_states(plan.logic, g.related_pin, g.pin))
        senses = set()
        for s in states:
            st = dict(s.state)
            lo = vectors.index(tuple({**st, g.related_pin: 0}[p] for p in plan.logic.inputs))
            hi = vectors.index(tuple({**st, g.related_pin: 1}[p] for p in plan.logic.inputs))
            rise = values[f"r{hi}_{g.pin}"] - values[f"r{lo}_{g.pin}"]
            if abs(rise) > 0.5 * vdd:
                senses.add("positive_unate" if rise > 0 else "negative_unate")
        sim = senses.pop() if len(senses) == 1 else ("non_unate" if senses else "none")
        arc = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
        out.append(Check(lib.name, cell.name, arc, "timing_sense",
                         f"liberty {g.timing_sense}, simulated {sim}",
                         0.0 if sim == g.timing_sense else 1.0, 0.0, 0.0))
    return out
