import math
import subprocess

import pytest

from jetlvf import catalogue, char, constraint, corners, kitlib
from jetlvf.deck import template

CELL = "sky130_fd_sc_hd__dfrtp_4"
WIDTH_NS = 1.0
REFERENCE_NS = 100.0
CONFIRM_NS = 2.0

pytestmark = pytest.mark.slow


# SEARCH LOOP ON MADE-UP VERDICTS
def search_deck(verdict, centre=0.0, floor_ns=None, delay=None, margin=None, halfwidth_ns=WIDTH_NS, shared=None,
                reference_only=False, prelude=""):
    """The product's search loop with its run replaced by a verdict on s_offset (s) and no circuit.

    Without a margin expression every run reports no margin, so the loop bisects. The bracket may
    double until its half-width is 16 times WIDTH_NS, the wide start.
    """
    doublings = constraint.DOUBLINGS + max(0, math.ceil(math.log2(WIDTH_NS / halfwidth_ns)))
    fields = {
        "label": "made-up verdict", "key": "x", "centre": repr(centre * 1e-9),
        "halfwidth": repr(halfwidth_ns * 1e-9), "floor": repr(-1.0 if floor_ns is None else floor_ns * 1e-9),
        "reference": repr(REFERENCE_NS * 1e-9), "confirm": repr(CONFIRM_NS * 1e-9),
        "base1": "1e-9", "base2": "1e-9", "lead1": "0", "lead2": "0", "ramp1": "1e-11", "ramp2": "1e-11",
        "tail": "1e-9", "step": "1e-11", "guard": "1e-12", "agree": repr(constraint.AGREE),
        "pushout": repr(constraint.PUSH_OUT), "resolution": repr(constraint.RESOLUTION_PS * 1e-12),
        "doublings": str(doublings), "widest": repr(2 ** constraint.DOUBLINGS * WIDTH_NS * 1e-9 * (1 - 1e-9)),
        "runs": "80", "after_reference": "9" if reference_only else "2",
        "shared": constraint.shared_reference(shared), "hold": "", "release": "",
        "run": f"  let m_pass = {verdict}\n  let m_delay = {delay or '1e-10'}\n"
               f"  let m_margin = {margin or '0'}\n  let m_known = {0 if margin is None else 1}\n"
               f"  echo \"jetlvf run $&s_offset\"",
    }
    text = template("search.sp").substitute(fields).replace("{results}", "results.txt")
    return f"* made-up verdict\nr1 a 0 1k\nv1 a 0 1\n.control\n{prelude}\n{text}\n.endc\n.end\n"


