"""Tests of interpolation and refinement by axis"""

import pytest

from hazewatch.grid import (
    anchors,
    bilinear,
    bilinear_extended,
    cell_checks,
    check_points,
    error_bound,
    grid_cells,
    merge_axis,
    miss,
    parts_for,
    plan_by_axis,
    split,
    unseen_points,
)
from hazewatch.library import Table

KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
TEMPLATE_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
INV_8_LOADS = [0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4]

# Refine share and unseen bound of the configuration
SHARE = 0.7
BOUND_PCT = 5
BOUND_PS = 2


def small_table() -> Table:
    """A 3 x 3 table whose corners and edges all differ."""
    return Table(
        slews=[0.1, 0.3, 0.7],
        loads=[0.01, 0.05, 0.25],
        values=[
            [1.0, 2.0, 4.0],
            [1.5, 3.0, 7.0],
            [2.5, 5.0, 11.0],
        ],
    )


def smooth(slew: float, load: float) -> float:
    """Delay in ns that bilinear interpolation reproduces exactly."""
    return 0.02 + 0.3 * slew + 1.1 * load + 0.4 * slew * load


def kit_table() -> Table:
    """A 7 x 7 table on the inv_8 kit grid, smooth in both axes."""
    return table_of(smooth, KIT_SLEWS, INV_8_LOADS)


def table_of(function, slews, loads) -> Table:
    return Table(slews=list(slews), loads=list(loads),
                 values=[[function(slew, load) for load in loads] for slew in slews])


def transition(function):
    return lambda slew, load: 0.01 + 0.8 * function(slew, load)


def kit_tables(function) -> dict[str, Table]:
    """Delay and transition of one arc on the inv_8 kit grid, both shaped by the function."""
    return {"cell_rise": table_of(function, KIT_SLEWS, INV_8_LOADS),
            "rise_transition": table_of(transition(function), KIT_SLEWS, INV_8_LOADS)}


def direct(function, cells) -> dict:
    """Direct delay and transition of the function at the check points of the cells."""
    return {point: {"cell_rise": function(*point), "rise_transition": transition(function)(*point)}
            for point in check_points(cells)}


def exact(tables: dict[str, Table], cells) -> dict:
    """Direct values equal to every table's bilinear value at the check points of the cells."""
    return {point: {name: bilinear(table, *point) for name, table in tables.items()} for point in check_points(cells)}


def plan_parts(tables: dict[str, Table], measured: dict, cells=None) -> tuple[dict, dict]:
    if cells is None:
        table = next(iter(tables.values()))
        cells = grid_cells(table.slews, table.loads)
    return plan_by_axis(tables, measured, cells, SHARE, BOUND_PCT, BOUND_PS)


def plan(tables: dict[str, Table], measured: dict, cells=None) -> tuple[set, set]:
    """The intervals to split, without their counts of parts."""
    slew_splits, load_splits = plan_parts(tables, measured, cells)
    return set(slew_splits), set(load_splits)


def kit_cell(slew_index: int, load_index: int) -> tuple:
    return (KIT_SLEWS[slew_index], KIT_SLEWS[slew_index + 1], INV_8_LOADS[load_index], INV_8_LOADS[load_index + 1])


def test_bilinear_off_grid_in_both_axes():
    # Centre of the first cell: mean of 1.0, 2.0, 1.5, 3.0
    value = bilinear(small_table(), 0.2, 0.03)
    print(f"bilinear (0.2, 0.03) = {value}")
    assert value == pytest.approx(1.875)


def test_bilinear_in_last_interval():
    # Fractions 0.75 and 0.75 between 3.0 (0.3, 0.05), 7.0 (0.3, 0.25), 5.0 (0.7, 0.05), 11.0 (0.7, 0.25)
    expected = 0.25 * 0.25 * 3.0 + 0.75 * 0.25 * 5.0 + 0.75 * 0.75 * 11.0 + 0.25 * 0.75 * 7.0
    assert expected == pytest.approx(8.625)
    value = bilinear(small_table(), 0.6, 0.2)
    print(f"bilinear (0.6, 0.2) = {value}")
    assert value == pytest.approx(8.625)


