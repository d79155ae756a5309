"""Table grids, probe and gate sets"""

import pytest

from lagwear import grids
from lagwear.grids import Point
from lagwear.tables import Table

KIT_SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
KIT_LOADS = (0.0005, 0.00159, 0.00506, 0.0161, 0.0513, 0.163, 0.519)

SLEWS = (0.1, 0.4, 1.5)
LOADS = (0.002, 0.01, 0.05)


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x * x


# Grid values by row, all nine different
#   x = 0.1: 1.217, 1.245, 1.385
#   x = 0.4: 1.970, 2.010, 2.210
#   x = 1.5: 6.271, 6.355, 6.775
TABLE = Table(SLEWS, LOADS, tuple(tuple(surface(x, y) for y in LOADS) for x in SLEWS))


def centred(value_ns):
    """A 2 x 2 table with four different corners that interpolates to value_ns at its centre."""
    return Table((0.01, 0.05), (0.001, 0.005),
                 ((value_ns - 0.003, value_ns - 0.001), (value_ns + 0.001, value_ns + 0.003)))


CENTRE = (0.03, 0.003)


def record(ratio, slew=0.1, load=0.01):
    return Point(slew, load, 0.1, 0.1 + ratio * 0.005, ratio * 0.005, 0.005)


# Midpoints and thirds

def test_midpoints_of_a_short_axis():
    assert grids.midpoints((0.0, 0.3, 1.2)) == pytest.approx((0.15, 0.75), rel=1e-12)
    assert grids.midpoints([0.1, 0.4]) == pytest.approx((0.25,), rel=1e-12)


def test_thirds_of_a_short_axis():
    assert grids.thirds((0.0, 0.3, 1.2)) == pytest.approx((0.1, 0.2, 0.6, 0.9), rel=1e-12)
    assert grids.thirds([0.1, 0.4]) == pytest.approx((0.2, 0.3), rel=1e-12)


@pytest.mark.parametrize("axis", [(), (0.1,), (0.1, 0.1), (0.4, 0.1), (0.1, float("nan")), (0.1, True)])
def test_unusable_axis_is_refused(axis):
    with pytest.raises(ValueError):
        grids.midpoints(axis)
    with pytest.raises(ValueError):
        grids.thirds(axis)


def test_set_sizes_on_the_kit_grid():
    assert len(grids.midpoints(KIT_SLEWS)) == 6
    assert len(grids.thirds(KIT_SLEWS)) == 12
    assert len(grids.probe_set(KIT_SLEWS, KIT_LOADS)) == 6 * 6
    assert len(grids.gate_set(KIT_SLEWS, KIT_LOADS)) == 6 * 6 * 2
    assert len(grids.gate_set(KIT_SLEWS[:3], KIT_LOADS)) == 2 * 6 * 2


def test_gate_set_samples_every_interval_at_its_thirds():
    gate = grids.gate_set(KIT_SLEWS, KIT_LOADS)
    assert len(set(gate)) == len(gate)
    assert {slew for slew, _ in gate} == set(grids.thirds(KIT_SLEWS))
    assert {load for _, load in gate} == set(grids.thirds(KIT_LOADS))


# Use binary fractions, so that the pairs compare exactly
def test_probe_set_pairs_every_slew_with_every_load():
    assert grids.probe_set((0.0, 0.5, 1.5), (0.0, 1.5)) == [(0.25, 0.75), (1.0, 0.75)]


def test_gate_set_runs_along_the_diagonal_of_every_cell():
    assert grids.gate_set((0.0, 0.75), (0.0, 1.5)) == [(0.25, 0.5), (0.5, 1.0)]
    assert grids.gate_set((0.0, 0.75, 1.5), (0.0, 1.5, 3.0)) == [
        (0.25, 0.5), (0.5, 1.0), (0.25, 2.0), (0.5, 2.5),
        (1.0, 0.5), (1.25, 1.0), (1.0, 2.0), (1.25, 2.5)]
    assert grids.gate_set((0.0, 0.75, 1.5), (0.0, 1.5)) == [(0.25, 0.5), (0.5, 1.0), (1.0, 0.5), (1.25, 1.0)]


