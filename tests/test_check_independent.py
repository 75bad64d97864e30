"""The reference deck family (lowvolt/check/direct) is written apart from the characteriser:
read every import of its modules, and of every lowvolt module they reach, with ast."""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PKG = ROOT / "lowvolt"
# the characteriser: its planning, decks, measurement, logic and stimulus
FORBIDDEN = {"decks", "measure", "characterize", "power", "driver", "grid", "pwl", "netlist",
             "logic", "arcs", "stages", "ramp", "dc"}
# what the reference may share with it: file locations, the plain ngspice runner, file writes
ALLOWED_OUTSIDE = {"lowvolt.kit", "lowvolt.simulate", "lowvolt.files"}


def _module_file(name: str) -> Path | None:
    rel = Path(*name.split("."))
    for p in (ROOT / rel.with_suffix(".py"), ROOT / rel / "__init__.py"):
        if p.exists():
            return p
    return None


def _imports(path: Path, module: str) -> set[str]:
    """Every lowvolt module a file imports, absolute names."""
    tree = ast.parse(path.read_text())
    package = module if path.name == "__init__.py" else module.rsplit(".", 1)[0]
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names if a.name.split(".")[0] == "lowvolt"}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = base[:len(base) - node.level + 1]
                mod = ".".join(base + ([node.module] if node.module else []))
            else:
                mod = node.module or ""
            if mod.split(".")[0] != "lowvolt":
                continue
            out.add(mod)
            for a in node.names:     # `from . import runs` names a module
                if _module_file(f"{mod}.{a.name}"):
                    out.add(f"{mod}.{a.name}")
    return out


def reached(start: list[str]) -> dict[str, str]:
    """module -> the module that first imported it, transitively within lowvolt."""
    seen, todo = {m: "" for m in start}, list(start)
    while todo:
        m = todo.pop()
        f = _module_file(m)
        if f is None:
            continue
        for dep in _imports(f, m):
            if dep not in seen:
                seen[dep] = m
                todo.append(dep)
    return seen


def direct_modules() -> list[str]:
    base = PKG / "check" / "direct"
    return sorted("lowvolt.check.direct" + ("." + p.stem if p.name != "__init__.py" else "")
                  for p in base.glob("*.py"))


def test_reference_imports_nothing_of_the_characteriser():
    mods = direct_modules()
    assert "lowvolt.check.direct.runs" in mods and len(mods) >= 4
    seen = reached(mods)
    bad = {m: by for m, by in seen.items() if m.split(".")[-1] in FORBIDDEN}
    assert not bad, f"the reference reaches characteriser modules: {bad}"
    outside = {m for m in seen if not m.startswith("lowvolt.check.direct")} - {"lowvolt", "lowvolt.check"}
    assert outside <= ALLOWED_OUTSIDE, outside - ALLOWED_OUTSIDE


def test_validate_uses_no_characteriser_planning():
    """validate may read the Liberty (lowvolt.liberty, which reaches the characteriser's data
    model) and compare with the shipped tables, but imports none of the planning, decks or
    measurement itself."""
    f = PKG / "check" / "validate.py"
    direct = _imports(f, "lowvolt.check.validate")
    bad = {m for m in direct if m.split(".")[-1] in FORBIDDEN}
    assert not bad, bad
    text = f.read_text()
    for name in ("plan_cell", "run_arc_job", "side_states", "edge_tables", "input_capacitance",
                 "logic_deck", "arc_deck"):
        assert name not in text, name


@pytest.mark.parametrize("planted", ["from ..decks import arc_deck", "import lowvolt.measure",
                                     "from ...characterize import plan_cell", "from lowvolt import grid"])
def test_a_planted_import_is_found(tmp_path, planted, monkeypatch):
    """The import reader itself: a forbidden import in a module of the family is found,
    whichever form it takes."""
    fake = tmp_path / "lowvolt" / "check" / "direct"
    fake.mkdir(parents=True)
    for d in (tmp_path / "lowvolt", tmp_path / "lowvolt" / "check", fake):
        (d / "__init__.py").write_text("")
    for name in ("decks", "measure", "characterize", "grid"):
        (tmp_path / "lowvolt" / f"{name}.py").write_text("")
    (fake / "x.py").write_text(planted.replace("from ..decks", "from ...decks") + "\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    seen = reached(["lowvolt.check.direct.x"])
    assert any(m.split(".")[-1] in FORBIDDEN for m in seen), seen
