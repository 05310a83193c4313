import pytest

from jetlvf import catalogue, char, constraint, corners, kitlib
from jetlvf import deck as decks

CELL = "sky130_fd_sc_hd__dfrtp_4"
CASES = catalogue.ROOT / "tests" / "cases"


def cell_run(use):
    entry = catalogue.load(CELL)
    return char.CellRun(entry, use, kitlib.for_use(use), char.netlist_path(CELL, "extracted"), 1)


def grid_key(run):
    edge = run.edges[0]
    deck = run.bench.deck()
    return deck.add("grid", run.bench.edge_point(edge, edge.index_1[0], edge.index_2[0])[1]).key


def test_a_150_c_use_never_hits_the_125_c_cache():
    hot = cell_run(corners.load("hot125"))
    hotter = cell_run(corners.load("hot150", CASES / "corners_user.toml"))
    assert hotter.use.outside_models and not hot.use.outside_models
    assert hot.bench.deck().fields["temp"] != hotter.bench.deck().fields["temp"]
    assert grid_key(hot) != grid_key(hotter)


def calibrated(run):
    run.bench.settle = {("CLK_Q_rising_edge_rise", 0, 1): {"Q": [(0.0005, 0.4), (0.551157, 4.0)]}}
    run.bench.quiet = 0.5
    run.bench.slews = [(0.0005, 0.04), (0.551157, 0.6)]
    run.bench.response = [(0.0005, 0.3), (0.551157, 2.0)]
    run.bench.steps_per_slew = 25
    return run


def test_calibrated_gaps_change_the_key():
    run = calibrated(cell_run(corners.load("typ")))
    before = grid_key(run)
    run.bench.settle[("CLK_Q_rising_edge_rise", 0, 1)]["Q"] = [(0.0005, 0.41), (0.551157, 4.0)]
    assert grid_key(run) != before
    run.bench.steps_per_slew = 12
    assert grid_key(run) != before


def test_index_values_come_from_the_kit_table():
    use = corners.load("cold-40")
    run = cell_run(use)
    kit = kitlib.for_use(use)
    edge = run.edges[0]
    index_1, index_2 = kit.index_values(CELL, "Q", "CLK", "rising_edge", "cell_rise")
    assert (edge.index_1, edge.index_2) == (list(index_1), list(index_2))
    assert edge.index_2[-1] == pytest.approx(0.8865, abs=1e-4)


def test_gap_and_step_follow_the_load():
    run = calibrated(cell_run(corners.load("typ")))
    bench = run.bench
    rise = run.edges[0]
    assert bench.gap(rise, 0, 1, 0.0005) == pytest.approx(1.25 * 0.4)
    assert bench.gap(rise, 0, 1, 0.2758285) == pytest.approx(1.25 * 2.2)
    assert bench.gap(rise, 0, 1, 1.102314) == pytest.approx(1.25 * 8.0)
    assert bench.gap(rise, 0, 0, 0.551157) == pytest.approx(0.5)          # moves no output
    assert bench.gap(run.edges[1], 0, 1, 0.551157) == pytest.approx(0.5)
    assert bench.step(0.0005) == pytest.approx(0.04 / 25)
    assert bench.step(0.0005, 12) == pytest.approx(0.04 / 12)
    assert bench.step(0.551157) == pytest.approx(0.01)
    bench.steps_per_slew = None
    with pytest.raises(char.CharError, match="no time step"):
        bench.step(0.0005)


@pytest.mark.parametrize("supply, expected", [
    ([(0.0005, 0.9), (0.551157, 3.0)], (0.9, 1.25 * 4.0)),         # the supply where longer at the first load
    ([(0.0005, 0.3), (0.551157, 6.0)], (1.25 * 0.4, 6.0)),         # and at the last
])
def test_the_measured_edge_waits_for_the_longer_of_output_and_supply(supply, expected):
    run = calibrated(cell_run(corners.load("typ")))
    bench = run.bench
    rise = run.edges[0]
    bench.supply = {(rise.name, 0): supply}
    for load, gap in zip((0.0005, 0.551157), expected):
        events, stop = bench.sequence(rise, 0, 0.122474, load)
        assert stop - events[-1].start - events[-1].ramp == pytest.approx(gap)
    assert bench.supply_gap(rise, 0, 0.2758285) == pytest.approx((supply[0][1] + supply[1][1]) / 2, rel=1e-3)
    with pytest.raises(char.CharError, match="no supply settle time of CLK_Q_rising_edge_fall side state 0"):
        bench.sequence(run.edges[1], 0, 0.122474, 0.0005)


