import dataclasses
import math
import os
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest
from liberty.parser import parse_liberty

from jetlvf import catalogue, char, corners, deck, kitlib, model, power, tables

CELL = "sky130_fd_sc_hd__dfrtp_4"
CASES = Path(__file__).parent / "cases"
LIB_DIR = Path(os.environ.get("JETLVF_LIB_DIR", deck.ROOT / "build" / "lib"))
VDD = 1.8


def cell_run(entry=None):
    use = corners.load("typ")
    entry = entry or catalogue.load(CELL)
    return char.CellRun(entry, use, kitlib.for_use(use), char.netlist_path(CELL, "extracted"), 1)


def with_states(states):
    return dataclasses.replace(catalogue.load(CELL), leakage=states)


# ENERGY ARITHMETIC
def test_energy_subtracts_leakage_and_the_load_by_hand():
    # 0.2 pC from VPWR and 0.01 pC from the n-well, 10 pA for 5 ns, 0.1 pF charged by 1.8 V
    charges = (-0.2e-12, -0.01e-12)
    got = power.internal_energy(charges, VDD, 10e-12, 5e-9, [(0.1e-12, 1.8)])
    assert got == pytest.approx(0.21e-12 * 1.8 - 10e-12 * 1.8 * 5e-9 - 0.1e-12 * 1.8 * 1.8, rel=1e-12)
    assert got == pytest.approx(0.054e-12, rel=1e-3)
    # a second output that rises into 5 fF takes its charge too, one that falls takes none
    both = power.internal_energy(charges, VDD, 10e-12, 5e-9, [(0.1e-12, 1.8), (5e-15, 1.79), (5e-15, -1.8)])
    assert both == pytest.approx(got - 5e-15 * 1.79 * 1.8, rel=1e-12)


def test_energy_signs():
    assert power.supplied_energy((-1e-13, 0.0), VDD) == pytest.approx(1.8e-13)
    assert power.supplied_energy((1e-13, 0.0), VDD) == pytest.approx(-1.8e-13)     # charge back into VPWR
    fall = power.internal_energy((-1e-13,), VDD, 0.0, 1e-9, [(0.1e-12, -1.8)])
    assert fall == pytest.approx(1.8e-13)                                              # a fall takes no load charge
    assert power.internal_energy((-1e-13,), VDD, 1e-12, 1e-9) < power.internal_energy((-1e-13,), VDD, 0.0, 1e-9)


def test_leakage_mean():
    assert power.mean([1.0, 2.0, 6.0]) == pytest.approx(3.0)
    with pytest.raises(power.PowerError):
        power.mean([])


def test_units_from_the_kit_header():
    header = kitlib.for_use(corners.load("typ")).header
    got = power.units(header)
    assert (got.leakage_w, got.energy_j, got.load_f) == (1e-9, 1e-12, 1e-12)
    garbled = dataclasses.replace(header, attributes={**header.attributes, "leakage_power_unit": "1nJ"})
    with pytest.raises(power.PowerError, match="leakage_power_unit"):
        power.units(garbled)


# LEAKAGE STATES
def test_the_catalogue_states_cover_every_reachable_state_once():
    states = power.leakage_states(catalogue.load(CELL))
    assert len(states) == 12
    for reset in (0, 1):
        for clock in (0, 1):
            for data in (0, 1):
                for stored in ((0, 1) if reset else (0,)):
                    levels = {"RESET_B": reset, "CLK": clock, "D": data, "Q": stored}
                    assert power.state_of(states, levels, "t").outputs == {"Q": stored}
    with pytest.raises(power.PowerError, match="0 leakage states"):
        power.state_of(states, {"RESET_B": 0, "CLK": 0, "D": 0, "Q": 1}, "t")


def test_an_output_that_the_levels_leave_out_takes_the_states_own():
    states = power.leakage_states(catalogue.load("sky130_fd_sc_hd__dfsbp_1"))
    assert power.state_of(states, {"CLK": 1, "D": 0, "SET_B": 0, "Q": 1}, "t").when == "CLK&!D&!SET_B&Q&!Q_N"
    assert power.state_of(states, {"CLK": 0, "D": 1, "SET_B": 1, "Q_N": 1}, "t").when == "!CLK&D&SET_B&!Q&Q_N"
    with pytest.raises(power.PowerError, match="0 leakage states"):
        power.state_of(states, {"CLK": 0, "D": 0, "SET_B": 0, "Q": 0}, "t")


@pytest.mark.parametrize("state, words", [
    ({"when": "RESET_B&&Q", "start": {"CLK": 0, "D": 0, "RESET_B": 1}}, "garbled"),
    ({"when": "SET_B&!Q", "start": {"CLK": 0, "D": 0, "RESET_B": 1}}, "SET_B"),
    ({"when": "RESET_B&Q", "start": {"CLK": 0, "D": 0, "RESET_B": 0}}, "does not allow"),
    ({"when": "!RESET_B&!CLK", "start": {"CLK": 0, "D": 0, "RESET_B": 0}}, "open"),
    ({"when": "!RESET_B&!Q", "start": {"CLK": 0, "D": 0}}, "start must give every input"),
    ({"when": "RESET_B&!Q", "start": {"CLK": 0, "D": 0, "RESET_B": 0}, "prepare": ["Q=1"]}, "no input"),
    ({"start": {"CLK": 0, "D": 0, "RESET_B": 0}}, "no when"),
])
def test_bad_state_names_the_cell_and_the_state(state, words):
    with pytest.raises(power.PowerError) as error:
        power.leakage_states(with_states([state]))
    assert CELL in str(error.value) and words in str(error.value)
    if "when" in state:
        assert state["when"] in str(error.value)


