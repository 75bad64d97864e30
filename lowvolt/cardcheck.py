"""What ngspice says of the kit's model cards, held to the spec's record.

The cards are the kit's HSPICE level-72 BSIM-CMG cards (version=107); ngspice runs them through
the OSDI build of BSIM-CMG 111.0.0, which does not know four of their parameters and ignores
them with a warning (spec.toml [ngspice] ignored_card_parameters). Every characterisation first
loads each card it uses with one device of every model the cells use: a warning not on that
record (another parameter, another kind of warning, a model that fails to load) ends the run
with an error naming the card, never a table built on a card ngspice read differently."""
from __future__ import annotations

import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .kit import FLAVOURS, Kit, KitError
from .simulate import spiceinit
from .spec import spec

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
# every model the cells' netlists name: n and p devices of each flavour
MODELS = tuple(f"{k}mos_{FLAVOURS[f][1]}" for k in "np" for f in FLAVOURS)
_ISSUE = re.compile(r"^Warning: Model issue on line \d+ :$")
_MODEL = re.compile(r"^\s*\.model\s+(\S+)", re.I)
_IGNORED = re.compile(r"^unrecognized parameter \((\w+)\) - ignored$")
_BAD = re.compile(r"^\s*(warning|error|fatal)\b", re.I)


@dataclass(frozen=True)
class CardWarnings:
    card: str
    ignored: dict[str, tuple[str, ...]]   # model -> the parameters ngspice ignored in it
    other: tuple[str, ...]                # any other warning or error line, as printed


def record() -> tuple[str, ...]:
    return tuple(spec()["ngspice"]["ignored_card_parameters"])


def parse(log: str, card: str) -> CardWarnings:
    """ngspice's output on the card deck: the ignored parameters per model, and every other
    line that warns or errs (a line of a model-issue block it does not know is one too)."""
    ignored: dict[str, list[str]] = {}
    other: list[str] = []
    lines = log.splitlines()
    k = 0
    while k < len(lines):
        line = lines[k].rstrip()
        if _ISSUE.match(line.strip()):
            m = _MODEL.match(lines[k + 1]) if k + 1 < len(lines) else None
            if not m:
                other.append(line.strip())
                k += 1
                continue
            model, k = m.group(1), k + 2
            params = ignored.setdefault(model, [])
            while k < len(lines) and lines[k].strip() and not _ISSUE.match(lines[k].strip()) \
                    and not lines[k].startswith(("Doing analysis", "Using ")):
                p = _IGNORED.match(lines[k].strip())
                if p:
                    params.append(p.group(1))
                else:
                    other.append(f"{model}: {lines[k].strip()}")
                k += 1
            continue
        if _BAD.match(line) and not line.strip().startswith("Warning: Model issue"):
            other.append(line.strip())
        k += 1
    return CardWarnings(card, {m: tuple(p) for m, p in ignored.items()}, tuple(other))


def card_warnings(kit: Kit, process: str, temperature: float = 25.0) -> CardWarnings:
    """Load one process corner's card in ngspice with one device of each model; what it says."""
    card = kit.model_card(process)
    deck = _ENV.get_template("card_check.sp.j2").render(
        card=card.name, model_card=card, temperature=temperature, vdd=0.7, models=MODELS)
    with tempfile.TemporaryDirectory(prefix="lowvolt-card-") as d:
        Path(d, ".spiceinit").write_text(spiceinit(kit.osdi))
        Path(d, "card.sp").write_text(deck)
        proc = subprocess.run(["ngspice", "-b", "card.sp"], cwd=d, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise KitError(f"ngspice could not load model card {card} (status {proc.returncode}):\n{log[-2000:]}")
    return parse(log, str(card))


def unexpected(w: CardWarnings) -> list[str]:
    """What a card's load said beyond the record, one line each; [] when it says exactly the
    record for every model (a model not reported at all is no proof it was read: listed)."""
    want = set(record())
    out = [f"{w.card}: {line}" for line in w.other]
    for model in MODELS:
        got = set(w.ignored.get(model, ()))
        if got != want:
            out.append(f"{w.card}: {model} ignores {sorted(got)}, the record says {sorted(want)}")
    out += [f"{w.card}: {m} is no model the cells use" for m in w.ignored if m not in MODELS]
    return out


def check_cards(kit: Kit, processes) -> None:
    """Every card the run uses says exactly the record; else a KitError naming what it said."""
    bad = [line for p in sorted(set(processes)) for line in unexpected(card_warnings(kit, p))]
    if bad:
        raise KitError("ngspice's warnings on the model cards differ from the record "
                       "(spec.toml [ngspice]):\n  " + "\n  ".join(bad))