# Bound

def test_bound_floor_and_fraction():
    assert grids.bound_ns(0.0) == 0.002
    assert grids.bound_ns(0.0399) == 0.002
    assert grids.bound_ns(0.04) == pytest.approx(0.002, rel=1e-12)
    assert grids.bound_ns(0.0401) == pytest.approx(0.002005, rel=1e-12)
    assert grids.bound_ns(0.1) == pytest.approx(0.005, rel=1e-12)
    assert grids.bound_ns(-0.1) == pytest.approx(0.005, rel=1e-12)


@pytest.mark.parametrize("simulated, interpolated, missed", [
    # 10 ps, where the 2 ps floor holds
    (0.010, 0.012001, True),
    (0.010, 0.011999, False),
    (0.010, 0.007999, True),
    (0.010, 0.008001, False),
    # 100 ps, where 5% gives 5 ps
    (0.100, 0.10501, True),
    (0.100, 0.10499, False),
    (0.100, 0.09499, True),
    (0.100, 0.09501, False),
])
def test_just_past_each_limit(simulated, interpolated, missed):
    point, = grids.compare(centred(interpolated), {CENTRE: simulated})
    assert point.interpolated == pytest.approx(interpolated, rel=1e-12)
    assert point.error == pytest.approx(abs(interpolated - simulated), rel=1e-9)
    assert point.missed is missed
    assert (point.ratio > 1.0) is missed


def test_constraint_bound_is_5_ps_whatever_the_value():
    assert grids.CONSTRAINT_BOUND_NS == 0.005
    for simulated in (0.0, 0.01, -0.05, 0.1, 1.0, -1.0):
        assert grids.constraint_bound_ns(simulated) == 0.005


@pytest.mark.parametrize("simulated, interpolated, missed", [
    # -50 ps, where 5% would give 2.5 ps
    (-0.050, -0.044999, True),
    (-0.050, -0.045001, False),
    (-0.050, -0.055001, True),
    (-0.050, -0.054999, False),
    # 1 ns, where 5% would give 50 ps
    (1.000, 1.005001, True),
    (1.000, 1.004999, False),
    (1.000, 0.994999, True),
    (1.000, 0.995001, False),
])
def test_constraint_bound_just_past_5_ps(simulated, interpolated, missed):
    point, = grids.compare(centred(interpolated), {CENTRE: simulated}, bound=grids.constraint_bound_ns)
    assert point.bound == 0.005
    assert point.error == pytest.approx(abs(interpolated - simulated), rel=1e-9)
    assert point.missed is missed
    assert (point.ratio > 1.0) is missed

    # Judge the same point against the delay bound, which the default keeps
    point, = grids.compare(centred(interpolated), {CENTRE: simulated})
    assert point.bound == grids.bound_ns(simulated)
    assert point.missed is (abs(interpolated - simulated) > grids.bound_ns(simulated))


# Interpolation through compare

