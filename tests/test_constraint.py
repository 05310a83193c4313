import dataclasses

import pytest

from jetlvf import catalogue, char, constraint, tables


def probe(probed_ns, error_ns):
    return tables.Probe("rise_constraint", 0.1, 0.1, probed_ns + error_ns, probed_ns, abs(error_ns), True)


@pytest.mark.parametrize("probed_ns, error_ps, inside", [
    (0.02, 1.999, True), (0.02, 2.001, False),        # the 2 ps floor
    (0.3, 14.99, True), (0.3, 15.01, False),          # 5 % of 300 ps
    (-0.3, 15.01, False), (-0.3, 14.99, True),
])
def test_keep_bound_just_inside_and_past(probed_ns, error_ps, inside):
    assert constraint.within_bound(probe(probed_ns, error_ps * 1e-3)) is inside


def test_worst_probe_in_both_orders():
    small, large = probe(0.1, 0.5e-3), probe(0.1, 1.5e-3)
    assert tables.worst([small, large]) is large
    assert tables.worst([large, small]) is large


@pytest.mark.parametrize("values, reason", [
    ({}, "no status"),
    ({"k_status": None}, "no status"),
    ({"k_status": 4.0, "k_value": 1e-10, "k_reference": 3e-10, "k_runs": 20.0}, "never disagree"),
    ({"k_status": 9.0}, "unknown search status 9"),
    ({"k_status": 0.0, "k_value": None, "k_reference": 3e-10, "k_runs": 20.0}, "no value"),
])
def test_a_failed_or_garbled_search_never_gives_a_value(values, reason):
    got, why = constraint.read_search("k", values)
    assert got is None and reason in why


def test_a_search_result_in_ns():
    got, why = constraint.read_search("k", {"k_status": 0.0, "k_value": 7.15e-11, "k_reference": 3.7e-10,
                                            "k_runs": 18.0})
    assert why is None and got == (pytest.approx(0.0715), pytest.approx(0.37), 18)


def test_linear_interpolation_off_the_grid_and_in_the_last_interval():
    index, values = [0.01, 0.5, 1.5], [0.2, 0.9, 2.4]
    assert constraint.linear(index, values, 0.255) == pytest.approx(0.2 + 0.7 * 0.245 / 0.49)
    assert constraint.linear(index, values, 1.0) == pytest.approx(0.9 + 1.5 * 0.5)
    assert constraint.linear(index, values, 2.0) == pytest.approx(0.9 + 1.5 * 1.5)


def test_chunks_keep_every_search_once():
    items = list(range(19))
    parts = constraint.chunks(items, 8)
    assert [len(part) for part in parts] == [8, 8, 3] and sum(parts, []) == items


class FakeBench:
    class use:
        vdd = 1.8

    class thresholds:
        input_rise = input_fall = output_rise = output_fall = 50.0

    class entry:
        inputs = ["CLK", "D", "RESET_B"]
        outputs = ["Q"]

    quiet = 0.6
    first_load = 0.0005
    state_nodes = []

    def dwell(self, load):
        return 1.3

    def sharp(self):
        return 0.0167

    def ramp(self, slew, edge="rise"):
        return slew / 0.6


