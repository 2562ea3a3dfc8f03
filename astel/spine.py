"""The spine: hd's inv_1, nand2_1, clkbuf_8 and dfxtp_1 at the spec's corners,
schematic and extracted netlists, from the kit to checked Liberty, with every
figure the issues gate. One pool runs it all: extraction, characterisation,
the independent harness on each library as soon as it is written, and the
planted faults.
"""
from __future__ import annotations

import copy
import resource
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import models, spice
from . import characterize as ch
from .bounds import CORNERS as SPEC_CORNERS
from .check import power as pw
from .check import shipped as sh
from .check import sta
from .check.direct import harness, timing
from .check.direct.rows import Row, bound_text, summary
from .check.faults import FAULTS, Fault
from .corner import Conditions
from .flow import KINDS, SPINE_CELLS, SPINE_CORNER, Built, Group, library_name, plan_run, shipped_cells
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
class Figure:
    id: str
    met: bool
    measured: str
    bound: str


@dataclass
class LibraryResult:
    """One written library (a corner and a netlist kind) and its checks."""
    built: Built
    cond: Conditions
    ours: libread.Library      # the written Liberty, read back
    sta_lines: list[str]
    cin_inv: float
    direct: list[Row] = field(default_factory=list)       # the independent harness
    shipped: list[sh.Point] | None = None   # None: the kit ships no table at this corner
    power: pw.Comparison | None = None      # report_power beside the kit's, where it ships the corner

    @property
    def direct_summary(self):
        return summary(self.direct)

    @property
    def medians(self):
        return sh.medians(self.shipped) if self.shipped is not None else {}


@dataclass
class FaultResult:
    fault: Fault
    liberty: Path              # the faulty cell's Liberty as written
    rows: list[Row]            # the harness on the kit's own netlist


@dataclass
class SpineResult:
    outdir: Path
    groups: dict[tuple[str, str], LibraryResult]       # (corner, kind)
    faults: list[FaultResult]
    stats: spice.RunStats
    wall_s: float
    load_cpu_s: float
    kit_libs: dict[str, libread.Library] = field(default_factory=dict)   # shipped, per corner
    busy_cores: float = 0.0
    reused: int = 0                 # decks whose stored results this run took
    figures: list[Figure] = field(default_factory=list)

    @property
    def corners(self) -> list[str]:
        return list(dict.fromkeys(c for c, _ in self.groups))

    def at(self, kind: str, corner: str = SPINE_CORNER) -> LibraryResult:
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


def run(outdir: Path, kit: Kit | None = None, corners=CORNERS, cells=SPINE_CELLS,
        store: Store | None = None, sample: bool = False, model_set: str | None = None) -> SpineResult:
    """Characterise, write and check every library. sample: the harness takes its
    fixed small set of points (CI's fresh run) instead of every held-out point."""
    t0 = time.time()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit = kit or Kit()
    lib = kit.library("hd")
    outdir = Path(outdir)
    pool = Pool(store=store)
    shipped = {c: shipped_cells(lib, c, cells) for c in corners if c in lib.shipped_corners()}
    groups: dict[tuple[str, str], LibraryResult] = {}
    faults: list[FaultResult] = []

    def on_library(g: Group):
        ours = libread.read(g.liberty)
        k = LibraryResult(g.built, g.cond, ours, sta.read_check([g.liberty]), ours.cin_inv())
        if g.cond.name in shipped:
            k.shipped = sh.compare(ours, shipped[g.cond.name])
            k.power = pw.compare_spine(g.liberty, outdir / f"power_{g.cond.name}_{g.kind}")
        groups[(g.cond.name, g.kind)] = k
        harness.submit(pool, ours, k.built.nets, g.cond.models, k.cin_inv, then=k.direct.extend,
                       sample=sample)
        if (g.cond.name, g.kind) == (SPINE_CORNER, "schematic"):
            for f in FAULTS:
                plant(pool, f, g, k, outdir, faults.append)

    plan_run(pool, kit, ["hd"], corners, kinds_at, cells, outdir, on_library, model_set=model_set)
    pool.run()
    wall = time.time() - t0
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    first = next(iter(groups.values()))
    order = {c: i for i, c in enumerate(corners)}
    groups = dict(sorted(groups.items(), key=lambda kv: (order[kv[0][0]], KINDS.index(kv[0][1]))))
    faults.sort(key=lambda f: [x.name for x in FAULTS].index(f.fault.name))
    res = SpineResult(outdir, groups, faults, spice.STATS, wall,
                      load_cost(first.cond, first.built.nets[-1].path), shipped, cpu / wall, pool.reused)
    res.figures = figures(res)
    return res


def plant(pool, fault: Fault, g: Group, k: LibraryResult, outdir: Path, then) -> None:
    """Write the fault's cell with the fault in it; check it with the harness
    against the kit's own netlist; then(FaultResult)."""
    ref = g.nets[g.lib.cell_name(fault.cell)]
    name = library_name(g.lib, g.cond.name, "schematic") + f"_fault_{fault.name}"

    def check(data):
        path = write_liberty(Path(outdir) / f"{name}.lib", name, g.cond.header, data,
                             f"planted fault: {ref.cell} {fault.arc}, {fault.what}")
        timing.submit(pool, libread.read(path), [ref], g.cond.models, k.cin_inv,
                      then=lambda rows: then(FaultResult(fault, path, rows)))
    if fault.netlist is not None:
        bad = fault.netlist(ref)
        ch.submit(pool, g.lib, g.cond, bad, g.grids[ref.cell], lambda cd: check([cd]), what=("arcs",))
    else:
        data = copy.deepcopy(g.data[ref.cell])
        fault.liberty(data)
        check([data])


def figures(res: SpineResult) -> list[Figure]:
    out = []
    for (corner, kind), k in res.groups.items():
        for (cls, entry), s in k.direct_summary.items():
            w = s["worst"]
            out.append(Figure(f"spine.direct.{corner}.{kind}.{cls}.{entry}", s["fails"] == 0,
                              f"worst {w.ratio:.2f}x tol ({w.cell.split('__')[-1]} {w.arc} at "
                              f"{w.point}: {w.lib:.5g} vs {w.direct:.5g}); {s['fails']}/{s['n']} out",
                              bound_text(cls)))
        for cls, m in k.medians.items():
            b = sh.bound(cls, kind)
            if b is None:
                continue
            out.append(Figure(f"spine.shipped.{corner}.{kind}.{cls}", sh.met(m["median_rel"], cls, kind),
                              f"median |err| {m['median_rel']*100:.1f} % over {m['n']} points",
                              f"<= {b*100:.0f} %"))
    return out
