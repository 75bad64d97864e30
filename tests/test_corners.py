"""Low-supply corners: names, grids chosen from measurement, and the error for a cell that
does not switch."""
from pathlib import Path

import numpy as np
import pytest

from lowvolt.characterize import ArcJob, NoSwitchError, check_logic, plan_cell, run_arc_job
from lowvolt.corners import Corner, all_corners, resolve
from lowvolt.decks import coarse_runs, unsettled_runs
from lowvolt.grid import REFINE_TOL, interpolation_error, midpoint, scaled_grid, untested
from lowvolt.kit import KitError
from lowvolt.simulate import Simulator

KIT_SLEWS = [5, 10, 20, 40, 80, 160, 320]


def test_twelve_corners_per_flavour_with_their_own_names(kit):
    corners = all_corners(kit)
    assert len(corners) == 12
    c = resolve(kit, "TT_150mV_25C")
    assert (c.vdd, c.temperature) == (0.15, 25.0)
    assert c.operating_conditions == "PVT_0P15V_25C"
    assert c.library_name("RVT") == "lowvolt_asap7_RVT_TT_150mV_25C"
    assert resolve(kit, "SS_350mV_100C").operating_conditions == "PVT_0P35V_100C"
    assert resolve(kit, "FF_500mV_0C").operating_conditions == "PVT_0P5V_0C"


def test_low_corner_at_another_temperature_is_refused(kit):
    with pytest.raises(KitError, match="SS_350mV_100C"):
        resolve(kit, "SS_350mV_25C")


def test_scaled_grid_keeps_the_kit_spacing():
    g = scaled_grid(KIT_SLEWS, 73.49, 9969)
    assert g[0] == 73.5 and g[-1] == 9970
    ratios = np.diff(np.log(g))
    assert np.allclose(ratios, ratios[0], rtol=0.01)
    assert scaled_grid(KIT_SLEWS, 5, 320) == tuple(float(x) for x in KIT_SLEWS)


def test_refinement_tests_each_interval_once_at_its_log_midpoint():
    axis = [20.0, 80.0, 320.0]
    first = untested(axis, set())
    assert [(a, b) for a, b, _ in first] == [(20.0, 80.0), (80.0, 320.0)]
    assert first[0][2] == midpoint(20, 80) == 40.0
    assert untested(axis, {(20.0, 80.0)}) == [first[1]]
    # A kept midpoint makes two new intervals; the tested parent is not tested again.
    assert [(a, b) for a, b, _ in untested([20.0, 40.0, 80.0], {(20.0, 80.0)})] == [(20.0, 40.0), (40.0, 80.0)]


def test_interpolation_error_is_linear_in_the_index_value_as_opensta_interpolates():
    # A straight line in the index value interpolates exactly; a bend does not.
    assert interpolation_error(10, 30, 17.3, [1.0], [3.0], [1.73]) == pytest.approx(0.0, abs=1e-12)
    e = interpolation_error(10, 40, 20, [10.0, 1.0], [40.0, 2.0], [20.0, 1.2])
    assert e == pytest.approx((1 + 1 / 3) / 1.2 - 1)
    assert e > REFINE_TOL
    # A delay measured as exactly zero cannot be judged relatively: it always refines.
    assert interpolation_error(1, 2, 1.5, [-1.0], [1.0], [0.0]) == float("inf")
    # Judged against its step-input delay (scale), a delay crossing zero no longer refines
    # for ever: 0.1 off at a zero crossing is 1 % of a 10-unit step-input delay.
    assert interpolation_error(1, 2, 1.5, [-1.0], [1.2], [0.0], scale=[10.0]) == pytest.approx(0.01)
    assert interpolation_error(1, 2, 1.5, [9.0], [13.0], [10.0], scale=[1.0]) == pytest.approx(0.1)


