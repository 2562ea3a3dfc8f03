"""Render sweep decks from templates, run ngspice in batch, read wrdata results.

One ngspice process per deck, one thread per process, one run folder per
deck, at most `nproc` processes at once (a plain process pool).
"""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import models

DECKS = Path(__file__).parent / "decks"
SENTINEL = 1e30  # written by the deck where a meas failed; never a value
TIMEOUT_S = 3600  # a hung ngspice, not a slow one (the largest deck takes ~2 min)


class MeasurementError(RuntimeError):
    """A measurement that failed: names cell, arc and point."""


def template(name: str) -> str:
    return (DECKS / name).read_text()


def render(text: str, **values) -> str:
    """Fill {{name}} placeholders; a placeholder left unfilled is a bug."""
    def sub(m):
        key = m.group(1)
        if key not in values:
            raise KeyError(f"deck template placeholder {{{{{key}}}}} not given")
        return str(values[key])
    return re.sub(r"\{\{(\w+)\}\}", sub, text)


def meas_names(meas: str) -> list[str]:
    return [m.group(1).lower() for m in re.finditer(r"^\s*meas\s+\w+\s+(\w+)", meas, re.M)]


def _vector(name: str, values) -> str:
    """ngspice vector literal. ngspice cannot index a one-value vector, so every
    vector carries one spare copy of its last value (the loop count is given
    separately); `compose ... values` reads '-x' as subtraction, so vectors with
    negatives are filled element by element."""
    vals = [f"{x:.9g}" for x in values]
    vals.append(vals[-1])
    if not any(v.startswith("-") for v in vals):
        return f"compose {name} values " + " ".join(vals)
    return "\n".join([f"let {name} = vector({len(vals)})"] +
                     [f"let {name}[{i}] = {v}" for i, v in enumerate(vals)])


@dataclass
class Sweep:
    """One deck: a cell instance, its stimulus and a list of points.

    `points` maps a name to one value per point (read in the deck as
    $&v_<name>; `temp`, `tstep`, `tstop` and `tmax` are always present).
    Per point the deck alters the sources and loads in place, without
    `reset` (1.1x faster: 24.7 against 27.8 CPU s on the main cells' kit
    grids at the same settings), and sets `option temp` again,
    which a reset-less loop would otherwise lose:
    - `pwl`: source name -> (node, point names of its breakpoints t0 v0 t1 v1 ...);
    - `caps`: capacitor name -> (node, point name of its value in F);
    - `alter`: netlist .params changed with alterparam; a body that uses
      them must `reset` itself (the leakage decks do).
    """
    title: str
    cell: str
    ports: list[str]
    netlist: Path
    models: Path
    vdd: float
    alter: dict[str, float]          # netlist .param defaults
    sources: str                     # fixed sources (DC levels), as netlist lines
    meas: str
    points: dict[str, list[float]]
    labels: list[str]                # one per point, for error messages
    pwl: dict[str, tuple[str, list[str]]] = field(default_factory=dict)
    caps: dict[str, tuple[str, str]] = field(default_factory=dict)
    options: str = "reltol=1e-6"
    extra: dict = field(default_factory=dict)   # carried through for the caller
    body: str | None = None          # loop body other than one tran + meas (bisection)
    outputs: list[str] | None = None  # result names the body stores, if not the meas names
    trans_per_point: int = 1
    min_points: int = 8               # per deck, so model loading stays a small share

    def names(self) -> list[str]:
        return self.outputs if self.outputs is not None else meas_names(self.meas)

    def __len__(self):
        return len(self.labels)

    def _elements(self) -> str:
        """Source and capacitor lines at the first point's values."""
        first = lambda key: f"{self.points[key][0]:.9g}"
        lines = [f"{name} {node} 0 pwl({' '.join(first(k) for k in keys)})"
                 for name, (node, keys) in self.pwl.items()]
        lines += [f"{name} {node} 0 {first(key)}" for name, (node, key) in self.caps.items()]
        return "\n".join(lines)

    def _alters(self) -> str:
        """Per point: read the point's values, then alter sources and loads."""
        lines = [f"  let v_{k} = p_{k}[k]" for k in self.points]
        lines += [f"  alterparam {k} = $&v_{k}" for k in self.alter if k in self.points]
        for name, (_, keys) in self.pwl.items():
            vec = f"pw_{name.lower()}"
            lines.append(f"  let {vec} = vector({len(keys)})")
            lines += [f"  let {vec}[{i}] = v_{k}" for i, k in enumerate(keys)]
            lines.append(f"  alter @{name.lower()}[pwl] = {vec}")
        lines += [f"  alter {name.lower()} = $&v_{key}" for name, (_, key) in self.caps.items()]
        return "\n".join(lines)

    def deck(self, outfile: str) -> str:
        names = self.names()
        vec = "\n".join(_vector(f"p_{k}", v) for k, v in self.points.items())
        res = "\n".join(f"let r_{n} = vector(npt + 1)*0 + {SENTINEL:g}" for n in names)
        store = "\n".join(f"  let const.r_{n}[const.k] = {n}" for n in names)
        body = self.body or render(template("sweep_body.sp"), meas=self.meas, store=store)
        params = "\n".join(f".param {k}={v:.9g}" for k, v in self.alter.items())
        sources = "\n".join(x for x in (self.sources, self._elements()) if x)
        return render(template("sweep.sp"), npt=len(self), title=self.title, models=self.models,
                      netlist=self.netlist, vdd=self.vdd, params=params, options=self.options,
                      sources=sources, ports=" ".join(self.ports), cell=self.cell,
                      vectors=vec, results=res, alters=self._alters(),
                      body=body, outfile=outfile,
                      result_names=" ".join(f"r_{n}" for n in names))

    def split(self, n: int) -> list["Sweep"]:
        """Cut into at most n decks of consecutive points (each loads models once)."""
        m = len(self)
        n = max(1, min(n, m))
        bounds = np.linspace(0, m, n + 1).astype(int)
        out = []
        for a, b in zip(bounds[:-1], bounds[1:]):
            if b > a:
                out.append(replace(self, points={k: v[a:b] for k, v in self.points.items()},
                                   labels=self.labels[a:b]))
        return out


