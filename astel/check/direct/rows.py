"""A harness result: one Liberty value beside its direct run, with its bound.

Bounds come from astel/bounds.py (the spec): delay and transition max(5 %,
2 ps), internal energy max(5 %, 1 fJ) (hidden power too), pin capacitance
5 %, leakage 2 %; setup/hold, recovery/removal and min_pulse_width: the
written value plus the margin must pass and minus it fail (a pulse width
whose minus lies below its pin's full ramp, the floor: plus must pass).
Input-pin internal energy of combinational cells (input_energy) takes the
energy bound as hidden power does. The sense pairing (comb_sense, entry
timing_sense) is a count: the groups written for a (related pin, output,
sense) must equal the groups the function implies (one where some state
shows the sense, none where none does).
"""
from __future__ import annotations

from dataclasses import dataclass

from ...bounds import CONSTRAINT_MARGIN as MARGIN
from ...bounds import HELDOUT, HELDOUT_UNIT


def bound_text(cls: str) -> str:
    """The bound of a row class, in words, for reports and the gap list."""
    q = cls.rsplit("_", 1)[-1]
    if q in HELDOUT:
        return HELDOUT[q].text(HELDOUT_UNIT.get(q, ""))
    if cls in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising"):
        return f"value + {MARGIN*1e3:g} ps passes, - {MARGIN*1e3:g} ps fails"
    if cls == "comb_sense":
        return ("one group without when per (related pin, output, sense) the function implies, "
                "none for a sense it does not")
    if cls == "input_states":
        return "one input-pin group per state the function leaves the output still in"
    if cls == "min_pulse_width":
        return (f"value + {MARGIN*1e3:g} ps passes, - {MARGIN*1e3:g} ps fails "
                f"(where - {MARGIN*1e3:g} ps lies below the pin's ramp, the floor: + passes)")
    raise KeyError(cls)


def tol_for(quantity: str, direct: float) -> float:
    return HELDOUT[quantity].tol(direct)


@dataclass
class Row:
    cls: str         # comb_delay, clk_q_transition, clear_delay, hidden_energy, input_energy,
                     # pin_capacitance, leakage, setup_rising, recovery_rising, min_pulse_width,
                     # comb_sense ...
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
