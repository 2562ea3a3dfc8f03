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
from .liberty import read as libread
from .liberty.header import Grids, grids_of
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
    kit = shipped_cells(lib, corner, sorted({n.cell for n in nets}))
    return {n.cell: grids_of(kit.cell(n.cell)) for n in nets}


def shipped_cells(lib: Library, corner: str, cells) -> libread.Library:
    """The kit's shipped Liberty, cut to the named cells first (a whole library
    takes liberty-parser ~10 s)."""
    where = str(lib.shipped_liberty(corner))
    return libread.parse(libread.extract_cells(lib.shipped_liberty_text(corner),
                                               [lib.cell_name(c) for c in cells], where), where)


def build(kit: Kit, lib: Library, corner: str, cells, kind: str, outdir: Path) -> Built:
    cond: Conditions = conditions(kit, lib, corner)
    nets = netlists(kit, lib, cells, kind)
    data = characterize(lib, cond, nets, grids_for(lib, corner, nets))
    name = library_name(lib, corner, kind)
    path = write_liberty(Path(outdir) / f"{name}.lib", name, cond.header, data,
                         f"{name}: {lib.name} {kind} netlists, corner {corner}")
    return Built(kind, path, data, nets)
