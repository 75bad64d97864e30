"""`lowvolt validate`: any Liberty, whatever wrote it, against the independent reference
(lowvolt.check.direct), entry type by entry type, each with its stated tolerance.

Cell, flavour and corner come from the Liberty's contents (cell names, library name, nom_*),
the netlist kind from the comment our writer records (`netlist=pex|cdl`) unless given. What is
checked, and against what:

- function: every input vector's DC operating point against the Liberty `function`;
- timing_sense and `when`: the output's direction on each input edge in each state the group
  stands for (its own `when`, else every side state in which the pin toggles the output);
- cell_rise, cell_fall, rise_transition, fall_transition: on grid and at seeded off-grid
  points through OpenSTA's bilinear interpolation, each edge from a DC start; a group without
  `when` against the worst (max) over the states it stands for;
- capacitance, rise_capacitance, fall_capacitance: the charge into the pin over its own edge,
  over the swing, at the middle of the cell's grid, median over the pin's timing arcs (output
  x sensitising state); capacitance against the larger of the two;
- leakage_power per `when` and cell_leakage_power (their mean): DC VDD current x VDD;
- internal_power rise_power / fall_power: at grid points, the supply's energy from the edge's
  start until the supply current is back at the new state's leakage, less the loads' C VDD^2
  and the leakage, shared among the outputs that switch;
- max_transition, max_capacitance, default_max_transition: the grid's ends;
- nom_voltage, nom_temperature, nom_process, voltage_map, operating_conditions,
  default_operating_conditions, input_voltage / output_voltage: the corner the library names;
- normalized_driver_waveform: our own run of the chain its note names.

Before any of that, what the file must hold (issue 25), each a failed check naming the entry
when it is missing, empty or unreadable (check/libfile.py gives no defaults): from the cell's
netlist and the reference's DC logic, per output x related input x sensitising state a timing
group with its four tables and an internal_power group with both of its tables, capacitance /
rise_capacitance / fall_capacitance per input, a VDD leakage_power per input state and
cell_leakage_power; max_transition and max_capacitance; area against the kit's LEF; the pins
against the netlist and the kit's directions; the header and the driver waveform. And every
table value, at every grid point, against its neighbours (check/shape.py: no simulation).
"""
from __future__ import annotations

import hashlib
import math
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import FLAVOURS, PROCESSES, Kit, KitError, cell_name, read_text
from ..reference import POWER_TABLES, TABLES
from ..simulate import Simulator, run_all
from .. import spec
from .. import gates
from . import boolexpr, libfile, shape
from .direct import runs, stimulus, subckt

# Tolerances and floors: lowvolt/gates.py, which reads each from lowvolt/spec.toml when a check
# is made (each with its reason there; measured figures in reports/validate.md). Delay and
# transition: the project's off-grid bound (issue 4), on grid too.
# The leakage operating points run on the plain netlist: at DC it is the extracted one less
# the nets' resistors, and the extracted VDD current moved by up to 1e-11 A between solver
# settings (README, Power).
LEAKAGE_NETLIST = "cdl"

CORNER = re.compile(r"(TT|FF|SS)_(\d+)mV_(-?\d+)C")
# What the project's driver note says (liberty.py writes it; README "Input waveform")
_CHAIN = re.compile(r"stage (\d+) of a chain of (\d+) (\w+?)_(R|L|SL) drives at (\w+), each stage "
                    r"on ([0-9.eE+-]+)")
_TAILS = re.compile(r"from ([0-9.]+)% to ([0-9.]+)% of its swing")


@dataclass
class Check:
    lib: str
    cell: str
    arc: str          # a timing arc, a pin, a state or the library attribute
    table: str        # the Liberty entry type
    point: str
    ours: float
    direct: float
    tol: float
    floor: float = 0.0     # absolute, in the entry's unit
    # an entry the cell or library must hold and does not (or holds unreadable): why, in words;
    # such a check always fails
    missing: str = ""

    @property
    def corner(self) -> str:
        m = CORNER.search(self.lib)
        return m.group(0) if m else "?"

    @property
    def error(self) -> float:
        if self.direct == 0:
            return 0.0 if self.ours == 0 else math.inf
        return self.ours / self.direct - 1.0

    @property
    def ok(self) -> bool:
        return not self.missing and gates.within(self.ours, self.direct, self.tol, self.floor)

    def line(self) -> str:
        if self.missing:
            return f"FAIL {self.cell} {self.arc} {self.table}: {self.missing}"
        bound = f"tolerance {self.tol:.3g}" if self.tol < 0.001 else f"tolerance {self.tol:.1%}"
        if self.floor:
            bound += f" or {self.floor:.4g} absolute"
        # a shape check's figure is what the value's neighbours predict, not a run
        against = "its neighbours predict" if self.table.endswith(" shape") else "reference"
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.cell} {self.arc} {self.table} at {self.point}: "
                f"liberty {self.ours:.6g}, {against} {self.direct:.6g}, error {self.error:+.2%} ({bound})")


def absent(lib: str, cell: str, arc: str, entry: str, why: str) -> Check:
    """A failed check for an entry the library must hold and does not hold readably."""
    return Check(lib, cell, arc, entry, "", math.nan, math.nan, 0.0, missing=why)


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear in the index values, extrapolating from the end segments, as OpenSTA does."""
    def seg(axis, v):
        i = int(np.clip(np.searchsorted(axis, v) - 1, 0, len(axis) - 2))
        return i, (v - axis[i]) / (axis[i + 1] - axis[i])
    i, fx = seg(np.asarray(index_1), x)
    j, fy = seg(np.asarray(index_2), y)
    v = np.asarray(values)
    return float((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                 + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])


# --- the corner a library names -----------------------------------------------------------------

def named_corner(name: str) -> runs.Corner:
    m = CORNER.search(name)
    if not m:
        raise KitError(f"library {name} names no corner (e.g. TT_700mV_25C)")
    return runs.Corner(m.group(0), m.group(1), int(m.group(2)) / 1000, float(m.group(3)))


def operating_conditions_name(c: runs.Corner) -> str:
    """The spec's PVT name for the corner, e.g. PVT_0P15V_25C."""
    return spec.operating_conditions(f"{c.vdd:g}".replace(".", "P"), f"{c.temperature:g}".replace(".", "p"))


