"""Planted faults: each a patch (tests/faults/<name>.patch) applied to a copy,
never a switch in the product.

A fault patches either a copy of the project's source tree (a bug in ASTEL's
own code) or a copy of the kit (a netlist changed under ASTEL). The copy is
run in a subprocess of its own (cwd and PYTHONPATH the copy; PDK_ROOT the
kit's copy for a kit fault) to characterise the fault's cell at hd tt 25 C
on the schematic netlist and write it, as a candidate library, then to judge
it with the copy's own gates (its harness on its own netlist, and the kit's
table). The cell is taken from the candidate (the gates should leave it out
of the written library; whether they did is recorded). Then this tree's
unchanged harness (astel.check.direct) checks that cell against the kit's
own, unmodified netlist, and `verdict` says whether the fault was caught as
it must be: by value, on its own arc.

Cost: only the fault's cell is characterised, no inverter (Cin(inv_1), where
a flop's points need it, is read from the committed tt schematic sample,
ASTEL's own characterisation of the kit's inv_1), with the harness's fixed
sample of points, and every deck goes through one content-keyed store
(astel/store.py) shared by the copies and this tree: a deck the patch left
unchanged (a Liberty fault changes what is written, not what is simulated)
runs once, and this tree's harness takes the copy's harness runs of the
same decks.

    python3 tests/faultrun.py [--report reports/faults.md] [--work DIR] [--store DIR] [names...]
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULT_DIR = ROOT / "tests" / "faults"
CORNER = "tt_025C_1v80"
KIND = "schematic"
CIN_SAMPLE = ROOT / "samples" / f"astel_sky130_fd_sc_hd__{CORNER}.lib"
TIMEOUT_S = 1800          # a hung copy, not a slow one
# The six entries a delay/energy arc carries, as the harness's timing rows name them.
ARC_ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_power", "fall_power")


class FaultError(RuntimeError):
    """A fault that could not be planted or run: names the patch."""


@dataclass(frozen=True)
class Fault:
    name: str                  # tests/faults/<name>.patch
    target: str                # "source": a copy of the project; "kit": a copy of PDK_ROOT
    cell: str                  # short cell name
    arc: str                   # "A->Y": every value out of tolerance must be on it
    entries: tuple[str, ...]   # each must show values out of tolerance on the arc
    moves: tuple[str, ...]     # the arc's entries the fault may move (entries among them)
    what: tuple[str, ...]      # what the copy characterises (astel.characterize.plan)
    parts: tuple[str, ...]     # the harness parts run on the cell: "all" (harness.submit),
                               # or timing, hidden, capacitance, leakage (its parts)

    @property
    def patch(self) -> Path:
        return FAULT_DIR / f"{self.name}.patch"


# The fixed list: the same faults on every run. pmos_l2x characterises and
# checks dfxtp_1's CLK->Q arc, hidden power and pin capacitance, not its
# constraint groups (most of a flop's cost) nor its leakage: the longer output
# PMOS, off with Q low, leaks less, a real difference off the CLK->Q arc
# (measured at tt, schematic: the four Q-low states 1.4 pW lower, 3.9-8.1x the
# leakage tolerance; the Q-high states unchanged).
FAULTS = (
    Fault("energy_x1000", "source", "nand2_1", "A->Y", ("rise_power",), ("rise_power",),
          ("arcs", "constraints", "leakage"), ("all",)),
    # a wrong sense also fails the harness's sense pairing on the same arc
    Fault("sense_negative", "source", "clkbuf_8", "A->X", ("cell_rise", "cell_fall"),
          ARC_ENTRIES + ("timing_sense",), ("arcs", "constraints", "leakage"), ("all",)),
    Fault("pmos_l2x", "kit", "dfxtp_1", "CLK->Q", ("cell_rise",), ARC_ENTRIES,
          ("arcs",), ("timing", "hidden", "capacitance")),
    Fault("o21ai_1_swap", "source", "o21ai_1", "A1->Y", ("cell_rise", "cell_fall"), ARC_ENTRIES,
          ("arcs", "constraints", "leakage"), ("all",)),
)
BY_NAME = {f.name: f for f in FAULTS}


# --- the verdict ------------------------------------------------------------------

def on_arc(fault: Fault, r) -> bool:
    return r.arc.split(" when ")[0] == fault.arc


def may_move(fault: Fault, r) -> bool:
    """A row the fault may put out of tolerance: on its arc, in an entry it moves."""
    return on_arc(fault, r) and r.entry in fault.moves


def verdict(fault: Fault, rows) -> str | None:
    """None when the harness caught the fault as it must: values out of
    tolerance, all on the fault's arc in the entries it moves, in each of its
    named entries; every other row of the cell checked and within tolerance,
    and at least one such row there (a check that saw nothing else proves
    nothing). Else what went wrong, in words."""
    rows = [r for r in rows if r.cell.split("__")[-1] == fault.cell]
    out = [r for r in rows if not r.ok]
    if not out:
        return f"{fault.name}: not caught, all {len(rows)} values of {fault.cell} within tolerance"
    mine = [r for r in out if may_move(fault, r) and r.entry in fault.entries]
    if not mine:
        w = max(out, key=lambda r: r.ratio)
        return (f"{fault.name}: caught off its arc only, {w.arc} {w.entry} at {w.point} "
                f"({w.ratio:.2f}x the tolerance)")
    missing = [e for e in fault.entries if not any(r.entry == e for r in mine)]
    if missing:
        return f"{fault.name}: {', '.join(missing)} on {fault.arc} not caught"
    other = [r for r in out if not may_move(fault, r)]
    if other:
        w = max(other, key=lambda r: r.ratio)
        return (f"{fault.name}: another row out of tolerance, {w.arc} {w.entry} at {w.point} "
                f"({w.ratio:.2f}x the tolerance)")
    if not any(not may_move(fault, r) for r in rows):
        return f"{fault.name}: vacuous, no row of {fault.cell} off {fault.arc} {'/'.join(fault.moves)} checked"
    return None


def catcher(fault: Fault, rows):
    """The value that caught it: the row furthest out of tolerance on the
    fault's arc in its named entries; None if there is none."""
    out = [r for r in rows if not r.ok and on_arc(fault, r) and r.entry in fault.entries]
    return max(out, key=lambda r: r.ratio) if out else None


