"""Cell area from the kit's LEF (SIZE w BY h), in the LEF's own micron units."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .kit import KitError


@lru_cache(maxsize=None)
def _sizes(path: Path) -> dict[str, float]:
    text = path.read_text()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.M | re.S):
        s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2), re.M)
        if s:
            out[m.group(1)] = float(s.group(1)) * float(s.group(2))
    return out


def area(path: Path, macro: str) -> float:
    sizes = _sizes(path)
    if macro not in sizes:
        raise KitError(f"{path.name}: no MACRO {macro} with a SIZE")
    return round(sizes[macro], 6)
