"""`compare` drops from its medians what has no shipped counterpart; it must count and list
every such entry (issue 25). On the committed AOI22xp5 R sample (every entry matched), then
with a timing group, a power group, a leakage state and a pin of ours that the shipped
library does not have."""
from lowvolt import liberty
from lowvolt.compare import compare_cells, compare_libraries

from conftest import ROOT

FIXTURE = ROOT / "samples" / "AOI22xp5_ASAP7_75t_R_TT_700mV_25C.lib"
CELL = "AOI22xp5_ASAP7_75t_R"


def test_every_entry_of_the_sample_is_matched(kit):
    points, unmatched = compare_cells(kit, liberty.read(FIXTURE), "ours")
    assert unmatched == [] and len(points) > 1000


def test_unmatched_entries_are_listed(kit):
    lib = liberty.read(FIXTURE)
    c = lib.cells[0]
    t = next(g for g in c.timing if g.related_pin == "A1" and g.when == "(A2 * !B1 * !B2)")
    t.when = "(A2 * B1 * B2)"
    p = next(g for g in c.power if g.related_pin == "B2" and g.when == "(A1 * !A2 * B1)")
    p.when = "(A1 * A2 * B1)"
    c.capacitance["Z"] = c.capacitance["A1"]
    points, unmatched = compare_cells(kit, lib, "ours")
    assert unmatched == [f"{CELL} A1->Y when (A2 * B1 * B2)",
                         f"{CELL} internal_power B2->Y when (A1 * A2 * B1)",
                         f"{CELL} pin Z capacitance"]
    # the matched rest is still compared: one timing group's 4 x 49 values fewer
    full, _ = compare_cells(kit, liberty.read(FIXTURE), "ours")
    assert len(full) - len(points) == 4 * 49 + 3 * 49


def test_the_report_counts_and_lists_them(kit, tmp_path):
    lib = liberty.read(FIXTURE)
    c = lib.cells[0]
    t = next(g for g in c.timing if g.related_pin == "A1" and g.when == "(A2 * !B1 * !B2)")
    t.when = "(A2 * B1 * B2)"
    d = tmp_path / "lib" / "TT_700mV_25C"
    d.mkdir(parents=True)
    liberty.write(d / FIXTURE.name.replace("_TT_700mV_25C", ""), lib.cells, lib.header, lib.corner, name=lib.name)
    report, unmatched = compare_libraries(kit, {"pex": tmp_path / "lib"}, ["TT_700mV_25C"], ["R"], tmp_path / "out")
    assert unmatched == [f"pex TT_700mV_25C: {CELL} A1->Y when (A2 * B1 * B2)"]
    text = report.read_text()
    assert "with no shipped counterpart (in no median below): 1, listed at the end." in text
    assert f"- pex TT_700mV_25C: {CELL} A1->Y when (A2 * B1 * B2)" in text
