"""The fixed sample, characterised afresh: values against a direct ngspice run and against the
shipped tables, and every file read by OpenSTA and Yosys without a warning."""
import os
import re
import subprocess
import tempfile
from pathlib import Path

import jinja2
import numpy as np
import pytest

from lowvolt import gates, liberty
from lowvolt.compare import collect
from lowvolt.corners import resolve
from lowvolt.netlist import load_cell
from lowvolt.reference import TABLES

from conftest import CASES, SAMPLE, driver_edge


def test_inv_cell_fall_matches_direct_ngspice(kit, sample):
    out, _ = sample
    path = out / "lib" / "TT_700mV_25C" / "INVx2_ASAP7_75t_R.lib"
    lib = liberty.read(path)
    cell = lib.cells[0]
    i, j = 2, 2       # slew 20 ps, load 5.76 fF in the kit's INVx2 grid
    slew, load = cell.index_1[i], cell.index_2[j]
    assert (slew, load) == (20.0, 5.76)
    edge = driver_edge(path.read_text(), slew, "rise")
    # the waveform's 10-90 % is the index slew (slew_derate_from_library 1)
    t10, t90 = (float(np.interp(x, [e[1] for e in edge], [e[0] for e in edge])) for x in (0.1, 0.9))
    assert t90 - t10 == pytest.approx(slew, rel=1e-4)
    net = load_cell(kit, "INVx2", "R", "pex")
    corner = resolve(kit, "TT_700mV_25C")
    deck = jinja2.Template((CASES / "direct_inv.sp.j2").read_text()).render(
        model_card=kit.model_card("TT"), temperature=corner.temperature, netlist=net.text,
        vdd=corner.vdd, edge=edge, load_ff=load,
        instance=net.instance("1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}))
    with tempfile.TemporaryDirectory() as d:
        Path(d, ".spiceinit").write_text(f"osdi {kit.osdi}\nset num_threads=1\n")
        Path(d, "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
    vals = {l.split()[0]: float(l.split()[2]) for l in run.stdout.splitlines()
            if l.startswith(("cell_fall", "fall_transition"))}
    timing = cell.timing[0].tables
    # Both sides are ngspice on the same netlist (spec direct_grid_timing: the step cap).
    for t in ("cell_fall", "fall_transition"):
        v = gates.agrees("direct_grid_timing", timing[t][i, j], vals[t] / 1e-12, f"INVx2 A->Y {t}")
        assert v.ok, v.line()


def test_sample_against_shipped_tables(kit, sample):
    """Median |error| per flavour and table at a kit corner, against the shipped tables: the
    gate for the extracted netlist (spec shipped_median_pex)."""
    out, _ = sample
    flavours = sorted({f for _, f, _ in SAMPLE})
    df, _ = collect(kit, {"pex": out / "lib"}, ["TT_700mV_25C"], flavours)
    timing = df[df.table.isin(TABLES)]
    verdicts = gates.shipped_medians(df, "pex", "TT_700mV_25C")
    assert len(verdicts) == len(flavours) * len(TABLES)
    assert all(v.ok for v in verdicts), [v.line() for v in verdicts if not v.ok]
    assert set(timing.cell) == set(SAMPLE[0][0].split(","))


def _sta(script: str) -> str:
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(script)
    try:
        proc = subprocess.run(["sta", "-no_init", "-exit", f.name], capture_output=True, text=True)
    finally:
        os.unlink(f.name)
    return proc.stdout + proc.stderr


def test_opensta_reads_every_liberty_without_warning(sample):
    out, merged = sample
    files = sorted((out / "lib").rglob("*.lib"))
    assert len(files) == sum(len(c.split(",")) for c, _, _ in SAMPLE) + len(merged)
    for path in files:
        log = _sta(f"read_liberty {path}\nputs \"cells: [llength [get_lib_cells */*]]\"\n")
        verdict = gates.clean_log(log, f"OpenSTA read_liberty {path}")
        assert verdict.ok, verdict.line()
        assert "cells: " in log and "cells: 0" not in log, log


def test_yosys_reads_merged_liberty(sample):
    _, merged = sample
    for path in merged:
        # not -q: a clean read still says what it imported (an empty log fails the gate)
        proc = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                              capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
        assert proc.returncode == 0, proc.stderr
        verdict = gates.clean_log(proc.stdout + proc.stderr, f"Yosys read_liberty {path}")
        assert verdict.ok, verdict.line()
        assert re.search(r"Imported [1-9]\d* cell types", proc.stdout), proc.stdout


def test_merged_library_name_is_file_stem(sample):
    _, merged = sample
    for path in merged:
        lib = liberty.read(path)
        assert lib.name == path.stem
        assert lib.name.endswith(lib.corner.name) and lib.corner.name in {c for _, _, c in SAMPLE}


def test_warm_rerun_is_served_from_cache(sample):
    out, _ = sample
    from conftest import lowvolt
    proc = lowvolt("characterize", "--cells", "INVx2", "--flavours", "R",
                   "--corners", "TT_700mV_25C", "--out", out)
    # every run of every phase (DC, driver chain, arc decks and their re-runs) from the cache
    import re
    m = re.search(r"ngspice ([\d.]+) s CPU in (\d+) runs of all phases \((\d+) cached", proc.stdout)
    assert m, proc.stdout
    assert float(m.group(1)) == 0.0 and int(m.group(2)) == int(m.group(3)) >= 7 + 2 + 1, proc.stdout
