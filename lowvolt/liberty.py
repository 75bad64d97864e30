"""Liberty: written from a jinja2 template with Liberty's own names, and read back (ours or
anyone's) into the same cell model, so merge, compare and validate work from files."""
from __future__ import annotations

import datetime
import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .characterize import CellModel, TimingGroup
from .corners import Corner
from .files import write_atomic
from .kit import FLAVOURS
from .reference import TABLES, Header, parse_liberty

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)
_ENV.filters["num"] = lambda x: f"{float(x):.6g}"
_ENV.filters["nums"] = lambda xs: ", ".join(f"{float(x):.6g}" for x in xs)


class LibertyError(ValueError):
    pass


@dataclass
class Library:
    name: str
    header: Header
    corner: Corner
    cells: list[CellModel]


def template_name(index_1, index_2) -> str:
    digest = hashlib.sha1((",".join(f"{x:.6g}" for x in index_1) + "|" +
                           ",".join(f"{x:.6g}" for x in index_2)).encode()).hexdigest()[:8]
    return f"delay_template_{len(index_1)}x{len(index_2)}_{digest}"


def _cell_context(m: CellModel) -> dict:
    tmpl = template_name(m.index_1, m.index_2)
    return dict(
        name=m.name, area=m.area, index_1=m.index_1, index_2=m.index_2,
        note=f"characterised by lowvolt from the kit's {m.netlist_kind} netlist, {m.corner.name}"
             + (f"; grid {m.refined}" if m.refined else ""),
        input_pins=[dict(name=p, capacitance=m.capacitance[p][0],
                         rise_capacitance=m.capacitance[p][1], fall_capacitance=m.capacitance[p][2],
                         max_transition=float(m.index_1[-1]))
                    for p in m.inputs],
        output_pins=[dict(name=o, function=m.functions[o], template=tmpl,
                          max_capacitance=float(m.index_2[-1]),
                          timing=[dict(related_pin=t.related_pin, timing_sense=t.timing_sense,
                                       when=t.when, sdf_cond=t.sdf_cond,
                                       tables=[(k, t.tables[k]) for k in TABLES])
                                  for t in m.timing if t.pin == o])
                     for o in m.outputs])


def grid_note(models: list[CellModel]) -> str:
    notes = {m.grid_note for m in models}
    if len(notes) != 1:
        raise LibertyError(f"cells {', '.join(m.name for m in models)} were gridded differently")
    return notes.pop().replace('"', "'")


def render(models: list[CellModel], name: str, header: Header, corner: Corner,
           comment: str = "") -> str:
    if not models:
        raise LibertyError(f"library {name}: no cells to write")
    templates = {}
    for m in models:
        if m.corner != corner:
            raise LibertyError(f"library {name} is {corner.name}; cell {m.name} is {m.corner.name}")
        templates.setdefault(template_name(m.index_1, m.index_2),
                             dict(name=template_name(m.index_1, m.index_2),
                                  index_1=m.index_1, index_2=m.index_2))
    return _ENV.get_template("library.lib.j2").render(
        name=name, h=header, corner=corner, comment=comment or "lowvolt_datasheet",
        date=datetime.date.today().isoformat(), revision="lowvolt 0.1",
        default_max_transition=max(float(m.index_1[-1]) for m in models),
        templates=sorted(templates.values(), key=lambda t: t["name"]),
        cells=[_cell_context(m) for m in models])


def write(path: Path, models: list[CellModel], header: Header, corner: Corner,
          name: str | None = None, comment: str = "") -> Path:
    kinds = sorted({m.netlist_kind for m in models})
    write_atomic(path, render(models, name or path.stem, header, corner,
                              comment or f"lowvolt_datasheet; netlist={'+'.join(kinds)}; "
                                         f"grid: {grid_note(models)}"))
    return path


# --- reading back -------------------------------------------------------------------------

CORNER_IN_NAME = re.compile(r"(TT|FF|SS)_(\d+)mV_(-?\d+)C")


def _floats(v) -> np.ndarray:
    if isinstance(v, list):
        v = v[0]
    return np.array([float(x) for x in str(v).strip('"').split(",")])


def _str(v) -> str:
    return str(v).strip('"') if v is not None else None


def _flavour_of(cell: str) -> str:
    suffix = cell.rsplit("_", 1)[-1]
    if suffix not in FLAVOURS:
        raise LibertyError(f"cell {cell}: cannot tell its flavour from the name")
    return suffix


_REFINED = re.compile(r"cell \((\w+)\) \{\s*/\*[^*]*?; grid (refined [^*]*?) \*/")


