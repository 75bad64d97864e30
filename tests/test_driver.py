"""The driver waveform: derived from an ngspice INVx2 chain, normalised to its own slew
thresholds, written as Liberty's normalized_driver_waveform and read back, and applied as the
input of the decks (a Liberty without one is read as linear ramps)."""
import numpy as np
import pytest

from lowvolt import liberty
from lowvolt.corners import resolve
from lowvolt.decks import arc_deck
from lowvolt.driver import LEVELS, Driver, Waveform, derive, linear
from lowvolt.characterize import plan_cell
from lowvolt.reference import header_for
from lowvolt.simulate import Simulator

from test_liberty import _model


@pytest.fixture(scope="module")
def tt_driver(kit, tmp_path_factory):
    corner = resolve(kit, "TT_700mV_25C")
    header = header_for(kit, "R", "TT")
    sim = Simulator(tmp_path_factory.mktemp("driver"), kit.osdi)
    return derive(sim, kit, "R", corner, header), header


def test_derived_waveform_is_normalised_to_its_own_slew(tt_driver):
    drv, header = tt_driver
    assert drv.name == "INVx2_chain" and "INVx2_R" in drv.note
    for rising, w in ((True, drv.rise), (False, drv.fall)):
        t = w.normalised(40.0)
        assert w.index_2 == LEVELS and t[0] == 0.0
        assert np.all(np.diff(t) > 0)
        # 10 % to 90 % of the swing takes exactly one measured slew
        assert np.interp(0.9, w.index_2, t) - np.interp(0.1, w.index_2, t) == pytest.approx(1.0, rel=1e-5)
        # an inverter's edge is no linear ramp: its tails make it last longer than 1/0.8 slews
        assert t[-1] > 1.25 * 1.2
        # applied at 40 ps (derate 1, ps): the edge's 10-90 % is 40 ps
        times, share = w.edge(40.0, header.slew_derate_from_library, header.time_scale)
        assert np.interp(0.9, share, times) - np.interp(0.1, share, times) == pytest.approx(40e-12, rel=1e-5)


def test_linear_driver_is_the_ramp_of_the_slew(kit):
    header = header_for(kit, "R", "TT")
    ramp = linear(header)
    assert ramp.name == ""
    times, share = ramp.rise.edge(20.0, 1.0, 1e-12)
    assert list(share) == [0.0, 1.0] and times[-1] == pytest.approx(25e-12)
    # Liberty: index slew = measured x derate, so a derate of 0.5 doubles the measured edge
    assert ramp.fall.duration(20.0, 0.5, 1e-12) == pytest.approx(50e-12)


def test_deck_input_follows_the_waveform(kit, tt_driver):
    drv, header = tt_driver
    corner = resolve(kit, "TT_700mV_25C")
    plan = plan_cell(kit, "INVx2", "R", corner, driver=drv)
    deck = arc_deck(plan.arcs[0], plan.net, plan.logic.outputs, corner, header, drv,
                    kit.model_card("TT"), kit.osdi, 40.0, [5.76])
    line = next(l for l in deck.text.splitlines() if l.startswith("alter @vin[pwl]"))
    nums = [float(x) for x in line.split("= [")[1].split("]")[0].split()]
    t, v = np.array(nums[0::2]), np.array(nums[1::2])
    rise = slice(1, 1 + len(LEVELS))
    assert np.allclose(v[rise] / corner.vdd, LEVELS, atol=1e-6)
    want = drv.rise.normalised(40.0) * 40e-12
    assert np.allclose(t[rise] - t[1], want, rtol=1e-5, atol=1e-18)
    # the input's 50 % crossing, which the power integration needs, is on the waveform
    assert deck.meta["in_cross"][1] == pytest.approx(np.interp(0.5, LEVELS, want), rel=1e-9)


def test_liberty_round_trip_and_default(kit, tt_driver, tmp_path):
    drv, header = tt_driver
    m = _model()
    m.driver = drv
    corner = m.corner
    name = "lowvolt_asap7_RVT_TT_700mV_25C__x"
    path = liberty.write(tmp_path / "with.lib", [m], header, corner, name=name)
    text = path.read_text()
    assert 'normalized_driver_waveform (driver_waveform_template_2x17_' in text
    assert 'driver_waveform_rise : "INVx2_chain:rise";' in text
    back = liberty.read(path).cells[0].driver
    assert back is not None and back.same_shape(drv) and back.note == drv.note
    # written again from what was read (as merge does): the same waveform, to the 6 digits kept
    again = liberty.write(tmp_path / "again.lib", liberty.read(path).cells, header, corner,
                          name=name)
    twice = liberty.read(again).cells[0].driver
    for a, b in ((twice.rise, drv.rise), (twice.fall, drv.fall)):
        assert np.allclose(a.normalised(5.0), b.normalised(5.0), rtol=1e-5, atol=1e-7)
    # a library without one is read as linear ramps (None), and writing it adds none
    m.driver = None
    plain = liberty.write(tmp_path / "plain.lib", [m], header, corner, name=name)
    assert "normalized_driver_waveform" not in plain.read_text()
    assert liberty.read(plain).cells[0].driver is None


def test_cells_with_different_drivers_are_refused(kit, tt_driver, tmp_path):
    drv, header = tt_driver
    a, b = _model(), _model("INVx3_ASAP7_75t_R")
    a.driver = drv
    b.driver = Driver(drv.name, drv.fall, drv.rise, drv.note)      # rise and fall swapped
    with pytest.raises(liberty.LibertyError, match="different input waveforms"):
        liberty.write(tmp_path / "x.lib", [a, b], header, a.corner, name="lowvolt_asap7_RVT_TT_700mV_25C__x")


def test_rows_that_change_shape_with_slew_are_kept(tmp_path):
    w = Waveform((10.0, 100.0), (0.0, 0.5, 1.0), ((0.0, 0.6, 1.4), (0.0, 0.7, 1.6)))
    assert np.allclose(w.normalised(55.0), [0.0, 0.65, 1.5])
    assert np.allclose(w.normalised(1000.0), [0.0, 0.7, 1.6])     # held beyond the rows
