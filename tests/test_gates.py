"""Every gate, just past its limit on each side and of each kind it judges, must fail; just
inside, it must pass; with its input removed or garbled, it must fail (or refuse); over several
items, one item just past while the rest pass fails that item alone. Each goes through the very
function CI calls (lowvolt/gates.py), with the bound read from the spec -- and a copy of the
spec with the bound changed changes the verdict of the CI path itself (the CLI's exit status,
the function the tests of the sample call)."""
import math
from types import SimpleNamespace

import pandas as pd
import pytest

from lowvolt import cli, gates
from lowvolt.spec import gate

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# 1.01 x the bound past it and 0.99 x inside: these cases judge figures the test sets, so the
# only noise in the comparison is float rounding (about 1e-16 of the value), many orders below
# 1 % of any bound: a case 1 % past cannot pass by rounding, nor one 1 % inside fail. (What a
# real measurement scatters by is the bound's own concern, stated beside it in spec.toml.)
PAST, INSIDE = 1.01, 0.99


def _sides(bound):
    """(value, must pass) just past and just inside the bound, on each side."""
    return [(+bound * PAST, False), (-bound * PAST, False), (+bound * INSIDE, True), (-bound * INSIDE, True)]


# --- the shipped median (tests/test_sample.py, tests/test_views.py) ---------------------------------

@pytest.mark.parametrize("netlist", ["pex", "cdl"])
@pytest.mark.parametrize("table", TIMING)
def test_shipped_median(netlist, table):
    bound = gate(f"shipped_median_{netlist}")
    for value, ok in _sides(bound):
        # a median: most values at the figure, a few far out either way do not move it
        errors = [value] * 7 + [10 * bound, -10 * bound]
        v = gates.shipped_median(errors, netlist, f"R {table} TT_700mV_25C")
        assert v.ok is ok, v.line()


def test_cycle_energy_median():
    bound = gate("shipped_cycle_energy_median")
    for value, ok in _sides(bound):
        v = gates.cycle_energy_median([value] * 7 + [10 * bound, -10 * bound], "R TT_700mV_25C")
        assert v.ok is ok, v.line()
    with pytest.raises(ValueError, match="no values"):
        gates.cycle_energy_median([], "x")
    assert not gates.cycle_energy_median([0.0, math.nan, 0.0], "x").ok


def test_shipped_median_refuses_nonsense():
    with pytest.raises(ValueError, match="neither pex nor cdl"):
        gates.shipped_median([0.0], "nokit", "x")
    with pytest.raises(ValueError, match="no values"):
        gates.shipped_median([], "pex", "x")
    # a garbled comparison (a value that is no number) is no median within the bound
    assert not gates.shipped_median([0.0, math.nan, 0.0], "pex", "x").ok


def _comparison(errors: dict) -> pd.DataFrame:
    """Rows as lowvolt.compare.collect gives them: flavour, table, error (9 values a group)."""
    rows = [dict(flavour=f, table=t, cell="INVx2", error=e + 1e-4 * k)
            for (f, t), e in errors.items() for k in range(-4, 5)]
    return pd.DataFrame(rows)


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("odd", [("R", "cell_rise"), ("SL", "fall_transition")])
def test_shipped_medians_one_group_just_past(side, odd):
    """Of the flavour x table medians, one just past its bound (on one side) while every other
    is just inside fails alone; power rows beside them are not judged."""
    bound = gate("shipped_median_pex")
    errors = {(f, t): side * bound * INSIDE for f in ("R", "SL") for t in TIMING}
    errors[odd] = side * bound * PAST
    df = pd.concat([_comparison(errors), _comparison({("R", "rise_power"): 10.0})])
    verdicts = gates.shipped_medians(df, "pex", "TT_700mV_25C")
    assert len(verdicts) == 8
    assert [v.what for v in verdicts if not v.ok] == [f"{odd[0]} {odd[1]} TT_700mV_25C"]
    with pytest.raises(ValueError, match="no timing values"):
        gates.shipped_medians(_comparison({("R", "rise_power"): 0.0}), "pex", "TT_700mV_25C")


