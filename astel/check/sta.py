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


def parse_dcalc(text: str, cells: dict) -> list[DcalcRecord]:
    """Records from report_dcalc output split by MARK lines (see run_dcalc)."""
    recs = []
    for block in re.split(rf"^{MARK} ", text, flags=re.M)[1:]:
        head, _, body = block.partition("\n")
        inst, frm, to = head.split()
        cur = None
        axes = {}
        for line in body.splitlines():
            m = re.match(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$", line)
            if m:
                cur = {"from_edge": EDGE[m.group(2)], "to_edge": EDGE[m.group(4)]}
                axes = {}
                continue
            m = re.match(r"^[-|]+\s+(\w+) = (\S+)", line)
            if m:
                axes[m.group(1)] = float(m.group(2))
                continue
            m = re.match(r"^(Delay|Slew) = (\S+)", line)
            if m and cur is not None:
                cur[m.group(1).lower()] = float(m.group(2))
                if m.group(1) == "Delay":
                    cur["in_slew"] = axes.get("input_net_transition")
                    cur["load"] = axes.get("total_output_net_capacitance")
                if "delay" in cur and "slew" in cur:
                    recs.append(DcalcRecord(inst, cells[inst], frm, to, cur["from_edge"],
                                            cur["to_edge"], cur["delay"], cur["slew"],
                                            cur.get("in_slew"), cur.get("load")))
                    cur = None
    return recs


def run_dcalc(liberty_paths, verilog, top: str, sdc, arcs, *, digits: int = 6,
              timeout: float = 300.0) -> list[DcalcRecord]:
    """report_dcalc for each (instance, cell, from_pin, to_pin) in `arcs`; parsed records."""
    paths = [liberty_paths] if isinstance(liberty_paths, (str, Path)) else list(liberty_paths)
    reports = []
    for inst, _cell, frm, to in arcs:
        reports.append(f'puts "{MARK} {inst} {frm} {to}"')
        reports.append(f"report_dcalc -from {{{inst}/{frm}}} -to {{{inst}/{to}}} -digits {digits}")
    script = Template(TEMPLATE.read_text()).substitute(
        read_liberty="\n".join(f"read_liberty {{{_tcl_path(p)}}}" for p in paths),
        verilog=_tcl_path(verilog), top=top, sdc=_tcl_path(sdc), reports="\n".join(reports))
    out = _run(script, f"time {verilog} (top {top}) with {', '.join(map(str, paths))}", timeout)
    recs = parse_dcalc(out, {a[0]: a[1] for a in arcs})
    got = {(r.instance, r.from_pin, r.to_pin) for r in recs}
    lost = [a for a in arcs if (a[0], a[2], a[3]) not in got]
    if lost:
        inst, _, frm, to = lost[0]
        raise StaError(f"sta: report_dcalc gave no delay for {inst}/{frm} -> {inst}/{to} "
                       f"({len(lost)} arc(s) without one)")
    return recs
