"""The supply-scaling prediction (scaling.py) against measured Liberty tables: the devices per
corner, the stage models of every arc (computed once per stage and supply, on a process pool),
and the error per cell x flavour x corner x table."""
from __future__ import annotations

import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty
from .corners import Corner
from .devsweep import DeviceKey
from .kit import Kit
from .logic import derive, side_states
from .netlist import cell_transistors
from .predicted import PredictedTables
from .driver import Driver, linear
from .ramp import LINEAR, Shape, path_table, stage_shape
from .scaling import ArcModel, predict
from .stack import DeviceIV, table_iv
from .stages import Stage, arc_stages

DELAY_TABLES = ("cell_rise", "cell_fall")
# A measured delay smaller than this share of the predicted step-input delay is "near zero"
# (a slow input and a small load: the delay crosses zero). Its relative error means nothing;
# it is reported against the step-input delay instead.
NEAR_ZERO = 0.1
BATCH = 12           # stage models per worker task


def corner_devices(run, corner: Corner, flavour: str) -> tuple[dict[str, DeviceIV], str]:
    """n and p devices at a corner: Eq. (1) with the corner's own fit where the supply lies in
    its domain (VDD <= VT0 - 50 mV), else the ngspice sweep. Also says which was used."""
    fits = {(cf.corner, cf.flavour, cf.kind): cf for cf in run.corner_fits}
    devs, used = {}, set()
    for k in "np":
        sw = run.sweeps[DeviceKey(corner.process, corner.temperature, flavour, k)]
        cf = fits.get((corner.name, flavour, k))
        inside = cf is not None and corner.vdd <= cf.domain.vgs_max + 1e-9
        devs[k] = table_iv(sw, cf.fit if inside else None, cf.domain.vgs_max if inside else -1.0)
        used.add("Eq.1" if inside else "sweep")
    return devs, "+".join(sorted(used))


def stage_model(devs: dict[str, DeviceIV], stage: Stage, vdd: float, full: bool,
                edge=LINEAR) -> Shape:
    """The stage's step delay (and, if full, its response to the input edge of this shape)
    from the devices at vdd."""
    other = "p" if stage.kind == "n" else "n"
    # A step input needs only the off and fully-on rows of the path tables.
    kw = {} if full else {"n_gate": 2}
    pull = path_table(devs[stage.kind], [d.nfin for d in stage.pull],
                      [d.switching for d in stage.pull], vdd, **kw)
    opp = (path_table(devs[other], [d.nfin for d in stage.oppose],
                      [d.switching for d in stage.oppose], vdd, **kw) if stage.oppose else None)
    try:
        return stage_shape(pull, opp, vdd, full, edge)
    except RuntimeError as e:
        raise RuntimeError(f"stage {stage.node} ({stage.kind}, {stage.pull}) at {vdd} V: {e}") from e


def _batch(jobs: list[tuple]) -> list[Shape]:
    """Stage models sharing one corner's devices: their inverse tables are built once."""
    return [stage_model(*j) for j in jobs]


def _key(stage: Stage) -> tuple:
    return stage.kind, stage.pull, stage.oppose


class ShapeBook:
    """Stage models keyed by (corner, flavour, stage), computed in batches on a process pool."""

    def __init__(self, jobs: int):
        self.jobs = jobs
        self.shapes: dict[tuple, Shape] = {}

    def fill(self, wanted: dict[tuple, tuple]) -> None:
        todo = {k: v for k, v in wanted.items() if k not in self.shapes}
        # A step-only model is superseded by a full one of the same stage.
        todo = {k: v for k, v in todo.items()
                if not (k[-1] is False and (k[:-1] + (True,) in self.shapes
                                            or k[:-1] + (True,) in todo))}
        if not todo:
            return
        keys = sorted(todo, key=lambda k: (k[0], k[1]))
        # Batches of one corner x flavour each, so that a worker builds its devices' inverse
        # tables once per batch.
        batches, cur = [], []
        for k in keys:
            if cur and (k[:2] != cur[-1][:2] or len(cur) >= BATCH):
                batches.append(cur)
                cur = []
            cur.append(k)
        batches.append(cur)
        work = [[todo[k] for k in b] for b in batches]
        if self.jobs > 1 and len(work) > 1:
            with ProcessPoolExecutor(max_workers=self.jobs) as pool:
                done = [m for ms in pool.map(_batch, work) for m in ms]
        else:
            done = [m for w in work for m in _batch(w)]
        keys = [k for b in batches for k in b]
        self.shapes.update(zip(keys, done))

    def get(self, corner: str, flavour: str, stage: Stage, full: bool) -> Shape:
        k = (corner, flavour, _key(stage))
        return self.shapes.get(k + (True,)) or self.shapes[k + (full,)]


