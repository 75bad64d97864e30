"""Benchmark: the cost of one library (cells x one flavour x one corner) from a cold cache in a
fresh folder, by phase and by cell, against its floor; optionally beside another checkout of the
project run at the same time on other cores, with the two libraries compared value by value.

    .venv/bin/python bench/bench_library.py --corner TT_150mV_25C [--flavour R] [--cells A,B]
        [--jobs 2] [--cores 0,1] [--against CHECKOUT --against-cores 2,3] [--keep DIR]

Per phase (logic and leakage DC, driver chain, slew calibration, arc decks, refinement probes,
refinement fill, tables and power, writing) and per cell: ngspice runs, transients, ngspice CPU,
time points per transient, the tool's own CPU and the phase's wall time at the jobs given; the
process tree's CPU (wait4 of the command: user+sys of it and every ngspice it ran) against the
ngspice CPU the command printed; the floor (the ngspice CPU of only the transients on the final
grid, each once: its share, by time points, of the process it was kept from) and the ratio of
the whole to it.

--against runs the same command in CHECKOUT (its own .venv) at the same time on its own cores:
the machine is shared and noisy, so the two are compared as ratios from one run. Then every
table value of the two libraries is compared on the grid points they share; the worst relative
difference per table kind is printed, and how many values differ by more than 0.5 %.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

TEN = "INVx2,NAND2xp5,NOR2xp33,NAND3xp33,AOI22xp5,OAI211xp5,XNOR2xp5,MAJIxp5,FAx1,BUFx8"
# the acceptance of the performance issue: every table value within this share of the other run's
SAME = 0.005


def start(checkout: Path, cores: str, args: list[str], out: Path) -> subprocess.Popen:
    py = checkout / ".venv" / "bin" / "python"
    if not py.exists():
        sys.exit(f"bench_library: {py} does not exist (make setup in {checkout})")
    cmd = ["taskset", "-c", cores, str(py), "-m", "lowvolt", "characterize", *args,
           "--out", str(out), "--profile", str(out / "profile.json")]
    log = open(out.with_suffix(".log"), "w")
    return subprocess.Popen(cmd, cwd=checkout, stdout=log, stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_WAIT_POLICY="passive", TMPDIR="/tmp"))


def finish(proc: subprocess.Popen, t0: float) -> tuple[float, float]:
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    if proc.returncode:
        sys.exit(f"bench_library: characterize failed (exit {proc.returncode}); see {proc.args[-3]}.log")
    return time.monotonic() - t0, usage.ru_utime + usage.ru_stime


def printed_cpu(log: Path) -> float:
    last = [l for l in log.read_text().splitlines() if l.startswith("characterised")]
    if not last:
        sys.exit(f"bench_library: {log} has no 'characterised' line")
    return float(last[-1].split("ngspice ")[1].split(" s CPU")[0])


def profile(out: Path, wall: float, tree: float, label: str) -> dict:
    prof = json.loads((out / "profile.json").read_text())
    runs, phases = prof["runs"], prof["phases"]
    spice = sum(r["cpu"] for r in runs)
    printed = printed_cpu(out.with_suffix(".log"))
    tool = tree - spice
    floors = [c["floor_cpu"] for c in prof["cells"]]
    if any(f is None for f in floors):
        sys.exit(f"bench_library: {label}: a kept run's CPU share is unknown (cached or uncounted)")
    floor = sum(floors)
    print(f"\n== {label}: {len(prof['cells'])} cells, wall {wall:.1f} s at {prof['jobs']} jobs")
    print(f"{'phase':24s} {'runs':>6s} {'failed':>6s} {'trans':>7s} {'ngspice s':>10s} {'pts/tran':>9s} "
          f"{'tool s':>7s} {'wall s':>7s}")
    by_phase = defaultdict(list)
    for r in runs:
        by_phase[r["phase"]].append(r)
    seen = set()
    for p in phases:
        rs = by_phase.get(p["phase"], [])
        seen.add(p["phase"])
        pts = [x for r in rs for x in r["points"]]
        print(f"{p['phase']:24s} {len(rs):6d} {sum(r['failed'] for r in rs):6d} {len(pts):7d} "
              f"{sum(r['cpu'] for r in rs):10.1f} {np.mean(pts) if pts else 0:9.0f} "
              f"{p['tool_cpu']:7.1f} {p['wall']:7.1f}")
    stray = set(by_phase) - seen
    if stray:
        sys.exit(f"bench_library: runs outside any timed phase: {sorted(stray)}")
    print(f"{'cell':24s} {'runs':>6s} {'failed':>6s} {'trans':>7s} {'ngspice s':>10s} {'pts/tran':>9s} "
          f"{'floor s':>8s} {'grid':>6s}")
    by_cell = defaultdict(list)
    for r in runs:
        name = r["deck"].split(".")[0]
        by_cell["(driver chain)" if name == "driver" else name].append(r)
    floors = {c["cell"]: c for c in prof["cells"]}
    for cell, rs in sorted(by_cell.items(), key=lambda kv: -sum(r["cpu"] for r in kv[1])):
        pts = [x for r in rs for x in r["points"]]
        c = floors.get(cell)
        print(f"{cell:24s} {len(rs):6d} {sum(r['failed'] for r in rs):6d} {len(pts):7d} "
              f"{sum(r['cpu'] for r in rs):10.1f} {np.mean(pts) if pts else 0:9.0f} "
              + (f"{c['floor_cpu']:8.1f} {len(c['index_1'])}x{len(c['index_2'])}" if c else
                 f"{'-':>8s} {'-':>6s}"))
    print(f"ngspice CPU, every run: {spice:.1f} s (printed by the command: {printed:.1f} s); "
          f"process tree: {tree:.1f} s; tool: {tool:.1f} s = {tool / spice:.1%} of ngspice")
    print(f"floor (final grid's transients, once): {floor:.1f} s; whole / floor = {spice / floor:.2f}")
    return dict(wall=wall, tree=tree, spice=spice, printed=printed, tool=tool, floor=floor,
                phases={p["phase"]: sum(r["cpu"] for r in by_phase.get(p["phase"], [])) for p in phases})


def compare(a: Path, b: Path) -> int:
    """Every table value of a against b on their shared grid points; returns how many differ
    by more than SAME."""
    from lowvolt.check.libfile import read
    worst: dict[str, tuple[float, str]] = {}
    over, count, grids = 0, 0, []
    files = sorted((a / "lib").rglob("*.lib"))
    if not files:
        sys.exit(f"bench_library: no Liberty under {a / 'lib'}")
    for fa in files:
        fb = b / fa.relative_to(a)
        if not fb.exists():
            sys.exit(f"bench_library: {fb} missing")
        ca, cb = read(fa).cells[0], read(fb).cells[0]
        for kind in ("timing", "power"):
            ga, gb = getattr(ca, kind), getattr(cb, kind)
            keyed = {(g.pin, g.related_pin, g.when, g.timing_sense): g for g in gb}
            for g in ga:
                h = keyed.get((g.pin, g.related_pin, g.when, g.timing_sense))
                if h is None:
                    sys.exit(f"bench_library: {ca.name} {g.related_pin}->{g.pin} {g.when} only in {a}")
                si = [i for i, s in enumerate(g.index_1) if s in set(h.index_1)]
                ci = [i for i, c in enumerate(g.index_2) if c in set(h.index_2)]
                if len(si) < len(g.index_1) or len(ci) < len(g.index_2) or \
                        len(h.index_1) != len(g.index_1) or len(h.index_2) != len(g.index_2):
                    grids.append(f"{ca.name} {g.related_pin}->{g.pin}: {len(g.index_1)}x{len(g.index_2)} "
                                 f"vs {len(h.index_1)}x{len(h.index_2)}")
                sj = [list(h.index_1).index(g.index_1[i]) for i in si]
                cj = [list(h.index_2).index(g.index_2[i]) for i in ci]
                cycle = sum(np.abs(h.tables[t][np.ix_(sj, cj)]) for t in ("rise_power", "fall_power")
                            if t in h.tables)
                for t, va in g.tables.items():
                    x = va[np.ix_(si, ci)]
                    y = h.tables[t][np.ix_(sj, cj)]
                    # delays and transitions relative to themselves; energies (a falling
                    # output's crosses zero inside a table) to the arc's energy per output
                    # cycle there, rise_power plus fall_power, |each|: the grid refinement's
                    # and the reference's own scale
                    scale = np.abs(y) if not t.endswith("_power") else cycle
                    d = np.abs(x - y) / np.where(scale > 0, scale, 1.0)
                    count += d.size
                    over += int((d > SAME).sum())
                    k = int(np.argmax(d))
                    if d.size and d.flat[k] > worst.get(t, (-1.0, ""))[0]:
                        worst[t] = (float(d.flat[k]), f"{ca.name} {g.related_pin}->{g.pin} "
                                    f"{g.when or ''} at ({g.index_1[si[k // len(ci)]]:g}, "
                                    f"{g.index_2[ci[k % len(ci)]]:g}): {x.flat[k]:.5g} vs {y.flat[k]:.5g}")
    print(f"\n== tables value by value ({a.name} against {b.name}): {count} values, {over} differ by "
          f"more than {SAME:.1%}")
    for t, (d, where) in sorted(worst.items()):
        print(f"  {t:18s} worst {d:.3%}  {where}")
    for g in grids[:20]:
        print(f"  grid differs: {g}")
    return over


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="TT_700mV_25C")
    ap.add_argument("--flavour", default="R")
    ap.add_argument("--cells", default=TEN)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cores", default="0,1")
    ap.add_argument("--against", default="", help="another checkout with its own .venv")
    ap.add_argument("--against-cores", default="2,3")
    ap.add_argument("--keep", default="", help="build here (kept) instead of a temporary folder")
    a = ap.parse_args()
    args = ["--cells", a.cells, "--flavours", a.flavour, "--corners", a.corner, "--jobs", str(a.jobs)]
    base = Path(a.keep) if a.keep else Path(tempfile.mkdtemp(prefix="bench_library."))
    base.mkdir(parents=True, exist_ok=True)
    here, there = base / "this", base / "against"
    for d in (here, there):
        if d.exists() and any(d.iterdir()):
            sys.exit(f"bench_library: {d} is not empty: the run must start from a cold cache")
    here.mkdir(exist_ok=True)
    print(f"bench_library: {a.flavour} {a.corner}, cells {a.cells}, {a.jobs} jobs; builds in {base}")
    t0 = time.monotonic()
    procs = [(start(ROOT, a.cores, args, here), here, f"this checkout ({ROOT.name})")]
    if a.against:
        there.mkdir(exist_ok=True)
        procs.append((start(Path(a.against), a.against_cores, args, there), there,
                      f"against ({Path(a.against).name})"))
    # each command waited for in its own thread, so each wall time is its own
    with ThreadPoolExecutor(len(procs)) as pool:
        ends = list(pool.map(lambda p: finish(p[0], t0), procs))
    figs = [profile(out, wall, tree, label) for (_, out, label), (wall, tree) in zip(procs, ends)]
    if a.against:
        mine, other = figs
        print("\n== ratios, this / against (one run, same jobs, disjoint cores)")
        for k in ("spice", "tree", "wall", "tool", "floor"):
            print(f"  {k:8s} {mine[k]:9.1f} / {other[k]:9.1f} = {mine[k] / other[k]:.3f}")
        for ph in sorted(set(mine["phases"]) | set(other["phases"])):
            x, y = mine["phases"].get(ph, 0.0), other["phases"].get(ph, 0.0)
            print(f"  {ph:24s} {x:8.1f} / {y:8.1f}" + (f" = {x / y:.3f}" if y else ""))
        over = compare(here, there)
        if over:
            print(f"bench_library: {over} table values differ by more than {SAME:.1%}")


if __name__ == "__main__":
    main()
