"""Sign-off of a routed block (the spine, flow.py): OpenSTA on the flow's final netlist with our
Liberty and the flow's SPEF (tcl/signoff.tcl writes one report per question), and KLayout's DRC
counted by rule against a baseline run. Each judge reads a report's text and returns a Check;
a report that is missing, lacks its section or does not parse is a failed check, never a pass."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import tools


class SignoffError(ValueError):
    """A report that cannot be judged: missing, without its section, or garbled."""


@dataclass
class Check:
    name: str            # warnings, setup, hold, max_slew, max_capacitance, max_fanout, annotation, grid, drc
    ok: bool
    detail: str
    items: list = field(default_factory=list)   # what failed (pins, paths, rules)

    def line(self) -> str:
        return f"{'ok  ' if self.ok else 'FAIL'} {self.name}: {self.detail}"


def failed_read(name: str, e: Exception) -> Check:
    return Check(name, False, f"cannot be judged: {e}")


# --- OpenSTA's log ---------------------------------------------------------------------------

_WARNING = re.compile(r"^Warning", re.M)


def judge_warnings(log: str, what: str) -> Check:
    """OpenSTA prints warnings on stdout and exits 0: any line starting Warning fails; an empty
    log (the tool said nothing at all) cannot be judged."""
    if not log or not log.strip():
        return Check("warnings", False, f"{what}: empty log")
    bad = [l for l in log.splitlines() if _WARNING.match(l)]
    return Check("warnings", not bad, f"{what}: {len(bad)} Warning line(s)" +
                 (f", first: {bad[0]}" if bad else ""), bad)


# --- paths ----------------------------------------------------------------------------------

@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    arrival: float
    required: float
    slack: float          # as printed
    text: str             # the path's block of the report

    def margin(self, kind: str) -> float:
        """Slack recomputed from the arrival and required times."""
        return self.required - self.arrival if kind == "max" else self.arrival - self.required


_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
_ARR = re.compile(rf"^\s*{_NUM}\s+data arrival time\s*$", re.M)
_REQ = re.compile(rf"^\s*{_NUM}\s+data required time\s*$", re.M)
_SLACK = re.compile(rf"^\s*{_NUM}\s+slack \((MET|VIOLATED)\)\s*$", re.M)
_START = re.compile(r"^Startpoint: (\S+)", re.M)
_END = re.compile(r"^Endpoint: (\S+)", re.M)
# OpenSTA rounds each printed time to -digits 4, and holds times in single precision (a 24-bit
# mantissa): at 150 mV, where times reach 1e6 ps, a printed slack differs from its printed
# required minus arrival time by up to a few ulps of the largest of them (0.125 ps at 1.3e6 ps).
ROUNDING = 2e-4
ULPS = 4 * 2.0 ** -23


def tolerance(*values: float) -> float:
    """How far a printed difference may stray from the difference of printed values."""
    return ROUNDING + ULPS * max(abs(v) for v in values)


def parse_paths(text: str, what: str) -> list[TimedPath]:
    """Every path of a `report_checks -format full` report. A path without its arrival,
    required or slack line, or whose printed slack is not its required minus arrival time, is
    garbled: the whole report is refused."""
    blocks = re.split(r"(?=^Startpoint: )", text, flags=re.M)
    paths = []
    for b in blocks:
        if not b.startswith("Startpoint: "):
            if b.strip() and not re.fullmatch(r"\s*(No paths found\.)?\s*", b):
                raise SignoffError(f"{what}: text outside any path: {b.strip()[:80]!r}")
            continue
        start, end = _START.search(b), _END.search(b)
        arr, req, sl = _ARR.findall(b), _REQ.findall(b), _SLACK.findall(b)
        if not end:
            raise SignoffError(f"{what}: path from {start.group(1)} has no Endpoint line")
        name = f"{start.group(1)} -> {end.group(1)}"
        if not arr or not req:
            raise SignoffError(f"{what}: path {name} has no data arrival or required time")
        if len(sl) != 1:
            raise SignoffError(f"{what}: path {name} has {len(sl)} slack lines, not one")
        # the summary repeats both times, the one it subtracts negated; each must say the same
        if len({abs(float(x)) for x in arr}) != 1 or len({abs(float(x)) for x in req}) != 1:
            raise SignoffError(f"{what}: path {name} states its arrival or required time twice, differently")
        paths.append(TimedPath(start.group(1), end.group(1), float(arr[0]), float(req[0]),
                               float(sl[0][0]), b))
        if (sl[0][1] == "MET") != (float(sl[0][0]) >= 0):
            raise SignoffError(f"{what}: path {name} slack {sl[0][0]} marked {sl[0][1]}")
    if not paths:
        raise SignoffError(f"{what}: no timed path in the report")
    return paths


def judge_paths(text: str, kind: str, bound: float, what: str) -> tuple[Check, list[TimedPath]]:
    """Every path's slack (recomputed from its times, and as printed) at least `bound`."""
    name = "setup" if kind == "max" else "hold"
    try:
        paths = parse_paths(text, what)
        for p in paths:
            if abs(p.margin(kind) - p.slack) > tolerance(p.arrival, p.required):
                raise SignoffError(f"{what}: path {p.startpoint} -> {p.endpoint}: printed slack "
                                   f"{p.slack} is not its required minus arrival time ({p.margin(kind):.4f})")
    except SignoffError as e:
        return failed_read(name, e), []
    bad = [p for p in paths if min(p.slack, p.margin(kind)) < bound]
    worst = min(paths, key=lambda p: p.slack)
    return Check(name, not bad, f"{len(paths)} path(s), worst slack {worst.slack:g} "
                 f"({worst.startpoint} -> {worst.endpoint}), bound {bound:g}; {len(bad)} below",
                 [f"{p.startpoint} -> {p.endpoint}: slack {p.slack:g}" for p in bad]), paths


