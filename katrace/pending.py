# ------------------------------------------------------------------------------
# pending.py  open items of signoff/pending and the tables left out
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, project

LEFT_OUT = "release1:left_out:"
MISS     = "release1:miss:"


@dataclass(frozen=True)
class Row:
    key:    str
    reason: str


def rows(path=None):
    """Every row of the list, each a key and its reason. A row without a reason is an error."""
    path = Path(path) if path else project("signoff") / "pending"
    if not path.is_file():
        raise KatraceError(f"no list of open items {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if len(words) < 2:
            raise KatraceError(f"{path}:{number}: row {words[0]} gives no reason")
        found.append(Row(words[0], words[1].strip()))
    return found


def left_out(corner, path=None):
    """{(cell, pin, timing_type, table): reason} of the constraint tables that the list leaves
    out at a corner, from rows release1:left_out:CELL/CORNER/PIN/TYPE/TABLE."""
    found = {}
    for row in rows(path):
        if not row.key.startswith(LEFT_OUT):
            continue
        parts = row.key[len(LEFT_OUT):].split("/")
        if len(parts) != 5 or not all(parts) or "*" in row.key:
            raise KatraceError(f"left-out row {row.key} does not name one table as CELL/CORNER/PIN/TYPE/TABLE")
        cell, at, pin, kind, table = parts
        if at == corner:
            found[(cell, pin, kind, table)] = row.reason
    return found


def left_out_key(cell, corner, pin, kind, table):
    return f"{LEFT_OUT}{cell}/{corner}/{pin}/{kind}/{table}"
