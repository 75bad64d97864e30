"""The figures of the committed reports, keyed, with the bound each is held to, and the code
that measured them.

A key names one figure: `<report>:<part>:<part>...`, e.g. `corners.md:SS_150mV_100C:R:cell_fall`
(the worst off-grid error of that table at that corner and flavour). Every report's generator
stamps it with the fingerprint of the code it depends on (`stamp`); a report whose stamp is
missing or differs from the code now was measured by other code and is stale
(`<report>:stale`). tests/test_unmet.py holds the unmet list against these: a figure missing
or outside its bound needs an entry, an entry whose figures are all met is stale."""
from __future__ import annotations

import ast
import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from .spec import gate

PACKAGE = Path(__file__).resolve().parent
REPORTS = PACKAGE.parent / "reports"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FLAVOURS = ("R", "L", "SL")

# The code each report's figures depend on, by stage. Module paths are relative to the
# package; templates and Tcl by their file names. A change to any of their definitions (not
# their comments or docstrings) changes the fingerprint, and the report is stale until re-run.
SOURCES = {
    "characterise": ("kit.py", "netlist.py", "logic.py", "arcs.py", "pwl.py", "decks.py",
                     "simulate.py", "measure.py", "power.py", "driver.py", "grid.py",
                     "characterize.py", "liberty.py", "reference.py", "corners.py",
                     "templates/arc_tran.sp.j2", "templates/logic_dc.sp.j2",
                     "templates/driver_chain.sp.j2", "templates/library.lib.j2"),
    "validate": ("check/validate.py", "check/libfile.py", "check/boolexpr.py", "check/direct/runs.py",
                 "check/direct/stimulus.py", "check/direct/subckt.py", "check/direct/templates/dc.sp.j2",
                 "check/direct/templates/edge.sp.j2", "check/direct/templates/chain.sp.j2",
                 "check/report.py", "accuracy.py"),
    "compare": ("compare.py",),
    "path": ("path.py", "sdf.py", "playback.py", "tools.py", "tcl/path.tcl", "tcl/write_sdf.tcl",
             "templates/path_tran.sp.j2", "templates/path_netlist.v.j2", "templates/path.sdc.j2"),
    "fit": ("devsweep.py", "devicefit.py", "fitrun.py", "templates/device_dc.sp.j2"),
    "scaling": ("stack.py", "stages.py", "ramp.py", "scaling.py", "scalecompare.py",
                "scalereport.py", "invcheck.py", "templates/inverter_step.sp.j2"),
}
DEPENDS = {
    "corners.md": ("characterise", "validate"),
    "paths.md": ("characterise", "path"),
    "nominal_vs_shipped.md": ("characterise", "compare"),
    "devicefit.md": ("fit",),
    "scaling.md": ("characterise", "fit", "scaling"),
    "validate.md": ("characterise", "validate"),
}


def _definitions(path: Path) -> str:
    """A module's code without comments, docstrings or layout: its AST, docstrings removed."""
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            body = node.body
            if body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant) \
                    and isinstance(body[0].value.value, str):
                node.body = body[1:] or [ast.Pass()]
    return ast.dump(tree, annotate_fields=False)


_COMMENT = {".j2": re.compile(r"^\s*(\*|\{#|//|#).*$", re.M), ".tcl": re.compile(r"^\s*#.*$", re.M)}


def _text(path: Path) -> str:
    pat = _COMMENT.get(path.suffix)
    text = pat.sub("", path.read_text()) if pat else path.read_text()
    return "\n".join(line.rstrip() for line in text.splitlines() if line.strip())


def fingerprint(stage: str) -> str:
    h = hashlib.sha256()
    for rel in SOURCES[stage]:
        path = PACKAGE / rel
        h.update(rel.encode())
        h.update((_definitions(path) if path.suffix == ".py" else _text(path)).encode())
    return h.hexdigest()[:12]


def stamp(report: str) -> str:
    """The line a report's generator writes into it: which code measured it."""
    return "<!-- lowvolt measured-by: " + " ".join(
        f"{s}={fingerprint(s)}" for s in DEPENDS[report]) + " -->"


_STAMP = re.compile(r"<!-- lowvolt measured-by: (.*?) -->")


