"""Values read from the kit's shipped Liberty: units, thresholds, derate,
operating conditions and each cell's table grids. Tables themselves are never
taken from it (they are compared against, elsewhere)."""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from .text import LibertyError, header

SIMPLE = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
          "pulling_resistance_unit", "delay_model",
          "input_threshold_pct_rise", "input_threshold_pct_fall",
          "output_threshold_pct_rise", "output_threshold_pct_fall",
          "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
          "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
          "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
          "default_operating_conditions", "default_max_transition")


@dataclass
class Header:
    source: str
    attrs: dict[str, str]
    capacitive_load_unit: str
    operating_conditions: dict[str, dict[str, str]]
    voltage_map: list[tuple[str, str]]

    def num(self, key: str) -> float:
        return float(self.attrs[key])

    @property
    def derate(self) -> float:
        return self.num("slew_derate_from_library")

    @property
    def thresholds(self) -> dict[str, float]:
        """Fractions of VDD: delay 50 %, slew lower/upper."""
        a = self.num
        if a("slew_lower_threshold_pct_rise") != a("slew_lower_threshold_pct_fall") or \
           a("slew_upper_threshold_pct_rise") != a("slew_upper_threshold_pct_fall") or \
           a("input_threshold_pct_rise") != a("output_threshold_pct_rise"):
            raise LibertyError(f"{self.source}: asymmetric thresholds are not supported")
        return {"delay": a("input_threshold_pct_rise") / 100,
                "lower": a("slew_lower_threshold_pct_rise") / 100,
                "upper": a("slew_upper_threshold_pct_rise") / 100}

    @property
    def voltage(self) -> float:
        return float(self.operating_conditions[self.attrs["default_operating_conditions"]]["voltage"])

    @property
    def temperature(self) -> float:
        return float(self.operating_conditions[self.attrs["default_operating_conditions"]]["temperature"])


def _value(block: str, key: str) -> str | None:
    m = re.search(rf"^\s*{key}\s*:\s*\"?([^\";]*)\"?\s*;", block, re.M)
    return m.group(1).strip() if m else None


def read_header(text: str, where: str) -> Header:
    h = header(text, where)
    attrs = {}
    for k in SIMPLE:
        v = _value(h, k)
        if v is None:
            raise LibertyError(f"{where}: header attribute {k} missing")
        attrs[k] = v
    m = re.search(r"capacitive_load_unit\s*\(\s*([^)]*)\)", h)
    if not m:
        raise LibertyError(f"{where}: capacitive_load_unit missing")
    ocs = {}
    for m2 in re.finditer(r'operating_conditions\s*\(\s*"?([\w.]+)"?\s*\)\s*\{([^}]*)\}', h):
        ocs[m2.group(1)] = {k: v for k, v in re.findall(r"(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", m2.group(2))}
    vmap = re.findall(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-\d.eE]+)\s*\)', h)
    return Header(where, attrs, m.group(1).strip(), ocs, vmap)


@dataclass
class Grids:
    """Index grids the kit uses for one cell (ns and pF)."""
    slews: np.ndarray                       # delay tables, index_1
    loads: np.ndarray                       # delay tables, index_2
    constraint: tuple[np.ndarray, np.ndarray] | None = None   # (related CLK, constrained D)
    pulse: np.ndarray | None = None         # min_pulse_width, index_1 (the pin's transition)


def grids_of(cell) -> Grids:
    """The kit's grids for one cell (astel.liberty.read.Cell of the shipped library)."""
    timing = [t for p in cell.pins.values() for t in p.timing]
    delay = next((t.tables["cell_rise"] for t in timing if "cell_rise" in t.tables), None)
    if delay is None:
        raise LibertyError(f"{cell.name}: no cell_rise table to take the grid from")
    g = Grids(delay.index_1, delay.index_2)
    setup = next((t.tables["rise_constraint"] for t in timing if t.timing_type == "setup_rising"), None)
    if setup is not None:
        g.constraint = (setup.index_1, setup.index_2)
    mpw = next((t.tables.get("rise_constraint", t.tables.get("fall_constraint")) for t in timing
                if t.timing_type == "min_pulse_width"), None)
    if mpw is not None:
        g.pulse = mpw.index_1
    return g
