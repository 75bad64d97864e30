"""The predicted cell_rise / cell_fall tables of `lowvolt fit --lib-dir` (scaling.py), written
as files so that the datasheet draws them beside the measured Liberty without re-running the
device model."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

from .files import write_atomic


@dataclass
class PredictedTables:
    """One cell at one corner, on the target library's grid (library time unit), one entry
    per timing group as dict(pin, related_pin, when, cell_rise, cell_fall)."""
    cell: str
    flavour: str
    nominal: str
    corner: str
    index_1: list[float]
    index_2: list[float]
    groups: list[dict]

    def write(self, folder: Path) -> Path:
        path = Path(folder) / self.corner / f"{self.cell}_ASAP7_75t_{self.flavour}.json"
        write_atomic(path, json.dumps(asdict(self), indent=1) + "\n")
        return path


def read_prediction(folder: Path, corner: str, cell: str, flavour: str) -> PredictedTables | None:
    """The prediction `lowvolt fit --lib-dir` wrote, or None where it has not been made."""
    path = Path(folder) / corner / f"{cell}_ASAP7_75t_{flavour}.json"
    return PredictedTables(**json.loads(path.read_text())) if path.exists() else None
