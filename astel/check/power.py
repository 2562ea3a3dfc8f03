"""OpenSTA report_power on a mapped design, and its internal power taken apart
group by group from the Liberty tables, so a difference between two libraries
is explained by measurement rather than by guess.

run_power() runs `sta` (template power.tcl) and keeps the group totals
(Sequential, Combinational, Clock, ... x internal, switching, leakage, total),
each instance's four figures, and the activity (density, duty) OpenSTA gives
every pin. attribute() recomputes each instance's internal and switching power
one Liberty internal_power group at a time (leakage, a few pW a cell, is left
as OpenSTA reports it), from

- the tables, looked up at the slews and loads of ASTEL's calculator
  (astel.calc.dcalc.propagate, which agrees with report_dcalc on every arc),
- OpenSTA's pin densities (get_property activity, 6 digits), and pin duties
  propagated here exactly (OpenSTA prints them to 3 decimals; each is checked
  against that print),

the way OpenSTA's power/Power.cc does it (The-OpenROAD-Project/OpenSTA,
Power::findInputInternalPower, findOutputInternalPower, findInputDuty,
whenDuty; the `power` debug lines of OpenSTA 3.1.0 match that source, and
tests/test_power.py plants `when` groups to hold it to it by measurement):

- Input-pin group (CLK, D, RESET_B): P = density(pin) x P(when) x E, where
  E is the mean of the rise_power and fall_power tables at the pin's rise and
  fall slews (a table the group lacks counts as 0 in that mean). A group
  with no `when` has P(when) = 1. `when` on an input pin's internal_power is
  weighted by the probability that it holds ("Weight each group by P(when)"
  in findInputInternalPower): the pins are taken as independent, each true
  with its duty; a combinational output named in `when` is replaced by its
  function, a sequential one (Q = IQ) keeps Q's own duty, so P(D&Q) = P(D)
  P(Q) although Q follows D. Hidden power written per `when` (ASTEL's, in
  the kit's split: CLK one group per D, Q state, the rise of D != Q being
  the clock's share of the edge that switches Q; RESET_B "!Q" and "Q", the
  latter fall only) thus adds up to the duty-weighted mean: OpenSTA neither
  sums the groups unweighted nor picks one, and a state no group's `when`
  covers is weighted 0 (tests/test_power.py plants those groups).
- Output-pin group (CLK->Q, RESET_B->Q): P = w x E x density(Q), with E the
  mean over Q's edges of the table at the related pin's slew (same edge for a
  positive_unate or non_unate arc, the opposite for negative_unate) and Q's
  total load; w = density(r) d / sum over Q's groups of density(r') d', where
  d is P(the function's boolean difference by r, and `when`) when Q's function
  names r (combinational cells), else P(when), else 0.5. A held reset
  (density 0) gives RESET_B->Q a weight of 0.
- Switching: C(Q) VDD^2 / 2 x density(Q).

reconcile() then holds the sum of each instance's groups to report_power's
own figure (RECONCILE): the bookkeeping is OpenSTA's, so only printing and
single-precision rounding may separate them. The Sequential group is taken as
the cells with an ff group (none of all_cells.v's flops drives a clock, which
would put it in OpenSTA's Clock group).
"""
from __future__ import annotations

import itertools
import json
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from astel.bounds import POWER_DUTY_PRINTED, POWER_RECONCILE, Bound
from astel.calc import dcalc, verilog
from astel.calc.table import lookup
from astel.check.direct.view import value_of
from astel.liberty import read as libread
from astel.liberty.header import read_header

from . import sta

TEMPLATE = Path(__file__).with_name("power.tcl")
MARK = "ASTEL_ACTIVITY"
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
COMPONENTS = ("internal", "switching", "leakage", "total")

