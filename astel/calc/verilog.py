"""Parse the structural Verilog Yosys writes (write_verilog -noattr).

Enough of Verilog for a flat mapped netlist: one module, port/wire declarations
(scalar or [msb:lsb] vectors), cell instances with named connections, and
`assign` between nets. Anything else is a one-line error naming file and line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class VerilogError(ValueError):
    pass


_TOKEN = re.compile(r"""
    (?P<ws>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<esc>\\\S+)                          # escaped identifier, ends at white space
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<num>\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{};:,.=#])
""", re.S | re.X)


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                      # pin name -> net name (canonical), or None if unconnected


@dataclass
class Netlist:
    module: str
    ports: dict                     # port bit name -> "input" | "output" | "inout"
    instances: list = field(default_factory=list)
    constants: set = field(default_factory=set)   # nets tied to a constant
    alias: dict = field(default_factory=dict)     # net name -> canonical name after assigns

    def net(self, name: str) -> str:
        """Canonical net for a net or port name (assign joins nets)."""
        return self.alias.get(name, name)


def _tokens(text: str, where: str):
    pos, line = 0, 1
    out = []
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None:
            raise VerilogError(f"{where}:{line}: unexpected text {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        if kind != "ws":
            val = m.group()
            if kind == "esc":
                val = val[1:]     # \foo[0] names the net foo[0]
            out.append((kind, val, line))
        line += m.group().count("\n")
        pos = m.end()
    return out


class _Parser:
    def __init__(self, toks, where):
        self.t = toks
        self.i = 0
        self.where = where

    def err(self, msg):
        line = self.t[min(self.i, len(self.t) - 1)][2] if self.t else 0
        return VerilogError(f"{self.where}:{line}: {msg}")

    def peek(self, k=0):
        j = self.i + k
        return self.t[j][1] if j < len(self.t) else None

    def next(self):
        if self.i >= len(self.t):
            raise self.err("unexpected end of file")
        v = self.t[self.i][1]
        self.i += 1
        return v

    def expect(self, v):
        got = self.next()
        if got != v:
            self.i -= 1
            raise self.err(f"expected {v!r}, found {got!r}")

    def ident(self):
        kind = self.t[self.i][0] if self.i < len(self.t) else None
        if kind not in ("id", "esc"):
            raise self.err(f"expected a name, found {self.peek()!r}")
        return self.next()

    def range_(self):
        """Optional [msb:lsb] -> list of bit indices, or None for a scalar."""
        if self.peek() != "[":
            return None
        self.next()
        msb = int(self.next())
        self.expect(":")
        lsb = int(self.next())
        self.expect("]")
        step = 1 if lsb >= msb else -1
        return list(range(msb, lsb + step, step))

    def netref(self):
        """A net or a bit of one: name or name[i]. Constants come back as ('const', text)."""
        kind = self.t[self.i][0] if self.i < len(self.t) else None
        if kind == "const":
            return ("const", self.next())
        if self.peek() == "{":
            raise self.err("concatenations are not supported in a mapped netlist")
        name = self.ident()
        if self.peek() == "[":
            self.next()
            bit = self.next()
            if self.peek() == ":":
                raise self.err(f"part-select of {name} is not supported")
            self.expect("]")
            return ("net", f"{name}[{bit}]")
        return ("net", name)


def parse(text: str, where: str = "<verilog>") -> Netlist:
    p = _Parser(_tokens(text, where), where)
    modules = []
    while p.peek() is not None:
        if p.next() != "module":
            raise p.err("expected module")
        modules.append(_module(p))
    if len(modules) != 1:
        raise VerilogError(f"{where}: {len(modules)} modules; a flat netlist has one")
    return modules[0]


def read(path) -> Netlist:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise VerilogError(f"{path}: cannot read: {e.strerror}") from None
    return parse(text, str(path))


def _module(p: _Parser) -> Netlist:
    name = p.ident()
    if p.peek() == "(":
        p.next()
        while p.peek() != ")":
            p.next()            # port order list; directions come from declarations
        p.next()
    p.expect(";")
    vectors = {}                # vector name -> bit indices, so whole-vector pins can be refused
    ports = {}
    raw_insts = []
    aliases = []                # (a, b) net pairs from assign
    consts = []
    while True:
        kw = p.next()
        if kw == "endmodule":
            break
        if kw in ("input", "output", "inout", "wire"):
            if p.peek() in ("wire", "reg"):
                p.next()
            bits = p.range_()
            while True:
                n = p.ident()
                names = [n] if bits is None else [f"{n}[{b}]" for b in bits]
                if bits is not None:
                    vectors[n] = bits
                if kw != "wire":
                    for b in names:
                        ports[b] = kw
                if p.peek() == ",":
                    p.next()
                    continue
                break
            p.expect(";")
        elif kw == "assign":
            lhs = p.netref()
            p.expect("=")
            rhs = p.netref()
            p.expect(";")
            if lhs[0] != "net":
                raise p.err("assign to a constant")
            if rhs[0] == "const":
                consts.append(lhs[1])
            else:
                aliases.append((lhs[1], rhs[1]))
        else:
            # cell instance: TYPE NAME ( .PIN(net), ... );
            p.i -= 1
            cell = p.ident()
            if p.peek() == "#":
                raise p.err(f"parameters on instance of {cell} are not supported")
            inst = p.ident()
            p.expect("(")
            pins = {}
            while p.peek() != ")":
                p.expect(".")
                pin = p.ident()
                p.expect("(")
                ref = None
                if p.peek() != ")":
                    ref = p.netref()
                    if ref[0] == "net" and ref[1] in vectors:
                        raise p.err(f"{inst}.{pin} connects the whole vector {ref[1]}")
                p.expect(")")
                if pin in pins:
                    raise p.err(f"{inst}.{pin} connected twice")
                pins[pin] = ref
                if p.peek() == ",":
                    p.next()
            p.expect(")")
            p.expect(";")
            raw_insts.append((inst, cell, pins))

    # assign a = b joins nets; ports keep their own names as canonical where possible.
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            parent[x] = parent.get(parent[x], parent[x])
            x = parent[x]
        return x

    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra != rb:
            # keep a port name as the representative: set_load names ports
            if rb in ports and ra not in ports:
                ra, rb = rb, ra
            parent[rb] = ra
    nl = Netlist(module=name, ports=ports)
    const_roots = {find(c) for c in consts}
    nl.constants = const_roots
    for inst, cell, pins in raw_insts:
        conn = {}
        for pin, ref in pins.items():
            if ref is None:
                conn[pin] = None
            elif ref[0] == "const":
                conn[pin] = "const:" + ref[1]
                nl.constants.add(conn[pin])
            else:
                conn[pin] = find(ref[1])
        nl.instances.append(Instance(inst, cell, conn))
    nl.alias = {n: find(n) for n in parent}
    return nl
