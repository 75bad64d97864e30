"""Planted faults (tests/cases/faults.json), each caught by the validator through a value
outside tolerance on the arc and table it was planted in. A crash is not a catch: every fault
run must first produce checks, and the pristine counterpart must pass."""
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from lowvolt import liberty
from lowvolt.characterize import characterize
from lowvolt.corners import resolve
from lowvolt.kit import find_kit
from lowvolt.reference import TABLES, header_for

from conftest import CASES, REF_POINTS, REF_SEED, check_library, lowvolt, planted_liberty
from kitcopy import PATCHES, kit_copy

FAULTS = {f["id"]: f for f in json.loads((CASES / "faults.json").read_text())["faults"]}
CORNER = "TT_700mV_25C"


def _pristine(sample, cell, flavour, corner=CORNER):
    out, _ = sample
    return out / "lib" / corner / f"{cell}_ASAP7_75t_{flavour}.lib"


KIT_FAULTS = ("netlist_patch", "model_patch")


def mark_planted(path: Path, fault: dict) -> Path:
    """A planted Liberty copy says so in its first lines and in its name (<library>__planted)."""
    path.write_text(planted_liberty(path.read_text(), f"tests/test_faults.py, fault {fault['id']}: {fault['what']}"))
    return path


def _write(lib: liberty.Library, path: Path) -> Path:
    return liberty.write(path, lib.cells, lib.header, lib.corner, name=lib.name)


def _planted(kit, sample, fault, tmp: Path, monkeypatch) -> Path:
    """The faulted Liberty for one fault."""
    cell, flavour = fault["cell"], fault["flavour"]
    path = tmp / f"fault{fault['id']}_{cell}.lib"
    if fault["kind"] in KIT_FAULTS:
        # the patch applied to a copy of the kit, the characteriser pointed at the copy through
        # $PDK_ROOT as a user points it at any kit
        monkeypatch.setenv("PDK_ROOT", str(kit_copy(kit.pdk_root, PATCHES / fault["patch"], tmp / "pdk")))
        faulty = find_kit()
        assert faulty.netlist(flavour, fault.get("netlist", "pex")).resolve().is_relative_to(tmp.resolve())
        corner = resolve(faulty, CORNER)
        models = characterize(faulty, [cell], [flavour], [corner], tmp / "build",
                              fault.get("netlist", "pex"), progress=False)
        liberty.write(path, models, header_for(kit, flavour, "TT"), corner,
                      name=f"{corner.library_name('RVT')}__fault{fault['id']}")
        return mark_planted(path, fault)
    lib = liberty.read(_pristine(sample, cell, flavour))
    c = lib.cells[0]
    if fault["kind"] == "swap_rise_fall":
        # the arc whose rise and fall differ most, so that the swap is a real fault
        g = max(c.timing, key=lambda g: np.median(np.abs(g.tables["cell_rise"] / g.tables["cell_fall"] - 1)))
        fault["arc"] = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
        assert np.median(np.abs(g.tables["cell_rise"] / g.tables["cell_fall"] - 1)) > 0.05
        g.tables["cell_rise"], g.tables["cell_fall"] = g.tables["cell_fall"], g.tables["cell_rise"]
    elif fault["kind"] == "scale_capacitance":
        c.capacitance[fault["pin"]] = tuple(x * fault["factor"] for x in c.capacitance[fault["pin"]])
    elif fault["kind"] == "timing_sense":
        for g in c.timing:
            if g.related_pin == fault["related_pin"]:
                g.timing_sense = fault["sense"]
    elif fault["kind"] == "scale_timing":
        for g in c.timing:
            for t in TABLES:
                g.tables[t] = g.tables[t] * fault["factor"]
    else:
        raise AssertionError(f"unknown fault kind {fault['kind']}")
    return mark_planted(_write(lib, path), fault)


def _key(c):
    """A verdict: the same check failing on the same written value is the pristine file's
    failure, not the fault's."""
    return (c.cell, c.arc, c.table, c.point, f"{c.ours:.6g}")


@pytest.mark.parametrize("fid", sorted(FAULTS))
def test_fault_is_caught_on_its_arc_and_table(kit, sample, baseline, refbuild, tmp_path, monkeypatch, fid):
    """Caught by the independent reference (lowvolt.check), by value, on the arc and table it
    was planted in. A fault edited into a characterised library is judged by what fails that
    did not fail on its pristine file (issue 14's defects already fail there); a fault
    characterised from a changed netlist makes a library of its own, judged whole."""
    fault = copy.deepcopy(FAULTS[fid])
    path = _planted(kit, sample, fault, tmp_path, monkeypatch)
    checks, _ = check_library(kit, [path], refbuild, netlist=fault.get("netlist", "pex"))
    assert len(checks) > 20, "validation produced too few checks to have judged anything"
    failed = [c for c in checks if not c.ok]
    if fault["kind"] not in KIT_FAULTS:
        old = {_key(c) for c in baseline(fault["cell"])[1] if not c.ok}
        failed = [c for c in failed if _key(c) not in old]
    assert failed, f"fault {fid} ({fault['what']}) was not caught"
    allowed = set(fault["expect_tables"]) | set(fault.get("may_also_fail", []))
    # a table's shape checks (issue 25) judge the same entry as its values
    allowed |= {f"{t} shape" for t in allowed}
    assert {c.table for c in failed} <= allowed, [c.line() for c in failed if c.table not in allowed]
    # every table the fault is about is caught, by a value clearly outside tolerance
    for table in fault["expect_tables"]:
        hits = [c for c in failed if c.table == table]
        assert hits, f"fault {fid}: no failing {table} check"
        assert max(abs(c.ours - c.direct) / max(c.tol * abs(c.direct), c.floor, 1e-300) for c in hits) > 1.5
    if fault["kind"] == "swap_rise_fall":
        assert {c.arc for c in failed} == {fault["arc"]}
    if fault["kind"] == "timing_sense":
        assert {c.arc.split()[0] for c in failed} == {"A1->Y"}
    if fault["kind"] == "scale_capacitance":
        assert {c.arc for c in failed} == {fault["pin"]}
    if fault["kind"] == "netlist_patch":
        # every arc's fall goes through the stack's bottom device; a rise only where that
        # device's own gate moves (C), at a slow input where its turning off sets the edge:
        # C->Y cell_rise at (320 ps, 0.36 fF) -5.4 % (the pristine plain-netlist library there:
        # -0.03 %)
        arcs = {c.arc for c in failed if c.table == "cell_fall"}
        assert {a.split()[0] for a in arcs} == {"A->Y", "B->Y", "C->Y"}
        rises = [c for c in failed if c.table in ("cell_rise", "rise_transition")]
        assert {c.arc for c in rises} <= {"C->Y"} and len(rises) < len(arcs)


def test_validate_cli_names_failing_arc(kit, sample, refbuild, tmp_path, monkeypatch):
    fault = copy.deepcopy(FAULTS[3])
    path = _planted(kit, sample, fault, tmp_path, monkeypatch)
    p = lowvolt("validate", path, "--points", str(REF_POINTS), "--seed", str(REF_SEED), "--build", refbuild, check=False)
    assert p.returncode == 1
    assert "FAIL AOI22xp5_ASAP7_75t_R A1->Y" in p.stdout and "timing_sense" in p.stdout
