"""A direct ngspice check of the scaling model's r(V): an inverter of single kit devices with
a large load and a near-step input, whose delay ratio between two supplies is what the model's
step delay per farad predicts."""
from __future__ import annotations

from dataclasses import dataclass

from .decks import _ENV, ABSTOL_FLOOR, Deck
from .devsweep import DeviceKey
from .kit import Kit
from .simulate import Simulator

RAMP_FRACTION = 1e-3     # input ramp as a share of the output's time constant: a near step
STEPS = 4000             # transient steps per output time constant
# Newton's absolute current tolerance as a share of the load current C V / tau, with the arc
# decks' floor (below it Newton fails on BSIM-CMG's ~1e-13 A rounding noise).
CURRENT_TOL = 1e-6


@dataclass(frozen=True)
class InverterDelay:
    fall: float          # s, input rising
    rise: float


def inverter_deck(kit: Kit, process: str, temperature: float, flavour: str, vdd: float,
                  nfin_n: int, nfin_p: int, load: float, tau: float) -> Deck:
    """tau: a guess at C V / I_on (s) that sizes the window and the step."""
    n, p = (DeviceKey(process, temperature, flavour, k) for k in "np")
    t_edge, ramp = 2 * tau, RAMP_FRACTION * tau
    t_back = t_edge + 20 * tau
    card = kit.model_card(process)
    text = _ENV.get_template("inverter_step.sp.j2").render(
        nmodel=n.model, pmodel=p.model, nfin_n=nfin_n, nfin_p=nfin_p, process=process,
        temperature=f"{temperature:g}", vdd=vdd, load=load, model_card=card,
        abstol=max(CURRENT_TOL * load * vdd / tau, ABSTOL_FLOOR), t_edge=t_edge, ramp=ramp, t_back=t_back,
        tstep=tau / STEPS, tstop=t_back + 20 * tau)
    return Deck(name=f"inverter.{flavour}.{process}.{vdd:g}V", text=text,
                includes=(card, kit.osdi), expect=("tfall", "trise"))


def inverter_delay(kit: Kit, sim: Simulator, process: str, temperature: float, flavour: str,
                   vdd: float, nfin_n: int, nfin_p: int, load: float, tau: float) -> InverterDelay:
    res = sim.run(inverter_deck(kit, process, temperature, flavour, vdd, nfin_n, nfin_p, load, tau))
    return InverterDelay(res.values["tfall"], res.values["trise"])
