"""Run hand-style decks in ngspice batch mode and read what they print.

A deck prints `.meas` results (`name = value ...`) and `print` lines
(`v(q) = value`); both are read into one dict per deck. A result a deck
needs but did not print is an error naming the deck's title (cell, arc,
point); a result it may miss (a pass/fail probe) is listed in `optional`.
"""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ... import models, spice

DECKS = Path(__file__).parent / "decks"
TIMEOUT_S = 1800       # a hung ngspice, not a slow one: the deck is named
# a value ends at a space or the line's end ("dref = 1.2x-10" is no value)
_LINE = re.compile(r"^\s*([\w()#.\[\]@:]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


class HarnessError(RuntimeError):
    """A direct run that gave no value: names cell, arc and point."""


def deck_text(template: str, **values) -> str:
    """Fill a harness template ($name fields); a field left unfilled is a bug."""
    return Template((DECKS / template).read_text()).substitute(
        {k: (f"{v:.9g}" if isinstance(v, float) else str(v)) for k, v in values.items()})


@dataclass
class Deck:
    title: str                       # cell, arc and point, for messages
    text: str
    need: tuple[str, ...]            # results that must be printed
    optional: tuple[str, ...] = ()   # results that may be missing (probes)
    info: dict = field(default_factory=dict)   # carried through for the caller
    cost: float = 1.0                # relative run time, for the pool's longest-first order


def parse(out: str) -> dict[str, float]:
    vals = {}
    for m in _LINE.finditer(out):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def run_one(deck: Deck) -> tuple[dict[str, float], spice.RunStats]:
    d = Path(tempfile.mkdtemp(prefix="direct_", dir=spice.workroot()))
    (d / "deck.sp").write_text(deck.text)
    # one thread per ngspice (its default is two, which oversubscribes the
    # pool), and the included model set's options (ngbehavior=hsa for the
    # ngspice set), which must be set before the deck is read
    (d / ".spiceinit").write_text(models.spiceinit_of_deck(deck.text))
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise HarnessError(f"{deck.title}: ngspice gave no result in {TIMEOUT_S} s; "
                           f"deck kept in {d}") from None
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    st = spice.RunStats(1, 1, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime))
    (d / "ngspice.out").write_text(p.stdout + p.stderr)
    vals = parse(p.stdout)
    missing = [n for n in deck.need if n.lower() not in vals]
    if p.returncode != 0 or missing:
        why = f"exit {p.returncode}" if p.returncode else f"no {missing[0]}"
        raise HarnessError(f"{deck.title}: {why}; see {d}/ngspice.out")
    if not os.environ.get("ASTEL_KEEP_RUNS"):
        shutil.rmtree(d, ignore_errors=True)
    return vals, st


def submit(pool, decks: list[Deck], then) -> None:
    """Every deck into the run's pool; then(list of results in deck order)."""
    from ...store import key
    pool.gather([(run_one, d, d.cost, lambda d=d: key(d.text)) for d in decks], then)


def run(decks: list[Deck]) -> list[dict[str, float]]:
    """Every deck in its own ngspice process and folder, over a pool of at most
    `nproc` workers; results in deck order."""
    from ...pool import sync
    return sync(submit, decks)
