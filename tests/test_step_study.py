"""The constraint step and noise study across a table, on made-up tables whose step error is placed by hand."""
import math
import subprocess

import pytest

from jetlvf import catalogue, constraint, corners, kitlib, playback
from test_constraint import FakeBench
from test_flow import setup_like, table

KIT = [0.01, 0.5, 1.5]


def zero_x(y):
    """Related slew at which setup_like crosses zero on the line at constrained slew y (bisection)."""
    low, high = 0.01, 1.5
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if setup_like(middle, y) > 0 else (low, middle)
    return low


def study_run(error, rounds=16, function=setup_like):
    """A flow on setup_like whose searches err by error(x, y, step near the edges in ns or None, shift) ns
    unless they run at the converged 1 ps step."""
    written = table(KIT)
    run = constraint.ConstraintRun(constraint.SearchBench(FakeBench()), [written])
    for _ in range(rounds):
        blocks = run.blocks()
        if not blocks:
            break
        values = {}
        for point, _ in [item for _, items in blocks for item in items]:
            value = 0.0 if point.kind in ("reference", "reference study") else function(point.slew, point.load)
            if point.kind not in ("reference", "reference study") and point.step > constraint.FINE_STEP_NS:
                value += error(point.slew, point.load, point.edge_step, point.shift)
            values.update({f"{point.key}_status": 0.0, f"{point.key}_value": value * 1e-9,
                           f"{point.key}_reference": 3e-10, f"{point.key}_runs": 5.0})
        run.read(values)
    assert run.done
    return written, run


def a_before(pair, x):
    return pair[0] < x < pair[1]


def rows(run, step_ps="any"):
    return [row for row in run.step_study if step_ps == "any" or row["edge_step_ps"] == step_ps]


def test_the_study_points_are_the_corners_the_zero_crossings_and_the_off_diagonal_samples():
    written, run = study_run(lambda x, y, step, shift: 0.0)
    points = {(row["related"], row["constrained"]): row["role"] for row in rows(run, None)}
    corners = {(x, y) for x in (0.01, 1.5) for y in (0.01, 1.5)}
    assert {point for point, role in points.items() if role == "kit corner"} == corners
    inside = [x for x in written.samples_1 if 0.01 < x < 0.5]
    assert points[(inside[0], 1.5)] == "fast related, slow constrained"
    assert points[(1.5, inside[0])] == "slow related, fast constrained"
    # setup_like crosses zero along the fast-constrained edge; the sample nearest the crossing is studied
    crossing = [point for point, role in points.items() if role == "zero crossing"]
    assert crossing and all(point[1] in (0.01, 1.5) or point[0] in (0.01, 1.5) for point in crossing)
    line = sorted(written.samples_1)
    pair = next((a, b) for a, b in zip(line, line[1:]) if setup_like(a, 0.01) * setup_like(b, 0.01) < 0)
    assert a_before(pair, zero_x(0.01))
    assert (min(pair, key=lambda x: abs(setup_like(x, 0.01))), 0.01) in crossing
    assert written.edge_step is None and not written.failed
    assert all(row["tolerance_ps"] == pytest.approx(0.5) for row in rows(run, None))   # the table crosses zero


def test_a_step_error_inside_an_edge_near_its_zero_crossing_is_caught_there():
    def error(x, y, step, shift):
        near = abs(x - zero_x(0.01)) < 0.2 and y == 0.01
        return 0.0008 if near and step is None else 0.0          # 0.8 ps at 10 ps, nothing finer
    written, run = study_run(error)
    misses = [row for row in rows(run, None) if not row["pass"]]
    assert misses and all(row["role"] == "zero crossing" for row in misses)
    assert written.edge_step == 0.005 and not written.failed
    # the corners alone would have passed
    assert all(row["pass"] for row in rows(run, None) if row["role"] == "kit corner")


@pytest.mark.parametrize("error_ps, passes", [(0.49, True), (0.51, False)])
def test_the_tolerance_just_inside_and_just_past_a_quarter_of_the_bound(error_ps, passes):
    written, run = study_run(lambda x, y, step, shift: error_ps * 1e-3 if step is None and (x, y) == (0.01, 0.01)
                             else 0.0)
    row, = [row for row in rows(run, None) if (row["related"], row["constrained"]) == (0.01, 0.01)]
    assert row["pass"] is passes and row["error_ps"] == pytest.approx(error_ps)
    assert (written.edge_step is None) is passes


