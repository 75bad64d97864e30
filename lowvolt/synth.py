"""Yosys: a small design mapped onto our merged Liberty with `abc -liberty`, full adders by
extract_fa and our own techmap onto FAx1."""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

import jinja2

from . import tools
from .files import write_atomic

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("lowvolt", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)

FA_MAP = tools.YOSYS / "fa_map.v"
_INSTANCE = re.compile(r"^\s*(\w+_ASAP7_75t_\w+)\s+\S+\s*\(", re.M)


def cell_counts(mapped: Path) -> Counter:
    return Counter(_INSTANCE.findall(mapped.read_text()))


def map_design(liberty: list[Path], design: Path, top: str, out: Path,
               full_adders: list[str] = ()) -> Counter:
    """Write the mapped netlist to `out` and return its cell counts. The FAx1 of the
    libraries' flavour is used for the extracted full adders."""
    from .liberty import read
    cells = [c for lib in liberty for c in read(lib).cells]
    names = {c.name for c in cells}
    # ABC (yosys 0.69) fails with "Could not match both phases" without a two-input gate and
    # crashes (status B) without a buffer: say so instead.
    if not any(len(c.inputs) == 2 and len(c.outputs) == 1 for c in cells):
        raise tools.ToolError(f"{', '.join(map(str, liberty))}: no two-input gate for ABC")
    if not any(len(c.inputs) == 1 and c.functions.get(c.outputs[0]) == c.inputs[0] for c in cells):
        raise tools.ToolError(f"{', '.join(map(str, liberty))}: no buffer cell; ABC crashes without one")
    fa = sorted(n for n in names if n.startswith("FAx1_"))
    if full_adders and len(fa) != 1:
        raise tools.ToolError(f"full adders asked for, but the libraries hold FAx1 cells {fa}")
    script = _ENV.get_template("map.ys.j2").render(
        design=design, liberty=[str(p) for p in liberty], top=top,
        full_adders=list(full_adders), fa_cell=fa[0] if fa else "", fa_map=FA_MAP, out=out)
    script_path = out.with_suffix(".ys")
    write_atomic(script_path, script)
    out.parent.mkdir(parents=True, exist_ok=True)
    log = tools.yosys(f"script {script_path}", f"yosys {script_path}")
    write_atomic(out.with_suffix(".yosys.log"), log)
    counts = cell_counts(out)
    stray = re.findall(r"^\s*(\\\$\S+)", out.read_text(), re.M)
    if stray:
        raise tools.ToolError(f"yosys {script_path}: unmapped cells left: {sorted(set(stray))}")
    if not counts:
        raise tools.ToolError(f"yosys {script_path}: the mapped netlist holds no library cells")
    return counts
