import pytest

from jetlvf import catalogue, char, corners, kitlib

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


def test_calibrated_windows_change_the_key():
    run = cell_run(corners.load("typ"))
    before = grid_key(run)
    run.bench.settle = [(0.0005, 0.3), (0.55, 2.0)]
    run.bench.slews = [(0.0005, 0.02), (0.55, 1.0)]
    assert grid_key(run) != before


def test_index_values_come_from_the_kit_table():
    use = corners.load("cold-40")
    run = cell_run(use)
    kit = kitlib.for_use(use)
    edge = run.edges[0]
    index_1, index_2 = kit.index_values(CELL, "Q", "CLK", "rising_edge", "cell_rise")
    assert (edge.index_1, edge.index_2) == (list(index_1), list(index_2))
    assert edge.index_2[-1] == pytest.approx(0.8865, abs=1e-4)


def test_window_and_step_follow_the_load():
    run = cell_run(corners.load("typ"))
    bench = run.bench
    bench.settle = [(0.001, 0.4), (0.5, 3.0)]
    bench.slews = [(0.001, 0.02), (0.5, 1.0)]
    assert bench.window(0.001) == pytest.approx(2 * 0.4 + 0.3)
    assert bench.window(0.2505) == pytest.approx(2 * 1.7 + 0.3)
    assert bench.window(1.0) == pytest.approx(2 * 6.0 + 0.3)
    assert bench.step(0.001) == pytest.approx(0.02 / 25)
    assert bench.step(0.5) == pytest.approx(0.01)


def test_stimulus_step_must_be_pin_and_level():
    with pytest.raises(char.DeckError):
        char.parse_assignment("RESET_B=2", CELL)
    with pytest.raises(char.DeckError):
        char.parse_assignment("=1", CELL)


def test_cell_without_arcs_is_refused():
    use = corners.load("typ")
    entry = catalogue.load("sky130_fd_sc_hd__dlxtn_1")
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


def test_calibration_keeps_the_longest_settle_and_the_fastest_slew_in_both_orders():
    rise, fall = (0.5, 1.2, 0.30), (0.5, 1.5, 0.20)
    for measured in ([rise, fall], [fall, rise]):
        settle, slews = char.calibration(measured + [(0.001, 0.3, 0.02)])
        assert settle == [(0.001, 0.3), (0.5, 1.5)]
        assert slews == [(0.001, 0.02), (0.5, 0.20)]
