"""The constraint step and noise study of characterisation reports, one row a table and use.

Run from the project's root: python3 bench/step_study.py build/lib/typ.report.json [more reports] [--rst out.rst]
"""
import argparse
import json
import sys
from pathlib import Path


class StudyError(Exception):
    pass


def rows_of(path):
    """One row a studied table: study points, the worst error and spread at 10 ps, and the step chosen."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: cannot be read ({error})") from None
    rows = []
    for cell in report.get("cells", []):
        tables = {table["table"]: table for table in cell.get("constraints", [])}
        study = cell.get("constraint_study", [])
        noise = {(row["table"], row["related"], row["constrained"], row["edge_step_ps"]): row
                 for row in cell.get("noise_study", [])}
        for name, table in tables.items():
            own = [row for row in study if row["table"] == name]
            if not own:
                if not table["failed"]:
                    raise StudyError(f"{path}: {cell['cell']} {name} is written but has no step study")
                continue
            first = [row for row in own if row["edge_step_ps"] is None]
            chosen = table.get("edge_step_ps")
            last = [row for row in own if row["edge_step_ps"] == chosen] if chosen is not None else first
            worst = max(first, key=lambda row: row["error_ps"] / row["tolerance_ps"])
            spread = max(noise[(row["table"], row["related"], row["constrained"], row["edge_step_ps"])]["spread_ps"]
                         for row in first)
            at_chosen = max(last, key=lambda row: row["error_ps"] / row["tolerance_ps"])
            rows.append({"use": report["use"], "cell": cell["cell"].replace("sky130_fd_sc_hd__", ""), "table": name,
                         "points": len(first), "tolerance_ps": worst["tolerance_ps"],
                         "worst_ps": worst["error_ps"], "worst_at": (worst["related"], worst["constrained"]),
                         "role": worst["role"], "spread_ps": spread,
                         "step_ps": 10.0 if chosen is None else chosen, "at_step_ps": at_chosen["error_ps"],
                         "written": not table["failed"] and not table.get("dropped"),
                         "failed": "; ".join(table["failed"])})
    return rows


def rst(rows):
    head = ["use", "cell", "table", "points", "tolerance (ps)", "worst at 10 ps (ps, at related, constrained ns)",
            "largest noise spread at 10 ps (ps)", "step near the edges (ps)", "worst at that step (ps)", "written"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - " + head[0]] + [f"     - {item}" for item in head[1:]]
    for row in rows:
        at = ", ".join("-" if value is None else f"{value:g}" for value in row["worst_at"])
        cells = [row["use"], row["cell"], row["table"], str(row["points"]), f"{row['tolerance_ps']:.3f}",
                 f"{row['worst_ps']:.3f} ({at}, {row['role']})", f"{row['spread_ps']:.3f}", f"{row['step_ps']:g}",
                 f"{row['at_step_ps']:.3f}", "yes" if row["written"] else f"no: {row['failed']}"]
        lines += ["   * - " + cells[0]] + [f"     - {item}" for item in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reports", nargs="+")
    parser.add_argument("--rst", default=None)
    args = parser.parse_args(argv)
    try:
        rows = [row for path in args.reports for row in rows_of(path)]
    except StudyError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    text = rst(rows)
    if args.rst:
        temporary = Path(args.rst + ".tmp")
        temporary.write_text(text)
        temporary.replace(args.rst)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
