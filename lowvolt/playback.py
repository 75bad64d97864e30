"""Icarus playback of the timing path: the cell models and the path netlist simulated with
its SDF annotated; every net's edge time against OpenSTA's arrival at that pin."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import sdf as sdfmod
from . import tools
from .files import write_atomic
from .path import TOP, PathSpec, StaResult, _ENV


@dataclass
class Edge:
    pin: str
    rise: bool
    icarus: float     # ps after the input edge
    sta: float        # OpenSTA arrival, ps

    @property
    def mismatch(self) -> float:
        return self.icarus - self.sta


_EDGE = re.compile(r"^edge (\S+) ([01xz]) ([-0-9.]+)$", re.M)


def play(spec: PathSpec, sta: StaResult, models: list[Path], work: Path) -> list[Edge]:
    if spec.header.time_unit.strip('"') != "1ps":
        raise tools.ToolError(f"playback assumes a 1ps library time unit, not {spec.header.time_unit}")
    design = sdfmod.parse(sta.sdf.read_text())
    constants = {spec.instance_name(k): side for k, side in enumerate(spec.sides)}
    icarus_sdf = work / "path.icarus.sdf"
    write_atomic(icarus_sdf, sdfmod.render(sdfmod.resolve_conditions(design, constants)))
    gap = max(1000, int(10 * max(sta.arrival.values())))
    tb = work / "path_tb.v"
    write_atomic(tb, _ENV.get_template("path_tb.v.j2").render(
        title=spec.title, top=TOP, nets=spec.nets, side_ports=spec.side_ports(),
        sdf=icarus_sdf.resolve(), gap=gap))
    log = tools.icarus([tb, sta.netlist, *models], f"{TOP}_tb", work, f"path {spec.corner.name}")
    if re.search(r"SDF (ERROR|WARNING)|Error", log):
        raise tools.ToolError(f"Icarus on {icarus_sdf}:\n{log[-2000:]}")
    seen = [(m.group(1), m.group(2), float(m.group(3))) for m in _EDGE.finditer(log)]
    t_in = {v == "1": t for net, v, t in seen if net == "in"}
    edges = []
    for k, stage in enumerate(spec.stages):
        net = spec.nets[k + 1]
        pin = f"{spec.instance_name(k)}/{stage.output}"
        for in_rise in (True, False):
            rise = spec.out_rises(in_rise)[k + 1]
            after = [t for n, v, t in seen if n == net and v == ("1" if rise else "0")
                     and t >= t_in[in_rise] and t < t_in[in_rise] + gap]
            if len(after) != 1:
                raise tools.ToolError(f"Icarus: net {net} has {len(after)} "
                                      f"{'rising' if rise else 'falling'} edges after the input "
                                      f"{'rise' if in_rise else 'fall'}:\n{log[-2000:]}")
            edges.append(Edge(pin, rise, after[0] - t_in[in_rise], sta.arrival[(pin, rise)]))
    return edges
