import pytest

from jetlvf import char, constraint, tables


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


@pytest.mark.parametrize("halfwidth", [None, 0.02, 0.002])
def test_a_narrow_start_reaches_the_architectures_last_doubling(halfwidth):
    search = constraint.SearchBench(FakeBench())
    text = search.text(setup_table(), 1.5, 0.5, 0.1, "k", "test", halfwidth=halfwidth)
    widest = 1.5 / 0.6 + 0.5 / 0.6 + constraint.MARGIN_NS
    width = float(field(text, "s_width")) * 1e9
    doublings = int(text.split("if s_doublings ge ", 1)[1].split()[0])
    assert width == pytest.approx(widest if halfwidth is None else halfwidth)
    assert width * 2 ** doublings >= widest * 2 ** constraint.DOUBLINGS * (1 - 1e-5)   # six digits in the text
    assert width * 2 ** (doublings - 1) < widest * 2 ** constraint.DOUBLINGS


def pulse_table(pin, table_kind):
    return constraint.Constraint("cell", {"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width"},
                                 table_kind, "push_out", {}, [], (pin, 1), (pin, 0), ("Q", 1), 1, [],
                                 [0.01, 0.5, 1.5], None)


class StudyRun:
    read_constraint_study = char.CellRun.read_constraint_study

    def __init__(self, tables):
        self.constraints = tables


def study_values(coarse, fine):
    values = {}
    for key, value in (("u", coarse), ("r", fine)):
        if value is None:
            values[f"{key}_status"] = 2.0
        else:
            values.update({f"{key}_status": 0.0, f"{key}_value": value * 1e-9, f"{key}_reference": 3e-10,
                           f"{key}_runs": 20.0})
    return values


@pytest.mark.parametrize("coarse, fine, fails", [
    (0.2000, None, True),                   # the reference search cannot be judged
    (None, 0.2000, True),
    (0.2000, 0.2011, True),                 # 1.1 ps against 1.0 ps (0.5 %)
    (0.2000, 0.2009, False),
    (0.0100, 0.01019, False), (0.0100, 0.01021, True),  # the 0.2 ps floor
])
def test_a_step_study_that_misses_or_cannot_be_judged_fails_every_table_of_its_kind(coarse, fine, fails):
    studied, other = pulse_table("CLK", "rise_constraint"), pulse_table("RESET_B", "fall_constraint")
    run = StudyRun([studied, other])
    items = [(constraint.SearchPoint("u", studied, 0.01, None, "study"), ""),
             (constraint.SearchPoint("r", studied, 0.01, None, "study reference"), "")]
    run.read_constraint_study(items, study_values(coarse, fine))
    assert bool(studied.failed) is fails and bool(other.failed) is fails
