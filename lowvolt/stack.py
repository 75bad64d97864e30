"""Device currents for the scaling model, vectorised: one device's I(VGS, VDS) per fin, and the
current of a series path of devices, each table computed once per device and supply.

A series path is solved by shooting from the rail: the bottom device's VDS fixes the current,
each device above must carry it with its source where the last one's drain ended. One
vectorised bisection per device level replaces nested scalar root finding.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

import numpy as np

from .devicefit import Fit, thermal_voltage
from .devsweep import Sweep

BISECT = 32          # halvings of a bias interval: 2^-32 x 1.5 V < 0.4 nV
# The inverse table: VGS from a stacked device's worst (source 0.8 V above its gate) to the
# highest supply, VDS over twice the highest supply.
INV_VGS, INV_STEP = (-0.8, 0.8), 0.0025
INV_VDS = (1e-12, 1.6, 600)
INV_BAND = 1e4       # > the span of log I in a row (log 1e-300 = -691)
N_SHOOT = 250        # bottom-device VDS points of a path table, each half of the grid
SHOOT_FLOOR = 1e-12  # smallest bottom-device VDS, relative to the supply


@dataclass(frozen=True)
class Inverse:
    """log VDS against log I on a fine (VGS, VDS) grid, one row per VGS, for vds_for."""
    vgs: np.ndarray
    step: float
    logv: np.ndarray         # (N,) log VDS
    logi: np.ndarray         # (G, N) log I, non-decreasing along each row
    flat: np.ndarray         # logi shifted by row x INV_BAND and flattened: globally sorted


@dataclass(frozen=True)
class DeviceIV:
    """I(VGS, VDS) per fin of one device at one process: Eq. (1) where VGS lies inside the
    fitted domain, else the ngspice sweep, bilinear in (VGS, VDS) on its log current."""
    fit: Fit | None
    vgs_max: float
    vgs: np.ndarray          # the sweep's axes: VGS uniform, VDS increasing
    vds: np.ndarray
    logi: np.ndarray         # (VGS, VDS)
    vth: float               # kT/q at the sweep's temperature

    def _table(self, g: np.ndarray, d: np.ndarray) -> np.ndarray:
        """Bilinear log current; VGS below the sweep continues its first step's slope (a
        stacked device's source can rise above its gate)."""
        step = self.vgs[1] - self.vgs[0]
        fg = (g - self.vgs[0]) / step
        a = np.clip(np.floor(fg).astype(int), 0, len(self.vgs) - 2)
        wg = np.minimum(fg - a, 1.0)
        dc = np.clip(d, self.vds[0], self.vds[-1])
        b = np.clip(np.searchsorted(self.vds, dc) - 1, 0, len(self.vds) - 2)
        wd = (dc - self.vds[b]) / (self.vds[b + 1] - self.vds[b])
        lo = (1 - wd) * self.logi[a, b] + wd * self.logi[a, b + 1]
        hi = (1 - wd) * self.logi[a + 1, b] + wd * self.logi[a + 1, b + 1]
        return (1 - wg) * lo + wg * hi

    def __call__(self, vgs, vds) -> np.ndarray:
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
        out = np.exp(self._table(vgs, vds))
        # Below the sweep's smallest VDS the (1 - exp(-VDS/V_TH)) shape of Eq. (1) holds.
        small = vds < self.vds[0]
        if small.any():
            out = np.where(small, out * -np.expm1(-np.maximum(vds, 0) / self.vth)
                           / -np.expm1(-self.vds[0] / self.vth), out)
        if self.fit is not None:
            inside = vgs <= self.vgs_max + 1e-9
            if inside.any():
                out = np.where(inside, self.fit.current(vgs, np.maximum(vds, 0)), out)
        return np.where(vds > 0, out, 0.0)

    @cached_property
    def inverse(self) -> Inverse:
        g = np.arange(INV_VGS[0], INV_VGS[1] + INV_STEP / 2, INV_STEP)
        v = np.geomspace(*INV_VDS)
        with np.errstate(divide="ignore"):
            logi = np.log(np.maximum(self(g[:, None], v[None, :]), 1e-300))
        logi = np.maximum.accumulate(logi, axis=1)
        flat = (logi + INV_BAND * np.arange(len(g))[:, None]).ravel()
        return Inverse(g, INV_STEP, np.log(v), logi, flat)


def table_iv(sw: Sweep, fit: Fit | None = None, vgs_max: float = -1.0) -> DeviceIV:
    if sw.vgs[-1] < 0.7 - 1e-9:
        raise ValueError(f"{sw.key.name}: the sweep ends at VGS = {sw.vgs[-1]} V, below the "
                         "kit supplies: the on current would be clipped")
    b0 = int(np.argmin(abs(sw.vbs)))
    return DeviceIV(fit, vgs_max, sw.vgs, sw.vds, np.log(sw.current[b0].T / sw.key.nfin),
                    thermal_voltage(sw.key.temperature))