def test_settled_means_at_the_dc_level_not_the_rail():
    from lowvolt.decks import Deck
    deck = Deck("d", "", (), (), meta=dict(vdd=0.15, runs=[(0, 1), (0, 2)], edges=[(1, False), (2, True)]))
    # Output low settles 7 % of VDD above ground, as SS_150mV_100C does for FAx1 SN.
    values = {"v1_0": 0.0105, "v2_0": 0.1499}
    assert unsettled_runs(deck, values, {1: 0.0106, 2: 0.15}) == []
    assert unsettled_runs(deck, values, {1: 0.0, 2: 0.15}) == [(0, 1)]
    # each edge is its own run: the other edge's run is not re-run with it
    assert unsettled_runs(deck, {"v1_0": 0.0105, "v2_0": 0.12}, {1: 0.0106, 2: 0.15}) == [(0, 2)]


def test_step_cap_judged_per_run():
    """Each edge has its own transient and step cap, judged by the time points that fell on its
    output edge: a run with EDGE_POINTS - 1 is re-run with a cap that gives the edge EDGE_POINTS
    and a fifth, one with EDGE_POINTS is kept, and an edge whose slew came back out of order gets
    a tenth of its cap."""
    from lowvolt.decks import Deck, EDGE_POINTS
    deck = Deck("d", "", (), (), meta=dict(runs=[(0, 1), (0, 2), (1, 1)],
                                           tmax={(0, 1): 1e-12, (0, 2): 1e-12, (1, 1): 1e-12}))
    values = {"s1_0": 25e-12, "p1_0": EDGE_POINTS, "s2_0": 10e-12, "p2_0": EDGE_POINTS - 1,
              "s1_1": -1e-13, "p1_1": 0}
    got = coarse_runs(deck, values)
    assert set(got) == {(0, 2), (1, 1)}
    assert got[(0, 2)] == pytest.approx(min(10e-12 / EDGE_POINTS / 1.2, 0.5e-12))
    assert got[(1, 1)] == pytest.approx(1e-13)


def test_ill_conditioned_energy_caps_the_step_by_its_edge():
    """An edge whose internal energy is small beside the C VDD^2 its rising outputs draw is re-run
    until the cap is an EDGE_POINTS-th of its output's 10-90 % time, whatever the points on the
    edge: just past that cap re-runs, just inside keeps; the rule judges only the runs named."""
    from lowvolt.decks import Deck, EDGE_POINTS
    from lowvolt.power import ILL_CONDITIONED, EdgeContext, EdgeEnergy, ill_conditioned
    slew = 400e-12
    for cap, again in ((1.06 * slew / EDGE_POINTS, True), (1.04 * slew / EDGE_POINTS, False)):
        deck = Deck("d", "", (), (), meta=dict(runs=[(6, 1), (6, 2)], tmax={(6, 1): cap, (6, 2): cap}))
        values = {"s1_6": slew, "p1_6": 3 * EDGE_POINTS, "s2_6": slew, "p2_6": 3 * EDGE_POINTS}
        got = coarse_runs(deck, values, {(6, 1): slew})
        assert ((6, 1) in got) is again and (6, 2) not in got
    c, v = 368.6e-15, 0.7
    just = ILL_CONDITIONED * c * v ** 2
    assert ill_conditioned(EdgeEnergy(0.99 * just, 0, 0, 0), EdgeContext(1, 1), c, v)
    assert not ill_conditioned(EdgeEnergy(1.01 * just, 0, 0, 0), EdgeContext(1, 1), c, v)
    assert ill_conditioned(EdgeEnergy(-0.99 * just, 0, 0, 0), EdgeContext(1, 1), c, v)
    # an edge on which no output rises draws no C VDD^2: never ill-conditioned by it
    assert not ill_conditioned(EdgeEnergy(1e-30, 0, 0, 0), EdgeContext(0, 1), c, v)


def test_cell_that_does_not_switch_is_an_error_naming_the_arc(kit, tmp_path):
    """At 130 mV and 100 C the extracted FAx1's SN settles 16 % of VDD off ground: no table."""
    corner = Corner("SS", 0.13, 100.0)
    sim = Simulator(tmp_path, kit.osdi)
    plan = plan_cell(kit, "FAx1", "R", corner, "pex")
    check_logic(sim, plan, kit)
    arc = next(a for a in plan.arcs if a.key == "A_SN_B1CI1")
    with pytest.raises(NoSwitchError) as e:
        run_arc_job(sim, ArcJob(plan, arc, 1e5, kit.model_card("SS"), kit.osdi))
    assert e.value.arc == "A_SN_B1CI1" and e.value.cell == "FAx1_ASAP7_75t_R"
    assert "does not switch" in str(e.value) and "10% threshold" in str(e.value)
    assert not any(Path(tmp_path).rglob("*.lib"))


