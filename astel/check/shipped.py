"""Compare ASTEL's tables with the kit's shipped Liberty, point for point on
the kit's own grid (ASTEL's grids contain it), per arc class."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..bounds import SHIPPED_DELAY, SHIPPED_POWER
from ..calc.table import interp1, interp2
from ..liberty.read import Library

# Arc classes as a timing engineer reads them, named as the harness names them:
# combinational, CLK->Q and the clear apart, each constraint kind apart;
# energy is internal_power (an input pin's own groups: hidden on a flop, input
# on a combinational cell, where they hold only edges that leave the output still).
CLASSES = ("comb_delay", "comb_transition", "comb_energy", "input_energy", "clk_q_delay",
           "clk_q_transition", "clk_q_energy", "clear_delay", "clear_transition", "clear_energy",
           "hidden_energy",
           "setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width",
           "pin_capacitance")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                    "min_pulse_width")


class UnmatchedError(ValueError):
    """A group or table compare() cannot pair with the kit's: named (cell, pin,
    group, table), never left out of the comparison unseen."""


@dataclass
class Point:
    cls: str
    cell: str
    what: str
    ours: float
    kit: float

    @property
    def rel(self) -> float:
        return (self.ours - self.kit) / abs(self.kit) if self.kit else float("inf")


def bound(cls: str, kind: str) -> float | None:
    """Gated classes: delays and transitions at the delay bound of the netlist kind,
    internal energy (hidden power too) at the power bound. Constraint values
    cross zero (setup, hold, recovery, removal) or sit on a ramp floor
    (min_pulse_width), so their error is reported, not gated; pin
    capacitance is reported."""
    if cls.endswith(("_delay", "_transition")):
        return SHIPPED_DELAY[kind]
    if cls.endswith("_energy"):
        return SHIPPED_POWER
    return None


def met(median_rel: float, cls: str, kind: str) -> bool:
    """The gate on a class's median |relative error|."""
    return median_rel <= bound(cls, kind)


def _timing_class(timing_type: str, table: str) -> str:
    if timing_type in CONSTRAINT_TYPES:
        return timing_type
    q = "transition" if "transition" in table else "delay"
    return {"rising_edge": "clk_q_", "clear": "clear_"}.get(timing_type, "comb_") + q


def power_class(cell, related_pin: str | None) -> str:
    """An internal_power group's class: an input pin's own (hidden), the clock's
    arc, the clear's arc, or a combinational arc."""
    ff = cell.ff or {}
    if related_pin is None:
        return "hidden_energy" if cell.ff else "input_energy"
    if related_pin == ff.get("clocked_on"):
        return "clk_q_energy"
    if related_pin == (ff.get("clear") or "").lstrip("!"):
        return "clear_energy"
    return "comb_energy"


def _compare_table(out, cls, cell, what, mine, kit):
    """Our table at each of the kit table's grid points (axes in the same order)."""
    if mine.variables != kit.variables:
        raise ValueError(f"{cell} {what}: axes {mine.variables} differ from the kit's {kit.variables}")
    for a, x in enumerate(kit.index_1):
        if kit.values.ndim == 1:
            out.append(Point(cls, cell, what, interp1(mine.index_1, mine.values, x), float(kit.values[a])))
            continue
        for b, y in enumerate(kit.index_2):
            out.append(Point(cls, cell, what, interp2(mine.index_1, mine.index_2, mine.values, x, y),
                             float(kit.values[a, b])))


def _when(w: str | None) -> str | None:
    return None if w is None else w.replace(" ", "").strip("()")


def _counterparts(groups: list, mine) -> list:
    """The kit's groups for one of ours, in the kit's order: those with its
    related_pin (and timing_type); of them, those with its timing_sense where
    any has it (xor2_1 A->X: a positive_unate and a negative_unate group
    each), then those with its `when` where any has it."""
    same = [g for g in groups if g.related_pin == mine.related_pin
            and getattr(g, "timing_type", None) == getattr(mine, "timing_type", None)]
    sense = [g for g in same if getattr(g, "timing_sense", None) == getattr(mine, "timing_sense", None)]
    same = sense or same
    when = [g for g in same if _when(g.when) == _when(mine.when)]
    return when if mine.when is not None and when else same


