"""The unmet list: it loads and prints; it accounts for every figure of the committed reports
that is missing or outside its bound, and for every report measured by code that no longer
runs; none of its entries is shown met; and a skip or xfail outside it fails the run."""
import ast
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from lowvolt import figures
from lowvolt.corners import all_corners, kit_corners
from lowvolt.unmet import UnmetError, load

from conftest import ROOT, lowvolt

TESTS = Path(__file__).resolve().parent


def test_lowvolt_unmet_prints_every_row_with_its_count():
    unmet = load()
    out = lowvolt("unmet").stdout
    assert out.splitlines()[0] == f"Unmet list (unmet.toml): {len(unmet)} row(s)"
    for e in unmet.entries:
        assert f"- [{e.id}] issue {e.issue}: " in out


@pytest.mark.parametrize("body,why", [
    ('[[entry]]\nid = "a"\nissue = 1\nwhat = "w"\nbound = "b"\nmeasured = "m"\ncommand = "c"\n',
     "missing cause"),
    ('[[entry]]\nid = "a"\nissue = 1\nwhat = "w"\nbound = "b"\nmeasured = "m"\ncommand = "c"\ncause = "x"\n'
     '[[entry]]\nid = "a"\nissue = 2\nwhat = "w"\nbound = "b"\nmeasured = "m"\ncommand = "c"\ncause = "x"\n',
     "id 'a' appears twice"),
    ('[[entry]]\nid = "a"\nissue = "one"\nwhat = "w"\nbound = "b"\nmeasured = "m"\ncommand = "c"\ncause = "x"\n',
     "issue must be an issue number"),
    ('[[entry]]\nid = "a"\nissue = 1\nwhat = "w"\nbound = "b"\nmeasured = "m"\ncommand = "c"\ncause = "x"\nfigure = 3\n',
     "unknown field(s) figure"),
])
def test_malformed_list_is_refused_naming_the_entry(tmp_path, body, why):
    f = tmp_path / "unmet.toml"
    f.write_text(body)
    with pytest.raises(UnmetError, match=why.replace("(", r"\(").replace(")", r"\)")):
        load(f)
    p = lowvolt("unmet", "--file", f, check=False)
    assert p.returncode == 2 and why in p.stderr


def _report_state():
    from lowvolt.kit import find_kit
    kit = find_kit()
    corners = [c.name for c in all_corners(kit)]
    kit_names = [c.name for c in kit_corners(kit)]
    out = {}
    for report in figures.DEPENDS:
        text = (figures.REPORTS / report).read_text()
        figs = figures.read(report, text)
        want = figures.expected(report, corners, kit_names)
        out[report] = (figs, want, figures.stale(report, text))
    return out


def unaccounted(unmet, state) -> list[str]:
    """Every problem of the list against the reports: a figure missing or outside its bound
    with no entry, a stale report with no entry, and an entry (or one of its patterns) whose
    figures are all met, or that matches no figure at all."""
    problems = []
    open_keys = set()
    known = set()
    for report, (figs, want, why_stale) in state.items():
        keys = set(want) | set(figs)
        known |= keys | {f"{report}:stale"}
        for k in sorted(keys):
            f = figs.get(k)
            if f is None or not f.met:
                open_keys.add(k)
                if not unmet.covering(k):
                    problems.append(f"{k}: {'missing from the report' if f is None else f'{f.value:+.2%} outside {f.bound:.0%}'}, no unmet entry")
        if why_stale:
            open_keys.add(f"{report}:stale")
            if not unmet.covering(f"{report}:stale"):
                problems.append(f"{report}: stale ({why_stale}), no unmet entry")
    import fnmatch
    for e in unmet.entries:
        for pat in e.covers:
            hits = [k for k in known if fnmatch.fnmatchcase(k, pat)]
            if not hits:
                problems.append(f"entry {e.id}: pattern {pat} matches no figure of the reports")
            elif not any(k in open_keys for k in hits):
                problems.append(f"entry {e.id}: stale, every figure of {pat} is met in the reports")
    return problems


def test_reports_and_unmet_list_agree():
    assert unaccounted(load(), _report_state()) == []


def test_agreement_check_fails_on_a_missing_entry_and_on_a_stale_one(tmp_path):
    """The check above, just past its limit both ways: one entry removed (a figure outside its
    bound uncovered), and one entry covering a figure that is met."""
    state = _report_state()
    unmet = load()
    drop = next(e for e in unmet.entries if e.id == "path-150mV")
    short = type(unmet)(unmet.path, [e for e in unmet.entries if e is not drop])
    assert any("paths.md:SS_150mV_100C:R:fall" in p and "no unmet entry" in p
               for p in unaccounted(short, state))
    met_key = next(k for k, f in state["paths.md"][0].items() if f.met)
    extra = type(drop)(**{**drop.__dict__, "id": "extra", "covers": (met_key,)})
    grown = type(unmet)(unmet.path, unmet.entries + [extra])
    assert unaccounted(grown, state) == [f"entry extra: stale, every figure of {met_key} is met in the reports"]