_WORST = re.compile(rf"^worst slack (max|min) {_NUM}\s*$", re.M)


def worst_slacks(text: str, what: str) -> dict[str, float]:
    got = {k: float(v) for k, v in _WORST.findall(text)}
    missing = [k for k in ("max", "min") if k not in got]
    if missing:
        raise SignoffError(f"{what}: no 'worst slack {' / '.join(missing)}' line")
    return got


def judge_worst(text: str, setup: list[TimedPath], hold: list[TimedPath], what: str) -> Check:
    """report_worst_slack against the paths: each worst equals the least path slack (a report
    that lost its slack line, or disagrees with the paths, cannot be judged)."""
    try:
        w = worst_slacks(text, what)
        for kind, paths in (("max", setup), ("min", hold)):
            if not paths:
                raise SignoffError(f"{what}: no {kind} paths to hold the worst slack against")
            least = min(p.slack for p in paths)
            if abs(least - w[kind]) > tolerance(least):
                raise SignoffError(f"{what}: worst slack {kind} {w[kind]} but the least path slack is {least}")
    except SignoffError as e:
        return failed_read("worst_slack", e)
    return Check("worst_slack", True, f"setup {w['max']:g}, hold {w['min']:g} (as the paths)")


# --- design-rule limits -----------------------------------------------------------------------

_LIMIT_HEADS = {"max slew": "max_slew", "max capacitance": "max_capacitance", "max fanout": "max_fanout"}


@dataclass
class LimitCheck:
    kind: str
    pin: str
    limit: float
    value: float
    slack: float


def parse_limits(text: str, what: str) -> dict[str, LimitCheck]:
    """`report_check_types -verbose`: per kind the worst pin with its limit, value and slack."""
    out = {}
    parts = re.split(r"^(max slew|max capacitance|max fanout)\s*$", text, flags=re.M)
    if parts[0].strip():
        raise SignoffError(f"{what}: text before the first section: {parts[0].strip()[:80]!r}")
    for head, body in zip(parts[1::2], parts[2::2]):
        kind = _LIMIT_HEADS[head]
        pin = re.search(r"^Pin (\S+)", body, re.M)
        lim = re.search(rf"^{head}[ \t]+{_NUM}[ \t]*$", body, re.M)
        val = re.search(rf"^(?:slew|capacitance|fanout)[ \t]+{_NUM}[ \t]*$", body, re.M)
        sl = re.search(rf"^Slack[ \t]+{_NUM} \((MET|VIOLATED)\)[ \t]*$", body, re.M)
        if not (pin and lim and val and sl):
            raise SignoffError(f"{what}: section {head!r} lacks its pin, limit, value or slack line")
        c = LimitCheck(kind, pin.group(1), float(lim.group(1)), float(val.group(1)), float(sl.group(1)))
        if abs((c.limit - c.value) - c.slack) > tolerance(c.limit, c.value) or \
                (sl.group(2) == "MET") != (c.slack >= 0):
            raise SignoffError(f"{what}: {head} at {c.pin}: slack {c.slack} is not limit {c.limit} "
                               f"minus value {c.value}, or marked {sl.group(2)}")
        out[kind] = c
    return out


