"""The kit's whole cell set (issue 27): cells read from the shipped libraries and selected by
name, family or glob; sequential, physical-only and unknown cells refused; what the ten-cell
sample never met: tie cells (no arcs), many-input cells (DC decks of bounded size with the
solver fall-backs, a function whose cover search must end), and the bounded re-run of an edge
that gives no transition."""
import gzip
import itertools
import re
import time

import pytest

from lowvolt import cellset
from lowvolt.characterize import MAX_BLIND_CUTS, ArcJob, check_cells, plan_cell, run_arc_job
from lowvolt.corners import resolve
from lowvolt.dc import DC_VECTORS, LADDER, dc_parts, run_dc
from lowvolt.decks import MEASURES
from lowvolt.kit import KitError
from lowvolt.logic import derive, function_string
from lowvolt.netlist import cell_transistors, load_cell
from lowvolt.simulate import Result, SimulationError, Simulator

from conftest import REF_POINTS, REF_SEED, check_library, lowvolt


def _shipped_cells(kit, family: str, flavour: str = "R") -> set[str]:
    """The cell groups of one shipped family library, read with this test's own expression."""
    path = sorted(kit.nldm_dir.glob(f"asap7sc7p5t_{family}_RVT_TT_nldm_*.lib*"))[0]
    text = gzip.open(path, "rt").read() if path.suffix == ".gz" else path.read_text()
    return {n[:-len(f"_ASAP7_75t_{flavour}")] for n in re.findall(r"^\s*cell\s*\(\s*(\w+)\s*\)", text, re.M)}


# --- the cell set ------------------------------------------------------------------------------

def test_all_is_every_cell_of_the_four_combinational_families(kit):
    want = set().union(*(_shipped_cells(kit, f) for f in ("AO", "OA", "INVBUF", "SIMPLE")))
    got = check_cells(["all"], kit)
    assert len(got) == len(set(got)) and set(got) == want
    assert not set(got) & _shipped_cells(kit, "SEQ")


def test_family_and_glob(kit):
    assert set(check_cells(["OA"], kit)) == _shipped_cells(kit, "OA")
    aoi = check_cells(["AOI*"], kit)
    assert aoi and all(c.startswith("AOI") for c in aoi)
    assert set(aoi) == {c for c in _shipped_cells(kit, "AO") if c.startswith("AOI")}
    # a name, a family and a glob together: each cell once, in the order named
    got = check_cells(["INVx2", "INV*", "TIEHIx1"], kit)
    assert got[0] == "INVx2" and got.count("INVx2") == 1 and got[-1] == "TIEHIx1"


@pytest.mark.parametrize("spec,words", [
    ("DFFHQNx1", ["DFFHQNx1", "sequential"]),
    ("DECAPx1", ["DECAPx1", "physical-only"]),
    ("nokit", ["unknown cell", "nokit"]),
])
def test_refused_cells_exit_nonzero_naming_them(tmp_path, spec, words):
    p = lowvolt("characterize", "--cells", f"INVx2,{spec}", "--flavours", "R", "--corners",
                "TT_700mV_25C", "--out", tmp_path, check=False)
    assert p.returncode == 2, p.stderr
    for w in words:
        assert w in p.stderr
    # refused before any run: nothing written, not even the cell that was fine
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("spec,words", [
    ("ICGx1", ["ICGx1", "sequential"]),
    ("SEQ", ["SEQ", "sequential"]),
    ("DFF*", ["DFF*", "sequential"]),
    ("FILLERxp5", ["FILLERxp5", "physical-only"]),
    ("TAPCELL", ["TAPCELL", "physical-only"]),
    ("NAND9x1", ["unknown cell", "NAND9x1"]),
])
def test_refused_specs(kit, spec, words):
    with pytest.raises(KitError) as e:
        check_cells(["INVx2", spec], kit)
    for w in words:
        assert w in str(e.value)


def test_kinds_come_from_the_files(kit):
    kinds = {c.name: c.kind for c in cellset.kit_cells(kit, "R")}
    assert kinds["DHLx1"] == "sequential" and kinds["ICGx2"] == "sequential"
    assert kinds["TAPCELL"] == kinds["DECAPx10"] == kinds["FILLER"] == "physical"
    assert kinds["TIELOx1"] == kinds["HAxp5"] == "combinational"


# --- many inputs --------------------------------------------------------------------------------

