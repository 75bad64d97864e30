"""lowvolt fit: Eq. (1) fitted to ngspice sweeps, and the supply-scaling plumbing."""
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import lowvolt
from lowvolt.corners import parse_corner
from lowvolt.devicefit import Fit, holdout
from lowvolt.devsweep import VDS_HOLD, DeviceKey, run_sweeps
from lowvolt import gates, liberty
from lowvolt.fitrun import run_fits, run_scaling
from lowvolt.invcheck import inverter_delay
from lowvolt.ramp import Shape
from lowvolt.scalecompare import corner_devices, stage_model
from lowvolt.scaling import ArcModel, predict
from lowvolt.simulate import Simulator
from lowvolt.stack import stack_current, table_iv
from lowvolt.stages import Link, Stage, arc_stages
from lowvolt.spec import gate

CORNERS = "TT_700mV_25C,TT_350mV_25C,TT_150mV_25C"


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    out = tmp_path_factory.mktemp("fit")
    lowvolt("fit", "--corners", CORNERS, "--flavours", "R", "--out", out, "--reports", out / "rep")
    return out


def test_fit_files_hold_eq1(fitted):
    d = json.loads((fitted / "fit" / "TT_350mV_25C_R_n.json").read_text())
    for k in ("VT0", "S", "m", "lam", "a", "gamma", "alpha", "psiF", "I0", "W0", "nfin", "T"):
        assert k in d
    assert 0.060 <= d["S"] <= 0.100          # V/decade at 25 C
    assert d["T"] == 25 and d["nfin"] == 1
    assert 0.2 < d["VT0"] < 0.35


def test_held_out_point_within_5_percent(kit, fitted, tmp_path):
    fit = Fit.load(fitted / "fit" / "TT_350mV_25C_R_n.json")
    sw = run_sweeps(kit, Simulator(tmp_path, kit.osdi), [DeviceKey("TT", 25, "R", "n")])[
        DeviceKey("TT", 25, "R", "n")]
    # VDS = 85 mV is in no fit set; VGS = 110 mV is an odd 10 mV step.
    assert 0.085 in VDS_HOLD
    i = int(round(0.11 / 0.01))
    measured = sw.at(0.0, 0.085)[i]
    model = float(fit.current(0.11, 0.085, 0.0))
    verdict = gates.held_out(model / measured - 1, "TT_350mV_25C R nmos at VGS 0.11 V, VDS 0.085 V")
    assert verdict.ok, verdict.line()
    # And the report's held-out worst agrees with an evaluation from the file alone.
    from lowvolt.devicefit import Domain
    dom = Domain(0.35, fit.meta["domain"]["VGS_max"], 0.35)
    hp = holdout(sw, dom)
    worst = np.max(np.abs(fit.current(hp.vgs, hp.vds, hp.vbs) / hp.current - 1))
    assert math.isclose(worst, fit.meta["holdout_worst_rel_error"], rel_tol=1e-6)


@pytest.fixture(scope="module")
def tt_run(kit, tmp_path_factory):
    corners = [parse_corner(c) for c in CORNERS.split(",")]
    return run_fits(kit, corners, tmp_path_factory.mktemp("tt"), ["R"])


def _brentq_stack(dev, k, vg, vout):
    """Reference: nested scalar root finding, as the first scaling model did it (slow)."""
    def top(i):
        s = 0.0
        for _ in range(k):
            room = vout - s
            if room <= 1e-12 or dev(vg - s, room) < i:
                return math.inf
            s += brentq(lambda v: float(dev(vg - s, v)) - i, 1e-13, room, xtol=1e-13)
        return s
    hi = float(dev(vg, vout))
    return brentq(lambda i: top(i) - vout, hi * 1e-6, hi * (1 - 1e-12), xtol=hi * 1e-12)


def test_stack_and_stages(kit, tt_run):
    n = table_iv(tt_run.sweeps[DeviceKey("TT", 25, "R", "n")])
    one = stack_current(n, 1, 0.7, 0.35)[0]
    three = stack_current(n, 3, 0.7, 0.35)[0]
    assert one == pytest.approx(float(n(0.7, 0.35)))
    assert 0.2 * one < three < 0.8 * one
    # The vectorised shooting agrees with nested scalar root finding.
    for k, vg, v in ((2, 0.7, 0.5), (3, 0.7, 0.35), (3, 0.35, 0.2)):
        assert stack_current(n, k, vg, v)[0] == pytest.approx(_brentq_stack(n, k, vg, v), rel=1e-3)
    # The netlist's own paths: NAND3's pull-down is three deep with A at the output end.
    nand3 = arc_stages(kit, "NAND3xp33", "R", "Y", "A", (("B", 1), ("C", 1)), False)
    assert len(nand3) == 1 and nand3[0].kind == "n"
    assert [(d.nfin, d.switching) for d in nand3[0].pull] == [(3, False), (3, False), (3, True)]
    assert [(d.nfin, d.switching) for d in nand3[0].oppose] == [(2, True)]
    buf = arc_stages(kit, "BUFx8", "R", "Y", "A", (), True)
    assert [(s.node, s.kind, s.pull[0].nfin) for s in buf] == [("AN", "n", 4), ("Y", "p", 24)]
    # XNOR2 A->Y with B = 1 goes through the inner NAND (net29, a two-deep n path) first.
    xnor = arc_stages(kit, "XNOR2xp5", "R", "Y", "A", (("B", 1),), True)
    assert [s.node for s in xnor] == ["net29", "Y"] and xnor[0].depth == 2


