"""The independent reference's parts, each on inputs whose answer is known: Liberty's Boolean
expressions, the input edge from a driver table or a ramp, a kit cell's extraction, OpenSTA's
interpolation, and every gate of validate just past and just inside its limit."""
import math
import re

import numpy as np
import pytest

from lowvolt import gates
from lowvolt.check import boolexpr, libfile
from lowvolt.check import validate as V
from lowvolt.check.direct import stimulus, subckt
from lowvolt.kit import KitError
from lowvolt.spec import gate

from conftest import ROOT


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

# 1.01 x the bound past it, 0.99 x inside. These cases judge figures the test sets, so the only
# noise in the comparison is float rounding (about 1e-16 of the value), nine orders below 1 % of
# the smallest bound (reference_exact, 1e-5); a run's own noise is what each bound and floor
# states in spec.toml.
PAST, INSIDE = 1.01, 0.99

# Which spec gate each Liberty entry type is held to, written out here: a change in the code's
# choice (lowvolt.gates.reference_tolerance, which validate calls for every check) fails this.
ENTRY_GATE = {
    **{t: "offgrid_worst" for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
    "rise_power": "reference_power", "fall_power": "reference_power",
    "leakage_power": "reference_leakage", "cell_leakage_power": "reference_leakage",
    **{t: "reference_capacitance" for t in ("capacitance", "rise_capacitance", "fall_capacitance")},
    **{t: "reference_exact" for t in ("nom_voltage", "nom_temperature", "nom_process", "voltage_map",
                                      "operating_conditions", "input_voltage", "output_voltage",
                                      "max_transition", "max_capacitance", "default_max_transition",
                                      "area", "normalized_driver_waveform load")},
}


def _check(table, ours, ref, tol, floor=0.0):
    return V.Check("lib_TT_700mV_25C", "INVx2_ASAP7_75t_R", "A->Y", table, "x", ours, ref, tol, floor)


def test_each_entry_type_has_its_spec_gate():
    for entry, name in ENTRY_GATE.items():
        assert gates.reference_tolerance(entry) == gate(name), entry
    with pytest.raises(KeyError, match="no bound"):
        gates.reference_tolerance("nokit_table")


def test_validate_reads_the_spec_when_it_checks(spec_copy):
    """A copy of the spec with each reference gate changed changes the bound validate's checks
    are made with (no bound copied at import)."""
    before = {entry: gates.reference_tolerance(entry) for entry in ENTRY_GATE}
    spec_copy(**{name: 3 * gate(name) for name in set(ENTRY_GATE.values())})
    for entry, tol in before.items():
        assert gates.reference_tolerance(entry) == pytest.approx(3 * tol), entry
        # a value 1.01 x the old bound past its reference now passes
        assert _check(entry, 12.5 * (1 + tol * PAST), 12.5, gates.reference_tolerance(entry)).ok


@pytest.mark.parametrize("table", list(ENTRY_GATE))
@pytest.mark.parametrize("ref", [12.5, -12.5])
def test_relative_gates(table, ref):
    """Each relative gate, on a value above and below its reference (too large and too small,
    a max for a min and the converse), with a positive and a negative reference, at the
    tolerance the code gives that entry type."""
    tol = gates.reference_tolerance(table)
    for sign in (+1, -1):
        assert not _check(table, ref * (1 + sign * tol * PAST), ref, tol).ok
        assert _check(table, ref * (1 + sign * tol * INSIDE), ref, tol).ok
    assert not _check(table, -ref, ref, tol).ok                  # a sign flip
    assert not _check(table, math.nan, ref, tol).ok              # a missing value
    assert not _check(table, ref, math.nan, tol).ok              # a reference that did not run
    assert not _check(table, math.inf, ref, tol).ok              # a garbled one
    assert not _check(table, 1.0, 0.0, tol).ok and _check(table, 0.0, 0.0, tol).ok
    missing = V.absent("lib_TT_700mV_25C", "INVx2_ASAP7_75t_R", "A->Y", table, "not stated")
    assert not missing.ok


@pytest.mark.parametrize("table, floor", [("cell_rise", gates.delay_floor(400.0)),
                                          ("cell_fall", gates.delay_floor(400.0)),
                                          ("rise_power", gates.power_floor(0.3, 0.0, 0.0)),
                                          ("fall_power", gates.power_floor(0.0, 2.0, 0.0)),
                                          ("fall_power", gates.power_floor(0.0, 0.0, 0.01)),
                                          ("leakage_power", gates.leakage_floor(0.7) / 1e-12),
                                          ("normalized_driver_waveform", gates.driver_floor(20.0))])
def test_absolute_floors(table, floor):
    """A value near zero is judged against its floor (a share of the slew, of the cycle energy,
    the solver's current): just past it fails on either side, just inside passes."""
    tol = 0.0 if table == "normalized_driver_waveform" else gates.reference_tolerance(table)
    ref = floor / 10          # far below the floor: the relative bound alone would fail
    for sign in (+1, -1):
        assert not _check(table, ref + sign * floor * PAST, ref, tol, floor).ok
        assert _check(table, ref + sign * floor * INSIDE, ref, tol, floor).ok


def test_floors_are_the_spec_shares():
    assert gates.delay_floor(400.0) == pytest.approx(gate("reference_delay_floor") * 400.0)
    assert gates.driver_floor(20.0) == pytest.approx(gate("reference_driver") * 20.0)
    assert gates.leakage_floor(0.7) == pytest.approx(gate("reference_leakage_floor") * 0.7)


@pytest.mark.parametrize("term", ["cycle", "leakage", "tail"])
def test_power_floor_each_term_decides_alone(term):
    """The internal-energy floor is the largest of three terms: each, with the other two far
    below it, decides the verdict alone -- just past it fails on either side, just inside passes,
    and without that term the same value fails."""
    share = {"cycle": gate("reference_power_floor"), "leakage": gate("reference_power_leak_floor"),
             "tail": gate("reference_power_tail")}
    # the deciding term's input sized so that its floor is 1 fJ; the others at a tenth of theirs
    args = {t: (1.0 if t == term else 0.1) / share[t] for t in share}
    floor = gates.power_floor(args["cycle"], args["leakage"], args["tail"])
    assert floor == pytest.approx(1.0)
    without = gates.power_floor(*[0.0 if t == term else args[t] for t in ("cycle", "leakage", "tail")])
    assert without == pytest.approx(0.1)
    ref, tol = 1e-3, gates.reference_tolerance("fall_power")
    for sign in (+1, -1):
        assert not _check("fall_power", ref + sign * PAST, ref, tol, floor).ok
        assert _check("fall_power", ref + sign * INSIDE, ref, tol, floor).ok
        assert not _check("fall_power", ref + sign * INSIDE, ref, tol, without).ok


@pytest.mark.parametrize("side", [+1, -1])
def test_one_check_just_past_among_passing_ones(side):
    """Of many checks of a cell (every entry type, several points), one just past its bound on
    one side fails, and only it."""
    checks = []
    for k, table in enumerate(ENTRY_GATE):
        tol = gates.reference_tolerance(table)
        for point in range(3):
            ref = 10.0 + point
            checks.append(_check(table, ref * (1 + side * tol * INSIDE), ref, tol))
    odd = 7
    c = checks[odd]
    checks[odd] = _check(c.table, c.direct * (1 + side * c.tol * PAST), c.direct, c.tol)
    failed = [i for i, c in enumerate(checks) if not c.ok]
    assert failed == [odd]


@pytest.mark.parametrize("table", ["function", "timing_sense", "when", "timing", "operating_conditions",
                                   "default_operating_conditions", "internal_power when"])
def test_exact_gates(table):
    """A count of mismatches (vectors, states, names) must be zero: one is a failure."""
    assert _check(table, 0.0, 0.0, 0.0).ok
    assert not _check(table, 1.0, 0.0, 0.0).ok


# --- validate's header and limit checks on a committed sample, as validate makes them ------------

SAMPLE_LIB = ROOT / "samples" / "NAND3xp33_ASAP7_75t_R_TT_700mV_25C.lib"


def _header_checks(kit, text, tmp_path):
    p = tmp_path / SAMPLE_LIB.name
    p.write_text(text)
    facts = libfile.read(p)
    return V.header_checks(kit, facts, V.named_corner(facts.name), "R", facts.cells)


def test_header_check_reads_the_spec(kit, tmp_path, spec_copy):
    """nom_voltage written 1.01 x reference_exact above and below the corner's supply fails
    validate's header check, 0.99 x passes; with the bound in a copy of the spec widened, the
    same file passes: the check takes its bound from the spec when it is made."""
    tol, text = gate("reference_exact"), SAMPLE_LIB.read_text()
    assert "nom_voltage : 0.7;" in text

    def verdict(factor):
        planted = text.replace("nom_voltage : 0.7;", f"nom_voltage : {0.7 * (1 + factor * tol)!r};")
        return next(c for c in _header_checks(kit, planted, tmp_path) if c.table == "nom_voltage").ok
    assert [verdict(f) for f in (PAST, -PAST, INSIDE, -INSIDE)] == [False, False, True, True]
    spec_copy(reference_exact=tol * 1.1)
    assert verdict(PAST) and verdict(-PAST)


@pytest.mark.parametrize("side", [+1, -1])
def test_one_pin_max_transition_just_past(kit, tmp_path, side):
    """Of the cell's input pins (each max_transition the grid's end, 320 ps), one written 1.01 x
    reference_exact off fails alone; 0.99 x passes; every other header check still passes."""
    tol, text = gate("reference_exact"), SAMPLE_LIB.read_text()
    pins = [m.start(1) for m in re.finditer(r"(?m)^\s+(max_transition : 320;)", text)]
    assert len(pins) == 3
    for factor, ok in ((PAST, False), (INSIDE, True)):
        at = pins[1]
        planted = text[:at] + f"max_transition : {320 * (1 + side * factor * tol)!r};" + \
            text[at + len("max_transition : 320;"):]
        checks = _header_checks(kit, planted, tmp_path)
        failed = [c for c in checks if not c.ok]
        if ok:
            assert not failed, [c.line() for c in failed]
        else:
            assert [(c.table, c.arc) for c in failed] == [("max_transition", "B")], [c.line() for c in failed]
