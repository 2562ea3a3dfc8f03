"""The spine: hd at tt 25 C, four cells, schematic and extracted netlists,
from the kit to checked Liberty, with every figure the issue gates."""
from __future__ import annotations

import resource
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .characterize import characterize
from .check import shipped as sh
from .check import sta
from .check.direct import harness, timing
from .check.direct.rows import Row, bound_text, summary
from .check.faults import output_pmos_long
from .corner import Conditions, conditions
from .flow import SPINE_CELLS, SPINE_CORNER, Built, build, grids_for, library_name, shipped_cells
from .kit import Kit, Library
from .liberty import read as libread
from .liberty.write import write_liberty
from .netlist.schematic import schematic

KINDS = ("schematic", "extracted")


@dataclass
class Figure:
    id: str
    met: bool
    measured: str
    bound: str


@dataclass
class KindResult:
    built: Built
    ours: libread.Library      # the written Liberty, read back
    sta_lines: list[str]
    cin_inv: float
    direct: list[Row]          # the independent harness, every entry type
    shipped: list[sh.Point]

    @property
    def direct_summary(self):
        return summary(self.direct)

    @property
    def medians(self):
        return sh.medians(self.shipped)


@dataclass
class SpineResult:
    outdir: Path
    kinds: dict[str, KindResult]
    fault_rows: list[Row]
    fault_liberty: Path
    stats: spice.RunStats
    wall_s: float
    load_cpu_s: float
    kit_lib: libread.Library = None   # the kit's shipped cells, for comparison
    figures: list[Figure] = field(default_factory=list)


def cin(lib: libread.Library, lib_kit: Library) -> float:
    """Cin(inv_1.A) in pF from ASTEL's own library: mean of rise and fall."""
    p = lib.cell(lib_kit.cell_name("inv_1")).pins["A"]
    return (p.rise_capacitance + p.fall_capacitance) / 2


def load_cost(cond: Conditions, netlist: Path, runs: int = 3) -> float:
    """CPU seconds one ngspice process spends loading models and a netlist."""
    total = 0.0
    for _ in range(runs):
        d = Path(tempfile.mkdtemp(prefix="load_", dir=spice.workroot()))
        (d / "deck.sp").write_text(spice.render(spice.template("load_only.sp"),
                                                models=cond.models, netlist=netlist))
        r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=subprocess.DEVNULL,
                       stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL, check=True)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        total += (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    return total / runs


def run(outdir: Path, kit: Kit | None = None) -> SpineResult:
    t0 = time.time()
    kit = kit or Kit()
    lib = kit.library("hd")
    cond = conditions(kit, lib, SPINE_CORNER)
    outdir = Path(outdir)
    kit_lib = shipped_cells(lib, SPINE_CORNER, SPINE_CELLS)
    kinds = {}
    for kind in KINDS:
        b = build(kit, lib, SPINE_CORNER, SPINE_CELLS, kind, outdir)
        ours = libread.read(b.liberty)
        c = cin(ours, lib)
        kinds[kind] = KindResult(b, ours, sta.read_check([b.liberty]), c,
                                 harness.check(ours, b.nets, cond.models, c), sh.compare(ours, kit_lib))
    # planted fault: dfxtp_1 with its output PMOS twice as long, checked against
    # direct runs of the kit's own netlist
    ref = schematic(lib, "dfxtp_1")
    bad = output_pmos_long(ref)
    data = characterize(lib, cond, [bad], grids_for(lib, SPINE_CORNER, [bad]), what=("arcs",))
    name = library_name(lib, SPINE_CORNER, "schematic") + "_fault_pmos_l2x"
    fpath = write_liberty(outdir / f"{name}.lib", name, cond.header, data,
                          "planted fault: dfxtp_1 output PMOS channel length doubled")
    frows = timing.check(libread.read(fpath), [ref], cond.models, kinds["schematic"].cin_inv)
    res = SpineResult(outdir, kinds, frows, fpath, spice.STATS, time.time() - t0,
                      load_cost(cond, ref.path), kit_lib)
    res.figures = figures(res)
    return res


def figures(res: SpineResult) -> list[Figure]:
    out = []
    for kind, k in res.kinds.items():
        for (cls, entry), s in k.direct_summary.items():
            w = s["worst"]
            out.append(Figure(f"spine.direct.{kind}.{cls}.{entry}", s["fails"] == 0,
                              f"worst {w.ratio:.2f}x tol ({w.cell.split('__')[-1]} {w.arc} at "
                              f"{w.point}: {w.lib:.5g} vs {w.direct:.5g}); {s['fails']}/{s['n']} out",
                              bound_text(cls)))
        for cls, m in k.medians.items():
            b = sh.bound(cls, kind)
            if b is None:
                continue
            out.append(Figure(f"spine.shipped.{kind}.{cls}", m["median_rel"] <= b,
                              f"median |err| {m['median_rel']*100:.1f} % over {m['n']} points",
                              f"<= {b*100:.0f} %"))
    return out

