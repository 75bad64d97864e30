"""A four-cell timing path, timed by OpenSTA on our Liberty and simulated in ngspice on the
kit's transistor netlists of the same cells, with the same side inputs, loads and input slew.

Every stage drives the next stage's input plus a fixed extra load; side inputs hold the
first sensitising state the switch-level logic gives for the path pin, so that OpenSTA (by
case analysis, which also picks the `when` groups) and ngspice see the same arcs."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import pwl, tools
from . import sdf as sdfmod
from .corners import Corner
from .decks import Deck, abstol, window
from .driver import Driver, linear
from .figures import stamp
from .files import write_atomic
from .kit import Kit, cell_name
from .liberty import Library
from .logic import derive, side_states
from .netlist import cell_transistors, load_cell
from .reference import Header
from .settle import settled_run
from .simulate import Simulator
from .spec import gate
from .spec import path as path_spec_values

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)

TOP = "lowvolt_path"
MAX_RERUNS = 8


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str            # the input on the path
    output: str = "Y"


# The path, its loads and its constraints are the spec's (spec.toml [path]).
PATH = tuple(Stage(cell, pin, path_spec_values()["output"]) for cell, pin in path_spec_values()["stages"])
EXTRA_LOAD = float(path_spec_values()["extra_load"])   # library cap units on every stage output


@dataclass
class PathSpec:
    flavour: str
    corner: Corner
    header: Header
    stages: tuple[Stage, ...]
    sides: list[dict[str, int]]     # per stage: side input -> logic value
    senses: list[str]               # per stage: positive_unate / negative_unate in that state
    slew: float                     # input slew, library time units
    load: float                     # extra load per stage output, library cap units
    driver: Driver                  # the library's input waveform, for the path's input too

    @property
    def nets(self) -> list[str]:
        n = len(self.stages)
        return ["in", *(f"n{k}" for k in range(1, n)), "out"]

    @property
    def title(self) -> str:
        return " -> ".join(f"{s.cell}.{s.pin}" for s in self.stages) + \
            f" ({self.flavour}, {self.corner.name})"

    def out_rises(self, in_rise: bool) -> list[bool]:
        """Direction of each net's edge, the input's first."""
        dirs = [in_rise]
        for sense in self.senses:
            dirs.append(dirs[-1] == (sense == "positive_unate"))
        return dirs

    def instance_name(self, k: int) -> str:
        return f"u{k + 1}"

    def side_ports(self) -> list[dict]:
        return [dict(port=f"s{k + 1}_{pin}", value=v, stage=k, pin=pin)
                for k, side in enumerate(self.sides) for pin, v in side.items()]


def path_spec(kit: Kit, lib: Library, flavour: str, stages=PATH) -> PathSpec:
    cells = {c.cell: c for c in lib.cells}
    missing = [s.cell for s in stages if s.cell not in cells]
    if missing:
        raise tools.ToolError(f"{lib.name}: the path needs cell(s) {', '.join(missing)}")
    sides, senses = [], []
    for s in stages:
        ports, fets = cell_transistors(kit, s.cell, flavour)
        state = side_states(derive(ports, fets, cell_name(s.cell, flavour)), s.pin, s.output)[0]
        sides.append(dict(state.state))
        senses.append(state.timing_sense)
    first = cells[stages[0].cell]
    # The middle of the first cell's slew axis: a slew the library was characterised around.
    slew = float(first.index_1[len(first.index_1) // 2])
    # The path's input has the shape the library's tables assume (OpenSTA's input slew means
    # that waveform); a library without a driver waveform assumes linear ramps.
    driver = first.driver or linear(lib.header)
    return PathSpec(flavour, lib.corner, lib.header, tuple(stages), sides, senses, slew, EXTRA_LOAD,
                    driver)


# --- OpenSTA ------------------------------------------------------------------------------

def netlist_text(spec: PathSpec) -> str:
    nets = spec.nets
    instances = []
    for k, s in enumerate(spec.stages):
        pins = [f".{s.pin}({nets[k]})", f".{s.output}({nets[k + 1]})"]
        pins += [f".{p}(s{k + 1}_{p})" for p in spec.sides[k]]
        instances.append(dict(cell=cell_name(s.cell, spec.flavour), name=spec.instance_name(k),
                              pins=pins))
    return _ENV.get_template("path_netlist.v.j2").render(
        title=spec.title, top=TOP, nets=nets, instances=instances, side_ports=spec.side_ports())


def sdc_text(spec: PathSpec) -> str:
    return _ENV.get_template("path.sdc.j2").render(
        title=spec.title, time_unit=spec.header.time_unit,
        cap_unit="".join(map(str, spec.header.capacitive_load_unit)),
        clock=path_spec_values()["clock"], period=path_spec_values()["clock_period"],
        input_delay=path_spec_values()["input_delay"], slew=spec.slew, load=spec.load, nets=spec.nets,
        side_ports=spec.side_ports())


@dataclass
class StaResult:
    arrival: dict[tuple[str, bool], float]   # (stage output pin, rise) -> arrival, library time
    slew: dict[tuple[str, bool], float]
    sdf: Path
    netlist: Path
    log: str


_ARRIVAL = re.compile(r"^arrival (\S+) (rise|fall) (\S+) (\S+)$", re.M)


def run_sta(spec: PathSpec, liberty_path: Path, work: Path) -> StaResult:
    verilog, sdc, sdf = work / "path.v", work / "path.sdc", work / "path.sdf"
    write_atomic(verilog, netlist_text(spec))
    write_atomic(sdc, sdc_text(spec))
    pins = [f"{spec.instance_name(k)}/{s.output}" for k, s in enumerate(spec.stages)]
    log = tools.sta("path.tcl", dict(LV_LIBERTY=str(liberty_path), LV_VERILOG=str(verilog),
                                     LV_TOP=TOP, LV_SDC=str(sdc), LV_PINS=" ".join(pins)))
    sdfmod.write_sdf([liberty_path], verilog, TOP, sdf, sdc)
    arrival, slew = {}, {}
    for m in _ARRIVAL.finditer(log):
        key = (m.group(1), m.group(2) == "rise")
        arrival[key], slew[key] = float(m.group(3)), float(m.group(4))
    if len(arrival) != 2 * len(pins):
        raise tools.ToolError(f"sta path.tcl on {liberty_path}: arrivals missing:\n{log[-2000:]}")
    return StaResult(arrival, slew, sdf, verilog, log)


# --- ngspice ------------------------------------------------------------------------------

def path_deck(kit: Kit, spec: PathSpec, netlist_kind: str, stretch: int = 0,
              tmax: float | None = None) -> Deck:
    h, vdd = spec.header, spec.corner.vdd
    ts, cs = h.time_scale, h.cap_scale
    nets = spec.nets
    blocks: list[str] = []
    instances = []
    for k, s in enumerate(spec.stages):
        net = load_cell(kit, s.cell, spec.flavour, netlist_kind)
        # Cells share no subckt names in the kit files, but a repeated cell would.
        for block in net.text.strip().split("\n\n"):
            if block not in blocks:
                blocks.append(block)
        nodes = {"VDD": "vdd", "VSS": "vss", s.pin: nets[k], s.output: nets[k + 1]}
        nodes.update({p: "side_hi" if v else "side_lo" for p, v in spec.sides[k].items()})
        instances.append(net.instance(str(k + 1), nodes))
    derate = h.slew_derate_from_library
    edge_in = {r: spec.driver.waveform(r).edge(spec.slew, derate, ts) for r in (True, False)}
    ramp = max(float(e[0][-1]) for e in edge_in.values())
    # One stage's window, widened for four stages in series.
    w = window(vdd, ramp, spec.load * cs / 1e-15 + 2.0, stretch, tmax, spec.flavour)
    gap = len(spec.stages) * (w.t_second - w.t_first)
    t_first, t_second = w.t_first, w.t_first + gap
    tstop = t_second + gap
    edges = []
    for n, in_rise in ((1, True), (2, False)):
        td = t_first if n == 1 else t_second
        xs = []
        for k, rise in enumerate(spec.out_rises(in_rise)):
            pct = (h.input_threshold_pct_rise if rise else h.input_threshold_pct_fall) if k == 0 \
                else (h.output_threshold_pct_rise if rise else h.output_threshold_pct_fall)
            lo = (h.slew_lower_threshold_pct_rise if rise else h.slew_lower_threshold_pct_fall) / 100
            hi = (h.slew_upper_threshold_pct_rise if rise else h.slew_upper_threshold_pct_fall) / 100
            xs.append(dict(net=nets[k], dir="RISE" if rise else "FALL", thr=f"{vdd * pct / 100:.6g}",
                           slew_from=f"{vdd * (lo if rise else hi):.6g}",
                           slew_to=f"{vdd * (hi if rise else lo):.6g}"))
        settled = t_second if n == 1 else tstop - 1e-3 * gap
        edges.append(dict(n=n, td=f"{td:.6e}", nets=xs, settled_at=f"{settled:.6e}",
                          out_rise=spec.out_rises(in_rise)[-1]))
    points = pwl.pulse(0.0, vdd, t_first, edge_in[True], t_second, edge_in[False])
    text = _ENV.get_template("path_tran.sp.j2").render(
        title=spec.title, corner=spec.corner.name, slew_lib=spec.slew, time_unit=h.time_unit,
        extra_load=spec.load * cs, model_card=kit.model_card(spec.corner.process),
        abstol=f"{abstol(vdd):.3g}", temperature=spec.corner.temperature,
        netlists="\n\n".join(blocks), vdd=f"{vdd:.6g}", pwl=pwl.spice(points),
        instances=instances, nets=nets, tmax=w.tmax, tstop=tstop, edges=edges)
    expect = tuple(f"t{n}_{k}" for n in (1, 2) for k in range(len(nets))) + \
        tuple(f"s{n}_{k}" for n in (1, 2) for k in range(1, len(nets))) + ("v1", "v2")
    name = f"path.{spec.flavour}.{spec.corner.name}.{netlist_kind}.s{stretch}"
    if tmax is not None:
        name += f".tmax{tmax:.3g}"
    return Deck(name=name, text=text, includes=(kit.model_card(spec.corner.process), kit.osdi),
                expect=expect, meta=dict(vdd=vdd, tmax=w.tmax,
                                         out_rise=[e["out_rise"] for e in edges]))


@dataclass
class SpiceResult:
    arrival: dict[tuple[str, bool], float]   # as StaResult, library time units
    deck: str
    slew: dict[tuple[str, bool], float] | None = None   # 10-90 (the library's) per stage output


def run_spice(kit: Kit, spec: PathSpec, netlist_kind: str, build: Path) -> SpiceResult:
    """The path in ngspice. An output that has not reached its rail is re-run with a longer
    window, an edge faster than the step cap allows with a finer cap; anything else fails."""
    sim = Simulator(build, kit.osdi)
    deck, v = settled_run(
        sim, lambda stretch, tmax: path_deck(kit, spec, netlist_kind, stretch, tmax),
        lambda v: min(v[f"s{n}_{k}"] for n in (1, 2) for k in range(1, len(spec.nets))),
        MAX_RERUNS, "path")
    ts = spec.header.time_scale
    arrival, slew = {}, {}
    for n, in_rise in ((1, True), (2, False)):
        dirs = spec.out_rises(in_rise)
        for k, s in enumerate(spec.stages):
            key = (f"{spec.instance_name(k)}/{s.output}", dirs[k + 1])
            arrival[key] = (v[f"t{n}_{k + 1}"] - v[f"t{n}_0"]) / ts
            slew[key] = v[f"s{n}_{k + 1}"] / ts
    return SpiceResult(arrival, deck.name, slew)


# --- both sides and the report --------------------------------------------------------------

@dataclass
class PathRow:
    library: str
    corner: str
    flavour: str
    netlist_kind: str
    out_rise: bool
    sta: float
    spice: float
    slew: float

    @property
    def error(self) -> float:
        return self.sta / self.spice - 1.0


def compare_path(kit: Kit, liberty_path: Path, work: Path, build: Path,
                 netlist_kind: str | None = None) -> tuple[PathSpec, StaResult, list[PathRow]]:
    from .liberty import read
    lib = read(liberty_path)
    flavours = {c.flavour for c in lib.cells}
    if len(flavours) != 1:
        raise tools.ToolError(f"{liberty_path}: cells of several flavours {sorted(flavours)}")
    flavour = flavours.pop()
    kind = netlist_kind or lib.cells[0].netlist_kind
    if kind not in ("pex", "cdl"):
        raise tools.ToolError(f"{liberty_path}: netlist kind {kind!r} unknown; give --netlist")
    spec = path_spec(kit, lib, flavour)
    sta = run_sta(spec, liberty_path, work)
    spice = run_spice(kit, spec, kind, build)
    last = f"{spec.instance_name(len(spec.stages) - 1)}/{spec.stages[-1].output}"
    rows = [PathRow(lib.name, spec.corner.name, flavour, kind, rise, sta.arrival[(last, rise)],
                    spice.arrival[(last, rise)], spec.slew) for rise in (True, False)]
    return spec, sta, rows


@dataclass
class StageRow:
    """One stage's delay three ways: OpenSTA, ngspice inside the path (driven by the previous
    cell's real edge), and ngspice driven by the library's input waveform (driver.py; a
    linear ramp for a library without one) at that edge's measured slew."""
    corner: str
    flavour: str
    stage: str
    out_rise: bool
    in_slew: float
    sta_in_slew: float
    sta: float
    driven: float
    lib_input: float                # driven by the library's input waveform
    out_slew_sta: float = 0.0       # the stage's output transition, three ways as the delay
    out_slew_driven: float = 0.0
    out_slew_lib_input: float = 0.0


