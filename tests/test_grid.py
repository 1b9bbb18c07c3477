"""Tests of interpolation and refinement planning"""

import pytest

from hazewatch.grid import (
    anchors,
    bilinear,
    check_points,
    error_bound,
    interval_centres,
    merge_axis,
    miss,
    missing_points,
    plan_refinement,
)
from hazewatch.library import Table

KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
TEMPLATE_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
INV_8_LOADS = [0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4]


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


def kit_table() -> Table:
    """A 7 x 7 table on the inv_8 kit grid, smooth in both axes."""
    values = [[0.02 + 0.3 * slew + 1.1 * load + 0.4 * slew * load for load in INV_8_LOADS] for slew in KIT_SLEWS]
    return Table(slews=list(KIT_SLEWS), loads=list(INV_8_LOADS), values=values)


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


def test_interval_centres():
    assert interval_centres([0.1, 0.3, 0.7]) == [0.2, 0.5]
    assert interval_centres(KIT_SLEWS)[0] == 0.0576


def test_check_points_cover_centres_and_edges():
    table = small_table()
    points = check_points(table)
    print(f"{len(points)} check points on a 3 x 3 grid")

    # Count 4 cell centres, 2 x 3 slew centres and 3 x 2 load centres
    assert len(points) == 16
    assert len(set(points)) == 16
    for point in [(0.2, 0.03), (0.5, 0.15), (0.2, 0.25), (0.5, 0.01), (0.1, 0.15), (0.7, 0.03)]:
        assert point in points

    # Leave every grid node out
    for slew in table.slews:
        for load in table.loads:
            assert (slew, load) not in points

    # Count 36 + 42 + 42 on the kit grid
    assert len(check_points(kit_table())) == 120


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


def test_plan_refinement_adds_only_missed_midpoints():
    table = small_table()
    points = check_points(table)

    # Measure the bilinear value everywhere but at three points
    measured = {point: bilinear(table, *point) for point in points}
    measured[(0.5, 0.03)] *= 1.2
    measured[(0.2, 0.25)] *= 0.9
    measured[(0.7, 0.15)] += 0.5

    # Miss by less than the bound at another point
    measured[(0.2, 0.03)] *= 1.04

    new_slews, new_loads = plan_refinement(table, measured)
    print(f"add slews {new_slews}, loads {new_loads}")
    assert new_slews == [0.2, 0.5]
    assert new_loads == [0.03, 0.15]

    # Keep every original point
    slews = merge_axis(table.slews, new_slews)
    loads = merge_axis(table.loads, new_loads)
    assert slews == [0.1, 0.2, 0.3, 0.5, 0.7]
    assert loads == [0.01, 0.03, 0.05, 0.15, 0.25]
    assert set(table.slews) <= set(slews)
    assert set(table.loads) <= set(loads)


def test_plan_refinement_adds_nothing_when_every_point_holds():
    table = small_table()
    measured = {point: bilinear(table, *point) * 1.01 for point in check_points(table)}
    assert plan_refinement(table, measured) == ([], [])


def test_plan_refinement_rejects_failed_run():
    table = small_table()
    with pytest.raises(ValueError, match="nan"):
        plan_refinement(table, {(0.2, 0.03): float("nan")})


def test_merge_axis_never_removes():
    assert merge_axis([0.1, 0.3, 0.7], []) == [0.1, 0.3, 0.7]
    assert merge_axis([0.1, 0.3, 0.7], [0.5, 0.3, 0.2]) == [0.1, 0.2, 0.3, 0.5, 0.7]


def test_missing_points_are_only_added_points():
    table = small_table()
    points = missing_points(table, [0.2], [0.15])
    print(f"{len(points)} points to simulate")

    # Count 4 x 4 refined nodes less the 3 x 3 held ones
    assert len(points) == 7
    assert set(points) == {
        (0.2, 0.01), (0.2, 0.05), (0.2, 0.15), (0.2, 0.25),
        (0.1, 0.15), (0.3, 0.15), (0.7, 0.15),
    }

    # Accept the refined axes as well as the additions
    assert missing_points(table, [0.1, 0.2, 0.3, 0.7], [0.01, 0.05, 0.15, 0.25]) == points
    assert missing_points(table, [], []) == []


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
    before = anchors(table.slews, table.loads)
    measured = {point: bilinear(table, *point) for point in check_points(table)}
    measured[(0.0576, 0.001)] *= 1.3
    measured[(0.3294, 0.0941)] *= 1.3
    new_slews, new_loads = plan_refinement(table, measured)
    print(f"add slews {new_slews}, loads {new_loads}")
    assert new_slews == [0.0576]
    assert new_loads == [0.0941]

    # Simulate only the added points and keep every held value
    slews = merge_axis(table.slews, new_slews)
    loads = merge_axis(table.loads, new_loads)
    added = set(missing_points(table, new_slews, new_loads))
    held = {
        (slew, load): table.values[i][j]
        for i, slew in enumerate(table.slews)
        for j, load in enumerate(table.loads)
    }
    assert not added & held.keys()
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
