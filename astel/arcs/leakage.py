"""leakage_power per `when` state, from a DC operating point.

Every input combination (and, for a flop, each stored Q) is one point of one
deck (decks/leak_*.sp). A combinational cell needs only `op` with its inputs
at their levels. A flop's DC problem has two solutions per input state, so
its stored value is set explicitly: a short transient loads it (CLK rises
with D at the stored value, the other inputs then move to their final
levels, then CLK), every internal node (and the output) is read at the end,
and those voltages become `.nodeset` guesses for an `op` with every source at
its final level from t=0 (the value `op` takes from a PWL). The output must
sit at its logic value, else a MeasurementError names cell and state.

Supplies: the sweep deck ties VPB to the vpwr node and VNB to vgnd, so
i(VPWR) holds the current of both VPWR and VPB (with the PMOS off most of
inv_1's leakage flows through the n-well, VPB). Leakage = VDD x the current
out of VPWR. The models have no gate tunnelling (igcmod = igbmod = 0), so the
inputs draw nothing and i(VGND) must carry the same current: that is the
check that the op converged (KCL_REL, KCL_ABS below).

Resolution and limits: a double-precision op resolves a supply current to
about 1e-16 A (the two sides differ by up to 5e-17 A on states that leak
~1e-16 A: extracted netlists at -40 C), so such states are good to ~2e-4 pW,
not to a percent. At ss/ff -40 C some states of extracted cells have an
internal node so weakly tied (two off devices in series) that Newton fails
within ngspice's default 100 DC iterations and ngspice falls back to a
transient op whose currents miss KCL by 1e-7 A or more (extracted dfrtp_1,
ff -40 C, CLK&D&!RESET_B&!Q); ITL1 below lets Newton finish. An op that
still misses KCL raises a MeasurementError rather than write a value.

gmin, measured (python3 scripts/leak_gmin.py: every state of inv_1,
nand2_1, clkbuf_8 and dfxtp_1, hd schematic, at tt_025C_1v80, ss_n40C_1v60,
ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95, each against gmin = 1e-21 S).
gmin sits across every junction, so it matters most where a cell leaks
least (cold corners, stacked or off states: 0.016-0.06 pW):
- 1e-12 (ngspice's default): from +2.8 % (ff 100 C clkbuf_8) to 160x
  (ss -40 C inv_1 !A); at tt nand2_1 !A&!B 57x, dfxtp_1 5.2x.
- 1e-15: up to +16 % (ss -40 C inv_1 and nand2_1, ff -40 C nand2_1); at tt
  inv_1 +1.4 %, nand2_1 +5.7 %, clkbuf_8 +0.5 %, dfxtp_1 +0.4 %.
- 1e-18: within 0.07 % everywhere (worst nand2_1 !A&!B at ss -40 C and tt;
  the extracted netlists at tt, through the harness: 0.23 %, nand2_1 !A&!B,
  0.018 pW); 1e-24 within 0.21 % (ff -40 C nand2_1 !A&B, 0.025 pW). That
  residue is the op's own noise: reltol 1e-6 with abstol 1e-18 moves values
  as much (0.1 %), so the leakage decks keep reltol 1e-4 and abstol 1e-12.
GMIN = 1e-18 S. The harness checks each state at GMIN and GMIN / 1000.
"""
from __future__ import annotations

import itertools

import numpy as np

from ..bounds import LEAKAGE_KCL
from ..cells import CellLogic, evaluate
from ..corner import Conditions
from ..netlist.schematic import CellNetlist, internal_nodes, port_nodes
from ..spice import MeasurementError, Sweep, render, template

GMIN = 1e-18          # S; see the module docstring
# DC Newton iterations before ngspice gives up on the op (its default, 100,
# left extracted dfrtp_1 at ff -40 C, CLK&D&!RESET_B&!Q, on a transient-op
# fallback 1e-6 A off KCL; 1000 converges it, and converged states do not move)
ITL1 = 1000
# Supply and ground sides of one op must agree (astel/spec.toml [project]
# leakage_kcl_*, with the measurement behind it).
KCL_REL, KCL_ABS = LEAKAGE_KCL
# Loading transient (flops only): CLK rises at T0 with D at the stored value,
# the other inputs move at T1 (CLK high: the master holds), CLK goes to its
# final level at T2; nodes are read at TEND. Only the state matters, not
# settling: the op that follows finds the exact solution.
T0, T1, T2, TEND, TR = 0.2e-9, 0.8e-9, 1.4e-9, 2.4e-9, 20e-12
TSTEP = 10e-12


def states(lg: CellLogic) -> list[dict[str, int]]:
    names = list(lg.inputs) + (["Q"] if lg.sequential else [])
    out = []
    for vals in itertools.product((0, 1), repeat=len(names)):
        st = dict(zip(names, vals))
        if lg.sequential and lg.ff.clear:
            # with the clear active Q is 0 whatever was stored
            pin = lg.ff.clear.lstrip("!")
            active = st[pin] == (0 if lg.ff.clear.startswith("!") else 1)
            if active and st["Q"] == 1:
                continue
        out.append(st)
    return out


