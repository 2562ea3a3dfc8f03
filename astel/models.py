"""Trimmed sky130 model files, per model set and process corner.

The kit installs two ngspice model sets (KIT_NOTES, "Two model sets"):
- `combined`: `libs.tech/combined/sky130.lib.spice`, the continuous models;
- `ngspice`: `libs.tech/ngspice/sky130.lib.spice`, the micro-binned discrete
  models, which the kit's own `libs.tech/ngspice/spinit` loads with
  `set ngbehavior=hsa` and `set ng_nomodcheck`.
Loading either whole costs ~5 s a process; a file holding only what the
standard cells instantiate loads in ~0.1 s with bit-identical results
(tests/test_models.py runs both against the full load). It is generated into
a cache outside the repository (`ASTEL_CACHE`) and never committed; its name
carries the set, the process and a hash of every source file's content, so an
edited kit file is never read stale.

The `.spiceinit` lines a run needs with a trimmed file are written into the
file's own header (`* spiceinit: ...`) when it is generated, and read back by
`spiceinit()`: every place that runs ngspice writes them into its run folder.
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from .kit import Kit
from .fsutil import atomic_write

SETS = ("combined", "ngspice")
PROCESSES = ("tt", "ss", "ff")
# Device subcircuits the hd/hdll cells instantiate (hd spice netlist; hdll CDL
# converted as KIT_NOTES says).
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
           "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt")
# Combined set: the continuous fet models take these switches from the .lib
# section's head (sky130.lib.spice, section tt/ss/ff).
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
            "process_mc_factor=1", "mismatch_factor=1")
# One thread per ngspice: its default is two, which oversubscribes the pool.
THREADS = "set num_threads=1"
_HEAD = "* ASTEL trimmed sky130 models"
_INIT = "* spiceinit: "


class ModelError(RuntimeError):
    """A model source that cannot be read or trimmed: one line naming it."""


def cache_dir() -> Path:
    d = Path(os.environ.get("ASTEL_CACHE", Path.home() / ".cache" / "astel"))
    d.mkdir(parents=True, exist_ok=True)
    return d


def _read(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as e:
        raise ModelError(f"model source {path}: {e.strerror or e}") from None


# ---------------------------------------------------------------- flattening

_INC = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I)
_LIB = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$', re.I)
_LIBHEAD = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
_ENDL = re.compile(r"^\s*\.endl\b", re.I)


def _join(including: Path, rel: str) -> Path:
    """An include's path as ngspice takes it: relative to the including file's
    folder as named (no symlink resolved)."""
    return Path(os.path.normpath(Path(including).parent / rel))


def flatten(path: Path, section: str | None = None, files: list[Path] | None = None) -> list[str]:
    """The lines of `path` (its `.lib section` only, if given) with every
    `.include` and `.lib file section` replaced by the included lines, paths
    relative to the including file as ngspice takes them. `files` collects
    every file read, in order."""
    path = Path(path)
    files = [] if files is None else files
    files.append(path)
    out: list[str] = []
    inside = section is None
    found = section is None
    for line in _read(path).splitlines():
        if section is not None:
            m = _LIBHEAD.match(line)
            if m and not inside:
                inside = found = m.group(1).lower() == section.lower()
                continue
            if _ENDL.match(line):
                if inside:
                    break
                continue
            if not inside:
                continue
        m = _INC.match(line)
        if m:
            out += flatten(_join(path, m.group(1)), None, files)
            continue
        m = _LIB.match(line)
        if m:
            out += flatten(_join(path, m.group(1)), m.group(2), files)
            continue
        out.append(line)
    if not found:
        raise ModelError(f"model source {path}: no .lib section {section}")
    return out


# ---------------------------------------------------------------- trimming

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_ASSIGN = re.compile(r"(?<![=!<>\w.])([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)")


def _uncomment(line: str) -> str:
    """A line without its inline comment (ngspice: ';', '$ ' and '//' after a blank)."""
    return re.split(r"\s(?:;|\$|//)", " " + line, maxsplit=1)[0][1:]


def _statements(lines: list[str]) -> list[tuple[str, list[str]]]:
    """Top-level statements: (kind, original lines). A `.subckt` runs to its
    `.ends`; `+` lines continue the statement before them across comments."""
    out: list[tuple[str, list[str]]] = []
    sub: list[str] | None = None
    for line in lines:
        s = line.strip()
        if not s or s[0] == "*":
            if s and sub is not None:
                sub.append(line)
            elif s and out:
                out[-1][1].append(line)
            continue
        if sub is not None:
            sub.append(line)
            if re.match(r"\.ends\b", s, re.I):
                out.append(("subckt", sub))
                sub = None
            continue
        if s[0] == "+" and out:
            out[-1][1].append(line)
            continue
        if re.match(r"\.subckt\b", s, re.I):
            sub = [line]
            continue
        kind = s.split()[0].lower()
        out.append((kind, [line]))
    if sub is not None:
        raise ModelError(f"unterminated .subckt: {sub[0].strip()}")
    return out


def _text(lines: list[str]) -> str:
    """A statement's words: comment lines and inline comments dropped, `+` joined."""
    words = []
    for line in lines:
        s = line.strip()
        if not s or s[0] == "*":
            continue
        words.append(_uncomment(s[1:] if s[0] == "+" else s))
    return " ".join(words)


