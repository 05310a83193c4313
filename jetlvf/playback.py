import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import catalogue, char, constraint, corners, extract, kitlib, pending, rows, tables
from .errors import JetlvfError
from .run import progress

PENDING = catalogue.ROOT / "signoff" / "pending"
BOUND_PCT = 5.0
FLOOR_PS = 2.0
TIME_UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
CELL_NAME = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([A-Za-z0-9_]+)"?[ \t]*\)', re.M)

# Fields of a point in the results file and the types they must have. The error, bound and
# verdict are worked out again from the two values when the file is judged.
POINT_FIELDS = {
    "cell": str, "table": str, "related_ns": float, "constrained_ns": (float, type(None)),
    "direct_ns": float, "table_ns": float, "error_ps": float, "error_pct": (float, type(None)),
    "bound_ps": float, "pass": bool,
}
PROBLEM_FIELDS = {"cell": str, "table": str, "reason": str}


class PlaybackError(JetlvfError):
    pass


class MissingTable(PlaybackError):
    pass


# BOUND
def bound_ps(direct_ns):
    return max(BOUND_PCT / 100 * abs(direct_ns) * 1e3, FLOOR_PS)


def compare(table_ns, direct_ns):
    """Error, error in % of the direct value, bound and verdict of one point."""
    error = abs(table_ns - direct_ns) * 1e3
    bound = bound_ps(direct_ns)
    percent = 100 * error / (abs(direct_ns) * 1e3) if direct_ns != 0 else None
    return {"error_ps": error, "error_pct": percent, "bound_ps": bound, "pass": error <= bound}


def worst(points):
    """The point nearest to failing, or furthest past its bound: the largest error over bound."""
    if not points:
        raise PlaybackError("no point to pick the worst from")
    return max(points, key=lambda point: point["error_ps"] / point["bound_ps"])


# WRITTEN LIBRARY
@dataclass
class Written:
    index_1: list                   # ns
    index_2: list | None            # ns; None for a one-axis table
    values: list                    # values[i][j] over index_1 x index_2, or one row over index_1, ns

    def interpolate(self, x, y):
        if self.index_2 is None:
            return constraint.linear(self.index_1, self.values[0], x)
        return tables.bilinear(self.index_1, self.index_2, self.values, x, y)


def open_library(path):
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"library {path} is missing")
    return kitlib.KitLib(path)


def time_scale(library):
    """Nanoseconds in one time unit of the library."""
    unit = library.header.attributes["time_unit"]
    match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", unit)
    if not match:
        raise PlaybackError(f"{library.path}: garbled time_unit {unit!r}")
    return int(match.group(1)) * TIME_UNITS_NS[match.group(2)]


def cell_names(library):
    return list(dict.fromkeys(CELL_NAME.findall(library.text)))


def described(name):
    return (catalogue.CELL_DIR / f"{name}.toml").is_file()


def written_table(library, scale, table):
    """The written table of a catalogue constraint, in ns; a missing or garbled one raises with its name."""
    arc = table.arc
    where = f"{table.cell} {table.name} in {library.path}"
    try:
        pin = library.pin(table.cell, arc["pin"])
    except kitlib.KitError as error:
        raise MissingTable(f"{where} is missing ({error})") from None
    found = []
    for timing in pin.get_groups("timing"):
        if kitlib.text_of(timing.get("related_pin")) != arc["related_pin"]:
            continue
        if kitlib.text_of(timing.get("timing_type")) != arc["timing_type"]:
            continue
        found += timing.get_groups(table.table)
    if not found:
        raise MissingTable(f"{where} is missing")
    if len(found) > 1:
        raise PlaybackError(f"{where} is written {len(found)} times")
    group = found[0]
    try:
        index_1 = [value * scale for value in kitlib.numbers_of(kitlib.single(group, "index_1", where),
                                                                 f"{where} index_1")]
        raw_2 = kitlib.single(group, "index_2", where, required=False)
        index_2 = None if raw_2 is None else [value * scale for value in kitlib.numbers_of(raw_2, f"{where} index_2")]
        rows = kitlib.single(group, "values", where)
        rows = rows if isinstance(rows, list) else [rows]
        values = [[value * scale for value in kitlib.numbers_of([row], f"{where} values")] for row in rows]
    except kitlib.KitError as error:
        raise PlaybackError(str(error)) from None

    if (index_2 is None) != table.one_axis:
        raise PlaybackError(f"{where}: written with {1 if index_2 is None else 2} axes, the catalogue "
                            f"gives {1 if table.one_axis else 2}")
    for axis, index in (("index_1", index_1), ("index_2", index_2)):
        if index is not None and (len(index) < 2 or any(b <= a for a, b in zip(index, index[1:]))):
            raise PlaybackError(f"{where}: {axis} {index} does not rise strictly over two points or more")
    if index_2 is None:
        if len(values) == len(index_1) and all(len(row) == 1 for row in values):
            values = [[row[0] for row in values]]
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise PlaybackError(f"{where}: values do not match the {len(index_1)} points of index_1")
    elif len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise PlaybackError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
    return Written(index_1, index_2, values)