# Each expected value interpolates along the load first, then along the slew.
@pytest.mark.parametrize("x, y, expected", [
    # First interval of both axes, u = 1/3, v = 1/4:
    # 1.217 + 0.25 * 0.028 = 1.224 and 1.97 + 0.25 * 0.04 = 1.98, then 1.224 + 0.756 / 3
    (0.2, 0.004, 1.476),
    # Last interval of both axes, u = 6/11, v = 1/2:
    # 2.01 + 0.5 * 0.2 = 2.11 and 6.355 + 0.5 * 0.42 = 6.565, then 2.11 + 4.455 * 6 / 11
    (1.0, 0.03, 4.54),
    # Last slew interval and first load interval, u = 8/11, v = 3/4:
    # 1.97 + 0.75 * 0.04 = 2.0 and 6.271 + 0.75 * 0.084 = 6.334, then 2.0 + 4.334 * 8 / 11
    (1.2, 0.008, 5.152),
])
def test_compare_interpolates_off_the_grid(x, y, expected):
    point, = grids.compare(TABLE, {(x, y): expected})
    assert point.interpolated == pytest.approx(expected, rel=1e-12)
    assert point.error < 1e-12
    assert not point.missed

    # Compare against a simulated value 0.1 ns away, inside 5% of every expected value
    point, = grids.compare(TABLE, {(x, y): expected + 0.1})
    assert point.error == pytest.approx(0.1, rel=1e-9)
    assert point.bound == pytest.approx(0.05 * (expected + 0.1), rel=1e-12)
    assert point.ratio == pytest.approx(0.1 / (0.05 * (expected + 0.1)), rel=1e-9)


def test_compare_keeps_the_order_of_the_measured_points():
    measured = {(1.0, 0.03): 4.54, (0.2, 0.004): 1.476, (0.4, 0.05): 2.21}
    points = grids.compare(TABLE, measured)
    assert [(point.slew, point.load) for point in points] == list(measured)
    assert [point.simulated for point in points] == list(measured.values())


def test_compare_accepts_the_grid_edges():
    point, = grids.compare(TABLE, {(1.5, 0.05): 6.775})
    assert point.interpolated == pytest.approx(6.775, rel=1e-12)


def test_compare_refuses_no_points():
    with pytest.raises(ValueError, match="no measured point"):
        grids.compare(TABLE, {})


@pytest.mark.parametrize("where", [(0.099, 0.01), (1.501, 0.01), (0.4, 0.0019), (0.4, 0.0501)])
def test_compare_refuses_a_point_outside_the_table(where):
    with pytest.raises(ValueError, match="outside the table"):
        grids.compare(TABLE, {(0.4, 0.01): 2.01, where: 2.0})


@pytest.mark.parametrize("where, simulated", [
    ((0.4, 0.01), float("nan")), ((0.4, 0.01), "2.01"), ((0.4, 0.01), None), ((0.4, 0.01), True),
    ((float("nan"), 0.01), 2.01), (("0.4", 0.01), 2.01),
])
def test_compare_refuses_a_value_that_is_not_a_number(where, simulated):
    with pytest.raises(ValueError, match="not all finite numbers"):
        grids.compare(TABLE, {where: simulated})


# Worst

@pytest.mark.parametrize("first, second", [(0.5, 1.2), (1.2, 0.5)])
def test_worst_takes_the_largest_ratio_in_either_order(first, second):
    records = [record(first, slew=0.2), record(second, slew=0.3)]
    assert grids.worst(records).ratio == pytest.approx(1.2)
    assert grids.worst(records).slew == (0.3 if second > first else 0.2)


def test_worst_keeps_the_first_of_a_tie():
    records = [record(0.8, slew=0.2), record(0.8, slew=0.3)]
    assert grids.worst(records).slew == 0.2


def test_worst_refuses_no_records():
    with pytest.raises(ValueError, match="no record"):
        grids.worst([])


# Refinement

AXIS_SLEWS = (0.1, 0.2, 0.4, 0.8)
AXIS_LOADS = (0.01, 0.02, 0.04, 0.08)


def test_refine_splits_the_first_interval():
    assert grids.refine(AXIS_SLEWS, AXIS_LOADS, [(0.13, 0.011)]) == (
        (0.1, 0.15, 0.2, 0.4, 0.8), (0.01, 0.015, 0.02, 0.04, 0.08))


def test_refine_splits_the_last_interval():
    assert grids.refine(AXIS_SLEWS, AXIS_LOADS, [(0.79, 0.05)]) == (
        (0.1, 0.2, 0.4, 0.6, 0.8), (0.01, 0.02, 0.04, 0.06, 0.08))


