"""What a merge may ship: each per-cell Liberty's verdict from the independent reference
(lowvolt validate), kept beside the build and keyed by the file's digest, and the choice of
what a merged library holds.

A verdict belongs to the bytes of one file (SHA-256) and to the settings it was reached with:
the off-grid points and seed, the netlist played back, the validator's code (its fingerprint,
lowvolt/figures.py) and the tolerances (lowvolt/spec.toml). A file changed after its verdict,
or validated otherwise, is validated again; a verdict file that cannot be read is no verdict.

The choice (choose): an entry type of GROUPS (internal power, leakage) that misses in more
than half of the cells is left out of every cell, named with its worst check; then every cell
that still misses a check is left out, named with its worst check. What is left is merged."""
from __future__ import annotations

import hashlib
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .check.report import used
from .files import write_atomic
from .liberty import GROUPS

PACKAGE = Path(__file__).resolve().parent
VERDICT_VERSION = 1


class VerdictError(ValueError):
    pass


@dataclass(frozen=True)
class Miss:
    """The worst failing check of one entry type in one cell (cell 'library': the file's
    header or driver waveform)."""
    cell: str
    entry: str
    arc: str
    point: str
    ours: float
    reference: float
    error: float       # ours / reference - 1
    bound: str         # the tolerance as the check states it
    used: float        # share of the bound the check uses (> 1: outside it)
    failed: int        # failing checks of this entry type in this cell
    checks: int

    def line(self) -> str:
        err = f"{self.error:+.2%}" if math.isfinite(self.error) else "no finite error"
        return (f"{self.entry} {self.arc} at {self.point}: liberty {self.ours:.6g}, reference "
                f"{self.reference:.6g}, error {err}, bound {self.bound} ({100 * self.used:.0f} % of "
                f"it used; {self.failed} of {self.checks} {self.entry} checks fail)")


@dataclass
class Verdict:
    digest: str
    settings: str
    name: str                     # the file's name when it was validated
    cells: list[str]
    checks: int
    misses: list[Miss] = field(default_factory=list)
    cpu: float = 0.0              # reference ngspice CPU of the validation that made it

    @property
    def ok(self) -> bool:
        return not self.misses


def _bound(c) -> str:
    if c.tol == 0 and c.floor == 0:
        return "exact"
    rel = f"{c.tol:.3g}" if c.tol < 1e-3 else f"{c.tol:.1%}"
    return rel + (f" or {c.floor:.4g} absolute" if c.floor else "")


def worst(checks: list) -> object:
    """The check that uses most of its bound (a non-finite one first)."""
    return max(checks, key=used)


def misses(checks: list) -> list[Miss]:
    """Per cell and entry type with a failing check, the worst one."""
    by: dict[tuple[str, str], list] = {}
    for c in checks:
        by.setdefault((c.cell, c.table), []).append(c)
    out = []
    for (cell, entry), cs in sorted(by.items()):
        bad = [c for c in cs if not c.ok]
        if not bad:
            continue
        w = worst(bad)
        out.append(Miss(cell, entry, w.arc, w.point, float(w.ours), float(w.direct), float(w.error),
                        _bound(w), used(w), len(bad), len(cs)))
    return out


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def settings(points: int, seed: int, netlist: str | None) -> str:
    """What else a verdict depends on: the validation's points, seed and netlist, the
    validator's code and the tolerances."""
    from .figures import fingerprint
    h = hashlib.sha256(json.dumps(dict(points=points, seed=seed, netlist=netlist or "",
                                       version=VERDICT_VERSION, code=fingerprint("validate")),
                                  sort_keys=True).encode())
    h.update((PACKAGE / "spec.toml").read_bytes())
    return h.hexdigest()[:16]


def _file(folder: Path, dig: str, key: str) -> Path:
    return folder / f"{dig}-{key}.json"


