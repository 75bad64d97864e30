"""Benchmark (prints figures; not a test): our drive against the shipped tables', from each
table's slope at the largest loads -- the delay added per unit of load, ours over shipped, per
cell, arc and table at every slew. A slope ratio above 1 is a weaker drive (a larger output
resistance) than the shipped library's.

    .venv/bin/python bench/bench_drive.py $BUILD/lib/TT_700mV_25C/INVx2_ASAP7_75t_R.lib ...

Reads per-cell Liberty at a kit corner and the shipped tables of the same cells; runs nothing.
"""
from __future__ import annotations

import argparse
import statistics
from pathlib import Path

from lowvolt import liberty
from lowvolt.kit import find_kit
from lowvolt.compare import when_key
from lowvolt.reference import read_cell


def slope(table, i: int, index_2) -> float:
    """Delay per unit load between the two largest loads, at slew row i."""
    return float((table[i][-1] - table[i][-2]) / (index_2[-1] - index_2[-2]))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("libs", nargs="+")
    a = ap.parse_args()
    kit = find_kit()
    ratios: dict[str, list[float]] = {"cell_rise": [], "cell_fall": []}
    for path in a.libs:
        lib = liberty.read(Path(path))
        for cell in lib.cells:
            ref = read_cell(kit, cell.cell, cell.flavour, lib.corner.process)
            by_key = {(r.pin, r.related_pin, when_key(r.when)): r for r in ref.arcs}
            for g in cell.timing:
                r = by_key.get((g.pin, g.related_pin, when_key(g.when)))
                if r is None:
                    continue
                for t in ratios:
                    i1, i2, theirs = r.tables[t]
                    row = [slope(g.tables[t], i, cell.index_2) / slope(theirs, i, i2) for i in range(len(i1))]
                    ratios[t] += row
                    arc = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
                    print(f"{lib.corner.name} {cell.name} {arc} {t}: ours / shipped slope at the "
                          f"largest loads, slews {i1[0]:g}..{i1[-1]:g}: "
                          + " ".join(f"{x:.3f}" for x in row))
    for t, xs in ratios.items():
        if xs:
            print(f"{t}: median {statistics.median(xs):.3f}, range {min(xs):.3f}..{max(xs):.3f} "
                  f"over {len(xs)} arc x slew rows")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
