"""reports/characterization.md, per corner and netlist: Cin(inv_1) and the flop loads,
every Liberty entry type against the independent harness, shipped-table
medians with histograms where the kit ships the corner, leakage per state
beside the kit's; then the benchmark figures."""
from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np

from .arcs import stimulus
from .calc.table import interp1
from .bounds import FLOP_LOAD_MULTIPLES, SHIPPED_DELAY, SHIPPED_POWER
from .arcs.bisect import DEGRADE, STEPS
from .check import shipped as sh
from .check.direct import leakage as hleak
from .check.direct.rows import MARGIN, bound_text
from .fsutil import atomic_write
from .job import JobResult


def commit_of(root: Path = Path(__file__).parent) -> str:
    """The commit of the tree at `root` (a report names the run that made it), with
    " with uncommitted changes" where tracked files differ from it."""
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                           capture_output=True, text=True, timeout=30)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, capture_output=True, text=True, timeout=30).stdout
    except OSError:
        return "(no git)"
    return (r.stdout.strip() or "(no git)") + (" with uncommitted changes" if dirty.strip() else "")


def _short(cell: str) -> str:
    return cell.split("__")[-1]


FLOP_CLASSES = (("CLK->Q", ("clk_q_delay", "clk_q_transition", "clk_q_energy")),
                ("RESET_B->Q", ("clear_delay", "clear_transition", "clear_energy")),
                ("hidden power", ("hidden_energy",)), ("pin cap", ("pin_capacitance",)))
CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


def _worst(rows) -> str:
    """Worst |err| / tol over rows, with the share out of bound."""
    if not rows:
        return "-"
    w = max(rows, key=lambda r: (not r.ok, r.ratio))
    out = sum(not r.ok for r in rows)
    return f"{w.ratio:.2f} ({len(rows)}{f', {out} out' if out else ''})"


def _head(what: str, cols: list[str]) -> list[str]:
    """A per-cell table's head: corner, netlist, the cell, then `cols`."""
    return [f"| corner | netlist | {what} | " + " | ".join(cols) + " |", "|---|---|---|" + "---|" * len(cols)]


def _worst_per(rows, classes) -> list[str]:
    """_worst over each (name, classes) column."""
    return [_worst([r for r in rows if r.cls in cls]) for _, cls in classes]


def _probes(rows) -> str:
    """Constraint probes: entries passing the gate, and the widest distance
    between the written value and the harness's own boundary (ps)."""
    if not rows:
        return "-"
    ok = sum(r.ok for r in rows)
    far = max(abs(r.err) for r in rows) * 1e3
    return f"{ok}/{len(rows)}, {far:.0f} ps"


def fj_at(t: float, tab) -> str:
    """A 1-D energy table (pJ) read at transition t as a timing tool reads it
    (linear, extrapolated from the end interval beyond the grid), in fJ."""
    return "-" if tab is None else f"{interp1(tab.index_1, tab.values, t) * 1e3:.2f}"


def median_difference_ps(points, cell: str, cls: str) -> str:
    """The median of ASTEL - kit (ps) over one cell's entries of a class, with their count."""
    d = [(p.ours - p.kit) * 1e3 for p in points if p.cell == cell and p.cls == cls]
    return f"{float(np.median(d)):+.0f} ({len(d)})" if d else "-"


