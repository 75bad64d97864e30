"""Command line: lowvolt characterize | merge | compare | validate | verilog | map | sdf | path | views | flow | fit | datasheet | unmet."""
from __future__ import annotations

import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

from .kit import FLAVOURS, KitError, find_kit, vt_name


def _list(text: str) -> list[str]:
    return [x for x in (t.strip() for t in text.split(",")) if x]


def _existing(paths: list[str], what: str) -> list[Path]:
    out = [Path(p) for p in paths]
    missing = [str(p) for p in out if not p.exists()]
    if missing:
        raise KitError(f"{what}: no such file(s): {', '.join(missing)}")
    return out


def cell_lib_path(out: Path, corner_name: str, cell_full: str) -> Path:
    return out / "lib" / corner_name / f"{cell_full}.lib"


def cmd_characterize(a) -> int:
    from .cardcheck import check_cards
    from .characterize import CELLS, check_cells
    from .corners import kit_corners, resolve
    from .files import write_atomic
    from .reference import use_disk_cache
    from .simulate import Ledger

    kit = find_kit()
    out = Path(a.out)
    use_disk_cache(out / "cache" / "shipped")
    cells = check_cells(_list(a.cells) if a.cells else list(CELLS), kit)
    flavours = _list(a.flavours)
    for f in flavours:
        if f not in FLAVOURS:
            raise KitError(f"unknown flavour {f!r}: expected one of {', '.join(FLAVOURS)}")
    corners = [resolve(kit, c) for c in _list(a.corners)] if a.corners else kit_corners(kit)
    # the cards say what the record says, or nothing is characterised on them
    check_cards(kit, [c.process for c in corners])
    if a.each:
        return _characterize_each(kit, cells, flavours, corners, out, a)
    t0 = time.monotonic()
    ledger = Ledger()
    models = _characterize_write(kit, cells, flavours, corners, out, a, ledger)
    wall = time.monotonic() - t0
    if a.profile:
        write_atomic(Path(a.profile), json.dumps({
            **ledger.to_json(), "wall": wall, "jobs": a.jobs,
            "cells": [{"cell": m.name, "corner": m.corner.name, "floor_cpu": m.floor_cpu,
                       "index_1": list(map(float, m.index_1)), "index_2": list(map(float, m.index_2)),
                       "arcs": len(m.power)} for m in models]}, indent=1))
    cached = sum(r.cached for r in ledger.rows)
    # what the operating system counted for every child of this process: the runs above and
    # nothing else (the printed figure is checked against it, tests/test_simulate.py)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterised {len(models)} cell views in {wall:.1f} s wall, "
          f"ngspice {ledger.cpu:.1f} s CPU in {len(ledger.rows)} runs of all phases "
          f"({cached} cached, {sum(r.failed for r in ledger.rows)} failed and answered); "
          f"child processes {usage.ru_utime + usage.ru_stime:.1f} s CPU")
    return 0


def _characterize_write(kit, cells, flavours, corners, out: Path, a, ledger=None) -> list:
    """Characterise and write one per-cell Liberty file per model; every ngspice run goes to
    `ledger` (a fresh one if none is given)."""
    from . import liberty
    from .characterize import characterize
    from .reference import header_for, read_cell
    from .simulate import Ledger
    ledger = ledger if ledger is not None else Ledger()
    models = characterize(kit, cells, flavours, corners, out, a.netlist, a.jobs, ledger=ledger)
    with ledger.phase("writing"):
        paths = []
        for m in models:
            header = header_for(kit, m.flavour, m.corner.process)
            path = cell_lib_path(out, m.corner.name, m.name)
            liberty.write(path, [m], header, m.corner,
                          name=f"{m.corner.library_name(vt_name(m.flavour))}__{m.name}")
            paths.append(path)
    for m, path in zip(models, paths):
        shipped = read_cell(kit, m.cell, m.flavour, m.corner.process)
        # every run whose deck is this cell's (its DC, arcs, calibration and refinement)
        own = [r for r in ledger.rows if r.deck.split(".")[0] == m.name and m.corner.name in r.deck]
        print(f"{m.corner.name} {m.name}: {len(m.timing)} timing groups "
              f"(shipped {len(shipped.arcs)}), {len(own)} ngspice runs, "
              f"{sum(r.cached for r in own)} cached, ngspice {sum(r.cpu for r in own):.1f} s CPU -> {path}",
              flush=True)
    return models


