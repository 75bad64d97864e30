"""Function, timing_sense and sensitising states come from the transistor netlist; each is
checked here against the shipped library's own statement of the same cell."""
import itertools
import re

import pytest

from lowvolt.arcs import cell_arcs
from lowvolt.characterize import CELLS
from lowvolt.compare import when_key
from lowvolt.kit import cell_name
from lowvolt.logic import derive, function_string, minimal_sop
from lowvolt.netlist import cell_transistors
from lowvolt.reference import read_cell


def liberty_eval(expr: str, values: dict) -> int:
    py = re.sub(r"!", " not ", expr).replace("*", " and ").replace("+", " or ")
    return int(bool(eval(py, {}, dict(values))))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("flavour", ["R", "SL"])
def test_function_matches_shipped_truth_table(kit, cell, flavour):
    ports, fets = cell_transistors(kit, cell, flavour)
    logic = derive(ports, fets, cell)
    shipped = read_cell(kit, cell, flavour, "TT")
    assert set(logic.outputs) == set(shipped.functions)
    for out in logic.outputs:
        ours = function_string(logic, out)
        for vec in itertools.product((0, 1), repeat=len(logic.inputs)):
            values = dict(zip(logic.inputs, vec))
            assert liberty_eval(ours, values) == liberty_eval(shipped.functions[out], values), \
                (cell, out, values, ours)


@pytest.mark.parametrize("cell,expect", [
    ("INVx2", {("A", "Y"): {"negative_unate"}}),
    ("BUFx8", {("A", "Y"): {"positive_unate"}}),
    ("XNOR2xp5", {("A", "Y"): {"positive_unate", "negative_unate"},
                  ("B", "Y"): {"positive_unate", "negative_unate"}}),
    ("MAJIxp5", {(p, "Y"): {"negative_unate"} for p in "ABC"}),
])
def test_timing_sense(kit, cell, expect):
    ports, fets = cell_transistors(kit, cell, "R")
    arcs = cell_arcs(cell, derive(ports, fets, cell))
    got = {}
    for a in arcs:
        got.setdefault((a.related_pin, a.pin), set()).add(a.timing_sense)
    assert got == expect


@pytest.mark.parametrize("cell", CELLS)
def test_when_states_match_shipped(kit, cell):
    """Every `when` we derive is one the shipped library characterised, except FAx1 SN arcs
    whose shipped form runs from CON (rejected by OpenSTA) and which we give from A/B/CI."""
    ports, fets = cell_transistors(kit, cell, "R")
    arcs = cell_arcs(cell, derive(ports, fets, cell))
    shipped = read_cell(kit, cell, "R", "TT")
    keys = {(a.pin, a.related_pin, when_key(a.when)) for a in shipped.arcs}
    for a in arcs:
        if cell == "FAx1" and a.pin == "SN":
            continue
        assert (a.pin, a.related_pin, when_key(a.when)) in keys, (cell, a.key, a.when)


def test_xnor_when_and_sdf_cond(kit):
    ports, fets = cell_transistors(kit, "XNOR2xp5", "R")
    arcs = {a.key: a for a in cell_arcs("XNOR2xp5", derive(ports, fets, "XNOR2xp5"))}
    assert arcs["A_Y_B1"].when == "B" and arcs["A_Y_B1"].sdf_cond == "B"
    assert arcs["A_Y_B1"].timing_sense == "positive_unate"
    assert arcs["A_Y_B0"].when == "!B" and arcs["A_Y_B0"].sdf_cond == "~B"
    assert arcs["A_Y_B0"].pin_timing_sense == "non_unate"


def test_fax1_arc_count(kit):
    ports, fets = cell_transistors(kit, "FAx1", "R")
    arcs = cell_arcs("FAx1", derive(ports, fets, "FAx1"))
    # CON: 2 sensitising states per input; SN: 4 per input, each from A, B or CI directly.
    assert sum(a.pin == "CON" for a in arcs) == 6
    assert sum(a.pin == "SN" for a in arcs) == 12
    assert all(a.related_pin in ("A", "B", "CI") for a in arcs)


def test_minimal_sop_xor3_needs_four_terms():
    ones = [v for v in itertools.product((0, 1), repeat=3) if sum(v) % 2]
    assert len(minimal_sop(("A", "B", "C"), ones)) == 4


def test_cell_name():
    assert cell_name("NAND3xp33", "SL") == "NAND3xp33_ASAP7_75t_SL"
