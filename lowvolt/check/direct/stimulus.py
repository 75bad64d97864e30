"""The input edge of a reference deck, from what the Liberty under test says its tables hold.

A Liberty that carries normalized_driver_waveform tables says: at input_net_transition
index_1[i], the input has done index_2[j] of its swing (the project's waveforms are the share
of the swing done, for a rise and for a fall alike) values[i][j] time units after the edge's
start. Between and beyond the index_1 rows the table is read as a timer reads any table:
linearly in index_1, extrapolated from the end rows; a one-row table scales with the slew.
A Liberty that names none holds its tables for linear ramps (Liberty's default), whose time
between the slew thresholds is the index slew times slew_derate_from_library.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class StimulusError(ValueError):
    pass


@dataclass(frozen=True)
class WaveTable:
    """One normalized_driver_waveform group as written (library time units)."""
    name: str
    index_1: tuple[float, ...]     # input_net_transition
    index_2: tuple[float, ...]     # share of the swing done
    values: tuple[tuple[float, ...], ...]

    def times(self, slew: float) -> np.ndarray:
        """Library time units from the edge's start at each index_2 level, for this slew."""
        i1 = np.array(self.index_1, dtype=float)
        v = np.array(self.values, dtype=float)
        if len(i1) == 1:
            return v[0] * slew / i1[0]
        k = int(np.clip(np.searchsorted(i1, slew) - 1, 0, len(i1) - 2))
        f = (slew - i1[k]) / (i1[k + 1] - i1[k])
        return v[k] + f * (v[k + 1] - v[k])


@dataclass(frozen=True)
class Ramp:
    """A linear ramp: its slew thresholds (share of the swing) and the library's derate."""
    lower: float
    upper: float
    derate: float


@dataclass(frozen=True)
class Edge:
    times: tuple[float, ...]    # s from the edge's start
    shares: tuple[float, ...]   # of the swing done, 0 ... 1

    @property
    def duration(self) -> float:
        return self.times[-1]

    def when(self, share: float) -> float:
        """s from the edge's start at which it has done `share` of its swing (the source is
        linear between its points, so this is exact)."""
        return float(np.interp(share, self.shares, self.times))

    def points(self, t0: float, v_from: float, v_to: float, per_swing: int = 1) -> list[tuple[float, float]]:
        """The edge from t0 as PWL points, each segment cut into collinear pieces that move the
        input by at most 1/per_swing of its swing: ngspice puts a time point on every PWL
        corner, so the edge is resolved however coarse the run's step cap is after it."""
        out = [(t0, v_from)]
        for (ta, xa), (tb, xb) in zip(zip(self.times, self.shares), zip(self.times[1:], self.shares[1:])):
            n = max(1, math.ceil((xb - xa) * per_swing - 1e-9))
            for i in range(1, n + 1):
                f = i / n
                t, x = ta + f * (tb - ta), xa + f * (xb - xa)
                out.append((t0 + t, v_from + x * (v_to - v_from)))
        return out


def held(t_end: float, level: float, gap: float, cap: float) -> list[tuple[float, float]]:
    """PWL corners on the level an edge ended at t_end holds: the first a gap after the edge,
    each later gap doubled, until a gap reaches the run's step cap. Each corner is a time point
    ngspice must hit, and it steps up from small after it: the stages inside the cell that
    switch just after the input does are then resolved whatever the cap (BUFx8_R at
    TT_700mV_25C, 5 ps, 368.6 fF: rise energy 1.811 fJ with the cap alone against 1.584 fJ
    converged at a 1 ps cap)."""
    if not gap > 0:
        raise StimulusError(f"held corners need a positive first gap, got {gap}")
    out, t = [], t_end
    while gap < cap:
        t += gap
        out.append((t, level))
        gap *= 2
    return out


def edge(shape: WaveTable | Ramp, slew: float, time_scale: float) -> Edge:
    """The input edge at index_1 slew `slew` (library units) in seconds."""
    if not slew > 0:
        raise StimulusError(f"input slew must be positive, got {slew}")
    if isinstance(shape, Ramp):
        if not 0 <= shape.lower < shape.upper <= 1 or not shape.derate > 0:
            raise StimulusError(f"slew thresholds {shape.lower}..{shape.upper}, derate {shape.derate}")
        full = slew * shape.derate / (shape.upper - shape.lower) * time_scale
        return Edge((0.0, full), (0.0, 1.0))
    t = shape.times(slew) * time_scale
    x = np.array(shape.index_2, dtype=float)
    if len(t) != len(x) or len(x) < 2:
        raise StimulusError(f"driver waveform {shape.name}: {len(x)} levels, {len(t)} times")
    if x[0] != 0.0 or x[-1] != 1.0 or np.any(np.diff(x) <= 0):
        raise StimulusError(f"driver waveform {shape.name}: levels must rise from 0 to 1, got {list(x)}")
    if abs(t[0]) > 1e-9 * abs(t[-1]) or np.any(np.diff(t) <= 0):
        raise StimulusError(f"driver waveform {shape.name} at slew {slew}: times must start at 0 "
                            f"and increase, got {list(t)}")
    return Edge(tuple(float(v) for v in t - t[0]), tuple(float(v) for v in x))
