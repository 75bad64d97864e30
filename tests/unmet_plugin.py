"""pytest: a test may be skipped or marked xfail only through an entry of the unmet list.

`@pytest.mark.unmet("entry-id")` makes the test xfail strict, with the entry's figure as the
reason: a test that starts passing fails until its entry is removed. Any other skip or xfail
(a mark, or pytest.skip / pytest.xfail called at run time), a marker naming no entry, or an
entry that does not list the test, fails the run."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from lowvolt.unmet import UNMET_FILE, UnmetError, load

_FORBIDDEN = ("skip", "skipif", "xfail")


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
            if item.nodeid not in entry.tests and _base(item.nodeid) not in entry.tests:
                errors.append(f"{item.nodeid}: marked unmet({entry_id!r}) but the entry's tests "
                              f"do not list it")
                continue
            item.add_marker(pytest.mark.xfail(strict=True, _unmet=entry_id,
                                              reason=f"unmet [{entry_id}]: {entry.what}; bound "
                                                     f"{entry.bound}; measured {entry.measured}"))
    if errors:
        raise pytest.UsageError("skips and xfails go through the unmet list only:\n  "
                                + "\n  ".join(errors))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    excused = any(True for _ in item.iter_markers("unmet"))
    # A skip (pytest.skip at run time, or a skip mark that got past collection) is never an
    # excuse; an xfail is one only through an unmet entry.
    if rep.skipped and not hasattr(rep, "wasxfail"):
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: skipped ({rep.longrepr}) without an unmet entry"
    elif hasattr(rep, "wasxfail") and not excused:
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: xfail ({rep.wasxfail}) without an unmet entry"
        del rep.wasxfail     # else the session does not count it as a failure