def test_refine_splits_each_axis_in_its_own_interval():
    assert grids.refine(AXIS_SLEWS, AXIS_LOADS, [(0.15, 0.07)]) == (
        (0.1, 0.15, 0.2, 0.4, 0.8), (0.01, 0.02, 0.04, 0.06, 0.08))


def test_refine_splits_an_interval_once_for_two_points():
    assert grids.refine(AXIS_SLEWS, AXIS_LOADS, [(0.12, 0.011), (0.18, 0.019), (0.15, 0.015)]) == (
        (0.1, 0.15, 0.2, 0.4, 0.8), (0.01, 0.015, 0.02, 0.04, 0.08))


def test_refine_takes_missed_records():
    table = Table(AXIS_SLEWS, AXIS_LOADS, tuple(tuple(surface(x, y) for y in AXIS_LOADS) for x in AXIS_SLEWS))
    points = grids.compare(table, {(0.3, 0.03): surface(0.3, 0.03) + 1.0, (0.6, 0.06): table.at(0.6, 0.06)})
    missed = [point for point in points if point.missed]
    assert [(point.slew, point.load) for point in missed] == [(0.3, 0.03)]
    assert grids.refine(AXIS_SLEWS, AXIS_LOADS, missed) == (
        (0.1, 0.2, 0.3, 0.4, 0.8), (0.01, 0.02, 0.03, 0.04, 0.08))


def test_refine_without_a_miss_fails_instead_of_looping():
    with pytest.raises(ValueError, match="adds no interval"):
        grids.refine(KIT_SLEWS, KIT_LOADS, [])


def test_refine_rounds_to_six_significant_digits():
    index_1, index_2 = grids.refine((0.01, 0.02345678), (0.0005, 0.00159), [(0.015, 0.001)])
    # 0.01672839 and 0.001045
    assert index_1 == (0.01, 0.0167284, 0.02345678)
    assert index_2 == (0.0005, 0.001045, 0.00159)
    for value in (*index_1, *index_2):
        assert float(f"{value:.7g}") == value


@pytest.mark.parametrize("where, problem", [
    ((0.05, 0.015), "slew 0.05 lies outside"),
    ((0.9, 0.015), "slew 0.9 lies outside"),
    ((0.15, 0.005), "load 0.005 lies outside"),
    ((0.15, 0.1), "load 0.1 lies outside"),
    ((0.2, 0.015), "slew 0.2 lies on a grid value"),
    ((0.1, 0.015), "slew 0.1 lies on a grid value"),
    ((0.15, 0.08), "load 0.08 lies on a grid value"),
    ((None, 0.015), "not a finite number"),
])
def test_refine_refuses_a_point_off_every_interval(where, problem):
    with pytest.raises(ValueError, match=problem):
        grids.refine(AXIS_SLEWS, AXIS_LOADS, [(0.3, 0.03), where])


def test_refine_refuses_an_interval_too_narrow_to_split():
    with pytest.raises(ValueError, match="too narrow"):
        grids.refine((0.1, 0.1000001), AXIS_LOADS, [(0.10000005, 0.015)])


# Disjoint sets

def test_no_gate_point_equals_a_grid_or_probe_point():
    index_1, index_2 = KIT_SLEWS, KIT_LOADS
    probes = []
    for picks in ((0, 20, -1), (0, 1, 30, -1)):
        probe = grids.probe_set(index_1, index_2)
        probes.append(probe)
        index_1, index_2 = grids.refine(index_1, index_2, [probe[pick] for pick in picks])
    probes.append(grids.probe_set(index_1, index_2))
    assert (len(index_1), len(index_2)) == (13, 14)
    print(f"final grid {len(index_1)} x {len(index_2)}, "
          f"probe sets of {', '.join(str(len(probe)) for probe in probes)} points")

    gate = set(grids.gate_set(index_1, index_2))
    assert len(gate) == 12 * 13 * 2
    assert not gate & {(slew, load) for slew in index_1 for load in index_2}
    for probe in probes:
        assert not gate & set(probe)
    assert not {slew for slew, _ in gate} & set(index_1)
    assert not {load for _, load in gate} & set(index_2)
    assert not {slew for slew, _ in gate} & {slew for probe in probes for slew, _ in probe}
    assert not {load for _, load in gate} & {load for probe in probes for _, load in probe}