def setup_table():
    return constraint.Constraint("cell", {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                                 "rise_constraint", "push_out", {"CLK": 0, "D": 0, "RESET_B": 0}, ["RESET_B=1"],
                                 ("D", 1), ("CLK", 1), ("Q", 1), 2, [], [0.01, 0.5, 1.5], [0.01, 0.5, 1.5])


def field(text, name):
    for line in text.splitlines():
        if line.startswith(f"let {name} = "):
            return line.split("= ", 1)[1]
    raise AssertionError(f"no {name} in the search text")


@pytest.mark.parametrize("halfwidth", [None, 0.02, 0.002, "s_pw"])
def test_a_narrow_start_reaches_the_architectures_last_doubling_and_no_further(halfwidth):
    search = constraint.SearchBench(FakeBench())
    text = search.text(setup_table(), 1.5, 0.5, 0.1, "k", "test", halfwidth=halfwidth)
    widest = 1.5 / 0.6 + 0.5 / 0.6 + constraint.MARGIN_NS
    smallest = constraint.FORECAST_MIN_NS if halfwidth == "s_pw" else widest if halfwidth is None else halfwidth
    doublings = int(text.split("if (s_doublings ge ", 1)[1].split(")")[0])
    cap = float(text.split("(s_width ge ", 1)[1].split(")")[0]) * 1e9
    assert smallest * 2 ** doublings >= widest * 2 ** constraint.DOUBLINGS * (1 - 1e-5)   # six digits in the text
    assert smallest * 2 ** (doublings - 1) < widest * 2 ** constraint.DOUBLINGS
    assert cap == pytest.approx(widest * 2 ** constraint.DOUBLINGS, rel=1e-6)


def pulse_table(pin, table_kind):
    return constraint.Constraint("cell", {"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width"},
                                 table_kind, "push_out", {}, [], (pin, 1), (pin, 0), ("Q", 1), 1, [],
                                 [0.01, 0.5, 1.5], None)


@pytest.mark.parametrize("coarse, fine, agrees", [
    (0.2000, 0.20124, True), (0.2000, 0.20126, False),      # 1.24 and 1.26 ps against 1.25 ps
    (0.20126, 0.2000, False), (0.20124, 0.2000, True),
])
def test_the_step_study_just_inside_and_past_its_tolerance(coarse, fine, agrees):
    assert constraint.step_agrees(coarse, fine, 0.00125)[1] is agrees


@pytest.mark.parametrize("values, passes", [
    ((0.1000, 0.10024, 0.1001), True), ((0.1000, 0.10026, 0.1001), False),
    ((0.10026, 0.1000, 0.1001), False), ((0.1001, 0.10024, 0.1000), True),
])
def test_the_noise_judge_just_under_and_just_past_a_quarter_ps(values, passes):
    spread, agrees = constraint.noise_agrees(values)
    assert agrees is passes and spread == pytest.approx(max(values) - min(values))


def test_a_noise_study_needs_two_shifts():
    with pytest.raises(constraint.ConstraintError):
        constraint.noise_agrees([0.1])


@pytest.mark.parametrize("shared, own, agrees", [
    (0.3715, 0.3700, True), (0.3719, 0.3700, False),       # 0.41 % and 0.51 %
    (0.3700, 0.3719, False), (0.3700, 0.3715, True),
    (0.0, 0.0, True), (0.0001, 0.0, False),                 # hold-off references are zero
])
def test_a_shared_reference_just_inside_and_past_half_a_percent(shared, own, agrees):
    assert constraint.reference_agrees(shared, own) is agrees


# REFINEMENT SPLIT
def missed(x, y, probed_ns, error_ns):
    return tables.Probe("rise_constraint", x, y, probed_ns + error_ns, probed_ns, abs(error_ns), True)


def grid_table(values):
    table = setup_table()
    table.values = {(x, y): values[i][j] for i, x in enumerate(table.index_1) for j, y in enumerate(table.index_2)}
    return table


def split(table, misses):
    run = constraint.ConstraintRun(None, [table])
    return run.split(table, misses, {})


def test_a_missed_centre_adds_the_midpoint_of_the_bent_axis_only():
    table = grid_table([[0.100, 0.400, 0.45], [0.110, 0.410, 0.46], [0.120, 0.420, 0.47]])
    add_1, add_2 = split(table, [missed(0.255, 0.255, 0.30, 0.04)])
    assert add_1 == set() and add_2 == {(0.01 + 0.5) / 2}


def test_a_missed_edge_midpoint_adds_its_own_axis():
    table = grid_table([[0.100, 0.400, 0.45], [0.110, 0.410, 0.46], [0.120, 0.420, 0.47]])
    assert split(table, [missed(0.255, 0.5, 0.30, 0.04)]) == ({0.255}, set())
    assert split(table, [missed(1.5, 1.0, 0.30, 0.04)]) == (set(), {1.0})


def pulse(values):
    table = pulse_table("CLK", "rise_constraint")
    table.values = {(x, None): value for x, value in zip(table.index_1, values)}
    return table


def ramp_floor(x):
    return x / 0.6


def test_a_pulse_width_knee_is_where_the_floor_meets_the_lower_value():
    table = pulse([0.195, 0.5 / 0.6, 1.5 / 0.6])
    add_1, _ = constraint.split_points(table, [missed(0.255, None, 0.425, 0.089)], ramp_floor)
    assert sorted(add_1) == pytest.approx([0.195 * 0.6])


def test_a_knee_follows_a_centre_probe_above_its_floor():
    # the cell's limit rises from 343 ps through 537.7 ps at the centre, 793 ps/ns, and meets x / 0.6
    table = pulse([0.3433, 0.5 / 0.6, 1.5 / 0.6])
    add_1, _ = constraint.split_points(table, [missed(0.255, None, 0.5377, 0.050)], ramp_floor)
    trend = (0.5377 - 0.3433) / 0.245
    assert sorted(add_1) == pytest.approx([0.01 + (0.3433 - 0.01 / 0.6) / (1 / 0.6 - trend)])


@pytest.mark.parametrize("values", [
    [0.195, 0.5 / 0.6 + 0.0003, 1.5 / 0.6],       # upper end 0.3 ps off its floor
    [0.01 / 0.6 + 0.0002, 0.5 / 0.6, 1.5 / 0.6],  # lower end on its own floor
    [0.0181, 0.5 / 0.6, 1.5 / 0.6],                # knee 0.86 ps of slew from its lower end
    [0.8319, 0.5 / 0.6, 1.5 / 0.6],                # knee 0.86 ps of slew from its upper end
])
def test_no_knee_falls_back_to_the_midpoint(values):
    table = pulse(values)
    add_1, _ = constraint.split_points(table, [missed(0.255, None, 0.425, 0.089)], ramp_floor)
    assert add_1 == {(0.01 + 0.5) / 2}


def test_a_knee_just_inside_its_margin_is_used():
    table = pulse([0.0185, 0.5 / 0.6, 1.5 / 0.6])  # knee at 0.0111 ns, 1.1 ps of slew from its lower end
    add_1, _ = constraint.split_points(table, [missed(0.255, None, 0.425, 0.089)], ramp_floor)
    assert sorted(add_1) == pytest.approx([0.0185 * 0.6])


def test_a_knee_on_a_floor_probe_follows_the_slope_below_its_lower_end():
    # typ CLK low: 242.6 ps at 0.1171 ns and 263.5 ps at 0.1456 ns, both above the floor, so the
    # limit climbs 733 ps/ns into an interval whose centre probe lies on the floor
    table = pulse_table("CLK", "fall_constraint")
    table.index_1 = [0.01, 0.1171, 0.1456, 0.5, 1.5]
    table.values = {(0.01, None): 0.1952, (0.1171, None): 0.2426, (0.1456, None): 0.2635,
                    (0.5, None): 0.5 / 0.6, (1.5, None): 1.5 / 0.6}
    add_1, _ = constraint.split_points(table, [missed(0.3228, None, 0.3228 / 0.6, 0.05)], ramp_floor)
    trend = (0.2426 - 0.2635) / (0.1171 - 0.1456)
    assert sorted(add_1) == pytest.approx([0.1456 + (0.2635 - 0.1456 / 0.6) / (1 / 0.6 - trend)])


def test_a_passing_centre_probe_still_sets_the_knee():
    # the knee check misses while the centre probe passes, and the probe's slope places the knee
    table = pulse_table("CLK", "rise_constraint")
    table.index_1 = [0.01, 2.5, 5.0]
    table.values = {(0.01, None): 1.0117, (2.5, None): 2.5 / 0.6, (5.0, None): 5.0 / 0.6}
    centre = {0: (1.255, 2.5309)}
    [check] = constraint.knee_checks(table, ramp_floor, centre)
    assert check.refine
    add_1, _ = constraint.split_points(table, [check], ramp_floor, centre)
    assert sorted(add_1) == pytest.approx([check.x])
    assert check.x == pytest.approx(2.2389, abs=1e-3)


def test_a_knee_check_gives_the_lower_ends_excess_scaled_to_the_knee():
    # the limit, 197.5 ps and rising slowly, leaves the floor (x / 0.6, 194.7 ps at 0.1168 ns) near 0.1185 ns
    table = pulse_table("CLK", "rise_constraint")
    table.index_1 = [0.01, 0.1168, 0.5, 1.5]
    table.values = {(0.01, None): 0.1950, (0.1168, None): 0.1975, (0.5, None): 0.5 / 0.6, (1.5, None): 1.5 / 0.6}
    [record] = constraint.knee_checks(table, ramp_floor, {})
    trend = (0.1950 - 0.1975) / (0.01 - 0.1168)       # from the point below, 23 ps/ns
    knee = 0.1168 + (0.1975 - 0.1168 / 0.6) / (1 / 0.6 - trend)
    assert record.x == pytest.approx(knee)
    assert record.error == pytest.approx((0.1975 - 0.1168 / 0.6) * (0.5 - knee) / (0.5 - 0.1168))
    assert record.probed == pytest.approx(0.1975 + trend * (knee - 0.1168), abs=1e-6)   # the limit at the knee
    assert not record.refine                   # 2.8 ps against 2.5 % of 197.5 ps


@pytest.mark.parametrize("excess_ps, refine", [(4.9, False), (5.2, True)])
def test_a_knee_check_just_past_its_threshold_refines(excess_ps, refine):
    # flat limit, knee close to the lower end, so the miss is about the excess
    value = 0.200
    low = (value - excess_ps * 1e-3) * 0.6
    table = pulse_table("CLK", "rise_constraint")
    table.index_1 = [0.01, low, 0.5, 1.5]
    table.values = {(0.01, None): 0.195, (low, None): value, (0.5, None): 0.5 / 0.6, (1.5, None): 1.5 / 0.6}
    [record] = constraint.knee_checks(table, ramp_floor, {})
    assert record.refine is refine


def test_no_knee_check_where_both_ends_are_on_the_floor_or_neither_is():
    assert constraint.knee_checks(pulse([0.01 / 0.6, 0.5 / 0.6, 1.5 / 0.6]), ramp_floor, {}) == []
    assert constraint.knee_checks(pulse([0.3, 0.9, 2.6]), ramp_floor, {}) == []
    assert constraint.knee_checks(pulse([0.3, 0.9, 2.6]), lambda x: None, {}) == []


def test_no_knee_check_where_the_knee_lies_past_the_upper_end():
    # a flat limit of 180.1 ps meets the floor exactly at the upper end, where the table is exact
    table = pulse_table("CLK", "rise_constraint")
    table.index_1 = [0.01, 0.10806, 0.5, 1.5]
    table.values = {(0.01, None): 0.1801, (0.10806, None): 0.10806 / 0.6, (0.5, None): 0.5 / 0.6,
                    (1.5, None): 1.5 / 0.6}
    assert constraint.knee_checks(table, ramp_floor, {0: (0.05903, 0.1801)}) == []


def test_a_knee_check_is_named_as_such_when_it_leaves_a_table_out():
    record = constraint.KneeCheck("fall_constraint", 0.1581, None, 0.2826, 0.2632, 0.0194, True)
    assert isinstance(record, tables.Probe) and not constraint.within_bound(record)


# CLOCK PULSE CAPTURES
class FakeKit:
    def index_values(self, cell, pin, related_pin, timing_type, table):
        return [0.01, 0.5, 1.5], None


def pulse_entry(edges, pin="CLK"):
    entry = catalogue.load("sky130_fd_sc_hd__dfrtp_4")
    arc = {"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width", "edge": edges}
    return dataclasses.replace(entry, constraints=[arc])


def pulse_edge(level, table="rise_constraint", criterion="push_out"):
    return {"table": table, "criterion": criterion, "start": {"CLK": 0, "D": 1, "RESET_B": 0},
            "prepare": ["RESET_B=1"], "first": "CLK=1", "second": "CLK=0", "output": f"Q={level}",
            "timed": "first"}


@pytest.mark.parametrize("levels", [(1, 0), (0, 1)])
def test_a_clock_pulse_takes_both_values_with_the_first_edge_as_its_own(levels):
    found = constraint.constraints_of(pulse_entry([pulse_edge(level) for level in levels]), FakeKit())
    assert len(found) == 1
    table = found[0]
    assert [capture.capture for capture in table.captures] == [str(level) for level in levels]
    assert table.captures[0] is table and not table.others[0].others


@pytest.mark.parametrize("levels", [(1,), (0, 0), (1, 0, 1)])
def test_a_clock_pulse_without_one_edge_for_each_value_fails_with_the_cell(levels):
    with pytest.raises(constraint.ConstraintError, match="sky130_fd_sc_hd__dfrtp_4 CLK min_pulse_width"):
        constraint.constraints_of(pulse_entry([pulse_edge(level) for level in levels]), FakeKit())


def test_a_capture_that_is_no_push_out_fails():
    with pytest.raises(constraint.ConstraintError, match="taking a 0|takes a 0"):
        constraint.constraints_of(pulse_entry([pulse_edge(1), pulse_edge(0, criterion="hold_off")]), FakeKit())


def test_a_set_or_clear_pulse_and_every_other_table_take_one_edge():
    edge = dict(pulse_edge(0), first="RESET_B=0", second="RESET_B=1", table="fall_constraint")
    assert len(constraint.constraints_of(pulse_entry([edge], pin="RESET_B"), FakeKit())[0].captures) == 1
    with pytest.raises(constraint.ConstraintError, match="2 edges"):
        constraint.constraints_of(pulse_entry([edge, dict(edge, output="Q=1")], pin="RESET_B"), FakeKit())


def test_the_catalogue_clock_pulses_take_both_values():
    kit = FakeKit()
    for cell in ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfsbp_1", "sky130_fd_sc_hd__dlclkp_2",
                 "sky130_fd_sc_hd__dlxtn_1"):
        entry = catalogue.load(cell)
        for table in constraint.constraints_of(entry, kit):
            if table.arc["timing_type"] == "min_pulse_width" and entry.pin(table.arc["pin"]).get("clock"):
                assert sorted(capture.output[1] for capture in table.captures) == [0, 1], (cell, table.name)