def test_dc_parts_bound_the_deck():
    assert dc_parts(2) == [(0, 4)]
    assert dc_parts(6) == [(0, 64)]
    parts = dc_parts(9)
    assert len(parts) == 512 // DC_VECTORS and all(n == DC_VECTORS for _, n in parts)
    assert [f for f, _ in parts] == list(range(0, 512, DC_VECTORS))


@pytest.mark.parametrize("cell", ["AOI333xp33"])
def test_nine_input_function_ends_and_matches_shipped(kit, cell):
    """The smallest-cover search took combinations of up to 27 primes for AOI333xp33 and never
    ended; the function must come back, and hold the shipped truth table."""
    from lowvolt.reference import read_cell
    ports, fets = cell_transistors(kit, cell, "R")
    logic = derive(ports, fets, cell)
    t0 = time.process_time()
    ours = function_string(logic, "Y")
    assert time.process_time() - t0 < 60
    shipped = read_cell(kit, cell, "R", "TT").functions["Y"]

    def ev(expr, values):
        py = re.sub(r"!", " not ", expr).replace("*", " and ").replace("+", " or ")
        return int(bool(eval(py, {}, dict(values))))
    for vec in itertools.product((0, 1), repeat=len(logic.inputs)):
        v = dict(zip(logic.inputs, vec))
        assert ev(ours, v) == ev(shipped, v) == logic.truth["Y"][vec], (cell, v)


def test_leakage_dc_falls_back_to_a_solver_that_converges(kit, tmp_path):
    """OAI33xp33's plain netlist without shunts: KLU finds no operating point for some vectors
    and the sparse solver none for A1..B2 high, B3 low (both pull-up stacks off); the last
    rung (vntol 1e-7) does. Every vector comes back, and the deck that served is named so."""
    corner = resolve(kit, "TT_700mV_25C")
    ports, fets = cell_transistors(kit, "OAI33xp33", "R")
    logic = derive(ports, fets, "OAI33xp33")
    net = load_cell(kit, "OAI33xp33", "R", "cdl")
    seen = []

    class Spy(Simulator):
        def run(self, deck):
            seen.append(deck.name)
            return super().run(deck)
    sim = Spy(tmp_path, kit.osdi)
    deck, values, cpu = run_dc(sim, logic, net, corner, kit.model_card("TT"), kit.osdi, shunts=False)
    assert len(deck.meta["vectors"]) == 64
    assert all(values[f"l{k}"] > 0 for k in range(64))
    # the part's deck, then each vector it left alone: 31 and 59 (no answer from KLU, or one
    # drawing no current: 59 drew -86 pA from VDD) with the sparse solver; 62 (A1..B2 high, B3 low),
    # which that does not solve either, with vntol 1e-7
    stem = "OAI33xp33_ASAP7_75t_R.TT_700mV_25C.leakage_dc"
    assert seen == [stem, f"{stem}.v31-31.sparse", f"{stem}.v59-59.sparse", f"{stem}.v62-62.sparse",
                    f"{stem}.v62-62.klu.vntol1e-07"], seen
    assert all(values[f"g{k}"] > 0 for k in range(64))
    assert not (tmp_path / "failed").exists() or not any((tmp_path / "failed").iterdir())


class FakeSim:
    """A simulator that answers every deck through `answer` (no ngspice), recording the decks."""

    def __init__(self, answer):
        self.answer, self.calls = answer, []

    def run(self, deck):
        self.calls.append(deck.name)
        return self.answer(deck)

    def discard(self, e):
        pass


def _inv_dc(kit):
    """INVx1's switch-level logic and plain netlist, TT_700mV_25C, and the DC arguments."""
    ports, fets = cell_transistors(kit, "INVx1", "R")
    return (derive(ports, fets, "INVx1"), load_cell(kit, "INVx1", "R", "cdl"),
            resolve(kit, "TT_700mV_25C"), kit.model_card("TT"), kit.osdi)


