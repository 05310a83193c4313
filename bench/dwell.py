"""Clear delay and slew of dfrtp_4 against the time CLK has been high before RESET_B falls.

Run from the project's root: python3 bench/dwell.py [--use typ] [--slew 1.5] [--load 0.0005]
"""
import argparse
import sys

from jetlvf import char
from stimulus import CELL, calibrated_run

DWELLS_NS = (0.6, 1.0, 1.5, 2.5, 5.0, 10.0, 20.0)
CLOCK_HIGH = 2              # side state of the clear arc with CLK and D high
NODE = "a_651_413#"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--use", default="typ")
    parser.add_argument("--slew", type=float, default=1.5)
    parser.add_argument("--load", type=float, default=0.0005)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    run = calibrated_run(args.use, args.jobs)
    bench = run.bench
    clear = next(edge for edge in run.edges if edge.arc["timing_type"] == "clear")
    capture = len(clear.prepare) - 1
    gap = bench.gap

    # POINTS
    # The capture's gap is set directly, so the measured edge follows CLK high by exactly the dwell.
    items = []
    for dwell in DWELLS_NS:
        bench.gap = lambda edge, side, number, load, dwell=dwell: dwell if number == capture else gap(edge, side, number, load)
        bench.dwell = lambda load: 0.0
        point, text = bench.edge_point(clear, args.slew, args.load, prefix=f"w{int(dwell * 10)}x", side=CLOCK_HIGH)
        events, _ = bench.sequence(clear, CLOCK_HIGH, args.slew, args.load)
        name = f"{point.key}_node"
        probe = (f"meas tran {name} find v(xdut.{NODE}) at={char.seconds(events[-1].start)}\n"
                 f'echo "{name} = $&{name}" >> {{results}}\n')
        items.append((dwell, point, text.replace("destroy all", probe + "destroy all")))
    values = char.run_blocks(bench, [(f"dwell{number}", [(point, text)]) for number, (_, point, text) in enumerate(items)],
                             args.jobs)

    # TABLE
    print(f"{CELL} clear with CLK high at {args.use}, RESET_B slew {args.slew} ns, load {args.load} pF")
    print(f"| CLK edge end to RESET_B ramp start (ns) | {NODE} at the edge (V) | delay (ps) | slew (ps) |")
    print("| --- | --- | --- | --- |")
    for dwell, point, _ in items:
        got, reason = bench.read_edge_point(point, values)
        if got is None:
            print(f"bench: dwell {dwell} ns failed: {reason}", file=sys.stderr)
            return 2
        node = values.get(f"{point.key}_node")
        if node is None:
            print(f"bench: dwell {dwell} ns: {NODE} was not measured", file=sys.stderr)
            return 2
        print(f"| {dwell} | {node:.3f} | {got[0] * 1e3:.2f} | {got[1] * 1e3:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