def test_state_given_twice_or_none_fails():
    state = {"when": "!RESET_B&!Q", "start": {"CLK": 0, "D": 0, "RESET_B": 0}}
    with pytest.raises(power.PowerError, match="twice"):
        power.leakage_states(with_states([state, dict(state)]))
    with pytest.raises(power.PowerError, match="no leakage states"):
        power.leakage_states(with_states([]))


# LEAKAGE READING
def leakage_values(run, quarters=(12e-12, 12e-12), q_level=None):
    values = {}
    for point, _ in run.power.leakage_items:
        for part, current in zip("ab", quarters):
            values[f"{point.key}_vvpwr_{part}"] = -0.1 * current
            values[f"{point.key}_vvpb_{part}"] = -0.9 * current
        level = point.state.outputs["Q"] if q_level is None else q_level
        values[f"{point.key}_q_max"] = level * VDD + 0.01
        values[f"{point.key}_q_min"] = level * VDD - 0.01
    return values


@pytest.fixture
def measured():
    run = cell_run()
    run.power.blocks()
    return run


def test_leakage_is_read_and_written_in_the_header_unit(measured):
    measured.power.read_leakage(measured.power.leakage_items, leakage_values(measured, (12e-12, 12.1e-12)))
    when = measured.power.states[0].when
    assert measured.power.leakage[when].current_a == pytest.approx(12.05e-12)
    assert measured.power.leakage_power(when) == pytest.approx(1.8 * 12.05e-12 / 1e-9)


def test_cell_leakage_power_is_the_mean_of_the_states(measured):
    values = leakage_values(measured)
    first = measured.power.leakage_items[0][0].key
    for part in "ab":
        values[f"{first}_vvpb_{part}"] = -0.9 * 12e-12 - 24e-12     # one state at three times the others
    measured.power.read_leakage(measured.power.leakage_items, values)
    cell = model.Cell(CELL, 1.0, [], [])
    measured.power.attach(cell)
    assert len(cell.leakage_power) == 12
    assert cell.cell_leakage_power == pytest.approx(1.8 * 14e-12 / 1e-9)