def test_report_stamp_tracks_the_code():
    text = "# report\n" + figures.stamp("devicefit.md") + "\n"
    assert figures.stale("devicefit.md", text) is None
    assert "code changed since: fit" in figures.stale(
        "devicefit.md", text.replace(figures.fingerprint("fit"), "0" * 12))
    assert "no measured-by stamp" in figures.stale("devicefit.md", "# report\n")


def _collected() -> set[str]:
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return {line.strip() for line in p.stdout.splitlines() if "::" in line}


def _marked(path: Path, function: str) -> set[str]:
    """The unmet ids named in the decorators (or pytest.param marks) of one test function."""
    tree = ast.parse(path.read_text())
    ids = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.FunctionDef) and node.name == function:
            for sub in ast.walk(node):
                if isinstance(sub, ast.Call) and getattr(sub.func, "attr", "") == "unmet" and sub.args:
                    ids.add(sub.args[0].value)
            for dec in node.decorator_list:
                for sub in ast.walk(dec):
                    if isinstance(sub, ast.Call) and getattr(sub.func, "attr", "") == "unmet" and sub.args:
                        ids.add(sub.args[0].value)
    return ids


def test_every_excused_test_exists_and_carries_its_marker():
    collected = _collected()
    bases = {c.split("[", 1)[0] for c in collected}
    for e in load().entries:
        for t in e.tests:
            if "::" not in t and t.endswith(".py"):
                # a module skipped as a whole: its skip's reason names the entry
                assert f"unmet:{e.id}" in (ROOT / t).read_text(), \
                    f"entry {e.id} excuses module {t}, which does not skip through it"
                continue
            assert t in collected or t in bases, f"entry {e.id} excuses {t}, which is not a test"
            file, _, func = t.split("[", 1)[0].partition("::")
            assert e.id in _marked(ROOT / file, func.split("::")[-1]), \
                f"entry {e.id} excuses {t}, which is not marked @pytest.mark.unmet({e.id!r})"


ENTRY = ('[[entry]]\nid = "known"\nissue = 12\nwhat = "w"\nbound = "b"\nmeasured = "m"\n'
         'command = "c"\ncause = "x"\ntests = ["{tests}"]\n')


def _run_plugin(tmp_path, body: str, listed: str = "test_case.py::test_one", others: dict | None = None):
    """pytest with the plugin in a subprocess on a copy of a small test tree: test_case.py
    holding the planted hole, and `others` (file name -> body) beside it."""
    head = "# A deliberate test bug, planted by tests/test_unmet.py: the plugin must fail this run.\n"
    (tmp_path / "test_case.py").write_text(head + textwrap.dedent(body))
    for name, text in (others or {}).items():
        (tmp_path / name).write_text(textwrap.dedent(text))
    (tmp_path / "unmet.toml").write_text(ENTRY.format(tests='", "'.join(listed.split(","))))
    env = dict(__import__("os").environ, PYTHONPATH=str(TESTS),
               LOWVOLT_UNMET_FILE=str(tmp_path / "unmet.toml"))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "unmet_plugin",
                           "-p", "no:cacheprovider", "test_case.py", *(others or {})],
                          cwd=tmp_path, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("body", [
    "import pytest\ndef test_one():\n    pytest.skip('later')\n",
    "import pytest\n@pytest.mark.skip(reason='later')\ndef test_one():\n    pass\n",
    "import pytest\n@pytest.mark.skipif(True, reason='later')\ndef test_one():\n    pass\n",
    "import pytest\n@pytest.mark.xfail(reason='later')\ndef test_one():\n    assert False\n",
    "import pytest\ndef test_one():\n    pytest.xfail('later')\n",
    "import pytest\n@pytest.fixture\ndef f():\n    pytest.skip('later')\ndef test_one(f):\n    pass\n",
    "import pytest\n@pytest.mark.unmet('nosuch')\ndef test_one():\n    assert False\n",
    # marked through an entry that does not list it
    "import pytest\n@pytest.mark.unmet('known')\ndef test_two():\n    assert False\n",
    # an excused test that passes: xfail strict, so it fails until the entry goes
    "import pytest\n@pytest.mark.unmet('known')\ndef test_one():\n    assert True\n",
])
def test_skip_or_xfail_outside_the_list_fails_the_run(tmp_path, body):
    p = _run_plugin(tmp_path, body)
    assert p.returncode != 0, p.stdout


