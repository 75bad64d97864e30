"""Verilog simulation models of characterised cells: the Liberty function as a continuous
assignment and one specify path per timing arc, conditional where the arc has `when`, so that
an SDF written for the same Liberty (IOPATH and COND IOPATH) annotates every path."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .characterize import CellModel
from .files import write_atomic

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)


def expression(liberty_expr: str) -> str:
    """A Liberty boolean (! * + and juxtaposition-free, as we write it) in Verilog operators."""
    if re.search(r"[\^&|'~]", liberty_expr):
        raise ValueError(f"unsupported Liberty expression {liberty_expr!r}")
    return liberty_expr.replace("!", "~").replace("*", "&").replace("+", "|")


@dataclass(frozen=True)
class SpecifyPath:
    related_pin: str
    pin: str
    cond: str | None   # Verilog condition, None for an unconditional path


def specify_paths(cell: CellModel) -> list[SpecifyPath]:
    """One path per timing group. Duplicates collapse: a pin pair's default group and its
    state groups stay distinct because the state groups carry a condition."""
    out: list[SpecifyPath] = []
    for t in cell.timing:
        p = SpecifyPath(t.related_pin, t.pin, expression(t.when) if t.when else None)
        if p not in out:
            out.append(p)
    return out


def render_cell(cell: CellModel, source: str) -> str:
    return _ENV.get_template("cell_model.v.j2").render(
        name=cell.name, source=source, outputs=cell.outputs, inputs=cell.inputs,
        ports=[*cell.outputs, *cell.inputs],
        functions=[(o, expression(cell.functions[o])) for o in cell.outputs],
        paths=specify_paths(cell))


def write_models(libs: list[Path], out: Path) -> list[Path]:
    """One <CELL>.v per cell of the given Liberty files (each cell once)."""
    from .liberty import read
    written: list[Path] = []
    for lib in libs:
        for cell in read(lib).cells:
            path = out / f"{cell.name}.v"
            if path in written:
                continue
            write_atomic(path, render_cell(cell, Path(lib).name))
            written.append(path)
    return written