# --- the copy ---------------------------------------------------------------------

def project_files(root: Path = ROOT) -> list[str]:
    """Tracked and untracked files, less what git ignores; a file listed but
    deleted in the working tree is not there to copy."""
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=root,
                         capture_output=True, check=True).stdout.decode()
    return sorted({f for f in out.split("\0") if f and os.path.lexists(root / f)})


def copy_project(dst: Path, root: Path = ROOT) -> Path:
    for f in project_files(root):
        d = dst / f
        d.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / f, d, follow_symlinks=False)
    return dst


def patched_paths(patch: Path) -> list[str]:
    """The files a patch changes (its `+++ b/<path>` lines)."""
    text = patch.read_text()
    paths = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    if not paths:
        raise FaultError(f"{patch}: no file to patch (no '+++ b/' line): not a unified diff")
    return paths


def shadow_tree(src: Path, dst: Path, files: list[str]) -> Path:
    """A copy of `src` made of symlinks, with each of `files` (relative paths)
    a real copy and every folder on its way a real folder, so a patch changes
    the copy alone."""
    dst.mkdir(parents=True, exist_ok=True)
    real = {Path(f) for f in files}
    dirs = {p for f in real for p in f.parents if str(p) != "."}

    def fill(rel: Path):
        for e in sorted((src / rel).iterdir()):
            r = rel / e.name
            if r in dirs:
                (dst / r).mkdir()
                fill(r)
            elif r in real:
                shutil.copyfile(e, dst / r)
            else:
                (dst / r).symlink_to(e)
    fill(Path("."))
    for f in real:
        if not (dst / f).is_file():
            raise FaultError(f"{f}: not a file under {src}")
    return dst


