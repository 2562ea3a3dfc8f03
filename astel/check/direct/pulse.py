"""min_pulse_width, probed around the written value (decks/min_pulse_width.sp:
one deck per table entry and two between each pair of entries, one flop per
width and data value).

The groups: `timing ()` on the pulsing pin, `timing_type : min_pulse_width`,
1-D over that pin's own transition (related_pin_transition). Widths are 50 %
to 50 %. Criteria, with the Liberty's own `violation_delay_degrade_pct`:
- CLK rise_constraint, the shortest high pulse: D set long before, Q at the
  other value; pass when Q crosses 50 % toward D by CLK(50 % rise) +
  (1 + degrade/100) x the reference CLK->Q delay (a wide pulse before) and
  ends past 90 % of D's rail.
- CLK fall_constraint, the shortest low pulse: the clock high with Q at the
  old value, D changes while it is high, the clock goes low for the width and
  rises; pass when Q takes D by the rising CLK(50 %) + (1 + degrade/100) x the
  reference, and ends on D.
- the clear pin's fall_constraint (RESET_B, active low), the shortest low pulse
  that clears: Q = 1 before, CLK low, D high; pass when Q crosses 50 %
  falling by RESET_B(50 % fall) + (1 + degrade/100) x the reference clear
  delay (a wide pulse before) and ends below 10 %.
A clock pulse must work for both data values: each width is probed with D
rising and with D falling, and passes only if both pass.

The floor: a pulse narrower than the pin's full 0-100 % ramp (transition x
derate / (upper - lower threshold)) never reaches the rail and is not
probed. The written value plus MARGIN must pass and minus MARGIN fail;
where minus MARGIN lies below the floor it cannot be probed, and the check
is only that the written value plus MARGIN passes: the kit and ASTEL write
the floor where the flop already works there (the kit 0.8333333 at 0.5 ns,
ASTEL 0.8333343), and no width below it is a pulse. A written value more
than MARGIN below the floor fails.
"""
from __future__ import annotations

import numpy as np

from ...calc.table import interp1
from ...liberty.read import Cell, Library, Timing
from ...netlist.schematic import CellNetlist
from . import run as runner
from .clear import clk_group
from .constraint import END_FRACTION, MAXSTEP_PS, STEPS, flop_groups
from .recovery import _clear_group
from .rows import MARGIN, Row
from .timing import D_SLEW, RELTOL, T0, settle_ns
from .view import View, at_position, flop, interval_positions, nodes, pwl, view

KIND = "min_pulse_width"
FLAT_NS = 1e-4      # a plateau shorter than 0.1 ps is dropped (a triangle): ngspice
                    # merges breakpoints closer than minbreak, and the pulse is the same


def mode(c: Cell, pin: str, table: str) -> str:
    fl = flop(c)
    if pin == fl.clk:
        return "high" if table == "rise_constraint" else "low"
    if pin == fl.clear and fl.clear_off == 1 and table == "fall_constraint":
        return "clear"
    raise runner.HarnessError(f"{c.name} {pin} min_pulse_width {table}: the harness times CLK high "
                              f"and low pulses and an active-low clear's low pulse")


def widths(value: float, floor: float) -> tuple[np.ndarray, bool]:
    """Probed widths (ascending, none below the floor) and whether the minus-MARGIN
    probe lies below the floor (then only the plus-MARGIN probe is judged)."""
    offs = value + STEPS * MARGIN
    below = bool(offs[0] < floor)
    # a width within FLAT_NS of the floor is the floor's pulse (a triangle): probed once
    w = sorted({placed(float(x), floor) for x in offs if x >= floor}
               | ({floor} if below else set()))
    return np.array(w), below


def placed(x: float, floor: float) -> float:
    """Where a probe of width x >= floor is run: a width within FLAT_NS of the floor
    is the floor's pulse (a triangle)."""
    return x if x - floor >= FLAT_NS else floor


