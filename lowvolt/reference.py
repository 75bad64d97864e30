"""The shipped ASAP7 Liberty, read at run time as the reference: header conventions, index
grids, and (for compare only) its tables. Nothing read here is ever written out as our data."""
from __future__ import annotations

import gzip
import hashlib
import os
import pickle
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from .kit import Kit, KitError, cell_name, read_text

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Header:
    """Measurement conventions and units of one shipped library (one flavour x process)."""
    library: str
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    # variable_1, variable_2 of the library's two-axis power_lut_template (None: no power)
    power_variables: tuple[str, str] | None = None

    @property
    def time_scale(self) -> float:
        return _si(self.time_unit, "s")

    @property
    def voltage_scale(self) -> float:
        return _si(self.voltage_unit, "V")

    @property
    def power_scale(self) -> float:
        """W per leakage_power_unit."""
        return _si(self.leakage_power_unit, "W")

    @property
    def energy_scale(self) -> float:
        """J per unit of an internal_power table: Liberty has no energy unit of its own; the
        tables are in capacitive_load_unit x voltage_unit^2 (1 fF x 1 V^2 = 1 fJ here), which
        is what OpenSTA multiplies by (checked in tests/test_power.py with report_power)."""
        return self.cap_scale * self.voltage_scale ** 2

    @property
    def cap_scale(self) -> float:
        value, unit = self.capacitive_load_unit
        return float(value) * _SI_PREFIX[unit.lower()[0]]


_SI_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _si(text: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)" + base + r"\s*", text.strip('"'))
    if not m:
        raise KitError(f"cannot read unit {text!r}")
    mult = float(m.group(1) or 1)
    return mult * (_SI_PREFIX[m.group(2)] if m.group(2) else 1.0)


@dataclass
class ShippedArc:
    pin: str
    related_pin: str
    when: str | None
    timing_sense: str
    tables: dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]] = field(default_factory=dict)


@dataclass
class ShippedCell:
    name: str
    area: float
    index_1: np.ndarray          # input slew grid, library time unit
    index_2: np.ndarray          # load grid, library cap unit
    functions: dict[str, str]
    capacitance: dict[str, tuple[float, float, float]]   # pin -> (capacitance, rise, fall)
    max_capacitance: dict[str, float]
    arcs: list[ShippedArc]


def _slice_group(text: str, start: int) -> str:
    depth = 0
    i = text.index("{", start)
    while True:
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[start:i + 1]
        i += 1


def _drop_groups(text: str, names: tuple[str, ...]) -> str:
    """The text without the named groups (power tables: half the text, none of our business)."""
    out, pos = [], 0
    pat = re.compile(r"^\s*(?:" + "|".join(names) + r")\s*\(", re.M)
    while True:
        m = pat.search(text, pos)
        if not m:
            out.append(text[pos:])
            return "".join(out)
        out.append(text[pos:m.start()])
        pos = m.start() + len(_slice_group(text, m.start()))


def _lib_text(path: Path) -> str:
    return read_text(path)


def _head_text(path: Path) -> str:
    """The library group up to its first cell, read without decompressing the whole file."""
    lines = []
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as f:
        for line in f:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    text = "".join(lines)
    return text[text.index("library"):] + "\n}\n"


_DISK_CACHE: list[Path] = []


def use_disk_cache(folder: Path) -> None:
    """Keep parsed shipped cells under `folder` (a build folder), so a warm run does not
    decompress and parse 20 MB libraries again."""
    _DISK_CACHE[:] = [Path(folder)]


def parse_liberty(text: str):
    # liberty-parser pulls in sympy (0.6 s); import it only when a file is really parsed.
    from liberty.parser import parse_liberty as parse
    return parse(text)


def _disk_cached(kind: str, stamp, compute):
    """compute(), kept under the disk cache folder (when set) by `stamp`."""
    if not _DISK_CACHE:
        return compute()
    key = hashlib.sha256(repr((kind, stamp, 2)).encode()).hexdigest()
    path = _DISK_CACHE[0] / f"{kind}.{key}.pkl"
    if path.exists():
        return pickle.loads(path.read_bytes())
    value = compute()
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_bytes(pickle.dumps(value))
    os.replace(tmp, path)
    return value


