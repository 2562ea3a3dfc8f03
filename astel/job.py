"""Characterisation with its checks: the cells at the specification's corners,
schematic and extracted netlists, from the kit to judged Liberty. One pool
runs it all: extraction, characterisation, and the independent harness on
each candidate library as soon as it is written; then the gates judge each
library and only the cells they keep are written.
"""
from __future__ import annotations

import resource
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import gate, models, spice
from . import characterize as ch
from .bounds import CORNERS as SPEC_CORNERS
from .check import power as pw
from .check import shipped as sh
from .check import sta
from .check.agree import variant
from .check.direct import harness
from .check.direct.rows import Row, summary
from .corner import Conditions
from .flow import KINDS, MAIN_CELLS, TT_CORNER, Built, Group, note, plan_run, shipped_cells
from .kit import Kit
from .liberty import read as libread
from .liberty.write import write_liberty
from .pool import Pool
from .store import Store

CORNERS = tuple(SPEC_CORNERS)        # tt 25 C, ss 125 C, ff -40 C, ss 150 C (extrapolation)


def kinds_at(corner: str) -> tuple[str, ...]:
    """An extrapolated corner is a what-if: the schematic netlist only."""
    return ("schematic",) if SPEC_CORNERS.get(corner, {}).get("extrapolation") else KINDS


@dataclass
class LibraryResult:
    """One library (a corner and a netlist kind): every cell characterised (the
    candidate), judged by the gates, and the cells kept written."""
    name: str                  # the library's name (astel_<library>__<corner>[_ext])
    built: Built               # built.liberty: the written library (None: every cell left out)
    cond: Conditions
    candidate: libread.Library  # every cell characterised, before the gates
    cin_inv: float             # Cin(inv_1.A) as characterised (the flop loads, the SDC)
    direct: list[Row] = field(default_factory=list)       # the independent harness, every cell
    shipped: list[sh.Point] | None = None   # every cell against the kit; None: no shipped table here
    kept: list[str] = field(default_factory=list)          # full cell names written
    left_out: list[gate.Miss] = field(default_factory=list)
    ours: libread.Library | None = None   # the written Liberty, read back
    sta_lines: list[str] = field(default_factory=list)
    power: pw.Comparison | None = None    # report_power beside the kit's, where it ships the corner
    power_note: str = ""                  # why report_power was not run
    group: Group | None = None            # what write_judged writes from
    shipped_written: list[sh.Point] | None = None   # the written library against the kit

    @property
    def direct_summary(self):
        return summary(self.direct)

    @property
    def medians(self):
        """The written library's class medians against the kit's table."""
        return sh.medians(self.shipped_written) if self.shipped_written is not None else {}


@dataclass
class JobResult:
    outdir: Path
    groups: dict[tuple[str, str], LibraryResult]       # (corner, kind)
    stats: spice.RunStats
    wall_s: float
    load_cpu_s: float
    kit_libs: dict[str, libread.Library] = field(default_factory=dict)   # shipped, per corner
    busy_cores: float = 0.0
    reused: int = 0                 # decks whose stored results this run took
    figures: list[gate.Figure] = field(default_factory=list)

    @property
    def corners(self) -> list[str]:
        return list(dict.fromkeys(c for c, _ in self.groups))

    def at(self, kind: str, corner: str = TT_CORNER) -> LibraryResult:
        return self.groups[(corner, kind)]


