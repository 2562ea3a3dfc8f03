"""Trimmed sky130 model file per corner.

Loading `libs.tech/combined/sky130.lib.spice` costs ~5 s per ngspice process; a
file holding only the sections the standard cells use loads in ~0.1 s with
bit-identical results (KIT_NOTES). It is generated into a cache outside the
repository and never committed.
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from .kit import Kit
from .fsutil import atomic_write

# Device subcircuits the hd/hdll cells instantiate, taken from models_fet.spice.
FET_SUBCKTS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
            "process_mc_factor=1", "mismatch_factor=1")


def cache_dir() -> Path:
    d = Path(os.environ.get("ASTEL_CACHE", Path.home() / ".cache" / "astel"))
    d.mkdir(parents=True, exist_ok=True)
    return d


def _subckt_blocks(text: str, names: tuple[str, ...]) -> str:
    out = []
    for name in names:
        m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends[^\n]*\n", text, re.S | re.M)
        if not m:
            raise RuntimeError(f"model subcircuit {name} not found in models_fet.spice")
        out.append(m.group(0))
    return "\n".join(out)


def model_file(kit: Kit, corner: str) -> Path:
    """Path of the trimmed model file for process corner tt/ss/ff (built on first use)."""
    if corner not in ("tt", "ss", "ff"):
        raise ValueError(f"unknown process corner {corner!r} (tt, ss, ff)")
    comb = kit.pdk / "libs.tech" / "combined"
    cont = comb / "continuous"
    key = hashlib.sha1(str(comb).encode()).hexdigest()[:10]
    path = cache_dir() / f"sky130_{corner}_{key}.spice"
    if path.exists():
        return path
    fet = (cont / "models_fet.spice").read_text()
    pr = kit.pdk / "libs.ref" / "sky130_fd_pr" / "spice"
    parts = [f"* ASTEL trimmed sky130 models, corner {corner}, generated from {comb}",
             "".join(f".param {s}\n" for s in SWITCHES)]
    for f in (cont / f"parameters_fet_{corner}.spice", cont / "parameters_res_nom.spice",
              cont / "parameters_cap_nom.spice", cont / "models_global.spice"):
        parts.append(f.read_text())
    parts.append(_subckt_blocks(fet, FET_SUBCKTS))
    for dev in ("special_nfet_01v8", "special_pfet_01v8_hvt"):
        parts.append((pr / f"sky130_fd_pr__{dev}__{corner}.pm3.spice").read_text())
        parts.append((pr / f"sky130_fd_pr__{dev}__mismatch.corner.spice").read_text())
    atomic_write(path, "\n".join(parts))
    return path
