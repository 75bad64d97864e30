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
from pathlib import Path

import numpy as np

from .direct.stimulus import WaveTable


class LibFileError(ValueError):
    pass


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
    capacitance: dict[str, tuple[float, float, float]]    # pin -> (capacitance, rise, fall)
    timing: list[Group]
    power: list[Group]
    leakage: list[Leakage]
    cell_leakage: float | None

    @property
    def flavour(self) -> str:
        return self.name.rsplit("_", 1)[-1]

    @property
    def index_1(self) -> np.ndarray:
        return self.timing[0].index_1

    @property
    def index_2(self) -> np.ndarray:
        return self.timing[0].index_2


@dataclass
class PinFacts:
    direction: str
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
    slew_derate: float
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

    @property
    def netlist_kind(self) -> str | None:
        m = re.search(r"netlist=(\w+)", self.comment)
        return m.group(1) if m else None


def _str(v) -> str | None:
    return None if v is None else str(v).strip('"')


def _num(v) -> float | None:
    return None if v is None else float(v)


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

    waves = {}
    for g in lib.get_groups("normalized_driver_waveform"):
        name = _str(_one(g, "driver_waveform_name")) or ""
        i1, i2 = _floats(_one(g, "index_1")), _floats(_one(g, "index_2"))
        rows = [_floats(r) for r in _one(g, "values")]
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise LibFileError(f"{path}: normalized_driver_waveform {name!r}: values are not "
                               f"{len(i1)} x {len(i2)}")
        waves[name] = WaveTable(name, i1, i2, tuple(rows))
    note = re.search(r"/\*\s*(normalized_driver_waveform [^*]*?)\s*\*/", text)
    cap = _one(lib, "capacitive_load_unit")
    if cap is None:
        raise LibFileError(f"{path}: no capacitive_load_unit")
    missing = [k for k in THRESHOLDS if _one(lib, k) is None]
    if missing:
        raise LibFileError(f"{path}: library states no {', '.join(missing)}")
    facts = LibFacts(
        name=_str(lib.args[0]), comment=_str(_one(lib, "comment")) or "",
        units=Units(unit(_str(_one(lib, "time_unit")), "s"),
                    float(cap[0]) * unit("1" + str(cap[1]).strip(), "f"),
                    unit(_str(_one(lib, "voltage_unit")), "V"),
                    unit(_str(_one(lib, "leakage_power_unit")), "W")),
        thresholds={k: float(_one(lib, k)) for k in THRESHOLDS},
        slew_derate=float(_one(lib, "slew_derate_from_library") or 1.0),
        nom_voltage=_num(_one(lib, "nom_voltage")), nom_temperature=_num(_one(lib, "nom_temperature")),
        nom_process=_num(_one(lib, "nom_process")), voltage_map=vmap,
        operating_conditions=levels("operating_conditions", ("process", "voltage", "temperature")),
        default_operating_conditions=_str(_one(lib, "default_operating_conditions")),
        default_max_transition=_num(_one(lib, "default_max_transition")),
        input_voltage=levels("input_voltage", ("vil", "vih", "vimin", "vimax")),
        output_voltage=levels("output_voltage", ("vol", "voh", "vomin", "vomax")),
        waveforms=waves, driver_note=note.group(1) if note else "")
    for c in lib.get_groups("cell"):
        cname = _str(c.args[0])
        pins = {}
        for p in c.get_groups("pin"):
            pins[_str(p.args[0])] = PinFacts(
                _str(_one(p, "direction")), _num(_one(p, "max_transition")),
                _num(_one(p, "max_capacitance")),
                _str(_one(p, "driver_waveform_rise")) or _str(_one(p, "driver_waveform")),
                _str(_one(p, "driver_waveform_fall")) or _str(_one(p, "driver_waveform")))
        facts.pins[cname] = pins
        facts.cells.append(_cell(path, c, cname))
    return facts


def _table(path, cname, what, group, kind):
    t = group.get_groups(kind)
    if not t:
        return None
    i1, i2 = np.array(_floats(_one(t[0], "index_1"))), np.array(_floats(_one(t[0], "index_2")))
    rows = [_floats(r) for r in _one(t[0], "values")]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibFileError(f"{path}: {cname} {what} {kind}: values are not {len(i1)} x {len(i2)}")
    return i1, i2, np.array(rows, dtype=float)


def _groups(path, cname, pin, pname, kind, tables) -> list[Group]:
    out = []
    for g in pin.get_groups(kind):
        rp = _str(_one(g, "related_pin"))
        got, axes = {}, None
        for t in tables:
            r = _table(path, cname, f"{pname} {kind} from {rp}", g, t)
            if r is None:
                continue
            if axes is not None and not (np.array_equal(axes[0], r[0]) and np.array_equal(axes[1], r[1])):
                raise LibFileError(f"{path}: {cname} {pname} {kind} from {rp}: {t} is on another grid")
            axes, got[t] = (r[0], r[1]), r[2]
        if axes is None:
            raise LibFileError(f"{path}: {cname} {pname} {kind} from {rp} holds no table")
        sense = _str(_one(g, "timing_sense")) if kind == "timing" else None
        out.append(Group(pname, rp, _str(_one(g, "when")), sense, axes[0], axes[1], got))
    return out


def _cell(path, c, cname: str) -> CellFacts:
    inputs, outputs, funcs, caps, timing, power = [], [], {}, {}, [], []
    for p in c.get_groups("pin"):
        pname = _str(p.args[0])
        if _str(_one(p, "direction")) == "input":
            inputs.append(pname)
            cap = _num(_one(p, "capacitance"))
            rise, fall = _num(_one(p, "rise_capacitance")), _num(_one(p, "fall_capacitance"))
            caps[pname] = (cap, rise if rise is not None else cap, fall if fall is not None else cap)
            continue
        outputs.append(pname)
        funcs[pname] = _str(_one(p, "function"))
        timing += _groups(path, cname, p, pname, "timing",
                          ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
        power += _groups(path, cname, p, pname, "internal_power", ("rise_power", "fall_power"))
    if not timing:
        raise LibFileError(f"{path}: cell {cname} has no timing group")
    leak = [Leakage(_str(_one(g, "when")), float(_one(g, "value")), _str(_one(g, "related_pg_pin")))
            for g in c.get_groups("leakage_power")]
    return CellFacts(cname, tuple(inputs), tuple(outputs), funcs, caps, timing, power, leak,
                     _num(_one(c, "cell_leakage_power")))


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
