"""Cost of characterising dfrtp_4 from an empty cache, by block kind, against the same points run alone.

Run from the project's root: python3 bench/cost.py [--use typ[,hot125,cold-40]] [-j 2] [--kinds delay,power]
[--against REV]
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfrtp_4"
KINDS = ("calibration", "study", "grid", "probe", "refinement", "capacitance", "leakage", "power",
         "constraint lines", "constraint grid", "constraint probe", "constraint refinement",
         "constraint reference study", "constraint step study", "constraint noise study",
         "constraint", "constraint study")        # the last two are the kinds of trees before issue 17
SAMPLE = 8


class BenchError(Exception):
    pass


# FIGURES
def kind_figures(records):
    """Per block kind: blocks, runs, table points, simulated ns a run, CPU s a run and a table point."""
    totals = {}
    for record in records:
        for field in ("kind", "block", "points", "runs", "time_points"):
            if field not in record:
                raise BenchError(f"run record of {record.get('block', '?')} has no {field}")
        if record["kind"] not in KINDS:
            raise BenchError(f"run record of {record['block']} has an unknown kind {record['kind']!r}")
        if not record["runs"] or record["points"] <= 0:
            raise BenchError(f"run record of {record['block']} has no runs or no points")
        row = totals.setdefault(record["kind"], {"blocks": 0, "runs": 0, "points": 0, "sim_ns": 0.0, "cpu_s": 0.0,
                                                 "time_points": 0})
        row["blocks"] += 1
        row["points"] += record["points"]
        row["time_points"] += record["time_points"]
        for run in record["runs"]:
            if run.get("sim_ns") is None or run.get("cpu_s") is None:
                raise BenchError(f"run {run.get('key', '?')} of {record['block']} has no simulated time or CPU time")
            row["runs"] += 1
            row["sim_ns"] += run["sim_ns"]
            row["cpu_s"] += run["cpu_s"]
    figures = []
    for kind in KINDS:
        row = totals.get(kind)
        if row is None:
            continue
        figures.append({"kind": kind, "blocks": row["blocks"], "runs": row["runs"], "points": row["points"],
                        "cpu_s": row["cpu_s"], "sim_ns_run": row["sim_ns"] / row["runs"],
                        "cpu_s_run": row["cpu_s"] / row["runs"], "cpu_s_point": row["cpu_s"] / row["points"],
                        "time_points_point": row["time_points"] / row["points"]})
    return figures


def slowest_block(records):
    """The block with the most CPU time, as (name, CPU seconds)."""
    if not records:
        raise BenchError("no run records")
    costs = [(record["block"], sum(run["cpu_s"] for run in record["runs"])) for record in records]
    return max(costs, key=lambda item: item[1])


def sample_ratio(records, alone):
    """CPU a run of the sampled points in the flow and alone, and their ratio."""
    in_flow = {run["key"]: run["cpu_s"] for record in records for run in record["runs"]}
    missing = [item["key"] for item in alone if item["key"] not in in_flow]
    if missing or not alone:
        raise BenchError(f"sampled points not found in the run records: {', '.join(missing) or 'no sample'}")
    flow = sum(in_flow[item["key"]] for item in alone) / len(alone)
    run_alone = sum(item["cpu_s"] for item in alone) / len(alone)
    deck_alone = sum(item["process_cpu_s"] for item in alone) / len(alone)
    if flow <= 0 or run_alone <= 0:
        raise BenchError("a sampled point took no CPU time")
    return {"points": len(alone), "flow_cpu_s": flow, "alone_cpu_s": run_alone, "deck_cpu_s": deck_alone,
            "alone_ratio": run_alone / flow, "deck_ratio": deck_alone / flow}


# MEASUREMENT
DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)$", re.M)


def count_time_points(run):
    """Sum the data rows that ngspice prints for each transient, by block, from every deck's output."""
    rows = {}
    split = run.split_log

    def counting(text):
        segments = split(text)
        for name, body in segments.items():
            if name is not None:
                rows[name] = rows.get(name, 0) + sum(int(count) for count in DATA_ROWS.findall(body))
        return segments

    run.split_log = counting
    return rows


