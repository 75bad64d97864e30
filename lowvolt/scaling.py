"""Supply-scaling prediction of each cell's delay from the fitted devices, against Liberty.

The form: the output stage discharges (or charges) its load through the cell's own series stack
with every gate of the stack at the supply V, from a step input. With C constant,

    t(V) = C * integral_{V/2}^{V} dv / I_stack(V, v)

where I_stack is the current of k series devices (k from the netlist) whose top drain sits at
the output voltage v; the opposing network's off current is subtracted. A cell whose related pin
does not gate its output stage (BUFx8) counts as two stages of equal share, the first a single
device of the other polarity. The prediction at a supply V scales the nominal table:

    t_pred(V, slew, load) = r(V) * t_nom(slew_min, load) + (t_nom(slew, load) - t_nom(slew_min, load))
    r(V) = t(V) / t(V_nom)

i.e. the intrinsic part scales with r and the part the input slew adds stays in absolute time.
The device current is Eq. (1) with the fit of the target supply corner when V lies inside that
fit's domain (V <= VT0 - 50 mV of the on device); otherwise (the nominal supply, and supplies
above threshold) it is the ngspice sweep itself, interpolated in log current. Body bias is
ignored: the sweeps show none (reports/devicefit.md).
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import liberty
from .corners import Corner
from .devicefit import Fit
from .devsweep import Sweep, sizes
from .kit import Kit
from .files import write_atomic

DELAY_TABLES = ("cell_rise", "cell_fall")
N_INTEGRAL = 24


@dataclass(frozen=True)
class DeviceIV:
    """I(VGS, VDS) per fin of one device at one process: Eq. (1) inside its fitted domain,
    else the sweep."""
    fit: Fit | None
    vgs_max: float
    table: RegularGridInterpolator

    def __call__(self, vgs: float, vds: float) -> float:
        if vds <= 0:
            return 0.0
        if self.fit is not None and vgs <= self.vgs_max + 1e-9:
            return float(self.fit.current(vgs, vds))
        g = min(max(vgs, 0.0), self.table.grid[0][-1])
        d = min(max(vds, self.table.grid[1][0]), self.table.grid[1][-1])
        lin = float(np.exp(self.table((g, d))))
        # Below the sweep's smallest VDS the (1 - exp(-VDS/V_TH)) shape is exact enough.
        return lin * (1 - math.exp(-vds / 0.02585)) / (1 - math.exp(-d / 0.02585))


def table_iv(sw: Sweep, fit: Fit | None = None, vgs_max: float = -1.0) -> DeviceIV:
    b0 = int(np.argmin(abs(sw.vbs)))
    interp = RegularGridInterpolator((sw.vgs, sw.vds), np.log(sw.current[b0].T / sw.key.nfin))
    return DeviceIV(fit, vgs_max, interp)


def stack_current(dev: DeviceIV, k: int, vg: float, vout: float) -> float:
    """Current of k identical series devices, gates at vg, bottom source at 0, top drain at vout."""
    if vout <= 0:
        return 0.0
    if k == 1:
        return dev(vg, vout)

    def top_vds(i: float) -> float:
        # Walk up the stack: each device's VDS carrying current i, its source where the last ended.
        s = 0.0
        for _ in range(k):
            vgs = vg - s
            room = vout - s
            if room <= 1e-12 or dev(vgs, room) < i:
                return math.inf
            s += brentq(lambda v: dev(vgs, v) - i, 1e-13, room, xtol=1e-12)
        return s

    hi = dev(vg, vout)
    return brentq(lambda i: top_vds(i) - vout, hi * 1e-6, hi * (1 - 1e-12), xtol=hi * 1e-10)


def stage_time(on: DeviceIV, off: DeviceIV, k: int, v: float) -> float:
    """integral_{V/2}^{V} dv / (I_stack - I_off) in V/A (C left out: it cancels in the ratio)."""
    xs = np.linspace(v / 2, v, N_INTEGRAL + 1)
    # v is the voltage across the discharging stack; the opposing off device sees V - v.
    f = [1.0 / (stack_current(on, k, v, x) - off(0.0, v - x)) for x in xs]
    return float(np.trapezoid(f, xs))


@dataclass(frozen=True)
class Stage:
    kind: str     # "n" pulls down (output falls), "p" pulls up
    depth: int


def output_stages(kit: Kit, cell: str, flavour: str, output: str, related: str,
                  out_rise: bool) -> list[Stage]:
    """The series depth of the network that moves the output, and a first stage if the
    related pin does not gate the output stage."""
    devs = sizes(kit, cell, flavour)
    kind = "p" if out_rise else "n"
    rail = "VDD" if out_rise else "VSS"
    mine = [d for d in devs if d.kind == kind]
    # Shortest path from the output to the rail through this network (breadth first).
    depth, frontier, seen = 0, {output}, {output}
    found = None
    while frontier and found is None and depth < 8:
        depth += 1
        nxt = set()
        for d in mine:
            for a, b in ((d.drain, d.source), (d.source, d.drain)):
                if a in frontier and b not in seen:
                    if b == rail:
                        found = depth
                    nxt.add(b)
        seen |= nxt
        frontier = nxt
    if found is None:
        raise ValueError(f"{cell}_{flavour}: no {kind} path from {output} to {rail}")
    stages = [Stage(kind, found)]
    # The output stage: this network's devices between the output and the rail.
    stage_gates = {d.gate for d in mine if {d.drain, d.source} <= seen | {rail}}
    if related not in stage_gates:
        stages.insert(0, Stage("n" if kind == "p" else "p", 1))
    return stages


def cell_ratio(stages: list[Stage], ivs_v: dict[str, DeviceIV], ivs_nom: dict[str, DeviceIV],
               v: float, v_nom: float) -> float:
    """r(V) = t(V)/t(V_nom), the stages' times summed with equal shares at nominal."""
    r = 0.0
    for st in stages:
        other = "p" if st.kind == "n" else "n"
        t_v = stage_time(ivs_v[st.kind], ivs_v[other], st.depth, v)
        t_n = stage_time(ivs_nom[st.kind], ivs_nom[other], st.depth, v_nom)
        r += t_v / t_n / len(stages)
    return r


