"""Point timing shared by the decks: edge start, window length, time step."""
from __future__ import annotations

import re

import numpy as np

T_START = 0.1e-9   # first edge, s


def strength(cell: str) -> float:
    m = re.search(r"_(\d+)$", cell)
    return float(m.group(1)) if m else 1.0


def window(ramp_s: np.ndarray, load_pf: np.ndarray, cell: str, intrinsic_s: float = 0.3e-9,
           ohms: float = 80e3) -> np.ndarray:
    """Time (s) from an input edge until the output has surely settled.

    ~80 kohm per unit drive covers a weak x1 pull-up settling to 2 % of the
    rail twice over, a margin for the slow corners and the extracted
    netlists' wiring; a window too short shows up as a named settle error,
    never a value. A gate's windows take COMB_OHMS (below).
    """
    return 2 * intrinsic_s + 1.5 * ramp_s + ohms / strength(cell) * load_pf * 1e-12


# A gate's output through a stack of two PMOS (o21ai_1 A1/A2, xor2_1, mux2i_1)
# is still charging at 80 kohm's window end at ss 125 C and heavy loads while
# already within 2 % of the rail: o21ai_1 A1->Y at 0.0137 ns and 116.6 fF drew
# 1.1 uA there, which the leakage read at the window's end took off over the
# whole window (rise_power 0.1388 pJ against 0.1581 with the window doubled and
# 0.1582 with it four times; the harness 0.1582, 2.5x the energy bound). Twice
# the resistance per unit drive for every gate's sweep.
COMB_OHMS = 160e3


# A flop's internal nodes settle well after Q: at ss 125 C on the extracted
# netlist, 2 x 0.3 ns cut dfxtp_4's CLK->Q fall energy 27 % short (24.5 against
# 33.8 fJ, the harness's 5.5x its bound) and dfrtp_1's hidden CLK fall with D != Q
# to 42 %; windows of energy-measuring flop sweeps take 1 ns.
FLOP_INTRINSIC = 1.0e-9


def tstep(window_s: np.ndarray) -> np.ndarray:
    """Output step of the transient (its points for meas come from the solver's own steps)."""
    return np.clip(window_s / 200, 2e-12, 50e-12)


# Numerics, chosen by scripts/numerics.py (reports/numerics.md): every kit
# grid point of the main cells against the independent harness. At reltol
# 1e-6 the solver's own step control resolves a fast output edge inside a slow
# input ramp (1e-4 left clkbuf_8 rise_transition 1.1x the tolerance off, 1e-5
# nand2_1 rise_transition 1.3x; on flops 1e-5 left CLK->Q transition and
# energy 0.3x off, 1e-6 0.06x at the same CPU); the max step keeps long quiet
# stretches from jumping past an edge, and a floor of 5 ps rather than 1 ps
# halves the CPU with no value changed. Setup/hold at these settings sit
# within 1 ps of a run at a max step ten times smaller. Module values, so the
# study can try others.
RELTOL = 1e-6
MAXSTEP = (20, 5e-12, 50e-12)           # a twentieth of the input edge, within 5 to 50 ps


def tmax(ramp_s: np.ndarray) -> np.ndarray:
    """Max time step (s) of a point whose input ramps over `ramp_s`."""
    per, lo, hi = MAXSTEP
    return np.clip(np.asarray(ramp_s, float) / per, lo, hi)


def options() -> str:
    return f"reltol={RELTOL:g}"