# The all-cells design's activity (a project decision): 0.2 transitions per clock period on every
# data input; the clock itself switches twice a period (OpenSTA's clock rule).
INPUT_ACTIVITY = 0.2
# rst_n is held inactive (reset asserted only at power-up): no transitions,
# high all the time, so the flops run and RESET_B costs nothing.
PORT_ACTIVITY = {"rst_n": (0.0, 1.0)}
# Ours against report_power, per instance, and a duty against OpenSTA's printed
# one: astel/spec.toml [project] gives the values and their reasons.
RECONCILE = POWER_RECONCILE         # relative, W
DUTY_PRINTED = POWER_DUTY_PRINTED


class PowerError(RuntimeError):
    pass


@dataclass
class Figures:
    internal: float       # W
    switching: float
    leakage: float
    total: float


@dataclass
class PowerRun:
    liberty: Path
    verilog: Path
    sdc: Path
    groups: dict                           # "Sequential" -> Figures
    instances: dict                        # instance -> Figures
    activity: dict                         # "inst/pin" -> (density 1/s, duty, origin)
    input_activity: float
    port_activity: dict


def _json(path: Path, what: str):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise PowerError(f"sta: report_power for {what} wrote no readable JSON ({path.name}: "
                         f"{e})") from None


def port_activities(port_activity: dict | None) -> dict:
    """The port activities run_power sets, port -> (activity 1/s, duty): PORT_ACTIVITY
    when none are given. A name that is not a port, an activity below 0 or a duty
    outside [0, 1] is an error (0 and 1 themselves hold: a constant port)."""
    port_activity = dict(PORT_ACTIVITY if port_activity is None else port_activity)
    for port, (act, duty) in port_activity.items():
        if not re.fullmatch(r"[A-Za-z_]\w*", port) or act < 0 or not 0 <= duty <= 1:
            raise PowerError(f"power: port activity {port}: ({act}, {duty}) is not a port "
                             f"name with activity >= 0 and 0 <= duty <= 1")
    return port_activity


def run_power(liberty, netlist, top: str, sdc, *, input_activity: float = INPUT_ACTIVITY,
              port_activity: dict | None = None, digits: int = 9,
              timeout: float = 300.0) -> PowerRun:
    """report_power (groups and instances) and every pin's activity, from `sta`."""
    port_activity = port_activities(port_activity)
    what = f"{netlist} (top {top}) with {liberty}"
    with tempfile.TemporaryDirectory(prefix="astel_power_", dir="/tmp") as tmp:
        gj, ij = Path(tmp) / "groups.json", Path(tmp) / "instances.json"
        script = Template(TEMPLATE.read_text()).substitute(
            read_liberty=f"read_liberty {{{sta._tcl_path(liberty)}}}",
            verilog=sta._tcl_path(netlist), top=top, sdc=sta._tcl_path(sdc),
            input_activity=f"{input_activity:.9g}",
            port_activities=" ".join(f"{p} {a:.9g} {d:.9g}"
                                     for p, (a, d) in port_activity.items()),
            digits=digits, groups_json=gj, instances_json=ij, mark=MARK)
        out = sta._run(script, f"report power of {what}", timeout)
        groups = _json(gj, what)
        insts = _json(ij, what)
    missing = [g for g in GROUPS if g not in groups]
    if missing:
        raise PowerError(f"sta: report_power for {what} lacks group(s) {', '.join(missing)}")
    activity = {}
    for line in out.splitlines():
        if line.startswith(MARK + " "):
            _, pin, dens, duty, origin = line.split()
            activity[pin] = (float(dens), float(duty), origin)
    return PowerRun(Path(liberty), Path(netlist), Path(sdc),
                    {g: Figures(**{c: float(groups[g][c]) for c in COMPONENTS}) for g in GROUPS},
                    {r["name"]: Figures(**{c: float(r[c]) for c in COMPONENTS}) for r in insts},
                    activity, input_activity, port_activity)


# --- probabilities, as OpenSTA's BDDs compute them ------------------------------

_NAME = re.compile(r"[A-Za-z_]\w*")


def _names(expr: str) -> list[str]:
    return sorted(set(_NAME.findall(expr)))


