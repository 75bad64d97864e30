"""Operating corners: process (model card), supply and temperature, and their Liberty names."""
from __future__ import annotations

import re
from dataclasses import dataclass

from . import spec
from .kit import PROCESSES, Kit, KitError
from .reference import header_for


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float          # V
    temperature: float  # degC

    @property
    def name(self) -> str:
        return f"{self.process}_{round(self.vdd * 1000)}mV_{_num(self.temperature)}C"

    @property
    def operating_conditions(self) -> str:
        return spec.operating_conditions(f"{self.vdd:g}".replace(".", "P"), _num(self.temperature))

    def library_name(self, vt: str) -> str:
        return spec.library_name(vt, self.name)


def _num(x: float) -> str:
    return str(int(x)) if float(x).is_integer() else f"{x:g}".replace(".", "p")


_NAME = re.compile(r"(TT|FF|SS)_(\d+)mV_(-?\d+)C")


def parse_corner(name: str) -> Corner:
    m = _NAME.fullmatch(name)
    if not m:
        raise KitError(f"unknown corner {name!r}: expected <TT|FF|SS>_<mV>mV_<degC>C, e.g. TT_700mV_25C")
    return Corner(m.group(1), int(m.group(2)) / 1000.0, float(m.group(3)))


def kit_corners(kit: Kit, flavour: str = "R") -> list[Corner]:
    """The kit's own corners, with voltage and temperature read from the shipped headers."""
    out = []
    for process in PROCESSES:
        h = header_for(kit, flavour, process)
        out.append(Corner(process, h.nom_voltage, h.nom_temperature))
    return out


def low_corners(kit: Kit) -> list[Corner]:
    """Supplies the kit lacks (spec.toml), at each process corner's own temperature: two
    reduced supplies and one below every flavour's constant-current threshold (SLVT's is the
    lowest, ~155-180 mV)."""
    return [Corner(c.process, v, c.temperature) for c in kit_corners(kit) for v in spec.low_supplies()]


def all_corners(kit: Kit) -> list[Corner]:
    """Per process: the kit's supply, then the reduced ones, highest first."""
    return sorted(kit_corners(kit) + low_corners(kit),
                  key=lambda c: (PROCESSES.index(c.process), -c.vdd))


def is_kit_corner(kit: Kit, corner: Corner) -> bool:
    return corner in kit_corners(kit)


def resolve(kit: Kit, name: str) -> Corner:
    """A corner the kit ships or one of its low-supply companions; others are refused."""
    corner = parse_corner(name)
    known = {c.name: c for c in all_corners(kit)}
    if corner.name not in known:
        same = [c.name for c in known.values() if c.process == corner.process]
        raise KitError(f"unknown corner {name!r}: the {corner.process} corners are "
                       f"{', '.join(same)}; known corners: {', '.join(known)}")
    return known[corner.name]
