"""DC sweeps of a single kit device (drain current over VGS x VDS x VBS), run by ngspice.

Biases are in the device's own polarity: for a pmos, "VGS = 0.2 V" means the gate 0.2 V below
the source, and a negative VBS is a reverse-biased body, as for an nmos.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .decks import _ENV, Deck
from .kit import FLAVOURS, Kit, KitError, read_text
from .netlist import parse_subckts
from .simulate import Simulator, run_all

VGS_STEP = 0.01
VGS_MAX = 0.77           # the highest supply (FF): the scaling model needs the on current at VGS = VDD
# VDS values the fits see; each supply corner takes those <= its VDD. Every supply of the
# project (150, 350, 500, 630, 700, 770 mV) is among them so that VDS = VDD is fitted.
VDS_FIT = (0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6, 0.63, 0.7, 0.77)
# VDS values no fit ever sees (hold-out), between those above.
VDS_HOLD = (0.015, 0.03, 0.055, 0.085, 0.125, 0.175, 0.25, 0.45, 0.55, 0.665, 0.735)
# Body bias: a stacked device's source sits up to VDD above its body (reverse bias).
VBS = (0.0, -0.1, -0.25, -0.45, -0.7)
# The cells' own nfin get VBS = 0 only: they check the width scaling, not the body effect.
VBS_WIDE = (0.0,)
GATE_LENGTH = "20n"      # every transistor of the kit's cells has l=20n (checked in sizes())


@dataclass(frozen=True)
class DeviceKey:
    process: str
    temperature: float
    flavour: str
    kind: str            # "n" or "p"
    nfin: int = 1

    @property
    def model(self) -> str:
        return f"{self.kind}mos_{FLAVOURS[self.flavour][1]}"

    @property
    def name(self) -> str:
        return f"{self.model}.nfin{self.nfin}.{self.process}.{self.temperature:g}C"


@dataclass
class Sweep:
    key: DeviceKey
    vgs: np.ndarray       # (G,)
    vds: np.ndarray       # (D,) sorted
    vbs: np.ndarray       # (B,) sorted descending from 0
    current: np.ndarray   # (B, D, G) drain current magnitude, A

    def at(self, vbs: float, vds: float) -> np.ndarray:
        b = int(np.argmin(abs(self.vbs - vbs)))
        d = int(np.argmin(abs(self.vds - vds)))
        if abs(self.vbs[b] - vbs) > 1e-9 or abs(self.vds[d] - vds) > 1e-9:
            raise KitError(f"{self.key.name}: no sweep at VBS={vbs}, VDS={vds}")
        return self.current[b, d]


def vgs_axis() -> np.ndarray:
    return np.round(np.arange(0.0, VGS_MAX + VGS_STEP / 2, VGS_STEP), 6)


def device_deck(kit: Kit, key: DeviceKey) -> Deck:
    vbs = VBS if key.nfin == 1 else VBS_WIDE
    vds = sorted(VDS_FIT + VDS_HOLD)
    sweeps = [dict(k=k, vbs=b, vds=d) for k, (b, d) in
              enumerate((b, d) for b in vbs for d in vds)]
    n_vgs = len(vgs_axis())
    card = kit.model_card(key.process)
    text = _ENV.get_template("device_dc.sp.j2").render(
        model=key.model, nfin=key.nfin, length=GATE_LENGTH, process=key.process,
        temperature=f"{key.temperature:g}", model_card=card, sweeps=sweeps,
        sign=1 if key.kind == "n" else -1, vgs_max=VGS_MAX, vgs_step=VGS_STEP, n_vgs=n_vgs)
    expect = tuple(f"p{s['k']}_{i}" for s in sweeps for i in range(n_vgs))
    return Deck(name=f"device.{key.name}", text=text, includes=(card, kit.osdi), expect=expect,
                meta=dict(vbs=vbs, vds=vds))


def run_sweeps(kit: Kit, sim: Simulator, keys: list[DeviceKey], jobs: int = 3) -> dict[DeviceKey, Sweep]:
    def work(key):
        deck = device_deck(kit, key)
        res = sim.run(deck)
        return key, deck, res

    out = {}
    for key, deck, res in run_all(keys, work, jobs, progress=False):
        vbs, vds = deck.meta["vbs"], deck.meta["vds"]
        n = len(vgs_axis())
        cur = np.array([[[res.values[f"p{kb * len(vds) + kd}_{i}"] for i in range(n)]
                         for kd in range(len(vds))] for kb in range(len(vbs))])
        if not np.all(np.isfinite(cur)) or np.any(cur <= 0):
            raise KitError(f"deck {deck.name}: non-positive or non-finite drain current")
        out[key] = Sweep(key, vgs_axis(), np.array(vds), np.array(vbs), cur)
    return out


# --- the cells' own devices ---------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    kind: str             # "n" or "p"
    drain: str
    gate: str
    source: str
    nfin: int


@lru_cache(maxsize=None)
def sizes(kit: Kit, cell: str, flavour: str) -> tuple[Device, ...]:
    """Each transistor of the plain netlist with its nfin (the .cdl's w= is ignored: BSIM-CMG
    takes nfin). A length other than GATE_LENGTH is refused, since the fits assume it."""
    path = kit.netlist(flavour, "cdl")
    full = f"{cell}_ASAP7_75t_{flavour}"
    sub = parse_subckts(path).get(full)
    if sub is None:
        raise KitError(f"unknown cell {cell!r}: {full} is not in {path}")
    out = []
    for line in sub.body:
        if line[0] not in "mM":
            continue
        tok = line.split()
        params = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
        if params.get("l") != GATE_LENGTH:
            raise KitError(f"{full} {tok[0]}: l={params.get('l')}, the fits assume l={GATE_LENGTH}")
        out.append(Device(tok[0], tok[5][0].lower(), tok[1], tok[2], tok[3], int(params["nfin"])))
    return tuple(out)


@lru_cache(maxsize=None)
def fin_geometry(card: Path, model: str) -> tuple[float, float]:
    """(hfin, tfin) in m of one model in a card: the fin's effective width is 2*hfin + tfin."""
    text = read_text(card)
    m = re.search(rf"^\.model\s+{model}\s.*?(?=^\.model|\Z)", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"{card}: no model {model}")
    vals = {}
    for name in ("hfin", "tfin"):
        v = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", m.group(0))
        if not v:
            raise KitError(f"{card}: model {model} has no {name}")
        vals[name] = float(v.group(1))
    return vals["hfin"], vals["tfin"]
