"""Per-arc delay and slew from NLDM tables, the way OpenSTA's report_dcalc does it.

Model (no wires, as in a Yosys netlist without parasitics):
- Load of a net for an output edge = sum of the rise_ (or fall_) capacitance of
  every cell pin on it, the driver's own output pin included (OpenSTA counts
  it), plus set_load on output ports.
- Slews go in topological order. A port-driven net takes set_input_transition;
  a net driven by an ideal clock's port takes set_clock_transition (0 if unset),
  a propagated clock its input transition. A net's slew per edge is the worst
  (largest) over all arcs that drive it: that is the slew OpenSTA's dcalc looks
  up with on the downstream pins.
- Flops: the CLK->Q arc (rising_edge/falling_edge) is a delay; D is an end.
  An asynchronous clear (preset) arc is a delay to Q falling (rising) only,
  whatever tables it holds; its input edge follows its timing_sense (dfrtp's
  positive_unate clear: RESET_B fall -> Q fall). OpenSTA times it in
  report_dcalc but, unless `sta_preset_clear_arcs_enabled` is set, leaves it
  out of the slew on Q (report_edges: "Disabled by
  sta_preset_clear_arcs_enabled"), so Q's slew then comes from CLK->Q alone;
  an SDC line `set sta_preset_clear_arcs_enabled 1` turns it on for both.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from astel.calc.table import lookup

RISE, FALL = "rise", "fall"
EDGES = (RISE, FALL)
_OTHER = {RISE: FALL, FALL: RISE}
# Arc types that carry a delay; others (setup, hold, min_pulse_width) are checks.
# Three-state arcs are left out: their delay is not a plain table lookup.
DELAY_TYPES = {"combinational", "combinational_rise", "combinational_fall",
               "rising_edge", "falling_edge", "preset", "clear"}
# Asynchronous arcs: OpenSTA makes only the arc into this output edge.
ASYNC_OUTPUT_EDGE = {"clear": "fall", "preset": "rise"}


class DcalcError(ValueError):
    pass


# --- constraints -------------------------------------------------------------

@dataclass
class Constraints:
    input_transition: dict = field(default_factory=dict)   # port -> {rise: ns, fall: ns}
    loads: dict = field(default_factory=dict)              # port -> pF
    clocks: dict = field(default_factory=dict)             # name -> {ports, propagated, transition, period}
    preset_clear_arcs: bool = False     # OpenSTA's sta_preset_clear_arcs_enabled (off by default)


def _sdc_ports(arg: str, where: str, ports) -> list[str]:
    """Names in [get_ports {a b}], [get_ports a], [all_inputs], a bare name."""
    arg = arg.strip()
    m = re.fullmatch(r"\[\s*(\w+)\s*(.*?)\s*\]", arg, re.S)
    if m is None:
        return arg.strip("{}").split()
    cmd, rest = m.group(1), m.group(2).strip().strip("{}").split()
    if cmd == "get_ports":
        return rest
    if cmd == "all_inputs":
        return [p for p, d in ports.items() if d == "input"] if ports else []
    if cmd == "all_outputs":
        return [p for p, d in ports.items() if d == "output"] if ports else []
    if cmd == "all_clocks":
        return ["*clocks*"]
    raise DcalcError(f"{where}: object query [{cmd} ...] is not supported")


def _tcl_words(line: str) -> list[str]:
    """Split a Tcl command into words, keeping [..] and {..} groups whole."""
    words, cur, depth = [], "", 0
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        words.append(cur)
    return words


# Tcl variables an SDC file may set: OpenSTA's name -> Constraints field. The
# SDC-standard timing_enable_preset_clear_arcs is not traced by OpenSTA 3.1.0
# (setting it changed no slew, measured), so it is refused rather than read.
_SDC_VARIABLES = {"sta_preset_clear_arcs_enabled": "preset_clear_arcs"}
_TCL_BOOL = {"1": True, "true": True, "yes": True, "on": True,
             "0": False, "false": False, "no": False, "off": False}

# SDC commands that do not change a delay calculation.
_SDC_IGNORED = {"set_input_delay", "set_output_delay", "set_false_path", "set_multicycle_path",
                "set_max_delay", "set_min_delay", "set_clock_uncertainty", "set_clock_latency",
                "set_units", "set_max_transition", "set_max_capacitance", "set_max_fanout"}


def read_sdc(path, ports: dict | None = None) -> Constraints:
    """The subset of SDC that sets up delay calculation.

    Reads create_clock, set_propagated_clock, set_clock_transition,
    set_input_transition, set_load and `set sta_preset_clear_arcs_enabled`;
    timing-only commands are ignored; any other command (or variable) is an
    error, since it might change the answer unseen.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise DcalcError(f"{path}: cannot read: {e.strerror}") from None
    c = Constraints()
    text = text.replace("\\\n", " ")
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{n}"
        w = _tcl_words(line)
        cmd, args = w[0], w[1:]
        if cmd == "set":
            field_name = _SDC_VARIABLES.get(args[0] if args else "")
            if field_name is None or len(args) != 2 or args[1].lower() not in _TCL_BOOL:
                raise DcalcError(f"{where}: `{line}` is not understood by astel dcalc "
                                 f"(it reads only set {' / '.join(_SDC_VARIABLES)} 0|1)")
            setattr(c, field_name, _TCL_BOOL[args[1].lower()])
            continue
        opts, pos = {}, []
        i = 0
        while i < len(args):
            a = args[i]
            if a in ("-rise", "-fall", "-max", "-min", "-add", "-pin_load", "-wire_load"):
                opts[a] = True
            elif a.startswith("-") and not re.fullmatch(r"-[\d.]+(e-?\d+)?", a):
                if i + 1 >= len(args):
                    raise DcalcError(f"{where}: option {a} of {cmd} has no value")
                opts[a] = args[i + 1]
                i += 1
            else:
                pos.append(a)
            i += 1
        try:
            if cmd == "create_clock":
                name = opts.get("-name")
                srcs = _sdc_ports(pos[0], where, ports) if pos else []
                c.clocks[name or srcs[0]] = {"ports": srcs, "propagated": False, "transition": {},
                                             "period": float(opts["-period"]) if "-period" in opts else None}
            elif cmd == "set_propagated_clock":
                targets = _sdc_ports(pos[0], where, ports)
                for name, clk in c.clocks.items():
                    if "*clocks*" in targets or name in targets or set(clk["ports"]) & set(targets):
                        clk["propagated"] = True
            elif cmd == "set_clock_transition":
                value = float(pos[0])
                targets = _sdc_ports(pos[1], where, ports)
                for name, clk in c.clocks.items():
                    if "*clocks*" in targets or name in targets:
                        for e in _edges(opts):
                            clk["transition"][e] = value
            elif cmd == "set_input_transition":
                value = float(pos[0])
                for p in _sdc_ports(pos[1], where, ports):
                    d = c.input_transition.setdefault(p, {})
                    for e in _edges(opts):
                        d[e] = value
            elif cmd == "set_load":
                value = float(pos[0])
                for p in _sdc_ports(pos[1], where, ports):
                    c.loads[p] = value
            elif cmd in _SDC_IGNORED:
                pass
            else:
                raise DcalcError(f"{where}: SDC command {cmd} is not understood by astel dcalc")
        except (IndexError, ValueError) as e:
            if isinstance(e, DcalcError):
                raise
            raise DcalcError(f"{where}: cannot read {cmd}: {line}") from None
    return c


