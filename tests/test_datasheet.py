"""The datasheet draws the Liberty's own numbers: every plotted point is checked against the
files read back here (text parsed independently for leakage), missing corners are listed, and
bad input is refused by name."""
import re

import numpy as np
import pytest

from lowvolt import liberty
from lowvolt.datasheet import (NOMINAL, find_views, page_delay_vs_load, page_delay_vs_supply,
                               page_energy, page_flavours, page_summary, write_datasheet)
from lowvolt.reference import read_cell

from conftest import SAMPLE, lowvolt

CELL = "NAND3xp33"


def _lines(fig) -> dict:
    return {l.get_gid(): (list(l.get_xdata()), list(l.get_ydata()))
            for ax in fig.axes for l in ax.get_lines() if l.get_gid()}


def _libs(out, flavour: str) -> dict:
    """corner name -> the cell read back, for every sample corner of this flavour."""
    return {c: liberty.read(out / "lib" / c / f"{CELL}_ASAP7_75t_{flavour}.lib").cells[0]
            for cells, f, c in SAMPLE if f == flavour and CELL in cells.split(",")}


@pytest.fixture(scope="module")
def views(kit, sample):
    out, _ = sample
    return find_views(kit, out / "lib", CELL)


def test_views_found_and_missing_listed(kit, sample, views):
    expect = {(c, f) for cells, f, c in SAMPLE if CELL in cells.split(",")}
    assert set(views.found) == expect
    assert len(views.missing) == 36 - len(expect)
    assert "TT_350mV_25C R" in views.missing and "SS_150mV_100C SL" in views.missing
    shown = " ".join(t.get_text() for t in page_summary(kit, views).texts)
    assert "TT_350mV_25C R" in shown and "FF_770mV_0C L" in shown


def test_delay_vs_load_is_the_nominal_table(sample, views):
    out, _ = sample
    cell = _libs(out, "R")[NOMINAL]
    i = len(cell.index_1) // 2
    lines = _lines(page_delay_vs_load(views))
    for g in cell.timing:
        arc = f"{g.related_pin}->{g.pin}" + (f" when {g.when}" if g.when else "")
        for t in ("cell_rise", "cell_fall"):
            x, y = lines[f"R {arc} {t}"]
            assert x == list(cell.index_2) and y == list(g.tables[t][i])


def test_delay_vs_supply_and_flavours_are_liberty_values(kit, sample, views):
    """At each corner: the largest cell_rise/cell_fall over the timing groups at the corner's
    first slew and the kit's middle load, as read back."""
    out, _ = sample
    kit_loads = read_cell(kit, CELL, "R", "TT").index_2
    load = kit_loads[len(kit_loads) // 2]
    lines = _lines(page_delay_vs_supply(views, None))
    bars = {}
    for ax in page_flavours(views).axes:
        for b in ax.patches:
            bars.setdefault(b.get_gid(), []).append(b.get_height())
    for f in {f for _, f, _ in SAMPLE}:
        libs = _libs(out, f)
        tt = sorted((c for c in libs if c.startswith("TT")), key=lambda c: -libs[c].corner.vdd)
        want = []
        for c in tt:
            cell = libs[c]
            j = list(cell.index_2).index(load)
            want.append(max(g.tables[t][0, j] for g in cell.timing for t in ("cell_rise", "cell_fall")))
        x, y = lines[f"{f} TT measured"]
        assert x == [libs[c].corner.vdd for c in tt] and y == want
        assert bars[f"worst delay {f}"] == want
        # leakage bars: the cell_leakage_power attribute, parsed from the file's text
        texts = [(out / "lib" / c / f"{CELL}_ASAP7_75t_{f}.lib").read_text() for c in tt]
        leak = [float(re.search(r"^\s*cell_leakage_power : ([0-9.eE+-]+);", t, re.M).group(1))
                for t in texts]
        assert bars[f"cell_leakage_power {f}"] == pytest.approx(leak, rel=1e-12)


def test_energy_page_is_liberty_values(kit, sample, views):
    out, _ = sample
    fig, minima = page_energy(views)
    lines = _lines(fig)
    libs = _libs(out, "R")
    tt = sorted((c for c in libs if c.startswith("TT")), key=lambda c: -libs[c].corner.vdd)
    assert len(tt) >= 2
    kit_loads = read_cell(kit, CELL, "R", "TT").index_2
    load = kit_loads[len(kit_loads) // 2]
    internal, total = [], []
    for c in tt:
        cell = libs[c]
        j = list(cell.index_2).index(load)
        e = np.mean([(g.tables["rise_power"][0, j] + g.tables["fall_power"][0, j]) / 2 for g in cell.power])
        internal.append(e)
        total.append(e + 0.5 * load * cell.corner.vdd ** 2)     # fF x V^2 = fJ
    assert lines["R internal"][1] == pytest.approx(internal, rel=1e-12)
    assert lines["R internal + switching"][1] == pytest.approx(total, rel=1e-12)
    assert lines["R cell_leakage_power"][1] == [libs[c].cell_leakage for c in tt]
    m = next(m for m in minima if m.flavour == "R")
    assert m.supply in [libs[c].corner.vdd for c in tt]
    assert lines["R total"][1][[libs[c].corner.vdd for c in tt].index(m.supply)] == min(lines["R total"][1])


def test_write_datasheet(kit, sample, tmp_path):
    out, _ = sample
    ds = write_datasheet(kit, CELL, out / "lib", tmp_path)
    assert ds.pdf == tmp_path / f"{CELL}.pdf"
    assert len(re.findall(rb"/Type\s*/Page\b(?!s)", ds.pdf.read_bytes())) == 5
    assert ds.pdf.stat().st_size < 400_000
    assert len(ds.pngs) == 5 and all(p.stat().st_size > 5_000 for p in ds.pngs)
    assert not [p for p in tmp_path.iterdir() if p.name.startswith(".")]


def test_datasheet_bad_input(tmp_path):
    p = lowvolt("datasheet", "--cell", "NAND9xp1", "--lib-dir", tmp_path, "--out", tmp_path, check=False)
    assert p.returncode == 2 and "NAND9xp1" in p.stderr
    p = lowvolt("datasheet", "--cell", CELL, "--lib-dir", tmp_path / "nowhere", "--out", tmp_path, check=False)
    assert p.returncode == 2 and "nowhere" in p.stderr
    p = lowvolt("datasheet", "--cell", CELL, "--lib-dir", tmp_path, "--out", tmp_path, check=False)
    assert p.returncode == 2 and f"no Liberty for {CELL}" in p.stderr
