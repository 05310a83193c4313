import math

import pytest

from jetlvf import constraint, tables


def line(function, xs):
    return [(x, function(x)) for x in xs]


# PLACEMENT
def test_a_parabola_gets_the_points_of_a_hand_calculation():
    # f = 0.2 + 0.012 s^2 (ns) over samples 0, 0.25 ... 1 with kit values 0 and 1. Between a and b
    # the chord misses by at most 0.012 (b - a)^2 / 4: 3 ps over the kit interval, 0.75 ps over half
    # of it and 0.19 ps over a quarter, so against 0.5 ps every sample is needed.
    samples = line(lambda s: 0.2 + 0.012 * s * s, [0.0, 0.25, 0.5, 0.75, 1.0])
    index, reasons, more = constraint.place([(None, samples)], [0.0, 1.0], 0.0005)
    assert index == [0.0, 0.25, 0.5, 0.75, 1.0]
    assert [reason["value"] for reason in reasons] == [0.25, 0.5, 0.75] and not more
    assert "3.00 ps" in reasons[0]["reason"]


def test_the_fewest_points_are_placed_and_the_kit_values_kept():
    # 0.75 ps over half of the parabola's interval: one middle point suffices, where a split at the
    # worst sample of each failing interval would also be one; a kit value inside is always kept
    samples = line(lambda s: 0.2 + 0.012 * s * s, [0.0, 0.25, 0.5, 0.75, 1.0])
    assert constraint.place([(None, samples)], [0.0, 0.25, 1.0], 0.00076)[0] == [0.0, 0.25, 0.5, 1.0]


def test_a_parabola_just_inside_the_bound_gains_only_its_middle():
    samples = line(lambda s: 0.2 + 0.012 * s * s, [0.0, 0.25, 0.5, 0.75, 1.0])
    index, _, _ = constraint.place([(None, samples)], [0.0, 1.0], 0.00076)
    assert index == [0.0, 0.5, 1.0]


def test_a_straight_line_gains_no_point():
    samples = line(lambda s: 0.3 - 0.4 * s, [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5])
    index, reasons, more = constraint.place([(0.01, samples), (1.5, line(lambda s: 0.1 + 0.2 * s, [x for x, _ in samples]))],
                                            [0.01, 0.5, 1.5], 0.0005)
    assert index == [0.01, 0.5, 1.5] and reasons == [] and more == []


def test_either_line_of_an_axis_can_add_a_point():
    xs = [0.0, 0.25, 0.5, 0.75, 1.0]
    straight = line(lambda s: 0.1 + s, xs)
    bent = line(lambda s: 0.2 + 0.012 * s * s, xs)
    for lines in ([(0.0, straight), (1.0, bent)], [(1.0, bent), (0.0, straight)]):
        index, reasons, _ = constraint.place(lines, [0.0, 1.0], 0.0025)
        assert index == [0.0, 0.5, 1.0] and "on the line at 1 ns" in reasons[0]["reason"]
        index, reasons, _ = constraint.place(lines, [0.0, 1.0], 0.0031)
        assert index == [0.0, 1.0] and reasons == []


def test_a_bend_between_neighbouring_samples_asks_for_a_sample():
    # 0.05 s^2 on samples 0, 0.5, 1: between neighbours the parabola misses the chord by 3.1 ps
    samples = line(lambda s: 0.2 + 0.05 * s * s, [0.0, 0.5, 1.0])
    index, _, more = constraint.place([(None, samples)], [0.0, 1.0], 0.0005)
    assert index == [0.0, 0.5, 1.0] and more == [0.25, 0.75]


@pytest.mark.parametrize("values, bound_ps", [
    ([0.300, 0.200, 0.100], 5.0 / 4),                    # 5 % of the least, 100 ps
    ([0.300, 0.030, 0.100], 0.5),                        # within 40 ps of zero: the 2 ps floor
    ([0.300, 0.045, -0.050], 0.5),                       # changes sign between samples
    ([-0.300, -0.200, -0.100], 5.0 / 4),
])
def test_the_placement_bound_is_taken_at_the_least_magnitude_and_at_a_zero_crossing(values, bound_ps):
    assert constraint.placement_bound(values + [0.5 if values[0] > 0 else -0.5]) * 1e3 == pytest.approx(bound_ps)


