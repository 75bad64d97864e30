"""Every gate the project holds its figures to, as the one function CI calls for it. A gate takes
the measured figure (an error, a count, a tool's log) and returns a Verdict; the bound is read
from spec.toml when the gate is called (never copied at import: a spec changed is a verdict
changed). tests/test_gates.py puts each just past its limit, on each side and of each kind, just
inside, with its input removed or garbled, and one item just past among items that pass."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Iterable

import numpy as np

from .spec import gate

# the four timing tables the shipped-median and off-grid gates judge (Liberty's names)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Verdict:
    gate: str        # the spec's name of the gate
    what: str        # what was judged: a cell, arc, table and point, a corner, a file
    value: float     # the figure: a relative error (a share), a count, a time
    bound: float
    unit: str = "%"  # "%": value and bound are shares; otherwise the unit they are in

    @property
    def ok(self) -> bool:
        return math.isfinite(self.value) and abs(self.value) <= self.bound

    def line(self) -> str:
        if self.unit == "%":
            fig, lim = f"{self.value:+.2%}", f"{self.bound:.0%}"
        else:
            fig, lim = f"{self.value:g} {self.unit}", f"{self.bound:g} {self.unit}"
        return f"{'ok  ' if self.ok else 'FAIL'} {self.gate}: {self.what}: {fig} (bound {lim})"


def relative_error(ours: float, reference: float) -> float:
    """ours / reference - 1; a nonzero value against a zero reference is infinitely wrong."""
    if reference == 0:
        return 0.0 if ours == 0 else math.inf
    return ours / reference - 1.0


def _median_abs(errors: Iterable[float], who: str, what: str) -> float:
    """The median |error|; no values is no median (a NaN among them makes it NaN: a failure)."""
    errs = np.abs(np.asarray(list(errors), dtype=float))
    if errs.size == 0:
        raise ValueError(f"{who}: no values to judge for {what}")
    return float(np.median(errs))


def shipped_median(errors: Iterable[float], netlist_kind: str, what: str) -> Verdict:
    """Median |error| against the shipped tables, one flavour at one kit corner: 10 % on the
    extracted netlists, 25 % on the plain ones (which run fast without wiring parasitics)."""
    if netlist_kind not in ("pex", "cdl"):
        raise ValueError(f"shipped_median: netlist kind {netlist_kind!r} is neither pex nor cdl")
    name = f"shipped_median_{netlist_kind}"
    return Verdict(name, what, _median_abs(errors, "shipped_median", what), gate(name))


def agrees(name: str, ours: float, reference: float, what: str) -> Verdict:
    """A value against a direct run of the same thing (a test's own ngspice deck, a model
    against ngspice), held to the spec gate `name`: relative error within it."""
    return Verdict(name, what, relative_error(ours, reference), gate(name))


def cycle_energy_median(errors: Iterable[float], what: str) -> Verdict:
    """Median |error| of the energy per output cycle against the shipped VDD + VSS groups: that
    the groups are read and added as OpenSTA adds them (power is reported, not gated)."""
    return Verdict("shipped_cycle_energy_median", what, _median_abs(errors, "cycle_energy_median", what),
                   gate("shipped_cycle_energy_median"))


def shipped_medians(df, netlist_kind: str, corner: str) -> list[Verdict]:
    """The shipped-median gate over a comparison (lowvolt.compare.collect's rows): one verdict
    per flavour x timing table, each on the median of its own values."""
    timing = df[df.table.isin(TIMING_TABLES)]
    if timing.empty:
        raise ValueError(f"shipped_medians: no timing values at {corner}")
    return [shipped_median(d.error, netlist_kind, f"{flavour} {table} {corner}")
            for (flavour, table), d in timing.groupby(["flavour", "table"])]


def path(sta: float, spice: float, what: str) -> Verdict:
    """The four-cell path delay, OpenSTA on our Liberty against ngspice: 10 %."""
    return Verdict("path", what, relative_error(sta, spice), gate("path"))


def path_goal(sta: float, spice: float, what: str) -> Verdict:
    """The same figure against the path's goal (5 %): reported, and the stages plotted where
    it is missed; never a failure by itself."""
    return Verdict("path_goal", what, relative_error(sta, spice), gate("path_goal"))


def path_verdicts(rows) -> list[Verdict]:
    """Every row of lowvolt.path.compare_path (an output rise and fall per library) through
    the path gate."""
    rows = list(rows)
    if not rows:
        raise ValueError("path_verdicts: no path rows to judge")
    return [path(r.sta, r.spice, f"{r.corner} {r.flavour} {r.netlist_kind} out "
                 f"{'rise' if r.out_rise else 'fall'}") for r in rows]


def held_out(worst: float, what: str) -> Verdict:
    """The device fit's worst relative error on bias points it never saw: 5 %."""
    return Verdict("devicefit_held_out", what, worst, gate("devicefit_held_out"))


def icarus(icarus_time: float, sta_arrival: float, what: str) -> Verdict:
    """An Icarus edge against OpenSTA's arrival at that pin, in library time units."""
    return Verdict("icarus", what, icarus_time - sta_arrival, gate("icarus"), "library time units")


def icarus_verdicts(edges) -> list[Verdict]:
    """Every edge of lowvolt.playback.play (each stage output, after the input's rise and its
    fall) through the Icarus gate; no edge is no playback."""
    edges = list(edges)
    if not edges:
        raise ValueError("icarus_verdicts: no Icarus edges to judge")
    return [icarus(e.icarus, e.sta, f"{e.pin} {'rise' if e.rise else 'fall'}") for e in edges]


# --- the independent reference (lowvolt validate): which bound each Liberty entry type has ----

# entry type -> the spec gate its relative tolerance is
_REFERENCE_TOL = {
    **{t: "offgrid_worst" for t in TIMING_TABLES},
    "rise_power": "reference_power", "fall_power": "reference_power",
    "leakage_power": "reference_leakage", "cell_leakage_power": "reference_leakage",
    "capacitance": "reference_capacitance", "rise_capacitance": "reference_capacitance",
    "fall_capacitance": "reference_capacitance",
    # values written with 6 significant digits against what they must equal
    **{t: "reference_exact" for t in ("nom_voltage", "nom_temperature", "nom_process", "voltage_map",
                                      "operating_conditions", "input_voltage", "output_voltage",
                                      "max_transition", "max_capacitance", "default_max_transition",
                                      "area", "normalized_driver_waveform load")},
}


def reference_tolerance(entry: str) -> float:
    """The share of the reference's value an entry type may differ by (lowvolt validate)."""
    if entry not in _REFERENCE_TOL:
        raise KeyError(f"reference_tolerance: no bound for entry type {entry!r}")
    return gate(_REFERENCE_TOL[entry])


def delay_floor(slew: float) -> float:
    """A delay near zero has no relative scale: also within this much (the slew's unit)."""
    return gate("reference_delay_floor") * slew


def driver_floor(slew: float) -> float:
    """A driver waveform level's time from its 50 % point: within this much of the slew."""
    return gate("reference_driver") * slew


def power_floor(cycle: float, leakage: float, tail: float) -> float:
    """An internal energy near zero is also judged against the largest of three terms: a share
    of the arc's energy per cycle (|rise_power| + |fall_power|), a share of the leakage energy
    over the reference's window, and a multiple of what the reference's window had not settled
    (its energy_tail). Each in the energy unit."""
    return max(gate("reference_power_floor") * cycle, gate("reference_power_leak_floor") * leakage,
               gate("reference_power_tail") * tail)


def leakage_floor(vdd: float) -> float:
    """A leakage power near zero: within this current (A) times VDD, in watts."""
    return gate("reference_leakage_floor") * vdd


def within(ours: float, reference: float, tol: float, floor: float = 0.0) -> bool:
    """lowvolt validate's verdict on one value: |ours - reference| within tol of |reference| or
    within the floor; a value that is not a finite number never is."""
    if not (math.isfinite(ours) and math.isfinite(reference)):
        return False
    return abs(ours - reference) <= max(tol * abs(reference), floor)


# OpenSTA prints warnings and errors on stdout and still exits 0; Yosys writes "Warning:" and
# "ERROR:"; both are a failed read here.
_BAD_LINE = re.compile(r"^\s*(Warning|Error|ERROR)\b", re.I)


def clean_log(log: str, what: str) -> Verdict:
    """A tool's read of a file: no line starting Warning or Error. The figure is their count;
    an empty log (the tool said nothing, not even what it read) is a failed read too."""
    if log is None or not log.strip():
        return Verdict("clean_read", what + " (empty log: the tool reported nothing)", math.inf, 0.0, "lines")
    bad = [line for line in log.splitlines() if _BAD_LINE.match(line)]
    return Verdict("clean_read", what + (f" ({bad[0].strip()})" if bad else ""), float(len(bad)), 0.0,
                   "lines")
