"""Liberty: written from a jinja2 template with Liberty's own names, and read back (ours or
anyone's) into the same cell model, so merge, compare and validate work from files."""
from __future__ import annotations

import datetime
import hashlib
import re
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2
import numpy as np

from .characterize import CellModel, TimingGroup
from .corners import Corner
from .driver import Driver, Waveform
from .files import write_atomic
from .kit import FLAVOURS
from .power import LeakageState, PowerGroup
from .reference import POWER_TABLES, TABLES, Header, parse_liberty, power_variables, table_arrays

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


def template_name(index_1, index_2, kind: str = "delay") -> str:
    """delay_template_... (lu_table_template) or power_template_... (power_lut_template), one
    per grid, with the same index."""
    digest = hashlib.sha1((",".join(f"{x:.6g}" for x in index_1) + "|" +
                           ",".join(f"{x:.6g}" for x in index_2)).encode()).hexdigest()[:8]
    return f"{kind}_template_{len(index_1)}x{len(index_2)}_{digest}"


def _cell_context(m: CellModel) -> dict:
    tmpl = template_name(m.index_1, m.index_2)
    return dict(
        name=m.name, area=m.area, index_1=m.index_1, index_2=m.index_2,
        cell_leakage=m.cell_leakage, leakage=m.leakage,
        note=f"characterised by lowvolt from the kit's {m.netlist_kind} netlist, {m.corner.name}"
             + (f"; grid {m.refined}" if m.refined else ""),
        input_pins=[dict(name=p, capacitance=m.capacitance[p][0],
                         rise_capacitance=m.capacitance[p][1], fall_capacitance=m.capacitance[p][2],
                         max_transition=float(m.index_1[-1]) if len(m.index_1) else None)
                    for p in m.inputs],
        output_pins=[dict(name=o, function=m.functions[o], template=tmpl,
                          power_template=template_name(m.index_1, m.index_2, "power"),
                          # a cell with no arcs (a tie cell) has no grid and states no limit
                          max_capacitance=float(m.index_2[-1]) if len(m.index_2) else None,
                          timing=[dict(related_pin=t.related_pin, timing_sense=t.timing_sense,
                                       when=t.when, sdf_cond=t.sdf_cond,
                                       tables=[(k, t.tables[k]) for k in TABLES])
                                  for t in m.timing if t.pin == o],
                          power=[dict(related_pin=g.related_pin, when=g.when,
                                      tables=[(k, g.tables[k]) for k in POWER_TABLES])
                                 for g in m.power if g.pin == o])
                     for o in m.outputs])


def grid_note(models: list[CellModel]) -> str:
    notes = {m.grid_note for m in models}
    if len(notes) != 1:
        raise LibertyError(f"cells {', '.join(m.name for m in models)} were gridded differently")
    return notes.pop().replace('"', "'")


def _driver_context(models: list[CellModel], name: str, header: Header) -> dict | None:
    """The library's normalized_driver_waveform groups: one driver for every cell (the one its
    tables were characterised with); a linear ramp is Liberty's default and is not written."""
    # a cell with no inputs (a tie cell) has no input waveform to agree on
    timed = [m for m in models if m.inputs]
    if not timed:
        return None
    first = timed[0].driver
    for m in timed[1:]:
        if (m.driver is None) != (first is None) or (first is not None and not first.same_shape(m.driver)):
            raise LibertyError(f"library {name}: cells {timed[0].name} and {m.name} were "
                               "characterised with different input waveforms")
    if first is None or not first.name:
        return None
    # The rows scale with the slew; two rows at the ends of the cells' slews suffice.
    index_1 = (min(float(m.index_1[0]) for m in timed), max(float(m.index_1[-1]) for m in timed))
    index_2 = first.rise.index_2
    if tuple(first.fall.index_2) != tuple(index_2):
        raise LibertyError(f"library {name}: rise and fall driver waveforms on different levels")
    derate = header.slew_derate_from_library
    return dict(note=first.note.replace('"', "'").replace("*/", "* /"),
                template=template_name(index_1, index_2, "driver_waveform"),
                index_1=index_1, index_2=index_2,
                waveforms=[dict(name=f"{first.name}:{edge}", rows=w.values(index_1, derate))
                           for edge, w in (("rise", first.rise), ("fall", first.fall))])


