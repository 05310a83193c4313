import subprocess
from pathlib import Path
from string import Template

import pytest

from jetlvf import catalogue, char, constraint, corners, deck, kitlib
from test_constraint import FakeBench, setup_table

CELL = "sky130_fd_sc_hd__dfrtp_4"
CASES = Path(__file__).parent / "cases" / "held"
BODY = (CASES / "two_outputs.spice").read_text()


class Entry:
    name = CELL
    ports = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    inputs = ["CLK", "D", "RESET_B"]
    outputs = ["Q"]


class HeldBench(FakeBench):
    state_nodes = ["a_1#", "Q"]


def fall_table():
    """dfrtp_4's setup fall: D starts at 1, and CLK goes high and low again before the searched edges."""
    return constraint.Constraint("cell", {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                                 "fall_constraint", "push_out", {"CLK": 0, "D": 1, "RESET_B": 0},
                                 ["RESET_B=1", "CLK=1", "CLK=0"], ("D", 0), ("CLK", 1), ("Q", 0), 2, [],
                                 [0.01, 0.5, 1.5], [0.01, 0.5, 1.5])


# STATE NODES
def test_state_nodes_are_the_internal_nodes_and_outputs_in_netlist_order():
    assert constraint.state_nodes(Entry, BODY) == ["a_1#", "a_2#", "Q"]


def test_the_extracted_dfrtp_4_holds_its_thirteen_internal_nodes_and_q():
    entry = catalogue.load(CELL)
    nodes = constraint.state_nodes(entry, (catalogue.ROOT / "netlists" / "extracted" / f"{CELL}.spice").read_text())
    assert len(nodes) == 14 and "Q" in nodes
    assert not set(nodes) & {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR"}


def test_a_netlist_without_the_cells_subckt_fails():
    with pytest.raises(constraint.ConstraintError, match="no complete .subckt sky130_fd_sc_hd__dfrtp_4"):
        constraint.state_nodes(Entry, BODY.replace(".subckt sky130_fd_sc_hd__dfrtp_4", ".subckt nocell"))


def test_a_subckt_without_its_ends_fails():
    with pytest.raises(constraint.ConstraintError, match="no complete .subckt"):
        constraint.state_nodes(Entry, BODY.replace(".ends", ""))


def test_a_garbled_card_fails_naming_it():
    with pytest.raises(constraint.ConstraintError, match="garbled card: C1 a_2#"):
        constraint.state_nodes(Entry, BODY.replace("C1 a_2# VGND 0.2", "C1 a_2#"))


def test_a_card_of_an_unknown_kind_fails_naming_it():
    with pytest.raises(constraint.ConstraintError, match="from the card: L1 a_2# VGND 1n"):
        constraint.state_nodes(Entry, BODY.replace("C1 a_2# VGND 0.2", "L1 a_2# VGND 1n"))


def test_an_output_on_no_device_fails():
    with pytest.raises(constraint.ConstraintError, match="output Q is on no device"):
        constraint.state_nodes(Entry, BODY.replace("X2 Q a_2#", "X2 a_3# a_2#"))


# HOLDERS
def test_each_state_node_gets_a_holder_that_is_off_until_a_search_turns_it_on():
    lines = constraint.holder_lines(["a_1#", "Q"], Entry).splitlines()
    assert lines[0] == "vhon hon 0 pwl(0 0 1 0)"
    assert "bhold0 xdut.a_1# 0 i = v(hon) * 10.0 * (v(xdut.a_1#) - v(hs0))" in lines
    assert "bhold1 Q 0 i = v(hon) * 10.0 * (v(Q) - v(hs1))" in lines


def test_the_state_is_read_node_by_node():
    values = {"s_node0": 1.79, "s_node1": 0.001}
    assert constraint.read_state(fall_table(), ["a_1#", "Q"], "s", values) == {"a_1#": 1.79, "Q": 0.001}


@pytest.mark.parametrize("values", [{"s_node0": 1.79}, {"s_node0": 1.79, "s_node1": None}])
def test_a_state_without_a_nodes_voltage_fails_naming_the_node(values):
    with pytest.raises(constraint.ConstraintError, match="fall_constraint has no voltage for Q"):
        constraint.read_state(fall_table(), ["a_1#", "Q"], "s", values)


# SEARCH RUNS
def test_a_search_sets_the_state_holds_it_and_lets_it_go_before_its_first_edge():
    table = fall_table()
    table.state = {"a_1#": 1.79, "Q": 0.0}
    text = constraint.SearchBench(HeldBench()).text(table, 0.5, 0.5, 0.1, "k", "test")
    assert "alter vhs0 dc = 1.79" in text and "alter vhs1 dc = 0.0" in text
    assert "alter @vhon[pwl] = [ 0 1 2e-11 1 4e-11 0 ]" in text
    assert text.index("alter @vhon[pwl] = [ 0 0 1e-09 0 ]") > text.index("tran ")
    assert constraint.HOLD_RELEASE_NS[1] < constraint.HELD_START_NS


def test_a_held_table_without_its_state_fails_naming_the_node():
    table = fall_table()
    table.state = {"a_1#": 1.79}
    with pytest.raises(constraint.ConstraintError, match="fall_constraint has no start state for Q"):
        constraint.SearchBench(HeldBench()).text(table, 0.5, 0.5, 0.1, "k", "test")


def test_a_table_without_prepare_steps_holds_nothing():
    table = fall_table()
    table.prepare = []
    text = constraint.SearchBench(HeldBench()).text(table, 0.5, 0.5, 0.1, "k", "test")
    assert "vhon" not in text and "vhs" not in text


def test_a_search_run_has_no_prepare_edge_and_finds_the_inputs_at_their_prepared_levels():
    table = fall_table()
    table.state = {"a_1#": 1.79, "Q": 0.0}
    text = constraint.SearchBench(HeldBench()).text(table, 0.5, 0.5, 0.1, "k", "test")
    assert "alter vreset_b pwl = [ 0n 1.8 ]" in text
    assert "let s_pwl_clk[1] = 0.0" in text and "let s_pwl_d[1] = 1.8" in text
    events, base, searched = constraint.SearchBench(HeldBench()).layout(table, 0.5, 0.5)
    assert events == [] and base == constraint.HELD_START_NS


def test_the_state_run_plays_the_prepare_and_reads_every_node_as_long_before_the_gaps_end_as_a_run_is_free():
    table = fall_table()
    search = constraint.SearchBench(HeldBench())
    events, base = search.prepare(table)
    assert [(event.pin, event.level) for event in events] == [("RESET_B", 1), ("CLK", 1), ("CLK", 0)]
    text = search.state_text(table, "s")
    read = base - (constraint.HELD_START_NS - constraint.HOLD_RELEASE_NS[1])
    assert read == pytest.approx(base - 0.06)
    assert f"meas tran m_state0 find v(xdut.a_1#) at={read:.10g}n" in text
    assert f"meas tran m_state1 find v(Q) at={read:.10g}n" in text
    assert 'echo "s_node1 = $&m_state1" >> {results}' in text


def test_a_state_block_is_made_for_each_table_with_prepare_steps_only():
    held, free = fall_table(), setup_table()
    free.prepare = []
    blocks = constraint.state_blocks(constraint.SearchBench(HeldBench()), [free, held])
    assert [name for name, _ in blocks] == ["cstate1"]


# SECOND SIMULATION
def pwl_text(points):
    return " ".join(f"{time * 1e-9!r} {volts!r}" for time, volts in points)


@pytest.mark.slow
def test_a_held_start_gives_the_clock_to_q_delay_of_the_prepare_steps(tmp_path):
    """dfrtp_4's hold rise at typ has four prepare steps. Its CLK to Q delay with D rising 100 ps after
    CLK must come out the same after those steps and from the state that the flow's state run holds."""
    use = corners.load("typ")
    entry = catalogue.load(CELL)
    run = char.CellRun(entry, use, kitlib.for_use(use), char.netlist_path(CELL, "extracted"), 1)
    run.calibrate()
    search = constraint.SearchBench(run.bench)
    table = next(table for table in run.constraints if table.name == "D_CLK_hold_rising_rise_constraint")
    constraint.read_states(search, [table], char.run_blocks(run.bench, constraint.state_blocks(search, [table]), 1))

    vdd, ramp, offset = use.vdd, run.bench.ramp(0.01), 0.1
    events, base = search.prepare(table)
    prepared = {pin: [(0.0, table.start[pin] * vdd)] for pin in entry.inputs}
    for event in events:
        prepared[event.pin] += [(event.start, (1 - event.level) * vdd), (event.start + event.ramp, event.level * vdd)]
    prepared["CLK"] += [(base, 0.0), (base + ramp, vdd)]
    prepared["D"] += [(base + offset, 0.0), (base + offset + ramp, vdd)]
    start = constraint.HELD_START_NS
    fields = {
        "models": catalogue.kit_root() / char.MODELS, "netlist": run.bench.netlist, "vdd": vdd,
        "load": f"{run.bench.first_load}p", "holders": constraint.holder_lines(run.bench.state_nodes, entry),
        "half": vdd / 2, "hold": search.hold_text(table),
        "prepared_clk": pwl_text(prepared["CLK"]), "prepared_d": pwl_text(prepared["D"]),
        "prepared_reset_b": pwl_text(prepared["RESET_B"]), "prepared_stop": f"{base + 1.5}n",
        "held_clk": pwl_text([(0.0, 0.0), (start, 0.0), (start + ramp, vdd)]),
        "held_d": pwl_text([(0.0, 0.0), (start + offset, 0.0), (start + offset + ramp, vdd)]),
        "held_stop": f"{start + 1.5}n",
    }
    (tmp_path / "deck.sp").write_text(Template((CASES / "hold_rise.sp").read_text()).substitute(fields))
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    errors = [line for line in (process.stdout + process.stderr).splitlines() if line.startswith("Error")]
    assert process.returncode == 0 and not errors, f"ngspice failed in {tmp_path}: {errors[:3]}"
    delays = dict(line.split(" = ") for line in (tmp_path / "delays.txt").read_text().splitlines())
    held, prepared = float(delays["held"]) * 1e12, float(delays["prepared"]) * 1e12
    assert 300 < prepared < 700
    assert held == pytest.approx(prepared, abs=0.1)
