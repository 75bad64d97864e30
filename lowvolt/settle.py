"""Re-running a two-edge transient (the path decks) until it is trusted: an output that has not
reached its rail is re-run with a longer window, an edge faster than the step cap allows with a
finer cap; anything else fails."""
from __future__ import annotations

from typing import Callable

from .decks import STEPS_PER_EDGE, Deck
from .simulate import SimulationError, Simulator


def settled_run(sim: Simulator, make_deck: Callable[[int, float | None], Deck],
                fastest: Callable[[dict], float], max_reruns: int, what: str) -> tuple[Deck, dict]:
    """make_deck(stretch, tmax) -> a deck whose meta holds vdd, tmax and out_rise (the output's
    direction on each of the two edges, measured as v1, v2 where it has settled); fastest(values)
    -> the fastest measured edge, seconds. Returns the deck kept and its values."""
    stretch, tmax = 0, None
    for _ in range(max_reruns):
        deck = make_deck(stretch, tmax)
        try:
            v = sim.run(deck).values
        except SimulationError as e:
            if e.unmeasured:
                sim.discard(e)
                stretch += 1
                continue
            raise
        vdd = deck.meta["vdd"]
        if any(abs(v[f"v{n}"] - (vdd if r else 0.0)) > 0.02 * vdd
               for n, r in zip((1, 2), deck.meta["out_rise"])):
            stretch += 1
            continue
        f = fastest(v)
        if not f > 0 or deck.meta["tmax"] > 1.05 * f / STEPS_PER_EDGE:
            tmax = (f if f > 0 else deck.meta["tmax"]) / STEPS_PER_EDGE / 1.2
            continue
        return deck, v
    raise SimulationError(deck.name, None, f"{what} window and step did not settle after re-runs")
