"""Benchmark: CPU per cell of a kit run (`lowvolt characterize --each`), from the records it
writes under <build>/cpu/<cell>.json: the median, the largest and the five dearest cells, so
that the performance work can aim at the dearest.

    .venv/bin/python bench/bench_kit.py BUILD [--top 5] [--markdown]

CPU is every ngspice run the cell started (failed and re-run ones included) plus the Python
process's own while on that cell; cells that failed are listed with their error, and count in
the CPU figures (their CPU was spent).
"""
from __future__ import annotations

import argparse
import json
import statistics
import sys
from pathlib import Path

from lowvolt.kitreport import dearest


def records(build: Path) -> list[dict]:
    paths = sorted((build / "cpu").glob("*.json"))
    if not paths:
        sys.exit(f"bench_kit: no per-cell CPU records under {build / 'cpu'} "
                 "(run lowvolt characterize --each --out BUILD)")
    out = []
    for p in paths:
        try:
            r = json.loads(p.read_text())
            r["cpu"] = float(r["ngspice_cpu"]) + float(r["python_cpu"])
        except (ValueError, KeyError) as e:
            sys.exit(f"bench_kit: {p} is not a CPU record: {e}")
        out.append(r)
    return out


def summary(recs: list[dict], top: int = 5) -> list[str]:
    cpu = [r["cpu"] for r in recs]
    ok = [r for r in recs if not r["error"]]
    by = {r["cell"]: r for r in recs}
    dear = [by[c] for _, c in dearest({r["cell"]: r["cpu"] for r in recs}, top)]
    lines = [f"cells: {len(recs)} run, {len(ok)} characterised, {len(recs) - len(ok)} failed",
             f"CPU per cell: median {statistics.median(cpu):.1f} s, largest {max(cpu):.1f} s "
             f"({dear[0]['cell']}), total {sum(cpu):.0f} s "
             f"(ngspice {sum(r['ngspice_cpu'] for r in recs):.0f} s, "
             f"Python {sum(r['python_cpu'] for r in recs):.0f} s); summed per-cell wall {sum(r['wall'] for r in recs):.0f} s",
             f"{top} dearest: " + ", ".join(f"{r['cell']} {r['cpu']:.0f} s ({r['decks']} decks)" for r in dear)]
    for r in recs:
        if r["error"]:
            lines.append(f"failed {r['cell']} after {r['cpu']:.0f} s: {r['error'].splitlines()[0][:300]}")
    return lines


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--top", type=int, default=5)
    a = ap.parse_args()
    print("\n".join(summary(records(a.build), a.top)))


if __name__ == "__main__":
    main()
