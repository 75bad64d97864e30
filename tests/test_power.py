"""Power in the sample's Liberty: internal energy and leakage against the tests' own ngspice
decks (tests/cases/), the units as OpenSTA applies them, and the comparison with the shipped
library."""
import os
import subprocess
import tempfile
from pathlib import Path

import jinja2
import numpy as np
import pytest

from lowvolt import gates, liberty
from lowvolt.compare import CYCLE, LEAKAGE, collect
from lowvolt.corners import resolve
from lowvolt.netlist import load_cell

from conftest import CASES, driver_edge


def _ngspice(kit, template: str, **kw) -> dict[str, float]:
    deck = jinja2.Template((CASES / template).read_text()).render(**kw)
    with tempfile.TemporaryDirectory() as d:
        Path(d, ".spiceinit").write_text(f"osdi {kit.osdi}\nset num_threads=1\n")
        Path(d, "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                             env=dict(os.environ, OMP_WAIT_POLICY="passive"))
    assert run.returncode == 0, run.stdout[-2000:]
    return {l.split()[0]: float(l.split()[2]) for l in run.stdout.splitlines()
            if len(l.split()) >= 3 and l.split()[1] == "=" and l.split()[0].isidentifier()}


def _path(out, corner, cell, flavour="R") -> Path:
    return out / "lib" / corner / f"{cell}_ASAP7_75t_{flavour}.lib"


def _lib(out, corner, cell, flavour="R"):
    return liberty.read(_path(out, corner, cell, flavour))


def test_inverter_energy_balance(kit, sample):
    """Output rise of INVx2 at 20 ps, 5.76 fF: the supply gives C V^2 to the load plus the
    internal energy in the table, and the internal energy is positive."""
    out, _ = sample
    lib = _lib(out, "TT_700mV_25C", "INVx2")
    cell, h = lib.cells[0], lib.header
    i, j = 2, 2
    slew, load = float(cell.index_1[i]), float(cell.index_2[j])
    assert (slew, load) == (20.0, 5.76)
    net = load_cell(kit, "INVx2", "R", "pex")
    corner = resolve(kit, "TT_700mV_25C")
    settle = 1500.0
    edge = driver_edge(_path(out, "TT_700mV_25C", "INVx2").read_text(), slew, "fall")
    v = _ngspice(kit, "direct_inv_energy.sp.j2", model_card=kit.model_card("TT"),
                 temperature=corner.temperature, netlist=net.text, vdd=corner.vdd, edge=edge,
                 load_ff=load, settle_ps=settle,
                 instance=net.instance("1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}))
    assert v["v_end"] == pytest.approx(corner.vdd, abs=0.005)
    supply = -corner.vdd * v["q_vdd"]
    # leakage of the final state (A low) over the window: the Liberty's own figure
    leak = next(x.value for x in cell.leakage if x.when == "!A") * h.power_scale
    window = (edge[-1][0] + settle) * 1e-12
    c_v2 = load * h.cap_scale * corner.vdd ** 2
    internal = cell.power[0].tables["rise_power"][i, j] * h.energy_scale
    assert internal > 0
    v = gates.agrees("direct_energy_balance", supply, c_v2 + internal + leak * window, "INVx2 rise")
    assert v.ok, v.line()
    # the internal energy alone (a 10 x finer step than the characteriser's)
    v = gates.agrees("direct_internal_energy", supply - c_v2 - leak * window, internal, "INVx2 rise_power")
    assert v.ok, v.line()


@pytest.mark.parametrize("rshunt", [None, "1e12"])
def test_leakage_per_state_against_direct_dc(kit, sample, rshunt):
    """NAND3xp33 leakage_power per input state against a DC run of the tests' own deck with no shunts;
    with ngspice's node shunts the VDD current is higher in every state, and over 10 % higher
    on the mean, which is why the library takes its leakage from a run without them."""
    out, _ = sample
    lib = _lib(out, "TT_700mV_25C", "NAND3xp33")
    cell, h = lib.cells[0], lib.header
    states = [tuple((p, int(not lit.startswith("!"))) for p, lit in
                    zip(cell.inputs, x.when.strip("()").split(" * "))) for x in cell.leakage]
    assert len(states) == 8 and all(len(s) == 3 for s in states)
    # The plain netlist, as the library's leakage run: on the extracted one the VDD current
    # moves by up to 1e-11 A between solver settings.
    net = load_cell(kit, "NAND3xp33", "R", "cdl")
    corner = resolve(kit, "TT_700mV_25C")
    nodes = {"VDD": "vdd", "VSS": "vss", "Y": "y", **{p: f"n_{p}" for p in cell.inputs}}
    v = _ngspice(kit, "direct_leakage.sp.j2", model_card=kit.model_card("TT"), rshunt=rshunt,
                 temperature=corner.temperature, netlist=net.text, vdd=corner.vdd,
                 pins=cell.inputs, states=states, instance=net.instance("1", nodes))
    direct = [corner.vdd * v[f"leak{k}"] / h.power_scale for k in range(len(cell.leakage))]
    if rshunt is None:
        # spec direct_leakage: ngspice's KLU and its default solver differ on these currents
        for x, d in zip(cell.leakage, direct):
            v = gates.agrees("direct_leakage", x.value, d, f"NAND3xp33 leakage_power when {x.when}")
            assert v.ok, v.line()
    else:
        assert all(d > x.value for x, d in zip(cell.leakage, direct))
        assert np.mean(direct) > 1.1 * cell.cell_leakage
    assert cell.cell_leakage == pytest.approx(np.mean([x.value for x in cell.leakage]), rel=1e-5)


def test_opensta_applies_our_units(sample, tmp_path):
    """OpenSTA's report_power on one INVx2: internal = density x mean(rise, fall) energy at the
    grid point, in fJ (capacitive_load_unit x voltage_unit^2); leakage from the `when` groups."""
    out, _ = sample
    path = out / "lib" / "TT_700mV_25C" / "INVx2_ASAP7_75t_R.lib"
    cell = liberty.read(path).cells[0]
    (tmp_path / "top.v").write_text("module top (a, y);\n  input a; output y;\n"
                                    "  INVx2_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "p.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "create_clock -name clk -period 1000\n"
                      "set_input_delay 0 -clock clk [get_ports a]\n"
                      "set_input_transition 20 [get_ports a]\nset_load 5.76 [get_ports y]\n"
                      "set_power_activity -input -activity 0.1 -duty 0.5\n"
                      "report_power -instances [get_cells u1] -digits 6\n")
    proc = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert not [l for l in proc.stdout.splitlines() if l.startswith("Warning")], proc.stdout
    row = next(l for l in proc.stdout.splitlines() if l.strip().endswith("u1")).split()
    internal, switching, leakage = (float(x) for x in row[:3])
    density = 0.1 / 1000e-12
    i, j = 2, 2
    g = cell.power[0].tables
    assert internal == pytest.approx(density * (g["rise_power"][i, j] + g["fall_power"][i, j]) / 2
                                     * 1e-15, rel=1e-4)
    assert switching == pytest.approx(density * 0.5 * 5.76e-15 * 0.7 ** 2, rel=1e-4)
    assert leakage == pytest.approx(np.mean([x.value for x in cell.leakage]) * 1e-12, rel=1e-4)


def test_power_against_shipped(kit, sample):
    """The shipped library puts half of each edge's energy in a VDD group and half in a VSS
    group (OpenSTA adds them): ours, the whole VDD energy, is twice its VDD group, and the
    cycle energy (rise + fall) agrees with its VDD + VSS groups. Leakage is measured, not bound."""
    out, _ = sample
    df, unmatched = collect(kit, {"pex": out / "lib"}, ["TT_700mV_25C"], ["R"])
    assert not [u for u in unmatched if "power" in u], unmatched
    ratio = df[df.table == "rise_power"].eval("ours / shipped")
    assert 1.8 < float(np.median(ratio)) < 2.2
    cycle = df[df.table == CYCLE]
    assert len(cycle) > 500
    v = gates.cycle_energy_median(cycle.error, "R TT_700mV_25C energy per output cycle")
    assert v.ok, v.line()
    leak = df[df.table == LEAKAGE]
    assert len(leak) > 20 and np.isfinite(leak.error).all()


def test_edge_shared_by_outputs_that_switch_together():
    """FAx1's CON and SN both switch on some edges: each group holds half, so that STA, which
    adds the groups of every toggling output, counts the cell's energy once."""
    from lowvolt.decks import Deck, EdgeWindow
    from lowvolt.power import EdgeContext, edge_energy
    w = EdgeWindow(1e-9, 1e-9 + 2e-9 / 0.999, 1e-12)
    deck = Deck("d", "", (), (), meta=dict(vdd=0.7, in_cross={1: 5e-12}, windows={(0, 1): w}, abstol=1e-12))
    # 2 fC drawn from VDD, all of it before four fifths of the window; no leakage
    values = {"d1_0": 5e-12, "e1_0": -2e-15, "h1_0": -2e-15, "i1_0": 0.0, "i2_0": 0.0, "j1_0": 0.0, "j2_0": 0.0}
    one = edge_energy(deck, values, 0, 1, 1e-15, EdgeContext(1, 1))
    two = edge_energy(deck, values, 0, 1, 1e-15, EdgeContext(1, 2))
    assert one.internal == pytest.approx(0.7 * 2e-15 - 1e-15 * 0.49)
    assert two.internal == pytest.approx(one.internal / 2)
    assert one.tail == pytest.approx(0.0, abs=1e-30)


def test_energy_leakage_and_tail_from_the_run():
    """The leakage subtracted is the state before the edge's until the output's 50 % crossing
    and the state after it's from then on; the tail is what the window's last fifth adds
    beyond the new state's. Unequal currents in both orders: before and after never trade
    places. Each state's current is the late current of the run ending in it where that is
    within ten Newton tolerances of the state's operating point, else the operating point (a
    1/t tail still far above it), each just inside and just past that."""
    from lowvolt.decks import Deck, EdgeWindow
    from lowvolt.power import SETTLED_ABSTOLS, EdgeContext, edge_energy
    w = EdgeWindow(1e-9, 1e-9 + 10e-9 / 0.999, 1e-12)     # t_end - td = 10 ns, t_check at 8 ns
    deck = Deck("d", "", (), (), meta=dict(vdd=0.5, in_cross={2: 1e-9}, windows={(3, 2): w}, abstol=1e-12))
    base = {"d2_3": 1e-9, "e2_3": -10e-15}               # crossing 2 ns after td
    near = SETTLED_ABSTOLS * 1e-12
    for before, after in ((1e-7, 3e-7), (3e-7, 1e-7)):
        for late_b, late_a, used_b, used_a in (
                (before, after, before, after),                                  # settled: late = op
                (before + 0.99 * near, after - 0.99 * near, before + 0.99 * near, after - 0.99 * near),
                (before + 1.01 * near, after + 1.01 * near, before, after)):     # far above: the op
            # run 2 starts in the state before it (i2), run 1 ends there (j1); run 2 ends in the
            # state after it (j2), where run 1 starts (i1)
            v = {**base, "i2_3": -before, "j1_3": -late_b, "i1_3": -after, "j2_3": -late_a,
                 "h2_3": -10e-15 + used_a * 2e-9 + 0.1e-15}
            e = edge_energy(deck, v, 3, 2, 0.0, EdgeContext(0, 1))
            assert e.internal == pytest.approx(0.5 * (10e-15 - used_b * 2e-9 - used_a * 8e-9), rel=1e-9)
            assert e.tail == pytest.approx(0.5 * 0.1e-15, rel=1e-6)
            assert e.leakage == pytest.approx(0.5 * used_a * 10e-9, rel=1e-9)
        # what an abstol-sized current error puts on the last fifth: 1e-12 A x 0.5 V x 2 ns
        assert e.fifth == pytest.approx(1e-12 * 0.5 * 2e-9)


def test_supply_settled_by_each_term_alone():
    """Settled when the last fifth's energy beyond the leakage is within 1 % of the cycle
    energy (both edges), 0.04 % of the leakage energy, or the Newton tolerance's share: each
    term decides alone, just inside and just past it; the other edge's energy counts (an
    output fall's own energy is near zero)."""
    from lowvolt.power import EdgeEnergy, supply_settled
    rise, fall = 1e-15, -1e-17
    cycle = 0.01 * (abs(rise) + abs(fall))
    for tail, ok in ((0.999 * cycle, True), (1.001 * cycle, False), (-1.001 * cycle, False)):
        assert supply_settled(EdgeEnergy(fall, tail, 0.0, 0.0), EdgeEnergy(rise, 0.0, 0.0, 0.0)) is ok
        assert supply_settled(EdgeEnergy(rise, tail, 0.0, 0.0), EdgeEnergy(fall, 0.0, 0.0, 0.0)) is ok
    leak = 1e-12     # J over the window: its 4e-4 is 4e-16, far above the cycle term
    assert supply_settled(EdgeEnergy(rise, 0.999 * 4e-16, leak, 0.0), EdgeEnergy(fall, 0, 0, 0))
    assert not supply_settled(EdgeEnergy(rise, 1.001 * 4e-16, leak, 0.0), EdgeEnergy(fall, 0, 0, 0))
    assert supply_settled(EdgeEnergy(rise, 0.999e-14, 0.0, 1e-14), EdgeEnergy(fall, 0, 0, 0))
    assert not supply_settled(EdgeEnergy(rise, 1.001e-14, 0.0, 1e-14), EdgeEnergy(fall, 0, 0, 0))