def measure(use, jobs, sample, kinds=None):
    """Characterise CELL from an empty cache with the jetlvf on PYTHONPATH and run a sample alone.

    'kinds' limits the run to some table kinds (delay, constraint, power), every arc of each.
    """
    from jetlvf import catalogue, char, deck, run
    from jetlvf.rows import Selection

    rows = count_time_points(run)
    captured = []
    run_blocks = char.run_blocks

    def capturing(bench, blocks, jobs, records=None):
        captured.extend((bench, name, items) for name, items in blocks if char.block_kind(name) == "grid")
        return run_blocks(bench, blocks, jobs, records)

    with tempfile.TemporaryDirectory() as folder:
        deck.CACHE = Path(folder) / "cache"
        char.run_blocks = capturing
        cells = [CELL]
        if kinds:
            every = Selection.every(catalogue.load(CELL))
            cells = {CELL: Selection(every.delay if "delay" in kinds else set(),
                                     every.constraint if "constraint" in kinds else set(), "power" in kinds)}
        report = char.characterise(cells, use, out=Path(folder) / "lib", jobs=jobs)
        records = [dict(record, time_points=rows.get(record["block"], 0))
                   for cell in report["cells"] for record in cell["blocks"]]
        grid = [(bench, item) for bench, _, items in captured for item in items]
        if not grid:
            raise BenchError("the run measured no grid points")
        chosen = [grid[round(k * (len(grid) - 1) / max(sample - 1, 1))] for k in range(sample)]
        alone = []
        for number, (bench, (point, text)) in enumerate(chosen):
            job = bench.deck()
            job.add("sample", text, kind="grid", points=1)
            own = []
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            run.run_deck(job, Path(folder) / "alone" / str(number), records=own)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            process = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
            for item in own[0]["runs"]:
                alone.append({"key": item["key"], "cpu_s": item["cpu_s"], "process_cpu_s": process})
    return {"use": use, "seconds": report["seconds"], "records": records, "alone": alone,
            "steps_per_slew": [cell.get("steps_per_slew", 25) for cell in report["cells"]]}