def load_cost(cond: Conditions, netlist: Path, runs: int = 3) -> float:
    """CPU seconds one ngspice process spends loading models and a netlist."""
    total = 0.0
    for _ in range(runs):
        d = Path(tempfile.mkdtemp(prefix="load_", dir=spice.workroot()))
        (d / "deck.sp").write_text(spice.render(spice.template("load_only.sp"),
                                                models=cond.models, netlist=netlist))
        (d / ".spiceinit").write_text(models.spiceinit(cond.models))
        r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=subprocess.DEVNULL,
                       stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL, check=True)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        total += (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    return total / runs


def run(outdir: Path, kit: Kit | None = None, corners=CORNERS, cells=MAIN_CELLS,
        store: Store | None = None, sample: bool = False, libs=("hd",), kinds=None,
        model_set: str | None = None, power: bool = True) -> JobResult:
    """Characterise every library, check it with the harness and the kit's
    tables, and write only the cells the gates keep (astel/gate.py).
    Candidates (every cell) go to OUT/candidates, the written libraries to
    OUT. sample: the harness takes its fixed small set of points (CI's fresh
    run) instead of every held-out point. model_set: the kit's model set (the
    specification's if None). power: report_power beside the kit's where it
    ships the corner."""
    if len(libs) != 1:
        raise ValueError(f"one library a run ({', '.join(libs)} named)")
    # Cin(inv_1.A), measured in the library itself, is the unit of the flop loads
    # and the test designs' output loads: inv_1 is characterised in every run
    cells = tuple(cells) if "inv_1" in cells else ("inv_1",) + tuple(cells)
    t0 = time.time()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit = kit or Kit()
    outdir = Path(outdir)
    pool = Pool(store=store)
    shipped = {(lib.name, c): shipped_cells(lib, c, cells)
               for lib in map(kit.library, libs) for c in corners if c in lib.shipped_corners()}
    groups: dict[tuple[str, str], LibraryResult] = {}

    def on_library(g: Group):
        cand = libread.read(g.liberty)
        k = LibraryResult(g.liberty.stem, g.built, g.cond, cand, cand.cin_inv(), group=g)
        if (g.lib.name, g.cond.name) in shipped:
            k.shipped = sh.compare(cand, shipped[(g.lib.name, g.cond.name)])
        groups[(g.cond.name, g.kind)] = k
        harness.submit(pool, cand, k.built.nets, g.cond.models, k.cin_inv, then=k.direct.extend,
                       sample=sample)

    plan_run(pool, kit, libs, corners, kinds or kinds_at, cells, outdir / "candidates", on_library,
             model_set=model_set)
    pool.run()
    for (corner, _), k in groups.items():
        write_judged(k.group, k, outdir, shipped.get((k.group.lib.name, corner)), power)
    wall = time.time() - t0
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    first = next(iter(groups.values()))
    order = {c: i for i, c in enumerate(corners)}
    groups = dict(sorted(groups.items(), key=lambda kv: (order[kv[0][0]], KINDS.index(kv[0][1]))))
    res = JobResult(outdir, groups, spice.STATS, wall,
                      load_cost(first.cond, first.built.nets[-1].path),
                      {c: v for (_, c), v in shipped.items()}, cpu / wall, pool.reused)
    res.figures = figures(res)
    return res


def write_judged(g: Group, k: LibraryResult, outdir: Path, kit_lib: libread.Library | None,
                 power: bool = True) -> None:
    """Judge a candidate library and write the cells the gates keep; a library
    whose every cell is left out is not written (an earlier file of that name
    is removed, so no file holds a model that missed). power: run OpenSTA
    report_power on the all-cells design beside the kit's where the kit ships the
    corner."""
    k.kept, k.left_out = gate.judge(g.cells, k.shipped, k.direct, g.kind)
    for m in k.left_out:
        print(f"left out: {g.lib.name} {g.cond.name} {g.kind} {m.short}: {m.gate} gate, {m.text}",
              file=sys.stderr, flush=True)
    path = Path(outdir) / g.liberty.name
    if not k.kept:
        path.unlink(missing_ok=True)
        k.built = Built(g.kind, None, [], [g.nets[c] for c in g.cells])
        return
    gone = ", ".join(f"{m.short} ({m.gate} gate: {m.what})" for m in k.left_out)
    drop = gate.checks_left_out(k.left_out)
    cells = [replace(g.data[c], constraints=[a for a in g.data[c].constraints
                                             if a.timing_type not in drop.get(c, ())])
             for c in k.kept]
    path = write_liberty(path, g.liberty.stem, g.cond.header, cells,
                         note(g.lib, g.cond, g.kind) + f"; Cin(inv_1.A) {k.cin_inv:.9g} pF"
                         + (f"; left out by ASTEL's gates: {gone}" if gone else ""))
    k.built = Built(g.kind, path, cells, [g.nets[c] for c in g.cells])
    k.ours = libread.read(path)
    k.sta_lines = sta.read_check([path])
    if kit_lib is not None:
        k.shipped_written = sh.compare(k.ours, kit_lib)
    if kit_lib is not None and power:
        # report_power is a report, not a gate: on what is written, in the design
        # variant it holds the cells for (agree.variant)
        k.power = pw.compare_all_cells(path, Path(outdir) / f"power_{g.cond.name}_{g.kind}")
        how = variant(k.ours)
        k.power_note = "" if how["flops"] and how["async_reset"] and not how["structural"] else \
            ("on the design " + ("of the library's own cells in a chain (no inverter written)"
                                 if how["structural"] else "without flops" if not how["flops"]
                                 else "with q4 a plain flop (no dfrtp_1 written)"))


def figures(res: JobResult) -> list[gate.Figure]:
    """Every gate's figure on every written library: all must be met."""
    out = []
    for (corner, kind), k in res.groups.items():
        if k.ours is not None:
            out += gate.figures(f"written.{corner}.{kind}", k.kept, k.shipped_written, k.direct, kind,
                                k.left_out)
    return out