def _probability(holds, variables, duty: dict) -> float:
    """P(holds(values)) with each variable independently 1 with its duty."""
    total = 0.0
    for bits in itertools.product((0, 1), repeat=len(variables)):
        vals = dict(zip(variables, bits))
        if holds(vals):
            p = 1.0
            for v, b in vals.items():
                p *= duty[v] if b else 1.0 - duty[v]
            total += p
    return total


class _CellLogic:
    """A cell's pins for probability: inputs and sequential outputs are free
    variables; a combinational output stands for its function (whenDuty)."""

    def __init__(self, cell):
        self.cell = cell
        ff_names = set(cell.ff["names"]) if cell.ff else set()
        self.comb = {}
        for p in cell.pins.values():
            if p.direction == "output" and p.function and not set(_names(p.function)) & ff_names:
                self.comb[p.name] = p.function

    def free(self, expr: str) -> list[str]:
        out, todo, seen = set(), _names(expr), set()
        while todo:
            n = todo.pop()
            if n in seen:
                continue
            seen.add(n)
            if n in self.comb:
                todo += _names(self.comb[n])
            else:
                out.add(n)
        return sorted(out)

    def value(self, expr: str, vals: dict) -> int:
        full = dict(vals)
        for _ in range(len(self.comb) + 1):     # outputs may name outputs
            for o, f in self.comb.items():
                if o not in full and all(n in full for n in _names(f)):
                    full[o] = value_of(f, full)
        return value_of(expr, full)

    def when_duty(self, when: str, duty: dict) -> float:
        return _probability(lambda v: self.value(when, v), self.free(when), duty)

    def diff_duty(self, func: str, pin: str, when: str | None, duty: dict) -> float:
        names = sorted(set(self.free(func)) | set(self.free(when) if when else ()) | {pin})

        def holds(v):
            sens = self.value(func, {**v, pin: 0}) != self.value(func, {**v, pin: 1})
            return sens and (when is None or self.value(when, v))
        return _probability(holds, names, duty)


def net_duties(netlist, library, fixed: dict, passes: int = 100) -> dict:
    """Each net's duty as OpenSTA propagates it from the `fixed` ones (net ->
    duty: ports, constant nets): a combinational output P(function), a flop's
    Q P(next_state) (IQ_N: 1 - that; clear and preset ignored), to a fixed
    point over the flops."""
    duty = dict(fixed)
    insts = [(i, library.cell(i.cell)) for i in netlist.instances]
    logic = {c.name: _CellLogic(c) for _, c in insts}
    for _ in range(passes):
        change = 0.0
        for inst, cell in insts:
            pin_duty = {p: duty.get(n, 0.0) for p, n in inst.pins.items() if n is not None}
            lg = logic[cell.name]
            for pname, net in inst.pins.items():
                pin = cell.pins.get(pname)
                if net is None or pin is None or pin.direction != "output" or not pin.function:
                    continue
                f = pin.function.strip()
                if cell.ff and f in cell.ff["names"]:
                    d = lg.when_duty(cell.ff["next_state"], pin_duty)
                    if f == cell.ff["names"][1]:
                        d = 1.0 - d
                elif pname in lg.comb:
                    d = lg.when_duty(f, pin_duty)
                else:
                    raise PowerError(f"power: {inst.name} ({cell.name}) output {pname} "
                                     f"function {f!r} is neither combinational nor a flop's")
                change = max(change, abs(d - duty.get(net, -1.0)))
                duty[net] = d
        if change < 1e-12:
            return duty
    raise PowerError(f"power: net duties of module {netlist.module} do not settle in "
                     f"{passes} passes")


# --- the groups ----------------------------------------------------------------

