"""reports/kit.md: a run over the kit's combinational cells (lowvolt characterize --each) at one
kit corner and flavour, per cell against the shipped tables (lowvolt compare's points) and the
independent reference's verdict (lowvolt merge's, read from the verdict store), with the CPU
each cell took and the cells not reached or failed.

    python -m lowvolt.kitreport --build BUILD --corner TT_700mV_25C --flavour R \
        --run "<the command lines of the run>" --wall "<its wall time>" --out reports/kit.md
"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import numpy as np

from . import verdict
from .cellset import kit_cells
from .compare import collect
from .files import write_atomic
from .gates import shipped_median
from .kit import cell_name, find_kit, vt_name
from .reference import TABLES

SHORT = {"cell_rise": "cell_rise", "cell_fall": "cell_fall", "rise_transition": "rise_tr",
         "fall_transition": "fall_tr"}
BINS = (0, 1, 2, 5, 10, 25, math.inf)     # per cent, for the histograms


def _histogram(values: list[float]) -> str:
    counts = np.histogram(np.abs(values) * 100, bins=BINS)[0]
    return ", ".join(f"{a:g}-{b:g} %: {n}" if math.isfinite(b) else f">= {a:g} %: {n}"
                     for a, b, n in zip(BINS, BINS[1:], counts))


def abs_stats(errors) -> tuple[float, float]:
    """(median, worst) of |error| over a table's values; NaN for none."""
    e = np.abs(np.asarray(errors, dtype=float))
    return (float(np.median(e)), float(np.max(e))) if e.size else (math.nan, math.nan)


def dearest(cpu_by_cell: dict[str, float], n: int = 5) -> list[tuple[float, str]]:
    """The n cells that took the most CPU, dearest first."""
    return sorted(((x, c) for c, x in cpu_by_cell.items()), reverse=True)[:n]


def _pct(x: float) -> str:
    return f"{x * 100:.1f}" if math.isfinite(x) else "-"