def _pulse(t: float, r: float, w: float, lo: float, hi: float) -> list[tuple[float, float]]:
    """A pulse from lo to hi and back whose first edge starts at t: ramps of r, 50 %-50 %
    width w (a triangle at the floor, w = r)."""
    if w - r < FLAT_NS:
        return [(t, lo), (t + r, hi), (t + 2 * r, lo)]
    return [(t, lo), (t + r, hi), (t + w, hi), (t + w + r, lo)]


def deck(c: Cell, net: CellNetlist, models, v: View, tm: Timing, pin: str, table: str,
         i: float) -> runner.Deck:
    """The deck at index position i of the pin's transition axis: an entry where i
    is an integer, else between entries, the written width read there as a timing
    tool reads it (linear in the transition, calc.table.interp1)."""
    fl = flop(c)
    m = mode(c, pin, table)
    if tm.degrade_pct is None:
        raise runner.HarnessError(f"{c.name} {pin} min_pulse_width: no violation_delay_degrade_pct")
    tab = tm.tables[table]
    if tab.values.ndim != 1 or tab.variables[:1] != ("related_pin_transition",):
        raise runner.HarnessError(f"{c.name} {pin} min_pulse_width {table}: not a 1-D table over "
                                  f"related_pin_transition ({tab.variables})")
    slew = at_position(tab.index_1, i)
    between = not float(i).is_integer()
    value = interp1(tab.index_1, tab.values, slew) if between else float(tab.values[int(i)])
    r, ra = v.ramp_ns(slew), v.ramp_ns(D_SLEW)
    ws, minus_below = widths(value, r)
    push = 1 + tm.degrade_pct / 100
    clkq = clk_group(c)
    load = float(clkq.tables["cell_rise"].index_2[0])
    vdd, v50 = v.vdd, v.v50 * v.vdd
    port_nodes = nodes(net.ports).split()
    wmax = float(ws.max())

    def inst(tag: str, own: dict[str, str]) -> list[str]:
        here = [own.get(n, n) for n in port_nodes]
        return [f"X{tag} {' '.join(here)} {net.cell}", f"CL{tag} q_{tag} 0 {load:.6g}p"]

    shared, insts, refs, probes = [], [], [], []
    dirs = (1, 0) if m != "clear" else (0,)
    if m in ("high", "low"):
        # Only the reference edge (c1's rise) and the probe pulse have the pin's own
        # slew; the loading pulses and the edges nobody times are fast (D's slew).
        high = settle_ns(r, clkq, slew, load, f"{c.name} {fl.clk}->{fl.q}")
        hf = settle_ns(ra, clkq, D_SLEW, load, f"{c.name} {fl.clk}->{fl.q}")
        gap = 1.5 + 2 * r + ra                  # D settled long before a timed clock edge
        c0 = T0
        a1 = c0 + hf + ra + 0.2
        c1 = a1 + ra + gap
        a2 = c1 + high + ra + 0.2
        c2 = a2 + ra + 1.0
        base = [(0, 0), (c0, 0), (c0 + ra, vdd), (c0 + hf, vdd), (c0 + hf + ra, 0),
                (c1, 0), (c1 + r, vdd), (c1 + high, vdd), (c1 + high + ra, 0)]
        if m == "high":
            a3 = c2 + hf + ra + 0.2             # D to its new value, the clock low
            p = a3 + ra + gap                   # the probe pulse's rising edge starts
            base += [(c2, 0), (c2 + ra, vdd), (c2 + hf, vdd), (c2 + hf + ra, 0)]
            cross = p + r / 2                   # the edge Q is timed from
            story = (f"{fl.clk} pulses at {c0:.4g}, {c1:.4g}, {c2:.4g} ns; {fl.d} takes the other "
                     f"value, the new value, the other value and the new value again while "
                     f"{fl.clk} is low, at {a3:.4g} ns the last; the probe pulse rises at {p:.4g} ns. "
                     f"The {c1:.4g} ns edge (the pin's slew, {fl.d} settled long before) gives the "
                     f"reference delay dref of {fl.q}; the other edges are fast. A probe passes if "
                     f"its {fl.q} crosses 50 % toward {fl.d} by {cross:.4g} ns + {push:g} x dref and "
                     f"ends past {END_FRACTION * 100:g} % of {fl.d}'s rail.")
        else:
            a3 = c2 + ra + hf                   # D changes while the clock is high
            p = a3 + ra + gap                   # the clock's fall starts
            base += [(c2, 0), (c2 + ra, vdd)]
            story = (f"{fl.clk} pulses at {c0:.4g} and {c1:.4g} ns and rises at {c2:.4g} ns to stay "
                     f"high; {fl.d} takes the other value, the new value and the other value while "
                     f"{fl.clk} is low, then the new value at {a3:.4g} ns with {fl.clk} high; "
                     f"{fl.clk} falls at {p:.4g} ns, low for the probed width, and rises. The "
                     f"{c1:.4g} ns edge (the pin's slew) gives the reference delay dref; the other "
                     f"edges are fast. A probe passes if its {fl.q} crosses 50 % toward {fl.d} by "
                     f"its rising {fl.clk}(50 %) + {push:g} x dref and ends past "
                     f"{END_FRACTION * 100:g} % of {fl.d}'s rail.")
        tend = p + wmax + r + high
        lv = lambda x: x * vdd
        for dv in dirs:
            old = 1 - dv
            dwave = [(0, lv(old)), (a1, lv(old)), (a1 + ra, lv(dv)), (a2, lv(dv)), (a2 + ra, lv(old)),
                     (a3, lv(old)), (a3 + ra, lv(dv))]
            shared.append(f"V{fl.d}_{dv} d_{dv} 0 " + pwl(dwave))
            edge = "RISE" if dv else "FALL"
            refs.append(f".meas tran dref_{dv} TRIG v(clk_0) VAL={v50:.6g} TD={c1:.6g}n RISE=1 "
                        f"TARG v(q_0_{dv}) VAL={v50:.6g} TD={c1:.6g}n {edge}=1")
            refs.append(f".meas tran vpre_{dv} FIND v(q_0_{dv}) AT={p:.6g}n")
        for k, w in enumerate(ws):
            pulse = _pulse(p, r, w, 0, vdd) if m == "high" else _pulse(p, r, w, vdd, 0)
            shared.append(f"V{fl.clk}_{k} clk_{k} 0 " + pwl(base + pulse))
            for dv in dirs:
                tag = f"{k}_{dv}"
                insts += inst(tag, {fl.clk.lower(): f"clk_{k}", fl.d.lower(): f"d_{dv}",
                                    fl.q.lower(): f"q_{tag}"})
                probes += [f".meas tran tq_{tag} WHEN v(q_{tag})={v50:.6g} TD={p:.6g}n "
                           f"{'RISE' if dv else 'FALL'}=1",
                           f".meas tran ve_{tag} FIND v(q_{tag}) AT={tend:.6g}n"]
        held = [f"V{p_} {p_.lower()} 0 {vdd:.6g}" for p_ in ([fl.clear] if fl.clear else [])]
        shared += held
        # Q is timed from the clock's rising 50 %: the pulse's first edge (high) or its end (low)
        limits = [(p + r / 2 if m == "high" else p + r / 2 + w) for w in ws]
    else:
        clr = _clear_group(c, pin)
        high = settle_ns(ra, clkq, D_SLEW, load, f"{c.name} {fl.clk}->{fl.q}")
        cleared = settle_ns(r, clr, slew, load, f"{c.name} {pin}->{fl.q}")
        c0 = T0
        r1 = c0 + high + ra + high              # the reference clear, a settle after the clock
        r1u = r1 + cleared                      # its release (fast: nobody times it)
        c2 = r1u + ra + 1.0
        p = c2 + high + ra + high               # the probe pulse's falling edge starts
        tend = p + wmax + r + cleared
        clk = [(0, 0)]
        for a in (c0, c2):
            clk += [(a, 0), (a + ra, vdd), (a + high, vdd), (a + high + ra, 0)]
        shared += [f"V{fl.clk} {fl.clk.lower()} 0 " + pwl(clk), f"V{fl.d} {fl.d.lower()} 0 {vdd:.6g}"]
        refs += [f".meas tran dref_0 TRIG v(r_0) VAL={v50:.6g} TD={r1:.6g}n FALL=1 "
                 f"TARG v(q_0_0) VAL={v50:.6g} TD={r1:.6g}n FALL=1",
                 f".meas tran vpre_0 FIND v(q_0_0) AT={p:.6g}n"]
        for k, w in enumerate(ws):
            wave = [(0, vdd), (r1, vdd), (r1 + r, 0), (r1u, 0), (r1u + ra, vdd)] + _pulse(p, r, w, vdd, 0)
            shared.append(f"V{pin}_{k} r_{k} 0 " + pwl(wave))
            tag = f"{k}_0"
            insts += inst(tag, {pin.lower(): f"r_{k}", fl.q.lower(): f"q_{tag}"})
            probes += [f".meas tran tq_{tag} WHEN v(q_{tag})={v50:.6g} TD={p:.6g}n FALL=1",
                       f".meas tran ve_{tag} FIND v(q_{tag}) AT={tend:.6g}n"]
        limits = [p + r / 2 for _ in ws]
        story = (f"{fl.d} high; {fl.clk} pulses at {c0:.4g} and {c2:.4g} ns ({high:.4g} ns high, each "
                 f"storing 1); {pin} clears {fl.q} with a wide low pulse at {r1:.4g} ns (the reference "
                 f"clear delay dref) and the probe low pulse starts falling at {p:.4g} ns. A probe "
                 f"passes if its {fl.q} crosses 50 % falling by {p + r / 2:.4g} ns + {push:g} x dref "
                 f"and ends below {100 - END_FRACTION * 100:g} % of VDD at {tend:.4g} ns.")
    stop = tend + 0.05
    pulse_word = {"high": "high", "low": "low", "clear": "low (clearing)"}[m]
    title = f"{c.name} {pin} min_pulse_width {table} slew={slew:.4g}ns value={value:.4g}ns"
    text = runner.deck_text(
        "min_pulse_width.sp", title=title, cell=net.cell, pin=pin, pulse=pulse_word, table=table,
        widths=", ".join(f"{w:.6g}" for w in ws), value=value,
        per_dir=(f" and value of {fl.d} (d_1: {fl.q} rises, d_0: {fl.q} falls)" if m != "clear" else ""),
        ramp=r, slew=slew, story="\n".join("* " + ln for ln in _wrap(story)), models=models,
        netlist=net.path, temp=v.temp, reltol=RELTOL, vdd=vdd, shared="\n".join(shared),
        instances="\n".join(insts), stop=stop, maxstep=MAXSTEP_PS, refs="\n".join(refs),
        probes="\n".join(probes))
    return runner.Deck(title, text, tuple(f"{x}_{dv}" for dv in dirs for x in ("dref", "vpre")),
                       cost=3.0 * len(ws) * len(dirs),
                       optional=tuple(f"{x}_{k}_{dv}" for k in range(len(ws)) for dv in dirs
                                      for x in ("tq", "ve")),
                       info=dict(cell=c, pin=pin, tm=tm, table=table, value=value, widths=ws,
                                 floor=r, minus_below=minus_below, dirs=dirs, limits=limits, push=push,
                                 mode=m, point=f"{pin} {slew:.4g} ns"
                                 + (" (between entries)" if between else "")))


