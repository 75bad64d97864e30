"""The run-and-cache step: results come back by deck hash; a failure names its deck, keeps it,
and is never cached."""
from pathlib import Path

import pytest

from lowvolt.decks import Deck
from lowvolt.simulate import SimulationError, Simulator, deck_hash, parse_values

RC_DECK = """* rc step
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.tran 10p 10n
.meas tran t50 TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.end
"""


def _deck(text, name="rc", includes=()):
    return Deck(name=name, text=text, includes=tuple(includes), expect=("t50",))


def test_run_then_cache(kit, tmp_path):
    sim = Simulator(tmp_path, kit.osdi)
    first = sim.run(_deck(RC_DECK))
    # RC = 1 ns and a 0.1 ns ramp: 50 % to 50 % is RC ln2 to well under 1 %.
    assert first.values["t50"] == pytest.approx(0.6931e-9, rel=0.01)
    assert not first.cached and first.cpu > 0
    second = sim.run(_deck(RC_DECK))
    assert second.cached and second.values == first.values


def test_hash_covers_included_files(kit, tmp_path):
    inc = tmp_path / "model.inc"
    inc.write_text("* one\n")
    h1 = deck_hash(_deck(RC_DECK, includes=[inc]))
    inc.write_text("* two\n")
    assert deck_hash(_deck(RC_DECK, includes=[inc])) != h1


def test_failed_run_names_deck_and_is_not_cached(kit, tmp_path):
    sim = Simulator(tmp_path, kit.osdi)
    broken = RC_DECK.replace("R1 in out 1k", "R1 in out")
    with pytest.raises(SimulationError) as e:
        sim.run(_deck(broken, name="broken_rc"))
    assert "broken_rc" in str(e.value)
    assert e.value.kept is not None and Path(e.value.kept).read_text() == broken
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_unmeasured_output_is_an_error_not_a_value(kit, tmp_path):
    sim = Simulator(tmp_path, kit.osdi)
    never = RC_DECK.replace("VAL=0.5 RISE=1\n.end", "VAL=2 RISE=1\n.end")
    with pytest.raises(SimulationError) as e:
        sim.run(_deck(never, name="never_crosses"))
    assert e.value.unmeasured and "t50" in str(e.value)


def test_parse_values():
    out = "d1_0                =  1.838301e-11 targ=  8.37e-11 trig=  6.53e-11\nr3_y = 7.0e-01\n"
    assert parse_values(out) == {"d1_0": 1.838301e-11, "r3_y": 0.7}


def test_rerun_that_succeeds_leaves_nothing_under_failed(kit, tmp_path, monkeypatch):
    """A first window far too short (the drive estimate made 1 ohm) makes the arc's runs come
    back unmeasured or unsettled; the re-runs with longer windows succeed, and nothing of the
    answered failures stays under failed/ (issue 14: 13 such decks were left in one run)."""
    from lowvolt import decks
    from lowvolt.characterize import ArcJob, check_logic, plan_cell, run_arc_job
    from lowvolt.corners import resolve
    corner = resolve(kit, "TT_700mV_25C")
    sim = Simulator(tmp_path, kit.osdi)
    plan = plan_cell(kit, "INVx2", "R", corner, "pex")
    check_logic(sim, plan, kit)
    monkeypatch.setattr(decks, "drive_resistance", lambda vdd, flavour="R": 1.0)
    deck, res = run_arc_job(sim, ArcJob(plan, plan.arcs[0], 40.0, kit.model_card("TT"), kit.osdi,
                                        (92.16,)))
    assert max(deck.meta["windows"][(0, n)].tstop for n in (1, 2)) > 1e-9, "no re-run happened"
    assert all(f"d{n}_0" in res.values for n in (1, 2))
    assert not (tmp_path / "failed").exists() or not any((tmp_path / "failed").iterdir())


TWO_TRAN = """* rc step, two transients in one process
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 10n
meas tran t50 TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
tran 20p 10n
.endc
.end
"""


