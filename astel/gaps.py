"""GAPS.md: the one list of what ASTEL does not yet do. Three kinds of rows:
`model.<library>.<corner>.<kind>.<cell>`, a model the gates left out of the
written Liberty; `scope.<item>`, an item of the specification not built yet;
`check.<name>`, a test case a check does not catch (the test stays in and
states what it measures). No accuracy gate is a row: a written model that
misses fails.
"""
from __future__ import annotations

import re
from pathlib import Path

GAPS = Path(__file__).resolve().parent.parent / "GAPS.md"
_ROW = re.compile(r"^\|\s*`?([\w.:-]+)`?\s*\|")
KINDS = ("model.", "scope.", "check.")


class GapsError(RuntimeError):
    """GAPS.md is missing or holds a row of no known kind."""


def listed(path: Path = GAPS) -> dict[str, str]:
    """Row id -> row text, from the table rows `| id | ... |`. A missing file is
    an error, never an empty list."""
    if not Path(path).is_file():
        raise GapsError(f"{path}: the gap list is missing")
    rows = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        m = _ROW.match(line)
        if not m or m.group(1) == "id" or set(m.group(1)) <= set("-:"):
            continue
        if not m.group(1).startswith(KINDS):
            raise GapsError(f"{path}:{n}: row {m.group(1)!r} is neither a model left out "
                            f"(model.), an item not built (scope.) nor a case not caught (check.)")
        rows[m.group(1)] = line
    return rows


def models(path: Path = GAPS) -> dict[str, str]:
    """The rows of models left out, id -> row."""
    return {k: v for k, v in listed(path).items() if k.startswith("model.")}


def left_out_problems(left_out: set[str], covered, rows: dict[str, str],
                      exact: bool) -> list[str]:
    """A run's models left out (row ids) against the gap list's model rows.

    covered(id) says whether the run judged that model (its library, corner,
    netlist kind and cell). Every model the run left out needs its row; with
    exact, every row the run covers must be a model it left out (a row for a
    model the run wrote is stale). A run that judges on fewer points than the
    main job (CI's fixed sample of harness points) may write a model the main
    job left out for a harness miss, so it checks the rows of the kit gate
    alone (`exact` False: the kit gate's rows, which need no harness point,
    must still be left out).
    """
    out = [f"{m}: left out by this run but not a row of GAPS.md" for m in sorted(left_out)
           if m not in rows]
    for r, text in sorted(rows.items()):
        if not r.startswith("model.") or not covered(r) or r in left_out:
            continue
        if exact or "left out by the kit gate" in text:
            out.append(f"{r}: a row of GAPS.md, but this run wrote the model (it passes: drop the row)")
    return out