def judge_limits(verbose: str, violators: str, what: str) -> list[Check]:
    """max_transition and max_capacitance of our Liberty: the worst pin of each within its
    limit, and no violator listed. Our Liberty sets no max_fanout: that check has no limit and
    is reported as such (not a pass)."""
    try:
        got = parse_limits(verbose, what)
    except SignoffError as e:
        return [failed_read(k, e) for k in ("max_slew", "max_capacitance", "max_fanout")]
    listed = violators.strip()
    out = []
    for kind in ("max_slew", "max_capacitance"):
        if kind not in got:
            out.append(Check(kind, False, f"{what}: no {kind.replace('_', ' ')} section (no limit read?)"))
            continue
        c = got[kind]
        viol = kind.replace("_", " ") in listed and "VIOLATED" in listed
        ok = c.slack >= 0 and c.value <= c.limit and not viol
        out.append(Check(kind, ok, f"worst {c.pin}: {c.value:g} against {c.limit:g} (slack {c.slack:g})"
                         + ("; violators listed" if viol else ""), [] if ok else [c.pin]))
    if "max_fanout" in got:
        c = got["max_fanout"]
        out.append(Check("max_fanout", c.slack >= 0, f"worst {c.pin}: {c.value:g} against {c.limit:g}"))
    else:
        out.append(Check("max_fanout", False, "no max_fanout limit: our Liberty states none, so "
                         "OpenSTA checks nothing (unmet.toml signoff-fanout-no-limit)"))
    return out


# --- parasitics -------------------------------------------------------------------------------

@dataclass
class PinRecord:
    kind: str        # "slew" (an input pin) or "load" (an output pin)
    pin: str
    cell: str
    values: tuple[float, ...]   # slew: rise, fall; load: total capacitance
    net: str = ""
    loads: int = 0


def parse_pins(text: str, what: str) -> list[PinRecord]:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        try:
            if f and f[0] == "slew" and len(f) == 5:
                out.append(PinRecord("slew", f[1], f[2], (float(f[3]), float(f[4]))))
                continue
            if f and f[0] == "load" and len(f) == 6:
                # report_net prints a range "min-max" when rise and fall differ
                caps = tuple(float(x) for x in re.split(r"(?<=\d)-", f[4]))
                out.append(PinRecord("load", f[1], f[2], caps, f[3], int(f[5])))
                continue
        except ValueError:
            pass
        raise SignoffError(f"{what}: line {n} not understood: {line!r}")
    if not out:
        raise SignoffError(f"{what}: no pin listed")
    return out


def judge_annotation(text: str, pins: list[PinRecord], what: str) -> Check:
    """Every driver of a net with a load is annotated by the SPEF (OpenSTA would time an
    unannotated net with its pin capacitance alone, without a word). A driver whose net has no
    load (an unused output) has no wire to extract."""
    m = re.search(r"^Found (\d+) unannotated drivers\.\s*$", text, re.M)
    p = re.search(r"^Found (\d+) partially unannotated drivers\.\s*$", text, re.M)
    if not m or not p:
        return failed_read("annotation", SignoffError(f"{what}: no 'Found N (partially) unannotated drivers' line"))
    listed = re.findall(r"^ (\S+)\s*$", text[m.end():p.start()], re.M)
    if len(listed) != int(m.group(1)):
        return failed_read("annotation", SignoffError(
            f"{what}: says {m.group(1)} unannotated drivers, lists {len(listed)}"))
    dangling = {r.pin for r in pins if r.kind == "load" and r.loads == 0}
    bad = [d for d in listed if d not in dangling]
    ok = not bad and int(p.group(1)) == 0
    return Check("annotation", ok, f"{len(listed)} driver(s) unannotated, {len(listed) - len(bad)} of "
                 f"them on nets without a load; {p.group(1)} partially", bad)


# --- our grids ----------------------------------------------------------------------------------

@dataclass
class OffGrid:
    pin: str
    cell: str
    what: str        # "slew" or "load"
    value: float
    low: float
    high: float


def off_grid(pins: list[PinRecord], cells: dict) -> list[OffGrid]:
    """Pins whose slew (inputs) or load (outputs) lies outside the cell's own index_1 / index_2
    in our Liberty: OpenSTA extrapolates there silently."""
    out = []
    for r in pins:
        c = cells.get(r.cell)
        if c is None:
            raise SignoffError(f"pin {r.pin}: cell {r.cell} is not in our library")
        axis = c.index_1 if r.kind == "slew" else c.index_2
        lo, hi = float(axis[0]), float(axis[-1])
        for v in r.values:
            if v < lo or v > hi:
                out.append(OffGrid(r.pin, r.cell, r.kind, v, lo, hi))
    return out


def judge_grid(pins: list[PinRecord], cells: dict) -> Check:
    miss = off_grid(pins, cells)
    below = sum(1 for m in miss if m.value < m.low)
    bad = {(m.pin, m.what) for m in miss}
    kinds = {k: (sum(1 for p, w in bad if w == k), sum(1 for r in pins if r.kind == k)) for k in ("slew", "load")}
    return Check("grid", not miss, f"{kinds['load'][0]} of {kinds['load'][1]} output loads and "
                 f"{kinds['slew'][0]} of {kinds['slew'][1]} input slews outside our grids "
                 f"({len(miss)} rise/fall values: {below} below the grid, {len(miss) - below} above)",
                 [f"{m.pin} ({m.cell}) {m.what} {m.value:g} outside [{m.low:g}, {m.high:g}]" for m in miss])


