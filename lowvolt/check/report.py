"""reports/validate.md: the independent reference's verdict on each Liberty entry type, per
library (corner x flavour), and, at the kit's corners, how the reference's own definitions of
pin capacitance and internal energy compare with the shipped library's numbers."""
from __future__ import annotations

import math

import numpy as np

from ..kit import Kit
from ..reference import POWER_TABLES, read_cell, read_cell_power
from .validate import Check, CellRef, _edge_values, _state_key, mid_point

# Entry types in the order a library engineer reads them.
ENTRY_TYPES = ("function", "timing", "timing_sense", "when", "cell_rise", "cell_fall",
               "rise_transition", "fall_transition", "cell_rise shape", "cell_fall shape",
               "rise_transition shape", "fall_transition shape", "capacitance", "rise_capacitance",
               "fall_capacitance", "leakage_power", "cell_leakage_power", "rise_power", "fall_power",
               "rise_power shape", "fall_power shape",
               "internal_power when", "area", "max_transition", "max_capacitance", "default_max_transition",
               "nom_voltage", "nom_temperature", "nom_process", "voltage_map", "operating_conditions",
               "default_operating_conditions", "input_voltage", "output_voltage",
               "normalized_driver_waveform")


def used(c: Check) -> float:
    """How much of its own bound a check uses: 1.0 is at the limit, above it fails."""
    lim = max(c.tol * abs(c.direct), c.floor)
    if not (math.isfinite(c.ours) and math.isfinite(c.direct)):
        return math.inf
    d = abs(c.ours - c.direct)
    return d / lim if lim else (0.0 if d == 0 else math.inf)


def _bound(c: Check) -> str:
    if c.tol == 0 and c.floor == 0:
        return "exact"
    rel = [f"{c.tol:.3g}" if c.tol < 1e-3 else f"{c.tol:.0%}"] if c.tol else []
    return " or ".join(rel + (["floor"] if c.floor else []))


def library_of(checks: list[Check]) -> dict[str, tuple[str, str]]:
    """Each library's (corner, flavour), from its name and its cells' names."""
    out = {}
    for c in checks:
        if c.cell != "library":
            out.setdefault(c.lib, (c.corner, c.cell.rsplit("_", 1)[-1]))
    return out


def table(checks: list[Check], libraries: dict[str, tuple[str, str]] | None = None) -> list[str]:
    """Markdown rows: per library (corner, flavour) and entry type."""
    libraries = libraries or library_of(checks)
    rows = ["| corner | flavour | entry | checks | failed | worst | worst at | tolerance | bound used (%) |",
            "|---|---|---|---:|---:|---:|---|---|---:|"]
    order = {t: k for k, t in enumerate(ENTRY_TYPES)}
    groups: dict[tuple, list[Check]] = {}
    for c in checks:
        # a library no cell of which was read (one failed `read` check) has no flavour to show
        corner, flavour = libraries.get(c.lib, (c.corner, "-"))
        groups.setdefault((corner, flavour, c.table), []).append(c)
    for (corner, flavour, entry) in sorted(groups, key=lambda k: (k[0], k[1], order.get(k[2], 99))):
        cs = groups[(corner, flavour, entry)]
        w = max(cs, key=lambda c: used(c) if math.isfinite(used(c)) else 1e300)
        if w.tol == 0 and w.floor == 0:
            worst = f"{w.ours:g}"
        elif w.floor and abs(w.error) > w.tol and (abs(w.ours - w.direct) <= w.floor or not w.tol):
            worst = f"{(w.ours - w.direct) / w.floor:+.2f} floor"
        else:
            worst = f"{w.error:+.2%}"
        u = used(w)
        rows.append(f"| {corner} | {flavour} | {entry} | {len(cs)} | {sum(not c.ok for c in cs)} | {worst} | "
                    f"{w.cell} {w.arc}, {w.point} | {_bound(w)} | "
                    + (f"{100 * u:.2f} |" if math.isfinite(u) else "inf |"))
    return rows


