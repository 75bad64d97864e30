"""Timing views of the sample: Verilog models, the test design mapped by Yosys, SDF read back
by OpenSTA, Icarus playback against OpenSTA, and the four-cell path against ngspice."""
import subprocess

import numpy as np
import pytest

from lowvolt import gates, liberty, sdf, synth, verilog
from lowvolt.compare import collect
from lowvolt.path import compare_path, stage_waveforms
from lowvolt.spec import gate
from lowvolt.playback import play

from conftest import CASES, ROOT

DESIGN, TOP = CASES / "adder_cmp.v", "adder_cmp"


def _merged(sample, vt):
    _, merged = sample
    return next(p for p in merged if f"_{vt}_" in p.name)


@pytest.fixture(scope="module")
def views(sample, tmp_path_factory):
    """Every merged library of the sample: models, mapped design, SDF."""
    out = tmp_path_factory.mktemp("views")
    done = {}
    for lib in sample[1]:
        d = out / lib.stem
        models = verilog.write_models([lib], d / "models")
        has_fa = any(c.cell == "FAx1" for c in liberty.read(lib).cells)
        counts = synth.map_design([lib], DESIGN, TOP, d / "mapped.v", ["adder4"] if has_fa else [])
        design_sdf = d / "mapped.sdf"
        sdf.write_sdf([lib], d / "mapped.v", TOP, design_sdf)
        done[lib] = dict(models=models, counts=counts, mapped=d / "mapped.v", sdf=design_sdf)
    return done


def test_nand2_nor2_arcs_and_shipped_error(kit, sample):
    out, _ = sample
    for cell, func in (("NAND2xp5", "!A + !B"), ("NOR2xp33", "(!A * !B)")):
        m = liberty.read(out / "lib" / "TT_700mV_25C" / f"{cell}_ASAP7_75t_R.lib").cells[0]
        assert m.functions == {"Y": func}
        assert [(t.related_pin, t.timing_sense, t.when) for t in m.timing] == \
            [("A", "negative_unate", None), ("B", "negative_unate", None)]
    df, _ = collect(kit, {"pex": out / "lib"}, ["TT_700mV_25C"], ["R"])
    d = df[df.cell.isin(["NAND2xp5", "NOR2xp33"]) & df.table.str.startswith(("cell_", "rise_", "fall_"))]
    assert len(d) > 0
    # Same gate as the rest of the sample against the shipped tables.
    verdict = gates.shipped_median(d.error, "pex", "NAND2xp5 and NOR2xp33 R TT_700mV_25C")
    assert verdict.ok, verdict.line()


def test_models_have_one_path_per_arc_conditional_where_when(sample, views):
    lib = _merged(sample, "RVT")
    text = (views[lib]["models"][0].parent / "XNOR2xp5_ASAP7_75t_R.v").read_text()
    assert "if (B) (A => Y) = (0, 0);" in text and "if (~B) (A => Y) = (0, 0);" in text
    for cell in liberty.read(lib).cells:
        body = (views[lib]["models"][0].parent / f"{cell.name}.v").read_text()
        assert body.count("=>") == len(cell.timing), cell.name
    run = subprocess.run(["iverilog", "-gspecify", "-o", "/dev/null", *map(str, views[lib]["models"])],
                         capture_output=True, text=True)
    assert run.returncode == 0 and not run.stderr, run.stderr


def test_yosys_maps_every_merged_library(sample, views):
    assert set(views) == set(sample[1])
    for lib, v in views.items():
        assert v["counts"], lib
    counts = views[_merged(sample, "RVT")]["counts"]
    for cell in ("FAx1", "MAJIxp5", "XNOR2xp5"):
        assert counts[f"{cell}_ASAP7_75t_R"] >= 1, counts
    assert counts["FAx1_ASAP7_75t_R"] == 4      # one per bit of the adder


def test_opensta_reads_sdf_and_annotates_every_arc(sample, views):
    for lib, v in views.items():
        # check_sdf raises on any line starting Warning or Error
        ann = sdf.check_sdf([lib], v["mapped"], TOP, v["sdf"])
        assert ann.total > 0 and ann.annotated == ann.total, ann.log
        text = v["sdf"].read_text()
        assert "::" not in text          # every triple has its typ (Icarus needs it)


@pytest.fixture(scope="module")
def path_run(kit, sample, tmp_path_factory):
    lib = _merged(sample, "RVT")
    work = tmp_path_factory.mktemp("path")
    spec, sta, rows = compare_path(kit, lib, work, sample[0])
    return lib, work, spec, sta, rows


def test_icarus_edges_land_on_opensta_arrivals(path_run):
    lib, work, spec, sta, _ = path_run
    edges = play(spec, sta, verilog.write_models([lib], work / "models"), work)
    # every stage output, after the input's rise and after its fall
    assert len(edges) == 2 * len(spec.stages)
    assert {e.rise for e in edges} == {True, False}
    verdicts = gates.icarus_verdicts(edges)
    assert all(v.ok for v in verdicts), [v.line() for v in verdicts if not v.ok]


def test_path_delay_within_bound_of_ngspice(path_run):
    _, _, spec, _, rows = path_run
    assert {r.out_rise for r in rows} == {True, False}
    assert {r.netlist_kind for r in rows} == {"pex"}
    verdicts = gates.path_verdicts(rows)
    assert all(v.ok for v in verdicts), [v.line() for v in verdicts if not v.ok]
    # the goal is reported, not asserted
    print("path errors:", [f"{100 * r.error:+.2f} %" for r in rows], f"goal {gate('path_goal'):.0%}")


def test_stage_from_the_library_input_agrees_with_its_table(kit, sample, path_run):
    """The first stage fed by the library's own input waveform (its normalized_driver_waveform)
    at the slew its input had in the path is the case the tables were characterised for:
    OpenSTA must agree there within the 5 % off-grid bound. (Driven by the previous cell's
    real edge it may not: that is the edge's shape, not the tables; reports/paths.md.)"""
    _, _, spec, sta, _ = path_run
    rows = stage_waveforms(kit, spec, sta, "pex", sample[0])
    assert len(rows) == 2 * (len(spec.stages) - 1)
    first = [r for r in rows if r.stage == f"{spec.stages[1].cell}.{spec.stages[1].pin}"]
    assert len(first) == 2
    for r in first:
        # OpenSTA saw the same input
        assert gates.agrees("path_input_slew", r.sta_in_slew, r.in_slew, r.stage).ok, r
        assert gates.within(r.sta, r.lib_input, gate("offgrid_worst")), r
        assert r.driven > 0 and r.lib_input > 0