def check_point(written, table, x, y):
    """A validation point must lie strictly inside the written grid and on none of its lines."""
    for axis, index, value in (("index_1", written.index_1, x), ("index_2", written.index_2, y)):
        if index is None:
            continue
        if not index[0] < value < index[-1]:
            raise PlaybackError(f"{table.cell} {table.name}: the validation point {value:.6g} ns lies outside "
                                f"the written {axis} {index}")
        if any(math.isclose(value, point, rel_tol=1e-9) for point in index):
            raise PlaybackError(f"{table.cell} {table.name}: the written {axis} holds the validation point "
                                f"{value:.6g} ns")


def table_points(written, table):
    """The validation points of a catalogue table, the cell of the last placed by the written table's
    values at the kit points of its edges."""
    def value(x, y):
        return written.interpolate(x, y)
    return constraint.validation_points(table, None if written.index_2 is None else value)


# DIRECT SEARCH
def direct_searches(entry, use, kit, netlist, jobs, wanted, records, at=None, starts=None):
    """{table name: [(x, y, (value ns, reference delay ns, runs) or None, reason, captures)]}, one search a
    validation point, or at the points that 'at' gives a table by name. 'captures' is None, or for a clock
    pulse the capture that binds and {capture: value ns}.

    Each search runs at FINE_STEP_NS with FINE_RELTOL over the whole transient, so that it does not share
    a table's step error. 'starts' gives a table by name a function of (x, y) that returns where its
    search starts, ns (the written table's value), with a half-width of twice the bound there; without
    it a search starts wide at zero. The search doubles its bracket outward until it holds the edge, so
    the start sets the cost and not the result."""
    path = netlist if isinstance(netlist, Path) else char.netlist_path(entry.name, netlist)
    run = char.CellRun(entry, use, kit, path, jobs)
    run.records = records
    name = f"{entry.name} at {use.name}"

    progress(f"{name}: calibration for the playback")
    run.calibrate()
    progress(f"{name}: timestep study and constraint start states for the playback")
    search = run.study_and_states([table for table in run.constraints if table.name in wanted])

    blocks, points = [], []
    for number, table in enumerate(run.constraints):
        if table.name not in wanted:
            continue
        items = []
        for x, y in (at or {}).get(table.name, constraint.validation_points(table)):
            key = constraint.point_key("v", table.name, x, y)
            label = f"{table.name} validation related {x} constrained {y}"
            centre, halfwidth = 0.0, None
            if starts and table.name in starts:
                centre = starts[table.name](x, y)
                halfwidth = 2 * bound_ps(centre) * 1e-3
            text = search.point_text(table, x, y, centre, key, label, halfwidth=halfwidth,
                                     step=constraint.FINE_STEP_NS, edge_step=constraint.FINE_STEP_NS)
            text = f"option reltol={constraint.FINE_RELTOL!r}\n{text}\noption reltol=1e-3"
            items.append((constraint.SearchPoint(key, table, x, y, "validation", step=constraint.FINE_STEP_NS),
                          text))
        blocks.append((f"playback{number}", items))
        points += [point for point, _ in items]
    progress(f"{name}: direct searches at the validation points")
    values = char.run_blocks(run.bench, blocks, jobs, records)

    found = {}
    for point in points:
        got, reason = constraint.read_search(point.key, values)
        captures = None
        if got is not None and point.constraint.others:
            try:
                captures = constraint.read_captures(point.constraint, point.key, values)
            except constraint.ConstraintError as error:
                got, reason = None, str(error)
        found.setdefault(point.constraint.name, []).append((point.slew, point.load, got, reason, captures))
    return found


