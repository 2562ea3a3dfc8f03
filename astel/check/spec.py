"""The specification's values against what ASTEL uses and writes.

Each function takes the spec (a dict read from a copy of shared/SPEC.toml)
and one thing ASTEL uses or writes, and returns the differences, one line
each naming the spec key, its value and ASTEL's. Empty: they agree.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .. import bounds
from ..bounds import SPEC as OURS
from ..calc.dcalc import read_sdc
from ..corner import parse
from ..liberty.header import Header
from ..liberty.read import Library


def flat(d: dict, prefix: str = "") -> dict[str, object]:
    out = {}
    for k, v in d.items():
        key = f"{prefix}{k}"
        if isinstance(v, dict):
            out.update(flat(v, key + "."))
        else:
            out[key] = v
    return out


def _same(a, b, rel: float = 1e-9) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        return math.isclose(a, b, rel_tol=rel, abs_tol=1e-12)
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(_same(x, y, rel) for x, y in zip(a, b))
    return a == b


def _diff(key: str, ref, ours, what: str, ref_name: str = "the spec", rel: float = 1e-9) -> list[str]:
    return [] if _same(ref, ours, rel) else [f"{key} = {ref!r} in {ref_name}, {ours!r} in {what}"]


# How closely written limits agree with the kit's printed digits, and an output's
# worst transition at its max_capacitance with max_transition: astel/spec.toml
# [project] gives the values and their reasons.
KIT_DIGITS_REL = bounds.KIT_DIGITS_REL
MAX_TRANSITION_REL = bounds.MAX_TRANSITION_REL


# astel/spec.toml's section of ASTEL's own decisions, each with its reason: the
# one section whose keys the specification does not hold.
OWN_SECTION = "project"
# The spec's list of what to build: no value the code reads, so not copied into
# astel/spec.toml; tests/test_scope.py checks each item built (with its proving
# test) or a row of GAPS.md.
BUILD_LIST_SECTIONS = ("scope",)


def values(spec: dict, ours: dict = OURS) -> list[str]:
    """Every key of the spec (less its build list, [scope]) against astel/spec.toml,
    the one place the code reads, and every key of astel/spec.toml outside
    [project] against the spec: a value ASTEL holds that the spec lacks is a
    difference too, not a silent extra."""
    mine, theirs = flat(ours), flat(spec)
    out = []
    for k, v in theirs.items():
        if k.split(".")[0] in BUILD_LIST_SECTIONS:
            continue
        out += [f"{k} = {v!r} in the spec, missing from astel/spec.toml"] if k not in mine \
            else _diff(k, v, mine[k], "astel/spec.toml")
    out += [f"{k} = {v!r} in astel/spec.toml, missing from the spec" for k, v in mine.items()
            if k not in theirs and not k.startswith(OWN_SECTION + ".")]
    return out


def corners(spec: dict) -> list[str]:
    """Each corner's name, as ASTEL parses it, against its process, temperature and supply."""
    out = []
    for name, c in spec["corners"].items():
        got = parse(name)
        out += _diff(f"corners.{name}.process", c["process"], got.process, f"corner name {name}")
        out += _diff(f"corners.{name}.temperature_C", c["temperature_C"], got.temp, f"corner name {name}")
        out += _diff(f"corners.{name}.voltage_V", c["voltage_V"], got.vdd, f"corner name {name}")
        out += _diff(f"corners.{name}.rc", c["rc"], got.rc, f"ASTEL's RC pair for {name}")
    return out