def test_shipped_medians_read_the_spec(spec_copy):
    df = _comparison({("R", t): gate("shipped_median_pex") * PAST for t in TIMING})
    assert not any(v.ok for v in gates.shipped_medians(df, "pex", "TT_700mV_25C"))
    spec_copy(shipped_median_pex=gate("shipped_median_pex") * 1.1)
    assert all(v.ok for v in gates.shipped_medians(df, "pex", "TT_700mV_25C"))


# --- the four-cell path and its Icarus playback (lowvolt path; tests/test_views.py) ---------------

def _row(error, out_rise=True, spice=1234.5):
    return SimpleNamespace(library="lib", corner="TT_700mV_25C", flavour="R", netlist_kind="pex",
                           out_rise=out_rise, sta=spice * (1 + error), spice=spice, slew=20.0,
                           error=error)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name, fn", [("path", gates.path), ("path_goal", gates.path_goal)])
def test_path(edge, name, fn):
    bound = gate(name)
    spice = 1234.5
    for value, ok in _sides(bound):
        v = fn(spice * (1 + value), spice, f"TT_700mV_25C R out {edge}")
        assert v.ok is ok, v.line()
    # garbled: an ngspice delay of zero or no number
    assert not fn(10.0, 0.0, edge).ok and not fn(10.0, math.nan, edge).ok


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("odd_rise", [True, False])
def test_path_one_edge_just_past(side, odd_rise):
    bound = gate("path")
    rows = [_row(side * bound * (PAST if rise == odd_rise else INSIDE), rise) for rise in (True, False)]
    verdicts = gates.path_verdicts(rows)
    assert [v.ok for v in verdicts] == [rise != odd_rise for rise in (True, False)]
    with pytest.raises(ValueError, match="no path rows"):
        gates.path_verdicts([])


def _edge(mismatch, rise=True, pin="u1/Y", sta=150.0):
    return SimpleNamespace(pin=pin, rise=rise, icarus=sta + mismatch, sta=sta, mismatch=mismatch)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_icarus(edge):
    bound = gate("icarus")
    sta = 150.0
    for value, ok in _sides(bound):
        v = gates.icarus(sta + value, sta, f"u2/Y {edge}")
        assert v.ok is ok, v.line()
    assert not gates.icarus(math.nan, sta, edge).ok


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("odd", [3, 6])
def test_icarus_one_edge_just_past(side, odd):
    """Eight edges (four stage outputs, after the input's rise and fall): one early or late by
    just past the bound fails alone."""
    bound = gate("icarus")
    edges = [_edge(side * bound * (PAST if k == odd else INSIDE), rise=k % 2 == 0, pin=f"u{k // 2}/Y")
             for k in range(8)]
    verdicts = gates.icarus_verdicts(edges)
    assert [k for k, v in enumerate(verdicts) if not v.ok] == [odd]
    with pytest.raises(ValueError, match="no Icarus edges"):
        gates.icarus_verdicts([])


@pytest.fixture
def fake_path(monkeypatch, tmp_path):
    """`lowvolt path` with OpenSTA, ngspice and Icarus replaced by the given rows and edges: what
    the CLI itself judges, and its exit status."""
    from lowvolt import path as pathmod, playback, verilog
    lib = tmp_path / "lowvolt_asap7_RVT_TT_700mV_25C.lib"
    lib.write_text("library (x) { }\n")
    got = {}
    spec = SimpleNamespace(corner=SimpleNamespace(name="TT_700mV_25C"), flavour="R")
    monkeypatch.setattr(pathmod, "compare_path", lambda *a, **k: (spec, None, got["rows"]))
    monkeypatch.setattr(pathmod, "stage_waveforms", lambda *a, **k: [])
    monkeypatch.setattr(playback, "play", lambda *a, **k: got["edges"])
    monkeypatch.setattr(verilog, "write_models", lambda *a, **k: [])

    def run(rows, edges=None):
        got["rows"], got["edges"] = rows, edges
        args = ["path", str(lib), "--out", str(tmp_path / "out"), "--build", str(tmp_path / "b")]
        return cli.main(args + (["--icarus"] if edges is not None else []))
    return run


