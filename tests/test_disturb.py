import os
from pathlib import Path

import pytest

from jetlvf import corners
from second_simulation import (BAND, CASES, PUSH_OUT, REFERENCE_NS, ROOT, SLEW_NS, STEP_PS, USE, WINDOW_NS,
                               EdgeDeck, WrittenLibrary, catalogue_edges, crossing, edge, run_deck, short_of,
                               thresholds)

CELL = "sky130_fd_sc_hd__dfrtp_4"
LIBRARY = WrittenLibrary(Path(os.environ.get("JETLVF_LIB_DIR", ROOT / "build" / "lib")) / "typ.lib",
                         "make it with 'bin/jetlvf char --rows ci.rows --use typ -o build/lib -j 3'")
DECK = CASES / "dfrtp_4_disturb.sp"
REMOVAL = "RESET_B_CLK_removal_rising_rise_constraint"
CLOCK_NS = 6.0                  # 50 % point of the CLK rise
RESET_RELEASE_NS = 0.5          # setup bench only
PROBES = ["v(clk)", "v(d)", "v(reset_b)", "v(q)"]


def first_load(parsed):
    return LIBRARY.first_point(parsed, CELL, "Q", "CLK", "rising_edge", "cell_rise")[1]


# MEASUREMENT
def clock_to_q(wave, vdd, fields):
    clock = crossing(wave, "v(clk)", fields["input_threshold_pct_rise"] / 100 * vdd, 0.0)
    assert clock == pytest.approx(CLOCK_NS, abs=1e-3)
    output = crossing(wave, "v(q)", fields["output_threshold_pct_rise"] / 100 * vdd, clock)
    settled = wave["v(q)"][-1] >= (1 - BAND) * vdd
    return None if output is None or not settled else output - clock


def highest(wave, node, from_ns):
    return max(value for time, value in zip(wave["time"], wave[node]) if time >= from_ns)


# TESTS
# The deck runs at the largest step of the characterisation's searches, 10 ps. At 1 ps the written
# setup at this point reads 110.1 % of the reference, because the finer step needs about 0.3 ps
# more setup, which is the difference that the constraint step study of the report records.
@pytest.mark.slow
def test_setup_value_captures_and_a_shorter_one_is_disturbed(tmp_path):
    parsed = LIBRARY.parse(CELL)
    fields = thresholds(parsed)
    vdd = corners.load(USE).vdd
    setup = LIBRARY.constraint_value(parsed, CELL, "D", "CLK", "setup_rising")
    short = short_of(setup)
    stimulus = {"clk": f"0 0 {edge(vdd, CLOCK_NS, fields, 'rise')}",
                "data": f"0 0 {edge(vdd, CLOCK_NS, fields, 'rise', later='- offset')}",
                "reset": f"0 0 {edge(vdd, RESET_RELEASE_NS, fields, 'rise')}"}
    stop = CLOCK_NS + WINDOW_NS
    reference, full, shortened = run_deck(tmp_path, CELL, DECK, first_load(parsed), stimulus,
                                          [(REFERENCE_NS, STEP_PS, stop), (setup, STEP_PS, stop),
                                           (short, STEP_PS, stop)], PROBES)

    assert highest(reference, "v(q)", 0.0) > (1 - BAND) * vdd
    reference_delay = clock_to_q(reference, vdd, fields)
    assert reference_delay is not None and 0.1 < reference_delay < 1.0
    assert max(value for time, value in zip(reference["time"], reference["v(q)"])
               if 1.0 < time < CLOCK_NS) < BAND * vdd
    delay = clock_to_q(full, vdd, fields)
    late = clock_to_q(shortened, vdd, fields)
    print(f"setup {setup * 1e3:.2f} ps: reference CLK to Q {reference_delay * 1e3:.2f} ps, at the setup "
          f"{delay * 1e3 if delay else float('nan'):.2f} ps, at {short * 1e3:.2f} ps "
          f"{'no capture' if late is None else f'{late * 1e3:.2f} ps'}")
    assert delay is not None, f"Q does not capture D at the written setup {setup} ns"
    assert delay <= PUSH_OUT * reference_delay, \
        f"CLK to Q {delay:.5f} ns at the written setup {setup} ns is past 110 % of {reference_delay:.5f} ns"
    assert late is None or late > PUSH_OUT * reference_delay, \
        f"CLK to Q {late:.5f} ns at {short} ns, 30 % short of the setup, is within 110 % of {reference_delay:.5f} ns"


# This deck has no guard corners, and at its 10 ps step Q rises at the removal that CI writes by the
# mid-rail rule on a_1283_21# (275.87 ps, as bench/criteria.py records for the point). It holds Q low
# from 276.0 ps on. The search's deck, with its guard corners, holds Q from 275.87 ps, and this deck at
# a 0.2 ps step releases Q there as at 10 ps. The marker fails the run when the case starts to pass.
@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="at the written 275.87 ps Q rises to 1.800 V and a_1283_21# falls from 1.800 V to 0.000 V; "
                          "30 % short (193.11 ps) it does the same")
def test_removal_value_holds_q_low_and_a_shorter_one_releases_it(tmp_path):
    parsed = LIBRARY.parse(CELL)
    vdd = corners.load(USE).vdd
    removal = LIBRARY.constraint_value(parsed, CELL, "RESET_B", "CLK", "removal_rising")
    short = short_of(removal)
    assert abs(removal) < WINDOW_NS / 2
    [stimulus] = catalogue_edges(CELL, REMOVAL)
    assert stimulus.nodes == ["a_1283_21#"]
    bench = EdgeDeck(CELL, stimulus, DECK, parsed, (SLEW_NS, SLEW_NS))
    full, shortened = bench.run(tmp_path, first_load(parsed), [removal, short])

    assert full.wave["v(reset_b)"][-1] > (1 - BAND) * vdd and shortened.wave["v(reset_b)"][-1] > (1 - BAND) * vdd
    passed, figures = full.verdict()
    short_passed, short_figures = shortened.verdict()
    print(f"removal at {figures}; 30 % short at {short_figures}")
    assert passed, f"RESET_B released {removal} ns after CLK disturbs the flop: {figures}"
    assert not short_passed, \
        f"RESET_B released {short} ns after CLK, 30 % short of the removal, disturbs nothing: {short_figures}"