def _wrap(text: str, width: int = 86) -> list[str]:
    out, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            out.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return out + [line]


def passes(d: runner.Deck, res: dict, v: View) -> np.ndarray:
    i = d.info
    for dv in i["dirs"]:
        pre = res[f"vpre_{dv}"] / v.vdd
        want_old = 1 - dv
        if (pre > END_FRACTION) != bool(want_old) or (1 - END_FRACTION) <= pre <= END_FRACTION:
            raise runner.HarnessError(f"{d.title}: Q at {res[f'vpre_{dv}']:.3f} V before the probed "
                                      f"pulse, not {want_old}")
    out = []
    for k, lim in enumerate(i["limits"]):
        ok = True
        for dv in i["dirs"]:
            tq, ve = res.get(f"tq_{k}_{dv}"), res.get(f"ve_{k}_{dv}")
            on_time = tq is not None and tq <= lim * 1e-9 + i["push"] * res[f"dref_{dv}"]
            end = ve is not None and (ve / v.vdd > END_FRACTION if dv else ve / v.vdd < 1 - END_FRACTION)
            ok = ok and on_time and end
        out.append(bool(ok))
    return np.array(out)


def judge(d: runner.Deck, ok: np.ndarray) -> tuple[bool, float]:
    """(verdict, the harness's own boundary: the smallest probed width from which every
    wider one passes; half a step past the widest where none does, half a step below
    the narrowest where all do, unless that is the floor)."""
    i = d.info
    ws, value, floor = i["widths"], i["value"], i["floor"]
    good = [k for k in range(len(ok)) if ok[k:].all()]
    if not good:
        bound = float(ws[-1] + MARGIN / 2)
    elif good[0] == 0 and ws[0] > floor:
        bound = float(ws[0] - MARGIN / 2)
    else:
        bound = float(ws[good[0]])
    want = float(value + STEPS[-1] * MARGIN)
    if want < floor:
        return False, bound                 # written more than MARGIN below the floor
    plus = np.flatnonzero(ws == placed(want, floor))     # the probe placed there
    if not len(plus):
        raise runner.HarnessError(f"{d.title}: no probe at the written width + {MARGIN} ns")
    if i["minus_below"]:
        return bool(ok[plus[0]]), bound
    return bool(ok[plus[0]] and not ok[0]), bound