def sum_table(function_1, function_2, kit):
    table = constraint.Constraint("cell", {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                                  "rise_constraint", "push_out", {}, [], ("D", 1), ("CLK", 1), ("Q", 1), 2, [],
                                  list(kit), list(kit))
    table.found = {point: function_1(point[0]) + function_2(point[1]) for _, _, points in table.lines()
                   for point in points}
    return table


def test_a_table_that_crosses_zero_only_inside_is_placed_against_half_a_ps_there():
    # f = 0.15 + g(x) + g(y) with g dipping to -0.1 ns in the middle: every edge stays at 50 ps or
    # more, but the middle of the table reaches -50 ps, so the band through it is placed against 0.5 ps
    def dip(s):
        return -0.1 * math.exp(-((s - 1.0) / 0.4) ** 2)
    table = sum_table(lambda x: 0.15 + dip(x), dip, [0.01, 1.0, 2.5])
    assert min(abs(value) for value in table.found.values()) > 0.049
    bounds = constraint.band_bounds(table)
    assert bounds[1](0.01, 2.5) == pytest.approx(0.0005) and bounds[2](0.01, 2.5) == pytest.approx(0.0005)
    # the band of the first sample interval still spans every y, down to 0.15 - 0.1 = 50 ps at y = 1
    first = table.samples_1[1]
    least = min(0.15 + dip(x) + dip(y) for x in (0.01, first) for y in table.samples_2)
    assert least == pytest.approx(0.0497, abs=2e-4)
    assert bounds[1](0.01, first) == pytest.approx(0.05 * least / 4)


def test_a_band_far_from_zero_keeps_its_own_bound_in_either_axis():
    # setup-like: large at small CLK slew, crossing zero at large CLK slew and small D slew
    table = sum_table(lambda x: 0.1 - 0.05 * x, lambda y: 0.1 * y, [0.01, 1.5, 3.0])
    bounds = constraint.band_bounds(table)
    first_1, first_2 = table.samples_1[1], table.samples_2[1]
    assert bounds[1](1.5, 3.0) == pytest.approx(0.0005)
    assert bounds[1](0.01, first_1) == pytest.approx(0.05 * (0.1 - 0.05 * first_1 + 0.1 * 0.01) / 4)
    assert bounds[2](0.01, first_2) == pytest.approx(0.0005)


def test_a_placement_with_no_samples_fails():
    with pytest.raises(constraint.ConstraintError):
        constraint.placement_bound([])


# OPPOSITE BENDS
def grid(function, index_1, index_2):
    return [[function(x, y) for y in index_2] for x in index_1]


def test_a_cell_concave_in_one_axis_and_convex_in_the_other_gets_its_edge_midpoints():
    index = [0.0, 0.5, 1.0, 1.5]
    saddle = grid(lambda x, y: 0.2 + 0.01 * x * x - 0.01 * y * y, index, index)
    bowl = grid(lambda x, y: 0.2 + 0.01 * x * x + 0.01 * y * y, index, index)
    assert constraint.opposite_bends(index, index, saddle, 1, 1)
    assert not constraint.opposite_bends(index, index, bowl, 1, 1)
    assert constraint.opposite_bends([0.0, 1.0], [0.0, 1.0], [[0.1, 0.2], [0.3, 0.5]], 0, 0)


def test_the_probes_of_a_saddle_hold_the_edge_midpoints_where_a_miss_could_hide():
    # a bend of 0.01 ns/ns2 misses by 0.01 * 0.25^2 = 0.63 ps at the middle of a 0.5 ns interval, past
    # half of the 1 ps threshold near 20 ps; one of 0.005 misses by 0.31 ps, which cannot hide a miss
    table = constraint.Constraint("cell", {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                                  "rise_constraint", "push_out", {}, [], ("D", 1), ("CLK", 1), ("Q", 1), 2, [],
                                  [0.01, 0.5, 1.0, 1.5], [0.01, 0.5, 1.0, 1.5])
    for function, edges in ((lambda x, y: 0.02 + 0.01 * x * x - 0.01 * y * y, True),
                            (lambda x, y: 0.02 + 0.005 * x * x - 0.005 * y * y, False),
                            (lambda x, y: 0.02 + 0.01 * x * x + 0.01 * y * y, False)):
        table.found = {(x, y): function(x, y) for x in table.index_1 for y in table.index_2}
        points = constraint.ConstraintRun(None, [table]).probe_points(table, lambda i, j: (i, j) == (1, 1))
        assert (0.75, 0.75) in points
        assert ((0.75, 0.5) in points and (0.5, 0.75) in points) is edges


# FORECASTS AND INTERPOLATION
def test_a_line_forecast_is_exact_on_a_parabola_and_spreads_by_its_bend():
    def f(s):
        return 0.1 + 0.3 * s - 0.2 * s * s
    known = {x: ("value", f(x)) for x in (0.01, 0.1, 0.3)}
    forecast = constraint.line_forecast(0.6, known)
    assert forecast.centre == pytest.approx(f(0.6)) and not forecast.slots()
    straight = 0.1 + (f(0.3) - f(0.1)) / 0.2 * 0.5 + f(0.1) - 0.1 - (f(0.3) - f(0.1)) / 0.2 * 0.1
    assert abs(forecast.spread) == pytest.approx(abs(f(0.6) - (f(0.1) + (f(0.3) - f(0.1)) * 2.5)))
    assert straight


def test_a_line_forecast_follows_its_companion_line():
    companion = {x: ("value", 0.5 * x) for x in (0.01, 0.1, 0.3, 0.6)}
    known = {x: ("value", 0.5 * x + 0.2) for x in (0.01, 0.1)}
    forecast = constraint.line_forecast(0.6, known, companion)
    assert forecast.centre == pytest.approx(0.5 * 0.6 + 0.2) and forecast.spread == pytest.approx(0.0)


def test_a_forecast_from_deck_slots_falls_back_to_the_wide_start_on_a_failed_slot():
    forecast = constraint.line_forecast(0.6, {0.1: ("slot", 3), 0.3: ("slot", 5)})
    assert forecast.slots() == [3, 5]
    lines = forecast.lines(2.0)
    assert lines[0] == "let s_pok = s_ok3 * s_ok5" and "  let s_pw = 2e-09" in lines
    assert constraint.resolved(forecast, {3: 0.1, 5: None}) is None
    centre, width = constraint.resolved(forecast, {3: 0.1, 5: 0.2})
    assert centre == pytest.approx(0.1 + 0.1 * 2.5) and width >= constraint.FORECAST_MIN_NS


def test_one_known_point_gives_a_flat_start_and_none_the_wide_one():
    forecast = constraint.line_forecast(0.5, {0.1: ("value", 0.2)})
    assert forecast.centre == 0.2 and forecast.spread == pytest.approx(constraint.SLOPE_GUESS * 0.4)
    assert constraint.line_forecast(0.5, {}).wide


@pytest.mark.parametrize("x", [0.2, 0.35, 1.2])         # off the grid, and in the last interval
def test_the_line_value_off_its_samples_is_the_quadratic_of_the_nearest_three(x):
    def f(s):
        return 0.1 + 0.3 * s - 0.2 * s * s
    points = [(s, f(s)) for s in (0.01, 0.1, 0.3, 0.6, 1.0)]
    assert constraint.on_line(points, x) == pytest.approx(f(x))
    assert constraint.on_line(points, 0.3) == f(0.3)


@pytest.mark.parametrize("x, y", [(0.3, 0.7), (1.2, 0.2), (1.4, 1.3)])
def test_coons_is_exact_where_the_two_axes_add(x, y):
    # corners all differ, and both lines bend; off the grid in both axes and in the last interval
    table = constraint.Constraint("cell", {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
                                  "rise_constraint", "push_out", {}, [], ("D", 1), ("CLK", 1), ("Q", 1), 2, [],
                                  [0.01, 0.5, 1.5], [0.01, 0.5, 1.5])

    def f(a, b):
        return 0.1 + 0.3 * a - 0.05 * a * a - 0.2 * b + 0.04 * b * b
    table.found = {point: f(*point) for _, _, points in table.lines() for point in points}
    assert constraint.coons(table, x, y) == pytest.approx(f(x, y))


def test_the_line_samples_are_five_log_spaced_slews_in_the_first_interval():
    samples = constraint.line_samples([0.01, 2.5, 5.0])
    assert samples[0] == 0.01 and samples[-2:] == [2.5, 5.0] and len(samples) == 8
    ratios = [b / a for a, b in zip(samples, samples[1:6])]
    assert ratios == pytest.approx([250 ** (1 / 6)] * 5, rel=1e-4)


def test_a_refinement_forecast_reads_the_grid_before_the_round():
    # f = separable part + 0.02 x y: Coons misses the product, and the residual on the old grid,
    # interpolated bilinearly, gives it back exactly because it is bilinear
    def f(a, b):
        return 0.1 + 0.3 * a - 0.05 * a * a - 0.2 * b + 0.04 * b * b + 0.02 * a * b
    table = sum_table(lambda x: 0.0, lambda y: 0.0, [0.01, 0.5, 1.5])
    table.found = {point: f(*point) for _, _, points in table.lines() for point in points}
    table.found.update({(x, y): f(x, y) for x in table.kit_index_1 for y in table.kit_index_2})
    table.previous = (list(table.kit_index_1), list(table.kit_index_2))
    table.index_1 = [0.01, 0.255, 0.5, 1.5]
    forecast = constraint.ConstraintRun(None, [table]).residual_forecast(table, 0.255, 1.0)
    assert forecast.centre == pytest.approx(f(0.255, 1.0))


def test_a_probe_forecast_from_the_finished_grid_is_exact_where_the_axes_add():
    def f(a, b):
        return 0.1 + 0.3 * a - 0.05 * a * a - 0.2 * b + 0.04 * b * b
    table = sum_table(lambda x: 0.0, lambda y: 0.0, [0.01, 0.5, 1.5])
    table.index_1 = table.index_2 = [0.01, 0.2, 0.5, 1.5]
    table.found = {point: f(*point) for _, _, points in table.lines() for point in points}
    table.found.update({(x, y): f(x, y) for x in table.index_1 for y in table.index_2})
    run = constraint.ConstraintRun(None, [table])
    for x, y in [(0.105, 0.35), (1.0, 1.0), (0.35, 0.105)]:      # off the grid, and in the last interval
        assert run.cell_forecast(table, x, y).centre == pytest.approx(f(x, y))


def test_a_grid_forecast_carries_the_coons_miss_of_the_point_below():
    # f adds 0.05 x^2 y^2, which Coons misses inside the table; the miss at the point below is carried
    # up, and its change from the point below that sets the half-width
    def f(a, b):
        return 0.1 + 0.3 * a - 0.2 * b + 0.05 * a * a * b * b
    table = sum_table(lambda x: 0.0, lambda y: 0.0, [0.01, 0.5, 1.5])
    table.index_1 = table.index_2 = [0.01, 0.2, 0.5, 1.5]
    table.found = {point: f(*point) for _, _, points in table.lines() for point in points}
    table.found[(0.2, 0.01)] = f(0.2, 0.01)
    table.found[(0.2, 0.2)] = f(0.2, 0.2)
    run = constraint.ConstraintRun(None, [table])
    block = constraint.Block(None, table, "g", "grid")
    forecast = run.carried_forecast(table, 0.2, 0.5, 2, block)

    def miss(a, b):
        return f(a, b) - constraint.coons(table, a, b)
    assert forecast.centre == pytest.approx(constraint.coons(table, 0.2, 0.5) + miss(0.2, 0.2))
    assert abs(forecast.centre - f(0.2, 0.5)) < abs(constraint.coons(table, 0.2, 0.5) - f(0.2, 0.5))
    assert forecast.spread == pytest.approx(miss(0.2, 0.2) - miss(0.2, 0.01))


def test_a_grid_line_on_the_validation_point_fails_the_table():
    table = sum_table(lambda x: 0.1 + x, lambda y: y, [0.01, 0.5, 1.5])
    run = constraint.ConstraintRun(None, [table])
    run.check_validation(table)
    assert not table.failed
    table.index_2 = [0.01, 0.5, (0.5 * 1.5) ** 0.5, 1.5]
    run.check_validation(table)
    assert "validation point" in table.failed[0]


def test_a_pulse_width_forecast_reads_only_the_points_found_so_far():
    table = constraint.Constraint("cell", {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"},
                                  "rise_constraint", "push_out", {}, [], ("CLK", 1), ("CLK", 0), ("Q", 1), 1, [],
                                  [0.01, 2.5, 5.0], None)
    table.found = {(x, None): 0.2 + 0.1 * x for x in table.samples_1}
    table.index_1 = sorted(table.samples_1 + [0.2337])         # a knee added, not searched yet
    forecast = constraint.ConstraintRun(None, [table]).residual_forecast(table, 0.2337, None)
    assert forecast.centre == pytest.approx(0.2 + 0.02337)