# REFERENCE NETLISTS
def fresh_netlists(cells, use_name, jobs=None):
    """{cell: (path, equal to the committed netlist)} from a Magic extraction of the kit's layout.

    The reference searches run on the layout's own netlist and not on the committed one, so that a
    committed netlist that has drifted from the layout is caught. Each use extracts into its own
    folder, because the uses run side by side.
    """
    scratch = extract.SCRATCH / f"playback-{use_name}"
    try:
        results = extract.extract_all(list(cells), jobs, scratch)
    except JetlvfError as error:
        raise PlaybackError(f"the reference netlists could not be extracted: {error}") from None
    found = {}
    for result in results:
        path = scratch / result.cell / f"{result.cell}.spice"
        committed = char.NETLISTS / "extracted" / f"{result.cell}.spice"
        same = committed.is_file() and committed.read_text() == result.text
        found[result.cell] = (path, same)
    return found


# PLAYBACK
def play(lib_path, use_name, jobs=None, netlist="extracted", out=None, sample=None):
    """Run the playback of a written library and write its results file; return the file's path.

    With the rows of a sample, a table that no row selects at this use is listed as not sampled
    and is not expected in the library.
    """
    started = time.monotonic()
    lib_path = Path(lib_path)
    out = Path(out) if out else lib_path.parent / f"{use_name}.playback.json"
    out.unlink(missing_ok=True)
    use = corners.load(use_name)

    library = open_library(lib_path)
    scale = time_scale(library)
    kit = kitlib.for_use(use)
    cells = [name for name in cell_names(library) if described(name)]
    if not cells:
        raise PlaybackError(f"{lib_path}: no cell of the library is described by the catalogue")

    references = {}
    if netlist == "extracted":
        references = fresh_netlists(cells, use.name, jobs)
    chosen = None if sample is None else rows.selections(sample, use.name, empty=True)
    expected, points, problems, records, left_out, not_sampled = [], [], [], [], [], []
    listed = {key.split(":", 2)[2]: reason for _, key, reason in pending.read(PENDING)
              if key.startswith("left:arc:") and key.count(":") >= 2}
    for cell in cells:
        entry = catalogue.load(cell)
        written = {}
        for table in constraint.constraints_of(entry, kit):
            item = f"{cell}/{table.arc['pin']}/{table.arc['timing_type']}"
            if chosen is not None and (cell not in chosen or
                                       not chosen[cell].wants("constraint", item.split("/", 1)[1])):
                not_sampled.append({"cell": cell, "table": table.name})
                continue
            try:
                written_table(library, scale, table)
            except MissingTable as error:
                row = listed.get(item)
                if row is not None and use.name in row:
                    left_out.append({"cell": cell, "table": table.name, "row": f"left:arc:{item}  {row}"})
                    continue
                problems.append({"cell": cell, "table": table.name,
                                 "reason": f"{error}, and signoff/pending has no row left:arc:{item} that names "
                                           f"{use.name}"})
                expected.append({"cell": cell, "table": table.name})
                continue
            except PlaybackError:
                pass
            expected.append({"cell": cell, "table": table.name})
            try:
                written[table.name] = written_table(library, scale, table)
                for x, y in table_points(written[table.name], table):
                    check_point(written[table.name], table, x, y)
            except PlaybackError as error:
                written.pop(table.name, None)
                problems.append({"cell": cell, "table": table.name, "reason": str(error)})
        if not written:
            continue
        reference = references[cell][0] if cell in references else netlist
        tables_ = {table.name: table for table in constraint.constraints_of(entry, kit)}
        at = {name: table_points(shape, tables_[name]) for name, shape in written.items()}
        starts = {name: shape.interpolate for name, shape in written.items()}
        found = direct_searches(entry, use, kit, reference, jobs, set(written), records, at, starts)
        for table_name, shape in written.items():
            for x, y, got, reason, captures in found.get(table_name, []):
                if got is None:
                    problems.append({"cell": cell, "table": table_name,
                                     "reason": f"{cell} {table_name}: the direct search at related {x:.6g} ns"
                                               + ("" if y is None else f", constrained {y:.6g} ns")
                                               + f" failed: {reason}"})
                    continue
                direct, reference, runs = got
                interpolated = shape.interpolate(x, y)
                points.append({"cell": cell, "table": table_name, "related_ns": x, "constrained_ns": y,
                               "direct_ns": direct, "table_ns": interpolated, **compare(interpolated, direct),
                               "reference_ns": reference, "search_runs": runs,
                               **({} if captures is None else {"binds": captures[0], "captures_ns": captures[1]})})
            if table_name not in found:
                problems.append({"cell": cell, "table": table_name, "reason": "no direct search was run"})

    costs = [{"kind": kind, "blocks": blocks, "runs": runs, "simulated_ns": simulated, "cpu_s": cpu}
             for kind, (blocks, runs, simulated, cpu) in char.block_costs(records).items()]
    report = {"use": use.name, "library": str(lib_path), "netlist": netlist,
              "reference": {cell: {"path": str(path), "equals_committed": same}
                            for cell, (path, same) in references.items()},
              "bound_pct": BOUND_PCT,
              "floor_ps": FLOOR_PS, "tables": expected, "points": points, "problems": problems, "left_out": left_out,
              "not_sampled": not_sampled, "cost": costs, "seconds": round(time.monotonic() - started, 1)}
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(json.dumps(report, indent=1) + "\n")
    temporary.replace(out)
    return out


