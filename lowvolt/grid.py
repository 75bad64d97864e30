"""Index grids at a corner. At the kit's corners a cell keeps the shipped cell's own grids.
Below them the kit's input-slew axis (5-320 ps) is meaningless -- at 150 mV every edge is
nanoseconds -- so index_1 is re-chosen per library (flavour x corner) from measurement: it spans
the output transitions the library's own cells produce there, from the fastest cell at its
smallest load to the slowest at its largest, with the kit's number of points and spacing.
The load axis (index_2) keeps each cell's kit capacitances."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

SHIPPED_NOTE = "index_1 and index_2: the shipped cell's own grids"


@dataclass(frozen=True)
class Extreme:
    transition: float   # library time unit
    cell: str
    arc: str
    table: str
    load: float         # library capacitance unit


@dataclass(frozen=True)
class SlewGrid:
    index_1: tuple[float, ...]
    fastest: Extreme
    slowest: Extreme
    calibration_slew: float
    subdivide: int = 1

    @property
    def extra(self) -> str:
        return (f" with {self.subdivide - 1} point(s) added between each pair (subthreshold: "
                f"interpolation needs them)" if self.subdivide > 1 else "")

    @property
    def note(self) -> str:
        f, s = self.fastest, self.slowest
        return (f"index_1 chosen by lowvolt from measurement at this corner: {len(self.index_1)} "
                f"points spaced as the kit's{self.extra}, from the fastest output transition of the "
                f"library's cells ({f.transition:.4g}, {f.cell} {f.arc} {f.table} at "
                f"{f.load:g}) to the slowest ({s.transition:.4g}, {s.cell} {s.arc} {s.table} "
                f"at {s.load:g}), input slew {self.calibration_slew:.4g}; index_2: the kit "
                f"cell's own loads{self.extra}")


def round_sig(x: float, digits: int = 3) -> float:
    return float(f"{x:.{digits}g}")


# Below every flavour's threshold the delay bends harder with input slew (the pull-up and
# pull-down currents follow the input exponentially while it ramps): with the kit's 7 points
# NAND3xp33 C->Y cell_rise at SS_150mV_100C interpolated 7.6 % off a direct run between grid
# points, and INVx2 A->Y cell_rise 17 % between load points (at slow inputs the delay crosses
# zero as the load grows). There a midpoint (in log space) is added between each pair of the
# kit's points, on both axes; the kit's loads are all kept.
SUBTHRESHOLD_SUPPLY = 0.2   # V


def subdivisions(vdd: float) -> int:
    return 2 if vdd <= SUBTHRESHOLD_SUPPLY else 1


def scaled_grid(kit_grid, lo: float, hi: float, subdivide: int = 1) -> tuple[float, ...]:
    """The kit's grid mapped onto [lo, hi] in log space, keeping its relative spacing, each
    interval split into `subdivide` equal log steps; three significant figures so the numbers
    read as a library engineer writes them."""
    g = np.log(np.asarray(kit_grid, dtype=float))
    frac = (g - g[0]) / (g[-1] - g[0])
    frac = np.concatenate([np.linspace(a, b, subdivide, endpoint=False) for a, b in zip(frac, frac[1:])]
                          + [frac[-1:]])
    out = tuple(round_sig(math.exp(math.log(lo) + f * (math.log(hi) - math.log(lo)))) for f in frac)
    if len(set(out)) != len(out) or not lo < hi:
        raise ValueError(f"slew grid collapses: transitions span {lo:.4g} to {hi:.4g}")
    return out


def refine_loads(kit_loads, subdivide: int) -> tuple[float, ...]:
    """The kit cell's loads, every one kept, with log-spaced points added between them."""
    kit = [float(c) for c in kit_loads]
    out = []
    for a, b in zip(kit, kit[1:]):
        out += [a] + [round_sig(a * (b / a) ** (k / subdivide), 4) for k in range(1, subdivide)]
    return tuple(out + kit[-1:])


def extremes(at_smallest: list[Extreme], at_largest: list[Extreme]) -> tuple[Extreme, Extreme]:
    """The fastest transition at each cell's smallest load and the slowest at its largest."""
    return (min(at_smallest, key=lambda e: e.transition),
            max(at_largest, key=lambda e: e.transition))
