"""pytest: a test may be skipped or marked xfail only through an entry of the unmet list.

`@pytest.mark.unmet("entry-id")` makes the test xfail strict, with the entry's figure as the
reason: a test that starts passing fails until its entry is removed. It is excused only for
an AssertionError in its own body (xfail raises=AssertionError): a crash (RuntimeError, a
simulator error), a fixture that fails, or pytest.xfail called at run time fails the run.
Any other skip or xfail (a mark, or pytest.skip / pytest.xfail called at run time), a
module-level skip (pytest.importorskip, pytest.skip(allow_module_level=True)) whose reason
does not start with "unmet:<id>" of an entry listing that module, a marker naming no entry, an
entry that does not list the test, or an unmet marker on an accuracy test (ACCURACY: compared
with the shipped tables, with direct ngspice runs or the independent reference, or along a
timed path: those gates fail CI when missed and never stand on the list), fails the run."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from lowvolt.unmet import UNMET_FILE, UnmetError, load

_FORBIDDEN = ("skip", "skipif", "xfail")
# An accuracy test, by its function's name: against the shipped tables, against direct ngspice
# runs or the independent reference, off-grid points, timed paths. Its gate fails CI when
# missed; what the unmet list holds instead is the model a merge left out.
ACCURACY = re.compile(r"against_reference|against_ngspice|against_direct|matches_direct|shipped|"
                      r"off_?grid|accuracy|(^|_)path(_|$)")
# A module-level skip names its entry at the start of its reason: "unmet:<id> ..."
_MODULE_SKIP = re.compile(r"^(?:Skipped: )?unmet:(\S+)")


def pytest_configure(config):
    config.addinivalue_line("markers", "unmet(id): excused by the entry `id` of unmet.toml "
                                       "(xfail strict until the entry is removed)")
    # LOWVOLT_UNMET_FILE: another list, for the tests of this plugin itself
    try:
        config._unmet = load(Path(os.environ.get("LOWVOLT_UNMET_FILE", UNMET_FILE)))
    except UnmetError as e:
        raise pytest.UsageError(str(e)) from e


def _base(nodeid: str) -> str:
    return nodeid.split("[", 1)[0]


def pytest_collection_modifyitems(session, config, items):
    unmet = config._unmet
    errors = []
    for item in items:
        names = [m.name for m in item.iter_markers()]
        stray = [n for n in names if n in _FORBIDDEN and n != "xfail"] + \
            [m.name for m in item.iter_markers("xfail") if not m.kwargs.get("_unmet")]
        if stray:
            errors.append(f"{item.nodeid}: @pytest.mark.{stray[0]} without an unmet entry "
                          f"(use @pytest.mark.unmet(\"id\") and an entry in {unmet.path.name})")
        for m in list(item.iter_markers("unmet")):
            if len(m.args) != 1 or not isinstance(m.args[0], str):
                errors.append(f"{item.nodeid}: @pytest.mark.unmet takes one entry id")
                continue
            entry_id = m.args[0]
            if entry_id not in unmet.ids():
                errors.append(f"{item.nodeid}: @pytest.mark.unmet({entry_id!r}) names no entry of "
                              f"{unmet.path.name}")
                continue
            entry = unmet.get(entry_id)
            if ACCURACY.search(getattr(item, "originalname", None) or item.name.split("[", 1)[0]):
                errors.append(f"{item.nodeid}: an accuracy test cannot be excused by "
                              f"unmet({entry_id!r}); its gate fails CI when missed")
                continue
            if item.nodeid not in entry.tests and _base(item.nodeid) not in entry.tests:
                errors.append(f"{item.nodeid}: marked unmet({entry_id!r}) but the entry's tests "
                              f"do not list it")
                continue
            item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError, _unmet=entry_id,
                                              reason=f"unmet [{entry_id}]: {entry.what}; bound "
                                                     f"{entry.bound}; measured {entry.measured}"))
    if errors:
        raise pytest.UsageError("skips and xfails go through the unmet list only:\n  "
                                + "\n  ".join(errors))


@pytest.hookimpl(hookwrapper=True)
def pytest_make_collect_report(collector):
    """A module (or class) skipped as a whole at collection is an excuse only through an entry
    that lists it: its reason starts with "unmet:<id>"."""
    outcome = yield
    rep = outcome.get_result()
    if not rep.skipped:
        return
    reason = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
    m = _MODULE_SKIP.match(reason)
    unmet = collector.config._unmet
    why = None
    if not m:
        why = "without an unmet entry (its reason must start with unmet:<id>)"
    elif m.group(1) not in unmet.ids():
        why = f"naming {m.group(1)!r}, no entry of {unmet.path.name}"
    elif collector.nodeid not in unmet.get(m.group(1)).tests:
        why = f"through {m.group(1)!r}, whose tests do not list {collector.nodeid}"
    if why:
        rep.outcome = "failed"
        rep.longrepr = f"{collector.nodeid}: skipped as a whole ({reason}) {why}"


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    excused = any(True for _ in item.iter_markers("unmet"))
    # A skip (pytest.skip at run time, or a skip mark that got past collection) is never an
    # excuse; an xfail is one only through an unmet entry, and only for an assertion in the
    # test's own body: a fixture's failure or a crash is no measured miss.
    if rep.skipped and not hasattr(rep, "wasxfail"):
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: skipped ({rep.longrepr}) without an unmet entry"
    elif hasattr(rep, "wasxfail") and not excused:
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: xfail ({rep.wasxfail}) without an unmet entry"
        del rep.wasxfail     # else the session does not count it as a failure
    elif hasattr(rep, "wasxfail") and not (rep.when == "call" and call.excinfo is not None
                                           and isinstance(call.excinfo.value, AssertionError)):
        try:
            text = rep.longreprtext
        except Exception:  # noqa: BLE001 - the message is what matters; keep the repr's text
            text = str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid}: excused by an unmet entry for an assertion in its body, "
                        f"but it failed in {rep.when}"
                        + (f" with {call.excinfo.typename}" if call.excinfo is not None else "")
                        + f":\n{text}")
        del rep.wasxfail