@pytest.mark.parametrize("change, flat", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_leakage_must_be_flat_over_the_window(measured, change, flat):
    values = leakage_values(measured, (12e-12 * (1 + change / 2), 12e-12 * (1 - change / 2)))
    if flat:
        measured.power.read_leakage(measured.power.leakage_items, values)
    else:
        with pytest.raises(power.PowerError, match="still moves"):
            measured.power.read_leakage(measured.power.leakage_items, values)


@pytest.mark.parametrize("spread, flat", [(0.9e-15, True), (1.1e-15, False)])
def test_small_leakage_may_move_by_a_femtoampere(measured, spread, flat):
    values = leakage_values(measured, (20e-15 + spread / 2, 20e-15 - spread / 2))
    if flat:
        measured.power.read_leakage(measured.power.leakage_items, values)
    else:
        with pytest.raises(power.PowerError, match="still moves"):
            measured.power.read_leakage(measured.power.leakage_items, values)


@pytest.mark.parametrize("damage, words", [
    (lambda values, key: values.pop(f"{key}_vvpb_a"), "failed"),
    (lambda values, key: values.update({f"{key}_vvpwr_b": None}), "failed"),
    (lambda values, key: values.update({f"{key}_q_max": None}), "failed"),
    (lambda values, key: values.update({f"{key}_q_max": 0.19}), "Q reaches"),          # just past 10 % of 1.8 V
    (lambda values, key: values.update({f"{key}_vvpb_a": 1e-11, f"{key}_vvpb_b": 1e-11}), "flows back"),
])
def test_garbled_or_missing_leakage_measure_fails(measured, damage, words):
    values = leakage_values(measured, q_level=0)
    first = measured.power.leakage_items[0][0]
    assert first.state.outputs == {"Q": 0}
    values[f"{first.key}_q_max"] = 0.17
    damage(values, first.key)
    with pytest.raises(power.PowerError) as error:
        measured.power.read_leakage(measured.power.leakage_items[:1], values)
    assert words in str(error.value)
    assert CELL in str(error.value) and first.state.when in str(error.value)


def test_q_at_the_other_rail_than_the_when_fails(measured):
    values = leakage_values(measured)
    q_high = next(point for point, _ in measured.power.leakage_items if point.state.outputs == {"Q": 1})
    values[f"{q_high.key}_q_min"] = 0.0
    with pytest.raises(power.PowerError, match=f"{q_high.state.when}: Q reaches 0.000 V"):
        measured.power.read_leakage(measured.power.leakage_items, values)


def test_leakage_block_restores_the_options_after_every_run(measured):
    for _, text in measured.power.leakage_items:
        lines = text.splitlines()
        assert lines[1] == f"option {power.LEAKAGE_OPTIONS}"
        assert lines[-1] == f"option {power.DEFAULT_OPTIONS}"
        assert sum(line.startswith("tran ") for line in lines) == 1
    assert "gmin=1e-12" in power.DEFAULT_OPTIONS and "method=trap" in power.DEFAULT_OPTIONS
    assert "gmin" not in deck.OPTIONS and "method" not in deck.OPTIONS


# EDGE ENERGY
def edge_values(point, charge, pre, end):
    key = point.key
    return {f"{key}_pre": pre, f"{key}_end": end, f"{key}_delay": 0.3e-9, f"{key}_slew": 0.05e-9,
            f"{key}_vvpwr": charge, f"{key}_vvpb": 0.0}


@pytest.fixture
def leaky(measured):
    measured.power.read_leakage(measured.power.leakage_items, leakage_values(measured, (10e-12, 10e-12)))
    return measured


def test_edge_energy_takes_the_load_charge_of_a_rise_only(leaky):
    rise, fall = leaky.edges[0], leaky.edges[1]
    load = 0.0166006
    point, text = leaky.bench.edge_point(rise, 0.122474, load)
    assert f"{point.key}_vvpwr integ i(vvpwr) from=" in text and f"{point.key}_vvpb integ i(vvpb)" in text
    supply = -(0.04e-12 + load * 1e-12 * 1.79)
    got, reason = leaky.bench.read_edge_point(point, edge_values(point, supply, 0.0, 1.79))
    assert reason is None
    expected = (0.04e-12 * VDD - 10e-12 * VDD * point.window * 1e-9) / 1e-12
    assert got[2] == pytest.approx(expected, rel=1e-9)
    point, _ = leaky.bench.edge_point(fall, 0.122474, load)
    got, _ = leaky.bench.read_edge_point(point, edge_values(point, -0.03e-12, VDD, 0.01))
    assert got[2] == pytest.approx((0.03e-12 * VDD - 10e-12 * VDD * point.window * 1e-9) / 1e-12, rel=1e-9)


def test_edge_energy_with_a_failed_charge_fails_the_point(leaky):
    point, _ = leaky.bench.edge_point(leaky.edges[0], 0.122474, 0.0166006)
    values = edge_values(point, -1e-13, 0.0, 1.79)
    values[f"{point.key}_vvpb"] = None
    got, reason = leaky.bench.read_edge_point(point, values)
    assert got is None and "vvpb" in reason
    del values[f"{point.key}_vvpb"]
    assert leaky.bench.read_edge_point(point, values)[0] is None


def test_edge_energy_waits_for_the_leakage(measured):
    point, _ = measured.bench.edge_point(measured.edges[0], 0.122474, 0.0166006)
    got, reason = measured.bench.read_edge_point(point, edge_values(point, None, 0.0, 1.79))
    assert reason is None and got[2] is None


def test_edge_energy_subtracts_the_leakage_of_the_state_after_the_edge(leaky):
    clear = leaky.edges[2]
    after = [leaky.power.after_edge(clear, side)[0] for side in range(4)]
    names = [power.state_of(leaky.power.states, levels, "t").when for levels in after]
    assert names == ["!RESET_B&!CLK&D&!Q", "!RESET_B&!CLK&!D&!Q", "!RESET_B&CLK&D&!Q", "!RESET_B&CLK&!D&!Q"]
    rise_levels, _ = leaky.power.after_edge(leaky.edges[0], 0)
    assert power.state_of(leaky.power.states, rise_levels, "t").when == "RESET_B&CLK&D&Q"


def test_edge_energy_takes_the_load_charge_of_every_rising_output():
    """dfsbp_1's Q_N falls with the point's load while Q rises into the first load."""
    cell = "sky130_fd_sc_hd__dfsbp_1"
    use = corners.load("typ")
    run = char.CellRun(catalogue.load(cell), use, kitlib.for_use(use), char.netlist_path(cell, "extracted"), 1)
    run.power.leakage = {state.when: power.Leakage(10e-12, (10e-12, 10e-12)) for state in run.power.states}
    edge = next(edge for edge in run.edges if edge.pin == "Q_N" and edge.arc["related_pin"] == "CLK"
                and edge.output == "fall")
    point, text = run.bench.edge_point(edge, 0.122474, 0.0166006)
    assert f"{point.key}_q_pre find v(Q) at=" in text and f"{point.key}_q_end find v(Q) at=" in text
    values = edge_values(point, -0.05e-12, VDD, 0.01)
    values.update({f"{point.key}_q_pre": 0.0, f"{point.key}_q_end": 1.79})
    got, reason = run.bench.read_edge_point(point, values)
    assert reason is None
    first = run.bench.first_load * 1e-12
    expected = 0.05e-12 * VDD - 10e-12 * VDD * point.window * 1e-9 - first * 1.79 * VDD
    assert got[2] == pytest.approx(expected / 1e-12, rel=1e-9)
    values[f"{point.key}_q_end"] = None
    got, reason = run.bench.read_edge_point(point, values)
    assert got is None and "level measure of Q failed" in reason


# EVENT SHARES
PIN_INDEX = [0.01, 0.1, 1.5]


@pytest.fixture
def with_inputs(leaky):
    leaky.power.inputs = {"CLK": {"index_1": PIN_INDEX, "rise": [0.018, 0.016, 0.020], "fall": [0.026, 0.025, 0.027]},
                          "RESET_B": {"index_1": PIN_INDEX, "rise": [-0.006, -0.006, -0.006],
                                      "fall": [0.006, 0.007, 0.009]}}
    return leaky


def test_an_output_holds_the_event_less_the_related_pins_own_energy(with_inputs):
    edge = with_inputs.edges[0]                                     # CLK rise, Q rises
    edge.index_1 = [0.01, 0.05, 1.5]
    events = [[0.053, 0.055], [0.052, 0.056], [0.051, 0.057]]
    clk_at_005 = 0.018 + (0.05 - 0.01) / 0.09 * (0.016 - 0.018)     # off the pin's index
    got = with_inputs.power.share(edge, events, 1)
    assert got[1] == pytest.approx([0.052 - clk_at_005, 0.056 - clk_at_005])
    assert got[0] == pytest.approx([0.053 - 0.018, 0.055 - 0.018])
    assert got[2] == pytest.approx([0.051 - 0.020, 0.057 - 0.020])


@pytest.mark.parametrize("moving", [1, 2])
def test_a_falling_pin_takes_its_fall_table_and_moving_outputs_share(with_inputs, moving):
    edge = with_inputs.edges[2]                                     # RESET_B falls, Q falls
    assert edge.measured == ("RESET_B", 0)
    edge.index_1 = [0.1, 1.5]
    got = with_inputs.power.share(edge, [[0.06], [0.07]], moving)
    assert got == [[pytest.approx((0.06 - 0.007) / moving)], [pytest.approx((0.07 - 0.009) / moving)]]


def test_an_event_whose_pin_has_no_input_table_stops(with_inputs):
    del with_inputs.power.inputs["CLK"]
    with pytest.raises(power.PowerError, match="CLK has no input energy table"):
        with_inputs.power.share(with_inputs.edges[0], [[0.05] * 7] * 7, 1)


def test_largest_energy_over_side_states_in_both_orders():
    low, high = (0.30, 0.05, 0.020), (0.29, 0.04, 0.025)
    assert char.slowest([low, high]) == (0.30, 0.05, 0.025)
    assert char.slowest([high, low]) == (0.30, 0.05, 0.025)
    unread = (0.31, 0.04, None)
    assert char.slowest([low, unread]) == (0.31, 0.05, None)
    assert char.slowest([unread, low]) == (0.31, 0.05, None)


# SUPPLY SETTLING
LEAKAGE_A = 20e-12


def settling_values(energy_at, window=10.0, load_f=0.0, level_at=lambda time: 0.0):
    """Measures of one calibration point whose internal energy up to a time is energy_at(time) in J.

    The supply also delivers a leakage of 20 pA and the charge that the load has taken, with VPWR
    carrying 0.9 of it and the n-well the rest.
    """
    values = {"k_pre": level_at(0.0), "k_end": level_at(window)}

    def charge(time):
        taken = load_f * (level_at(time) - level_at(0.0)) * VDD
        return -(energy_at(time) + LEAKAGE_A * VDD * time * 1e-9 + taken) / VDD

    def split(name, total):
        values[f"k_{name}vvpwr"], values[f"k_{name}vvpb"] = 0.9 * total, 0.1 * total

    split("", charge(window))
    for number, check in enumerate(power.settle_checks(window)):
        split(f"c{number}_", charge(check))
        values[f"k_c{number}_v"] = level_at(check)
    return values


def step_energy(whole, remaining):
    """Energy up to a time that leaves remaining[time] of 'whole' to come, and nothing after the last."""
    times = sorted(remaining)
    return lambda time: whole * (1 - next((remaining[t] for t in times if t >= time), 0.0))


def test_settle_checks_leave_the_last_ns():
    assert power.settle_checks(10.0)[-1] == 8.0
    assert power.settle_checks(20.0)[-1] == 15.0
    assert power.settle_checks(1.05) == []


@pytest.mark.parametrize("at_one, at_next, settled", [
    (0.0051, 0.0049, 1.25),         # just past the share at 1 ns, just inside it at 1.25 ns
    (0.0049, 0.0051, 1.5),          # the other order: inside at 1 ns, out again at 1.25 ns
    (0.0049, 0.0049, 1.0),
])
def test_supply_settles_where_the_energy_to_come_stays_within_its_share(at_one, at_next, settled):
    energy = step_energy(50e-15, {0.8: 0.3, 1.0: at_one, 1.25: at_next, 1.5: 0.001, 2.0: 0.0})
    assert power.supply_settled(settling_values(energy), "k", 10.0, VDD, 0.0, False, "t") == settled


def test_a_small_edge_settles_within_the_floor():
    energy = step_energy(2e-15, {0.3: 0.5, 0.4: 0.024, 0.5: 0.0})          # 0.048 fJ to come at 0.4 ns
    assert power.supply_settled(settling_values(energy), "k", 10.0, VDD, 0.0, False, "t") == 0.4
    energy = step_energy(2e-15, {0.3: 0.5, 0.4: 0.026, 0.5: 0.0})          # 0.052 fJ
    assert power.supply_settled(settling_values(energy), "k", 10.0, VDD, 0.0, False, "t") == 0.5


def test_a_rising_output_settles_on_its_internal_energy_alone():
    """The load's charge keeps coming as the output creeps to its rail, and is not the cell's own."""
    energy = step_energy(25e-15, {0.4: 0.2, 0.5: 0.0})
    level = lambda time: VDD * (1 - 0.02 * math.exp(-time / 2.0)) if time > 0 else 0.0
    values = settling_values(energy, load_f=0.5e-12, level_at=level)
    assert power.supply_settled(values, "k", 10.0, VDD, 0.5e-12, True, "t") == 0.5
    # read as supply energy, the load's 36 mV creep (32.4 fJ times e^-t/2 ns) is within 0.5 % of 1.645 pJ
    # from 2.70 ns
    assert power.supply_settled(values, "k", 10.0, VDD, 0.0, True, "t") == 3.0


def test_a_supply_that_never_settles_stops_the_run():
    energy = step_energy(50e-15, {8.0: 0.02})
    with pytest.raises(power.PowerError, match="has not settled 8 ns after the edge's start"):
        power.supply_settled(settling_values(energy), "k", 10.0, VDD, 0.0, False, "edge X")


@pytest.mark.parametrize("name", ["k_c3_vvpb", "k_c17_vvpwr", "k_pre", "k_end", "k_vvpwr", "k_c0_v"])
def test_a_failed_settling_measure_stops_the_run(name):
    values = settling_values(step_energy(50e-15, {0.5: 0.1}))
    values[name] = None
    with pytest.raises(power.PowerError, match=f"edge X: measure {name} failed"):
        power.supply_settled(values, "k", 10.0, VDD, 0.0, False, "edge X")
    del values[name]
    with pytest.raises(power.PowerError, match=name):
        power.supply_settled(values, "k", 10.0, VDD, 0.0, False, "edge X")


def test_a_window_too_short_to_judge_stops_the_run():
    with pytest.raises(power.PowerError, match="no time to judge"):
        power.supply_settled(settling_values(lambda time: 1e-15, window=1.05), "k", 1.05, VDD, 0.0, False, "t")


def test_settling_measures_name_each_check_and_the_tail():
    measures, names = power.settle_measures("k", "GCLK", 20.0, 10.0)
    checks = power.settle_checks(10.0)
    assert len(names) == 3 * len(checks)
    assert "meas tran k_c0_vvpwr integ i(vvpwr) from=20n to=20.1n" in measures
    assert f"meas tran k_c{len(checks) - 1}_v find v(GCLK) at=28n" in measures


# INPUT POWER
def input_values(point, rise, fall, q=(0.01, 0.0)):
    values = {f"{point.key}_q_max": q[0], f"{point.key}_q_min": q[1]}
    for edge, charge in (("rise", rise), ("fall", fall)):
        values[f"{point.key}_{edge}_vvpwr"] = charge
        values[f"{point.key}_{edge}_vvpb"] = 0.0
    return values


def test_input_power_index_is_the_kits_own(leaky):
    kit = kitlib.for_use(corners.load("typ"))
    for pin in ("CLK", "D", "RESET_B"):
        assert leaky.power.input_index[pin] == kit.power_index(CELL, pin, "rise_power")[0]
    points = [point for point, _ in leaky.power.input_items if point.marker == "CLK"]
    assert [point.slew for point in points] == leaky.power.input_index["CLK"]


def test_input_energy_of_each_edge(leaky):
    point, text = next(item for item in leaky.power.input_items if item[0].marker == "CLK")
    assert [edge for edge, *_ in point.windows] == ["rise", "fall"]
    got = leaky.power.read_input(point, input_values(point, -0.01e-12, -0.014e-12))
    window = (point.windows[0][2] - point.windows[0][1]) * 1e-9
    assert got["rise"] == pytest.approx((0.01e-12 * VDD - 10e-12 * VDD * window) / 1e-12, rel=1e-9)
    assert got["fall"] > got["rise"]


@pytest.mark.parametrize("damage, words", [
    (lambda values, key: values.pop(f"{key}_fall_vvpb"), "failed"),
    (lambda values, key: values.update({f"{key}_rise_vvpwr": None}), "failed"),
    (lambda values, key: values.update({f"{key}_q_min": None}), "level measure"),
    (lambda values, key: values.update({f"{key}_q_max": 0.181}), "moves"),            # just past 10 % of 1.8 V
])
def test_input_power_with_a_garbled_measure_or_a_moving_output_fails(leaky, damage, words):
    point, _ = leaky.power.input_items[0]
    values = input_values(point, -0.01e-12, -0.014e-12)
    damage(values, point.key)
    with pytest.raises(power.PowerError) as error:
        leaky.power.read_input(point, values)
    assert words in str(error.value) and CELL in str(error.value) and point.marker in str(error.value)


def test_input_power_just_inside_the_band(leaky):
    point, _ = leaky.power.input_items[0]
    assert leaky.power.read_input(point, input_values(point, -1e-14, -1e-14, (0.179, 0.0)))


def test_missing_kit_input_table_names_the_pin(monkeypatch):
    def refuse(self, cell, pin, kind, related_pin=None):
        raise kitlib.KitError(f"no kit table for {cell} pin {pin} internal_power {kind}")
    monkeypatch.setattr(kitlib.KitLib, "power_index", refuse)
    with pytest.raises(kitlib.KitError, match="pin CLK internal_power"):
        cell_run()


# SECOND SIMULATIONS
def written_library(cell=CELL):
    path = LIB_DIR / "typ.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; build the library with 'jetlvf char' before the slow tests")
    library = parse_liberty(path.read_text())
    found = [group for group in library.get_groups("cell") if group.args[0] == cell]
    if not found:
        pytest.fail(f"{path} has no {cell}")
    return found[0]


