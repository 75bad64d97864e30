"""lowvolt fit: Eq. (1) fitted to ngspice sweeps, and the supply-scaling plumbing."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import lowvolt
from lowvolt.corners import parse_corner
from lowvolt.devicefit import Fit, holdout
from lowvolt.devsweep import VDS_HOLD, DeviceKey, run_sweeps
from lowvolt.fitrun import run_fits, run_scaling
from lowvolt.scaling import output_stages, stack_current, table_iv
from lowvolt.simulate import Simulator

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
    assert abs(model / measured - 1) <= 0.05
    # And the report's held-out worst agrees with an evaluation from the file alone.
    from lowvolt.devicefit import Domain
    dom = Domain(0.35, fit.meta["domain"]["VGS_max"], 0.35)
    hp = holdout(sw, dom)
    worst = np.max(np.abs(fit.current(hp.vgs, hp.vds, hp.vbs) / hp.current - 1))
    assert math.isclose(worst, fit.meta["holdout_worst_rel_error"], rel_tol=1e-6)


def test_stack_and_ratio(kit, tmp_path):
    corners = [parse_corner(c) for c in CORNERS.split(",")]
    run = run_fits(kit, corners, tmp_path, ["R"])
    n = table_iv(run.sweeps[DeviceKey("TT", 25, "R", "n")])
    one, three = stack_current(n, 1, 0.7, 0.35), stack_current(n, 3, 0.7, 0.35)
    assert one == pytest.approx(n(0.7, 0.35))
    assert 0.2 * one < three < 0.8 * one
    assert output_stages(kit, "NAND3xp33", "R", "Y", "A", out_rise=False)[-1].depth == 3
    assert len(output_stages(kit, "BUFx8", "R", "Y", "A", out_rise=True)) == 2


def test_scaling_against_own_liberty(kit, sample, tmp_path):
    out, _ = sample
    corners = [parse_corner(c) for c in CORNERS.split(",")]
    run = run_fits(kit, corners, tmp_path, ["R"])
    rows, missing = run_scaling(kit, run, corners, out / "lib", ["INVx2", "NAND3xp33"], ["R"],
                                tmp_path / "scaling.md")
    # At the nominal supply the prediction is the table itself (r = 1, zero error). The
    # sample has TT_150mV_25C: there r(V) is the predicted slow-down, thousands of times,
    # and the error is a measured number, not zero. TT_350mV_25C has no Liberty in the
    # sample and must be listed, not skipped silently.
    nominal = [r for r in rows if r.corner == "TT_700mV_25C"]
    low = [r for r in rows if r.corner == "TT_150mV_25C"]
    assert {(r.cell, r.table) for r in nominal} == {(c, t) for c in ("INVx2", "NAND3xp33")
                                                   for t in ("cell_rise", "cell_fall")}
    assert all(r.worst < 1e-9 and r.ratio == pytest.approx(1.0) for r in nominal)
    assert {(r.cell, r.table) for r in low} == {(r.cell, r.table) for r in nominal}
    assert all(300 < r.ratio < 30000 and np.isfinite(r.median) and r.median > 0 for r in low)
    assert len(missing) == 2 and all("TT_350mV_25C" in m for m in missing)
    assert "TT_150mV_25C" in (tmp_path / "scaling.md").read_text()


def test_fit_bad_corner():
    p = lowvolt("fit", "--corners", "TT_7V", check=False)
    assert p.returncode == 2 and "TT_7V" in p.stderr