def test_path_cli_calls_the_gates(fake_path, spec_copy, capsys):
    bound = gate("path")
    inside = [_row(bound * INSIDE, True), _row(-bound * INSIDE, False)]
    past = [_row(bound * INSIDE, True), _row(-bound * PAST, False)]
    assert fake_path(inside) == 0
    assert fake_path(past) == 1
    assert "FAIL" in capsys.readouterr().out
    # the bound in a copy of the spec moved past the row: the CLI's verdict follows
    spec_copy(path=bound * 1.1)
    assert fake_path(past) == 0
    # the goal decides only the flag
    spec_copy(path=bound, path_goal=gate("path_goal"))
    fake_path(inside)
    assert "over goal" in capsys.readouterr().out


def test_path_cli_judges_every_icarus_edge(fake_path, spec_copy):
    bound, rows = gate("icarus"), [_row(0.0, True), _row(0.0, False)]
    ok = [_edge(bound * INSIDE * s, rise=r) for s in (1, -1) for r in (True, False)]
    late = ok[:3] + [_edge(-bound * PAST, rise=False)]
    assert fake_path(rows, ok) == 0
    assert fake_path(rows, late) == 1
    spec_copy(icarus=bound * 1.1)
    assert fake_path(rows, late) == 0


# --- the device fit on held-out points (lowvolt fit; tests/test_fit.py) ----------------------------

@pytest.mark.parametrize("device", ["n", "p"])
def test_held_out(device):
    for value, ok in _sides(gate("devicefit_held_out")):
        v = gates.held_out(value, f"TT_350mV_25C R {device}mos")
        assert v.ok is ok, v.line()
    assert not gates.held_out(math.nan, device).ok and not gates.held_out(math.inf, device).ok


def _fits(worst: list[float]):
    return SimpleNamespace(corner_fits=[SimpleNamespace(corner="TT_350mV_25C", flavour=f, kind=k, hold_worst=w)
                                        for (f, k), w in zip([(f, k) for f in ("R", "L", "SL") for k in "np"], worst)])


@pytest.mark.parametrize("odd", [0, 5])
def test_fit_one_device_just_past(odd, spec_copy):
    """lowvolt fit's verdicts (its report, its exit status): one fit just past among six just
    inside fails alone; a copy of the spec with a wider bound passes it."""
    from lowvolt.fitrun import held_out_verdicts
    bound = gate("devicefit_held_out")
    run = _fits([bound * (PAST if k == odd else INSIDE) for k in range(6)])
    assert [k for k, v in enumerate(held_out_verdicts(run)) if not v.ok] == [odd]
    spec_copy(devicefit_held_out=bound * 1.1)
    assert all(v.ok for v in held_out_verdicts(run))


# --- the supply-scaling goal and the tests' direct runs --------------------------------------------

# --- the committed reports' figures (lowvolt/figures.py; the unmet list, tests/test_unmet.py) ---------

# report -> (its table's header, columns, column of the key's parts, column of the figure, the
# spec gate of the figure, a row's key parts); a figure is a percentage in the report
REPORTS = {
    "corners.md": ("| corner | flavour | table |", 9, (0, 1, 2), 5, "offgrid_worst",
                   [("TT_150mV_25C", "R", t) for t in TIMING]),
    "paths.md": ("| corner | flavour | netlist |", 8, (0, 1, 4), 7, "path",
                 [("SS_150mV_100C", f, e) for f in ("R", "L", "SL") for e in ("rise", "fall")]),
    "nominal_vs_shipped.md": ("| label | corner | flavour | n |", 6, (0, 1, 2), 4, "shipped_median_pex",
                              [("pex", c, f) for c in ("TT_700mV_25C", "FF_770mV_0C") for f in ("R", "SL")]),
    "devicefit.md": ("| corner | F | dev | VT0", 15, (0, 1, 2), 13, "devicefit_held_out",
                     [("TT_350mV_25C", f, d) for f in ("R", "L") for d in "np"]),
    "scaling.md": ("| process | supply (V) | flavour |", 6, (0, 1, 2), 4, "scaling_median",
                   [(p, v, "R") for p in ("TT", "SS") for v in ("0.35", "0.15")]),
}


