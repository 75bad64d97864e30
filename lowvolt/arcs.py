"""Timing arcs of a cell: one per (related_pin, output, sensitising side-input state)."""
from __future__ import annotations

from dataclasses import dataclass

from .logic import CellLogic, SideState, pin_sense, side_states


@dataclass(frozen=True)
class Arc:
    cell: str              # base name, e.g. NAND3xp33
    related_pin: str
    pin: str               # the output the arc ends on
    side: SideState
    pin_timing_sense: str  # the pin pair's sense over all states (non_unate for XNOR)
    n_states: int          # how many side states sensitise this pin pair

    @property
    def timing_sense(self) -> str:
        return self.side.timing_sense

    @property
    def when(self) -> str | None:
        # A pair with a single sensitising state needs no condition, as in the shipped library.
        return self.side.when if self.n_states > 1 and self.side.state else None

    @property
    def sdf_cond(self) -> str | None:
        return self.side.sdf_cond if self.when else None

    @property
    def key(self) -> str:
        state = "".join(f"{n}{v}" for n, v in self.side.state)
        return f"{self.related_pin}_{self.pin}" + (f"_{state}" if state else "")


def cell_arcs(cell: str, logic: CellLogic) -> list[Arc]:
    arcs = []
    for out in logic.outputs:
        for pin in logic.inputs:
            states = side_states(logic, pin, out)
            sense = pin_sense(states) if states else None
            for s in states:
                arcs.append(Arc(cell, pin, out, s, sense, len(states)))
    return arcs
