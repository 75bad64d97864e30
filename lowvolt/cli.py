"""Command line: lowvolt characterize | merge | compare | validate | fit."""
from __future__ import annotations

import argparse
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
    from . import liberty
    from .characterize import CELLS, characterize, check_cells
    from .corners import kit_corners, resolve
    from .reference import header_for, read_cell, use_disk_cache

    kit = find_kit()
    out = Path(a.out)
    use_disk_cache(out / "cache" / "shipped")
    cells = check_cells(_list(a.cells) if a.cells else list(CELLS))
    flavours = _list(a.flavours)
    for f in flavours:
        if f not in FLAVOURS:
            raise KitError(f"unknown flavour {f!r}: expected one of {', '.join(FLAVOURS)}")
    corners = [resolve(kit, c) for c in _list(a.corners)] if a.corners else kit_corners(kit)
    t0 = time.monotonic()
    models = characterize(kit, cells, flavours, corners, out, a.netlist, a.jobs)
    wall = time.monotonic() - t0
    for m in models:
        header = header_for(kit, m.flavour, m.corner.process)
        path = cell_lib_path(out, m.corner.name, m.name)
        liberty.write(path, [m], header, m.corner,
                      name=f"{m.corner.library_name(vt_name(m.flavour))}__{m.name}")
        shipped = read_cell(kit, m.cell, m.flavour, m.corner.process)
        print(f"{m.corner.name} {m.name}: {len(m.timing)} timing groups "
              f"(shipped {len(shipped.arcs)}), {m.decks} decks, {m.cached} cached, "
              f"ngspice {m.ngspice_cpu:.1f} s CPU -> {path}")
    cpu = sum(m.ngspice_cpu for m in models)
    print(f"characterised {len(models)} cell views in {wall:.1f} s wall, "
          f"ngspice {cpu:.1f} s CPU, {sum(m.decks for m in models)} decks "
          f"({sum(m.cached for m in models)} cached)")
    return 0


def cmd_merge(a) -> int:
    from . import liberty
    paths = _existing(a.inputs, "merge")
    liberty.merge(paths, Path(a.output))
    print(f"merged {len(paths)} files -> {a.output}")
    return 0


def cmd_compare(a) -> int:
    from .compare import compare_libraries
    kit = find_kit()
    dirs = {}
    for spec in a.lib_dir or ["build/lib"]:
        label, _, path = spec.rpartition("=")
        dirs[label or a.netlist or "ours"] = Path(path)
    report = compare_libraries(kit, dirs, _list(a.corner), _list(a.flavours), Path(a.out))
    print(f"wrote {report}")
    return 0


def cmd_validate(a) -> int:
    from .reference import TABLES
    from .validate import validate
    kit = find_kit()
    paths = _existing(a.libs, "validate")
    checks, info = validate(kit, paths, Path(a.build), points=a.points, seed=a.seed, jobs=a.jobs,
                            netlist=a.netlist)
    failed = [c for c in checks if not c.ok]
    for c in sorted(failed, key=lambda c: -abs(c.error))[:a.show]:
        print(c.line())
    for line in info:
        print(f"info {line}")
    timing = [c for c in checks if c.table in TABLES]
    for kind in ("on-grid", "off-grid"):
        these = [c for c in timing if c.point.startswith(kind)]
        if these:
            print(f"worst {kind}: " + max(these, key=lambda c: abs(c.error)).line())
    print(f"validate: {len(checks)} checks, {len(failed)} failed")
    if a.report:
        from .files import write_atomic
        write_atomic(Path(a.report), "\n".join(c.line() for c in checks) + "\n")
    return 1 if failed else 0