def _edges(opts):
    if opts.get("-rise") and not opts.get("-fall"):
        return (RISE,)
    if opts.get("-fall") and not opts.get("-rise"):
        return (FALL,)
    return EDGES


# --- calculation -------------------------------------------------------------

@dataclass
class ArcResult:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    delay: float        # ns
    slew: float         # ns, output slew
    in_slew: float      # ns, input slew looked up with
    load: float         # pF
    sense: str | None = None    # timing_sense of the timing group the arc comes from

    @property
    def key(self):
        return (self.instance, self.from_pin, self.to_pin, self.from_edge, self.to_edge)


def _edge_pairs(t):
    """(input edge, output edge) pairs one timing group produces, as OpenSTA's
    LibertyBuilder makes them (liberty/LibertyBuilder.cc, makeCombinationalArcs):
    positive_unate rise->rise and fall->fall, negative_unate rise->fall and
    fall->rise, non_unate both input edges into each output edge. Each group is
    taken on its own: a pin with a positive_unate and a negative_unate group
    (xor2_1 A) gets the four pairs, each from its own group's tables."""
    outs = {"combinational_rise": (RISE,), "combinational_fall": (FALL,),
            "clear": (FALL,), "preset": (RISE,)}.get(t.timing_type, EDGES)
    if t.timing_type == "rising_edge":
        ins = (RISE,)
    elif t.timing_type == "falling_edge":
        ins = (FALL,)
    else:
        ins = None
    pairs = []
    for o in outs:
        if ins is not None:
            cand = ins
        elif t.timing_sense == "positive_unate":
            cand = (o,)
        elif t.timing_sense == "negative_unate":
            cand = (_OTHER[o],)
        else:
            cand = EDGES                  # non_unate: either input edge
        pairs += [(i, o) for i in cand]
    return pairs


