"""One bisection deck for every flop constraint: setup/hold, recovery/removal
and min_pulse_width (decks/bisect_body.sp).

Each point names the moving source (its breakpoints at ta + tb x mid, with
values va), the other pins' waveforms, the search bracket and the reference
value, the check edge (tca + tcb x mid) and the criterion (stay = 0: Q takes
its new value in time; stay = 1: Q holds its value). A kind's module says
how its event is built; this one turns the points into a deck and the
deck's results into values.

Criterion (stated here and in the report): the kit's
`violation_delay_degrade_pct` (10 %) — Q's 50 % crossing no later than the
check edge's 50 % point + (1 + degrade) x the delay with the event far from
its limit, and Q ending within 40 % of the rail of its new value; for
removal, Q never crossing 50 % away from the value it holds.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..corner import Conditions
from ..netlist.schematic import CellNetlist, port_nodes
from ..spice import MeasurementError, Sweep, render, template
from .stimulus import options, tmax, tstep

STEPS = 13          # bisection steps: a ~3 ns bracket to < 0.5 ps
DEGRADE = 0.10      # violation_delay_degrade_pct / 100
MARGIN_FRACTION = 0.4    # Q must end this far past 50 %, of the rail


@dataclass
class BisectPoint:
    """One constraint value to find. Times in s, levels in V."""
    label: str
    moving: list[tuple[float, float, float]]      # (ta, tb, value) breakpoints of the moving pin
    fixed: dict[str, list[tuple[float, float]]]   # other pins: (t, v) breakpoints
    lo: float
    hi: float
    ref: float
    tca: float
    tcb: float
    sgn: float          # +1: Q's value after the event is high, -1 low
    tend: float
    load: float         # F on Q
    tmax: float
    tstep: float
    stay: bool = False
    floor: bool = False
    extra: dict = field(default_factory=dict)


def sweep(net: CellNetlist, out: str, cond: Conditions, mov: str, points: list[BisectPoint],
          dc: dict[str, float], title: str) -> Sweep:
    """A deck finding every point's value; `mov` the moving pin, `dc` pins held."""
    n = len(points)
    npw = len(points[0].moving)
    fixed_pins = list(points[0].fixed)
    if any(len(p.moving) != npw or list(p.fixed) != fixed_pins or
           any(len(p.fixed[f]) != len(points[0].fixed[f]) for f in fixed_pins) for p in points):
        raise ValueError(f"{title}: points of one deck must share their waveform shapes")
    pts: dict[str, list[float]] = {
        "temp": [cond.temp] * n, "cl": [p.load for p in points],
        "lo": [p.lo for p in points], "hi": [p.hi for p in points], "ref": [p.ref for p in points],
        "tca": [p.tca for p in points], "tcb": [p.tcb for p in points],
        "sgn": [p.sgn for p in points], "tend": [p.tend for p in points],
        "stay": [float(p.stay) for p in points], "floor": [float(p.floor) for p in points],
        "tstep": [p.tstep for p in points], "tmax": [p.tmax for p in points],
        "tstop": [p.tend + 0.05e-9 for p in points]}
    for i in range(npw):
        for j, key in enumerate(("ta", "tb", "va")):
            pts[f"{key}{i}"] = [p.moving[i][j] for p in points]
    pwl = {}
    for f in fixed_pins:
        keys = []
        for i in range(len(points[0].fixed[f])):
            for j, key in enumerate(("t", "v")):
                pts[f"{f}_{key}{i}"] = [p.fixed[f][i][j] for p in points]
                keys.append(f"{f}_{key}{i}")
        pwl[f"V_{f}"] = (f, keys)
    p0 = points[0]
    first = " ".join(f"{a + b * p0.ref:.9g} {v:.9g}" for a, b, v in p0.moving)
    sources = [f"V_{mov} {mov} 0 pwl({first})"]
    sources += [render(template("dc_source.sp"), pin=p, level=lv) for p, lv in dc.items()]
    lines = []
    for i in range(npw):
        lines.append(f"    let pw_mov[{2 * i}] = v_ta{i} + v_tb{i} * mid")
        lines.append(f"    let pw_mov[{2 * i + 1}] = v_va{i}")
    v = cond.vdd
    body = render(template("bisect_body.sp"), mov=mov.lower(), out=out, npw=2 * npw,
                  pwl="\n".join(lines), v50=f"{v * cond.th['delay']:.6g}", nbis=STEPS,
                  push=f"{1 + DEGRADE:.6g}", vmargin=f"{MARGIN_FRACTION * v:.6g}")
    return Sweep(title, net.cell, port_nodes(net.ports), net.path, cond.models, v, {},
                 "\n".join(sources), "", pts, [p.label for p in points], pwl=pwl,
                 caps={"CL": (out, "cl")}, options=options(), body=body,
                 outputs=["dref", "lofail", "off", "gap"], trans_per_point=STEPS + 2,
                 extra={"points": points},
                 min_points=1)        # spread over every worker (pieces)


def results(sw: Sweep, res: dict) -> np.ndarray:
    """Value (ns) per point. A lower bracket that passes is an error (widen the
    search, not the tolerance) unless the point has a floor, whose value it is."""
    pts: list[BisectPoint] = sw.extra["points"]
    floor = np.array([p.floor for p in pts])
    bad = np.flatnonzero((res["lofail"] < 0.5) & ~floor)
    if bad.size:
        raise MeasurementError(f"{sw.title}: lower bracket passes at point "
                               f"{sw.labels[bad[0]]}: widen the search, not the tolerance")
    stay = np.array([p.stay for p in pts])
    bad = np.flatnonzero((res["dref"] <= 0) & ~stay)
    if bad.size:
        raise MeasurementError(f"{sw.title}: no reference delay at {sw.labels[bad[0]]}")
    return res["off"] * 1e9


def clock_pulse(t: float, tr: float, high: float, v: float) -> list[tuple[float, float]]:
    """A clock pulse starting to rise at t, `high` s from rise start to fall start."""
    return [(t, 0.0), (t + tr, v), (t + high, v), (t + high + tr, 0.0)]
