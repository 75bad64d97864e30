"""Cell netlists from the kit, plain (.cdl) or Calibre-extracted (.sp), made fit for ngspice's
OSDI BSIM-CMG: instance names start with N, and w= is dropped (BSIM-CMG takes nfin and l)."""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .kit import Kit, KitError, cell_name

SUPPLY_PINS = ("VDD", "VSS")


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    body: tuple[str, ...]


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def is_nmos(self) -> bool:
        return self.model.lower().startswith("n")


@dataclass(frozen=True)
class CellNetlist:
    """One cell's subckt and every subckt it calls, rewritten for ngspice."""
    cell: str
    ports: tuple[str, ...]
    text: str
    kind: str = "pex"

    @property
    def flavour(self) -> str:
        """R, L or SL, from the kit's cell name (INVx2_ASAP7_75t_SL)."""
        return self.cell.rsplit("_", 1)[1]

    @property
    def inputs_outputs(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in SUPPLY_PINS)

    def instance(self, name: str, nodes: dict[str, str]) -> str:
        """An X line that connects ports by name, whatever order the file gives them."""
        missing = [p for p in self.ports if p not in nodes]
        if missing:
            raise KitError(f"{self.cell}: no node given for port(s) {', '.join(missing)}")
        return f"X{name} " + " ".join(nodes[p] for p in self.ports) + f" {self.cell}"


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


@lru_cache(maxsize=None)
def parse_subckts(path: Path) -> dict[str, Subckt]:
    subckts: dict[str, Subckt] = {}
    current = None
    for line in _logical_lines(path.read_text()):
        low = line.lower()
        if low.startswith(".subckt"):
            tok = line.split()
            current = (tok[1], tuple(t for t in tok[2:] if "=" not in t), [])
        elif low.startswith(".ends"):
            if current is not None:
                subckts[current[0]] = Subckt(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    return subckts


def _rewrite(line: str) -> str:
    """M->N instance names; drop w= and the extractor's $X/$Y coordinates."""
    tok = [t for t in line.split() if not t.startswith("$")]
    if tok[0][0] in "mM":
        tok[0] = "N" + tok[0][1:]
        tok = [t for t in tok if not t.lower().startswith("w=")]
    return " ".join(tok)


def _called(sub: Subckt) -> list[str]:
    return [line.split()[-1] for line in sub.body if line[0] in "xX"]


def transistors(sub: Subckt) -> list[Transistor]:
    out = []
    for line in sub.body:
        if line[0] in "mM":
            t = line.split()
            out.append(Transistor(t[0], t[1], t[2], t[3], t[4], t[5]))
    return out


def load_cell(kit: Kit, cell: str, flavour: str, kind: str = "pex") -> CellNetlist:
    """The cell and the parasitic subckts it calls, as ngspice text, as the kit's file holds
    them (a test that plants a fault in a netlist points the kit at a patched copy)."""
    path = kit.netlist(flavour, kind)
    subs = parse_subckts(path)
    full = cell_name(cell, flavour)
    if full not in subs:
        raise KitError(f"unknown cell {cell!r}: {full} is not in {path}")
    order, todo = [], [full]
    while todo:
        name = todo.pop()
        if name in order:
            continue
        if name not in subs:
            raise KitError(f"{path.name}: {full} calls subckt {name}, which the file lacks")
        order.append(name)
        todo.extend(_called(subs[name]))
    blocks = []
    for name in reversed(order):
        sub = subs[name]
        body = [_rewrite(line) for line in sub.body]
        blocks.append("\n".join([f".subckt {sub.name} {' '.join(sub.ports)}", *body, ".ends"]))
    return CellNetlist(cell=full, ports=subs[full].ports, text="\n\n".join(blocks) + "\n", kind=kind)


def cell_transistors(kit: Kit, cell: str, flavour: str) -> tuple[tuple[str, ...], list[Transistor]]:
    """Ports and transistors of the plain netlist, for the switch-level logic."""
    subs = parse_subckts(kit.netlist(flavour, "cdl"))
    full = cell_name(cell, flavour)
    if full not in subs:
        raise KitError(f"unknown cell {cell!r}: {full} is not in the {flavour} netlist")
    return subs[full].ports, transistors(subs[full])
