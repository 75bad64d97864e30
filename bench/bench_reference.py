"""Benchmark: what the independent reference's step cap buys. One cell of a written Liberty,
every edge of every sensitising state of one pin at the cell's first, middle and last slew and
load, run with the reference's step count (lowvolt.check.direct.runs.STEPS) and with others;
each against the finest: the worst difference in delay, transition, internal energy and pin
charge, and the ngspice CPU.

    .venv/bin/python bench/bench_reference.py LIB --cell FAx1_ASAP7_75t_R [--pin A]
        [--steps 25,50,200] [--build build/bench-reference] [--jobs 3]
"""
from __future__ import annotations

import argparse
import itertools
import resource
from pathlib import Path

import numpy as np

from lowvolt.check import libfile
from lowvolt.check.direct import runs, stimulus, subckt
from lowvolt.check.validate import _shapes, _thresholds, CellRef, named_corner
from lowvolt.kit import find_kit
from lowvolt.simulate import Simulator, run_all


def cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("lib")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--pin", default="")
    ap.add_argument("--steps", default="25,50,200")
    ap.add_argument("--taus", default="", help="instead of --steps: first windows of these many "
                    "output time constants (runs.SETTLE_TAUS), e.g. 10,40: the energy's own noise")
    ap.add_argument("--build", default="build/bench-reference")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    kit = find_kit()
    facts = libfile.read(Path(a.lib))
    m = next(c for c in facts.cells if c.name == a.cell)
    corner = named_corner(facts.name)
    kind = facts.netlist_kind or "pex"
    ref = CellRef(facts, m, corner, kind, subckt.cell(kit, m.name, m.flavour, kind))
    ref.thresholds, ref.shapes = _thresholds(facts), _shapes(ref)
    sim = Simulator(Path(a.build), kit.osdi)
    setup = runs.Setup(kit, corner, kind)
    ref.dc = runs.dc_states(sim, setup, ref.net, m.inputs, m.outputs)
    pin = a.pin or m.inputs[0]
    pick = lambda x: sorted({float(x[0]), float(x[len(x) // 2]), float(x[-1])})
    states = sorted({tuple(sorted(s.items())) for o in m.outputs for s in ref.sensitising(pin, o)})
    reqs = [(st, r, s) for st in states for r in (True, False) for s in pick(m.index_1)]
    loads = tuple(c * facts.units.cap for c in pick(m.index_2))
    results = {}
    knob = "SETTLE_TAUS" if a.taus else "STEPS"
    for n in sorted(int(x) for x in (a.taus or a.steps).split(",")):
        setattr(runs, knob, n)
        c0 = cpu()
        done = run_all(reqs, lambda q: runs.edge_runs(
            sim, setup, ref.net, m.inputs, m.outputs, ref.thresholds, ref.dc,
            stimulus.edge(ref.shapes[q[1]], q[2], facts.units.time),
            runs.EdgeRequest(pin, q[1], q[0], q[2], loads, True), "s"), a.jobs, progress=False)
        results[n] = (done, cpu() - c0)
    finest = max(results)
    print(f"{m.name} {corner.name} ({kind}), pin {pin}: {len(reqs)} edges x {len(loads)} loads")
    for n, (done, c) in sorted(results.items()):
        worst = {"delay": 0.0, "transition": 0.0, "energy": 0.0, "pin charge": 0.0,
                 "energy / leakage energy": 0.0}
        for runs_n, runs_f in zip(done, results[finest][0]):
            for x, y in zip(runs_n, runs_f):
                for o in x.outputs:
                    worst["delay"] = max(worst["delay"], abs(x.outputs[o].delay / y.outputs[o].delay - 1))
                    worst["transition"] = max(worst["transition"],
                                              abs(x.outputs[o].transition / y.outputs[o].transition - 1))
                    # energy against the edge's own scale: an output fall's is near zero
                    scale = abs(y.internal_energy(o)) + y.load * y.vdd ** 2
                    worst["energy"] = max(worst["energy"],
                                          abs(x.internal_energy(o) - y.internal_energy(o)) / scale)
                    worst["energy / leakage energy"] = max(
                        worst["energy / leakage energy"],
                        abs(x.internal_energy(o) - y.internal_energy(o)) / min(x.leakage_energy, y.leakage_energy))
                worst["pin charge"] = max(worst["pin charge"], abs(x.pin_charge / y.pin_charge - 1))
        print(f"{knob} {n:4d}: ngspice CPU {c:7.1f} s; worst against {knob} {finest}: " +
              ", ".join(f"{k} {v:.3%}" for k, v in worst.items()))


if __name__ == "__main__":
    main()