def stage_waveforms(kit: Kit, spec: PathSpec, sta: StaResult, netlist_kind: str,
                    build: Path) -> list[StageRow]:
    """Where the path misses, which part is the table and which the input's shape: every stage
    after the first is re-simulated alone (with the stages after it) from the library's input
    waveform at the 10-90 % slew its input had in the path. That run agreeing with OpenSTA and
    the driven one not says the Liberty holds for the input it was characterised with, and the
    edge the previous cell makes has another shape."""
    full = run_spice(kit, spec, netlist_kind, build)
    names = [f"{spec.instance_name(k)}/{s.output}" for k, s in enumerate(spec.stages)]
    rows = []
    for k in range(1, len(spec.stages)):
        for in_rise in (True, False):
            dirs = spec.out_rises(in_rise)
            prev, this = (names[k - 1], dirs[k]), (names[k], dirs[k + 1])
            sub = PathSpec(spec.flavour, spec.corner, spec.header, spec.stages[k:],
                           spec.sides[k:], spec.senses[k:], full.slew[prev], spec.load, spec.driver)
            alone = run_spice(kit, sub, netlist_kind, build)
            # the sub-path's input rises on its first edge: pick the edge matching the path's
            first = f"{sub.instance_name(0)}/{sub.stages[0].output}"
            out = (first, sub.out_rises(dirs[k])[1])
            rows.append(StageRow(spec.corner.name, spec.flavour,
                                 f"{spec.stages[k].cell}.{spec.stages[k].pin}", this[1],
                                 full.slew[prev], sta.slew[prev], sta.arrival[this] - sta.arrival[prev],
                                 full.arrival[this] - full.arrival[prev], alone.arrival[out],
                                 sta.slew[this], full.slew[this], alone.slew[out]))
    return rows


