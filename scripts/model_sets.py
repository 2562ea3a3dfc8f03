"""The model set as a measured choice: which of the kit's two ngspice model
sets (astel/models.py: `combined`, the continuous models; `ngspice`, the
micro-binned ones with the kit's spinit) meets the kit-median bounds at every
shipped corner.

For each set, corner and netlist kind it characterises the main cells'
timing and power arcs only (no constraints or leakage: the kit-median gates
are on delays, transitions and energies), writes each library under OUT/<set>,
compares it with the kit's table at that corner (astel.check.shipped) and
writes a report: per set x corner x netlist, each class's median |error| and
median signed error with n, the bound and met/miss, then the verdict.

  ASTEL_JOBS=4 python3 scripts/model_sets.py [--corners ...] [--sets ...] [--out DIR]
      [--store DIR] [--report reports/model_sets.md]

Finished decks are kept in the store, so a re-run (after a change to the
energy split, say) redoes only the decks that changed.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from astel import spice  # noqa: E402
from astel.check import shipped as sh  # noqa: E402
from astel.flow import KINDS, MAIN_CELLS, plan_run, shipped_cells  # noqa: E402
from astel.kit import Kit  # noqa: E402
from astel.report import commit_of  # noqa: E402
from astel.liberty import read as libread  # noqa: E402
from astel.models import SETS  # noqa: E402
from astel.pool import Interrupted, Pool  # noqa: E402
from astel.store import Store  # noqa: E402

# The kit's shipped hd corners, one per process, then three more.
MAIN = ("tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v60")
MORE = ("tt_100C_1v80", "ff_100C_1v95", "ss_n40C_1v60")


def study(kit: Kit, sets, corners, kinds, cells, out: Path, store: Path, progress=None) -> list[dict]:
    """Every (set, corner, kind) library characterised, one pool each (a
    library whose characterisation fails is a row naming the error, and the
    others still run); one row per class of each, against the kit's table at
    that corner."""
    lib = kit.library("hd")
    missing = [c for c in corners if c not in lib.shipped_corners()]
    if missing:
        raise SystemExit(f"model_sets: {missing[0]} is not a shipped hd corner: no table to compare")
    kit_tables = {c: shipped_cells(lib, c, cells) for c in corners}
    rows = []
    for corner in corners:
        for kind in kinds:
            for ms in sets:
                left = list(cells)
                while left:
                    pool = Pool(store=Store(store))
                    groups = plan_run(pool, kit, ["hd"], [corner], [kind], left, out / ms,
                                      what=("arcs",), model_set=ms)
                    try:
                        pool.run()
                        break
                    except Interrupted:
                        raise
                    except Exception as e:      # not judged: the error is the cell's (or library's) row
                        print(f"model_sets: {ms} {corner} {kind} failed: {e}", file=sys.stderr)
                        m = re.match(r"hd (\w+) \[", str(e))
                        bad = m.group(1) if m and m.group(1) in left else None
                        rows.append(dict(set=ms, corner=corner, kind=kind, cls=None, cell=bad or "(every cell)",
                                         error=str(e).split("; see")[0]))
                        if bad is None:
                            left = []
                        else:                   # the others run again, their finished decks from the store
                            left.remove(bad)
                if not left:
                    continue
                print(f"model_sets: {ms} {corner} {kind}: {pool.ran} decks run, {pool.reused} reused",
                      file=sys.stderr)
                (g,) = groups
                if g.liberty is None or g.cond.model_set != ms:
                    raise SystemExit(f"model_sets: {ms} {corner} {kind}: no library written with that set")
                pts = sh.compare(libread.read(g.liberty), kit_tables[corner])
                for cls, m in sh.medians(pts).items():
                    b = sh.bound(cls, kind)
                    rows.append(dict(set=ms, corner=corner, kind=kind, cls=cls, n=m["n"],
                                     med=m["median_rel"], signed=m["median_signed"], bound=b,
                                     met=None if b is None else sh.met(m["median_rel"], cls, kind),
                                     liberty=str(g.liberty)))
                if progress is not None:
                    progress(rows)
    return rows


def verdict(rows: list[dict], sets, corners, kinds) -> list[str]:
    """Which set meets every gated class at every corner and netlist, and by how
    much each misses."""
    out = []
    ok = []
    for ms in sets:
        failed = [r for r in rows if r["set"] == ms and r["cls"] is None]
        gated = [r for r in rows if r["set"] == ms and r["cls"] is not None and r["bound"] is not None]
        miss = [r for r in gated if not r["met"]]
        if failed:
            out.append(f"- **{ms}**: {len(failed)} cell(s) could not be characterised, so the set is not "
                       f"shown to meet the specification there (the medians leave them out):")
            out += [f"  - {r['corner']} {r['kind']} {r['cell']}: {r['error']}" for r in failed]
        if gated and not miss and not failed:
            ok.append(ms)
            worst = max(gated, key=lambda r: r["med"] / r["bound"])
            out.append(f"- **{ms}** meets every gated class at {', '.join(corners)}, {' and '.join(kinds)} "
                       f"({len(gated)} medians); closest to its bound: {worst['cls']} at {worst['corner']} "
                       f"{worst['kind']}, {worst['med'] * 100:.1f} % of {worst['bound'] * 100:g} %.")
        elif not miss:
            out.append(f"- **{ms}** meets every gated median it could measure ({len(gated)}).")
        else:
            out.append(f"- **{ms}** misses {len(miss)} of {len(gated)} gated medians:")
            for r in sorted(miss, key=lambda r: -(r["med"] - r["bound"])):
                out.append(f"  - {r['corner']} {r['kind']} {r['cls']}: {r['med'] * 100:.1f} % "
                           f"(signed {r['signed'] * 100:+.1f} %, n={r['n']}) against {r['bound'] * 100:g} %, "
                           f"{(r['med'] - r['bound']) * 100:.1f} points over")
    out.append("\nBy netlist (the extracted netlist carries the layout's parasitics and junction areas, "
               "the schematic none: KIT_NOTES, \"ngspice\"):")
    for kind in kinds:
        for ms in sets:
            g = [r for r in rows if r["set"] == ms and r["kind"] == kind and r["cls"] is not None
                 and r["bound"] is not None]
            miss = [r for r in g if not r["met"]]
            over = max(((r["med"] - r["bound"]) * 100 for r in miss), default=0.0)
            fails = sum(1 for r in rows if r["set"] == ms and r["kind"] == kind and r["cls"] is None)
            out.append(f"- {kind}, {ms}: {len(miss)} of {len(g)} gated medians missed"
                       + (f", worst {over:.1f} points over its bound" if miss else "")
                       + (f"; {fails} cell(s) not characterised" if fails else "") + ".")
    if len(ok) == 1:
        out.append(f"\nOnly the **{ok[0]}** set meets the specification at every corner studied.")
    elif ok:
        out.append(f"\nBoth sets meet the specification at every corner studied ({', '.join(ok)}).")
    else:
        out.append("\nNeither set meets the specification at every corner studied.")
    out += ["", "## The default", "", default_text(rows, sets, ok)]
    return out


def default_choice(rows, sets, ok) -> str:
    """The set that meets every shipped corner; where none does (or both do),
    the one whose worst miss past a bound on the extracted netlist is smallest:
    the schematic netlist's misses (no parasitics) come with either set."""
    if len(ok) == 1:
        return ok[0]

    def worst(ms):
        g = [r for r in rows if r["set"] == ms and r["kind"] == "extracted" and r["bound"] is not None
             and r["cls"] is not None]
        return max(((r["med"] - r["bound"]) for r in g if not r["met"]), default=0.0), \
            sum(1 for r in g if not r["met"])
    return min(sets, key=worst)


