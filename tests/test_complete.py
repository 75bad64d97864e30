"""Issue 25: a library with an entry missing or one value wrong fails `lowvolt validate`,
named, never by a traceback.

The fixture is a committed per-cell library characterised by the current code
(samples/AOI22xp5_ASAP7_75t_R_TT_700mV_25C.lib: `when` groups, worst-case groups, 16 leakage
states, the driver waveform). Each case edits a copy of it. What is judged here needs no
transient: completeness (what the cell's netlist and the reference's DC logic say the file
must hold), header, limits, area, and the shape of every table; so the cases run validate
without edges (the DC decks, cached for the session). One case runs the whole validation with
entries removed, on the CI sample's own file, so that the transient checks meet a missing
entry too."""
import re
from pathlib import Path

import numpy as np
import pytest

from lowvolt.check import libfile
from lowvolt.check.validate import Check

from conftest import ROOT, check_library
# the Liberty text editors the planted faults use
from test_reference import _groups as groups, _library_head as head, _pin as pin, \
    _set_values as set_values, _sub_attr as set_attr, _table_values as table_values

FIXTURE = ROOT / "samples" / "AOI22xp5_ASAP7_75t_R_TT_700mV_25C.lib"
CELL = "AOI22xp5_ASAP7_75t_R"


# --- editing a Liberty's text ------------------------------------------------------------------

def attr(text: str, span, name: str):
    own = _own(text, span)
    m = re.search(r"^\s*" + name + r"\s*:\s*\"?([^\";]*)\"?\s*;", own, re.M)
    return m.group(1) if m else None


def _own(text: str, span) -> str:
    """The group's text without its sub-groups' bodies (their attributes are not its own)."""
    body = text[span[0]:span[1]]
    first = body.index("{")
    inner = body[first + 1:]
    while re.search(r"\{[^{}]*\}", inner):
        inner = re.sub(r"\{[^{}]*\}", "", inner)
    return inner


def group(text: str, kind: str, related_pin: str, when=None) -> tuple[int, int]:
    for span in groups(text, kind):
        if attr(text, span, "related_pin") == related_pin and attr(text, span, "when") == when:
            return span
    raise AssertionError(f"no {kind} group from {related_pin} when {when}")


def cell_span(text: str) -> tuple[int, int]:
    return groups(text, "cell")[0]


def cut(text: str, span) -> str:
    """Remove a group, its line and all."""
    s, e = span
    if text[e:e + 1] == "\n":
        e += 1
    return text[:s] + text[e:]


def cut_attr(text: str, span, name: str) -> str:
    s, e = span
    part, n = re.subn(r"^[ \t]*" + name + r"\s*:[^;]*;[ \t]*\n", "", text[s:e], count=1, flags=re.M)
    assert n == 1, f"no {name} in the span"
    return text[:s] + part + text[e:]


# --- the cases ---------------------------------------------------------------------------------

WHEN = "(A2 * !B1 * !B2)"       # the first sensitising state of A1->Y


def r_timing_table(t):
    return cut(t, groups(t, "fall_transition", group(t, "timing", "A1", WHEN))[0])


def r_when_group(t):
    return cut(t, group(t, "timing", "A1", WHEN))


def r_worst_case_group(t):
    return cut(t, group(t, "timing", "A1", None))


def r_internal_power(t):
    return cut(t, group(t, "internal_power", "B2", "(A1 * !A2 * B1)"))


def r_power_table(t):
    return cut(t, groups(t, "rise_power", group(t, "internal_power", "A1", WHEN))[0])


def r_rise_capacitance(t):
    return cut_attr(t, pin(t, "A2"), "rise_capacitance")


def r_pin_capacitances(t):
    """Every capacitance attribute of one pin (issue 25: this was a TypeError in Check.ok)."""
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        t = cut_attr(t, pin(t, "B1"), name)
    return t


def r_leakage_state(t):
    return cut(t, groups(t, "leakage_power", cell_span(t))[5])


def r_leakage_to_vss(t):
    return set_attr(t, groups(t, "leakage_power", cell_span(t))[3], "related_pg_pin", "VSS")


def r_cell_leakage(t):
    return cut_attr(t, cell_span(t), "cell_leakage_power")


def r_max_transition(t):
    return cut_attr(t, pin(t, "B2"), "max_transition")


def r_max_capacitance(t):
    return cut_attr(t, pin(t, "Y"), "max_capacitance")


def r_area(t):
    return cut_attr(t, cell_span(t), "area")


def r_driver_waveform(t):
    for span in reversed(groups(t, "normalized_driver_waveform")):
        t = cut(t, span)
    return t