def _assignments(body: str) -> list[tuple[str, str]]:
    """`name = expr` pairs of a `.param` statement's body, in order."""
    ms = list(_ASSIGN.finditer(body))
    return [(m.group(1).lower(), body[m.end():(ms[i + 1].start() if i + 1 < len(ms) else len(body))].strip())
            for i, m in enumerate(ms)]


def trim(lines: list[str], devices: tuple[str, ...] = DEVICES) -> str:
    """Only what `devices` need: their subcircuits, the subcircuits and models
    those instantiate, every parameter their expressions reach (in the source's
    order, so each is defined before use as in the full load) and every
    `.option`. A device not found is an error naming it."""
    stm = _statements(lines)
    subckts: dict[str, int] = {}
    models: dict[str, list[int]] = {}
    params: dict[str, list[tuple[int, int]]] = {}
    assigns: dict[int, list[tuple[str, str]]] = {}
    for i, (kind, ls) in enumerate(stm):
        if kind == "subckt":
            subckts[_text(ls).split()[1].lower()] = i
        elif kind == ".model":
            name = _text(ls).split()[1].lower()
            models.setdefault(name.split(".")[0], []).append(i)
        elif kind == ".param":
            assigns[i] = _assignments(_text(ls)[len(".param"):])
            for j, (n, _) in enumerate(assigns[i]):
                params.setdefault(n, []).append((i, j))
    missing = [d for d in devices if d.lower() not in subckts]
    if missing:
        raise ModelError(f"model subcircuit {missing[0]} not found")
    keep: set[int] = set()
    keep_assign: set[tuple[int, int]] = set()
    todo = [d.lower() for d in devices]
    seen: set[str] = set()
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        refs: list[str] = []
        for i in ([subckts[name]] if name in subckts else []) + models.get(name, []):
            keep.add(i)
            refs += _NAME.findall(_text(stm[i][1]).lower())
        for i, j in params.get(name, []):
            keep_assign.add((i, j))
            refs += _NAME.findall(assigns[i][j][1].lower())
        todo += [r for r in refs if r not in seen and (r in subckts or r in models or r in params)]
    out = []
    for i, (kind, ls) in enumerate(stm):
        if kind in (".option", ".options") or i in keep:
            out.append("\n".join(ls))
        elif kind == ".param":
            out += [f".param {n} = {e}" for j, (n, e) in enumerate(assigns[i]) if (i, j) in keep_assign]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the sets

def _set_lines(spinit: Path) -> list[str]:
    """The `set` lines of the kit's spinit for a model set."""
    return [s.strip() for s in _read(spinit).splitlines() if re.match(r"\s*set\s", s)]


def _combined(kit: Kit, process: str) -> tuple[str, list[Path], list[str]]:
    """Today's combined trim: the continuous fet models and the discrete
    special fets, as the .lib section loads them; loaded without the kit's
    spinit, as ASTEL has always run it."""
    comb = kit.pdk / "libs.tech" / "combined"
    cont = comb / "continuous"
    pr = kit.pdk / "libs.ref" / "sky130_fd_pr" / "spice"
    files = [cont / f"parameters_fet_{process}.spice", cont / "parameters_res_nom.spice",
             cont / "parameters_cap_nom.spice", cont / "models_global.spice",
             cont / "models_fet.spice"]
    for dev in ("special_nfet_01v8", "special_pfet_01v8_hvt"):
        files += [pr / f"sky130_fd_pr__{dev}__{process}.pm3.spice",
                  pr / f"sky130_fd_pr__{dev}__mismatch.corner.spice"]
    texts = [_read(f) for f in files]
    fet = texts[4]
    blocks = []
    for name in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"):
        m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends[^\n]*\n", fet, re.S | re.M)
        if not m:
            raise ModelError(f"model subcircuit {name} not found in {files[4]}")
        blocks.append(m.group(0))
    body = "\n".join(["".join(f".param {s}\n" for s in SWITCHES), *texts[:4], "\n".join(blocks), *texts[5:]])
    return body, files, []


def _ngspice(kit: Kit, process: str) -> tuple[str, list[Path], list[str]]:
    """The micro-binned set: the .lib section flattened, trimmed to DEVICES,
    with the kit's spinit lines."""
    d = kit.pdk / "libs.tech" / "ngspice"
    files: list[Path] = []
    lines = flatten(d / "sky130.lib.spice", process, files)
    files.append(d / "spinit")
    return trim(lines), files, _set_lines(d / "spinit")