def test_outputs_that_the_measured_edge_moves_are_counted_from_the_calibration():
    run = calibrated(cell_run(corners.load("typ")))
    bench = run.bench
    rise, clear = run.edges[0], run.edges[2]
    assert bench.moving(rise) == 1
    bench.settle[(rise.name, 0, 1)]["Q_N"] = [(0.0005, 0.4), (0.551157, 4.0)]
    assert bench.moving(rise) == 2
    for side in range(4):
        steps = len(clear.prepare) + len(clear.sides[side])
        bench.settle[(clear.name, side, steps)] = {"Q": [(0.0005, 0.3), (0.551157, 3.0)]}
    assert bench.moving(clear) == 1
    bench.settle[(clear.name, 3, len(clear.prepare) + len(clear.sides[3]))]["Q_N"] = [(0.0005, 0.3), (0.5, 3.0)]
    with pytest.raises(char.CharError, match="moves 1 or 2 outputs in different side states"):
        bench.moving(clear)
    del bench.settle[(clear.name, 0, len(clear.prepare) + len(clear.sides[0]))]
    with pytest.raises(char.CharError, match="does not see RESET_B_Q_clear_fall move Q in side state 0"):
        bench.moving(clear)


def test_sequence_places_each_step_its_gap_after_the_last():
    run = calibrated(cell_run(corners.load("typ")))
    bench = run.bench
    events, stop = bench.sequence(run.edges[0], 0, 0.122474, 0.0005)
    sharp = bench.sharp()
    assert [(event.pin, event.level) for event in events] == [("RESET_B", 1), ("CLK", 1)]
    assert events[0].start == pytest.approx(decks.START_NS)
    assert events[1].start == pytest.approx(decks.START_NS + sharp + 2 * 0.3 + 0.3)    # the dwell, not 0.5
    assert stop == pytest.approx(events[1].start + bench.ramp(0.122474) + 1.25 * 0.4)
    events, _ = bench.sequence(run.edges[1], 0, 0.122474, 0.551157)
    starts = [event.start for event in events]
    assert starts[1] - starts[0] == pytest.approx(sharp + 0.5)                        # quiet
    assert starts[2] - starts[1] == pytest.approx(sharp + 0.5)
    assert starts[4] - starts[3] == pytest.approx(sharp + 2 * 2.0 + 0.3)


def test_dwell_holds_from_the_last_capture_on():
    run = calibrated(cell_run(corners.load("typ")))
    bench = run.bench
    clear = run.edges[2]
    for side in range(4):
        bench.settle[(clear.name, side, 1)] = {"Q": [(0.0005, 0.4), (0.551157, 4.0)]}
    sharp = bench.sharp()
    dwell = 2 * 2.0 + 0.3
    for side, steps in ((0, 3), (1, 4), (2, 2), (3, 3)):
        events, _ = bench.sequence(clear, side, 0.122474, 0.551157)
        gaps = [later.start - earlier.start - sharp for earlier, later in zip(events, events[1:])]
        assert len(gaps) == steps
        assert gaps[0] == pytest.approx(0.5)                                            # before the capture
        assert gaps[1] == pytest.approx(1.25 * 4.0)                                     # the capture's own, longer
        assert gaps[2:] == [pytest.approx(dwell)] * (steps - 2)
    assert bench.held_from(clear, 0, 3) == 1
    assert bench.held_from(run.edges[0], 0, 1) == 0                                    # nothing moves: the last step


def test_stimulus_step_must_be_pin_and_level():
    with pytest.raises(char.DeckError):
        char.parse_assignment("RESET_B=2", CELL)
    with pytest.raises(char.DeckError):
        char.parse_assignment("=1", CELL)


def test_cell_without_arcs_is_refused():
    use = corners.load("typ")
    entry = catalogue.load("sky130_fd_sc_hd__sdfxtp_1")
    with pytest.raises(char.CharError, match="no arcs"):
        char.edges_of(entry, kitlib.for_use(use))


def test_slowest_side_state_in_both_orders():
    fast, slow = (0.300, 0.050), (0.320, 0.045)
    assert char.slowest([fast, slow]) == (0.320, 0.050)
    assert char.slowest([slow, fast]) == (0.320, 0.050)
    with pytest.raises(char.CharError):
        char.slowest([])


def test_clear_arc_runs_every_side_state():
    run = cell_run(corners.load("typ"))
    clear = [edge for edge in run.edges if edge.arc["timing_type"] == "clear"][0]
    assert len(clear.sides) == 4
    items = run.grid_items(clear, clear.index_1[:1], clear.index_2[:1])
    assert sorted(point.side for point, _ in items) == [0, 1, 2, 3]
    texts = [text for _, text in items]
    assert len(set(texts)) == 4


