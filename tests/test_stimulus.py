import importlib.util

import pytest

from jetlvf import catalogue, char

AGREE_PS = 0.2
spec = importlib.util.spec_from_file_location("stimulus", catalogue.ROOT / "bench" / "stimulus.py")
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)


@pytest.fixture(scope="module")
def calibrated():
    return stimulus.calibrated_run("typ", 3)


@pytest.mark.slow
@pytest.mark.parametrize("name", ["CLK_Q_rising_edge_rise", "CLK_Q_rising_edge_fall", "RESET_B_Q_clear_fall"])
def test_stimulus_agrees_with_the_first_landing(calibrated, name):
    # the slowest slew at the first load, where the clear arc's CLK-high side states moved most in a sweep
    run = calibrated
    bench = run.bench
    edge = next(edge for edge in run.edges if edge.name == name)
    slew, load = edge.index_1[-1], edge.index_2[0]
    pairs = [(bench.edge_point(edge, slew, load, prefix="n", side=side),
              stimulus.first_landing_point(bench, edge, slew, load, side)) for side in range(len(edge.sides))]
    values = char.run_blocks(bench, [("stimulus", [item for pair in pairs for item in pair])], 1)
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
