"""Write a Liberty library from characterised cells.

Header values (units, thresholds, derate, nominal and operating conditions,
voltage map) come from the kit's header for the same corner; every table
comes from ASTEL's own runs. Written to a temporary file, then renamed.
"""
from __future__ import annotations

import datetime
from pathlib import Path

import numpy as np

from ..cells import POWER_PINS
from ..fsutil import atomic_write
from .header import Header
from .model import CellData

IND = "  "


def _q(s: str) -> str:
    return f'"{s}"'


def _nums(a) -> str:
    return ", ".join(f"{float(x):.7g}" for x in np.ravel(a))


def _table(kind: str, template: str, idx: list[np.ndarray], values: np.ndarray, d: int) -> list[str]:
    p = IND * d
    out = [f"{p}{kind} ({_q(template)}) {{"]
    for i, a in enumerate(idx, 1):
        out.append(f"{p}{IND}index_{i} ({_q(_nums(a))});")
    v = np.atleast_2d(values)
    rows = [f"{p}{IND}{IND}{_q(_nums(r))}" for r in v]
    out.append(f"{p}{IND}values ( \\\n" + ", \\\n".join(rows) + " \\\n" + f"{p}{IND});")
    out.append(f"{p}}}")
    return out


class Templates:
    """lu_table_template / power_lut_template groups, one per shape used."""

    def __init__(self):
        self.groups: dict[str, tuple[str, tuple[str, ...], tuple[int, ...]]] = {}

    def get(self, kind: str, variables: tuple[str, ...], shape: tuple[int, ...]) -> str:
        name = f"{kind}_{'x'.join(map(str, shape))}"
        self.groups[name] = ("power_lut_template" if kind.startswith("power") else "lu_table_template",
                             variables, shape)
        return name

    def text(self) -> list[str]:
        out = []
        for name, (grp, variables, shape) in sorted(self.groups.items()):
            out.append(f"{IND}{grp} ({_q(name)}) {{")
            for i, var in enumerate(variables, 1):
                out.append(f"{IND*2}variable_{i} : {var};")
            for i, n in enumerate(shape, 1):
                out.append(f"{IND*2}index_{i} ({_q(_nums(range(1, n + 1)))});")
            out.append(f"{IND}}}")
        return out


DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")
POWER_VARS = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_VARS = ("related_pin_transition", "constrained_pin_transition")


def _cell(c: CellData, t: Templates) -> list[str]:
    d2, d3 = IND * 2, IND * 3
    out = [f"{IND}cell ({_q(c.name)}) {{", f"{d2}area : {c.area:.6g};"]
    if c.leakage:
        out.append(f"{d2}cell_leakage_power : {np.mean([v for _, v in c.leakage]):.6g};")
        for when, v in c.leakage:
            out += [f"{d2}leakage_power () {{", f"{d3}value : {v:.6g};",
                    f"{d3}when : {_q(when)};", f"{d3}related_pg_pin : VPWR;", f"{d2}}}"]
    if c.ff:
        out.append(f'{d2}ff ("IQ", "IQ_N") {{')
        out += [f"{d3}{k} : {_q(v)};" for k, v in c.ff.items()]
        out.append(f"{d2}}}")
    for pg, kind in POWER_PINS.items():
        out += [f"{d2}pg_pin ({_q(pg)}) {{", f"{d3}pg_type : {kind};",
                f"{d3}voltage_name : {_q(pg)};", f"{d2}}}"]
    for p in c.pins:
        out += _pin(c, p, t)
    out.append(f"{IND}}}")
    return out


TABLE_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint", "rise_power", "fall_power")


def _group(group: str, attrs: dict, template: str, idx, tables: dict) -> list[str]:
    """A timing or internal_power group inside a pin: attributes, then the
    tables it holds (a clear arc has only falls, a pulse width maybe one)."""
    out = [f"{IND*3}{group} () {{"]
    out += [f"{IND*4}{k} : {v};" for k, v in attrs.items() if v]
    for kind in TABLE_ORDER:
        if kind in tables:
            out += _table(kind, template, idx, tables[kind], 4)
    return out + [f"{IND*3}}}"]


