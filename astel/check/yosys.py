"""Map a small design onto a Liberty library with Yosys (template yosys_map.ys)."""
from __future__ import annotations

import os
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


def map_design(verilog, liberty, top: str, out_verilog, *, buffer=None, dont_use=(),
               timeout: float = 300.0) -> Path:
    """Synthesise `top` from `verilog` onto the cells of `liberty`; write `out_verilog`.

    buffer: optional (cell, in_pin, out_pin); Yosys `insbuf` puts one on each
      direct net-to-net connection (assigns to ports), so buffers get timed too.
    dont_use: cell names (globs) kept out of dfflibmap and abc.
    The filled script and Yosys log are kept beside out_verilog (.ys, .log).
    """
    verilog, liberty, out = Path(verilog), Path(liberty), Path(out_verilog)
    what = f"design {verilog} (top {top}) on library {liberty}"
    for p in (verilog, liberty):
        if not p.is_file():
            raise YosysError(f"yosys: cannot map {what}: {p} not found")
    for s in (str(verilog), str(liberty), str(out)):
        if '"' in s:
            raise YosysError(f"yosys: cannot map {what}: path holds a double quote")
    du = "".join(f" -dont_use {c}" for c in dont_use)
    insbuf = ""
    if buffer is not None:
        cell, pin_in, pin_out = buffer
        insbuf = f"insbuf -buf {cell} {pin_in} {pin_out}"
    script = Template(TEMPLATE.read_text()).substitute(
        liberty=liberty.resolve(), verilog=verilog.resolve(), top=top,
        out=out.resolve(), dont_use=du, insbuf=insbuf)
    out.parent.mkdir(parents=True, exist_ok=True)
    ys = atomic_write(out.with_suffix(".ys"), script)
    if out.exists():
        out.unlink()        # so a failed run cannot leave an old netlist looking fresh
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
        raise YosysError(f"yosys: cannot map {what}: {_first_error(r.stderr + r.stdout)}")
    return out
