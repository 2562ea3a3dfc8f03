"""Run OpenSTA (`sta`) on a mapped netlist: per-arc report_dcalc, and Liberty read checks.

report_dcalc prints, per arc and per output edge, the delay table then the
slew table, each headed by the axis values it looked up, e.g.

    A ^ -> Y v
    ------- input_net_transition = 0.029912
    |       total_output_net_capacitance = 0.003901
    ...
    Delay = 0.044900
    ...
    Slew = 0.037766

The axis lines give the input slew and load OpenSTA used. -digits defaults to
2 in OpenSTA, so ask for enough (6 keeps the load to 1 aF).

Each timing group is its own graph edge, printed under its own `Library:`,
`Cell:`, `Arc sense:` and `Arc type:` lines, then one block per arc of the
group; a pin with a positive_unate and a negative_unate group prints two such
edges (astel/check/agree.py says how they pair). The sense is kept on each
record, so a record says which group it came from.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path
from string import Template

from astel.calc.dcalc import DELAY_TYPES  # one list of timed arc types for both sides

TEMPLATE = Path(__file__).with_name("sta.tcl")
MARK = "ASTEL_ARC"
EDGE = {"^": "rise", "v": "fall"}


class StaError(RuntimeError):
    pass


@dataclass
class DcalcRecord:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    from_edge: str        # "rise" | "fall"
    to_edge: str
    delay: float          # ns
    slew: float           # ns, output slew
    in_slew: float | None  # ns, input slew OpenSTA looked up with
    load: float | None    # pF, total output net capacitance
    sense: str | None = None  # the arc's timing group's timing_sense (`Arc sense:`), None if not printed

    @property
    def key(self):
        return (self.instance, self.from_pin, self.to_pin, self.from_edge, self.to_edge)


def _tcl_path(p) -> str:
    s = str(Path(p).resolve())
    if any(c in s for c in "{}\\"):
        raise StaError(f"sta: path {s} holds a brace or backslash")
    return s


def _run(script: str, what: str, timeout: float) -> str:
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", prefix="astel_sta_", dir="/tmp",
                                     delete=False) as f:
        f.write(script)
        path = f.name
    try:
        try:
            r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", path],
                               capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise StaError(f"sta: cannot {what}: sta is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise StaError(f"sta: cannot {what}: no result after {timeout:.0f} s") from None
    finally:
        Path(path).unlink(missing_ok=True)
    out = r.stdout + r.stderr
    if r.returncode != 0:
        errs = [l.strip() for l in out.splitlines() if l.startswith("Error")]
        raise StaError(f"sta: cannot {what}: {errs[0] if errs else f'exit {r.returncode}'}")
    return out


def read_check(liberty_paths, timeout: float = 300.0) -> list[str]:
    """Read each Liberty in sta; return its Error/Warning lines (empty when clean)."""
    paths = [liberty_paths] if isinstance(liberty_paths, (str, Path)) else list(liberty_paths)
    script = "\n".join(f"read_liberty {{{_tcl_path(p)}}}" for p in paths) + "\n"
    try:
        out = _run(script, f"read {', '.join(map(str, paths))}", timeout)
    except StaError as e:
        return [str(e)]
    return [l.strip() for l in out.splitlines()
            if re.match(r"\s*(warning|error)", l, re.I)]


def delay_arcs(netlist, library):
    """(instance, cell, from_pin, to_pin) for every delay arc of every mapped instance.

    An arc from a pin tied to a constant is left out, as astel's dcalc leaves
    it: OpenSTA disables it ("Disabled by constant") and report_dcalc would
    only look its tables up at slew 0, e.g. RESET_B->Q of a dfrtp_1 that Yosys
    uses, RESET_B tied high, as a plain flop in a library without dfxtp.
    """
    arcs = []
    for inst in netlist.instances:
        cell = library.cell(inst.cell)
        for pin in cell.pins.values():
            if inst.pins.get(pin.name) is None:
                continue            # unconnected output: nothing to time
            seen = set()
            for t in pin.timing:
                if t.timing_type in DELAY_TYPES and t.related_pin not in seen:
                    seen.add(t.related_pin)
                    rel = inst.pins.get(t.related_pin)
                    if rel is None or rel in netlist.constants:
                        continue
                    arcs.append((inst.name, inst.cell, t.related_pin, pin.name))
    return arcs


# `Arc sense:` values OpenSTA prints (liberty/TimingArc.cc, timing_sense_name_map);
# "unknown" is a group that states none, kept as None.
SENSES = ("positive_unate", "negative_unate", "non_unate", "none")
_VALUE = re.compile(r"^(Delay|Slew) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_dcalc(text: str, cells: dict) -> list[DcalcRecord]:
    """Records from report_dcalc output split by MARK lines (see run_dcalc).

    Every Delay and Slew line is read into a record, and every arc edge
    (`A ^ -> Y v`) gives one with both: a line of either that does not parse,
    stands outside an edge, or an edge left without its Delay or Slew is a
    StaError naming the arc and the line, never a record dropped unseen."""
    recs = []
    for block in re.split(rf"^{MARK} ", text, flags=re.M)[1:]:
        head, _, body = block.partition("\n")
        words = head.split()
        if len(words) != 3 or words[0] not in cells:
            raise StaError(f"sta: report_dcalc: unparsed arc mark {MARK} {head!r}")
        inst, frm, to = words
        where = f"report_dcalc {inst}/{frm} -> {inst}/{to}"
        cur, edge, sense = None, None, None
        axes = {}
        n0 = len(recs)

        def unfinished():
            missing = " and ".join(q.title() for q in ("delay", "slew") if q not in cur)
            raise StaError(f"sta: {where}: edge {edge} without its {missing} line")

        for line in body.splitlines():
            m = re.match(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$", line)
            if m:
                if cur is not None:
                    unfinished()
                edge = line.strip()
                cur = {"from_edge": EDGE[m.group(2)], "to_edge": EDGE[m.group(4)]}
                axes = {}
                continue
            if line.startswith("Library:"):       # a new graph edge (timing group) starts
                if cur is not None:
                    unfinished()
                sense = None
                continue
            if line.startswith("Arc sense"):
                m = re.match(r"^Arc sense: (\w+)\s*$", line)
                if m is None or m.group(1) not in SENSES + ("unknown",):
                    raise StaError(f"sta: {where}: unparsed line {line.strip()!r}")
                if cur is not None:
                    unfinished()
                sense = None if m.group(1) == "unknown" else m.group(1)
                continue
            m = re.match(r"^[-|]+\s+(\w+) = (\S+)", line)
            if m:
                try:
                    axes[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise StaError(f"sta: {where}: unparsed line {line.strip()!r}") from None
                continue
            if not re.match(r"^(Delay|Slew)\b", line):
                continue
            m = _VALUE.match(line.strip())
            if m is None:
                raise StaError(f"sta: {where}: unparsed line {line.strip()!r}")
            if cur is None:
                raise StaError(f"sta: {where}: {line.strip()!r} outside an arc edge "
                               f"(no `pin ^ -> pin v` line before it)")
            q = m.group(1).lower()
            if q in cur:
                raise StaError(f"sta: {where}: edge {edge}: a second {m.group(1)} line")
            cur[q] = float(m.group(2))
            if q == "delay":
                cur["in_slew"] = axes.get("input_net_transition")
                cur["load"] = axes.get("total_output_net_capacitance")
            if "delay" in cur and "slew" in cur:
                recs.append(DcalcRecord(inst, cells[inst], frm, to, cur["from_edge"],
                                        cur["to_edge"], cur["delay"], cur["slew"],
                                        cur.get("in_slew"), cur.get("load"), sense))
                cur = None
        if cur is not None:
            unfinished()
        if len(recs) == n0:
            raise StaError(f"sta: {where}: no arc edge with a Delay and a Slew")
    return recs


def run_dcalc(liberty_paths, verilog, top: str, sdc, arcs, *, digits: int = 6,
              timeout: float = 300.0) -> list[DcalcRecord]:
    """report_dcalc for each (instance, cell, from_pin, to_pin) in `arcs`; parsed records."""
    out = dcalc_text(liberty_paths, verilog, top, sdc, arcs, digits=digits, timeout=timeout)
    return records(out, arcs)


def dcalc_text(liberty_paths, verilog, top: str, sdc, arcs, *, digits: int = 6,
               timeout: float = 300.0) -> str:
    """OpenSTA's output for report_dcalc on each arc of `arcs`, each report after
    a MARK line naming the arc (what parse_dcalc reads)."""
    paths = [liberty_paths] if isinstance(liberty_paths, (str, Path)) else list(liberty_paths)
    reports = []
    for inst, _cell, frm, to in arcs:
        reports.append(f'puts "{MARK} {inst} {frm} {to}"')
        reports.append(f"report_dcalc -from {{{inst}/{frm}}} -to {{{inst}/{to}}} -digits {digits}")
    script = Template(TEMPLATE.read_text()).substitute(
        read_liberty="\n".join(f"read_liberty {{{_tcl_path(p)}}}" for p in paths),
        verilog=_tcl_path(verilog), top=top, sdc=_tcl_path(sdc), reports="\n".join(reports))
    return _run(script, f"time {verilog} (top {top}) with {', '.join(map(str, paths))}", timeout)


def records(out: str, arcs) -> list[DcalcRecord]:
    """parse_dcalc on dcalc_text's output; an arc of `arcs` without a record is a StaError."""
    recs = parse_dcalc(out, {a[0]: a[1] for a in arcs})
    got = {(r.instance, r.from_pin, r.to_pin) for r in recs}
    lost = [a for a in arcs if (a[0], a[2], a[3]) not in got]
    if lost:
        inst, _, frm, to = lost[0]
        raise StaError(f"sta: report_dcalc gave no delay for {inst}/{frm} -> {inst}/{to} "
                       f"({len(lost)} arc(s) without one)")
    return recs
