"""Characterise cells into CellData.

A cell's sweeps (arcs, constraints, leakage) are cut into decks that each
load the models once, and go into the run's one pool (astel/pool.py) beside
every other cell's, corner's and netlist's.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np

from .arcs.bisect import DEGRADE
from .arcs.clear import ClearPoint, clear_pin, clear_results, clear_sweep
from .arcs.clk_to_q import ClkPoint, clk_results, clk_sweep
from .arcs.combinational import CombPoint, comb_results, comb_sweep
from .arcs.constraint import (CLEAR_KINDS, D_KINDS, HISTORIES, ConstraintPoint, constraint_results,
                              constraint_sweep, worse_over_histories)
from .arcs.hidden import clear_share, clock_shares, hidden_results, hidden_sweep, split_groups
from .arcs.leakage import leakage_results, leakage_sweep
from .arcs.pulse_width import DATA, PulsePoint, larger_over_data, pulse_results, pulse_sweep
from .arcs.input_power import input_power_results, input_power_sweep
from .cells import CellLogic, logic, senses, sensitizations, still_states
from .corner import Conditions
from .kit import Library
from .liberty.header import Grids
from .liberty.model import CellData, ConstraintArc, PinData, PowerArc, TimingArc
from .netlist.schematic import CellNetlist
from . import spice

COMB_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KEYS = ("rise_power", "fall_power")


@dataclass
class Job:
    cell: str
    net: CellNetlist
    lg: CellLogic
    grids: Grids
    parts: dict          # what -> Sweep


# Combinational delay bends hard where a slow input meets a light load
# (measured on the kit's 7x7 grid: bilinear error up to 4x the held-out
# tolerance on inv_1/nand2_1 falls; with slews split in 3, still 2.75x along
# the load axis), so both axes are split. CLK->Q held out within 0.4x on the
# kit grid, so flops keep it. Slews in 4 leaves the worst comb point at 0.6x.
SLEW_SPLIT = {False: 4, True: 1}
LOAD_SPLIT = {False: 2, True: 1}
# The clear (RESET_B->Q) is a gate path, not a clocked one, and bends like
# one: on the kit's grid its fall_transition held out at 1.25x the bound at
# ss 125 C (slow RESET_B, between the 13.7 and 41.3 fF loads; the arc itself
# measured there agrees with the harness to 0.2 %); both axes are split in 2.
# Measured again on a 25x25 characterised clear arc (reports/grids.md): the kit's
# 7x7 read between its entries misses the characterised values by up to 1.89x
# the bound (ss fall_transition), 1.34x (ff), 0.91x (tt); split in 2, at most
# 0.45x, 0.36x, 0.31x; split in 4 on one axis gains little (0.38x at ss); the
# harness between the 13x13 entries: worst 0.33x (ss). 2 stays.
CLEAR_SPLIT = 2
# Constraint and min_pulse_width grids: the kit's, with an interval wider than
# CONSTRAINT_WIDE (hi / lo) split in CONSTRAINT_SPLIT geometric steps; today no
# split, because a few points do not meet the harness's probes between entries
# (reports/grids.md, scripts/grid_study.py on dfrtp_1, schematic): read between
# the kit's ss grid (0.01, 2.5, 5 ns) its tables miss the characterised values
# by up to 30x the 10 ps probe margin (recovery), and with the 250x interval
# split in 2 (4x4 entries, 1.8x the ss constraint CPU) still by 18x; the tt and
# ff grids (0.01, 0.5, 1.5 ns) miss by more than the margin at 19-20 of 60
# probes between entries. The constraint bends like log(transition), so the
# error falls only as (log of the interval ratio)^2: meeting 10 ps takes
# intervals under ~1.5-2x, 10-16 points an axis. Each entry added costs 4
# values (60 transients) on dfxtp_1 and dfxtp_4 and 8 (120) on dfrtp_1.
CONSTRAINT_WIDE = 100.0
CONSTRAINT_SPLIT = 1


def refine(axis, k: int) -> np.ndarray:
    """Split each interval of a geometric grid into k geometric steps; the
    kit's own points stay, so tables compare point for point."""
    a = np.asarray(axis, float)
    if k == 1:
        return a
    out = [a[0]]
    for lo, hi in zip(a[:-1], a[1:]):
        out += [lo * (hi / lo) ** (j / k) for j in range(1, k + 1)]
    out[-1] = a[-1]
    return np.array(out)