def test_blocks_spread_over_the_workers(monkeypatch):
    run = cell_run(corners.load("typ"))
    seen = []

    def fake_run_decks(jobs, decks, log=None, records=None):
        seen.append((jobs, [[block.name for block in deck.blocks] for deck in decks]))
        return [{block.name: {} for block in deck.blocks} for deck in decks]
    monkeypatch.setattr(char, "run_decks", fake_run_decks)
    def items(count, text):
        return [(char.Point(f"k{n}", None, 0.1 * n, 0.01, marker="CLK"), text) for n in range(count)]
    blocks = [("big", items(5, "a")), ("small", items(1, "b")), ("middle", items(3, "c")), ("empty", [])]
    char.run_blocks(run.bench, blocks, 2)
    assert seen == [(2, [["big"], ["middle", "small"]])]
    char.run_blocks(run.bench, blocks, 1)
    assert seen[-1] == (1, [["big", "middle", "small"]])


def transition_table(values):
    return char.model.Table("rise_transition", [0.1, 1.5, 3.0], [0.01, 0.1, 0.5], values)


def test_load_limit_where_the_transition_reaches_the_limit():
    # at slew 1.5 ns the row is 0.5, 1.0, 2.5 ns, so 1.5 ns is reached a third of the way from 0.1 to 0.5 pF
    table = transition_table([[0.1, 0.6, 2.0], [0.5, 1.0, 2.5], [0.9, 1.4, 2.9]])
    assert char.load_limit(table, 1.5) == pytest.approx(0.1 + 0.4 / 3)
    assert char.load_limit(transition_table([[0.1, 0.2, 0.3]] * 3), 1.5) == pytest.approx(0.5)
    assert char.load_limit(transition_table([[1.6, 1.7, 1.8]] * 3), 1.5) == pytest.approx(0.01)


def test_load_limit_takes_the_least_of_two_tables():
    low = transition_table([[0.5, 1.0, 2.5]] * 3)
    high = transition_table([[0.5, 1.4, 1.6]] * 3)
    assert char.pin_load_limit([low, high], 1.5) == pytest.approx(0.1 + 0.4 / 3)
    assert char.pin_load_limit([high, low], 1.5) == pytest.approx(0.1 + 0.4 / 3)
    with pytest.raises(char.CharError):
        char.pin_load_limit([], 1.5)


def test_calibration_quiet_gap_covers_the_slowest_edge_at_the_first_load_in_both_orders():
    fast = {("rise", 0, 1, "Q"): [(0.001, 0.3), (0.5, 3.0)]}
    slow = {("fall", 0, 4, "Q"): [(0.5, 2.0), (0.001, 0.6)]}
    for settle in ({**fast, **slow}, {**slow, **fast}):
        moving, quiet, _, _ = char.calibration(settle, [(0.001, 0.02)], [(0.001, 0.3)], 0.001)
        assert quiet == pytest.approx(1.25 * 0.6)
        assert moving[("fall", 0, 4)]["Q"] == [(0.001, 0.6), (0.5, 2.0)]


def test_calibration_keeps_the_fastest_slew_and_the_slowest_response_in_both_orders():
    settle = {("rise", 0, 1, "Q"): [(0.001, 0.3), (0.5, 3.0)]}
    rise, fall = (0.5, 0.30), (0.5, 0.20)
    quick, slow = (0.5, 1.2), (0.5, 1.5)
    for slews, responses in (([rise, fall], [quick, slow]), ([fall, rise], [slow, quick])):
        _, _, fastest, response = char.calibration(settle, slews + [(0.001, 0.02)], responses + [(0.001, 0.3)], 0.001)
        assert fastest == [(0.001, 0.02), (0.5, 0.20)]
        assert response == [(0.001, 0.3), (0.5, 1.5)]


def test_calibration_refuses_a_step_that_moves_at_one_load_only():
    settle = {("rise", 0, 1, "Q"): [(0.001, 0.3)]}
    with pytest.raises(char.CharError, match="step 2 moves Q at one load only"):
        char.calibration(settle, [(0.001, 0.02)], [(0.001, 0.3)], 0.001)
    with pytest.raises(char.CharError, match="no step"):
        char.calibration({}, [(0.001, 0.02)], [(0.001, 0.3)], 0.001)


# TIMESTEP STUDY
def study_values(run, items, errors_ps):
    """Results of the study points: the reference at 100 ps and 40 ps, each candidate off by errors_ps[share]."""
    values = {}
    vdd = run.use.vdd
    for point, _ in items:
        error = 0.0 if point.key.startswith("s") else errors_ps[point.share] * 1e-3
        rail = (0.0, vdd) if point.edge.output == "rise" else (vdd, 0.0)
        values.update({f"{point.key}_pre": rail[0], f"{point.key}_end": rail[1],
                       f"{point.key}_delay": (0.1 + error) * 1e-9, f"{point.key}_slew": (0.04 + error) * 1e-9})
    return values


