"""Each worst, least or greatest value the project judges, reports or writes to Liberty, on
unequal inputs given in both orders: every test here fails if min and max trade places (or if
the first or last item is taken for the extreme). Limits written as an axis' last point stand
on a strictly increasing axis: an unsorted one is refused by the writer and by the checker.
No simulation: the committed samples (samples/) and values the tests set."""
import math
import re
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from lowvolt import cli, grid, liberty
from lowvolt.characterize import TimingGroup, default_group, pin_capacitance
from lowvolt.check import libfile, report
from lowvolt.check import validate as V
from lowvolt.datasheet import CycleEnergy, minimum_energy, worst_delay
from lowvolt.driver import Driver, linear
from lowvolt.figures import read as read_figures
from lowvolt.reference import TABLES

from conftest import ROOT

SAMPLES = ROOT / "samples"
NAND3 = SAMPLES / "NAND3xp33_ASAP7_75t_R_TT_700mV_25C.lib"
AOI22 = SAMPLES / "AOI22xp5_ASAP7_75t_R_TT_700mV_25C.lib"
ORDERS = pytest.mark.parametrize("order", ["as given", "reversed"])


def _ordered(items, order):
    return list(items) if order == "as given" else list(reversed(items))


def _two_cells():
    """NAND3xp33 on the kit grid (slews 5..320 ps) and AOI22xp5 on a grid twice as wide
    (10..640 ps): their ends differ, so the library's least and greatest slews are on two
    different cells."""
    lib = liberty.read(NAND3)
    a = lib.cells[0]
    b = liberty.read(AOI22).cells[0]
    b = replace(b, index_1=np.asarray(b.index_1) * 2)
    assert a.index_1[0] < b.index_1[0] and a.index_1[-1] < b.index_1[-1]
    return lib, a, b


def _attr(text: str, name: str) -> list[float]:
    return [float(x) for x in re.findall(rf"\b{name} : ([-0-9.eE+]+);", text)]


# --- written to Liberty --------------------------------------------------------------------------

@ORDERS
def test_written_limits_are_each_cells_grid_end_and_the_library_greatest(order):
    lib, a, b = _two_cells()
    h = lib.header
    driver = Driver("INVx2_chain", linear(h).rise, linear(h).fall, "the tests' driver")
    models = _ordered([replace(a, driver=driver), replace(b, driver=driver)], order)
    text = liberty.render(models, lib.name, h, lib.corner)
    assert _attr(text, "default_max_transition") == [640.0]
    # max_transition per input pin, max_capacitance per output: each cell's own last point
    for m in models:
        body = text[text.index(f"cell ({m.name})"):]
        body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
        assert set(_attr(body, "max_transition")) == {float(m.index_1[-1])}, m.name
        assert set(_attr(body, "max_capacitance")) == {float(m.index_2[-1])}, m.name
    # the driver waveform's rows span the least and the greatest slew of the library's cells
    rows = re.findall(r"normalized_driver_waveform \(\w+\) \{\s*driver_waveform_name : \"[^\"]*\";"
                      r"\s*index_1 \(\"([^\"]+)\"\);", text)
    assert len(rows) == 2
    for r in rows:
        assert [float(x) for x in r.split(",")] == [5.0, 640.0]


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("how", ["reversed", "two swapped"])
def test_writer_refuses_an_unsorted_axis(axis, how):
    lib, a, _ = _two_cells()
    idx = np.asarray(getattr(a, axis), dtype=float)
    bad = idx[::-1].copy() if how == "reversed" else idx.copy()
    if how == "two swapped":
        bad[2], bad[3] = bad[3], bad[2]
    with pytest.raises(liberty.LibertyError, match=f"{axis} is not strictly increasing"):
        liberty.render([replace(a, **{axis: bad})], lib.name, lib.header, lib.corner)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_checker_refuses_an_unsorted_axis(tmp_path, axis):
    """An axis whose last point is not its end: the table is a problem the validator fails,
    never a max_transition that passes because it equals index_1[-1]."""
    text = NAND3.read_text()
    m = re.search(rf'{axis} \("([^"]+)"\);', text[text.index("cell_rise ("):])
    vals = m.group(1).split(", ")
    swapped = ", ".join(vals[:-2] + [vals[-1], vals[-2]])
    start = text.index("cell_rise (") + m.start()
    p = tmp_path / NAND3.name
    p.write_text(text[:start] + text[start:].replace(m.group(0), f'{axis} ("{swapped}");', 1))
    facts = libfile.read(p)
    probs = [pr for c in facts.cells for pr in c.problems]
    assert any(f"{axis} is not strictly increasing" in pr.why for pr in probs), probs
    assert all(not c.ok for c in V.problem_checks(facts.name, probs))


