"""The independent reference's parts, each on inputs whose answer is known: Liberty's Boolean
expressions, the input edge from a driver table or a ramp, a kit cell's extraction, OpenSTA's
interpolation, and every gate of validate just past and just inside its limit."""
import math

import numpy as np
import pytest

from lowvolt.check import boolexpr
from lowvolt.check import validate as V
from lowvolt.check.direct import stimulus, subckt
from lowvolt.kit import KitError


# --- Boolean expressions -------------------------------------------------------------------------

@pytest.mark.parametrize("text, table", [
    ("!A", {(0,): 1, (1,): 0}),
    ("A'", {(0,): 1, (1,): 0}),
    ("(A * B)", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A & B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A + B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A | B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A ^ B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!(A ^ B)", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("(A*B)'", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A + B * 0", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 1}),
    ("1", {(0, 0): 1, (1, 1): 1}),
])
def test_expression_truth_tables(text, table):
    f = boolexpr.parse(text)
    for bits, want in table.items():
        assert f(dict(zip("AB", bits))) == want, (text, bits)


def test_expression_precedence_and_the_writers_forms():
    # OR looser than XOR looser than AND; NOT binds tightest
    f = boolexpr.parse("A + B ^ C * !A")
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert f({"A": a, "B": b, "C": c}) == (a | (b ^ (c & (1 - a))))
    maj = boolexpr.parse("(!A * !B) + (!A * !C) + (!B * !C)")
    assert [v["A"] * 4 + v["B"] * 2 + v["C"] for v in maj.satisfying(("A", "B", "C"))] == [0, 1, 2, 4]
    when = boolexpr.parse('"(A2 * !B1 * B2)"')
    assert when.satisfying(("A2", "B1", "B2")) == [{"A2": 1, "B1": 0, "B2": 1}]
    assert boolexpr.parse("B").satisfying(("A", "B")) == [{"A": 0, "B": 1}, {"A": 1, "B": 1}]


@pytest.mark.parametrize("bad", ["", "A +", "(A * B", "A * * B", "A $ B", "A)"])
def test_expression_errors_name_the_text(bad):
    with pytest.raises(boolexpr.ExprError):
        boolexpr.parse(bad)


def test_expression_needs_every_pin():
    with pytest.raises(boolexpr.ExprError, match="no value for pin C"):
        boolexpr.parse("A * C")({"A": 1})
    with pytest.raises(boolexpr.ExprError, match="not among"):
        boolexpr.parse("A * C").satisfying(("A", "B"))


# --- the input edge ------------------------------------------------------------------------------

def test_ramp_edge_spans_its_thresholds_in_the_slew_times_derate():
    e = stimulus.edge(stimulus.Ramp(0.1, 0.9, 1.0), 20.0, 1e-12)
    assert e.when(0.9) - e.when(0.1) == pytest.approx(20e-12)
    assert e.duration == pytest.approx(25e-12)
    # Liberty: the time between the slew thresholds is the table value times the derate
    e = stimulus.edge(stimulus.Ramp(0.2, 0.8, 0.5), 20.0, 1e-12)
    assert e.when(0.8) - e.when(0.2) == pytest.approx(10e-12)


def test_driver_table_is_read_as_a_timer_reads_a_table():
    w = stimulus.WaveTable("d:rise", (10.0, 30.0), (0.0, 0.5, 1.0), ((0.0, 6.0, 14.0), (0.0, 20.0, 40.0)))
    # on a row, between rows (linear in index_1) and beyond them (extrapolated)
    assert list(stimulus.edge(w, 10.0, 1e-12).times) == pytest.approx([0, 6e-12, 14e-12])
    assert list(stimulus.edge(w, 20.0, 1e-12).times) == pytest.approx([0, 13e-12, 27e-12])
    assert list(stimulus.edge(w, 40.0, 1e-12).times) == pytest.approx([0, 27e-12, 53e-12])
    one = stimulus.WaveTable("d:rise", (10.0,), (0.0, 1.0), ((0.0, 12.0),))
    assert stimulus.edge(one, 5.0, 1e-12).duration == pytest.approx(6e-12)


def test_edge_points_cut_each_segment_by_swing():
    e = stimulus.edge(stimulus.Ramp(0.1, 0.9, 1.0), 8.0, 1.0)
    pts = e.points(1.0, 0.0, 0.7, per_swing=25)
    assert len(pts) == 26 and pts[0] == (1.0, 0.0) and pts[-1] == pytest.approx((11.0, 0.7))
    assert np.allclose(np.diff([v for _, v in pts]), 0.7 / 25)
    falling = e.points(0.0, 0.7, 0.0)
    assert falling[0][1] == 0.7 and falling[-1][1] == 0.0


@pytest.mark.parametrize("table", [
    stimulus.WaveTable("x", (10.0,), (0.0, 1.0), ((0.0, -1.0),)),            # time runs back
    stimulus.WaveTable("x", (10.0,), (0.1, 1.0), ((0.0, 5.0),)),             # no start level
    stimulus.WaveTable("x", (10.0,), (0.0, 0.5), ((0.0, 5.0),)),             # no end level
])
def test_bad_driver_tables_are_refused(table):
    with pytest.raises(stimulus.StimulusError):
        stimulus.edge(table, 10.0, 1e-12)


# --- a kit cell ------------------------------------------------------------------------------------

def test_extracted_cell_is_ngspice_text_with_its_parasitic_subckts(kit):
    c = subckt.cell(kit, "INVx2_ASAP7_75t_R", "R", "pex")
    assert c.ports == ("VSS", "VDD", "A", "Y") and c.signals == ("A", "Y")
    body = c.text.lower()
    assert ".subckt pm_invx2_asap7_75t_r%a" in body and ".subckt pm_invx2_asap7_75t_r%y" in body
    # the parasitic subckts come before the cell that calls them
    assert body.index(".subckt pm_invx2") < body.index(".subckt invx2_asap7_75t_r ")
    devices = [l for l in c.text.splitlines() if l and l[0] in "MNmn"]
    assert len(devices) == 4 and all(l.startswith("N") for l in devices)
    assert "w=" not in body and "$" not in c.text
    assert c.line("7", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}) == "X7 vss vdd a y INVx2_ASAP7_75t_R"