def test_bilinear_on_one_grid_line():
    # On slew 0.3, halfway between loads 0.05 and 0.25
    assert bilinear(small_table(), 0.3, 0.15) == pytest.approx(5.0)

    # On load 0.25, a quarter of the way from slew 0.1 to 0.3
    assert bilinear(small_table(), 0.15, 0.25) == pytest.approx(0.75 * 4.0 + 0.25 * 7.0)


def test_bilinear_on_grid_returns_grid_value():
    table = small_table()
    for i, slew in enumerate(table.slews):
        for j, load in enumerate(table.loads):
            print(f"grid point ({slew}, {load})")
            assert bilinear(table, slew, load) == table.values[i][j]


@pytest.mark.parametrize("slew, load", [(0.05, 0.03), (0.8, 0.03), (0.2, 0.005), (0.2, 0.3)])
def test_bilinear_outside_raises(slew, load):
    print(f"outside point ({slew}, {load})")
    with pytest.raises(ValueError, match="outside"):
        bilinear(small_table(), slew, load)


def test_bilinear_rejects_unsorted_axis():
    table = small_table()
    table.slews = [0.1, 0.1, 0.7]
    with pytest.raises(ValueError, match="increasing"):
        bilinear(table, 0.2, 0.03)
    table.slews = [0.3, 0.1, 0.7]
    with pytest.raises(ValueError, match="increasing"):
        bilinear(table, 0.2, 0.03)


def test_check_points_cover_centres_and_edges():
    table = small_table()
    points = check_points(grid_cells(table.slews, table.loads))
    print(f"{len(points)} check points on a 3 x 3 grid")

    # Count 4 cell centres, 2 x 3 slew midpoints and 3 x 2 load midpoints
    assert len(points) == 16
    assert len(set(points)) == 16
    for point in [(0.2, 0.03), (0.5, 0.15), (0.2, 0.25), (0.5, 0.01), (0.1, 0.15), (0.7, 0.03)]:
        assert point in points

    # Leave every grid node out
    for slew in table.slews:
        for load in table.loads:
            assert (slew, load) not in points

    # Count 36 + 42 + 42 on the kit grid
    assert len(check_points(grid_cells(KIT_SLEWS, INV_8_LOADS))) == 120


def test_cell_checks_name_the_axis_they_test():
    checks = cell_checks((0.1, 0.3, 0.05, 0.25))
    print(f"checks of one cell {checks}")
    assert checks == {"slew": [(0.2, 0.05), (0.2, 0.25)], "load": [(0.1, 0.15), (0.3, 0.15)], "centre": [(0.2, 0.15)]}


def test_error_bound_takes_larger_bound():
    assert error_bound(1.0, 5, 2) == pytest.approx(0.05)
    assert error_bound(-1.0, 5, 2) == pytest.approx(0.05)
    assert error_bound(0.01, 5, 2) == pytest.approx(0.002)


@pytest.mark.parametrize(
    "table_value, measured, expected",
    [
        # Take 5 % of 1 ns as the larger bound
        (1.0501, 1.0, True),
        (1.0499, 1.0, False),
        (0.9499, 1.0, True),
        (0.9501, 1.0, False),
        # Take 2 ps as the larger bound, 5 % of 10 ps being 0.5 ps
        (0.01201, 0.01, True),
        (0.01199, 0.01, False),
        (0.00799, 0.01, True),
        (0.00801, 0.01, False),
    ],
)
def test_miss_just_past_and_just_inside(table_value, measured, expected):
    print(f"table {table_value} ns against measured {measured} ns")
    assert miss(table_value, measured, 5, 2) is expected


def slew_curved(slew: float, load: float) -> float:
    return 0.02 + 0.3 * slew + 0.5 * slew ** 2 + 1.1 * load + 0.2 * slew ** 2 * load


def load_curved(slew: float, load: float) -> float:
    return 0.02 + 0.3 * slew + 0.2 * load + 1.5 * load ** 2 + 0.1 * slew * load ** 2


def test_slew_curvature_splits_slew_intervals_only():
    tables = kit_tables(slew_curved)
    measured = direct(slew_curved, grid_cells(KIT_SLEWS, INV_8_LOADS))
    slew_splits, load_splits = plan(tables, measured)
    print(f"slew curvature: split slews {sorted(slew_splits)}, loads {sorted(load_splits)}")
    assert load_splits == set()
    assert (1.263, 2.5074) in slew_splits
    assert (0.0186, 0.0966) not in slew_splits