def flop_sections(res: JobResult) -> list[str]:
    """Per flop, corner and netlist: every timed arc and constraint against the
    harness, constraints and hidden power beside the kit, and report_power."""
    flops = sorted({r.cell for k in res.groups.values() for r in k.direct
                    if r.cls in ("clk_q_delay", "setup_rising")})
    L = ["## Flops", "",
         "Per flop, corner and netlist, against the independent harness: worst |error| / "
         "tolerance (points, out of bound) for CLK->Q and RESET_B->Q (delay, transition, energy "
         f"at {', '.join(map(str, FLOP_LOAD_MULTIPLES))} x Cin(inv_1)), hidden power per `when` "
         "and pin capacitance; for each constraint, the table entries whose written value "
         f"+ {MARGIN*1e3:g} ps passes and - {MARGIN*1e3:g} ps fails, and the widest distance from "
         "the written value to the harness's own boundary.", "",
         *_head("flop", [n for n, _ in FLOP_CLASSES] + list(CONSTRAINTS))]
    for (corner, kind), k in res.groups.items():
        for f in flops:
            mine = [r for r in k.direct if r.cell == f]
            cols = _worst_per(mine, FLOP_CLASSES)
            cols += [_probes([r for r in mine if r.cls == c]) for c in CONSTRAINTS]
            L.append(f"| {corner} | {kind} | {_short(f)} | " + " | ".join(cols) + " |")
    L += ["", f"Constraints by bisection ({STEPS} steps after a bracket check), one deck template "
          "for every kind (`astel/arcs/bisect.py`). Criteria: the kit's "
          f"violation_delay_degrade_pct ({DEGRADE*100:g} %, written on each group): Q reaches 50 % "
          f"of its new value by the check edge's 50 % point + {1+DEGRADE:.2f} x the delay with the "
          "event far from its limit, and ends there (setup, hold, recovery, min_pulse_width); for "
          "removal, Q never crosses 50 % (the clock edge during the clear is not taken). "
          "min_pulse_width has a floor, the pin's full 0-100 % ramp (a narrower pulse never reaches "
          "the rail); the kit writes the same floor.", ""]
    kit = [(c, kd, k) for (c, kd), k in res.groups.items() if k.shipped is not None]
    if kit:
        L += ["### Constraints beside the kit's tables", "",
              "Median of ASTEL - kit over each table's entries (ps), per flop; the kit's tables "
              "at the corners it ships.", "",
              "| corner | netlist | flop | " + " | ".join(CONSTRAINTS) + " |",
              "|---|---|---|" + "---|" * len(CONSTRAINTS)]
        for corner, kind, k in kit:
            for f in flops:
                cols = []
                for c in CONSTRAINTS:
                    cols.append(median_difference_ps(k.shipped, f, c))
                L.append(f"| {corner} | {kind} | {_short(f)} | " + " | ".join(cols) + " |")
        L.append("")
    L += ["### Hidden power per `when`", "",
          "Input-pin internal_power (fJ) at the middle transition of the grid: ASTEL's table, "
          "the harness's worst |error| / tolerance over its points for that group, and the kit's "
          "one group per pin (no `when`) where it ships the corner. The `when` gives the state; "
          "pins it does not name sit low.", "",
          "| corner | netlist | flop | pin | when | rise | fall | harness worst | kit rise | kit fall |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, kind), k in res.groups.items():
        kit_lib = res.kit_libs.get(corner)
        for f in flops:
            c = k.candidate.cell(f)
            for pname, p in c.pins.items():
                for w in p.internal_power:
                    if w.related_pin is not None:
                        continue
                    mid = lambda tabs: next(iter(tabs.values())).index_1
                    x = float(mid(w.tables)[len(mid(w.tables)) // 2])
                    rows = [r for r in k.direct if r.cell == f and r.cls == "hidden_energy"
                            and r.arc == f"{pname} when {w.when}"]
                    kp = kit_lib.cell(f).pins[pname].internal_power if kit_lib is not None else []
                    kw = next((g for g in kp if g.related_pin is None), None)
                    kt = kw.tables if kw else {}
                    L.append(f"| {corner} | {kind} | {_short(f)} | {pname} | {w.when or '-'} | "
                             f"{fj_at(x, w.tables.get('rise_power'))} | {fj_at(x, w.tables.get('fall_power'))} | "
                             f"{_worst(rows)} | {fj_at(x, kt.get('rise_power')) if kw else '-'} | "
                             f"{fj_at(x, kt.get('fall_power')) if kw else '-'} |")
    L += ["", "The kit's split: a rising clock edge that switches Q books the clock's own share "
          "under CLK (rise_power of the `when` D != Q: the D = Q edge with the same D) and the "
          "rest on Q (CLK->Q rise_power and fall_power); the clear's fall with Q high books the "
          "clear's fall with Q low under RESET_B (`when` Q) and the rest on Q (RESET_B->Q "
          "fall_power). The kit writes one CLK group (no `when`).", ""]
    pw = [(c, kd, k) for (c, kd), k in res.groups.items() if k.power is not None]
    if pw:
        L += ["## OpenSTA report_power: ASTEL's library beside the kit's", "",
              "The all-cells design (`tests/cases/all_cells.v`, with its async-reset flop) mapped by Yosys "
              "onto ASTEL's library, the same netlist and SDC timed and powered by OpenSTA "
              "(`astel/check/power.py`) with each library. Each flop's internal power is then "
              "rebuilt group by group from the Liberty tables at the calculator's slews and loads "
              "and OpenSTA's activities, and must sum to report_power's own figure (it does, to "
              "1e-4), so the difference between the libraries is read group by group.", ""]
        for corner, kind, k in pw:
            bad = [x for rows in k.power.off.values() for x in rows]
            L += [f"### {corner} {kind}", ""] + ([f"report_power {k.power_note}.", ""] if k.power_note else []) + [
                  k.power.markdown(),
                  f"Rebuild against report_power: {'every instance reconciled' if not bad else f'{len(bad)} not reconciled'}.", ""]
    return L


COMB_CLASSES = (("delay", ("comb_delay",)), ("transition", ("comb_transition",)),
                ("energy", ("comb_energy",)), ("input-pin energy", ("input_energy",)),
                ("pin cap", ("pin_capacitance",)), ("groups", ("comb_sense", "input_states")))
KIT_COMB = ("comb_delay", "comb_transition", "comb_energy", "input_energy")


def _gap(s: dict, unit: float, name: str) -> str:
    """One table's spread over states: the widest gap, relative to the largest, where."""
    return (f"{s['gap'] * unit:.3g} {name} ({s['rel'] * 100:.0f} %) at {s['slew']:.4g} ns, "
            f"{s['load'] * 1e3:.3g} fF, largest {s['worst']}")


def comb_sections(res: JobResult) -> list[str]:
    """Per combinational cell, corner and netlist: the harness's worst per entry
    type, the medians against the kit's tables, and the spread between side
    states that each table's largest value hides."""
    combs = sorted({c for k in res.groups.values() for c, x in k.candidate.cells.items() if not x.ff})
    L = ["## Combinational cells", "",
         "Each input pin is characterised under every side-input state that sensitises it. "
         "A timing group per (related_pin, timing_sense), as the kit writes them, holds point "
         "by point the largest value over the states of its sense; the output's internal_power "
         "per related pin the largest over every sensitising state; an input pin's own "
         "internal_power one group per state in which its edges leave the output still "
         "(`when`). The harness (`astel/check/direct/timing.py`, `input_power.py`) runs every "
         "state itself, takes the largest, and checks that each sense the function implies has "
         "exactly one group.", "",
         "Against the independent harness: worst |error| / tolerance (points, out of bound) "
         "per entry type; against the kit's tables (where it ships the corner): the cell's "
         "median |relative error| per class.", "",
         *_head("cell", [n for n, _ in COMB_CLASSES] + [f"kit: {x}" for x in KIT_COMB])]
    for (corner, kind), k in res.groups.items():
        for c in combs:
            cols = _worst_per([r for r in k.direct if r.cell == c], COMB_CLASSES)
            med = sh.medians([p for p in k.shipped if p.cell == c]) if k.shipped is not None else {}
            cols += [f"{med[x]['median_rel'] * 100:.1f} %" if x in med else "-" for x in KIT_COMB]
            L.append(f"| {corner} | {kind} | {_short(c)} | " + " | ".join(cols) + " |")
    L += ["", "### What the largest over states hides", "",
          "Per arc and group with more than one state: the widest gap between the largest and "
          "the smallest state at any grid point (relative to the largest), where, and which "
          "state is the largest there. Delay in ps, energy in fJ.", "",
          "| corner | netlist | cell | arc | group | states | cell_rise | cell_fall | rise_power | fall_power |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, kind), k in res.groups.items():
        if k.group is None:
            continue
        for c in combs:
            cd = k.group.data.get(c)
            for s in (cd.spread if cd else []):
                n = next(iter(v["n"] for v in s.values() if isinstance(v, dict)))
                if n < 2:
                    continue
                cols = [_gap(s[x], 1e3, "ps") if x in s else "-" for x in ("cell_rise", "cell_fall")]
                cols += [_gap(s[x], 1e3, "fJ") if x in s else "-" for x in ("rise_power", "fall_power")]
                L.append(f"| {corner} | {kind} | {_short(c)} | {s['arc']} | {s['group']} | {n} | "
                         + " | ".join(cols) + " |")
    L += ["", "o21ai_1 A1->Y with its rise and fall swapped, a deliberate test bug patched "
          "into a copy of the project, is caught by value on its own arc; the tests' report of "
          "such bugs, in this folder, gives the value that caught it.", ""]
    return L


def characterization_report(res: JobResult, reports: Path) -> Path:
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    L = ["# Characterisation report: sky130_fd_sc_hd at " + ", ".join(res.corners), "",
         "Cells " + ", ".join(sorted({_short(c) for k in res.groups.values() for c in k.candidate.cells})) + "; two netlists: the kit's schematic (plain) "
         "and Magic's extraction of the kit layout (checked against the schematic by netgen). "
         f"Made by `python -m astel characterize --corners {' '.join(res.corners)} --reports "
         f"{reports}` at commit {commit_of()}; every number is from ASTEL's own ngspice runs.", "",
         "## Corners", "",
         "| corner | process | temperature | supply | netlists | grids from | kit's tables | mark |",
         "|---|---|---|---|---|---|---|---|"]
    for corner in res.corners:
        mine = {kd: k for (c, kd), k in res.groups.items() if c == corner}
        cond = next(iter(mine.values())).cond
        L.append(f"| {corner} | {cond.process} | {cond.temp:g} C | {cond.vdd:g} V | {', '.join(mine)} | "
                 f"{cond.grid_source} | {'shipped' if corner in res.kit_libs else 'no shipped table'} | "
                 f"{cond.extrapolation.upper() if cond.extrapolation else '-'} |")
    L += ["", "Models are meant for -40..125 C and supplies up to 1.95 V (`astel/corner.py` says "
          "where that comes from); a corner outside is marked MODEL EXTRAPOLATION here and in its "
          "Liberty's comment. Where the kit ships no table at a corner, its figures rest on the "
          "independent harness alone.", "",
          "## Models left out", "",
          "Every cell is characterised and judged before it is written (`astel/gate.py`): a "
          "cell with any harness value out of tolerance, or the cell furthest off in an arc "
          "class whose median against the kit's table misses its bound (until the class meets "
          "it), is left out of the written Liberty and named in GAPS.md.", ""]
    gone = [(c, kd, m) for (c, kd), k in res.groups.items() for m in k.left_out]
    L += ["| corner | netlist | cell | gate | why |", "|---|---|---|---|---|"] + \
        [f"| {c} | {kd} | {m.short} | {m.gate} | {m.text} |" for c, kd, m in gone] if gone else \
        ["None: every cell characterised is written."]
    L += ["",
          "## Input capacitance of inv_1 and the flop loads", "",
          "| corner | netlist | Cin(inv_1.A) | flop held-out loads "
          f"{'/'.join(map(str, FLOP_LOAD_MULTIPLES))} x Cin |", "|---|---|---|---|"]
    for (corner, kind), k in res.groups.items():
        L.append(f"| {corner} | {kind} | {k.cin_inv*1e3:.3f} fF | "
                 f"{', '.join(f'{m*k.cin_inv*1e3:.2f}' for m in FLOP_LOAD_MULTIPLES)} fF |")
    L += ["", "## Every entry type against the independent harness", "",
          "The harness (`astel/check/direct/`) writes its own decks as a SPICE user would "
          "(written-out PWL sources, `.meas` in the deck, `.op` for DC), one point per deck, "
          "and shares no template, stimulus or measurement code with the characterisation. "
          "Timing and energy are checked at points the tables never saw, by fixed rule "
          "(`astel/check/direct/view.py`: a lattice off the grid in both axes with the last cell "
          f"always among it; for the flops the loads {', '.join(map(str, FLOP_LOAD_MULTIPLES))} x "
          "Cin(inv_1) at a slew in every interval), pairing edges from the written timing_sense; "
          "capacitance at its defining point; setup, hold, recovery, removal and min_pulse_width "
          f"by probes at the written value +- {MARGIN*1e3:g} ps, at every entry and inside every "
          "cell of each table; leakage by DC operating points. A timing check that misses is "
          "left out of the written Liberty; any other miss leaves its cell out (see 'Models left "
          "out').", "",
          "| corner | netlist | class | entry | points | out of bound | worst err / tol | bound | worst point |",
          "|---|---|---|---|---|---|---|---|---|"]
    for (corner, kind), k in res.groups.items():
        for (cls, entry), s in k.direct_summary.items():
            w = s["worst"]
            L.append(f"| {corner} | {kind} | {cls} | {entry} | {s['n']} | {s['fails']} | {w.ratio:.2f} | "
                     f"{bound_text(cls)} | {_short(w.cell)} {w.arc} at {w.point}: "
                     f"{w.lib:.5g} vs {w.direct:.5g} |")
    L += ["", "Units: ns, pJ, pF, nW. For setup/hold the harness value is its own boundary "
          f"(the smallest probe, in {MARGIN*1e3/2:g} ps steps, from which every later one passes).", "",
          "## Numerics", "",
          f"Characterisation runs at reltol {stimulus.RELTOL:g}, a max step of 1/{stimulus.MAXSTEP[0]} of the input "
          f"edge within {stimulus.MAXSTEP[1]*1e12:g}-{stimulus.MAXSTEP[2]*1e12:g} ps, sources and "
          "loads altered in place without `reset`. The study that chose them, every kit grid point "
          "against the harness, is in [numerics.md](numerics.md).", "",
          "## Against the kit's shipped tables", "",
          "Point for point on the kit's own grid (ASTEL's grids contain it), per arc class: "
          "combinational and CLK->Q apart, setup and hold apart. Bounds on the median |error|: "
          f"delay and transition {SHIPPED_DELAY['schematic']*100:g} % plain, "
          f"{SHIPPED_DELAY['extracted']*100:g} % extracted; internal energy "
          f"{SHIPPED_POWER*100:g} %; setup/hold and pin capacitance are reported "
          "(setup/hold values cross zero). Only corners the kit ships: "
          f"{', '.join(c for c in res.corners if c in res.kit_libs) or 'none'}; elsewhere no shipped table.", "",
          "Every cell characterised, then the cells written (the gates leave out the rest: "
          "see 'Models left out').", "",
          "| corner | netlist | arc class | points | median abs rel err | median signed | median abs | written: median abs rel err | bound |",
          "|---|---|---|---|---|---|---|---|---|"]
    hist = []
    for (corner, kind), k in res.groups.items():
        if k.shipped is None:
            continue
        for cls, m in sh.medians(k.shipped).items():
            b = sh.bound(cls, kind)
            w = k.medians.get(cls)
            written = "-" if w is None else f"{w['median_rel']*100:.1f} %"
            L.append(f"| {corner} | {kind} | {cls} | {m['n']} | {m['median_rel']*100:.1f} % | "
                     f"{m['median_signed']*100:+.1f} % | {m['median_abs']:.4g} | "
                     f"{written} | "
                     f"{'-' if b is None else f'{b*100:.0f} %'} |")
        files = sh.histograms(k.shipped, reports / f"hist_{corner}_{kind}", f"hd {corner} {kind}")
        hist.append(f"Histograms ({corner} {kind}): "
                    + ", ".join(f"[{Path(f).stem.split(kind + '_', 1)[1]}]({Path(f).name})" for f in files))
    L += [""] + [x for h in hist for x in (h, "")]
    split = [(c, kd, sh.clk_q_energy_kit_split(k.ours, res.kit_libs[c]))
             for (c, kd), k in res.groups.items() if k.shipped is not None]
    if split:
        L += ["The two energy accountings side by side, CLK->Q internal energy against the kit's "
              "(median |error| over the kit's grid): as written, in the kit's split (the clock's own "
              "share under CLK, the rest on Q), and as it would be with the whole edge on Q (Q's "
              "table plus ASTEL's CLK group for the state before the edge, same transition):", "",
              "| corner | netlist | as written (kit's split) | whole edge on Q | points |",
              "|---|---|---|---|---|"]
        L += [f"| {c} | {kd} | {m['written']*100:.1f} % | {m['whole_on_q']*100:.1f} % | {m['n']} |"
              for c, kd, m in split]
        L.append("")
    L += ["Internal energy follows the kit's accounting (supply energy of the edge less "
          "leakage and half C V^2 of the load on each edge); the other common split (rise "
          "E - C V^2, fall E) moves each edge by C V^2 / 2 and sums the same over a cycle. "
          "On a flop, as the kit does, an edge that switches Q books the input pin's own share "
          "(the same edge with Q already at its new value) under that pin and the rest on Q "
          "(clk_q_energy above; hidden power below).", "",
          "Pin capacitance is defined as the charge the pin's source delivers over its linear "
          "ramp, over VDD, at the middle transition and load of the pin's delay table (other "
          "inputs sensitising; a flop's D with the clock low and settled; a clear at the middle "
          "of its clear arc's table, falling with Q high and rising with Q low).", ""]
    L += comb_sections(res)
    L += flop_sections(res)
    L += ["## Leakage per state", "",
          "DC operating points (gmin 1e-18 S; the flop's stored state set from a loading "
          "transient), every supply counted. ASTEL, the harness and the kit's shipped table "
          "where the kit ships the corner.", ""]
    for (corner, kind), k in res.groups.items():
        L += [f"### {corner} {kind}", ""] + hleak.kit_table(k.candidate, res.kit_libs.get(corner), k.direct) + [""]
    L += ["## Setup and hold", "",
          f"Bisection on the D-to-CLK offset, {STEPS} steps after a bracket check (the lower "
          f"bracket must fail). Pass: Q crosses 50 % of its new value by CLK(50 %) + "
          f"{1+DEGRADE:.2f} x the CLK->Q delay with D far from the edge (the kit's "
          f"violation_delay_degrade_pct, written on each group), and ends on the new value.", ""]
    L += ["## Benchmark", "",
          "This run's own figures" + (f" ({res.reused} decks taken from stored results, so "
                                      "not a full run)" if res.reused else " (a full run)")
          + "; phased against one pool at four corners: [pool.md](pool.md).", "",
          f"- ngspice processes started: {res.stats.processes}",
          f"- transients run: {res.stats.transients}",
          f"- ngspice CPU seconds: {res.stats.cpu_s:.0f}; whole job wall clock: {res.wall_s:.0f} s",
          f"- model + netlist loading: {res.load_cpu_s:.3f} CPU s a process, "
          + (f"{res.stats.processes*res.load_cpu_s/res.stats.cpu_s*100:.1f} % of the ngspice CPU time"
           if res.stats.cpu_s else "no ngspice run"),
          f"- busy cores: {res.busy_cores:.1f} (all child CPU time over the wall clock; one pool for "
          "extraction, characterisation and harness)", ""]
    return atomic_write(reports / "characterization.md", "\n".join(L))
