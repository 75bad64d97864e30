"""The driver waveform: derived from an ngspice INVx2 chain, normalised to its own slew
thresholds, written as Liberty's normalized_driver_waveform and read back, and applied as the
input of the decks (a Liberty without one is read as linear ramps)."""
import re
from dataclasses import dataclass, field

import numpy as np
import pytest

from lowvolt import liberty
from lowvolt.corners import resolve
from lowvolt.decks import STEPS_PER_EDGE, arc_deck
from lowvolt.driver import (LEVELS, MAX_RERUNS, PROBE, RAMP_MATCH, Driver, Waveform, chain_deck,
                            chain_load, derive, first_ramp, linear, own_10_90)
from lowvolt.characterize import plan_cell
from lowvolt.reference import header_for
from lowvolt.simulate import Result, SimulationError, Simulator

from test_liberty import _model


@dataclass(frozen=True)
class Recording(Simulator):
    """A simulator that keeps every deck it ran and what came back."""
    runs: list = field(default_factory=list)

    def run(self, deck):
        res = super().run(deck)
        self.runs.append((deck, res.values))
        return res


@pytest.fixture(scope="module")
def tt_chain(kit, tmp_path_factory):
    corner = resolve(kit, "TT_700mV_25C")
    header = header_for(kit, "R", "TT")
    sim = Recording(tmp_path_factory.mktemp("driver"), kit.osdi)
    return derive(sim, kit, "R", corner, header), header, sim.runs


@pytest.fixture(scope="module")
def tt_driver(tt_chain):
    return tt_chain[:2]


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


# --- the chain deck: two transients, each from its own DC state; the input ramp rule ----------

