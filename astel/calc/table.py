"""NLDM table lookup as OpenSTA does it.

OpenSTA (TableModel findValue) picks the grid cell whose lower corner is the
last index <= x, clamped to [0, n-2], and applies the bilinear formula there.
Outside the grid that formula is linear extrapolation from the two edge points
of each axis; a one-point axis is constant along it.
"""
from __future__ import annotations

import numpy as np

# Liberty axis variables -> which argument of `lookup` feeds them.
_SLEW_VARS = {"input_net_transition", "input_transition_time", "related_pin_transition",
              "constrained_pin_transition"}
_LOAD_VARS = {"total_output_net_capacitance", }


def _weights(axis: np.ndarray, x: float):
    """(lower index, fractional distance) of x on axis; distance may fall outside [0, 1]."""
    n = len(axis)
    if n == 1:
        return 0, 0.0
    if x <= axis[0]:
        i = 0
    elif x >= axis[-1]:
        i = n - 2
    else:
        i = int(np.searchsorted(axis, x, side="right")) - 1
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def interp1(axis, values, x: float) -> float:
    i, d = _weights(np.asarray(axis, float), float(x))
    if len(axis) == 1:
        return float(values[0])
    return float((1.0 - d) * values[i] + d * values[i + 1])


def interp2(axis1, axis2, values, x1: float, x2: float) -> float:
    axis1 = np.asarray(axis1, float)
    axis2 = np.asarray(axis2, float)
    v = np.asarray(values, float)
    if len(axis1) == 1:
        return interp1(axis2, v[0], x2)
    if len(axis2) == 1:
        return interp1(axis1, v[:, 0], x1)
    i, d1 = _weights(axis1, float(x1))
    j, d2 = _weights(axis2, float(x2))
    return float((1 - d1) * (1 - d2) * v[i, j] + d1 * (1 - d2) * v[i + 1, j]
                 + (1 - d1) * d2 * v[i, j + 1] + d1 * d2 * v[i + 1, j + 1])


def _axis_value(var: str, slew: float, load: float, where: str) -> float:
    if var in _SLEW_VARS:
        return slew
    if var in _LOAD_VARS:
        return load
    raise ValueError(f"{where}: table axis variable {var!r} is not a slew or a load")


def lookup(table, slew: float, load: float, where: str = "table") -> float:
    """Value of a delay/slew table (astel.liberty.read.Table) at input slew and load.

    Axes are matched by their template variable names, so either axis order works.
    """
    v = table.values
    if v.ndim == 0:
        return float(v)
    variables = table.variables
    if v.ndim == 1:
        if not variables:
            raise ValueError(f"{where}: 1-D table with no template variables")
        return interp1(table.index_1, v, _axis_value(variables[0], slew, load, where))
    if len(variables) < 2:
        raise ValueError(f"{where}: 2-D table with template variables {variables}")
    x1 = _axis_value(variables[0], slew, load, where)
    x2 = _axis_value(variables[1], slew, load, where)
    return interp2(table.index_1, table.index_2, v, x1, x2)