class _Wider:
    """A sample cell's facts with a slew axis twice as wide."""

    def __init__(self, cell):
        self._cell = cell
        self.index_1 = np.asarray(cell.index_1) * 2

    def __getattr__(self, name):
        return getattr(self._cell, name)


@ORDERS
def test_checker_default_max_transition_is_the_greatest_end(kit, order):
    facts = libfile.read(NAND3)
    corner = V.named_corner(facts.name)
    wide = _Wider(libfile.read(AOI22).cells[0])
    cells = _ordered([facts.cells[0], wide], order)
    c = next(c for c in V.header_checks(kit, facts, corner, "R", cells) if c.table == "default_max_transition")
    assert c.direct == 640.0 and c.ours == 320.0 and not c.ok
    # with both cells on the kit grid the file's 320 ps is right
    c = next(c for c in V.header_checks(kit, facts, corner, "R", [facts.cells[0], libfile.read(AOI22).cells[0]])
             if c.table == "default_max_transition")
    assert c.direct == 320.0 and c.ok


@ORDERS
def test_default_group_is_the_pointwise_greatest(order):
    """Two sensitising states, each the slower at different points: the unconditional group
    holds the greater at every point, whatever the order of the states."""
    base = np.arange(1.0, 10.0).reshape(3, 3)
    up = base + np.array([[1, -1, 1], [-1, 1, -1], [1, -1, 1]])
    groups = [TimingGroup("Y", "A", "negative_unate", f"w{k}", None, {t: v * (1 + 0.1 * n) for n, t in enumerate(TABLES)})
              for k, v in enumerate((base, up))]
    d = default_group(_ordered(groups, order))
    for n, t in enumerate(TABLES):
        assert np.array_equal(d.tables[t], np.maximum(base, up) * (1 + 0.1 * n)), t
    assert d.when is None and d.timing_sense == "negative_unate"


@ORDERS
@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_pin_capacitance_is_the_greater_of_rise_and_fall(order, larger):
    """Each of rise and fall the median over the pin's arcs; the pin's capacitance the larger."""
    per_arc = [(0.70, 0.50), (0.72, 0.52), (0.69, 0.49)]
    if larger == "fall":
        per_arc = [(f, r) for r, f in per_arc]
    cap, rise, fall = pin_capacitance(_ordered(per_arc, order))
    assert cap == 0.70 and (rise, fall) == ((0.70, 0.50) if larger == "rise" else (0.50, 0.70))


# --- judged --------------------------------------------------------------------------------------

@ORDERS
def test_interpolation_error_is_the_largest(order):
    """Two points, one a little off the line and one far off (one above it, one below): the
    worst is the far one in either order."""
    at_a, at_b = [0.0, 0.0], [10.0, 10.0]
    at_m = _ordered([5.5, 3.0], order)            # errors 0.5 / 5.5 and 2.0 / 3.0
    e = grid.interpolation_error(0.0, 1.0, 0.5, at_a, at_b, at_m)
    assert e == pytest.approx(2.0 / 3.0)


@ORDERS
def test_extremes_fastest_at_smallest_slowest_at_largest(order):
    def x(t, cell):
        return grid.Extreme(t, cell, "A->Y", "fall_transition", 1.0)
    small = _ordered([x(3.0, "fast"), x(9.0, "slow")], order)
    large = _ordered([x(30.0, "fast"), x(90.0, "slow")], order)
    lo, hi = grid.extremes(small, large)
    assert (lo.cell, lo.transition) == ("fast", 3.0) and (hi.cell, hi.transition) == ("slow", 90.0)


def _run(energy, leak, tail):
    return SimpleNamespace(internal_energy=lambda pin: energy, leakage_energy=leak, energy_tail=tail)


@ORDERS
def test_reference_energy_is_the_greatest_over_states(order):
    """validate's power check: over the sensitising states, the largest internal energy (the
    worst case), the largest leakage energy and the largest tail (the floor's terms), each from
    a different state."""
    runs = _ordered([_run(2e-15, 1e-15, 5e-18), _run(-1e-15, 4e-15, 1e-18), _run(1e-15, 2e-15, 9e-18)], order)
    e, leak, tail = V.worst_energy(runs, "Y", 1e-15)
    assert (e, leak, tail) == pytest.approx((2.0, 4.0, 9e-3))
    with pytest.raises(ValueError):
        V.worst_energy([], "Y", 1e-15)


