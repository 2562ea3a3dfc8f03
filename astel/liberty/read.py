"""Read Liberty into plain Python structures, and cut cells out of big Liberty text.

liberty-parser takes ~10 s on a whole shipped library, so `extract_cells` cuts
the header and the wanted cells out by brace matching first.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


from .text import LibertyError


# Strings and comments may hold braces or semicolons; they are matched whole so
# the scan skips them.
_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{};]', re.S)
_CELL_HEAD = re.compile(r'^cell\s*\(\s*"?([^"\s)]+)"?\s*\)$')
_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)


def _line_of(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def _library_groups(text: str, where: str):
    """Yield (head_start, end, head) for each group directly inside the top library group.

    head_start is just after the previous statement at that level, so cutting
    text[head_start:end] removes the group and the blank/comment lines before it.
    """
    depth = 0
    after_stmt = 0
    head_start = 0
    for m in _TOKEN.finditer(text):
        tok = m.group()
        if tok == "{":
            if depth == 1:
                head_start = after_stmt
            depth += 1
            if depth == 1:
                after_stmt = m.end()
        elif tok == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{where}: unmatched '}}' at line {_line_of(text, m.start())}")
            if depth == 1:
                brace = text.index("{", head_start)
                yield head_start, m.end(), _COMMENT.sub("", text[head_start:brace]).strip()
                after_stmt = m.end()
        elif tok == ";":
            if depth == 1:
                after_stmt = m.end()
    if depth != 0:
        raise LibertyError(f"{where}: {depth} unclosed '{{' at end of text")


def extract_cells(liberty_text: str, cells, where: str = "<liberty text>") -> str:
    """Liberty text holding the library header and only the named cells.

    `cells` are full cell names (sky130_fd_sc_hd__inv_1). Everything outside cell
    groups (units, thresholds, templates, operating conditions) is kept verbatim.
    """
    want = set(cells)
    out, pos, found = [], 0, set()
    for head_start, end, head in _library_groups(liberty_text, where):
        m = _CELL_HEAD.match(head)
        if m is None:
            continue
        if m.group(1) in want:
            found.add(m.group(1))
        else:
            out.append(liberty_text[pos:head_start])
            pos = end
    out.append(liberty_text[pos:])
    missing = sorted(want - found)
    if missing:
        raise LibertyError(f"{where}: cell(s) not found: {', '.join(missing)}")
    return "".join(out)


# --- Parsed structures -------------------------------------------------------


@dataclass
class Table:
    """One lookup table. `variables` name the axes (from its template), e.g.
    ("input_net_transition", "total_output_net_capacitance")."""
    template: str
    variables: tuple
    index_1: np.ndarray | None
    index_2: np.ndarray | None
    values: np.ndarray          # shape (len(index_1), len(index_2)), (n,) or ()


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str            # "combinational" when absent, as Liberty defines
    when: str | None
    tables: dict = field(default_factory=dict)   # cell_rise, rise_transition, rise_constraint, ...
    degrade_pct: float | None = None             # violation_delay_degrade_pct (constraints)


@dataclass
class InternalPower:
    related_pin: str | None
    when: str | None
    tables: dict = field(default_factory=dict)   # rise_power, fall_power


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    function: str | None
    clock: bool
    max_capacitance: float | None
    max_transition: float | None
    timing: list = field(default_factory=list)
    internal_power: list = field(default_factory=list)

    def cap(self, rf: str) -> float:
        """Pin capacitance seen by a rising ("rise") or falling ("fall") transition.

        OpenSTA takes rise_/fall_capacitance when given, else capacitance, else 0.
        """
        v = self.rise_capacitance if rf == "rise" else self.fall_capacitance
        if v is None:
            v = self.capacitance
        return 0.0 if v is None else v


@dataclass
class Cell:
    name: str
    area: float | None
    pins: dict                       # name -> Pin, in file order
    leakage: float | None            # cell_leakage_power
    leakage_when: list               # [(when or None, value)]
    ff: dict | None                  # {"clocked_on":..., "next_state":..., ...}


@dataclass
class Library:
    name: str
    path: str
    attributes: dict                 # simple library attributes, values unquoted
    templates: dict                  # template name -> tuple of variable names
    cells: dict                      # name -> Cell

    def cell(self, name: str) -> Cell:
        try:
            return self.cells[name]
        except KeyError:
            raise LibertyError(f"{self.path}: no cell {name}") from None

    def cin_inv(self) -> float:
        """Cin(inv_1.A) in pF, the mean of its rise and fall capacitance: the unit
        of the spec's load multiples (flop loads, the test designs' output loads).
        From the library's inv_1; where the gates left inv_1 out, from the figure
        ASTEL writes in the library's comment (`Cin(inv_1.A) <x> pF`, measured
        on the same characterised inv_1)."""
        inv = [c for n, c in self.cells.items() if n.endswith("__inv_1")]
        if len(inv) == 1:
            a = inv[0].pins["A"]
            return (a.cap("rise") + a.cap("fall")) / 2
        m = re.search(r"Cin\(inv_1\.A\) ([-+0-9.eE]+) pF", str(self.attributes.get("comment", "")))
        if not inv and m:
            return float(m.group(1))
        raise LibertyError(f"{self.path}: no single inv_1 cell, and no Cin(inv_1.A) in its comment, "
                           f"to take Cin(inv_1.A) from")


# --- Reading -----------------------------------------------------------------

_TABLE_GROUPS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint", "rise_power", "fall_power"}


def _plain(v):
    """liberty-parser wraps quoted strings; give back the bare value."""
    if isinstance(v, list):
        return [_plain(x) for x in v]
    return getattr(v, "value", v)


def _float(v, where: str, what: str) -> float | None:
    if v is None:
        return None
    try:
        return float(_plain(v))
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {what} is not a number: {_plain(v)!r}") from None


def _numbers(strings, where: str, what: str) -> np.ndarray:
    rows = []
    for s in _plain(strings):
        s = str(s).replace("\\\n", "").strip()
        try:
            rows.append([float(x) for x in s.split(",") if x.strip() != ""])
        except ValueError:
            raise LibertyError(f"{where}: {what} holds a non-number: {s[:60]!r}") from None
    if not rows or any(len(r) != len(rows[0]) for r in rows) or len(rows[0]) == 0:
        raise LibertyError(f"{where}: {what} rows are empty or of unequal length")
    return np.array(rows)


def _table(g, templates: dict, where: str) -> Table:
    tname = str(_plain(g.args[0])) if g.args else "scalar"
    where = f"{where} {g.group_name}"
    if tname != "scalar" and tname not in templates:
        raise LibertyError(f"{where}: template {tname} is not defined")
    tmpl = templates.get(tname, {"variables": (), "index": {}})
    # A table's own index overrides its template's (sky130 templates hold placeholders).
    idx = {}
    for k in ("index_1", "index_2", "index_3"):
        if k in g:
            idx[k] = _numbers(g[k], where, k).ravel()
        elif k in tmpl["index"]:
            idx[k] = tmpl["index"][k]
    if "index_3" in idx:
        raise LibertyError(f"{where}: 3-D tables are not supported")
    if "values" not in g:
        raise LibertyError(f"{where}: no values")
    vals = _numbers(g["values"], where, "values")
    i1, i2 = idx.get("index_1"), idx.get("index_2")
    if i1 is None and i2 is None:
        if vals.size != 1:
            raise LibertyError(f"{where}: {vals.size} values but no index")
        vals = vals.reshape(())
    elif i2 is None:
        if vals.size != len(i1):
            raise LibertyError(f"{where}: {vals.size} values for index_1 of {len(i1)}")
        vals = vals.reshape(len(i1))
    else:
        if i1 is None or vals.shape != (len(i1), len(i2)):
            raise LibertyError(f"{where}: values shape {vals.shape} does not match "
                               f"index_1 x index_2 ({0 if i1 is None else len(i1)} x {len(i2)})")
    for k, ix in (("index_1", i1), ("index_2", i2)):
        if ix is not None and np.any(np.diff(ix) <= 0):
            raise LibertyError(f"{where}: {k} is not strictly increasing")
    return Table(tname, tmpl["variables"], i1, i2, vals)


def _tables(group, templates, where, into: dict):
    for g in group.groups:
        if g.group_name in _TABLE_GROUPS:
            into[g.group_name] = _table(g, templates, where)


def _pin(pg, templates, where) -> Pin:
    name = str(_plain(pg.args[0]))
    where = f"{where} pin {name}"
    direction = _plain(pg.get("direction"))
    if direction is None:
        raise LibertyError(f"{where}: no direction")
    pin = Pin(name=name, direction=str(direction),
              capacitance=_float(pg.get("capacitance"), where, "capacitance"),
              rise_capacitance=_float(pg.get("rise_capacitance"), where, "rise_capacitance"),
              fall_capacitance=_float(pg.get("fall_capacitance"), where, "fall_capacitance"),
              function=_plain(pg.get("function")),
              clock=str(_plain(pg.get("clock", "false"))).lower() == "true",
              max_capacitance=_float(pg.get("max_capacitance"), where, "max_capacitance"),
              max_transition=_float(pg.get("max_transition"), where, "max_transition"))
    for tg in pg.get_groups("timing"):
        rel = _plain(tg.get("related_pin"))
        if rel is None:
            raise LibertyError(f"{where} timing: no related_pin")
        t = Timing(related_pin=str(rel), timing_sense=_plain(tg.get("timing_sense")),
                   timing_type=str(_plain(tg.get("timing_type", "combinational"))),
                   when=_plain(tg.get("when")),
                   degrade_pct=_float(tg.get("violation_delay_degrade_pct"), where,
                                      "violation_delay_degrade_pct"))
        _tables(tg, templates, f"{where} timing from {rel}", t.tables)
        pin.timing.append(t)
    for ig in pg.get_groups("internal_power"):
        ip = InternalPower(related_pin=_plain(ig.get("related_pin")), when=_plain(ig.get("when")))
        _tables(ig, templates, f"{where} internal_power", ip.tables)
        pin.internal_power.append(ip)
    return pin


def _cell(cg, templates, where) -> Cell:
    name = str(_plain(cg.args[0]))
    where = f"{where}: cell {name}"
    pins = {}
    for pg in cg.get_groups("pin"):
        p = _pin(pg, templates, where)
        pins[p.name] = p
    ff = None
    ffs = cg.get_groups("ff")
    if ffs:
        ff = {a.name: _plain(a.value) for a in ffs[0].attributes}
        ff["names"] = [str(_plain(x)) for x in ffs[0].args]
    leak_when = [(_plain(g.get("when")), _float(g.get("value"), where, "leakage_power value"))
                 for g in cg.get_groups("leakage_power")]
    return Cell(name=name, area=_float(cg.get("area"), where, "area"), pins=pins,
                leakage=_float(cg.get("cell_leakage_power"), where, "cell_leakage_power"),
                leakage_when=leak_when, ff=ff)


def parse(text: str, where: str = "<liberty text>") -> Library:
    """Parse Liberty text (a library or a cell extract) into a Library."""
    from liberty.parser import parse_liberty  # slow import (sympy); only when reading

    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises bare exceptions with line numbers
        msg = " ".join(str(e).split())
        raise LibertyError(f"{where}: unreadable Liberty: {msg[:200]}") from None
    if lib.group_name != "library":
        raise LibertyError(f"{where}: top group is {lib.group_name!r}, not library")
    attrs = {a.name: _plain(a.value) for a in lib.attributes if not isinstance(a.value, list)}
    templates = {}
    for g in lib.groups:
        if g.group_name in ("lu_table_template", "power_lut_template"):
            tname = str(_plain(g.args[0]))
            variables = tuple(str(_plain(g[f"variable_{i}"])) for i in (1, 2, 3)
                              if f"variable_{i}" in g)
            index = {k: _numbers(g[k], f"{where}: template {tname}", k).ravel()
                     for k in ("index_1", "index_2", "index_3") if k in g}
            templates[tname] = {"variables": variables, "index": index}
    cells = {}
    for cg in lib.get_groups("cell"):
        c = _cell(cg, templates, where)
        cells[c.name] = c
    return Library(name=str(_plain(lib.args[0])) if lib.args else "", path=where,
                   attributes=attrs,
                   templates={k: v["variables"] for k, v in templates.items()}, cells=cells)


def read(path, cells=None) -> Library:
    """Read a Liberty file; with `cells`, cut those out first (fast on big files)."""
    path = Path(path)
    try:
        if path.suffix == ".gz":
            import gzip
            text = gzip.open(path, "rt").read()
        else:
            text = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read: {e.strerror}") from None
    if cells is not None:
        text = extract_cells(text, cells, str(path))
    return parse(text, str(path))