def _holder(groups: list, tname: str):
    """The first of the kit's `groups` holding table `tname`; None where every one
    that has it holds a scalar 0 (the kit's rise_power of a clear arc: no table).
    KeyError where none has it, ValueError where it is another scalar."""
    tabs = [g.tables[tname] for g in groups if tname in g.tables]
    real = [t for t in tabs if t.values.ndim]
    if real:
        return real[0]
    if not tabs:
        raise KeyError(tname)
    odd = [float(t.values) for t in tabs if float(t.values) != 0.0]
    if odd:
        raise ValueError(f"the scalar {odd[0]:g}, no table")
    return None


def compare(ours: Library, kit: Library) -> list[Point]:
    """Every table of `ours` at the kit's grid points, per arc class.

    Each pin, timing group and internal_power group of ours is paired with the
    kit's groups of its related_pin (and timing_type; and its `when`, where
    the kit has a group of that `when`), each table with the first of those
    groups that holds it: the kit splits some arcs by `when` (hdll's dfrtp_1
    CLK->Q: cell_rise under D&RESET_B, cell_fall under !D&RESET_B). A timing
    table of those groups ours lacks, or a group or table of ours with no
    counterpart, is an UnmatchedError naming cell, pin, group and table: a
    median is never taken over fewer tables unseen. One kit convention is no
    table: a scalar 0 (the kit's rise_power of a clear arc)."""
    pts: list[Point] = []
    for name, c in ours.cells.items():
        k = kit.cell(name)
        for pname, p in c.pins.items():
            kp = k.pins.get(pname)
            if kp is None:
                raise UnmatchedError(f"{name} pin {pname}: no such pin in the kit's {kit.path}")
            if p.direction == "input":
                for rf in ("rise", "fall"):
                    pts.append(Point("pin_capacitance", name, f"{pname} {rf}_capacitance",
                                     p.cap(rf), kp.cap(rf)))
            for t in p.timing:
                group = f"{t.related_pin}->{pname} {t.timing_type}" + (f" when {t.when}" if t.when else "")
                kts = _counterparts(kp.timing, t)
                if not kts:
                    raise UnmatchedError(f"{name} pin {pname}: timing group {group} has no "
                                         f"counterpart in the kit's {kit.path}")
                only_kit = sorted({n for g in kts for n in g.tables} - set(t.tables))
                if only_kit:
                    raise UnmatchedError(f"{name} pin {pname}: timing group {group} table {only_kit[0]} "
                                         f"is only in the kit's ({kit.path}), not in {ours.path}")
                for tname, tab in t.tables.items():
                    try:
                        kt = _holder(kts, tname)
                    except KeyError:
                        raise UnmatchedError(f"{name} pin {pname}: timing group {group} table {tname} "
                                             f"is only in ASTEL's ({ours.path}), not in the kit's "
                                             f"{kit.path}") from None
                    except ValueError as e:
                        raise UnmatchedError(f"{name} pin {pname}: timing group {group} table {tname} "
                                             f"is {e} in the kit's {kit.path}") from None
                    if kt is None:
                        raise UnmatchedError(f"{name} pin {pname}: timing group {group} table {tname} "
                                             f"is a scalar 0 in the kit's {kit.path}, no table")
                    _compare_table(pts, _timing_class(t.timing_type, tname), name, f"{group} {tname}",
                                   tab, kt)
            for w in p.internal_power:
                cls = power_class(c, w.related_pin)
                what = (f"{w.related_pin}->{pname}" if w.related_pin else f"{pname}") + \
                    (f" when {w.when}" if w.when else "")
                kws = _counterparts(kp.internal_power, w)
                if not kws:
                    raise UnmatchedError(f"{name} pin {pname}: internal_power group {what} has no "
                                         f"counterpart (related_pin {w.related_pin}) in the kit's {kit.path}")
                for tname, tab in w.tables.items():
                    try:
                        kt = _holder(kws, tname)
                    except KeyError:
                        raise UnmatchedError(f"{name} pin {pname}: internal_power group {what} table "
                                             f"{tname} is not in the kit's group ({kit.path})") from None
                    except ValueError as e:
                        raise UnmatchedError(f"{name} pin {pname}: internal_power group {what} table "
                                             f"{tname} is {e} in the kit's {kit.path}") from None
                    if kt is not None:
                        _compare_table(pts, cls, name, f"{what} {tname}", tab, kt)
    return pts