def test_subthreshold_library_in_the_sample(sample):
    """TT_150mV_25C: own names, a slew grid from measurement spanning nanoseconds, limits that
    hold at that supply, and every kit load kept."""
    from lowvolt import liberty
    from lowvolt.reference import read_cell
    from lowvolt.kit import find_kit
    out, merged = sample
    path = next(p for p in merged if p.name == "lowvolt_asap7_RVT_TT_150mV_25C.lib")
    text = path.read_text()
    lib = liberty.read(path)
    assert lib.corner.vdd == 0.15 and "operating_conditions (PVT_0P15V_25C)" in text
    assert "default_operating_conditions : PVT_0P15V_25C;" in text
    assert "voltage_map (VDD, 0.15);" in text and "vih : 0.15;" in text
    assert "index_1 chosen by lowvolt from measurement" in text
    kit = find_kit()
    # The library's 7 slews, spaced as the kit's between its ends, are in every cell's grid.
    ends = {(c.index_1[0], c.index_1[-1]) for c in lib.cells}
    assert len(ends) == 1
    lo, hi = ends.pop()
    lib_slews = np.exp(np.linspace(np.log(lo), np.log(hi), 7))
    # Below threshold interpolation needs more points than the kit's 7 somewhere, and the
    # cell's comment says which were added and why.
    assert any(len(c.index_1) > 7 or len(c.index_2) > 7 for c in lib.cells)
    assert all(c.refined.startswith("refined where a midpoint missed") for c in lib.cells)
    for cell in lib.cells:
        # The kit's slews end at 320 ps; at 150 mV the fastest output edge is nanoseconds.
        assert cell.index_1[0] > 1000 and len(cell.index_1) >= 7
        assert set(read_cell(kit, cell.cell, "R", "TT").index_2) <= set(cell.index_2)
        # The library's scaled slews are all kept (to their 3 figures); refinement only adds.
        assert all(np.min(np.abs(cell.index_1 / s - 1)) < 0.005 for s in lib_slews)
        for g in cell.timing:
            for t in g.tables.values():
                assert np.all(np.isfinite(t))
    assert f"default_max_transition : {max(lib_slews):.6g};" in text
    assert f"max_transition : {max(lib_slews):.6g};" in text


def test_corner_matrix_reports_worst_point_and_its_share_of_the_slew(kit, tmp_path):
    from lowvolt.accuracy import matrix, threshold_margins
    from lowvolt.liberty import Library
    from lowvolt.check.validate import Check
    lib = Library("lowvolt_asap7_RVT_TT_150mV_25C__INVx2_ASAP7_75t_R", None,
                  resolve(kit, "TT_150mV_25C"), [])
    checks = [Check(lib.name, "INVx2_ASAP7_75t_R", "A->Y", "cell_rise",
                    "off-grid slew 1000, load 2", ours, direct, 0.05)
              for ours, direct in ((101.0, 100.0), (-40.0, -10.0), (250.0, 250.0))]
    text = matrix(kit, checks, [lib], [lib.corner], "lowvolt validate ...")
    row = next(l for l in text.splitlines() if l.startswith("| TT_150mV_25C | R | cell_rise"))
    cells = [c.strip() for c in row.split("|")]
    assert cells[4] == "3" and cells[5] == "1.00" and cells[6] == "300.00"
    assert cells[8] == "3.00"            # |-40 - -10| / 1000, the one point outside 5 %
    assert "values outside 5 %: 1" in text
    (tmp_path / "TT_150mV_25C_SL_n.json").write_text(
        '{"process": "TT", "flavour": "SL", "device": "nmos", "VT0": 0.163}')
    assert threshold_margins(tmp_path)[-1].endswith("| 13.0 |")