def r_operating_conditions(t):
    return cut(t, groups(t, "operating_conditions")[0])


def r_default_operating_conditions(t):
    return cut_attr(t, head(t), "default_operating_conditions")


def r_input_voltage(t):
    return cut(t, groups(t, "input_voltage")[0])


def r_nom_voltage(t):
    return cut_attr(t, head(t), "nom_voltage")


def r_default_max_transition(t):
    return cut_attr(t, head(t), "default_max_transition")


def r_slew_derate(t):
    return cut_attr(t, head(t), "slew_derate_from_library")


def r_function(t):
    return cut_attr(t, pin(t, "Y"), "function")


def r_pin(t):
    return cut(t, pin(t, "B2"))


def g_empty_table(t):
    s, e, _ = table_values(t, group(t, "timing", "A2", None), "cell_rise")
    return t[:s] + ' "" ' + t[e:]


def g_unparsable_value(t):
    s, e, _ = table_values(t, group(t, "internal_power", "A1", WHEN), "fall_power")
    part = t[s:e]
    return t[:s] + re.sub(r"-?[0-9.]+(e-?\d+)?", "abc", part, count=1) + t[e:]


def g_unparsable_leakage(t):
    return set_attr(t, groups(t, "leakage_power", cell_span(t))[0], "value", "abc")


def f_area_x2(t):
    return set_attr(t, cell_span(t), "area", f"{2 * float(attr(t, cell_span(t), 'area')):.6g}")


def f_output_max_transition(t):
    """max_transition planted on the output at 5 ps (issue 25: exit 0 before)."""
    s, e = pin(t, "Y")
    i = t.index("max_capacitance", s)
    return t[:i] + "max_transition : 5;\n      " + t[i:]


# (id, edit, entry that must fail, arc or pin it must name; None: any)
CASES = [
    ("timing-table", r_timing_table, "fall_transition", f"A1->Y when {WHEN}"),
    ("when-group", r_when_group, "timing", "A1->Y when A2=1 B1=0 B2=0"),
    ("worst-case-group", r_worst_case_group, "timing", "A1->Y"),
    ("internal_power-group", r_internal_power, "internal_power", "B2->Y when A1=1 A2=0 B1=1"),
    ("power-table", r_power_table, "rise_power", f"A1->Y when {WHEN}"),
    ("rise_capacitance", r_rise_capacitance, "rise_capacitance", "A2"),
    ("pin-capacitances", r_pin_capacitances, "capacitance", "B1"),
    ("leakage_power-state", r_leakage_state, "leakage_power", "A1=1 A2=0 B1=1 B2=0"),
    ("leakage_power-to-VSS", r_leakage_to_vss, "leakage_power", "A1=1 A2=1 B1=0 B2=0"),
    ("cell_leakage_power", r_cell_leakage, "cell_leakage_power", "all states"),
    ("max_transition", r_max_transition, "max_transition", "B2"),
    ("max_capacitance", r_max_capacitance, "max_capacitance", "Y"),
    ("area", r_area, "area", "cell"),
    ("driver-waveform", r_driver_waveform, "normalized_driver_waveform", None),
    ("operating_conditions", r_operating_conditions, "operating_conditions", None),
    ("default_operating_conditions", r_default_operating_conditions, "default_operating_conditions", None),
    ("input_voltage", r_input_voltage, "input_voltage", None),
    ("nom_voltage", r_nom_voltage, "nom_voltage", None),
    ("default_max_transition", r_default_max_transition, "default_max_transition", None),
    ("slew_derate_from_library", r_slew_derate, "slew_derate_from_library", None),
    ("function", r_function, "function", "Y"),
    ("pin", r_pin, "pin", "B2"),
    ("empty-table", g_empty_table, "cell_rise", "A2->Y"),
    ("unparsable-table-value", g_unparsable_value, "fall_power", f"A1->Y when {WHEN}"),
    ("unparsable-leakage", g_unparsable_leakage, "leakage_power", None),
    ("area-x2", f_area_x2, "area", "cell"),
    ("output-max_transition-5ps", f_output_max_transition, "max_transition", "Y"),
]


@pytest.fixture(scope="module")
def pristine(kit, refbuild):
    checks, _ = check_library(kit, [FIXTURE], refbuild, edges=False)
    return checks


def _key(c: Check):
    return (c.cell, c.arc, c.table, c.point, c.missing, f"{c.ours:.6g}")


def test_fixture_is_complete(pristine):
    """The pristine fixture: every entry its netlist asks for is there and readable."""
    failed = [c.line() for c in pristine if not c.ok]
    assert not failed, "\n".join(failed)
    assert not [c for c in pristine if c.missing]