def render(models: list[CellModel], name: str, header: Header, corner: Corner,
           comment: str = "", notes: tuple[str, ...] = ()) -> str:
    if not models:
        raise LibertyError(f"library {name}: no cells to write")
    templates, power_templates = {}, {}
    for m in models:
        for axis in ("index_1", "index_2"):
            # the limits are written as each axis' last point and the driver rows span the
            # first and last: only a strictly increasing axis has its ends there
            if not np.all(np.diff(np.asarray(getattr(m, axis), dtype=float)) > 0):
                raise LibertyError(f"library {name}: cell {m.name} {axis} is not strictly increasing")
        if m.corner != corner:
            raise LibertyError(f"library {name} is {corner.name}; cell {m.name} is {m.corner.name}")
        if m.index_1 is None or not len(m.index_1):
            continue   # no arcs, no grid (a tie cell)
        templates.setdefault(template_name(m.index_1, m.index_2),
                             dict(name=template_name(m.index_1, m.index_2),
                                  index_1=m.index_1, index_2=m.index_2))
        if m.power:
            if header.power_variables is None:
                raise LibertyError(f"library {name}: cell {m.name} has internal power but the "
                                   f"header {header.library} names no power_lut_template axes")
            power_templates.setdefault(template_name(m.index_1, m.index_2, "power"),
                                       dict(name=template_name(m.index_1, m.index_2, "power"),
                                            index_1=m.index_1, index_2=m.index_2))
    return _ENV.get_template("library.lib.j2").render(
        name=name, h=header, corner=corner, comment=comment or "lowvolt_datasheet",
        # lines of the header's block comment (what a merge left out); "*/" would end it early
        notes=[line.replace("*/", "* /") for line in notes],
        date=datetime.date.today().isoformat(), revision="lowvolt 0.1",
        default_max_transition=max((float(m.index_1[-1]) for m in models if len(m.index_1)),
                                   default=0.0),
        templates=sorted(templates.values(), key=lambda t: t["name"]),
        power_templates=sorted(power_templates.values(), key=lambda t: t["name"]),
        driver=_driver_context(models, name, header),
        cells=[_cell_context(m) for m in models])


def write(path: Path, models: list[CellModel], header: Header, corner: Corner,
          name: str | None = None, comment: str = "", notes: tuple[str, ...] = ()) -> Path:
    kinds = sorted({m.netlist_kind for m in models})
    write_atomic(path, render(models, name or path.stem, header, corner,
                              comment or f"lowvolt_datasheet; netlist={'+'.join(kinds)}; "
                                         f"grid: {grid_note(models)}", notes))
    return path


# --- reading back -------------------------------------------------------------------------

CORNER_IN_NAME = re.compile(r"(TT|FF|SS)_(\d+)mV_(-?\d+)C")


def _str(v) -> str:
    return str(v).strip('"') if v is not None else None


def _flavour_of(cell: str) -> str:
    suffix = cell.rsplit("_", 1)[-1]
    if suffix not in FLAVOURS:
        raise LibertyError(f"cell {cell}: cannot tell its flavour from the name")
    return suffix


_REFINED = re.compile(r"cell \((\w+)\) \{\s*/\*[^*]*?; grid (refined [^*]*?) \*/")


def _tables(path, cname: str, pname: str, group, kinds, what: str):
    """index_1, index_2 and the named tables of one timing or internal_power group."""
    tables, index = {}, None
    for kind in kinds:
        t = group.get_groups(kind)
        if not t:
            raise LibertyError(f"{path}: {cname} {pname} {what} from "
                               f"{_str(group['related_pin'])} has no {kind}")
        i1, i2, tables[kind] = table_arrays(t[0])
        if index is not None and not (np.array_equal(i1, index[0]) and np.array_equal(i2, index[1])):
            raise LibertyError(f"{path}: {cname} {pname} {what} from "
                               f"{_str(group['related_pin'])}: {kind} is on another grid")
        index = (i1, i2)
    return index[0], index[1], tables