# REPORT
def print_report(label, result):
    figures = kind_figures(result["records"])
    print(f"{label}: {CELL} at {result['use']} from an empty cache in {result['seconds']} s")
    print("| block kind | blocks | runs | table points | simulated ns a run | CPU s a run | CPU s a table point | "
          "time points a table point |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for row in figures:
        print(f"| {row['kind']} | {row['blocks']} | {row['runs']} | {row['points']} | {row['sim_ns_run']:.2f} | "
              f"{row['cpu_s_run']:.3f} | {row['cpu_s_point']:.3f} | {row['time_points_point']:.0f} |")
    total = sum(row["cpu_s"] for row in figures)
    name, cost = slowest_block(result["records"])
    print(f"ngspice CPU {total:.0f} s in all; slowest block {name} ({cost:.0f} s); "
          f"largest step 1/{result.get('steps_per_slew', [25])[0]} of the output slew")
    ratio = sample_ratio(result["records"], result["alone"])
    print(f"sample of {ratio['points']} grid points made one deck a run: {ratio['alone_cpu_s']:.3f} CPU s a run "
          f"without the model load ({ratio['alone_ratio']:.2f} x the flow's {ratio['flow_cpu_s']:.3f} s), "
          f"{ratio['deck_cpu_s']:.2f} s with it ({ratio['deck_ratio']:.1f} x)")
    print()
    return figures


def child(tree, use, jobs, sample, output, kinds=None):
    """Measure with this script in a fresh interpreter that imports jetlvf from 'tree'."""
    command = [sys.executable, str(Path(__file__).resolve()), "--use", use, "-j", str(jobs),
               "--sample", str(sample), "--json", str(output)] + (["--kinds", kinds] if kinds else [])
    environment = dict(os.environ, PYTHONPATH=str(tree))
    return subprocess.Popen(command, cwd=tree, env=environment)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--use", default="typ", help="a use, or several separated by commas")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--sample", type=int, default=SAMPLE)
    parser.add_argument("--kinds", help="table kinds to characterise, separated by commas (default: every kind)")
    parser.add_argument("--against", metavar="REV", help="measure REV too, side by side, and print the ratio")
    parser.add_argument("--json", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    kinds = args.kinds.split(",") if args.kinds else None
    unknown = [kind for kind in kinds or [] if kind not in ("delay", "constraint", "power")]
    if unknown:
        raise BenchError(f"unknown table kind {', '.join(unknown)}; the kinds are delay, constraint and power")
    if args.json:
        result = measure(args.use, args.jobs, args.sample, kinds)
        Path(args.json).write_text(json.dumps(result))
        return 0
    uses = args.use.split(",")

    with tempfile.TemporaryDirectory() as folder:
        trees = {"this tree": ROOT}
        if args.against:
            tree = Path(folder) / "against"
            subprocess.run(["git", "-C", str(ROOT), "worktree", "add", "--detach", str(tree), args.against],
                           check=True, capture_output=True)
            trees[args.against] = tree
        try:
            runs = [(label, use) for label in trees for use in uses]
            outputs = {run: Path(folder) / f"{number}.json" for number, run in enumerate(runs)}
            processes = {(label, use): child(trees[label], use, args.jobs, args.sample, outputs[(label, use)],
                                            args.kinds)
                         for label, use in runs}
            failed = [f"{label} at {use}" for (label, use), process in processes.items() if process.wait() != 0]
            if failed:
                raise BenchError(f"the measurement of {', '.join(failed)} failed")
            figures = {run: print_report(run[0], json.loads(outputs[run].read_text())) for run in runs}
        finally:
            if args.against:
                subprocess.run(["git", "-C", str(ROOT), "worktree", "remove", "--force", str(trees[args.against])],
                               capture_output=True)
    if args.against:
        for use in uses:
            print_ratio(figures[("this tree", use)], figures[(args.against, use)], f"{args.against} at {use}")
        if not kinds or "constraint" in kinds:
            print_constraint_cost({use: figures[("this tree", use)] for use in uses},
                                  {use: figures[(args.against, use)] for use in uses}, args.against)
    return 0


def constraint_minutes(figures):
    return sum(row["cpu_s"] for row in figures if row["kind"].startswith("constraint")) / 60


def print_constraint_cost(this, against, label):
    """CPU minutes of every constraint block kind by use, both trees, from the one run."""
    print(f"constraint blocks, ngspice CPU minutes, this tree against {label}")
    print("| use | this tree | against | ratio |")
    print("| --- | --- | --- | --- |")
    for use in this:
        new, old = constraint_minutes(this[use]), constraint_minutes(against[use])
        print(f"| {use} | {new:.1f} | {old:.1f} | {new / old:.2f} |")
    new = sum(constraint_minutes(figures) for figures in this.values())
    old = sum(constraint_minutes(figures) for figures in against.values())
    print(f"| all | {new:.1f} | {old:.1f} | {new / old:.2f} |")


def print_ratio(this, against, label):
    before = {row["kind"]: row for row in against}
    print(f"this tree against {label}, a table point")
    print("| block kind | CPU ratio | time point ratio |")
    print("| --- | --- | --- |")
    for row in this:
        if row["kind"] in before:
            old = before[row["kind"]]
            print(f"| {row['kind']} | {row['cpu_s_point'] / old['cpu_s_point']:.2f} | "
                  f"{row['time_points_point'] / old['time_points_point']:.2f} |")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(2)