def test_load_curvature_splits_load_intervals_only():
    tables = kit_tables(load_curved)
    measured = direct(load_curved, grid_cells(KIT_SLEWS, INV_8_LOADS))
    slew_splits, load_splits = plan(tables, measured)
    print(f"load curvature: split slews {sorted(slew_splits)}, loads {sorted(load_splits)}")
    assert slew_splits == set()
    assert (1.44, 2.4) in load_splits


def test_twist_at_one_centre_splits_both_intervals():
    tables = kit_tables(smooth)
    measured = exact(tables, grid_cells(KIT_SLEWS, INV_8_LOADS))

    # Raise the delay at one centre only, every edge midpoint staying exact
    cell = kit_cell(3, 4)
    centre = cell_checks(cell)["centre"][0]
    measured[centre]["cell_rise"] *= 1.2
    slew_splits, load_splits = plan(tables, measured)
    print(f"twist at {centre}: split slews {slew_splits}, loads {load_splits}")
    assert slew_splits == {(0.3294, 0.6408)}
    assert load_splits == {(0.864, 1.44)}


def test_centre_and_slew_midpoint_miss_split_slew_only():
    tables = kit_tables(smooth)
    measured = exact(tables, grid_cells(KIT_SLEWS, INV_8_LOADS))

    # Miss at the centre and at the upper slew midpoint of one cell
    checks = cell_checks(kit_cell(3, 4))
    measured[checks["centre"][0]]["cell_rise"] *= 1.2
    measured[checks["slew"][1]]["rise_transition"] *= 1.1
    slew_splits, load_splits = plan(tables, measured)
    print(f"centre and slew midpoint miss: split slews {slew_splits}, loads {load_splits}")
    assert slew_splits == {(0.3294, 0.6408)}
    assert load_splits == set()


@pytest.mark.parametrize("cells_order", ["forward", "reversed"])
@pytest.mark.parametrize("measured_order", ["forward", "reversed"])
def test_unequal_misses_do_not_depend_on_order(measured_order, cells_order):
    tables = kit_tables(smooth)
    cells = grid_cells(KIT_SLEWS, INV_8_LOADS)
    measured = exact(tables, cells)

    # Miss by 10 % at a slew midpoint, 40 % at a load midpoint and 8 % at a centre
    measured[(0.0576, 0.312)]["cell_rise"] *= 1.1
    measured[(1.263, 0.6912)]["rise_transition"] *= 1.4
    measured[cell_checks(kit_cell(3, 5))["centre"][0]]["cell_rise"] *= 1.08

    # Feed the points and the cells in the order under test
    if measured_order == "reversed":
        measured = dict(reversed(measured.items()))
    if cells_order == "reversed":
        cells = list(reversed(cells))
    slew_splits, load_splits = plan(tables, measured, cells)
    print(f"measured {measured_order}, cells {cells_order}: split slews {sorted(slew_splits)}, "
          f"loads {sorted(load_splits)}")
    assert slew_splits == {(0.0186, 0.0966), (0.3294, 0.6408)}
    assert load_splits == {(0.5184, 0.864), (1.44, 2.4)}


@pytest.mark.parametrize(
    "scale, error, relative, missed",
    [
        # Take 5 % of about 1.25 ns as the bound, 70 % of it being 3.5 %
        (1.0, 0.0351, True, True),
        (1.0, 0.0349, True, False),
        # Take 2 ps as the bound near 13 ps, 70 % of it being 1.4 ps
        (0.01, 0.00141, False, True),
        (0.01, 0.00139, False, False),
    ],
    ids=["3.51 %", "3.49 %", "1.41 ps", "1.39 ps"],
)
def test_share_just_past_and_just_inside(scale, error, relative, missed):
    table = small_table()
    table.values = [[scale * value for value in row] for row in table.values]
    tables = {"cell_rise": small_table(), "rise_transition": table}
    measured = exact(tables, grid_cells(table.slews, table.loads))

    # Move the transition's direct value at one slew midpoint
    value = measured[(0.2, 0.01)]["rise_transition"]
    measured[(0.2, 0.01)]["rise_transition"] = value / (1 + error) if relative else value + error
    bound = error_bound(measured[(0.2, 0.01)]["rise_transition"], BOUND_PCT, BOUND_PS)
    print(f"transition {value:.5f} ns off by {abs(value - measured[(0.2, 0.01)]['rise_transition']) * 1000:.3f} ps, "
          f"limit {SHARE * bound * 1000:.3f} ps")
    assert (bound > BOUND_PS / 1000) is relative
    slew_splits, load_splits = plan(tables, measured)
    assert slew_splits == ({(0.1, 0.3)} if missed else set())
    assert load_splits == set()