def _kit_nom_process(kit: Kit, flavour: str, process: str) -> float:
    head = libfile.shipped_head(kit.shipped_libs(flavour, process)[0])
    m = re.search(r"^\s*nom_process\s*:\s*([0-9.eE+-]+)", head, re.M)
    if not m:
        raise KitError(f"shipped {flavour} {process} library states no nom_process")
    return float(m.group(1))


def _kit_chain_load(kit: Kit, cell: str, flavour: str, process: str) -> tuple[float, float]:
    """The middle of the kit cell's own load axis (its library's unit) and that unit in F."""
    path = kit.shipped_lib_for(cell, flavour, process)
    text = read_text(path)
    m = re.search(r"cell\s*\(\s*\"?" + re.escape(cell_name(cell, flavour)) + r"\"?\s*\)", text)
    if not m:
        raise KitError(f"{path.name}: no cell {cell_name(cell, flavour)}")
    loads = re.search(r"index_2\s*\(\s*\"([^\"]+)\"", text[m.end():])
    unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)", text)
    if not loads or not unit:
        raise KitError(f"{path.name}: cannot read {cell}'s load axis")
    axis = [float(x) for x in loads.group(1).split(",")]
    return axis[len(axis) // 2], float(unit.group(1)) * libfile.unit("1" + unit.group(2), "f")


# --- header and limits ----------------------------------------------------------------------

def header_checks(kit: Kit, facts: libfile.LibFacts, corner: runs.Corner, flavour: str,
                  lib_cells: list) -> list[Check]:
    name, out = facts.name, []

    def eq(entry: str, what: str, ours, want):
        ok_type = isinstance(ours, (int, float)) and ours is not None
        out.append(Check(name, "library", what, entry, corner.name,
                         float(ours) if ok_type else math.nan, float(want), gates.reference_tolerance(entry)))

    def named(entry: str, what: str, ours: str | None, want: str):
        out.append(Check(name, "library", f"{what} {ours!r} (want {want!r})", entry, corner.name,
                         0.0 if ours == want else 1.0, 0.0, 0.0))

    eq("nom_voltage", "nom_voltage", facts.nom_voltage, corner.vdd)
    eq("nom_temperature", "nom_temperature", facts.nom_temperature, corner.temperature)
    kit_process = _kit_nom_process(kit, flavour, corner.process)
    eq("nom_process", "nom_process", facts.nom_process, kit_process)
    eq("voltage_map", "VDD", facts.voltage_map.get("VDD"), corner.vdd)
    eq("voltage_map", "VSS", facts.voltage_map.get("VSS"), 0.0)
    want = operating_conditions_name(corner)
    ocs = facts.operating_conditions
    named("operating_conditions", "name", ",".join(ocs) or None, want)
    oc = ocs.get(want, {})
    eq("operating_conditions", f"{want} process", oc.get("process"), kit_process)
    eq("operating_conditions", f"{want} voltage", oc.get("voltage"), corner.vdd)
    eq("operating_conditions", f"{want} temperature", oc.get("temperature"), corner.temperature)
    named("default_operating_conditions", "name", facts.default_operating_conditions, want)
    for kind, groups, keys in (("input_voltage", facts.input_voltage, ("vil", "vih", "vimin", "vimax")),
                               ("output_voltage", facts.output_voltage, ("vol", "voh", "vomin", "vomax"))):
        if not groups:
            out.append(absent(name, "library", kind, kind, "the library holds no such group"))
        for gname, levels in groups.items():
            for k in keys:
                eq(kind, f"{gname} {k}", levels.get(k), corner.vdd if k[1:] in ("ih", "imax", "oh", "omax") else 0.0)
    # limits: the grid's ends
    ends = [float(c.index_1[-1]) for c in lib_cells if c.has_grid]
    if ends:
        eq("default_max_transition", "default_max_transition", facts.default_max_transition, max(ends))
    for c in lib_cells:
        pins = facts.pins.get(c.name, {})
        kit_pins = _kit_pins(kit, c.name, corner.process)
        # no grid, no limit: a cell with no arcs (a tie cell) is held to stating none
        for p in (c.inputs + c.outputs if not c.has_grid else ()):
            for what, v in (("max_transition", pins.get(p) and pins[p].max_transition),
                            ("max_capacitance", pins.get(p) and pins[p].max_capacitance)):
                if v is not None:
                    out.append(absent(name, c.name, p, what, "a cell with no timing table states a limit"))
        for p in (c.inputs + c.outputs if c.has_grid else ()):
            # every input pin holds one (the spec); any pin the kit's library gives one; and
            # one written where neither asks is held to the same grid's end
            have = pins.get(p) is not None and pins[p].max_transition is not None
            if p in c.inputs or kit_pins.get(p, ("", False, False))[1] or have:
                out.append(Check(name, c.name, p, "max_transition", "index_1 end",
                                 _or_nan(pins.get(p) and pins[p].max_transition), float(c.index_1[-1]),
                                 gates.reference_tolerance("max_transition"),
                                 missing="" if have else "the pin states no max_transition"))
        for o in (c.outputs if c.has_grid else ()):
            have = pins.get(o) is not None and pins[o].max_capacitance is not None
            out.append(Check(name, c.name, o, "max_capacitance", "index_2 end",
                             _or_nan(pins.get(o) and pins[o].max_capacitance), float(c.index_2[-1]),
                             gates.reference_tolerance("max_capacitance"),
                             missing="" if have else "the pin states no max_capacitance"))
        lef = libfile.lef_area(kit.lef(c.flavour), c.name)
        if lef is None:
            raise KitError(f"the kit's LEF for {c.flavour} has no MACRO {c.name} with a SIZE")
        out.append(Check(name, c.name, "cell", "area", "the kit LEF's SIZE", _or_nan(c.area), lef,
                         gates.reference_tolerance("area"),
                         missing="" if c.area is not None else "the cell states no area"))
    return out


def _kit_pins(kit: Kit, cell: str, process: str) -> dict[str, tuple[str, bool, bool]]:
    """The kit library's pins of the cell: name -> (direction, has max_transition, has
    max_capacitance)."""
    base, flavour = cell.split("_ASAP7")[0], cell.rsplit("_", 1)[-1]
    return libfile.kit_cell_pins(kit.shipped_lib_for(base, flavour, process), cell)


def pin_checks(kit: Kit, facts: libfile.LibFacts, m: libfile.CellFacts, net: subckt.Cell,
               process: str) -> list[Check]:
    """The cell's pins against the kit: every signal port of its netlist a pin of the Liberty,
    in the direction the kit's library gives it."""
    out = []
    kit_pins = _kit_pins(kit, m.name, process)
    ours = {p: "input" for p in m.inputs} | {o: (facts.pins.get(m.name, {}).get(o) and
                                                facts.pins[m.name][o].direction) for o in m.outputs}
    for p in net.signals:
        want = kit_pins.get(p, ("?", False, False))[0]
        if p not in ours:
            out.append(absent(facts.name, m.name, p, "pin", f"netlist port {p} ({want}) is no pin of the cell"))
        elif ours[p] != want:
            out.append(absent(facts.name, m.name, p, "pin", f"direction {ours[p]}, the kit's {want}"))
    for p in ours:
        if p not in net.signals:
            out.append(absent(facts.name, m.name, p, "pin", "no port of the cell's netlist"))
    return out


def problem_checks(lib: str, problems: list) -> list[Check]:
    return [absent(lib, p.cell, p.arc, p.entry, p.why) for p in problems]


def completeness_checks(ref: "CellRef") -> list[Check]:
    """Every entry the cell's netlist, through the reference's own DC logic, says the library
    must hold: per output x related input x sensitising state a timing group with its four
    tables and an internal_power group with both of its tables (one state: a group without
    `when`; several: one `when` group per state, and a worst-case group without `when` where
    the pair is unate, as the writer does and the kit's libraries do); capacitance,
    rise_capacitance and fall_capacitance on every input; a leakage_power (related_pg_pin VDD)
    for every input state and cell_leakage_power."""
    out = []
    m, name = ref.model, ref.facts.name
    for o in ref.outputs:
        for p in ref.inputs:
            states = ref.sensitising(p, o)
            if not states:
                continue
            sides = ref.sides_of(p)
            senses = {ref.switches(p, s, o)[True] for s in states}
            for kind, groups, tables in (("timing", m.timing, TABLES), ("internal_power", m.power, POWER_TABLES)):
                pair = [g for g in groups if g.pin == o and g.related_pin == p]
                for s in states:
                    hits = [g for g in pair if _covers(g.when, s, sides)] if len(states) > 1 else \
                        [g for g in pair if not g.when or _covers(g.when, s, sides)]
                    if len(states) > 1:
                        hits = [g for g in hits if g.when]
                    if not hits:
                        out.append(absent(name, m.name, f"{p}->{o} when {_state_text(s)}", kind,
                                          f"no {kind} group for this sensitising state"))
                if kind == "timing" and len(states) > 1 and len(senses) == 1 and \
                        not any(not g.when for g in pair):
                    out.append(absent(name, m.name, f"{p}->{o}", kind,
                                      f"no worst-case group (without when) over the {len(states)} states"))
                for g in pair:
                    for t in tables:
                        if t not in g.tables:
                            out.append(absent(name, m.name, _arc(g), t, f"the {kind} group holds no {t}"))
    for p in ref.inputs:
        for k, v in zip(("capacitance", "rise_capacitance", "fall_capacitance"), m.capacitance.get(p, (None,) * 3)):
            if v is None:
                out.append(absent(name, m.name, p, k, f"the pin states no {k}"))
    vdd_groups = []
    for x in m.leakage:
        if x.related_pg_pin != "VDD":
            continue
        try:
            # with no inputs (a tie cell) the one state needs, and can have, no `when`
            vdd_groups.append(boolexpr.parse(x.when).satisfying(ref.inputs) if x.when else
                              ([{}] if not ref.inputs else None))
        except boolexpr.ExprError:
            continue     # leakage_checks fails it
    for vec in ref.dc_leak:
        s = dict(zip(ref.inputs, vec))
        if not any(st is not None and st == [s] for st in vdd_groups):
            out.append(absent(name, m.name, _state_text(s), "leakage_power",
                              "no leakage_power group (related_pg_pin VDD) for this input state"))
    if m.cell_leakage is None:
        out.append(absent(name, m.name, "all states", "cell_leakage_power", "the cell states none"))
    return out


def _covers(when: str | None, state: dict[str, int], sides: tuple[str, ...]) -> bool:
    if not when:
        return False
    try:
        return state in boolexpr.parse(when).satisfying(sides)
    except boolexpr.ExprError:
        return False


def driver_presence(facts: libfile.LibFacts, cells: list[libfile.CellFacts]) -> list[Check]:
    """The project's libraries carry the driver waveform their tables were made with, named
    on every input pin (README, Input waveform): each name must be a waveform of the library."""
    out = []
    timed = any(c.inputs for c in cells) or not cells   # tie cells alone need no input waveform
    if timed and (not any(w.endswith(":rise") for w in facts.waveforms) or
                  not any(w.endswith(":fall") for w in facts.waveforms)):
        out.append(absent(facts.name, "library", "rise and fall", "normalized_driver_waveform",
                          f"the library holds {sorted(facts.waveforms) or 'none'}"))
    for c in cells:
        for p in c.inputs:
            pin = facts.pins.get(c.name, {}).get(p)
            for edge, named in (("rise", pin and pin.driver_rise), ("fall", pin and pin.driver_fall)):
                if named is None:
                    out.append(absent(facts.name, c.name, p, "driver_waveform_" + edge,
                                      "the pin names no driver waveform"))
                elif named not in facts.waveforms:
                    out.append(absent(facts.name, c.name, p, "driver_waveform_" + edge,
                                      f"names {named}, which the library lacks"))
    return out


def _or_nan(x) -> float:
    return math.nan if x is None else float(x)


# --- per cell: what its states do -----------------------------------------------------------------

@dataclass
class CellRef:
    """One cell of one library and everything the reference knows of it."""
    facts: libfile.LibFacts
    model: libfile.CellFacts
    corner: runs.Corner
    kind: str
    net: subckt.Cell
    dc: dict = field(default_factory=dict)
    dc_leak: dict = field(default_factory=dict)
    shapes: dict = field(default_factory=dict)       # input rising -> WaveTable | Ramp
    thresholds: runs.Thresholds | None = None
    points: list = field(default_factory=list)       # (kind, slew, loads)

    @property
    def inputs(self):
        return self.model.inputs

    @property
    def outputs(self):
        return self.model.outputs

    def vector(self, values: dict[str, int]) -> tuple[int, ...]:
        return tuple(values[p] for p in self.inputs)

    def sides_of(self, pin: str) -> tuple[str, ...]:
        return tuple(p for p in self.inputs if p != pin)

    def switches(self, pin: str, side: dict[str, int], out: str) -> dict[bool, bool]:
        """For each input edge (True: rising) that toggles `out` in this side state, whether the
        output rises."""
        vdd = self.corner.vdd
        lo = self.dc[self.vector({**side, pin: 0})].levels[out]
        hi = self.dc[self.vector({**side, pin: 1})].levels[out]
        if abs(hi - lo) <= vdd / 2:
            return {}
        return {True: hi > lo, False: lo > hi}

    def sensitising(self, pin: str, out: str) -> list[dict[str, int]]:
        sides = self.sides_of(pin)
        return [s for s in boolexpr.parse("1").satisfying(sides) if self.switches(pin, s, out)]

    def group_states(self, pin: str, out: str, when: str | None) -> tuple[list[dict], list[dict]]:
        """(states the group stands for that sensitise the arc, states its `when` names that
        do not)."""
        if not when:
            return self.sensitising(pin, out), []
        states = boolexpr.parse(when).satisfying(self.sides_of(pin))
        good = [s for s in states if self.switches(pin, s, out)]
        return good, [s for s in states if not self.switches(pin, s, out)]


def _state_key(side: dict[str, int]) -> tuple[tuple[str, int], ...]:
    return tuple(sorted(side.items()))


def _state_text(side: dict[str, int]) -> str:
    return " ".join(f"{p}={v}" for p, v in sorted(side.items())) or "-"


def _arc(g) -> str:
    return f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")


def logic_checks(ref: CellRef) -> list[Check]:
    out = []
    m, name = ref.model, ref.facts.name
    vdd = ref.corner.vdd
    for o in ref.outputs:
        text = m.functions.get(o)
        try:
            f = boolexpr.parse(text) if text else None
        except boolexpr.ExprError:
            f = None
        bad = []
        for vec, st in ref.dc.items():
            want = int(st.levels[o] > vdd / 2)
            try:
                got = f(dict(zip(ref.inputs, vec))) if f else None
            except boolexpr.ExprError:
                got = None
            if got != want:
                bad.append(vec)
        out.append(Check(name, m.name, o, "function", f"{text or '(none)'}: {len(bad)} of "
                         f"{len(ref.dc)} vectors differ from DC", float(len(bad)), 0.0, 0.0))
    pairs = {(g.related_pin, g.pin) for g in m.timing}
    for o in ref.outputs:
        for p in ref.inputs:
            has = bool(ref.sensitising(p, o))
            if has != ((p, o) in pairs):
                out.append(Check(name, m.name, f"{p}->{o}", "timing",
                                 "arc toggles in DC" if has else "arc never toggles in DC",
                                 float((p, o) in pairs), float(has), 0.0))
    for g in m.timing:
        good, bad = ref.group_states(g.related_pin, g.pin, g.when)
        if g.when:
            out.append(Check(name, m.name, _arc(g), "when",
                             f"{len(bad)} of {len(good) + len(bad)} states do not toggle {g.pin}",
                             float(len(bad) or not good), 0.0, 0.0))
        senses = set()
        for s in good:
            for rising, out_rises in ref.switches(g.related_pin, s, g.pin).items():
                if rising:
                    senses.add("positive_unate" if out_rises else "negative_unate")
        sim = senses.pop() if len(senses) == 1 else ("non_unate" if senses else "none")
        out.append(Check(name, m.name, _arc(g), "timing_sense",
                         f"liberty {g.timing_sense}, reference {sim}",
                         0.0 if sim == g.timing_sense else 1.0, 0.0, 0.0))
    return out


def leakage_checks(ref: CellRef) -> list[Check]:
    out = []
    m, name = ref.model, ref.facts.name
    vdd, scale = ref.corner.vdd, ref.facts.units.leakage
    per = {vec: st.supply * vdd / scale for vec, st in ref.dc_leak.items()}
    floor = gates.leakage_floor(vdd) / scale
    for x in m.leakage:
        if x.related_pg_pin not in (None, "VDD"):
            continue
        try:
            states = boolexpr.parse(x.when).satisfying(ref.inputs) if x.when else \
                [dict(zip(ref.inputs, v)) for v in per]
        except boolexpr.ExprError as e:
            out.append(Check(name, m.name, str(x.when), "leakage_power", str(e), x.value, math.nan,
                             gates.reference_tolerance("leakage_power")))
            continue
        want = float(np.mean([per[ref.vector(s)] for s in states])) if states else math.nan
        out.append(Check(name, m.name, x.when or "-", "leakage_power", "DC, VDD current x VDD",
                         x.value, want, gates.reference_tolerance("leakage_power"), floor))
    if m.cell_leakage is not None:
        out.append(Check(name, m.name, "all states", "cell_leakage_power", "mean over the input states",
                         _or_nan(m.cell_leakage), float(np.mean(list(per.values()))),
                         gates.reference_tolerance("cell_leakage_power"), floor))
    return out


# --- points ----------------------------------------------------------------------------------------

def _points(model, corner: runs.Corner, seed: int, n: int,
            extra: list[tuple] = ()) -> list[tuple[str, float, tuple[float, ...]]]:
    """Grid points (first, middle and last slew, each at the first, middle and last load) and
    n off-grid decks, each at a log-uniform slew inside the grid and two log-uniform loads. The
    random points come from the seed, the cell and the corner, not from the file they are in,
    so a cell is checked at the same points (from the same cached runs) wherever it is."""
    i1, i2 = np.asarray(model.index_1, float), np.asarray(model.index_2, float)
    pick = lambda a: sorted({float(a[0]), float(a[len(a) // 2]), float(a[-1])})
    out = [("on-grid", s, tuple(pick(i2))) for s in pick(i1)]
    h = int(hashlib.sha256(f"{model.name} {corner.name}".encode()).hexdigest()[:12], 16)
    rng = np.random.default_rng([seed, h])
    for _ in range(n):
        s = float(np.exp(rng.uniform(np.log(i1[0]), np.log(i1[-1]))))
        loads = tuple(sorted(float(np.exp(rng.uniform(np.log(i2[0]), np.log(i2[-1])))) for _ in range(2)))
        out.append(("off-grid", s, loads))
    # points asked for by name (--at): grid points where they are on the grid
    for s, c, *only in extra:
        if only and only[0] and only[0] not in (model.name, model.name.split("_ASAP7")[0]):
            continue
        if not (i1[0] <= s <= i1[-1] and i2[0] <= c <= i2[-1]):
            continue        # outside this cell's grid: no table holds it
        on = np.any(np.isclose(i1, s, rtol=1e-9)) and np.any(np.isclose(i2, c, rtol=1e-9))
        if on:
            s, c = float(i1[np.isclose(i1, s, rtol=1e-9)][0]), float(i2[np.isclose(i2, c, rtol=1e-9)][0])
        if not any(s == x and c in loads for _, x, loads in out):
            out.append(("on-grid" if on else "off-grid", float(s), (float(c),)))
    return out


def mid_point(model) -> tuple[float, float]:
    return float(model.index_1[len(model.index_1) // 2]), float(model.index_2[len(model.index_2) // 2])


def edge_requests(ref: CellRef) -> dict[tuple, set]:
    """(pin, rising, state, slew, energy) -> loads (library units): every edge of every
    sensitising state of every pin at every point; the energy waits for the supply to settle,
    which only the grid points (where the power tables are checked) need."""
    want: dict[tuple, set] = {}
    for p in ref.inputs:
        states = {_state_key(s) for o in ref.outputs for s in ref.sensitising(p, o)}
        for st in sorted(states):
            for rising in (True, False):
                for kind, slew, loads in ref.points:
                    want.setdefault((p, rising, st, slew, kind == "on-grid"), set()).update(loads)
    return want


# --- the driver waveform --------------------------------------------------------------------------

@dataclass
class ChainPlan:
    lib: str
    flavour: str
    corner: runs.Corner
    kind: str
    facts: libfile.LibFacts
    stages: int
    probe: int
    inv: str
    load: float        # F
    problems: list[str]


def chain_plan(kit: Kit, facts: libfile.LibFacts, flavour: str, corner: runs.Corner,
               kind: str) -> ChainPlan | None:
    if not facts.waveforms:
        return None
    problems = []
    m = _CHAIN.search(facts.driver_note)
    inv, stages, probe = "INVx2", 4, 3
    kit_load, unit = _kit_chain_load(kit, inv, flavour, corner.process)
    if not m:
        problems.append("its note names no chain this reference can run")
    else:
        probe, stages, inv = int(m.group(1)), int(m.group(2)), m.group(3)
        if m.group(4) != flavour or m.group(5) != corner.name:
            problems.append(f"its note names {inv}_{m.group(4)} at {m.group(5)}")
        if inv != "INVx2" or abs(float(m.group(6)) / kit_load - 1) > \
                gates.reference_tolerance("normalized_driver_waveform load"):
            problems.append(f"its note names {inv} on {m.group(6)}; the kit INVx2 grid's middle load is {kit_load:g}")
    return ChainPlan(facts.name, flavour, corner, kind, facts, stages, probe, inv,
                     kit_load * unit, problems)


def driver_checks(plan: ChainPlan, edges: dict[bool, runs.ChainEdge]) -> list[Check]:
    """Each waveform the library writes against the chain's edge in the same direction, as
    times from its 50 % point to each level, the chain's edge scaled to each index_1 slew."""
    f, out = plan.facts, []
    th = f.thresholds
    tails = _TAILS.search(f.driver_note)
    if plan.problems:
        out.append(Check(plan.lib, "library", "; ".join(plan.problems), "normalized_driver_waveform",
                         "note", 1.0, 0.0, 0.0))
    for name, w in f.waveforms.items():
        rising = not name.endswith(":fall")
        e = edges[rising]
        lo = th["slew_lower_threshold_pct_rise" if rising else "slew_upper_threshold_pct_fall"] / 100
        hi = th["slew_upper_threshold_pct_rise" if rising else "slew_lower_threshold_pct_fall"] / 100
        if not rising:
            lo, hi = 1 - lo, 1 - hi
        levels = np.array(e.levels)
        # the chain's edge in shares of its swing done, its measured slew, its 50 % point
        t_ref = e.times
        slew_ref = np.interp(hi, levels, t_ref) - np.interp(lo, levels, t_ref)
        half_ref = np.interp(0.5, levels, t_ref)
        x = np.array(w.index_2)
        use = (x > 0) & (x < 1)
        if tails:
            use = np.ones_like(x, bool)
        x_meas = x.copy()
        if tails:
            x_meas[0], x_meas[-1] = float(tails.group(1)) / 100, float(tails.group(2)) / 100
        for i, slew in enumerate(w.index_1):
            row = np.array(w.values[i])
            lib_t = row - np.interp(0.5, x, row)
            ref_t = (np.interp(x_meas, levels, t_ref) - half_ref) / slew_ref * slew * f.slew_derate
            for j in np.flatnonzero(use):
                out.append(Check(plan.lib, "library", name, "normalized_driver_waveform",
                                 f"slew {slew:.4g}, level {x[j]:.4g} (time from 50 %)",
                                 float(lib_t[j]), float(ref_t[j]), 0.0, gates.driver_floor(slew)))
    return out


# --- the whole run --------------------------------------------------------------------------------

def _thresholds(f: libfile.LibFacts) -> runs.Thresholds:
    t = {k: v / 100 for k, v in f.thresholds.items()}
    return runs.Thresholds(t["input_threshold_pct_rise"], t["input_threshold_pct_fall"],
                           t["output_threshold_pct_rise"], t["output_threshold_pct_fall"],
                           t["slew_lower_threshold_pct_rise"], t["slew_upper_threshold_pct_rise"],
                           t["slew_lower_threshold_pct_fall"], t["slew_upper_threshold_pct_fall"])


def _shapes(ref: CellRef) -> dict[bool, stimulus.WaveTable | stimulus.Ramp]:
    """The input edge the Liberty says its tables hold: the waveform its input pins name (or
    the library's unnamed one), else linear ramps."""
    f, th = ref.facts, ref.facts.thresholds
    pins = f.pins.get(ref.model.name, {})
    names = {(pins[p].driver_rise, pins[p].driver_fall) for p in ref.inputs if p in pins}
    if len(names) > 1:
        raise KitError(f"{ref.facts.name}: {ref.model.name}'s input pins name different driver waveforms")
    rise, fall = names.pop() if names else (None, None)
    out = {}
    for rising, named in ((True, rise), (False, fall)):
        key = named if named is not None else ("" if "" in f.waveforms else None)
        if key is not None:
            if key not in f.waveforms:
                key = None      # driver_presence has failed it: Liberty's default, a linear ramp
        if key is not None:
            out[rising] = f.waveforms[key]
        elif rising:
            out[rising] = stimulus.Ramp(th["slew_lower_threshold_pct_rise"] / 100,
                                        th["slew_upper_threshold_pct_rise"] / 100, f.slew_derate)
        else:
            out[rising] = stimulus.Ramp(1 - th["slew_upper_threshold_pct_fall"] / 100,
                                        1 - th["slew_lower_threshold_pct_fall"] / 100, f.slew_derate)
    return out


def validate(kit: Kit, paths: list[Path], build: Path, points: int = 2, seed: int = 1,
             jobs: int | None = None, netlist: str | None = None, progress: bool = True,
             results: dict | None = None, at: list[tuple] = (),
             shipped: bool = True, edges: bool = True) -> tuple[list[Check], list[str]]:
    """Every entry of every Liberty in `paths` against the reference. points: off-grid decks
    per cell; at: (slew, load[, cell]) points to check besides (in that cell only); shipped: also compare the timing
    tables with the shipped ones at the kit's corners (information only). results, when
    given, is filled with the reference's own runs (for the report). edges=False: only what
    needs no transient (the file's completeness and shape, header, limits, area, function,
    sense, `when` and leakage from DC), for tests that change what a file holds, not what the
    reference plays."""
    sim = Simulator(Path(build), kit.osdi)
    # every ngspice run is a child process that the runner waits for: their CPU, cached runs
    # costing nothing, is what the reference adds to a run
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    checks: list[Check] = []
    info: list[str] = []
    cells: list[CellRef] = []
    chains: list[ChainPlan] = []
    for path in paths:
        try:
            facts = libfile.read(path)
        except libfile.LibFileError as e:
            # nothing of it can be played back: one failed check naming what it lacks
            checks.append(absent(Path(path).name, "library", Path(path).name, e.entry, str(e)))
            continue
        corner = named_corner(facts.name)
        if corner.process not in PROCESSES:
            raise KitError(f"{path}: unknown process {corner.process}")
        flavours = {c.flavour for c in facts.cells}
        unknown = flavours - set(FLAVOURS)
        if unknown:
            raise KitError(f"{path}: cannot tell the flavour of cells ending in {sorted(unknown)}")
        if len(flavours) != 1:
            raise KitError(f"{path}: cells of flavours {sorted(flavours)} in one library")
        flavour = flavours.pop()
        kind = netlist or facts.netlist_kind
        if kind not in ("pex", "cdl"):
            raise KitError(f"{path}: its comment records no netlist kind (netlist=pex|cdl): give --netlist")
        checks += problem_checks(facts.name, facts.problems)
        usable = []
        for m in facts.cells:
            checks += problem_checks(facts.name, m.problems)
            checks += shape.shape_checks(facts.name, m)      # every value, no simulation
            # a cell with inputs must time them; one with none (a tie cell) has no arc, and
            # the netlist's ports (pin_checks) say whether it truly has no input
            if not m.has_grid and m.inputs:
                checks.append(absent(facts.name, m.name, "cell", "timing", "the cell holds no timing table"))
                continue
            net = subckt.cell(kit, m.name, m.flavour, kind)
            bad = pin_checks(kit, facts, m, net, corner.process)
            checks += bad
            if not bad:         # the reference plays back only a cell whose pins it knows
                usable.append((m, net))
        checks += header_checks(kit, facts, corner, flavour, [m for m, _ in usable])
        checks += driver_presence(facts, [m for m, _ in usable])
        plan = chain_plan(kit, facts, flavour, corner, kind)
        if plan:
            chains.append(plan)
        for m, net in usable:
            ref = CellRef(facts, m, corner, kind, net)
            ref.thresholds = _thresholds(facts)
            ref.shapes = _shapes(ref)
            ref.points = _points(m, corner, seed, points, at) if m.has_grid else []
            cells.append(ref)
    # DC: the validated netlist for the logic, the plain one for the leakage
    dc_jobs = [(ref, k) for ref in cells for k in (ref.kind, "leakage")]

    def dc(job):
        ref, k = job
        if k == ref.kind:
            return runs.dc_states(sim, runs.Setup(kit, ref.corner, k), ref.net, ref.inputs, ref.outputs)
        net = subckt.cell(kit, ref.model.name, ref.model.flavour, LEAKAGE_NETLIST)
        return runs.dc_states(sim, runs.Setup(kit, ref.corner, LEAKAGE_NETLIST), net, ref.inputs,
                              ref.outputs, shunt=False)
    for (ref, k), states in zip(dc_jobs, run_all(dc_jobs, dc, jobs, progress=False)):
        if k == ref.kind:
            ref.dc = states
        else:
            ref.dc_leak = states
    for ref in cells:
        checks += logic_checks(ref)
        checks += completeness_checks(ref)
        checks += leakage_checks(ref)
    jobs_: list = []
    if not edges:
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        info.append(f"reference ngspice CPU {cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime:.1f} s "
                    f"(no edges: {len(dc_jobs)} DC decks, {len(cells)} cells)")
        return checks, info
    # transients: every edge, and each library's driver chain
    for ref in cells:
        for (p, rising, st, slew, energy), loads in edge_requests(ref).items():
            jobs_.append(("edge", ref, (p, rising, st, slew, tuple(sorted(loads)), energy)))
    inv_dc = {}
    for plan in chains:
        inv = subckt.cell(kit, cell_name(plan.inv, plan.flavour), plan.flavour, plan.kind)
        inv_dc[plan.lib] = (inv, runs.dc_states(sim, runs.Setup(kit, plan.corner, plan.kind), inv, ("A",), ("Y",)))
        jobs_.append(("chain", plan, None))

    def work(job):
        what, obj, arg = job
        if what == "chain":
            inv, states = inv_dc[obj.lib]
            drive = min(s.drive["Y"] for s in states.values())
            th = obj.facts.thresholds
            shares = {x for x in obj.facts.waveforms[next(iter(obj.facts.waveforms))].index_2 if 0 < x < 1}
            shares |= {0.1, 0.5, 0.9}
            shares |= {th[k] / 100 for k in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")}
            shares |= {1 - th[k] / 100 for k in ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
            tails = _TAILS.search(obj.facts.driver_note)
            if tails:
                shares |= {float(tails.group(1)) / 100, float(tails.group(2)) / 100}
            levels = sorted({round(x, 9) for x in shares})
            return runs.chain_edges(sim, runs.Setup(kit, obj.corner, obj.kind), inv, obj.stages,
                                    obj.probe, obj.load, drive, tuple(levels))
        ref = obj
        p, rising, st, slew, loads, energy = arg
        u = ref.facts.units
        e = stimulus.edge(ref.shapes[rising], slew, u.time)
        req = runs.EdgeRequest(p, rising, st, slew, tuple(c * u.cap for c in loads), energy)
        return runs.edge_runs(sim, runs.Setup(kit, ref.corner, ref.kind), ref.net, ref.inputs,
                              ref.outputs, ref.thresholds, ref.dc, e, req, _time_unit(u))
    done = run_all(jobs_, work, jobs, progress)
    edges: dict = {}
    for (what, obj, arg), res in zip(jobs_, done):
        if what == "chain":
            checks += driver_checks(obj, res)
            continue
        p, rising, st, slew, loads, _ = arg
        for c, r in zip(loads, res):
            edges[(id(obj), p, rising, st, slew, c)] = r
    for ref in cells:
        checks += timing_checks(ref, edges)
        checks += capacitance_checks(ref, edges)
        checks += power_checks(ref, edges)
    if results is not None:
        results.update(cells=cells, edges=edges)
    info += drive_info(cells, edges)
    if shipped:
        info += shipped_info(kit, cells)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    info.append(f"reference ngspice CPU {cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime:.1f} s "
                f"({len(jobs_)} edge and chain runs, {len(dc_jobs)} DC decks, {len(cells)} cells)")
    return checks, info


def _time_unit(u: libfile.Units) -> str:
    return f"{u.time:g} s"


def _edge_values(ref: CellRef, edges: dict, pin: str, out: str, states: list[dict], slew: float,
                 load: float, out_rises: bool) -> list[runs.LoadRun]:
    """The runs of every state and input edge that move `out` in the direction asked."""
    got = []
    for s in states:
        for rising, rises in ref.switches(pin, s, out).items():
            if rises == out_rises:
                got.append(edges[(id(ref), pin, rising, _state_key(s), slew, load)])
    return got


def timing_checks(ref: CellRef, edges: dict) -> list[Check]:
    out = []
    m, name = ref.model, ref.facts.name
    u, derate = ref.facts.units, ref.facts.slew_derate
    for g in m.timing:
        states, _ = ref.group_states(g.related_pin, g.pin, g.when)
        if not states:
            continue        # logic_checks has failed it
        for kind, slew, loads in ref.points:
            for load in loads:
                for t in TABLES:
                    rises = t in ("cell_rise", "rise_transition")
                    got = _edge_values(ref, edges, g.related_pin, g.pin, states, slew, load, rises)
                    if not got:
                        continue
                    if t.startswith("cell_"):
                        vals = [r.outputs[g.pin].delay / u.time for r in got]
                        floor = gates.delay_floor(slew)
                    else:
                        # Liberty: the time between the slew thresholds is the table value
                        # times slew_derate_from_library
                        vals = [r.outputs[g.pin].transition / derate / u.time for r in got]
                        floor = 0.0
                    if t not in g.tables:
                        continue
                    ours = interpolate(g.index_1, g.index_2, g.tables[t], slew, load)
                    out.append(Check(name, m.name, _arc(g), t,
                                     f"{kind} slew {slew:.4g}, load {load:.4g}"
                                     + (f", worst of {len(states)} states" if len(states) > 1 else ""),
                                     ours, max(vals), gates.reference_tolerance(t), floor))
    return out


def capacitance_checks(ref: CellRef, edges: dict) -> list[Check]:
    out = []
    m, name = ref.model, ref.facts.name
    if not m.inputs:
        return out
    slew, load = mid_point(m)
    for p in m.inputs:
        # one value per timing arc of the pin: a state counts once for every output it toggles
        arcs = [_state_key(s) for o in ref.outputs for s in ref.sensitising(p, o)]
        if not arcs:
            continue
        by = {}
        for rising in (True, False):
            by[rising] = float(np.median([edges[(id(ref), p, rising, k, slew, load)].pin_capacitance
                                          for k in arcs])) / ref.facts.units.cap
        cap, rise, fall = m.capacitance[p]
        point = f"slew {slew:.4g}, load {load:.4g}, median of {len(arcs)} arcs"
        # a value the pin does not state is failed by completeness_checks, not compared
        for entry, ours, want, extra in (("rise_capacitance", rise, by[True], ""),
                                         ("fall_capacitance", fall, by[False], ""),
                                         ("capacitance", cap, max(by.values()), ", the larger of rise and fall")):
            if ours is not None:
                out.append(Check(name, m.name, p, entry, point + extra, ours, want,
                                       gates.reference_tolerance(entry)))
    return out


def worst_energy(got: list, pin: str, energy_unit: float) -> tuple[float, float, float]:
    """Over the runs of a group's sensitising states at one point: the largest internal energy
    (the worst case the group's table must hold), and the largest leakage energy and unsettled
    tail (what the floor allows for), in the library's energy unit."""
    if not got:
        raise ValueError(f"worst_energy: no runs for {pin}")
    return (max(r.internal_energy(pin) for r in got) / energy_unit,
            max(r.leakage_energy for r in got) / energy_unit,
            max(r.energy_tail for r in got) / energy_unit)


def power_checks(ref: CellRef, edges: dict) -> list[Check]:
    out = []
    m, name = ref.model, ref.facts.name
    u, vdd = ref.facts.units, ref.corner.vdd
    grid = [(s, loads) for kind, s, loads in ref.points if kind == "on-grid"]
    for g in m.power:
        states, bad = ref.group_states(g.related_pin, g.pin, g.when)
        if not states or bad:
            out.append(Check(name, m.name, _arc(g), "internal_power when",
                             f"{len(bad)} of {len(states) + len(bad)} states do not toggle {g.pin}",
                             1.0, 0.0, 0.0))
            continue
        for slew, loads in grid:
            for load in loads:
                refs, leak, tail = {}, 0.0, 0.0
                for t in POWER_TABLES:
                    got = _edge_values(ref, edges, g.related_pin, g.pin, states, slew, load,
                                       t == "rise_power")
                    if got:
                        refs[t], lk, tl = worst_energy(got, g.pin, u.energy)
                        leak, tail = max(leak, lk), max(tail, tl)
                # an energy near zero (an output fall, where the Miller charge comes back) is
                # judged against the arc's whole cycle at this point as well, and below
                # threshold against what the reference knows of the leakage it corrects for,
                # and of a window its energy had not settled in (its last fifth, twice)
                floor = gates.power_floor(sum(abs(v) for v in refs.values()), leak, tail)
                for t, ref_e in refs.items():
                    if t not in g.tables:
                        continue
                    # a grid point of the cell: the table's own value where the group shares
                    # the cell's grid, as our writer's do
                    ours = interpolate(g.index_1, g.index_2, g.tables[t], slew, load)
                    out.append(Check(name, m.name, _arc(g), t, f"on-grid slew {slew:.4g}, load {load:.4g}"
                                     + (f", worst of {len(states)} states" if len(states) > 1 else ""),
                                     ours, ref_e, gates.reference_tolerance(t), floor))
    return out


def drive_info(cells: list[CellRef], edges: dict) -> list[str]:
    """For information (not a gate): whether max_capacitance is a load the cell drives within
    the library's largest slew -- the reference's slowest output transition at the largest
    load from the fastest input, against default_max_transition."""
    out = []
    for ref in cells:
        m, lim = ref.model, ref.facts.default_max_transition
        if not m.has_grid:
            continue
        slew, load = float(m.index_1[0]), float(m.index_2[-1])
        worst = None
        for (rid, p, rising, st, s, c), r in edges.items():
            if rid != id(ref) or s != slew or c != load:
                continue
            for o, e in r.outputs.items():
                t = e.transition / ref.facts.slew_derate / ref.facts.units.time
                if worst is None or t > worst[0]:
                    worst = (t, f"{p}->{o}")
        if worst and lim:
            out.append(f"{m.name} {ref.corner.name}: slowest output transition at max_capacitance "
                       f"{load:g} from the fastest input: {worst[0]:.4g} ({worst[1]}), "
                       f"{worst[0] / lim:.0%} of default_max_transition {lim:g}")
    return out


def shipped_info(kit: Kit, cells: list[CellRef]) -> list[str]:
    """At the kit's corners, for information: the timing tables against the shipped ones at
    the same index points, where the grids are the shipped ones."""
    from ..compare import when_key
    from ..corners import kit_corners
    from ..reference import read_cell
    out = []
    kits = {c.name for c in kit_corners(kit)}
    for ref in cells:
        if ref.corner.name not in kits:
            continue
        m = ref.model
        shipped = read_cell(kit, m.name.split("_ASAP7")[0], m.flavour, ref.corner.process)
        by = {(a.pin, a.related_pin, when_key(a.when)): a for a in shipped.arcs}
        errs = []
        for g in m.timing:
            a = by.get((g.pin, g.related_pin, when_key(g.when)))
            for t in TABLES:
                if a is None or t not in a.tables or t not in g.tables:
                    continue
                i1, i2, v = a.tables[t]
                if np.array_equal(i1, g.index_1) and np.array_equal(i2, g.index_2):
                    errs += list(np.abs(g.tables[t] / v - 1).ravel())
        if errs:
            out.append(f"{m.name} {ref.corner.name}: against the shipped tables median "
                       f"{np.median(errs):.1%}, worst {max(errs):.1%} ({len(errs)} values)")
    return out
