"""A written library holds only what passed (issue 26): `lowvolt merge` validates every per-cell
file (its verdict keyed by the file's SHA-256, kept under the validation build), leaves out a
cell that misses or an entry type that misses in most cells, and names what it left out in the
merged library's header comment and in <library>.left_out.md.

The choice is tested on check records (no simulation); the merge itself on copies of the CI
sample's per-cell files with a value planted just past its bound, validated through the tests'
reference cache (refbuild), so that only the Liberty's text differs from runs already made."""
import math
import re
import shutil
import time

import pytest

from lowvolt import liberty, verdict
from lowvolt.check.validate import Check
from lowvolt.unmet import load

from conftest import ROOT, SAMPLE, check_library, lowvolt

LIB = "lowvolt_asap7_RVT_TT_700mV_25C"


def _check(cell, table, ours, direct=1.0, tol=0.05, floor=0.0, arc="A->Y", point="p", lib=LIB):
    return Check(lib, cell, arc, table, point, ours, direct, tol, floor)


def _verdict(name, cell, checks):
    return verdict.Verdict("0" * 64, "k", name, [cell], len(checks), verdict.misses(checks))


def _files(*cells_checks):
    return {f"{c}.lib": _verdict(f"{c}.lib", c, cs) for c, cs in cells_checks}


PASS = [_check("x", "cell_rise", 1.01), _check("x", "rise_power", 1.0), _check("x", "leakage_power", 1.0)]


def _cell(name, *extra):
    return name, [Check(LIB, name, c.arc, c.table, c.point, c.ours, c.direct, c.tol, c.floor) for c in PASS] + list(extra)


# --- the choice, on check records ------------------------------------------------------------------

