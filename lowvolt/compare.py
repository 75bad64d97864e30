"""Our Liberty against the shipped tables, value by value at the same index points."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import liberty
from .corners import parse_corner
from .figures import stamp
from .files import write_atomic
from .kit import Kit, KitError, vt_name
from .reference import POWER_TABLES, TABLES, read_cell, read_cell_power

LEAKAGE = "leakage_power"
# rise_power + fall_power at one grid point: what STA charges per output cycle (OpenSTA averages
# the two and adds the groups of every pg pin); ours against the shipped VDD plus VSS groups
CYCLE = "cycle_energy"
POWER = (LEAKAGE, *POWER_TABLES, CYCLE)


def when_key(when: str | None) -> frozenset:
    """A `when` string as a set of (pin, value), so "(A * !B)" and "!B & A" compare equal."""
    if not when:
        return frozenset()
    lits = re.findall(r"(!|~)?\s*([A-Za-z_]\w*)", when)
    return frozenset((name, 0 if neg else 1) for neg, name in lits)


@dataclass
class Point:
    label: str
    corner: str
    flavour: str
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    ours: float
    shipped: float

    @property
    def error(self) -> float:
        return self.ours / self.shipped - 1.0


def compare_cells(kit: Kit, lib: liberty.Library, label: str,
                  counts: list | None = None) -> tuple[list[Point], list[str]]:
    """Every table value we wrote that has a shipped counterpart; and every group, table, pin
    or leakage state of ours that has none (it is in no median: the caller counts and lists
    them)."""
    points, unmatched = [], []
    for cell in lib.cells:
        ref = read_cell(kit, cell.cell, cell.flavour, lib.corner.process)
        if counts is not None:
            counts.append(dict(label=label, corner=lib.corner.name, cell=cell.name,
                               ours=len(cell.timing), shipped=len(ref.arcs)))
        by_key = {(a.pin, a.related_pin, when_key(a.when)): a for a in ref.arcs}
        for g in cell.timing:
            arc = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
            r = by_key.get((g.pin, g.related_pin, when_key(g.when)))
            if r is None:
                unmatched.append(f"{cell.name} {arc}")
                continue
            for t in TABLES:
                if t not in r.tables or t not in g.tables:
                    unmatched.append(f"{cell.name} {arc} {t}")
                    continue
                i1, i2, ref_vals = r.tables[t]
                if not (np.allclose(i1, cell.index_1) and np.allclose(i2, cell.index_2)):
                    raise KitError(f"{cell.name} {arc} {t}: our index grid differs from the shipped one")
                for i, s in enumerate(i1):
                    for j, c in enumerate(i2):
                        points.append(Point(label, lib.corner.name, cell.flavour, cell.cell, arc, t,
                                            float(s), float(c), float(g.tables[t][i, j]),
                                            float(ref_vals[i, j])))
        if cell.power or cell.leakage:
            power_points(kit, lib, cell, label, points, unmatched)
        for pin, (cap, rise, fall) in cell.capacitance.items():
            rc = ref.capacitance.get(pin)
            if rc is None:
                unmatched.append(f"{cell.name} pin {pin} capacitance")
                continue
            for t, ours, theirs in (("capacitance", cap, rc[0]), ("rise_capacitance", rise, rc[1]),
                                    ("fall_capacitance", fall, rc[2])):
                points.append(Point(label, lib.corner.name, cell.flavour, cell.cell, pin, t,
                                    np.nan, np.nan, ours, theirs))
    return points, unmatched


def power_points(kit: Kit, lib: liberty.Library, cell, label: str, points: list[Point],
                 unmatched: list[str]) -> None:
    """Leakage per input state against the shipped VDD group of the same state; rise_power and
    fall_power against the shipped VDD group at each grid point; and the cycle energy."""
    ref = read_cell_power(kit, cell.cell, cell.flavour, lib.corner.process)
    inputs = set(cell.inputs)

    def state(when):   # the shipped `when` also names the outputs' values
        return frozenset((n, v) for n, v in when_key(when) if n in inputs)

    leak = {state(x.when): x.value for x in ref.leakage if x.related_pg_pin == "VDD" and x.when}
    for x in cell.leakage:
        theirs = leak.get(state(x.when))
        if theirs is None:
            unmatched.append(f"{cell.name} leakage_power when {x.when}")
            continue
        points.append(Point(label, lib.corner.name, cell.flavour, cell.cell, x.when, LEAKAGE,
                            np.nan, np.nan, x.value, theirs))
    groups = {}
    for g in ref.internal:
        groups.setdefault((g.pin, g.related_pin, when_key(g.when)), {})[g.related_pg_pin] = g
    for g in cell.power:
        arc = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
        pg = groups.get((g.pin, g.related_pin, when_key(g.when)), {})
        if "VDD" not in pg:
            unmatched.append(f"{cell.name} internal_power {arc}")
            continue
        i1, i2, _ = pg["VDD"].tables["rise_power"]
        if not (np.allclose(i1, cell.index_1) and np.allclose(i2, cell.index_2)):
            raise KitError(f"{cell.name} {arc} internal_power: our index grid differs from the shipped one")
        for i, s in enumerate(i1):
            for j, c in enumerate(i2):
                for t in POWER_TABLES:
                    points.append(Point(label, lib.corner.name, cell.flavour, cell.cell, arc, t,
                                        float(s), float(c), float(g.tables[t][i, j]),
                                        float(pg["VDD"].tables[t][2][i, j])))
                ours = sum(float(g.tables[t][i, j]) for t in POWER_TABLES)
                theirs = sum(float(x.tables[t][2][i, j]) for x in pg.values() for t in POWER_TABLES)
                points.append(Point(label, lib.corner.name, cell.flavour, cell.cell, arc, CYCLE,
                                    float(s), float(c), ours, theirs))


def _stats(df: pd.DataFrame) -> pd.Series:
    e = (df.ours / df.shipped - 1.0).abs() * 100
    return pd.Series({"n": len(e), "median %": e.median(), "p90 %": e.quantile(0.9),
                      "worst %": e.max(), "bias %": ((df.ours / df.shipped - 1.0) * 100).median()})


def collect(kit: Kit, lib_dirs: dict[str, Path], corners: list[str], flavours: list[str],
            counts: list | None = None):
    points, unmatched = [], []
    for label, lib_dir in lib_dirs.items():
        for corner in corners:
            parse_corner(corner)
            for f in flavours:
                files = sorted((lib_dir / corner).glob(f"*_ASAP7_75t_{f}.lib"))
                if not files:
                    raise KitError(f"no {vt_name(f)} Liberty for {corner} under {lib_dir / corner}")
                for path in files:
                    p, u = compare_cells(kit, liberty.read(path), label, counts)
                    points += p
                    unmatched += [f"{label} {corner}: {x}" for x in u]
    df = pd.DataFrame([p.__dict__ | {"error": p.error} for p in points])
    return df, unmatched


def _md(df: pd.DataFrame) -> str:
    if "n" in df.columns:
        df = df.astype({"n": int})   # a count, however the aggregation typed it
    cols = list(df.columns)
    lines = ["| " + " | ".join(map(str, cols)) + " |", "|" + "---|" * len(cols)]
    # itertuples keeps each column's dtype (iterrows would print counts as floats)
    for row in df.itertuples(index=False):
        lines.append("| " + " | ".join(f"{v:.2f}" if isinstance(v, float) else str(v)
                                      for v in row) + " |")
    return "\n".join(lines)


def compare_libraries(kit: Kit, lib_dirs: dict[str, Path], corners: list[str],
                      flavours: list[str], out: Path) -> tuple[Path, list[str]]:
    """The report, and what of ours has no shipped counterpart (in no median)."""
    counts: list = []
    df, unmatched = collect(kit, lib_dirs, corners, flavours, counts)
    arc_counts = pd.DataFrame(counts).drop_duplicates(["cell", "ours", "shipped"])[["cell", "ours", "shipped"]]
    out.mkdir(parents=True, exist_ok=True)
    timing = df[df.table.isin(TABLES)]
    caps = df[~df.table.isin(TABLES + POWER)]
    power = df[df.table.isin(POWER)]
    by_table = timing.groupby(["label", "corner", "flavour", "table"]).apply(_stats, include_groups=False).reset_index()
    by_flavour = timing.groupby(["label", "corner", "flavour"]).apply(_stats, include_groups=False).reset_index()
    by_cell = timing.groupby(["label", "corner", "flavour", "cell"]).apply(_stats, include_groups=False).reset_index()
    by_cap = caps.groupby(["label", "corner", "flavour", "table"]).apply(_stats, include_groups=False).reset_index()
    worst = timing.assign(abs_err=timing.error.abs()).sort_values("abs_err", ascending=False) \
        .groupby(["label", "corner", "flavour"]).head(1)
    worst = worst[["label", "corner", "flavour", "cell", "arc", "table", "slew", "load", "ours", "shipped"]] \
        .assign(**{"error %": worst.error * 100})
    by_slew = timing.assign(abs_err=timing.error.abs() * 100, diff=(timing.ours - timing.shipped).abs()) \
        .groupby(["label", "table", "slew"]).agg(**{"median %": ("abs_err", "median"),
                                                   "p90 %": ("abs_err", lambda x: x.quantile(0.9)),
                                                   "median abs diff": ("diff", "median"),
                                                   "worst abs diff": ("diff", "max")}).reset_index()
    worst_abs = timing.assign(diff=(timing.ours - timing.shipped)).assign(abs_diff=lambda d: d["diff"].abs()) \
        .sort_values("abs_diff", ascending=False).groupby(["label", "corner", "flavour"]).head(1)
    worst_abs = worst_abs[["label", "corner", "flavour", "cell", "arc", "table", "slew", "load", "ours",
                           "shipped", "diff"]].assign(**{"error %": worst_abs.error * 100})
    text = [
        "# Our tables against the shipped ASAP7 NLDM tables",
        "",
        stamp("nominal_vs_shipped.md"),
        "",
        "Relative error (ours / shipped - 1) of every cell_rise, cell_fall, rise_transition and "
        "fall_transition value at the shipped index points; `label` names the netlist the tables "
        "were characterised from (pex = Calibre-extracted .sp, cdl = plain). Written by "
        "`lowvolt compare`.",
        "",
        f"Groups, tables, pins and leakage states of ours with no shipped counterpart (in no "
        f"median below): {len(unmatched)}" + (", listed at the end." if unmatched else "."),
        "",
        "## Per flavour, all four tables together",
        "", _md(by_flavour), "",
        "## Per flavour x table type x corner",
        "", _md(by_table), "",
        "## Worst point per flavour x corner",
        "", _md(worst), "",
        "## Worst absolute difference per flavour x corner (library time unit)",
        "", _md(worst_abs), "",
        "## By input slew (index_1), all cells and corners",
        "",
        "Where the relative error is large the shipped value is near zero: a slow input ramp "
        "and a tiny load make the 50 %-50 % delay a few ps or negative, and then a difference of "
        "a few ps is hundreds of per cent. The absolute differences below grow with the input "
        "slew, as a difference in input waveform shape would (ours: a linear ramp).",
        "", _md(by_slew), "",
        "## Per cell",
        "", _md(by_cell), "",
        "## Input pin capacitance",
        "", _md(by_cap), "",
    ]
    text += ["## Timing groups per cell, ours and shipped", "",
             "FAx1: the shipped SN groups run from the output CON (OpenSTA rejects them); ours "
             "run from A, B and CI, one per side state.", "", _md(arc_counts), ""]
    if not power.empty:
        text += power_sections(power)
    if unmatched:
        text += [f"## Entries with no shipped counterpart ({len(unmatched)})", "",
                 *[f"- {u}" for u in unmatched], ""]
    report = out / "nominal_vs_shipped.md"
    write_atomic(report, "\n".join(text))
    _histograms(timing, out)
    return report, unmatched


def power_sections(power: pd.DataFrame) -> list[str]:
    by_table = power.groupby(["label", "corner", "flavour", "table"]).apply(_stats, include_groups=False).reset_index()
    ratio = power[power.table.isin(POWER_TABLES)].assign(ratio=lambda d: d.ours / d.shipped) \
        .groupby(["label", "flavour", "table"]).ratio.median().reset_index() \
        .rename(columns={"ratio": "median ours / shipped VDD group"})
    by_cell = power[power.table.isin((LEAKAGE, CYCLE))] \
        .groupby(["label", "corner", "flavour", "table", "cell"]).apply(_stats, include_groups=False).reset_index()
    leak = power[power.table == LEAKAGE]
    states = []
    if not leak.empty:
        corner = "TT_700mV_25C" if "TT_700mV_25C" in set(leak.corner) else sorted(set(leak.corner))[0]
        per_state = leak[leak.corner == corner][["label", "flavour", "cell", "arc", "ours", "shipped"]] \
            .rename(columns={"arc": "when"}).assign(**{"ours / shipped": lambda d: d.ours / d.shipped})
        states = [f"### Leakage per input state at {corner}", "", _md(per_state), ""]
    return [
        "## Power: leakage_power and internal_power",
        "",
        "`leakage_power`: ours per input state (related_pg_pin VDD) against the shipped VDD group "
        "of the same input state. `rise_power` / `fall_power`: ours against the shipped group "
        "with related_pg_pin VDD at the same index point. `cycle_energy`: rise_power + "
        "fall_power at one index point, ours against the shipped VDD plus VSS groups: what "
        "OpenSTA charges per output cycle (it averages rise and fall and adds the groups of "
        "every pg pin). Units: leakage in the library's leakage_power_unit, energy in "
        "capacitive_load_unit x voltage_unit^2 (fJ).",
        "", _md(by_table), "",
        "The shipped library splits each edge's energy between its two pg pins: per table, ours "
        "(the whole VDD energy) is this many times its VDD group:",
        "", _md(ratio), "",
        "### Leakage and cycle energy per cell",
        "", _md(by_cell), "",
        *states,
    ]


def _histograms(timing: pd.DataFrame, out: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    for f, d in timing.groupby("flavour"):
        fig, ax = plt.subplots(figsize=(6.4, 3.6))
        bins = np.linspace(-30, 30, 61)
        for label, dl in d.groupby("label"):
            ax.hist(np.clip(dl.error * 100, -30, 30), bins=bins, alpha=0.6,
                    label=f"{label} ({len(dl)} values)")
        ax.set_xlabel("error against shipped table (%), clipped to +-30")
        ax.set_ylabel("table values")
        ax.set_title(f"{vt_name(f)}: ours vs shipped tables, {d.corner.nunique()} corner(s)")
        ax.legend()
        fig.tight_layout()
        tmp = out / f".hist_{vt_name(f)}.png"
        fig.savefig(tmp, dpi=90)
        plt.close(fig)
        tmp.replace(out / f"hist_{vt_name(f)}.png")