def refine_wide(axis, wide: float, k: int) -> np.ndarray:
    """Split only the intervals wider than `wide` (hi / lo) in k geometric steps;
    the kit's own points stay."""
    a = np.asarray(axis, float)
    out = [a[0]]
    for lo, hi in zip(a[:-1], a[1:]):
        n = k if hi / lo > wide else 1
        out += [lo * (hi / lo) ** (j / n) for j in range(1, n)] + [hi]
    return np.array(out)


def clear_axes(g: Grids) -> tuple[np.ndarray, np.ndarray]:
    """The clear arc's (slews, loads): the one function the clear arc and the
    clear's hidden power both take their slews from, so the clear's own share
    (its fall with Q low) is measured at exactly the arc's transitions."""
    return refine(g.slews, CLEAR_SPLIT), refine(g.loads, CLEAR_SPLIT)


def grid_points(slews, loads):
    return [(s, l) for s in slews for l in loads]


def plan(lib: Library, cond: Conditions, net: CellNetlist, grids: Grids,
         what: tuple[str, ...] = ("arcs", "constraints", "leakage")) -> Job:
    lg = logic(net.cell)
    grids = replace(grids, slews=refine(grids.slews, SLEW_SPLIT[lg.sequential]),
                    loads=refine(grids.loads, LOAD_SPLIT[lg.sequential]))
    if grids.constraint is not None:
        wide = lambda a: refine_wide(a, CONSTRAINT_WIDE, CONSTRAINT_SPLIT)
        grids = replace(grids, constraint=tuple(wide(a) for a in grids.constraint),
                        pulse=None if grids.pulse is None else wide(grids.pulse))
    parts = {}
    name = net.cell.split("__")[-1]
    tag = f"{lib.name.split('_')[-1]} {name} [{net.kind}]"
    if "arcs" in what:
        if lg.sequential:
            pts = [ClkPoint(s, l) for s, l in grid_points(grids.slews, grids.loads)]
            parts["clk"] = clk_sweep(net, lg, cond, pts, f"{tag} CLK->Q")
        else:
            for out in lg.outputs:
                for pin in lg.inputs:
                    # every side state that sensitises the pin, each its own sweep
                    for sens in sensitizations(lg, out, pin):
                        pts = [CombPoint(sens, s, l) for s, l in grid_points(grids.slews, grids.loads)]
                        parts[f"comb:{pin}:{out}:{sens.when()}"] = comb_sweep(
                            net, lg, cond, pts, f"{tag} {pin}->{out} when({sens.when() or '1'})")
                    still = still_states(lg, out, pin)
                    if still:
                        parts[f"input:{pin}:{out}"] = input_power_sweep(
                            net, lg, cond, pin, out, still, grids.slews, float(grids.loads[0]),
                            f"{tag} {pin} input power")
    if "arcs" in what and lg.sequential:
        load0 = float(grids.loads[0])
        if lg.ff.clear:
            pts = [ClearPoint(s, l) for s, l in grid_points(*clear_axes(grids))]
            parts["clear"] = clear_sweep(net, lg, cond, pts, f"{tag} {clear_pin(lg)}->Q clear")
            parts["hidden_clear"] = hidden_sweep(net, lg, cond, clear_axes(grids)[0], load0,
                                                 f"{tag} {clear_pin(lg)} hidden power", "clear")
        # on the CLK->Q arc's own slews: the clock's share comes off its tables point for point
        parts["hidden"] = hidden_sweep(net, lg, cond, grids.slews, load0, f"{tag} hidden power")
    if "constraints" in what and lg.sequential:
        cs, ds = grids.constraint
        load0 = float(grids.loads[0])
        pts = [ConstraintPoint(k, r, a, b, load0)
               for k in D_KINDS for r in (True, False) for a in cs for b in ds]
        parts["constraint"] = constraint_sweep(net, lg, cond, pts, f"{tag} setup/hold")
        if lg.ff.clear:
            pts = [ConstraintPoint(k, True, a, b, load0, h)
                   for h in HISTORIES for k in CLEAR_KINDS for a in cs for b in ds]
            parts["recovery"] = constraint_sweep(net, lg, cond, pts, f"{tag} recovery/removal")
        pulses = [(lg.ff.clocked_on, True), (lg.ff.clocked_on, False)]
        pulses += [(clear_pin(lg), False)] if lg.ff.clear else []
        for pin, high in pulses:
            datas = DATA if pin == lg.ff.clocked_on else (0,)
            pts = [PulsePoint(pin, high, s, load0, dt) for dt in datas for s in grids.pulse]
            parts[f"pulse:{pin}:{int(high)}"] = pulse_sweep(
                net, lg, cond, pts, f"{tag} min_pulse_width {pin} {'high' if high else 'low'}")
    if "leakage" in what:
        parts["leakage"] = leakage_sweep(net, lg, cond, f"{tag} leakage")
    return Job(net.cell, net, lg, grids, parts)


