"""A kit cell as ngspice text: its subckt and every subckt it calls, from the kit's netlist file
read in place.

The extracted (.sp) files hold each cell as a subckt of M devices plus per-net parasitic
subckts (PM_<cell>%<net>) it instantiates; the plain (.cdl) files hold bare M devices. ngspice
runs BSIM-CMG through OSDI, whose instances must be N devices and take nfin and l, not w; the
extractor's $X/$Y placement tokens are comments ngspice may misread, so they go too.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ...kit import Kit, KitError

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Cell:
    name: str                 # the kit's full name, e.g. NAND3xp33_ASAP7_75t_R
    kind: str                 # pex or cdl
    ports: tuple[str, ...]    # in the file's order
    text: str                 # .subckt blocks, callees first

    @property
    def signals(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p.upper() not in SUPPLIES)

    def line(self, instance: str, nodes: dict[str, str]) -> str:
        """An X line with the ports connected by name."""
        lost = [p for p in self.ports if p not in nodes]
        if lost:
            raise KitError(f"{self.name}: no node for port(s) {', '.join(lost)}")
        return " ".join([f"X{instance}", *(nodes[p] for p in self.ports), self.name])


def _joined(text: str) -> list[str]:
    """Logical lines: '+' continuations joined, comments and blanks dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise KitError("netlist starts with a continuation line")
            lines[-1] = f"{lines[-1]} {s[1:].strip()}"
        else:
            lines.append(s)
    return lines


@lru_cache(maxsize=8)
def _blocks(path: Path) -> dict[str, tuple[tuple[str, ...], tuple[str, ...]]]:
    """Every .subckt of the file: name -> (ports, body lines)."""
    out: dict[str, tuple[tuple[str, ...], tuple[str, ...]]] = {}
    name, ports, body = None, (), []
    for s in _joined(path.read_text()):
        word = s.split()[0].lower()
        if word == ".subckt":
            tok = s.split()
            name, ports, body = tok[1], tuple(t for t in tok[2:] if "=" not in t), []
        elif word == ".ends":
            if name is not None:
                out[name] = (ports, tuple(body))
            name = None
        elif name is not None:
            body.append(s)
    return out


def _device(line: str) -> str:
    tok = [t for t in line.split() if not t.startswith("$")]
    if tok[0][0] in "mM":
        # BSIM-CMG under OSDI: an N instance, sized by nfin and l alone
        tok = ["N" + tok[0][1:]] + [t for t in tok[1:] if not t.lower().startswith("w=")]
    return " ".join(tok)


def cell(kit: Kit, name: str, flavour: str, kind: str) -> Cell:
    """The cell `name` (full kit name) from the flavour's `kind` netlist file."""
    path = kit.netlist(flavour, kind)
    blocks = _blocks(path)
    if name not in blocks:
        raise KitError(f"{path}: no subckt {name}")
    order: list[str] = []
    todo = [name]
    while todo:
        sub = todo.pop()
        if sub in order:
            continue
        if sub not in blocks:
            raise KitError(f"{path}: {name} calls subckt {sub}, which the file does not hold")
        order.append(sub)
        todo += [s.split()[-1] for s in blocks[sub][1] if s[0] in "xX"]
    text = []
    for sub in reversed(order):
        ports, body = blocks[sub]
        text.append("\n".join([f".subckt {sub} {' '.join(ports)}", *map(_device, body), ".ends"]))
    return Cell(name, kind, blocks[name][0], "\n\n".join(text) + "\n")
