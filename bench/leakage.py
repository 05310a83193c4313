"""Leakage of dfrtp_4 against gmin, the integration method and the window, in two states.

Run from the project's root: python3 bench/leakage.py [--use typ] [-j 3]
"""
import argparse
import sys

from jetlvf import catalogue, char, corners, kitlib, power

CELL = "sky130_fd_sc_hd__dfrtp_4"
STATES = ("!RESET_B&!CLK&!D&!Q", "RESET_B&CLK&D&Q")     # decided by the inputs, and held after a capture
CASES = (                                                # options, window ns
    ("method=gear gmin=1e-12", 1e7),
    ("method=gear gmin=1e-15", 1e7),
    ("method=gear gmin=1e-18", 1e7),
    ("method=gear gmin=1e-21", 1e7),
    ("method=trap gmin=1e-18", 1e7),
    ("method=gear gmin=1e-18", 2e3),
    ("method=gear gmin=1e-18", 1e5),
    ("method=gear gmin=1e-18", 1e6),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--use", default="typ")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    use = corners.load(args.use)
    run = char.CellRun(catalogue.load(CELL), use, kitlib.for_use(use), char.netlist_path(CELL, "extracted"), args.jobs)
    states = {state.when: state for state in run.power.states}
    options, window = power.LEAKAGE_OPTIONS, power.LEAKAGE_WINDOW_NS

    # POINTS
    items = []
    try:
        for options_case, window_case in CASES:
            power.LEAKAGE_OPTIONS, power.LEAKAGE_WINDOW_NS = options_case, window_case
            for when in STATES:
                point, text = run.power.leakage_point(states[when], prefix="b")
                items.append((options_case, window_case, point, text))
    finally:
        power.LEAKAGE_OPTIONS, power.LEAKAGE_WINDOW_NS = options, window
    blocks = [(f"leakage{number}", [(point, text) for _, _, point, text in items[number::args.jobs]])
              for number in range(args.jobs)]
    values = char.run_blocks(run.bench, blocks, args.jobs)

    # TABLE
    print(f"{CELL} at {args.use}: supply current of VPWR and VPB over the window's third and fourth quarter")
    print("| options | window (ns) | state | third quarter (pA) | fourth quarter (pA) | difference (%) |")
    print("| --- | --- | --- | --- | --- | --- |")
    for options_case, window_case, point, _ in items:
        quarters = []
        for part in "ab":
            got = [values.get(f"{point.key}_{supply}_{part}") for supply in power.SUPPLIES]
            if None in got:
                print(f"bench: {point.marker} with {options_case} failed", file=sys.stderr)
                return 2
            quarters.append(-sum(got) * 1e12)
        change = 100 * (quarters[1] - quarters[0]) / abs(quarters[0])
        print(f"| {options_case} | {window_case:g} | {point.marker} | {quarters[0]:.4f} | {quarters[1]:.4f} | "
              f"{change:+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
