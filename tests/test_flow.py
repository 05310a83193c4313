import math

import pytest

from jetlvf import constraint
from test_constraint import FakeBench


def setup_like(x, y):
    """A made-up setup time (ns) that bends hard at small slews and crosses zero at large related slew."""
    return 0.15 - 0.12 * math.log1p(4 * x) + 0.10 * math.log1p(3 * y) + 0.004 * x * y


def table(kit):
    return constraint.Constraint("cell", {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                                 "rise_constraint", "push_out", {"CLK": 0, "D": 0, "RESET_B": 0}, ["RESET_B=1"],
                                 ("D", 1), ("CLK", 1), ("Q", 1), 2, [], list(kit), list(kit))


def results(items, function):
    """What ngspice would write for each search of a round, on a made-up constraint function."""
    values = {}
    for point, _ in items:
        value = 0.0 if point.kind in ("reference", "reference study") else function(point.slew, point.load)
        values.update({f"{point.key}_status": 0.0, f"{point.key}_value": value * 1e-9,
                       f"{point.key}_reference": 3e-10, f"{point.key}_runs": 5.0})
    return values


def run_flow(tables, function, rounds=12):
    run = constraint.ConstraintRun(constraint.SearchBench(FakeBench()), tables)
    for _ in range(rounds):
        blocks = run.blocks()
        if not blocks:
            break
        run.read(results([item for _, items in blocks for item in items], function))
    return run


def test_the_flow_places_probes_and_writes_a_table_within_the_bound_everywhere():
    written = table([0.01, 2.5, 5.0])
    run = run_flow([written], setup_like)
    assert run.done and not written.failed
    assert len(written.index_1) > 3 and len(written.index_2) > 3
    assert written.placed and written.shared
    for x in [0.013, 0.05, 0.2, 0.9, 3.1, 4.9]:           # off the grid, and in the last interval
        for y in [0.02, 0.3, 1.7, 4.4]:
            error = abs(written.interpolate(x, y) - setup_like(x, y))
            assert error <= max(0.05 * abs(setup_like(x, y)), 0.002), (x, y, error)


def test_a_search_that_fails_leaves_its_table_out_with_the_reason():
    written = table([0.01, 2.5, 5.0])
    run = constraint.ConstraintRun(constraint.SearchBench(FakeBench()), [written])
    blocks = run.blocks()
    values = results([item for _, items in blocks for item in items], setup_like)
    failed = next(point for _, items in blocks for point, _ in items if point.kind == "reference study")
    values[f"{failed.key}_status"] = 2.0
    run.read(values)
    assert written.failed and "not confirmed" in written.failed[0]
    assert run.blocks() == [] and run.done


def fall_table(kit):
    written = table(kit)
    written.table = "fall_constraint"
    written.first, written.output = ("D", 0), ("Q", 0)
    written.start = {"CLK": 0, "D": 1, "RESET_B": 0}
    return written


def test_a_table_whose_lines_fail_leaves_the_others_to_their_own_studies():
    rise, fall = table([0.01, 0.5, 1.5]), fall_table([0.01, 0.5, 1.5])
    run = constraint.ConstraintRun(constraint.SearchBench(FakeBench()), [rise, fall])
    for _ in range(12):
        blocks = run.blocks()
        if not blocks:
            break
        items = [item for _, items in blocks for item in items]
        values = results(items, setup_like)
        for point, _ in items:
            if point.constraint is rise and point.kind == "line":
                values[f"{point.key}_status"] = 4.0
        run.read(values)
    assert rise.failed and not fall.failed
    assert {row["table"] for row in run.noise_study} == {fall.name}
    assert {row["table"] for row in run.step_study} == {fall.name}


def sharing_run(moved_ps, failed=False):
    written = table([0.01, 0.5, 1.5])
    run = constraint.ConstraintRun(constraint.SearchBench(FakeBench()), [written])
    blocks = run.blocks()
    items = [item for _, items in blocks for item in items]
    values = results(items, setup_like)
    sharing = [point for point, _ in items if point.kind == "sharing"]
    # each pair is searched with its own reference first and with the shared one second
    for own, shared in zip(sharing[0::2], sharing[1::2]):
        value = setup_like(own.slew, own.load) + moved_ps * 1e-3
        values[f"{shared.key}_value"] = value * 1e-9
        if failed:
            values[f"{shared.key}_status"] = 4.0
    run.read(values)
    return written, run


@pytest.mark.parametrize("moved_ps, shared", [(0.24, True), (0.26, False), (-0.26, False), (-0.24, True)])
def test_a_table_shares_its_references_only_where_the_constraint_moves_by_a_quarter_ps_or_less(moved_ps, shared):
    written, run = sharing_run(moved_ps)
    assert written.shared is shared and not written.failed
    assert len(run.sharing_study) == 2


def test_a_sharing_search_that_fails_leaves_the_table_on_its_own_references():
    written, run = sharing_run(0.0, failed=True)
    assert not written.shared and not written.failed