def _pwl(text: str) -> tuple[np.ndarray, np.ndarray]:
    nums = [float(x) for x in text.split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_chain_deck_runs_each_input_edge_from_its_own_dc_state(kit):
    corner = resolve(kit, "TT_700mV_25C")
    header = header_for(kit, "R", "TT")
    deck = chain_deck(kit, "R", corner, header, 70e-12)
    control = deck.text.split(".control")[1]
    lines = control.splitlines()
    trans = [i for i, l in enumerate(lines) if l.startswith("tran ")]
    alters = [i for i, l in enumerate(lines) if l.startswith("alter @vin[pwl]")]
    # two transients, neither skipping its operating point (uic would start from zero volts),
    # the input's source changed to the second edge between them
    assert len(trans) == 2 and not any("uic" in lines[i].lower() for i in trans)
    assert len(alters) == 1 and trans[0] < alters[0] < trans[1]
    first = re.search(r"^VIN n0 0 PWL\((.*)\)$", deck.text, re.M).group(1)
    second = re.search(r"^alter @vin\[pwl\] = \[ (.*) \]$", control, re.M).group(1)
    for text, v0, v1 in ((first, 0.0, corner.vdd), (second, corner.vdd, 0.0)):
        t, v = _pwl(text)
        # one edge: held at the state before it from t=0 (ngspice's operating point there),
        # then a single linear ramp of the given length to the other rail
        assert t[0] == 0.0 and v[0] == pytest.approx(v0) and v[1] == pytest.approx(v0)
        assert v[-1] == pytest.approx(v1) and len(t) == 3 and t[1] > 0
        assert t[2] - t[1] == pytest.approx(70e-12, rel=1e-5)
    # each transient measures its own edge, the level before it taken in the same run
    for n, (start, stop) in enumerate(((trans[0], trans[1]), (trans[1], len(lines))), 1):
        block = "\n".join(lines[start:stop])
        assert f"meas tran a{n} " in block and f"meas tran w{n}_0 " in block
    assert deck.meta["edges"] == [(1, PROBE % 2 == 0), (2, PROBE % 2 == 1)]


def test_chain_starts_each_edge_settled_at_the_other_rail(tt_chain):
    """The accepted deck of the INVx2 R TT_700mV_25C chain: the probed stage (odd, so inverting)
    starts at VDD before the input's rise and at 0 before its fall, and ends at the other rail."""
    drv, header, runs = tt_chain
    deck, v = runs[-1]
    vdd = deck.meta["vdd"]
    assert v["a1"] == pytest.approx(vdd, abs=1e-3 * vdd) and v["b1"] == pytest.approx(0, abs=1e-3 * vdd)
    assert v["a2"] == pytest.approx(0, abs=1e-3 * vdd) and v["b2"] == pytest.approx(vdd, abs=1e-3 * vdd)


def test_chain_input_is_as_fast_as_the_probed_stage(tt_chain):
    """The ramp rule on the INVx2 R TT_700mV_25C chain: the accepted deck's input 10-90 % time
    (0.8 of its linear ramp) within RAMP_MATCH of the mean of stage 3's own rise and fall
    10-90 % times, and the Liberty's note says so."""
    drv, header, runs = tt_chain
    deck, v = runs[-1]
    levels = deck.meta["levels"]
    own = [own_10_90(levels, np.array([v[f"w{n}_{k}"] for k in range(len(levels))]))
           for n, _ in deck.meta["edges"]]
    assert abs(0.8 * deck.meta["ramp"] / np.mean(own) - 1) <= RAMP_MATCH
    # the pessimistic estimate it starts from is slower than the stages: the rule re-ran it
    assert len(runs) >= 2 and runs[0][0].meta["ramp"] > 1.5 * deck.meta["ramp"]
    assert "linear ramp whose 10-90 % time is the mean of the probed stage's own rise and fall" in drv.note
    assert f"within {RAMP_MATCH:.0%}" in drv.note and "each edge from the DC state before it" in drv.note


class FakeChain:
    """Stands in for ngspice: the probed stage's edges are linear with the given 10-90 % times
    (rise, fall), or own(ramp) -> (rise, fall). Records every deck."""
    def __init__(self, own, monotonic=True):
        self.own, self.monotonic, self.decks = own, monotonic, []

    def run(self, deck):
        self.decks.append(deck)
        m = deck.meta
        rise, fall = self.own(m["ramp"]) if callable(self.own) else self.own
        vals = {}
        for n, rising in m["edges"]:
            t10_90 = rise if rising else fall
            a, b = (0.0, m["vdd"]) if rising else (m["vdd"], 0.0)
            vals.update({f"a{n}": a, f"b{n}": b, f"c{n}": b})
            times = [m["t0"] + m["ramp"] + (x - 0.5) * t10_90 / 0.8 for x in m["levels"]]
            if not self.monotonic:
                times[3], times[4] = times[4], times[3]
            vals.update({f"w{n}_{k}": t for k, t in enumerate(times)})
        return Result(vals, 0.0, True)


@pytest.fixture
def r_tt(kit):
    corner = resolve(kit, "TT_700mV_25C")
    header = header_for(kit, "R", "TT")
    return corner, header, first_ramp(corner.vdd, "R", chain_load(kit, "R", "TT", header))


@pytest.mark.parametrize("side", [+1, -1], ids=["ramp-slower", "ramp-faster"])
def test_ramp_just_inside_its_share_is_kept(kit, r_tt, side):
    corner, header, ramp0 = r_tt
    target = ramp0 / (1 + side * 0.98 * RAMP_MATCH)          # 0-100 % ramp the stages ask for
    sim = FakeChain((0.8 * target * 1.1, 0.8 * target * 0.9))
    derive(sim, kit, "R", corner, header)
    assert len(sim.decks) == 1 and sim.decks[0].meta["ramp"] == ramp0


@pytest.mark.parametrize("side", [+1, -1], ids=["ramp-slower", "ramp-faster"])
def test_ramp_just_past_its_share_is_rerun_at_the_stages_pace(kit, r_tt, side):
    corner, header, ramp0 = r_tt
    target = ramp0 / (1 + side * 1.02 * RAMP_MATCH)
    sim = FakeChain((0.8 * target * 1.1, 0.8 * target * 0.9))
    derive(sim, kit, "R", corner, header)
    assert [d.meta["ramp"] for d in sim.decks] == [ramp0, pytest.approx(target, rel=1e-12)]


@pytest.mark.parametrize("own", [(2.0, 1.0), (1.0, 2.0)], ids=["rise-slower", "fall-slower"])
def test_rerun_step_follows_the_faster_edge_and_ramp_the_mean(kit, r_tt, own):
    """Unequal rise and fall in both orders: the ramp takes their mean, the step cap the faster."""
    corner, header, ramp0 = r_tt
    unit = 0.8 * ramp0 / 3          # the stages three times faster than the first ramp
    sim = FakeChain((own[0] * unit, own[1] * unit))
    derive(sim, kit, "R", corner, header)
    again = sim.decks[1].meta
    assert again["ramp"] == pytest.approx(1.5 * unit / 0.8, rel=1e-12)
    assert again["tmax"] == pytest.approx(1.0 * unit / STEPS_PER_EDGE / 1.2, rel=1e-12)
    assert len(sim.decks) == 2


def test_ramp_that_never_matches_is_an_error(kit, r_tt):
    """Stages whose edge always lags the ramp by half: re-runs bounded by count, then an error."""
    corner, header, _ = r_tt
    sim = FakeChain(lambda ramp: (1.2 * ramp, 1.2 * ramp))
    with pytest.raises(SimulationError, match="match its input ramp"):
        derive(sim, kit, "R", corner, header)
    assert len(sim.decks) == MAX_RERUNS


def test_garbled_chain_edge_is_an_error(kit, r_tt):
    corner, header, ramp0 = r_tt
    sim = FakeChain((0.8 * ramp0, 0.8 * ramp0), monotonic=False)
    with pytest.raises(SimulationError, match="not monotonic"):
        derive(sim, kit, "R", corner, header)