def test_inverter_ratio_against_ngspice(kit, tt_run, tmp_path):
    """r(V) of an inverter (6 + 6 fins, as INVx2) from the fitted devices against the ratio of
    ngspice delays of the same devices with a 20 fF load and a near-step input: within 3 %
    (measured 0.4-0.7 %). Absolute delays agree within 5 % (measured 3 %: the devices' own
    capacitance and the input's coupling are not in the model)."""
    sim = Simulator(tmp_path, kit.osdi)
    load = 20e-15
    model, direct = {}, {}
    for name in ("TT_700mV_25C", "TT_150mV_25C"):
        c = parse_corner(name)
        devs, source = corner_devices(tt_run, c, "R")
        assert source == ("sweep" if c.vdd > 0.5 else "Eq.1")
        model[name] = [stage_model(devs, Stage("Y", k, (Link(6, True),), (Link(6, True),), 0, 12),
                                   c.vdd, False).step_per_farad * load for k in "np"]
        d = inverter_delay(kit, sim, "TT", 25, "R", c.vdd, 6, 6, load, model[name][0])
        direct[name] = [d.fall, d.rise]
        for m, x, edge in zip(model[name], direct[name], ("fall", "rise")):
            v = gates.agrees("model_inverter_delay", m, x, f"{name} inverter {edge}")
            assert v.ok, v.line()
    for i in range(2):
        r_model = model["TT_150mV_25C"][i] / model["TT_700mV_25C"][i]
        r_direct = direct["TT_150mV_25C"][i] / direct["TT_700mV_25C"][i]
        assert 1000 < r_direct < 10000
        v = gates.agrees("model_inverter_ratio", r_model, r_direct, f"inverter r(V) {'fall' if i == 0 else 'rise'}")
        assert v.ok, v.line()


def _shape(vdd, step_per_farad, psi):
    z = np.concatenate([[0.0], np.geomspace(1e-2, 3e3, 30)])
    return Shape(vdd, vdd / step_per_farad, 1.0, z, psi(z))


def test_similarity_transform_on_synthetic_table():
    slews = np.array([5.0, 10, 20, 40, 80, 160, 320])
    loads = np.array([1.0, 2, 4, 8, 16, 32, 64])
    t_nom = lambda s, c: 2 + 1.5 * c + 0.3 * s + 0.001 * s * c   # noqa: E731 - bilinear
    table = t_nom(slews[:, None], loads[None, :])
    r = 50.0
    psi_n = lambda z: 1 + 0.25 * z                                # noqa: E731
    nom = _shape(0.7, 1e3, psi_n)
    same = ArcModel((nom,), (_shape(0.15, r * 1e3, psi_n),))
    assert same.ratios[0] == pytest.approx(r)
    tgt_slews = np.array([300.0, 1000, 5000, 16000])               # s / r = 6 .. 320
    p = predict(same, slews, loads, table, tgt_slews, loads, (1.25, 1.25), 1e-3)
    # Equal shapes: exactly time similarity, the nominal table read at s / r.
    assert np.allclose(p.values, r * t_nom(tgt_slews[:, None] / r, loads[None, :]), rtol=1e-12)
    assert np.allclose(p.step, r * (2 + 1.5 * loads)[None, :].repeat(4, 0))
    # A shape that moves with V adds r t0 (psi_V(z) - psi_nom(z)), z = ramp / (r t0).
    psi_v = lambda z: 1 + 0.25 * z + 0.1 * np.sqrt(z)             # noqa: E731
    moved = ArcModel((nom,), (_shape(0.15, r * 1e3, psi_v),))
    q = predict(moved, slews, loads, table, tgt_slews, loads, (1.25, 1.25), 1e-3)
    t0 = 2 + 1.5 * loads[None, :]
    z = 1.25 * tgt_slews[:, None] / (r * t0)
    assert np.allclose(q.values - p.values, r * t0 * (moved.target[0](z) - nom(z)), rtol=1e-9)
    assert np.allclose(q.values - p.values, r * t0 * 0.1 * np.sqrt(z), rtol=0.05)
    # Beyond the nominal grid the nominal residual is held at its last slew, not extrapolated.
    far = np.array([40000.0])                                      # s / r = 800 > 320
    f = predict(moved, slews, loads, table, far, loads, (1.25, 1.25), 1e-3)
    z_far, z_edge = 1.25 * far[0] / (r * t0), 1.25 * 320 / t0
    residual = t_nom(320, loads[None, :]) - t0 - t0 * (nom(z_edge) - 1)
    assert np.allclose(f.values, r * t0 * moved.target[0](z_far) + r * residual, rtol=1e-9)
    # Two stages: the load's share (beta_last x C) scales by the output stage's r, the rest by
    # the first stage's.
    chain = ArcModel((nom, _shape(0.7, 0.5e3, psi_n)),
                     (_shape(0.15, r * 1e3, psi_n), _shape(0.15, 2 * r * 0.5e3, psi_n)))
    c = predict(chain, slews, loads, table, np.array([1e-6]), loads, (1.25, 1.25), 1e-3)
    load_part = 0.5e3 * loads * 1e-3
    assert np.allclose(c.step[0], 2 * r * load_part + r * (t0[0] - load_part))


