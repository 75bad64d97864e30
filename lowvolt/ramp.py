"""One stage's response to its input edge, from the device currents alone.

The stage's node (capacitance C) is pulled by its series path, whose switching device's gate
follows the input edge u(t) while the path's other devices are held on, and opposed by the
other network's path, whose switching device turns off as the edge proceeds:

    C dv/dt = -(I_pull(u, v) - I_oppose(V - u, V - v)),   u(t) = V g(t / T)

(v the voltage across the pulling path, starting at its DC level; g the edge's share of its
swing done against its time from start to end, T: g(s) = s for a linear ramp, else the
library's driver waveform, driver.py). In the units tau = C V / I_on (I_on the pulling path's
current at u = v = V), the delay to v = V/2 after the input's 50 % point is tau * phi(T / tau):
one function per stage, supply and edge shape, whatever C.
`Shape` keeps phi as the normalised delay psi(z) = phi(z a) / a against z = T / t_step
(a = phi(0), t_step the step-input delay), so that psi(0) = 1. A time-similar stage has the
same psi at every supply; how psi moves with V is the I-V shape (square-law above threshold,
exponential below) and the n/p balance acting on a slow input.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from .stack import DeviceIV, path_current

N_GATE = 33          # input-voltage points of the path tables
N_OUT = 161          # node-voltage points of the path tables
RTOL = 1e-5          # ODE relative tolerance: psi within 0.1 % of a run at 1e-7
Z_GRID = np.concatenate([[0.0], np.geomspace(1e-2, 3e3, 18)])   # T / t_step


@dataclass(frozen=True)
class PathTable:
    """I(u, v) of a path on a regular grid: u the switching gates' drive, v the voltage
    across the path; bilinear in (u, log I) and (v, I)."""
    u: np.ndarray
    v: np.ndarray
    logi: np.ndarray

    @property
    def i_on(self) -> float:
        return float(np.exp(self.logi[-1, -1]))

    def scalar(self):
        """The table as a plain-Python function of two floats: the ODE solver calls it one
        point at a time, where numpy's per-call overhead would dominate."""
        logi = self.logi.tolist()
        nu, nv = len(self.u) - 1, len(self.v) - 1
        su, sv = nu / self.u[-1], nv / self.v[-1]

        def f(u: float, v: float) -> float:
            fu = min(max(u * su, 0.0), nu)
            fv = min(max(v * sv, 0.0), nv)
            a, b = min(int(fu), nu - 1), min(int(fv), nv - 1)
            wu, wv = fu - a, fv - b
            la, lb = logi[a], logi[a + 1]
            r0 = (1 - wu) * la[b] + wu * lb[b]
            r1 = (1 - wu) * la[b + 1] + wu * lb[b + 1]
            return (1 - wv) * math.exp(r0) + wv * math.exp(r1)
        return f


def path_table(dev: DeviceIV, fins, switching, vdd: float, n_gate: int = N_GATE) -> PathTable:
    """n_gate = 2 keeps only the off and fully-on rows: enough for a step input."""
    u = np.linspace(0.0, vdd, n_gate)
    v = np.linspace(0.0, vdd, N_OUT)
    cur = path_current(dev, fins, [u if sw else vdd for sw in switching], v)
    # A floor instead of log(0) at v = 0, which would make the bilinear weights NaN.
    return PathTable(u, v, np.log(np.maximum(cur, 1e-300)))


@dataclass(frozen=True)
class Shape:
    """Normalised ramp response of one stage at one supply."""
    vdd: float
    i_on: float              # A: the pulling path at u = v = V
    a: float                 # phi(0): step delay in units of C V / I_on
    z: np.ndarray            # T / t_step
    psi: np.ndarray          # delay / t_step

    @property
    def step_per_farad(self) -> float:
        """Step-input delay per farad of node capacitance, s/F."""
        return self.a * self.vdd / self.i_on

    def __call__(self, z) -> np.ndarray:
        """psi(z), linear in z beyond the computed range (a slow ramp's delay grows as T)."""
        z = np.asarray(z, float)
        inside = np.interp(z, self.z, self.psi)
        slope = (self.psi[-1] - self.psi[-2]) / (self.z[-1] - self.z[-2])
        return np.where(z > self.z[-1], self.psi[-1] + slope * (z - self.z[-1]), inside)


