import pytest

from lowvolt import pwl


def test_full_ramp_from_10_90_slew():
    # 20 ps measured 10-90 % with derate 1 is a 25 ps 0-100 % ramp.
    assert pwl.full_ramp(20e-12, 10, 90, 1.0) == pytest.approx(25e-12)


def test_full_ramp_with_derate_and_20_80():
    # Liberty slew = measured x derate: 30 ps at derate 0.5 is 60 ps measured over 60 %.
    assert pwl.full_ramp(30e-12, 20, 80, 0.5) == pytest.approx(100e-12)


@pytest.mark.parametrize("args", [(0, 10, 90, 1), (1e-12, 90, 10, 1), (1e-12, -5, 90, 1)])
def test_full_ramp_rejects_nonsense(args):
    with pytest.raises(ValueError):
        pwl.full_ramp(*args)


def test_pulse_points_and_text():
    pts = pwl.pulse(0.0, 0.7, 10e-12, pwl.ramp_edge(25e-12), 100e-12, pwl.ramp_edge(25e-12))
    assert pts == [(0.0, 0.0), (10e-12, 0.0), (35e-12, 0.7), (100e-12, 0.7), (125e-12, 0.0)]
    text = pwl.spice(pts)
    assert text.startswith("PWL(0.000000e+00 0 1.000000e-11 0 3.500000e-11 0.7")
    assert text.endswith("1.250000e-10 0)")


def test_shaped_edges_run_the_shape_each_way():
    # a driver-waveform edge: share of the swing done at each time from its start
    shape = ((0.0, 2e-12, 5e-12, 12e-12), (0.0, 0.1, 0.5, 1.0))
    pts = pwl.pulse(0.0, 0.5, 1e-12, shape, 40e-12, shape)
    want = [(0.0, 0.0), (1e-12, 0.0), (3e-12, 0.05), (6e-12, 0.25), (13e-12, 0.5),
            # the fall does the same share of its swing at the same times, downwards
            (40e-12, 0.5), (42e-12, 0.45), (45e-12, 0.25), (52e-12, 0.0)]
    assert len(pts) == len(want)
    for (t, v), (tw, vw) in zip(pts, want):
        assert t == pytest.approx(tw, rel=1e-12, abs=1e-24) and v == pytest.approx(vw, abs=1e-12)


@pytest.mark.parametrize("shape", [((0.0, 1e-12), (0.0, 0.9)),           # stops short of the rail
                                   ((1e-12, 2e-12), (0.0, 1.0)),         # does not start at 0
                                   ((0.0, 2e-12, 1e-12), (0.0, 0.5, 1.0)),   # time runs back
                                   ((0.0, 1e-12, 2e-12), (0.0, 0.6, 0.5, 1.0))])
def test_edge_rejects_bad_shapes(shape):
    with pytest.raises(ValueError):
        pwl.edge(0.0, 0.0, 1.0, shape)


def test_pulse_rejects_overlapping_edges():
    with pytest.raises(ValueError):
        pwl.pulse(0.0, 0.7, 10e-12, pwl.ramp_edge(50e-12), 40e-12, pwl.ramp_edge(50e-12))


def test_spice_rejects_decreasing_time():
    with pytest.raises(ValueError):
        pwl.spice([(0.0, 0.0), (2e-12, 1.0), (1e-12, 0.0)])


def test_settle_corners_double_up_to_the_cap():
    """After an edge the held level gets corners 1, 2, 4, ... gaps apart until a gap reaches the
    run's step cap: small steps where the cell's own stages switch, the cap after."""
    from lowvolt.pwl import settle
    got = settle(10e-12, 0.7, 1e-12, 8e-12)
    assert [round(t * 1e12, 9) for t, _ in got] == [11.0, 13.0, 17.0]
    assert all(v == 0.7 for _, v in got)
    assert settle(0.0, 0.0, 1e-12, 1e-12) == []          # a first gap at the cap: nothing to add
    with pytest.raises(ValueError):
        settle(0.0, 0.0, 0.0, 1e-12)


def test_reference_held_corners_written_apart():
    """The reference's own held corners (check/direct/stimulus.py) follow the same rule."""
    from lowvolt.check.direct.stimulus import held
    assert [round(t * 1e12, 9) for t, _ in held(10e-12, 0.7, 1e-12, 8e-12)] == [11.0, 13.0, 17.0]
    assert held(0.0, 0.0, 2e-12, 1e-12) == []