def test_plan_adds_nothing_when_every_point_holds():
    tables = kit_tables(smooth)
    measured = exact(tables, grid_cells(KIT_SLEWS, INV_8_LOADS))
    for values in measured.values():
        values["cell_rise"] *= 1.03
    print("every check point within 3 % of the table")
    assert plan(tables, measured) == (set(), set())


def test_plan_rejects_unmeasured_check_point():
    tables = kit_tables(smooth)
    measured = exact(tables, grid_cells(KIT_SLEWS, INV_8_LOADS))
    del measured[(0.0576, 0.312)]
    print("unmeasured check point must raise")
    with pytest.raises(ValueError, match="not measured"):
        plan(tables, measured)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf"), None],
                         ids=["nan", "inf", "-inf", "absent"])
def test_plan_rejects_failed_run(value):
    tables = kit_tables(smooth)
    measured = exact(tables, grid_cells(KIT_SLEWS, INV_8_LOADS))
    if value is None:
        del measured[(0.0576, 0.312)]["rise_transition"]
    else:
        measured[(0.0576, 0.312)]["rise_transition"] = value
    print(f"transition {value} at a check point must raise")
    with pytest.raises(ValueError, match="rise_transition"):
        plan(tables, measured)


def test_plan_rejects_failed_run_behind_a_miss():
    tables = kit_tables(smooth)
    measured = exact(tables, grid_cells(KIT_SLEWS, INV_8_LOADS))
    measured[(0.0576, 0.312)]["cell_rise"] *= 1.2
    measured[(0.0576, 0.312)]["rise_transition"] = float("nan")
    print("failed transition run where the delay misses must raise")
    with pytest.raises(ValueError, match="rise_transition"):
        plan(tables, measured)


def test_plan_rejects_unmeasured_point_behind_a_miss():
    tables = kit_tables(smooth)
    measured = exact(tables, grid_cells(KIT_SLEWS, INV_8_LOADS))
    measured[(0.0576, 1.44)]["cell_rise"] *= 1.2
    del measured[(0.0576, 2.4)]
    print("unmeasured slew midpoint on the last load line must raise")
    with pytest.raises(ValueError, match="not measured"):
        plan(tables, measured)


@pytest.mark.parametrize("ratio, share, parts", [
    (0.61, 0.6, 2),
    (1.2, 0.6, 2),
    (1.21, 0.6, 4),
    (2.4, 0.6, 4),
    (2.41, 0.6, 6),
    (40.0, 0.6, 8),
])
def test_parts_for_a_miss(ratio, share, parts):
    print(f"a miss of {ratio} of the bound at share {share} cuts its interval into {parts} parts")
    assert parts_for(ratio, share) == parts


@pytest.mark.parametrize("ratio", [0.6, 0.3])
def test_parts_for_a_point_inside_the_share_raises(ratio):
    with pytest.raises(ValueError, match="does not pass"):
        parts_for(ratio, 0.6)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_shared_interval_takes_the_larger_count(order):
    # Two cells on one slew interval miss by 1.0 and 3.0 of the bound at their slew midpoints
    # Each direct value m above the table value v misses by 5 % of m, so m = v / (1 - 0.05 r)
    tables = kit_tables(smooth)
    cells = grid_cells(KIT_SLEWS, INV_8_LOADS)
    measured = exact(tables, cells)
    for point, share_of_bound in (((0.0576, 0.312), 1.0), ((0.0576, 1.44), 3.0)):
        measured[point]["cell_rise"] /= 1 - BOUND_PCT / 100 * share_of_bound
    if order == "reversed":
        measured = dict(reversed(list(measured.items())))
        cells = list(reversed(cells))
    slew_splits, load_splits = plan_parts(tables, measured, cells)
    print(f"{order}: slew splits {slew_splits}, load splits {load_splits}")
    assert slew_splits == {(0.0186, 0.0966): parts_for(3.0, SHARE)} and load_splits == {}
    assert parts_for(3.0, SHARE) == 6 and parts_for(1.0, SHARE) == 2