# JUDGE
def typed(record, fields, where):
    for name, kind in fields.items():
        if name not in record:
            raise PlaybackError(f"{where}: no field {name}")
        value = record[name]
        if kind is float or (isinstance(kind, tuple) and float in kind):
            if isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
        if not isinstance(value, kind) or (isinstance(value, float) and not math.isfinite(value)):
            raise PlaybackError(f"{where}: garbled field {name} ({record[name]!r})")


def judge(path, use_name):
    """(figures, failures) from a results file: the worst point of each table, and one message a failure.

    Anything that cannot be read is a failure, so an empty or garbled file never passes.
    """
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        return [], [f"{use_name}: no playback results at {path}"]
    except (OSError, UnicodeDecodeError) as error:
        return [], [f"{use_name}: the playback results {path} cannot be read ({error})"]
    except json.JSONDecodeError as error:
        return [], [f"{use_name}: the playback results {path} are garbled ({error})"]

    where = f"{use_name}: {path}"
    if not isinstance(report, dict):
        return [], [f"{where}: the playback results are no table of fields"]
    if report.get("use") != use_name:
        return [], [f"{where}: the results are of use {report.get('use')!r}, not {use_name}"]
    for name in ("tables", "points", "problems", "left_out"):
        if not isinstance(report.get(name), list):
            return [], [f"{where}: no list of {name}"]
    not_sampled = report.get("not_sampled", [])
    if not isinstance(not_sampled, list):
        return [], [f"{where}: garbled list of tables not sampled"]
    if not report["tables"] and not not_sampled:
        return [], [f"{where}: no constraint table was played back"]
    for number, record in enumerate(report["left_out"]):
        if not isinstance(record, dict) or not all(isinstance(record.get(name), str) for name in ("cell", "table", "row")):
            return [], [f"{where}: left-out entry {number} is garbled ({record!r})"]

    failures = []
    expected = []
    for number, record in enumerate(report["tables"]):
        if not isinstance(record, dict) or not isinstance(record.get("cell"), str) \
                or not isinstance(record.get("table"), str):
            failures.append(f"{where}: table entry {number} is garbled ({record!r})")
            continue
        expected.append((record["cell"], record["table"]))

    by_table = {}
    for number, point in enumerate(report["points"]):
        label = f"{where}: point {number}"
        if isinstance(point, dict) and isinstance(point.get("cell"), str) and isinstance(point.get("table"), str):
            label = f"{use_name}: {point['cell']} {point['table']}"
        try:
            if not isinstance(point, dict):
                raise PlaybackError(f"{label}: garbled point ({point!r})")
            typed(point, POINT_FIELDS, label)
        except PlaybackError as error:
            failures.append(str(error))
            continue
        if (point["cell"], point["table"]) not in expected:
            failures.append(f"{label}: the table is not one of the catalogue's")
            continue
        again = compare(point["table_ns"], point["direct_ns"])
        if again["pass"] != point["pass"] or not math.isclose(again["error_ps"], point["error_ps"], abs_tol=1e-6) \
                or not math.isclose(again["bound_ps"], point["bound_ps"], abs_tol=1e-6):
            failures.append(f"{label}: the recorded error, bound or verdict does not follow from its values")
            continue
        by_table.setdefault((point["cell"], point["table"]), []).append(dict(point, **again))

    troubled = set()
    for number, problem in enumerate(report["problems"]):
        try:
            if not isinstance(problem, dict):
                raise PlaybackError(f"{where}: problem {number} is garbled ({problem!r})")
            typed(problem, PROBLEM_FIELDS, f"{where}: problem {number}")
        except PlaybackError as error:
            failures.append(str(error))
            continue
        named = f"{problem['cell']} {problem['table']}"
        troubled.add((problem["cell"], problem["table"]))
        reason = problem["reason"]
        failures.append(f"{use_name}: {reason}" if reason.startswith(named) else f"{use_name}: {named}: {reason}")

    figures = []
    for cell, table in expected:
        points = by_table.get((cell, table))
        if not points:
            if (cell, table) not in troubled:
                failures.append(f"{use_name}: {cell} {table}: no playback result")
            continue
        figure = worst(points)
        figures.append(figure)
        if not figure["pass"]:
            failures.append(f"{use_name}: {cell} {table} misses the direct search by {figure['error_ps']:.2f} ps "
                            f"(bound {figure['bound_ps']:.2f} ps): table {figure['table_ns']:.5f} ns, "
                            f"direct {figure['direct_ns']:.5f} ns")
    return figures, failures