def far_from_zero(x, y):
    """A table far from zero everywhere (100 to 300 ps), whose tolerance is 1.25 % of its least value."""
    return 0.1 + 0.1 * x + 0.05 * y


@pytest.mark.parametrize("error_ps, passes", [(1.26, True), (1.28, False)])
def test_the_tolerance_follows_the_tables_least_magnitude(error_ps, passes):
    # least magnitude 101.5 ps at (0.01, 0.01), so the tolerance is a quarter of 5 % of it, 1.269 ps
    written, run = study_run(lambda x, y, step, shift: error_ps * 1e-3 if step is None and (x, y) == (1.5, 1.5)
                             else 0.0, function=far_from_zero)
    assert all(row["tolerance_ps"] == pytest.approx(0.25 * 0.05 * 101.5) for row in rows(run, None))
    assert (written.edge_step is None) is passes


@pytest.mark.parametrize("five, two, chosen", [(0.8, 0.3, 0.002), (0.3, 0.8, 0.005), (0.8, 0.8, 0.001)])
def test_the_finer_step_is_the_coarsest_that_passes(five, two, chosen):
    def error(x, y, step, shift):
        if (x, y) != (1.5, 1.5):
            return 0.0
        return {None: 0.0030, 0.005: five * 1e-3, 0.002: two * 1e-3}.get(step, 0.0)
    written, run = study_run(error)
    assert written.edge_step == chosen and not written.failed
    tried = [step for step in (0.005, 0.002, 0.001) if step >= chosen]
    assert written.steps_tried == tried
    # the table is searched again from its lines at the chosen step
    assert all(point in written.found for point in written.points())
    assert written.prior and written.inner is not None


def test_an_inner_point_that_misses_after_sizing_takes_the_next_finer_step():
    inner = {}

    def error(x, y, step, shift):
        if step is None:
            return 0.003 if (x, y) == (0.01, 0.01) else 0.0
        if step == 0.005 and inner and (x, y) == inner["point"]:
            return 0.0009
        return 0.0
    # the inner point is only known once the lines are found: take it from a first run, where it passes
    first, _ = study_run(error)
    inner["point"] = first.inner
    written, run = study_run(error)
    assert written.inner == first.inner
    assert written.steps_tried == [0.005, 0.002] and written.edge_step == 0.002
    inner_rows = [row for row in run.step_study if row["role"] == "inner"]
    assert [row["pass"] for row in inner_rows] == [False, True]


def test_a_table_that_no_step_brings_inside_stays_out_with_its_error():
    written, run = study_run(lambda x, y, step, shift: 0.002 if (x, y) == (1.5, 0.01) else 0.0)
    assert written.failed and "misses at related 1.5 ns, constrained 0.01 ns" in written.failed[0]
    assert "2.000 ps" in written.failed[0] and written.steps_tried == [0.005, 0.002, 0.001]


def test_the_noise_shifts_move_by_a_share_of_the_step_near_the_edges_and_a_noisy_point_misses():
    def error(x, y, step, shift):
        return 0.0003 * (shift > 0) if step is None and (x, y) == (0.01, 1.5) else 0.0
    written, run = study_run(error)
    noisy = [row for row in run.noise_study if not row["pass"]]
    assert [(row["related"], row["constrained"]) for row in noisy] == [(0.01, 1.5)]
    assert written.edge_step == 0.005
    shifts = sorted({row["edge_step_ps"] for row in run.noise_study}, key=lambda v: (v is not None, v))
    assert shifts[0] is None and 5.0 in shifts


def test_the_inner_point_is_the_nearest_line_sample_that_is_no_study_point():
    written = table(KIT)
    for _, _, line in written.lines():
        for point in line:
            written.found[point] = setup_like(*point)
    chosen = {(x, y) for x, y, _ in constraint.study_points(written)}
    point = constraint.inner_point(written, (0.01, 1.5))
    assert point not in chosen and point in written.found
    assert point[0] == 0.01 or point[1] == 1.5
    others = [p for _, _, line in written.lines() if (0.01, 1.5) in line for p in line if p not in chosen]
    distance = lambda p: sum(abs(math.log(a / b)) for a, b in zip(p, (0.01, 1.5)))
    assert distance(point) == min(distance(p) for p in others)


