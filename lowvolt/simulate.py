"""Run ngspice in batch mode on a deck, cached by the hash of everything the result depends on.

Failed runs are never cached and never defaulted: the deck is kept for inspection and the error
names it."""
from __future__ import annotations

import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
from dataclasses import asdict, dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import Callable, Iterable

from .files import write_atomic


@dataclass(frozen=True)
class Deck:
    """One ngspice batch run: its text and what must come back. Whoever writes decks (the
    characteriser, the independent reference of validate, the fits) hands them here."""
    name: str            # readable, unique within a run; used to name failed decks
    text: str
    includes: tuple[Path, ...]   # files the text pulls in: their content is part of the cache key
    expect: tuple[str, ...]      # measurement names that must come back
    meta: dict = field(default_factory=dict, compare=False, hash=False)


def spiceinit(osdi: Path) -> str:
    """The .spiceinit of every run folder. ngspice links libgomp and sets its own OpenMP thread
    count (2) whatever OMP_NUM_THREADS says; one thread per run measured 1.18x (TT, 150 mV) to
    1.44x (TT, 700 mV) less CPU for the same Liberty, and the pool runs one process per core."""
    return f"osdi {osdi}\nset num_threads=1\n"


class SimulationError(RuntimeError):
    def __init__(self, deck: str, kept: Path | None, why: str, unmeasured: bool = False):
        # unmeasured: ngspice ran cleanly but some output never crossed a threshold.
        self.deck, self.kept, self.why, self.unmeasured = deck, kept, why, unmeasured
        self.values: dict[str, float] = {}   # what did come back, lower-case names
        self.missing: list[str] = []
        where = f" (deck kept at {kept})" if kept else ""
        super().__init__(f"ngspice run failed for deck {deck}{where}: {why}")


def cores() -> int:
    """Cores this process may run on (taskset and cgroups included), not the machine's."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


@dataclass
class Result:
    values: dict[str, float]
    cpu: float          # ngspice user+sys CPU seconds (0 when served from cache)
    cached: bool
    # time points of each transient of the run, in the deck's order (empty when cached)
    points: tuple[int, ...] = ()


@dataclass(frozen=True)
class RunRecord:
    """One ngspice process of a command: what it cost and what asked for it."""
    phase: str
    deck: str
    cpu: float          # user+sys CPU seconds of the process (0 when served from cache)
    cached: bool
    failed: bool        # ended in an error (answered by a re-run or raised)
    points: tuple[int, ...]   # time points of each transient it ran


@dataclass(frozen=True)
class PhaseTime:
    """One phase of a command as the process saw it: wall time, this process's own CPU (all
    its threads: rendering, hashing, parsing, tables) and its children's CPU (ngspice)."""
    phase: str
    wall: float
    tool_cpu: float
    children_cpu: float


class Ledger:
    """Every ngspice run of one command, under the phase that asked for it, and the time of
    each phase. The phases of a characterisation follow one another (each waits for its pool),
    so one current phase, set by the caller, names every run started in it."""

    def __init__(self):
        self.rows: list[RunRecord] = []
        self.phases: list[PhaseTime] = []
        self.current = "other"
        self._lock = threading.Lock()

    def record(self, deck: Deck, cpu: float, cached: bool, failed: bool, points: tuple[int, ...]):
        with self._lock:
            self.rows.append(RunRecord(self.current, deck.name, cpu, cached, failed, points))

    @contextmanager
    def phase(self, name: str):
        outer, self.current = self.current, name
        t0 = time.monotonic()
        me0 = resource.getrusage(resource.RUSAGE_SELF)
        ch0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            yield self
        finally:
            me1 = resource.getrusage(resource.RUSAGE_SELF)
            ch1 = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.phases.append(PhaseTime(
                name, time.monotonic() - t0,
                (me1.ru_utime - me0.ru_utime) + (me1.ru_stime - me0.ru_stime),
                (ch1.ru_utime - ch0.ru_utime) + (ch1.ru_stime - ch0.ru_stime)))
            self.current = outer

    @property
    def cpu(self) -> float:
        return sum(r.cpu for r in self.rows)

    def to_json(self) -> dict:
        return {"runs": [asdict(r) for r in self.rows], "phases": [asdict(p) for p in self.phases]}


