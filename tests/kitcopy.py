"""A copy of the kit with a planted fault in it: a unified diff from tests/patches/ applied to
copies of the kit files it names, beside links to every other kit file. The characteriser is
pointed at the copy through $PDK_ROOT, as a user points it at any kit; the kit itself is never
written to.

The diff is applied strictly: every hunk must find its context and removed lines exactly where
its header says (the kit file is read, not assumed), else the copy is refused with an error
naming the patch, the file and the hunk -- a fault that did not land is never run."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

PATCHES = Path(__file__).resolve().parent / "patches"
_HUNK = re.compile(r"^@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


class PatchError(RuntimeError):
    """A patch that does not parse or does not apply to the kit file it names."""


@dataclass
class FilePatch:
    path: str                                   # relative to $PDK_ROOT, e.g. asap7/netlist/x.cdl
    hunks: list[tuple[int, list[str], list[str]]]   # (first old line, old lines, new lines)


def _strip_ab(name: str) -> str:
    name = name.split("\t")[0].strip()
    return name[2:] if name.startswith(("a/", "b/")) else name


def parse(text: str, what: str = "patch") -> tuple[str, list[FilePatch]]:
    """(the lines before the first file header, the files' hunks)."""
    lines = text.splitlines()
    i = 0
    while i < len(lines) and not lines[i].startswith("--- "):
        i += 1
    preamble = "\n".join(lines[:i])
    files: list[FilePatch] = []
    while i < len(lines):
        if not lines[i].startswith("--- ") or i + 1 >= len(lines) or not lines[i + 1].startswith("+++ "):
            raise PatchError(f"{what}: line {i + 1}: expected a '--- ' / '+++ ' file header")
        old, new = _strip_ab(lines[i][4:]), _strip_ab(lines[i + 1][4:])
        if old != new or old.startswith("/") or ".." in Path(old).parts:
            raise PatchError(f"{what}: {old} -> {new}: a patch here edits one kit file in place, "
                             f"named relative to $PDK_ROOT")
        fp = FilePatch(old, [])
        i += 2
        while i < len(lines) and lines[i].startswith("@@"):
            m = _HUNK.match(lines[i])
            if not m:
                raise PatchError(f"{what}: line {i + 1}: unreadable hunk header {lines[i]!r}")
            n_old = int(m.group(2) or 1)
            n_new = int(m.group(4) or 1)
            start, i = int(m.group(1)), i + 1
            a, b = [], []
            while i < len(lines) and (len(a) < n_old or len(b) < n_new):
                tag, body = lines[i][:1], lines[i][1:]
                if tag == " ":
                    a.append(body)
                    b.append(body)
                elif tag == "-":
                    a.append(body)
                elif tag == "+":
                    b.append(body)
                elif tag != "\\":
                    raise PatchError(f"{what}: line {i + 1}: {lines[i]!r} in a hunk")
                i += 1
            if (len(a), len(b)) != (n_old, n_new):
                raise PatchError(f"{what}: {old}: hunk at line {start} has {len(a)}/{len(b)} lines, "
                                 f"its header says {n_old}/{n_new}")
            fp.hunks.append((start, a, b))
        if not fp.hunks:
            raise PatchError(f"{what}: {old}: no hunk")
        files.append(fp)
    if not files:
        raise PatchError(f"{what}: no file header: not a unified diff")
    return preamble, files


def apply(text: str, fp: FilePatch, what: str = "patch") -> str:
    """The file's text with every hunk applied, each exactly at its stated line."""
    lines = text.split("\n")
    offset = 0
    for start, old, new in fp.hunks:
        at = start - 1 + offset
        if lines[at:at + len(old)] != old:
            raise PatchError(f"{what}: {fp.path}: hunk at line {start} does not match the kit's file")
        lines[at:at + len(old)] = new
        offset += len(new) - len(old)
    return "\n".join(lines)


def _own_dir(dest_root: Path, src_root: Path, rel: Path) -> None:
    """Make dest_root/rel a real folder whose entries link to src_root/rel's."""
    dest, src = dest_root, src_root
    for part in rel.parts:
        dest, src = dest / part, src / part
        if dest.is_symlink():
            dest.unlink()
        if not dest.exists():
            dest.mkdir()
            for entry in src.iterdir():
                (dest / entry.name).symlink_to(entry)


def kit_copy(pdk_root: Path, patch: Path, dest: Path) -> Path:
    """A new $PDK_ROOT under dest: links to pdk_root's files, the patched ones copied and
    patched. Returns the new root."""
    preamble, files = parse(patch.read_text(), patch.name)
    if not preamble.startswith("DELIBERATE TEST BUG"):
        raise PatchError(f"{patch.name}: its first line must say it is a deliberate test bug")
    dest.mkdir(parents=True, exist_ok=False)
    for entry in pdk_root.iterdir():
        (dest / entry.name).symlink_to(entry)
    for fp in files:
        rel = Path(fp.path)
        src = pdk_root / rel
        if not src.is_file():
            raise PatchError(f"{patch.name}: {fp.path}: no such file in the kit ({pdk_root.name}/)")
        _own_dir(dest, pdk_root, rel.parent)
        target = dest / rel
        target.unlink()
        target.write_text(apply(src.read_text(), fp, patch.name))
    return dest