def test_ledger_counts_every_run_with_its_phase_and_points(kit, tmp_path):
    """Every ngspice process is written down under the phase that asked for it: a clean run
    with its CPU and each transient's time points, a cached run at no CPU, a failed run with
    the CPU it spent (issue 18: the printed figure left out the runs of every phase but one)."""
    from lowvolt.simulate import Ledger, transient_points
    ledger = Ledger()
    sim = Simulator(tmp_path, kit.osdi, ledger)
    with ledger.phase("first"):
        res = sim.run(_deck(TWO_TRAN, name="two"))
    with ledger.phase("second"):
        sim.run(_deck(TWO_TRAN, name="two"))
        with pytest.raises(SimulationError):
            sim.run(_deck(TWO_TRAN.replace("R1 in out 1k", "R1 in out"), name="broken"))
    clean, cached, failed = ledger.rows
    assert (clean.phase, cached.phase, failed.phase) == ("first", "second", "second")
    assert clean.cpu > 0 and not clean.cached and not clean.failed
    # 10 ns at a 10 ps cap, then at a 20 ps cap: the first has more points, both at least tstop/cap
    assert len(clean.points) == 2 and clean.points[0] > clean.points[1] >= 500
    assert res.points == clean.points
    assert cached.cached and cached.cpu == 0 and cached.points == ()
    assert failed.failed and not failed.cached
    assert ledger.cpu == pytest.approx(clean.cpu + failed.cpu)
    assert [p.phase for p in ledger.phases] == ["first", "second"]
    assert all(p.wall > 0 for p in ledger.phases)
    assert ledger.phases[0].children_cpu == pytest.approx(clean.cpu, rel=0.05, abs=0.02)
    # a DC analysis's row count is not a transient's
    assert transient_points("Initial Transient Solution\nNo. of Data Rows : 7\n"
                            "No. of Data Rows : 1\nInitial Transient Solution\n"
                            "No. of Data Rows : 12\n") == (7, 12)


def test_characterize_prints_the_cpu_of_every_run(kit, tmp_path):
    """The command's printed ngspice CPU is the CPU of all its child processes (driver chain,
    DC runs and arc decks alike), within 2 % and 0.2 s."""
    import re
    import subprocess
    import sys
    out = subprocess.run([sys.executable, "-m", "lowvolt", "characterize", "--cells", "INVx2",
                          "--flavours", "R", "--corners", "TT_700mV_25C", "--jobs", "1",
                          "--out", str(tmp_path), "--profile", str(tmp_path / "p.json")],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    last = out.stdout.strip().splitlines()[-1]
    m = re.search(r"ngspice ([\d.]+) s CPU in (\d+) runs.*child processes ([\d.]+) s CPU", last)
    assert m, last
    printed, children = float(m.group(1)), float(m.group(3))
    assert printed == pytest.approx(children, rel=0.02, abs=0.2)
    import json
    prof = json.loads((tmp_path / "p.json").read_text())
    phases = {r["phase"] for r in prof["runs"]}
    assert {"logic and leakage DC", "driver chain", "arc decks"} <= phases
    assert int(m.group(2)) == len(prof["runs"])


def test_window_sized_from_the_edge_keeps_the_timing(kit, tmp_path):
    """A run re-run for its step gets a window from its own measured edge (issue 18): never
    longer than the drive estimate's, at least its 50 % crossing plus SETTLE_TRANSITIONS
    transitions or the input's edge plus two; its delay and transition are those of the
    estimate's window at the same cap (the points up to the edge are the same)."""
    from lowvolt.characterize import ArcJob, check_logic, plan_cell, run_arc_job
    from lowvolt.corners import resolve
    from lowvolt.decks import SETTLE_TRANSITIONS, edge_window
    corner = resolve(kit, "TT_700mV_25C")
    sim = Simulator(tmp_path, kit.osdi)
    plan = plan_cell(kit, "INVx2", "R", corner, "pex")
    check_logic(sim, plan, kit)
    job = ArcJob(plan, plan.arcs[0], 320.0, kit.model_card("TT"), kit.osdi)
    deck, res = run_arc_job(sim, job)
    sized = []
    for k, n in deck.meta["runs"]:
        w, ramp = deck.meta["windows"][(k, n)], deck.meta["duration"][n]
        guess = edge_window(corner.vdd, ramp, job.load_axis[k] * plan.header.cap_scale / 1e-15,
                            0, None, "R")
        s, d = res.values[f"s{n}_{k}"], res.values[f"d{n}_{k}"]
        if w.tstop < guess.tstop:
            sized.append((k, n))
            assert w.td == guess.td
            got = w.tstop - w.td - ramp
            need = max(deck.meta["in_cross"][n] + d + SETTLE_TRANSITIONS * s - ramp, 2 * s)
            # the first run measured the edge at a coarser cap: within a quarter of the kept one's
            assert 0.75 * need < got < 1.25 * need
    assert len(sized) >= 6, "slew 320 ps on INVx2: most runs are re-run for their step"
    # the same runs at the same caps in the estimate's windows
    again = sim.run(job.deck(tmax={r: deck.meta["tmax"][r] for r in sized}, which=sized))
    for k, n in sized:
        for m in "ds":
            assert res.values[f"{m}{n}_{k}"] == pytest.approx(again.values[f"{m}{n}_{k}"], rel=5e-4)