@dataclass
class Share:
    """One internal_power group of one instance, as report_power counts it."""
    instance: str
    cell: str
    pin: str                 # the pin the group sits on
    related_pin: str | None  # output groups: the input it is related to
    when: str | None
    energy: float            # J per transition: mean of rise and fall tables
    weight: float            # input group: P(when); output group: w (module docstring)
    density: float           # 1/s: of the pin (input group) or of the output
    power: float             # W

    @property
    def label(self) -> str:
        return self.pin if self.related_pin is None else f"{self.related_pin}->{self.pin}"


@dataclass
class Attribution:
    shares: list
    switching: dict                    # instance -> W
    sequential: set                    # instances of cells with an ff group
    checked_duties: int = 0
    drives: dict = field(default_factory=dict)   # instance -> "Q=q4": its outputs' nets

    def internal(self) -> dict:
        out = {}
        for s in self.shares:
            out[s.instance] = out.get(s.instance, 0.0) + s.power
        return out


def _table(tables: dict, name: str, slew: float, load: float, where: str) -> float:
    t = tables.get(name)
    return 0.0 if t is None else lookup(t, slew, load, where)


def _positive(cell, related: str, out: str) -> bool:
    """OpenSTA's isPositiveUnate on the first arc related -> out: positive_unate
    and non_unate count as positive; an arc without a sense takes, if it is
    combinational, the sense of the output's function (as OpenSTA's reader
    does), else none (not positive)."""
    t = next((t for t in cell.pins[out].timing if t.related_pin == related), None)
    if t is None:
        return True
    sense = t.timing_sense
    func = cell.pins[out].function
    if sense is None and t.timing_type.startswith("combinational") and func:
        lg = _CellLogic(cell)
        others = [n for n in lg.free(func) if n != related]
        steps = {(lg.value(func, {**dict(zip(others, b)), related: 0}),
                  lg.value(func, {**dict(zip(others, b)), related: 1}))
                 for b in itertools.product((0, 1), repeat=len(others))}
        falls, rises = (1, 0) in steps, (0, 1) in steps
        sense = "negative_unate" if falls and not rises else "positive_unate"
    return sense in ("positive_unate", "non_unate")


