import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lowvolt.kit import find_kit

# Skips and xfails only through the unmet list (unmet.toml): the plugin's hooks, registered here.
from unmet_plugin import (pytest_collection_modifyitems, pytest_configure,  # noqa: F401
                          pytest_runtest_makereport)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# The sample CI characterises afresh: the cells that exercise every kind of arc (inverting,
# stacked, non-unate with `when`, two outputs) in one flavour, plus a second flavour. The
# two-input gates and BUFx8 are there because Yosys' ABC maps nothing without a two-input
# gate and crashes (status B) on a library without a buffer; MAJIxp5 so that the mapped test
# design shows FAx1, MAJIxp5 and XNOR2xp5 together.
# TT_150mV_25C is the subthreshold corner the project exists for: its slew grid is chosen by
# calibrating all ten cells of the library (two loads, one slew, two passes), then each cell's
# grid is refined where interpolation needs it; the cells are the four the CI issue names plus
# the two-input gate and buffer that Yosys' ABC needs. It is the costliest part of the sample,
# so MAJIxp5 and NOR2xp33 are left to the TT_700mV_25C sample.
SAMPLE = [("INVx2,BUFx8,NAND2xp5,NOR2xp33,NAND3xp33,AOI22xp5,XNOR2xp5,MAJIxp5,FAx1", "R", "TT_700mV_25C"),
          ("INVx2,BUFx8,NAND2xp5,NAND3xp33", "SL", "TT_700mV_25C"),
          ("INVx2,BUFx8,NAND2xp5,NAND3xp33,XNOR2xp5,FAx1", "R", "TT_150mV_25C")]


@pytest.fixture(scope="session")
def kit():
    return find_kit()


@pytest.fixture
def spec_copy(tmp_path):
    """spec_copy(name=value, ...): lowvolt pointed at a copy of its spec.toml with those gates
    changed, for this test only; a gate that reads its bound when called sees the copy."""
    from lowvolt import spec as spec_mod
    original = spec_mod.SPEC_FILE

    def make(**changes):
        text = original.read_text()
        for name, value in changes.items():
            text, n = re.subn(rf"^{name} = .*$", f"{name} = {float(value)!r}", text, flags=re.M)
            assert n == 1, f"spec.toml has no one gate {name}"
        copy = tmp_path / "spec.toml"
        copy.write_text(text)
        spec_mod.SPEC_FILE = copy
        spec_mod.spec.cache_clear()
        return copy
    yield make
    spec_mod.SPEC_FILE = original
    spec_mod.spec.cache_clear()


