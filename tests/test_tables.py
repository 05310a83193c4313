import pytest

from jetlvf import tables

INDEX_1 = [0.01, 0.1, 0.5]
INDEX_2 = [0.001, 0.01, 0.1]
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [4.0, 9.0, 20.0]]


def by_hand(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v


def test_bilinear_on_grid():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert tables.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_bilinear_off_grid_both_axes_first_interval():
    x, y = 0.04, 0.004
    expected = by_hand(0.01, 0.1, 0.001, 0.01, 1.0, 3.0, 2.0, 5.0, x, y)
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def test_bilinear_off_grid_last_interval():
    x, y = 0.37, 0.08
    expected = by_hand(0.1, 0.5, 0.01, 0.1, 5.0, 9.0, 11.0, 20.0, x, y)
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)
    # a swapped axis gives another value on this table
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, x, y) != pytest.approx(
        by_hand(0.1, 0.5, 0.01, 0.1, 5.0, 11.0, 9.0, 20.0, x, y))


LINE = [2.0, 3.5, 11.0]


@pytest.mark.parametrize("x, expected", [
    (0.1, 3.5),                                 # on the grid
    (0.04, 2.0 + (0.04 - 0.01) / 0.09 * 1.5),   # first interval
    (0.37, 3.5 + (0.37 - 0.1) / 0.4 * 7.5),     # last interval
    (0.6, 3.5 + (0.6 - 0.1) / 0.4 * 7.5),       # past the last point, on the last interval's line
    (0.0, 2.0 - 0.01 / 0.09 * 1.5),             # before the first
])
def test_linear_off_the_grid_and_past_the_ends(x, expected):
    assert tables.linear(INDEX_1, LINE, x) == pytest.approx(expected)


def test_linear_refuses_a_table_that_does_not_fit_its_index():
    with pytest.raises(tables.TableError, match="2 values on an index of 3"):
        tables.linear(INDEX_1, LINE[:2], 0.2)
    with pytest.raises(tables.TableError):
        tables.linear([0.01], [2.0], 0.2)


def test_interval_needs_two_points():
    with pytest.raises(tables.TableError):
        tables.bilinear([0.1], INDEX_2, [[1.0, 2.0, 3.0]], 0.1, 0.01)


# REFINEMENT THRESHOLD
def test_refine_percent_limit():
    probed = 1.0                                    # ns, so 2.5 % is 25 ps, far over the 1 ps floor
    assert tables.miss(probed * 1.0251, probed)[1]
    assert not tables.miss(probed * 1.0249, probed)[1]
    assert tables.miss(probed * (1 - 0.0251), probed)[1]


def test_refine_picosecond_floor():
    probed = 0.02                                   # ns, so 2.5 % is 0.5 ps and the 1 ps floor rules
    assert tables.miss(probed + 1.01e-3, probed)[1]
    assert not tables.miss(probed + 0.99e-3, probed)[1]


def test_centres_and_judge():
    centres = tables.centres(INDEX_1, INDEX_2)
    assert len(centres) == 4
    i, j, x, y = centres[-1]
    assert (i, j) == (1, 1) and x == pytest.approx(0.3) and y == pytest.approx(0.055)
    exact = tables.bilinear(INDEX_1, INDEX_2, VALUES, x, y)
    records = tables.judge("cell_rise", INDEX_1, INDEX_2, VALUES, [(x, y, exact), (x, y, exact * 1.1)])
    assert [r.refine for r in records] == [False, True]


def test_worst_in_both_orders():
    small = tables.Probe("cell_rise", 0, 0, 1.0, 1.0, 0.001, False)
    large = tables.Probe("cell_rise", 0, 0, 1.0, 1.0, 0.05, True)
    assert tables.worst([small, large]) is large
    assert tables.worst([large, small]) is large
    with pytest.raises(tables.TableError):
        tables.worst([])


# REFINEMENT AXIS
def test_axis_follows_curvature_along_slew():
    index_1 = [0.1, 0.5, 1.0, 2.0]
    index_2 = [0.001, 0.01, 0.1]
    values = [[x * x + 0.5 * y for y in index_2] for x in index_1]        # curved in slew, straight in load
    assert tables.axes_to_refine(index_1, index_2, values, 1, 0) == (True, False)


def test_axis_follows_curvature_along_load():
    index_1 = [0.1, 0.5, 1.0]
    index_2 = [0.001, 0.01, 0.1, 0.3]
    values = [[x + 20 * y * y for y in index_2] for x in index_1]
    assert tables.axes_to_refine(index_1, index_2, values, 0, 2) == (False, True)


def test_axis_both_when_comparable_or_unknown():
    index_1 = [0.0, 1.0, 2.0]
    index_2 = [0.0, 1.0, 2.0]
    values = [[x * x + y * y for y in index_2] for x in index_1]
    assert tables.axes_to_refine(index_1, index_2, values, 0, 0) == (True, True)
    assert tables.axes_to_refine([0.0, 1.0], index_2, [[0, 1, 4], [1, 2, 5]], 0, 0) == (True, True)