# The holes of issue 26: an excused test is excused only for an AssertionError in its own
# body. Each planted case must fail the run, and each says why in the output.
@pytest.mark.parametrize("body, why", [
    ("import pytest\n@pytest.mark.unmet('known')\ndef test_one():\n    raise RuntimeError('a crash')\n",
     "RuntimeError"),
    ("import pytest\n@pytest.mark.unmet('known')\ndef test_one():\n    1 / 0\n", "ZeroDivisionError"),
    # a fixture that fails, by an assertion (as the sample's command wrapper does) or a crash
    ("import pytest\n@pytest.fixture\ndef f():\n    assert False, 'no sample'\n"
     "@pytest.mark.unmet('known')\ndef test_one(f):\n    assert False\n", "failed in setup"),
    ("import pytest\n@pytest.fixture\ndef f():\n    raise RuntimeError('no sample')\n"
     "@pytest.mark.unmet('known')\ndef test_one(f):\n    assert False\n", "RuntimeError: no sample"),
    ("import pytest\n@pytest.fixture\ndef f():\n    yield\n    raise RuntimeError('teardown')\n"
     "@pytest.mark.unmet('known')\ndef test_one(f):\n    assert False\n", "RuntimeError: teardown"),
    # pytest.xfail called by an excused test is no measured miss either
    ("import pytest\n@pytest.mark.unmet('known')\ndef test_one():\n    pytest.xfail('later')\n",
     "XFailed"),
])
def test_excused_test_that_crashes_or_whose_fixture_fails_fails_the_run(tmp_path, body, why):
    p = _run_plugin(tmp_path, body)
    assert p.returncode != 0, p.stdout
    assert why in p.stdout, p.stdout


PASSING = {"test_other.py": "def test_other():\n    assert True\n"}


@pytest.mark.parametrize("body, listed", [
    ("import pytest\npytest.importorskip('lowvolt_no_such_module')\ndef test_one():\n    pass\n",
     "test_case.py"),
    ("import pytest\npytest.skip('later', allow_module_level=True)\ndef test_one():\n    pass\n",
     "test_case.py"),
    # naming no entry, and naming one that does not list the module
    ("import pytest\npytest.skip('unmet:nosuch', allow_module_level=True)\ndef test_one():\n    pass\n",
     "test_case.py"),
    ("import pytest\npytest.skip('unmet:known', allow_module_level=True)\ndef test_one():\n    pass\n",
     "test_case.py::test_one"),
    ("import pytest\npytest.importorskip('lowvolt_no_such_module', reason='unmet:known')\n"
     "def test_one():\n    pass\n", "test_other.py"),
])
def test_module_level_skip_without_its_entry_fails_the_run(tmp_path, body, listed):
    p = _run_plugin(tmp_path, body, listed, PASSING)
    assert p.returncode != 0, p.stdout
    assert "skipped as a whole" in p.stdout, p.stdout


def test_module_level_skip_through_its_entry_passes_the_run(tmp_path):
    p = _run_plugin(tmp_path, "import pytest\npytest.importorskip('lowvolt_no_such_module', "
                    "reason='unmet:known')\ndef test_one():\n    pass\n", "test_case.py", PASSING)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "1 passed, 1 skipped" in p.stdout


# An accuracy gate never stands on the list: one name of each kind the plugin's rule takes,
# and one test named otherwise, marked through the same entry, which is excused.
@pytest.mark.parametrize("name", ["test_sample_entry_against_reference", "test_sample_against_shipped_tables",
                                  "test_off_grid", "test_offgrid_worst", "test_path",
                                  "test_path_delay_within_bound_of_ngspice", "test_inv_cell_fall_matches_direct_ngspice",
                                  "test_inverter_ratio_against_ngspice", "test_median_accuracy"])
def test_unmet_marker_on_an_accuracy_test_fails_the_run(tmp_path, name):
    body = f"import pytest\n@pytest.mark.unmet('known')\ndef {name}():\n    assert False\n"
    p = _run_plugin(tmp_path, body, f"test_case.py::{name}")
    assert p.returncode != 0, p.stdout
    assert "an accuracy test cannot be excused" in p.stdout + p.stderr
    # the same marker through a parameter's marks
    body = (f"import pytest\n@pytest.mark.parametrize('x', [pytest.param(1, marks=pytest.mark.unmet('known'))])\n"
            f"def {name}(x):\n    assert False\n")
    p = _run_plugin(tmp_path, body, f"test_case.py::{name}")
    assert p.returncode != 0 and "an accuracy test cannot be excused" in p.stdout + p.stderr


def test_excused_failure_passes_the_run(tmp_path):
    p = _run_plugin(tmp_path, "import pytest\n@pytest.mark.unmet('known')\ndef test_one():\n    assert False\n")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "1 xfailed" in p.stdout