def _stamp(path: Path):
    st = path.stat()
    return (str(path), st.st_mtime, st.st_size)


@lru_cache(maxsize=None)
def read_header(path: Path) -> Header:
    return _disk_cached("header", _stamp(path), lambda: _read_header(path))


def _read_header(path: Path) -> Header:
    head = _head_text(path)
    lib = parse_liberty(head)

    def num(key: str) -> float:
        if lib[key] is None:
            raise KitError(f"{path.name}: header has no {key}")
        return float(lib[key])

    def text_attr(key: str) -> str:
        return str(lib[key]).strip('"')

    cap = lib["capacitive_load_unit"]
    return Header(
        library=str(lib.args[0]),
        nom_voltage=num("nom_voltage"), nom_temperature=num("nom_temperature"),
        nom_process=num("nom_process"),
        input_threshold_pct_rise=num("input_threshold_pct_rise"),
        input_threshold_pct_fall=num("input_threshold_pct_fall"),
        output_threshold_pct_rise=num("output_threshold_pct_rise"),
        output_threshold_pct_fall=num("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=num("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=num("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=num("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=num("slew_upper_threshold_pct_fall"),
        slew_derate_from_library=num("slew_derate_from_library"),
        time_unit=text_attr("time_unit"),
        capacitive_load_unit=(float(cap[0]), str(cap[1])),
        voltage_unit=text_attr("voltage_unit"), current_unit=text_attr("current_unit"),
        leakage_power_unit=text_attr("leakage_power_unit"),
        pulling_resistance_unit=text_attr("pulling_resistance_unit"),
        power_variables=power_variables(lib),
    )


def power_variables(lib) -> tuple[str, str] | None:
    """The axes of the library's two-variable power_lut_template (the internal_power tables);
    several such templates must agree."""
    found = set()
    for t in lib.get_groups("power_lut_template"):
        v1, v2 = t["variable_1"], t["variable_2"]
        if v1 is not None and v2 is not None:
            found.add((str(v1), str(v2)))
    if len(found) > 1:
        raise KitError(f"library {lib.args[0]}: power templates disagree on their axes {sorted(found)}")
    return found.pop() if found else None


def _floats(v) -> np.ndarray:
    return np.array([float(x) for x in str(v).strip('"').split(",")])


def table_arrays(group) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """index_1, index_2 and values (index_1 x index_2) of one table group."""
    i1 = _floats(group["index_1"][0] if isinstance(group["index_1"], list) else group["index_1"])
    i2 = _floats(group["index_2"][0] if isinstance(group["index_2"], list) else group["index_2"])
    vals = np.array([_floats(row) for row in group["values"]])
    return i1, i2, vals.reshape(len(i1), len(i2))


@lru_cache(maxsize=None)
def read_cell(kit: Kit, cell: str, flavour: str, process: str) -> ShippedCell:
    stamp = ([_stamp(p) for p in kit.shipped_libs(flavour, process)], cell, flavour, process)
    return _disk_cached("cell", stamp, lambda: _read_cell(kit, cell, flavour, process))


def _parse_cell(kit: Kit, cell: str, flavour: str, process: str, drop: tuple[str, ...]):
    """One cell group of the shipped library, parsed without the named groups; and its file."""
    path = kit.shipped_lib_for(cell, flavour, process)
    text = _lib_text(path)
    full = cell_name(cell, flavour)
    m = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(full) + r"\"?\s*\)", text, re.M)
    if not m:
        raise KitError(f"{path.name}: no cell {full}")
    body = _drop_groups(_slice_group(text, m.start()), drop)
    return parse_liberty("library (x) {\n" + body + "\n}\n").get_groups("cell")[0], path


def _read_cell(kit: Kit, cell: str, flavour: str, process: str) -> ShippedCell:
    c, path = _parse_cell(kit, cell, flavour, process, ("internal_power", "leakage_power"))
    full = cell_name(cell, flavour)
    functions, caps, maxcap, arcs = {}, {}, {}, []
    index_1 = index_2 = None
    for pin in c.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if pin["direction"] == "input":
            caps[name] = (float(pin["capacitance"]), float(pin["rise_capacitance"]),
                          float(pin["fall_capacitance"]))
            continue
        functions[name] = str(pin["function"]).strip('"')
        if pin["max_capacitance"] is not None:
            maxcap[name] = float(pin["max_capacitance"])
        for t in pin.get_groups("timing"):
            when = t["when"]
            arc = ShippedArc(pin=name, related_pin=str(t["related_pin"]).strip('"'),
                             when=str(when).strip('"') if when is not None else None,
                             timing_sense=str(t["timing_sense"]))
            for kind in TABLES:
                groups = t.get_groups(kind)
                if groups:
                    arc.tables[kind] = table_arrays(groups[0])
                    if index_1 is None:
                        index_1, index_2 = arc.tables[kind][0], arc.tables[kind][1]
            arcs.append(arc)
    if index_1 is None and arcs:
        raise KitError(f"{path.name}: cell {full} has no timing tables to take the index grid from")
    if index_1 is None:
        # a cell with no arcs (TIEHIx1, TIELOx1): no grid to take, none needed
        index_1 = index_2 = np.array([])
    return ShippedCell(name=full, area=float(c["area"]), index_1=index_1, index_2=index_2,
                       functions=functions, capacitance=caps, max_capacitance=maxcap, arcs=arcs)


def header_for(kit: Kit, flavour: str, process: str) -> Header:
    """All families of one flavour x process share conventions; check that, then return one."""
    heads = [read_header(p) for p in kit.shipped_libs(flavour, process)]
    keys = [h.__dict__ | {"library": ""} for h in heads]
    if any(k != keys[0] for k in keys[1:]):
        raise KitError(f"shipped {flavour} {process} libraries disagree on header conventions")
    return heads[0]


# --- the shipped power groups, for compare only -----------------------------------------------

POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class ShippedLeakage:
    when: str | None
    related_pg_pin: str
    value: float                 # leakage_power_unit


@dataclass
class ShippedInternalPower:
    pin: str
    related_pin: str
    when: str | None
    related_pg_pin: str
    tables: dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]] = field(default_factory=dict)


