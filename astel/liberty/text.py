"""The Liberty error type, and the library header cut from the text (no full parse)."""
from __future__ import annotations

import re


class LibertyError(ValueError):
    """Malformed or incomplete Liberty: names file and what."""


def header(text: str, where: str = "liberty") -> str:
    """Library text before the first cell group."""
    m = re.search(r"\n\s*cell\s*\(", text)
    if not m:
        raise LibertyError(f"{where}: no cell group")
    return text[:m.start()]
