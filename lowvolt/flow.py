"""The spine: a design through OpenROAD-flow-scripts ($FLOW_HOME, platform asap7) on our
Liberty alone -- synthesis, floorplan, placement, CTS, routing, the flow's finish (RCX SPEF,
GDS) and its KLayout DRC -- then sign-off (signoff.py).

`lowvolt flow` writes, in a run folder outside the repository, the ORFS design config and the
SDC for a design and a merged library (templates/flow/), runs each step with make, and fails
the run naming the step on a miss: a non-zero exit, a missing result file or a missing report
section. Nothing of ORFS is copied: the config points the platform's own corner variables at
our library (export CORNER = LV with LV_NLDM_LIB_FILES, LV_VOLTAGE, LV_TEMPERATURE), since the
platform appends $(CORNER)_NLDM_LIB_FILES to LIB_FILES."""
from __future__ import annotations

import hashlib
import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import tools
from .files import write_atomic
from .kit import Kit, cell_name, read_text, vt_name
from .spec import spec

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)


class FlowError(RuntimeError):
    """A step of the spine missed; the message names the step."""


def flow_spec() -> dict:
    return spec()["flow"]


def corner_spec(corner: str) -> dict:
    corners = flow_spec()["corners"]
    if corner not in corners:
        raise FlowError(f"spec.toml [flow.corners] has no {corner}: known {', '.join(corners)}")
    return corners[corner]


# --- the libraries -------------------------------------------------------------------------

_NOM = {k: re.compile(rf"^\s*{k}\s*:\s*([-+\d.eE]+)\s*;", re.M)
        for k in ("nom_voltage", "nom_temperature")}
_LIBNAME = re.compile(r"^\s*library\s*\(\s*\"?([\w.-]+)", re.M)
_PROCESS = re.compile(r"(?:^|_)(TT|FF|SS)(?:_|$)")


@dataclass(frozen=True)
class OperatingPoint:
    path: Path
    library: str
    process: str
    voltage: float
    temperature: float

    def describe(self) -> str:
        return f"{self.path} ({self.library}: {self.process}, {self.voltage:g} V, {self.temperature:g} C)"


def operating_point(path: Path) -> OperatingPoint:
    """Supply, temperature and process of a Liberty file, read from its header (ours or any
    other: the shipped files name their process in the library name too)."""
    text = read_text(Path(path))
    head = text[:20000]
    name = _LIBNAME.search(head)
    got = {k: r.search(head) for k, r in _NOM.items()}
    missing = [k for k, m in got.items() if not m] + ([] if name else ["library name"])
    if missing:
        raise FlowError(f"flow: {path} states no {', '.join(missing)}")
    proc = _PROCESS.search(name.group(1))
    if not proc:
        raise FlowError(f"flow: {path}: library {name.group(1)} names no process (TT, FF, SS)")
    return OperatingPoint(Path(path), name.group(1), proc.group(1),
                          float(got["nom_voltage"].group(1)), float(got["nom_temperature"].group(1)))


def check_same_corner(paths: list[Path]) -> list[OperatingPoint]:
    """Refuse libraries of mixed supply, temperature or process, naming every file."""
    points = [operating_point(p) for p in paths]
    if not points:
        raise FlowError("flow: no Liberty given")
    for what, key in (("supply", "voltage"), ("temperature", "temperature"), ("process", "process")):
        if len({getattr(p, key) for p in points}) > 1:
            raise FlowError(f"flow: libraries of mixed {what}: " + "; ".join(p.describe() for p in points))
    return points


@dataclass
class FlowLibrary:
    paths: list[Path]
    corner: str               # e.g. TT_700mV_25C
    flavour: str
    voltage: float
    temperature: float
    time_unit: str
    cap_unit: str
    cells: dict[str, object]  # full cell name -> CellModel (liberty.read)


