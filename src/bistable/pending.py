"""The list of open items, signoff/pending, and the accuracy gates that may never stand on it."""

import re
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_./*-]+)+$")

# An accuracy gate fails CI when missed, so a row that parks one is itself an error.
GATE_WORDS = ("median", "unseen", "timed path", "timed_path", "opensta", "between points", "off-grid",
              "offgrid", "goals:kit_median", "reference:reference", ":reference:sky130")


class PendingError(ValueError):
    pass


def read(path="signoff/pending"):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key and a reason, found {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def gate_rows(rows):
    """Rows whose key or reason names an accuracy gate."""
    return [(key, reason) for key, reason in rows
            if any(word in f"{key} {reason}".lower() for word in GATE_WORDS)]
