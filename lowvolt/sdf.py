"""SDF for a netlist on our Liberty. OpenSTA computes the delays (write_sdf); this module reads
its file and writes the single view we hand on: every triple min:typ:max set to OpenSTA's max,
and the header triples given their typ.

Why: OpenSTA writes per arc the min and max over the slews its two analyses propagate and
their mean as typ, and Icarus simulates typ (and refuses a header triple with no typ), so its
edges would land between OpenSTA's min and max arrivals rather than on the max path OpenSTA
reports. With one value in all three fields every reader sees the delays of that path.

For Icarus, which parses COND but ignores it (and then leaves the conditional specify path
unannotated), `resolve_conditions` turns the COND entry that holds under an instance's
constant inputs into the pin pair's only, unconditional, entry."""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2

from . import tools
from .files import write_atomic

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)
_ENV.filters["triples"] = lambda vs: " ".join(
    "()" if v is None else f"({v:.6f}:{v:.6f}:{v:.6f})" for v in vs)


class SdfError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    kind: str                 # IOPATH or INTERCONNECT
    src: str
    dst: str
    values: tuple             # one value per transition (rise, fall), None for ()
    cond: str | None = None


@dataclass(frozen=True)
class Cell:
    celltype: str
    instance: str
    entries: tuple[Entry, ...]


@dataclass(frozen=True)
class Sdf:
    design: str
    divider: str
    timescale: str
    header: tuple[tuple[str, str], ...]
    cells: tuple[Cell, ...]


# --- reading ------------------------------------------------------------------------------

_TOKEN = re.compile(r'\s*(?:(\()|(\))|("[^"]*")|([^\s()"]+))')


def _sexp(text: str):
    stack: list[list] = [[]]
    pos = 0
    while True:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            stack.append([])
        elif m.group(2):
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(m.group(3) or m.group(4))
    if text[pos:].strip() or len(stack) != 1 or len(stack[0]) != 1:
        raise SdfError("unbalanced parentheses or stray text")
    return stack[0][0]


def _value(rvalue: list) -> float | None:
    """The max field of (min:typ:max), or the single value of (v)."""
    if not rvalue:
        return None
    fields = rvalue[0].split(":")
    return float(fields[-1] or fields[0])


def _flat(expr) -> str:
    if isinstance(expr, list):
        return "(" + " ".join(_flat(x) for x in expr) + ")"
    return expr


def _entries(items: list, cond: str | None = None) -> list[Entry]:
    out = []
    for it in items:
        head = it[0]
        if head in ("IOPATH", "INTERCONNECT"):
            out.append(Entry(head, it[1], it[2], tuple(_value(v) for v in it[3:]), cond))
        elif head == "COND":
            out.extend(_entries(it[-1:], " ".join(_flat(x) for x in it[1:-1])))
        else:
            raise SdfError(f"unsupported SDF delay entry {head}")
    return out


def parse(text: str) -> Sdf:
    tree = _sexp(text)
    if tree[0] != "DELAYFILE":
        raise SdfError("not an SDF DELAYFILE")
    fields, cells, header = {}, [], []
    for item in tree[1:]:
        key = item[0]
        if key == "CELL":
            sub = {x[0]: x for x in item[1:]}
            entries = []
            for delay in (x for x in item[1:] if x[0] == "DELAY"):
                for block in delay[1:]:
                    if block[0] != "ABSOLUTE":
                        raise SdfError(f"unsupported delay block {block[0]}")
                    entries.extend(_entries(block[1:]))
            cells.append(Cell(sub["CELLTYPE"][1].strip('"'), " ".join(sub["INSTANCE"][1:]),
                              tuple(entries)))
        elif key in ("VOLTAGE", "PROCESS", "TEMPERATURE"):
            # min::max -> max:max:max (Icarus refuses a triple without typ)
            raw = item[1].strip('"')
            v = raw.split(":")[-1] or raw.split(":")[0]
            val = f"{v}:{v}:{v}"
            header.append((key, f'"{val}"' if item[1].startswith('"') else val))
        else:
            fields[key] = item[1:]
    return Sdf(design=fields["DESIGN"][0].strip('"'), divider=fields.get("DIVIDER", ["/"])[0],
               timescale=" ".join(fields.get("TIMESCALE", ["1ns"])), header=tuple(header),
               cells=tuple(cells))


# --- writing ------------------------------------------------------------------------------

def render(sdf: Sdf) -> str:
    return _ENV.get_template("design.sdf.j2").render(
        design=sdf.design, divider=sdf.divider, timescale=sdf.timescale, header=sdf.header,
        cells=sdf.cells)


def _holds(cond: str, values: dict[str, int]) -> bool | None:
    """Truth of an SDF condition (& | ~ ! and parentheses over pin names) under constant
    inputs; None if it names a pin that is not constant."""
    names = set(re.findall(r"[A-Za-z_]\w*", cond))
    if not names <= set(values):
        return None
    expr = cond.replace("~", " not ").replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(expr, {"__builtins__": {}}, dict(values)))  # noqa: S307 - our own pin names


def resolve_conditions(sdf: Sdf, constants: dict[str, dict[str, int]]) -> Sdf:
    """Per instance with constant side inputs: for each pin pair with a COND entry that holds,
    that entry alone, unconditional. Pairs without one keep their unconditional entry."""
    cells = []
    for cell in sdf.cells:
        const = constants.get(cell.instance)
        if const is None:
            cells.append(replace(cell, entries=tuple(e for e in cell.entries if not e.cond)))
            continue
        held = {(e.src, e.dst): e for e in cell.entries if e.cond and _holds(e.cond, const)}
        entries = []
        for e in cell.entries:
            if e.cond:
                continue
            entries.append(replace(held.pop((e.src, e.dst)), cond=None) if (e.src, e.dst) in held else e)
        entries += [replace(e, cond=None) for e in held.values()]   # non-unate: COND only
        cells.append(replace(cell, entries=tuple(entries)))
    return replace(sdf, cells=tuple(cells))


# --- through OpenSTA ----------------------------------------------------------------------

def write_sdf(liberty: list[Path], verilog: Path, top: str, out: Path,
              sdc: Path | None = None) -> Sdf:
    """OpenSTA's delays for the netlist, written as our single-view SDF at `out`."""
    raw = out.with_suffix(".sta.sdf")
    tools.sta("write_sdf.tcl", dict(LV_LIBERTY=" ".join(map(str, liberty)), LV_VERILOG=str(verilog),
                                    LV_TOP=top, LV_SDC=str(sdc or ""), LV_SDF=str(raw)))
    sdf = parse(raw.read_text())
    raw.unlink()
    write_atomic(out, render(sdf))
    return sdf


@dataclass
class Annotation:
    total: int
    annotated: int
    log: str


_ANNOTATED = re.compile(r"^\s*(cell arcs|internal net arcs)\s+(\d+)\s+(\d+)\s+(\d+)", re.M)


def check_sdf(liberty: list[Path], verilog: Path, top: str, sdf_path: Path) -> Annotation:
    """OpenSTA reads the SDF back (any Warning is an error) and counts annotated cell arcs."""
    log = tools.sta("check_sdf.tcl", dict(LV_LIBERTY=" ".join(map(str, liberty)),
                                          LV_VERILOG=str(verilog), LV_TOP=top,
                                          LV_SDF=str(sdf_path)))
    rows = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in _ANNOTATED.finditer(log)}
    if "cell arcs" not in rows:
        raise tools.ToolError(f"report_annotated_delay printed no cell arcs for {sdf_path}:\n{log}")
    total, done = rows["cell arcs"]
    return Annotation(total, done, log)
