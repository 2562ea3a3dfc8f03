"""A corner: a name in the kit's spelling, a model section, a temperature and a
supply; and the operating conditions of one characterisation run.

Any temperature and supply a user names works. What ASTEL takes from the
kit's shipped Liberty is only what does not depend on the corner: units,
thresholds and derate (every shipped corner of a library agrees on them,
tests/test_spec.py), and each cell's table grids, from the shipped corner of
the same process nearest in supply, then in temperature (the file is named
in the report). Operating conditions, nom_* and voltage_map are the corner's.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path

from .bounds import CORNERS as SPEC_CORNERS
from .bounds import SPEC
from .kit import Kit, Library, NoKit
from .liberty.header import Header, read_header
from .models import SETS as MODEL_SETS
from .models import model_file

FORM = "<tt|ss|ff>_<[n]temperature>C_<volts>v<hundredths>, e.g. ss_125C_1v60, ff_n40C_1v95"
DEFAULTS = tuple(SPEC_CORNERS)
# What the models are meant for. The SkyWater device pages give the SPICE
# models' valid voltages (VDS, VGS 0 to 1.95 V for nfet_01v8/pfet_01v8) and
# no temperature range; the specification takes -40..125 C as the operating range
# and 150 C as extrapolation (the kit's own shipped corners span -40..100 C,
# the models' parameters are extracted at TNOM 30 C). A corner outside either
# range is marked as model extrapolation in every report and Liberty.
TEMP_RANGE_C = (-40.0, 125.0)
VDD_MAX_V = 1.95
# Interconnect corner paired with each process corner (the spec's pairs): slow
# devices with the most RC, fast with the least. Names the kit's OpenRCX rules.
RC_BY_PROCESS = {"tt": "nom", "ss": "max", "ff": "min"}
# The kit's two model sets (astel/models.py); the default is the spec's
# choice, made by the study in reports/model_sets.md.
MODEL_SET = SPEC["project"]["model_set"]


@dataclass(frozen=True)
class Corner:
    name: str              # ss_125C_1v60
    process: str           # tt / ss / ff: the model section
    temp: float            # C
    vdd: float             # V

    @property
    def rc(self) -> str:
        return RC_BY_PROCESS[self.process]

    @property
    def extrapolation(self) -> str | None:
        """Why the corner lies outside the models' range, or None."""
        why = []
        lo, hi = TEMP_RANGE_C
        if not lo <= self.temp <= hi:
            why.append(f"{self.temp:g} C is outside {lo:g}..{hi:g} C")
        if self.vdd > VDD_MAX_V:
            why.append(f"{self.vdd:g} V is above {VDD_MAX_V:g} V")
        return "model extrapolation: " + " and ".join(why) if why else None


def parse(name: str) -> Corner:
    m = re.fullmatch(r"(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not m:
        raise ValueError(f"corner {name!r}: the form is {FORM}; defaults {', '.join(DEFAULTS)}")
    return Corner(name, m.group(1), float(m.group(3)) * (-1 if m.group(2) else 1),
                  float(f"{m.group(4)}.{m.group(5)}"))


def nearest_shipped(lib: Library, corner: Corner) -> str:
    """The shipped corner of the same process nearest in supply, then temperature
    (a grid's largest load tracks drive strength, which moves most with supply)."""
    same = [parse(c) for c in lib.shipped_corners() if c.startswith(corner.process + "_")]
    if not same:
        raise NoKit(f"{lib.name}: no shipped Liberty of process {corner.process} to take grids from")
    return min(same, key=lambda c: (round(abs(c.vdd - corner.vdd), 6), abs(c.temp - corner.temp))).name


@dataclass(frozen=True)
class Conditions:
    name: str              # tt_025C_1v80
    process: str           # tt / ss / ff
    temp: float
    vdd: float
    header: Header         # the library's conventions, this corner's operating conditions
    models: Path
    grid_source: str = ""  # the shipped corner the grids come from
    extrapolation: str | None = None
    model_set: str = MODEL_SET   # combined / ngspice (astel/models.py)

    @property
    def th(self) -> dict[str, float]:
        return self.header.thresholds

    @property
    def derate(self) -> float:
        return self.header.derate

    def ramp(self, slew: float) -> float:
        """Full 0-100 % time (ns) of a linear ramp whose table transition is `slew`.

        The table value is the lower-upper threshold time divided by the
        library's slew derate, so the threshold time is slew * derate.
        """
        return slew * self.derate / (self.th["upper"] - self.th["lower"])

    def table_slew(self, t_lower_upper: float) -> float:
        return t_lower_upper / self.derate


def at_corner(h: Header, c: Corner) -> Header:
    """The header's conventions with the corner's operating conditions."""
    attrs = dict(h.attrs, nom_temperature=f"{c.temp:g}", nom_voltage=f"{c.vdd:g}",
                 nom_process="1", default_operating_conditions=c.name)
    oc = {c.name: {"voltage": f"{c.vdd:g}", "process": "1", "temperature": f"{c.temp:g}",
                   "tree_type": "balanced_tree"}}
    vmap = [(n, f"{c.vdd:g}" if float(v) else "0") for n, v in h.voltage_map]
    return replace(h, attrs=attrs, operating_conditions=oc, voltage_map=vmap)


def conditions(kit: Kit, lib: Library, corner: str, model_set: str | None = None) -> Conditions:
    """A corner's conditions with `model_set`'s models (the spec's set if None)."""
    c = parse(corner)
    ms = MODEL_SET if model_set is None else model_set
    if ms not in MODEL_SETS:
        raise ValueError(f"model set {ms!r}: one of {', '.join(MODEL_SETS)}")
    src = nearest_shipped(lib, c)
    hdr = read_header(lib.shipped_header_text(src), f"{lib.name} {src}")
    return Conditions(c.name, c.process, c.temp, c.vdd, at_corner(hdr, c), model_file(kit, c.process, ms),
                      src, c.extrapolation, ms)
