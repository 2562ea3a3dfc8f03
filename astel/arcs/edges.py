"""Turn one edge's raw measurements into Liberty quantities.

Energy bookkeeping (Liberty internal_power, pJ), the kit's own accounting:
the supply energy over the edge's window, less leakage over that window, less
half C V^2 of the external load on every output edge, which tools add back as
switching power. Per edge this is the supply energy of the event; a rise then
carries +C V^2/2 and a fall -C V^2/2 against the other common split (rise
E - C V^2, fall E), and a full cycle sums the same in both.

On a flop, the kit's split: an input edge that switches Q books the input
pin's own share under that pin and the rest on Q. The share is the energy of
the same edge with Q already at the value the edge gives it, at the same
transition: for a clock edge that makes Q rise (D = 1) the "D&Q" CLK rise
energy, for one that makes Q fall the "!D&!Q" one; for the clear of a high Q
the clear's fall energy with Q low. So Q's CLK->Q rise_power / fall_power
and RESET_B->Q fall_power are the measured edge energy less that share, and
the pin's own groups gain it for the states whose edge switches Q (CLK
"D&!Q" and "!D&Q" rise_power, RESET_B "Q" fall_power), covering every D, Q
state on both edges (arcs/hidden.py). An event's energy is the pin's group
for the state before the edge plus Q's arc; the harness
(astel/check/direct/timing.py, clear.py) checks that sum against its own
direct run of the event. Edges that leave Q as it is are booked wholly on
the pin, per `when`.
"""
from __future__ import annotations

import numpy as np

from ..corner import Conditions
from ..spice import MeasurementError, Sweep, render, template


def meas_block(cond: Conditions, out: str, edges=(1, 2), pins=()) -> str:
    th, v = cond.th, cond.vdd
    lines = []
    for e in edges:
        lines.append(render(template("comb_meas.sp"), e=e, out=out, v50=f"{v*th['delay']:.6g}",
                            vlo=f"{v*th['lower']:.6g}", vhi=f"{v*th['upper']:.6g}"))
        for p in pins:
            lines.append(render(template("pin_charge.sp"), e=e, pin=p))
    return "\n".join(lines)


def edge_values(sweep: Sweep, res: dict, e: int, cond: Conditions, t50_in: np.ndarray,
                cl: np.ndarray, rising: np.ndarray) -> dict[str, np.ndarray]:
    """Delay (ns), table transition (ns), internal energy (pJ) of edge `e` per point.

    `rising` says per point whether the output should rise on this edge; an
    output that ends short of its rail is a failed point, named.
    """
    v = cond.vdd
    vend = res[f"vend_{e}"]
    ok = np.where(rising, vend >= 0.98 * v, vend <= 0.02 * v)
    if not ok.all():
        i = int(np.flatnonzero(~ok)[0])
        raise MeasurementError(f"{sweep.title}: output did not settle in window {e} at point "
                               f"{sweep.labels[i]} (v={vend[i]:.3f} V)")
    wa, wb = np.asarray(sweep.points[f"w{e}a"]), np.asarray(sweep.points[f"w{e}b"])
    delay = res[f"o50_{e}"] - t50_in
    trans = cond.table_slew(np.abs(res[f"ohi_{e}"] - res[f"olo_{e}"]))
    e_supply = -v * res[f"q_{e}"]
    e_leak = -v * res[f"ilk_{e}"] * (wb - wa)
    e_int = e_supply - e_leak - 0.5 * cl * v * v
    # seconds -> ns, joules -> pJ
    return {"delay": delay * 1e9, "transition": trans * 1e9, "energy": e_int * 1e12}