# --- DRC ----------------------------------------------------------------------------------------

UNNAMED = "(unnamed)"


def drc_counts(lyrdb: Path) -> Counter:
    """Markers of a KLayout report database, counted by rule (category)."""
    try:
        root = ET.parse(lyrdb).getroot()
    except (ET.ParseError, OSError) as e:
        raise SignoffError(f"{lyrdb}: not a KLayout report database: {e}") from e
    if root.tag != "report-database" or root.find("items") is None:
        raise SignoffError(f"{lyrdb}: no <items> in a <report-database>")
    counts = Counter()
    for item in root.find("items").findall("item"):
        cat = item.findtext("category")
        if cat is None:
            raise SignoffError(f"{lyrdb}: an item without a category")
        counts[cat.strip().strip("'\"") or UNNAMED] += 1
    return counts


def judge_drc(ours: Counter, baseline: Counter) -> Check:
    """A rule above its count in the baseline run (the same block on the shipped libraries) fails."""
    above = sorted(r for r in ours if ours[r] > baseline.get(r, 0))
    text = ", ".join(f"{r} {ours[r]}" for r in sorted(ours)) or "none"
    return Check("drc", not above, f"{sum(ours.values())} marker(s): {text}; baseline "
                 f"{sum(baseline.values())}", [f"{r}: {ours[r]} > baseline {baseline.get(r, 0)}" for r in above])


# --- the whole sign-off -------------------------------------------------------------------------

@dataclass
class Signoff:
    checks: list[Check]
    setup_paths: list[TimedPath]
    hold_paths: list[TimedPath]
    pins: list[PinRecord]
    log: str

    @property
    def ok(self) -> bool:
        return all(c.ok for c in self.checks)

    def check(self, name: str) -> Check:
        for c in self.checks:
            if c.name == name:
                return c
        raise KeyError(name)


def _read(path: Path, what: str) -> str:
    if not path.is_file():
        raise SignoffError(f"{what}: no report {path}")
    return path.read_text()


def judge_reports(out: Path, log: str, cells: dict, setup_bound: float, hold_bound: float) -> Signoff:
    """Every check from the reports under `out` (tcl/signoff.tcl's) and OpenSTA's log."""
    checks = [judge_warnings(log, "sign-off OpenSTA")]
    texts = {}
    for name in ("setup", "hold", "worst", "limits", "violators", "annotation", "pins"):
        try:
            texts[name] = _read(out / f"{name}{'.txt' if name == 'pins' else '.rpt'}", name)
        except SignoffError as e:
            texts[name] = None
            checks.append(failed_read(name, e))
    setup = hold = []
    if texts["setup"] is not None:
        c, setup = judge_paths(texts["setup"], "max", setup_bound, "setup.rpt")
        checks.append(c)
    if texts["hold"] is not None:
        c, hold = judge_paths(texts["hold"], "min", hold_bound, "hold.rpt")
        checks.append(c)
    if texts["worst"] is not None:
        checks.append(judge_worst(texts["worst"], setup, hold, "worst.rpt"))
    if texts["limits"] is not None and texts["violators"] is not None:
        checks.extend(judge_limits(texts["limits"], texts["violators"], "limits.rpt"))
    pins = []
    if texts["pins"] is not None:
        try:
            pins = parse_pins(texts["pins"], "pins.txt")
            checks.append(judge_grid(pins, cells))
        except SignoffError as e:
            checks.append(failed_read("grid", e))
    if texts["annotation"] is not None:
        checks.append(judge_annotation(texts["annotation"], pins, "annotation.rpt") if pins else
                      failed_read("annotation", SignoffError("no pin list to tell unused outputs")))
    return Signoff(checks, setup, hold, pins, log)


def run_sta(liberty: list[Path], verilog: Path, top: str, sdc: Path, spef: Path, out: Path) -> str:
    """tcl/signoff.tcl; its warnings are kept in the log for judge_warnings, not raised here."""
    out.mkdir(parents=True, exist_ok=True)
    for name in ("setup.rpt", "hold.rpt", "worst.rpt", "limits.rpt", "violators.rpt",
                 "annotation.rpt", "pins.txt", "design.sdf"):
        (out / name).unlink(missing_ok=True)
    log = tools.sta("signoff.tcl", dict(LV_LIBERTY=" ".join(map(str, liberty)), LV_VERILOG=str(verilog),
                                        LV_TOP=top, LV_SDC=str(sdc), LV_SPEF=str(spef), LV_OUT=str(out)),
                    allow_warnings=True)
    (out / "sta.log").write_text(log)
    return log


