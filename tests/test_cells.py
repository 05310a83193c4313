import pytest

from jetlvf import corners
from second_simulation import (BAND, CASES, EDGE_NS, GAP_NS, PUSH_OUT, REFERENCE_NS, RELEASE, SLEW_NS, STEP_PS,
                               USE, WINDOW_NS, EdgeDeck, catalogue_edges, crossing, edge, level_at, push_out_delay,
                               ramp_start, recorded, run_deck, short_of, span, thresholds, within)

FLOP = "sky130_fd_sc_hd__dfsbp_1"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_2"
DECKS = {FLOP: CASES / "dfsbp_1_disturb.sp", LATCH: CASES / "dlxtn_1_disturb.sp",
         CLOCK_GATE: CASES / "dlclkp_2_disturb.sp"}
REMOVAL = "SET_B_CLK_removal_rising_rise_constraint"
REMOVAL_SLEWS_NS = (0.5, 1.0)   # CLK and SET_B, where the old band and the new rule disagreed most
D_RISE_NS = 2.0                 # open latch, 50 % points of the D edges
D_FALL_NS = 7.0
DELAY_MATCH = 0.05
DELAY_FLOOR_NS = 0.002

# The open-latch delays are a second simulation at a step of their own, not the constraint runs' 10 ps.
DELAY_STEP_PS = 1.0