def test_a_point_of_a_clock_pulse_searches_each_capture_and_keeps_the_longer():
    table = constraint.constraints_of(pulse_entry([pulse_edge(1), pulse_edge(0)]), FakeKit())[0]
    search = constraint.SearchBench(FakeBench())
    text = search.point_text(table, 0.5, None, 0.2, "k", "test")
    assert text.count("while s_phase lt 9") == 2
    assert 'echo "kc1_value' in text and 'echo "kc0_value' in text and 'echo "k_binds' in text
    assert text.index('"kc0_value') < text.index("if s_chi1 gt s_hi") < text.index('"k_value')
    with pytest.raises(constraint.ConstraintError):
        search.point_text(table, 0.5, None, 0.2, "k", "test", reference="0")


def test_the_window_ends_a_settled_tail_after_the_later_searched_edge_with_no_event_after_it():
    bench = FakeBench()
    search = constraint.SearchBench(bench)
    table = setup_table()
    events, _, searched = search.layout(table, 0.5, 0.5)
    assert events == [] and len(searched) == 2
    assert search.tail() == max(bench.quiet, bench.dwell(bench.first_load))
    text = search.text(table, 0.5, 0.5, 0.1, "k", "test")
    assert "let s_stop = s_b1 + " in text and "let s_end = s_stop - 2 * " in text