def load(folder: Path, dig: str, key: str) -> Verdict | None:
    path = _file(folder, dig, key)
    try:
        raw = json.loads(path.read_text())
        v = Verdict(**{**raw, "misses": [Miss(**m) for m in raw["misses"]]})
    except (OSError, ValueError, TypeError, KeyError):
        return None          # no verdict, or one that cannot be read: validate again
    return v if (v.digest, v.settings) == (dig, key) else None


def store(folder: Path, v: Verdict) -> Path:
    path = _file(folder, v.digest, v.settings)
    write_atomic(path, json.dumps(asdict(v), indent=1) + "\n")
    return path


@dataclass
class Verdicts:
    by_path: dict[Path, Verdict]
    validated: list[Path]         # files validated in this run (the others had a verdict)
    cpu: float                    # reference ngspice CPU spent in this run


def verdicts(kit, paths: list[Path], build: Path, points: int = 2, seed: int = 1,
             jobs: int | None = None, netlist: str | None = None,
             progress: bool = True) -> Verdicts:
    """Each file's verdict: from build/verdicts/ where one exists for its bytes and these
    settings, else from the reference (its runs cached under build, as lowvolt validate's)."""
    from .check.validate import validate
    from .check import libfile
    folder = Path(build) / "verdicts"
    key = settings(points, seed, netlist)
    digests = {p: digest(p) for p in paths}
    out, todo = {}, []
    for p in paths:
        v = load(folder, digests[p], key)
        if v is None:
            todo.append(p)
        else:
            out[p] = v
    # one validation per batch of files with distinct library names (a check names its
    # library, not its file): normally a single batch, so that all runs share the pool
    batches: list[list[Path]] = []
    names = {p: libfile.read(p).name for p in todo}
    for p in todo:
        b = next((b for b in batches if names[p] not in {names[q] for q in b}), None)
        if b is None:
            batches.append([p])
        else:
            b.append(p)
    cpu = 0.0
    for batch in batches:
        checks, info = validate(kit, batch, Path(build), points=points, seed=seed, jobs=jobs,
                                netlist=netlist, progress=progress, shipped=False)
        line = next(l for l in info if l.startswith("reference ngspice CPU"))
        spent = float(line.split("CPU ")[1].split(" s")[0])
        cpu += spent
        for p in batch:
            mine = [c for c in checks if c.lib == names[p]]
            now = digest(p)
            if now != digests[p]:
                raise VerdictError(f"{p} changed while it was validated: run again")
            cells = sorted({c.cell for c in mine if c.cell != "library"})
            v = Verdict(now, key, p.name, cells, len(mine), misses(mine), spent / len(batch))
            store(folder, v)
            out[p] = v
    return Verdicts({p: out[p] for p in paths}, todo, cpu)


@dataclass
class Choice:
    keep: list[str]                               # cells merged
    left_out: dict[str, list[Miss]]               # cell -> its misses (worst first)
    dropped: dict[str, list[Miss]]                # GROUPS name -> its misses over the cells
    cells: list[str]                              # every cell offered

    def keys(self, corner: str, flavour: str) -> list[str]:
        """The left-out models as the unmet list names them: corner:flavour:cell for a cell
        (its base name, e.g. FAx1), corner:flavour:entry for an entry type."""
        return sorted([f"{corner}:{flavour}:{c.split('_ASAP7')[0]}" for c in self.left_out] +
                      [f"{corner}:{flavour}:{g}" for g in self.dropped])


def _group_of(entry: str) -> str | None:
    return next((g for g, entries in GROUPS.items() if entry in entries), None)