# --- against Liberty -------------------------------------------------------------------------

@dataclass
class Row:
    cell: str
    flavour: str
    corner: str
    supply: float
    table: str
    points: int
    median: float
    worst: float
    ratio: float
    source: str          # "Eq.1" or "sweep" for the target supply's devices


def lib_path(lib_dir: Path, corner: str, cell: str, flavour: str) -> Path:
    return Path(lib_dir) / corner / f"{cell}_ASAP7_75t_{flavour}.lib"


def _interp(model, table: str, group_key, i1, i2) -> np.ndarray:
    tg = next(t for t in model.timing if (t.pin, t.related_pin, t.when) == group_key)
    f = RegularGridInterpolator((model.index_1, model.index_2), tg.tables[table],
                                bounds_error=False, fill_value=None)
    g1, g2 = np.meshgrid(i1, i2, indexing="ij")
    return f(np.stack([g1, g2], -1))


@dataclass
class Prediction:
    """Predicted cell_rise / cell_fall of one cell at one corner, on the target library's grid
    (library time unit), one entry per timing group as (pin, related_pin, when)."""
    cell: str
    flavour: str
    nominal: str
    corner: str
    index_1: list[float]
    index_2: list[float]
    groups: list[dict]

    def write(self, folder: Path) -> Path:
        path = Path(folder) / self.corner / f"{self.cell}_ASAP7_75t_{self.flavour}.json"
        write_atomic(path, json.dumps(asdict(self), indent=1) + "\n")
        return path


def read_prediction(folder: Path, corner: str, cell: str, flavour: str) -> Prediction | None:
    """The prediction `lowvolt fit --lib-dir` wrote, or None where it has not been made."""
    path = Path(folder) / corner / f"{cell}_ASAP7_75t_{flavour}.json"
    return Prediction(**json.loads(path.read_text())) if path.exists() else None