def state_of(cell_logic, related: str, output: str, when: str | None) -> tuple | None:
    """The side-input state of a timing group: parsed from `when`, or the single sensitising
    state when the group has none. None for the unconditional group of a pin pair with several
    states: our writer makes it the pointwise worst of the others, so it is no arc of its own."""
    if when:
        lits = [t.strip() for t in when.strip("() ").split("*")]
        vals = {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in lits}
        return tuple((p, vals[p]) for p in cell_logic.inputs if p != related)
    states = side_states(cell_logic, related, output)
    return states[0].state if len(states) == 1 else None


@dataclass
class Row:
    cell: str
    flavour: str
    corner: str
    supply: float
    table: str
    points: int
    median: float            # |pred/meas - 1| over the points not near zero
    worst: float
    near_zero: int           # points whose |measured| < NEAR_ZERO x predicted step delay
    near_zero_worst: float   # their |pred - meas| / predicted step delay
    # over all points: |pred - meas| / max(|meas|, predicted step delay), the relative error
    # that stays meaningful where the delay crosses zero
    floor_median: float
    floor_worst: float
    similarity_median: float  # the same median with time similarity alone (no ramp model)
    worst_at: str            # where the worst relative error lies, and its values
    ratio: float             # r of the input-driven stage, mean over the arcs
    source: str              # "Eq.1" or "sweep": the target supply's devices


def lib_path(lib_dirs, corner: str, cell: str, flavour: str) -> Path:
    """The first of the directories holding <corner>/<CELL>_ASAP7_75t_<F>.lib."""
    dirs = [Path(d) for d in ([lib_dirs] if isinstance(lib_dirs, (str, Path)) else lib_dirs)]
    for d in dirs:
        p = d / corner / f"{cell}_ASAP7_75t_{flavour}.lib"
        if p.exists():
            return p
    raise FileNotFoundError(f"no Liberty {corner}/{cell}_ASAP7_75t_{flavour}.lib under "
                            f"{', '.join(str(d) for d in dirs)}")


@dataclass
class CellPair:
    cell: str
    flavour: str
    nominal: Corner
    target: Corner
    nom: object              # liberty.Library of the nominal corner
    tgt: object
    arcs: list               # (timing group, table name, stages)


def load_pair(kit: Kit, cell: str, flavour: str, nominal: Corner, target: Corner,
              lib_dirs) -> CellPair:
    nom, tgt = (liberty.read(lib_path(lib_dirs, c.name, cell, flavour))
                for c in (nominal, target))
    ports, fets = cell_transistors(kit, cell, flavour)
    logic = derive(ports, fets, cell)
    arcs = []
    for tg in tgt.cells[0].timing:
        state = state_of(logic, tg.related_pin, tg.pin, tg.when)
        if state is None:
            continue
        for table in DELAY_TABLES:
            arcs.append((tg, table, arc_stages(kit, cell, flavour, tg.pin, tg.related_pin, state,
                                               table == "cell_rise")))
    return CellPair(cell, flavour, nominal, target, nom, tgt, arcs)


def driver_of(lib) -> Driver:
    """The input waveform a library's tables hold for (linear ramps where it names none)."""
    return lib.cells[0].driver or linear(lib.header)


def edge_shape(driver: Driver, input_rise: bool) -> tuple[tuple, tuple]:
    """The input edge as the stage model takes it: (time / its whole duration, share done)."""
    w = driver.waveform(input_rise)
    t = w.normalised(w.index_1[0])
    return tuple(float(x) for x in t / t[-1]), tuple(float(x) for x in w.index_2)


def edge_per_slew(lib, input_rise: bool) -> float:
    """The input edge's whole duration per unit index slew (1/0.8 for a 10-90 % ramp)."""
    w = driver_of(lib).waveform(input_rise)
    return float(w.normalised(w.index_1[0])[-1]) / lib.header.slew_derate_from_library


def wanted_shapes(pair: CellPair, devs: dict[str, dict]) -> dict[tuple, tuple]:
    out = {}
    for _, _, stages in pair.arcs:
        for i, st in enumerate(stages):
            for c, lib in ((pair.nominal, pair.nom), (pair.target, pair.tgt)):
                full = i == 0
                # the first stage's pulling path is switched by the input: an n path by its rise
                edge = edge_shape(driver_of(lib), st.kind == "n") if full else LINEAR
                out[(c.name, pair.flavour, _key(st), full)] = (devs[c.name], st, c.vdd, full, edge)
    return out


