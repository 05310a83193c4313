import bisect
import math
from dataclasses import dataclass

from .errors import JetlvfError

REFINE_PCT = 2.5                # half the sign-off bound of 5 %
REFINE_PS = 1.0                 # half the sign-off floor of 2 ps
ROUNDS = 3                      # a sharp bend in slew needs three halvings to fall inside the threshold


class TableError(JetlvfError):
    pass


def interval(index, value):
    """Lower index of the interval holding value; the end intervals extrapolate."""
    if len(index) < 2:
        raise TableError(f"an index needs two points to interpolate, has {len(index)}")
    position = bisect.bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def linear(index, values, x):
    """A one-axis table at x, straight past the ends as a Liberty reader extrapolates."""
    if len(values) != len(index):
        raise TableError(f"a table of {len(values)} values on an index of {len(index)}")
    k = interval(index, x)
    u = (x - index[k]) / (index[k + 1] - index[k])
    return (1 - u) * values[k] + u * values[k + 1]


def bilinear(index_1, index_2, values, x, y):
    i = interval(index_1, x)
    j = interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def miss(interpolated, probed):
    """Interpolation error in ns, and whether it is past the refinement threshold."""
    error = abs(interpolated - probed)
    limit = max(REFINE_PCT / 100 * abs(probed), REFINE_PS * 1e-3)
    return error, error > limit


def centres(index_1, index_2, only=None):
    """Centre of each grid cell, as (i, j, x, y); 'only' limits them to cells whose corners are new."""
    points = []
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            if only is not None and not only(i, j):
                continue
            points.append((i, j, (index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2))
    return points


@dataclass
class Probe:
    table: str
    x: float
    y: float
    interpolated: float
    probed: float
    error: float
    refine: bool


def judge(kind, index_1, index_2, values, probes):
    """Compare probes (x, y, measured) with the table; return Probe records."""
    records = []
    for x, y, measured in probes:
        interpolated = bilinear(index_1, index_2, values, x, y)
        error, refine = miss(interpolated, measured)
        records.append(Probe(kind, x, y, interpolated, measured, error, refine))
    return records


def worst(records):
    """The record with the largest relative error over the refinement limit."""
    def ratio(record):
        return record.error / max(REFINE_PCT / 100 * abs(record.probed), REFINE_PS * 1e-3)
    if not records:
        raise TableError("no probes to judge")
    return max(records, key=ratio)


def insert(index, values_to_add):
    merged = sorted(set(index) | set(values_to_add))
    return merged


def quadratic_residual(index, values, k):
    """Estimated miss of linear interpolation at the middle of interval k, from a parabola through a neighbour."""
    estimates = []
    for first in (k - 1, k):
        if first < 0 or first + 2 >= len(index):
            continue
        x = index[first:first + 3]
        f = values[first:first + 3]
        middle = (index[k] + index[k + 1]) / 2
        parabola = sum(f[a] * math.prod((middle - x[b]) / (x[a] - x[b]) for b in range(3) if b != a)
                       for a in range(3))
        linear = (values[k] + values[k + 1]) / 2
        estimates.append(abs(parabola - linear))
    return max(estimates) if estimates else None


def axes_to_refine(index_1, index_2, values, i, j):
    """Which index of cell (i, j) gets its midpoint: the axis whose curvature explains the miss."""
    along_1 = [quadratic_residual(index_1, [row[column] for row in values], i) for column in (j, j + 1)]
    along_2 = [quadratic_residual(index_2, values[row], j) for row in (i, i + 1)]
    if None in along_1 or None in along_2:
        return True, True
    error_1, error_2 = max(along_1), max(along_2)
    return error_1 >= error_2 / 2, error_2 >= error_1 / 2


def new_cells(old_1, old_2, index_1, index_2):
    """A test for the cells of a refined grid that were not cells of the old one."""
    old_cells_1 = set(zip(old_1, old_1[1:]))
    old_cells_2 = set(zip(old_2, old_2[1:]))

    def fresh(i, j):
        return (index_1[i], index_1[i + 1]) not in old_cells_1 or (index_2[j], index_2[j + 1]) not in old_cells_2
    return fresh
