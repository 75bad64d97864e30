"""Fit of the subthreshold drain-current model, Eq. (1) of "Ultra-Low-Voltage Robust Design Issues
in Deep-Submicron CMOS" (section II, the subthreshold estimation model):

    I_DS = W (I0/W0) 10^((|VGS| - |VT|)/S) (1 - exp(-VDS m / V_TH)) (a + lam VDS)
    VT   = VT0 + gamma (sqrt(2 psiF - VBS (1 - alpha)) - sqrt(2 psiF))

with V_TH = kT/q at the corner's temperature and W, W0 counted in fins. I0/W0 is fixed and VT0
is the constant-current threshold it defines: the VGS at which one fin carries I0 at VDS = VDD,
VBS = 0, read from the ngspice sweep, not fitted. (I0, VT0 and a are otherwise degenerate:
only I0 a 10^(-VT0/S) enters.) S, m, lam, a, gamma, alpha are fitted by least squares on the
log of the current, every (VBS, VDS) curve of the domain with equal weight.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .corners import Corner
from .devsweep import VDS_FIT, VDS_HOLD, Sweep

K_OVER_Q = 8.617333262e-5      # V/K
# Constant-current criterion: 100 nA x Weff/L per fin, with Weff = 2 hfin + tfin = 70.5 nm
# (hfin 32 nm, tfin 6.5 nm in every model of the cards) and L = 20 nm.
I0_PER_FIN = 100e-9 * 70.5 / 20.0
W0_FINS = 1
VT_MARGIN = 0.05               # the domain ends this far below VT0
NBODY, NI0SUB = 1e22, 1.1e16   # m^-3, from the cards (nbody, ni0sub): only psiF uses them
BODY_EPS = 1e-4   # relative change with VBS below which the body effect counts as absent (measured ~1e-5)
LAWSON_ROUNDS = 12
PARAMS = ("S", "m", "lam", "a", "gamma", "alpha")


def thermal_voltage(temp_c: float) -> float:
    return K_OVER_Q * (temp_c + 273.15)


def psi_f(temp_c: float) -> float:
    return thermal_voltage(temp_c) * math.log(NBODY / NI0SUB)


@dataclass
class Fit:
    """One parameter set; `current` evaluates Eq. (1) from these fields alone."""
    VT0: float
    S: float
    m: float
    lam: float
    a: float
    gamma: float
    alpha: float
    psiF: float
    I0: float
    W0: int
    nfin: int
    T: float
    meta: dict = field(default_factory=dict)

    def vt(self, vbs):
        two = 2 * self.psiF
        return self.VT0 + self.gamma * (np.sqrt(two - np.asarray(vbs) * (1 - self.alpha)) - math.sqrt(two))

    def current(self, vgs, vds, vbs=0.0, nfin: float = 1.0):
        vth = thermal_voltage(self.T)
        vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
        return (nfin * self.I0 / self.W0 * 10 ** ((vgs - self.vt(vbs)) / self.S)
                * (1 - np.exp(-vds * self.m / vth)) * (self.a + self.lam * vds))

    def to_json(self) -> str:
        d = asdict(self)
        meta = d.pop("meta")
        d["units"] = dict(VT0="V", S="V/decade", lam="1/V", psiF="V", I0="A", W0="fins",
                          nfin="fins", T="degC", m="1", a="1", gamma="V^0.5", alpha="1")
        d["equation"] = ("I = (W/W0)*I0*10**((VGS-VT)/S)*(1-exp(-VDS*m/VTH))*(a+lam*VDS), "
                         "VT = VT0+gamma*(sqrt(2*psiF-VBS*(1-alpha))-sqrt(2*psiF)), "
                         "VTH = k*(T+273.15)/q, W in fins, biases in the device's own polarity")
        d.update(meta)
        return json.dumps(d, indent=1)

    @classmethod
    def load(cls, path: Path) -> "Fit":
        d = json.loads(Path(path).read_text())
        keys = [f for f in cls.__dataclass_fields__ if f != "meta"]
        return cls(**{k: d[k] for k in keys}, meta={k: v for k, v in d.items() if k not in keys})


@dataclass
class Domain:
    vdd: float
    vgs_max: float
    vds_max: float


@dataclass
class Points:
    vgs: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    current: np.ndarray

    def __len__(self):
        return len(self.current)


def constant_current_vt(sw: Sweep, vds: float) -> float:
    """VGS at which one fin carries I0_PER_FIN, at VBS = 0 (log-linear between sweep points)."""
    per_fin = np.log(sw.at(0.0, vds) / sw.key.nfin)
    target = math.log(I0_PER_FIN)
    if not per_fin[0] < target < per_fin[-1]:
        raise ValueError(f"{sw.key.name}: I0 = {I0_PER_FIN:.3g} A/fin not reached at VDS={vds}")
    return float(np.interp(target, per_fin, sw.vgs))


def select(sw: Sweep, dom: Domain, vds_set, vgs_parity: int | None) -> Points:
    """Points of the sweep inside the domain; vgs_parity 0/1 takes the even/odd VGS steps
    (the top step goes with the even ones)."""
    out = []
    idx = np.arange(len(sw.vgs))
    inside = sw.vgs <= dom.vgs_max + 1e-9
    gmask = inside.copy()
    if vgs_parity is not None:
        # The domain's top VGS step is always fitted, so every held-out VGS lies between
        # fitted ones (interpolation, not extrapolation).
        top = idx[inside][-1]
        gmask &= (idx % 2 == vgs_parity) if vgs_parity == 1 else ((idx % 2 == 0) | (idx == top))
        if vgs_parity == 1:
            gmask &= idx != top
    for b, vbs in enumerate(sw.vbs):
        if vbs < -dom.vdd - 1e-9:
            continue
        for d, vds in enumerate(sw.vds):
            if not any(abs(vds - v) < 1e-9 for v in vds_set) or vds > dom.vds_max + 1e-9:
                continue
            for g in idx[gmask]:
                out.append((sw.vgs[g], vds, vbs, sw.current[b, d, g]))
    arr = np.array(out)
    return Points(arr[:, 0], arr[:, 1], arr[:, 2], arr[:, 3] / sw.key.nfin)


def holdout(sw: Sweep, dom: Domain) -> Points:
    """Bias points no fit sees: odd VGS steps at the fitted VDS values, and every VGS step at
    the VDS values outside the fit set."""
    a = select(sw, dom, VDS_FIT, 1)
    b = select(sw, dom, VDS_HOLD, None)
    return Points(*(np.concatenate([getattr(a, k), getattr(b, k)]) for k in ("vgs", "vds", "vbs", "current")))


def rel_error(fit: Fit, pts: Points, nfin: float = 1.0) -> np.ndarray:
    return fit.current(pts.vgs, pts.vds, pts.vbs) / pts.current - 1.0


def body_effect(sw: Sweep, dom: Domain) -> float:
    """Largest relative change of the current with VBS inside the domain."""
    pts = select(sw, dom, VDS_FIT, None)
    worst = 0.0
    base = {(g, d): c for g, d, b, c in zip(pts.vgs, pts.vds, pts.vbs, pts.current) if b == 0}
    for g, d, b, c in zip(pts.vgs, pts.vds, pts.vbs, pts.current):
        worst = max(worst, abs(c / base[(g, d)] - 1))
    return worst


def fit_domain(sw: Sweep, dom: Domain, vt0: float, temp_c: float) -> Fit:
    pts = select(sw, dom, VDS_FIT, 0)
    psi = psi_f(temp_c)
    no_body = body_effect(sw, dom) < BODY_EPS

    def unpack(x):
        p = dict(zip(PARAMS, x))
        if no_body:
            p["gamma"], p["alpha"] = 0.0, 0.0
        return Fit(vt0, p["S"], p["m"], p["lam"], p["a"], p["gamma"], p["alpha"], psi,
                   I0_PER_FIN, W0_FINS, 1, temp_c)

    weight = np.ones(len(pts))

    def resid(x):
        f = unpack(x)
        model = f.current(pts.vgs, pts.vds, pts.vbs)
        return np.sqrt(weight) * (np.log(np.maximum(model, 1e-300)) - np.log(pts.current))

    # lam >= -a/VDS_max keeps (a + lam VDS) positive over the domain.
    x0 = np.array([0.065, 1.0, 0.1, 1.0, 0.05, 0.5])
    lo = np.array([0.03, 0.05, -1.0, 0.05, 0.0, -2.0])
    hi = np.array([0.3, 5.0, 50.0, 20.0, 3.0, 0.999])
    if no_body:
        # gamma and alpha would be unidentifiable: the current does not depend on VBS at all.
        x0, lo, hi = x0[:4], lo[:4], hi[:4]
    # The acceptance is a worst-case error, so the equal-weight fit is followed by Lawson's
    # reweighting (weight x |residual|, renormalised), which moves it towards the minimax fit.
    for _ in range(LAWSON_ROUNDS + 1):
        res = least_squares(resid, x0, bounds=(lo, hi), x_scale="jac", xtol=1e-12, ftol=1e-12,
                            gtol=1e-12, max_nfev=20000)
        if not res.success:
            raise RuntimeError(f"{sw.key.name}: least_squares did not converge: {res.message}")
        x0 = res.x
        r = np.abs(res.fun / np.sqrt(weight))
        weight = weight * r / np.sum(weight * r) * len(weight)
        weight = np.maximum(weight, 1e-6)
    fit = unpack(np.concatenate([res.x, [0.0, 0.0]]) if no_body else res.x)
    if fit.a + fit.lam * dom.vds_max <= 0:
        raise RuntimeError(f"{sw.key.name}: fit gives a + lam VDS <= 0 inside the domain")
    return fit


def local_slope(sw: Sweep, vds: float, vgs_max: float) -> float:
    """Measured subthreshold slope (V/decade) at VBS = 0: the steepest 20 mV of the log
    current below vgs_max (the smallest S is the weak-inversion one)."""
    c = np.log10(sw.at(0.0, vds))
    k = sw.vgs <= vgs_max + 1e-9
    g, lc = sw.vgs[k], c[k]
    return float(np.min((g[2:] - g[:-2]) / (lc[2:] - lc[:-2])))


@dataclass
class CornerFit:
    corner: str
    flavour: str
    kind: str
    fit: Fit
    domain: Domain
    n_fit: int
    fit_worst: float
    fit_median: float
    n_hold: int
    hold_worst: float
    hold_where: tuple        # (VGS, VDS, VBS) of the worst held-out point
    body: float              # largest relative change with VBS in the domain
    width: dict              # nfin -> worst relative error of nfin x (per-fin Eq. 1)


def fit_corner(corner: Corner, flavour: str, kind: str, sw: Sweep,
               wide: dict[int, Sweep], vds_max: float | None = None) -> CornerFit:
    """One supply corner's domain: |VDS| <= VDD (or vds_max), |VGS| <= min(VDD, VT0 - 50 mV),
    VBS from 0 to -VDD."""
    vdd = corner.vdd
    vds_top = vds_max if vds_max is not None else vdd
    vt0 = constant_current_vt(sw, vds_top)
    dom = Domain(vdd=vds_top, vgs_max=min(vds_top if vds_max is None else 1.0, vt0 - VT_MARGIN),
                 vds_max=vds_top)
    fit = fit_domain(sw, dom, vt0, corner.temperature)
    tr = rel_error(fit, select(sw, dom, VDS_FIT, 0))
    hp = holdout(sw, dom)
    he = rel_error(fit, hp)
    w = int(np.argmax(abs(he)))
    width = {}
    for nfin, s in sorted(wide.items()):
        pts = select(s, Domain(dom.vdd, dom.vgs_max, dom.vds_max), VDS_FIT + VDS_HOLD, None)
        width[nfin] = float(np.max(abs(rel_error(fit, pts))))
    fit.meta = dict(corner=corner.name, flavour=flavour, device=f"{kind}mos",
                    model=sw.key.model, process=corner.process,
                    domain=dict(VDS_max=dom.vds_max, VGS_max=dom.vgs_max, VBS_min=-dom.vdd),
                    fit_worst_rel_error=float(np.max(abs(tr))),
                    holdout_worst_rel_error=float(abs(he[w])),
                    current="BSIM-CMG channel current ids from ngspice")
    return CornerFit(corner.name, flavour, kind, fit, dom, len(tr), float(np.max(abs(tr))),
                     float(np.median(abs(tr))), len(hp), float(abs(he[w])),
                     (float(hp.vgs[w]), float(hp.vds[w]), float(hp.vbs[w])),
                     body_effect(sw, dom), width)
