"""Constraint tables of our libraries beside the kit's own, at the kit's index points.

Run from the project's root: python3 bench/kit_constraints.py --lib lib --uses typ,cold-40 [--json out.json] [--rst out.rst]
"""
import argparse
import json
import statistics
import sys
from pathlib import Path

from jetlvf import catalogue, constraint, corners, kitlib, playback
from jetlvf.errors import JetlvfError

USES = "typ,cold-40"
FLOOR_PS = 1.0          # a kit value smaller than this has no % figure
FLAG_PS = 100.0         # a median distance past this is marked in the table
COLUMNS = ("use", "cell", "table", "points", "median ps", "worst ps (at related, constrained ns)",
           "median %", "worst %")


class CompareError(JetlvfError):
    pass


# POINTS
def distances(ours, kit):
    """Ours minus the kit's at every kit index point, where ours is interpolated and the kit's is its own value."""
    if kit.index_2 is None:
        at = [(x, None, kit.values[0][i]) for i, x in enumerate(kit.index_1)]
    else:
        at = [(x, y, kit.values[i][j]) for i, x in enumerate(kit.index_1) for j, y in enumerate(kit.index_2)]
    points = []
    for x, y, kit_ns in at:
        ours_ns = ours.interpolate(x, y)
        distance = (ours_ns - kit_ns) * 1e3
        percent = 100 * distance / (abs(kit_ns) * 1e3) if abs(kit_ns) * 1e3 >= FLOOR_PS else None
        points.append({"related_ns": x, "constrained_ns": y, "ours_ns": ours_ns, "kit_ns": kit_ns,
                       "distance_ps": distance, "distance_pct": percent})
    return points


def summary(points):
    """Median and worst distance of a table, in ps and in %; the worst is the largest in size, given with its sign."""
    worst = max(points, key=lambda point: abs(point["distance_ps"]))
    percents = [point["distance_pct"] for point in points if point["distance_pct"] is not None]
    return {"points": len(points),
            "median_ps": statistics.median(abs(point["distance_ps"]) for point in points),
            "worst_ps": worst["distance_ps"],
            "worst_related_ns": worst["related_ns"], "worst_constrained_ns": worst["constrained_ns"],
            "median_pct": statistics.median(abs(value) for value in percents) if percents else None,
            "worst_pct": max(percents, key=abs) if percents else None,
            "pct_left_out": len(points) - len(percents)}


# LIBRARIES
def compare_use(lib_dir, use_name):
    """One row a constraint table of every described cell of our library at the use."""
    path = Path(lib_dir) / f"{use_name}.lib"
    library = playback.open_library(path)
    scale = playback.time_scale(library)
    use = corners.load(use_name)
    kit = kitlib.for_use(use)
    kit_scale = playback.time_scale(kit)
    cells = [name for name in playback.cell_names(library) if playback.described(name)]
    if not cells:
        raise CompareError(f"{path}: no cell of the library is described by the catalogue")

    rows = []
    for cell in cells:
        # Parse the cell first, because written_table takes a cell that does not parse for a missing table.
        library.cell(cell)

        # a table the kit lacks already stops constraints_of, which names the arc
        for table in constraint.constraints_of(catalogue.load(cell), kit):
            row = {"use": use_name, "cell": cell, "table": table.name, "pin": table.arc["pin"],
                   "related_pin": table.arc["related_pin"], "timing_type": table.arc["timing_type"],
                   "kind": table.table}
            reference = playback.written_table(kit, kit_scale, table)
            try:
                ours = playback.written_table(library, scale, table)
            except playback.MissingTable:
                rows.append(dict(row, written=False))
                continue
            figures = summary(distances(ours, reference))
            rows.append(dict(row, written=True, **figures, flagged=figures["median_ps"] > FLAG_PS))
    return rows


# OUTPUT
def number(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def cells_of(row):
    if not row["written"]:
        return [row["use"], row["cell"], row["table"], "not written", "", "", "", ""]
    median = number(row["median_ps"])
    if row["flagged"]:
        median = f"**{median}**"
    at = f"{row['worst_related_ns']:g}"
    if row["worst_constrained_ns"] is not None:
        at += f", {row['worst_constrained_ns']:g}"
    median_pct = number(row["median_pct"])
    if row["pct_left_out"]:
        median_pct += f" ({row['pct_left_out']} under {FLOOR_PS:g} ps)"
    return [row["use"], row["cell"], row["table"], str(row["points"]), median,
            f"{number(row['worst_ps'])} ({at})", median_pct.strip(), number(row["worst_pct"])]


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [list(COLUMNS)] + [cells_of(row) for row in rows]:
        for position, text in enumerate(cells):
            lines.append(f"   {'*' if position == 0 else ' '} - {text}".rstrip())
    written = sum(1 for row in rows if row["written"])
    flagged = sum(1 for row in rows if row.get("flagged"))
    lines += ["", f"Distances are ours minus the kit's. Percentages leave out kit values under {FLOOR_PS:g} ps. "
                  f"{flagged} of the {written} tables written have a median over {FLAG_PS:g} ps, shown in bold."]
    return "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        temporary.replace(path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise CompareError(f"{path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib", default="lib", help="folder of our libraries, USE.lib (default: %(default)s)")
    parser.add_argument("--uses", default=USES, help="uses, comma separated (default: %(default)s)")
    parser.add_argument("--json", default=None, help="figures as JSON")
    parser.add_argument("--rst", default=None, help="list-table file (default: standard output)")
    args = parser.parse_args(argv)

    uses = [name.strip() for name in args.uses.split(",") if name.strip()]
    try:
        if not uses:
            raise CompareError("no use given")
        rows = [row for use_name in uses for row in compare_use(args.lib, use_name)]
        text = rst_table(rows)
        if args.json:
            record = {"floor_ps": FLOOR_PS, "flag_ps": FLAG_PS, "library": str(args.lib), "uses": uses,
                      "tables": rows}
            write(args.json, json.dumps(record, indent=1) + "\n")
        if args.rst:
            write(args.rst, text)
    except JetlvfError as error:
        print(f"kit_constraints: {error}", file=sys.stderr)
        return 1
    if not args.rst:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