def test_leakage_state_drawing_nothing_is_never_kept(kit):
    """A leakage deck's answer with a supply current <= 0 is no operating point: re-run on the
    next rung, and on the last an error naming the deck, never a value."""
    def bogus(deck):
        ks = sorted({int(m[1:].split("_")[0]) for m in deck.expect})
        vals = {m: 1e-11 for m in deck.expect}
        vals.update({f"l{k}": -1e-11 for k in ks if k == 1})   # vector 1 draws nothing from VDD
        return Result(vals, 0.5, False)
    sim = FakeSim(bogus)
    with pytest.raises(SimulationError, match=r"leakage_dc\.v1-1\.sparse\.vntol1e-08.*input vector 1.*no leakage state"):
        run_dc(sim, *_inv_dc(kit), shunts=False)
    assert len(sim.calls) == len(LADDER)
    # the same answer from a logic deck (shunts, where VDD's current carries them) is kept
    sim = FakeSim(bogus)
    _, values, _ = run_dc(sim, *_inv_dc(kit))
    assert len(sim.calls) == 1 and values["l1"] == -1e-11


def test_dc_part_that_no_rung_solves_is_an_error_naming_its_deck(kit):
    def never(deck):
        raise SimulationError(deck.name, None, "timestep too small")
    sim = FakeSim(never)
    with pytest.raises(SimulationError, match=r"INVx1_ASAP7_75t_R\.TT_700mV_25C\.leakage_dc\.v0-0\.sparse\.vntol1e-08"):
        run_dc(sim, *_inv_dc(kit), shunts=False)
    # the whole deck, then the first vector alone on every further rung, and no more
    assert len(sim.calls) == len(LADDER)


# --- tie cells ------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tie_libs(tmp_path_factory):
    out = tmp_path_factory.mktemp("tie")
    lowvolt("characterize", "--cells", "TIEHIx1,TIELOx1", "--flavours", "R", "--corners",
            "TT_700mV_25C", "--jobs", "2", "--out", out)
    return out, sorted((out / "lib" / "TT_700mV_25C").glob("TIE*_R.lib"))


def test_tie_cells_switch_level(kit):
    for cell, pin, value in (("TIEHIx1", "H", 1), ("TIELOx1", "L", 0)):
        ports, fets = cell_transistors(kit, cell, "R")
        logic = derive(ports, fets, cell)
        assert logic.inputs == () and logic.outputs == (pin,)
        assert logic.truth[pin] == {(): value} and function_string(logic, pin) == str(value)


def test_tie_cells_write_function_leakage_area(kit, tie_libs):
    out, paths = tie_libs
    assert [p.name for p in paths] == ["TIEHIx1_ASAP7_75t_R.lib", "TIELOx1_ASAP7_75t_R.lib"]
    for p, pin, value in zip(paths, "HL", "10"):
        text = p.read_text()
        assert re.search(rf'pin \({pin}\) \{{\s*direction : output;\s*function : "{value}";', text)
        leak = float(re.search(r"^\s*cell_leakage_power : ([\d.e+-]+);", text, re.M).group(1))
        assert leak > 0
        assert re.search(r"area : 0\.0437", text)
        assert "timing ()" not in text and "max_capacitance" not in text


def test_tie_cells_pass_the_reference_and_merge(kit, tie_libs, refbuild):
    out, paths = tie_libs
    checks, _ = check_library(kit, paths, refbuild)
    assert checks and not [c.line() for c in checks if not c.ok]
    entries = {c.table for c in checks}
    assert {"function", "leakage_power", "cell_leakage_power", "area"} <= entries
    target = out / "lib" / "lowvolt_asap7_RVT_TT_700mV_25C.lib"
    lowvolt("merge", target, *paths, "--build", refbuild, "--points", REF_POINTS, "--seed", REF_SEED,
            "--jobs", "2")
    assert target.read_text().count("cell (TIE") == 2


@pytest.mark.parametrize("share,fails", [(1.1, True), (0.9, False)])
def test_tie_cell_leakage_just_past_and_inside_the_bound(kit, tie_libs, refbuild, tmp_path, share, fails):
    """A tie cell's leakage is below the reference's absolute floor (spec.toml
    reference_leakage_floor, x VDD): cell_leakage_power moved by 1.1 floors fails, and only
    it; by 0.9 floors passes."""
    from lowvolt.spec import gate
    _, paths = tie_libs
    text = paths[0].read_text()
    assert 'leakage_power_unit : "1pW"' in text
    floor_pw = gate("reference_leakage_floor") * 0.7 / 1e-12     # in pW
    leak = float(re.search(r"^\s*cell_leakage_power : ([\d.e+-]+);", text, re.M).group(1))
    assert leak < floor_pw
    bad = tmp_path / paths[0].name
    bad.write_text(text.replace(f"    cell_leakage_power : {leak:g};",
                                f"    cell_leakage_power : {leak + share * floor_pw:.6g};"))
    assert bad.read_text() != text
    checks, _ = check_library(kit, [bad], refbuild)
    assert [c.table for c in checks if not c.ok] == (["cell_leakage_power"] if fails else [])