def attribute(run: PowerRun, library=None) -> Attribution:
    """Every instance's internal power, group by group (module docstring)."""
    lib = library or libread.read(run.liberty)
    nl = verilog.read(run.verilog)
    prop = dcalc.propagate(nl, lib, dcalc.read_sdc(run.sdc, nl.ports))
    h = read_header(Path(run.liberty).read_text(), str(run.liberty))
    cap_value, cap_unit = [x.strip().strip('"').lower() for x in h.capacitive_load_unit.split(",")]
    cap_unit_f = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}.get(cap_unit)
    volt_scale = {"1v": 1.0, "1mv": 1e-3}.get(h.attrs["voltage_unit"].lower())
    if cap_unit_f is None or volt_scale is None:
        raise PowerError(f"power: {run.liberty}: units capacitive_load_unit "
                         f"({h.capacitive_load_unit}) or voltage_unit ({h.attrs['voltage_unit']}) "
                         f"not known to astel")
    cap_scale = float(cap_value) * cap_unit_f
    energy_scale = cap_scale * volt_scale ** 2          # J per table unit (pF V^2 = pJ)
    vmap = dict(h.voltage_map)
    vdd = float(vmap["VPWR"]) if "VPWR" in vmap else h.voltage

    def act(inst, pin):
        key = f"{inst}/{pin}"
        if key not in run.activity:
            raise PowerError(f"power: OpenSTA reported no activity for pin {key} "
                             f"({run.verilog})")
        return run.activity[key]

    # Duties that start the propagation. A port: as set, or as OpenSTA has it (a
    # clock from its waveform, other inputs the default 0.5). A net tied to a
    # constant: as OpenSTA has it too, which in OpenSTA 3.1.0 is not the
    # constant but the input default (density and duty: a dfrtp_1 used as a
    # plain flop, RESET_B tied high, pays RESET_B's internal power; measured).
    fixed = {}
    starts = {nl.net(p): p for p, d in nl.ports.items() if d == "input"}
    starts.update({n: None for n in nl.constants})
    for net, port in starts.items():
        if port in run.port_activity:
            fixed[net] = run.port_activity[port][1]
            continue
        sinks = [(i.name, p) for i in nl.instances for p, n in i.pins.items() if n == net]
        fixed[net] = act(*sinks[0])[1] if sinks else 0.5
    duty = net_duties(nl, lib, fixed)
    att = Attribution([], {}, set())
    for inst in nl.instances:
        cell = lib.cell(inst.cell)
        if cell.ff:
            att.sequential.add(inst.name)
        att.drives[inst.name] = " ".join(f"{p}={n}" for p, n in inst.pins.items() if n
                                         and p in cell.pins and cell.pins[p].direction == "output")
        pin_duty = {p: duty.get(n, 0.0) for p, n in inst.pins.items() if n is not None}
        for p, n in inst.pins.items():
            if n is None:
                continue
            printed = act(inst.name, p)[1]
            if abs(pin_duty[p] - printed) > DUTY_PRINTED:
                raise PowerError(f"power: duty of {inst.name}/{p}: astel {pin_duty[p]:.6f}, "
                                 f"OpenSTA {printed:.3f} ({run.verilog})")
            att.checked_duties += 1
        lg = _CellLogic(cell)
        where = f"{run.liberty}: {cell.name}"
        for pname, pin in cell.pins.items():
            net = inst.pins.get(pname)
            if net is None:
                continue
            if pin.direction == "input":
                dens = act(inst.name, pname)[0]
                for g in pin.internal_power:
                    e = sum(_table(g.tables, f"{rf}_power", prop.slews[net][rf], 0.0,
                                   f"{where} {pname} internal_power") for rf in dcalc.EDGES) / 2
                    w = lg.when_duty(g.when, pin_duty) if g.when else 1.0
                    att.shares.append(Share(inst.name, cell.name, pname, None, g.when,
                                            e * energy_scale, w, dens, e * energy_scale * w * dens))
                continue
            load = max(prop.loads[net].values())
            dens_out = act(inst.name, pname)[0]
            att.switching[inst.name] = (att.switching.get(inst.name, 0.0)
                                        + 0.5 * load * cap_scale * vdd ** 2 * dens_out)
            groups = []
            for g in pin.internal_power:
                rnet = inst.pins.get(g.related_pin) if g.related_pin else None
                if rnet is None:
                    continue              # no related pin: OpenSTA weighs it 0
                if pin.function and g.related_pin in lg.free(pin.function):
                    d = lg.diff_duty(pin.function, g.related_pin, g.when, pin_duty)
                elif g.when:
                    d = lg.when_duty(g.when, pin_duty)
                else:
                    d = 0.5
                groups.append((g, rnet, act(inst.name, g.related_pin)[0], d))
            total = sum(dens * d for _, _, dens, d in groups)
            for g, rnet, dens, d in groups:
                pos = _positive(cell, g.related_pin, pname)
                e = 0.0
                for rf in dcalc.EDGES:
                    from_rf = rf if pos else ("fall" if rf == "rise" else "rise")
                    e += _table(g.tables, f"{rf}_power", prop.slews[rnet][from_rf], load,
                                f"{where} {g.related_pin}->{pname} internal_power")
                e /= 2
                w = dens * d / total if total else 0.0
                att.shares.append(Share(inst.name, cell.name, pname, g.related_pin, g.when,
                                        e * energy_scale, w, dens_out,
                                        w * e * energy_scale * dens_out))
    return att


def reconcile(run: PowerRun, att: Attribution, bound: Bound = RECONCILE) -> list:
    """(what, ours, OpenSTA's) for every figure outside `bound`: each instance's
    internal and switching power, and the Sequential group's internal."""
    out = []
    internal = att.internal()
    for inst, fig in sorted(run.instances.items()):
        for what, ours, ref in (("internal", internal.get(inst, 0.0), fig.internal),
                                ("switching", att.switching.get(inst, 0.0), fig.switching)):
            if not bound.ok(ours, ref):
                out.append((f"{inst} {what}", ours, ref))
    seq = sum(v for k, v in internal.items() if k in att.sequential)
    if not bound.ok(seq, run.groups["Sequential"].internal):
        out.append(("Sequential internal", seq, run.groups["Sequential"].internal))
    return out


