"""The accuracy gates on what ASTEL writes, and the models they leave out.

Two gates judge each library (a corner and a netlist kind) before it is
written:
- the kit's table, where the kit ships the corner: the median |relative
  error| of each arc class over the library's cells within its bound
  (astel/check/shipped.py: delay and transition 25 % on the schematic
  netlist, 10 % on the extracted one; internal energy 50 %);
- the independent harness, on points the tables never saw: every value
  within its tolerance (astel/check/direct/rows.py).

A model that misses is left out of the written Liberty. A timing check (a
flop's setup_rising, hold_rising, recovery_rising, removal_rising or
min_pulse_width group) is left out on its own where its harness probes
miss: the flop stands without it (a tool times its CLK->Q and clear arcs
and does not check that constraint). Anything else goes a whole cell at a
time: a cell without one of its delay or power arcs (a flop without CLK->Q,
an inverter without its fall) is no model a tool can use. A cell with any
other harness value out of tolerance is left out. Where a class's
median misses, the cell furthest off in that class is left out, then the
median is taken again over the cells kept, until it is met: the fewest
cells go, and each cell that goes is the one that misses most. A library
whose every cell goes is not written. What is left out is listed with its
measured error; GAPS.md names it until it passes.
"""
from __future__ import annotations

from dataclasses import dataclass

from .check import shipped as sh
from .check.direct.rows import Row, bound_text


# Timing checks a flop stands without: left out one group kind at a time.
CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


@dataclass(frozen=True)
class Miss:
    """One model left out: the cell (or one of its timing checks), the gate that
    left it out and why."""
    cell: str            # full cell name
    gate: str            # "kit" (the shipped table's median) or "harness" (a direct run)
    what: str            # the arc class (kit) or class and entry (harness)
    value: float         # median |rel err| (kit) or worst |err| / tolerance (harness)
    text: str            # one line, with the measured values
    check: str | None = None     # a timing check left out (its timing_type); None: the cell

    @property
    def short(self) -> str:
        return self.cell.split("__")[-1] + (f" {self.check}" if self.check else "")


def _cell_medians(points: list[sh.Point], cell: str) -> dict[str, float]:
    return {c: m["median_rel"] for c, m in sh.medians([p for p in points if p.cell == cell]).items()}


def kit_misses(cells: list[str], points: list[sh.Point], kind: str) -> list[Miss]:
    """The cells the kit gate leaves out, in the order they go."""
    kept, out = list(cells), []
    while True:
        med = sh.medians([p for p in points if p.cell in kept])
        failing = [c for c, m in med.items()
                   if sh.bound(c, kind) is not None and not sh.met(m["median_rel"], c, kind)]
        if not failing:
            return out
        cls = failing[0]
        per = {c: _cell_medians(points, c).get(cls) for c in kept}
        per = {c: v for c, v in per.items() if v is not None}
        # the cell furthest off goes; a tie goes to the first cell in the library's order
        worst = max(per, key=lambda c: (per[c], -kept.index(c)))
        mine = _cell_medians(points, worst)
        off = ", ".join(f"{c} {v * 100:.1f} %" for c, v in mine.items()
                        if sh.bound(c, kind) is not None and not sh.met(v, c, kind))
        out.append(Miss(worst, "kit", cls, per[worst],
                        f"{cls} {per[worst] * 100:.1f} % from the kit's table, bound "
                        f"{sh.bound(cls, kind) * 100:.0f} % (the library's class at "
                        f"{med[cls]['median_rel'] * 100:.1f} %); the cell's classes past their bound: {off}"))
        kept.remove(worst)


def _harness_miss(cell: str, bad: list[Row], check: str | None = None) -> Miss:
    w = max(bad, key=lambda r: r.ratio)
    return Miss(cell, "harness", f"{w.cls} {w.entry}", w.ratio,
                f"{w.cls} {w.entry} {w.arc} at {w.point}: written {w.lib:.5g}, direct "
                f"{w.direct:.5g} ({w.ratio:.2f}x the tolerance, {bound_text(w.cls)}); "
                f"{len(bad)} value(s) out", check)