LINEAR = ((0.0, 1.0), (0.0, 1.0))    # (time / T, share of the swing done)


def _share(edge) -> tuple[callable, float]:
    """g(s) as a plain-Python function, and s at which g = 1/2 (the input's 50 % point)."""
    ts, xs = (list(map(float, a)) for a in edge)
    if ts[0] != 0.0 or abs(ts[-1] - 1.0) > 1e-9 or xs[0] != 0.0 or xs[-1] != 1.0:
        raise ValueError(f"edge shape must run from (0, 0) to (1, 1): {edge}")
    n = len(ts) - 1

    def g(s: float) -> float:
        if s >= 1.0:
            return 1.0
        if s <= 0.0:
            return 0.0
        lo, hi = 0, n
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if ts[mid] <= s:
                lo = mid
            else:
                hi = mid
        return xs[lo] + (xs[hi] - xs[lo]) * (s - ts[lo]) / (ts[hi] - ts[lo])
    return g, float(np.interp(0.5, xs, ts))


def _delays(pull: PathTable, oppose: PathTable | None, vdd: float, i_on: float,
            ys, x0: float, edge=LINEAR) -> np.ndarray:
    """phi(y) for each full-edge time y (units tau): from the input's 50 % point to x = 1/2."""
    fp = pull.scalar()
    fo = oppose.scalar() if oppose is not None else (lambda u, v: 0.0)
    g, s50 = _share(edge)
    out = []
    for y in ys:
        def rate(t, x, y=y):
            u = vdd * g(t / y) if y > 0 else vdd
            return [-(fp(u, x[0] * vdd) - fo(vdd - u, (1 - x[0]) * vdd)) / i_on]

        def half(t, x):
            return x[0] - 0.5
        half.terminal, half.direction = True, -1
        horizon = y + 1e3
        sol = solve_ivp(rate, (0.0, horizon), [x0], method="LSODA", events=half,
                        rtol=RTOL, atol=RTOL * 1e-3, max_step=max(y, 1.0) / 20)
        if not sol.t_events[0].size:
            raise RuntimeError(f"ramp model: node never reached V/2 within {horizon:.3g} tau "
                               f"(full edge {y:.3g} tau)")
        out.append(float(sol.t_events[0][0]) - y * s50)
    return np.array(out)


def _dc_level(pull: PathTable, oppose: PathTable | None, vdd: float) -> float:
    """x where the off pulling path's leakage balances the fully-on opposing path."""
    if oppose is None:
        return 1.0
    fp, fo = pull.scalar(), oppose.scalar()
    lo, hi = 0.5, 1.0
    for _ in range(60):
        m = 0.5 * (lo + hi)
        if fp(0.0, m * vdd) > fo(vdd, (1 - m) * vdd):
            hi = m
        else:
            lo = m
    return 0.5 * (lo + hi)


def stage_shape(pull: PathTable, oppose: PathTable | None, vdd: float,
                full: bool = True, edge=LINEAR) -> Shape:
    """The stage's step delay and, if full, its normalised response psi(z) to the input edge
    of this shape (time / T, share of the swing done; default a linear ramp), z = T / t_step."""
    x0 = _dc_level(pull, oppose, vdd)
    a = float(_delays(pull, oppose, vdd, pull.i_on, [0.0], x0)[0])
    if not full:
        return Shape(vdd, pull.i_on, a, Z_GRID[:1], np.ones(1))
    psi = _delays(pull, oppose, vdd, pull.i_on, Z_GRID * a, x0, edge) / a
    return Shape(vdd, pull.i_on, a, Z_GRID, psi)