def _report(name, figures: list[float]) -> str:
    """A report's gated table, one row per key part, with these figures (shares)."""
    header, ncol, parts, col, _, keys = REPORTS[name]
    lines = [header + " x |" * (ncol - len(header.strip("|").split("|"))), "|" + "---|" * ncol]
    for key, fig in zip(keys, figures):
        row = ["-"] * ncol
        for c, part in zip(parts, key):
            row[c] = part
        row[col] = f"{100 * fig:+.4f}"
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", list(REPORTS))
@pytest.mark.parametrize("side", [+1, -1])
def test_report_figures_one_row_just_past(name, side, spec_copy):
    """Every gated figure of a committed report, as the unmet list judges it (figures.read,
    Figure.met): one row just past its spec bound among rows just inside fails alone; all
    just inside pass; a row without a figure fails; a copy of the spec with the bound widened
    passes the row."""
    from lowvolt.figures import read
    _, _, _, _, gname, keys = REPORTS[name]
    bound, odd = gate(gname), len(keys) // 2
    figs = [side * bound * (PAST if k == odd else INSIDE) for k in range(len(keys))]
    got = read(name, _report(name, figs))
    assert len(got) == len(keys)
    assert [f.key.split(":", 1)[1] for f in got.values() if not f.met] == [":".join(keys[odd])]
    assert all(f.met for f in read(name, _report(name, [side * bound * INSIDE] * len(keys))).values())
    garbled = _report(name, figs).replace(f"{100 * figs[0]:+.4f}", "n/a")
    assert not read(name, garbled)[f"{name}:{':'.join(keys[0])}"].met
    spec_copy(**{gname: bound * 1.1})
    assert all(f.met for f in read(name, _report(name, figs)).values())


def test_scaling_figure_at_500mV_is_reported_not_gated():
    from lowvolt.figures import read
    text = _report("scaling.md", [0.5, 0.0, 0.0, 0.0]).replace("| TT | 0.35 |", "| TT | 0.5 |", 1)
    f = read("scaling.md", text)["scaling.md:TT:0.5:R"]
    assert f.bound is None and f.met


@pytest.mark.parametrize("name", ["direct_grid_timing", "direct_energy_balance", "direct_internal_energy",
                                  "direct_leakage", "model_inverter_delay", "model_inverter_ratio",
                                  "model_drive_slope", "path_input_slew"])
def test_agrees(name, spec_copy):
    bound, ref = gate(name), 12.5
    for value, ok in _sides(bound):
        assert gates.agrees(name, ref * (1 + value), ref, name).ok is ok
    assert not gates.agrees(name, 1.0, 0.0, name).ok and not gates.agrees(name, math.nan, ref, name).ok
    with pytest.raises(KeyError, match="no gate"):
        gates.agrees("nokit_gate", 1.0, 1.0, name)
    spec_copy(**{name: bound * 1.1})
    assert gates.agrees(name, ref * (1 + bound * PAST), ref, name).ok


# --- a tool's read of a file (OpenSTA, Yosys) --------------------------------------------------------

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
    for empty in ("", "\n", "  \n\t\n", None):
        v = gates.clean_log(empty, tool)
        assert not v.ok and "empty log" in v.what, v.line()
    # garbled: a log that is only the bad line still fails; one good line does not hide it
    assert not gates.clean_log(bad_line, tool).ok
    # one bad line among many files' clean reads fails, and is the one named
    many = [f"read_liberty lib{k}.lib\ncells: 12\n" for k in range(30)]
    v = gates.clean_log("".join(many[:15] + [bad_line + "\n"] + many[15:]), tool)
    assert not v.ok and v.value == 1 and bad_line in v.what
