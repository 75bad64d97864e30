"""Benchmark: the table-shape check (lowvolt/check/shape.py) on pristine per-cell libraries.
Per table kind: the largest departure of a value from what its neighbours predict (one axis,
and the smaller of both), with the bound it implies (MARGIN x, two digits up) beside the
spec's; the values beyond the spec's bounds; and every single value x2 and x0.5 of every table,
caught or not by the spec's bounds.

    .venv/bin/python bench/bench_shape.py --timing LIB... --power LIB... [--faults LIB...]
        [--report reports/shape.md]

--timing / --power: the libraries the timing / power bounds are measured on; --faults: the
libraries every single value of is planted (default: both sets)."""
from __future__ import annotations

import argparse
import copy
import math
import sys
from collections import Counter, defaultdict
from pathlib import Path

import numpy as np

from lowvolt.check import libfile, shape

MARGIN = 1.5


def _groups(files):
    for f in files:
        facts = libfile.read(Path(f))
        for c in facts.cells:
            for g in c.timing + c.power:
                yield f"{Path(f).parent.name}/{Path(f).stem}", c.name, g


def _arc(g) -> str:
    return f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")


def _up2(x: float) -> float:
    e = math.floor(math.log10(x)) - 1
    return round(math.ceil(x / 10 ** e - 1e-9) * 10 ** e, 6)


def _key(key: str) -> str:
    return "both" if key == "both" else "axis"


def worst(files, kinds) -> dict:
    out = {}
    for lib, cname, g in _groups(files):
        for t in g.tables:
            if t not in kinds or shape.magnitude(g, t) is None:
                continue
            for key, (d, _, _) in shape.departures(g, t).items():
                i = np.unravel_index(np.argmax(d), d.shape)
                k = (t, _key(key))
                if k not in out or d[i] > out[k][0]:
                    out[k] = (float(d[i]), f"{cname} {_arc(g)}, {key}, slew {g.index_1[i[0]]:g}, "
                                           f"load {g.index_2[i[1]]:g} ({lib})")
    return out


def faults(files) -> tuple[Counter, Counter, Counter, dict]:
    tot, caught, pristine, missed = Counter(), Counter(), Counter(), defaultdict(list)
    for lib, cname, g in _groups(files):
        for t, v0 in g.tables.items():
            if shape.magnitude(g, t) is None:
                continue
            bound = {k: shape.shape_bound(t, k) for k in ("index_1", "index_2", "both")}
            for key, (d, _, _) in shape.departures(g, t).items():
                pristine[(lib.split("/")[0] + " " + cname.rsplit("_", 1)[-1], t)] += int(np.sum(d > bound[key]))
            for i in range(v0.shape[0]):
                for j in range(v0.shape[1]):
                    for fac in (2.0, 0.5):
                        h = copy.copy(g)
                        h.tables = dict(g.tables)
                        h.tables[t] = v0.copy()
                        h.tables[t][i, j] *= fac
                        hit = any(np.any(d > bound[key]) for key, (d, _, _) in shape.departures(h, t).items())
                        if not hit and t in shape.TIMING:
                            hit = bool(np.any(np.diff(h.tables[t], axis=1) <= 0))
                        k = (lib.split("/")[0] + " " + cname.rsplit("_", 1)[-1], t, fac)
                        tot[k] += 1
                        caught[k] += hit
                        if not hit:
                            missed[k].append(f"{cname} {_arc(g)} [{i},{j}] = {v0[i, j]:.4g}")
    return tot, caught, pristine, missed


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--timing", nargs="+", required=True)
    ap.add_argument("--power", nargs="+", required=True)
    ap.add_argument("--faults", nargs="+", default=[])
    ap.add_argument("--report", default="")
    ap.add_argument("--command", default="", help="the run as the report names it (globs, $BUILD)")
    ap.add_argument("--source", default="", help="the run that characterised the libraries")
    a = ap.parse_args()
    w = worst(a.timing, shape.TIMING) | worst(a.power, shape.POWER)
    lines = ["| table | bound kind | largest departure | where | 1.5 x, two digits up | spec |",
             "|---|---|---:|---|---:|---:|"]
    for (t, k), (d, where) in sorted(w.items()):
        spec = shape.shape_bound(t, "both" if k == "both" else "index_1")
        lines.append(f"| {t} | {k} | {d:.4f} | {where} | {_up2(MARGIN * d):g} | {spec:g} |")
    tot, caught, pristine, missed = faults(a.faults or sorted(set(a.timing) | set(a.power)))
    lines += ["", "| library | table | factor | single values caught | of | examples missed |",
              "|---|---|---:|---:|---:|---|"]
    for k in sorted(tot):
        ex = "; ".join(missed[k][:3])
        lines.append(f"| {k[0]} | {k[1]} | x{k[2]:g} | {caught[k]} | {tot[k]} | {ex} |")
    lines += ["", "Pristine values beyond the spec's bounds (per library, table kind; any axis): "
              + ", ".join(f"{k[0]} {k[1]} {n}" for k, n in sorted(pristine.items()) if n) + " (none elsewhere)"]
    text = "\n".join(lines)
    print(text)
    if a.report:
        head = ["# The shape of every table: bounds and single-value faults", "",
                "Written by `" + (a.command or " ".join(["bench/bench_shape.py"] + sys.argv[1:])) + "`"
                + (f", on the libraries of `{a.source}`" if a.source else "") + ".", "",
                "Bounds (lowvolt/spec.toml, `shape_*`): the largest departure of a value from what its "
                "two neighbours along an axis predict, as a share of the local scale (check/shape.py), "
                "on pristine tables, times 1.5, two digits up. Then every value of every table of the "
                "fault set, one at a time, x2 and x0.5: caught when a shape check of that table fails. "
                "R's power tables at both corners carry the energy-window defect (unmet "
                "internal-power-window): they fail the bounds pristine, and a fault there is "
                "counted against tables already off.", ""]
        Path(a.report).write_text("\n".join(head) + "\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