def load_libraries(paths: list[Path]) -> FlowLibrary:
    from .liberty import read
    check_same_corner(paths)
    libs = [read(p) for p in paths]
    cells = {}
    for p, lib in zip(paths, libs):
        for c in lib.cells:
            if c.name in cells:
                raise FlowError(f"flow: cell {c.name} is in more than one library ({p})")
            cells[c.name] = c
    flavours = {c.flavour for c in cells.values()}
    if len(flavours) != 1:
        raise FlowError(f"flow: libraries mix flavours {sorted(flavours)} ({', '.join(map(str, paths))}): "
                        "the platform's LEF and GDS are one flavour's")
    h = libs[0].header
    return FlowLibrary(list(paths), libs[0].corner.name, flavours.pop(), h.nom_voltage,
                       h.nom_temperature, h.time_unit,
                       f"{h.capacitive_load_unit[0]:g}{h.capacitive_load_unit[1]}", cells)


# --- which of our cells the flow uses ------------------------------------------------------

@dataclass
class Roles:
    buffer: str
    buffer_in: str
    buffer_out: str
    buffer_note: str
    adder_map: str            # the platform's map (relative to PLATFORM_DIR) or "" (disabled)
    adder_note: str
    tie: dict | None          # {"hi": "<cell> <pin>", "lo": ...} or None (disabled)
    tie_note: str
    fo4_cell: str
    dont_use: list[str]
    disabled: list[str] = field(default_factory=list)   # what the flow does without, stated


def _drive(name: str) -> float:
    m = re.match(r"BUFx(\d+)(p\d+)?", name)
    return float(m.group(1) + ("." + m.group(2)[1:] if m.group(2) else "")) if m else math.inf


def _is_buffer(c) -> bool:
    return len(c.inputs) == 1 and len(c.outputs) == 1 and c.functions.get(c.outputs[0]) == c.inputs[0]


def lef_logic_cells(kit: Kit, flavour: str) -> list[str]:
    """The platform LEF's cells that carry logic (CLASS CORE, tie cells); not the physical-only
    spacers, fillers and well taps, which no Liberty times."""
    text = kit.lef(flavour).read_text()
    out = []
    for m in re.finditer(r"^MACRO\s+(\S+)\s*\n\s*CLASS\s+CORE\s*(\w*)\s*;", text, re.M):
        if m.group(2) in ("", "TIEHIGH", "TIELOW"):
            out.append(m.group(1))
    if not out:
        raise FlowError(f"flow: no logic cell found in {kit.lef(flavour)}")
    return out


def choose_roles(kit: Kit, lib: FlowLibrary) -> Roles:
    f = lib.flavour
    names = set(lib.cells)
    want = flow_spec()
    fo4_cell = cell_name(want["fo4_cell"], f)
    if fo4_cell not in names:
        raise FlowError(f"flow: the library lacks {fo4_cell}, which the clock period is measured on")
    disabled = []
    # the platform's buffer (BUFx2) where our library has it, else our weakest buffer
    buffers = sorted((n for n, c in lib.cells.items() if _is_buffer(c)), key=_drive)
    platform_buf = cell_name(want["platform_buffer"], f)
    if not buffers:
        raise FlowError(f"flow: {', '.join(map(str, lib.paths))} holds no buffer: ABC needs a driver cell "
                        "and the resizer a buffer")
    if platform_buf in buffers:
        buffer, note = platform_buf, f"the platform's own, {platform_buf}"
    else:
        buffer = buffers[0]
        note = f"{platform_buf}, the platform's, is not in our library: our weakest buffer instead"
        disabled.append(f"buffer: {platform_buf} not in the library; {buffer} used as ABC driver, "
                        "minimum and hold buffer")
    c = lib.cells[buffer]
    adders = [cell_name(x, f) for x in want["adder_cells"]]
    lacking = [a for a in adders if a not in names]
    if lacking:
        adder_map, adder_note = "", (f"disabled: the platform's map instantiates {', '.join(adders)}; "
                                     f"our library lacks {', '.join(lacking)}")
        disabled.append(f"adder map: {adder_note}")
    else:
        adder_map, adder_note = f"yoSys/cells_adders_{f}.v", "the platform's, on our " + ", ".join(adders)
    hi, lo = cell_name("TIEHIx1", f), cell_name("TIELOx1", f)
    if hi in names and lo in names:
        tie, tie_note = {"hi": f"{hi} H", "lo": f"{lo} L"}, f"{hi}, {lo} of our library"
    else:
        tie = None
        tie_note = (f"our library lacks {', '.join(x for x in (hi, lo) if x not in names)}: the "
                    "floorplan's tie-fanout repair is skipped; synthesis still names the platform's "
                    "tie cells, and a design with constant nets then fails the netlist check after "
                    "synthesis (a cell not in our library)")
        disabled.append(f"tie cells: {tie_note}")
    dont_use = sorted(n for n in lef_logic_cells(kit, f) if n not in names)
    return Roles(buffer, c.inputs[0], c.outputs[0], note, adder_map, adder_note, tie, tie_note,
                 fo4_cell, dont_use, disabled)


