import re

from lowvolt.netlist import load_cell, parse_subckts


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


def test_length_override_changes_only_that_device(kit):
    net = load_cell(kit, "NAND3xp33", "R", "cdl", length_override={"MM0": "40n"})
    lines = [l for l in net.text.splitlines() if l.startswith("N")]
    assert any(l.startswith("NM0 ") and "l=40n" in l for l in lines)
    assert sum("l=40n" in l for l in lines) == 1


def test_cdl_and_pex_have_same_cells(kit):
    assert "FAx1_ASAP7_75t_SL" in parse_subckts(kit.netlist("SL", "pex"))
    assert "FAx1_ASAP7_75t_SL" in parse_subckts(kit.netlist("SL", "cdl"))
