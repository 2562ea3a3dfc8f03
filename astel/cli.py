"""astel command line.

  python -m astel characterize [--libs L ...] [--corners C ...] [--netlists K ...] [--cells C ...]
                               [--out DIR] [--samples DIR] [--reports DIR] [--fresh] [--models SET]

Characterises the cells, checks every candidate library with the
independent harness and the kit's tables, and writes the cells the gates
keep (astel/job.py); --samples copies the written libraries there, --reports
writes reports/characterization.md with report_power beside the kit's. It
runs every deck through one pool, keeps finished results under
OUT/results keyed by each deck's content (a re-run or an interrupted run
redoes nothing already done; --fresh starts over), prints one line per
finished cell, corner and netlist, and stops within seconds on Ctrl-C or
SIGTERM, leaving finished results and earlier Liberty files intact.
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

from .kit import Kit, MissingCell, NoKit
from .pool import Interrupted

# Defaults: the specification's corners and both netlists. Libraries and cells
# are what ASTEL builds today (hd; flow.MAIN_CELLS); hdll waits for CDL
# conversion.
DEFAULT_LIBS = ("hd",)


def _store(out: Path, fresh: bool):
    from .store import Store
    root = Path(out) / "results"
    if fresh and root.exists():
        shutil.rmtree(root)
    return Store(root)


def _verdict(res) -> int:
    """The gates on what was written: one line per figure; a written model that
    misses is one line naming gate, class, corner and netlist, and exit 1."""
    missed = [f for f in res.figures if not f.met]
    for f in res.figures:
        print(f"{'met ' if f.met else 'MISS'} {f.id}: {f.measured} (bound {f.bound})")
    for f in missed:
        print(f"astel: gate missed on a written library: {f.id}: {f.measured} (bound {f.bound})",
              file=sys.stderr)
    return 1 if missed else 0


def copy_written(res, samples: Path) -> None:
    """Each written library into `samples`; a sample of a library whose every
    cell was left out is removed, so no sample holds a model that missed."""
    samples.mkdir(parents=True, exist_ok=True)
    for (corner, kind), k in res.groups.items():
        if k.built.liberty is not None:
            shutil.copyfile(k.built.liberty, samples / k.built.liberty.name)
        else:
            (samples / f"{k.name}.lib").unlink(missing_ok=True)


def _characterize(a) -> int:
    from . import job
    from .report import characterization_report
    res = job.run(Path(a.out), libs=tuple(a.libs), corners=tuple(a.corners), cells=tuple(a.cells),
                  kinds=tuple(a.netlists) if a.netlists else None, store=_store(a.out, a.fresh),
                  model_set=a.models, power=bool(a.reports))
    for k in res.groups.values():
        if k.sta_lines:
            print(f"OpenSTA warnings on {k.built.liberty}: {k.sta_lines[0]}", file=sys.stderr)
        print(k.built.liberty if k.built.liberty is not None else
              f"(nothing written at {k.cond.name} {k.built.kind}: every cell left out)")
    if a.samples:
        copy_written(res, Path(a.samples))
    if a.reports:
        print(f"report: {characterization_report(res, Path(a.reports))}")
    return _verdict(res)


def main(argv=None) -> int:
    from .corner import DEFAULTS, parse
    from .flow import KINDS, MAIN_CELLS
    from .models import SETS as MODEL_SETS
    p = argparse.ArgumentParser(prog="astel")
    sub = p.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("characterize", help="characterise, check and write Liberty for "
                                            "libraries x corners x netlists")
    c.add_argument("--libs", nargs="+", default=list(DEFAULT_LIBS))
    c.add_argument("--corners", nargs="+", default=list(DEFAULTS))
    c.add_argument("--netlists", nargs="+", default=None, choices=KINDS,
                   help="default: both, the schematic only at an extrapolated corner")
    c.add_argument("--cells", nargs="+", default=list(MAIN_CELLS))
    c.add_argument("--out", default="build/characterize")
    c.add_argument("--samples", default=None, help="copy each written library here")
    c.add_argument("--reports", default=None, help="write characterization.md and its plots here")
    c.add_argument("--fresh", action="store_true", help="forget stored results first")
    c.add_argument("--models", choices=MODEL_SETS, default=None,
                   help="the kit's model set (default: astel/spec.toml [project] model_set)")
    c.set_defaults(fn=_characterize)
    a = p.parse_args(argv)
    try:
        for corner in a.corners:          # a malformed corner stops here, before any run
            parse(corner)
        return a.fn(a)
    except Interrupted as e:
        print(f"astel: {e}", file=sys.stderr)
        return 130
    except (NoKit, MissingCell, ValueError) as e:
        print(f"astel: {e}", file=sys.stderr)
        return 2
    except Exception as e:  # one line naming what failed; the trace is for developers
        if "ASTEL_DEBUG" in __import__("os").environ:
            raise
        print(f"astel: {type(e).__name__}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
