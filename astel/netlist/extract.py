"""Layout leg: extract a cell from the kit's own Magic layout and check it with netgen.

`extract_cell` runs Magic in batch on `lib.mag_dir/<cell>.mag` (extract all,
ext2spice lvs, cthresh 0) inside a work folder and returns a netlist whose top
`.subckt` has the kit schematic's port order, so it drops in for the schematic
subckt.  Magic writes X instances of the sky130_fd_pr__* fets with geometry in
micrometres without unit suffix (w=0.65 l=0.15 ad=0.169 pd=1.82); under the kit
models' `.option scale=1.0u` that is the same size the schematic netlist writes
as w=650000u, so no unit change is made.  Parasitic capacitors come out as plain
C elements in fF.

`lvs` compares that netlist against the schematic subckt cut out of the kit's
spice file with netgen, using the kit setup plus `ignore class c`.

Every failure is a one-line RuntimeError naming the cell and the step.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from astel.fsutil import atomic_write
from astel.netlist.schematic import ports_of, subckt_text

HERE = Path(__file__).resolve().parent
EXTRACT_TCL = HERE / "extract.tcl"
LVS_SETUP_TCL = HERE / "lvs_setup.tcl"
TIMEOUT_S = 300


def _fill(template: Path, **values: str) -> str:
    text = template.read_text()
    for key, val in values.items():
        text = text.replace(f"@{key}@", str(val))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RuntimeError(f"template {template.name}: unfilled {' '.join(sorted(set(left)))}")
    return text


def _tcl_path(p: Path) -> str:
    s = str(p)
    if re.search(r"[\s{}\\\"$\[\];]", s):
        raise RuntimeError(f"path {s!r} holds characters Magic/netgen scripts cannot take")
    return s


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def schematic_subckt(lib, fullname: str) -> tuple[str, list[str]]:
    """The single `.subckt fullname ... .ends` block of the kit netlist and its ports."""
    try:
        block = subckt_text(lib.netlist_text, fullname, str(lib.netlist))
    except LookupError as e:
        raise RuntimeError(f"schematic {fullname}: {e}") from None
    return block, list(ports_of(block))


def _run(cmd: list[str], cwd: Path, stdin: str | None, what: str, log: Path) -> subprocess.CompletedProcess:
    try:
        r = subprocess.run(cmd, cwd=cwd, input=stdin, text=True, capture_output=True,
                           timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RuntimeError(f"{what}: {cmd[0]} not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{what}: {cmd[0]} timed out after {TIMEOUT_S} s") from None
    atomic_write(log, f"$ {' '.join(cmd)}\n--- stdout\n{r.stdout}\n--- stderr\n{r.stderr}")
    return r


def extract_cell(kit, lib, cell: str, workdir) -> Path:
    """Extract `cell` from the kit layout into `workdir`; return the clean netlist path."""
    fullname = lib.cell_name(cell)
    step = f"extract {fullname}"
    if lib.mag_dir is None:
        raise RuntimeError(f"{step}: library {lib.name} has no Magic layout (mag) folder")
    lib.require(cell)
    mag = lib.mag_dir / f"{fullname}.mag"
    if not mag.is_file():
        raise RuntimeError(f"{step}: layout {mag} not found")
    _, ports = schematic_subckt(lib, fullname)

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    rcfile = kit.pdk / "libs.tech" / "magic" / f"{kit.pdk_name}.magicrc"
    if not rcfile.is_file():
        raise RuntimeError(f"{step}: magic rc file {rcfile} not found")

    raw = workdir / f"{fullname}.magic.spice"
    ext = workdir / f"{fullname}.ext"
    for old in (raw, ext):
        old.unlink(missing_ok=True)
    script = _fill(EXTRACT_TCL, MAG=_tcl_path(mag), WORKDIR=_tcl_path(workdir), OUT=_tcl_path(raw))
    atomic_write(workdir / f"{fullname}.extract.tcl", script)
    r = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)], workdir, script, step,
             workdir / f"{fullname}.magic.log")
    if r.returncode != 0:
        raise RuntimeError(f"{step}: magic exited {r.returncode} (see {workdir / (fullname + '.magic.log')})")
    if not ext.is_file():
        raise RuntimeError(f"{step}: magic produced no .ext")
    if not raw.is_file() or raw.stat().st_size == 0:
        raise RuntimeError(f"{step}: magic produced no .spice")

    text = _canonical_caps(_reorder_ports(raw.read_text(), fullname, ports, step))
    out = workdir / f"{fullname}.spice"
    header = (f"* {fullname}: Magic extraction of {mag.name} (extract all, ext2spice lvs, cthresh 0)\n"
              f"* geometry in um, no suffix: use with the kit models' .option scale=1.0u\n"
              f"* port order = kit schematic: {' '.join(ports)}\n")
    atomic_write(out, header + text)
    return out


def _canonical_caps(text: str) -> str:
    """Capacitors sorted by their nodes and renumbered. Magic writes them in hash
    order, which changes ngspice's matrix order and so the last digits of every
    result from run to run; sorted, the same layout gives the same numbers."""
    lines = text.splitlines()
    caps = [ln for ln in lines if ln[:1] in "Cc" and len(ln.split()) >= 4]
    if not caps:
        return text
    first = lines.index(caps[0])
    rest = [ln for ln in lines if ln not in caps]
    ordered = sorted(caps, key=lambda ln: (sorted(ln.split()[1:3]), ln.split()[3]))
    renamed = [" ".join([f"C{i}", *ln.split()[1:]]) for i, ln in enumerate(ordered)]
    return "\n".join(rest[:first] + renamed + rest[first:]) + "\n"


def _reorder_ports(text: str, fullname: str, ports: list[str], step: str) -> str:
    lines = _join_continuations(text)
    body: list[str] = []
    found = False
    ndev = 0
    in_top = False
    for ln in lines:
        f = ln.split()
        key = f[0].lower() if f else ""
        if key.startswith("*") and not body:
            continue                      # Magic's own header comment
        if key == ".subckt" and len(f) >= 2 and f[1] == fullname:
            got = f[2:]
            if sorted(got) != sorted(ports):
                raise RuntimeError(f"{step}: extracted ports {' '.join(got)} differ from schematic "
                                   f"ports {' '.join(ports)}")
            ln = " ".join([".subckt", fullname, *ports])
            found = in_top = True
        elif key == ".ends":
            in_top = False
        elif in_top and key[:1] in ("x", "m"):
            ndev += 1
        body.append(ln)
    if not found:
        raise RuntimeError(f"{step}: magic netlist has no .subckt {fullname}")
    if ndev == 0:
        raise RuntimeError(f"{step}: magic netlist has no devices")
    return "\n".join(body).strip() + "\n"


def _pin_rows(report: str) -> list[tuple[str, str]]:
    """Rows of the last 'Subcircuit pins:' table (the top cell) as (circuit1, circuit2)."""
    idx = report.rfind("Subcircuit pins:")
    if idx < 0:
        return []
    rows = []
    dashes = 0
    for ln in report[idx:].splitlines()[1:]:
        if ln.startswith("-----"):
            dashes += 1
            if dashes == 2:
                break
            continue
        if dashes == 1 and "|" in ln:
            a, b = ln.split("|", 1)
            rows.append((a.strip(), b.strip()))
    return rows


_BAD_PIN = ("mismatch", "(no matching pin)", "(no pin")


def parse_lvs_report(report: str) -> tuple[bool, str]:
    """Match flag and a one-line summary from a netgen comparison report.

    A match needs: a final result saying the circuits match, the top cell's
    verdict free of property errors, and every top-cell pin paired with the
    same name.  "match uniquely with port errors" passes only if the pin table
    pairs every pin with itself (the ports differ in order only).
    """
    idx = report.rfind("Final result:")
    if idx < 0:
        return False, "no final result in netgen report"
    final = " ".join(report[idx + len("Final result:"):].split()).rstrip(". ").strip()
    verdicts = re.findall(r"^Netlists .*$", report[:idx], re.M)
    top = verdicts[-1].strip() if verdicts else ""
    summary = "; ".join(x for x in (top, final) if x)
    low_final, low_top = final.lower(), top.lower()
    if "property error" in low_final or "property error" in low_top:
        return False, summary
    if not re.search(r"circuits match (uniquely|correctly)", low_final) or "failed" in low_final:
        return False, summary
    if "do not match" in low_top:
        return False, summary
    rows = _pin_rows(report)
    bad = [r for r in rows if any(t in (r[0] + " " + r[1]).lower() for t in _BAD_PIN) or r[0] != r[1]]
    if bad:
        return False, summary + f" (pins: {', '.join(f'{a} vs {b}' for a, b in bad)})"
    if "port error" in low_top:
        return True, summary + " (port order only)"
    return True, summary


def lvs(kit, lib, cell: str, extracted, workdir) -> tuple[bool, str]:
    """Compare `extracted` with the kit schematic subckt; (match, 'report-path: summary')."""
    fullname = lib.cell_name(cell)
    step = f"lvs {fullname}"
    extracted = Path(extracted).resolve()
    if not extracted.is_file():
        raise RuntimeError(f"{step}: extracted netlist {extracted} not found")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    kit_setup = kit.pdk / "libs.tech" / "netgen" / f"{kit.pdk_name}_setup.tcl"
    if not kit_setup.is_file():
        raise RuntimeError(f"{step}: netgen setup {kit_setup} not found")

    block, _ = schematic_subckt(lib, fullname)
    sch = atomic_write(workdir / f"{fullname}.schematic.spice", block)
    setup = atomic_write(workdir / f"{fullname}.lvs_setup.tcl",
                         _fill(LVS_SETUP_TCL, KIT_SETUP=_tcl_path(kit_setup)))
    report = workdir / f"{fullname}.lvs.out"
    report.unlink(missing_ok=True)
    r = _run(["netgen", "-batch", "lvs", f"{_tcl_path(extracted)} {fullname}",
              f"{_tcl_path(sch)} {fullname}", str(setup), str(report)],
             workdir, None, step, workdir / f"{fullname}.netgen.log")
    if r.returncode != 0:
        raise RuntimeError(f"{step}: netgen exited {r.returncode} (see {workdir / (fullname + '.netgen.log')})")
    if not report.is_file() or report.stat().st_size == 0:
        raise RuntimeError(f"{step}: netgen wrote no report")
    ok, summary = parse_lvs_report(report.read_text())
    return ok, f"{report}: {summary}"
