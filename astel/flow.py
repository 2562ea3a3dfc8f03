"""The spine flow: kit -> netlists -> characterisation -> Liberty.

One library, one corner, a list of cells, for each netlist kind (the kit's
schematic, and Magic's extraction of the kit's layout checked by netgen).
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

from .characterize import characterize
from .corner import Conditions, conditions
from .kit import Kit, Library
from .liberty.header import Grids, read_grids
from .liberty.model import CellData
from .liberty.write import write_liberty
from .models import cache_dir
from .netlist.extract import extract_cell, lvs
from .netlist.schematic import CellNetlist, save, schematic

SPINE_CELLS = ("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1")
SPINE_CORNER = "tt_025C_1v80"


def extracted(kit: Kit, lib: Library, cell: str) -> CellNetlist:
    """Magic extraction of the kit layout, accepted only if netgen matches it."""
    name = lib.require(cell)
    work = Path(tempfile.mkdtemp(prefix=f"ext_{cell}_", dir=cache_dir()))
    path = extract_cell(kit, lib, cell, work)
    ok, summary = lvs(kit, lib, cell, path, work)
    if not ok:
        raise RuntimeError(f"lvs {name}: extraction does not match the schematic ({summary})")
    return save(name, path.read_text(), "extracted")


def netlists(kit: Kit, lib: Library, cells, kind: str) -> list[CellNetlist]:
    if kind == "schematic":
        return [schematic(lib, c) for c in cells]
    if kind == "extracted":
        return [extracted(kit, lib, c) for c in cells]
    raise ValueError(f"unknown netlist kind {kind!r} (schematic, extracted)")


@dataclass
class Built:
    kind: str
    liberty: Path
    cells: list[CellData]
    nets: list[CellNetlist]


def library_name(lib: Library, corner: str, kind: str) -> str:
    return f"astel_{lib.name}__{corner}" + ("_ext" if kind == "extracted" else "")


def grids_for(lib: Library, corner: str, nets: list[CellNetlist]) -> dict[str, Grids]:
    text = lib.shipped_liberty_text(corner)
    return {n.cell: read_grids(text, n.cell, f"{lib.name} {corner}") for n in nets}


def build(kit: Kit, lib: Library, corner: str, cells, kind: str, outdir: Path) -> Built:
    cond: Conditions = conditions(kit, lib, corner)
    nets = netlists(kit, lib, cells, kind)
    data = characterize(lib, cond, nets, grids_for(lib, corner, nets))
    name = library_name(lib, corner, kind)
    path = write_liberty(Path(outdir) / f"{name}.lib", name, cond.header, data,
                         f"{name}: {lib.name} {kind} netlists, corner {corner}")
    return Built(kind, path, data, nets)