def report(build: Path, corner: str, flavour: str, run: str, wall: str, points: int = 2,
           seed: int = 1, notes: tuple[str, ...] = ()) -> str:
    kit = find_kit()
    combinational = [c for c in kit_cells(kit, flavour) if c.kind == "combinational"]
    family = {c.name: c.family for c in combinational}
    records = {}
    for p in sorted((build / "cpu").glob("*.json")):
        r = json.loads(p.read_text())
        records[r["cell"]] = r
    libdir = build / "lib" / corner
    paths = {c: libdir / f"{cell_name(c, flavour)}.lib" for c in family}
    written = {c: p for c, p in paths.items() if p.exists() and c in records and not records[c]["error"]}
    failed = {c: r["error"] for c, r in records.items() if r["error"]}
    not_run = [c for c in family if c not in records]
    # the reference's verdicts, as lowvolt merge stored them (none is computed here)
    key = verdict.settings(points, seed, None)
    folder = build / "validate" / "verdicts"
    verdicts = {c: verdict.load(folder, verdict.digest(p), key) for c, p in written.items()}
    df, unmatched = collect(kit, {"pex": build / "lib"}, [corner], [flavour]) if written else (None, [])
    rows, per_table, gate_ok = [], {t: [] for t in TABLES}, []
    for c in [c for c in family if c in written]:
        r = records[c]
        mine = df[df.cell == c] if df is not None else None
        stats = {}
        for t in TABLES:
            e = mine[mine.table == t].error.to_numpy() if mine is not None else np.array([])
            stats[t] = abs_stats(e)
            per_table[t] += list(e)
        judged = [shipped_median(mine[mine.table == t].error, "pex", f"{c} {t}")
                  for t in TABLES if mine is not None and (mine.table == t).any()]
        inside = bool(judged) and all(v.ok for v in judged)
        if inside:
            gate_ok.append(c)
        leak = mine[mine.table == "leakage_power"].error.to_numpy() if mine is not None else np.array([])
        v = verdicts[c]
        if v is None:
            ref = "not validated"
        elif v.ok:
            ref = f"pass ({v.checks} checks)"
        else:
            w = max(v.misses, key=lambda m: m.used)
            ref = (f"FAIL {len(v.misses)} entry type(s); worst {w.entry} {w.arc} "
                   f"{w.error:+.1%} ({w.used:.0%} of its bound)")
        rows.append(f"| {c} | {family[c]} | {r['timing_groups']} | {r['ngspice_cpu'] + r['python_cpu']:.0f} | "
                    + " | ".join(f"{_pct(stats[t][0])} / {_pct(stats[t][1])}" for t in TABLES)
                    + f" | {_pct(float(np.median(np.abs(leak)))) if leak.size else '-'} | "
                    + ("yes" if inside else "no" if judged else "-") + f" | {ref} |")
    validated = [c for c in written if verdicts[c] is not None]
    timed = [c for c in written if df is not None and (df[df.cell == c].table.isin(TABLES)).any()]
    passed = [c for c in validated if verdicts[c].ok]
    cpu = dearest({c: r["ngspice_cpu"] + r["python_cpu"] for c, r in records.items()}, len(records))
    vt = vt_name(flavour)
    lines = [
        f"# The kit's combinational cells, {vt} at {corner}",
        "",
        f"Every combinational cell of the kit's shipped {vt} libraries ({len(family)}: "
        + ", ".join(f"{f} {sum(1 for x in family.values() if x == f)}" for f in sorted(set(family.values())))
        + "), read from the libraries at run time; sequential and physical-only cells are refused "
        "by `lowvolt characterize`. Written by `python -m lowvolt.kitreport`.",
        "",
        "## The run",
        "",
        "```", run, "```", "",
        f"Wall time: {wall}. Cells cheapest first (timing arcs x extracted-netlist lines), one at "
        "a time per stream (`--each`); CPU per cell is every ngspice run it started, failed and "
        "re-run ones included, and the Python process's own while on it.",
        "",
        "## Counts",
        "",
        f"- characterised (Liberty written): {len(written)} of {len(family)}",
        f"- failed: {len(failed)}" + (f" ({', '.join(sorted(failed))})" if failed else ""),
        f"- not run in this session (CPU): {len(not_run)}",
        f"- validated through the independent reference: {len(validated)}; passed every check: "
        f"{len(passed)}; failed some: {len(validated) - len(passed)}",
        f"- within the shipped-median gate (every timing table's median |error| <= "
        f"{shipped_median([0.0], 'pex', 'bound').bound:.0%}, extracted netlist): {len(gate_ok)} of "
        f"the {len(timed)} with timing tables (the tie cells have none)",
        "",
        "## Against the shipped tables, all characterised cells",
        "",
        "| table | values | median |error| % | worst % | histogram of |error| |",
        "|---|---:|---:|---:|---|",
    ]
    for t in TABLES:
        e = np.abs(per_table[t])
        if e.size:
            lines.append(f"| {t} | {e.size} | {np.median(e) * 100:.2f} | {np.max(e) * 100:.1f} | {_histogram(list(e))} |")
    per_cell_med = {t: [] for t in TABLES}
    for c in written:
        mine = df[df.cell == c]
        for t in TABLES:
            e = mine[mine.table == t].error.to_numpy()
            if e.size:
                per_cell_med[t].append(float(np.median(np.abs(e))))
    lines += ["", "Histogram of the per-cell medians:", ""]
    lines += [f"- {t}: {_histogram(per_cell_med[t])}" for t in TABLES if per_cell_med[t]]
    lines += [
        "", f"Entries of ours with no shipped counterpart (in no median): {len(unmatched)}"
        + (" (" + "; ".join(unmatched[:10]) + ("; ..." if len(unmatched) > 10 else "") + ")" if unmatched else ""),
        "",
        "## CPU per cell",
        "",
    ]
    if cpu:
        lines += [f"Median {np.median([x for x, _ in cpu]):.1f} s, largest {cpu[0][0]:.0f} s ({cpu[0][1]}), "
                  f"total {sum(x for x, _ in cpu):.0f} s over {len(cpu)} cells. Five dearest: "
                  + ", ".join(f"{c} {x:.0f} s" for x, c in cpu[:5]) + ".", ""]
    lines += [
        "## Per cell",
        "",
        "Median / worst |error| (%) against the shipped tables at the shipped index points; "
        "leakage: median |error| of the per-state leakage_power; gate: every timing table's "
        "median within the shipped-median bound; reference: the verdict of `lowvolt merge` "
        f"(points {points}, seed {seed}).",
        "",
        "| cell | family | timing groups | CPU s | " + " | ".join(SHORT[t] for t in TABLES)
        + " | leakage | gate | reference |",
        "|---|---|---:|---:|" + "---|" * len(TABLES) + "---:|---|---|",
        *rows,
        "",
    ]
    if failed:
        lines += ["## Failed", ""] + [f"- {c}: {failed[c].splitlines()[0]}" for c in sorted(failed)] + [""]
    if not_run:
        lines += ["## Not run in this session (CPU)", "", ", ".join(not_run), ""]
    if notes:
        lines += ["## Notes on the run", ""] + [f"- {n}" for n in notes] + [""]
    return "\n".join(lines)


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, required=True)
    ap.add_argument("--corner", default="TT_700mV_25C")
    ap.add_argument("--flavour", default="R")
    ap.add_argument("--run", required=True, help="the run's command lines, as they were given")
    ap.add_argument("--wall", required=True)
    ap.add_argument("--note", action="append", default=[], help="a line for the notes on the run")
    ap.add_argument("--out", type=Path, default=Path("reports/kit.md"))
    a = ap.parse_args()
    write_atomic(a.out, report(a.build, a.corner, a.flavour, a.run, a.wall, notes=tuple(a.note)))
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