def _characterize_each(kit, cells, flavours, corners, out: Path, a) -> int:
    """--each: one cell at a time (every flavour and corner of it), so that a cell that fails
    costs only itself: its error is printed and recorded, the others are written. Each cell's
    CPU (every ngspice run it started, failed ones included, and this process's own) goes to
    <out>/cpu/<cell>.json for bench/bench_kit.py. Exit 3 if any cell failed."""
    import json
    import os
    from .characterize import NoSwitchError
    from .files import write_atomic
    from .simulate import SimulationError
    failed = []
    t_all = time.monotonic()
    for cell in cells:
        t0, c0 = time.monotonic(), os.times()
        try:
            models = _characterize_write(kit, [cell], flavours, corners, out, a)
            error = None
        except (SimulationError, NoSwitchError, KitError) as e:
            models, error = [], f"{type(e).__name__}: {e}"
            failed.append(cell)
            print(f"lowvolt: error: {cell}: {e}", file=sys.stderr, flush=True)
        c1 = os.times()
        record = dict(cell=cell, flavours=flavours, corners=[k.name for k in corners],
                      wall=time.monotonic() - t0,
                      ngspice_cpu=(c1.children_user + c1.children_system)
                      - (c0.children_user + c0.children_system),
                      python_cpu=(c1.user + c1.system) - (c0.user + c0.system),
                      kept_cpu=sum(m.ngspice_cpu for m in models),
                      decks=sum(m.decks for m in models), cached=sum(m.cached for m in models),
                      timing_groups=sum(len(m.timing) for m in models), error=error)
        write_atomic(out / "cpu" / f"{cell}.json", json.dumps(record, indent=1) + "\n")
    print(f"characterised {len(cells) - len(failed)} of {len(cells)} cells in "
          f"{time.monotonic() - t_all:.1f} s wall" + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 3 if failed else 0


def cmd_merge(a) -> int:
    """Only what passed: every per-cell file validated against the independent reference (or
    its verdict reused), what misses left out by name, then the merge."""
    from . import liberty, verdict
    from .files import write_atomic
    paths = _existing(a.inputs, "merge")
    out = Path(a.output)
    # bad input ends here, before any ngspice run and before anything is written
    libs = liberty.mergeable(paths)
    kit = find_kit()
    got = verdict.verdicts(kit, paths, Path(a.build), points=a.points, seed=a.seed, jobs=a.jobs,
                           netlist=a.netlist or None, progress=True)
    choice = verdict.choose(got.by_path)
    corner, flavour = libs[0].corner.name, libs[0].cells[0].flavour
    command = "lowvolt merge " + " ".join([str(out), *map(str, paths)])
    settings = f"points {a.points}, seed {a.seed}"
    notes = verdict.notes(choice, settings)
    left_report = out.with_suffix(".left_out.md")
    # the inputs must still be the files the verdicts are for
    changed = [p for p, v in got.by_path.items() if verdict.digest(p) != v.digest]
    if changed:
        raise verdict.VerdictError(f"merge: {', '.join(map(str, changed))} changed during the "
                                   "merge: run it again")
    write_atomic(left_report, verdict.report(choice, out.stem, corner, flavour, command, got.by_path))
    print(f"verdicts: {len(paths) - len(got.validated)} of {len(paths)} files from "
          f"{Path(a.build) / 'verdicts'}, {len(got.validated)} validated (reference ngspice CPU "
          f"{got.cpu:.1f} s)")
    for line in notes[1:]:
        print(line)
    if not choice.keep:
        print(f"lowvolt: error: merge: no cell of {len(paths)} files passed; {out} not written "
              f"(see {left_report})", file=sys.stderr)
        return 1
    liberty.merge(paths, out, keep=set(choice.keep), drop=tuple(choice.dropped), notes=tuple(notes),
                  libs=libs)
    print(f"merged {len(choice.keep)} of {len(choice.cells)} cells -> {out}; left out: "
          + (", ".join(choice.keys(corner, flavour)) or "nothing") + f" ({left_report})")
    return 0


def cmd_compare(a) -> int:
    from .compare import compare_libraries
    kit = find_kit()
    dirs = {}
    for spec in a.lib_dir or ["build/lib"]:
        label, _, path = spec.rpartition("=")
        dirs[label or a.netlist or "ours"] = Path(path)
    report, unmatched = compare_libraries(kit, dirs, _list(a.corner), _list(a.flavours), Path(a.out))
    print(f"compare: {len(unmatched)} entries of ours with no shipped counterpart (in no median)")
    for u in unmatched:
        print(f"  unmatched {u}")
    print(f"wrote {report}")
    return 0


def cmd_validate(a) -> int:
    from .check.report import table
    from .check.validate import validate
    from .reference import TABLES
    kit = find_kit()
    if a.corner:
        from .corners import resolve
        corners = [resolve(kit, c) for c in _list(a.corner)]
        found = {c.name: sorted((Path(a.lib_dir) / c.name).glob("*.lib")) for c in corners}
        empty = [name for name, libs in found.items() if not libs]
        paths = [p for libs in found.values() for p in libs]
        if empty:
            raise KitError(f"validate: no Liberty under {a.lib_dir} for corner(s) {', '.join(empty)}")
        paths += _existing(a.libs, "validate")
    else:
        if not a.libs:
            raise KitError("validate: name Liberty files or --corner")
        corners, paths = [], _existing(a.libs, "validate")
    at = []
    for spec in a.at:
        parts = spec.split(":")
        try:
            cell = parts[0] if len(parts) == 3 else None
            slew, load = (float(x) for x in parts[-2:])
            if len(parts) not in (2, 3):
                raise ValueError
        except ValueError:
            raise KitError(f"validate: --at {spec!r} is not [CELL:]SLEW:LOAD (library units)") from None
        at.append((slew, load, cell))
    results: dict = {}
    checks, info = validate(kit, paths, Path(a.build), points=a.points, seed=a.seed, jobs=a.jobs,
                            netlist=a.netlist or None, at=at, results=results, edges=not a.static)
    failed = [c for c in checks if not c.ok]
    for c in sorted(failed, key=lambda c: -abs(c.error) if c.error == c.error else 0)[:a.show]:
        print(c.line())
    for line in info:
        print(f"info {line}")
    print("\n".join(table(checks)))
    timing = [c for c in checks if c.table in TABLES]
    print(f"validate: {len(checks)} checks, {len(failed)} failed")
    for corner in corners:
        these = [c for c in timing if c.point.startswith("off-grid") and c.corner == corner.name]
        if these:
            w = max(these, key=lambda c: abs(c.error))
            print(f"worst off-grid at {corner.name} ({len(these)} values): {w.line()}")
    if a.report:
        from .files import write_atomic
        write_atomic(Path(a.report), "\n".join(c.line() for c in checks) + "\n")
    if a.summary and a.static:
        raise KitError("validate: --summary needs the transients (drop --static)")
    if a.summary:
        from .check import report
        command = "lowvolt validate " + " ".join(sys.argv[2:] if sys.argv[1:2] == ["validate"] else sys.argv[1:])
        report.write(Path(a.summary), kit, checks, info, results, command)
        print(f"wrote {a.summary}")
    if a.matrix:
        from . import liberty
        from .accuracy import matrix
        from .files import write_atomic
        libs = [liberty.read(p) for p in paths]
        command = "lowvolt validate " + " ".join(sys.argv[2:] if sys.argv[1:2] == ["validate"] else sys.argv[1:])
        write_atomic(Path(a.matrix), matrix(kit, checks, libs, corners, command, Path(a.fit_dir)))
        print(f"wrote {a.matrix}")
    return 1 if failed else 0


def cmd_verilog(a) -> int:
    from .verilog import write_models
    written = write_models(_existing(a.libs, "verilog"), Path(a.out))
    print(f"wrote {len(written)} cell models to {a.out}")
    return 0


def cmd_map(a) -> int:
    from .synth import map_design
    libs = _existing(a.lib, "map")
    counts = map_design(libs, _existing([a.design], "map")[0], a.top, Path(a.out),
                        _list(a.full_adders))
    print(f"mapped {a.top} -> {a.out}: " + ", ".join(f"{n} x{k}" for n, k in sorted(counts.items())))
    return 0


def cmd_sdf(a) -> int:
    from .sdf import check_sdf, write_sdf
    libs = _existing(a.lib, "sdf")
    netlist = _existing([a.netlist], "sdf")[0]
    write_sdf(libs, netlist, a.top, Path(a.out), Path(a.sdc) if a.sdc else None)
    ann = check_sdf(libs, netlist, a.top, Path(a.out))
    print(f"wrote {a.out}: OpenSTA annotates {ann.annotated} of {ann.total} cell arcs")
    return 0 if ann.annotated == ann.total else 1


def cmd_path(a) -> int:
    from .files import write_atomic
    from .gates import icarus_verdicts, path_goal, path_verdicts
    from .path import compare_path, report, stage_waveforms
    from .playback import play
    from .verilog import write_models
    kit = find_kit()
    rows, bad, stages = [], [], []
    for lib in _existing(a.libs, "path"):
        work = Path(a.out) / lib.stem
        spec, sta, these = compare_path(kit, lib, work, Path(a.build), a.netlist or None)
        rows += these
        goals = [path_goal(r.sta, r.spice, "") for r in these]
        if not all(g.ok for g in goals):
            stages += stage_waveforms(kit, spec, sta, these[0].netlist_kind, Path(a.build))
        for r, v, g in zip(these, path_verdicts(these), goals):
            flag = "ok" if g.ok else ("over goal" if v.ok else "FAIL")
            print(f"{r.corner} {r.flavour} {r.netlist_kind} out {'rise' if r.out_rise else 'fall'}: "
                  f"OpenSTA {r.sta:.2f} ps, ngspice {r.spice:.2f} ps, {100 * r.error:+.2f} % {flag}")
            if not v.ok:
                bad.append(v)
        if a.icarus:
            edges = play(spec, sta, write_models([lib], work / "models"), work)
            verdicts = icarus_verdicts(edges)
            worst = max(verdicts, key=lambda v: abs(v.value) if v.value == v.value else math.inf)
            print(f"{spec.corner.name} {spec.flavour} Icarus: {len(edges)} edges, worst "
                  f"|Icarus - OpenSTA| {abs(worst.value) * 1000:.2f} fs ({worst.what})")
            bad += [v for v in verdicts if not v.ok]
    if a.report:
        write_atomic(Path(a.report), report(rows, "Four-cell path: OpenSTA on our Liberty vs ngspice",
                                                stages))
        print(f"wrote {a.report}")
    return 1 if bad else 0


def cmd_views(a) -> int:
    """Every merged library in --lib-dir: cell models, the design mapped, its SDF checked."""
    from .sdf import check_sdf, write_sdf
    from .synth import map_design
    from .verilog import write_models
    libs = sorted(Path(a.lib_dir).glob("lowvolt_asap7_*.lib"))
    if not libs:
        raise KitError(f"views: no merged lowvolt_asap7_*.lib in {a.lib_dir}")
    failed = 0
    for lib in libs:
        out = Path(a.out) / lib.stem
        write_models([lib], out / "models")
        counts = map_design([lib], Path(a.design), a.top, out / f"{a.top}.v", _list(a.full_adders))
        write_sdf([lib], out / f"{a.top}.v", a.top, out / f"{a.top}.sdf")
        ann = check_sdf([lib], out / f"{a.top}.v", a.top, out / f"{a.top}.sdf")
        failed += ann.annotated != ann.total
        print(f"{lib.stem}: {sum(counts.values())} cells ({', '.join(f'{n.split(chr(95))[0]} x{k}' for n, k in sorted(counts.items()))}); "
              f"SDF annotates {ann.annotated}/{ann.total} cell arcs -> {out}")
    return 1 if failed else 0


def cmd_fit(a) -> int:
    from .characterize import check_cells, CELLS
    from .corners import parse_corner
    from .fitrun import (default_corners, devicefit_report, held_out_verdicts, run_fits, run_scaling,
                         write_fit_files)
    kit = find_kit()
    out, reports = Path(a.out), Path(a.reports)
    # Any supply: the fit needs only process, supply and temperature from the name.
    corners = [parse_corner(c) for c in _list(a.corners)] if a.corners else default_corners(kit)
    flavours = _list(a.flavours)
    for f in flavours:
        if f not in FLAVOURS:
            raise KitError(f"unknown flavour {f!r}: expected one of {', '.join(FLAVOURS)}")
    run = run_fits(kit, corners, out, flavours, a.jobs)
    files = write_fit_files(run, out)
    rep = devicefit_report(run, reports / "devicefit.md", reports / "devicefit")
    verdicts = held_out_verdicts(run)
    bad = [v for v in verdicts if not v.ok]
    for cf, v in zip(run.corner_fits, verdicts):
        print(f"{cf.corner} {cf.flavour} {cf.kind}mos: VT0={cf.fit.VT0:.4f} V "
              f"S={cf.fit.S * 1e3:.2f} mV/dec fit worst {cf.fit_worst:.2%}, "
              f"held-out worst {cf.hold_worst:.2%}" + ("" if v.ok else f"  > {v.bound:.0%}"))
    print(f"wrote {len(files)} fit files under {out / 'fit'} and {rep}; "
          f"{len(bad)} of {len(run.corner_fits)} fits exceed the held-out bound (causes in the report)")
    if a.lib_dir:
        cells = check_cells(_list(a.cells) if a.cells else list(CELLS))
        # The report names the command that produced it, options as given.
        command = "lowvolt fit" + "".join(
            f" --{k.replace('_', '-')} {v}" for k, v in
            (("corners", a.corners), ("flavours", a.flavours), ("out", a.out),
             ("lib_dir", a.lib_dir), ("cells", a.cells), ("jobs", a.jobs)) if v not in ("", None))
        rows, missing = run_scaling(kit, run, corners, _list(a.lib_dir), cells, flavours,
                                    reports / "scaling.md", a.jobs, command,
                                    out / "fit" / "predicted")
        print(f"scaling: {len(rows)} rows compared, {len(missing)} libraries missing -> "
              f"{reports / 'scaling.md'}")
    return 0


def cmd_datasheet(a) -> int:
    from .characterize import CELLS, check_cells
    from .reference import use_disk_cache
    kit = find_kit()
    cells = check_cells(_list(a.cell) if a.cell else list(CELLS))
    from .datasheet import ACTIVITY, DEPTH, write_datasheet
    use_disk_cache(Path(a.out).parent / "cache" / "shipped")
    fit_dir = Path(a.fit_dir) if a.fit_dir else None
    if not Path(a.lib_dir).is_dir():
        raise KitError(f"datasheet: library folder {a.lib_dir} does not exist")
    if not a.cell:
        # every cell: those with no Liberty at all are named, the others drawn
        have = [c for c in cells if any(Path(a.lib_dir).glob(f"*/{c}_ASAP7_75t_*.lib"))]
        for c in cells:
            if c not in have:
                print(f"{c}: no Liberty under {a.lib_dir}, no datasheet")
        if not have:
            raise KitError(f"datasheet: no Liberty of any cell under {a.lib_dir}")
        cells = have
    for cell in cells:
        ds = write_datasheet(kit, cell, Path(a.lib_dir), Path(a.out), fit_dir)
        print(f"{cell}: {len(ds.views.found)} corner x flavour views, {len(ds.views.missing)} "
              f"missing -> {ds.pdf} and {len(ds.pngs)} PNGs")
        for m in ds.minima:
            where = (f"{m.estimate:.3f} V, {m.estimate_energy:.4g} (interpolated between "
                     f"{m.between[0]:g} and {m.between[1]:g} V)" if m.estimate is not None
                     else "an end of the characterised range")
            print(f"{cell} {m.flavour} TT: minimum energy per cycle at {where}; lowest "
                  f"characterised: {m.supply:g} V, {m.energy:.4g} (library energy unit); "
                  f"activity {ACTIVITY:g}, logic depth {DEPTH}")
    return 0


def cmd_flow(a) -> int:
    """The spine: the block through ORFS at each corner on our library alone, then sign-off;
    bad input (libraries of mixed corners, a missing file) ends before anything is written."""
    from . import flow, spine
    from .files import write_atomic
    kit = find_kit()
    corners = [_existing(_list(group), "flow") for group in a.liberty]
    try:
        for paths in corners:
            flow.load_libraries([p.resolve() for p in paths])
        out = Path(a.out).resolve()
        if flow._inside_repo(out):
            raise flow.FlowError(f"flow: the run folder {out} lies inside the repository; give one outside it")
    except flow.FlowError as e:
        raise KitError(str(e)) from e
    if a.write_only:
        for paths in corners:
            lib = flow.load_libraries([p.resolve() for p in paths])
            s = flow.write_setup(kit, Path(a.design), a.top, paths, out / lib.corner)
            print(f"{lib.corner}: wrote {s.config} and {s.sdc}")
        return 0
    runs = []
    for paths in corners:
        lib = flow.load_libraries([p.resolve() for p in paths])
        cr = spine.run_corner(kit, Path(a.design), a.top, paths, out / lib.corner, out / "baseline",
                              a.cores)
        runs.append(cr)
        print("\n".join(spine.summary(cr)), flush=True)
    if a.report:
        command = a.command or "lowvolt flow " + " ".join(sys.argv[2:])
        write_atomic(Path(a.report), spine.report(runs, command, a.note))
        print(f"wrote {a.report}")
    return 0 if all(r.ok for r in runs) else 1


def cmd_unmet(a) -> int:
    from .unmet import UnmetError, load, render
    try:
        unmet = load(Path(a.file)) if a.file else load()
    except UnmetError as e:
        raise KitError(str(e)) from e
    print(render(unmet), end="")
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="lowvolt", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)

    c = sub.add_parser("characterize", help="characterise cells into per-cell Liberty files")
    c.add_argument("--cells", default="",
                   help="comma list of cell names, families (AO, OA, INVBUF, SIMPLE), globs "
                        "('AOI*') or all; default the ten-cell sample")
    c.add_argument("--each", action="store_true",
                   help="one cell at a time; a failed cell is reported and the others written "
                        "(exit 3 if any failed)")
    c.add_argument("--flavours", default="R,L,SL")
    c.add_argument("--corners", default="", help="comma list; default the kit's TT, FF, SS")
    c.add_argument("--netlist", choices=("pex", "cdl"), default="pex")
    c.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; default: the cores this process may use")
    c.add_argument("--out", default="build")
    c.add_argument("--profile", default="",
                   help="write every ngspice run (phase, deck, CPU, time points) and each phase's time as JSON")
    c.set_defaults(fn=cmd_characterize)

    m = sub.add_parser("merge", help="merge the per-cell Liberty files of one flavour x corner that pass validation")
    m.add_argument("output")
    m.add_argument("inputs", nargs="+")
    m.add_argument("--build", default="build/validate",
                   help="the reference's cache and the verdicts (BUILD/verdicts/), as lowvolt validate's")
    m.add_argument("--points", type=int, default=2, help="off-grid decks per cell, as lowvolt validate")
    m.add_argument("--seed", type=int, default=1)
    m.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; default: the cores this process may use")
    m.add_argument("--netlist", choices=("pex", "cdl"), default="",
                   help="the kit netlist to validate against; default: the one the Liberty records")
    m.set_defaults(fn=cmd_merge)

    k = sub.add_parser("compare", help="compare written Liberty with the shipped tables")
    k.add_argument("--corner", required=True, help="comma list of corners")
    k.add_argument("--flavours", default="R,L,SL")
    k.add_argument("--lib-dir", action="append",
                   help="[LABEL=]DIR holding <corner>/<CELL>.lib; repeat to compare several "
                        "(e.g. pex=build/pex/lib cdl=build/cdl/lib); default build/lib")
    k.add_argument("--netlist", default="", help="label for an unlabelled --lib-dir")
    k.add_argument("--out", default="reports")
    k.set_defaults(fn=cmd_compare)

    v = sub.add_parser("validate", help="every entry of written Liberty against the independent reference")
    v.add_argument("libs", nargs="*")
    v.add_argument("--corner", default="", help="comma list: validate every Liberty under --lib-dir/<corner>/")
    v.add_argument("--lib-dir", default="build/lib")
    v.add_argument("--matrix", default="", help="write the corner x flavour x table summary (markdown)")
    v.add_argument("--fit-dir", default="build/fit", help="device fits, for the threshold margins")
    v.add_argument("--points", type=int, default=2, help="off-grid decks per cell (each a slew and two loads)")
    v.add_argument("--at", action="append", default=[], metavar="[CELL:]SLEW:LOAD",
                   help="a (slew, load) point to check besides, library units, in every cell or "
                        "in CELL (e.g. AOI22xp5) only; repeat")
    v.add_argument("--seed", type=int, default=1)
    v.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; default: the cores this process may use")
    v.add_argument("--netlist", choices=("pex", "cdl"), default="",
                   help="the kit netlist to play back against; default: the one the Liberty records")
    v.add_argument("--build", default="build/validate", help="its own cache and failed decks")
    v.add_argument("--report", default="", help="write every check to this file")
    v.add_argument("--summary", default="", help="write the per-library, per-entry report "
                   "(markdown, e.g. reports/validate.md)")
    v.add_argument("--show", type=int, default=40, help="failed checks to print")
    v.add_argument("--static", action="store_true", help="no transients: completeness, table "
                   "shape, header, limits, area, and function, sense and leakage from DC")
    v.set_defaults(fn=cmd_validate)

    vm = sub.add_parser("verilog", help="Verilog cell models with specify blocks from Liberty")
    vm.add_argument("libs", nargs="+")
    vm.add_argument("--out", default="build/verilog")
    vm.set_defaults(fn=cmd_verilog)

    mp = sub.add_parser("map", help="map a design onto Liberty with Yosys (abc -liberty)")
    mp.add_argument("--lib", action="append", required=True, help="Liberty file; repeat")
    mp.add_argument("--design", default="tests/cases/adder_cmp.v")
    mp.add_argument("--top", default="adder_cmp")
    mp.add_argument("--full-adders", default="adder4",
                    help="comma list of modules whose adders become FAx1 (extract_fa); '' for none")
    mp.add_argument("--out", required=True, help="mapped Verilog netlist")
    mp.set_defaults(fn=cmd_map)

    sd = sub.add_parser("sdf", help="SDF of a mapped netlist from OpenSTA, checked by read_sdf")
    sd.add_argument("--lib", action="append", required=True, help="Liberty file; repeat")
    sd.add_argument("--netlist", required=True)
    sd.add_argument("--top", default="adder_cmp")
    sd.add_argument("--sdc", default="")
    sd.add_argument("--out", required=True)
    sd.set_defaults(fn=cmd_sdf)

    pa = sub.add_parser("path", help="4-cell path: OpenSTA on our Liberty vs ngspice (and Icarus)")
    pa.add_argument("libs", nargs="+", help="merged Liberty, one per flavour x corner")
    pa.add_argument("--netlist", choices=("pex", "cdl"), default="",
                    help="default: the kind the Liberty was characterised from")
    pa.add_argument("--icarus", action="store_true", help="also play the path back in Icarus")
    pa.add_argument("--out", default="build/path")
    pa.add_argument("--build", default="build", help="ngspice cache and failed decks")
    pa.add_argument("--report", default="", help="e.g. reports/paths.md")
    pa.set_defaults(fn=cmd_path)

    vw = sub.add_parser("views", help="models, mapped design and SDF for every merged library")
    vw.add_argument("--lib-dir", default="build/lib")
    vw.add_argument("--design", default="tests/cases/adder_cmp.v")
    vw.add_argument("--top", default="adder_cmp")
    vw.add_argument("--full-adders", default="adder4")
    vw.add_argument("--out", default="build/views")
    vw.set_defaults(fn=cmd_views)

    fl = sub.add_parser("flow", help="the spine: a block through ORFS on our library, then sign-off")
    fl.add_argument("--design", default="tests/cases/adder_cmp.v")
    fl.add_argument("--top", default="adder_cmp")
    fl.add_argument("--liberty", action="append", required=True,
                    help="one corner's merged Liberty (comma list); repeat for each corner")
    fl.add_argument("--out", required=True, help="run folder, outside the repository")
    fl.add_argument("--cores", type=int, default=1, help="ORFS NUM_CORES (default 1)")
    fl.add_argument("--write-only", action="store_true", help="write config.mk and SDC, run nothing")
    fl.add_argument("--report", default="", help="e.g. reports/flow.md")
    fl.add_argument("--command", default="", help="the command to name in the report")
    fl.add_argument("--note", default="", help="what the report says after the command")
    fl.set_defaults(fn=cmd_flow)

    f = sub.add_parser("fit", help="fit Eq. (1) to device sweeps; predict supply scaling")
    f.add_argument("--corners", default="", help="comma list, any supply; default the kit's "
                   "three and each process at 500, 350, 150 mV")
    f.add_argument("--flavours", default="R,L,SL")
    f.add_argument("--out", default="build", help="fit files go to OUT/fit/, cache to OUT/cache/")
    f.add_argument("--reports", default="reports", help="devicefit.md (and scaling.md) go here")
    f.add_argument("--lib-dir", default="", help="DIR[,DIR...] holding "
                   "<corner>/<CELL>_ASAP7_75t_<F>.lib (the first that has a file wins): "
                   "compare the scaling prediction with these tables")
    f.add_argument("--cells", default="", help="cells for the scaling comparison; default all ten")
    f.add_argument("--jobs", type=int, default=3,
                   help="parallel ngspice runs and stage-model workers (default 3)")
    f.set_defaults(fn=cmd_fit)

    d = sub.add_parser("datasheet", help="a cell's PDF and PNGs from the Liberty under --lib-dir")
    d.add_argument("--cell", default="", help="comma list; default all ten")
    d.add_argument("--lib-dir", default="build/lib", help="DIR/<corner>/<CELL>_ASAP7_75t_<F>.lib")
    d.add_argument("--fit-dir", default="build/fit/predicted",
                   help="device-fit predictions from `lowvolt fit --lib-dir` (where they exist)")
    d.add_argument("--out", default="build/datasheet")
    d.set_defaults(fn=cmd_datasheet)

    u = sub.add_parser("unmet", help="print the unmet list: every figure not met, every part not built")
    u.add_argument("--file", default="", help="default: unmet.toml at the repository root")
    u.set_defaults(fn=cmd_unmet)

    a = p.parse_args(argv)
    try:
        return a.fn(a)
    except KitError as e:
        print(f"lowvolt: error: {e}", file=sys.stderr)
        return 2
    except Exception as e:  # noqa: BLE001 - every failure ends in a named, non-zero exit
        from .characterize import NoSwitchError
        from .check.boolexpr import ExprError
        from .check.direct.runs import ReferenceError
        from .check.direct.stimulus import StimulusError
        from .check.libfile import LibFileError
        from .liberty import LibertyError
        from .sdf import SdfError
        from .simulate import SimulationError
        from .tools import ToolError
        from .verdict import VerdictError
        if isinstance(e, (SimulationError, LibertyError, ToolError, SdfError, NoSwitchError,
                          ReferenceError, LibFileError, StimulusError, ExprError, VerdictError)):
            print(f"lowvolt: error: {e}", file=sys.stderr)
            return 3
        raise


if __name__ == "__main__":
    sys.exit(main())
