"""What characterisation produces for one cell, in Liberty's own terms
(ns, pF, pJ for internal energy, nW for leakage)."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


@dataclass
class TimingArc:
    related_pin: str
    pin: str
    timing_sense: str            # positive_unate / negative_unate / non_unate
    timing_type: str             # combinational / rising_edge
    slews: np.ndarray            # index_1, ns
    loads: np.ndarray            # index_2, pF
    tables: dict[str, np.ndarray]   # cell_rise, cell_fall, rise_transition, fall_transition
    when: str | None = None


@dataclass
class PowerArc:
    related_pin: str | None      # None: an input pin's own (hidden) power
    pin: str
    slews: np.ndarray
    loads: np.ndarray | None     # None: 1-D over the pin's transition
    tables: dict[str, np.ndarray]   # rise_power and/or fall_power (pJ per edge)
    when: str | None = None


@dataclass
class ConstraintArc:
    pin: str                     # D, RESET_B; the pulsing pin for min_pulse_width
    related_pin: str             # CLK; the pulsing pin itself for min_pulse_width
    timing_type: str             # setup_rising / hold_rising / recovery_rising /
                                 # removal_rising / min_pulse_width
    clk_slews: np.ndarray        # index_1 related_pin_transition
    d_slews: np.ndarray | None   # index_2 constrained_pin_transition; None: 1-D
    tables: dict[str, np.ndarray]   # rise_constraint and/or fall_constraint
    degrade_pct: float | None = None   # violation_delay_degrade_pct: the criterion
    related_output_pin: str | None = None   # min_pulse_width: the output that shows it


@dataclass
class PinData:
    name: str
    direction: str
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    clock: bool = False
    max_capacitance: float | None = None
    max_transition: float | None = None


@dataclass
class CellData:
    name: str
    area: float
    pins: list[PinData]
    timing: list[TimingArc] = field(default_factory=list)
    power: list[PowerArc] = field(default_factory=list)
    constraints: list[ConstraintArc] = field(default_factory=list)
    leakage: list[tuple[str, float]] = field(default_factory=list)   # (when, nW)
    ff: dict[str, str] | None = None
    netlist_kind: str = "schematic"
    # per combinational arc and group, what the largest over states hides
    # (characterize.spread); for reports, not written to Liberty
    spread: list[dict] = field(default_factory=list)

    def pin(self, name: str) -> PinData:
        return next(p for p in self.pins if p.name == name)