_DRIVER_NOTE = re.compile(r"/\*\s*(normalized_driver_waveform [^*]*?)\s*\*/")
# rows that scale with the slew within this are one shape (a Liberty keeps 6 digits)
def _waveforms(path, lib, derate: float) -> dict[str, Waveform]:
    """normalized_driver_waveform groups by driver_waveform_name ("" for the unnamed default).
    Every row is kept as read, even where the rows scale alike: written again on the same
    index_1 (a merge) the table comes back digit for digit, so the merged library asks the
    reference for the very input edges its per-cell files did."""
    out = {}
    for g in lib.get_groups("normalized_driver_waveform"):
        i1, i2, vals = table_arrays(g)
        if np.any(i1 <= 0):
            raise LibertyError(f"{path}: normalized_driver_waveform index_1 must be positive slews")
        rows = vals * derate / i1[:, None]
        out[_str(g["driver_waveform_name"]) or ""] = Waveform(
            tuple(map(float, i1)), tuple(map(float, i2)), tuple(tuple(map(float, r)) for r in rows))
    return out


def _cell_driver(path, cname: str, pins, waves: dict[str, Waveform], note: str) -> Driver | None:
    """The waveform the cell's input pins name (driver_waveform_rise/fall, else the library's
    unnamed default); None where there is none: linear ramps, Liberty's default."""
    names = set()
    for pin in pins:
        rise = _str(pin["driver_waveform_rise"]) or _str(pin["driver_waveform"]) or ""
        fall = _str(pin["driver_waveform_fall"]) or _str(pin["driver_waveform"]) or ""
        names.add((rise, fall))
    if len(names) > 1:
        raise LibertyError(f"{path}: cell {cname}: input pins name different driver waveforms {sorted(names)}")
    rise, fall = names.pop() if names else ("", "")
    if rise not in waves and fall not in waves:
        if rise or fall:
            raise LibertyError(f"{path}: cell {cname} names driver waveform {rise or fall}, which the library lacks")
        return None
    missing = [n for n in (rise, fall) if n not in waves]
    if missing:
        raise LibertyError(f"{path}: cell {cname} names driver waveform {missing[0]}, which the library lacks")
    stem = {n.rsplit(":", 1)[0] for n in (rise, fall)}
    return Driver(stem.pop() if len(stem) == 1 else f"{rise}|{fall}", waves[rise], waves[fall], note)


def _power_groups(path, cname: str, pin, pname: str, index_1, index_2) -> list[PowerGroup]:
    out = []
    for g in pin.get_groups("internal_power"):
        i1, i2, tables = _tables(path, cname, pname, g, POWER_TABLES, "internal_power")
        if not (np.array_equal(i1, index_1) and np.array_equal(i2, index_2)):
            raise LibertyError(f"{path}: {cname} {pname} internal_power from "
                               f"{_str(g['related_pin'])} is not on the cell's delay grid")
        out.append(PowerGroup(pname, _str(g["related_pin"]), _str(g["when"]), tables))
    return out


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
        pulling_resistance_unit=_str(lib["pulling_resistance_unit"]),
        power_variables=power_variables(lib))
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
    waves = _waveforms(path, lib, header.slew_derate_from_library)
    note_m = _DRIVER_NOTE.search(text)
    cells = []
    for c in lib.get_groups("cell"):
        cname = str(c.args[0]).strip('"')
        inputs, outputs, funcs, caps, timing, power = [], [], {}, {}, [], []
        index_1 = index_2 = None
        driver = _cell_driver(path, cname, [p for p in c.get_groups("pin") if p["direction"] == "input"],
                              waves, note_m.group(1) if note_m else "")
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
                index_1, index_2, tables = _tables(path, cname, pname, t, TABLES, "timing")
                timing.append(TimingGroup(pname, _str(t["related_pin"]), str(t["timing_sense"]),
                                          _str(t["when"]), _str(t["sdf_cond"]), tables))
            power += _power_groups(path, cname, pin, pname, index_1, index_2)
        leakage = [LeakageState(_str(g["when"]), float(g["value"]))
                   for g in c.get_groups("leakage_power") if _str(g["related_pg_pin"]) == "VDD"]
        cell_leakage = c["cell_leakage_power"]
        cells.append(CellModel(
            cell=cname.split("_ASAP7")[0], flavour=_flavour_of(cname), corner=corner, name=cname,
            area=float(c["area"]), inputs=tuple(inputs), outputs=tuple(outputs), functions=funcs,
            # a cell with no timing group (a tie cell) has no grid: empty axes
            index_1=index_1 if index_1 is not None else np.array([]),
            index_2=index_2 if index_2 is not None else np.array([]), capacitance=caps, timing=timing,
            netlist_kind=netlist_m.group(1) if netlist_m else "?",
            grid_note=grid_m.group(1) if grid_m else "?", refined=refined.get(cname, ""),
            leakage=leakage, cell_leakage=float(cell_leakage) if cell_leakage is not None else None,
            power=power, driver=driver))
    return Library(name, header, corner, cells)