# Predictions

def quadratic(slew, load):
    return 0.03 + 0.2 * slew - 0.05 * slew * slew + 3.0 * load + 40.0 * load * load + 0.7 * slew * load


def quadratic_table(slews, loads):
    return Table(tuple(slews), tuple(loads), tuple(tuple(quadratic(s, c) for c in loads) for s in slews))


@pytest.mark.parametrize("slew, load", [
    (0.3, 0.004), (0.03, 0.0011), (1.2, 0.009), (1.4999, 0.0099), (0.6, 0.0006),
])
def test_prediction_is_exact_on_a_quadratic_off_the_grid(slew, load):
    table = quadratic_table((0.01, 0.1, 0.5, 1.0, 1.5), (0.0005, 0.002, 0.005, 0.01))
    predicted = grids.predict(table, slew, load)
    print(f"slew {slew} load {load}: predicted {predicted:.9f}, surface {quadratic(slew, load):.9f}")
    assert predicted == pytest.approx(quadratic(slew, load), abs=1e-12)


def test_prediction_is_bilinear_on_two_by_two():
    table = Table((0.0, 1.0), (0.0, 2.0), ((1.0, 3.0), (5.0, 11.0)))
    assert grids.predict(table, 0.25, 0.5) == pytest.approx(1.0 + 0.25 * 4.0 + 0.25 * 2.0 + 0.25 * 0.25 * 4.0)


@pytest.mark.parametrize("slew, load", [(0.005, 0.001), (1.6, 0.001), (0.1, 0.0004), (0.1, 0.011)])
def test_prediction_outside_the_grid_raises(slew, load):
    table = quadratic_table((0.01, 0.1, 0.5), (0.0005, 0.005, 0.01))
    with pytest.raises(ValueError, match="outside the grid"):
        grids.predict(table, slew, load)


def test_prediction_weights_in_the_last_interval_take_the_last_three_values():
    weights = grids.prediction_weights((0.01, 0.1, 0.5, 1.5), (0.0005, 0.01), 1.2, 0.006)
    print(weights)
    assert {row for row, _ in weights} == {1, 2, 3}
    assert sum(weights.values()) == pytest.approx(1.0)


# Refinement of constraint grids

KIT_CONSTRAINT_AXIS = (0.01, 0.5, 1.5)


def constraint_table(surface, index_1=KIT_CONSTRAINT_AXIS, index_2=KIT_CONSTRAINT_AXIS):
    return Table(index_1, index_2, tuple(tuple(surface(x, y) for y in index_2) for x in index_1))


@pytest.mark.parametrize("along_1, along_2, expected", [(0.04, 0.01, 1), (0.01, 0.04, 2), (0.02, 0.02, 1)])
def test_split_axis_takes_the_larger_curvature_and_index_1_on_a_tie(along_1, along_2, expected):
    table = constraint_table(lambda x, y: 0.1 + along_1 * x * x + along_2 * y * y)
    print(f"estimates {grids.axis_errors(table, 1.2, 1.2)}")
    assert grids.split_axis(table, 1.2, 1.2) == expected


def test_an_axis_of_two_values_has_no_curvature_to_estimate():
    table = constraint_table(lambda x, y: 0.1 + x * x + 0.001 * y * y, index_1=(0.01, 1.5))
    assert grids.axis_errors(table, 0.7, 1.2)[0] == 0.0
    assert grids.split_axis(table, 0.7, 1.2) == 2


