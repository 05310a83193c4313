import importlib.util

import pytest

from jetlvf import catalogue, char

AGREE_PS = 0.2
spec = importlib.util.spec_from_file_location("stimulus", catalogue.ROOT / "bench" / "stimulus.py")
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)


RUNS = {}


def calibrated(use):
    if use not in RUNS:
        RUNS[use] = stimulus.calibrated_run(use, 3)
    return RUNS[use]


# The typ cases are the slowest slew at the first load, where the clear arc's CLK-high side states
# moved most in a sweep. The hot125 and cold-40 clear cases missed by 0.22 to 0.44 ps when only
# the last prepare step was held at the dwell.
@pytest.mark.slow
@pytest.mark.parametrize("use, name, slew_index, load_index", [
    ("typ", "CLK_Q_rising_edge_rise", -1, 0),
    ("typ", "CLK_Q_rising_edge_fall", -1, 0),
    ("typ", "RESET_B_Q_clear_fall", -1, 0),
    ("cold-40", "RESET_B_Q_clear_fall", -1, 0),
    ("hot125", "RESET_B_Q_clear_fall", -1, -1),
    ("hot125", "RESET_B_Q_clear_fall", -2, 1),
])
def test_stimulus_agrees_with_the_first_landing(use, name, slew_index, load_index):
    run = calibrated(use)
    bench = run.bench
    edge = next(edge for edge in run.edges if edge.name == name)
    slew, load = edge.index_1[slew_index], edge.index_2[load_index]
    pairs = [(bench.edge_point(edge, slew, load, prefix="n", side=side),
              stimulus.first_landing_point(bench, edge, slew, load, side)) for side in range(len(edge.sides))]
    values = char.run_blocks(bench, [("new", [now for now, _ in pairs]), ("old", [before for _, before in pairs])], 2)
    new, old = [], []
    for (now, _), (before, _) in pairs:
        assert now.step == before.step
        for results, point in ((new, now), (old, before)):
            got, reason = bench.read_edge_point(point, values)
            assert got is not None, reason
            results.append(got)
    written_new, written_old = char.slowest(new), char.slowest(old)
    for column in (0, 1):
        assert abs(written_new[column] - written_old[column]) * 1e3 <= AGREE_PS