def choose(by_file: dict[Path, Verdict]) -> Choice:
    """Which cells a merge writes. A check of the file's library (cell 'library': header,
    limits, driver waveform) counts against every cell of that file."""
    per_cell: dict[str, list[Miss]] = {}
    for v in by_file.values():
        lib_misses = [m for m in v.misses if m.cell == "library"]
        for cell in v.cells:
            per_cell[cell] = [m for m in v.misses if m.cell == cell] + lib_misses
    cells = sorted(per_cell)
    dropped = {}
    for g in GROUPS:
        failing = [c for c in cells if any(_group_of(m.entry) == g for m in per_cell[c])]
        # more than half of the cells: an entry type that misses in most cells goes, not them
        if 2 * len(failing) > len(cells):
            dropped[g] = sorted((m for c in failing for m in per_cell[c] if _group_of(m.entry) == g),
                                key=lambda m: -m.used)
    left_out = {}
    for c in cells:
        rest = sorted((m for m in per_cell[c] if _group_of(m.entry) not in dropped), key=lambda m: -m.used)
        if rest:
            left_out[c] = rest
    return Choice([c for c in cells if c not in left_out], left_out, dropped, cells)


def notes(choice: Choice, command: str) -> list[str]:
    """The merged library's header comment: what was left out and why, one line each."""
    out = [f"Merged {len(choice.keep)} of {len(choice.cells)} cells, each validated against the "
           f"independent reference ({command})."]
    if not choice.left_out and not choice.dropped:
        return out + ["Nothing left out."]
    for g, ms in choice.dropped.items():
        cells = sorted({m.cell for m in ms})
        out.append(f"Left out of every cell: {g} (misses in {len(cells)} of {len(choice.cells)} "
                   f"cells); worst {ms[0].cell} {ms[0].line()}")
    for c, ms in choice.left_out.items():
        out.append(f"Left out: {c}; worst {ms[0].line()}")
    return out


def report(choice: Choice, library: str, corner: str, flavour: str, command: str,
           by_file: dict[Path, Verdict]) -> str:
    """The build report beside the merged library (<library>.left_out.md)."""
    lines = [f"# {library}: what the merge left out", "",
             f"Made by `{command}`. Every per-cell file was validated against the independent "
             f"reference (its verdict keyed by the file's SHA-256); an entry type of the "
             f"internal_power or leakage_power groups that misses in more than half of the cells "
             f"is left out of every cell, and every cell that still misses a check is left out.",
             "", f"Merged {len(choice.keep)} of {len(choice.cells)} cells: "
             + (", ".join(choice.keep) or "none") + ".", ""]
    lines += ["| left out | worst entry | arc | point | liberty | reference | error | bound | bound used (%) | also failing |",
              "|---|---|---|---|---:|---:|---:|---|---:|---|"]
    rows = [(f"{corner}:{flavour}:{g}", ms) for g, ms in choice.dropped.items()] + \
        [(f"{corner}:{flavour}:{c.split('_ASAP7')[0]}", ms) for c, ms in choice.left_out.items()]
    for key, ms in rows:
        w = ms[0]
        err = f"{w.error:+.2%}" if math.isfinite(w.error) else "inf"
        also = sorted({m.entry for m in ms[1:]} - {w.entry})
        lines.append(f"| {key} | {w.entry} | {w.cell} {w.arc} | {w.point} | {w.ours:.6g} | "
                     f"{w.reference:.6g} | {err} | {w.bound} | "
                     f"{100 * w.used:.0f} | {', '.join(also) or '-'} |")
    if not rows:
        lines.append("| nothing | | | | | | | | | |")
    lines += ["", "Verdicts (file, SHA-256, checks, failing entry types):", ""]
    for p, v in sorted(by_file.items(), key=lambda kv: kv[1].name):
        lines.append(f"- {v.name} {v.digest[:16]}: {v.checks} checks, "
                     + (", ".join(sorted({m.entry for m in v.misses})) or "passed"))
    return "\n".join(lines) + "\n"


LEFT_OUT_ROW = "| left out |"


def read_left_out(text: str) -> list[str]:
    """The keys of a build report's left-out rows (corner:flavour:cell or :entry)."""
    rows = text.split(LEFT_OUT_ROW, 1)[1].split("\n\n", 1)[0].splitlines()[2:]
    keys = [r.split("|")[1].strip() for r in rows if r.startswith("|")]
    return [k for k in keys if k != "nothing"]