def text_value(value):
    return getattr(value, "value", value)


def floats(text):
    return [float(item) for item in text_value(text).split(",")]


def written_leakage(cell, when):
    for group in cell.get_groups("leakage_power"):
        if text_value(group["when"]) == when:
            return float(group["value"])
    pytest.fail(f"typ.lib has no leakage_power for {when}")


def power_table(cell, pin, related_pin, kind):
    pin_group = [group for group in cell.get_groups("pin") if group.args[0] == pin][0]
    for group in pin_group.get_groups("internal_power"):
        if text_value(group.get("related_pin")) == related_pin:
            table = group.get_group(kind)
            index_1 = floats(table["index_1"][0])
            index_2 = floats(table["index_2"][0]) if "index_2" in table else None
            return index_1, index_2, table.get_array("values")
    pytest.fail(f"typ.lib has no {kind} on {pin} related to {related_pin}")


def pin_energy(cell, pin, kind, slew):
    """An input pin's own table at a slew, as a reader reads it."""
    index, _, values = power_table(cell, pin, None, kind)
    return tables.linear(index, list(values[0]), slew)


def second_simulation(tmp_path, name, cell=CELL, **fields):
    use = corners.load("typ")
    values = {"models": str(catalogue.kit_root() / char.MODELS), "section": use.section,
              "netlist": str(char.netlist_path(cell, "extracted")), "temp": use.temp, "vdd": use.vdd, **fields}
    (tmp_path / "deck.sp").write_text(Template((CASES / name).read_text()).substitute(values))
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    try:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                                 env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    assert process.returncode == 0, process.stderr[-2000:]
    errors = [line for line in (process.stdout + process.stderr).splitlines() if line.startswith("Error")]
    assert errors == []
    return use


