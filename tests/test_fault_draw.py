"""Issue 25's random draw: 30 planted faults, one each, into copies of the CI sample's INVx2,
NAND3xp33 and AOI22xp5 R at TT_700mV_25C, each counted as caught when the whole validation
(the reference's transients too, the same points and seed as every test) fails more checks
on the copy than on the pristine file. A fault is one of: a table x2 or x0.5, one value x2 or
x0.5, a rise/fall swap, a sense flip, an attribute x2 or x0.5, a group or table deleted, two
leakage states exchanged. The draw is fixed by SEED at collection (kind, cell, factor and
uniform numbers that pick the group, table and point in the file), so its ids do not depend
on the values characterised. A fault that survives stays in, marked with its unmet entry.

The planted copies ask the reference for no new run but where a fault moves what it plays
(none of these kinds touches the driver waveform): their cost is the pristine files'
validation, which tests/test_reference.py shares."""
import re

import numpy as np
import pytest

from conftest import check_library, planted_liberty
from test_complete import attr, cut, cut_attr, groups, set_attr, set_values, table_values

SEED = 25
COUNT = 30
CELLS = ("INVx2", "NAND3xp33", "AOI22xp5")
KINDS = ("table", "value", "swap", "sense", "attribute", "delete", "exchange")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def draw(seed: int = SEED, count: int = COUNT) -> list[dict]:
    rng = np.random.default_rng(seed)
    out = []
    for k in range(count):
        out.append(dict(n=k + 1, kind=str(rng.choice(KINDS)), cell=str(rng.choice(CELLS)),
                        factor=float(rng.choice([2.0, 0.5])), u=[float(x) for x in rng.random(4)]))
    return out


def _pick(options: list, u: float):
    assert options, "nothing to plant the fault in"
    return options[min(int(u * len(options)), len(options) - 1)]


def _tables(text: str, grp, names) -> list[str]:
    return [t for t in names if groups(text, t, grp)]


def _all_groups(text: str) -> list[tuple[str, tuple[int, int]]]:
    return [("timing", g) for g in groups(text, "timing")] + \
        [("internal_power", g) for g in groups(text, "internal_power")]


def _name(text: str, kind: str, grp) -> str:
    when = attr(text, grp, "when")
    return f"{kind} {attr(text, grp, 'related_pin')}" + (f" when {when}" if when else "")


