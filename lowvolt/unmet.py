"""The unmet list (unmet.toml at the repository root): every figure not yet met and every part
of the brief not yet built, each with its bound, the measured value and the command that
measured it, the measured cause, and the tests it excuses. It is empty only when everything is
built and met; no release is cut while it holds a row. `lowvolt unmet` and `make unmet` print
it; CI prints it after the test summary."""
from __future__ import annotations

import fnmatch
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

UNMET_FILE = Path(__file__).resolve().parents[1] / "unmet.toml"
FIELDS = ("id", "issue", "what", "bound", "measured", "command", "cause")


class UnmetError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    id: str
    issue: int
    what: str
    bound: str
    measured: str          # the measured value, or "not built"
    command: str           # what measured it ("-" for a part not built)
    cause: str             # the measured cause, or why it is not built
    tests: tuple[str, ...] = ()      # pytest node ids it excuses (marked @pytest.mark.unmet(id))
    covers: tuple[str, ...] = ()     # report figure keys it stands for (figures.py), globs allowed
    # models a merge of the CI sample leaves out (lowvolt/verdict.py keys: corner:flavour:cell
    # or corner:flavour:entry group), each one's worst check in `measured`
    left_out: tuple[str, ...] = ()

    @property
    def built(self) -> bool:
        return self.measured.strip().lower() != "not built"

    def covers_key(self, key: str) -> bool:
        return any(fnmatch.fnmatchcase(key, pat) for pat in self.covers)


@dataclass
class UnmetList:
    path: Path
    entries: list[Entry] = field(default_factory=list)

    def __len__(self) -> int:
        return len(self.entries)

    def get(self, entry_id: str) -> Entry:
        for e in self.entries:
            if e.id == entry_id:
                return e
        raise UnmetError(f"{self.path}: no entry {entry_id!r}")

    def ids(self) -> set[str]:
        return {e.id for e in self.entries}

    def covering(self, key: str) -> list[Entry]:
        return [e for e in self.entries if e.covers_key(key)]


def load(path: Path = UNMET_FILE) -> UnmetList:
    """Read and check the list: every field present and of its type, ids unique."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError as e:
        raise UnmetError(f"unmet list {path} not found") from e
    except tomllib.TOMLDecodeError as e:
        raise UnmetError(f"unmet list {path}: {e}") from e
    unknown = set(data) - {"entry"}
    if unknown:
        raise UnmetError(f"{path}: unknown top-level key(s) {', '.join(sorted(unknown))}")
    out = UnmetList(Path(path))
    seen = set()
    for k, raw in enumerate(data.get("entry", [])):
        where = f"{path}: entry {k + 1}" + (f" ({raw['id']})" if "id" in raw else "")
        missing = [f for f in FIELDS if f not in raw or raw[f] in ("", None)]
        if missing:
            raise UnmetError(f"{where}: missing {', '.join(missing)}")
        extra = set(raw) - set(FIELDS) - {"tests", "covers", "left_out"}
        if extra:
            raise UnmetError(f"{where}: unknown field(s) {', '.join(sorted(extra))}")
        if not isinstance(raw["issue"], int):
            raise UnmetError(f"{where}: issue must be an issue number")
        for name in ("tests", "covers", "left_out"):
            if not all(isinstance(x, str) for x in raw.get(name, [])):
                raise UnmetError(f"{where}: {name} must be a list of strings")
        if raw["id"] in seen:
            raise UnmetError(f"{where}: id {raw['id']!r} appears twice")
        seen.add(raw["id"])
        out.entries.append(Entry(**{f: raw[f] for f in FIELDS},
                                 tests=tuple(raw.get("tests", ())), covers=tuple(raw.get("covers", ())),
                                 left_out=tuple(raw.get("left_out", ()))))
    return out


def render(unmet: UnmetList, width: int = 100) -> str:
    """The list as CI prints it: a count, then each row's id, issue, what, bound, measured value
    with its command, cause and excused tests."""
    lines = [f"Unmet list ({unmet.path.name}): {len(unmet)} row(s)"
             + ("" if unmet.entries else ": everything is built and met")]
    wrap = lambda label, text: textwrap.fill(  # noqa: E731
        text, width, initial_indent=f"    {label}: ", subsequent_indent=" " * (6 + len(label)),
        break_on_hyphens=False, break_long_words=False)
    for e in sorted(unmet.entries, key=lambda e: (e.issue, e.id)):
        lines.append(f"- [{e.id}] issue {e.issue}: {e.what}")
        lines.append(wrap("bound", e.bound))
        lines.append(wrap("measured", e.measured + ("" if e.command == "-" else f" (by `{e.command}`)")))
        lines.append(wrap("cause", e.cause))
        if e.tests:
            lines.append(wrap("excuses", ", ".join(e.tests)))
        if e.left_out:
            lines.append(wrap("left out", ", ".join(e.left_out)))
    return "\n".join(lines) + "\n"
