"""The flow: kit -> netlists -> characterisation -> Liberty, for any libraries,
corners, netlist kinds and cells.

`plan_run` puts every task of a run into one pool (astel/pool.py): Magic
extractions, and each cell's decks at every corner as soon as its netlist is
there, so extraction overlaps simulation and no corner waits for another. A
library is written as soon as its last cell is in. `build` is the plain,
phased form for one library at one corner (extract, then simulate).
"""
from __future__ import annotations

import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import characterize as ch
from .corner import Conditions, conditions, nearest_shipped, parse
from .kit import Kit, Library
from .liberty import read as libread
from .liberty.header import Grids, grids_of
from .liberty.model import CellData
from .liberty.write import write_liberty
from .models import cache_dir
from .netlist.extract import extract_cell, lvs
from .netlist.schematic import CellNetlist, save, schematic

# The cells the main job characterises by default: what ASTEL builds in hd today.
MAIN_CELLS = ("inv_1", "nand2_1", "o21ai_1", "xor2_1", "mux2i_1", "clkbuf_8", "dfxtp_1", "dfxtp_4",
              "dfrtp_1")
# The state choice of combinational arcs, stated in every Liberty's comment.
STATES = ("combinational arcs: a timing group per related pin and timing_sense, each table the "
          "largest over the side-input states of that sense; output internal_power per related "
          "pin, the largest over every sensitising state; input-pin internal_power per still "
          "state (when)")
TT_CORNER = "tt_025C_1v80"        # the typical corner, where CI characterises afresh
KINDS = ("schematic", "extracted")


def extracted(kit: Kit, lib: Library, cell: str) -> CellNetlist:
    """Magic extraction of the kit layout, accepted only if netgen matches it."""
    name = lib.require(cell)
    work = Path(tempfile.mkdtemp(prefix=f"ext_{cell}_", dir=cache_dir()))
    path = extract_cell(kit, lib, cell, work)
    ok, summary = lvs(kit, lib, cell, path, work)
    if not ok:
        raise RuntimeError(f"lvs {name}: extraction does not match the schematic ({summary})")
    return save(name, path.read_text(), "extracted")


def extract_task(arg) -> tuple[CellNetlist, None]:
    """Pool task: (kit, lib, cell) -> the extracted netlist."""
    return extracted(*arg), None


def check_kind(kind: str) -> str:
    if kind not in KINDS:
        raise ValueError(f"unknown netlist kind {kind!r} ({', '.join(KINDS)})")
    return kind


@dataclass
class Built:
    kind: str
    liberty: Path
    cells: list[CellData]
    nets: list[CellNetlist]


def library_name(lib: Library, corner: str, kind: str) -> str:
    return f"astel_{lib.name}__{corner}" + ("_ext" if kind == "extracted" else "")


def parse_library_name(name: str) -> tuple[str, str, str]:
    """(library, corner, netlist kind) from a name library_name() wrote."""
    m = re.fullmatch(r"astel_(sky130_fd_sc_\w+?)__(\w+?_\w+?_\w+?)(_ext)?", name)
    if not m:
        raise ValueError(f"{name}: not an ASTEL library name (astel_<library>__<corner>[_ext])")
    return m.group(1), m.group(2), "extracted" if m.group(3) else "schematic"


def grids_for(lib: Library, corner: str, nets: list[CellNetlist]) -> dict[str, Grids]:
    """Each cell's grids from the shipped corner of the same process nearest to `corner`."""
    kit = shipped_cells(lib, nearest_shipped(lib, parse(corner)), sorted({n.cell for n in nets}))
    return {n.cell: grids_of(kit.cell(n.cell)) for n in nets}


def shipped_cells(lib: Library, corner: str, cells) -> libread.Library:
    """The kit's shipped Liberty, cut to the named cells first (a whole library
    takes liberty-parser ~10 s)."""
    where = str(lib.shipped_liberty(corner))
    return libread.parse(libread.extract_cells(lib.shipped_liberty_text(corner),
                                               [lib.cell_name(c) for c in cells], where), where)