def _pin(c: CellData, p, t: Templates) -> list[str]:
    d2, d3 = IND * 2, IND * 3
    out = [f"{d2}pin ({_q(p.name)}) {{", f"{d3}direction : {p.direction};",
           f"{d3}related_power_pin : VPWR;", f"{d3}related_ground_pin : VGND;"]
    if p.direction == "input":
        if p.rise_capacitance is None or p.fall_capacitance is None:
            raise ValueError(f"{c.name}: pin {p.name} has no measured capacitance")
        out += [f"{d3}capacitance : {(p.rise_capacitance + p.fall_capacitance) / 2:.6g};",
                f"{d3}rise_capacitance : {p.rise_capacitance:.6g};",
                f"{d3}fall_capacitance : {p.fall_capacitance:.6g};"]
        if p.clock:
            out.append(f"{d3}clock : true;")
    if p.max_transition is not None:
        out.append(f"{d3}max_transition : {p.max_transition:.10g};")
    if p.max_capacitance is not None:
        out.append(f"{d3}max_capacitance : {p.max_capacitance:.10g};")
    if p.function:
        out.append(f"{d3}function : {_q(p.function)};")
    for a in (a for a in c.timing if a.pin == p.name):
        out += _group("timing", {"related_pin": _q(a.related_pin), "timing_sense": a.timing_sense,
                                 "timing_type": a.timing_type, "when": a.when and _q(a.when)},
                      t.get("delay_template", DELAY_VARS, (len(a.slews), len(a.loads))),
                      [a.slews, a.loads], a.tables)
    for a in (a for a in c.constraints if a.pin == p.name):
        idx = [a.clk_slews] if a.d_slews is None else [a.clk_slews, a.d_slews]
        out += _group("timing", {"related_pin": _q(a.related_pin),
                                 "related_output_pin": a.related_output_pin and _q(a.related_output_pin),
                                 "timing_type": a.timing_type,
                                 "violation_delay_degrade_pct": a.degrade_pct and f"{a.degrade_pct:g}"},
                      t.get("constraint_template", CONSTRAINT_VARS[:len(idx)], tuple(map(len, idx))),
                      idx, a.tables)
    for a in (a for a in c.power if a.pin == p.name):
        idx = [a.slews] if a.loads is None else [a.slews, a.loads]
        out += _group("internal_power", {"related_pin": a.related_pin and _q(a.related_pin),
                                         "related_pg_pin": "VPWR", "when": a.when and _q(a.when)},
                      t.get("power_template", POWER_VARS[:len(idx)], tuple(map(len, idx))),
                      idx, a.tables)
    out.append(f"{d2}}}")
    return out


def liberty_text(name: str, hdr: Header, cells: list[CellData], note: str) -> str:
    t = Templates()
    body = []
    for c in cells:
        body += _cell(c, t)
    a = hdr.attrs
    head = [f"/* {note} */", f"library ({_q(name)}) {{",
            f"{IND}comment : {_q(note + '. Characterised by ASTEL with ngspice; units, thresholds and derate from ' + hdr.source)};",
            f"{IND}date : {_q(datetime.date.today().isoformat())};",
            f"{IND}revision : \"1.0\";",
            f"{IND}technology (cmos);", f"{IND}delay_model : {a['delay_model']};"]
    for k in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
              "pulling_resistance_unit"):
        head.append(f"{IND}{k} : {_q(a[k])};")
    head.append(f"{IND}capacitive_load_unit ({hdr.capacitive_load_unit});")
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage"):
        head.append(f"{IND}{k} : {float(a[k]):.6g};")
    for oc, vals in hdr.operating_conditions.items():
        head.append(f"{IND}operating_conditions ({_q(oc)}) {{")
        head += [f"{IND*2}{k} : {v};" for k, v in vals.items()]
        head.append(f"{IND}}}")
    head.append(f"{IND}default_operating_conditions : {_q(a['default_operating_conditions'])};")
    head.append(f"{IND}default_max_transition : {float(a['default_max_transition']):.6g};")
    for v, x in hdr.voltage_map:
        if v in POWER_PINS:
            head.append(f"{IND}voltage_map ({v}, {float(x):.6g});")
    return "\n".join(head + t.text() + body + ["}", ""])


def write_liberty(path: Path, name: str, hdr: Header, cells: list[CellData], note: str) -> Path:
    return atomic_write(path, liberty_text(name, hdr, cells, note))