def test_tie_cell_without_its_function_fails(kit, tie_libs, refbuild, tmp_path):
    _, paths = tie_libs
    bad = tmp_path / paths[1].name
    bad.write_text(paths[1].read_text().replace('function : "0";', 'function : "1";'))
    checks, _ = check_library(kit, [bad], refbuild)
    assert [c.table for c in checks if not c.ok] == ["function"]


# --- the bounded re-run -------------------------------------------------------------------------------

def test_edge_without_transition_ends_after_bounded_reruns(kit, tmp_path):
    """A run whose transition keeps coming back non-positive is re-run with its step cap cut
    tenfold at most MAX_BLIND_CUTS times, then is an error naming its deck."""
    corner = resolve(kit, "TT_700mV_25C")
    plan = plan_cell(kit, "INVx1", "R", corner)
    vdd = corner.vdd
    plan.levels = {(0,): {"Y": vdd}, (1,): {"Y": 0.0}}
    arc = plan.arcs[0]
    job = ArcJob(plan, arc, float(plan.index_1[0]), kit.model_card("TT"), kit.osdi,
                 (float(plan.index_2[0]),), energy=False)
    decks = []

    def out_of_order(deck):
        decks.append(deck)
        values = {}
        for k, n in deck.meta["runs"]:
            values.update({f"{m}{n}_{k}": 1e-12 for m in MEASURES})
            values[f"s{n}_{k}"] = -1e-13     # crossings out of order: no transition
            values[f"v{n}_{k}"] = vdd if n == 2 else 0.0
        return Result(values, 1.0, False)
    with pytest.raises(SimulationError) as e:
        run_arc_job(FakeSim(out_of_order), job)
    assert len(decks) == 1 + MAX_BLIND_CUTS
    assert decks[-1].name in str(e.value) and "non-positive" in str(e.value)
    caps = [d.meta["tmax"][(0, 1)] for d in decks]
    assert caps[-1] == pytest.approx(caps[0] / 10 ** MAX_BLIND_CUTS)


# --- what the kit report and the benchmark rank --------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_dearest_keep_their_places(order):
    from lowvolt.kitreport import abs_stats, dearest
    errors = [0.01, -0.30, 0.02, 0.05, -0.001][::order]
    med, worst = abs_stats(errors)
    assert med == pytest.approx(0.02) and worst == pytest.approx(0.30)
    cpu = dict(list({"A": 5.0, "B": 300.0, "C": 40.0, "D": 0.5, "E": 7.0, "F": 90.0}.items())[::order])
    assert dearest(cpu, 3) == [(300.0, "B"), (90.0, "F"), (40.0, "C")]
    assert all(x != x for x in abs_stats([]))


def test_bench_kit_names_the_largest_and_the_dearest(tmp_path):
    import json
    import subprocess
    import sys
    from conftest import ROOT
    (tmp_path / "cpu").mkdir()
    for cell, cpu, err in (("INVx1", 4.0, None), ("AO333x2", 900.0, None), ("OR5x1", 60.0, "SimulationError: x")):
        (tmp_path / "cpu" / f"{cell}.json").write_text(json.dumps(dict(
            cell=cell, ngspice_cpu=cpu, python_cpu=1.0, wall=cpu, decks=7, cached=0, error=err,
            timing_groups=1, kept_cpu=cpu)))
    out = subprocess.run([sys.executable, str(ROOT / "bench" / "bench_kit.py"), str(tmp_path), "--top", "2"],
                         capture_output=True, text=True, check=True).stdout
    assert "3 run, 2 characterised, 1 failed" in out
    assert "median 61.0 s, largest 901.0 s (AO333x2)" in out
    assert "2 dearest: AO333x2 901 s (7 decks), OR5x1 61 s (7 decks)" in out
    assert "failed OR5x1" in out
    empty = subprocess.run([sys.executable, str(ROOT / "bench" / "bench_kit.py"), str(tmp_path / "none")],
                           capture_output=True, text=True)
    assert empty.returncode != 0 and "no per-cell CPU records" in empty.stderr