def test_a_pulse_width_table_is_studied_at_its_two_kit_ends():
    pulse = constraint.Constraint("cell", {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"},
                                  "rise_constraint", "push_out", {}, [], ("CLK", 1), ("CLK", 0), ("Q", 1), 1, [],
                                  list(KIT), None)
    assert constraint.study_points(pulse) == [(0.01, None, "kit corner"), (1.5, None, "kit corner")]


# VALIDATION POINTS
def written_like(values):
    """A made-up 3 by 3 table on the kit grid with the given values at its kit points, corners all different."""
    written = table(KIT)
    for i, x in enumerate(KIT):
        for j, y in enumerate(KIT):
            written.found[(x, y)] = values[i][j]
    return written


def cell_of(x, y):
    return (0 if x < KIT[1] else 1), (0 if y < KIT[1] else 1)


@pytest.mark.parametrize("values, nearest_zero", [
    # positive everywhere, least at the fast-fast corner: its two edge segments touch cell (0, 0)
    ([[0.010, 0.050, 0.120], [0.030, 0.070, 0.160], [0.060, 0.110, 0.200]], (0, 0)),
    # changes sign along the slow-related edge between constrained 0.5 and 1.5
    ([[0.210, 0.250, 0.320], [0.130, 0.170, 0.240], [0.040, 0.020, -0.030]], (1, 1)),
    # changes sign along the fast-constrained edge between related 0.01 and 0.5
    ([[0.030, 0.150, 0.220], [-0.020, 0.110, 0.190], [-0.060, 0.080, 0.170]], (0, 0)),
])
def test_the_playback_adds_three_points_in_the_cells_the_plan_names(values, nearest_zero):
    written = written_like(values)
    points = constraint.validation_points(written)
    assert points[0] == (pytest.approx(math.sqrt(0.75)), pytest.approx(math.sqrt(0.75)))
    assert cell_of(*points[1]) == (0, 1)                # fast related, slow constrained
    assert cell_of(*points[2]) == (1, 0)                # slow related, fast constrained
    # the last point lies in the cell nearest zero; in the slow-slow cell it is the geometric-mean point
    assert nearest_zero in [cell_of(*point) for point in points[3:] or points[:1]]
    assert len(points) == (3 if nearest_zero == (1, 1) else 4)
    samples = written.samples_1
    for x, y in points:
        assert all(not math.isclose(x, s, rel_tol=1e-6) for s in samples)
        assert all(not math.isclose(y, s, rel_tol=1e-6) for s in samples)
    # the same points from a function of the written table as from the found values
    assert constraint.validation_points(table(KIT), lambda x, y: written.found[(x, y)]) == points


def test_a_table_without_its_kit_edge_values_has_the_three_fixed_points():
    assert len(constraint.validation_points(table(KIT))) == 3


# FINER STEP NEAR THE EDGES
def test_a_search_at_a_finer_edge_step_sets_breakpoints_and_clears_them_after():
    search = constraint.SearchBench(FakeBench())
    written = table(KIT)
    plain = search.text(written, 0.01, 0.5, 0.0, "k", "plain")
    assert "vstep1" not in plain and "tran 0.01n $&s_stop 0 0.01n" in plain
    written.edge_step = 0.002
    text = search.text(written, 0.01, 0.5, 0.0, "k", "finer")
    assert text.count("alter @vstep1[pwl] = s_w1") == 1 and text.count("alter @vstep2[pwl] = s_w2") == 1
    # cleared after the search's loop, so that the next block of the deck runs without them
    after = text.split("\nend\nalter @vhon", 1)[1]
    assert "alter @vstep1[pwl] = [ 0 0 1 0 ]" in after and "alter @vstep2[pwl] = [ 0 0 1 0 ]" in after
    assert "- s_t1) / 4e-12) + 1" in text and "tran 0.01n $&s_stop 0 0.01n" in text   # breakpoints every two finer steps
    assert "let s_g1 = floor((s_a1 - 2.6e-13)" in text             # guard corners follow the finer step
    # a finer step no finer than the transient's own is not used
    assert "vstep1" not in search.text(written, 0.01, 0.5, 0.0, "k", "fine", step=0.001)


@pytest.mark.slow
def test_the_breakpoints_hold_the_step_near_an_edge_and_leave_it_elsewhere(tmp_path):
    """ngspice runs the window lines on an RC with one edge: inside the window the largest step is the
    finer one (within 10 %), outside it the transient's own, and the step source stays at 0 V."""
    lines = constraint.edge_window(0.002)
    deck = "\n".join([
        "* edge window", "vin in 0 pwl(0 0 1n 0 1.01n 1.8)", "r1 in out 1k", "c1 out 0 20f",
        constraint.step_sources(), ".control", "set num_threads=1",
        "let s_t1 = 1.005e-9", "let s_t2 = 1.005e-9", *lines, "tran 10p 3n 0 10p",
        "let dt = time[1,length(time)-1] - time[0,length(time)-2]",
        "let t0 = time[0,length(time)-2]",
        "let inside = (t0 gt 0.81e-9) * (t0 lt 1.6e-9)",
        "let outside = (t0 gt 1.7e-9)",
        "let a = vecmax(dt * inside)", "let b = vecmax(dt * outside)",
        "let c = vecmax(abs(v(hstep1)) + abs(v(hstep2)))",
        "echo \"inside = $&a\" > " + str(tmp_path / "out.txt"),
        "echo \"outside = $&b\" >> " + str(tmp_path / "out.txt"),
        "echo \"source = $&c\" >> " + str(tmp_path / "out.txt"),
        ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], check=True, capture_output=True, timeout=120)
    got = dict(line.split(" = ") for line in (tmp_path / "out.txt").read_text().splitlines())
    assert float(got["inside"]) <= 1.1 * 2e-12
    assert float(got["outside"]) == pytest.approx(10e-12, rel=1e-6)
    assert float(got["source"]) == 0.0


# THE CASE OF THE ISSUE
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_2"
HOLD_RISE = "GATE_CLK_hold_rising_rise_constraint"


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="miss:test:dlclkp_2-hot125-hold-rise-converged (signoff/pending)")
def test_dlclkp_2_hold_rise_at_hot125_off_grid_agrees_with_the_converged_search():
    """At CLK 0.021 ns and GATE 4.92 ns, off the grid near the fast-related, slow-constrained corner, the
    release library's hot125 table agrees with a search at 1 ps and reltol 1e-4 within the playback's bound."""
    use = corners.load("hot125")
    kit = kitlib.for_use(use)
    table = next(t for t in constraint.constraints_of(catalogue.load(CLOCK_GATE), kit) if t.name == HOLD_RISE)
    library = playback.open_library(catalogue.ROOT / "lib" / "hot125.lib")
    written = playback.written_table(library, playback.time_scale(library), table)
    x, y = 0.021, 4.92
    found = playback.direct_searches(catalogue.load(CLOCK_GATE), use, kit, "extracted", None, {HOLD_RISE}, [],
                                     {HOLD_RISE: [(x, y)]}, {HOLD_RISE: written.interpolate})
    (_, _, got, reason, _), = found[HOLD_RISE]
    assert got is not None, reason
    assert playback.compare(written.interpolate(x, y), got[0])["pass"], (written.interpolate(x, y), got[0])


