"""Benchmark: wall time of one cell x flavour x corner, cold (empty cache) and warm, the tool's
overhead against the summed ngspice CPU time, and a warm re-run of a whole corner.

    .venv/bin/python bench/bench_characterize.py [--cell NAND3xp33] [--flavour R]
        [--corner TT_700mV_25C] [--jobs N] [--warm-all BUILD]

Overhead = (our own CPU: rendering, hashing, parsing, writing) / (ngspice CPU). Target 5 %.
--warm-all BUILD times a re-run of all eight cells x three flavours at the corner against a
build folder whose cache is already filled (target: under 10 s).
"""
from __future__ import annotations

import argparse
import os
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path


def run(args: list[str]) -> tuple[float, float, str]:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    proc = subprocess.run([sys.executable, "-m", "lowvolt", *args], capture_output=True, text=True)
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if proc.returncode:
        sys.exit(f"lowvolt {' '.join(args)} failed:\n{proc.stderr}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu, proc.stdout


def ngspice_cpu(stdout: str) -> float:
    last = [l for l in stdout.splitlines() if l.startswith("characterised")][-1]
    return float(last.split("ngspice ")[1].split(" s CPU")[0])


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="NAND3xp33")
    ap.add_argument("--flavour", default="R")
    ap.add_argument("--corner", default="TT_700mV_25C")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--warm-all", default="", help="build folder with a filled cache")
    a = ap.parse_args()
    with tempfile.TemporaryDirectory() as d:
        args = ["characterize", "--cells", a.cell, "--flavours", a.flavour, "--corners", a.corner,
                "--jobs", str(a.jobs), "--out", d]
        cold_wall, cold_cpu, out = run(args)
        spice = ngspice_cpu(out)
        warm_wall, warm_cpu, _ = run(args)
    overhead = (cold_cpu - spice) / spice
    print(f"{a.cell}_{a.flavour} {a.corner}, {a.jobs} jobs")
    print(f"  cold: {cold_wall:.1f} s wall, ngspice {spice:.1f} s CPU, all processes {cold_cpu:.1f} s CPU")
    print(f"  tool overhead: {cold_cpu - spice:.2f} s CPU = {overhead:.1%} of ngspice CPU (target 5 %)")
    print(f"  warm: {warm_wall:.2f} s wall, {warm_cpu:.2f} s CPU")
    # A warm run does the fixed work (imports, kit and header reading, planning, writing)
    # and no simulation; what is left of the overhead grows with the number of decks.
    per_deck = max(cold_cpu - spice - warm_cpu, 0.0)
    print(f"  of the overhead: fixed {warm_cpu:.2f} s CPU (as a warm run), per-deck work "
          f"{per_deck:.2f} s CPU = {per_deck / spice:.1%} of ngspice CPU")
    if a.warm_all:
        wall, _, out = run(["characterize", "--flavours", "R,L,SL", "--corners", a.corner,
                            "--jobs", str(a.jobs), "--out", a.warm_all])
        print(f"  warm re-run, all 24 cells at {a.corner}: {wall:.2f} s wall (target 10 s); "
              + out.splitlines()[-1])


if __name__ == "__main__":
    main()
