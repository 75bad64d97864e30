"""The CI sample through the independent reference (lowvolt.check), every entry type, at
TT_700mV_25C and TT_150mV_25C; and faults of four kinds (a factor of 2, a rise/fall swap, a
sense flip, min written for max) planted into copies of its per-cell libraries, each caught
by value on the entry it was planted in -- never by a crash or a simulator error.

The reference's runs are cached in one folder for the session: a planted copy differs from its
pristine file only in what the Liberty says, not in what the reference simulates (but for the
driver waveform, which is the reference's stimulus), so its checks cost no new ngspice run."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from lowvolt.check import libfile
from lowvolt.check.report import ENTRY_TYPES, table

from conftest import SUMMARY, check_library, planted_liberty

CORNERS = ("TT_700mV_25C", "TT_150mV_25C")


@pytest.fixture(scope="session")
def pristine(kit, sample, refbuild):
    """Every merged library of the sample (R at both corners, SL at TT_700mV_25C) through the
    reference; the ngspice CPU it took is printed (pytest -s shows it)."""
    out, _ = sample
    got = {}
    for corner in CORNERS:
        libs = sorted((out / "lib").glob(f"lowvolt_asap7_*_{corner}.lib"))
        assert len(libs) == (2 if corner == "TT_700mV_25C" else 1), libs
        checks, info = check_library(kit, libs, refbuild)
        cpu = next(l for l in info if l.startswith("reference ngspice CPU"))
        SUMMARY.append(f"{corner}: {cpu}")
        print(f"\n{corner}: {cpu}\n" + "\n".join(table(checks)))
        got[corner] = checks
    return got


# every entry type the sample's libraries hold (`timing` and `internal_power when` are checks
# that an arc or group exists where the DC says one does, and that a power group's `when`
# toggles it: they appear only when they fail)
SAMPLE_ENTRIES = [e for e in ENTRY_TYPES if e not in ("timing", "internal_power when")]


def test_sample_is_complete(pristine):
    """Nothing the cells' netlists ask for is missing from the sample's libraries, nothing in
    them unreadable (issue 25)."""
    for corner, checks in pristine.items():
        missing = [c.line() for c in checks if c.missing]
        assert not missing, f"{corner}:\n" + "\n".join(missing[:20])


def _cases():
    """Every corner x entry type the sample holds."""
    for corner in CORNERS:
        for entry in SAMPLE_ENTRIES:
            yield pytest.param(corner, entry, id=f"{corner}-{entry}")


# Every entry type of the sample at both corners: an accuracy gate, never excused by an unmet
# entry (the plugin refuses one); what a merge leaves out is named on the list instead.
@pytest.mark.parametrize("corner, entry", list(_cases()))
def test_sample_entry_against_reference(pristine, corner, entry):
    checks = [c for c in pristine[corner] if c.table == entry]
    assert checks, f"no {entry} checked at {corner}"
    failed = [c.line() for c in checks if not c.ok]
    assert not failed, f"{len(failed)} of {len(checks)} {entry} checks fail:\n" + "\n".join(failed[:20])


def test_sample_checks_the_points_it_states(pristine):
    """A fixed count per cell: three grid slews x three grid loads and two off-grid decks of two
    loads each, every timing group at each; power at the grid points."""
    for corner, checks in pristine.items():
        inv = [c for c in checks if c.cell == "INVx2_ASAP7_75t_R" and c.table == "cell_rise"]
        assert len(inv) == 9 + 2 * 2, (corner, len(inv))
        assert len([c for c in inv if c.point.startswith("off-grid")]) == 4
        assert len([c for c in checks if c.cell == "INVx2_ASAP7_75t_R" and c.table == "rise_power"]) == 9


# --- planted faults ----------------------------------------------------------------------------------

def _block_end(text: str, start: int) -> int:
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i + 1
        i += 1


def _groups(text: str, kind: str, within=(0, None)):
    """(start, end) of every `kind (...) {` group inside the span."""
    lo, hi = within[0], within[1] if within[1] is not None else len(text)
    out = []
    for m in re.finditer(r"^\s*" + kind + r"\s*\([^)]*\)\s*\{", text[lo:hi], re.M):
        s = lo + m.start()
        out.append((s, _block_end(text, s)))
    return out


def _attr(text: str, span, name: str):
    m = re.search(r"^\s*" + name + r"\s*:\s*\"?([^\";]*)\"?\s*;", text[span[0]:span[1]], re.M)
    return m.group(1) if m else None


def _group(text: str, kind: str, related_pin: str, when=None, pin=None):
    for span in _groups(text, kind):
        if _attr(text, span, "related_pin") != related_pin or _attr(text, span, "when") != when:
            continue
        if pin is not None:
            owner = [p for p in _groups(text, "pin") if p[0] < span[0] < p[1]]
            if not owner or not re.match(r"\s*pin\s*\(\s*" + pin + r"\s*\)", text[owner[0][0]:]):
                continue
        return span
    raise AssertionError(f"no {kind} group from {related_pin} when {when}")


def _table_values(text: str, group, table: str):
    span = _groups(text, table, group)[0]
    m = re.search(r"values\s*\(([^;]*)\);", text[span[0]:span[1]])
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', m.group(1))]
    return span[0] + m.start(1), span[0] + m.end(1), np.array(rows)


def _set_values(text: str, group, table: str, values) -> str:
    s, e, _ = _table_values(text, group, table)
    body = ", \\\n".join('"' + ", ".join(f"{v:.6g}" for v in row) + '"' for row in values)
    return text[:s] + " \\\n" + body + " \\\n" + text[e:]


def _rename(text: str, group, a: str, b: str) -> str:
    """Swap the names of two tables (or attributes) inside one group."""
    s, e = group
    part = re.sub(r"\b" + a + r"\b", "\0", text[s:e])
    part = re.sub(r"\b" + b + r"\b", a, part).replace("\0", b)
    return text[:s] + part + text[e:]


def _sub_attr(text: str, span, name: str, value: str) -> str:
    s, e = span
    part, n = re.subn(r"(^\s*" + name + r"\s*:\s*)\"?[^\";]*\"?(\s*;)", lambda m: m.group(1) + value + m.group(2),
                      text[s:e], count=1, flags=re.M)
    assert n == 1, f"no {name} to replace"
    return text[:s] + part + text[e:]


def _pin(text: str, pin: str):
    return next(p for p in _groups(text, "pin") if re.match(r"\s*pin\s*\(\s*" + pin + r"\s*\)", text[p[0]:]))


def _library_head(text: str):
    return 0, text.index("\n  cell (")


def _scale_attr(text: str, span, name: str, factor: float) -> str:
    old = float(_attr(text, span, name))
    return _sub_attr(text, span, name, f"{old * factor:.6g}")


def _worst_pair(text: str, kind: str, table_a: str, table_b: str):
    """The group of `kind` whose two tables differ most (median ratio), for a swap to matter."""
    best = None
    for span in _groups(text, kind):
        a, b = _table_values(text, span, table_a)[2], _table_values(text, span, table_b)[2]
        d = float(np.median(np.abs(a / b - 1)))
        if best is None or d > best[0]:
            best = (d, span)
    return best[1]


# Each fault: (id, corner, cell, what it does to the text -> (new text, arcs it is planted on),
# entry types it must fail, entry types it may fail besides).
def f_x2_cell_rise(t):
    g = _group(t, "timing", "A")
    return _set_values(t, g, "cell_rise", 2 * _table_values(t, g, "cell_rise")[2]), {"A->Y"}


def f_x2_fall_transition(t):
    g = _group(t, "timing", "B")
    return _set_values(t, g, "fall_transition", 2 * _table_values(t, g, "fall_transition")[2]), {"B->Y"}


def f_swap_cell(t):
    g = _worst_pair(t, "timing", "cell_rise", "cell_fall")
    arc = f"{_attr(t, g, 'related_pin')}->Y" + (f" when {_attr(t, g, 'when')}" if _attr(t, g, "when") else "")
    return _rename(t, g, "cell_rise", "cell_fall"), {arc}


def f_swap_transition(t):
    g = _worst_pair(t, "timing", "rise_transition", "fall_transition")
    arc = f"{_attr(t, g, 'related_pin')}->Y" + (f" when {_attr(t, g, 'when')}" if _attr(t, g, "when") else "")
    return _rename(t, g, "rise_transition", "fall_transition"), {arc}


def f_sense_flip(t):
    g = _group(t, "timing", "A")
    return _sub_attr(t, g, "timing_sense", "positive_unate"), {"A->Y"}


def f_min_for_max(t):
    """The default A1->Y group of AOI22xp5 written as the minimum over its `when` groups."""
    default = _group(t, "timing", "A1")
    whens = [s for s in _groups(t, "timing") if _attr(t, s, "related_pin") == "A1" and _attr(t, s, "when")]
    assert len(whens) == 3
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        low = np.min([_table_values(t, s, table)[2] for s in whens], axis=0)
        t = _set_values(t, default, table, low)
        default = _group(t, "timing", "A1")
        whens = [s for s in _groups(t, "timing") if _attr(t, s, "related_pin") == "A1" and _attr(t, s, "when")]
    return t, {"A1->Y"}


def f_when_swap(t):
    """XNOR2xp5's A->Y groups with their `when` exchanged: each states the other's sense."""
    a, b = _group(t, "timing", "A", "!B"), _group(t, "timing", "A", "B")
    t = _sub_attr(t, b, "when", '"!B"')
    t = _sub_attr(t, a, "when", '"B"')
    return t, {"A->Y when B", "A->Y when !B"}


def f_function_flip(t):
    return _sub_attr(t, _pin(t, "Y"), "function", '"A"'), {"Y"}


def f_x2_rise_capacitance(t):
    return _scale_attr(t, _pin(t, "A"), "rise_capacitance", 2.0), {"A"}


def f_x2_capacitance(t):
    return _scale_attr(t, _pin(t, "B"), "capacitance", 2.0), {"B"}


def _cap_pin(t):
    """The input pin whose rise and fall capacitance differ most."""
    pins = [p for p in _groups(t, "pin") if _attr(t, p, "direction") == "input"]
    return max(pins, key=lambda p: abs(float(_attr(t, p, "rise_capacitance")) /
                                       float(_attr(t, p, "fall_capacitance")) - 1))


def f_swap_capacitance(t):
    p = _cap_pin(t)
    name = re.match(r"\s*pin\s*\(\s*(\w+)", t[p[0]:]).group(1)
    return _rename(t, p, "rise_capacitance", "fall_capacitance"), {name}


def f_min_capacitance(t):
    p = _cap_pin(t)
    name = re.match(r"\s*pin\s*\(\s*(\w+)", t[p[0]:]).group(1)
    low = min(float(_attr(t, p, "rise_capacitance")), float(_attr(t, p, "fall_capacitance")))
    return _sub_attr(t, p, "capacitance", f"{low:.6g}"), {name}


def _leak_groups(t):
    return [s for s in _groups(t, "leakage_power")]


def f_x2_leakage(t):
    g = _leak_groups(t)[0]
    return _scale_attr(t, g, "value", 2.0), {_attr(t, g, "when")}


def f_swap_leakage(t):
    gs = _leak_groups(t)
    vals = [float(_attr(t, g, "value")) for g in gs]
    i, j = int(np.argmin(vals)), int(np.argmax(vals))
    wi, wj = _attr(t, gs[i], "when"), _attr(t, gs[j], "when")
    t = _sub_attr(t, gs[i], "value", f"{vals[j]:.6g}")
    return _sub_attr(t, _leak_groups(t)[j], "value", f"{vals[i]:.6g}"), {wi, wj}


def f_x2_cell_leakage(t):
    cell = _groups(t, "cell")[0]
    return _scale_attr(t, cell, "cell_leakage_power", 2.0), {"all states"}


def f_min_cell_leakage(t):
    cell = _groups(t, "cell")[0]
    low = min(float(_attr(t, g, "value")) for g in _leak_groups(t))
    return _sub_attr(t, cell, "cell_leakage_power", f"{low:.6g}"), {"all states"}


def f_x2_rise_power(t):
    g = _group(t, "internal_power", "A")
    return _set_values(t, g, "rise_power", 2 * _table_values(t, g, "rise_power")[2]), {"A->Y"}


def f_swap_power(t):
    g = _group(t, "internal_power", "A")
    return _rename(t, g, "rise_power", "fall_power"), {"A->Y"}


def f_x2_max_transition(t):
    return _scale_attr(t, _pin(t, "A"), "max_transition", 2.0), {"A"}


def f_min_max_transition(t):
    first = float(re.search(r'index_1 \("([0-9.e+-]+),', t).group(1))
    return _sub_attr(t, _pin(t, "A"), "max_transition", f"{first:.6g}"), {"A"}


def f_x2_max_capacitance(t):
    return _scale_attr(t, _pin(t, "Y"), "max_capacitance", 2.0), {"Y"}


def f_min_max_capacitance(t):
    first = float(re.search(r'index_2 \("([0-9.e+-]+),', t).group(1))
    return _sub_attr(t, _pin(t, "Y"), "max_capacitance", f"{first:.6g}"), {"Y"}


def f_x2_default_max_transition(t):
    return _scale_attr(t, _library_head(t), "default_max_transition", 2.0), {"default_max_transition"}


def f_min_default_max_transition(t):
    first = float(re.search(r'index_1 \("([0-9.e+-]+),', t).group(1))
    return _sub_attr(t, _library_head(t), "default_max_transition", f"{first:.6g}"), {"default_max_transition"}


def f_x2_nom_voltage(t):
    return _scale_attr(t, _library_head(t), "nom_voltage", 2.0), {"nom_voltage"}


def f_x2_nom_temperature(t):
    return _scale_attr(t, _library_head(t), "nom_temperature", 2.0), {"nom_temperature"}


def f_x2_voltage_map(t):
    return re.sub(r"voltage_map \(VDD, ([0-9.]+)\);", lambda m: f"voltage_map (VDD, {2 * float(m.group(1)):g});", t), {"VDD"}


def _oc(t):
    return _groups(t, "operating_conditions")[0]


def f_x2_oc_voltage(t):
    name = re.search(r"operating_conditions \((\w+)\)", t).group(1)
    return _scale_attr(t, _oc(t), "voltage", 2.0), {f"{name} voltage"}


def f_x2_oc_temperature(t):
    name = re.search(r"operating_conditions \((\w+)\)", t).group(1)
    return _scale_attr(t, _oc(t), "temperature", 2.0), {f"{name} temperature"}


def f_wrong_default_oc(t):
    return _sub_attr(t, _library_head(t), "default_operating_conditions", "PVT_1P4V_25C"), None


def f_x2_vih(t):
    return _scale_attr(t, _groups(t, "input_voltage")[0], "vih", 2.0), {"default_VDD_VSS_input vih"}


def f_x2_voh(t):
    return _scale_attr(t, _groups(t, "output_voltage")[0], "voh", 2.0), {"default_VDD_VSS_output voh"}


def f_x2_driver(t):
    g = next(s for s in _groups(t, "normalized_driver_waveform") if ":rise" in t[s[0]:s[1]])
    return _driver_scale(t, g, 2.0), {"INVx2_chain:rise"}


def _driver_scale(t, g, factor):
    s, e = g
    m = re.search(r"values\s*\(([^;]*)\);", t[s:e])
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', m.group(1))]
    body = ", \\\n".join('"' + ", ".join(f"{factor * v:.6g}" for v in row) + '"' for row in rows)
    return t[:s + m.start(1)] + " \\\n" + body + " \\\n" + t[s + m.end(1):]


def f_swap_driver(t):
    return t.replace('driver_waveform_name : "INVx2_chain:rise"', "\0").replace(
        'driver_waveform_name : "INVx2_chain:fall"', 'driver_waveform_name : "INVx2_chain:rise"').replace(
        "\0", 'driver_waveform_name : "INVx2_chain:fall"'), {"INVx2_chain:rise", "INVx2_chain:fall"}


TIMING = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
POWER = {"rise_power", "fall_power"}
FAULTS = [
    # (id, cell, plant, must fail, may also fail)
    ("x2-cell_rise", "NAND3xp33", f_x2_cell_rise, {"cell_rise"}, set()),
    ("x2-fall_transition", "NAND3xp33", f_x2_fall_transition, {"fall_transition"}, set()),
    ("swap-cell_rise-cell_fall", "NAND3xp33", f_swap_cell, {"cell_rise", "cell_fall"}, set()),
    ("swap-transitions", "NOR2xp33", f_swap_transition, {"rise_transition", "fall_transition"}, set()),
    ("sense-flip-timing_sense", "NAND2xp5", f_sense_flip, {"timing_sense"}, set()),
    ("min-for-max-timing", "AOI22xp5", f_min_for_max, {"cell_rise"}, TIMING),
    ("sense-flip-when", "XNOR2xp5", f_when_swap, {"timing_sense"}, TIMING),
    ("sense-flip-function", "INVx2", f_function_flip, {"function"}, set()),
    ("x2-rise_capacitance", "NAND3xp33", f_x2_rise_capacitance, {"rise_capacitance"}, set()),
    ("x2-capacitance", "NAND3xp33", f_x2_capacitance, {"capacitance"}, set()),
    ("swap-capacitance", "NOR2xp33", f_swap_capacitance, {"rise_capacitance", "fall_capacitance"}, set()),
    ("min-for-max-capacitance", "NOR2xp33", f_min_capacitance, {"capacitance"}, set()),
    ("x2-leakage_power", "NAND3xp33", f_x2_leakage, {"leakage_power"}, set()),
    ("swap-leakage_power", "NAND3xp33", f_swap_leakage, {"leakage_power"}, set()),
    ("x2-cell_leakage_power", "NAND3xp33", f_x2_cell_leakage, {"cell_leakage_power"}, set()),
    ("min-for-mean-cell_leakage_power", "NAND3xp33", f_min_cell_leakage, {"cell_leakage_power"}, set()),
    ("x2-rise_power", "INVx2", f_x2_rise_power, {"rise_power"}, set()),
    ("swap-rise_power-fall_power", "INVx2", f_swap_power, {"rise_power", "fall_power"}, set()),
    ("x2-max_transition", "INVx2", f_x2_max_transition, {"max_transition"}, set()),
    ("min-for-max-max_transition", "INVx2", f_min_max_transition, {"max_transition"}, set()),
    ("x2-max_capacitance", "INVx2", f_x2_max_capacitance, {"max_capacitance"}, set()),
    ("min-for-max-max_capacitance", "INVx2", f_min_max_capacitance, {"max_capacitance"}, set()),
    ("x2-default_max_transition", "INVx2", f_x2_default_max_transition, {"default_max_transition"}, set()),
    ("min-for-max-default_max_transition", "INVx2", f_min_default_max_transition, {"default_max_transition"}, set()),
    ("x2-nom_voltage", "INVx2", f_x2_nom_voltage, {"nom_voltage"}, set()),
    ("x2-nom_temperature", "INVx2", f_x2_nom_temperature, {"nom_temperature"}, set()),
    ("x2-voltage_map", "INVx2", f_x2_voltage_map, {"voltage_map"}, set()),
    ("x2-operating_conditions-voltage", "INVx2", f_x2_oc_voltage, {"operating_conditions"}, set()),
    ("x2-operating_conditions-temperature", "INVx2", f_x2_oc_temperature, {"operating_conditions"}, set()),
    ("wrong-default_operating_conditions", "INVx2", f_wrong_default_oc, {"default_operating_conditions"}, set()),
    ("x2-input_voltage", "INVx2", f_x2_vih, {"input_voltage"}, set()),
    ("x2-output_voltage", "INVx2", f_x2_voh, {"output_voltage"}, set()),
    # the driver waveform is also the reference's stimulus: with it changed, the tables (made
    # with the real one) may miss what the reference now plays
    ("x2-normalized_driver_waveform", "INVx2", f_x2_driver, {"normalized_driver_waveform"},
     TIMING | POWER | {"capacitance", "rise_capacitance", "fall_capacitance"}),
    ("swap-normalized_driver_waveform", "INVx2", f_swap_driver, {"normalized_driver_waveform"},
     TIMING | POWER | {"capacitance", "rise_capacitance", "fall_capacitance"}),
]


def _key(c):
    """A verdict: the same check failing on the same written value is the pristine file's
    failure, not the fault's."""
    return (c.cell, c.arc, c.table, c.point, f"{c.ours:.6g}")