def definitions(kit: Kit, cells: list[CellRef], edges: dict, kit_corners: set[str]) -> list[str]:
    """Pin capacitance and internal energy: the reference's definitions against the shipped
    library's values, at the kit's corners."""
    cap_edge, cap_settled, cycle = {}, {}, {}
    for ref in cells:
        if ref.corner.name not in kit_corners:
            continue
        m = ref.model
        base = m.name.split("_ASAP7")[0]
        shipped = read_cell(kit, base, m.flavour, ref.corner.process)
        slew, load = mid_point(m)
        key = (ref.corner.name, m.flavour)
        for p in m.inputs:
            arcs = [_state_key(s) for o in ref.outputs for s in ref.sensitising(p, o)]
            if not arcs or p not in shipped.capacitance:
                continue
            for k, rising in ((1, True), (2, False)):
                runs_ = [edges[(id(ref), p, rising, a, slew, load)] for a in arcs]
                ours = float(np.median([r.pin_capacitance for r in runs_])) / ref.facts.units.cap
                settled = float(np.median([r.pin_capacitance_settled for r in runs_])) / ref.facts.units.cap
                cap_edge.setdefault(key, []).append(ours / shipped.capacitance[p][k] - 1)
                cap_settled.setdefault(key, []).append(settled / shipped.capacitance[p][k] - 1)
        power = read_cell_power(kit, base, m.flavour, ref.corner.process)
        by = {}
        for g in power.internal:
            by.setdefault((g.pin, g.related_pin, g.when), []).append(g)
        for g in m.power:
            states, _ = ref.group_states(g.related_pin, g.pin, g.when)
            theirs = [x for (pin, rp, when), xs in by.items() for x in xs
                      if pin == g.pin and rp == g.related_pin and _same_when(when, g.when, ref.inputs)]
            if not states or not theirs:
                continue
            for kind, s, loads in ref.points:
                if kind != "on-grid":
                    continue
                for c in loads:
                    ours = 0.0
                    for t in POWER_TABLES:
                        got = _edge_values(ref, edges, g.related_pin, g.pin, states, s, c, t == "rise_power")
                        ours += max(r.internal_energy(g.pin) for r in got) / ref.facts.units.energy
                    ship = 0.0
                    for x in theirs:
                        for t in POWER_TABLES:
                            i1, i2, v = x.tables[t]
                            ship += float(v[list(i1).index(s), list(i2).index(c)])
                    cycle.setdefault(key, []).append(ours / ship - 1)
    out = ["| corner | flavour | pin capacitance, over its edge (ours) | pin capacitance, DC to DC | "
           "energy per output cycle (rise + fall) |", "|---|---|---:|---:|---:|"]
    for key in sorted(set(cap_edge) | set(cycle)):
        def med(d):
            return f"{100 * np.median(d[key]):+.1f} % ({len(d[key])})" if key in d else "-"
        out.append(f"| {key[0]} | {key[1]} | {med(cap_edge)} | {med(cap_settled)} | {med(cycle)} |")
    return out


def _same_when(shipped: str | None, ours: str | None, inputs) -> bool:
    """The shipped `when` also names output values; compare on the inputs only."""
    from ..compare import when_key
    keep = set(inputs)
    return {x for x in when_key(shipped) if x[0] in keep} == {x for x in when_key(ours) if x[0] in keep}


def write(path, kit: Kit, checks: list[Check], info: list[str], results: dict, command: str) -> None:
    from ..corners import kit_corners
    from ..figures import stamp
    from ..files import write_atomic
    cells = results["cells"]
    libraries = {ref.facts.name: (ref.corner.name, ref.model.flavour) for ref in cells}
    lines = ["# The independent reference: every Liberty entry type", "", stamp("validate.md"), "",
             f"Measured by `{command}`.", "",
             "Each entry of each library against decks written apart from the characteriser "
             "(`lowvolt/check/direct/`): each edge from a DC start, the library's own driver waveform "
             "as the input, its thresholds and units. *worst*: the check that uses most of its own "
             "bound (relative error, or the share of its absolute floor where it is judged by that); "
             "*bound used*: that share of the bound, in %, above 100 failing. Tolerances and their "
             "reasons: `lowvolt/spec.toml` ([gates] reference_*) and README \"Validation\".", ""]
    lines += table(checks, libraries)
    kits = {c.name for c in kit_corners(kit)}
    if any(ref.corner.name in kits for ref in cells):
        lines += ["", "## Definitions against the shipped library", "",
                  "Median of (reference / shipped - 1), (values): pin capacitance as the reference "
                  "measures it (the charge into the pin over its own edge at the middle of the "
                  "grid, median over the pin's arcs, rise and fall) and as the charge from one DC "
                  "state to the next; internal energy per output cycle (rise_power + fall_power at "
                  "each grid point, the shipped VDD and VSS groups added).", ""]
        lines += definitions(kit, cells, results["edges"], kits)
    drive = [l for l in info if "at max_capacitance" in l]
    if drive:
        lines += ["", "## max_capacitance and the cell's drive (information, not a gate)", "",
                  "The reference's slowest output transition at the largest load of each cell's grid "
                  "(max_capacitance) from the grid's fastest input, against the library's largest "
                  "slew (default_max_transition): above 100 % a cell so loaded hands its fan-out an "
                  "input slew beyond the library's tables.", ""] + [f"- {l}" for l in drive]
    lines += ["", "## Cost", ""] + [f"- {l}" for l in info if l.startswith("reference ngspice CPU")]
    write_atomic(path, "\n".join(lines) + "\n")

