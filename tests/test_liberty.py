"""Write, read back and merge, on a small model built here (no simulation)."""
import numpy as np
import pytest

from lowvolt import liberty
from lowvolt.characterize import CellModel, TimingGroup
from lowvolt.corners import Corner
from lowvolt.power import LeakageState, PowerGroup
from lowvolt.reference import POWER_TABLES, TABLES, header_for


def _model(name="NAND2xp5_ASAP7_75t_R", corner=Corner("TT", 0.7, 25.0), scale=1.0):
    i1 = np.array([5.0, 10, 20])
    i2 = np.array([0.5, 1.0])
    tables = {t: scale * (np.outer(i1, np.ones(2)) + 10 * np.outer(np.ones(3), i2) + k)
              for k, t in enumerate(TABLES)}
    return CellModel(cell=name.split("_")[0], flavour="R", corner=corner, name=name, area=0.08748,
                     inputs=("A", "B"), outputs=("Y",), functions={"Y": "!A + !B"},
                     index_1=i1, index_2=i2, capacitance={"A": (0.6, 0.6, 0.55), "B": (0.62, 0.61, 0.62)},
                     timing=[TimingGroup("Y", "A", "negative_unate", None, None, tables),
                             TimingGroup("Y", "B", "negative_unate", "A", "A", tables)],
                     netlist_kind="pex",
                     leakage=[LeakageState("(A * B)", 61.25), LeakageState("(A * !B)", 17.5),
                              LeakageState("(!A * B)", 19.0), LeakageState("(!A * !B)", 8.0)],
                     cell_leakage=26.4375,
                     power=[PowerGroup("Y", "A", None, {"rise_power": scale * tables["cell_rise"] / 100,
                                                        "fall_power": -scale * tables["cell_fall"] / 1000}),
                            PowerGroup("Y", "B", "A", {"rise_power": scale * tables["cell_fall"] / 50,
                                                       "fall_power": scale * tables["cell_rise"] / 80})])


def test_roundtrip(kit, tmp_path):
    m = _model()
    path = tmp_path / "one.lib"
    liberty.write(path, [m], header_for(kit, "R", "TT"), m.corner, name="lowvolt_asap7_RVT_TT_700mV_25C__x")
    back = liberty.read(path)
    assert back.corner == m.corner and back.header.time_unit == "1ps"
    c = back.cells[0]
    assert c.functions == {"Y": "!A + !B"} and c.netlist_kind == "pex"
    assert c.capacitance["A"] == pytest.approx((0.6, 0.6, 0.55))
    for g, h in zip(m.timing, c.timing):
        assert (h.related_pin, h.when, h.sdf_cond) == (g.related_pin, g.when, g.sdf_cond)
        for t in TABLES:
            np.testing.assert_allclose(h.tables[t], g.tables[t], rtol=1e-6)


def test_power_roundtrip(kit, tmp_path):
    """leakage_power per state, cell_leakage_power and internal_power tables read back equal,
    with the shipped power template's axes and our delay grid."""
    m = _model()
    path = tmp_path / "one.lib"
    header = header_for(kit, "R", "TT")
    liberty.write(path, [m], header, m.corner, name="lowvolt_asap7_RVT_TT_700mV_25C__x")
    text = path.read_text()
    assert "variable_1 : input_transition_time;" in text
    assert text.count("related_pg_pin : VDD;") == 4 + 2
    back = liberty.read(path)
    assert back.header.power_variables == header.power_variables
    c = back.cells[0]
    assert [(x.when, x.value) for x in c.leakage] == [(x.when, x.value) for x in m.leakage]
    assert c.cell_leakage == pytest.approx(26.4375, rel=1e-9)
    assert [(g.pin, g.related_pin, g.when) for g in c.power] == [("Y", "A", None), ("Y", "B", "A")]
    for g, h in zip(m.power, c.power):
        for t in POWER_TABLES:
            np.testing.assert_allclose(h.tables[t], g.tables[t], rtol=1e-6)
    # a merge keeps them
    merged = liberty.read(liberty.merge([path], tmp_path / "lowvolt_asap7_RVT_TT_700mV_25C.lib"))
    np.testing.assert_allclose(merged.cells[0].power[1].tables["fall_power"],
                               m.power[1].tables["fall_power"], rtol=1e-6)


def test_power_table_off_grid_is_refused(kit, tmp_path):
    m = _model()
    path = tmp_path / "one.lib"
    liberty.write(path, [m], header_for(kit, "R", "TT"), m.corner, name="lowvolt_asap7_RVT_TT_700mV_25C__x")
    text = path.read_text()
    at = text.index("rise_power (")
    bad = text[:at] + text[at:].replace('index_2 ("0.5, 1")', 'index_2 ("0.5, 2")', 2)
    path.write_text(bad)
    with pytest.raises(liberty.LibertyError, match="internal_power from A is not on the cell.s delay grid"):
        liberty.read(path)


def test_merge_rejects_mixed_corners(kit, tmp_path):
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    liberty.write(a, [_model()], header_for(kit, "R", "TT"), Corner("TT", 0.7, 25.0),
                  name="lowvolt_asap7_RVT_TT_700mV_25C__a")
    ff = Corner("FF", 0.77, 0.0)
    liberty.write(b, [_model("NOR2xp33_ASAP7_75t_R", ff)], header_for(kit, "R", "FF"), ff,
                  name="lowvolt_asap7_RVT_FF_770mV_0C__b")
    out = tmp_path / "lowvolt_asap7_RVT_TT_700mV_25C.lib"
    with pytest.raises(liberty.LibertyError, match="FF_770mV_0C"):
        liberty.merge([a, b], out)
    assert not out.exists()


def test_merge_keeps_existing_file_on_failure(kit, tmp_path):
    out = tmp_path / "lowvolt_asap7_RVT_TT_700mV_25C.lib"
    out.write_text("previous good library\n")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { this is not liberty")
    with pytest.raises(liberty.LibertyError):
        liberty.merge([bad], out)
    assert out.read_text() == "previous good library\n"
    assert [p.name for p in tmp_path.iterdir() if p.name.startswith(".")] == []
