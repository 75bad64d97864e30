"""Every table value judged by the table's own shape (lowvolt/check/shape.py, issue 25): one
value x2 or x0.5 of each table kind, at an interior point and at the end of each axis (the
last interval's outer point, where the value is extrapolated from its two inner neighbours),
fails a shape check at that very point; the pristine tables pass. No simulation: the
committed samples/AOI22xp5_ASAP7_75t_SL_TT_700mV_25C.lib (characterised by the current code;
SL, whose power tables the reference passes at TT_700mV_25C), read and judged in place."""
import copy

import numpy as np
import pytest

from lowvolt.check import libfile, shape
from lowvolt.spec import gate

from conftest import ROOT

FIXTURE = ROOT / "samples" / "AOI22xp5_ASAP7_75t_SL_TT_700mV_25C.lib"
WHEN = "(A2 * !B1 * !B2)"


@pytest.fixture(scope="module")
def cell():
    return libfile.read(FIXTURE).cells[0]


def _group(cell, table):
    """The worst-case A1->Y timing group; the first A1->Y power group (power has no worst-case
    group)."""
    if table in shape.POWER:
        return next(g for g in cell.power if g.related_pin == "A1" and g.when == WHEN)
    return next(g for g in cell.timing if g.related_pin == "A1" and g.when is None)


def _failed(cell, table):
    return [c for c in shape.shape_checks("x", cell) if c.table == f"{table} shape" and not c.ok]


@pytest.mark.parametrize("table", shape.TIMING + shape.POWER)
def test_pristine_tables_pass(cell, table):
    failed = _failed(cell, table)
    assert not failed, "\n".join(c.line() for c in failed[:10])


POINTS = {"interior": (3, 3), "index_1-end": (6, 3), "index_2-end": (3, 6)}


def _cases(unmet: dict):
    for table in shape.TIMING + shape.POWER:
        for where in POINTS:
            for factor in (2.0, 0.5):
                mark = unmet.get((table, where, factor))
                yield pytest.param(table, where, factor, marks=[mark] if mark else [],
                                   id=f"{table}-{where}-x{factor:g}")


# fall_power is judged against the cycle energy: a value a tenth of it, doubled or halved,
# stays within the bound
@pytest.mark.parametrize("table, where, factor", list(_cases({
    ("fall_power", "interior", 2.0): pytest.mark.unmet("shape-fall-power-small-values"),
    ("fall_power", "interior", 0.5): pytest.mark.unmet("shape-fall-power-small-values"),
    ("fall_power", "index_2-end", 2.0): pytest.mark.unmet("shape-fall-power-small-values"),
    ("fall_power", "index_2-end", 0.5): pytest.mark.unmet("shape-fall-power-small-values"),
})))
def test_one_value_wrong_is_caught_at_its_point(cell, table, where, factor):
    g = _group(cell, table)
    i, j = POINTS[where]
    bad = copy.deepcopy(cell)
    h = _group(bad, table)
    h.tables[table] = h.tables[table].copy()
    h.tables[table][i, j] *= factor
    at = f"slew {g.index_1[i]:.4g}, load {g.index_2[j]:.4g}"
    hits = [c for c in _failed(bad, table) if c.arc == ("A1->Y" + (f" when {WHEN}" if table in shape.POWER else ""))
            and (c.point.endswith(at) or f"load {g.index_2[j]:.4g} to" in c.point or c.point.endswith(f"to {g.index_2[j]:.4g}"))]
    assert hits, f"{table} [{i},{j}] x{factor:g} ({g.tables[table][i, j]:.4g}) not caught"
    assert any(c.point.endswith(at) for c in hits), [c.line() for c in hits]


