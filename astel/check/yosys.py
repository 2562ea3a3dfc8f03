"""Map a small design onto a Liberty library with Yosys (template yosys_map.ys)."""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path
from string import Template

from astel.fsutil import atomic_write

TEMPLATE = Path(__file__).with_name("yosys_map.ys")


class YosysError(RuntimeError):
    pass


def _first_error(log: str) -> str:
    for line in log.splitlines():
        if "ERROR" in line:
            return line.strip()
    lines = [l.strip() for l in log.splitlines() if l.strip()]
    return lines[-1] if lines else "no output"


# Yosys's flop cells by the letters after $_DFF_: clock edge, reset level, reset value.
_DFF = re.compile(r"\(type (\$_DFF_([PN])([PN])([01])_)\) cannot be legalized")


# ABC's mapper (Yosys 0.69 `abc -liberty` runs &nf) dies on SIGSEGV (status B = 11)
# on a library with no buffer cell, measured on sky130 hd cut to inv_1, nand2_1,
# xor2_1, mux2i_1 and o21ai_1; ABC's older `map` maps the same library.
OLD_MAPPER = "+strash;dch,-f;map;topo"


def _explain(line: str, log: str = "") -> str:
    """Yosys's own error, plus what a flop it could not legalise needs from the
    library, or what ABC said before it stopped."""
    if "ABC failed with status B" in line:
        return (f"{line} (ABC stopped on SIGSEGV, as its default mapper does on a library "
                f"without a buffer cell; map_design(..., abc_script=OLD_MAPPER) maps one)")
    if "ABC script did not complete" in line:
        said = [l.strip() for l in log.splitlines() if "cannot be used" in l or "Error" in l]
        return f"{line} (ABC: {said[-1]})" if said else line
    m = _DFF.search(line)
    if m is None:
        return line
    edge = {"P": "rising", "N": "falling"}[m.group(2)]
    level = {"P": "high", "N": "low"}[m.group(3)]
    kind = {"0": "clear", "1": "preset"}[m.group(4)]
    sky130 = " such as sky130's dfrtp_1" if m.group(1) == "$_DFF_PN0_" else ""
    return (f"{line} (the library has no {edge}-edge flop with an active-{level} "
            f"asynchronous {kind}{sky130})")


def unmapped_cells(json_path) -> dict:
    """{cell type: [instance names]} of Yosys's own cells ($...) left in a netlist JSON."""
    data = json.loads(Path(json_path).read_text())
    left = {}
    for mod in data.get("modules", {}).values():
        for name, cell in mod.get("cells", {}).items():
            if cell["type"].startswith("$"):
                left.setdefault(cell["type"], []).append(name)
    return left


def map_design(verilog, liberty, top: str, out_verilog, *, buffer=None, dont_use=(),
               defines=(), abc_script: str | None = None, timeout: float = 300.0) -> Path:
    """Synthesise `top` from `verilog` onto the cells of `liberty`; write `out_verilog`.

    buffer: optional (cell, in_pin, out_pin); Yosys `insbuf` puts one on each
      direct net-to-net connection (assigns to ports), so buffers get timed too.
    dont_use: cell names (globs) kept out of dfflibmap and abc.
    defines: Verilog macro names defined for read_verilog (design variants).
    abc_script: ABC commands for `abc -script` in place of Yosys's default
      (OLD_MAPPER, for a library without a buffer cell).
    A design Yosys cannot put wholly onto the library's cells (a flop with an
    asynchronous clear and no dfrtp_1 in the library; a $display left as a
    $print cell, found in Yosys's JSON) is a one-line error naming the Yosys
    cell type, never a netlist.
    The filled script, Yosys log and JSON netlist are kept beside out_verilog
    (.ys, .log, .json).
    """
    verilog, liberty, out = Path(verilog), Path(liberty), Path(out_verilog)
    what = f"design {verilog} (top {top}) on library {liberty}"
    for p in (verilog, liberty):
        if not p.is_file():
            raise YosysError(f"yosys: cannot map {what}: {p} not found")
    for s in (str(verilog), str(liberty), str(out)):
        if '"' in s:
            raise YosysError(f"yosys: cannot map {what}: path holds a double quote")
    for d in defines:
        if not re.fullmatch(r"[A-Za-z_]\w*", d):
            raise YosysError(f"yosys: cannot map {what}: define {d!r} is not a macro name")
    du = "".join(f" -dont_use {c}" for c in dont_use)
    if abc_script is not None and not re.fullmatch(r"\+[\w,;-]+", abc_script):
        raise YosysError(f"yosys: cannot map {what}: ABC script {abc_script!r} is not "
                         f"+command;command,-option...")
    insbuf = ""
    if buffer is not None:
        cell, pin_in, pin_out = buffer
        insbuf = f"insbuf -buf {cell} {pin_in} {pin_out}"
    script = Template(TEMPLATE.read_text()).substitute(
        liberty=liberty.resolve(), verilog=verilog.resolve(), top=top,
        out=out.resolve(), dont_use=du, insbuf=insbuf,
        abc_script=f" -script {abc_script}" if abc_script else "",
        defines="".join(f" -D{d}" for d in defines), json=out.with_suffix(".json").resolve())
    out.parent.mkdir(parents=True, exist_ok=True)
    ys = atomic_write(out.with_suffix(".ys"), script)
    for old in (out, out.with_suffix(".json")):
        if old.exists():
            old.unlink()    # so a failed run cannot leave an old netlist looking fresh
    # abc hangs in some environments unless its temporary files go to /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        r = subprocess.run(["yosys", "-q", "-l", str(out.with_suffix(".log")), "-s", str(ys)],
                           capture_output=True, text=True, env=env, timeout=timeout)
    except FileNotFoundError:
        raise YosysError(f"yosys: cannot map {what}: yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise YosysError(f"yosys: cannot map {what}: no result after {timeout:.0f} s") from None
    if r.returncode != 0 or not out.is_file():
        log = r.stderr + r.stdout
        raise YosysError(f"yosys: cannot map {what}: {_explain(_first_error(log), log)}")
    left = unmapped_cells(out.with_suffix(".json"))
    if left:
        kind, names = sorted(left.items())[0]
        out.unlink()
        raise YosysError(f"yosys: cannot map {what}: no library cell for {kind} "
                         f"({len(names)} left, first {names[0]}; "
                         f"{sum(map(len, left.values()))} Yosys cell(s) unmapped in all)")
    return out
