"""`lowvolt flow`: the spine for one block at one or more corners -- the ORFS steps (flow.py),
sign-off (signoff.py) and the DRC against a baseline run of the same block on the shipped
libraries -- and reports/flow.md."""
from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import critpath, flow, gates, signoff
from .kit import Kit, KitError
from .sdf import check_sdf
from .simulate import SimulationError
from .spec import spec


@dataclass
class CornerRun:
    corner: str
    setup: flow.Setup
    steps: list[flow.StepTime]
    result: signoff.Signoff | None = None
    drc: dict[str, int] = field(default_factory=dict)
    metrics: dict = field(default_factory=dict)
    cells: dict[str, int] = field(default_factory=dict)
    sdf_arcs: tuple[int, int] = (0, 0)
    crit: critpath.CritResult | None = None
    wall: float = 0.0
    baseline_wall: float = 0.0   # the share of `wall` the baseline run took (0 when it was there)
    error: str = ""         # the step that missed, as flow.FlowError names it

    @property
    def ok(self) -> bool:
        return not self.error and self.result is not None and self.result.ok


def _metrics(setup: flow.Setup) -> dict:
    path = setup.logs / "6_report.json"
    if not path.is_file():
        raise flow.FlowError(f"finish failed: no metrics {path}")
    m = json.loads(path.read_text())
    keys = {"instances": "finish__design__instance__count__stdcell",
            "fill": "finish__design__instance__count__class:fill_cell",
            "tap": "finish__design__instance__count__class:tap_cell",
            "area_um2": "finish__design__instance__area__stdcell",
            "core_area_um2": "finish__design__core__area",
            "utilization": "finish__design__instance__utilization__stdcell"}
    missing = [v for v in keys.values() if v not in m]
    if missing:
        raise flow.FlowError(f"finish failed: {path} lacks {', '.join(missing)}")
    return {k: m[v] for k, v in keys.items()}


def run_baseline(design: Path, top: str, sdc: Path, run: Path, cores: int) -> dict[str, int]:
    """The DRC baseline (the same block on the shipped libraries), run once per run folder,
    with the SDC of the first corner that asks for it (only its layout is compared)."""
    lyrdb = run / "work" / "reports" / "asap7" / top / "base" / "6_drc.lyrdb"
    if (run / "config.mk").is_file() and lyrdb.is_file():
        return dict(signoff.drc_counts(lyrdb))
    setup = flow.write_baseline(design, top, sdc, run)
    if not lyrdb.is_file():
        try:
            flow.run_steps(setup, cores)
        except flow.FlowError as e:
            raise flow.FlowError(f"baseline run on the shipped libraries: {e}") from e
    return dict(signoff.drc_counts(lyrdb))


def run_corner(kit: Kit, design: Path, top: str, liberty: list[Path], run: Path,
               baseline_run: Path, cores: int) -> CornerRun:
    t0 = time.monotonic()
    setup = flow.write_setup(kit, design, top, liberty, run)
    cr = CornerRun(setup.lib.corner, setup, [])
    try:
        flow.run_steps(setup, cores, times=cr.steps)
        cr.metrics = _metrics(setup)
        final_v = setup.results / "6_final.v"
        cr.cells = flow.check_netlist_cells(setup, final_v, "finish")
        out = setup.run / "signoff"
        log = signoff.run_sta(setup.lib.paths, final_v, top, setup.results / "6_final.sdc",
                              setup.results / "6_final.spef", out)
        gates = spec()["flow"]["gates"]
        cr.result = signoff.judge_reports(out, log, setup.lib.cells, gates["setup_slack"], gates["hold_slack"])
        # the SDF OpenSTA wrote is read back onto the netlist: any Warning is an error there
        ann = check_sdf(setup.lib.paths, final_v, top, out / "design.sdf")
        cr.sdf_arcs = (ann.annotated, ann.total)
        cr.result.checks.append(signoff.Check("sdf", ann.annotated == ann.total,
                                              f"{ann.annotated} of {ann.total} cell arcs annotated, read back"))
        cr.result.checks.append(critical_path(kit, cr, final_v))
        tb = time.monotonic()
        base = run_baseline(design, top, setup.sdc, baseline_run, cores)
        cr.baseline_wall = time.monotonic() - tb
        cr.drc = dict(signoff.drc_counts(setup.reports / "6_drc.lyrdb"))
        cr.result.checks.append(signoff.judge_drc(signoff.Counter(cr.drc), signoff.Counter(base)))
    except (flow.FlowError, signoff.SignoffError) as e:
        cr.error = str(e)
    cr.wall = time.monotonic() - t0
    return cr


