"""Where the ASAP7 kit's files lie. Read in place; nothing is copied into the repo."""
from __future__ import annotations

import gzip
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


class KitError(RuntimeError):
    """The kit, or a file expected in it, is missing or does not hold what was asked."""


# Flavour suffix of the cell name -> Liberty VT name and BSIM-CMG model suffix.
FLAVOURS = {"R": ("RVT", "rvt"), "L": ("LVT", "lvt"), "SL": ("SLVT", "slvt")}
PROCESSES = ("TT", "FF", "SS")
# Families of the shipped NLDM libraries in which the cells of this project live.
LIB_FAMILIES = ("INVBUF", "SIMPLE", "AO", "OA")


def check_flavour(flavour: str) -> str:
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour!r}: expected one of {', '.join(FLAVOURS)}")
    return flavour


def vt_name(flavour: str) -> str:
    return FLAVOURS[check_flavour(flavour)][0]


def cell_name(cell: str, flavour: str) -> str:
    return f"{cell}_ASAP7_75t_{check_flavour(flavour)}"


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    flow_home: Path

    @property
    def asap7(self) -> Path:
        return self.pdk_root / "asap7"

    @property
    def osdi(self) -> Path:
        return self._need(self.asap7 / "models" / "osdi" / "bsimcmg.osdi")

    def model_card(self, process: str) -> Path:
        if process not in PROCESSES:
            raise KitError(f"unknown process corner {process!r}: expected one of {', '.join(PROCESSES)}")
        return self._need(self.asap7 / "models" / "ngspice" / f"7nm_{process}.pm")

    def netlist(self, flavour: str, kind: str) -> Path:
        ext = {"pex": "sp", "cdl": "cdl"}.get(kind)
        if ext is None:
            raise KitError(f"unknown netlist kind {kind!r}: expected pex or cdl")
        return self._need(self.asap7 / "netlist" / f"asap7sc7p5t_28_{check_flavour(flavour)}.{ext}")

    def lef(self, flavour: str) -> Path:
        lefdir = self._need(self.flow_home / "platforms" / "asap7" / "lef")
        hits = sorted(lefdir.glob(f"asap7sc7p5t_28_{check_flavour(flavour)}_1x_*.lef"))
        if not hits:
            raise KitError(f"no cell LEF for flavour {flavour} in {lefdir}")
        return hits[0]

    @property
    def nldm_dir(self) -> Path:
        return self._need(self.flow_home / "platforms" / "asap7" / "lib" / "NLDM")

    def shipped_libs(self, flavour: str, process: str) -> list[Path]:
        """The shipped NLDM files of one flavour and process, one per family.

        Where a family has two dated releases (SIMPLE RVT FF), the older is taken so that
        all families of a corner come from the same characterisation run.
        """
        vt = vt_name(flavour)
        if process not in PROCESSES:
            raise KitError(f"unknown process corner {process!r}: expected one of {', '.join(PROCESSES)}")
        out = []
        for fam in LIB_FAMILIES:
            hits = sorted(self.nldm_dir.glob(f"asap7sc7p5t_{fam}_{vt}_{process}_nldm_*.lib*"))
            if not hits:
                raise KitError(f"no shipped {fam} library for {vt} {process} in {self.nldm_dir}")
            out.append(hits[0])
        return out

    def shipped_lib_for(self, cell: str, flavour: str, process: str) -> Path:
        full = cell_name(cell, flavour)
        for path in self.shipped_libs(flavour, process):
            if full in _cell_names(path):
                return path
        raise KitError(f"cell {full} is in none of the shipped {vt_name(flavour)} {process} libraries")

    def _need(self, p: Path) -> Path:
        if not p.exists():
            raise KitError(f"kit file missing: {p} (check $PDK_ROOT and $FLOW_HOME)")
        return p


@lru_cache(maxsize=None)
def read_text(path: Path) -> str:
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as f:
            return f.read()
    return path.read_text()


@lru_cache(maxsize=None)
def _cell_names(path: Path) -> frozenset[str]:
    return frozenset(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", read_text(path), re.M))


def find_kit() -> Kit:
    pdk = os.environ.get("PDK_ROOT")
    flow = os.environ.get("FLOW_HOME")
    if not pdk:
        raise KitError("PDK_ROOT is not set: it must point at the folder holding asap7/")
    if not flow:
        raise KitError("FLOW_HOME is not set: it must point at OpenROAD-flow-scripts' flow/ folder")
    kit = Kit(Path(pdk), Path(flow))
    if not kit.asap7.is_dir():
        raise KitError(f"ASAP7 kit not found: {kit.asap7} does not exist")
    if not (kit.flow_home / "platforms" / "asap7").is_dir():
        raise KitError(f"ASAP7 platform not found under FLOW_HOME: {kit.flow_home / 'platforms' / 'asap7'}")
    return kit