def test_split_into_parts_keeps_the_measured_midpoint():
    slews, loads, cells = split(KIT_SLEWS, TEMPLATE_LOADS, {(0.0186, 0.0966): 4}, {(0.001, 0.0234): 6})
    print(f"slews {slews[:5]}, loads {loads[:7]}")
    assert slews[:5] == [0.0186, 0.0381, 0.0576, 0.0771, 0.0966]
    assert loads[:7] == [0.001, 0.004733, 0.008467, 0.0122, 0.015933, 0.019667, 0.0234]
    assert 0.0576 == round(0.5 * (0.0186 + 0.0966), 6) and 0.0122 == round(0.5 * (0.001 + 0.0234), 6)
    # Count every cell of the 9 x 11 intervals less the 5 x 5 that neither cut touches
    assert len(cells) == 9 * 11 - 5 * 5


@pytest.mark.parametrize("parts", [1, 3])
def test_split_into_an_odd_count_raises(parts):
    with pytest.raises(ValueError, match="even count"):
        split(KIT_SLEWS, TEMPLATE_LOADS, {(0.0186, 0.0966): parts}, {})


def test_split_keeps_points_and_returns_only_new_cells():
    slews, loads, cells = split(KIT_SLEWS, TEMPLATE_LOADS, {(0.0186, 0.0966)}, {(0.108, 0.18)})
    print(f"split axes {slews} and {loads}, {len(cells)} cells split")

    # Keep every original point and add the midpoints
    assert slews == [0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert loads == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.144, 0.18, 0.3]

    # Return the 2 x 7 + 7 x 2 cells on a new interval, counting their 4 crossings once
    old_slews = set(zip(KIT_SLEWS, KIT_SLEWS[1:]))
    old_loads = set(zip(TEMPLATE_LOADS, TEMPLATE_LOADS[1:]))
    assert len(cells) == 24
    assert len(set(cells)) == 24
    for cell in grid_cells(slews, loads):
        new = (cell[0], cell[1]) not in old_slews or (cell[2], cell[3]) not in old_loads
        assert (cell in cells) is new

    # Split nothing when nothing missed
    assert split(KIT_SLEWS, TEMPLATE_LOADS, set(), set()) == (KIT_SLEWS, TEMPLATE_LOADS, [])


def test_second_round_checks_only_split_cells():
    slews, loads, cells = split(KIT_SLEWS, INV_8_LOADS, {(0.3294, 0.6408)}, {(0.864, 1.44)})
    points = check_points(cells)
    every = check_points(grid_cells(slews, loads))
    print(f"second round checks {len(points)} of {len(every)} points in {len(cells)} split cells")
    assert len(points) < len(every)
    for slew, load in points:
        assert any(cell[0] <= slew <= cell[1] and cell[2] <= load <= cell[3] for cell in cells), (slew, load)

    # Leave out the centre of a cell the round did not split
    assert cell_checks(kit_cell(0, 0))["centre"][0] not in points


def every_interval(cells) -> tuple[set, set]:
    return {(cell[0], cell[1]) for cell in cells}, {(cell[2], cell[3]) for cell in cells}