@dataclass
class Propagation:
    """What compute() finds: every arc, and the slew and load of every net
    per edge (ns, pF), as OpenSTA's graph holds them for its power report."""
    results: list
    slews: dict          # net -> {edge: ns}; the slew every pin on the net sees
    loads: dict          # net -> {edge: pF}; total capacitance, driver pin included


def compute(netlist, library, constraints: Constraints) -> list[ArcResult]:
    """Delay and output slew of every delay arc in `netlist` (astel.calc.verilog.Netlist)."""
    return propagate(netlist, library, constraints).results


def propagate(netlist, library, constraints: Constraints) -> Propagation:
    """compute(), keeping the nets' slews and loads."""
    where = f"module {netlist.module}"
    # Net connectivity.
    drivers, sinks = {}, {}          # net -> [(inst, cell, pin)]
    for inst in netlist.instances:
        cell = library.cell(inst.cell)
        for pname, net in inst.pins.items():
            if net is None or net in netlist.constants:
                continue
            pin = cell.pins.get(pname)
            if pin is None:
                raise DcalcError(f"{where}: {inst.name} connects pin {pname}, "
                                 f"which {inst.cell} in {library.path} does not have")
            side = drivers if pin.direction == "output" else sinks
            side.setdefault(net, []).append((inst, cell, pin))
    for net, d in drivers.items():
        if len(d) > 1:
            raise DcalcError(f"{where}: net {net} has {len(d)} drivers "
                             f"({', '.join(i.name for i, _, _ in d)})")

    for kind, d in (("set_load", constraints.loads),
                    ("set_input_transition", constraints.input_transition)):
        unknown = sorted(p for p in d if p not in netlist.ports)
        if unknown:
            raise DcalcError(f"{where}: {kind} names port(s) the netlist lacks: "
                             f"{', '.join(unknown)}")

    # Load per net and output edge.
    def load(net, edge):
        cap = sum(p.cap(edge) for _, _, p in drivers.get(net, []) + sinks.get(net, []))
        cap += sum(v for port, v in constraints.loads.items() if netlist.net(port) == net)
        return cap

    # Slews of port-driven nets.
    slew = {}                        # net -> {edge: ns}
    clock_port = {}
    for name, clk in constraints.clocks.items():
        for p in clk["ports"]:
            clock_port[netlist.net(p)] = clk
    for port, d in netlist.ports.items():
        if d != "input":
            continue
        net = netlist.net(port)
        clk = clock_port.get(net)
        if clk is not None and not clk["propagated"]:
            # Ideal clock: OpenSTA uses the clock's own transition (0 unless set).
            slew[net] = {e: clk["transition"].get(e, 0.0) for e in EDGES}
        else:
            tr = constraints.input_transition.get(port, {})
            slew[net] = {e: tr.get(e, 0.0) for e in EDGES}

    # Arcs of each instance: (timing, from pin, from net, to pin, to net).
    arcs = {}
    for inst in netlist.instances:
        cell = library.cell(inst.cell)
        lst = []
        for pin in cell.pins.values():
            onet = inst.pins.get(pin.name)
            if pin.direction != "output" or onet is None:
                continue
            for t in pin.timing:
                if t.timing_type not in DELAY_TYPES:
                    continue
                inet = inst.pins.get(t.related_pin)
                if inet is None or inet in netlist.constants:
                    continue
                lst.append((t, inet, pin.name, onet))
        arcs[inst.name] = (inst, cell, lst)

    # Topological order over instances: an instance is ready once every net its
    # arcs read has a slew.
    pending = dict(arcs)
    results = []
    while pending:
        ready = [n for n, (_, _, lst) in pending.items()
                 if all(inet in slew or inet not in drivers for _, inet, _, _ in lst)]
        if not ready:
            nets = sorted({inet for _, _, lst in pending.values() for _, inet, _, _ in lst
                           if inet not in slew and inet in drivers})
            raise DcalcError(f"{where}: combinational loop or undriven input through nets "
                             f"{', '.join(nets[:5])}")
        for name in ready:
            inst, cell, lst = pending.pop(name)
            out_slew = {}
            for t, inet, opin, onet in lst:
                if inet not in slew:
                    raise DcalcError(f"{where}: net {inet} into {inst.name}/{t.related_pin} "
                                     f"has no driver and is not an input port")
                for ie, oe in _edge_pairs(t):
                    dt = t.tables.get(f"cell_{oe}")
                    st = t.tables.get(f"{oe}_transition")
                    w = f"{library.path}: {inst.cell} {t.related_pin}->{opin}"
                    if dt is None or st is None:   # an edge the arc makes, with no table
                        raise DcalcError(f"{w} ({t.timing_type}): no "
                                         f"{f'cell_{oe}' if dt is None else f'{oe}_transition'} table")
                    s_in, c = slew[inet][ie], load(onet, oe)
                    r = ArcResult(inst.name, inst.cell, t.related_pin, opin, ie, oe,
                                  lookup(dt, s_in, c, w), lookup(st, s_in, c, w), s_in, c)
                    r.sense = t.timing_sense       # which group the edge came from (agree.pair)
                    results.append(r)
                    prev = out_slew.setdefault(onet, {})
                    if t.timing_type in ASYNC_OUTPUT_EDGE and not constraints.preset_clear_arcs:
                        continue      # timed, but not part of Q's slew (module docstring)
                    prev[oe] = max(prev.get(oe, 0.0), r.slew)
            for net, s in out_slew.items():
                slew[net] = {e: s.get(e, 0.0) for e in EDGES}
    nets = set(drivers) | set(sinks) | {netlist.net(p) for p in netlist.ports}
    loads = {n: {e: load(n, e) for e in EDGES} for n in nets if n not in netlist.constants}
    # A pin tied to a constant: OpenSTA's graph holds slew 0 there (report_dcalc
    # prints input_net_transition = 0 on such an arc).
    slew.update({n: {e: 0.0 for e in EDGES} for n in netlist.constants})
    return Propagation(results, slew, loads)


def compute_files(verilog, liberty, sdc) -> list[ArcResult]:
    """compute() from a mapped netlist file, a Liberty file and an SDC file."""
    from astel.calc.verilog import read as read_verilog
    from astel.liberty.read import read as read_liberty

    nl = read_verilog(verilog)
    return compute(nl, read_liberty(liberty), read_sdc(sdc, nl.ports))