def test_axis_errors_refuse_a_point_on_a_grid_value():
    with pytest.raises(ValueError, match="lies on a grid value"):
        grids.axis_errors(constraint_table(lambda x, y: x * y), 0.5, 1.2)


def test_a_gate_miss_splits_one_axis_and_leaves_the_gate_set():
    table = constraint_table(lambda x, y: 0.1 + 0.06 * x * x + 0.01 * y * y)
    missed = (0.5 + 1.0 / 3, 0.5 + 1.0 / 3)
    assert missed in grids.gate_set(table.index_1, table.index_2)
    index_1, index_2 = grids.refine_on_gates(table, [missed])
    assert (index_1, index_2) == ((0.01, 0.5, 1.0, 1.5), KIT_CONSTRAINT_AXIS)
    assert grids.steering_on_gates(index_1, index_2, [missed]) == []


def test_a_gate_refinement_without_a_miss_fails():
    table = constraint_table(lambda x, y: x * y)
    with pytest.raises(ValueError, match="adds no interval"):
        grids.refine_on_gates(table, [])


def test_a_steering_point_comes_back_when_both_its_intervals_split():
    axis = (0.01, 0.5, 1.0, 1.5)
    missed = (0.5 + 1.0 / 3, 0.5 + 1.0 / 3)
    assert grids.steering_on_gates(axis, KIT_CONSTRAINT_AXIS, [missed]) == []
    assert grids.steering_on_gates(axis, axis, [missed]) == [missed]


def test_steering_points_match_gate_points_that_differ_in_the_last_bits():
    axis = (0.01, 0.5, 1.0, 1.5)
    assert grids.steering_on_gates(axis, axis, [(1.1666666666666665, 1.1666666666666665)]) != []
    assert grids.steering_on_gates(axis, axis, [(1.1667, 1.1667)]) == []


def test_clear_steering_moves_every_steering_point_off_the_gate_set():
    axis = (0.01, 0.5, 1.0, 1.5)
    steering = [(0.5 + 1.0 / 3, 0.5 + 1.0 / 3), (0.01 + 0.49 / 3, 0.01 + 0.49 / 3)]
    index_1, index_2 = grids.clear_steering(axis, axis, steering)
    print(f"cleared grid {index_1} x {index_2}")
    assert grids.steering_on_gates(index_1, index_2, steering) == []
    assert set(axis) <= set(index_1) and set(axis) <= set(index_2)
    assert len(index_1) + len(index_2) == 2 * len(axis) + 2


def test_clear_steering_stops_past_the_axis_limit():
    axis = (0.01, 0.5, 1.0, 1.5)
    steering = [(0.5 + 1.0 / 3, 0.5 + 1.0 / 3)]
    index_1, index_2 = grids.clear_steering(axis, axis, steering, most=3)
    assert (index_1, index_2) == (axis, axis)


# Side-change estimate

CROSS_SLEWS = (0.1, 0.5)
CROSS_LOADS = (0.001, 0.005)


def crossing(depth_ns):
    """Two side states on a 2 x 2 grid, each largest at one slew. Both are linear, so the
    largest of their predictions lies depth_ns under the kept table at the middle slew."""
    first = Table(CROSS_SLEWS, CROSS_LOADS, ((0.1, 0.1), (0.1 - 2 * depth_ns, 0.1 - 2 * depth_ns)))
    second = Table(CROSS_SLEWS, CROSS_LOADS, ((0.1 - 2 * depth_ns, 0.1 - 2 * depth_ns), (0.1, 0.1)))
    return first, second


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("depth, missed", [(0.00476, False), (0.00477, True)])
def test_side_change_estimate_just_inside_and_just_past_the_bound(order, depth, missed):
    first, second = crossing(depth)
    sides = {0: first, 1: second} if order == "forward" else {0: second, 1: first}
    estimate, = grids.side_change_estimates(sides)
    print(f"{order}: depth {depth * 1000:.2f} ps, error {estimate.error * 1000:.4f} ps "
          f"against {estimate.bound * 1000:.4f} ps at slew {estimate.slew:g} ns")
    assert estimate.slew == pytest.approx(0.3)
    assert estimate.error == pytest.approx(depth)
    assert estimate.missed is missed