def run_control(tmp_path, text):
    """ngspice's output and the results file's values of a deck with no circuit to speak of."""
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert not [line for line in done.stdout.splitlines() if line.startswith("Error")], done.stdout
    values = {}
    for line in (tmp_path / "results.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return done.stdout, values


def run_search(tmp_path, verdict, **options):
    output, values = run_control(tmp_path, search_deck(verdict, **options))
    runs = [float(line.split()[2]) for line in output.splitlines() if line.startswith("jetlvf run")]
    return values, runs


def edge_verdict(edge_ns):
    return f"s_offset ge {edge_ns * 1e-9!r}"


@pytest.mark.parametrize("edge_ns", [0.3, -0.7, -3.0, 2.5, 15.9, -15.9])
def test_search_finds_an_edge_the_doublings_reach(tmp_path, edge_ns):
    values, runs = run_search(tmp_path, edge_verdict(edge_ns))
    assert values["x_status"] == 0
    value_ps = values["x_value"] * 1e12
    assert edge_ns * 1e3 <= value_ps <= edge_ns * 1e3 + constraint.RESOLUTION_PS + 1e-6
    expected = 0 if abs(edge_ns) < WIDTH_NS else 1 + int(abs(edge_ns) > 2 * WIDTH_NS) \
        + int(abs(edge_ns) > 4 * WIDTH_NS) + int(abs(edge_ns) > 8 * WIDTH_NS)
    assert values["x_doublings"] == expected
    assert runs[:2] == [pytest.approx(REFERENCE_NS * 1e-9), pytest.approx((REFERENCE_NS + CONFIRM_NS) * 1e-9)]


@pytest.mark.parametrize("edge_ns", [-16.1, 16.1])
def test_an_edge_just_past_the_last_doubling_fails(tmp_path, edge_ns):
    values, _ = run_search(tmp_path, edge_verdict(edge_ns))
    assert values["x_status"] == 4
    assert values["x_doublings"] == constraint.DOUBLINGS


def margin_of(edge_ns, shape):
    """A margin that is 0 at the edge, positive before it (fail) and negative after it (pass)."""
    distance = f"({edge_ns * 1e-9!r} - s_offset) * 1e9"
    if shape == "line":
        return distance
    return f"exp(4 * {distance}) - 1"        # steep on the failing side, as a push-out near its edge


@pytest.mark.parametrize("shape", ["line", "steep"])
@pytest.mark.parametrize("edge_ns", [0.3, -0.7, 2.5, -15.9])
def test_false_position_closes_on_the_same_edge_in_fewer_runs(tmp_path, edge_ns, shape):
    bisected, bisection_runs = run_search(tmp_path, edge_verdict(edge_ns))
    values, runs = run_search(tmp_path, edge_verdict(edge_ns), margin=margin_of(edge_ns, shape))
    assert values["x_status"] == 0
    assert edge_ns * 1e3 <= values["x_value"] * 1e12 <= edge_ns * 1e3 + constraint.RESOLUTION_PS + 1e-6
    assert values["x_doublings"] == bisected["x_doublings"]
    if shape == "line":
        assert len(runs) <= len(bisection_runs) / 2


def test_a_margin_of_the_wrong_sign_is_not_used(tmp_path):
    # every run reports a failing margin, so the loop must bisect and still find the edge
    values, runs = run_search(tmp_path, edge_verdict(0.3), margin="1")
    bisected, bisection_runs = run_search(tmp_path, edge_verdict(0.3))
    assert values["x_status"] == 0 and 300 <= values["x_value"] * 1e12 <= 300.25 + 1e-6
    assert len(runs) <= 2 * len(bisection_runs)


def test_a_verdict_that_never_changes_fails(tmp_path):
    values, _ = run_search(tmp_path, "1")
    assert values["x_status"] == 4
    values, _ = run_search(tmp_path, "0")
    assert values["x_status"] == 1


def test_an_unconfirmed_reference_fails(tmp_path):
    delay = f"1e-10 + (s_offset gt {(REFERENCE_NS + 1) * 1e-9!r}) * 1e-12"
    values, runs = run_search(tmp_path, edge_verdict(0.3), delay=delay)
    assert values["x_status"] == 2 and len(runs) == 2


def test_an_inverted_bracket_fails(tmp_path):
    values, _ = run_search(tmp_path, f"(s_offset le 0) or (s_offset ge {REFERENCE_NS * 1e-9 / 2!r})")
    assert values["x_status"] == 3


def test_a_pulse_that_passes_at_its_floor_takes_the_floor(tmp_path):
    values, _ = run_search(tmp_path, edge_verdict(0.05), centre=0.4, floor_ns=0.2)
    assert values["x_status"] == 0 and values["x_value"] == pytest.approx(0.2e-9)
    values, _ = run_search(tmp_path, edge_verdict(0.35), centre=0.4, floor_ns=0.2)
    assert values["x_status"] == 0 and 0.35e-9 <= values["x_value"] <= 0.35e-9 + 0.25e-12 + 1e-18


def test_the_first_bracket_lies_around_the_centre(tmp_path):
    values, runs = run_search(tmp_path, edge_verdict(0.3), centre=0.29)
    assert values["x_status"] == 0
    assert runs[2] == pytest.approx(-0.71e-9) and runs[3] == pytest.approx(1.29e-9)


# PREDICTED SEARCHES
@pytest.mark.parametrize("edge_ns, doublings", [(0.3012, 0), (0.3300, 4), (-0.3, 8)])
def test_a_prediction_inside_its_first_bracket_or_reached_by_doublings(tmp_path, edge_ns, doublings):
    values, runs = run_search(tmp_path, edge_verdict(edge_ns), centre=0.300, halfwidth_ns=0.003)
    assert values["x_status"] == 0 and values["x_doublings"] == doublings
    assert edge_ns * 1e3 <= values["x_value"] * 1e12 <= edge_ns * 1e3 + constraint.RESOLUTION_PS + 1e-6
    assert runs[2:4] == [pytest.approx(0.297e-9), pytest.approx(0.303e-9)]


def test_a_narrow_start_reaches_as_far_as_the_wide_one(tmp_path):
    # from 3 ps the doublings give 12.3 ns and then stop at the 16 ns of the wide start's last one
    wide, _ = run_search(tmp_path, edge_verdict(13.0), centre=0.300)
    narrow, runs = run_search(tmp_path, edge_verdict(13.0), centre=0.300, halfwidth_ns=0.003)
    assert wide["x_status"] == 0 and narrow["x_status"] == 0
    assert narrow["x_value"] == pytest.approx(wide["x_value"], abs=0.25e-12)
    assert max(runs[2:]) == pytest.approx(16.3e-9, rel=1e-6)


def test_a_prediction_past_the_last_doubling_fails_with_no_value(tmp_path):
    # the bracket may grow to a half-width of 16 ns around 0.3 ns, so an edge at 16.4 ns is out of reach
    values, runs = run_search(tmp_path, edge_verdict(16.4), centre=0.300, halfwidth_ns=0.003)
    assert values["x_status"] == 4 and max(runs[2:]) <= (0.3 + 16.0) * 1e-9 * (1 + 1e-6)
    got, reason = constraint.read_search("x", values)
    assert got is None and "never disagree" in reason


def test_a_shared_reference_skips_the_reference_runs(tmp_path):
    values, runs = run_search(tmp_path, edge_verdict(0.3012), centre=0.300, halfwidth_ns=0.003, shared=0.1)
    assert values["x_status"] == 0 and values["x_reference"] == pytest.approx(1e-10)
    assert runs[:2] == [pytest.approx(0.297e-9), pytest.approx(0.303e-9)]


def test_a_failed_reference_in_the_block_fails_the_search_that_shares_it(tmp_path):
    prelude = "let s_ref_0 = 1e-10\nlet s_refstatus_0 = 2"
    values, runs = run_search(tmp_path, edge_verdict(0.3), shared="0", prelude=prelude)
    assert values["x_status"] == 2 and runs == []


def test_a_reference_only_search_stops_after_its_confirmation(tmp_path):
    values, runs = run_search(tmp_path, edge_verdict(0.3), reference_only=True)
    assert values["x_status"] == 0 and len(runs) == 2 and values["x_reference"] == pytest.approx(1e-10)


# CLOCK PULSE ON BOTH CAPTURES
def pulse_captures():
    """A clock pulse-width table searched for taking a 1 (its own edge) and taking a 0."""
    def edge(level):
        table = constraint.Constraint(CELL, {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"},
                                      "rise_constraint", "push_out", {}, [], ("CLK", 1), ("CLK", 0), ("Q", level),
                                      1, [], [0.01, 0.5, 1.5], None)
        table.capture = str(level)
        return table
    table = edge(1)
    table.others = [edge(0)]
    return table


def run_captures(tmp_path, edges_ns, failed=None):
    """Made-up searches of one point for each capture, edge at edges_ns[capture], and the product's longer
    pulse; 'failed' names a capture whose every run fails."""
    table = pulse_captures()
    parts = []
    for number, capture in enumerate(table.captures):
        verdict = "0" if capture.capture == failed else edge_verdict(edges_ns[capture.capture])
        deck = search_deck(verdict, floor_ns=0.0)
        body = deck.split(".control\n", 1)[1].rsplit(".endc", 1)[0]
        parts += [body.replace('"x_', f'"xc{capture.capture}_'),
                  f"let s_cstatus{number} = s_status", f"let s_chi{number} = s_hi",
                  f"let s_cref{number} = s_reference", f"let s_cruns{number} = s_runs"]
    text = "\n".join(parts + constraint.longer_pulse(table, "x")).replace("{results}", "results.txt")
    _, values = run_control(tmp_path, f"* two captures\nr1 a 0 1k\nv1 a 0 1\n.control\n{text}\n.endc\n.end\n")
    return table, values


@pytest.mark.parametrize("edges_ns, binds", [({"1": 0.30, "0": 0.42}, "0"), ({"1": 0.42, "0": 0.30}, "1")])
def test_a_clock_pulse_writes_the_longer_of_its_two_captures(tmp_path, edges_ns, binds):
    table, values = run_captures(tmp_path, edges_ns)
    got, reason = constraint.read_search("x", values)
    assert reason is None
    assert 420 <= got[0] * 1e3 <= 420 + constraint.RESOLUTION_PS + 1e-6
    assert got[2] == values["xc1_runs"] + values["xc0_runs"]
    which, found = constraint.read_captures(table, "x", values)
    assert which == binds
    assert found["1"] == pytest.approx(edges_ns["1"], abs=1e-3) and found["0"] == pytest.approx(edges_ns["0"], abs=1e-3)


@pytest.mark.parametrize("failed", ["1", "0"])
def test_a_clock_pulse_whose_other_capture_fails_has_no_value(tmp_path, failed):
    _, values = run_captures(tmp_path, {"1": 0.30, "0": 0.42}, failed=failed)
    got, reason = constraint.read_search("x", values)
    assert got is None and "reference run is disturbed" in reason


def test_a_capture_that_wrote_nothing_fails_the_table():
    table = pulse_captures()
    with pytest.raises(constraint.ConstraintError, match="taking a 0"):
        constraint.read_captures(table, "x", {"x_binds": 1.0, "xc1_value": 3e-10})
    with pytest.raises(constraint.ConstraintError, match="binds"):
        constraint.read_captures(table, "x", {"xc1_value": 3e-10, "xc0_value": 4e-10})


# CRITERIA ON SYNTHETIC WAVEFORMS
class Use:
    vdd = 1.8


class Thresholds:
    output_rise = output_fall = 50.0
    input_rise = input_fall = 50.0


class Bench:
    use = Use()
    thresholds = Thresholds()


def criterion_deck(lines, waveform, times, node=((0.0, 0.0),)):
    """A PWL output Q, a PWL storage node and the product's verdict lines, with the search's time
    vectors set by hand."""
    sets = "\n".join(f"let {name} = {value!r}" for name, value in times.items())
    body = "\n".join(lines)
    pwl = " ".join(f"{t!r} {v!r}" for t, v in waveform)
    held = " ".join(f"{t!r} {v!r}" for t, v in node)
    return (f"* criterion\nvq Q 0 pwl({pwl})\nr1 Q 0 1k\nvn xdut.n1 0 pwl({held})\n.control\n{sets}\n"
            f"tran 1p {times['s_stop']!r} 0 1p\n{body}\n"
            f"echo \"pass $&m_pass delay $&m_delay margin $&m_margin known $&m_known\"\n.endc\n.end\n")


def judged(tmp_path, table, waveform, times, node=((0.0, 0.0),)):
    """(pass, delay s, margin, known) of the product's verdict lines on a made-up output."""
    lines = constraint.SearchBench(Bench()).verdict(table)
    (tmp_path / "deck.sp").write_text(criterion_deck(lines, waveform, times, node))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = [line.split() for line in done.stdout.splitlines() if line.startswith("pass ")]
    assert found, done.stdout
    passed, margin, known = int(float(found[0][1])), float(found[0][5]), int(float(found[0][7]))
    # a margin that is known has the verdict's own sign
    if known:
        assert (margin <= 0) == bool(passed)
    return passed, float(found[0][3]), margin, known


def verdict(tmp_path, table, waveform, times):
    return judged(tmp_path, table, waveform, times)[:2]


def margin_known(tmp_path, table, waveform, times):
    return judged(tmp_path, table, waveform, times)[2:]


def push_out_table(level=1, nodes=()):
    return constraint.Constraint(CELL, {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                                 "rise_constraint", "push_out", {}, [], ("D", 1), ("CLK", 1), ("Q", level), 2,
                                 list(nodes), [0.01], [0.01])


TIMES = {"s_a2": 1e-9, "s_t2": 1.01e-9, "s_end": 4.9e-9, "s_stop": 5e-9}


def rising_output(delay, glitch=None):
    """Q rises through 0.9 V 'delay' after the clock's 50 % point, with an optional later dip."""
    cross = TIMES["s_t2"] + delay
    points = [(0.0, 0.0), (cross - 20e-12, 0.0), (cross + 20e-12, 1.8)]
    if glitch is not None:
        points += [(3e-9, 1.8), (3.05e-9, glitch), (3.1e-9, 1.8)]
    return points + [(5e-9, 1.8)]


@pytest.mark.parametrize("push, passes", [(1.10 - 0.002, 1), (1.10 + 0.002, 0)])
def test_push_out_just_past_ten_per_cent_fails(tmp_path, push, passes):
    reference = 300e-12
    got, delay = verdict(tmp_path, push_out_table(), rising_output(push * reference),
                         dict(TIMES, s_limit=constraint.PUSH_OUT * reference))
    assert got == passes
    assert delay == pytest.approx(push * reference, rel=1e-3)


@pytest.mark.parametrize("dip, passes", [(1.8 * 0.9 + 0.005, 1), (1.8 * 0.9 - 0.005, 0)])
def test_a_later_glitch_past_the_band_fails(tmp_path, dip, passes):
    got, _ = verdict(tmp_path, push_out_table(), rising_output(250e-12, glitch=dip),
                     dict(TIMES, s_limit=330e-12))
    assert got == passes


def test_an_output_that_does_not_move_fails(tmp_path):
    got, delay = verdict(tmp_path, push_out_table(), [(0.0, 0.0), (5e-9, 0.0)], dict(TIMES, s_limit=330e-12))
    assert (got, delay) == (0, 0.0)


def hold_off_table(nodes=()):
    return constraint.Constraint(CELL, {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "removal_rising"},
                                 "rise_constraint", "hold_off", {}, [], ("CLK", 1), ("RESET_B", 1), ("Q", 0), 1,
                                 list(nodes), [0.01], [0.01])


@pytest.mark.parametrize("bump, passes", [(0.18 - 0.005, 1), (0.18 + 0.005, 0)])
def test_hold_off_band_on_the_output(tmp_path, bump, passes):
    waveform = [(0.0, 0.0), (2e-9, 0.0), (2.05e-9, bump), (2.1e-9, 0.0), (5e-9, 0.0)]
    got, _ = verdict(tmp_path, hold_off_table(), waveform, dict(TIMES, s_start=1e-9))
    assert got == passes


def test_the_catalogue_constraints_name_real_pins_and_edges():
    entry = catalogue.load(CELL)
    found = constraint.constraints_of(entry, kitlib.for_use(corners.load("typ")))
    assert {table.name for table in found} >= {"D_CLK_setup_rising_rise_constraint",
                                                "D_CLK_hold_rising_fall_constraint",
                                                "RESET_B_CLK_removal_rising_rise_constraint",
                                                "RESET_B_RESET_B_min_pulse_width_fall_constraint"}
    for table in found:
        x, y = constraint.validation_points(table)[0]
        assert x not in table.index_1 and (y is None or y not in table.index_2)


@pytest.mark.parametrize("push", [1.05, 1.15])
def test_a_push_out_margin_is_the_relative_excess_over_the_limit(tmp_path, push):
    reference = 300e-12
    limit = constraint.PUSH_OUT * reference
    margin, known = margin_known(tmp_path, push_out_table(), rising_output(push * reference), dict(TIMES, s_limit=limit))
    assert known == 1 and margin == pytest.approx((push * reference - limit) / limit, abs=2e-3)


def test_no_margin_where_a_glitch_fails_a_short_delay_or_the_output_stays(tmp_path):
    times = dict(TIMES, s_limit=330e-12)
    assert margin_known(tmp_path, push_out_table(), rising_output(250e-12, glitch=1.0), times)[1] == 0
    assert margin_known(tmp_path, push_out_table(), [(0.0, 0.0), (5e-9, 0.0)], times)[1] == 0


@pytest.mark.parametrize("bump", [0.10, 0.30])
def test_a_hold_off_margin_is_the_excursion_past_the_band_and_is_not_used(tmp_path, bump):
    waveform = [(0.0, 0.0), (2e-9, 0.0), (2.05e-9, bump), (2.1e-9, 0.0), (5e-9, 0.0)]
    margin, known = margin_known(tmp_path, hold_off_table(), waveform, dict(TIMES, s_start=1e-9))
    assert known == 0 and margin == pytest.approx(bump - 0.18, abs=2e-3)


# STORAGE NODES
# A node must stay on its own side of mid-rail through the window and end it within the band of its
# rail. TIMES puts the window end at 4.9 ns.
MIDDLE = 0.9
BAND_V = 0.18
NODE_TIMES = dict(TIMES, s_limit=330e-12, s_start=1e-9)


def pulled(rail, to, at=2e-9):
    """A node that holds 'rail', is pulled to 'to' at 'at' s and comes back at once."""
    return [(0.0, rail), (at, rail), (at + 0.05e-9, to), (at + 0.1e-9, rail), (5e-9, rail)]


def settling(rail, end):
    """A node that holds 'rail' and moves slowly to 'end', where it sits from 4.5 ns on."""
    return [(0.0, rail), (4e-9, rail), (4.5e-9, end), (5e-9, end)]


def node_verdict(tmp_path, criterion, node):
    """(pass, margin, known) of a push-out or a hold-off whose output behaves and whose node is made up."""
    if criterion == "push_out":
        passed, _, margin, known = judged(tmp_path, push_out_table(nodes=["n1"]), rising_output(250e-12),
                                          NODE_TIMES, node)
    else:
        passed, _, margin, known = judged(tmp_path, hold_off_table(nodes=["n1"]), [(0.0, 0.0), (5e-9, 0.0)],
                                          NODE_TIMES, node)
    return passed, margin, known


@pytest.mark.parametrize("criterion", ["push_out", "hold_off"])
@pytest.mark.parametrize("rail, to, passes", [
    (1.8, MIDDLE + 0.005, 1), (1.8, MIDDLE - 0.005, 0),
    (0.0, MIDDLE - 0.005, 1), (0.0, MIDDLE + 0.005, 0),
])
def test_a_node_that_crosses_mid_rail_and_comes_back_fails(tmp_path, criterion, rail, to, passes):
    passed, margin, known = node_verdict(tmp_path, criterion, pulled(rail, to))
    assert passed == passes
    if not passes:
        assert known == 0 and margin == pytest.approx(abs(to - MIDDLE), abs=2e-3)


@pytest.mark.parametrize("criterion", ["push_out", "hold_off"])
@pytest.mark.parametrize("rail, to", [(1.8, 1.2), (0.0, 0.6)])
def test_a_node_that_leaves_the_band_inside_the_window_and_ends_inside_passes(tmp_path, criterion, rail, to):
    assert node_verdict(tmp_path, criterion, pulled(rail, to))[0] == 1


@pytest.mark.parametrize("criterion", ["push_out", "hold_off"])
@pytest.mark.parametrize("rail, end, passes", [
    (1.8, 1.8 - BAND_V + 0.005, 1), (1.8, 1.8 - BAND_V - 0.005, 0),
    (1.8, 1.8 + BAND_V - 0.005, 1), (1.8, 1.8 + BAND_V + 0.005, 0),
    (0.0, BAND_V - 0.005, 1), (0.0, BAND_V + 0.005, 0),
    (0.0, -BAND_V + 0.005, 1), (0.0, -BAND_V - 0.005, 0),
])
def test_a_node_must_end_the_window_inside_the_band_of_its_rail(tmp_path, criterion, rail, end, passes):
    passed, margin, _ = node_verdict(tmp_path, criterion, settling(rail, end))
    assert passed == passes
    assert margin == pytest.approx(abs(end - rail) - BAND_V, abs=2e-3) if not passes else margin <= 0


@pytest.mark.parametrize("criterion", ["push_out", "hold_off"])
@pytest.mark.parametrize("rail", [1.8, 0.0])
def test_a_late_flip_that_has_not_reached_mid_rail_by_the_window_end_fails(tmp_path, criterion, rail):
    # the node starts to flip 50 ps before the window end and is 40 % of the way at the end
    other = 1.8 - rail
    node = [(0.0, rail), (4.85e-9, rail), (4.975e-9, other), (5e-9, other)]
    passed, margin, _ = node_verdict(tmp_path, criterion, node)
    assert passed == 0
    assert margin == pytest.approx(0.4 * 1.8 - BAND_V, abs=5e-3)


@pytest.mark.parametrize("rail, swing", [(0.0, -0.3), (1.8, 2.1)])
def test_a_node_coupled_past_its_own_rail_is_no_upset(tmp_path, rail, swing):
    for criterion in ("push_out", "hold_off"):
        assert node_verdict(tmp_path, criterion, pulled(rail, swing))[0] == 1


def test_a_push_out_without_nodes_keeps_its_lines():
    lines = constraint.SearchBench(Bench()).verdict(push_out_table())
    assert not any("m_excursion" in line for line in lines)
