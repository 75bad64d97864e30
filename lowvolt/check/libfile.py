"""What validate reads from a Liberty: every entry it checks, as the file has it -- the
library-level attributes a corner fixes, the cells' pins, limits, functions, timing,
internal_power and leakage groups, the driver waveforms, and the netlist kind our writer
records. Read from liberty-parser's tree into plain records, not through the characteriser's
model (lowvolt.liberty.read), which refuses a library whose header disagrees with its name:
a fault in the header must be reported by value, not end the run."""
from __future__ import annotations

import gzip
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from .direct.stimulus import WaveTable


class LibFileError(ValueError):
    """A library the reference cannot read at all (no Liberty, no units or thresholds to
    play it back with); `entry` names what is missing or unreadable."""
    def __init__(self, message: str, entry: str = "read"):
        super().__init__(message)
        self.entry = entry


@dataclass
class Problem:
    """An entry that is there but cannot be read (empty, unparsable, on another grid): the
    validator fails it by name; what can be read of the rest is still checked."""
    cell: str
    arc: str          # the group, pin or state it belongs to
    entry: str        # Liberty's name of the entry
    why: str


@dataclass
class Group:
    """A timing or internal_power group as written."""
    pin: str
    related_pin: str
    when: str | None
    timing_sense: str | None                 # None for internal_power
    index_1: np.ndarray
    index_2: np.ndarray
    tables: dict[str, np.ndarray]            # cell_rise ... or rise_power, fall_power


@dataclass
class Leakage:
    when: str | None
    value: float
    related_pg_pin: str | None


@dataclass
class CellFacts:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str | None]
    # pin -> (capacitance, rise, fall), None where the pin states none: no value stands in for another
    capacitance: dict[str, tuple[float | None, float | None, float | None]]
    timing: list[Group]
    power: list[Group]
    leakage: list[Leakage]
    cell_leakage: float | None
    area: float | None = None
    problems: list[Problem] = field(default_factory=list)

    @property
    def flavour(self) -> str:
        return self.name.rsplit("_", 1)[-1]

    @property
    def index_1(self) -> np.ndarray:
        return self.timing[0].index_1

    @property
    def index_2(self) -> np.ndarray:
        return self.timing[0].index_2

    @property
    def has_grid(self) -> bool:
        return bool(self.timing)


@dataclass
class PinFacts:
    direction: str | None
    max_transition: float | None
    max_capacitance: float | None
    driver_rise: str | None
    driver_fall: str | None


_PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def unit(text: str | None, base: str) -> float:
    """SI value of a Liberty unit string such as "1ps", "10ps", "1pW", "1V"."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)" + base + r"\s*", (text or "").strip('"'), re.I)
    if not m:
        raise LibFileError(f"cannot read unit {text!r} as {base}")
    return float(m.group(1) or 1) * _PREFIX[m.group(2).lower()]


@dataclass(frozen=True)
class Units:
    time: float          # s per time_unit
    cap: float           # F per capacitive_load_unit
    voltage: float       # V per voltage_unit
    leakage: float       # W per leakage_power_unit

    @property
    def energy(self) -> float:
        """J per unit of an internal_power table. Liberty names no energy unit: a timer takes
        the tables in capacitive_load_unit x voltage_unit^2 (OpenSTA does)."""
        return self.cap * self.voltage ** 2


THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_fall")


@dataclass
class LibFacts:
    name: str
    comment: str
    units: Units
    thresholds: dict[str, float]       # Liberty's names, in %
    slew_derate: float                 # slew_derate_from_library, which the file must state
    nom_voltage: float | None
    nom_temperature: float | None
    nom_process: float | None
    voltage_map: dict[str, float]
    operating_conditions: dict[str, dict[str, float | None]]
    default_operating_conditions: str | None
    default_max_transition: float | None
    input_voltage: dict[str, dict[str, float | None]]
    output_voltage: dict[str, dict[str, float | None]]
    waveforms: dict[str, WaveTable]
    driver_note: str
    pins: dict[str, dict[str, PinFacts]] = field(default_factory=dict)   # cell -> pin -> facts
    cells: list[CellFacts] = field(default_factory=list)
    problems: list[Problem] = field(default_factory=list)               # library level

    @property
    def netlist_kind(self) -> str | None:
        m = re.search(r"netlist=(\w+)", self.comment)
        return m.group(1) if m else None


def _str(v) -> str | None:
    return None if v is None else str(v).strip('"')


def _num(v) -> float | None:
    return None if v is None else float(v)


def _num_or(v, problems: list, cell: str, arc: str, entry: str) -> float | None:
    """A number that may be absent (None); one that is there but is no number is a problem."""
    if v is None:
        return None
    try:
        x = float(str(v).strip('"'))
    except (TypeError, ValueError):
        problems.append(Problem(cell, arc, entry, f"unparsable value {v!r}"))
        return None
    if not np.isfinite(x):
        problems.append(Problem(cell, arc, entry, f"not a finite number: {v!r}"))
        return None
    return x


def _floats(v) -> tuple[float, ...]:
    v = v[0] if isinstance(v, list) else v
    return tuple(float(x) for x in str(v).strip('"').split(","))


def _one(group, key):
    """An attribute that may be absent; two of it is an error (the parser refuses to choose)."""
    hits = [a for a in group.attributes if a.name == key]
    if len(hits) > 1:
        raise LibFileError(f"{key} appears {len(hits)} times in {group.group_name} {group.args}")
    return hits[0].value if hits else None


def read(path: Path) -> LibFacts:
    from liberty.parser import parse_liberty
    text = Path(path).read_text()
    try:
        lib = parse_liberty(text)
    except Exception as e:  # the parser raises assorted types
        raise LibFileError(f"{path}: not readable as Liberty: {e}") from e
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            vmap[str(a.value[0]).strip('"')] = float(a.value[1])

    def levels(kind: str, keys) -> dict:
        return {_str(g.args[0]): {k: _num(_one(g, k)) for k in keys} for g in lib.get_groups(kind)}

    waves, problems = {}, []
    for g in lib.get_groups("normalized_driver_waveform"):
        name = _str(_one(g, "driver_waveform_name")) or ""
        try:
            i1, i2 = _floats(_one(g, "index_1")), _floats(_one(g, "index_2"))
            rows = [_floats(r) for r in _one(g, "values")]
        except (TypeError, ValueError):
            problems.append(Problem("library", name, "normalized_driver_waveform",
                                    "index or values missing or unparsable"))
            continue
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            problems.append(Problem("library", name, "normalized_driver_waveform",
                                    f"values are not {len(i1)} x {len(i2)}"))
            continue
        waves[name] = WaveTable(name, i1, i2, tuple(rows))
    note = re.search(r"/\*\s*(normalized_driver_waveform [^*]*?)\s*\*/", text)
    # What the reference needs to play the library back at all: its units, thresholds and
    # slew derate. None has a default here: a library that states one of them not is not read.
    cap = _one(lib, "capacitive_load_unit")
    if cap is None:
        raise LibFileError(f"{path}: no capacitive_load_unit", "capacitive_load_unit")
    for k in ("time_unit", "voltage_unit", "leakage_power_unit"):
        if _one(lib, k) is None:
            raise LibFileError(f"{path}: no {k}", k)
    missing = [k for k in THRESHOLDS + ("slew_derate_from_library",) if _one(lib, k) is None]
    if missing:
        raise LibFileError(f"{path}: library states no {', '.join(missing)}", missing[0])
    try:
        levels_pct = {k: float(_one(lib, k)) for k in THRESHOLDS + ("slew_derate_from_library",)}
        cap_unit = float(cap[0]) * unit("1" + str(cap[1]).strip(), "f")
    except (TypeError, ValueError, IndexError) as e:
        raise LibFileError(f"{path}: unreadable threshold, derate or capacitive_load_unit: {e}",
                           "header") from None
    facts = LibFacts(
        name=_str(lib.args[0]), comment=_str(_one(lib, "comment")) or "",
        units=Units(unit(_str(_one(lib, "time_unit")), "s"), cap_unit,
                    unit(_str(_one(lib, "voltage_unit")), "V"),
                    unit(_str(_one(lib, "leakage_power_unit")), "W")),
        thresholds={k: levels_pct[k] for k in THRESHOLDS},
        slew_derate=levels_pct["slew_derate_from_library"],
        nom_voltage=_num(_one(lib, "nom_voltage")), nom_temperature=_num(_one(lib, "nom_temperature")),
        nom_process=_num(_one(lib, "nom_process")), voltage_map=vmap,
        operating_conditions=levels("operating_conditions", ("process", "voltage", "temperature")),
        default_operating_conditions=_str(_one(lib, "default_operating_conditions")),
        default_max_transition=_num(_one(lib, "default_max_transition")),
        input_voltage=levels("input_voltage", ("vil", "vih", "vimin", "vimax")),
        output_voltage=levels("output_voltage", ("vol", "voh", "vomin", "vomax")),
        waveforms=waves, driver_note=note.group(1) if note else "", problems=problems)
    for c in lib.get_groups("cell"):
        cname = _str(c.args[0])
        cell_problems: list[Problem] = []
        pins = {}
        for p in c.get_groups("pin"):
            pname = _str(p.args[0])
            pins[pname] = PinFacts(
                _str(_one(p, "direction")),
                _num_or(_one(p, "max_transition"), cell_problems, cname, pname, "max_transition"),
                _num_or(_one(p, "max_capacitance"), cell_problems, cname, pname, "max_capacitance"),
                _str(_one(p, "driver_waveform_rise")) or _str(_one(p, "driver_waveform")),
                _str(_one(p, "driver_waveform_fall")) or _str(_one(p, "driver_waveform")))
        facts.pins[cname] = pins
        facts.cells.append(_cell(path, c, cname, cell_problems))
    return facts


def _table(path, cname, what, group, kind, problems):
    """A table's index and values; None if absent or unreadable (the latter a problem)."""
    t = group.get_groups(kind)
    if not t:
        return None
    try:
        i1, i2 = np.array(_floats(_one(t[0], "index_1"))), np.array(_floats(_one(t[0], "index_2")))
        rows = [_floats(r) for r in _one(t[0], "values")]
    except (TypeError, ValueError, LibFileError):
        problems.append(Problem(cname, what, kind, "index or values missing, empty or unparsable"))
        return None
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        problems.append(Problem(cname, what, kind, f"values are not {len(i1)} x {len(i2)}"))
        return None
    for axis, idx in (("index_1", i1), ("index_2", i2)):
        # an unsorted axis has no last point that is its end (max_transition, max_capacitance)
        # and no interval to interpolate in
        if not np.all(np.diff(idx) > 0):
            problems.append(Problem(cname, what, kind, f"{axis} is not strictly increasing"))
            return None
    v = np.array(rows, dtype=float)
    if not np.all(np.isfinite(v)):
        problems.append(Problem(cname, what, kind, "values not all finite"))
        return None
    return i1, i2, v