def test_cell_whose_corners_keep_one_side_has_no_estimate():
    lower = Table(SLEWS, LOADS, tuple(tuple(value - 0.01 for value in row) for row in TABLE.values))
    assert grids.side_change_cells({0: TABLE, 1: lower}) == []
    assert grids.side_change_estimates({0: lower, 1: TABLE}) == []


def test_a_tie_at_a_corner_keeps_both_sides():
    first = Table(CROSS_SLEWS, CROSS_LOADS, ((0.1, 0.1), (0.09, 0.09)))
    tied = Table(CROSS_SLEWS, CROSS_LOADS, ((0.1, 0.1), (0.1, 0.1)))
    just_under = Table(CROSS_SLEWS, CROSS_LOADS, ((0.0999999, 0.1), (0.1, 0.1)))
    assert grids.side_change_cells({0: first, 1: tied}) == []
    assert grids.side_change_cells({0: first, 1: just_under}) == [(0, 0)]


def test_only_the_cell_where_the_largest_side_changes_is_named():
    # Let the second side lead only at the last slew and load, so only cell (1, 1) changes
    second = Table(SLEWS, LOADS, tuple(
        tuple(value + (0.5 if (row, column) == (2, 2) else -0.5) for column, value in enumerate(values))
        for row, values in enumerate(TABLE.values)))
    assert grids.side_change_cells({0: TABLE, 1: second}) == [(1, 1)]
    estimate, = grids.side_change_estimates({0: TABLE, 1: second})
    assert SLEWS[1] < estimate.slew < SLEWS[2] and LOADS[1] < estimate.load < LOADS[2]


def test_side_tables_on_other_grids_or_none_are_refused():
    with pytest.raises(ValueError, match="different grids"):
        grids.kept_table({0: TABLE, 1: crossing(0.001)[0]})
    with pytest.raises(ValueError, match="no side state"):
        grids.kept_table({})


def bend(slew, load):
    return grids.Estimate(slew, load, 0.1, 0.11, 0.01, 0.005)


def test_refine_at_bends_inserts_each_estimate_rounded():
    index_1, index_2 = grids.refine_at_bends(AXIS_SLEWS, AXIS_LOADS, [bend(0.123456789, 0.07), bend(0.7, 0.015)])
    assert index_1 == (0.1, 0.123457, 0.2, 0.4, 0.7, 0.8)
    assert index_2 == (0.01, 0.015, 0.02, 0.04, 0.07, 0.08)


def test_refine_at_bends_keeps_a_value_already_on_the_axis():
    assert grids.refine_at_bends(AXIS_SLEWS, AXIS_LOADS, [bend(0.2, 0.03)]) == (AXIS_SLEWS, (0.01, 0.02, 0.03, 0.04, 0.08))


@pytest.mark.parametrize("slew, load, problem", [
    (0.9, 0.03, "slew 0.9 lies outside"), (0.3, 0.005, "load 0.005 lies outside"),
    (float("nan"), 0.03, "not a finite number")])
def test_refine_at_bends_refuses_a_point_off_the_grid(slew, load, problem):
    with pytest.raises(ValueError, match=problem):
        grids.refine_at_bends(AXIS_SLEWS, AXIS_LOADS, [bend(slew, load)])


def test_refine_at_bends_without_an_estimate_fails():
    with pytest.raises(ValueError, match="without an estimate"):
        grids.refine_at_bends(AXIS_SLEWS, AXIS_LOADS, [])