def test_plain_cell_and_errors(kit):
    c = subckt.cell(kit, "NAND3xp33_ASAP7_75t_R", "R", "cdl")
    assert set(c.signals) == {"A", "B", "C", "Y"} and c.text.count("\nN") == 6
    with pytest.raises(KitError, match="no subckt"):
        subckt.cell(kit, "NOPE_ASAP7_75t_R", "R", "pex")
    with pytest.raises(KitError, match="no node"):
        c.line("0", {"A": "a"})


# --- OpenSTA's interpolation -----------------------------------------------------------------------

def test_interpolation_is_bilinear_and_extrapolates_the_end_segments():
    i1, i2 = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0])
    v = np.array([[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]])
    assert V.interpolate(i1, i2, v, 2.0, 20.0) == 5.0
    assert V.interpolate(i1, i2, v, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert V.interpolate(i1, i2, v, 8.0, 10.0) == pytest.approx(7 + (7 - 3) / 2 * 4)
    assert V.interpolate(i1, i2, v, 0.0, 10.0) == pytest.approx(-1.0)


def test_corner_and_its_names():
    c = V.named_corner("lowvolt_asap7_RVT_TT_150mV_25C__INVx2_ASAP7_75t_R")
    assert (c.name, c.process, c.vdd, c.temperature) == ("TT_150mV_25C", "TT", 0.15, 25.0)
    assert V.operating_conditions_name(c) == "PVT_0P15V_25C"
    assert V.operating_conditions_name(V.named_corner("x_FF_770mV_0C")) == "PVT_0P77V_0C"
    with pytest.raises(KitError, match="names no corner"):
        V.named_corner("nokit_lib")


# --- every gate of validate, just past and just inside -----------------------------------------------

PAST, INSIDE = 1.02, 0.98


def _check(table, ours, ref, tol, floor=0.0):
    return V.Check("lib_TT_700mV_25C", "INVx2_ASAP7_75t_R", "A->Y", table, "x", ours, ref, tol, floor)


RELATIVE = [(t, V.TIMING_TOL) for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")] + \
    [(t, V.POWER_TOL) for t in ("rise_power", "fall_power")] + \
    [(t, V.LEAKAGE_TOL) for t in ("leakage_power", "cell_leakage_power")] + \
    [(t, V.CAPACITANCE_TOL) for t in ("capacitance", "rise_capacitance", "fall_capacitance")] + \
    [(t, V.EXACT) for t in ("nom_voltage", "voltage_map", "operating_conditions", "input_voltage",
                            "output_voltage", "max_transition", "max_capacitance", "default_max_transition")]


@pytest.mark.parametrize("table, tol", RELATIVE)
@pytest.mark.parametrize("ref", [12.5, -12.5])
def test_relative_gates(table, tol, ref):
    """Each relative gate, on a value above and below its reference (too large and too small,
    a max for a min and the converse), with a positive and a negative reference."""
    for sign in (+1, -1):
        assert not _check(table, ref * (1 + sign * tol * PAST), ref, tol).ok
        assert _check(table, ref * (1 + sign * tol * INSIDE), ref, tol).ok
    assert not _check(table, -ref, ref, tol).ok                  # a sign flip
    assert not _check(table, math.nan, ref, tol).ok              # a missing value
    assert not _check(table, 1.0, 0.0, tol).ok and _check(table, 0.0, 0.0, tol).ok


@pytest.mark.parametrize("table, floor", [("cell_rise", V.DELAY_FLOOR * 400.0), ("cell_fall", V.DELAY_FLOOR * 400.0),
                                          ("rise_power", V.POWER_FLOOR * 0.3), ("fall_power", V.POWER_LEAK_FLOOR * 2.0),
                                          ("leakage_power", V.LEAKAGE_FLOOR * 0.7 / 1e-12),
                                          ("normalized_driver_waveform", V.DRIVER_TOL * 20.0)])
def test_absolute_floors(table, floor):
    """A value near zero is judged against its floor (a share of the slew, of the cycle energy,
    the solver's current): just past it fails on either side, just inside passes."""
    tol = 0.0 if table == "normalized_driver_waveform" else 0.05
    ref = floor / 10          # far below the floor: the relative bound alone would fail
    for sign in (+1, -1):
        assert not _check(table, ref + sign * floor * PAST, ref, tol, floor).ok
        assert _check(table, ref + sign * floor * INSIDE, ref, tol, floor).ok


@pytest.mark.parametrize("table", ["function", "timing_sense", "when", "timing", "operating_conditions",
                                   "default_operating_conditions", "internal_power when"])
def test_exact_gates(table):
    """A count of mismatches (vectors, states, names) must be zero: one is a failure."""
    assert _check(table, 0.0, 0.0, 0.0).ok
    assert not _check(table, 1.0, 0.0, 0.0).ok
