"""CLK to GCLK delay, CLK capacitance and GATE setup and hold of dlclkp_2 with one clock inverter transistor lengthened.

Run from the project's root: python3 bench/clock_inverter.py [--use cold-40] [-j 3]
"""
import argparse
import sys

from jetlvf import catalogue, char, constraint, corners, kitlib, playback
from jetlvf.errors import JetlvfError
from jetlvf.run import progress

CELL = "sky130_fd_sc_hd__dlclkp_2"
OUT = char.ROOT / "build" / "clock_inverter"
LENGTH, LONG = "l=0.15", "l=0.3"
TRANSISTORS = {
    "X4": "pfet, CLK to a_27_47#",
    "X21": "nfet, CLK to a_27_47#",
    "X14": "pfet, a_27_47# to a_193_47#",
    "X10": "nfet, a_27_47# to a_193_47#",
}
TABLES = {
    "GATE_CLK_setup_rising_rise_constraint": "setup rise",
    "GATE_CLK_setup_rising_fall_constraint": "setup fall",
    "GATE_CLK_hold_rising_rise_constraint": "hold rise",
    "GATE_CLK_hold_rising_fall_constraint": "hold fall",
}
COLUMNS = ("delay rise", "delay fall", "CLK rise", "CLK fall", *TABLES.values())


def middle(index):
    return index[len(index) // 2]


# NETLISTS
def variant_netlist(base, device):
    lines = base.read_text().splitlines()
    found = [number for number, line in enumerate(lines) if line.split(maxsplit=1)[:1] == [device]]
    if len(found) != 1 or not lines[found[0]].endswith(" " + LENGTH):
        raise JetlvfError(f"{base}: no single {device} line ending in {LENGTH}")
    line = lines[found[0]]
    lines[found[0]] = line[:-len(LENGTH)] + LONG
    title = f"* {device} with {LONG} instead of {LENGTH}, otherwise {base.relative_to(char.ROOT)}"
    text = "\n".join([title] + lines) + "\n"
    path = OUT / f"{CELL}_{device}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


# MEASUREMENTS
def measure(entry, use, kit, netlist, jobs, records):
    """{column: (value or None, reason)} of one netlist; delays and constraints in ps, capacitance in fF."""
    name = f"{netlist.name} at {use.name}"
    run = char.CellRun(entry, use, kit, netlist, jobs)
    run.records = records
    progress(f"{name}: calibration")
    run.calibrate()
    progress(f"{name}: timestep study and constraint start states")
    bench = run.bench
    search = run.study_and_states([table for table in run.constraints if table.name in TABLES])
    unconverged = [f"{row['edge']} {row['table']} ({row['error_ps']:.3f} ps)" for row in run.study if not row["pass"]]

    # POINTS
    blocks, delays, searches = [], {}, []
    for number, edge in enumerate(run.all_edges):
        items = [bench.edge_point(edge, middle(edge.index_1), middle(edge.index_2), side=side)
                 for side in range(len(edge.sides))]
        delays[f"delay {edge.output}"] = items
        blocks.append((f"delay{number}", items))
    capacitance = run.capacitance_items()
    blocks.append(("capacitance", capacitance))
    for number, table in enumerate(run.constraints):
        if table.name not in TABLES:
            continue
        items = []
        for x, y in constraint.validation_points(table):
            key = constraint.point_key("v", table.name, x, y)
            label = f"{table.name} validation related {x} constrained {y}"
            items.append((constraint.SearchPoint(key, table, x, y, "validation"),
                          search.point_text(table, x, y, 0.0, key, label)))
        blocks.append((f"playback{number}", items))
        searches += [(TABLES[table.name], point) for point, _ in items]
    progress(f"{name}: delays, capacitance and direct searches")
    values = char.run_blocks(bench, blocks, jobs, records)

    # READING
    got = {}
    for column, items in delays.items():
        measured = [bench.read_edge_point(point, values) for point, _ in items]
        reasons = [f"side state {point.side}: {reason}" for (point, _), (_, reason) in zip(items, measured) if reason]
        if unconverged:
            reasons.append(f"the timestep study disagrees: {'; '.join(unconverged)}")
        got[column] = (None, "; ".join(reasons)) if reasons else \
            (char.slowest([result for result, _ in measured])[0] * 1e3, None)
    try:
        run.read_capacitances(capacitance, values)
        rise, fall = run.capacitance["CLK"]
        got["CLK rise"], got["CLK fall"] = (rise * 1e3, None), (fall * 1e3, None)
    except char.CharError as error:
        got["CLK rise"] = got["CLK fall"] = (None, str(error))
    for column, point in searches:
        result, reason = constraint.read_search(point.key, values)
        got[column] = (None, reason) if result is None else (result[0] * 1e3, None)
    return got


# TABLE
def cell_text(value, base):
    if value is None:
        return "failed"
    if base is None:
        return f"{value:.2f}"
    return f"{value:.2f} ({value - base:+.2f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--use", default="cold-40")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    records = []
    try:
        use = corners.load(args.use)
        kit = kitlib.for_use(use)
        entry = catalogue.load(CELL)
        base = char.netlist_path(CELL, "extracted")
        netlists = {None: base} | {device: variant_netlist(base, device) for device in TRANSISTORS}
        results = {device: measure(entry, use, kit, path, args.jobs, records) for device, path in netlists.items()}
        edge = char.edges_of(entry, kit)[0]
        tables = [table for table in constraint.constraints_of(entry, kit) if table.name in TABLES]
        x, y = constraint.validation_points(tables[0])[0]
    except JetlvfError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2

    print(f"{CELL} at {args.use}: CLK to GCLK at slew {middle(edge.index_1):.6g} ns and load "
          f"{middle(edge.index_2):.6g} pF (slowest side state), GATE constraints by direct search at related "
          f"{x:.4g} ns and constrained {y:.4g} ns, change from the unchanged netlist in parentheses")
    print("| variant | transistor | CLK to GCLK rise (ps) | CLK to GCLK fall (ps) | CLK rise capacitance (fF) | "
          "CLK fall capacitance (fF) | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    unchanged = {column: value for column, (value, _) in results[None].items()}
    failed = False
    for device, got in results.items():
        cells = [cell_text(got[column][0], None if device is None else unchanged[column]) for column in COLUMNS]
        label = "unchanged" if device is None else f"{device} {LONG}"
        print(f"| {label} | {'none' if device is None else TRANSISTORS[device]} | {' | '.join(cells)} |")
        for column in COLUMNS:
            if got[column][0] is None:
                failed = True
                print(f"bench: {label} {column} failed: {got[column][1]}", file=sys.stderr)

    # LARGEST MOVE
    moves = [(abs(got[column][0] - unchanged[column]), device, column)
             for device, got in results.items() if device is not None for column in TABLES.values()
             if got[column][0] is not None and unchanged[column] is not None]
    if moves:
        move, device, column = max(moves)
        bound = playback.bound_ps(unchanged[column] * 1e-3)
        change = results[device][column][0] - unchanged[column]
        print(f"largest GATE constraint move: {device} {column} by {change:+.2f} ps, playback bound there "
              f"{bound:.2f} ps, {'exceeded' if move > bound else 'within'}")

    costs = char.block_costs(records)
    blocks = sum(cost[0] for cost in costs.values())
    runs = sum(cost[1] for cost in costs.values())
    cpu = sum(cost[3] for cost in costs.values())
    print(f"ngspice CPU {cpu:.1f} s in {runs} runs of {blocks} blocks run here "
          "(blocks found in build/cache not counted)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