def test_a_clock_pulse_table_with_two_captures_runs_its_lines_study_and_probes():
    """Each capture's searches run their own reference, so the flow's shared-reference tags never reach them."""
    def edge(level):
        pulse = constraint.Constraint("cell", {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"},
                                      "rise_constraint", "push_out", {"CLK": 0, "D": level, "RESET_B": 1}, [],
                                      ("CLK", 1), ("CLK", 0), ("Q", level), 1, [], list(KIT), None)
        pulse.capture = str(level)
        return pulse
    pulse = edge(1)
    pulse.others = [edge(0)]
    run = constraint.ConstraintRun(constraint.SearchBench(FakeBench()), [pulse])
    for _ in range(12):
        blocks = run.blocks()
        if not blocks:
            break
        values = {}
        for point, text in [item for _, items in blocks for item in items]:
            assert "s_ref_" not in text
            width = 0.2 + 0.1 * point.slew
            values.update({f"{point.key}_status": 0.0, f"{point.key}_value": width * 1e-9,
                           f"{point.key}_reference": 3e-10, f"{point.key}_runs": 10.0, f"{point.key}_binds": 0.0,
                           f"{point.key}c1_value": (width - 0.01) * 1e-9, f"{point.key}c0_value": width * 1e-9})
        run.read(values)
    assert run.done and not pulse.failed
    assert {(row["related"], row["role"]) for row in rows(run, None)} == {(0.01, "kit corner"), (1.5, "kit corner")}
    assert all(value == "0" for value in pulse.binds.values())


def test_a_search_run_has_one_transient_line_so_a_block_counts_its_runs_right():
    search = constraint.SearchBench(FakeBench())
    text = search.text(table(KIT), 0.01, 0.5, 0.0, "k", "one search")
    assert sum(line.strip().startswith("tran ") for line in text.splitlines()) == 1
    assert 'echo "jetlvf short of the stop by $&s_short s"' in text and "jetlvf retry 1 ps later" in text