def energy_in_window(wave, start_ns, end_ns, vdd):
    """Supply energy in pJ between two times, integrated from the written waveform."""
    time, supply = wave[:, 0], -(wave[:, 3] + wave[:, 5])
    inside = (time >= start_ns * 1e-9) & (time <= end_ns * 1e-9)
    assert inside.sum() > 100
    return np.trapezoid(supply[inside], time[inside]) * vdd * 1e12


def pwl(*points):
    return " ".join(f"{time}n {level}" for time, level in points)


@pytest.mark.slow
def test_leakage_against_an_operating_point(tmp_path):
    """RESET_B, CLK and D low decide Q alone, so an op analysis gives the same state's supply current."""
    cell = written_library()
    use = second_simulation(tmp_path, "leakage_op.sp")
    results = dict(line.split(" = ") for line in (tmp_path / "op.results").read_text().splitlines())
    assert abs(float(results["q"])) < 0.01
    second = use.vdd * float(results["supply"]) / 1e-9
    written = written_leakage(cell, "!RESET_B&!CLK&!D&!Q")
    assert written == pytest.approx(second, rel=0.03)


@pytest.mark.slow
def test_clk_to_q_energy_against_a_second_simulation(tmp_path):
    """One capture that moves Q up and one that moves it down, each with a 20 ns window after its edge.

    Q's tables leave out CLK's own energy, which CLK's tables hold, so the two are added as a reader does.
    """
    cell = written_library()
    slews, loads, rise_values = power_table(cell, "Q", "CLK", "rise_power")
    fall_slews, fall_loads, fall_values = power_table(cell, "Q", "CLK", "fall_power")
    i, j = 6, 4                     # slowest CLK, middle load, where rise and fall differ most
    slew, load = slews[i], loads[j]
    assert (fall_slews[i], fall_loads[j]) == (slew, load)
    vdd = corners.load("typ").vdd
    ramp = slew / 0.6
    sharp = 0.0167

    # Q RISES
    clock = pwl((0, 0), (10, 0), (10 + ramp, vdd))
    second_simulation(tmp_path, "power_clk.sp", d_pwl=pwl((0, vdd)), clk_pwl=clock, load=load,
                      stop=40 + ramp)
    wave = np.loadtxt(tmp_path / "wave.txt")
    assert wave[-1, 1] > 0.99 * vdd
    rise = energy_in_window(wave, 10, 30 + ramp, vdd) - load * vdd * vdd
    rise -= written_leakage(cell, "RESET_B&CLK&D&Q") * 1e-9 * (20 + ramp) * 1e-9 * 1e12

    # Q FALLS
    clock = pwl((0, 0), (5, 0), (5 + sharp, vdd), (10, vdd), (10 + sharp, 0), (20, 0), (20 + ramp, vdd))
    data = pwl((0, vdd), (12, vdd), (12 + sharp, 0))
    second_simulation(tmp_path, "power_clk.sp", d_pwl=data, clk_pwl=clock, load=load, stop=50 + ramp)
    wave = np.loadtxt(tmp_path / "wave.txt")
    assert wave[-1, 1] < 0.01 * vdd
    fall = energy_in_window(wave, 20, 40 + ramp, vdd)
    fall -= written_leakage(cell, "RESET_B&CLK&!D&!Q") * 1e-9 * (20 + ramp) * 1e-9 * 1e12

    written_rise = rise_values[i][j] + pin_energy(cell, "CLK", "rise_power", slew)
    written_fall = fall_values[i][j] + pin_energy(cell, "CLK", "rise_power", slew)
    assert abs(rise - fall) > 0.05 * max(abs(rise), abs(fall))
    assert written_rise == pytest.approx(rise, rel=0.05)
    assert written_fall == pytest.approx(fall, rel=0.05)