def vds_for(dev: DeviceIV, vgs: np.ndarray, i: np.ndarray, room: np.ndarray) -> np.ndarray:
    """VDS at which the device carries i (per element), at most room; inf where even
    VDS = room does not reach i. Read from the device's inverse table, no iteration."""
    vgs, i, room = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(i, float),
                                       np.asarray(room, float))
    with np.errstate(divide="ignore"):
        target = np.log(i)
        reach = np.log(dev(vgs, room)) >= target
    inv = dev.inverse
    fg = np.clip((vgs - inv.vgs[0]) / inv.step, 0.0, len(inv.vgs) - 1.000001)
    a = fg.astype(int)
    wg = fg - a
    out = (1 - wg) * _row_lookup(inv, a, target) + wg * _row_lookup(inv, a + 1, target)
    return np.where(reach, np.minimum(np.exp(out), room), np.inf)


def _row_lookup(inv: "Inverse", row: np.ndarray, target: np.ndarray) -> np.ndarray:
    """log VDS at which row `row` of the inverse table reaches log current `target`: one
    searchsorted over all rows at once, each row shifted into its own band of values."""
    t = np.clip(target, inv.logi[row, 0], inv.logi[row, -1])
    k = np.searchsorted(inv.flat, t + row * INV_BAND) - row * inv.logi.shape[1]
    k = np.clip(k, 1, inv.logi.shape[1] - 1)
    lo, hi = inv.logi[row, k - 1], inv.logi[row, k]
    w = np.where(hi > lo, (t - lo) / np.where(hi > lo, hi - lo, 1.0), 0.0)
    return (1 - w) * inv.logv[k - 1] + w * inv.logv[k]


def _shoot(dev: DeviceIV, fins, g, x: np.ndarray, vmax: float):
    """Voltage across the path and its current when the bottom device's VDS is x (G, N)."""
    i = fins[0] * dev(g[0][:, None], x)
    s = x.copy()
    for gj, nf in zip(g[1:], fins[1:]):
        # Points already unreachable (s = inf) stay so; their gate bias is a placeholder.
        reach = np.isfinite(s)
        vgs = np.where(reach, gj[:, None] - np.where(reach, s, 0.0), 0.0)
        room = np.where(reach, np.maximum(2 * vmax - np.where(reach, s, 0.0), 1e-30), 1e-30)
        s = np.where(reach, s + vds_for(dev, vgs, i / nf, room), np.inf)
    return s, i


def path_current(dev: DeviceIV, fins, gates, v: np.ndarray) -> np.ndarray:
    """Current of a series path against the voltage v across it (v increasing from 0).

    fins and gates list the devices from the rail up; gates are gate voltages relative to the
    rail, each a scalar or an array of shape (G,) (one row of the result per entry).
    Returns shape (G, len(v)).
    """
    v = np.asarray(v, float)
    g = np.broadcast_arrays(*[np.atleast_1d(np.asarray(x, float)) for x in gates])
    if len(fins) == 1:
        return fins[0] * dev(g[0][:, None], v[None, :])
    vmax = float(v[-1])
    # The bottom VDS at which the whole path holds vmax, per row (s grows with x) ...
    lo, hi = np.zeros((len(g[0]), 1)), np.full((len(g[0]), 1), vmax)
    for _ in range(BISECT):
        mid = 0.5 * (lo + hi)
        over = _shoot(dev, fins, g, mid, vmax)[0] > vmax
        lo, hi = np.where(over, lo, mid), np.where(over, mid, hi)
    # ... then a grid of bottom VDS up to it, so every row's points span (0, vmax].
    # Geometric from the floor, and dense again just below the end, where a device above
    # saturates and the path's voltage moves fast with x.
    frac = np.unique(np.concatenate([np.geomspace(SHOOT_FLOOR, 1.0, N_SHOOT),
                                     1 - np.geomspace(1e-9, 0.5, N_SHOOT)]))
    x = lo * frac[None, :]
    s, i = _shoot(dev, fins, g, x, vmax)
    if not np.all(np.isfinite(s)):
        raise ValueError(f"series path {list(fins)}: no operating point below {vmax:g} V")
    s[:, -1] = np.maximum(s[:, -1], vmax)
    out = np.empty((len(g[0]), len(v)))
    with np.errstate(divide="ignore"):
        for k in range(len(g[0])):
            out[k] = np.exp(np.interp(v, s[k], np.log(i[k]), left=-np.inf))
    return np.where(v[None, :] > 0, out, 0.0)


def stack_current(dev: DeviceIV, k: int, vg: float, vout) -> np.ndarray:
    """Current per fin of k identical series devices, gates at vg, top drain at vout."""
    vout = np.atleast_1d(np.asarray(vout, float))
    grid = np.linspace(0.0, float(vout.max()), 2001)
    cur = path_current(dev, [1] * k, [vg] * k, grid)[0]
    return np.interp(vout, grid, cur)