def compare_cell(kit: Kit, cell: str, flavour: str, nominal: Corner, target: Corner,
                 lib_dir: Path, ivs_nom: dict[str, DeviceIV], ivs_v: dict[str, DeviceIV],
                 source: str) -> tuple[list[Row], Prediction]:
    paths = [lib_path(lib_dir, c.name, cell, flavour) for c in (nominal, target)]
    for p in paths:
        if not p.exists():
            raise FileNotFoundError(f"no Liberty {p}")
    nom, tgt = (liberty.read(p).cells[0] for p in paths)
    rows = []
    predicted = {(t.pin, t.related_pin, t.when): {} for t in tgt.timing}
    for table in DELAY_TABLES:
        errs, ratios = [], []
        for tg in tgt.timing:
            key = (tg.pin, tg.related_pin, tg.when)
            out_rise = table == "cell_rise"
            stages = output_stages(kit, cell, flavour, tg.pin, tg.related_pin, out_rise)
            r = cell_ratio(stages, ivs_v, ivs_nom, target.vdd, nominal.vdd)
            t_nom = _interp(nom, table, key, tgt.index_1, tgt.index_2)
            t_nom_min = _interp(nom, table, key, [nom.index_1[0]], tgt.index_2)
            pred = r * t_nom_min + (t_nom - t_nom_min)
            predicted[key][table] = pred.tolist()
            meas = tg.tables[table]
            errs.append((pred / meas - 1).ravel())
            ratios.append(r)
        e = np.abs(np.concatenate(errs))
        rows.append(Row(cell, flavour, target.name, target.vdd, table, len(e), float(np.median(e)),
                        float(np.max(e)), float(np.mean(ratios)), source))
    groups = [dict(pin=k[0], related_pin=k[1], when=k[2], **v) for k, v in predicted.items()]
    return rows, Prediction(cell, flavour, nominal.name, target.name, tgt.index_1.tolist(),
                            tgt.index_2.tolist(), groups)


def scaling_report(rows: list[Row], path: Path, missing: list[str]) -> Path:
    lines = ["# Supply-scaling prediction of cell delay from the fitted devices", "",
             "Generated by `lowvolt fit --lib-dir`. Form (lowvolt/scaling.py): "
             "t(V) = C * integral_{V/2}^{V} dv / (I_stack(V, v) - I_off(V - v)) for a step input, "
             "I_stack the current of the cell's own series stack (depth from the netlist) with "
             "every gate at V; r(V) = t(V)/t(V_nom); predicted table = r(V) x (nominal table at "
             "the smallest slew) + (the part the input slew adds at nominal, unscaled), at the "
             "target library's own index points (nominal table interpolated bilinearly). "
             "Devices: Eq. (1) with the target corner's fit where V <= VT0 - 50 mV, else the "
             "ngspice sweep. Error = predicted / measured - 1 over cell_rise and cell_fall.", ""]
    if not rows:
        lines.append("No target library found: nothing compared.")
    else:
        lines += ["## Summary per supply x flavour", "",
                  "| supply (V) | flavour | cell x corner x table rows | median of medians % | worst % |",
                  "|---|---|---|---|---|"]
        for (v, fl) in sorted({(r.supply, r.flavour) for r in rows}, reverse=True):
            these = [r for r in rows if (r.supply, r.flavour) == (v, fl)]
            lines.append(f"| {v:g} | {fl} | {len(these)} | "
                         f"{100 * float(np.median([r.median for r in these])):.2f} | "
                         f"{100 * max(r.worst for r in these):.2f} |")
        lines += ["", "Goal: median <= 15 % at 350 mV and 150 mV.", "",
                  "## Per cell x flavour x corner x table", "",
                  "| cell | F | corner | table | points | median % | worst % | r(V) | devices |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            lines.append(f"| {r.cell} | {r.flavour} | {r.corner} | {r.table} | {r.points} | "
                         f"{100 * r.median:.2f} | {100 * r.worst:.2f} | {r.ratio:.4g} | {r.source} |")
    if missing:
        lines += ["", "## Not compared (no Liberty)", ""] + [f"- {m}" for m in missing]
    write_atomic(path, "\n".join(lines) + "\n")
    return path