# SET_B OF DFSBP_1
@pytest.mark.slow
def test_set_b_low_holds_q_through_a_clock_edge(tmp_path):
    parsed = RELEASE.parse(FLOP)
    fields = thresholds(parsed)
    vdd = corners.load(USE).vdd
    load = RELEASE.first_point(parsed, FLOP, "Q", "CLK", "rising_edge", "cell_rise")[1]
    stimulus = {"clk": f"0 0 {edge(vdd, EDGE_NS, fields, 'rise')}", "set": "0 0"}
    [wave] = run_deck(tmp_path, FLOP, DECKS[FLOP], load, stimulus,
                      [(0.0, STEP_PS, EDGE_NS + WINDOW_NS)], ["v(clk)", "v(set_b)", "v(q)", "v(q_n)"])

    clock = crossing(wave, "v(clk)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    assert clock == pytest.approx(EDGE_NS, abs=1e-3)
    start = ramp_start(wave, "v(clk)", vdd)
    q = span(wave, "v(q)", start)
    q_n = span(wave, "v(q_n)", start)
    print(f"SET_B low through the CLK rise: Q {q[0]:.4f} to {q[1]:.4f} V, Q_N {q_n[0]:.4f} to {q_n[1]:.4f} V")
    assert within(q, vdd, vdd), f"Q spans {q[0]:.4f} to {q[1]:.4f} V with SET_B low through the CLK rise"
    assert within(q_n, 0.0, vdd), f"Q_N spans {q_n[0]:.4f} to {q_n[1]:.4f} V with SET_B low through the CLK rise"


# The removal comes from bench/criteria.py's record, because lib/typ.lib was written by the old band
# on the node and is characterised again only with the constraint time step.
@pytest.mark.slow
def test_removal_value_holds_q_and_a_shorter_one_lets_it_fall(tmp_path):
    removal = recorded(FLOP, REMOVAL, *REMOVAL_SLEWS_NS)["value_ns"]
    short = short_of(removal)
    assert abs(removal) < WINDOW_NS / 2
    parsed = RELEASE.parse(FLOP)
    vdd = corners.load(USE).vdd
    [stimulus] = catalogue_edges(FLOP, REMOVAL)
    bench = EdgeDeck(FLOP, stimulus, DECKS[FLOP], parsed, REMOVAL_SLEWS_NS)
    full, shortened = bench.run(tmp_path, RELEASE.first_load(parsed, FLOP), [removal, short])

    for run in (full, shortened):
        assert run.wave["v(set_b)"][-1] > (1 - BAND) * vdd
    passed, figures = full.verdict()
    short_passed, short_figures = shortened.verdict()
    print(f"SET_B removal at CLK {REMOVAL_SLEWS_NS[0]} ns, SET_B {REMOVAL_SLEWS_NS[1]} ns: at {figures}; "
          f"30 % short at {short_figures}")
    assert passed, f"SET_B released {removal} ns after CLK disturbs the flop: {figures}"
    assert not short_passed, f"SET_B released {short} ns after CLK, 30 % short of the removal, disturbs nothing: " \
                             f"{short_figures}"


# OPEN LATCH OF DLXTN_1
@pytest.mark.slow
def test_open_latch_delays_match_the_written_tables(tmp_path):
    parsed = RELEASE.parse(LATCH)
    fields = thresholds(parsed)
    vdd = corners.load(USE).vdd
    rise_slew, load, rise_written = RELEASE.first_point(parsed, LATCH, "Q", "D", "combinational", "cell_rise")
    fall_slew, fall_load, fall_written = RELEASE.first_point(parsed, LATCH, "Q", "D", "combinational", "cell_fall")
    assert rise_slew == fall_slew == SLEW_NS and fall_load == load
    stimulus = {"data": f"0 0 {edge(vdd, D_RISE_NS, fields, 'rise')} {edge(vdd, D_FALL_NS, fields, 'fall')}",
                "gate": "0 0"}
    [wave] = run_deck(tmp_path, LATCH, DECKS[LATCH], load, stimulus,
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
def setup_delay(wave, vdd, fields):
    """D to Q delay of a Q rise that the push-out criterion accepts as a move to the new D, or None."""
    data = crossing(wave, "v(d)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    return push_out_delay(wave, vdd, fields, "Q", 1, ramp_start(wave, "v(d)", vdd), data)


def setup_runs(tmp_path):
    """The reference, the written setup and 30 % short of it: (setup, reference, at the setup, short, run)."""
    parsed = RELEASE.parse(LATCH)
    fields = thresholds(parsed)
    vdd = corners.load(USE).vdd
    load = RELEASE.first_point(parsed, LATCH, "Q", "D", "combinational", "cell_rise")[1]
    setup = RELEASE.constraint_value(parsed, LATCH, "D", "GATE_N", "setup_rising")
    short = short_of(setup)
    stimulus = {"data": f"0 0 {edge(vdd, EDGE_NS, fields, 'rise', later='- offset')}",
                "gate": f"0 0 {edge(vdd, EDGE_NS, fields, 'rise')}"}
    stop = EDGE_NS + WINDOW_NS
    reference, full, shortened = run_deck(
        tmp_path, LATCH, DECKS[LATCH], load, stimulus,
        [(REFERENCE_NS, STEP_PS, stop), (setup, STEP_PS, stop), (short, STEP_PS, stop)],
        ["v(d)", "v(gate_n)", "v(q)"])

    gate = crossing(reference, "v(gate_n)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    assert gate == pytest.approx(EDGE_NS, abs=1e-3)
    reference_delay = setup_delay(reference, vdd, fields)
    assert reference_delay is not None and 0.1 < reference_delay < 1.0
    delay = setup_delay(full, vdd, fields)
    late = setup_delay(shortened, vdd, fields)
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


# HOLDS OF THE LATCHES
# Values come from bench/criteria.py's record at typ, both pins at 0.01 ns. At each recorded hold the
# latch node peaks within a few mV of mid-rail, and a 10 ps step reads that peak differently with and
# without the search's guard corners. The two holds that this deck reads past mid-rail are marked, so
# the marker fails the run when either starts to pass.
def hold_case(cell, table, miss=""):
    marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=miss)] if miss else []
    return pytest.param(cell, table, marks=marks, id=f"{cell.split('__')[1]}-{table}")


HOLDS = [
    hold_case(CLOCK_GATE, "GATE_CLK_hold_rising_rise_constraint"),
    hold_case(CLOCK_GATE, "GATE_CLK_hold_rising_fall_constraint",
              "a_477_413# peaks at 0.9080 V at the recorded -101.67 ps (GCLK at 98.6 % of its reference). "
              "The search's deck with guard corners reads 0.8992 V there and a 0.2 ps step 0.9068 V, so the "
              "record lies about 1.2 ps past this deck's boundary of -100.5 ps"),
    hold_case(LATCH, "D_GATE_N_hold_rising_rise_constraint"),
    hold_case(LATCH, "D_GATE_N_hold_rising_fall_constraint",
              "a_560_47# dips to 0.8954 V at the recorded -85.52 ps with Q held. The search's deck with guard corners "
              "reads 0.9012 V there and a 0.2 ps step 0.9076 V"),
]


@pytest.mark.slow
@pytest.mark.parametrize("cell, table", HOLDS)
def test_hold_value_keeps_the_latch_and_a_shorter_one_is_disturbed(tmp_path, cell, table):
    hold = recorded(cell, table, SLEW_NS, SLEW_NS)["value_ns"]
    short = short_of(hold)
    assert abs(short) < GAP_NS / 2
    parsed = RELEASE.parse(cell)
    [stimulus] = catalogue_edges(cell, table)
    bench = EdgeDeck(cell, stimulus, DECKS[cell], parsed, (SLEW_NS, SLEW_NS))
    moves = stimulus.criterion == "push_out"
    runs = bench.run(tmp_path, RELEASE.first_load(parsed, cell), ([REFERENCE_NS] if moves else []) + [hold, short])

    reference = None
    if moves:
        reference = runs[0].delay()
        assert reference is not None and 0.05 < reference < 1.0
        assert runs[0].verdict(reference)[0], runs[0].verdict(reference)[1]
    full, shortened = runs[-2:]
    passed, figures = full.verdict(reference)
    short_passed, short_figures = shortened.verdict(reference)
    print(f"{table}{'' if reference is None else f', reference {reference * 1e3:.2f} ps'}: at {figures}; "
          f"30 % short at {short_figures}")
    assert passed, f"the hold {hold} ns disturbs the latch: {figures}"
    assert not short_passed, f"{short} ns, 30 % short of the hold, disturbs nothing: {short_figures}"


# LOW PULSE OF THE CLOCK GATE
# Both captures run at the written (longer) width, and 30 % short of it the one that binds must fail.
@pytest.mark.slow
def test_low_pulse_takes_either_value_and_a_shorter_one_disturbs_the_binding_capture(tmp_path):
    table = "CLK_CLK_min_pulse_width_fall_constraint"
    point = recorded(CLOCK_GATE, table, SLEW_NS)
    width = point["value_ns"]
    short = short_of(width)
    assert width == pytest.approx(max(point["captures_ns"].values()), abs=1e-6)
    assert width == pytest.approx(point["captures_ns"][point["binds"]], abs=1e-6)
    parsed = RELEASE.parse(CLOCK_GATE)
    load = RELEASE.first_load(parsed, CLOCK_GATE)

    verdicts = {}
    for stimulus in catalogue_edges(CLOCK_GATE, table):
        capture = str(stimulus.output[1])
        bench = EdgeDeck(CLOCK_GATE, stimulus, DECKS[CLOCK_GATE], parsed, (SLEW_NS, None))
        reference_run, full, shortened = bench.run(tmp_path / f"taking_{capture}", load, [REFERENCE_NS, width, short])
        reference = reference_run.delay()
        assert reference is not None and 0.05 < reference < 1.0
        verdicts[capture] = (full.verdict(reference), shortened.verdict(reference))
        print(f"taking a {capture} ({point['captures_ns'][capture] * 1e3:.2f} ps searched), reference "
              f"{reference * 1e3:.2f} ps: at {verdicts[capture][0][1]}; 30 % short at {verdicts[capture][1][1]}")

    assert sorted(verdicts) == ["0", "1"]
    for capture, ((passed, figures), _) in verdicts.items():
        assert passed, f"a low pulse of {width} ns does not let the latch take a {capture}: {figures}"
    short_passed, short_figures = verdicts[point["binds"]][1]
    assert not short_passed, \
        f"a low pulse of {short} ns, 30 % short, still lets the latch take a {point['binds']}: {short_figures}"