def middle_cell(cells) -> tuple[set, set]:
    cell = cells[len(cells) // 2]
    return {(cell[0], cell[1])}, {(cell[2], cell[3])}


@pytest.mark.parametrize("pick", [every_interval, middle_cell], ids=["every interval", "middle cell"])
@pytest.mark.parametrize("kit_loads", [TEMPLATE_LOADS, INV_8_LOADS], ids=["template", "inv_8"])
def test_unseen_points_avoid_grid_and_check_points(kit_loads, pick):
    # Grow the kit grid by two rounds of splits
    grids = [(KIT_SLEWS, kit_loads)]
    cells = grid_cells(KIT_SLEWS, kit_loads)
    for _ in range(2):
        slews, loads, cells = split(*grids[-1], *pick(cells))
        grids.append((slews, loads))

    # Gather the grid and check points of every round, at the 6 decimals every computed point is rounded to
    taken = set()
    for slews, loads in grids:
        taken |= {(round(slew, 6), round(load, 6)) for slew in slews for load in loads}
        taken |= {(round(slew, 6), round(load, 6)) for slew, load in check_points(grid_cells(slews, loads))}

    # Place one unseen point strictly inside every cell, clear of every taken point
    for slews, loads in grids:
        points = unseen_points(slews, loads)
        cells = grid_cells(slews, loads)
        print(f"{len(slews)} x {len(loads)} grid: {len(points)} unseen points against {len(taken)} taken")
        assert len(points) == len(cells)
        for (slew, load), cell in zip(points, cells):
            assert cell[0] < slew < cell[1] and cell[2] < load < cell[3]
        assert not set(points) & taken


def test_merge_axis_never_removes():
    assert merge_axis([0.1, 0.3, 0.7], []) == [0.1, 0.3, 0.7]
    assert merge_axis([0.1, 0.3, 0.7], [0.5, 0.3, 0.2]) == [0.1, 0.2, 0.3, 0.5, 0.7]


def test_anchors_on_template_grid():
    points = anchors(KIT_SLEWS, TEMPLATE_LOADS)
    assert points["summary"] == {"slews": [0.0186, 0.3294, 2.5074], "loads": [0.001, 0.0648, 0.3]}
    assert points["centre"] == (0.3294, 0.0648)
    assert points["sweep"] == {
        "slews": [0.0186, 0.3294, 1.263, 2.5074],
        "loads": [0.001, 0.0234, 0.0648, 0.3],
    }


def test_anchors_on_inv_8_grid():
    points = anchors(KIT_SLEWS, INV_8_LOADS)
    print(f"inv_8 anchors {points}")
    assert points["sweep"]["loads"] == [0.001, 0.1872, 0.5184, 2.4]
    assert points["summary"]["loads"] == [0.001, 0.5184, 2.4]
    assert points["centre"] == (0.3294, 0.5184)


def test_anchors_reject_kit_axis_without_named_slew():
    slews = [slew for slew in KIT_SLEWS if slew != 0.3294]
    with pytest.raises(ValueError, match="0.3294"):
        anchors(slews, INV_8_LOADS)


def test_refining_leaves_anchor_values_unchanged():
    # DR6: refinement adds 0.0576 ns to inv_8's slew axis
    table = kit_table()
    tables = {"cell_rise": table}
    before = anchors(table.slews, table.loads)
    measured = exact(tables, grid_cells(table.slews, table.loads))
    measured[(0.0576, 0.001)]["cell_rise"] *= 1.3
    measured[(0.3294, 0.0941)]["cell_rise"] *= 1.3
    slew_splits, load_splits = plan(tables, measured)
    slews, loads, _ = split(table.slews, table.loads, slew_splits, load_splits)
    print(f"split slews {slew_splits}, loads {load_splits}")
    assert slew_splits == {(0.0186, 0.0966)}
    assert load_splits == {(0.001, 0.1872)}

    # Simulate only the added points and keep every held value
    held = {
        (slew, load): table.values[i][j]
        for i, slew in enumerate(table.slews)
        for j, load in enumerate(table.loads)
    }
    added = {(slew, load) for slew in slews for load in loads} - held.keys()
    assert len(added) == 8 * 8 - 7 * 7
    simulated = {point: 7.0 for point in added}
    values = [[{**held, **simulated}[(slew, load)] for load in loads] for slew in slews]
    refined = Table(slews=slews, loads=loads, values=values)

    # Find the points named by index moved, the anchors not
    assert slews[3] == 0.174 and loads[3] == 0.312
    assert anchors(slews, loads) != before
    assert anchors(KIT_SLEWS, INV_8_LOADS) == before
    for name in ("summary", "sweep"):
        for slew in before[name]["slews"]:
            for load in before[name]["loads"]:
                assert bilinear(refined, slew, load) == bilinear(table, slew, load)
    assert bilinear(refined, *before["centre"]) == bilinear(table, *before["centre"])


# Interpolation extended beyond the axes

def test_bilinear_extended_off_grid_in_both_axes():
    # Centre of the first cell: mean of 1.0, 2.0, 1.5, 3.0
    value = bilinear_extended(small_table(), 0.2, 0.03)
    print(f"extended (0.2, 0.03) = {value}")
    assert value == pytest.approx(1.875)


def test_bilinear_extended_in_last_interval():
    # Fractions 0.75 and 0.75 between 3.0, 7.0, 5.0 and 11.0, as in the plain interpolation
    value = bilinear_extended(small_table(), 0.6, 0.2)
    print(f"extended (0.6, 0.2) = {value}")
    assert value == pytest.approx(8.625)


@pytest.mark.parametrize("slew, load, expected", [
    # Below the first slew: at load 0.03, 1.5 at 0.1 and 2.25 at 0.3, so 1.5 - 0.5 * 0.75 at 0.0
    (0.0, 0.03, 1.125),
    # Past the last slew: at load 0.2, 6.0 at 0.3 and 9.5 at 0.7, so 6.0 + 1.5 * 3.5 at 0.9
    (0.9, 0.2, 11.25),
    # Below the first load: at slew 0.2, 1.25 at 0.01 and 2.5 at 0.05, so 1.25 - 0.25 * 1.25 at 0.0
    (0.2, 0.0, 0.9375),
    # Past the last load: at slew 0.6, 4.5 at 0.05 and 10.0 at 0.25, so 4.5 + 1.5 * 5.5 at 0.35
    (0.6, 0.35, 12.75),
    # Below both: at slew 0.0, 0.75 at 0.01 and 1.5 at 0.05, so 0.75 - 0.25 * 0.75 at load 0.0
    (0.0, 0.0, 0.5625),
    # Past both: at slew 0.9, 6.0 at 0.05 and 13.0 at 0.25, so 6.0 + 1.5 * 7.0 at load 0.35
    (0.9, 0.35, 16.5),
], ids=["below slew", "past slew", "below load", "past load", "below both", "past both"])
def test_bilinear_extended_beyond_each_end(slew, load, expected):
    value = bilinear_extended(small_table(), slew, load)
    print(f"extended ({slew}, {load}) = {value}, by hand {expected}")
    assert value == pytest.approx(expected)


def interpolated_by_hand(table: Table, slew: float, load: float) -> float:
    """Linear in load on the two slew lines around the point, then linear in slew between them."""
    i = max(index for index in range(len(table.slews) - 1) if table.slews[index] <= slew)
    j = max(index for index in range(len(table.loads) - 1) if table.loads[index] <= load)

    def along_load(row: int) -> float:
        low, high = table.values[row][j], table.values[row][j + 1]
        return low + (high - low) * (load - table.loads[j]) / (table.loads[j + 1] - table.loads[j])

    low, high = along_load(i), along_load(i + 1)
    return low + (high - low) * (slew - table.slews[i]) / (table.slews[i + 1] - table.slews[i])


def test_bilinear_extended_equals_bilinear_inside():
    # Since bilinear now calls bilinear_extended, compare both with a separate interpolation as well
    table = small_table()
    points = [(slew, load) for slew in (0.1, 0.15, 0.3, 0.45, 0.7) for load in (0.01, 0.02, 0.05, 0.2, 0.25)]
    for slew, load in points:
        plain, extended = bilinear(table, slew, load), bilinear_extended(table, slew, load)
        by_hand = interpolated_by_hand(table, slew, load)
        print(f"({slew}, {load}): plain {plain}, extended {extended}, by hand {by_hand}")
        assert extended == pytest.approx(plain, rel=1e-12)
        assert extended == pytest.approx(by_hand, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(float("nan"), 0.03), (0.2, float("nan")), (float("inf"), 0.03),
                                        (0.2, float("-inf"))], ids=["nan slew", "nan load", "inf slew", "-inf load"])
def test_bilinear_extended_rejects_a_non_finite_point(slew, load):
    print(f"extended ({slew}, {load}) must raise")
    with pytest.raises(ValueError, match="figures"):
        bilinear_extended(small_table(), slew, load)


def test_bilinear_extended_rejects_unsorted_axis():
    table = small_table()
    table.loads = [0.01, 0.25, 0.05]
    with pytest.raises(ValueError, match="increasing"):
        bilinear_extended(table, 0.9, 0.35)