def full_lib(kit: Kit, model_set: str) -> Path:
    """The kit's whole .lib file of a set (for the equality tests)."""
    _check(model_set, "tt")
    return kit.pdk / "libs.tech" / model_set / "sky130.lib.spice"


def full_spiceinit(kit: Kit, model_set: str) -> str:
    """The .spiceinit lines a full load of a set takes, as the trimmed file's do."""
    _check(model_set, "tt")
    init = _set_lines(kit.pdk / "libs.tech" / "ngspice" / "spinit") if model_set == "ngspice" else []
    return "\n".join(init + [THREADS]) + "\n"


def _check(model_set: str, process: str) -> None:
    if model_set not in SETS:
        raise ValueError(f"unknown model set {model_set!r} ({', '.join(SETS)})")
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r} ({', '.join(PROCESSES)})")


def _digest(files: list[Path]) -> str:
    h = hashlib.sha256()
    for f in files:
        h.update(str(f).encode() + b"\0")
        try:
            h.update(Path(f).read_bytes())
        except OSError as e:
            raise ModelError(f"model source {f}: {e.strerror or e}") from None
    return h.hexdigest()[:12]


def _sources(kit: Kit, process: str, model_set: str) -> list[Path]:
    """Every file the set's section reads (includes followed), for the cache key."""
    if model_set == "combined":
        return _combined_sources(kit, process)
    d = kit.pdk / "libs.tech" / "ngspice"
    files: list[Path] = []
    flatten(d / "sky130.lib.spice", process, files)      # the files it reads, in order
    return files + [d / "spinit"]


def _combined_sources(kit: Kit, process: str) -> list[Path]:
    comb = kit.pdk / "libs.tech" / "combined" / "continuous"
    pr = kit.pdk / "libs.ref" / "sky130_fd_pr" / "spice"
    return [comb / f"parameters_fet_{process}.spice", comb / "parameters_res_nom.spice",
            comb / "parameters_cap_nom.spice", comb / "models_global.spice", comb / "models_fet.spice",
            *(pr / f"sky130_fd_pr__{dev}__{x}.spice" for dev in ("special_nfet_01v8", "special_pfet_01v8_hvt")
              for x in (f"{process}.pm3", "mismatch.corner"))]


def model_file(kit: Kit, process: str, model_set: str = "combined") -> Path:
    """Path of the trimmed model file of `model_set` for process tt/ss/ff
    (built on first use; a changed source file makes a new name)."""
    _check(model_set, process)
    digest = _digest(_sources(kit, process, model_set))
    path = cache_dir() / f"sky130_{model_set}_{process}_{digest}.spice"
    if path.exists():
        return path
    if model_set == "combined":
        # Byte for byte the file ASTEL has always written (its header too):
        # stored deck results are keyed by the model file's content.
        body, _, _ = _combined(kit, process)
        comb = kit.pdk / "libs.tech" / "combined"
        atomic_write(path, f"{_HEAD}, corner {process}, generated from {comb}\n" + body)
        return path
    body, files, init = _ngspice(kit, process)
    head = [f"{_HEAD}, set {model_set}, process {process}, sources {digest}",
            f"* generated from {files[0]}", *(_INIT + s for s in init)]
    atomic_write(path, "\n".join(head) + "\n" + body)
    return path


def model_set_of(path: Path | str) -> str:
    """The set a trimmed model file belongs to, from its header."""
    with open(path, errors="replace") as f:
        first = f.readline()
    m = re.match(re.escape(_HEAD) + r", (?:set (\w+),|corner \w+, generated from \S*/combined$)", first.strip())
    if not m:
        raise ModelError(f"{path}: not an ASTEL trimmed model file (no '{_HEAD}' header)")
    return m.group(1) or "combined"


def spiceinit(model_path: Path | str) -> str:
    """The `.spiceinit` text a run with this trimmed model file needs: the
    kit's spinit lines its set takes (ngspice set: `set ngbehavior=hsa`,
    which must be set before the deck is read), and one thread."""
    model_set_of(model_path)
    init = []
    with open(model_path, errors="replace") as f:
        for line in f:
            if not line.startswith("*"):
                break
            if line.startswith(_INIT):
                init.append(line[len(_INIT):].strip())
    return "\n".join(init + [THREADS]) + "\n"


def spiceinit_of_deck(deck_text: str) -> str:
    """The `.spiceinit` text for a deck: that of the trimmed model file it
    includes. A deck that includes none runs with one thread only."""
    for line in deck_text.splitlines():
        m = _INC.match(line)
        if m and _is_trimmed(Path(m.group(1))):
            return spiceinit(m.group(1))
    return THREADS + "\n"


def _is_trimmed(p: Path) -> bool:
    try:
        with open(p, errors="replace") as f:
            return f.readline().startswith(_HEAD)
    except OSError:
        return False
