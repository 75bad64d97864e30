"""Every gate, just past its limit on each side and of each kind it judges, must fail; just
inside, it must pass. Each goes through the very function CI calls (lowvolt/gates.py), with
the bound read from the spec."""
import pytest

from lowvolt import gates
from lowvolt.spec import gate

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# what a table value can be: a delay or transition (rise, fall), a capacitance, an energy
KINDS = TIMING + ("capacitance", "rise_capacitance", "fall_capacitance", "rise_power",
                  "fall_power", "leakage_power")
PAST, INSIDE = 1.02, 0.98      # a share of the bound: just past it and just inside


def _sides(bound):
    """(value, must pass) just past and just inside the bound, on each side."""
    return [(+bound * PAST, False), (-bound * PAST, False), (+bound * INSIDE, True), (-bound * INSIDE, True)]


@pytest.mark.parametrize("netlist", ["pex", "cdl"])
@pytest.mark.parametrize("table", TIMING)
def test_shipped_median(netlist, table):
    bound = gate(f"shipped_median_{netlist}")
    for value, ok in _sides(bound):
        # a median: most values at the figure, a few far out either way do not move it
        errors = [value] * 7 + [10 * bound, -10 * bound]
        v = gates.shipped_median(errors, netlist, f"R {table} TT_700mV_25C")
        assert v.ok is ok, v.line()


def test_shipped_median_refuses_nonsense():
    with pytest.raises(ValueError, match="neither pex nor cdl"):
        gates.shipped_median([0.0], "nokit", "x")
    with pytest.raises(ValueError, match="no values"):
        gates.shipped_median([], "pex", "x")


@pytest.mark.parametrize("kind", KINDS)
def test_off_grid(kind):
    bound = gate("offgrid_worst")
    direct = 12.5
    for value, ok in _sides(bound):
        v = gates.off_grid(direct * (1 + value), direct, f"INVx2 A->Y {kind}")
        assert v.ok is ok, v.line()
    # negative values (a delay below zero, an energy returned) are judged by the same ratio
    assert not gates.off_grid(-direct * (1 + bound * PAST), -direct, kind).ok
    assert gates.off_grid(-direct * (1 + bound * INSIDE), -direct, kind).ok
    # a sign flip is never within tolerance, and a value against a zero reference fails
    assert not gates.off_grid(-direct, direct, kind).ok
    assert not gates.off_grid(1e-9, 0.0, kind).ok


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_path(edge):
    bound = gate("path")
    spice = 1234.5
    for value, ok in _sides(bound):
        v = gates.path(spice * (1 + value), spice, f"TT_700mV_25C R out {edge}")
        assert v.ok is ok, v.line()


@pytest.mark.parametrize("device", ["n", "p"])
def test_held_out(device):
    for value, ok in _sides(gate("devicefit_held_out")):
        v = gates.held_out(value, f"TT_350mV_25C R {device}mos")
        assert v.ok is ok, v.line()


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_icarus(edge):
    bound = gate("icarus")
    sta = 150.0
    for value, ok in _sides(bound):
        v = gates.icarus(sta + value, sta, f"u2/Y {edge}")
        assert v.ok is ok, v.line()


@pytest.mark.parametrize("tool,bad_line", [
    ("OpenSTA", "Warning: lib.lib line 12, default_max_transition is 0.0."),
    ("OpenSTA", "Error: lib.lib line 40, syntax error"),
    ("Yosys", "Warning: Ignoring cell type in liberty file."),
    ("Yosys", "ERROR: Can't open input file."),
])
def test_clean_log(tool, bad_line):
    clean = "read_liberty lib.lib\ncells: 12\n"
    assert gates.clean_log(clean, tool).ok
    v = gates.clean_log(clean + bad_line + "\n", tool)
    assert not v.ok and bad_line in v.what
    # a line that only mentions a warning is not one
    assert gates.clean_log(clean + "no Warning here\n", tool).ok
    # the input removed: a tool that said nothing has not shown a clean read
    for empty in ("", "\n", "  \n\t\n"):
        v = gates.clean_log(empty, tool)
        assert not v.ok and "empty log" in v.what, v.line()
    # garbled: a log that is only the bad line still fails; one good line does not hide it
    assert not gates.clean_log(bad_line, tool).ok


def test_fault_caught():
    tol = gate("offgrid_worst")
    arcs, tables = {"A->Y"}, {"cell_rise", "cell_fall"}
    # caught on its own arc and both of its tables, by a value past tolerance
    ok = [("A->Y", "cell_rise", 0.4, tol), ("A->Y", "cell_fall", -0.4, tol)]
    assert gates.fault_caught(ok, arcs, tables, set(), "fault 1").ok
    # one of its tables not caught
    assert not gates.fault_caught(ok[:1], arcs, tables, set(), "fault 1").ok
    # caught only on another arc
    other = [("B->Y", t, 0.4, tol) for t in tables]
    assert not gates.fault_caught(other, arcs, tables, set(), "fault 1").ok
    # a failure on a table it is not about, unless that table is allowed to follow
    stray = ok + [("A->Y", "rise_transition", 0.2, tol)]
    assert not gates.fault_caught(stray, arcs, tables, set(), "fault 1").ok
    assert gates.fault_caught(stray, arcs, tables, {"rise_transition"}, "fault 1").ok
    # nothing failed: a crash that produced no checks is not a catch
    assert not gates.fault_caught([], arcs, tables, set(), "fault 1").ok