# --- the clock period from our library -----------------------------------------------------

FO4_STAGES = 4          # the chain; the third stage is measured
_ARRIVAL = re.compile(r"^arrival (\S+) (rise|fall) (\S+) (\S+)$", re.M)


def fo4(lib: FlowLibrary, cell: str, work: Path) -> float:
    """FO4 delay: the mean of rise and fall of a stage of `cell` driving four inputs of itself,
    its input edge made by an identical stage, timed by OpenSTA on our Liberty."""
    c = lib.cells[cell]
    fanout = int(flow_spec()["fo4_fanout"])
    verilog = work / "fo4.v"
    write_atomic(verilog, _ENV.get_template("flow/fo4.v.j2").render(
        top="lowvolt_fo4", cell=cell, pin_in=c.inputs[0], pin_out=c.outputs[0],
        stages=FO4_STAGES, fanout=fanout))
    slew = float(c.index_1[len(c.index_1) // 2])
    k = FO4_STAGES - 2
    pin_from, pin_to = f"u{k}/{c.inputs[0]}", f"u{k}/{c.outputs[0]}"
    log = tools.sta("fo4.tcl", dict(LV_LIBERTY=" ".join(map(str, lib.paths)), LV_VERILOG=str(verilog),
                                    LV_TOP="lowvolt_fo4", LV_SLEW=f"{slew:g}", LV_FROM=pin_from,
                                    LV_TO=pin_to))
    write_atomic(work / "fo4.log", log)
    at = {(m.group(1), m.group(2)): float(m.group(3)) for m in _ARRIVAL.finditer(log)}
    if len(at) != 4:
        raise FlowError(f"flow: FO4 arrivals missing from OpenSTA's log ({work / 'fo4.log'})")
    # an inverter: the output rises on the input's fall
    rise = at[(pin_to, "rise")] - at[(pin_from, "fall")]
    fall = at[(pin_to, "fall")] - at[(pin_from, "rise")]
    if not (rise > 0 and fall > 0):
        raise FlowError(f"flow: FO4 delays not positive (rise {rise}, fall {fall}): {work / 'fo4.log'}")
    return (rise + fall) / 2


def round_up(x: float, digits: int = 3) -> float:
    """x rounded up to `digits` significant digits."""
    e = math.floor(math.log10(x)) - digits + 1
    return math.ceil(round(x / 10 ** e, 9)) * 10 ** e


def _g(x: float) -> str:
    return f"{x:.6g}"


@dataclass
class Sdc:
    period: float
    io_delay: float
    load: float
    fo4: float
    inv_cap: float
    driver: str
    driver_pin: str


def sdc_values(lib: FlowLibrary, roles: Roles, fo4_delay: float) -> Sdc:
    cs = corner_spec(lib.corner)
    period = round_up(cs["period_fo4"] * fo4_delay)
    inv = lib.cells[roles.fo4_cell]
    inv_cap = inv.capacitance[inv.inputs[0]][0]
    load = float(_g(cs["load_fanout"] * inv_cap))
    return Sdc(period, float(_g(cs["io_delay_share"] * period)), load, fo4_delay, inv_cap,
               roles.buffer, roles.buffer_out)


# --- writing the run folder ----------------------------------------------------------------

@dataclass
class Setup:
    run: Path             # the corner's run folder
    config: Path
    sdc: Path
    work: Path            # ORFS WORK_HOME
    top: str
    lib: FlowLibrary | None
    roles: Roles | None
    sdc_values: Sdc | None

    @property
    def results(self) -> Path:
        return self.work / "results" / "asap7" / self.top / "base"

    @property
    def reports(self) -> Path:
        return self.work / "reports" / "asap7" / self.top / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / "asap7" / self.top / "base"


def _write(path: Path, text: str) -> None:
    """Write unless the file already says this: ORFS' make re-runs every step after its
    config or SDC changes, and a kept run folder is re-used only while they do not."""
    if not (path.is_file() and path.read_text() == text):
        write_atomic(path, text)


def _inside_repo(path: Path) -> bool:
    repo = Path(__file__).resolve().parents[1]
    try:
        Path(path).resolve().relative_to(repo)
    except ValueError:
        return False
    return (repo / ".git").exists()


def write_setup(kit: Kit, design: Path, top: str, liberty: list[Path], run: Path) -> Setup:
    """The ORFS config and SDC of one corner's run under `run` (outside the repository)."""
    if _inside_repo(run):
        raise FlowError(f"flow: the run folder {run} lies inside the repository; give one outside it")
    design = Path(design).resolve()
    if not design.is_file():
        raise FlowError(f"flow: no design file {design}")
    lib = load_libraries([Path(p).resolve() for p in liberty])
    roles = choose_roles(kit, lib)
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    values = sdc_values(lib, roles, fo4(lib, roles.fo4_cell, run))
    fs, cs = flow_spec(), corner_spec(lib.corner)
    rc = fs["rc"][cs["rc_corner"]]
    sdc_path, config_path = run / "constraint.sdc", run / "config.mk"
    _write(sdc_path, _ENV.get_template("flow/constraint.sdc.j2").render(
        top=top, corner=lib.corner, library=" ".join(p.name for p in lib.paths),
        time_unit=lib.time_unit, cap_unit=lib.cap_unit, period_fo4=cs["period_fo4"], fo4=values.fo4,
        fo4_cell=roles.fo4_cell, io_share=cs["io_delay_share"], driver=values.driver,
        driver_pin=values.driver_pin, load_fanout=cs["load_fanout"], inv_cap=values.inv_cap,
        clock=fs["clock"], period=_g(values.period), io_delay=_g(values.io_delay),
        load=_g(values.load)))
    _write(config_path, _ENV.get_template("flow/config.mk.j2").render(
        what=f"{lib.corner}, our library only", top=top, nickname=top, verilog=design,
        sdc=sdc_path, utilization=fs["core_utilization"], place_density=fs["place_density"], ours=True,
        vt=vt_name(lib.flavour), liberty=[str(p) for p in lib.paths], voltage=_g(lib.voltage),
        temperature=f"{lib.temperature:g}C", rc_corner=cs["rc_corner"], set_rc_tcl=rc["set_rc_tcl"],
        rcx_rules=rc["rcx_rules"], dont_use=roles.dont_use, buffer_note=roles.buffer_note,
        buffer=roles.buffer, buffer_in=roles.buffer_in, buffer_out=roles.buffer_out,
        load=_g(values.load), adder_note=roles.adder_note, adder_map=(
            f"$(PLATFORM_DIR)/{roles.adder_map}" if roles.adder_map else ""),
        tie_note=roles.tie_note, tie=roles.tie))
    return Setup(run, config_path, sdc_path, run / "work", top, lib, roles, values)


def write_baseline(design: Path, top: str, sdc: Path, run: Path) -> Setup:
    """The same block and SDC on the platform's shipped libraries, with all its defaults: the
    DRC baseline."""
    run = Path(run).resolve()
    fs = flow_spec()
    own_sdc = run / "constraint.sdc"
    run.mkdir(parents=True, exist_ok=True)
    _write(own_sdc, Path(sdc).read_text())
    config = run / "config.mk"
    _write(config, _ENV.get_template("flow/config.mk.j2").render(
        what="baseline, the platform's shipped libraries", top=top, nickname=top,
        verilog=Path(design).resolve(), sdc=own_sdc, utilization=fs["core_utilization"],
        place_density=fs["place_density"], ours=False, baseline_corner=fs["baseline_corner"]))
    return Setup(run, config, own_sdc, run / "work", top, None, None, None)


# --- running the steps ---------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    name: str              # as the run names it on a miss
    target: str            # the ORFS make target
    results: tuple[str, ...]
    reports: tuple[tuple[str, str], ...] = ()   # (report file, a section it must hold)


STEPS = (
    Step("synthesis", "synth", ("1_synth.odb", "1_2_yosys.v", "1_synth.sdc"),
         (("synth_stat.txt", r"Chip area for module"),)),
    Step("floorplan", "floorplan", ("2_floorplan.odb", "2_floorplan.sdc"),
         (("2_floorplan_final.rpt", r"floorplan final report_worst_slack"),)),
    Step("place", "place", ("3_place.odb", "3_place.sdc"),
         (("3_detailed_place.rpt", r"detailed place report_worst_slack"),)),
    Step("CTS", "cts", ("4_cts.odb", "4_cts.sdc"),
         (("4_cts_final.rpt", r"cts final report_worst_slack"),)),
    Step("route", "route", ("5_route.odb", "5_route.sdc"),
         (("5_global_route.rpt", r"global route report_worst_slack"), ("5_route_drc.rpt", ""))),
    Step("finish", "finish", ("6_final.v", "6_final.spef", "6_final.def", "6_final.sdc", "6_final.gds"),
         (("6_finish.rpt", r"finish report_worst_slack"),)),
    Step("DRC", "drc", (), (("6_drc.lyrdb", r"<report-database>"),)),
)


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("flow: FLOW_HOME is not set to OpenROAD-flow-scripts' flow/ folder (no Makefile there)")
    return Path(home)


def make_command(setup: Setup, target: str, cores: int) -> list[str]:
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={setup.config}", f"WORK_HOME={setup.work}",
            f"NUM_CORES={cores}", target]


def check_step(setup: Setup, step: Step, returncode: int, log: Path) -> None:
    """A step's miss: a non-zero exit, a missing result file or a report without its section."""
    if returncode != 0:
        raise FlowError(f"{step.name} failed: make {step.target} exited {returncode} (log {log})")
    for r in step.results:
        if not (setup.results / r).is_file():
            raise FlowError(f"{step.name} failed: no result {setup.results / r} (log {log})")
    for name, section in step.reports:
        path = setup.reports / name
        if not path.is_file():
            raise FlowError(f"{step.name} failed: no report {path} (log {log})")
        if section and not re.search(section, path.read_text(errors="replace")):
            raise FlowError(f"{step.name} failed: {path} has no section {section!r} (log {log})")


_INSTANCE = re.compile(r"^\s*([A-Za-z]\w*)\s+(\\?\S+)\s*\(", re.M)
_KEYWORDS = {"module", "input", "output", "wire", "inout", "assign", "reg", "endmodule"}


def netlist_instances(verilog: Path) -> dict[str, str]:
    """Instance -> cell of a flat gate-level netlist (escaped names without their backslash)."""
    return {m.group(2).lstrip("\\"): m.group(1) for m in _INSTANCE.finditer(verilog.read_text())
            if m.group(1) not in _KEYWORDS}


def netlist_cells(verilog: Path) -> dict[str, int]:
    """Cell type -> instance count of a flat gate-level netlist."""
    counts: dict[str, int] = {}
    for cell in netlist_instances(verilog).values():
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def check_netlist_cells(setup: Setup, verilog: Path, step: str) -> dict[str, int]:
    counts = netlist_cells(verilog)
    if not counts:
        raise FlowError(f"{step} failed: {verilog} instantiates no cell")
    if setup.lib is not None:
        stray = sorted(c for c in counts if c not in setup.lib.cells)
        if stray:
            raise FlowError(f"{step} failed: {verilog} uses cells not in our library: {', '.join(stray)}")
    return counts


@dataclass
class StepTime:
    step: str
    wall: float


def run_steps(setup: Setup, cores: int = 1, steps=STEPS, times: list | None = None) -> list[StepTime]:
    """Each step with make, checked before the next; the first miss ends the run. Each step's
    wall time is appended to `times` as it ends (kept when a later step misses)."""
    logdir = setup.run / "make"
    logdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    times = [] if times is None else times
    for step in steps:
        log = logdir / f"{step.target}.log"
        t0 = time.monotonic()
        with open(log, "w") as f:
            proc = subprocess.run(make_command(setup, step.target, cores), stdout=f,
                                  stderr=subprocess.STDOUT, env=env)
        times.append(StepTime(step.name, time.monotonic() - t0))
        check_step(setup, step, proc.returncode, log)
        if step.target == "synth":
            check_netlist_cells(setup, setup.results / "1_2_yosys.v", step.name)
    return times


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()