def test_the_clock_gate_names_its_latch_node_on_the_holds_and_none_on_gating_off():
    found = {table.name: table for table in constraint.constraints_of(catalogue.load("sky130_fd_sc_hd__dlclkp_2"),
                                                                      FakeKit())}
    assert found["GATE_CLK_setup_rising_fall_constraint"].nodes == []
    assert found["GATE_CLK_setup_rising_fall_constraint"].criterion == "hold_off"
    assert found["GATE_CLK_hold_rising_rise_constraint"].nodes == ["a_477_413#"]
    assert found["GATE_CLK_hold_rising_fall_constraint"].nodes == ["a_477_413#"]
    assert found["GATE_CLK_hold_rising_fall_constraint"].criterion == "push_out"


@pytest.mark.parametrize("binds", ["1", "0"])
def test_the_report_gives_each_capture_and_the_one_that_binds(tmp_path, binds):
    table = constraint.constraints_of(pulse_entry([pulse_edge(1), pulse_edge(0)]), FakeKit())[0]
    found = {"1": 0.195, "0": 0.234} if binds == "0" else {"1": 0.234, "0": 0.195}
    table.binds[(0.01, None)], table.by_capture[(0.01, None)] = binds, found
    entry = constraint.report(table)
    assert entry["binds"] == [[0.01, binds, found]]
    cell = {"cell": "cell", "probe_worst": {}, "added": {}, "capacitance_pf": {}, "power": None, "study": [],
            "supply_settle_ns": [], "study_candidates": [], "steps_per_slew": 12, "constraints": [entry], "blocks": [],
            "left_out": []}
    path = tmp_path / "report.txt"
    char.write_text_report(path, {"use": "typ", "temp": 25, "vdd": 1.8, "section": "tt_mm", "outside_models": False,
                                  "cells": [cell]})
    line = next(line for line in path.read_text().splitlines() if line.startswith("| CLK_CLK_min_pulse_width"
                                                                                 "_rise_constraint | 0.01 |"))
    taking_1, taking_0 = (found["1"] * 1e3, found["0"] * 1e3)
    assert line == f"| CLK_CLK_min_pulse_width_rise_constraint | 0.01 | {taking_1:.2f} | {taking_0:.2f} | {binds} |"
