"""The project's one spec (spec.toml beside this file): corners, naming, limits, the run's
netlist, the path's constraints and every gate's bound. Values the kit states (its corners'
supply and temperature, the conventions and units of its headers) are read from the kit, not
from here."""
from __future__ import annotations

import tomllib
from functools import lru_cache
from pathlib import Path

SPEC_FILE = Path(__file__).resolve().parent / "spec.toml"


@lru_cache(maxsize=None)
def spec() -> dict:
    with open(SPEC_FILE, "rb") as f:
        return tomllib.load(f)


def gate(name: str) -> float:
    """A gate's bound (a share, e.g. 0.05 for 5 %, or library units where the spec says so)."""
    gates = spec()["gates"]
    if name not in gates:
        raise KeyError(f"no gate {name!r} in {SPEC_FILE}: known {', '.join(gates)}")
    return float(gates[name])


def low_supplies() -> tuple[float, ...]:
    return tuple(mv / 1000.0 for mv in spec()["corners"]["low_supplies_mV"])


def default_netlist() -> str:
    return spec()["run"]["netlist"]


def library_name(vt: str, corner_name: str) -> str:
    return spec()["corners"]["library_name"].format(vt=vt, corner=corner_name)


def operating_conditions(volts: str, celsius: str) -> str:
    """volts, celsius: as the name spells them (0P15, 25)."""
    return spec()["corners"]["operating_conditions"].format(volts=volts, celsius=celsius)


def path() -> dict:
    return spec()["path"]
