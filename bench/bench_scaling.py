"""Benchmark: wall time of the supply-scaling comparison (devices, stage models, every table)
for the ten cells of one flavour at one process, apart from the ngspice sweeps and fits.

    PYTHONPATH=. .venv/bin/python bench/bench_scaling.py --lib-dir DIR[,DIR...] [--flavour R]
        [--process TT] [--jobs 3] [--build build]

The sweeps come from the build's cache when it holds them. Target: under a minute (the first
model, nested scalar root finding, took 47 min for ten cells).
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

from lowvolt.characterize import CELLS
from lowvolt.corners import parse_corner
from lowvolt.fitrun import KIT_SUPPLY, LOW_SUPPLIES, TEMPERATURE, run_fits
from lowvolt.kit import find_kit
from lowvolt.scalecompare import compare
from lowvolt.scalereport import summary


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib-dir", required=True)
    ap.add_argument("--flavour", default="R")
    ap.add_argument("--process", default="TT")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--build", default="build")
    a = ap.parse_args()
    kit = find_kit()
    p, t = a.process, TEMPERATURE[a.process]
    nominal = parse_corner(f"{p}_{KIT_SUPPLY[p]}mV_{t}C")
    corners = [nominal] + [parse_corner(f"{p}_{mv}mV_{t}C") for mv in LOW_SUPPLIES]
    t0 = time.perf_counter()
    run = run_fits(kit, corners, Path(a.build), [a.flavour], a.jobs)
    t_fit = time.perf_counter() - t0
    wanted = [(cell, a.flavour, nominal, c) for c in corners[1:] for cell in CELLS]
    rows, missing, seconds = compare(kit, run, wanted, a.lib_dir.split(","), a.jobs)
    print(f"sweeps + fits: {t_fit:.1f} s; comparison: {seconds:.1f} s wall for "
          f"{len({(r.cell, r.corner) for r in rows})} cell x corner pairs "
          f"({sum(r.points for r in rows)} table points), jobs {a.jobs}")
    for proc, v, fl, n, med, worst, nz, *_ in summary(rows):
        print(f"  {proc} {v:g} V {fl}: median of medians {100 * med:.1f} %, worst {100 * worst:.0f} %"
              f" ({n} rows, {nz} near-zero points)")
    for m in missing:
        print(f"  missing: {m}")


if __name__ == "__main__":
    main()