def _groups(path, cname, pin, pname, kind, tables, problems) -> list[Group]:
    out = []
    for g in pin.get_groups(kind):
        rp = _str(_one(g, "related_pin"))
        when = _str(_one(g, "when"))
        what = f"{rp}->{pname}" + (f" when {when}" if when else "")
        got, axes = {}, None
        for t in tables:
            r = _table(path, cname, what, g, t, problems)
            if r is None:
                continue
            if axes is not None and not (np.array_equal(axes[0], r[0]) and np.array_equal(axes[1], r[1])):
                problems.append(Problem(cname, what, t, "on another grid than the group's other tables"))
                continue
            axes, got[t] = (r[0], r[1]), r[2]
        # a group without a readable table is kept: what it lacks is failed by name
        if axes is None:
            axes = (np.array([]), np.array([]))
        sense = _str(_one(g, "timing_sense")) if kind == "timing" else None
        out.append(Group(pname, rp, when, sense, axes[0], axes[1], got))
    return out


def _cell(path, c, cname: str, problems: list[Problem]) -> CellFacts:
    inputs, outputs, funcs, caps, timing, power = [], [], {}, {}, [], []
    for p in c.get_groups("pin"):
        pname = _str(p.args[0])
        if _str(_one(p, "direction")) == "input":
            inputs.append(pname)
            caps[pname] = tuple(_num_or(_one(p, k), problems, cname, pname, k)
                                for k in ("capacitance", "rise_capacitance", "fall_capacitance"))
            continue
        outputs.append(pname)
        funcs[pname] = _str(_one(p, "function"))
        timing += _groups(path, cname, p, pname, "timing",
                          ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), problems)
        power += _groups(path, cname, p, pname, "internal_power", ("rise_power", "fall_power"), problems)
    leak = []
    for g in c.get_groups("leakage_power"):
        when = _str(_one(g, "when"))
        v = _num_or(_one(g, "value"), problems, cname, when or "-", "leakage_power")
        if v is None:
            if _one(g, "value") is None:
                problems.append(Problem(cname, when or "-", "leakage_power", "a group with no value"))
            continue
        leak.append(Leakage(when, v, _str(_one(g, "related_pg_pin"))))
    # the grid of the cell: its first timing group that holds a table (the writer puts every
    # table of a cell on one grid)
    gridded = [g for g in timing if g.tables]
    timing = gridded + [g for g in timing if not g.tables]
    return CellFacts(cname, tuple(inputs), tuple(outputs), funcs, caps, timing, power, leak,
                     _num_or(_one(c, "cell_leakage_power"), problems, cname, "all states",
                             "cell_leakage_power"),
                     _num_or(_one(c, "area"), problems, cname, "cell", "area"), problems)


