"""What the harness takes from the Liberty under test, as a user of it would:
thresholds and derate, supply and temperature, functions and flop groups.

Nothing here comes from `astel/arcs/` or `astel/cells.py`: a wrong header
value, function or sense in the written file shows up in the direct runs.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

import numpy as np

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


# --- points between table entries ------------------------------------------------
#
# A position on a table axis is a float in index space: an integer is an entry
# (its value exactly), i + f (0 < f < 1) lies the fraction f of the way from
# entry i to entry i + 1 in log (the grids are geometric). The harness probes
# between entries at fixed fractions, by rule: 1/3 and 2/3 of an interval, never
# only the centre (a table whose error peaks off-centre would hide there), and
# every interval, the last one of each axis included.

FRACTIONS = (1 / 3, 2 / 3)


def at_position(axis, x: float) -> float:
    """The axis value at index position x: an entry itself where x is an integer,
    else geometric between the entries around it."""
    a = np.asarray(axis, float)
    i = int(np.floor(x))
    f = x - i
    if f == 0:
        return float(a[i])
    if not 0 <= i < len(a) - 1:
        raise HarnessError(f"position {x} is outside an axis of {len(a)} entries")
    return float(a[i] * (a[i + 1] / a[i]) ** f)


def cell_positions(n1: int, n2: int) -> list[tuple[float, float]]:
    """One point inside every cell of an n1 x n2 table, off the grid in both
    axes: (1/3, 2/3) of the cell's two intervals where i + j is even, (2/3,
    1/3) where odd, so each axis is probed at both fractions and the last
    cell (the last interval of both axes) always has its point."""
    out = []
    for i in range(n1 - 1):
        for j in range(n2 - 1):
            f1, f2 = FRACTIONS if (i + j) % 2 == 0 else FRACTIONS[::-1]
            out.append((i + f1, j + f2))
    return out


def interval_positions(n: int) -> list[float]:
    """Both fractions of every interval of an n-entry 1-D table."""
    return [i + f for i in range(n - 1) for f in FRACTIONS]


def lattice_positions(n1: int, n2: int, count: int) -> list[tuple[float, float]]:
    """`count` points spread over an n1 x n2 table by a fixed rule (a rank-1
    lattice in index space, generator the Fibonacci-like 0.618 step), each
    kept between 1/5 and 4/5 of its intervals so none sits on a grid line;
    the last point is the last cell's (2/3, 2/3), so the last interval of both
    axes is always probed."""
    if count < 1:
        return []
    golden = (np.sqrt(5) - 1) / 2
    out = []
    for k in range(count - 1):
        u1, u2 = (k + 0.5) / (count - 1), ((k + 0.5) * golden) % 1.0
        x1, x2 = u1 * (n1 - 1), u2 * (n2 - 1)
        i1, i2 = min(int(x1), n1 - 2), min(int(x2), n2 - 2)
        out.append((i1 + 0.2 + 0.6 * (x1 - i1), i2 + 0.2 + 0.6 * (x2 - i2)))
    out.append((n1 - 2 + FRACTIONS[1], n2 - 2 + FRACTIONS[1]))
    return out
