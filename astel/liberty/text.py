"""Cut groups out of Liberty text by brace matching (fast; no full parse)."""
from __future__ import annotations

import re


class LibertyError(ValueError):
    """Malformed or incomplete Liberty: names file and what."""


def group_end(text: str, open_brace: int) -> int:
    """Index just past the brace that closes the one at `open_brace`."""
    depth, i, n = 0, open_brace, len(text)
    in_str = False
    while i < n:
        c = text[i]
        if c == '"' and text[i - 1] != "\\":
            in_str = not in_str
        elif not in_str:
            if c == "{":
                depth += 1
            elif c == "}":
                depth -= 1
                if depth == 0:
                    return i + 1
        i += 1
    raise LibertyError("unbalanced braces")


def cell_block(text: str, cell: str, where: str = "liberty") -> str:
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise LibertyError(f"{where}: cell {cell} not found")
    return text[m.start():group_end(text, m.end() - 1)]


def header(text: str, where: str = "liberty") -> str:
    """Library text before the first cell group."""
    m = re.search(r"\n\s*cell\s*\(", text)
    if not m:
        raise LibertyError(f"{where}: no cell group")
    return text[:m.start()]
