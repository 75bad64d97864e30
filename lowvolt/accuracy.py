"""reports/corners.md: how well each library holds, per corner x flavour x table type -- the
error of its interpolated tables against direct ngspice runs at points the tables never saw,
and, at the kit's corners, against the shipped tables at the same index points."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from . import liberty
from .compare import compare_cells
from .corners import Corner, is_kit_corner
from .figures import stamp
from .kit import Kit
from .reference import TABLES


def _pct(x: float) -> str:
    return "-" if x is None or not np.isfinite(x) else f"{100 * x:.2f}"


def _slew(point: str) -> float:
    return float(re.search(r"slew ([0-9.eE+-]+)", point).group(1))


def threshold_margins(fit_dir: Path) -> list[str]:
    """Markdown: how far below each flavour's constant-current threshold the subthreshold
    supply lies, per process, from the device fits (lowvolt fit) of the 150 mV corners."""
    import json
    rows = {}
    for path in sorted(Path(fit_dir).glob("*_150mV_*_*.json")):
        fit = json.loads(path.read_text())
        rows.setdefault((fit["process"], fit["flavour"]), {})[fit["device"]] = fit["VT0"]
    if not rows:
        return [f"(no device fits under {fit_dir}: run `lowvolt fit`)"]
    out = ["| process | flavour | VT0 nmos (mV) | VT0 pmos (mV) | margin below the lower (mV) |",
           "|---|---|---:|---:|---:|"]
    for (process, flavour), vt in sorted(rows.items()):
        n, p = vt.get("nmos", np.nan), vt.get("pmos", np.nan)
        out.append(f"| {process} | {flavour} | {1e3 * n:.1f} | {1e3 * p:.1f} | "
                   f"{1e3 * (min(n, p) - 0.15):.1f} |")
    return out


def matrix(kit: Kit, checks: list, libs: list[liberty.Library], corners: list[Corner],
           command: str, fit_dir: Path | None = None) -> str:
    """checks: validate's; libs: every library validated (read for the shipped comparison)."""
    rows = {}
    for c in checks:
        if c.table in TABLES and c.point.startswith("off-grid"):
            rows.setdefault((c.corner, c.cell.rsplit("_", 1)[1], c.table), []).append(c)
    shipped = {}
    for lib in libs:
        if is_kit_corner(kit, lib.corner):
            pts, _ = compare_cells(kit, lib, "ours")
            for p in pts:
                if p.table in TABLES:
                    shipped.setdefault((lib.corner.name, p.flavour, p.table), []).append(abs(p.error))
    lines = [
        "# Accuracy per corner", "", stamp("corners.md"), "",
        f"Measured by `{command}`.", "",
        "Off-grid: each table of each written Liberty is interpolated bilinearly (as OpenSTA does) "
        "at seeded, log-uniform (slew, load) points inside the grid that it never saw, and compared "
        "with a direct ngspice run of the kit's pristine netlist there. Errors are relative, in %; "
        "*worst* is the largest |error|, with its cell and arc. The bound is 5 % worst at every "
        "corner. *vs shipped*: median |error| against the shipped tables at the same index points "
        "(kit corners only). *abs/slew*: over the points outside 5 % only, the worst absolute error as a share of the "
        "point's input slew -- the scale on which a delay near zero (a slow input, a small load: the output "
        "switches before the input's 50 % point) is judged, where a relative error has none.", "",
        "| corner | flavour | table | points | median | worst | worst at | abs/slew | vs shipped |",
        "|---|---|---|---:|---:|---:|---|---:|---:|"]
    order = {c.name: k for k, c in enumerate(corners)}
    worst_all = []
    for (corner, flavour, table), cs in sorted(rows.items(), key=lambda kv: (order.get(kv[0][0], 99), kv[0][1], TABLES.index(kv[0][2]))):
        errs = [abs(c.error) for c in cs]
        w = max(cs, key=lambda c: abs(c.error))
        worst_all.append((corner, w))
        sh = shipped.get((corner, flavour, table))
        bad = [abs(c.ours - c.direct) / _slew(c.point) for c in cs if not c.ok]
        per_slew = max(bad) if bad else None
        lines.append(f"| {corner} | {flavour} | {table} | {len(cs)} | {_pct(np.median(errs))} | "
                     f"{_pct(abs(w.error))} | {w.cell} {w.arc}, {w.point.removeprefix('off-grid ')} | "
                     f"{_pct(per_slew)} | {_pct(np.median(sh)) if sh else '-'} |")
    failed = [c for c in checks if c.table in TABLES and c.point.startswith("off-grid") and not c.ok]
    lines += ["", f"## Off-grid values outside 5 %: {len(failed)}", ""]
    for c in sorted(failed, key=lambda c: -abs(c.error))[:30]:
        lines.append(f"- {c.line()}; |direct| / slew {abs(c.direct) / _slew(c.point):.2%}")
    if fit_dir is not None:
        lines += ["", "## 150 mV against the device thresholds", "",
                  "Constant-current threshold VT0 (I0 = 100 nA x Weff/L per fin) at |VDS| = 150 mV, "
                  "from `lowvolt fit` (reports/devicefit.md):", ""] + threshold_margins(fit_dir)
    lines += ["", "## Worst point per corner", ""]
    per_corner = {}
    for corner, w in worst_all:
        if corner not in per_corner or abs(w.error) > abs(per_corner[corner].error):
            per_corner[corner] = w
    for corner in sorted(per_corner, key=lambda c: order.get(c, 99)):
        lines.append(f"- {corner}: {per_corner[corner].line()}")
    return "\n".join(lines) + "\n"
