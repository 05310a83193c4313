import os
import subprocess
from pathlib import Path
from string import Template

import pytest
from liberty.parser import parse_liberty

from jetlvf import catalogue, corners

FLOP = "sky130_fd_sc_hd__dfsbp_1"
NODE = "v(xdut.a_652_21#)"      # master NAND output that SET_B holds high
LATCH = "sky130_fd_sc_hd__dlxtn_1"
ROOT = catalogue.ROOT
LIBRARY = Path(os.environ.get("JETLVF_RELEASE_LIB_DIR", ROOT / "lib")) / "typ.lib"
MAKE = "make it with 'bash tools/release.sh' and commit build/release/typ.lib as lib/typ.lib"
CASES = ROOT / "tests" / "cases"
USE = "typ"
SLEW_NS = 0.01                  # every input edge, the first grid point of the written tables
EDGE_NS = 6.0                   # 50 % point of the CLK or GATE_N rise
REFERENCE_NS = 3.0              # setup of the reference run, far past both ramps
WINDOW_NS = 5.0                 # simulated after the CLK or GATE_N rise
D_RISE_NS = 2.0                 # open latch, 50 % points of the D edges
D_FALL_NS = 7.0
PUSH_OUT = 1.10
BAND = 0.10
DELAY_MATCH = 0.05
DELAY_FLOOR_NS = 0.002

# Constraint runs keep the largest step of the characterisation's searches, because the written
# values were found at it. The open-latch delays are a second simulation at a step of their own.
STEP_PS = 10.0
DELAY_STEP_PS = 1.0

# "30 % short" moves the offset by 30 % of its size towards the failing side, which is the smaller
# offset for removal (SET_B after CLK) and setup (D before GATE_N).
SHORT = 0.30


def short_of(value):
    return value - SHORT * abs(value)


# WRITTEN LIBRARY
def library(cell):
    """The written typ library, which must hold 'cell'.

    These cells are characterised by the release run, whose libraries are committed under lib/.
    JETLVF_RELEASE_LIB_DIR names another folder holding a typ.lib, and a library of a single cell
    serves for that cell's tests, so that the output folder of a 'jetlvf char' run of one cell can
    be checked before the release run lands.
    """
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; {MAKE}")
    parsed = parse_liberty(LIBRARY.read_text())
    assert str(parsed["time_unit"]).strip('"') == "1ns"
    names = [str(group.args[0]).strip('"') for group in parsed.get_groups("cell")]
    if cell not in names:
        pytest.fail(f"{LIBRARY} has no {cell}; {MAKE}")
    return parsed


def timing_group(parsed, cell, pin, related_pin, timing_type):
    timings = [timing for timing in parsed.get_group("cell", cell).get_group("pin", pin).get_groups("timing")
               if str(timing["related_pin"]).strip('"') == related_pin
               and str(timing["timing_type"]).strip('"') == timing_type]
    assert len(timings) == 1, \
        f"{LIBRARY} has {len(timings)} {cell} {pin} {timing_type} groups, not one; {MAKE}"
    return timings[0]


def constraint_value(parsed, cell, pin, related_pin, timing_type):
    """The written rise_constraint with both pins at 0.01 ns, in ns."""
    table = timing_group(parsed, cell, pin, related_pin, timing_type).get_group("rise_constraint")
    index_1 = list(table.get_array("index_1")[0])
    index_2 = list(table.get_array("index_2")[0])
    assert SLEW_NS in index_1 and SLEW_NS in index_2, f"{pin} {timing_type}: 0.01 ns is no grid point"
    return float(table.get_array("values")[index_1.index(SLEW_NS)][index_2.index(SLEW_NS)])


def first_point(parsed, cell, related_pin, timing_type, table_name):
    """Slew, load and value of the first grid point of a written delay table."""
    table = timing_group(parsed, cell, "Q", related_pin, timing_type).get_group(table_name)
    return (float(table.get_array("index_1")[0][0]), float(table.get_array("index_2")[0][0]),
            float(table.get_array("values")[0][0]))


def thresholds(parsed):
    fields = {f"{name}_{direction}": float(parsed[f"{name}_{direction}"])
              for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                           "slew_upper_threshold_pct") for direction in ("rise", "fall")}
    assert float(parsed["slew_derate_from_library"]) == 1.0
    return fields


