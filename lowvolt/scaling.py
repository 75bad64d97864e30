"""Supply-scaling prediction of a cell's delay table from the kit-supply table and the devices.

The form. If every current of a cell scaled by 1/r between the nominal supply V_nom and V,
an input slowed by r would give the same output slowed by r (time similarity):

    t(V, s, C) = r * t_nom(s / r, C)

with the nominal table read at s / r, inside or near its grid, never thousands of times beyond
it. Currents do not scale uniformly (square-law-ish above threshold, exponential below; the
n/p balance moves), so each arc is modelled as its chain of stages (lowvolt/stages.py: the
cell's own series paths from the netlist) and the similarity is corrected by what the device
model says breaks it:

    r_i         = step-input delay per farad of stage i at V / the same at V_nom; the step
                  delay integrates C dv / (I_pull - I_oppose) from the DC level to V/2, the
                  path currents from the fitted devices (Eq. (1) inside its domain, else the
                  ngspice sweep) with the netlist's fins (lowvolt/stack.py, lowvolt/ramp.py)
    t0(C)       = the nominal table extrapolated to a zero input slew
    L(C)        = beta_last(V_nom) * C, the load's share of t0 (beta: the model's step delay
                  per farad of the output stage, which matches the tables' load slope)
    t1(C)       = t0 - L for a chain of stages (the earlier stages and the output's own
                  capacitance), t0 for a single stage: the input-driven stage's step time
    psi_V(z)    = the input-driven stage's delay / its step delay under an input edge of z
                  step delays (ramp.py: an ODE of the stage's node with the edge on its gate;
                  the edge has the shape of the library's input waveform, driver.py)
    z           = T / (r_1 t1), T the whole input edge of slew s (each library's own shape:
                  1/0.8 of a 10-90 % slew for a linear ramp)

    t_pred(V, s, C) = r_last L + r_1 (t0 - L)                      (step part)
                    + r_1 t1 (psi_V(z) - 1)                        (slew part, modelled at V)
                    + r_1 [t_nom(s / r_1, C) - t0 - t1 (psi_nom(z) - 1)]   (nominal residual)

For a single stage this is r t_nom(s/r, C) + r t0 (psi_V(z) - psi_nom(z)): the similarity form
plus the model's own departure from similarity. Where s / r_1 lies beyond the nominal grid the
nominal residual is held at the grid's last slew instead of being extrapolated. Nothing is
fitted to the tables compared against: the parameters are the device fits and sweeps, the
netlist's paths and fins, and the nominal table. Capacitances are taken as constant with V;
the measured error is what that assumption costs.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .ramp import Shape


@dataclass(frozen=True)
class ArcModel:
    """The model's stages of one arc, first stage first, at V_nom and at V."""
    nominal: tuple[Shape, ...]
    target: tuple[Shape, ...]

    @property
    def ratios(self) -> np.ndarray:
        return np.array([t.step_per_farad / n.step_per_farad
                         for n, t in zip(self.nominal, self.target)])


@dataclass
class Prediction:
    values: np.ndarray       # (slews, loads) in the table's time unit
    step: np.ndarray         # the predicted step-input delay per point, same shape


def zero_slew(slews: np.ndarray, table: np.ndarray) -> np.ndarray:
    """The table's delay at zero input slew per load, extrapolated from its first two slews."""
    s0, s1 = slews[0], slews[1]
    return table[0] - (table[1] - table[0]) / (s1 - s0) * s0


def predict(arc: ArcModel, nom_slews: np.ndarray, nom_loads: np.ndarray, nom_table: np.ndarray,
            slews: np.ndarray, loads: np.ndarray, edge_per_slew: tuple[float, float],
            beta_to_table: float, shape_correction: bool = True) -> Prediction:
    """The predicted table at the target's own (slews, loads).

    edge_per_slew turns a table slew into the input edge's whole duration, at nominal and at
    the target (each library's own input waveform; 1/0.8 for a 10-90 % linear ramp);
    beta_to_table turns beta (s/F) x a table load into table time: cap unit / time unit (fF
    and ps give 1e-15 / 1e-12 = 1e-3). shape_correction=False takes psi_V = psi_nom: time
    similarity alone (with the per-stage r and the held residual), to measure what the
    ramp model adds.
    """
    nom_slews, nom_loads = np.asarray(nom_slews, float), np.asarray(nom_loads, float)
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    t0_nom = zero_slew(nom_slews, nom_table)
    # The nominal table with its zero-slew row, linear in slew and in load.
    grid = RegularGridInterpolator((np.concatenate([[0.0], nom_slews]), nom_loads),
                                   np.vstack([t0_nom, nom_table]), bounds_error=False,
                                   fill_value=None)
    r = arc.ratios
    r1, rl = r[0], r[-1]
    first_n = arc.nominal[0]
    first_v = arc.target[0] if shape_correction else first_n
    t0 = np.asarray(grid(np.stack([np.zeros_like(loads), loads], -1)))
    if len(arc.nominal) == 1:
        load_part = np.zeros_like(t0)
        t1 = t0
    else:
        load_part = arc.nominal[-1].step_per_farad * loads * beta_to_table
        t1 = t0 - load_part
        if np.any(t1 <= 0):
            raise ValueError(f"the output stage's modelled load delay {load_part.max():.4g} "
                             f"reaches the table's zero-slew delay {t0[np.argmin(t1)]:.4g}: "
                             "no time left for the earlier stages")
    step = rl * load_part + r1 * (t0 - load_part)
    s_nom, c = np.broadcast_arrays(slews[:, None] / r1, loads[None, :])   # nominal-equivalent slew
    s_held = np.minimum(s_nom, nom_slews[-1])
    per_nom, per_tgt = edge_per_slew
    z = per_tgt * s_nom / t1[None, :]                    # = T / (r_1 t1), T the target's edge
    z_held = per_nom * s_held / t1[None, :]
    residual = (grid(np.stack([s_held, c], -1)) - t0[None, :]
                - t1[None, :] * (first_n(z_held) - 1))
    values = step[None, :] + r1 * t1[None, :] * (first_v(z) - 1) + r1 * residual
    return Prediction(values, np.broadcast_to(step[None, :], values.shape).copy())
