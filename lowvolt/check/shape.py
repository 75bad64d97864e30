"""Every table value judged by the table's own shape, with no simulation: the reference's
decks sample a table at nine grid points and a few off-grid ones, so one wrong value among
the other forty can pass them. Here each value is set against what its two neighbours along
each axis predict (linear in the index value; at an axis' ends, extrapolated from the two
nearest), and delays and transitions must rise with load.

The departure of a value v from its prediction p is |v - p| over a scale of the same three
points: for cell_rise, cell_fall, rise_transition, fall_transition and rise_power the largest
|value| of them; for fall_power the largest cycle energy |rise_power| + |fall_power| of the
group at them (an output fall's energy is near zero, and changes sign, where the Miller charge
comes back: it has no scale of its own; measured on SL at TT_700mV_25C, its own scale caught
one fall_power value x0.5 at 191 of 2793 points, the cycle energy at 1033). Two bounds per table kind (lowvolt/spec.toml,
[shape], each with the largest departure measured on pristine tables): one for each axis
alone, and a tighter one for the smaller of the two axes' departures -- a single wrong value
departs along both axes, a table's natural bend mostly along one."""
from __future__ import annotations

import numpy as np

from ..spec import gate
from .libfile import CellFacts, Group

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
AXES = ((0, "index_1", "slew"), (1, "index_2", "load"))


def _neighbours(n: int, k: int) -> tuple[int, int]:
    """The two points that predict point k of an axis of n points."""
    if n < 3:
        raise ValueError("an axis of fewer than 3 points predicts nothing")
    if 0 < k < n - 1:
        return k - 1, k + 1
    return (1, 2) if k == 0 else (n - 3, n - 2)


def predict(values: np.ndarray, axis_values, axis: int) -> np.ndarray:
    """Each value as its two neighbours along `axis` predict it, linear in the index value."""
    v = np.moveaxis(np.asarray(values, float), axis, 0)
    x = np.asarray(axis_values, float)
    out = np.empty_like(v)
    for k in range(v.shape[0]):
        a, b = _neighbours(v.shape[0], k)
        out[k] = v[a] + (v[b] - v[a]) * (x[k] - x[a]) / (x[b] - x[a])
    return np.moveaxis(out, 0, axis)


def local_scale(magnitude: np.ndarray, axis: int) -> np.ndarray:
    """The largest magnitude among each point and the two that predict it along `axis`."""
    m = np.moveaxis(np.asarray(magnitude, float), axis, 0)
    out = np.empty_like(m)
    for k in range(m.shape[0]):
        a, b = _neighbours(m.shape[0], k)
        out[k] = np.max(m[[a, k, b]], axis=0)
    return np.moveaxis(out, 0, axis)


def magnitude(group: Group, table: str) -> np.ndarray | None:
    """What a departure is measured against: the value itself (timing, rise_power), or, for
    fall_power, the group's cycle energy (None without both power tables)."""
    if table == "fall_power":
        if not all(t in group.tables for t in POWER):
            return None
        return np.abs(group.tables["rise_power"]) + np.abs(group.tables["fall_power"])
    return np.abs(group.tables[table])


def departures(group: Group, table: str) -> dict:
    """Per axis name and "both": (departure, prediction) arrays, departure as a share of the
    local scale; "both" is the smaller of the two axes' departures at each point, with the
    prediction of that axis."""
    v = np.asarray(group.tables[table], float)
    mag = magnitude(group, table)
    out = {}
    for axis, index, _ in AXES:
        x = group.index_1 if axis == 0 else group.index_2
        p = predict(v, x, axis)
        s = local_scale(mag, axis)
        with np.errstate(divide="ignore", invalid="ignore"):
            d = np.where(s > 0, np.abs(v - p) / s, np.where(v == p, 0.0, np.inf))
        out[index] = (d, p, s)
    d1, p1, s1 = out["index_1"]
    d2, p2, s2 = out["index_2"]
    first = d1 <= d2
    out["both"] = (np.where(first, d1, d2), np.where(first, p1, p2), np.where(first, s1, s2))
    return out


def shape_bound(table: str, key: str) -> float:
    """The spec's bound for a table kind: one axis alone ("index_1", "index_2") or both."""
    return gate(f"shape_{table}_{'both' if key == 'both' else 'axis'}")


def shape_checks(lib: str, cell: CellFacts) -> list:
    """One check per value, axis and the two together; and, for the timing tables, one per
    pair of neighbours along the load axis that the value rises."""
    from .validate import Check     # validate imports this module
    out = []
    for g in cell.timing + cell.power:
        arc = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
        for t, v in g.tables.items():
            if min(v.shape) < 3:
                continue        # too small a grid to predict from: the reference's points judge it
            if t in POWER and magnitude(g, t) is None:
                continue        # completeness fails the missing table
            dep = departures(g, t)
            for key, (d, p, s) in dep.items():
                bound = shape_bound(t, key)
                what = {"index_1": "along index_1", "index_2": "along index_2",
                        "both": "along both axes (the smaller)"}[key]
                for i in range(v.shape[0]):
                    for j in range(v.shape[1]):
                        out.append(Check(lib, cell.name, arc, f"{t} shape",
                                         f"{what}, slew {g.index_1[i]:.4g}, load {g.index_2[j]:.4g}",
                                         float(v[i, j]), float(p[i, j]), 0.0, bound * float(s[i, j])))
            if t in TIMING:
                for i in range(v.shape[0]):
                    for j in range(v.shape[1] - 1):
                        # rises with load: the step up as the figure, against no step at all
                        step = float(v[i, j + 1] - v[i, j])
                        out.append(Check(lib, cell.name, arc, f"{t} shape",
                                         f"rises with load (1: it does), slew {g.index_1[i]:.4g}, load "
                                         f"{g.index_2[j]:.4g} to {g.index_2[j + 1]:.4g}",
                                         1.0 if step > 0 else 0.0, 1.0, 0.0))
    return out