@dataclass
class RunStats:
    processes: int = 0
    transients: int = 0
    cpu_s: float = 0.0

    def add(self, o: "RunStats"):
        self.processes += o.processes
        self.transients += o.transients
        self.cpu_s += o.cpu_s


STATS = RunStats()


def workroot() -> Path:
    d = Path(os.environ.get("ASTEL_WORK", Path(tempfile.gettempdir()) / "astel_runs"))
    d.mkdir(parents=True, exist_ok=True)
    return d


def run_sweep(sweep: Sweep) -> tuple[dict[str, np.ndarray], RunStats]:
    """Run one deck in a fresh folder; every point must have every value."""
    rundir = Path(tempfile.mkdtemp(prefix="run_", dir=workroot()))
    deck = rundir / "deck.sp"
    deck.write_text(sweep.deck("results.txt"))
    # the model set's options (ngbehavior=hsa for the ngspice set) must be set
    # before the deck is read: ngspice batch mode reads .spiceinit from cwd
    (rundir / ".spiceinit").write_text(models.spiceinit(sweep.models))
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        proc = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=rundir,
                              stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                              stderr=subprocess.PIPE, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{sweep.title}: ngspice gave no result in {TIMEOUT_S} s "
                               f"(a hung run, not a slow one); deck kept in {rundir}") from None
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    stats = RunStats(1, len(sweep) * sweep.trans_per_point, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime))
    out = rundir / "results.txt"
    if proc.returncode != 0 or not out.exists():
        raise MeasurementError(f"{sweep.title}: ngspice failed (exit {proc.returncode}), "
                               f"see {rundir/'ngspice.log'}")
    names = sweep.names()
    try:
        data = np.loadtxt(out, ndmin=2)[:-1]      # the last row is the spare (see _vector)
    except ValueError as e:                       # a garbled or short row
        raise MeasurementError(f"{sweep.title}: results unreadable ({e}); see {rundir}") from None
    if data.shape != (len(sweep), len(names) + 1):
        raise MeasurementError(f"{sweep.title}: results have shape {data.shape}, "
                               f"expected {(len(sweep), len(names) + 1)}; see {rundir}")
    res = {n: data[:, i + 1] for i, n in enumerate(names)}
    for n, v in res.items():
        bad = np.flatnonzero(~np.isfinite(v) | (v >= SENTINEL * 0.999))   # NaN is no value either
        if bad.size:
            raise MeasurementError(f"{sweep.title}: measurement {n} failed at point "
                                   f"{sweep.labels[bad[0]]} ({bad.size} point(s)); see {rundir}")
    if not os.environ.get("ASTEL_KEEP_RUNS"):
        shutil.rmtree(rundir, ignore_errors=True)
    return res, stats


def workers() -> int:
    """Pool size: the cores this process may use (not the machine's), capped by ASTEL_JOBS."""
    cores = len(os.sched_getaffinity(0))
    return max(1, min(cores, int(os.environ.get("ASTEL_JOBS", cores))))


def pieces(sweep: Sweep, n: int) -> list[Sweep]:
    """The sweep cut into at most n decks (the pool's workers), each of at least
    `min_points` points. Bisection sweeps take 1, so their values spread over
    every worker; one deck per value costs more (see arcs/constraint.py)."""
    return sweep.split(max(1, min(n, len(sweep) // sweep.min_points)))


def cost(sweep: Sweep) -> float:
    """Relative run time: time steps at the max step over all points and transients."""
    p = sweep.points
    if "tstop" in p and "tmax" in p:
        steps = sum(a / b for a, b in zip(p["tstop"], p["tmax"]))
    else:
        steps = 10.0 * len(sweep)
    return steps * sweep.trans_per_point


def task(sweep: Sweep) -> tuple:
    """(fn, arg, cost, key) of one deck for Pool.gather."""
    from .store import key
    return (run_sweep, sweep, cost(sweep), lambda: key(sweep.deck("results.txt")))


def merge(parts: list[dict[str, np.ndarray]]) -> dict[str, np.ndarray]:
    """The results of a sweep's pieces, in point order."""
    return {k: np.concatenate([p[k] for p in parts]) for k in parts[0]}


def run_all(sweeps: list[Sweep], chunks: int | None = None) -> list[dict[str, np.ndarray]]:
    """Run sweeps over one pool; each sweep is cut so the pool stays busy.

    Returns, per sweep, its measurements over all its points in order.
    """
    from .pool import Pool
    pool = Pool()
    out: list = [None] * len(sweeps)
    for i, s in enumerate(sweeps):
        def done(parts, i=i):
            out[i] = merge(parts)
        pool.gather([task(x) for x in pieces(s, chunks or pool.n)], done)
    pool.run()
    return out
