"""Every gate the project holds its figures to, as the one function CI calls for it. A gate takes
the measured figure (an error, a count, a tool's log) and returns a Verdict; the bound comes
from spec.toml. tests/test_gates.py puts each just past its limit, on each side and of each
kind, and just inside."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Iterable

import numpy as np

from .spec import gate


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


def shipped_median(errors: Iterable[float], netlist_kind: str, what: str) -> Verdict:
    """Median |error| against the shipped tables, one flavour at one kit corner: 10 % on the
    extracted netlists, 25 % on the plain ones (which run fast without wiring parasitics)."""
    if netlist_kind not in ("pex", "cdl"):
        raise ValueError(f"shipped_median: netlist kind {netlist_kind!r} is neither pex nor cdl")
    errs = np.abs(np.asarray(list(errors), dtype=float))
    if errs.size == 0:
        raise ValueError(f"shipped_median: no values to judge for {what}")
    name = f"shipped_median_{netlist_kind}"
    return Verdict(name, what, float(np.median(errs)), gate(name))


def off_grid(ours: float, direct: float, what: str) -> Verdict:
    """A table value (interpolated as OpenSTA does) against a direct ngspice run: 5 %."""
    return Verdict("offgrid_worst", what, relative_error(ours, direct), gate("offgrid_worst"))


def path(sta: float, spice: float, what: str) -> Verdict:
    """The four-cell path delay, OpenSTA on our Liberty against ngspice: 10 %."""
    return Verdict("path", what, relative_error(sta, spice), gate("path"))


def held_out(worst: float, what: str) -> Verdict:
    """The device fit's worst relative error on bias points it never saw: 5 %."""
    return Verdict("devicefit_held_out", what, worst, gate("devicefit_held_out"))


def icarus(icarus_time: float, sta_arrival: float, what: str) -> Verdict:
    """An Icarus edge against OpenSTA's arrival at that pin, in library time units."""
    return Verdict("icarus", what, icarus_time - sta_arrival, gate("icarus"), "library time units")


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


def fault_caught(failed: Iterable[tuple[str, str, float, float]], arcs: set[str], tables: set[str],
                 allowed_tables: set[str], what: str) -> Verdict:
    """A planted fault is caught when at least one check on each of its tables fails by value
    on one of its arcs, and nothing fails on a table it is not about. failed: (arc, table,
    error, tolerance) of every failing check. The figure is the count of tables the fault
    should fail and did not, plus failures elsewhere."""
    failed = list(failed)
    missed = [t for t in tables
              if not any(tb == t and arc in arcs and abs(e) > tol for arc, tb, e, tol in failed)]
    stray = [(arc, tb) for arc, tb, _, _ in failed
             if tb not in tables | allowed_tables or (tb in tables and arc not in arcs)]
    detail = (f"; not caught on {', '.join(missed)}" if missed else "") + \
        (f"; also failed {stray[0][0]} {stray[0][1]}" if stray else "")
    return Verdict("fault_caught", what + detail, float(len(missed) + len(stray)), 0.0, "misses")
