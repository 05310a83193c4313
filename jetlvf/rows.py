import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import catalogue, corners, kitlib, pending
from .errors import JetlvfError

CI_ROWS = catalogue.ROOT / "ci.rows"
KINDS = {"delay": ("nominal",), "constraint": ("nominal",), "power": ("nominal",), "sigma": ("mc", "sensitivity")}
COLUMNS = ("cell", "use", "kind", "arc", "method")
FIELD = re.compile(r"[A-Za-z0-9_*/.-]+")


class RowsError(JetlvfError):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    use: str
    kind: str                       # delay, constraint, power or sigma
    arc: str                        # PIN/timing_type of the timing group, or * for every arc of the kind
    method: str
    line: int = field(default=0, compare=False)

    @property
    def item(self):
        return f"{self.cell}/{self.arc}"

    def __str__(self):
        return f"{self.cell} {self.use} {self.kind} {self.arc} {self.method}"


@dataclass
class Selection:
    """What one cell gets at one use: delay and constraint timing groups by PIN/timing_type, and power."""
    delay: set = field(default_factory=set)
    constraint: set = field(default_factory=set)
    power: bool = False

    @classmethod
    def every(cls, entry):
        return cls(set(delay_arcs(entry)), set(constraint_arcs(entry)), True)

    def wants(self, kind, arc):
        return arc in getattr(self, kind)


def delay_arcs(entry):
    return list(dict.fromkeys(f"{arc['pin']}/{arc['timing_type']}" for arc in entry.arcs))


def constraint_arcs(entry):
    return list(dict.fromkeys(f"{arc['pin']}/{arc['timing_type']}" for arc in entry.constraints))


# READING
def read(path, corners_file=None):
    """Rows of a sample file, in order; every bad line is named and nothing is returned."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RowsError(f"{path}: {error.strerror}") from None
    uses = corners.names(corners_file)
    entries, rows, faults, seen = {}, [], [], {}
    for number, raw in enumerate(lines, start=1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{number}"
        fields = text.split()
        if len(fields) != len(COLUMNS) or not all(FIELD.fullmatch(value) for value in fields):
            faults.append(f"{where}: garbled row {raw.strip()!r}; a row is {' '.join(COLUMNS)}")
            continue
        cell, use, kind, arc, method = fields
        if cell not in entries:
            entries[cell] = cell_entry(cell)
        entry = entries[cell]
        if isinstance(entry, str):
            faults.append(f"{where}: {entry}")
            continue
        if use not in uses:
            faults.append(f"{where}: unknown use {use}; the uses are {', '.join(uses)}")
            continue
        if kind not in KINDS:
            faults.append(f"{where}: unknown table kind {kind}; the kinds are {', '.join(KINDS)}")
            continue
        if method not in KINDS[kind]:
            faults.append(f"{where}: {kind} tables have no method {method}; "
                          f"{' or '.join(KINDS[kind])}")
            continue
        if kind == "sigma":
            faults.append(f"{where}: sigma tables are not built yet (plan:lvf:monte-carlo and "
                          f"plan:lvf:sensitivity in signoff/pending)")
            continue
        known = {"delay": delay_arcs, "constraint": constraint_arcs}.get(kind, lambda entry: [])(entry)
        if kind == "power" and arc != "*":
            faults.append(f"{where}: a power row covers the whole cell, so its arc is *, not {arc}")
            continue
        if kind != "power" and arc != "*" and arc not in known:
            faults.append(f"{where}: {cell} has no {kind} arc {arc}; it has {', '.join(known) or 'none'}")
            continue
        row = Row(cell, use, kind, arc, method, number)
        if row in seen:
            faults.append(f"{where}: the row is listed twice (first on line {seen[row]})")
            continue
        seen[row] = number
        rows.append(row)
    if faults:
        raise RowsError("\n".join(faults))
    if not rows:
        raise RowsError(f"{path}: no rows")
    return rows


def cell_entry(cell):
    """The catalogue entry of a cell, or the reason there is none."""
    if not catalogue.CELL_NAME.match(cell) or not cell.startswith(catalogue.LIBRARY + "__") \
            or not catalogue.kit_cell_exists(cell):
        return f"unknown cell {cell}; {catalogue.LIBRARY} has no such cell"
    try:
        return catalogue.load(cell)
    except catalogue.CatalogueError as error:
        return str(error)


def selections(rows, use, empty=False):
    """{cell: Selection} of the rows at one use, in the order the cells first appear.

    No row at the use is an error unless 'empty' allows it.
    """
    chosen = {}
    for row in rows:
        if row.use != use:
            continue
        entry = catalogue.load(row.cell)
        selection = chosen.setdefault(row.cell, Selection())
        if row.kind == "power":
            selection.power = True
            continue
        every = {"delay": delay_arcs, "constraint": constraint_arcs}[row.kind](entry)
        getattr(selection, row.kind).update(every if row.arc == "*" else [row.arc])
    if not chosen and not empty:
        raise RowsError(f"no row is at use {use}")
    return chosen


def cells_of(rows):
    return list(dict.fromkeys(row.cell for row in rows))


# WRITTEN TABLES
def timing_groups(library, cell, pin, timing_type):
    try:
        found = library.pin(cell, pin)
    except kitlib.KitError:
        return []
    return [timing for timing in found.get_groups("timing")
            if kitlib.text_of(timing.get("timing_type")) == timing_type]


def unwritten(row, library):
    """Why a row's tables are not in a library, or None when they are."""
    entry = catalogue.load(row.cell)
    try:
        library.cell(row.cell)
    except kitlib.KitError:
        return f"{row.cell} is not in {library.path}"
    if row.kind == "power":
        cell = library.cell(row.cell)
        if cell.get("cell_leakage_power") is None or not cell.get_groups("leakage_power"):
            return "no cell_leakage_power or leakage_power groups"
        bare = [pin for pin in entry.inputs if not library.pin(row.cell, pin).get_groups("internal_power")]
        return f"no internal_power on {', '.join(bare)}" if bare else None
    every = {"delay": delay_arcs, "constraint": constraint_arcs}[row.kind](entry)
    missing = []
    for arc in every if row.arc == "*" else [row.arc]:
        pin, timing_type = arc.split("/")
        groups = timing_groups(library, row.cell, pin, timing_type)
        if not any(group.groups for group in groups):
            missing.append(arc)
    return missing or None