def when_of(st: dict[str, int]) -> str:
    return "&".join(p if v else "!" + p for p, v in st.items())


def _loading(lg: CellLogic, st: dict[str, int], pin: str, v: float) -> float:
    """Level of a non-clock pin while a flop's state loads."""
    if pin == lg.ff.next_state:
        return st["Q"] * v                      # captured by the CLK edge at T0
    if lg.ff.clear and pin == lg.ff.clear.lstrip("!"):
        return v if lg.ff.clear.startswith("!") else 0.0    # clear off while loading
    return st[pin] * v


def leakage_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, title: str,
                  gmin: float = GMIN) -> Sweep:
    out = next(iter(lg.outputs))
    sts = states(lg)
    n = len(sts)
    v = cond.vdd
    seq = lg.sequential
    pts = {"temp": np.full(n, cond.temp), "atdc": np.full(n, 0.0 if seq else 1.0),
           "tstep": np.full(n, TSTEP), "tmax": np.full(n, TSTEP),
           "tstop": np.full(n, TEND + 5 * TSTEP), "tend": np.full(n, TEND)}
    sources = []
    for pin in lg.inputs:
        pts[f"b_{pin}"] = np.array([s[pin] * v for s in sts])
        if seq and pin == lg.ff.clocked_on:
            sources.append(render(template("leak_clock.sp"), clk=pin, d=lg.ff.next_state))
            continue
        sources.append(render(template("leak_source.sp"), pin=pin))
        pts[f"a_{pin}"] = np.array([_loading(lg, s, pin, v) if seq else s[pin] * v for s in sts])
    alter = {k: float(val[0]) for k, val in pts.items() if k.startswith(("a_", "b_"))}
    alter.update({"atdc": float(pts["atdc"][0]), "t0": T0, "t1": T1, "t2": T2, "tr": TR})
    nodeset, load = "", ""
    if seq:
        # every internal node and the outputs: the whole stored state
        guess = [f"x0.{x}" for x in internal_nodes(net)] + [o for o in lg.outputs]
        alter.update({f"nd{i}": 0.0 for i in range(len(guess))})
        nodeset = render(template("leak_nodeset.sp"),
                         guesses=" ".join(f"v({g})={{nd{i}}}" for i, g in enumerate(guess)))
        load = render(template("leak_load.sp"),
                      reads="\n".join(f"  meas tran n{i} find v({g}) at=$&v_tend"
                                      for i, g in enumerate(guess)),
                      guesses="\n".join(f"  alterparam nd{i} = $&n{i}" for i in range(len(guess))))
    body = render(template("leak_body.sp"), load=load, out=out)
    pts = {k: [float(x) for x in val] for k, val in pts.items()}
    labels = [when_of(s) for s in sts]
    # keywords: the nodeset lines ride with the sources (no load on a leakage deck)
    return Sweep(title=title, cell=net.cell, ports=port_nodes(net.ports), netlist=net.path,
                 models=cond.models, vdd=v, alter=alter,
                 sources="\n".join(sources + ([nodeset] if nodeset else [])), meas="",
                 points=pts, labels=labels, options=f"reltol=1e-4 trtol=1 gmin={gmin:g} itl1={ITL1}",
                 body=body, outputs=["ivpwr", "ivgnd", "vout"], trans_per_point=1 if seq else 0,
                 extra={"states": sts, "logic": lg, "output": out})


def leakage_results(sweep: Sweep, res: dict, cond: Conditions) -> list[tuple[str, float]]:
    """(when, leakage nW) per state. Each state's op must be a DC solution of
    the state asked for: the output at its logic value, current flowing out
    of VPWR, and the ground side carrying the same current (KCL_REL, KCL_ABS)."""
    lg, out = sweep.extra["logic"], sweep.extra["output"]
    rows = []
    for i, st in enumerate(sweep.extra["states"]):
        where = f"{sweep.title}: state {sweep.labels[i]}"
        want = st["Q"] if lg.sequential else evaluate(lg.outputs[out], st)
        vout = res["vout"][i]
        if abs(vout - want * cond.vdd) > 0.1 * cond.vdd:
            raise MeasurementError(f"{where}: {out} sits at {vout:.3f} V, not at its logic value {want}")
        supply, ground = -res["ivpwr"][i], res["ivgnd"][i]     # A out of VPWR, into VGND
        if supply <= 0:
            raise MeasurementError(f"{where}: VPWR sinks {-supply:.3g} A; no DC solution")
        if abs(supply - ground) > KCL_REL * supply + KCL_ABS:
            raise MeasurementError(f"{where}: VPWR gives {supply:.4g} A but VGND takes "
                                   f"{ground:.4g} A; the op did not converge")
        rows.append((sweep.labels[i], float(supply * cond.vdd * 1e9)))
    return rows