def _grid(g: Grids, rows: list[dict], keys) -> dict[str, np.ndarray]:
    return {k: np.array([r[k] for r in rows], float).reshape(len(g.slews), len(g.loads)) for k in keys}


def _add_arc(cd: CellData, g: Grids, rows: list[dict], pin: str, out: str, sense: str,
             timing_type: str) -> None:
    """The timing and internal_power groups of one arc, from its per-point rows."""
    cd.timing.append(TimingArc(pin, out, sense, timing_type, g.slews, g.loads, _grid(g, rows, COMB_KEYS)))
    cd.power.append(PowerArc(pin, out, g.slews, g.loads, _grid(g, rows, POWER_KEYS)))


def largest(tables: list[dict[str, np.ndarray]], keys) -> dict[str, np.ndarray]:
    """Point by point, the largest of each table over states: the worst case a
    timing tool must see (and, for energy, the same choice, stated)."""
    return {k: np.max(np.stack([t[k] for t in tables]), axis=0) for k in keys}


def spread(states: list[tuple[str, dict[str, np.ndarray]]], keys, g: Grids) -> dict[str, dict]:
    """Per table, what the largest over states hides: the widest gap between the
    largest and smallest state at any point, where, and the state that is largest
    there."""
    out = {}
    for k in keys:
        st = np.stack([t[k] for _, t in states])
        gap = st.max(axis=0) - st.min(axis=0)
        i, j = np.unravel_index(int(np.argmax(gap)), gap.shape)
        top = int(np.argmax(st[:, i, j]))
        out[k] = {"gap": float(gap[i, j]), "rel": float(gap[i, j] / abs(st[top, i, j])) if st[top, i, j] else 0.0,
                  "slew": float(g.slews[i]), "load": float(g.loads[j]), "worst": states[top][0],
                  "n": len(states)}
    return out


def _add_states(cd: CellData, g: Grids, lg: CellLogic, pin: str, out: str,
                per_state: dict[str, list[dict]]) -> None:
    """One pin's arc from every sensitising state: a timing group per sense (the
    largest over that sense's states), one internal_power group (the largest
    over every state, per output edge), and the spread each hides."""
    sens = sensitizations(lg, out, pin)
    tabs = {s.when(): _grid(g, per_state[s.when()], COMB_KEYS + POWER_KEYS) for s in sens}
    for positive in senses(sens):
        mine = [(s.when() or "1", tabs[s.when()]) for s in sens if s.positive == positive]
        sense = "positive_unate" if positive else "negative_unate"
        cd.timing.append(TimingArc(pin, out, sense, "combinational", g.slews, g.loads,
                                   largest([t for _, t in mine], COMB_KEYS)))
        cd.spread.append({"arc": f"{pin}->{out}", "group": sense, **spread(mine, COMB_KEYS, g)})
    every = [(s.when() or "1", tabs[s.when()]) for s in sens]
    cd.power.append(PowerArc(pin, out, g.slews, g.loads, largest([t for _, t in every], POWER_KEYS)))
    cd.spread.append({"arc": f"{pin}->{out}", "group": "internal_power", **spread(every, POWER_KEYS, g)})


