"""Each interpolation the project reads a table with, off the grid in both axes, in the first,
an inner and the last interval of each axis, on a table whose four corners around every point
all differ (no plane through them), against the formula written out here. No simulation."""
import math

import numpy as np
import pytest

from lowvolt.check.validate import interpolate
from lowvolt.datasheet import CycleEnergy, minimum_energy
from lowvolt.ramp import PathTable, Shape
from lowvolt.scaling import ArcModel, predict
from lowvolt.stack import DeviceIV

SLEWS = np.array([5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0])
LOADS = np.array([0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04])


def _table(x, y):
    """Values on a grid, curved along both axes and across them: around any point the four
    corners differ and no bilinear formula reproduces the table between grid lines."""
    i, j = np.meshgrid(np.arange(len(x)), np.arange(len(y)), indexing="ij")
    return 3.0 + i ** 2 + 2.0 * j ** 1.5 + 0.7 * i * j ** 2 + 0.05 * i ** 3 * j


def _bilinear(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    """The bilinear formula on the cell [x0, x1] x [y0, y1]: q at (x0, y0), (x1, y0), (x0, y1),
    (x1, y1)."""
    fx = (x - x0) / (x1 - x0)
    fy = (y - y0) / (y1 - y0)
    return (1 - fx) * (1 - fy) * q00 + fx * (1 - fy) * q10 + (1 - fx) * fy * q01 + fx * fy * q11


def _points(x, y):
    """(i, j, x, y): a point inside cell [x_i, x_i+1] x [y_j, y_j+1] at unequal shares of each,
    in the first, an inner and the last interval of each axis, and mixed."""
    out = []
    for i, fx in ((0, 0.3), (3, 0.55), (len(x) - 2, 0.8)):
        for j, fy in ((0, 0.7), (2, 0.4), (len(y) - 2, 0.25)):
            out.append((i, j, x[i] + fx * (x[i + 1] - x[i]), y[j] + fy * (y[j + 1] - y[j])))
    return out


def _expected(x, y, v, i, j, px, py):
    corners = (v[i, j], v[i + 1, j], v[i, j + 1], v[i + 1, j + 1])
    assert len(set(corners)) == 4
    return _bilinear(x[i], x[i + 1], y[j], y[j + 1], *corners, px, py)


def test_table_is_not_bilinear():
    """No one bilinear function of the index values holds the table (a least-squares fit of
    a + b x + c y + d x y misses it by more than a unit): a reader that interpolated across the
    whole grid, or in the wrong cell, would not match the formula above."""
    v = _table(SLEWS, LOADS)
    x, y = np.meshgrid(SLEWS, LOADS, indexing="ij")
    basis = np.stack([np.ones(x.size), x.ravel(), y.ravel(), (x * y).ravel()], axis=1)
    coef, *_ = np.linalg.lstsq(basis, v.ravel(), rcond=None)
    assert np.max(np.abs(basis @ coef - v.ravel())) > 1.0


@pytest.mark.parametrize("i, j, x, y", _points(SLEWS, LOADS))
def test_validate_interpolate_off_grid(i, j, x, y):
    """lowvolt validate reads a Liberty table as OpenSTA does: bilinear in the index values."""
    v = _table(SLEWS, LOADS)
    assert interpolate(SLEWS, LOADS, v, x, y) == pytest.approx(_expected(SLEWS, LOADS, v, i, j, x, y), rel=1e-12)


def _device():
    vgs = np.linspace(-0.1, 0.7, 9)                      # uniform, as the sweep's
    vds = np.array([0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.7])  # increasing, not uniform
    logi = -30.0 + _table(vgs, vds) / 10.0
    return DeviceIV(None, 0.0, vgs, vds, logi, 0.0259), vgs, vds, logi


@pytest.mark.parametrize("k", range(9))
def test_device_table_off_grid(k):
    """stack.DeviceIV: bilinear in (VGS, VDS) on the log current, the current its exponential."""
    dev, vgs, vds, logi = _device()
    i, j, g, d = _points(vgs, vds)[k]
    want = _expected(vgs, vds, logi, i, j, g, d)
    assert float(dev._table(np.array(g), np.array(d))) == pytest.approx(want, rel=1e-12)
    assert float(dev(g, d)) == pytest.approx(math.exp(want), rel=1e-12)


@pytest.mark.parametrize("k", range(9))
def test_path_table_scalar_off_grid(k):
    """ramp.PathTable.scalar: bilinear in (u, log I) along u, then linear in I (not log I)
    along v, on a regular grid from 0."""
    vdd = 0.7
    u, v = np.linspace(0.0, vdd, 6), np.linspace(0.0, vdd, 8)
    logi = -25.0 + _table(u, v) / 8.0
    f = PathTable(u, v, logi).scalar()
    a, b, pu, pv = _points(u, v)[k]
    wu = (pu - u[a]) / (u[a + 1] - u[a])
    wv = (pv - v[b]) / (v[b + 1] - v[b])
    r0 = (1 - wu) * logi[a, b] + wu * logi[a + 1, b]
    r1 = (1 - wu) * logi[a, b + 1] + wu * logi[a + 1, b + 1]
    assert len({logi[a, b], logi[a + 1, b], logi[a, b + 1], logi[a + 1, b + 1]}) == 4
    assert f(pu, pv) == pytest.approx((1 - wv) * math.exp(r0) + wv * math.exp(r1), rel=1e-12)


def _same_shape(vdd, step_per_farad):
    z = np.concatenate([[0.0], np.geomspace(1e-2, 3e3, 30)])
    return Shape(vdd, vdd / step_per_farad, 1.0, z, 1 + 0.25 * z + 0.1 * np.sqrt(z))


@pytest.mark.parametrize("r", [1.0, 50.0])
def test_scaling_predict_reads_the_nominal_table_bilinearly_off_grid(r):
    """scaling.predict with the same stage shape at both supplies is the nominal table read at
    slew / r, times r: off grid in both axes, the table read bilinearly between its points."""
    table = 10.0 + _table(SLEWS, LOADS)
    arc = ArcModel((_same_shape(0.7, 1e3),), (_same_shape(0.15, r * 1e3),))
    assert arc.ratios[0] == pytest.approx(r)
    pts = _points(SLEWS, LOADS)
    slews = np.array(sorted({x for _, _, x, _ in pts})) * r
    loads = np.array(sorted({y for _, _, _, y in pts}))
    p = predict(arc, SLEWS, LOADS, table, slews, loads, (1.25, 1.25), 1e-3)
    for i, j, x, y in pts:
        got = p.values[list(slews).index(x * r), list(loads).index(y)]
        assert got == pytest.approx(r * _expected(SLEWS, LOADS, table, i, j, x, y), rel=1e-9)


def test_minimum_energy_curve_between_supplies():
    """The datasheet's minimum-energy estimate: between two characterised supplies the dynamic
    energy is a straight line in log-log, the leakage energy exponential in V; checked in the
    first, an inner and the last interval, at points off the supplies."""
    pts = [CycleEnergy(0.15, 0.6, 9.0, 90.0), CycleEnergy(0.35, 3.0, 0.9, 5.0),
           CycleEnergy(0.5, 6.0, 0.25, 2.0), CycleEnergy(0.7, 10.0, 0.1, 1.0)]
    m = minimum_energy("R", pts)
    v, total = np.array(m.curve[0]), np.array(m.curve[1])
    for lo, hi, share in ((pts[0], pts[1], 0.3), (pts[1], pts[2], 0.6), (pts[2], pts[3], 0.85)):
        k = int(np.argmin(np.abs(v - (lo.supply + share * (hi.supply - lo.supply)))))
        x = v[k]
        assert lo.supply < x < hi.supply
        t = (math.log(x) - math.log(lo.supply)) / (math.log(hi.supply) - math.log(lo.supply))
        dyn = math.exp((1 - t) * math.log(lo.dynamic) + t * math.log(hi.dynamic))
        s = (x - lo.supply) / (hi.supply - lo.supply)
        leak = math.exp((1 - s) * math.log(lo.leakage) + s * math.log(hi.leakage))
        assert total[k] == pytest.approx(dyn + leak, rel=1e-9)
