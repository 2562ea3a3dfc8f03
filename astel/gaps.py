"""GAPS.md: the one list of figures not yet met, a row each.

A figure that misses its bound passes its check only if its row is listed;
a figure that is met fails its check while its row is still there.
"""
from __future__ import annotations

import re
from pathlib import Path

GAPS = Path(__file__).resolve().parent.parent / "GAPS.md"


def listed(path: Path = GAPS) -> dict[str, str]:
    """Figure id -> row text, from the table rows `| id | ... |`."""
    if not path.exists():
        return {}
    rows = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\|\s*`?([\w.:-]+)`?\s*\|", line)
        if m and m.group(1) not in ("id",) and not set(m.group(1)) <= set("-:"):
            rows[m.group(1)] = line
    return rows


def verdict(figure: str, met: bool, measured: str, path: Path = GAPS) -> str | None:
    """None when the figure and the gap list agree, else why they do not."""
    rows = listed(path)
    if not met and figure not in rows:
        return f"{figure} misses its bound (measured {measured}) and has no row in GAPS.md"
    if met and figure in rows:
        return f"{figure} is met (measured {measured}) but still has a row in GAPS.md"
    return None
