"""A harness result: one Liberty value beside its direct run, with its bound.

Bounds (the request's held-out figures; stated reasons where it names none):
- delay and transition: max(5 %, 2 ps); internal energy: max(5 %, 1 fJ);
- pin capacitance: 5 % (the issue's bound; the definition is shared, the
  decks are not, so the two agree to well under 1 % when both are right);
- leakage: 2 % (both are DC solutions of the same netlist; measured
  agreement is about 1e-4, while a factor of 2 or another state is 50 %+);
- setup/hold: the written value plus MARGIN must pass and minus MARGIN must
  fail (see constraint.py for the measured reason).
"""
from __future__ import annotations

from dataclasses import dataclass

REL = 0.05
ABS = {"delay": 0.002, "transition": 0.002, "energy": 0.001}   # ns, ns, pJ
CAP_REL = 0.05
LEAK_REL = 0.02
MARGIN = 0.010     # ns, setup/hold probes (constraint.py gives the measured reason)


def bound_text(cls: str) -> str:
    """The bound of a row class, in words, for reports and the gap list."""
    q = cls.rsplit("_", 1)[-1]
    if q in ("delay", "transition"):
        return f"max({REL*100:g} %, {ABS[q]*1e3:g} ps)"
    if q == "energy":
        return f"max({REL*100:g} %, {ABS[q]*1e3:g} fJ)"
    if cls == "pin_capacitance":
        return f"{CAP_REL*100:g} %"
    if cls == "leakage":
        return f"{LEAK_REL*100:g} %"
    if cls in ("setup_rising", "hold_rising"):
        return f"value + {MARGIN*1e3:g} ps passes, - {MARGIN*1e3:g} ps fails"
    raise KeyError(cls)


def tol_for(quantity: str, direct: float) -> float:
    if quantity in ABS:
        return max(REL * abs(direct), ABS[quantity])
    if quantity == "capacitance":
        return CAP_REL * abs(direct)
    if quantity == "leakage":
        return LEAK_REL * abs(direct)
    raise KeyError(quantity)


@dataclass
class Row:
    cls: str         # comb_delay, clk_q_transition, pin_capacitance, leakage, setup_rising ...
    entry: str       # the Liberty entry: cell_rise, rise_power, fall_capacitance, ...
    cell: str
    arc: str         # "A->Y", "CLK->Q", "pin A", "when !A", "D vs CLK"
    point: str       # where: slew and load, state, offsets
    lib: float       # the Liberty's value there (interpolated where off-grid)
    direct: float    # the direct run's value
    tol: float
    verdict: bool | None = None   # set where ok is not |err| <= tol (constraint probes)
    at: tuple = ()                # (slew ns, load pF) of a timing point

    @property
    def err(self) -> float:
        return self.lib - self.direct

    @property
    def ratio(self) -> float:
        return abs(self.err) / self.tol if self.tol else float("inf")

    @property
    def ok(self) -> bool:
        if self.verdict is not None:
            return self.verdict
        return abs(self.err) <= self.tol


def summary(rows: list[Row]) -> dict[tuple[str, str], dict]:
    """Per (class, entry): points, values out of bound, the worst row."""
    out: dict[tuple[str, str], dict] = {}
    for r in rows:
        s = out.setdefault((r.cls, r.entry), {"n": 0, "fails": 0, "worst": r})
        s["n"] += 1
        s["fails"] += not r.ok
        w = s["worst"]
        if (not r.ok, r.ratio) > (not w.ok, w.ratio):
            s["worst"] = r
    return out
