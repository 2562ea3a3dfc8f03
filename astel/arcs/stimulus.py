"""Point timing shared by the decks: edge start, window length, time step."""
from __future__ import annotations

import re

import numpy as np

T_START = 0.1e-9   # first edge, s


def strength(cell: str) -> float:
    m = re.search(r"_(\d+)$", cell)
    return float(m.group(1)) if m else 1.0


def window(ramp_s: np.ndarray, load_pf: np.ndarray, cell: str, intrinsic_s: float = 0.3e-9) -> np.ndarray:
    """Time (s) from an input edge until the output has surely settled.

    ~80 kohm per unit drive covers a weak x1 pull-up settling to 2 % of the
    rail with room for a pull-up twice as weak (the planted fault); a window
    too short shows up as a named settle error, never a value.
    """
    return 2 * intrinsic_s + 1.5 * ramp_s + 80e3 / strength(cell) * load_pf * 1e-12


def tstep(window_s: np.ndarray) -> np.ndarray:
    return np.clip(window_s / 200, 2e-12, 50e-12)
