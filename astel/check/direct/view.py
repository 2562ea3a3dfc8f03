"""What the harness takes from the Liberty under test, as a user of it would:
thresholds and derate, supply and temperature, functions and flop groups.

Nothing here comes from `astel/arcs/` or `astel/cells.py`: a wrong header
value, function or sense in the written file shows up in the direct runs.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from ...liberty.read import Cell, Library
from .run import HarnessError

SUPPLY = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}


@dataclass(frozen=True)
class View:
    """Deck-level conventions of one written library."""
    vdd: float
    temp: float
    v50: float        # fractions of VDD
    lower: float
    upper: float
    derate: float

    def ramp_ns(self, slew_ns: float) -> float:
        """0-100 % time of a linear ramp whose Liberty transition is `slew_ns`:
        the table holds the lower-to-upper time divided by the derate."""
        return slew_ns * self.derate / (self.upper - self.lower)


def view(lib: Library) -> View:
    a = lib.attributes
    try:
        num = lambda k: float(a[k])
        return View(vdd=num("nom_voltage"), temp=num("nom_temperature"),
                    v50=num("input_threshold_pct_rise") / 100,
                    lower=num("slew_lower_threshold_pct_rise") / 100,
                    upper=num("slew_upper_threshold_pct_rise") / 100,
                    derate=num("slew_derate_from_library"))
    except KeyError as e:
        raise HarnessError(f"{lib.path}: header attribute {e.args[0]} missing") from None


def value_of(function: str, values: dict[str, int]) -> int:
    """A Liberty function (! ' & * | + ^ and parentheses) on 0/1 pin values."""
    expr = re.sub(r"([A-Za-z_]\w*)'", r"!\1", function)
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), expr)
    expr = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    return int(eval(expr, {"__builtins__": {}})) & 1   # digits and operators only


def state_of(when: str) -> dict[str, int]:
    """`when` "A&!B" -> {A: 1, B: 0} (a conjunction of literals)."""
    out = {}
    for lit in when.replace(" ", "").split("&"):
        out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


def inputs(cell: Cell) -> list[str]:
    return [n for n, p in cell.pins.items() if p.direction == "input"]


def side_state(cell: Cell, pin: str, related: str, when: str | None) -> tuple[dict[str, int], bool]:
    """Other inputs' values for an arc related->pin, and whether the output
    then follows the related pin (True) or inverts it. With `when`, its
    state; else the first sensitising state in pin order."""
    f = cell.pins[pin].function
    others = [p for p in inputs(cell) if p != related]
    cands = [state_of(when)] if when else \
        [dict(zip(others, v)) for v in itertools.product((0, 1), repeat=len(others))]
    for side in cands:
        lo = value_of(f, {**side, related: 0})
        hi = value_of(f, {**side, related: 1})
        if lo != hi:
            return side, hi == 1
    raise HarnessError(f"{cell.name}: {related} never moves {pin} = {f}"
                       + (f" under when {when}" if when else ""))


def nodes(ports) -> str:
    """Deck nodes for the subckt ports: each supply its own source, signals by name."""
    return " ".join(SUPPLY.get(p, p.lower()) for p in ports)


def inactive(cell: Cell) -> dict[str, int]:
    """Levels that keep a flop's asynchronous pins off (from its ff group)."""
    out = {}
    for key in ("clear", "preset"):
        expr = (cell.ff or {}).get(key)
        if not expr:
            continue
        m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", expr)
        if not m:
            raise HarnessError(f"{cell.name}: {key} {expr!r} is not a single literal")
        out[m.group(2)] = 1 if m.group(1) else 0
    return out


def pwl(points: list[tuple[float, float]]) -> str:
    """PWL(...) written out, times in ns, volts."""
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


@dataclass(frozen=True)
class Flop:
    """A flop's pins as its ff group and functions name them."""
    clk: str
    d: str
    q: str                   # the output whose function is the ff's state variable
    clear: str | None        # the asynchronous clear pin, if any
    clear_off: int | None    # its level that leaves the flop alone


def flop(cell: Cell) -> Flop:
    ff = cell.ff or {}
    clk, nxt = (ff.get("clocked_on") or "").strip(), (ff.get("next_state") or "").strip()
    if not re.fullmatch(r"\w+", clk) or not re.fullmatch(r"\w+", nxt):
        raise HarnessError(f"{cell.name}: ff group without a single clocked_on pin and a single "
                           f"next_state pin (clocked_on {clk!r}, next_state {nxt!r})")
    names = ff.get("names") or []
    qs = [n for n, p in cell.pins.items() if p.direction == "output" and p.function
          and names and p.function.strip() == names[0]]
    if not qs:
        raise HarnessError(f"{cell.name}: no output whose function is the ff's state "
                           f"variable {names[:1]}")
    if ff.get("preset"):
        raise HarnessError(f"{cell.name}: the harness times flops with a clear, not a preset")
    off = inactive(cell)
    clear = next(iter(off), None)
    return Flop(clk, nxt, qs[0], clear, off.get(clear) if clear else None)


def hidden_state(cell: Cell, pin: str, when: str | None) -> dict[str, int]:
    """Levels of every input but `pin`, and of the stored output, for an input
    pin's internal_power group. The convention (ASTEL's and the harness's):
    the `when` gives the state; a pin it does not name sits low, Q included.
    A group without `when` (the kit's) is the all-low state."""
    fl = flop(cell)
    st = state_of(when) if when else {}
    known = set(inputs(cell)) | {fl.q}
    extra = sorted(set(st) - known)
    if extra:
        raise HarnessError(f"{cell.name} pin {pin} when {when}: {extra[0]} is not an input or {fl.q}")
    if pin in st:
        raise HarnessError(f"{cell.name} pin {pin} when {when}: the when names the toggling pin")
    return {p: st.get(p, 0) for p in inputs(cell) + [fl.q] if p != pin}
