"""Table grids, probe and gate sets"""

import math
from bisect import bisect_right
from dataclasses import dataclass

from lagwear.tables import Table

# Accuracy bound of one point, in ns
BOUND_FRACTION = 0.05
BOUND_FLOOR_NS = 0.002

# Accuracy bound of one constraint point, in ns, whatever its value
CONSTRAINT_BOUND_NS = 0.005

# Interior lattice of a side-change cell, in steps of each of its intervals
SIDE_LATTICE_STEPS = 8

# Refinement rounds after the kit grid, of delay tables and of constraint tables
ROUNDS = 3
CONSTRAINT_ROUNDS = 5

# Most values on one axis of a constraint table, which keeps the Liberty file of a
# cell with every constraint table at this size under its size limit
CONSTRAINT_AXIS_VALUES = 15

# Round each inserted index value to 6 significant digits, so that the %.7g index text
# of the Liberty file reads back exactly the value that was simulated.
INDEX_DIGITS = 6


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _axis(axis):
    values = tuple(axis)
    if len(values) < 2:
        raise ValueError(f"an axis needs at least two values, got {len(values)}")
    if not all(_is_number(value) for value in values):
        raise ValueError("an axis holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError("an axis is not increasing")
    return values


def midpoints(axis):
    """The middle of every interval of an increasing axis."""
    values = _axis(axis)
    return tuple((low + high) / 2 for low, high in zip(values, values[1:]))


def thirds(axis):
    """One third and two thirds of every interval of an increasing axis."""
    values = _axis(axis)
    points = []
    for low, high in zip(values, values[1:]):
        step = (high - low) / 3
        points.extend((low + step, low + 2 * step))
    return tuple(points)


def probe_set(index_1, index_2):
    """(slew, load) pairs at the middle of every cell of the grid, which steer refinement."""
    return [(slew, load) for slew in midpoints(index_1) for load in midpoints(index_2)]


def gate_set(index_1, index_2):
    """(slew, load) pairs one third and two thirds of the way across every cell of the grid,
    along its diagonal, which the accuracy gate judges.

    Each slew and each load is a value of thirds() of its axis, so every interval of both
    axes is still sampled at its one third and two thirds, with half the points of the
    product of the two thirds sets. The pairs run by slew interval, then load interval,
    with the one third point first.
    """
    slews, loads = thirds(index_1), thirds(index_2)
    pairs = []
    for slew_interval in range(len(slews) // 2):
        for load_interval in range(len(loads) // 2):
            for part in (0, 1):
                pairs.append((slews[2 * slew_interval + part], loads[2 * load_interval + part]))
    return pairs


def bound_ns(simulated_ns):
    """Largest error allowed against one simulated value, in ns."""
    return max(BOUND_FRACTION * abs(simulated_ns), BOUND_FLOOR_NS)


def constraint_bound_ns(simulated_ns):
    """Largest error allowed against one simulated setup, hold, recovery or removal value, in ns.

    The bound is absolute, since a constraint may lie near zero or below it, where a
    fraction of the value would allow almost nothing.
    """
    return CONSTRAINT_BOUND_NS


class Margin:
    """The error of one point against its bound."""

    @property
    def ratio(self):
        return self.error / self.bound

    @property
    def missed(self):
        return self.error > self.bound


@dataclass(frozen=True)
class Point(Margin):
    """One simulated point against the table's interpolation, in ns."""
    slew: float
    load: float
    simulated: float
    interpolated: float
    error: float
    bound: float


def compare(table: Table, measured, bound=bound_ns):
    """A Point for every (slew, load) of measured, in its order, against the table.

    bound gives the largest error allowed against each simulated value, in ns.
    """
    if not measured:
        raise ValueError("no measured point to compare")
    points = []
    for (slew, load), simulated in measured.items():
        if not all(_is_number(value) for value in (slew, load, simulated)):
            raise ValueError(f"point ({slew!r}, {load!r}) holds {simulated!r}, not all finite numbers")

        # Refuse a point beyond the grid, since the gate never extrapolates
        if not (table.index_1[0] <= slew <= table.index_1[-1]
                and table.index_2[0] <= load <= table.index_2[-1]):
            raise ValueError(
                f"point slew {slew:g} ns load {load:g} pF lies outside the table, "
                f"slew {table.index_1[0]:g} to {table.index_1[-1]:g} ns, "
                f"load {table.index_2[0]:g} to {table.index_2[-1]:g} pF")

        interpolated = table.at(slew, load)
        points.append(Point(slew, load, simulated, interpolated,
                            abs(interpolated - simulated), bound(simulated)))
    return points


def worst(records):
    """The record of the largest error over bound; a tie keeps the first."""
    if not records:
        raise ValueError("no record to pick the worst from")
    return max(records, key=lambda record: record.ratio)


def _split(axis, value, name):
    """The rounded middle of the interval of axis that holds value."""
    if not _is_number(value):
        raise ValueError(f"{name} {value!r} is not a finite number")
    if value < axis[0] or value > axis[-1]:
        raise ValueError(f"{name} {value:g} lies outside the grid, {axis[0]:g} to {axis[-1]:g}")
    if value in axis:
        raise ValueError(f"{name} {value:g} lies on a grid value, so no interval holds it")
    interval = bisect_right(axis, value) - 1
    low, high = axis[interval], axis[interval + 1]
    middle = float(f"{(low + high) / 2:.{INDEX_DIGITS}g}")
    if not low < middle < high:
        raise ValueError(f"{name} interval {low:g} to {high:g} is too narrow to split "
                         f"at {INDEX_DIGITS} significant digits")
    return middle


def refine(index_1, index_2, missed_points):
    """New (index_1, index_2) with the middle of each interval that holds a missed point.

    Each missed point is a (slew, load) pair or a Point. An interval that holds
    several missed points gains its middle once.
    """
    index_1, index_2 = _axis(index_1), _axis(index_2)
    slews, loads = set(), set()
    for point in missed_points:
        slew, load = (point.slew, point.load) if isinstance(point, Point) else point
        slews.add(_split(index_1, slew, "slew"))
        loads.add(_split(index_2, load, "load"))
    if not slews:
        raise ValueError("a refinement without a missed point adds no interval")
    return tuple(sorted({*index_1, *slews})), tuple(sorted({*index_2, *loads}))


def _inserted(axis, value, name):
    """value rounded as an index value, which must lie inside the axis."""
    if not _is_number(value):
        raise ValueError(f"{name} {value!r} is not a finite number")
    rounded = float(f"{value:.{INDEX_DIGITS}g}")
    if not axis[0] < rounded < axis[-1]:
        raise ValueError(f"{name} {value:g} lies outside the grid, {axis[0]:g} to {axis[-1]:g}")
    return rounded


def refine_at_bends(index_1, index_2, estimates):
    """New (index_1, index_2) with the slew and load of each side-change estimate inserted.

    A grid line through the point where the slowest side state changes lets the
    table bend there, which a split at the middle of the cell would leave inside a
    smaller cell. A value that is already on its axis, such as the middle of a cell
    that a probe miss split, is not inserted twice.
    """
    index_1, index_2 = _axis(index_1), _axis(index_2)
    if not estimates:
        raise ValueError("a refinement without an estimate adds no grid line")
    slews = {_inserted(index_1, estimate.slew, "slew") for estimate in estimates}
    loads = {_inserted(index_2, estimate.load, "load") for estimate in estimates}
    return tuple(sorted({*index_1, *slews})), tuple(sorted({*index_2, *loads}))


def _interpolation_error(axis, interval, values):
    """Largest linear-interpolation error over one interval of axis, estimated from the
    second divided difference of values along it through the three nearest grid values.

    An axis of two values has no curvature to estimate, so its estimate is zero.
    """
    if len(axis) < 3:
        return 0.0

    # Take the nearer outside neighbour of an inner interval
    if interval == 0:
        first = 0
    elif interval == len(axis) - 2:
        first = interval - 1
    elif axis[interval] - axis[interval - 1] <= axis[interval + 2] - axis[interval + 1]:
        first = interval - 1
    else:
        first = interval
    x0, x1, x2 = axis[first:first + 3]
    f0, f1, f2 = values[first:first + 3]
    curvature = ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
    width = axis[interval + 1] - axis[interval]
    return abs(curvature) * width * width / 4


def axis_errors(table: Table, slew, other):
    """Estimated interpolation errors along index_1 and along index_2 over the cell that holds (slew, other).

    Each axis is judged on both grid lines of the other axis that bound the cell, by
    the larger estimate.
    """
    index_1, index_2 = _axis(table.index_1), _axis(table.index_2)
    for value, axis, name in ((slew, index_1, "slew"), (other, index_2, "constrained slew")):
        _split(axis, value, name)
    row = bisect_right(index_1, slew) - 1
    column = bisect_right(index_2, other) - 1
    along_1 = max(_interpolation_error(index_1, row, [line[j] for line in table.values])
                  for j in (column, column + 1))
    along_2 = max(_interpolation_error(index_2, column, table.values[i]) for i in (row, row + 1))
    return along_1, along_2


def split_axis(table: Table, slew, other):
    """The axis, 1 or 2, whose interval around (slew, other) the table interpolates worse; a tie goes to index_1."""
    along_1, along_2 = axis_errors(table, slew, other)
    return 1 if along_1 >= along_2 else 2


def refine_on_gates(table: Table, missed_points):
    """New (index_1, index_2) with the middle of one interval for each missed gate point.

    A gate point lies at one third or two thirds of both its intervals, and the middle
    of an interval puts each of its thirds at a third of one half, so splitting both
    intervals would bring the point back into the gate set of the new grid. Each
    point therefore splits only the axis that split_axis picks.
    """
    index_1, index_2 = _axis(table.index_1), _axis(table.index_2)
    slews, others = set(), set()
    for point in missed_points:
        slew, other = (point.slew, point.load) if isinstance(point, Point) else point
        if split_axis(table, slew, other) == 1:
            slews.add(_split(index_1, slew, "slew"))
        else:
            others.add(_split(index_2, other, "constrained slew"))
    if not slews and not others:
        raise ValueError("a refinement without a missed point adds no interval")
    return tuple(sorted({*index_1, *slews})), tuple(sorted({*index_2, *others}))


def steering_on_gates(index_1, index_2, steering):
    """The points of steering that lie on the gate set of the grid, to 1 part in 10^5 of each value."""
    gate = gate_set(index_1, index_2)
    return [point for point in steering
            if any(math.isclose(point[0], slew, rel_tol=1e-5) and math.isclose(point[1], other, rel_tol=1e-5)
                   for slew, other in gate)]


def _lagrange(axis, value):
    """Indices and weights of the nearest three values of axis (two where it has two) at value."""
    if len(axis) == 2:
        low, high = axis
        share = (value - low) / (high - low)
        return [(0, 1.0 - share), (1, share)]
    interval = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
    first = interval - 1 if interval > 0 and (interval == len(axis) - 2
                                              or value - axis[interval - 1] < axis[interval + 2] - value) \
        else interval
    nodes = range(first, first + 3)
    weights = []
    for node in nodes:
        weight = 1.0
        for other in nodes:
            if other != node:
                weight *= (value - axis[other]) / (axis[node] - axis[other])
        weights.append((node, weight))
    return weights


def prediction_weights(index_1, index_2, slew, load):
    """Weights of grid values that predict the value at (slew, load), as {(row, column): weight}.

    The prediction is quadratic in each axis through the three grid values nearest
    the point, linear where an axis has two, and it is never used beyond the grid.
    """
    index_1, index_2 = _axis(index_1), _axis(index_2)
    if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
        raise ValueError(f"point {slew:g}, {load:g} lies outside the grid")
    weights = {}
    for row, row_weight in _lagrange(index_1, slew):
        for column, column_weight in _lagrange(index_2, load):
            weights[(row, column)] = row_weight * column_weight
    return weights


def predict(table: Table, slew, load):
    """The value at (slew, load) that prediction_weights give from a table."""
    return sum(weight * table.values[row][column]
               for (row, column), weight in prediction_weights(table.index_1, table.index_2, slew, load).items())


@dataclass(frozen=True)
class Estimate(Margin):
    """The largest side state's predicted value at one lattice point against the kept table's interpolation, in ns."""
    slew: float
    load: float
    predicted: float
    interpolated: float
    error: float
    bound: float


def kept_table(side_tables):
    """The table that keeps the largest side state's value at every grid point."""
    tables = list(side_tables.values())
    if not tables:
        raise ValueError("no side state table to keep from")
    first = tables[0]
    for table in tables[1:]:
        if table.index_1 != first.index_1 or table.index_2 != first.index_2:
            raise ValueError("side state tables lie on different grids")
    values = tuple(tuple(max(table.values[row][column] for table in tables) for column in range(len(first.index_2)))
                   for row in range(len(first.index_1)))
    return Table(first.index_1, first.index_2, values)


def side_change_cells(side_tables):
    """(row, column) of every grid cell whose four corners keep no common side state.

    A corner keeps every side state that ties for its largest value.
    """
    kept = kept_table(side_tables)
    cells = []
    for row in range(len(kept.index_1) - 1):
        for column in range(len(kept.index_2) - 1):
            common = set(side_tables)
            for i in (row, row + 1):
                for j in (column, column + 1):
                    common &= {side for side, table in side_tables.items()
                               if table.values[i][j] == kept.values[i][j]}
            if not common:
                cells.append((row, column))
    return cells


def side_change_estimates(side_tables, bound=bound_ns, steps=SIDE_LATTICE_STEPS):
    """The worst Estimate of each side-change cell, over the cell's interior lattice.

    Each side state's value is predicted from its own grid values by predict(), and
    the largest prediction is held against the bilinear interpolation of the table
    that keeps the largest value at each grid point.
    """
    kept = kept_table(side_tables)
    worst_of_cells = []
    for row, column in side_change_cells(side_tables):
        low_1, high_1 = kept.index_1[row], kept.index_1[row + 1]
        low_2, high_2 = kept.index_2[column], kept.index_2[column + 1]
        estimates = []
        for i in range(1, steps):
            for j in range(1, steps):
                slew = low_1 + (high_1 - low_1) * i / steps
                load = low_2 + (high_2 - low_2) * j / steps
                predicted = max(predict(table, slew, load) for table in side_tables.values())
                interpolated = kept.at(slew, load)
                estimates.append(Estimate(slew, load, predicted, interpolated, abs(interpolated - predicted),
                                          bound(predicted)))
        worst_of_cells.append(worst(estimates))
    return worst_of_cells


def clear_steering(index_1, index_2, steering, most=None):
    """The grid with the middle of one more interval for each point of steering on its gate set.

    Each middle moves a point off the gate set, but may bring another onto it, so the
    splits go on one at a time, in the wider of the point's two intervals, until no
    steering point is on the gate set or an axis holds more than most values,
    CONSTRAINT_AXIS_VALUES unless given.
    """
    most = CONSTRAINT_AXIS_VALUES if most is None else most
    index_1, index_2 = _axis(index_1), _axis(index_2)
    while len(index_1) <= most and len(index_2) <= most:
        found = steering_on_gates(index_1, index_2, steering)
        if not found:
            break
        slew, other = found[0]
        row = min(bisect_right(index_1, slew) - 1, len(index_1) - 2)
        column = min(bisect_right(index_2, other) - 1, len(index_2) - 2)
        if index_1[row + 1] - index_1[row] >= index_2[column + 1] - index_2[column]:
            index_1 = tuple(sorted({*index_1, _split(index_1, (index_1[row] + index_1[row + 1]) / 2, "slew")}))
        else:
            index_2 = tuple(sorted({*index_2, _split(index_2, (index_2[column] + index_2[column + 1]) / 2,
                                                     "constrained slew")}))
    return index_1, index_2