# DECK
def edge(vdd, centre, fields, direction, later=""):
    """PWL corners of an edge whose 50 % point is at 'centre' ns, moved by 'later', an expression in s."""
    ramp = SLEW_NS * 100 / (fields[f"slew_upper_threshold_pct_{direction}"]
                            - fields[f"slew_lower_threshold_pct_{direction}"])
    level = fields[f"input_threshold_pct_{direction}"] / 100
    before = level if direction == "rise" else 1 - level
    start = f"{(centre - before * ramp) * 1e-9:.6e}"
    end = f"{(centre + (1 - before) * ramp) * 1e-9:.6e}"
    if later:
        start, end = f"{{{start} {later}}}", f"{{{end} {later}}}"
    low, high = (0, vdd) if direction == "rise" else (vdd, 0)
    return f"{start} {low} {end} {high}"


def ramp_start(wave, node, vdd, after_ns=0.0):
    """Time a source first leaves the level it held at 'after_ns', in ns."""
    times, values = wave["time"], wave[node]
    held = level_at(wave, node, after_ns)
    return next(times[k - 1] for k in range(1, len(times))
                if times[k] > after_ns and abs(values[k] - held) > 1e-6 * vdd)


def run_deck(tmp_path, cell, deck, load, stimulus, runs, probes):
    """'runs' holds (offset ns, largest step ps, stop ns) for each transient."""
    use = corners.load(USE)
    kit = catalogue.kit_root()
    lines = []
    for number, (offset, step, stop) in enumerate(runs):
        lines += [f"alterparam offset={offset * 1e-9:.6e}", "reset",
                  f"tran {step}p {stop}n 0 {step}p",
                  f"wrdata run{number}.txt {' '.join(probes)}", "destroy all"]
    fields = {"models": kit / "libs.tech" / "combined" / "sky130.lib.spice", "section": use.section,
              "netlist": ROOT / "netlists" / "extracted" / f"{cell}.spice", "temp": f"{use.temp:g}",
              "vdd": use.vdd, "load": f"{load}p", "runs": "\n".join(lines), **stimulus}
    (tmp_path / "deck.sp").write_text(Template(deck.read_text()).substitute(fields))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), stdin=subprocess.DEVNULL)
    output = process.stdout + process.stderr
    (tmp_path / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    assert process.returncode == 0 and not errors, f"ngspice failed in {tmp_path}: {errors[:3]}"
    return [waveforms(tmp_path / f"run{number}.txt", probes) for number in range(len(runs))]


def waveforms(path, probes):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = list(zip(*[[float(value) for value in line.split()] for line in lines[1:] if line.strip()]))
    assert names == ["time"] + [probe.lower() for probe in probes], names
    assert len(columns[0]) > 500, f"{path}: {len(columns[0])} time points"
    return {name: [value * (1e9 if name == "time" else 1) for value in column] for name, column in zip(names, columns)}


# MEASUREMENT
def crossing(wave, node, level, after_ns, direction="rise"):
    """First crossing of 'level' by 'node' in 'direction' after a time, in ns, or None."""
    times, values = wave["time"], wave[node]
    sign = 1 if direction == "rise" else -1
    for k in range(1, len(times)):
        if times[k] > after_ns and sign * values[k - 1] < sign * level <= sign * values[k]:
            return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
    return None


def span(wave, node, from_ns, to_ns=float("inf")):
    values = [value for time, value in zip(wave["time"], wave[node]) if from_ns <= time <= to_ns]
    return min(values), max(values)


def level_at(wave, node, at_ns):
    return next(value for time, value in zip(wave["time"], wave[node]) if time >= at_ns)


def within(extremes, rail, vdd):
    low, high = extremes
    return rail - BAND * vdd <= low and high <= rail + BAND * vdd


def node_held(extremes, rail, vdd):
    """A storage node's band, judged on the side towards the other rail only."""
    low, high = extremes
    return low >= rail - BAND * vdd if rail > vdd / 2 else high <= rail + BAND * vdd


def push_out_delay(wave, vdd, fields):
    """D to Q delay of a Q rise that the push-out criterion accepts as a move to the new D, or None."""
    start = ramp_start(wave, "v(d)", vdd)
    data = crossing(wave, "v(d)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    output = crossing(wave, "v(q)", fields["output_threshold_pct_rise"] / 100 * vdd, start)
    arrived = crossing(wave, "v(q)", (1 - BAND) * vdd, start)
    if abs(level_at(wave, "v(q)", start)) > BAND * vdd or output is None or arrived is None:
        return None
    if span(wave, "v(q)", arrived)[0] < (1 - BAND) * vdd:
        return None
    return output - data


# SET_B OF DFSBP_1
@pytest.mark.slow
def test_set_b_low_holds_q_through_a_clock_edge(tmp_path):
    parsed = library(FLOP)
    fields = thresholds(parsed)
    vdd = corners.load(USE).vdd
    load = first_point(parsed, FLOP, "CLK", "rising_edge", "cell_rise")[1]
    stimulus = {"clk": f"0 0 {edge(vdd, EDGE_NS, fields, 'rise')}", "set": "0 0"}
    [wave] = run_deck(tmp_path, FLOP, CASES / "dfsbp_1_disturb.sp", load, stimulus,
                      [(0.0, STEP_PS, EDGE_NS + WINDOW_NS)], ["v(clk)", "v(set_b)", "v(q)", "v(q_n)"])

    clock = crossing(wave, "v(clk)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    assert clock == pytest.approx(EDGE_NS, abs=1e-3)
    start = ramp_start(wave, "v(clk)", vdd)
    q = span(wave, "v(q)", start)
    q_n = span(wave, "v(q_n)", start)
    print(f"SET_B low through the CLK rise: Q {q[0]:.4f} to {q[1]:.4f} V, Q_N {q_n[0]:.4f} to {q_n[1]:.4f} V")
    assert within(q, vdd, vdd), f"Q spans {q[0]:.4f} to {q[1]:.4f} V with SET_B low through the CLK rise"
    assert within(q_n, 0.0, vdd), f"Q_N spans {q_n[0]:.4f} to {q_n[1]:.4f} V with SET_B low through the CLK rise"


@pytest.mark.slow
def test_removal_value_holds_q_and_a_shorter_one_lets_it_fall(tmp_path):
    parsed = library(FLOP)
    fields = thresholds(parsed)
    vdd = corners.load(USE).vdd
    load = first_point(parsed, FLOP, "CLK", "rising_edge", "cell_rise")[1]
    removal = constraint_value(parsed, FLOP, "SET_B", "CLK", "removal_rising")
    short = short_of(removal)
    assert abs(removal) < WINDOW_NS / 2
    stimulus = {"clk": f"0 0 {edge(vdd, EDGE_NS, fields, 'rise')}",
                "set": f"0 0 {edge(vdd, EDGE_NS, fields, 'rise', later='+ offset')}"}
    stop = EDGE_NS + WINDOW_NS
    full, shortened = run_deck(tmp_path, FLOP, CASES / "dfsbp_1_disturb.sp", load, stimulus,
                               [(removal, STEP_PS, stop), (short, STEP_PS, stop)],
                               ["v(clk)", "v(set_b)", "v(q)", "v(q_n)", NODE])

    for wave in (full, shortened):
        assert wave["v(set_b)"][-1] > (1 - BAND) * vdd
    start = min(ramp_start(full, "v(clk)", vdd), ramp_start(full, "v(set_b)", vdd))
    q = span(full, "v(q)", start)
    node = span(full, NODE, start)
    node_rail = vdd if level_at(full, NODE, start) > vdd / 2 else 0.0
    q_short = span(shortened, "v(q)", ramp_start(shortened, "v(clk)", vdd))
    q_end = shortened["v(q)"][-1]
    print(f"removal {removal * 1e3:.2f} ps: Q {q[0]:.4f} to {q[1]:.4f} V, a_652_21# {node[0]:.4f} to "
          f"{node[1]:.4f} V; at {short * 1e3:.2f} ps Q {q_short[0]:.4f} to {q_short[1]:.4f} V, "
          f"{q_end:.4f} V at the end")
    assert within(q, vdd, vdd), f"Q spans {q[0]:.4f} to {q[1]:.4f} V with SET_B released {removal} ns after CLK"
    assert node_held(node, node_rail, vdd), \
        f"a_652_21# spans {node[0]:.4f} to {node[1]:.4f} V with SET_B released {removal} ns after CLK"
    assert q_end <= BAND * vdd, \
        f"Q ends at {q_end:.4f} V with SET_B released {short} ns after CLK, 30 % short of the removal"


# OPEN LATCH OF DLXTN_1
@pytest.mark.slow
def test_open_latch_delays_match_the_written_tables(tmp_path):
    parsed = library(LATCH)
    fields = thresholds(parsed)
    vdd = corners.load(USE).vdd
    rise_slew, load, rise_written = first_point(parsed, LATCH, "D", "combinational", "cell_rise")
    fall_slew, fall_load, fall_written = first_point(parsed, LATCH, "D", "combinational", "cell_fall")
    assert rise_slew == fall_slew == SLEW_NS and fall_load == load
    stimulus = {"data": f"0 0 {edge(vdd, D_RISE_NS, fields, 'rise')} {edge(vdd, D_FALL_NS, fields, 'fall')}",
                "gate": "0 0"}
    [wave] = run_deck(tmp_path, LATCH, CASES / "dlxtn_1_disturb.sp", load, stimulus,
                      [(0.0, DELAY_STEP_PS, D_FALL_NS + WINDOW_NS)], ["v(d)", "v(gate_n)", "v(q)"])

    rise_start = ramp_start(wave, "v(d)", vdd)
    fall_start = ramp_start(wave, "v(d)", vdd, (D_RISE_NS + D_FALL_NS) / 2)
    assert abs(level_at(wave, "v(q)", rise_start)) <= BAND * vdd
    assert abs(level_at(wave, "v(q)", fall_start) - vdd) <= BAND * vdd
    assert abs(wave["v(q)"][-1]) <= BAND * vdd
    data_rise = crossing(wave, "v(d)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    data_fall = crossing(wave, "v(d)", fields["input_threshold_pct_fall"] / 100 * vdd, fall_start, "fall")
    assert data_rise == pytest.approx(D_RISE_NS, abs=1e-3) and data_fall == pytest.approx(D_FALL_NS, abs=1e-3)
    rise = crossing(wave, "v(q)", fields["output_threshold_pct_rise"] / 100 * vdd, rise_start) - data_rise
    fall = crossing(wave, "v(q)", fields["output_threshold_pct_fall"] / 100 * vdd, fall_start, "fall") - data_fall
    print(f"D to Q at slew {SLEW_NS} ns and load {load} pF: rise {rise * 1e3:.2f} ps against "
          f"{rise_written * 1e3:.2f} ps written, fall {fall * 1e3:.2f} ps against {fall_written * 1e3:.2f} ps")
    for name, measured, written in (("rise", rise, rise_written), ("fall", fall, fall_written)):
        assert abs(measured - written) <= max(DELAY_MATCH * written, DELAY_FLOOR_NS), \
            f"D to Q {name} {measured:.5f} ns against {written:.5f} ns written"


# SETUP OF THE LATCH
def setup_runs(tmp_path):
    """The reference, the written setup and 30 % short of it: (setup, reference, at the setup, short, run)."""
    parsed = library(LATCH)
    fields = thresholds(parsed)
    vdd = corners.load(USE).vdd
    load = first_point(parsed, LATCH, "D", "combinational", "cell_rise")[1]
    setup = constraint_value(parsed, LATCH, "D", "GATE_N", "setup_rising")
    short = short_of(setup)
    stimulus = {"data": f"0 0 {edge(vdd, EDGE_NS, fields, 'rise', later='- offset')}",
                "gate": f"0 0 {edge(vdd, EDGE_NS, fields, 'rise')}"}
    stop = EDGE_NS + WINDOW_NS
    reference, full, shortened = run_deck(
        tmp_path, LATCH, CASES / "dlxtn_1_disturb.sp", load, stimulus,
        [(REFERENCE_NS, STEP_PS, stop), (setup, STEP_PS, stop), (short, STEP_PS, stop)],
        ["v(d)", "v(gate_n)", "v(q)"])

    gate = crossing(reference, "v(gate_n)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    assert gate == pytest.approx(EDGE_NS, abs=1e-3)
    reference_delay = push_out_delay(reference, vdd, fields)
    assert reference_delay is not None and 0.1 < reference_delay < 1.0
    delay = push_out_delay(full, vdd, fields)
    late = push_out_delay(shortened, vdd, fields)
    print(f"setup {setup * 1e3:.2f} ps: reference D to Q {reference_delay * 1e3:.2f} ps, at the setup "
          f"{delay * 1e3 if delay else float('nan'):.2f} ps, at {short * 1e3:.2f} ps "
          f"{'no capture' if late is None else f'{late * 1e3:.2f} ps'} (Q up to {span(shortened, 'v(q)', 0.0)[1]:.4f} V, "
          f"{shortened['v(q)'][-1]:.4f} V at the end)")
    return setup, reference_delay, delay, short, late


@pytest.mark.slow
def test_setup_thirty_per_cent_short_is_disturbed(tmp_path):
    _, reference_delay, _, short, late = setup_runs(tmp_path)
    assert late is None or late > PUSH_OUT * reference_delay, \
        f"D to Q {late:.5f} ns at {short} ns, 30 % short of the setup, is within 110 % of {reference_delay:.5f} ns"


# This deck has no guard corners on its edges, so its 10 ps steps land on them differently from the
# search's. At typ the written setup then reads 110.09 % of the reference. It is a listed miss, and
# the marker fails the run when the case starts to pass.
@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed in signoff/pending as miss:test:dlxtn_1-setup-second-simulation")
def test_setup_value_passes_d(tmp_path):
    setup, reference_delay, delay, _, _ = setup_runs(tmp_path)
    assert delay is not None, f"Q does not take D at the written setup {setup} ns"
    assert delay <= PUSH_OUT * reference_delay, \
        f"D to Q {delay:.5f} ns at the written setup {setup} ns is past 110 % of {reference_delay:.5f} ns"