def _check(cell, error, tol=0.05):
    return V.Check("lowvolt_asap7_RVT_TT_700mV_25C", cell, "A->Y", "cell_rise", "off-grid slew 7, load 1",
                   100.0 * (1 + error), 100.0, tol)


@ORDERS
def test_report_worst_is_the_check_using_most_of_its_bound(order):
    """reports/validate.md's worst per entry type (and the unmet list that reads it): the check
    that uses most of its bound, above or below, not the first or last."""
    checks = _ordered([_check("A_ASAP7_75t_R", +0.01), _check("B_ASAP7_75t_R", -0.04),
                       _check("C_ASAP7_75t_R", +0.02)], order)
    row = report.table(checks, {"lowvolt_asap7_RVT_TT_700mV_25C": ("TT_700mV_25C", "R")})[2]
    assert "B_ASAP7_75t_R" in row and "-4.00%" in row and "| 80.00 |" in row


@ORDERS
def test_figures_keep_the_worst_of_a_key_given_twice(order):
    """A report row given twice under one key (paths.md: pex and cdl at the same corner,
    flavour and edge): the figure the unmet list judges is the larger |error|."""
    head = ("| corner | flavour | netlist | input slew ps | output edge | OpenSTA ps | ngspice ps | error % |\n"
            "|---|---|---|---|---|---|---|---|\n")
    rows = _ordered(["| TT_700mV_25C | R | pex | 20 | rise | 101 | 100 | +3.00 |",
                     "| TT_700mV_25C | R | cdl | 20 | rise | 93 | 100 | -7.00 |"], order)
    f = read_figures("paths.md", head + "\n".join(rows) + "\n")["paths.md:TT_700mV_25C:R:rise"]
    assert f.value == pytest.approx(-0.07)


@ORDERS
def test_path_report_names_the_worst_row(order):
    from lowvolt.path import PathRow, report as path_report
    rows = _ordered([PathRow("l", "TT_700mV_25C", "R", "pex", True, 104.0, 100.0, 20.0),
                     PathRow("l", "TT_700mV_25C", "R", "pex", False, 91.0, 100.0, 20.0)], order)
    text = path_report(rows, "t")
    assert "Worst: TT_700mV_25C R output fall, -9.00 %." in text


@ORDERS
def test_compare_worst_is_the_largest_magnitude(order):
    from lowvolt.compare import _stats
    df = pd.DataFrame(_ordered([dict(ours=102.0, shipped=100.0), dict(ours=85.0, shipped=100.0),
                                dict(ours=101.0, shipped=100.0)], order))
    s = _stats(df)
    assert s["worst %"] == pytest.approx(15.0) and s["median %"] == pytest.approx(2.0)


@ORDERS
def test_validate_cli_prints_the_worst_off_grid_check(order, monkeypatch, tmp_path, capsys):
    """`lowvolt validate --corner`: the worst off-grid line names the check with the largest
    |error|, above or below, in either order."""
    from lowvolt.check import validate as vmod
    d = tmp_path / "TT_700mV_25C"
    d.mkdir()
    (d / "x.lib").write_text("library (x) { }\n")
    checks = _ordered([_check("A_ASAP7_75t_R", +0.01), _check("B_ASAP7_75t_R", -0.03),
                       _check("C_ASAP7_75t_R", +0.02)], order)
    monkeypatch.setattr(vmod, "validate", lambda *a, **k: (checks, ["reference ngspice CPU 0.0 s"]))
    cli.main(["validate", "--corner", "TT_700mV_25C", "--lib-dir", str(tmp_path), "--build", str(tmp_path / "b")])
    line = next(l for l in capsys.readouterr().out.splitlines() if l.startswith("worst off-grid"))
    assert "B_ASAP7_75t_R" in line and "-3.00%" in line


# --- reported on the datasheet -------------------------------------------------------------------

@ORDERS
def test_datasheet_worst_delay_is_the_greatest(order):
    cell = liberty.read(NAND3).cells[0]
    groups = _ordered(cell.timing[:2], order)
    want = max(float(g.tables[t][1, 2]) for g in cell.timing[:2] for t in ("cell_rise", "cell_fall"))
    low = min(float(g.tables[t][1, 2]) for g in cell.timing[:2] for t in ("cell_rise", "cell_fall"))
    assert want > low
    assert worst_delay(replace(cell, timing=groups), 1, 2) == want