def harness_misses(cells: list[str], rows: list[Row]) -> list[Miss]:
    """Each cell with a harness value out of tolerance, named by its worst one;
    where only timing checks miss, each such check instead; a cell the harness
    gave no value for, as not checked."""
    out = []
    for cell in cells:
        if not any(r.cell == cell for r in rows):     # a check that did not run fails
            out.append(Miss(cell, "harness", "not checked", float("inf"),
                            "no harness value: the independent harness did not check the cell"))
            continue
        bad = [r for r in rows if r.cell == cell and not r.ok]
        arcs = [r for r in bad if r.cls not in CHECKS]
        if arcs:
            out.append(_harness_miss(cell, bad))
            continue
        for check in CHECKS:
            mine = [r for r in bad if r.cls == check]
            if mine:
                out.append(_harness_miss(cell, mine, check))
    return out


def judge(cells: list[str], points: list[sh.Point] | None, rows: list[Row],
          kind: str) -> tuple[list[str], list[Miss]]:
    """(cells kept, in order; models left out: cells, and timing checks of cells
    kept). points None: the kit ships no table at this corner, and the harness
    alone judges."""
    misses = harness_misses(cells, rows)
    gone = {m.cell for m in misses if m.check is None}
    if points is not None:
        rest = [c for c in cells if c not in gone]
        misses += kit_misses(rest, [p for p in points if p.cell in rest], kind)
    gone = {m.cell for m in misses if m.check is None}
    misses = [m for m in misses if m.check is None or m.cell not in gone]
    return [c for c in cells if c not in gone], misses


def checks_left_out(misses: list[Miss]) -> dict[str, set[str]]:
    """cell -> the timing checks left out of it."""
    out: dict[str, set[str]] = {}
    for m in misses:
        if m.check is not None:
            out.setdefault(m.cell, set()).add(m.check)
    return out


@dataclass
class Figure:
    """A gate's figure on a written library."""
    id: str
    met: bool
    measured: str
    bound: str


def figures(prefix: str, kept: list[str], points: list[sh.Point] | None, rows: list[Row],
            kind: str, misses: list[Miss] | None = None) -> list[Figure]:
    """Every gate's figure on what is written (the kept cells, less the timing
    checks left out of them): each harness entry's worst value and each gated
    class's kit median. All must be met."""
    from .check.direct.rows import summary
    out = []
    drop = checks_left_out(misses or [])
    written = [r for r in rows if r.cell in kept and r.cls not in drop.get(r.cell, ())]
    for (cls, entry), s in summary(written).items():
        w = s["worst"]
        out.append(Figure(f"{prefix}.direct.{cls}.{entry}", s["fails"] == 0,
                           f"worst {w.ratio:.2f}x tol ({w.cell.split('__')[-1]} {w.arc} at "
                           f"{w.point}: {w.lib:.5g} vs {w.direct:.5g}); {s['fails']}/{s['n']} out",
                           bound_text(cls)))
    if points is not None:
        for cls, m in sh.medians([p for p in points if p.cell in kept]).items():
            b = sh.bound(cls, kind)
            if b is None:
                continue
            out.append(Figure(f"{prefix}.shipped.{cls}", sh.met(m["median_rel"], cls, kind),
                               f"median |err| {m['median_rel'] * 100:.1f} % over {m['n']} points",
                               f"<= {b * 100:.0f} %"))
    return out


def row_id(library: str, corner: str, kind: str, cell: str, check: str | None = None) -> str:
    """The GAPS.md id of a model left out: a cell, or one timing check of it."""
    return f"model.{library}.{corner}.{kind}.{cell.split('__')[-1]}" + (f".{check}" if check else "")


def miss_id(library: str, corner: str, kind: str, m: Miss) -> str:
    return row_id(library, corner, kind, m.cell, m.check)


def gaps_row(library: str, corner: str, kind: str, m: Miss) -> str:
    return f"| {miss_id(library, corner, kind, m)} | left out by the {m.gate} gate | {m.text} |"