def _clock_share(c, clk: str, d: str, q: str, q_rises: bool):
    """ASTEL's CLK group holding just before a clock edge that makes Q rise (D
    high, Q low) or fall, other inputs at their inactive levels, or None."""
    from .direct.view import inactive, value_of
    st = {**{p: 0 for p, x in c.pins.items() if x.direction == "input"}, **inactive(c),
          d: int(q_rises), q: int(not q_rises)}
    held = [w for w in c.pins[clk].internal_power if w.related_pin is None
            and (w.when is None or value_of(w.when, st))]
    return held[0] if len(held) == 1 and "rise_power" in held[0].tables else None


def clk_q_energy_kit_split(ours: Library, kit: Library) -> dict:
    """Median |relative error| of every flop's CLK->Q rise_power and fall_power
    against the kit's, as written (the kit's split: the clock's own share under
    CLK) and as it would be without the split (the whole edge on Q: Q's table
    plus ASTEL's CLK group for the state before the edge, "D&!Q" rise_power
    for Q rising, "!D&Q" for Q falling, at the same transition): the measured
    comparison of the two energy accountings."""
    written, whole = [], []
    for name, c in ours.cells.items():
        ff = c.ff or {}
        clk, d = ff.get("clocked_on"), ff.get("next_state")
        if not clk:
            continue
        for qname, q in c.pins.items():
            mine = next((w for w in q.internal_power if w.related_pin == clk), None)
            theirs = next((w for w in kit.cell(name).pins[qname].internal_power
                           if w.related_pin == clk), None) if mine else None
            if mine is None or theirs is None:
                continue
            for t in ("rise_power", "fall_power"):
                g = _clock_share(c, clk, d, qname, t == "rise_power")
                if g is None:
                    raise ValueError(f"{name}: no single CLK group with rise_power for the state "
                                     f"before the edge of Q's {t}")
                m, k, h = mine.tables[t], theirs.tables[t], g.tables["rise_power"]
                for a, x in enumerate(k.index_1):
                    share = interp1(h.index_1, h.values, x)
                    for b, y in enumerate(k.index_2):
                        v, kv = interp2(m.index_1, m.index_2, m.values, x, y), float(k.values[a, b])
                        written.append(abs(v - kv) / abs(kv))
                        whole.append(abs(v + share - kv) / abs(kv))
    if not written:
        return {"n": 0, "written": float("nan"), "whole_on_q": float("nan")}
    return {"n": len(written), "written": float(np.median(written)),
            "whole_on_q": float(np.median(whole))}


def medians(pts: list[Point]) -> dict[str, dict]:
    out = {}
    for cls in CLASSES:
        sel = [p for p in pts if p.cls == cls]
        if not sel:
            continue
        rel = np.array([abs(p.rel) for p in sel])
        absd = np.array([abs(p.ours - p.kit) for p in sel])
        out[cls] = {"n": len(sel), "median_rel": float(np.median(rel)),
                    "median_abs": float(np.median(absd)),
                    "median_signed": float(np.median([p.rel for p in sel]))}
    return out


def histograms(pts: list[Point], path_prefix, title: str) -> list:
    """One PNG per arc class of the signed relative error."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    files = []
    for cls in CLASSES:
        sel = np.array([p.rel for p in pts if p.cls == cls and np.isfinite(p.rel)])
        if not sel.size:
            continue
        fig, ax = plt.subplots(figsize=(5, 3.2))
        ax.hist(np.clip(sel * 100, -100, 100), bins=40, color="#4472c4")
        ax.axvline(0, color="k", lw=0.8)
        ax.set_xlabel("(ASTEL - shipped) / |shipped|, % (clipped at +-100)")
        ax.set_ylabel("points")
        ax.set_title(f"{title}: {cls} (n={sel.size}, median |err| {np.median(np.abs(sel))*100:.1f} %)",
                     fontsize=8)
        fig.tight_layout()
        f = f"{path_prefix}_{cls}.png"
        fig.savefig(f, dpi=90)
        plt.close(fig)
        files.append(f)
    return files