def decks(lib: Library, nets: list[CellNetlist], models, only=None) -> list[runner.Deck]:
    """One deck per min_pulse_width table entry and two between each pair of
    entries (view.interval_positions); `only(pin, table, i)` picks some (i: an
    index position, an integer at an entry)."""
    v = view(lib)
    out = []
    for net, c, pin, tm in flop_groups(lib, nets, (KIND,)):
        for table in ("rise_constraint", "fall_constraint"):
            if table in tm.tables:
                n = len(tm.tables[table].values)
                xs = [float(i) for i in range(n)] + interval_positions(n)
                out += [deck(c, net, models, v, tm, pin, table, i) for i in xs
                        if only is None or only(pin, table, i)]
    return out


def rows(lib: Library, decks: list[runner.Deck], results: list[dict]) -> list[Row]:
    v = view(lib)
    out = []
    for d, res in zip(decks, results):
        i = d.info
        ok, bound = judge(d, passes(d, res, v))
        point = i["point"] + (f" (value - {MARGIN * 1e3:g} ps lies below the floor {i['floor']:.4g} ns "
                              f"and cannot be probed: only value + {MARGIN * 1e3:g} ps is judged)"
                              if i["minus_below"] else "")
        arc = f"{i['pin']} {i['mode'] if i['mode'] != 'clear' else 'low'} pulse"
        out.append(Row(KIND, i["table"], i["cell"].name, arc, point, i["value"], bound, MARGIN, ok))
    return out


def centre(pin, table, i) -> bool:
    """A sample's choice: the middle entry of every table."""
    return i == 1


SAMPLE_BETWEEN = interval_positions(3)[-1]      # 1 + 2/3: the last interval of a 3-entry table


def sample_between(pin, table, i) -> bool:
    """CI's few between entries: one point in the interval beyond the middle entry."""
    return i == SAMPLE_BETWEEN


def submit(pool, lib: Library, nets: list[CellNetlist], models, then, only=None) -> None:
    ds = decks(lib, nets, models, only)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res)))


def check(lib: Library, nets: list[CellNetlist], models, only=None) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, only=only)
