"""The routed block's critical path against transistor level: the worst setup path of the
sign-off report (signoff.py) rebuilt as one ngspice deck -- its cells from the kit's extracted
netlists, each of its nets as the flow's SPEF has it (resistors and capacitors, coupling
capacitors grounded as OpenSTA takes them; the net's other loads as their pin capacitance in
our Liberty, the output port's as the SDC's load), side inputs held in a state that sensitises
the arc in the direction OpenSTA's path takes it, the first cell's input driven by our library's
driver waveform at the slew OpenSTA has there -- and OpenSTA's delay from that input pin to the
endpoint against ngspice's (the path gate, spec.toml)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import pwl
from .decks import Deck, abstol, window
from .driver import linear
from .kit import Kit
from .logic import derive, side_states
from .netlist import cell_transistors, load_cell
from .signoff import SignoffError, TimedPath
from .settle import settled_run
from .simulate import Simulator
from .spec import gate

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)

MAX_RERUNS = 8


@dataclass
class Point:
    """One line of a full path report: a pin (inst/pin) or a port, its edge and time."""
    name: str
    cell: str         # the cell, or "in" / "out" for a port
    rise: bool
    slew: float
    time: float

    @property
    def instance(self) -> str:
        return self.name.rsplit("/", 1)[0]

    @property
    def pin(self) -> str:
        return self.name.rsplit("/", 1)[1]


_LINE = re.compile(r"^\s*(?:\d+\s+[\d.]+\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([v^]) (\S+) \((\S+)\)\s*$")


def path_points(p: TimedPath) -> list[Point]:
    """The data path's pins and ports in order (the report's arrival half, up to the arrival
    time line)."""
    body = p.text.split("data arrival time")[0]
    out = []
    for line in body.splitlines():
        m = _LINE.match(line)
        if m:
            slew, _delay, time, edge, name, cell = m.groups()
            out.append(Point(name, cell, edge == "^", float(slew), float(time)))
    if len(out) < 3 or out[0].cell != "in" or out[-1].cell != "out":
        raise SignoffError(f"path {p.startpoint} -> {p.endpoint}: no input port ... output port pins in the report")
    return out


@dataclass
class Stage:
    instance: str
    cell: str
    pin_in: str
    pin_out: str
    rise_in: bool
    rise_out: bool


def stages(points: list[Point]) -> list[Stage]:
    pins = points[1:-1]
    if len(pins) % 2:
        raise SignoffError("path: cell pins do not pair into input and output")
    out = []
    for a, b in zip(pins[0::2], pins[1::2]):
        if a.instance != b.instance or a.cell != b.cell:
            raise SignoffError(f"path: {a.name} and {b.name} are not one cell's input and output")
        out.append(Stage(a.instance, a.cell, a.pin, b.pin, a.rise, b.rise))
    return out


# --- SPEF ----------------------------------------------------------------------------------

@dataclass
class SpefNet:
    name: str
    conns: list[tuple[str, str]]          # (node, direction I/O/B) of pins and ports
    caps: list[tuple[str, float]]         # node, farads (coupling caps grounded at both nodes)
    res: list[tuple[str, str, float]]     # node, node, ohms


_UNIT = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "OHM": 1.0, "KOHM": 1e3}


def read_spef(text: str) -> tuple[dict[str, SpefNet], dict[str, str]]:
    """Nets by name, and the name map (index -> name). Names in nodes are mapped back."""
    names = dict(re.findall(r"^\*(\d+) (\S+)\s*$", text.split("*D_NET", 1)[0], re.M))
    cu = re.search(r"^\*C_UNIT (\S+) (\w+)", text, re.M)
    ru = re.search(r"^\*R_UNIT (\S+) (\w+)", text, re.M)
    if not cu or not ru:
        raise SignoffError("SPEF: no *C_UNIT or *R_UNIT")
    cscale, rscale = float(cu.group(1)) * _UNIT[cu.group(2).upper()], float(ru.group(1)) * _UNIT[ru.group(2).upper()]

    def node(tok: str) -> str:
        tok = tok.strip()
        if tok.startswith("*"):
            idx, _, rest = tok[1:].partition(":")
            base = names.get(idx, idx)
            return f"{base}:{rest}" if rest else base
        return tok

    nets = {}
    for m in re.finditer(r"^\*D_NET (\S+) \S+\s*\n(.*?)^\*END\s*$", text, re.M | re.S):
        name = node(m.group(1))
        body = m.group(2)
        sec = dict(re.findall(r"^\*(CONN|CAP|RES)\s*\n(.*?)(?=^\*(?:CONN|CAP|RES)\s*$|\Z)", body, re.M | re.S))
        conns = [(node(f[1]), f[2]) for f in (l.split() for l in sec.get("CONN", "").splitlines()) if len(f) >= 3]
        caps = []
        for f in (l.split() for l in sec.get("CAP", "").splitlines()):
            if len(f) == 3:
                caps.append((node(f[1]), float(f[2]) * cscale))
            elif len(f) == 4:
                caps.append((node(f[1]), float(f[3]) * cscale))
        res = [(node(f[1]), node(f[2]), float(f[3]) * rscale)
               for f in (l.split() for l in sec.get("RES", "").splitlines()) if len(f) == 4]
        nets[name] = SpefNet(name, conns, caps, res)
    if not nets:
        raise SignoffError("SPEF: no *D_NET")
    return nets, names


# --- the deck ------------------------------------------------------------------------------

def _spice_node(n: str) -> str:
    return "w_" + re.sub(r"[^A-Za-z0-9_]", "_", n)


@dataclass
class CritPath:
    points: list[Point]
    stages: list[Stage]
    sides: list[dict[str, int]]
    nets: list[str]             # the net after each stage (the last: the endpoint port's)


@dataclass
class CritResult:
    corner: str
    startpoint: str
    endpoint: str
    first_pin: str
    rise_out: bool
    sta: float                  # OpenSTA: endpoint time - first input pin time, library time units
    spice: float
    deck: str
    stages: int

    @property
    def error(self) -> float:
        return self.sta / self.spice - 1.0


def sensitise(kit: Kit, st: Stage, flavour: str) -> dict[str, int]:
    """Side inputs of a stage: the first state (the switch-level logic's order) in which the
    arc switches its output the way the path does."""
    ports, fets = cell_transistors(kit, st.cell.split("_ASAP7")[0], flavour)
    want = "positive_unate" if st.rise_in == st.rise_out else "negative_unate"
    for s in side_states(derive(ports, fets, st.cell), st.pin_in, st.pin_out):
        if s.timing_sense == want:
            return dict(s.state)
    raise SignoffError(f"{st.instance} ({st.cell}): no side state makes {st.pin_in} -> {st.pin_out} {want}")


def build(kit: Kit, p: TimedPath, pins, flavour: str) -> CritPath:
    """pins: signoff.PinRecord list (for the net each output pin drives)."""
    pts = path_points(p)
    sts = stages(pts)
    net_of = {r.pin: r.net for r in pins if r.kind == "load"}
    nets = []
    for st in sts:
        key = f"{st.instance}/{st.pin_out}"
        if key not in net_of:
            raise SignoffError(f"{key}: no net in the pin list")
        nets.append(net_of[key])
    return CritPath(pts, sts, [sensitise(kit, st, flavour) for st in sts], nets)


def path_deck(kit: Kit, cp: CritPath, spef: dict[str, SpefNet], lib, sdc_load: float, corner,
              instance_cells: dict[str, str], stretch: int = 0, tmax: float | None = None) -> Deck:
    """lib: liberty.Library (our Liberty: pin capacitances, driver waveform, header);
    instance_cells: instance -> cell of the final netlist (for the nets' off-path loads)."""
    h = lib.header
    ts, cs = h.time_scale, h.cap_scale
    vdd = corner.vdd
    cells = {c.name: c for c in lib.cells}
    flavour = lib.cells[0].flavour
    blocks, instances, elements = [], [], []
    first = cp.stages[0]
    in_node = _spice_node(f"{first.instance}:{first.pin_in}")
    endpoint = cp.points[-1].name
    for k, st in enumerate(cp.stages):
        net = load_cell(kit, st.cell.split("_ASAP7")[0], flavour, "pex")
        for block in net.text.strip().split("\n\n"):
            if block not in blocks:
                blocks.append(block)
        nodes = {"VDD": "vdd", "VSS": "vss",
                 st.pin_in: _spice_node(f"{st.instance}:{st.pin_in}"),
                 st.pin_out: _spice_node(f"{st.instance}:{st.pin_out}")}
        nodes.update({pin: "side_hi" if v else "side_lo" for pin, v in cp.sides[k].items()})
        instances.append(net.instance(str(k + 1), nodes))
    on_path = {f"{st.instance}:{st.pin_in}" for st in cp.stages} | {f"{st.instance}:{st.pin_out}" for st in cp.stages}
    for k, name in enumerate(cp.nets):
        if name not in spef:
            raise SignoffError(f"SPEF has no net {name} (on the critical path)")
        n = spef[name]
        for a, b, r in n.res:
            elements.append(f"R{len(elements)} {_spice_node(a)} {_spice_node(b)} {r:.6g}")
        for a, c in n.caps:
            elements.append(f"C{len(elements)} {_spice_node(a)} 0 {c:.6g}")
        for node, _dir in n.conns:
            if node in on_path:
                continue
            if ":" in node:              # an off-path cell input: its pin capacitance in our Liberty
                inst, pin = node.rsplit(":", 1)
                if instance_cells.get(inst) not in cells:
                    raise SignoffError(f"net {name}: load {node} is no cell of our library in the netlist")
                c = cells[instance_cells[inst]].capacitance[pin][0] * cs
            elif node == endpoint:       # the output port: the SDC's load
                c = sdc_load * cs
            else:
                raise SignoffError(f"net {name}: connection {node} is neither a cell pin nor the endpoint")
            elements.append(f"C{len(elements)} {_spice_node(node)} 0 {c:.6g}")
    derate = h.slew_derate_from_library
    driver = cells[first.cell].driver or linear(h)
    slew0 = cp.points[1].slew
    edge_in = {r: driver.waveform(r).edge(slew0, derate, ts) for r in (True, False)}
    ramp = max(float(e[0][-1]) for e in edge_in.values())
    w = window(vdd, ramp, sdc_load + 2.0, stretch, tmax, flavour)
    gap = len(cp.stages) * (w.t_second - w.t_first)
    t_first, t_second = w.t_first, w.t_first + gap
    tstop = t_second + gap
    pct_in = h.input_threshold_pct_rise
    measured = [(in_node, "in")] + [(_spice_node(f"{st.instance}:{st.pin_out}"), f"s{k + 1}")
                                    for k, st in enumerate(cp.stages)] + [(_spice_node(endpoint), "end")]
    meas = []
    for n, in_rise in ((1, True), (2, False)):
        td = t_first if n == 1 else t_second
        dirs = _directions(cp, in_rise)
        for (node, tag), rise in zip(measured, dirs):
            pct = pct_in if tag == "in" else (h.output_threshold_pct_rise if rise else h.output_threshold_pct_fall)
            d = "RISE" if rise else "FALL"
            meas.append(f"meas tran t{n}_{tag} WHEN v({node})={vdd * pct / 100:.6g} {d}=1 TD={td:.6e}")
            if tag != "in":         # the edge's 10-90 (the library's thresholds): the step cap's measure
                lo = (h.slew_lower_threshold_pct_rise if rise else h.slew_lower_threshold_pct_fall) / 100
                hi = (h.slew_upper_threshold_pct_rise if rise else h.slew_upper_threshold_pct_fall) / 100
                a, b = (lo, hi) if rise else (hi, lo)
                meas.append(f"meas tran s{n}_{tag} TRIG v({node}) VAL={vdd * a:.6g} {d}=1 TD={td:.6e} "
                            f"TARG v({node}) VAL={vdd * b:.6g} {d}=1 TD={td:.6e}")
        meas.append(f"meas tran v{n} FIND v({_spice_node(endpoint)}) AT={(t_second if n == 1 else tstop - 1e-3 * gap):.6e}")
    points = pwl.pulse(0.0, vdd, t_first, edge_in[True], t_second, edge_in[False])
    text = _ENV.get_template("flow/critpath_tran.sp.j2").render(
        title=f"{cp.points[0].name} -> {endpoint}", corner=corner.name, model_card=kit.model_card(corner.process),
        abstol=f"{abstol(vdd):.3g}", temperature=corner.temperature, netlists="\n\n".join(blocks),
        vdd=f"{vdd:.6g}", in_node=in_node, pwl=pwl.spice(points), instances=instances, elements=elements,
        tmax=w.tmax, tstop=tstop, meas=meas)
    expect = tuple(f"t{n}_{tag}" for n in (1, 2) for _, tag in measured) + \
        tuple(f"s{n}_{tag}" for n in (1, 2) for _, tag in measured[1:]) + ("v1", "v2")
    return Deck(name=f"critpath.{corner.name}.s{stretch}" + (f".tmax{tmax:.3g}" if tmax else ""),
                text=text, includes=(kit.model_card(corner.process), kit.osdi), expect=expect,
                meta=dict(vdd=vdd, tmax=w.tmax, out_rise=[_directions(cp, r)[-1] for r in (True, False)],
                          tags=[tag for _, tag in measured[1:]]))


def _directions(cp: CritPath, in_rise: bool) -> list[bool]:
    """Each measured node's edge when the first input makes `in_rise`: the input, each stage's
    output, the endpoint (as the last stage's output)."""
    flip = [st.rise_in != st.rise_out for st in cp.stages]
    dirs = [in_rise]
    for f in flip:
        dirs.append(dirs[-1] != f)
    return dirs + [dirs[-1]]


def run(kit: Kit, cp: CritPath, spef, lib, sdc_load: float, corner, build: Path,
        instance_cells: dict[str, str]) -> CritResult:
    """The deck, re-run until trusted (settle.py): a longer window where the endpoint has not
    reached its rail, a finer step where an edge is faster than the step cap allows."""
    sim = Simulator(build, kit.osdi)
    tags = ["end"] + [f"s{k + 1}" for k in range(len(cp.stages))]
    deck, v = settled_run(
        sim, lambda stretch, tmax: path_deck(kit, cp, spef, lib, sdc_load, corner, instance_cells,
                                             stretch, tmax),
        lambda v: min(v[f"s{n}_{t}"] for n in (1, 2) for t in tags), MAX_RERUNS, "critical path")
    n = 1 if cp.points[1].rise else 2
    spice = (v[f"t{n}_end"] - v[f"t{n}_in"]) / lib.header.time_scale
    sta = cp.points[-1].time - cp.points[1].time
    return CritResult(corner.name, cp.points[0].name, cp.points[-1].name, cp.points[1].name,
                      cp.points[-1].rise, sta, spice, deck.name, len(cp.stages))


TOLERANCE = gate("path")