def stale(report: str, text: str) -> str | None:
    """Why the report was not measured by the code now (None if it was)."""
    m = _STAMP.search(text)
    if not m:
        return "no measured-by stamp: measured before stamps existed"
    had = dict(p.split("=", 1) for p in m.group(1).split())
    changed = [s for s in DEPENDS[report] if had.get(s) != fingerprint(s)]
    return f"code changed since: {', '.join(changed)}" if changed else None


@dataclass(frozen=True)
class Figure:
    key: str
    value: float | None     # a share (0.05 = 5 %); None: the report has the row but no figure
    bound: float | None     # None: reported, not gated

    @property
    def met(self) -> bool:
        return self.bound is None or (self.value is not None and abs(self.value) <= self.bound)


def _rows(text: str, header: str) -> list[list[str]]:
    """The rows of the markdown table whose header line starts with `header`."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.startswith(header):
            out = []
            for row in lines[k + 2:]:
                if not row.startswith("|"):
                    break
                out.append([c.strip() for c in row.strip().strip("|").split("|")])
            return out
    return []


def _pct(cell: str) -> float | None:
    cell = re.sub(r"\*\*[^*]*\*\*", "", cell).strip()
    try:
        return float(cell) / 100.0
    except ValueError:
        return None


def read(report: str, text: str) -> dict[str, Figure]:
    """Every gated figure of one committed report, by key."""
    out: dict[str, Figure] = {}

    def add(key, value, bound):
        # a key appearing twice keeps its worst figure
        old = out.get(key)
        if old is None or (value is not None and (old.value is None or abs(value) > abs(old.value))):
            out[key] = Figure(key, value, bound)

    if report == "corners.md":
        for r in _rows(text, "| corner | flavour | table |"):
            add(f"{report}:{r[0]}:{r[1]}:{r[2]}", _pct(r[5]), gate("offgrid_worst"))
    elif report == "paths.md":
        for r in _rows(text, "| corner | flavour | netlist |"):
            add(f"{report}:{r[0]}:{r[1]}:{r[4]}", _pct(r[7]), gate("path"))
    elif report == "nominal_vs_shipped.md":
        for r in _rows(text, "| label | corner | flavour | n |"):
            add(f"{report}:{r[0]}:{r[1]}:{r[2]}", _pct(r[4]), gate(f"shipped_median_{r[0]}"))
    elif report == "devicefit.md":
        for r in _rows(text, "| corner | F | dev | VT0"):
            add(f"{report}:{r[0]}:{r[1]}:{r[2]}", _pct(r[13]), gate("devicefit_held_out"))
    elif report == "scaling.md":
        for r in _rows(text, "| process | supply (V) | flavour |"):
            supply = f"{float(r[1]):g}"
            # the goal holds at 350 and 150 mV; 500 mV is reported
            bound = gate("scaling_median") if float(r[1]) in (0.35, 0.15) else None
            add(f"{report}:{r[0]}:{supply}:{r[2]}", _pct(r[4]), bound)
    elif report == "validate.md":
        # the share of its own bound the worst check of each entry type uses: above 1 it fails
        for r in _rows(text, "| corner | flavour | entry |"):
            add(f"{report}:{r[0]}:{r[1]}:{r[2]}", _pct(r[8]), 1.0)
    else:
        raise KeyError(f"no figures known for report {report}")
    return out


def expected(report: str, corners, kit_corner_names) -> list[str]:
    """The keys a complete report holds: every corner (or kit corner) x flavour (x table)."""
    if report == "corners.md":
        return [f"{report}:{c}:{f}:{t}" for c in corners for f in FLAVOURS for t in TABLES]
    if report == "paths.md":
        return [f"{report}:{c}:{f}:{e}" for c in corners for f in FLAVOURS for e in ("rise", "fall")]
    if report == "nominal_vs_shipped.md":
        return [f"{report}:pex:{c}:{f}" for c in kit_corner_names for f in FLAVOURS]
    if report == "devicefit.md":
        return [f"{report}:{c}:{f}:{d}" for c in corners for f in FLAVOURS for d in ("n", "p")]
    if report == "validate.md":
        return []          # the libraries it was run on; what it holds is judged
    if report == "scaling.md":
        low = [c for c in corners if c not in kit_corner_names]
        return sorted({f"{report}:{c.split('_')[0]}:{int(c.split('_')[1][:-2]) / 1000:g}:{f}"
                       for c in low for f in FLAVOURS})
    raise KeyError(f"no figures known for report {report}")
