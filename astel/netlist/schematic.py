"""The kit's schematic netlist of one cell, cut out into a file ngspice includes."""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from ..fsutil import atomic_write
from ..kit import Library
from ..models import cache_dir


@dataclass(frozen=True)
class CellNetlist:
    cell: str            # full subckt name
    path: Path
    ports: tuple[str, ...]
    kind: str            # schematic, extracted, or the name of a changed copy

    @property
    def text(self) -> str:
        return self.path.read_text()


def subckt_text(text: str, cell: str, where: str) -> str:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends[^\n]*\n?", text, re.S | re.M | re.I)
    if not m:
        raise LookupError(f"{where}: subckt {cell} not found")
    return m.group(0)


def ports_of(subckt: str) -> tuple[str, ...]:
    m = re.search(r"^\.subckt\s+(.*)$", subckt, re.M | re.I)
    if not m:
        raise LookupError("no .subckt line")
    return tuple(t for t in m.group(1).split()[1:] if "=" not in t)


# Bulk pins tie to their rails: VPB (n-well) to VPWR, VNB (p-well) to VGND.
SUPPLY_NODE = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def port_nodes(ports) -> list[str]:
    """Deck node for each subckt port: supplies and bulks to the rails, signals by name."""
    return [SUPPLY_NODE.get(p, p) for p in ports]


# Terminal count per element letter; X lines carry all their nodes before the
# subckt name (the last token before any name=value).
_TERMINALS = {"M": 4, "C": 2, "R": 2, "L": 2, "D": 2, "Q": 3}


def internal_nodes(net: CellNetlist) -> list[str]:
    """Nodes of the cell's device, C and R lines that are not ports, in first-use
    order (for a flop: the stored state a DC solution must be told about)."""
    text = re.sub(r"\n\+", " ", net.text)        # join continuation lines
    ports = {p.lower() for p in net.ports}
    seen: dict[str, None] = {}
    inside = False
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        kind = head[0].upper()
        if kind == "X":
            plain = [t for t in tok[1:] if "=" not in t]
            nodes = plain[:-1]
        elif kind in _TERMINALS:
            nodes = tok[1:1 + _TERMINALS[kind]]
        else:
            continue
        for n in nodes:
            if n.lower() not in ports and n != "0":
                seen.setdefault(n)
    return list(seen)


def save(cell: str, text: str, kind: str) -> CellNetlist:
    """Write a cell netlist into the cache under a content-addressed name."""
    key = hashlib.sha1(text.encode()).hexdigest()[:10]
    path = cache_dir() / "netlists" / f"{cell}.{kind}.{key}.spice"
    if not path.exists():
        atomic_write(path, text)
    return CellNetlist(cell, path, ports_of(text), kind)


def schematic(lib: Library, cell: str) -> CellNetlist:
    name = lib.require(cell)
    if lib.netlist_kind != "spice":
        raise NotImplementedError(f"{name}: {lib.name} has only CDL; CDL conversion is not built yet")
    return save(name, subckt_text(lib.netlist_text, name, str(lib.netlist)), "schematic")