def stage_report(rows: list[StageRow]) -> str:
    lines = ["| corner | flavour | stage | output edge | input slew, ngspice ps | input slew, OpenSTA ps | OpenSTA ps | "
             "ngspice, driven ps | ngspice, library input ps | OpenSTA vs driven % | "
             "OpenSTA vs library input % | output slew: OpenSTA / driven / library input ps |",
             "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        lines.append(f"| {r.corner} | {r.flavour} | {r.stage} | {'rise' if r.out_rise else 'fall'} | "
                     f"{r.in_slew:.4g} | {r.sta_in_slew:.4g} | {r.sta:.4g} | {r.driven:.4g} | {r.lib_input:.4g} | "
                     f"{100 * (r.sta / r.driven - 1):+.1f} | {100 * (r.sta / r.lib_input - 1):+.1f} | "
                     f"{r.out_slew_sta:.4g} / {r.out_slew_driven:.4g} / {r.out_slew_lib_input:.4g} |")
    return "\n".join(lines) + "\n"


def report(rows: list[PathRow], title: str, stages: list[StageRow] | None = None) -> str:
    lines = [f"# {title}", "", stamp("paths.md"), "",
             "Path delay, input 50 % to output 50 %, of " +
             " -> ".join(f"{s.cell} ({s.pin})" for s in PATH) +
             f"; each stage drives the next plus {EXTRA_LOAD:g} fF; side inputs hold the first "
             "sensitising state of the path pin. OpenSTA times it on our Liberty (case analysis "
             "on the side inputs); ngspice simulates the kit's transistor netlists of the same "
             "cells (the netlist kind the Liberty was characterised from). Written by "
             f"`lowvolt path`. Bound {gate('path'):.0%}, goal {gate('path_goal'):.0%}.", "",
             "| corner | flavour | netlist | input slew ps | output edge | OpenSTA ps | ngspice ps | error % |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.corner} | {r.flavour} | {r.netlist_kind} | {r.slew:g} | "
                     f"{'rise' if r.out_rise else 'fall'} | {r.sta:.2f} | {r.spice:.2f} | "
                     f"{100 * r.error:+.2f} |")
    worst = max(rows, key=lambda r: abs(r.error))
    lines += ["", f"Worst: {worst.corner} {worst.flavour} output "
                  f"{'rise' if worst.out_rise else 'fall'}, {100 * worst.error:+.2f} %."]
    if stages:
        lines += ["", f"## Per stage, where a path misses the {gate('path_goal'):.0%} goal", "",
                  "Each stage after the first, timed three ways: OpenSTA; ngspice inside the path, "
                  "driven by the previous cell's real edge; ngspice alone (with the stages after it) "
                  "from the library's input waveform (its normalized_driver_waveform, else a linear "
                  "ramp) at the 10-90 % slew its input had in the path -- the input the tables were "
                  "characterised with. Where OpenSTA agrees with that run and not with the driven "
                  "stage, the error is the edge's shape, which NLDM (one slew per edge) cannot "
                  "carry, not the tables.", "", stage_report(stages).rstrip()]
    return "\n".join(lines) + "\n"