def critical_path(kit: Kit, cr: CornerRun, final_v: Path) -> signoff.Check:
    """The worst setup path against ngspice (critpath.py), held to the path gate."""
    from .liberty import read
    s = cr.setup
    try:
        if not cr.result.setup_paths:
            raise signoff.SignoffError("no setup path to take the critical one from")
        if len(s.lib.paths) != 1:
            raise signoff.SignoffError("the critical path deck reads one merged Liberty")
        lib = read(s.lib.paths[0])
        worst = min(cr.result.setup_paths, key=lambda p: p.slack)
        cp = critpath.build(kit, worst, cr.result.pins, s.lib.flavour)
        spef, _ = critpath.read_spef((s.results / "6_final.spef").read_text())
        cr.crit = critpath.run(kit, cp, spef, lib, s.sdc_values.load, lib.corner, s.run / "critpath",
                               flow.netlist_instances(final_v))
    except (signoff.SignoffError, SimulationError, KitError) as e:
        return signoff.failed_read("critical_path", e)
    c = cr.crit
    v = gates.path(c.sta, c.spice, f"{c.startpoint} -> {c.endpoint}")
    return signoff.Check("critical_path", v.ok, f"{c.first_pin} -> {c.endpoint} ({c.stages} cells, output "
                         f"{'rise' if c.rise_out else 'fall'}): OpenSTA {c.sta:.4g}, ngspice {c.spice:.4g}, "
                         f"{100 * c.error:+.2f} % (bound {100 * v.bound:.0f} %)")


def wall_text(cr: CornerRun) -> str:
    return (f"{cr.wall:.0f} s wall" + (f", of which the baseline run {cr.baseline_wall:.0f} s"
                                        if cr.baseline_wall > 1 else "") +
            "; steps " + ", ".join(f"{s.step} {s.wall:.0f} s" for s in cr.steps))


def summary(cr: CornerRun) -> list[str]:
    lines = [f"{cr.corner}: {'PASS' if cr.ok else 'FAIL'} ({wall_text(cr)})"]
    if cr.error:
        lines.append(f"  {cr.error}")
    if cr.result:
        lines += ["  " + c.line() for c in cr.result.checks]
        for c in cr.result.checks:
            lines += [f"      {x}" for x in c.items[:10]]
    return lines


def _path_cells(p: signoff.TimedPath) -> list[str]:
    """The cells along a path of a full report, in order: (instance, cell) of each output pin."""
    import re
    out = []
    for m in re.finditer(r"[\^v] (\S+)/(\w+) \((\w+)\)\s*$", p.text, re.M):
        inst, _pin, cell = m.groups()
        if not out or out[-1][0] != inst:
            out.append((inst, cell))
    return [f"{i} ({c})" for i, c in out]