@pytest.mark.parametrize("ours", [1.0501, 0.9499])
def test_one_cell_past_its_bound_among_passing_ones_is_left_out_by_name(ours):
    choice = verdict.choose(_files(_cell("INVx2_ASAP7_75t_R"), _cell("NAND2xp5_ASAP7_75t_R", _check(
        "NAND2xp5_ASAP7_75t_R", "cell_fall", ours, point="on-grid slew 5, load 0.72")), _cell("BUFx8_ASAP7_75t_R")))
    assert choice.keep == ["BUFx8_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
    assert list(choice.left_out) == ["NAND2xp5_ASAP7_75t_R"] and not choice.dropped
    m = choice.left_out["NAND2xp5_ASAP7_75t_R"][0]
    assert (m.entry, m.point, m.ours) == ("cell_fall", "on-grid slew 5, load 0.72", ours)
    assert math.isclose(m.error, ours - 1) and m.used > 1
    assert choice.keys("TT_700mV_25C", "R") == ["TT_700mV_25C:R:NAND2xp5"]
    assert any(l.startswith("Left out: NAND2xp5_ASAP7_75t_R; worst cell_fall A->Y at on-grid slew 5, load 0.72")
               for l in verdict.notes(choice, "points 2, seed 1"))


@pytest.mark.parametrize("ours", [1.0499, 0.9501, 1.0])
def test_one_cell_just_inside_its_bound_is_merged(ours):
    choice = verdict.choose(_files(_cell("INVx2_ASAP7_75t_R"), _cell("NAND2xp5_ASAP7_75t_R", _check(
        "NAND2xp5_ASAP7_75t_R", "cell_fall", ours))))
    assert choice.keep == ["INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"] and not choice.left_out


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_check_named_is_the_one_using_most_of_its_bound(order):
    """Unequal misses, in both orders: the one furthest past its bound is named, not the
    first, nor the largest relative error (its floor makes it the smaller miss)."""
    cs = [_check("INVx2_ASAP7_75t_R", "cell_rise", 1.08, point="small"),        # 160 % of 5 %
          _check("INVx2_ASAP7_75t_R", "cell_rise", 1.30, floor=0.2, point="floored"),  # 150 % of 0.2
          _check("INVx2_ASAP7_75t_R", "cell_rise", 0.85, point="large"),        # 300 % of 5 %
          _check("INVx2_ASAP7_75t_R", "cell_rise", 1.01, point="passing")][::order]
    (m,) = verdict.misses(cs)
    assert (m.point, m.failed, m.checks) == ("large", 3, 4)
    assert m.used == pytest.approx(3.0)
    # and across entry types of a cell, the worst first
    choice = verdict.choose(_files(("INVx2_ASAP7_75t_R", cs + [_check("INVx2_ASAP7_75t_R", "fall_transition", 1.06)][::order])))
    assert [x.entry for x in choice.left_out["INVx2_ASAP7_75t_R"]] == ["cell_rise", "fall_transition"]


def test_an_entry_type_missing_in_most_cells_is_left_out_of_every_cell():
    bad = lambda c, v: _check(c, "rise_power", v, point=f"{c} point")  # noqa: E731
    # 2 of 3 cells miss rise_power: internal_power goes from every cell, the cells stay; the
    # worst of its misses (the 0.5 one, in either order) is named
    for order in (1, -1):
        cells = [_cell("INVx2_ASAP7_75t_R", bad("INVx2_ASAP7_75t_R", 1.2)),
                 _cell("NAND2xp5_ASAP7_75t_R", bad("NAND2xp5_ASAP7_75t_R", 0.5)),
                 _cell("BUFx8_ASAP7_75t_R")][::order]
        choice = verdict.choose(_files(*cells))
        assert list(choice.dropped) == ["internal_power"] and not choice.left_out
        assert choice.dropped["internal_power"][0].point == "NAND2xp5_ASAP7_75t_R point"
        assert choice.keys("TT_700mV_25C", "R") == ["TT_700mV_25C:R:internal_power"]
    # 1 of 3, and 1 of 2 (half is not most): the cell goes, the entry type stays
    for cells in ([_cell("INVx2_ASAP7_75t_R", bad("INVx2_ASAP7_75t_R", 1.2)), _cell("NAND2xp5_ASAP7_75t_R"),
                   _cell("BUFx8_ASAP7_75t_R")],
                  [_cell("INVx2_ASAP7_75t_R", bad("INVx2_ASAP7_75t_R", 1.2)), _cell("NAND2xp5_ASAP7_75t_R")]):
        choice = verdict.choose(_files(*cells))
        assert not choice.dropped and list(choice.left_out) == ["INVx2_ASAP7_75t_R"]
    # a cell that also misses an entry type that stays is left out all the same
    choice = verdict.choose(_files(
        _cell("INVx2_ASAP7_75t_R", bad("INVx2_ASAP7_75t_R", 1.2), _check("INVx2_ASAP7_75t_R", "cell_rise", 1.2)),
        _cell("NAND2xp5_ASAP7_75t_R", bad("NAND2xp5_ASAP7_75t_R", 1.2)), _cell("BUFx8_ASAP7_75t_R")))
    assert list(choice.dropped) == ["internal_power"] and list(choice.left_out) == ["INVx2_ASAP7_75t_R"]
    assert [m.entry for m in choice.left_out["INVx2_ASAP7_75t_R"]] == ["cell_rise"]


def test_a_miss_of_the_files_library_counts_against_its_cell():
    lib_miss = _check("library", "normalized_driver_waveform", 1.2, arc="INVx2_chain:rise")
    choice = verdict.choose(_files(_cell("INVx2_ASAP7_75t_R", lib_miss), _cell("NAND2xp5_ASAP7_75t_R")))
    assert list(choice.left_out) == ["INVx2_ASAP7_75t_R"]
    assert choice.left_out["INVx2_ASAP7_75t_R"][0].entry == "normalized_driver_waveform"


def test_a_check_that_cannot_be_computed_is_a_miss():
    choice = verdict.choose(_files(_cell("INVx2_ASAP7_75t_R", _check("INVx2_ASAP7_75t_R", "cell_rise", math.nan))))
    assert choice.keep == [] and choice.left_out["INVx2_ASAP7_75t_R"][0].used == math.inf


def test_a_verdict_is_kept_per_digest_and_settings_and_an_unreadable_one_is_none(tmp_path):
    v = _verdict("INVx2.lib", "INVx2_ASAP7_75t_R", [_check("INVx2_ASAP7_75t_R", "cell_rise", 1.2)])
    v = verdict.Verdict("a" * 64, "s1", v.name, v.cells, v.checks, v.misses)
    path = verdict.store(tmp_path, v)
    assert verdict.load(tmp_path, "a" * 64, "s1") == v
    assert verdict.load(tmp_path, "b" * 64, "s1") is None          # another file's bytes
    assert verdict.load(tmp_path, "a" * 64, "s2") is None          # other settings
    path.write_text(path.read_text()[:40])                         # garbled
    assert verdict.load(tmp_path, "a" * 64, "s1") is None
    assert verdict.settings(2, 1, None) != verdict.settings(3, 1, None) != verdict.settings(2, 2, None)


def test_an_entry_group_left_out_is_gone_from_the_written_cells(tmp_path):
    src = ROOT / "samples" / "NAND3xp33_ASAP7_75t_R_TT_700mV_25C.lib"
    cell = tmp_path / "NAND3xp33_ASAP7_75t_R.lib"
    shutil.copy(src, cell)
    out = tmp_path / LIB / f"{LIB}.lib"
    liberty.merge([cell], out, drop=("internal_power",), notes=("Left out of every cell: internal_power */ x",))
    text = out.read_text()
    (m,) = liberty.read(out).cells
    assert liberty.read(cell).cells[0].power and not m.power and m.leakage
    assert "internal_power" not in text.split("Left out of every cell")[1].split("*/")[1]
    assert "* Left out of every cell: internal_power * / x" in text     # the note cannot end the comment
    with pytest.raises(liberty.LibertyError, match="cannot leave out"):
        liberty.merge([cell], out, drop=("timing",))


# --- the command, on copies of the sample's per-cell files ----------------------------------------

CORNER, FLAVOUR = "TT_700mV_25C", "R"
CELLS = ("INVx2", "NAND2xp5", "BUFx8")


def _merge(out, files, refbuild, check=True):
    return lowvolt("merge", out, *files, "--build", refbuild, "--points", 2, "--seed", 1, "--jobs", 2,
                   check=check)


def _plant_cell_leakage(text: str, value: float) -> str:
    """A deliberate test bug: the cell's cell_leakage_power replaced by `value`."""
    new, n = re.subn(r"^(\s*cell_leakage_power : )[0-9.eE+-]+;", lambda m: f"{m.group(1)}{value:.6g};", text,
                     flags=re.M)
    assert n == 1
    return new


@pytest.fixture(scope="module")
def trio(kit, sample, refbuild, baseline):
    """Three per-cell files of the sample at TT_700mV_25C R that pass every check, and their
    pristine checks; the sample's merge has validated them already (their verdicts are in
    refbuild)."""
    out, _ = sample
    got = {c: baseline(c, CORNER, FLAVOUR) for c in CELLS}
    return got


def _copies(trio, tmp_path):
    files = []
    for c, (path, _) in trio.items():
        files.append(tmp_path / "in" / path.name)
        files[-1].parent.mkdir(exist_ok=True)
        shutil.copy(path, files[-1])
    return files


def test_pristine_trio_merges_whole_from_its_verdicts(trio, refbuild, tmp_path):
    """The precondition of the planted cases: the three pristine files pass every check."""
    files = _copies(trio, tmp_path)
    p = _merge(tmp_path / f"{LIB}.lib", files, refbuild)
    assert "verdicts: 3 of 3 files from" in p.stdout, p.stdout       # the sample's merge made them
    assert "merged 3 of 3 cells" in p.stdout and "left out: nothing" in p.stdout, p.stdout
    assert all(c.ok for _, checks in trio.values() for c in checks)


@pytest.mark.parametrize("side, share, left_out", [("high", 1.01, True), ("low", -1.01, True),
                                                    ("high", 0.99, False), ("low", -0.99, False)])
def test_a_cell_planted_past_its_bound_is_left_out_and_named(trio, refbuild, tmp_path, side, share, left_out):
    """NAND2xp5's cell_leakage_power set just past (1.01) or just inside (0.99) its bound
    above and below the reference's value, among INVx2 and BUFx8 as characterised."""
    files = _copies(trio, tmp_path)
    path, checks = trio["NAND2xp5"]
    (c,) = [c for c in checks if c.table == "cell_leakage_power"]
    assert c.ok
    lim = max(c.tol * abs(c.direct), c.floor)
    planted = next(f for f in files if f.name == path.name)
    planted.write_text(_plant_cell_leakage(path.read_text(), c.direct + share * lim))
    out = tmp_path / "lib" / f"lowvolt_asap7_RVT_{CORNER}.lib"
    p = _merge(out, files, refbuild)
    # the pristine two from their verdicts; the planted one too where a kept reference folder
    # (LOWVOLT_REF_DIR) saw these bytes before
    assert re.search(r"verdicts: [23] of 3 files from", p.stdout), p.stdout
    merged = sorted(m.name for m in liberty.read(out).cells)
    report = out.with_suffix(".left_out.md").read_text()
    header = out.read_text().split("  cell (", 1)[0]
    if left_out:
        assert merged == ["BUFx8_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
        assert verdict.read_left_out(report) == [f"{CORNER}:{FLAVOUR}:NAND2xp5"]
        assert re.search(r"Left out: NAND2xp5_ASAP7_75t_R; worst cell_leakage_power all states at mean over "
                         r"the input states: liberty [0-9.e+-]+, reference [0-9.e+-]+, error [+-]", header), header
        assert f"| {CORNER}:{FLAVOUR}:NAND2xp5 | cell_leakage_power |" in report
        assert f"left out: {CORNER}:{FLAVOUR}:NAND2xp5 (" in p.stdout
    else:
        assert merged == ["BUFx8_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
        assert "Left out" not in header and verdict.read_left_out(report) == []
        assert "left out: nothing" in p.stdout


def test_a_file_changed_after_its_verdict_is_validated_again(trio, refbuild, tmp_path):
    files = _copies(trio, tmp_path)
    out = tmp_path / "lib" / f"lowvolt_asap7_RVT_{CORNER}.lib"
    path, checks = trio["INVx2"]
    (c,) = [c for c in checks if c.table == "cell_leakage_power"]
    target = next(f for f in files if f.name == path.name)
    assert "verdicts: 3 of 3" in _merge(out, files, refbuild).stdout
    # bytes no run has seen (a kept reference folder holds the verdicts of earlier runs)
    target.write_text(_plant_cell_leakage(path.read_text(), 2 * c.direct * (1 + time.time_ns() % 997 * 1e-5)))
    p = _merge(out, files, refbuild)
    assert "verdicts: 2 of 3 files from" in p.stdout and "1 validated" in p.stdout, p.stdout
    assert sorted(m.name for m in liberty.read(out).cells) == ["BUFx8_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
    assert f"{CORNER}:{FLAVOUR}:INVx2" in verdict.read_left_out(out.with_suffix(".left_out.md").read_text())
    # the same bytes again: its verdict is found (no validation), and it is merged
    shutil.copy(path, target)
    p = _merge(out, files, refbuild)
    assert "verdicts: 3 of 3 files from" in p.stdout and "0 validated" in p.stdout, p.stdout
    assert len(liberty.read(out).cells) == 3


def test_bad_input_is_refused_before_any_run_and_nothing_is_written(trio, refbuild, tmp_path):
    files = _copies(trio, tmp_path)
    out = tmp_path / "lib" / f"lowvolt_asap7_RVT_{CORNER}.lib"
    text = files[0].read_text()
    files[0].write_text(text[: len(text) // 2])          # a deliberate test bug: half a file
    p = _merge(out, files, tmp_path / "fresh", check=False)
    assert p.returncode != 0 and files[0].name in p.stderr and "Traceback" not in p.stderr
    assert not out.exists() and not out.with_suffix(".left_out.md").exists()
    assert not (tmp_path / "fresh" / "verdicts").exists()
    # a file of another corner among them
    shutil.copy(trio["INVx2"][0], files[0])
    other = ROOT / "samples" / "NAND3xp33_ASAP7_75t_R_TT_150mV_25C.lib"
    p = _merge(out, [*files[:2], other], tmp_path / "fresh", check=False)
    assert p.returncode != 0 and "TT_150mV_25C" in p.stderr and not out.exists()
    assert not (tmp_path / "fresh" / "verdicts").exists()


# --- the sample: what it leaves out is on the unmet list ---------------------------------------------

def left_out_mismatch(built: set[str], entries, libraries: set[str]) -> list[str]:
    """What differs between the models a build left out and the unmet list's left_out for
    those libraries (corner:flavour); an entry listing a model must name it in `measured`."""
    listed = {k: e for e in entries for k in e.left_out if k.rsplit(":", 1)[0] in libraries}
    out = [f"{k}: left out, not on the unmet list" for k in sorted(built - set(listed))]
    out += [f"{k}: on the unmet list ({listed[k].id}), not left out" for k in sorted(set(listed) - built)]
    out += [f"{k}: entry {e.id} does not name it in its measured value" for k, e in sorted(listed.items())
            if k.rsplit(":", 1)[1] not in e.measured]
    return out


def test_the_samples_left_out_models_are_the_unmet_lists(sample):
    """Every model a merge of the CI sample left out (a cell x corner, or an entry type of a
    library) is named by an unmet entry's left_out, with its measured error in the entry, and
    the list names nothing the sample keeps."""
    out, merged = sample
    built = set()
    for _, flavour, corner in SAMPLE:
        # every library's report, whether or not anything of it passed (then it is not written)
        vt = {"R": "RVT", "L": "LVT", "SL": "SLVT"}[flavour]
        report = out / "lib" / f"lowvolt_asap7_{vt}_{corner}.left_out.md"
        built |= set(verdict.read_left_out(report.read_text()))
    libraries = {f"{corner}:{flavour}" for _, flavour, corner in SAMPLE}
    assert left_out_mismatch(built, load().entries, libraries) == []


def test_the_left_out_comparison_fails_on_one_model_missing_or_extra():
    e = load().entries[0]
    entry = type(e)(**{**e.__dict__, "id": "x", "measured": "FAx1 -3 %; NOR2xp33 +2 %",
                       "left_out": ("TT_700mV_25C:R:FAx1", "TT_700mV_25C:R:NOR2xp33", "SS_150mV_100C:R:FAx1")})
    libs = {"TT_700mV_25C:R"}
    both = {"TT_700mV_25C:R:FAx1", "TT_700mV_25C:R:NOR2xp33"}
    assert left_out_mismatch(both, [entry], libs) == []           # another library's key is not asked for
    assert left_out_mismatch(both - {"TT_700mV_25C:R:FAx1"}, [entry], libs) == [
        "TT_700mV_25C:R:FAx1: on the unmet list (x), not left out"]
    assert left_out_mismatch(both | {"TT_700mV_25C:R:INVx2"}, [entry], libs) == [
        "TT_700mV_25C:R:INVx2: left out, not on the unmet list"]
    mute = type(e)(**{**entry.__dict__, "measured": "FAx1 -3 %"})
    assert left_out_mismatch(both, [mute], libs) == [
        "TT_700mV_25C:R:NOR2xp33: entry x does not name it in its measured value"]


@pytest.mark.parametrize("corner", ["TT_700mV_25C", "TT_150mV_25C"])
def test_a_merge_writes_the_driver_waveform_digit_for_digit(sample, tmp_path, corner):
    """The merged library's input edges are its per-cell files' own, so that its validation
    asks the reference for the runs the merge's validation made (no new ngspice run); read
    and written again, the rows of a waveform that scale alike would drift in their last digit."""
    out, _ = sample
    cells = sorted((out / "lib" / corner).glob("*_ASAP7_75t_R.lib"))[:3]
    merged = liberty.merge(cells, tmp_path / f"lowvolt_asap7_RVT_{corner}.lib")
    group = re.compile(r"normalized_driver_waveform \(\w+\) \{.*?\n  \}", re.S)
    got = group.findall(merged.read_text())
    assert len(got) == 2
    for c in cells:
        assert group.findall(c.read_text()) == got, c.name
