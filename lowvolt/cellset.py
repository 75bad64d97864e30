"""The kit's cell set, read at run time from the shipped Liberty and LEF (never listed in code):
every cell of each family's NLDM library, told combinational, sequential or physical-only, and
selected by name, family or glob (`--cells all`, `--cells AO`, `--cells 'AOI*'`)."""
from __future__ import annotations

import fnmatch
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .kit import Kit, KitError, cell_name, read_text, vt_name

# Groups and attributes that make a Liberty cell sequential: a register or latch, a state
# table, an integrated clock gate, or a clock pin.
_SEQUENTIAL = re.compile(r"^\s*(?:ff|ff_bank|latch|latch_bank|statetable)\s*\(|"
                         r"^\s*clock_gating_integrated_cell\s*:|^\s*clock\s*:\s*true\b", re.M)
# LEF classes of cells that carry no logic: fillers and decaps (SPACER), taps (WELLTAP), the
# row ends.
PHYSICAL_CLASSES = ("SPACER", "WELLTAP", "ENDCAP", "ANTENNACELL")
# The process whose shipped files name the set: every process ships the same cells.
SET_PROCESS = "TT"


@dataclass(frozen=True)
class KitCell:
    name: str            # base name, e.g. AOI21xp5
    family: str          # the shipped library's family (AO, OA, INVBUF, SIMPLE, SEQ, ...) or the LEF class
    kind: str            # combinational, sequential or physical


def _family_libs(kit: Kit, flavour: str) -> dict[str, Path]:
    """Family -> its shipped NLDM file for this flavour (the oldest dated release, as
    Kit.shipped_libs takes, so that all families come from one characterisation run)."""
    vt = vt_name(flavour)
    out: dict[str, Path] = {}
    pat = re.compile(rf"asap7sc7p5t_(\w+?)_{vt}_{SET_PROCESS}_nldm_\w+\.lib(?:\.gz)?$")
    for p in sorted(kit.nldm_dir.iterdir()):
        m = pat.match(p.name)
        if m and m.group(1) not in out:
            out[m.group(1)] = p
    if not out:
        raise KitError(f"no shipped {vt} {SET_PROCESS} NLDM library in {kit.nldm_dir}")
    return out


def _cells_of(path: Path, suffix: str) -> dict[str, bool]:
    """Base cell name -> sequential, for every cell group of one Liberty file."""
    text = read_text(path)
    starts = [m for m in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M)]
    out = {}
    for m, nxt in zip(starts, starts[1:] + [None]):
        full = m.group(1)
        if not full.endswith(suffix):
            continue
        body = text[m.end():nxt.start() if nxt else len(text)]
        out[full[:-len(suffix)]] = bool(_SEQUENTIAL.search(body))
    return out


def _lef_classes(path: Path, suffix: str) -> dict[str, str]:
    text = read_text(path)
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.M | re.S):
        if not m.group(1).endswith(suffix):
            continue
        c = re.search(r"^\s*CLASS\s+([^;]+);", m.group(2), re.M)
        out[m.group(1)[:-len(suffix)]] = " ".join(c.group(1).split()) if c else ""
    return out


@lru_cache(maxsize=None)
def kit_cells(kit: Kit, flavour: str = "R") -> tuple[KitCell, ...]:
    """Every cell of the kit in one flavour, in the shipped libraries' order, then the
    physical-only macros of the LEF that no Liberty holds."""
    suffix = cell_name("", flavour)
    cells: dict[str, KitCell] = {}
    for family, path in _family_libs(kit, flavour).items():
        for name, seq in _cells_of(path, suffix).items():
            cells.setdefault(name, KitCell(name, family, "sequential" if seq else "combinational"))
    for name, cls in _lef_classes(kit.lef(flavour), suffix).items():
        words = cls.split()
        if name not in cells and len(words) > 1 and words[1] in PHYSICAL_CLASSES:
            cells[name] = KitCell(name, cls, "physical")
    return tuple(cells.values())


def select(kit: Kit, specs: list[str], flavour: str = "R") -> list[str]:
    """The combinational cells named by specs: `all`, a family (AO, OA, INVBUF, SIMPLE), a
    glob ('AOI*') or a cell name; each cell once, in the order named. A sequential or
    physical-only cell named (by name or glob), a family of only such cells, or a spec that
    matches nothing, is an error naming it."""
    known = kit_cells(kit, flavour)
    by_name = {c.name: c for c in known}
    families = sorted({c.family for c in known if c.kind != "physical"})
    out: list[str] = []
    refused: list[str] = []
    for spec in specs:
        if spec == "all":
            hits = [c for c in known if c.kind == "combinational"]
        elif spec in families:
            hits = [c for c in known if c.family == spec and c.kind == "combinational"]
            if not hits:
                refused.append(f"family {spec} holds only sequential cells, which are not "
                               "characterised yet (their issues are open)")
                continue
        else:
            hits = [by_name[n] for n in fnmatch.filter(by_name, spec)]
            if not hits:
                raise KitError(f"unknown cell {spec!r}: no cell of the kit's {vt_name(flavour)} libraries "
                               f"or LEF has that name (families: all, {', '.join(families)}; "
                               "or a glob such as 'AOI2*')")
            glob = spec != hits[0].name
            for c in hits:
                if c.kind == "sequential" and not glob:
                    refused.append(f"{c.name} is a sequential cell ({c.family} library): not "
                                   "characterised yet (its issue is open)")
                elif c.kind == "physical" and not glob:
                    refused.append(f"{c.name} is a physical-only cell (LEF CLASS {c.family}: a "
                                   "filler, decap or tap, no logic): not a cell to characterise")
            if glob:
                hits = [c for c in hits if c.kind == "combinational"]
                if not hits:
                    refused.append(f"{spec!r} matches only sequential or physical-only cells")
                    continue
        out.extend(c.name for c in hits if c.kind == "combinational" and c.name not in out)
    if refused:
        raise KitError("; ".join(refused))
    if not out:
        raise KitError("no cells named")
    return out