# ngspice prints "No. of Data Rows : N" after every analysis; a transient's follows its
# "Initial Transient Solution" banner.
_TRAN = re.compile(r"Initial Transient Solution.*?No\. of Data Rows : (\d+)", re.S)


def transient_points(stdout: str) -> tuple[int, ...]:
    return tuple(int(m.group(1)) for m in _TRAN.finditer(stdout))


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimulationError("-", None, "ngspice is not on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-\S+", out)
    return m.group(0) if m else out.strip()


@lru_cache(maxsize=None)
def _file_hash(path: Path, mtime: float, size: int) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def deck_hash(deck: Deck) -> str:
    h = hashlib.sha256(deck.text.encode())
    for inc in deck.includes:
        st = inc.stat()
        h.update(_file_hash(inc, st.st_mtime, st.st_size).encode())
    h.update(ngspice_version().encode())
    return h.hexdigest()


_MEAS = re.compile(r"^\s*([\w()]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.M)


def parse_values(stdout: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(stdout)}


def _safe(name: str) -> str:
    return re.sub(r"[^\w.+-]", "_", name)


@dataclass(frozen=True)
class Simulator:
    build: Path
    osdi: Path
    # where every run's cost is written down (shared by copies of this simulator)
    ledger: Ledger = field(default_factory=Ledger, compare=False, repr=False)

    @property
    def cache_dir(self) -> Path:
        return self.build / "cache"

    @property
    def failed_dir(self) -> Path:
        return self.build / "failed"

    def run(self, deck: Deck) -> Result:
        # No wall-clock limit: a loaded machine must not turn a slow run into a failure. ngspice
        # bounds every run by count (itl1 Newton iterations at the operating point, itl4 per
        # time point, and "timestep too small" below its minimum step), so a run ends.
        key = deck_hash(deck)
        cached = self.cache_dir / key[:2] / f"{key}.json"
        if cached.exists():
            self.ledger.record(deck, 0.0, True, False, ())
            return Result(json.loads(cached.read_text())["values"], 0.0, True)
        work = Path(tempfile.mkdtemp(prefix="run.", dir=self._tmp()))
        (work / ".spiceinit").write_text(spiceinit(self.osdi))
        (work / "deck.sp").write_text(deck.text)
        env = dict(os.environ, OMP_WAIT_POLICY="passive", OMP_NUM_THREADS="1")
        try:
            proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, env=env,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            try:
                out = proc.stdout.read()
                # wait4 gives this child's own CPU time, which the overhead benchmark needs.
                _, status, usage = os.wait4(proc.pid, 0)
            finally:
                proc.stdout.close()
            proc.returncode = os.waitstatus_to_exitcode(status)
            cpu = usage.ru_utime + usage.ru_stime
            points = transient_points(out)
            if proc.returncode < 0:
                self.ledger.record(deck, cpu, False, True, points)
                raise self._fail(deck, work, out, f"killed (signal {-proc.returncode})")
            values = parse_values(out)
            missing = [m for m in deck.expect if m.lower() not in values]
            self.ledger.record(deck, cpu, False, proc.returncode != 0 or bool(missing), points)
            if proc.returncode != 0 or missing:
                diag = _diagnose(out) or (f"exit status {proc.returncode}" if proc.returncode else "")
                why = diag
                if missing:
                    why = (why + "; " if why else "") + \
                        f"{len(missing)} measurement(s) missing, first {missing[0]}"
                err = self._fail(deck, work, out, why)
                err.unmeasured = not diag
                err.values, err.missing = values, missing
                raise err
            values = {m: values[m.lower()] for m in deck.expect}
            write_atomic(cached, json.dumps({"deck": deck.name, "values": values, "cpu": cpu}))
            shutil.rmtree(work, ignore_errors=True)
            return Result(values, cpu, False, points)
        except OSError as e:
            raise SimulationError(deck.name, None, f"could not start ngspice: {e}") from e

    def discard(self, err: SimulationError) -> None:
        """Drop the deck a failure kept, where the caller answers it with a re-run (a longer
        window, a finer step): if the re-run succeeds, nothing of it belongs under failed/;
        if the re-run fails too, that run's deck is kept and named in its error."""
        if err.kept is not None:
            shutil.rmtree(err.kept.parent, ignore_errors=True)

    def _tmp(self) -> Path:
        p = self.build / "run"
        p.mkdir(parents=True, exist_ok=True)
        return p

    def _fail(self, deck: Deck, work: Path, out: str, why: str) -> SimulationError:
        keep = self.failed_dir / _safe(deck.name)
        if keep.exists():
            shutil.rmtree(keep)
        keep.parent.mkdir(parents=True, exist_ok=True)
        (work / "ngspice.log").write_text(out)
        shutil.move(str(work), keep)
        return SimulationError(deck.name, keep / "deck.sp", why)


# Lines ngspice prints when a measurement finds no crossing, and the arithmetic on it that
# follows: an unsettled output, which the caller answers with a longer window, not a failure.
_MEASURE_NOISE = re.compile(r'Error: +measure|no such (?:vector|variable)|RHS "[^"]*" invalid')


def _diagnose(out: str) -> str:
    # "singular matrix" and "gmin stepping failed" are warnings on the way to an operating
    # point that ngspice then finds; a real failure ends in one of these instead.
    for pat in (r"timestep too small", r"source stepping failed",
                r"unknown (?:subckt|model|parameter)[^\n]*",
                r"Error on line[^\n]*\n[^\n]*\n[^\n]*", r"Simulation interrupted[^\n]*",
                r"simulation\(s\) aborted"):
        m = re.search(pat, out, re.I)
        if m:
            return m.group(0).strip()
    for line in out.splitlines():
        if re.search(r"\bError\b", line) and not _MEASURE_NOISE.search(line):
            return line.strip()
    return ""


# --- Many decks at once -----------------------------------------------------------------

class Progress:
    def __init__(self, total: int, stream=sys.stderr, every: float = 2.0):
        self.total, self.done, self.cached, self.failed = total, 0, 0, 0
        self.stream, self.every, self._last = stream, every, 0.0
        self._lock = threading.Lock()

    def tick(self, cached: bool = False, failed: bool = False, final: bool = False):
        with self._lock:
            if not final:
                self.done += 1
                self.cached += cached
                self.failed += failed
            now = time.monotonic()
            if final or now - self._last >= self.every:
                self._last = now
                print(f"decks {self.done}/{self.total}, cached {self.cached}, failed {self.failed}",
                      file=self.stream, flush=True)


def run_all(jobs: Iterable, work: Callable, jobs_n: int | None = None, progress: bool = True) -> list:
    """Apply `work` to every job on a pool of `jobs_n` threads (each drives one ngspice process).

    Every job runs even when some fail; the failures are then raised together, each naming its
    deck, so that one bad deck does not hide the others.
    """
    jobs = list(jobs)
    n = jobs_n or cores()
    prog = Progress(len(jobs)) if progress else None
    results: list = [None] * len(jobs)
    errors: list[Exception] = []
    with ThreadPoolExecutor(max_workers=n) as pool:
        futs = {pool.submit(work, j): i for i, j in enumerate(jobs)}
        for fut in as_completed(futs):
            i = futs[fut]
            try:
                results[i] = fut.result()
                if prog:
                    res = results[i][-1] if isinstance(results[i], tuple) else results[i]
                    prog.tick(cached=getattr(res, "cached", False))
            except Exception as e:  # noqa: BLE001 - gathered and re-raised below
                errors.append(e)
                if prog:
                    prog.tick(failed=True)
    if prog:
        prog.tick(final=True)
    if errors:
        if len(errors) == 1:
            raise errors[0]
        raise SimulationError(f"{len(errors)} decks", None,
                              "\n  " + "\n  ".join(str(e) for e in errors[:20]))
    return results
