"""What ASTEL knows of each cell's logic: pins, function strings, flop groups.

Written from the cells' published logic (the kit's Verilog models), in
Liberty's own function syntax; the netlist gives pin order and devices.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

POWER_PINS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


@dataclass(frozen=True)
class FlipFlop:
    clocked_on: str          # "CLK"
    next_state: str          # "D"
    clear: str | None = None  # "!RESET_B"


@dataclass(frozen=True)
class CellLogic:
    inputs: tuple[str, ...]
    outputs: dict[str, str]              # pin -> Liberty function
    ff: FlipFlop | None = None
    clock: str | None = None

    @property
    def sequential(self) -> bool:
        return self.ff is not None


LOGIC = {
    "inv_1": CellLogic(("A",), {"Y": "!A"}),
    "nand2_1": CellLogic(("A", "B"), {"Y": "!(A&B)"}),
    "clkbuf_8": CellLogic(("A",), {"X": "A"}),
    "o21ai_1": CellLogic(("A1", "A2", "B1"), {"Y": "(!A1&!A2)|!B1"}),
    "xor2_1": CellLogic(("A", "B"), {"X": "(A&!B)|(!A&B)"}),
    "mux2i_1": CellLogic(("A0", "A1", "S"), {"Y": "(!A0&!S)|(!A1&S)"}),
    "dfxtp_1": CellLogic(("CLK", "D"), {"Q": "IQ"}, FlipFlop("CLK", "D"), "CLK"),
    "dfxtp_4": CellLogic(("CLK", "D"), {"Q": "IQ"}, FlipFlop("CLK", "D"), "CLK"),
    "dfrtp_1": CellLogic(("CLK", "D", "RESET_B"), {"Q": "IQ"},
                         FlipFlop("CLK", "D", "!RESET_B"), "CLK"),
}


def logic(cell: str) -> CellLogic:
    short = re.sub(r"^sky130_fd_sc_\w+?__", "", cell)
    if short not in LOGIC:
        raise KeyError(f"{cell}: no logic description in astel.cells (known: {', '.join(LOGIC)})")
    return LOGIC[short]


def evaluate(function: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function string (! & | ^ and parentheses) on 0/1 values."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), function)
    expr = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    return eval(expr, {"__builtins__": {}}) & 1  # only digits and operators remain


@dataclass(frozen=True)
class Sensitization:
    """Side-input values under which `pin` alone switches `output`."""
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    positive: bool           # output follows the pin

    def when(self) -> str:
        return when_of(self.side)


def sensitizations(lg: CellLogic, output: str, pin: str) -> list[Sensitization]:
    others = [p for p in lg.inputs if p != pin]
    out = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        lo = evaluate(lg.outputs[output], {**side, pin: 0})
        hi = evaluate(lg.outputs[output], {**side, pin: 1})
        if lo != hi:
            out.append(Sensitization(pin, output, tuple(side.items()), hi == 1))
    return out


def still_states(lg: CellLogic, output: str, pin: str) -> list[tuple[tuple[str, int], ...]]:
    """Side-input values under which `pin` does not move `output`: where its edges
    are the pin's own (input-pin internal_power), in the order sensitizations uses."""
    others = [p for p in lg.inputs if p != pin]
    out = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        if evaluate(lg.outputs[output], {**side, pin: 0}) == evaluate(lg.outputs[output], {**side, pin: 1}):
            out.append(tuple(side.items()))
    return out


def when_of(side: tuple[tuple[str, int], ...]) -> str:
    """Liberty `when` of a side state: "A2&!B1"."""
    return "&".join(p if v else "!" + p for p, v in side)


def senses(sens: list[Sensitization]) -> list[bool]:
    """The timing senses (True: positive_unate) of an arc's states, in the order
    they first appear: one timing group each, as the kit writes them."""
    return list(dict.fromkeys(s.positive for s in sens))
