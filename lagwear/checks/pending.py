"""Pending list check"""

import re
import sys
from pathlib import Path

# Accuracy gates fail CI when missed and may never be listed as pending
ACCURACY_PATTERNS = (
    re.compile(r"^[^:]+:reference(:|$)"),
    re.compile(r"^[^:]+:arcs(:|$)"),
    re.compile(r"^[^:]+:goals:kit_median"),
    re.compile(r"^lagwear-check:(unseen|timed_paths|playback)"),
)
_KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[^\s]+)+$")


class PendingError(ValueError):
    pass


def read_rows(path):
    """Return (key, reason) rows; a row without a reason or with a garbled key is an error."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot be read ({error})") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not _KEY.match(key):
            raise PendingError(f"{path}:{number}: garbled key {key!r}")
        if not reason.strip():
            raise PendingError(f"{path}:{number}: {key} has no reason")
        rows.append((key, reason.strip()))
    return rows


def reasons(path, prefix):
    """Reasons of the rows whose key starts with prefix, by key; a missing or garbled list raises."""
    return {key: reason for key, reason in read_rows(path) if key.startswith(prefix)}


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows
            if any(pattern.search(key) for pattern in ACCURACY_PATTERNS)]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    path = Path(arguments[0] if arguments else "signoff/pending")
    try:
        rows = read_rows(path)
    except PendingError as error:
        print(f"pending: {error}")
        return 1
    print(f"pending: {len(rows)} rows in {path}")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    listed = accuracy_rows(rows)
    for key, _ in listed:
        print(f"pending: FAIL, accuracy gate {key} may not stand on the list")
    return 1 if listed else 0


if __name__ == "__main__":
    sys.exit(main())