def note(lib: Library, cond: Conditions, kind: str) -> str:
    """The Liberty's comment: what it is, where its grids come from, and the
    extrapolation mark where the corner lies outside the models' range."""
    s = (f"{library_name(lib, cond.name, kind)}: {lib.name} {kind} netlists, corner {cond.name} "
         f"({cond.process}, {cond.temp:g} C, {cond.vdd:g} V); grids from the kit's {cond.grid_source}"
         f"; models: {cond.model_set} set; {STATES}")
    return s + (f"; {cond.extrapolation.upper()}" if cond.extrapolation else "")


def model_set_of(liberty_text: str) -> str:
    """The model set a Liberty written by note() names ("models: <set> set");
    a Liberty that names none is an error, never a default."""
    m = re.search(r"; models: (\w+) set\b", liberty_text[:20000])
    if not m:
        raise ValueError("Liberty names no model set (no '; models: <set> set' in its comment)")
    return m.group(1)


def write(lib: Library, cond: Conditions, kind: str, cells: list[CellData], outdir: Path) -> Path:
    name = library_name(lib, cond.name, kind)
    return write_liberty(Path(outdir) / f"{name}.lib", name, cond.header, cells, note(lib, cond, kind))


# --- one plan for many libraries, corners and netlists ----------------------------------

@dataclass
class Group:
    """One Liberty to write: a library at a corner from one netlist kind."""
    lib: Library
    cond: Conditions
    kind: str
    cells: list[str]                                 # full cell names, in order
    grids: dict[str, Grids]
    data: dict[str, CellData] = field(default_factory=dict)
    nets: dict[str, CellNetlist] = field(default_factory=dict)
    liberty: Path | None = None

    @property
    def built(self) -> Built:
        return Built(self.kind, self.liberty, [self.data[c] for c in self.cells],
                     [self.nets[c] for c in self.cells])


def plan_run(pool, kit: Kit, libs, corners, kinds, cells, outdir: Path, on_library=None,
             what=("arcs", "constraints", "leakage"), model_set: str | None = None) -> list[Group]:
    """Every task of the run into `pool`. `kinds` may be a list of kinds or a
    function corner -> kinds. Prints one line per finished cell, corner and
    netlist with the share done; on_library(group) once a library is written."""
    kinds_at = kinds if callable(kinds) else (lambda c: kinds)
    for c in corners:
        for k in kinds_at(c):
            check_kind(k)
    groups: list[Group] = []
    for lname in libs:
        lib = kit.library(lname)
        names = [lib.require(c) for c in cells]
        grids = {}
        for corner in corners:
            cond = conditions(kit, lib, corner, model_set)
            if cond.grid_source not in grids:
                got = shipped_cells(lib, cond.grid_source, cells)
                grids[cond.grid_source] = {n: grids_of(got.cell(n)) for n in names}
            groups += [Group(lib, cond, k, names, grids[cond.grid_source]) for k in kinds_at(corner)]
    total = sum(len(g.cells) for g in groups)
    count = [0]

    def cell_done(g: Group, cd: CellData):
        g.data[cd.name] = cd
        count[0] += 1
        print(f"[{count[0]:3d}/{total} {100 * count[0] // total:3d} %] {g.lib.name} {g.cond.name} "
              f"{g.kind} {cd.name.split('__')[-1]} done ({pool.ran} decks run, {pool.reused} reused)",
              file=sys.stderr, flush=True)
        if len(g.data) == len(g.cells):
            g.liberty = write(g.lib, g.cond, g.kind, [g.data[c] for c in g.cells], outdir)
            if on_library is not None:
                on_library(g)

    def net_ready(lib: Library, kind: str, net: CellNetlist):
        for g in groups:
            if g.lib.name == lib.name and g.kind == kind:
                g.nets[net.cell] = net
                ch.submit(pool, g.lib, g.cond, net, g.grids[net.cell],
                          lambda cd, g=g: cell_done(g, cd), what)

    for lname in libs:
        lib = kit.library(lname)
        kinds_here = {g.kind for g in groups if g.lib.name == lib.name}
        for kind in KINDS:
            if kind not in kinds_here:
                continue
            for c in cells:
                if kind == "schematic":
                    net_ready(lib, kind, schematic(lib, c))
                else:    # first in line: each extraction unblocks a cell at every corner
                    pool.add(extract_task, (kit, lib, c),
                             lambda net, lib=lib: net_ready(lib, "extracted", net), cost=1e12)
    return groups