def report(runs: list[CornerRun], command: str, note: str = "") -> str:
    lines = ["# The spine: a block through ORFS on our libraries, then sign-off", "",
             f"Written by `{command}`" + (f" {note}" if note else "") + ". Each corner's run: the ORFS design config and SDC written by "
             "`lowvolt flow` (our library alone: `CORNER = LV`), synthesis, floorplan, placement, "
             "CTS, routing and the flow's finish (OpenRCX SPEF, GDS) and `drc` target, each step "
             "checked; then sign-off: OpenSTA on the final netlist with our Liberty and the flow's "
             "SPEF (`lowvolt/tcl/signoff.tcl`), the SDF it writes read back, and KLayout's DRC "
             "counted by rule against a baseline run of the same block and SDC on the shipped "
             "libraries. Times in ps, capacitances in fF, areas in um^2.", ""]
    base = None
    for cr in runs:
        s = cr.setup
        lines += [f"## {cr.corner}: {'all checks pass' if cr.ok else 'FAILS'}", ""]
        lines += [f"- library: {', '.join(p.name for p in s.lib.paths)} ({len(s.lib.cells)} cells)",
                  f"- period {s.sdc_values.period:g} = ceil3({spec()['flow']['corners'][cr.corner]['period_fo4']} x "
                  f"FO4 {s.sdc_values.fo4:.4g}); I/O delay {s.sdc_values.io_delay:g}; inputs driven by "
                  f"{s.sdc_values.driver}; output load {s.sdc_values.load:g}",
                  f"- what the flow does without: " + ("; ".join(s.roles.disabled) or "nothing"),
                  f"- {wall_text(cr)}"]
        if cr.error:
            lines += [f"- **run failed**: {cr.error}", ""]
            continue
        m = cr.metrics
        cell_area = sum(n * s.lib.cells[c].area for c, n in cr.cells.items())
        lines += [f"- cells: {sum(cr.cells.values())} instances of our library in the final netlist (" +
                  ", ".join(f"{n} {c}" for c, n in sorted(cr.cells.items())) +
                  f"; the input and output buffers the flow inserts included), {cell_area:.4g} um^2 by "
                  f"our Liberty's areas; the flow adds {m['tap']} tap and {m['fill']} fill cells",
                  f"- placed area {m['area_um2']:.4g} of core {m['core_area_um2']:.4g} um^2: utilisation "
                  f"{100 * m['utilization']:.1f} % (the flow's figure, tap and fill cells included)"]
        r = cr.result
        if r is None:
            continue
        if r.setup_paths and r.hold_paths:
            ws = min(r.setup_paths, key=lambda p: p.slack)
            wh = min(r.hold_paths, key=lambda p: p.slack)
            lines += [f"- worst setup slack {ws.slack:g} ({ws.startpoint} -> {ws.endpoint}, arrival "
                      f"{ws.arrival:g}, required {ws.required:g}); worst hold slack {wh.slack:g}",
                      f"- critical path: {' -> '.join(_path_cells(ws))}"]
        lines += ["", "| check | verdict | detail |", "|---|---|---|"]
        for c in r.checks:
            detail = c.detail.replace("|", "/")
            if c.items:
                detail += " -- " + "; ".join(c.items[:8]).replace("|", "/") + \
                    (f"; ... ({len(c.items)} in all)" if len(c.items) > 8 else "")
            lines.append(f"| {c.name} | {'pass' if c.ok else 'FAIL'} | {detail} |")
        lines.append("")
        base = base or cr
    lines += ["## DRC by rule", "", "| rule | " + " | ".join(cr.corner for cr in runs) + " | baseline |",
              "|---|" + "---|" * (len(runs) + 1)]
    base_counts = {}
    try:
        base_counts = dict(signoff.drc_counts(runs[0].setup.run.parent / "baseline" / "work" / "reports" /
                                              "asap7" / runs[0].setup.top / "base" / "6_drc.lyrdb"))
    except signoff.SignoffError:
        pass
    rules = sorted(set(base_counts).union(*(cr.drc for cr in runs)))
    for rule in rules:
        lines.append(f"| {rule} | " + " | ".join(str(cr.drc.get(rule, 0)) for cr in runs) +
                     f" | {base_counts.get(rule, 0)} |")
    lines += ["", "## Critical path against ngspice", "",
              "The worst setup path of sign-off, from its first cell's input pin to the endpoint, in "
              "one ngspice deck (`lowvolt/critpath.py`): the kit's extracted netlists of its cells; "
              "each net as the flow's SPEF has it (coupling capacitors grounded, as OpenSTA takes "
              "them), the net's other loads as their pin capacitance in our Liberty, the output "
              "port's as the SDC's load; each cell's side inputs held in the first state (the "
              "switch-level logic's order) that switches its output the way OpenSTA's path does -- "
              "not read from OpenSTA, which reports no side-input values; the first input driven by "
              "our library's driver waveform at the slew OpenSTA has there.", "",
              "| corner | path | cells | output edge | OpenSTA | ngspice | error % |",
              "|---|---|---|---|---|---|---|"]
    for cr in runs:
        c = cr.crit
        if c is not None:
            lines.append(f"| {cr.corner} | {c.first_pin} -> {c.endpoint} | {c.stages} | "
                         f"{'rise' if c.rise_out else 'fall'} | {c.sta:.2f} | {c.spice:.2f} | {100 * c.error:+.2f} |")
    lines += ["", "## Not built", "",
              "- LVS: the flow's `make lvs` fails as installed (unmet.toml spine-lvs-fails).", ""]
    return "\n".join(lines)