def apply(patch: Path, where: Path) -> None:
    """`git apply` the patch in `where`; a patch that does not apply is an
    error naming it, with git's reason."""
    if not patch.is_file():
        raise FaultError(f"{patch}: no such patch")
    p = subprocess.run(["git", "apply", "--whitespace=nowarn", str(patch)], cwd=where,
                       capture_output=True, text=True,
                       env={**os.environ, "GIT_CEILING_DIRECTORIES": str(Path(where).resolve().parent)})
    if p.returncode != 0:
        why = (p.stderr or p.stdout).strip().splitlines()
        raise FaultError(f"{patch.name}: does not apply to the copy in {where}: "
                         + ("; ".join(why[:3]) or f"git apply exit {p.returncode}"))


def planted_copy(fault: Fault, work: Path) -> tuple[Path, dict[str, str]]:
    """The copy to run, patched, and the environment it runs in."""
    src = copy_project(work / "src")
    env = {**os.environ, "PYTHONPATH": str(src)}
    if fault.target == "source":
        apply(fault.patch, src)
    elif fault.target == "kit":
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise FaultError(f"{fault.name}: PDK_ROOT is not set: no kit to copy")
        pdk = shadow_tree(Path(kit), work / "pdk", patched_paths(fault.patch))
        apply(fault.patch, pdk)
        env["PDK_ROOT"] = str(pdk)
    else:
        raise FaultError(f"{fault.name}: unknown target {fault.target!r} (source, kit)")
    return src, env


# Run in the copy, by the copy's interpreter with the copy's astel: characterise
# one cell, write it as a candidate library, judge it with the copy's gates and
# write what they keep. Arguments in one JSON string; a summary on the last line.
CHILD = r'''
import json, sys
from pathlib import Path
a = json.loads(sys.argv[1])
from astel import characterize as ch, flow, gate
from astel.check import shipped as sh
from astel.check.direct import capacitance, harness, hidden, leakage, timing
from astel.corner import conditions
from astel.kit import Kit
from astel.liberty import read as libread
from astel.netlist.schematic import schematic
from astel.pool import Pool
from astel.store import Store
kit = Kit()
lib = kit.library("hd")
cond = conditions(kit, lib, a["corner"])
net = schematic(lib, a["cell"])
grids = flow.grids_for(lib, a["corner"], [net])
pool = Pool(store=Store(a["store"]))
got = []
ch.submit(pool, lib, cond, net, grids[net.cell], got.append, tuple(a["what"]))
pool.run()
out = Path(a["out"])
cand = flow.write(lib, cond, a["kind"], got, out / "candidates")
clib = libread.read(cand)
parts = {
    "all": lambda then: harness.submit(pool, clib, [net], cond.models, a["cin_inv"], then, sample=True),
    "timing": lambda then: timing.submit(pool, clib, [net], cond.models, a["cin_inv"], then, sample=True),
    "hidden": lambda then: hidden.submit(pool, clib, [net], cond.models, then, sample=True),
    "capacitance": lambda then: capacitance.submit(pool, clib, [net], cond.models, then),
    "leakage": lambda then: leakage.submit(pool, clib, [net], cond.models, then),
}
rows = []
for p in a["parts"]:
    parts[p](rows.extend)
pool.run()
points = sh.compare(clib, flow.shipped_cells(lib, a["corner"], [a["cell"]]))
kept, left = gate.judge([net.cell], points, rows, a["kind"])
written = None
if kept:
    drop = gate.checks_left_out(left).get(net.cell, set())
    cd = got[0]
    cd.constraints = [c for c in cd.constraints if c.timing_type not in drop]
    written = str(flow.write(lib, cond, a["kind"], [cd], out))
print(json.dumps({"candidate": str(cand), "written": written, "kept": kept,
                  "left_out": [m.text for m in left if m.check is None],
                  "checks_left_out": [m.short for m in left if m.check is not None],
                  "copy_rows": len(rows), "ran": pool.ran, "reused": pool.reused}))
'''


