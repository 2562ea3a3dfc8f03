"""astel command line.

  python -m astel spine [--out DIR] [--samples DIR] [--reports DIR]
  python -m astel characterize --lib hd --corner tt_025C_1v80 --cells inv_1 ... [--netlist schematic]
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

from .kit import Kit, MissingCell, NoKit


def _spine(a) -> int:
    from . import gaps, spine
    from .report import spine_report
    res = spine.run(Path(a.out))
    for kind, k in res.kinds.items():
        if k.sta_lines:
            print(f"OpenSTA warnings on {k.built.liberty}: {k.sta_lines[0]}", file=sys.stderr)
        if a.samples:
            Path(a.samples).mkdir(parents=True, exist_ok=True)
            shutil.copyfile(k.built.liberty, Path(a.samples) / k.built.liberty.name)
    rep = spine_report(res, Path(a.reports))
    print(f"report: {rep}")
    for f in res.figures:
        v = gaps.verdict(f.id, f.met, f.measured)
        print(f"{'met ' if f.met else 'MISS'} {f.id}: {f.measured} (bound {f.bound})"
              + (f"  <- {v}" if v else ""))
    return 0


def _characterize(a) -> int:
    from .flow import build
    kit = Kit()
    lib = kit.library(a.lib)
    b = build(kit, lib, a.corner, a.cells, a.netlist, Path(a.out))
    print(b.liberty)
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="astel")
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("spine", help="hd tt: four cells, both netlists, every check")
    s.add_argument("--out", default="build/spine")
    s.add_argument("--samples", default="samples")
    s.add_argument("--reports", default="reports")
    s.set_defaults(fn=_spine)
    c = sub.add_parser("characterize", help="write a Liberty for some cells")
    c.add_argument("--lib", default="hd")
    c.add_argument("--corner", default="tt_025C_1v80")
    c.add_argument("--cells", nargs="+", required=True)
    c.add_argument("--netlist", default="schematic", choices=("schematic", "extracted"))
    c.add_argument("--out", default="build")
    c.set_defaults(fn=_characterize)
    a = p.parse_args(argv)
    try:
        return a.fn(a)
    except (NoKit, MissingCell) as e:
        print(f"astel: {e}", file=sys.stderr)
        return 2
    except Exception as e:  # one line naming what failed; the trace is for developers
        if "ASTEL_DEBUG" in __import__("os").environ:
            raise
        print(f"astel: {type(e).__name__}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