def lowvolt(*args, env=None, check=True):
    proc = subprocess.run([sys.executable, "-m", "lowvolt", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env)
    if check and proc.returncode != 0:
        raise AssertionError(f"lowvolt {' '.join(map(str, args))} failed ({proc.returncode}):\n"
                             f"{proc.stdout}\n{proc.stderr}")
    return proc


@pytest.fixture(scope="session")
def sample(tmp_path_factory, refbuild):
    """The fixed sample, characterised afresh (empty cache) and merged per flavour x corner:
    the merge validates every per-cell file against the independent reference and leaves out
    what misses (<library>.left_out.md beside it). It validates with the tests' points, seed
    and reference cache (refbuild), so that the tests' own validations of the sample are
    served from that cache. LOWVOLT_SAMPLE_DIR (a developer's convenience, never set by CI)
    names a folder to keep it in, so that a re-run is served from that folder's ngspice cache."""
    keep = os.environ.get("LOWVOLT_SAMPLE_DIR")
    out = Path(keep) if keep else tmp_path_factory.mktemp("sample")
    jobs = len(os.sched_getaffinity(0))
    merged = []
    for cells, flavour, corner in SAMPLE:
        lowvolt("characterize", "--cells", cells, "--flavours", flavour, "--corners", corner,
                "--netlist", "pex", "--jobs", jobs, "--out", out)
        vt = {"R": "RVT", "L": "LVT", "SL": "SLVT"}[flavour]
        target = out / "lib" / f"lowvolt_asap7_{vt}_{corner}.lib"
        p = lowvolt("merge", target, *sorted((out / "lib" / corner).glob(f"*_ASAP7_75t_{flavour}.lib")),
                    "--build", refbuild, "--points", REF_POINTS, "--seed", REF_SEED, "--jobs", jobs,
                    check=False)
        SUMMARY.extend(f"merge {target.stem}: {line}" for line in p.stdout.splitlines()
                       if line.startswith(("verdicts:", "merged ")))
        # status 1: no cell passed, the library is not written and its report names every cell
        # with its worst check (the test of the left-out models holds them to the unmet list);
        # any other failure is the sample's
        if p.returncode == 1 and "no cell of" in p.stderr and target.with_suffix(".left_out.md").exists():
            SUMMARY.append(f"merge {target.stem}: nothing passed, not written")
            target.unlink(missing_ok=True)
            continue
        if p.returncode != 0:
            raise AssertionError(f"lowvolt merge {target.name} failed ({p.returncode}):\n{p.stdout}\n{p.stderr}")
        merged.append(target)
    return out, merged


def driver_edge(text: str, slew: float, edge: str) -> list[tuple[float, float]]:
    """A Liberty's normalized_driver_waveform named "...:<edge>" at this slew, read from the
    file's text (not through lowvolt's reader): (time from the edge's start in the library's
    time unit, share of the swing done), its first index_1 row scaled to the slew."""
    m = re.search(r'normalized_driver_waveform \(\w+\) \{\s*driver_waveform_name : "[^"]*:' + edge +
                  r'";\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \( \\\s*"([^"]+)"', text)
    assert m, f"no {edge} normalized_driver_waveform in the Liberty"
    index_1 = [float(x) for x in m.group(1).split(",")]
    share = [float(x) for x in m.group(2).split(",")]
    first_row = [float(x) for x in m.group(3).split(",")]
    return [(t * slew / index_1[0], x) for t, x in zip(first_row, share)]


@pytest.fixture(scope="session")
def refbuild(tmp_path_factory):
    """The independent reference's ngspice cache for the session, shared by every test that
    validates (LOWVOLT_REF_DIR: a developer's folder to keep it in; CI never sets it). A
    planted copy of a library asks the reference for the very runs its pristine file did."""
    keep = os.environ.get("LOWVOLT_REF_DIR")
    return Path(keep) if keep else tmp_path_factory.mktemp("reference")


# points and seed of every validation in the tests: the same runs, from the cache
REF_POINTS, REF_SEED = 2, 1
# lines for the end of the run's summary (the reference's CPU, for the CI's time budget)
SUMMARY: list[str] = []
REF_CPU = [0.0, 0]      # ngspice CPU seconds of every validation in the tests, and their count
# lines for the end of the run's summary: the spine's wall time per corner (tests/test_flow.py)
SPINE: list[str] = []


def planted_liberty(text: str, what: str) -> str:
    """A planted Liberty copy says so: a comment in its first lines (what was planted, by which
    test) and its library named <name>__planted."""
    text, n = re.subn(r"^library \((\w+)\)", r"library (\1__planted)", text, count=1, flags=re.M)
    assert n == 1, "no library group to rename"
    what = what.replace("*/", "* /")
    return f"/* DELIBERATE TEST BUG: {what}; a planted fault, never a library to use. */\n" + text


def check_library(kit, paths, refbuild, **kw):
    """validate() as every test calls it (same points, seed, cache), its CPU added up."""
    from lowvolt.check.validate import validate
    checks, info = validate(kit, list(paths), refbuild, points=REF_POINTS, seed=REF_SEED,
                            progress=False, shipped=False, **kw)
    line = next(l for l in info if l.startswith("reference ngspice CPU"))
    REF_CPU[0] += float(line.split("CPU ")[1].split(" s")[0])
    REF_CPU[1] += 1
    return checks, info


def pytest_terminal_summary(terminalreporter):
    if SUMMARY or REF_CPU[1]:
        terminalreporter.section("independent reference")
        for line in SUMMARY:
            terminalreporter.write_line(line)
        terminalreporter.write_line(f"reference ngspice CPU over the run: {REF_CPU[0]:.1f} s in "
                                    f"{REF_CPU[1]} validations (cached runs cost nothing)")
    if SPINE:
        terminalreporter.section("spine (ORFS on our libraries)")
        for line in SPINE:
            terminalreporter.write_line(line)


@pytest.fixture(scope="session")
def baseline(kit, sample, refbuild):
    """A pristine per-cell file of the sample at a corner, checked once: (path, checks). What
    already fails there (issue 14's defects) is not a planted fault's doing."""
    out, _ = sample
    memo = {}

    def get(cell, corner="TT_700mV_25C", flavour="R"):
        key = (cell, corner, flavour)
        if key not in memo:
            path = out / "lib" / corner / f"{cell}_ASAP7_75t_{flavour}.lib"
            memo[key] = (path, check_library(kit, [path], refbuild)[0])
        return memo[key]
    return get