# --- side by side ----------------------------------------------------------------

def _uw(w: float) -> str:
    return f"{w * 1e6:.4g}"


def power_table(runs: dict) -> str:
    """Markdown: report_power's groups x components, one column per library
    (name -> PowerRun), the first minus the second last (uW)."""
    names = list(runs)
    head = "| group | component | " + " | ".join(f"{n} (uW)" for n in names)
    if len(names) == 2:
        head += f" | {names[0]} - {names[1]} (uW)"
    rows = [head + " |", "|" + "---|" * (head.count("|"))]
    for g in ("Sequential", "Combinational", "Clock", "Total"):
        for c in COMPONENTS:
            vals = [getattr(runs[n].groups[g], c) for n in names]
            cells = [_uw(v) for v in vals]
            if len(names) == 2:
                cells.append(_uw(vals[0] - vals[1]))
            rows.append(f"| {g} | {c} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def share_table(atts: dict, sequential_only: bool = True, split_when: bool = False) -> str:
    """Markdown: internal power per instance and group (pin or arc; `when`
    groups summed unless split_when), one column per library (name ->
    Attribution), then the difference; per-instance and per-group totals
    close it (uW)."""
    names = list(atts)
    keys, cell_of = {}, {}
    for n, att in atts.items():
        for s in att.shares:
            if sequential_only and s.instance not in att.sequential:
                continue
            label = f"{s.label} when {s.when}" if split_when and s.when else s.label
            k = (s.instance, label)
            keys.setdefault(k, {}).setdefault(n, 0.0)
            keys[k][n] += s.power
            cell_of[s.instance] = s.cell.split("__")[-1]
            drives = att.drives.get(s.instance)
            if drives:
                cell_of[s.instance] += f" ({drives})"
    head = "| instance | cell | group | " + " | ".join(f"{n} (uW)" for n in names)
    if len(names) == 2:
        head += f" | {names[0]} - {names[1]} (uW)"
    rows = [head + " |", "|" + "---|" * head.count("|")]

    def row(a, b, c, vals):
        cells = [_uw(vals.get(n, 0.0)) for n in names]
        if len(names) == 2:
            cells.append(_uw(vals.get(names[0], 0.0) - vals.get(names[1], 0.0)))
        rows.append(f"| {a} | {b} | {c} | " + " | ".join(cells) + " |")

    by_label, grand = {}, {}
    for inst in sorted({k[0] for k in keys}):
        tot = {}
        for (i, label), vals in sorted(keys.items()):
            if i != inst:
                continue
            row(inst, cell_of[inst], label, vals)
            for n, v in vals.items():
                tot[n] = tot.get(n, 0.0) + v
                by_label.setdefault(label, {}).setdefault(n, 0.0)
                by_label[label][n] += v
                grand[n] = grand.get(n, 0.0) + v
        row(inst, cell_of[inst], "**all groups**", tot)
    for label, vals in sorted(by_label.items()):
        row("**all**", "", label, vals)
    row("**all**", "", "**all groups**", grand)
    return "\n".join(rows) + "\n"


@dataclass
class Comparison:
    netlist: Path
    sdc: Path
    runs: dict = field(default_factory=dict)          # name -> PowerRun
    attributions: dict = field(default_factory=dict)  # name -> Attribution
    off: dict = field(default_factory=dict)           # name -> reconcile() rows

    def markdown(self, split_when: bool = False) -> str:
        names = list(self.runs)
        return (f"Design {self.netlist.name}, constraints {self.sdc.name}; input activity "
                f"{self.runs[names[0]].input_activity} per clock period, "
                f"{', '.join(f'{p} {a} (duty {d})' for p, (a, d) in self.runs[names[0]].port_activity.items())}"
                f", clock 2 per period (duty from its waveform).\n\n"
                f"report_power:\n\n{power_table(self.runs)}\n"
                f"Sequential internal power by instance and Liberty group (tables at "
                f"ASTEL's calculator's slews and loads, OpenSTA's activities):\n\n"
                f"{share_table(self.attributions, split_when=split_when)}")


def compare(libraries: dict, netlist, top: str, sdc, **kw) -> Comparison:
    """report_power and the group attribution for one netlist and one SDC under
    each library (name -> Liberty path), e.g. {"ASTEL": ours, "kit": shipped}:
    the same design and constraints, so what differs is the libraries' content."""
    cmp = Comparison(Path(netlist), Path(sdc))
    for name, lib in libraries.items():
        run = run_power(lib, netlist, top, sdc, **kw)
        att = attribute(run)
        cmp.runs[name], cmp.attributions[name] = run, att
        cmp.off[name] = reconcile(run, att)
    return cmp


def shipped_counterpart(liberty, out) -> Path:
    """The kit's shipped Liberty of the same library and corner as an ASTEL
    Liberty (told by its file name), cut to the same cells, written to `out`
    (a work file: shipped text is never committed)."""
    from astel.flow import parse_library_name
    from astel.kit import Kit

    lname, corner, _ = parse_library_name(Path(liberty).stem)
    lib = Kit().library(lname)
    text = libread.extract_cells(lib.shipped_liberty_text(corner), list(libread.read(liberty).cells),
                                 str(lib.shipped_liberty(corner)))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def compare_all_cells(liberty, workdir, *, reference=None, async_reset: bool | None = None,
                  **kw) -> Comparison:
    """all_cells.v mapped onto ASTEL's `liberty`, its all_cells.sdc, and report_power
    with ASTEL's library and with `reference` (default: the kit's shipped
    Liberty of the same corner, cut to the same cells), side by side. The
    design is the variant the library holds the cells for (agree.variant: no
    flop, no clear flop, no inverter); async_reset=False maps all_cells.v without
    its reset flop whatever the library holds."""
    from .agree import TOP, map_all_cells, all_cells_sdc, variant

    workdir = Path(workdir)
    ours = libread.read(liberty)
    how = variant(ours)
    if async_reset is not None:
        how["async_reset"] = async_reset
    buf = next((n for n in ours.cells if n.endswith("__clkbuf_8")), None)
    if buf is None and not how["structural"]:
        raise PowerError(f"power: {liberty} has no clkbuf_8 for all_cells.v's buffer")
    netlist = map_all_cells(liberty, buf, workdir, **how)
    sdc = all_cells_sdc(liberty, workdir / "all_cells.sdc")
    if reference is None:
        reference = shipped_counterpart(liberty, workdir / "kit_counterpart.lib")
    return compare({"ASTEL": Path(liberty), "kit": Path(reference)}, netlist, TOP, sdc, **kw)


if __name__ == "__main__":
    import argparse

    ap = argparse.ArgumentParser(description="report_power with an ASTEL Liberty and the "
                                 "kit's, on all_cells.v, side by side (Markdown on stdout)")
    ap.add_argument("liberty", type=Path)
    ap.add_argument("workdir", type=Path)
    ap.add_argument("--no-async-reset", action="store_true",
                    help="map all_cells.v without its reset flop (library without dfrtp_1)")
    ap.add_argument("--split-when", action="store_true", help="one row per `when` group")
    a = ap.parse_args()
    c = compare_all_cells(a.liberty, a.workdir, async_reset=False if a.no_async_reset else None)
    print(c.markdown(split_when=a.split_when))
    for name, rows in c.off.items():
        for what, ours_, ref in rows:
            print(f"NOT RECONCILED {name}: {what}: astel {ours_:.6e} W, OpenSTA {ref:.6e} W")