def compare_pair(pair: CellPair, book: ShapeBook, source: str) -> tuple[list[Row], PredictedTables]:
    """The rows of one cell x corner, and its predicted tables (for the datasheet)."""
    nom_cell, tgt_cell = pair.nom.cells[0], pair.tgt.cells[0]
    predicted: dict[tuple, dict] = {}
    h = pair.tgt.header
    for lib in (pair.nom, pair.tgt):
        if lib.header.input_threshold_pct_rise != 50 or lib.header.output_threshold_pct_rise != 50:
            raise ValueError(f"{lib.name}: the ramp model measures delay at 50 % in and out")
    beta_to_table = h.cap_scale / h.time_scale
    rows = []
    for table in DELAY_TABLES:
        rel, near, step_rel, ratios, sim = [], [], [], [], []
        worst = (-1.0, "")
        for tg, tname, stages in pair.arcs:
            if tname != table:
                continue
            ng = next(t for t in nom_cell.timing
                      if (t.pin, t.related_pin, t.when) == (tg.pin, tg.related_pin, tg.when))
            arc = ArcModel(tuple(book.get(pair.nominal.name, pair.flavour, st, i == 0)
                                 for i, st in enumerate(stages)),
                           tuple(book.get(pair.target.name, pair.flavour, st, i == 0)
                                 for i, st in enumerate(stages)))
            out_rise = table == "cell_rise"
            input_rise = out_rise == (tg.timing_sense != "negative_unate")
            args = (arc, nom_cell.index_1, nom_cell.index_2, ng.tables[table],
                    tgt_cell.index_1, tgt_cell.index_2,
                    (edge_per_slew(pair.nom, input_rise), edge_per_slew(pair.tgt, input_rise)),
                    beta_to_table)
            p = predict(*args)
            predicted.setdefault((tg.pin, tg.related_pin, tg.when), {})[table] = p.values.tolist()
            meas = tg.tables[table]
            small = np.abs(meas) < NEAR_ZERO * p.step
            err = np.where(small, -1.0, np.abs(p.values / meas - 1))
            k = np.unravel_index(np.argmax(err), err.shape)
            if err[k] > worst[0]:
                worst = (float(err[k]), f"{tg.related_pin}->{tg.pin}"
                         + (f" {tg.when}" if tg.when else "")
                         + f" at slew {tgt_cell.index_1[k[0]]:.4g}, load {tgt_cell.index_2[k[1]]:.4g}:"
                         f" measured {meas[k]:.4g}, predicted {p.values[k]:.4g}")
            rel.append(np.abs(p.values / meas - 1)[~small])
            sim.append(np.abs(predict(*args, shape_correction=False).values / meas - 1)[~small])
            near.append((np.abs(p.values - meas) / p.step)[small])
            step_rel.append((np.abs(p.values - meas) / np.maximum(np.abs(meas), p.step)).ravel())
            ratios.append(arc.ratios[0])
        e, nz, st = (np.concatenate(x) for x in (rel, near, step_rel))
        rows.append(Row(pair.cell, pair.flavour, pair.target.name, pair.target.vdd, table,
                        len(e) + len(nz), float(np.median(e)), float(np.max(e)), len(nz),
                        float(np.max(nz)) if len(nz) else 0.0, float(np.median(st)),
                        float(np.max(st)), float(np.median(np.concatenate(sim))), worst[1],
                        float(np.mean(ratios)), source))
    groups = [dict(pin=k[0], related_pin=k[1], when=k[2], **v) for k, v in predicted.items()]
    return rows, PredictedTables(pair.cell, pair.flavour, pair.nominal.name, pair.target.name,
                                 [float(x) for x in tgt_cell.index_1],
                                 [float(x) for x in tgt_cell.index_2], groups)


def compare(kit: Kit, run, pairs_wanted: list[tuple[str, str, Corner, Corner]], lib_dirs,
            jobs: int = 3, book: ShapeBook | None = None,
            predicted: Path | None = None) -> tuple[list[Row], list[str], float]:
    """Rows for every (cell, flavour, nominal, target) whose two libraries exist; the missing
    ones listed; and the seconds the comparison took (devices, models, tables). The predicted
    tables go under `predicted` if given (the datasheet draws them)."""
    t_start = time.perf_counter()
    pairs, missing, sources, devs = [], [], {}, {}
    for cell, flavour, nominal, target in pairs_wanted:
        try:
            pair = load_pair(kit, cell, flavour, nominal, target, lib_dirs)
        except FileNotFoundError as e:
            missing.append(str(e))
            continue
        for c in (nominal, target):
            if (c.name, flavour) not in sources:
                devs[(c.name, flavour)], sources[(c.name, flavour)] = corner_devices(run, c, flavour)
        pairs.append(pair)
    book = book or ShapeBook(jobs)
    wanted = {}
    for pair in pairs:
        d = {c.name: devs[(c.name, pair.flavour)] for c in (pair.nominal, pair.target)}
        wanted.update(wanted_shapes(pair, d))
    book.fill(wanted)
    rows = []
    for pair in pairs:
        these, tables = compare_pair(pair, book, sources[(pair.target.name, pair.flavour)])
        rows += these
        if predicted is not None:
            tables.write(predicted)
    return rows, missing, time.perf_counter() - t_start