def test_prediction_is_linear_in_the_index_at_the_ends_too():
    """A table linear in both indices departs nowhere; a bend of known size departs by it."""
    i1, i2 = np.array([5, 10, 20, 40, 80.0]), np.array([1, 2, 4, 8.0])
    v = 3 + 0.5 * i1[:, None] + 2 * i2[None, :]
    for axis, x in ((0, i1), (1, i2)):
        assert np.allclose(shape.predict(v, x, axis), v)
    bent = v.copy()
    bent[4, 3] += 10.0      # the corner: extrapolated from [2..3, 3] and [4, 1..2]
    p = shape.predict(bent, i2, 1)
    assert p[4, 3] == pytest.approx(v[4, 3]) and p[4, 2] != pytest.approx(v[4, 2])


def test_departure_bounds_are_the_spec_s():
    """Just inside and just past each bound, on each side: one value of a table linear in both
    indices moved up or down until its smaller departure is 0.99 and 1.01 of the bound; the
    check at that point passes and fails."""
    from lowvolt.check.libfile import CellFacts, Group
    i1, i2 = np.array([5, 10, 20, 40.0]), np.array([1, 2, 4, 8.0])
    v = 3 + 0.5 * i1[:, None] + 2 * i2[None, :]
    for t in shape.TIMING + shape.POWER:
        b = gate(f"shape_{t}_both")

        def group(e):
            tables = {"rise_power": v.copy(), "fall_power": v.copy()} if t in shape.POWER else {t: v.copy()}
            tables[t][1, 1] = v[1, 1] * (1 + e)
            return Group("Y", "A", None, "negative_unate", i1, i2, tables)

        for sign in (1, -1):
            for share, ok in ((0.99, True), (1.01, False)):
                lo, hi = 0.0, sign * 0.9      # bisection on the factor for the wanted departure
                for _ in range(60):
                    mid = (lo + hi) / 2
                    d = shape.departures(group(mid), t)["both"][0][1, 1]
                    lo, hi = (mid, hi) if d < share * b else (lo, mid)
                cell = CellFacts("X", ("A",), ("Y",), {}, {}, [] if t in shape.POWER else [group(lo)],
                                 [group(lo)] if t in shape.POWER else [], [], None)
                checks = [c for c in shape.shape_checks("x", cell) if c.table == f"{t} shape"
                          and c.point.startswith("along both") and c.point.endswith("slew 10, load 2")]
                assert len(checks) == 1 and checks[0].ok is ok, (t, sign, share, checks[0].line())


def test_both_is_the_smaller_departure_whichever_axis_has_it():
    """A bend along index_1 only, then along index_2 only: "both" takes the smaller of the two
    axes' departures (the other axis' zero) in either order, each axis its own."""
    from lowvolt.check.libfile import Group
    i1, i2 = np.array([5, 10, 20, 40.0]), np.array([1, 2, 4, 8.0])
    flat = 3 + 0.5 * i1[:, None] + 2 * i2[None, :]
    for bent_axis in (0, 1):
        # a bend along one axis: a function of that index alone, added at every point
        bend = (i1 ** 2)[:, None] * np.ones_like(i2)[None, :] if bent_axis == 0 else \
            np.ones_like(i1)[:, None] * (i2 ** 2)[None, :]
        v = flat + 0.01 * bend
        d = shape.departures(Group("Y", "A", None, "negative_unate", i1, i2, {"cell_rise": v}), "cell_rise")
        bent, straight = ("index_1", "index_2") if bent_axis == 0 else ("index_2", "index_1")
        assert np.all(d[bent][0] > 0)      # a quadratic: the linear prediction misses it everywhere
        assert np.allclose(d[straight][0], 0)
        assert np.allclose(d["both"][0], 0)


def test_scale_is_the_largest_of_the_three_points():
    """The local scale is the largest magnitude among a point and its two neighbours, in
    whichever position the largest sits."""
    for m in (np.array([[1.0], [5.0], [2.0]]), np.array([[5.0], [1.0], [2.0]]), np.array([[1.0], [2.0], [5.0]])):
        s = shape.local_scale(m, 0)
        assert s[1, 0] == 5.0