@dataclass
class ShippedPower:
    leakage: list[ShippedLeakage]
    internal: list[ShippedInternalPower]   # output pins' groups (input pins' hidden power left out)


@lru_cache(maxsize=None)
def read_cell_power(kit: Kit, cell: str, flavour: str, process: str) -> ShippedPower:
    stamp = ([_stamp(p) for p in kit.shipped_libs(flavour, process)], cell, flavour, process)
    return _disk_cached("power", stamp, lambda: _read_cell_power(kit, cell, flavour, process))


def _str_or_none(v) -> str | None:
    return str(v).strip('"') if v is not None else None


def _read_cell_power(kit: Kit, cell: str, flavour: str, process: str) -> ShippedPower:
    c, path = _parse_cell(kit, cell, flavour, process, ("timing",))
    full = cell_name(cell, flavour)
    leakage = [ShippedLeakage(_str_or_none(g["when"]), str(g["related_pg_pin"]), float(g["value"]))
               for g in c.get_groups("leakage_power")]
    internal = []
    for pin in c.get_groups("pin"):
        if pin["direction"] != "output":
            continue
        for g in pin.get_groups("internal_power"):
            ip = ShippedInternalPower(str(pin.args[0]).strip('"'), _str_or_none(g["related_pin"]),
                                      _str_or_none(g["when"]), str(g["related_pg_pin"]))
            for kind in POWER_TABLES:
                groups = g.get_groups(kind)
                if groups:
                    ip.tables[kind] = table_arrays(groups[0])
            internal.append(ip)
    # a cell with no input pin (a tie cell) has no internal power to state
    inputs = [p for p in c.get_groups("pin") if p["direction"] == "input"]
    if not leakage or (not internal and inputs):
        raise KitError(f"{path.name}: cell {full} has no leakage_power or internal_power groups")
    return ShippedPower(leakage, internal)
