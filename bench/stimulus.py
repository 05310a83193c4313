"""Delays and slews of dfrtp_4 with today's stimulus against the first landing's, every side state.

Run from the project's root: python3 bench/stimulus.py [--use typ] [-j 4]
"""
import argparse
import sys

from jetlvf import catalogue, char, corners, kitlib

CELL = "sky130_fd_sc_hd__dfrtp_4"


def first_landing_point(bench, edge, slew, load, side):
    """The first landing's stimulus: every step followed by one dwell, twice the response plus 0.3 ns."""
    gap = bench.gap
    bench.gap = lambda edge, side, number, load: bench.dwell(load)
    try:
        return bench.edge_point(edge, slew, load, prefix="o", side=side)
    finally:
        bench.gap = gap


def calibrated_run(use, jobs):
    use = corners.load(use)
    run = char.CellRun(catalogue.load(CELL), use, kitlib.for_use(use), char.netlist_path(CELL, "extracted"), jobs)
    run.calibrate()
    run.bench.steps_per_slew = char.STEPS_PER_SLEW[0]
    return run


def sweep_points(edge):
    first, last = edge.index_1, edge.index_2
    return [(first[0], last[0]), (first[-1], last[0]), (first[0], last[-1]), (first[3], last[4]), (first[3], last[3]),
            (first[-1], last[-1])]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--use", default="typ")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--no-dwell", action="store_true", help="today's gaps without the dwell before the measured edge")
    args = parser.parse_args(argv)
    run = calibrated_run(args.use, args.jobs)
    bench = run.bench
    dwell = bench.dwell

    pairs = []
    for edge in run.edges:
        for side in range(len(edge.sides)):
            for slew, load in sweep_points(edge):
                if args.no_dwell:
                    bench.dwell = lambda load: 0.0
                now = bench.edge_point(edge, slew, load, prefix="n", side=side)
                bench.dwell = dwell
                pairs.append((now, first_landing_point(bench, edge, slew, load, side)))
    items = [item for pair in pairs for item in pair]
    values = char.run_blocks(bench, [(f"stimulus{k}", items[k::args.jobs]) for k in range(args.jobs)], args.jobs)

    print(f"{CELL} at {args.use}: today's stimulus{' without the dwell' if args.no_dwell else ''} less the first "
          "landing's, largest step 1/25 of the output slew")
    print("| arc edge | side state | slew (ns) | load (pF) | delay (ps) | slew (ps) | difference in delay (ps) | "
          "difference in slew (ps) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    worst = 0.0
    for (now, _), (before, _) in pairs:
        new, reason = bench.read_edge_point(now, values)
        old, other = bench.read_edge_point(before, values)
        if new is None or old is None:
            print(f"bench: {now.edge.name} side state {now.side} failed: {reason or other}", file=sys.stderr)
            return 2
        delay, slew = ((a - b) * 1e3 for a, b in zip(new[:2], old[:2]))
        worst = max(worst, abs(delay), abs(slew))
        print(f"| {now.edge.name} | {now.side} | {now.slew:.4g} | {now.load:.4g} | {new[0] * 1e3:.2f} | "
              f"{new[1] * 1e3:.2f} | {delay:+.3f} | {slew:+.3f} |")
    print(f"largest difference {worst:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