def test_model_slope_matches_own_table(kit, sample, tt_run):
    """The output stage's step delay per farad at 700 mV from the devices alone against the
    load slope of our own INVx2 table (largest loads, smallest slew): within 2 %."""
    out, _ = sample
    lib = liberty.read(out / "lib" / "TT_700mV_25C" / "INVx2_ASAP7_75t_R.lib").cells[0]
    devs, _ = corner_devices(tt_run, parse_corner("TT_700mV_25C"), "R")
    for table, kind in (("cell_fall", "n"), ("cell_rise", "p")):
        t = lib.timing[0].tables[table][0]
        slope = (t[-1] - t[-2]) / (lib.index_2[-1] - lib.index_2[-2])     # ps / fF
        beta = stage_model(devs, Stage("Y", kind, (Link(6, True),), (Link(6, True),), 0, 12),
                           0.7, False).step_per_farad * 1e-3                # ps / fF
        v = gates.agrees("model_drive_slope", beta, slope, f"INVx2 R TT_700mV_25C {table}")
        assert v.ok, v.line()


def test_scaling_against_own_liberty(kit, sample, tt_run, tmp_path):
    out, _ = sample
    corners = [parse_corner(c) for c in CORNERS.split(",")]
    cells = ["INVx2", "NAND3xp33", "XNOR2xp5"]
    rows, missing = run_scaling(kit, tt_run, corners, [out / "lib"], cells, ["R"],
                                tmp_path / "scaling.md", jobs=3, predicted=tmp_path / "pred")
    # At the nominal supply the prediction is the table itself (r = 1, equal shapes: zero
    # error). The sample has TT_150mV_25C: there r(V) is the predicted slow-down, thousands of
    # times, and the error is a measured number; the goal (median <= 15 %) holds per row with
    # room (measured 0.6-5 %). TT_350mV_25C has no Liberty in the sample and must be listed,
    # not skipped silently.
    nominal = [r for r in rows if r.corner == "TT_700mV_25C"]
    low = [r for r in rows if r.corner == "TT_150mV_25C"]
    assert {(r.cell, r.table) for r in nominal} == {(c, t) for c in cells
                                                   for t in ("cell_rise", "cell_fall")}
    assert all(r.worst < 1e-9 and r.ratio == pytest.approx(1.0) for r in nominal)
    assert {(r.cell, r.table) for r in low} == {(r.cell, r.table) for r in nominal}
    assert all(300 < r.ratio < 30000 and np.isfinite(r.median) and 0 < r.median <= gate("scaling_median")
               for r in low)
    assert len(missing) == len(cells) and all("TT_350mV_25C" in m for m in missing)
    text = (tmp_path / "scaling.md").read_text()
    assert "TT_150mV_25C" in text and "took" in text
    # The predicted tables the datasheet draws: at nominal, the Liberty's own values.
    from lowvolt import liberty
    from lowvolt.predicted import read_prediction
    pr = read_prediction(tmp_path / "pred", "TT_700mV_25C", "NAND3xp33", "R")
    lib = liberty.read(out / "lib" / "TT_700mV_25C" / "NAND3xp33_ASAP7_75t_R.lib").cells[0]
    g = next(g for g in lib.timing if g.related_pin == "A")
    p = next(p for p in pr.groups if p["related_pin"] == "A" and p["when"] == g.when)
    assert np.allclose(p["cell_fall"], g.tables["cell_fall"], rtol=1e-9)
    assert read_prediction(tmp_path / "pred", "TT_150mV_25C", "NAND3xp33", "R").nominal == "TT_700mV_25C"
    assert read_prediction(tmp_path / "pred", "TT_350mV_25C", "NAND3xp33", "R") is None


def test_fit_bad_corner():
    p = lowvolt("fit", "--corners", "TT_7V", check=False)
    assert p.returncode == 2 and "TT_7V" in p.stderr
