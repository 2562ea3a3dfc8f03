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
    kind: str            # schematic, extracted, or a fault's name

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
