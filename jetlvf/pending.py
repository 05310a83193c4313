import re
import sys
from pathlib import Path

from .errors import JetlvfError

# Checks that judge accuracy: sign-off's kit median and arc playback, and the project's own gates.
ACCURACY = {"reference", "arcs", "paths", "playback", "compare"}
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./\[\]-]+)+$")


class PendingError(JetlvfError):
    pass


def read(path):
    """Rows of a pending list as (line number, key, reason)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PendingError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key NAME:CHECK[:ITEM] and a reason, not {line.strip()!r}")
        rows.append((number, parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows):
    """Rows that would excuse a built accuracy gate; parts of the architecture not built yet ('plan:') are no excuse."""
    found = []
    for number, key, reason in rows:
        fields = key.split(":")
        if fields[0] == "plan" or reason.startswith("tool:"):
            continue
        if ACCURACY & set(fields[1:]):
            found.append((number, key, reason))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except PendingError as error:
        print(f"jetlvf: {error}", file=sys.stderr)
        return 2
    print(f"{path}: {len(rows)} open rows")
    for _, key, reason in rows:
        print(f"  {key}  {reason}")
    bad = accuracy_rows(rows)
    for number, key, _ in bad:
        print(f"{path}:{number}: {key} is an accuracy gate, which cannot stand on the pending list", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
