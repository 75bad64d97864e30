"""From ngspice measurements to NLDM numbers in the library's units."""
from __future__ import annotations

import numpy as np

from .decks import Deck
from .reference import Header


def edge_tables(results: list[tuple[Deck, dict[str, float]]], header: Header) -> dict[str, np.ndarray]:
    """cell_rise, cell_fall, rise_transition, fall_transition over (slew row, load column).

    `results` holds one deck per slew, in index_1 order; each deck has both input edges for
    every load of index_2.
    """
    ts = header.time_scale
    rows: dict[str, list[list[float]]] = {k: [] for k in
                                          ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for deck, values in results:
        for n, out_rise in deck.meta["edges"]:
            delay = [values[f"d{n}_{k}"] / ts for k in range(deck.meta["copies"])]
            # Liberty's transition is the measured threshold-to-threshold time times the derate.
            slew = [values[f"s{n}_{k}"] * header.slew_derate_from_library / ts
                    for k in range(deck.meta["copies"])]
            rows["cell_rise" if out_rise else "cell_fall"].append(delay)
            rows["rise_transition" if out_rise else "fall_transition"].append(slew)
    return {k: np.array(v) for k, v in rows.items()}


def input_capacitance(deck: Deck, values: dict[str, float], header: Header, k: int) -> tuple[float, float]:
    """Rise and fall input capacitance: the charge the ideal input source delivers during its
    own ramp, over the swing, with the output on load k.

    The Miller charge makes this depend on slew and load, so the library states it at one
    reference point: the middle of the cell's slew and load grids (see characterize)."""
    per = deck.meta["vdd"] * header.cap_scale
    # i(vin) is positive flowing into the source's + node: charging the pin reads negative.
    return -values[f"q1_{k}"] / per, values[f"q2_{k}"] / per
