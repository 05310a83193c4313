import argparse
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import catalogue, char, corners, deck, kitlib

CELL = "sky130_fd_sc_hd__dfrtp_4"
WINDOWS_NS = (8.0, 16.0, 40.0)
RUNS = 10


def deck_text(run, window, runs):
    """A deck of identical CLK-to-Q fall points with a fixed window."""
    bench = run.bench
    edge = [edge for edge in run.edges if edge.arc["related_pin"] == "CLK" and edge.output == "fall"][0]
    bench.settle = [(edge.index_2[0], (window - deck_margin(bench, edge)) / char.WINDOW_FACTOR / 5)]
    bench.slews = [(edge.index_2[0], 0.25)]       # 10 ps step throughout
    text = "\n".join(bench.edge_point(edge, edge.index_1[0], edge.index_2[0])[1] for _ in range(runs))
    job = bench.deck()
    job.add("runtime", text)
    return job.text(job.blocks, lambda block: "runtime.results"), bench.edge_point(edge, edge.index_1[0], edge.index_2[0])[1]


def deck_margin(bench, edge):
    return char.START_NS + 5 * (bench.sharp() + char.WINDOW_FLOOR_NS)


def stop_of(text):
    for line in text.splitlines():
        if line.startswith("tran "):
            return float(line.split()[2].rstrip("n"))
    raise ValueError("no tran line")


def timed(text):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(text)
        Path(folder, ".spiceinit").write_text(deck.SPICEINIT)
        started = time.monotonic()
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                 env=dict(os.environ, SPICE_USERINIT_DIR=folder))
        elapsed = time.monotonic() - started
    if process.returncode != 0:
        raise deck.DeckError(f"ngspice exited with {process.returncode}: {process.stderr[-500:]}")
    return elapsed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jetlvf.runtime",
                                     description="time dfrtp_4 transients against their window length")
    parser.add_argument("--use", default="cold-40")
    parser.add_argument("--runs", type=int, default=RUNS)
    args = parser.parse_args(argv)
    use = corners.load(args.use)
    run = char.CellRun(catalogue.load(CELL), use, kitlib.for_use(use), char.netlist_path(CELL, "extracted"), 1)
    print(f"{CELL} CLK to Q fall at {args.use}, 10 ps largest step, one thread")
    print("| window (ns) | runs | seconds a run | model load and parse (s) |")
    print("| --- | --- | --- | --- |")
    for window in WINDOWS_NS:
        single, point = deck_text(run, window, 1)
        many, _ = deck_text(run, window, 1 + args.runs)
        first = timed(single)
        seconds = (timed(many) - first) / args.runs
        print(f"| {stop_of(point):.1f} | {args.runs} | {seconds:.3f} | {first - seconds:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