def plant(text: str, f: dict) -> tuple[str, str]:
    """The faulted text and what was done."""
    u, fac = f["u"], f["factor"]
    cell = groups(text, "cell")[0]
    if f["kind"] in ("table", "value"):
        kind, grp = _pick(_all_groups(text), u[0])
        t = _pick(_tables(text, grp, TIMING if kind == "timing" else POWER), u[1])
        v = table_values(text, grp, t)[2].copy()
        if f["kind"] == "table":
            return set_values(text, grp, t, v * fac), f"{_name(text, kind, grp)} {t} x{fac:g}"
        i, j = min(int(u[2] * v.shape[0]), v.shape[0] - 1), min(int(u[3] * v.shape[1]), v.shape[1] - 1)
        v[i, j] *= fac
        return set_values(text, grp, t, v), \
            f"{_name(text, kind, grp)} {t} value [{i},{j}] (entry {i * v.shape[1] + j + 1} of {v.size}) x{fac:g}"
    if f["kind"] == "swap":
        pins = [p for p in groups(text, "pin") if attr(text, p, "direction") == "input"]
        options = [("timing", g, a, b) for g in groups(text, "timing")
                   for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))] + \
            [("internal_power", g, "rise_power", "fall_power") for g in groups(text, "internal_power")] + \
            [("pin", p, "rise_capacitance", "fall_capacitance") for p in pins]
        kind, grp, a, b = _pick(options, u[0])
        s, e = grp
        part = re.sub(r"\b" + a + r"\b", "\0", text[s:e])
        part = re.sub(r"\b" + b + r"\b", a, part).replace("\0", b)
        what = _name(text, kind, grp) if kind != "pin" else "pin " + re.match(r"\s*pin\s*\((\w+)", text[s:]).group(1)
        return text[:s] + part + text[e:], f"{what}: {a} and {b} swapped"
    if f["kind"] == "sense":
        grp = _pick(groups(text, "timing"), u[0])
        old = attr(text, grp, "timing_sense")
        new = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}.get(old, "positive_unate")
        return set_attr(text, grp, "timing_sense", new), f"{_name(text, 'timing', grp)} timing_sense {old} -> {new}"
    if f["kind"] == "attribute":
        options = [(cell, "area"), (cell, "cell_leakage_power")]
        for p in groups(text, "pin"):
            for a in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
                if attr(text, p, a) is not None:
                    options.append((p, a))
        options += [(g, "value") for g in groups(text, "leakage_power", cell)]
        span, a = _pick(options, u[0])
        old = float(attr(text, span, a))
        where = re.match(r"\s*(\w+\s*\([^)]*\))", text[span[0]:]).group(1)
        if a == "value":
            where = f"leakage_power when {attr(text, span, 'when')}"
        return set_attr(text, span, a, f"{old * fac:.6g}"), f"{where} {a} x{fac:g}"
    if f["kind"] == "delete":
        options = [(k, g) for k, g in _all_groups(text)] + \
            [("leakage_power", g) for g in groups(text, "leakage_power", cell)]
        kind, grp = _pick(options, u[0])
        if kind != "leakage_power" and u[1] < 0.5:
            t = _pick(_tables(text, grp, TIMING if kind == "timing" else POWER), u[2])
            return cut(text, groups(text, t, grp)[0]), f"{_name(text, kind, grp)}: {t} deleted"
        name = _name(text, kind, grp) if kind != "leakage_power" else f"leakage_power when {attr(text, grp, 'when')}"
        return cut(text, grp), f"{name} deleted"
    if f["kind"] == "exchange":
        leak = groups(text, "leakage_power", cell)
        a = min(int(u[0] * len(leak)), len(leak) - 1)
        b = (a + 1 + min(int(u[1] * (len(leak) - 1)), len(leak) - 2)) % len(leak)
        va, vb = attr(text, leak[a], "value"), attr(text, leak[b], "value")
        wa, wb = attr(text, leak[a], "when"), attr(text, leak[b], "when")
        text = set_attr(text, leak[a], "value", vb)
        text = set_attr(text, groups(text, "leakage_power", groups(text, "cell")[0])[b], "value", va)
        return text, f"leakage_power {wa} ({va}) and {wb} ({vb}) exchanged"
    raise AssertionError(f["kind"])


DRAW = draw()


def _params(survivors: dict):
    for f in DRAW:
        mark = survivors.get(f["n"])
        yield pytest.param(f, id=f"{f['n']:02d}-{f['kind']}-{f['cell']}", marks=[mark] if mark else [])


# The survivors of the draw on the libraries of the measuring run (R at TT_700mV_25C by the
# code of the issue 25 branch), each with its unmet entry
@pytest.mark.parametrize("fault", list(_params({
    5: pytest.mark.unmet("fault-draw-05-swap-cell_rise-cell_fall"),
})))
def test_drawn_fault_is_caught(kit, baseline, refbuild, tmp_path, fault):
    path, before = baseline(fault["cell"])
    text, what = plant(path.read_text(), fault)
    assert text != path.read_text(), f"{what}: the fault changed nothing"
    faulted = tmp_path / path.name
    faulted.write_text(planted_liberty(text, f"tests/test_fault_draw.py, draw {fault['n']:02d}: {what}"))
    checks, _ = check_library(kit, [faulted], refbuild)
    n_before, n_after = sum(not c.ok for c in before), sum(not c.ok for c in checks)
    print(f"\n{fault['n']:02d} {fault['cell']}: {what}: {n_after} failed checks against {n_before} pristine")
    assert n_after > n_before, f"not caught: {fault['cell']} {what} ({n_after} failed against {n_before} pristine)"


def test_the_draw_is_fixed():
    """The same seed draws the same faults; another seed others."""
    assert draw() == draw()
    assert draw(SEED + 1) != draw()
    assert len(DRAW) == COUNT and {f["cell"] for f in DRAW} <= set(CELLS)