@pytest.mark.slow
def test_clk_input_energy_against_a_second_simulation(tmp_path):
    """CLK up and down with D low after the reset, so Q holds; 20 ns windows after each edge."""
    cell = written_library()
    slews, _, rise_values = power_table(cell, "CLK", None, "rise_power")
    _, _, fall_values = power_table(cell, "CLK", None, "fall_power")
    i = 3
    slew = slews[i]
    vdd = corners.load("typ").vdd
    ramp = slew / 0.6
    clock = pwl((0, 0), (10, 0), (10 + ramp, vdd), (40, vdd), (40 + ramp, 0))
    second_simulation(tmp_path, "power_clk.sp", d_pwl=pwl((0, 0)), clk_pwl=clock, load=0.0005, stop=70 + ramp)
    wave = np.loadtxt(tmp_path / "wave.txt")
    assert np.abs(wave[:, 1]).max() < 0.01 * vdd
    rise = energy_in_window(wave, 10, 30 + ramp, vdd)
    fall = energy_in_window(wave, 40, 60 + ramp, vdd)
    written_rise, written_fall = rise_values[0][i], fall_values[0][i]
    assert abs(rise - fall) > 0.05 * max(abs(rise), abs(fall))
    assert written_rise == pytest.approx(rise, rel=0.05)
    assert written_fall == pytest.approx(fall, rel=0.05)