def read(path: Path) -> Library:
    text = Path(path).read_text()
    try:
        lib = parse_liberty(text)
    except Exception as e:  # the parser raises its own assorted types
        raise LibertyError(f"{path}: not readable as Liberty: {e}") from e
    name = str(lib.args[0]).strip('"')

    def num(key):
        v = lib[key]
        if v is None:
            raise LibertyError(f"{path}: library has no {key}")
        return float(v)

    cap = lib["capacitive_load_unit"]
    header = Header(
        library=name, nom_voltage=num("nom_voltage"), nom_temperature=num("nom_temperature"),
        nom_process=num("nom_process"),
        **{k: num(k) for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall", "slew_derate_from_library")},
        time_unit=_str(lib["time_unit"]), capacitive_load_unit=(float(cap[0]), str(cap[1])),
        voltage_unit=_str(lib["voltage_unit"]), current_unit=_str(lib["current_unit"]),
        leakage_power_unit=_str(lib["leakage_power_unit"]),
        pulling_resistance_unit=_str(lib["pulling_resistance_unit"]))
    m = CORNER_IN_NAME.search(name)
    if not m:
        raise LibertyError(f"{path}: library name {name} names no corner (e.g. TT_700mV_25C)")
    corner = Corner(m.group(1), header.nom_voltage, header.nom_temperature)
    if corner.name != m.group(0):
        raise LibertyError(f"{path}: library name says {m.group(0)}, nom_voltage/nom_temperature say {corner.name}")
    netlist_m = re.search(r"netlist=(\w+)", _str(lib["comment"]) or "")
    grid_m = re.search(r"grid: (.*)$", _str(lib["comment"]) or "")
    # Our writer says in each cell's opening comment how its grid was refined.
    refined = {m.group(1): m.group(2) for m in _REFINED.finditer(text)}
    cells = []
    for c in lib.get_groups("cell"):
        cname = str(c.args[0]).strip('"')
        inputs, outputs, funcs, caps, timing = [], [], {}, {}, []
        index_1 = index_2 = None
        for pin in c.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            if pin["direction"] == "input":
                inputs.append(pname)
                caps[pname] = (float(pin["capacitance"]),
                               float(pin["rise_capacitance"] or pin["capacitance"]),
                               float(pin["fall_capacitance"] or pin["capacitance"]))
                continue
            outputs.append(pname)
            funcs[pname] = _str(pin["function"])
            for t in pin.get_groups("timing"):
                tables = {}
                for kind in TABLES:
                    g = t.get_groups(kind)
                    if not g:
                        raise LibertyError(f"{path}: {cname} {pname} timing from "
                                           f"{_str(t['related_pin'])} has no {kind}")
                    i1, i2 = _floats(g[0]["index_1"]), _floats(g[0]["index_2"])
                    tables[kind] = np.array([_floats(r) for r in g[0]["values"]]).reshape(len(i1), len(i2))
                    index_1, index_2 = i1, i2
                timing.append(TimingGroup(pname, _str(t["related_pin"]), str(t["timing_sense"]),
                                          _str(t["when"]), _str(t["sdf_cond"]), tables))
        cells.append(CellModel(
            cell=cname.split("_ASAP7")[0], flavour=_flavour_of(cname), corner=corner, name=cname,
            area=float(c["area"]), inputs=tuple(inputs), outputs=tuple(outputs), functions=funcs,
            index_1=index_1, index_2=index_2, capacitance=caps, timing=timing,
            netlist_kind=netlist_m.group(1) if netlist_m else "?",
            grid_note=grid_m.group(1) if grid_m else "?", refined=refined.get(cname, "")))
    return Library(name, header, corner, cells)


def merge(paths: list[Path], out: Path) -> Path:
    """One library from per-cell files of one flavour and corner; its name is the file stem."""
    libs = [read(p) for p in paths]
    if not libs:
        raise LibertyError("merge: no input files")
    first = libs[0]
    for p, lib in zip(paths, libs):
        if lib.corner != first.corner:
            raise LibertyError(f"merge: {p} is {lib.corner.name}, {paths[0]} is {first.corner.name}")
        a = dict(lib.header.__dict__, library="")
        b = dict(first.header.__dict__, library="")
        if a != b:
            diff = [k for k in a if a[k] != b[k]]
            raise LibertyError(f"merge: {p} differs from {paths[0]} in {', '.join(diff)}")
    cells = [c for lib in libs for c in lib.cells]
    names = [c.name for c in cells]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise LibertyError(f"merge: cell(s) {', '.join(sorted(dup))} appear in more than one file")
    flavours = {c.flavour for c in cells}
    if len(flavours) != 1:
        raise LibertyError(f"merge: files mix flavours {sorted(flavours)}")
    kinds = {c.netlist_kind for c in cells}
    if len(kinds) != 1:
        raise LibertyError(f"merge: files mix netlist kinds {sorted(kinds)}")
    return write(out, cells, first.header, first.corner, name=out.stem,
                 comment=f"lowvolt_datasheet; netlist={kinds.pop()}; merged from {len(paths)} "
                         f"per-cell libraries; grid: {grid_note(cells)}")
