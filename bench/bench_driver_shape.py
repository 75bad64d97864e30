"""Benchmark (prints figures; not a test): how much of the 4-cell path's NLDM error is the shape
of the input edge, for linear ramps and for the library's own driver waveform.

    .venv/bin/python bench/bench_driver_shape.py build/lib/lowvolt_asap7_RVT_SS_150mV_100C.lib ...

For each merged library: the path of `lowvolt path` (same cells, side inputs, loads and input
slew) is simulated whole in ngspice from an input edge of each shape; then it is timed as NLDM
would time it, stage by stage, from ngspice alone: each stage (with the next one as its load)
driven by that shape at the 10-90 % slew the previous stage gave, its delay added and its
output slew passed on. No table, no interpolation, no OpenSTA: the difference between the two
is what one slew per edge cannot carry about the edge's shape. Runs are cached in --build.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

from lowvolt import liberty
from lowvolt.driver import linear
from lowvolt.kit import find_kit
from lowvolt.path import path_spec, run_spice


def nldm_path(kit, spec, kind: str, build: Path, in_rise: bool) -> float:
    """Path delay as the sum of per-stage delays, each stage driven by spec.driver's shape."""
    dirs = spec.out_rises(in_rise)
    slew, total = spec.slew, 0.0
    for k in range(len(spec.stages)):
        end = min(k + 2, len(spec.stages))
        sub = replace(spec, stages=spec.stages[k:end], sides=spec.sides[k:end],
                      senses=spec.senses[k:end], slew=slew)
        res = run_spice(kit, sub, kind, build)
        # the sub-path's input rises on its first edge; take the edge the path has here
        key = (f"{sub.instance_name(0)}/{sub.stages[0].output}", sub.out_rises(dirs[k])[1])
        total += res.arrival[key]
        slew = res.slew[key]
    return total


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("libs", nargs="+", help="merged Liberty, one per flavour x corner")
    ap.add_argument("--build", default="build", help="ngspice cache")
    a = ap.parse_args()
    kit = find_kit()
    print("| library | input | path edge | ngspice ps | NLDM from ngspice stages ps | error % |")
    print("|---|---|---|---:|---:|---:|")
    start = time.perf_counter()
    for path in map(Path, a.libs):
        lib = liberty.read(path)
        flavour = lib.cells[0].flavour
        kind = lib.cells[0].netlist_kind
        spec = path_spec(kit, lib, flavour)
        shapes = [("linear ramp", linear(lib.header))]
        if spec.driver.name:
            shapes.append((f"driver {spec.driver.name}", spec.driver))
        for label, driver in shapes:
            s = replace(spec, driver=driver)
            whole = run_spice(kit, s, kind, Path(a.build))
            last = f"{s.instance_name(len(s.stages) - 1)}/{s.stages[-1].output}"
            for in_rise in (True, False):
                real = whole.arrival[(last, s.out_rises(in_rise)[-1])]
                est = nldm_path(kit, s, kind, Path(a.build), in_rise)
                print(f"| {lib.name} | {label} | {'rise' if s.out_rises(in_rise)[-1] else 'fall'} | "
                      f"{real:.6g} | {est:.6g} | {100 * (est / real - 1):+.2f} |", flush=True)
    print(f"\n{time.perf_counter() - start:.1f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
