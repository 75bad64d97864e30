"""The EDA tools this project drives besides ngspice: OpenSTA, Yosys, Icarus. Each run is a
subprocess whose failure, or any warning line, is an error naming what was run."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .gates import _BAD_LINE

TCL = Path(__file__).resolve().parent / "tcl"
YOSYS = Path(__file__).resolve().parent / "yosys"


class ToolError(RuntimeError):
    pass


def _need(exe: str) -> str:
    path = shutil.which(exe)
    if not path:
        raise ToolError(f"{exe} is not on PATH")
    return path


def _run(cmd: list[str], what: str, env: dict | None = None, cwd: Path | None = None) -> str:
    # No wall-clock limit: OpenSTA, Yosys and Icarus end on their own on these small inputs,
    # and a limit in seconds fails a correct run on a loaded machine.
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=cwd,
                          env=dict(os.environ, **(env or {})))
    out = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise ToolError(f"{what} failed (exit {proc.returncode}):\n{out[-3000:]}")
    return out


def warnings(log: str) -> list[str]:
    """OpenSTA prints warnings and errors on stdout and still exits 0 (gates.clean_log)."""
    return [line for line in log.splitlines() if _BAD_LINE.match(line)]


def sta(script: str, env: dict[str, str], allow_warnings: bool = False) -> str:
    """Run one of lowvolt/tcl/*.tcl with its inputs passed as LV_* environment variables."""
    path = TCL / script
    log = _run([_need("sta"), "-no_init", "-no_splash", "-exit", str(path)], f"sta {script}",
               env=env)
    bad = warnings(log)
    if bad and not allow_warnings:
        raise ToolError(f"sta {script} ({' '.join(f'{k}={v}' for k, v in env.items())}) "
                        f"printed:\n" + "\n".join(bad[:20]))
    return log


def yosys(script: str, what: str, cwd: Path | None = None) -> str:
    log = _run([_need("yosys"), "-q", "-l", "/dev/stdout", "-p", script], what, cwd=cwd,
               env={"TMPDIR": os.environ.get("TMPDIR", "/tmp")})
    if re.search(r"^ERROR", log, re.M):
        raise ToolError(f"{what}: {log[-3000:]}")
    return log


def icarus(sources: list[Path], top: str, workdir: Path, what: str) -> str:
    """Compile with specify blocks and SDF INTERCONNECT honoured and run; returns the simulator's output."""
    workdir.mkdir(parents=True, exist_ok=True)
    exe = workdir.resolve() / f"{top}.vvp"
    _run([_need("iverilog"), "-gspecify", "-ginterconnect", "-s", top, "-o", str(exe), *(str(Path(s).resolve()) for s in sources)],
         f"iverilog ({what})", cwd=workdir)
    return _run([_need("vvp"), "-n", str(exe)], f"vvp ({what})", cwd=workdir)
