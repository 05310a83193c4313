import argparse
import json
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


def left_out(reports):
    """{item: [use, ...]} of the arcs that the characterisation reports left out of their libraries,
    and the set of (item, use) that the reports' rows sampled."""
    found, sampled = {}, set()
    for path in reports:
        try:
            report = json.loads(Path(path).read_text())
            for cell in report["cells"]:
                for entry in cell["left_out"]:
                    uses = found.setdefault(entry["item"], [])
                    if report["use"] not in uses:
                        uses.append(report["use"])
                for kind in ("delay", "constraint"):
                    sampled |= {(f"{cell['cell']}/{arc}", report["use"]) for arc in cell["sampled"][kind]}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise PendingError(f"{path}: not a readable characterisation report ({error})") from None
    return found, sampled


def unlisted(rows, found, sampled=None, uses=()):
    """Faults between the left:arc rows and the arcs that the reports left out.

    A row stands while its arc is left out somewhere, or while a reported use did not sample it,
    because the release run judges that use.
    """
    faults = []
    listed = {key.split(":", 2)[2]: (number, reason) for number, key, reason in rows
              if key.startswith("left:arc:") and key.count(":") >= 2}
    for item, leaving in sorted(found.items()):
        if item not in listed:
            faults.append(f"{item} is left out at {', '.join(leaving)} and has no row left:arc:{item}")
            continue
        number, reason = listed[item]
        missing = [use for use in leaving if use not in reason]
        if missing:
            faults.append(f"line {number}: left:arc:{item} does not name {', '.join(missing)}, where it is left out")
    for item, (number, _) in sorted(listed.items()):
        if sampled is not None and any((item, use) not in sampled for use in uses):
            continue
        if item not in found:
            faults.append(f"line {number}: left:arc:{item} is written at every use reported, so the row must go")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetlvf.pending")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    parser.add_argument("--reports", nargs="*", default=[], help="characterisation reports whose left-out arcs "
                                                                   "must each stand in a left:arc row")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    path = args.path
    try:
        rows = read(path)
        found, sampled = left_out(args.reports) if args.reports else (None, None)
        uses = [json.loads(Path(path).read_text())["use"] for path in args.reports]
    except PendingError as error:
        print(f"jetlvf: {error}", file=sys.stderr)
        return 2
    print(f"{path}: {len(rows)} open rows")
    for _, key, reason in rows:
        print(f"  {key}  {reason}")
    bad = accuracy_rows(rows)
    for number, key, _ in bad:
        print(f"{path}:{number}: {key} is an accuracy gate, which cannot stand on the pending list", file=sys.stderr)
    faults = [] if found is None else unlisted(rows, found, sampled, uses)
    for fault in faults:
        print(f"{path}: {fault}", file=sys.stderr)
    return 1 if bad or faults else 0


if __name__ == "__main__":
    sys.exit(main())