def cin_inv() -> float:
    """Cin(inv_1.A) at tt on the schematic netlist, from the committed sample
    (ASTEL's own characterisation of the kit's inv_1): where a flop's harness
    points sit (4, 16, 64 x)."""
    from astel.liberty import read as libread
    return libread.read(CIN_SAMPLE).cin_inv()


@dataclass
class FaultRun:
    fault: Fault
    candidate: Path            # the copy's candidate library (the faulty cell, as written)
    written: Path | None       # the copy's written library (None: its gates left the cell out)
    left_out: list[str]        # the copy's gates' reasons for leaving the cell out
    rows: list                 # this tree's harness on the kit's own netlist
    seconds: float
    copy_seconds: float
    decks_run: int = 0         # by this tree's harness (the rest taken from the store)
    decks_reused: int = 0
    copy: dict = field(default_factory=dict)      # the copy's summary (CHILD's last line)
    unpatched: dict | None = None                 # the same run on this tree, without the patch

    @property
    def problem(self) -> str | None:
        return verdict(self.fault, self.rows)

    @property
    def caught_by(self):
        return catcher(self.fault, self.rows)

    @property
    def copy_left_it_out(self) -> bool:
        return not self.copy.get("kept")


def check_rows(fault: Fault, candidate: Path, cin: float, store: Path) -> tuple[list, int, int]:
    """This tree's harness, unchanged, on the fault's cell from `candidate`,
    against the kit's own netlist."""
    from astel.check.direct import capacitance, harness, hidden, leakage, timing
    from astel.corner import conditions
    from astel.kit import Kit
    from astel.liberty import read as libread
    from astel.netlist.schematic import schematic
    from astel.pool import Pool
    from astel.store import Store
    kit = Kit()
    lib = kit.library("hd")
    cond = conditions(kit, lib, CORNER)
    ref = schematic(lib, fault.cell)
    clib = libread.read(candidate)
    if ref.cell not in clib.cells:
        raise FaultError(f"{fault.name}: {ref.cell} not in the copy's candidate {candidate}")
    pool = Pool(store=Store(store))
    parts = {
        "all": lambda then: harness.submit(pool, clib, [ref], cond.models, cin, then, sample=True),
        "timing": lambda then: timing.submit(pool, clib, [ref], cond.models, cin, then, sample=True),
        "hidden": lambda then: hidden.submit(pool, clib, [ref], cond.models, then, sample=True),
        "capacitance": lambda then: capacitance.submit(pool, clib, [ref], cond.models, then),
        "leakage": lambda then: leakage.submit(pool, clib, [ref], cond.models, then),
    }
    rows: list = []
    for p in fault.parts:
        parts[p](rows.extend)
    pool.run()
    return rows, pool.ran, pool.reused


