"""Every bound a gate uses, read from ASTEL's spec (astel/spec.toml) and
nowhere else, and the one comparison they share.

A value passes a (rel, abs) bound when |value - reference| <= max(rel x
|reference|, abs): relative where the reference is large, absolute where it
is small. tests/test_gates.py tries each gate just past and just inside its
bound on both sides; tests/test_spec.py compares these values with the
specification (tests/fixtures/SPEC.toml).
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

SPEC_PATH = Path(__file__).with_name("spec.toml")


def load(path: Path = SPEC_PATH) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


SPEC = load()
_T, _P = SPEC["tolerances"], SPEC["project"]


@dataclass(frozen=True)
class Bound:
    rel: float
    abs: float = 0.0      # in the quantity's Liberty unit (ns, pJ, pF, nW)

    def tol(self, ref: float) -> float:
        return max(self.rel * abs(ref), self.abs)

    def ok(self, value: float, ref: float) -> bool:
        return abs(value - ref) <= self.tol(ref)

    def text(self, unit: str = "") -> str:
        if not self.abs:
            return f"{self.rel * 100:g} %"
        return f"max({self.rel * 100:g} %, {self.abs * 1e3:g} {unit})"


# Held-out values against the independent harness, per quantity.
HELDOUT = {
    "delay": Bound(_T["heldout_delay_rel"], _T["heldout_delay_abs_ns"]),
    "energy": Bound(_T["heldout_energy_rel"], _T["heldout_energy_abs_pJ"]),
    "capacitance": Bound(_P["heldout_capacitance_rel"]),
    "leakage": Bound(_P["heldout_leakage_rel"], _P["heldout_leakage_abs_nW"]),
}
HELDOUT["transition"] = HELDOUT[_P["heldout_transition"]]
# small unit names for bound texts: ns -> ps, pJ -> fJ (Bound.text multiplies abs by 1e3)
HELDOUT_UNIT = {"delay": "ps", "transition": "ps", "energy": "fJ", "leakage": "pW"}

CONSTRAINT_MARGIN = _P["constraint_margin_ns"]      # ns

# Median |relative error| against the kit's shipped tables, per netlist kind.
SHIPPED_DELAY = {"schematic": _T["shipped_delay_plain"], "extracted": _T["shipped_delay_extracted"]}
SHIPPED_POWER = _T["shipped_internal_power"]

# ASTEL's calculator against OpenSTA report_dcalc, delay and slew (ns).
DCALC = Bound(_T["dcalc_rel"], _T["dcalc_abs_ns"])

FLOP_LOAD_MULTIPLES = tuple(SPEC["load_sensitive"]["load_multiples"])
SDC = SPEC["sdc"]
CORNERS = SPEC["corners"]

# ASTEL's own numeric decisions that are no gate's tolerance but decide a check
# (astel/spec.toml [project], each with its reason there).
POWER_RECONCILE = Bound(_P["power_reconcile_rel"], _P["power_reconcile_abs_W"])
POWER_DUTY_PRINTED = _P["power_duty_printed_abs"]
KIT_DIGITS_REL = _P["kit_digits_rel"]
MAX_TRANSITION_REL = _P["max_transition_rel"]
LEAKAGE_KCL = (_P["leakage_kcl_rel"], _P["leakage_kcl_abs_A"])     # (relative, A)