# Entry types a merge may leave out of every cell (the Liberty groups that hold them), rather
# than leaving out the cells: a cell without them still times. Timing, pin capacitance,
# function, limits, header and driver waveform cannot go: without them a cell is no model.
GROUPS = {"internal_power": ("rise_power", "fall_power", "internal_power when"),
          "leakage_power": ("leakage_power", "cell_leakage_power")}


def mergeable(paths: list[Path]) -> list[Library]:
    """The per-cell files of one merge, read and checked to belong together (one corner, one
    header, one flavour, one netlist kind, no cell twice)."""
    libs = [read(p) for p in paths]
    if not libs:
        raise LibertyError("merge: no input files")
    first = libs[0]
    for p, lib in zip(paths, libs):
        if lib.corner != first.corner:
            raise LibertyError(f"merge: {p} is {lib.corner.name}, {paths[0]} is {first.corner.name}")
        a = dict(lib.header.__dict__, library="")
        b = dict(first.header.__dict__, library="")
        if a["power_variables"] is None or b["power_variables"] is None:
            # a file of cells with no internal power (a tie cell) writes no power template
            a["power_variables"] = b["power_variables"] = None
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
    return libs


def without(m: CellModel, groups) -> CellModel:
    """The cell with the named GROUPS taken out."""
    unknown = set(groups) - set(GROUPS)
    if unknown:
        raise LibertyError(f"merge: cannot leave out {sorted(unknown)}: only {', '.join(GROUPS)}")
    if "internal_power" in groups:
        m = replace(m, power=[])
    if "leakage_power" in groups:
        m = replace(m, leakage=[], cell_leakage=None)
    return m


def merge(paths: list[Path], out: Path, keep: set[str] | None = None, drop=(),
          notes: tuple[str, ...] = (), libs: list[Library] | None = None) -> Path:
    """One library from per-cell files of one flavour and corner; its name is the file stem.
    keep: the cells to write (default all); drop: GROUPS left out of every cell; notes: lines
    of the header's block comment. libs: the files as mergeable() read them."""
    libs = libs if libs is not None else mergeable(paths)
    # the header of a file that names its power template's axes, if any does
    first = next((lib for lib in libs if lib.header.power_variables is not None), libs[0])
    cells = [without(c, drop) for lib in libs for c in lib.cells if keep is None or c.name in keep]
    if not cells:
        raise LibertyError(f"merge: no cell to write to {out}")
    kind = cells[0].netlist_kind
    return write(out, cells, first.header, first.corner, name=out.stem,
                 comment=f"lowvolt_datasheet; netlist={kind}; merged from {len(cells)} of "
                         f"{sum(len(lib.cells) for lib in libs)} per-cell libraries; grid: {grid_note(cells)}",
                 notes=notes)