def run_copy(fault: Fault, cwd: Path, env: dict[str, str], out: Path, store: Path,
             cin: float) -> dict:
    """CHILD in `cwd` (cwd and PYTHONPATH), its summary; a copy that fails is a FaultError."""
    args = {"corner": CORNER, "kind": KIND, "cell": fault.cell, "what": list(fault.what),
            "parts": list(fault.parts), "cin_inv": cin, "store": str(store), "out": str(out)}
    env = {**env, "PYTHONPATH": str(cwd)}
    try:
        p = subprocess.run([sys.executable, "-c", CHILD, json.dumps(args)], cwd=cwd, env=env,
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FaultError(f"{fault.name}: the copy in {cwd} gave no result in {TIMEOUT_S} s") from None
    out.mkdir(parents=True, exist_ok=True)
    (out / "copy.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        tail = " | ".join(p.stderr.strip().splitlines()[-3:])
        raise FaultError(f"{fault.name}: the copy in {cwd} failed (exit {p.returncode}): {tail}; "
                         f"see {out / 'copy.log'}")
    return json.loads(p.stdout.strip().splitlines()[-1])


def run_fault(fault: Fault, work: Path, store: Path, cin: float | None = None,
              unpatched: bool = False) -> FaultRun:
    """Plant the fault in a copy, run the copy, check its cell with this tree's
    harness. A copy that fails is a FaultError and a check that fails raises
    its own error (a simulator error included): never a catch. unpatched: also run this tree itself, as the copy runs (for
    the report: what its gates do with the cell without the fault)."""
    t0 = time.time()
    work, store = Path(work).resolve(), Path(store).resolve()    # the copy runs in a folder of its own
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cin = cin_inv() if cin is None else cin
    src, env = planted_copy(fault, work)
    t1 = time.time()
    summary = run_copy(fault, src, env, work / "out", store, cin)
    t2 = time.time()
    rows, ran, reused = check_rows(fault, Path(summary["candidate"]), cin, store)
    run = FaultRun(fault, Path(summary["candidate"]),
                   Path(summary["written"]) if summary["written"] else None,
                   summary["left_out"], rows, time.time() - t0, t2 - t1, ran, reused, summary)
    if unpatched:
        run.unpatched = run_copy(fault, ROOT, dict(os.environ), work / "unpatched", store, cin)
    return run


# --- the report -------------------------------------------------------------------

def _g(x: float) -> str:
    return f"{x:.5g}"


def report(runs: list[FaultRun], command: str, commit: str, cores: str) -> str:
    lines = ["# Planted faults", "",
             "Each fault is a patch (`tests/faults/<name>.patch`; its first lines say what it",
             "breaks) applied to a copy: of the project's source for a bug in ASTEL's own code,",
             "of the kit (a folder of symlinks with the one file changed, read through",
             "PDK_ROOT) for a changed netlist. The copy characterises the fault's cell (hd,",
             f"{CORNER}, {KIND} netlist), writes it as a candidate library and judges it",
             "with its own gates; the cell is taken from the copy's candidate, and this",
             "tree's unchanged harness (`astel.check.direct`, its fixed sample of points)",
             "checks it against the kit's own netlist (`tests/faultrun.py`). Caught: values",
             "out of tolerance, all on the fault's arc in the entries it moves, in each entry",
             "it names, and every other row of the cell checked and within tolerance.", "",
             "The copy's gates judge a library of the one cell: the kit gate's class medians",
             "are that cell's alone, and for a kit fault the copy's harness checks the copy",
             "against its own changed netlist. So each fault's cell is also run through this",
             "tree unpatched, the same way, to show what the gates do without the fault.", "",
             f"Made by `{command}` at commit {commit}; {cores}; each fault afresh, the",
             "faults of the run sharing one deck store.", "",
             "| fault | cell | arc | verdict | caught by: entry at point | written | direct "
             "| ratio to tolerance | other rows within tolerance | copy's gates | time (s) |",
             "|---|---|---|---|---|---:|---:|---:|---|---|---:|"]
    for r in runs:
        f, w = r.fault, r.caught_by
        others = [x for x in r.rows if not may_move(f, x)]
        ok = sum(x.ok for x in others)
        lines.append(
            f"| {f.name} | {f.cell} | {f.arc} | {'caught' if r.problem is None else 'MISSED'} "
            f"| {f'{w.entry} at {w.point}' if w else '-'} | {_g(w.lib) if w else '-'} "
            f"| {_g(w.direct) if w else '-'} | {f'{w.ratio:.1f}' if w else '-'} "
            f"| {ok}/{len(others)} | {'left it out' if r.copy_left_it_out else 'WROTE it'}"
            + ("" if r.unpatched is None else
               f" (unpatched: {'kept' if r.unpatched['kept'] else 'left out too'})")
            + f" | {r.seconds:.0f} |")
    lines += ["", f"Total: {sum(r.seconds for r in runs):.0f} s wall.", ""]
    for r in runs:
        f = r.fault
        lines += [f"## {f.name}", "", next(iter(f.patch.read_text().splitlines()), ""), "",
                  f"- verdict: {'caught' if r.problem is None else r.problem}",
                  f"- named entries: {', '.join(f.entries)}; entries it may move on {f.arc}: "
                  f"{', '.join(f.moves)}",
                  f"- the copy characterised: {', '.join(f.what)}; harness parts: {', '.join(f.parts)}"]
        for e in ARC_ENTRIES:
            mine = [x for x in r.rows if on_arc(f, x) and x.entry == e]
            if mine:
                worst = max(mine, key=lambda x: x.ratio)
                lines.append(f"- {f.arc} {e}: {sum(not x.ok for x in mine)}/{len(mine)} out of "
                             f"tolerance; furthest {worst.ratio:.2f}x at {worst.point} "
                             f"(written {_g(worst.lib)}, direct {_g(worst.direct)})")
        others = [x for x in r.rows if not may_move(f, x)]
        by = {}
        for x in others:       # per arc and entry; a pin's or a state's rows per class
            by.setdefault((x.arc.split(" when ")[0] if "->" in x.arc else x.cls, x.entry), []).append(x)
        lines.append("- every other row: " + "; ".join(
            f"{a} {e} {sum(x.ok for x in xs)}/{len(xs)} within (worst {max(x.ratio for x in xs):.2f}x)"
            for (a, e), xs in by.items()))
        lines.append(f"- the copy's gates: {'left it out' if r.copy_left_it_out else 'wrote it'}"
                     + (f" ({'; '.join(r.left_out)})" if r.left_out else ""))
        if r.unpatched is not None:
            u = r.unpatched
            lines.append(f"- without the patch (this tree, the same run): its gates "
                         + ("keep the cell" if u["kept"] else "leave the cell out too ("
                            + "; ".join(u["left_out"]) + ")"))
        lines.append(f"- decks: the copy ran {r.copy.get('ran', 0)} (took {r.copy.get('reused', 0)} "
                     f"from the store); the check ran {r.decks_run}, took {r.decks_reused} from "
                     f"the store; {r.seconds:.0f} s ({r.copy_seconds:.0f} s in the copy)")
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="faultrun")
    ap.add_argument("names", nargs="*", default=[f.name for f in FAULTS])
    ap.add_argument("--work", default=None, help="where the copies go (default: a temporary folder)")
    ap.add_argument("--store", default=None, help="the deck store shared by the copies")
    ap.add_argument("--report", default=None, help="write the report (markdown) here")
    ap.add_argument("--command", default="python3 tests/faultrun.py")
    a = ap.parse_args(argv)
    unknown = [n for n in a.names if n not in BY_NAME]
    if unknown:
        ap.error(f"unknown fault(s) {', '.join(unknown)} ({', '.join(BY_NAME)})")
    work = Path(a.work or tempfile.mkdtemp(prefix="astel_faults_"))
    store = Path(a.store) if a.store else work / "results"
    runs, bad = [], 0
    for n in a.names:
        r = run_fault(BY_NAME[n], work / n, store, unpatched=bool(a.report))
        runs.append(r)
        w = r.caught_by
        print(f"{n}: {'caught' if r.problem is None else r.problem}"
              + (f"; by {w.entry} {w.arc} at {w.point}: {w.lib:.5g} vs {w.direct:.5g} "
                 f"({w.ratio:.1f}x tol)" if w else "")
              + f"; copy's gates {'left it out' if r.copy_left_it_out else 'wrote it'}; "
              f"{r.seconds:.0f} s", flush=True)
        bad += r.problem is not None
    if a.report:
        cores = f"ASTEL_JOBS={os.environ.get('ASTEL_JOBS', 'all')} on {os.cpu_count()} cores"
        from astel.report import commit_of
        Path(a.report).write_text(report(runs, a.command, commit_of(ROOT), cores))
        print(f"report: {a.report}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.exit(main())