@pytest.mark.parametrize("cid, edit, entry, arc", CASES, ids=[c[0] for c in CASES])
def test_missing_or_wrong_entry_fails_by_name(kit, refbuild, tmp_path, pristine, cid, edit, entry, arc):
    text = FIXTURE.read_text()
    changed = edit(text)
    assert changed != text, "the edit changed nothing"
    path = tmp_path / FIXTURE.name
    path.write_text(changed)
    checks, _ = check_library(kit, [path], refbuild, edges=False)     # no exception, whatever it lacks
    old = {_key(c) for c in pristine if not c.ok}
    new = [c for c in checks if not c.ok and _key(c) not in old]
    hits = [c for c in new if c.table == entry and (arc is None or c.arc == arc)]
    assert hits, f"{cid}: no failed {entry} check on {arc}; new failures: " + \
        "; ".join(c.line() for c in new[:8])


def test_cli_names_a_missing_entry_without_traceback(tmp_path, refbuild):
    """The command line on a library missing its rise_power table and its area: exit 1,
    the failures named, no traceback."""
    from conftest import lowvolt
    path = tmp_path / FIXTURE.name
    path.write_text(r_area(r_power_table(FIXTURE.read_text())))
    p = lowvolt("validate", path, "--static", "--build", refbuild, check=False)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "Traceback" not in p.stderr
    assert f"FAIL {CELL} cell area: the cell states no area" in p.stdout
    assert f"FAIL {CELL} A1->Y when {WHEN} rise_power: the internal_power group holds no rise_power" in p.stdout


def test_unreadable_library_is_a_failed_check(kit, refbuild, tmp_path):
    """A file the reference cannot read at all is one failed check naming why, not a crash."""
    path = tmp_path / "x.lib"
    path.write_text("library (x) { cell (")
    checks, _ = check_library(kit, [path], refbuild, edges=False)
    assert len(checks) == 1 and not checks[0].ok and checks[0].table == "read"
    path.write_text("")
    checks, _ = check_library(kit, [path], refbuild, edges=False)
    assert len(checks) == 1 and not checks[0].ok
    # and on the command line: a failed check, exit 1, no traceback
    from conftest import lowvolt
    path.write_text(r_slew_derate(FIXTURE.read_text()))
    p = lowvolt("validate", path, "--static", "--build", refbuild, check=False)
    assert p.returncode == 1 and "Traceback" not in p.stderr, p.stderr
    assert "FAIL library x.lib slew_derate_from_library: " in p.stdout, p.stdout


def test_libfile_gives_no_defaults(tmp_path):
    """A missing rise_capacitance is None, not the pin's capacitance; a missing
    slew_derate_from_library is no 1.0 but an unread library naming it."""
    text = r_rise_capacitance(FIXTURE.read_text())
    p = tmp_path / "a.lib"
    p.write_text(text)
    cap = libfile.read(p).cells[0].capacitance["A2"]
    assert cap[1] is None and cap[0] is not None and cap[2] is not None
    p.write_text(r_slew_derate(FIXTURE.read_text()))
    with pytest.raises(libfile.LibFileError) as e:
        libfile.read(p)
    assert e.value.entry == "slew_derate_from_library"


def test_whole_validation_meets_missing_entries(kit, baseline, refbuild, tmp_path):
    """The transient checks too (on the CI sample's AOI22xp5 R, whose runs its pristine
    validation has cached): a timing table, a power table, a pin's capacitances, a leakage
    state and a `when` group removed at once; each failed by name, nothing else new, no
    exception."""
    path, before = baseline("AOI22xp5")
    text = path.read_text()
    for edit in (r_timing_table, r_power_table, r_pin_capacitances, r_leakage_state, r_internal_power):
        text = edit(text)
    faulted = tmp_path / path.name
    faulted.write_text(text)
    checks, _ = check_library(kit, [faulted], refbuild)
    old = {_key(c) for c in before if not c.ok}
    new = [c for c in checks if not c.ok and _key(c) not in old]
    named = {(c.table, c.arc) for c in new if c.missing}
    assert named == {("fall_transition", f"A1->Y when {WHEN}"), ("rise_power", f"A1->Y when {WHEN}"),
                     ("capacitance", "B1"), ("rise_capacitance", "B1"), ("fall_capacitance", "B1"),
                     ("leakage_power", "A1=1 A2=0 B1=1 B2=0"),
                     ("internal_power", "B2->Y when A1=1 A2=0 B1=1")}, sorted(named)
    assert not [c for c in new if not c.missing], [c.line() for c in new if not c.missing]