@pytest.mark.parametrize("errors, chosen", [
    ({25: 0.0, 12: 0.1, 8: 0.5}, 12),     # 1/8 is past 0.2 ps on the 40 ps slew
    ({25: 0.0, 12: 0.19, 8: 0.19}, 8),
    ({25: 0.0, 12: 0.21, 8: 0.1}, 8),     # 1/12 just past, 1/8 inside: the coarsest that agrees
    ({25: 0.3, 12: 0.3, 8: 0.3}, 25),     # none agrees: the finest, which then fails the run
])
def test_study_picks_the_coarsest_step_that_agrees(errors, chosen):
    run = calibrated(cell_run(corners.load("typ")))
    items = run.study_items()
    run.read_study(items, study_values(run, items, errors))
    assert run.bench.steps_per_slew == chosen
    assert all(row["steps_per_slew"] == chosen for row in run.study)
    assert all(row["pass"] for row in run.study) == (errors[chosen] <= 0.2)


def test_study_with_a_failed_point_stops():
    run = calibrated(cell_run(corners.load("typ")))
    items = run.study_items()
    values = study_values(run, items, {25: 0.0, 12: 0.0, 8: 0.0})
    values[f"{items[1][0].key}_delay"] = None
    with pytest.raises(char.CharError, match="timestep study"):
        run.read_study(items, values)


def test_block_costs_add_up_by_kind():
    records = [{"kind": "grid", "runs": [{"sim_ns": 4.0, "cpu_s": 1.0}, {"sim_ns": 6.0, "cpu_s": 2.0}]},
               {"kind": "calibration", "runs": [{"sim_ns": 40.0, "cpu_s": 3.0}]},
               {"kind": "grid", "runs": [{"sim_ns": 2.0, "cpu_s": 0.5}]}]
    assert char.block_costs(records) == {"grid": (2, 3, 12.0, 3.5), "calibration": (1, 1, 40.0, 3.0)}
    assert char.block_costs([]) == {}


# CALIBRATION READING
def settling_values(run, point, rise_at_ns):
    """Q low before and after each step but the capture's, which rises at rise_at_ns after it starts."""
    vdd = run.use.vdd
    events, _ = run.bench.sequence(point.edge, point.side, point.slew, point.load)
    values = {}
    for number, event in enumerate(events):
        name = f"{point.key}_{number}_q"
        moved = number == 1
        values.update({f"{name}_b": 0.0, f"{name}_a": vdd if moved else 0.0, f"{name}_f": None,
                       f"{name}_r": (event.start + rise_at_ns) * 1e-9 if moved else None})
    return values


def test_settling_is_read_from_the_capture():
    run = cell_run(corners.load("typ"))
    run.bench.first_load = 0.0005
    point, text = run.bench.edge_point(run.edges[0], 0.01, 0.0005, prefix="k", settling=True)
    assert "_1_q_r when v(Q)=1.782 rise=1" in text
    values = settling_values(run, point, 0.45)
    assert run.bench.read_settling(point, values, "t") == {(1, "Q"): pytest.approx(0.45)}


@pytest.mark.parametrize("damage, message", [
    (lambda values, key: values.update({f"{key}_0_q_a": None}), "not at a rail after step 1"),
    (lambda values, key: values.update({f"{key}_0_q_b": 0.9}), "not at a rail before step 1"),
    (lambda values, key: values.update({f"{key}_1_q_r": None}), "does not settle"),
    (lambda values, key: values.update({f"{key}_1_q_r": 50e-9}), "does not settle"),
])
def test_settling_with_a_failed_or_garbled_measure_stops(damage, message):
    run = cell_run(corners.load("typ"))
    run.bench.first_load = 0.0005
    point, _ = run.bench.edge_point(run.edges[0], 0.01, 0.0005, prefix="k", settling=True)
    values = settling_values(run, point, 0.45)
    damage(values, point.key)
    with pytest.raises(char.CharError, match=message):
        run.bench.read_settling(point, values, "t")


def test_a_passing_table_left_out_with_its_group_is_reported_so():
    use = corners.load("typ")
    run = char.CellRun(catalogue.load(CELL), use, kitlib.for_use(use), char.netlist_path(CELL, "extracted"), 1)
    rise, fall = [table for table in run.constraints if table.arc["timing_type"] == "hold_rising"]
    rise.failed.append("misses")
    assert run.leave_out([rise, fall], "D", "hold_rising")
    assert fall.dropped and not rise.dropped
    assert [entry["arc"] for entry in run.left_out] == [rise.name, fall.name]
    assert constraint.report(fall)["dropped"] and "passed, left out with" in run.left_out[1]["reasons"][0]