def check_written(rows, libraries, listed=None):
    """Faults of rows whose tables a library lacks; 'libraries' maps a use to its written file.

    With 'listed', the left:arc rows of a pending list as {item: reason}, an arc that is left out and
    listed with its use is no fault.
    """
    faults = []
    opened = {}
    for row in rows:
        path = libraries.get(row.use)
        if path is None or not Path(path).is_file():
            faults.append(f"line {row.line}: {row}: the library of {row.use} is missing ({path})")
            continue
        if row.use not in opened:
            try:
                opened[row.use] = kitlib.KitLib(Path(path))
            except kitlib.KitError as error:
                faults.append(f"line {row.line}: {row}: {error}")
                continue
        missing = unwritten(row, opened[row.use])
        if missing and listed is not None and row.kind != "power":
            missing = [arc for arc in missing if row.use not in listed.get(f"{row.cell}/{arc}", "")]
        if missing:
            faults.append(f"line {row.line}: {row}: not written ({describe(missing, row)})")
    return faults


def describe(missing, row):
    return missing if isinstance(missing, str) else f"no tables of {', '.join(missing)}"


def check_config(rows, config):
    """Faults between a sign-off configuration's cells and the cells of the rows."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        return [f"{config}: {error.strerror}"]
    except tomllib.TOMLDecodeError as error:
        return [f"{config}: {error}"]
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list):
        return [f"{config}: [library] gives no list of cells"]
    sampled = cells_of(rows)
    faults = [f"{config} judges {cell}, which no row samples" for cell in cells if cell not in sampled]
    faults += [f"{config} does not judge {cell}, which the rows sample" for cell in sampled if cell not in cells]
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetlvf.rows",
                                     description="check that the rows of a sample are written and judged")
    parser.add_argument("rows")
    parser.add_argument("--libs", default=None, help="folder of the written USE.lib files, each of which must "
                                                     "hold every table of its use's rows")
    parser.add_argument("--config", default=None, help="sign-off configuration that must judge exactly the "
                                                       "rows' cells")
    parser.add_argument("--listed", default=None, help="pending list whose left:arc rows excuse an arc that is "
                                                       "left out at the use they name")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rows = read(args.rows)
    except JetlvfError as error:
        print(f"jetlvf: {error}", file=sys.stderr)
        return 2
    uses = list(dict.fromkeys(row.use for row in rows))
    faults = []
    listed = None
    if args.listed:
        try:
            listed = {key.split(":", 2)[2]: reason for _, key, reason in pending.read(args.listed)
                      if key.startswith("left:arc:") and key.count(":") >= 2}
        except JetlvfError as error:
            print(f"jetlvf: {error}", file=sys.stderr)
            return 2
    if args.libs:
        faults += check_written(rows, {use: Path(args.libs) / f"{use}.lib" for use in uses}, listed)
    if args.config:
        faults += check_config(rows, args.config)
    print(f"{args.rows}: {len(rows)} rows over {', '.join(uses)}"
          + (f", every table written in {args.libs}" if args.libs and not faults else "")
          + (f", cells judged by {args.config}" if args.config and not faults else ""))
    for fault in faults:
        print(f"{args.rows}: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
