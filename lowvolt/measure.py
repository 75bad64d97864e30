"""From ngspice measurements to NLDM numbers in the library's units."""
from __future__ import annotations

import numpy as np

from .decks import Deck
from .reference import Header


def edge_point(deck: Deck, values: dict[str, float], k: int, header: Header) -> dict[str, float]:
    """cell_rise, cell_fall, rise_transition, fall_transition at load k of one deck."""
    ts = header.time_scale
    out = {}
    for n, out_rise in deck.meta["edges"]:
        out["cell_rise" if out_rise else "cell_fall"] = values[f"d{n}_{k}"] / ts
        # Liberty's transition is the measured threshold-to-threshold time times the derate.
        out["rise_transition" if out_rise else "fall_transition"] = \
            values[f"s{n}_{k}"] * header.slew_derate_from_library / ts
    return out


def edge_tables(results: list[tuple[Deck, dict[str, float]]], header: Header) -> dict[str, np.ndarray]:
    """The four tables over (slew row, load column): one deck per slew, in index_1 order,
    each with both input edges for every load of its load axis."""
    rows = [[edge_point(deck, values, k, header) for k in range(deck.meta["copies"])]
            for deck, values in results]
    return {t: np.array([[p[t] for p in row] for row in rows])
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def input_capacitance(deck: Deck, values: dict[str, float], header: Header, k: int) -> tuple[float, float]:
    """Rise and fall input capacitance: the charge the ideal input source delivers during its
    own ramp, over the swing, with the output on load k.

    The Miller charge makes this depend on slew and load, so the library states it at one
    reference point: the middle of the cell's slew and load grids (see characterize)."""
    per = deck.meta["vdd"] * header.cap_scale
    # i(vin) is positive flowing into the source's + node: charging the pin reads negative.
    return -values[f"q1_{k}"] / per, values[f"q2_{k}"] / per