def header(spec: dict, library: str, h: Header) -> list[str]:
    """Derate and thresholds (rise and fall alike) of one Liberty header."""
    lib = spec["libraries"]
    out = _diff(f"libraries.derate.{library}", lib["derate"][library], h.derate, h.source)
    keys = {"delay_threshold_pct": ("input_threshold_pct_rise", "input_threshold_pct_fall",
                                    "output_threshold_pct_rise", "output_threshold_pct_fall"),
            "slew_lower_pct": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
            "slew_upper_pct": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")}
    for k, attrs in keys.items():
        for a in attrs:
            out += _diff(f"libraries.{k}", lib[k], h.num(a), f"{h.source} {a}")
    return out


def limits(written: Library, kit: Library) -> list[str]:
    """The kit's convention for limits, on the written Liberty: max_transition on
    every input is the library's default_max_transition (the kit's), and each
    output's max_capacitance lies inside the kit's grid for the cell and is where
    the output's own worst transition (rise or fall, any input slew up to that
    limit) reaches max_transition, or the grid's last load if it never does."""
    out = []
    max_tr = float(kit.attributes["default_max_transition"])
    out += _diff("default_max_transition", max_tr, float(written.attributes.get("default_max_transition", "nan")),
                 written.path, f"the kit's {kit.path}")
    for name, c in written.cells.items():
        k = kit.cell(name)
        grid = next(t.tables["cell_rise"] for p in k.pins.values() for t in p.timing
                    if "cell_rise" in t.tables)
        for pname, p in c.pins.items():
            if p.direction == "input":
                out += _diff(f"{name}/{pname} max_transition", max_tr, p.max_transition, written.path,
                             f"the kit's {kit.path} (default_max_transition)", KIT_DIGITS_REL)
                continue
            if p.max_capacitance is None:
                out.append(f"{name}/{pname}: no max_capacitance in {written.path}")
                continue
            last = float(grid.index_2[-1])
            if p.max_capacitance > last * (1 + KIT_DIGITS_REL):
                out.append(f"{name}/{pname} max_capacitance {p.max_capacitance:.6g} pF in {written.path} "
                           f"is past the kit's grid ({last:.6g} pF)")
            worst = max(float(np.interp(p.max_capacitance, t.tables[k2].index_2, row))
                        for t in p.timing for k2 in ("rise_transition", "fall_transition")
                        if k2 in t.tables
                        for s_, row in zip(t.tables[k2].index_1, t.tables[k2].values)
                        if s_ <= max_tr * (1 + 1e-9))
            at_end = math.isclose(p.max_capacitance, last, rel_tol=KIT_DIGITS_REL)
            if not (math.isclose(worst, max_tr, rel_tol=MAX_TRANSITION_REL) or (at_end and worst <= max_tr)):
                out.append(f"{name}/{pname} max_capacitance {p.max_capacitance:.6g} pF in {written.path}: "
                           f"its worst transition there is {worst:.6g} ns, not max_transition {max_tr:g} ns")
    return out


def sdc(spec: dict, path: Path, cin: float, outputs) -> list[str]:
    """A test design's SDC: clock period and transition, input transitions, and the
    loads on `outputs` as the spec's multiples of Cin(inv_1.A) (`cin`, pF)."""
    s = spec["sdc"]
    c = read_sdc(path)
    if len(c.clocks) != 1:
        return [f"{path}: {len(c.clocks)} clocks, the spec's designs have one"]
    clk = next(iter(c.clocks.values()))
    out = _diff("sdc.clock_period_ns", s["clock_period_ns"], clk["period"], str(path))
    for e, v in sorted(clk["transition"].items()):
        out += _diff("sdc.clock_transition_ns", s["clock_transition_ns"], v, f"{path} clock {e}")
    for port, tr in c.input_transition.items():
        key = "sdc.clock_transition_ns" if port in clk["ports"] else "sdc.input_transition_ns"
        for e, v in sorted(tr.items()):
            out += _diff(key, s[key.split(".")[1]], v, f"{path} {port} {e}")
    got = [round(c.loads.get(p, 0.0) / cin, 4) for p in outputs]
    out += _diff("sdc.output_load_multiples", s["output_load_multiples"], got,
                 f"{path} (loads / Cin(inv_1.A) {cin:.6g} pF)")
    return out