def cmd_fit(a) -> int:
    from .characterize import check_cells, CELLS
    from .corners import parse_corner
    from .fitrun import (default_corners, devicefit_report, run_fits, run_scaling,
                         write_fit_files)
    kit = find_kit()
    out, reports = Path(a.out), Path(a.reports)
    # Any supply: the fit needs only process, supply and temperature from the name.
    corners = [parse_corner(c) for c in _list(a.corners)] if a.corners else default_corners()
    flavours = _list(a.flavours)
    for f in flavours:
        if f not in FLAVOURS:
            raise KitError(f"unknown flavour {f!r}: expected one of {', '.join(FLAVOURS)}")
    run = run_fits(kit, corners, out, flavours, a.jobs)
    files = write_fit_files(run, out)
    rep = devicefit_report(run, reports / "devicefit.md", reports / "devicefit")
    bad = [cf for cf in run.corner_fits if cf.hold_worst > 0.05]
    for cf in run.corner_fits:
        print(f"{cf.corner} {cf.flavour} {cf.kind}mos: VT0={cf.fit.VT0:.4f} V "
              f"S={cf.fit.S * 1e3:.2f} mV/dec fit worst {cf.fit_worst:.2%}, "
              f"held-out worst {cf.hold_worst:.2%}" + ("  > 5 %" if cf.hold_worst > 0.05 else ""))
    print(f"wrote {len(files)} fit files under {out / 'fit'} and {rep}; "
          f"{len(bad)} of {len(run.corner_fits)} fits exceed 5 % held out (causes in the report)")
    if a.lib_dir:
        cells = check_cells(_list(a.cells) if a.cells else list(CELLS))
        rows, missing = run_scaling(kit, run, corners, Path(a.lib_dir), cells, flavours,
                                    reports / "scaling.md")
        print(f"scaling: {len(rows)} rows compared, {len(missing)} libraries missing -> "
              f"{reports / 'scaling.md'}")
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="lowvolt", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)

    c = sub.add_parser("characterize", help="characterise cells into per-cell Liberty files")
    c.add_argument("--cells", default="", help="comma list; default all eight")
    c.add_argument("--flavours", default="R,L,SL")
    c.add_argument("--corners", default="", help="comma list; default the kit's TT, FF, SS")
    c.add_argument("--netlist", choices=("pex", "cdl"), default="pex")
    c.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; default: the cores this process may use")
    c.add_argument("--out", default="build")
    c.set_defaults(fn=cmd_characterize)

    m = sub.add_parser("merge", help="merge per-cell Liberty files of one flavour x corner")
    m.add_argument("output")
    m.add_argument("inputs", nargs="+")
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

    v = sub.add_parser("validate", help="play written Liberty back against direct ngspice runs")
    v.add_argument("libs", nargs="+")
    v.add_argument("--points", type=int, default=3, help="off-grid decks per pin pair")
    v.add_argument("--seed", type=int, default=1)
    v.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; default: the cores this process may use")
    v.add_argument("--netlist", choices=("pex", "cdl"), default="pex")
    v.add_argument("--build", default="build/validate", help="its own cache and failed decks")
    v.add_argument("--report", default="", help="write every check to this file")
    v.add_argument("--show", type=int, default=40, help="failed checks to print")
    v.set_defaults(fn=cmd_validate)

    f = sub.add_parser("fit", help="fit Eq. (1) to device sweeps; predict supply scaling")
    f.add_argument("--corners", default="", help="comma list, any supply; default the kit's "
                   "three and each process at 500, 350, 150 mV")
    f.add_argument("--flavours", default="R,L,SL")
    f.add_argument("--out", default="build", help="fit files go to OUT/fit/, cache to OUT/cache/")
    f.add_argument("--reports", default="reports", help="devicefit.md (and scaling.md) go here")
    f.add_argument("--lib-dir", default="", help="DIR holding <corner>/<CELL>_ASAP7_75t_<F>.lib: "
                   "compare the scaling prediction with these tables")
    f.add_argument("--cells", default="", help="cells for the scaling comparison; default all eight")
    f.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs (default 3)")
    f.set_defaults(fn=cmd_fit)

    a = p.parse_args(argv)
    try:
        return a.fn(a)
    except KitError as e:
        print(f"lowvolt: error: {e}", file=sys.stderr)
        return 2
    except Exception as e:  # noqa: BLE001 - every failure ends in a named, non-zero exit
        from .liberty import LibertyError
        from .simulate import SimulationError
        if isinstance(e, (SimulationError, LibertyError)):
            print(f"lowvolt: error: {e}", file=sys.stderr)
            return 3
        raise


if __name__ == "__main__":
    sys.exit(main())
