import re

import pytest

from lowvolt.kit import Kit
from lowvolt.netlist import load_cell, parse_subckts

from kitcopy import PATCHES, PatchError, kit_copy


def test_pex_netlist_rewritten_for_osdi(kit):
    net = load_cell(kit, "NAND3xp33", "R", "pex")
    devices = [l for l in net.text.splitlines() if re.match(r"^[MmNn]\w*\s", l)]
    assert devices and all(l.startswith("N") for l in devices)
    assert not re.search(r"\b[wW]=", net.text)
    assert "nfin=" in net.text and "$X" not in net.text
    # parasitic subckts the cell calls come along
    assert net.text.count(".subckt PM_NAND3xp33_ASAP7_75t_R%") >= 3


def test_ports_mapped_by_name_not_order(kit):
    pex = load_cell(kit, "INVx2", "R", "pex")
    cdl = load_cell(kit, "INVx2", "R", "cdl")
    assert pex.ports != cdl.ports and set(pex.ports) == set(cdl.ports)
    nodes = {"A": "in", "Y": "out", "VDD": "vdd", "VSS": "vss"}
    for net in (pex, cdl):
        line = net.instance("1", nodes).split()
        assert dict(zip(net.ports, line[1:-1])) == nodes


def test_planted_netlist_patches_change_only_their_lines(kit, tmp_path):
    """The planted faults of tests/test_faults.py are diffs applied to a copy of the kit: each
    says in its first line that it is a deliberate test bug, changes only the lines it names in
    the copy, and leaves the kit as it is."""
    assert [p.name for p in sorted(PATCHES.glob("fault*.patch"))] == \
        ["fault4_nand3xp33_mm2_length.patch", "fault5_bufx8_r_slvt_models.patch"]
    for p in sorted(PATCHES.glob("*.patch")):
        assert p.read_text().startswith("DELIBERATE TEST BUG"), p.name
    before = kit.netlist("R", "cdl").read_text()
    root = kit_copy(kit.pdk_root, PATCHES / "fault4_nand3xp33_mm2_length.patch", tmp_path / "f4")
    faulty = Kit(root, kit.flow_home)
    assert kit.netlist("R", "cdl").read_text() == before
    net = load_cell(faulty, "NAND3xp33", "R", "cdl")
    lines = [l for l in net.text.splitlines() if l.startswith("N")]
    assert [l.split()[0] for l in lines if "l=40n" in l] == ["NM2"]
    assert net.text.replace("l=40n", "l=20n", 1) == load_cell(kit, "NAND3xp33", "R", "cdl").text
    # every other cell and file as the kit's
    assert load_cell(faulty, "NAND2xp5", "R", "cdl").text == load_cell(kit, "NAND2xp5", "R", "cdl").text
    assert faulty.netlist("R", "pex").is_symlink() and faulty.model_card("TT").resolve() == kit.model_card("TT").resolve()

    root = kit_copy(kit.pdk_root, PATCHES / "fault5_bufx8_r_slvt_models.patch", tmp_path / "f5")
    faulty = Kit(root, kit.flow_home)
    for kind in ("pex", "cdl"):
        bad, good = load_cell(faulty, "BUFx8", "R", kind).text, load_cell(kit, "BUFx8", "R", kind).text
        assert "mos_rvt" not in bad and bad.count("mos_slvt") == good.count("mos_rvt") > 0
        assert bad.replace("mos_slvt", "mos_rvt") == good
        assert load_cell(faulty, "INVx2", "R", kind).text == load_cell(kit, "INVx2", "R", kind).text


def test_kit_copy_refuses_a_patch_that_does_not_land(kit, tmp_path):
    """A garbled patch (context not in the kit's file, a count that does not add up, no file
    header) or one that does not say it is a test bug is refused: a fault that did not land is
    never characterised."""
    text = (PATCHES / "fault4_nand3xp33_mm2_length.patch").read_text()
    cases = {
        "context": text.replace(" MM1 net22 B net21", " MM1 net99 B net21"),
        "count": text.replace("@@ -2220,7 +2220,7 @@", "@@ -2220,8 +2220,7 @@"),
        "line": text.replace("@@ -2220,7 +2220,7 @@", "@@ -2221,7 +2221,7 @@"),
        "header": text.replace("+++ b/asap7", "+++ b/other"),
        "not a diff": text.split("--- a/")[0],
        "preamble": text.replace("DELIBERATE TEST BUG", "A change", 1),
        "outside the kit": text.replace("a/asap7/netlist", "a/../asap7/netlist").replace("b/asap7/netlist", "b/../asap7/netlist"),
    }
    for what, bad in cases.items():
        p = tmp_path / f"{what.replace(' ', '_')}.patch"
        p.write_text(bad)
        with pytest.raises(PatchError):
            kit_copy(kit.pdk_root, p, tmp_path / what.replace(" ", "_"))


def test_cdl_and_pex_have_same_cells(kit):
    assert "FAx1_ASAP7_75t_SL" in parse_subckts(kit.netlist("SL", "pex"))
    assert "FAx1_ASAP7_75t_SL" in parse_subckts(kit.netlist("SL", "cdl"))