def cap_point(g: Grids) -> int:
    """Row index of the pin-capacitance point: the middle entry of both axes.

    Definition (the harness, astel/check/direct/capacitance.py, states the
    same): the charge the pin's source delivers over its linear ramp, over
    VDD, at the middle transition and load of the pin's delay table; other
    inputs sensitising; a flop's D with the clock low and settled.
    """
    return (len(g.slews) // 2) * len(g.loads) + len(g.loads) // 2


def max_capacitance(cd: CellData, pin: str, max_tr: float) -> float:
    """The kit's convention, from ASTEL's own tables: the largest load at which no
    output transition of `pin` (rise or fall, any input slew up to max_tr) passes
    max_tr, each table linear between its loads; the grid's last load if none does."""
    rows = [(a.loads, row) for a in cd.timing if a.pin == pin
            for t in ("rise_transition", "fall_transition") if t in a.tables
            for s, row in zip(a.slews, a.tables[t]) if s <= max_tr * (1 + 1e-9)]
    worst = lambda load: max(float(np.interp(load, x, y)) for x, y in rows)
    lo, hi = float(rows[0][0][0]), float(rows[0][0][-1])
    if worst(hi) <= max_tr:
        return hi
    if worst(lo) > max_tr:
        raise ValueError(f"{cd.name} {pin}: transition {worst(lo):.4g} ns passes max_transition "
                         f"{max_tr:g} ns at the lightest load")
    for _ in range(60):               # bisection to double precision
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if worst(mid) <= max_tr else (lo, mid)
    return lo


def assemble(job: Job, results: dict, cond: Conditions, area: float) -> CellData:
    lg, g = job.lg, job.grids
    max_tr = cond.header.num("default_max_transition")
    pins: dict[str, PinData] = {}
    for p in lg.inputs:
        pins[p] = PinData(p, "input", clock=(p == lg.clock), max_transition=max_tr)
    for o, f in lg.outputs.items():
        pins[o] = PinData(o, "output", function=f)
    cd = CellData(job.cell, area, list(pins.values()), netlist_kind=job.net.kind)
    # Hidden power of every part first: the edges that switch Q are booked in the
    # kit's split (arcs/edges.py), each input pin's own share under that pin.
    hid, part_of = {}, {}
    for key in ("hidden", "hidden_clear"):
        if key in job.parts:
            for k, tabs in hidden_results(job.parts[key], results[key], cond).items():
                hid[k], part_of[k] = tabs, key
    split = split_groups(lg, hid) if hid else {}
    if lg.sequential and "clk" in job.parts and "hidden" not in job.parts:
        raise ValueError(f"{job.cell}: CLK->Q without hidden power: the clock's share is unmeasured")

    def same_slews(what: str, axis, key: str) -> None:
        got = job.parts[key].extra["slews"]
        if not np.array_equal(np.asarray(axis, float), got):
            raise ValueError(f"{job.cell}: {what} slews {list(axis)} differ from {key}'s "
                             f"{list(got)}: the share would be taken between different axes")

    comb: dict[tuple[str, str], dict[str, list[dict]]] = {}
    for key, sw in job.parts.items():
        res = results[key]
        if key.startswith("comb:"):
            _, pin, out, when = key.split(":")
            rows = comb_results(sw, res, cond)
            comb.setdefault((pin, out), {})[when] = rows
            if when == sensitizations(lg, out, pin)[0].when():
                # the pin's capacitance: its first sensitising state (the harness's definition)
                mid = rows[cap_point(g)]
                pins[pin].rise_capacitance = float(mid["rise_capacitance"])
                pins[pin].fall_capacitance = float(mid["fall_capacitance"])
        elif key.startswith("input:"):
            _, pin, out = key.split(":")
            for when, tabs in input_power_results(sw, res, cond).items():
                cd.power.append(PowerArc(None, pin, sw.extra["slews"], None, tabs, when))
        elif key == "clk":
            rows = clk_results(sw, res, cond, lg)
            clk = lg.ff.clocked_on
            _add_arc(cd, g, rows, clk, next(iter(lg.outputs)), "non_unate", "rising_edge")
            same_slews("CLK->Q", g.slews, "hidden")
            arc = cd.power[-1]
            for t, share in clock_shares(lg, hid).items():      # the clock's share: under CLK
                arc.tables[t] = arc.tables[t] - share[:, None]
            mid = rows[cap_point(g)]
            for p in (clk, lg.ff.next_state):
                pins[p].rise_capacitance = float(mid[f"{p.lower()}_rise_capacitance"])
                pins[p].fall_capacitance = float(mid[f"{p.lower()}_fall_capacitance"])
        elif key == "clear":
            rows = clear_results(sw, res, cond)
            rb, q = clear_pin(lg), next(iter(lg.outputs))
            loads = refine(g.loads, CLEAR_SPLIT)
            gc = replace(g, slews=np.array([p.slew for p in sw.extra["points"][::len(loads)]]),
                         loads=loads)
            tab = lambda k: np.array([r[k] for r in rows], float).reshape(len(gc.slews), len(gc.loads))
            cd.timing.append(TimingArc(rb, q, "positive_unate", "clear", gc.slews, gc.loads,
                                       {k: tab(k) for k in ("cell_fall", "fall_transition")}))
            same_slews("the clear arc's", gc.slews, "hidden_clear")
            # the clear's own share (its fall with Q low) is under the clear pin
            cd.power.append(PowerArc(rb, q, gc.slews, gc.loads,
                                     {"fall_power": tab("fall_power") - clear_share(lg, hid)[:, None]}))
            mid = rows[cap_point(gc)]
            pins[rb].rise_capacitance = float(mid["rise_capacitance"])
            pins[rb].fall_capacitance = float(mid["fall_capacitance"])
        elif key in ("hidden", "hidden_clear"):
            for (pin, when), tabs in split.items():
                # a share group is written with the part it was measured in
                src = (pin, when) if (pin, when) in part_of else \
                    next(k for k in part_of if k[0] == pin)
                if part_of[src] == key:
                    cd.power.append(PowerArc(None, pin, sw.extra["slews"], None, tabs, when))
        elif key in ("constraint", "recovery"):
            vals = constraint_results(sw, res)
            if key == "recovery":       # the worse (larger) over the clear's histories
                vals = worse_over_histories(vals)
            n = len(g.constraint[0]) * len(g.constraint[1])
            kinds = D_KINDS if key == "constraint" else CLEAR_KINDS
            edges = (True, False) if key == "constraint" else (True,)
            pin = lg.ff.next_state if key == "constraint" else clear_pin(lg)
            k = 0
            for kind in kinds:
                tabs = {}
                for rise in edges:
                    tabs["rise_constraint" if rise else "fall_constraint"] = \
                        vals[k:k + n].reshape(len(g.constraint[0]), len(g.constraint[1]))
                    k += n
                cd.constraints.append(ConstraintArc(pin, lg.ff.clocked_on, kind, *g.constraint,
                                                    tabs, DEGRADE * 100))
        elif key.startswith("pulse:"):
            _, pin, high = key.split(":")
            table = "rise_constraint" if high == "1" else "fall_constraint"
            arc = next((a for a in cd.constraints if a.pin == pin and a.timing_type == "min_pulse_width"),
                       None)
            if arc is None:
                arc = ConstraintArc(pin, pin, "min_pulse_width", g.pulse, None, {}, DEGRADE * 100,
                                    next(iter(lg.outputs)))
                cd.constraints.append(arc)
            # the worse (larger) over Q rising and Q falling
            arc.tables[table] = larger_over_data(pulse_results(sw, res), len(g.pulse))
        elif key == "leakage":
            cd.leakage = leakage_results(sw, res, cond)
    for (pin, out), per_state in comb.items():
        _add_states(cd, g, lg, pin, out, per_state)
    for o in lg.outputs:
        if any(a.pin == o for a in cd.timing):
            pins[o].max_capacitance = max_capacitance(cd, o, max_tr)
    if lg.sequential:
        cd.ff = {"clocked_on": lg.ff.clocked_on, "next_state": lg.ff.next_state}
        if lg.ff.clear:
            cd.ff["clear"] = lg.ff.clear
    return cd


def submit(pool, lib: Library, cond: Conditions, net: CellNetlist, grids: Grids,
           then, what: tuple[str, ...] = ("arcs", "constraints", "leakage")) -> None:
    """Every deck of one cell into `pool`; then(CellData) once all have run."""
    job = plan(lib, cond, net, grids, what)
    tasks, owner = [], []
    for k, sw in job.parts.items():
        for piece in spice.pieces(sw, pool.n):
            tasks.append(spice.task(piece))
            owner.append(k)

    def done(values):
        parts: dict[str, list] = {}
        for k, v in zip(owner, values):
            parts.setdefault(k, []).append(v)
        try:
            cd = assemble(job, {k: spice.merge(v) for k, v in parts.items()}, cond, lib.area(job.cell))
        except spice.MeasurementError as e:     # deck titles name cell and arc; add the corner
            raise spice.MeasurementError(f"{cond.name}: {e}") from None
        then(cd)
    pool.gather(tasks, done)


def characterize(lib: Library, cond: Conditions, nets: list[CellNetlist], grids: dict[str, Grids],
                 what: tuple[str, ...] = ("arcs", "constraints", "leakage")) -> list[CellData]:
    """Cells of one library at one corner, through one pool."""
    from .pool import Pool
    pool, out = Pool(), {}
    for n in nets:
        submit(pool, lib, cond, n, grids[n.cell], lambda cd: out.__setitem__(cd.name, cd), what)
    pool.run()
    return [out[n.cell] for n in nets]