# REPORT
def figures_table(figures, use_name, path):
    lines = [f"constraint playback at {use_name} ({path}), worst point of each table, bound {BOUND_PCT:g} % "
             f"or {FLOOR_PS:g} ps",
             f"{'cell':<26} {'table':<48} {'related':>8} {'constr.':>8} {'table ns':>9} {'direct ns':>9} "
             f"{'error ps':>9} {'error %':>8} {'bound ps':>9}  verdict"]
    for row in figures:
        constrained = "-" if row["constrained_ns"] is None else f"{row['constrained_ns']:.4f}"
        percent = "-" if row["error_pct"] is None else f"{row['error_pct']:.2f}"
        lines.append(f"{row['cell']:<26} {row['table']:<48} {row['related_ns']:>8.4f} {constrained:>8} "
                     f"{row['table_ns']:>9.5f} {row['direct_ns']:>9.5f} {row['error_ps']:>9.3f} {percent:>8} "
                     f"{row['bound_ps']:>9.3f}  {'pass' if row['pass'] else 'MISS'}")
    return "\n".join(lines)


def cost_line(path):
    """ngspice CPU of the blocks that ran, by kind; a cached block costs nothing and has no record."""
    try:
        report = json.loads(Path(path).read_text())
        kinds = [f"{item['kind']} {item['blocks']} blocks, {item['runs']} runs, {item['cpu_s']:.1f} s"
                 for item in report["cost"]]
        return f"ngspice CPU: {'; '.join(kinds) or 'none, every block was cached'} ({report['seconds']} s wall)"
    except (OSError, ValueError, KeyError, TypeError):
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jetlvf playback",
                                     description="compare a library's constraint tables with direct searches "
                                                 "at the validation points")
    parser.add_argument("library")
    parser.add_argument("--use", required=True)
    parser.add_argument("--netlist", choices=["extracted", "plain"], default="extracted")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("-o", "--out", default=None, help="results file (default: USE.playback.json beside the library)")
    parser.add_argument("--rows", default=None, help="sample rows; tables that no row selects at the use are "
                                                     "not expected")
    args = parser.parse_args(argv)

    out = Path(args.out) if args.out else Path(args.library).parent / f"{args.use}.playback.json"
    try:
        sample = None if args.rows is None else rows.read(args.rows)
        play(args.library, args.use, args.jobs, args.netlist, out, sample)
    except JetlvfError as error:
        print(f"jetlvf playback: {args.use}: {error}", file=sys.stderr)
    figures, failures = judge(out, args.use)
    if figures:
        print(figures_table(figures, args.use, args.library))
    cost = cost_line(out)
    if cost:
        print(cost)
    try:
        for entry in json.loads(out.read_text()).get("left_out", []):
            print(f"left out of the library and listed: {entry['cell']} {entry['table']} ({entry['row']})")
        for cell, entry in json.loads(out.read_text()).get("reference", {}).items():
            if not entry["equals_committed"]:
                print(f"reference netlist of {cell} extracted afresh differs from netlists/extracted/{cell}.spice")
        for entry in json.loads(out.read_text()).get("not_sampled", []):
            print(f"not in the sample at {args.use}, played back by the release run: {entry['cell']} {entry['table']}")
    except (OSError, ValueError, AttributeError, KeyError, TypeError):
        pass
    for message in failures:
        print(f"jetlvf playback: {message}", file=sys.stderr)
    print(f"constraint playback at {args.use}: {'FAIL' if failures else 'pass'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
