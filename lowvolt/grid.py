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

    @property
    def note(self) -> str:
        f, s = self.fastest, self.slowest
        return (f"index_1 chosen by lowvolt from measurement at this corner: {len(self.index_1)} "
                f"points spaced as the kit's, from the fastest output transition of the "
                f"library's cells ({f.transition:.4g}, {f.cell} {f.arc} {f.table} at "
                f"{f.load:g}) to the slowest ({s.transition:.4g}, {s.cell} {s.arc} {s.table} "
                f"at {s.load:g}), input slew {self.calibration_slew:.4g}; index_2: the kit "
                f"cell's own loads; both then refined per cell where a midpoint missed linear "
                f"interpolation by more than {REFINE_TOL:.1%} (see each cell's comment)")


def round_sig(x: float, digits: int = 3) -> float:
    return float(f"{x:.{digits}g}")


# Where interpolation needs points: below the kit's supply the delay bends harder with input
# slew (the pull-up and pull-down currents follow the input exponentially while it ramps) and,
# at slow inputs, with load (the delay crosses zero as the load grows). With the kit's 7
# points NAND3xp33 C->Y cell_rise at SS_150mV_100C interpolated 7.6 % off a direct run between
# grid points, INVx2 A->Y cell_rise 17 % between load points, and NAND3xp33_SL C->Y cell_fall
# 16.6 % at TT_500mV_25C. So after the grid is measured every interval of each axis is tested
# at its log midpoint, against the linear interpolation OpenSTA does between its ends; where
# any table of any arc of the cell misses by more than REFINE_TOL, the midpoint joins the
# cell's grid (it has been measured), and its two half-intervals are tested in the next pass.
# REFINE_TOL is half the 5 % off-grid bound, one half per axis of a bilinear lookup.
#
# A delay is judged against max(|delay|, its step-input delay): with a slow input and a small
# load the output switches around the input's 50 % point and the delay crosses zero, where a
# relative error grows without bound however fine the grid (tried: three passes on SL at
# TT_500mV_25C added up to 11 slews per cell, all crowding the zero crossing, for 7x the
# decks). The step-input delay -- the same arc and load at the grid's fastest slew -- is the
# delay's own scale, and the scale timing engineers read a zero-crossing error on. Transitions
# do not cross zero and are judged relatively.
REFINE_TOL = 0.025
# One pass: a second one on SL at TT_500mV_25C probed 829 more decks (after 741) to move
# misses of 2.5-4 % that a bilinear lookup mostly halves anyway.
REFINE_PASSES = 1


def midpoint(a: float, b: float) -> float:
    return round_sig(math.sqrt(a * b), 4)


def untested(axis, tested: set[tuple[float, float]]) -> list[tuple[float, float, float]]:
    """(low end, high end, midpoint) of every interval of the axis not yet tested."""
    out = []
    for a, b in zip(axis, axis[1:]):
        a, b = float(a), float(b)
        m = midpoint(a, b)
        if (a, b) not in tested and a < m < b:
            out.append((a, b, m))
    return out


def interpolation_error(a: float, b: float, m: float, at_a, at_b, at_m, scale=0.0) -> float:
    """Worst error of linear interpolation between the values at a and b against the values
    measured at m (arrays of like shape), relative to max(|value at m|, scale)."""
    at_a, at_b, at_m = (np.asarray(x, dtype=float) for x in (at_a, at_b, at_m))
    lin = at_a + (at_b - at_a) * (m - a) / (b - a)
    ref = np.maximum(np.abs(at_m), np.broadcast_to(np.asarray(scale, dtype=float), at_m.shape))
    with np.errstate(divide="ignore", invalid="ignore"):
        err = np.abs(lin - at_m) / ref
    err[~np.isfinite(err)] = np.inf
    return float(np.max(err)) if err.size else 0.0


def scaled_grid(kit_grid, lo: float, hi: float) -> tuple[float, ...]:
    """The kit's grid mapped onto [lo, hi] in log space, keeping its relative spacing; three
    significant figures so the numbers read as a library engineer writes them."""
    g = np.log(np.asarray(kit_grid, dtype=float))
    frac = (g - g[0]) / (g[-1] - g[0])
    out = tuple(round_sig(math.exp(math.log(lo) + f * (math.log(hi) - math.log(lo)))) for f in frac)
    if len(set(out)) != len(out) or not lo < hi:
        raise ValueError(f"slew grid collapses: transitions span {lo:.4g} to {hi:.4g}")
    return out


def extremes(at_smallest: list[Extreme], at_largest: list[Extreme]) -> tuple[Extreme, Extreme]:
    """The fastest transition at each cell's smallest load and the slowest at its largest."""
    return (min(at_smallest, key=lambda e: e.transition),
            max(at_largest, key=lambda e: e.transition))