@pytest.mark.slow
def test_gclk_fall_energy_after_gate_low_against_a_second_simulation(tmp_path):
    """dlclkp_2 with GATE taken low while CLK is high: CLK falls, GCLK falls and the opened latch then
    takes the 0. The latch node flips after GCLK has settled, so the energy is integrated over 10 ns,
    which must hold the settled figure within 0.5 % of the first 5 ns. GCLK's table and CLK's own are
    added as a reader adds them."""
    gate_cell = "sky130_fd_sc_hd__dlclkp_2"
    cell = written_library(gate_cell)
    slews, loads, values = power_table(cell, "GCLK", "CLK", "fall_power")
    i, j = 1, 0
    clock_energy = pin_energy(cell, "CLK", "fall_power", slews[i])
    gate_low = Event(gate_cell, {"CLK": 0, "GATE": 1}, [("CLK", 1), ("GATE", 0)], ("CLK", 0), {"GCLK": 0})
    energy = event_energy(tmp_path, gate_low, slews[i], loads[j])
    assert values[i][j] + clock_energy == pytest.approx(energy, rel=0.05)


# ONE EVENT AS A READER ADDS IT
# A reader adds the moving input's table and the table of every output that moves. Each event is
# run once on transistors at typ, input ramp 0.05 ns, 2 fF on every output, and integrated over
# 10 ns, which must hold the settled figure within 0.5 % of the first 5 ns.
EVENT_SLEW = 0.05
EVENT_LOAD = 0.002
EVENT_WINDOW = 10.0
RELEASE_LIB_DIR = Path(os.environ.get("JETLVF_RELEASE_LIB_DIR", deck.ROOT / "lib"))


@dataclasses.dataclass
class Event:
    cell: str
    start: dict
    prepare: list               # (pin, level), 5 ns apart at the sharp slew
    edge: tuple                 # (pin, level) at EVENT_SLEW
    outputs: dict               # output: its level after the event


EVENTS = [
    Event("sky130_fd_sc_hd__dfrtp_4", {"CLK": 0, "D": 0, "RESET_B": 0}, [("RESET_B", 1), ("D", 1)], ("CLK", 1),
          {"Q": 1}),
    Event("sky130_fd_sc_hd__dlclkp_2", {"CLK": 0, "GATE": 1}, [], ("CLK", 1), {"GCLK": 1}),
    Event("sky130_fd_sc_hd__dlxtn_1", {"D": 0, "GATE_N": 0}, [], ("D", 1), {"Q": 1}),
    Event("sky130_fd_sc_hd__dfsbp_1", {"CLK": 0, "D": 0, "SET_B": 1}, [("CLK", 1), ("CLK", 0), ("D", 1)], ("CLK", 1),
          {"Q": 1, "Q_N": 0}),
]


def reader_library(cell):
    """The cell from CI's typ library where CI characterises it, else from the release library."""
    for folder in (LIB_DIR, RELEASE_LIB_DIR):
        path = folder / "typ.lib"
        if path.is_file():
            found = [group for group in parse_liberty(path.read_text()).get_groups("cell") if group.args[0] == cell]
            if found:
                return found[0]
    pytest.fail(f"neither {LIB_DIR / 'typ.lib'} nor {RELEASE_LIB_DIR / 'typ.lib'} holds {cell}")


def reader_sum(cell, event):
    """The moving input's table and each moving output's table, read at the event's slew and loads."""
    pin, level = event.edge
    parts = {pin: pin_energy(cell, pin, "rise_power" if level else "fall_power", EVENT_SLEW)}
    for output, after in event.outputs.items():
        index_1, index_2, values = power_table(cell, output, pin, "rise_power" if after else "fall_power")
        parts[output] = tables.bilinear(index_1, index_2, [list(row) for row in values], EVENT_SLEW, EVENT_LOAD)
    return parts