@ORDERS
def test_minimum_energy_is_the_least(order):
    pts = _ordered([CycleEnergy(0.7, 10.0, 0.1, 1.0), CycleEnergy(0.35, 3.0, 0.5, 5.0),
                    CycleEnergy(0.15, 0.6, 9.0, 90.0), CycleEnergy(0.5, 6.0, 0.2, 2.0)], order)
    m = minimum_energy("R", pts)
    assert m.supply == 0.35 and m.energy == pytest.approx(3.5)
    assert m.estimate_energy <= 3.5 and 0.15 < m.estimate < 0.5
    assert not math.isnan(m.estimate_energy)


@ORDERS
def test_spec_checker_default_max_transition_is_the_greatest_end(kit, order, tmp_path):
    """tests/test_spec.py's own reading of a written library (its regular expressions): the
    library's default_max_transition against the greatest of its cells' index_1 ends."""
    from test_spec import header_mismatches
    lib, a, b = _two_cells()
    cells = [replace(a, driver=None), replace(b, driver=None)]
    path = liberty.write(tmp_path / "two.lib", _ordered(cells, order), lib.header, lib.corner, name=lib.name)
    text = path.read_text()
    assert not [m for m in header_mismatches(kit, text, "pex") if "max_" in m]
    low = text.replace("default_max_transition : 640;", "default_max_transition : 320;")
    assert low != text
    assert [m for m in header_mismatches(kit, low, "pex") if "max_" in m] == \
        ["default_max_transition: 320.0, spec 640.0"]


class _Store:
    """Measured points of a grid refinement as characterize keeps them (Points), set by the
    test: each arc's values at the interval's ends a, b and at its midpoint m."""

    def __init__(self, at_m):
        self.at_m = at_m          # arc -> {table: value at m}

    def values(self, plan, arc, s, c):
        from lowvolt.characterize import POWER_TABLES
        if s == 1.0:
            return {t: 1.0 for t in TABLES + POWER_TABLES}
        if s == 3.0:
            return {t: 3.0 for t in TABLES + POWER_TABLES}
        return {t: 2.0 for t in TABLES + POWER_TABLES} | self.at_m[arc]

    def point(self, plan, arc, slew, load):
        return None, None, 0

    def leakage(self, plan, arc, s, c):
        return 0.0


@ORDERS
def test_refinement_worst_is_the_largest_over_arcs(order, monkeypatch):
    """characterize._worst: the largest interpolation error over the cell's arcs (one a little
    off the line at the midpoint, one far off), in either order of the arcs."""
    from lowvolt import characterize
    monkeypatch.setattr(characterize, "edge_point", lambda *a: {t: 1.0 for t in TABLES})
    store = _Store({"A->Y": {"cell_rise": 2.1}, "B->Y": {"cell_fall": 2.6}})
    plan = SimpleNamespace(arcs=_ordered(["A->Y", "B->Y"], order), index_1=np.array([1.0, 3.0]), header=None)
    worst = characterize._worst(store, plan, lambda x, other: (x, other), 1.0, 3.0, 2.0, [0.5])
    assert worst == pytest.approx(0.6 / 2.6)


@ORDERS
def test_reference_delay_is_the_greatest_over_states(order, monkeypatch):
    """validate.timing_checks: a group with several sensitising states is held to the slowest
    state's delay and transition (its worst case), whichever state the reference ran first."""
    i1, i2 = np.array([10.0, 20.0]), np.array([1.0, 2.0])
    g = SimpleNamespace(related_pin="A", pin="Y", when=None, index_1=i1, index_2=i2,
                        tables={t: np.full((2, 2), 30.0) for t in TABLES})
    units = SimpleNamespace(time=1e-12)
    ref = SimpleNamespace(model=SimpleNamespace(timing=[g], name="X_ASAP7_75t_R"),
                          facts=SimpleNamespace(name="lowvolt_asap7_RVT_TT_700mV_25C", units=units, slew_derate=1.0),
                          group_states=lambda *a: ([{"B": 0}, {"B": 1}], []),
                          points=[("on-grid", 10.0, [1.0])])

    def run(t):
        return SimpleNamespace(outputs={"Y": SimpleNamespace(delay=t * 1e-12, transition=t * 1e-12)})
    monkeypatch.setattr(V, "_edge_values", lambda *a: _ordered([run(20.0), run(30.0)], order))
    checks = V.timing_checks(ref, {})
    assert len(checks) == 4 and {c.direct for c in checks} == {30.0}
    assert all(c.ok for c in checks)