def default_text(rows, sets, ok) -> str:
    from astel.corner import MODEL_SET
    pick = default_choice(rows, sets, ok)
    why = ("it alone meets the specification at every corner studied" if len(ok) == 1 else
           "no set meets the specification at every corner studied, and its worst miss past a "
           "bound on the extracted netlist is the smallest (the schematic netlist's misses come "
           "from its missing parasitics, with either set)")
    agree = ("`astel/spec.toml` `[project] model_set` names it" if pick == MODEL_SET else
             f"**`astel/spec.toml` names `{MODEL_SET}`, not this set**")
    return (f"Default: the **{pick}** set: {why}; {agree}. What still misses under it is left out "
            "of the written Liberty by the gates and listed in GAPS.md.")


def report(rows, sets, corners, kinds, cells, cmd: str, made: str, cpu: float, wall: float) -> str:
    lines = [
        "# The model set: combined against ngspice, measured",
        "",
        f"Made by `{cmd}` at commit {made}, {time.strftime('%Y-%m-%d')} "
        f"({wall / 60:.0f} min wall, {cpu / 60:.0f} ngspice CPU min in decks run this time).",
        "",
        "The kit installs two model sets (KIT_NOTES, \"Two model sets\"): `combined` "
        "(`libs.tech/combined/sky130.lib.spice`, the continuous models, loaded as ASTEL always has) and "
        "`ngspice` (`libs.tech/ngspice/sky130.lib.spice`, the micro-binned models, with the kit's "
        "`libs.tech/ngspice/spinit`: `set ngbehavior=hsa`, `set ng_nomodcheck`). Both are trimmed by "
        "`astel/models.py`; tests/test_models.py shows each trimmed file gives bit-identical waveforms "
        "to the full .lib section at tt, ss and ff.",
        "",
        f"Cells: {', '.join(cells)} (sky130_fd_sc_hd); netlists: {', '.join(kinds)}; corners: "
        f"{', '.join(corners)} (shipped hd corners). Timing and power arcs only (`what=(\"arcs\",)`): "
        "combinational, CLK->Q and clear delay/transition/energy, hidden power, pin capacitance; "
        "no constraints, no leakage. Each class is compared with the kit's table at the same corner "
        "on the kit's own grid (`astel.check.shipped.compare`); the bound is the spec's kit-median "
        "bound (delays and transitions 25 % schematic / 10 % extracted, energies 50 %); classes "
        "without a bound (pin capacitance) are reported only.",
        "",
        "| set | corner | netlist | class | n | median abs err | median signed err | bound | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    order = {c: i for i, c in enumerate(sh.CLASSES)}
    for r in sorted(rows, key=lambda r: (sets.index(r["set"]), corners.index(r["corner"]),
                                         kinds.index(r["kind"]), order.get(r["cls"], -1))):
        if r["cls"] is None:
            lines.append(f"| {r['set']} | {r['corner']} | {r['kind']} | {r['cell']}: every class | - | - | - | - | "
                         f"**not characterised**, left out of the medians: {r['error']} |")
            continue
        b = "-" if r["bound"] is None else f"{r['bound'] * 100:g} %"
        v = "reported" if r["met"] is None else ("met" if r["met"] else "**miss**")
        lines.append(f"| {r['set']} | {r['corner']} | {r['kind']} | {r['cls']} | {r['n']} | "
                     f"{r['med'] * 100:.1f} % | {r['signed'] * 100:+.1f} % | {b} | {v} |")
    lines += ["", "## Verdict", ""] + verdict(rows, sets, corners, kinds)
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("--sets", nargs="+", default=list(SETS), choices=SETS)
    p.add_argument("--corners", nargs="+", default=list(MAIN))
    p.add_argument("--netlists", nargs="+", default=list(KINDS), choices=KINDS)
    p.add_argument("--cells", nargs="+", default=list(MAIN_CELLS))
    p.add_argument("--out", default="build/model_sets")
    p.add_argument("--store", default="build/model_sets/results")
    p.add_argument("--report", default=str(ROOT / "reports" / "model_sets.md"))
    a = p.parse_args(argv)
    cmd = "ASTEL_JOBS={} python3 scripts/model_sets.py{}".format(
        os.environ.get("ASTEL_JOBS", "(all cores)"), "".join(f" {x}" for x in (argv or sys.argv[1:])))
    made = commit_of(ROOT)
    t0 = time.time()
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)

    def write(rows, partial=True):
        text = report(rows, a.sets, a.corners, a.netlists, a.cells, cmd, made, spice.STATS.cpu_s,
                      time.time() - t0)
        if partial:
            text = text.replace("\n## Verdict", "\n(PARTIAL: the run is not finished.)\n\n## Verdict", 1)
        Path(a.report).write_text(text)
        return text

    rows = study(Kit(), a.sets, a.corners, a.netlists, a.cells, Path(a.out), Path(a.store), write)
    text = write(rows, partial=False)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