def event_energy(tmp_path, event, slew=EVENT_SLEW, load=EVENT_LOAD):
    """Supply energy of the event in pJ less leakage and the charge that rising outputs take into their loads.

    The measured edge has the given slew and every output the given load, in ns and pF.
    """
    entry = catalogue.load(event.cell)
    use = corners.load("typ")
    vdd, sharp, ramp = use.vdd, 0.0167, slew / 0.6
    corners_of = {pin: [(0, level * vdd)] for pin, level in event.start.items()}
    levels = dict(event.start)
    time = 0.0
    for pin, level in event.prepare + [event.edge]:
        time += 5.0
        edge_ramp = ramp if time == 5.0 * (len(event.prepare) + 1) else sharp
        corners_of[pin] += [(time, levels[pin] * vdd), (time + edge_ramp, level * vdd)]
        levels[pin] = level
    sources = "\n".join(f"v{pin.lower()} {pin} 0 pwl({pwl(*points)})" for pin, points in corners_of.items())
    loads = "\n".join(f"c{output.lower()} {output} 0 {load}p" for output in entry.outputs)
    probes = " ".join(f"v({output})" for output in entry.outputs)
    second_simulation(tmp_path, "power_event.sp", cell=event.cell, subckt=event.cell, sources=sources, loads=loads,
                      probes=probes, ports=" ".join(entry.ports), stop=time + EVENT_WINDOW + 1)
    wave = np.loadtxt(tmp_path / "wave.txt")
    column = {output: 2 * number + 1 for number, output in enumerate(entry.outputs)}
    supply = -(wave[:, 2 * len(entry.outputs) + 1] + wave[:, 2 * len(entry.outputs) + 3])
    seconds = wave[:, 0]

    def level_at(output, at_ns):
        return np.interp(at_ns * 1e-9, seconds, wave[:, column[output]])

    for output, after in event.outputs.items():
        assert abs(level_at(output, time) - (1 - after) * vdd) < 0.01 * vdd, f"{output} does not start at its rail"
        assert abs(level_at(output, time + EVENT_WINDOW) - after * vdd) < 0.01 * vdd, f"{output} does not switch"
    last = (seconds >= (time + EVENT_WINDOW - 1) * 1e-9) & (seconds <= (time + EVENT_WINDOW) * 1e-9)
    leakage = np.trapezoid(supply[last], seconds[last]) / (seconds[last][-1] - seconds[last][0])
    energy = {}
    for span in (EVENT_WINDOW / 2, EVENT_WINDOW):
        inside = (seconds >= time * 1e-9) & (seconds <= (time + span) * 1e-9)
        charge = np.trapezoid(supply[inside], seconds[inside]) - leakage * span * 1e-9
        taken = sum(load * 1e-12 * (level_at(output, time + span) - level_at(output, time))
                    for output, after in event.outputs.items() if after)
        energy[span] = (charge - taken) * vdd * 1e12
    assert energy[EVENT_WINDOW / 2] == pytest.approx(energy[EVENT_WINDOW], rel=0.005)
    return energy[EVENT_WINDOW]


@pytest.mark.slow
@pytest.mark.parametrize("event", EVENTS, ids=[event.cell.split("__")[1] for event in EVENTS])
def test_the_tables_a_reader_adds_for_one_event_sum_to_its_energy(tmp_path, event):
    check_reader_sum(tmp_path, event)


def check_reader_sum(tmp_path, event):
    parts = reader_sum(reader_library(event.cell), event)
    energy = event_energy(tmp_path, event)
    shown = ", ".join(f"{name} {value * 1e3:.2f} fJ" for name, value in parts.items())
    assert sum(parts.values()) == pytest.approx(energy, rel=0.05), \
        f"{shown}: {sum(parts.values()) * 1e3:.2f} fJ against {energy * 1e3:.2f} fJ on transistors"


# Events in the states that the tables do not take. An output table holds the largest state of its
# arc, and an input pin's table the state of its own stimulus, so a reader's sum misses these events.
def listed_event(event, reason):
    return pytest.param(event, marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)],
                        id=f"{event.cell.split('__')[1]}-{event.edge[0]}-{'rise' if event.edge[1] else 'fall'}")


STATE_MISS = "listed in signoff/pending as miss:test:power-event-side-states"
GATE_MISS = "listed in signoff/pending as miss:test:power-gate-with-clk-high"
OTHER_STATES = [
    listed_event(Event("sky130_fd_sc_hd__dlclkp_2", {"CLK": 0, "GATE": 1}, [("CLK", 1)], ("CLK", 0), {"GCLK": 0}),
                 STATE_MISS),
    listed_event(Event("sky130_fd_sc_hd__dfrtp_4", {"CLK": 0, "D": 0, "RESET_B": 0},
                       [("RESET_B", 1), ("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0)], ("RESET_B", 0), {"Q": 0}),
                 STATE_MISS),
    listed_event(Event("sky130_fd_sc_hd__dfsbp_1", {"CLK": 0, "D": 0, "SET_B": 1}, [("CLK", 1), ("CLK", 0), ("D", 1)],
                       ("SET_B", 0), {"Q": 1, "Q_N": 0}), STATE_MISS),
    listed_event(Event("sky130_fd_sc_hd__dlclkp_2", {"CLK": 0, "GATE": 1}, [("CLK", 1)], ("GATE", 0), {}), GATE_MISS),
]


@pytest.mark.slow
@pytest.mark.parametrize("event", OTHER_STATES)
def test_events_in_other_states_sum_to_their_energy(tmp_path, event):
    check_reader_sum(tmp_path, event)