def kit_cell_pins(path: Path, cell: str) -> dict[str, tuple[str, bool, bool]]:
    """A kit Liberty's cell, its pins: name -> (direction, has max_transition, has
    max_capacitance). Read from the text by the group's braces, not through a parser (the
    kit's files hold hundreds of cells)."""
    text = _kit_text(path)
    m = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text, re.M)
    if not m:
        raise LibFileError(f"{path.name}: no cell {cell}")
    body = text[m.end():_close(text, m.end() - 1)]
    out = {}
    for p in re.finditer(r"^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body, re.M):
        end = _close(body, p.end() - 1)
        # the pin's own attributes, not those of its timing and power groups
        own = re.sub(r"\{[^{}]*\}", "", body[p.end():end])
        while "{" in own:
            own = re.sub(r"\{[^{}]*\}", "", own)
        d = re.search(r"^\s*direction\s*:\s*(\w+)", own, re.M)
        out[p.group(1)] = (d.group(1) if d else "", bool(re.search(r"^\s*max_transition\s*:", own, re.M)),
                           bool(re.search(r"^\s*max_capacitance\s*:", own, re.M)))
    return out


def _close(text: str, brace: int) -> int:
    """Index of the brace closing the one at `brace`."""
    depth = 0
    for i in range(brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i
    raise LibFileError("unbalanced braces")


@lru_cache(maxsize=16)
def _kit_text(path: Path) -> str:
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as f:
        return f.read()


def lef_area(path: Path, macro: str) -> float | None:
    """SIZE w BY h of a LEF MACRO, in the LEF's microns (None if the LEF has no such macro)."""
    m = re.search(r"^MACRO\s+" + re.escape(macro) + r"\s*$(.*?)^END\s+" + re.escape(macro) + r"\s*$",
                  _kit_text(path), re.M | re.S)
    if not m:
        return None
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1), re.M)
    return float(s.group(1)) * float(s.group(2)) if s else None


def shipped_head(path: Path) -> str:
    """The library group of a kit Liberty up to its first cell, without reading the rest."""
    opener = gzip.open if path.suffix == ".gz" else open
    lines = []
    with opener(path, "rt") as f:
        for line in f:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)