@pytest.mark.parametrize("fid, cell, plant, must, may", FAULTS, ids=[f[0] for f in FAULTS])
def test_planted_fault_is_caught_by_value_on_its_entry(kit, baseline, refbuild, tmp_path, fid, cell, plant, must, may):
    path, before = baseline(cell)
    text, arcs = plant(path.read_text())
    assert text != path.read_text(), "the fault changed nothing"
    faulted = tmp_path / path.name
    faulted.write_text(planted_liberty(text, f"tests/test_reference.py, fault {fid}"))
    libfile.read(faulted)          # still a readable Liberty: the fault is in its values
    checks, _ = check_library(kit, [faulted], refbuild)
    assert len(checks) >= len(before) - 2, "the faulted library was checked less than the pristine one"
    old = {_key(c) for c in before if not c.ok}
    new = [c for c in checks if not c.ok and _key(c) not in old]
    assert new, f"{fid}: not caught"
    # caught on each entry type it is about, by a value clearly outside tolerance
    for table in must:
        hits = [c for c in new if c.table == table and (arcs is None or any(c.arc.startswith(a) for a in arcs))]
        assert hits, f"{fid}: no new failing {table} check on {arcs}: " + "; ".join(c.line() for c in new[:5])
        assert all(math.isfinite(c.ours) for c in hits)
    # a table's shape checks (issue 25) judge the same entry as its values
    stray = [c.line() for c in new if c.table.removesuffix(" shape") not in must | may]
    assert not stray, f"{fid}: failures beside the planted entry: " + "\n".join(stray[:10])
    if arcs is not None and not may:
        elsewhere = [c.line() for c in new if not any(c.arc.startswith(a) for a in arcs)]
        assert not elsewhere, f"{fid}: failures on other arcs or pins: " + "\n".join(elsewhere[:10])
