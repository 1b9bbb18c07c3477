"""Table interpolation and grid refinement"""

import bisect
import math

from hazewatch.library import Table

SUMMARY_SLEWS = (0.0186, 0.3294, 2.5074)
CENTRE_SLEW = 0.3294
SWEEP_SLEWS = (0.0186, 0.3294, 1.263, 2.5074)

# Values closer than this in ns or pF are the same grid point
SAME_POINT = 1e-9

# One round cuts an interval into at most this many equal parts
MOST_PARTS = 8


def _check_axis(axis, name: str) -> None:
    if len(axis) < 2:
        raise ValueError(f"{name} axis needs at least two points, got {list(axis)}")
    for low, high in zip(axis, axis[1:]):
        if not high > low:
            raise ValueError(f"{name} axis is not strictly increasing: {list(axis)}")


def _check_table(table: Table) -> None:
    _check_axis(table.slews, "slew")
    _check_axis(table.loads, "load")
    if len(table.values) != len(table.slews):
        raise ValueError(f"table has {len(table.values)} rows for {len(table.slews)} slews")
    for row in table.values:
        if len(row) != len(table.loads):
            raise ValueError(f"table row has {len(row)} values for {len(table.loads)} loads")


def _on_axis(value: float, axis) -> bool:
    return any(abs(value - point) <= SAME_POINT for point in axis)


def _interval(axis, value: float, name: str) -> int:
    """Index of the lower end of the interval holding value, the last interval for the last point."""
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(f"{name} {value} lies outside the axis {axis[0]}..{axis[-1]}")
    for index in range(len(axis) - 2):
        if value < axis[index + 1]:
            return index
    return len(axis) - 2


def _midpoint(low: float, high: float) -> float:
    return round(0.5 * (low + high), 6)


def bilinear(table: Table, slew: float, load: float) -> float:
    """Interpolate a table inside its grid, as OpenSTA does."""
    _check_table(table)
    _interval(table.slews, slew, "slew")
    _interval(table.loads, load, "load")
    return bilinear_extended(table, slew, load)


def bilinear_extended(table: Table, slew: float, load: float) -> float:
    """Interpolate a table, and beyond its axes extend its end intervals in a straight line, as OpenSTA does."""
    _check_table(table)
    if not (math.isfinite(slew) and math.isfinite(load)):
        raise ValueError(f"slew {slew} and load {load} must be figures")

    # Take the grid cell, or the end cell on the side the point lies beyond
    i = min(max(bisect.bisect_right(table.slews, slew) - 1, 0), len(table.slews) - 2)
    j = min(max(bisect.bisect_right(table.loads, load) - 1, 0), len(table.loads) - 2)

    # Weigh its four corners, with fractions outside 0 to 1 beyond the axes
    slew_fraction = (slew - table.slews[i]) / (table.slews[i + 1] - table.slews[i])
    load_fraction = (load - table.loads[j]) / (table.loads[j + 1] - table.loads[j])
    values = table.values
    return (
        (1 - slew_fraction) * (1 - load_fraction) * values[i][j]
        + slew_fraction * (1 - load_fraction) * values[i + 1][j]
        + slew_fraction * load_fraction * values[i + 1][j + 1]
        + (1 - slew_fraction) * load_fraction * values[i][j + 1]
    )


def on_grid(table: Table, point: tuple[float, float]) -> bool:
    """True when a point is a node of the table, so that it helped build it."""
    return _on_axis(point[0], table.slews) and _on_axis(point[1], table.loads)


def error_bound(measured: float, bound_pct: float, bound_ps: float) -> float:
    """Allowed error in ns, the larger of the relative and the absolute bound."""
    return max(bound_pct / 100 * abs(measured), bound_ps / 1000)


def miss(table_value: float, measured: float, bound_pct: float, bound_ps: float) -> bool:
    """True when the table value lies past the bound of the measured value."""
    return abs(table_value - measured) > error_bound(measured, bound_pct, bound_ps)


def grid_cells(slews, loads) -> list[tuple[float, float, float, float]]:
    """Every grid cell of two axes as (slew low, slew high, load low, load high)."""
    _check_axis(slews, "slew")
    _check_axis(loads, "load")
    return [(slew_low, slew_high, load_low, load_high)
            for slew_low, slew_high in zip(slews, slews[1:])
            for load_low, load_high in zip(loads, loads[1:])]


def cell_checks(cell) -> dict[str, list[tuple[float, float]]]:
    """Check points of one grid cell, by the axis whose interval they test.

    "slew" holds the slew midpoints on the cell's two load lines, "load" the load midpoints on its two
    slew lines and "centre" its centre.
    """
    slew_low, slew_high, load_low, load_high = cell
    slew_middle = _midpoint(slew_low, slew_high)
    load_middle = _midpoint(load_low, load_high)
    return {
        "slew": [(slew_middle, load_low), (slew_middle, load_high)],
        "load": [(slew_low, load_middle), (slew_high, load_middle)],
        "centre": [(slew_middle, load_middle)],
    }


def check_points(cells) -> list[tuple[float, float]]:
    """Sorted check points of the given grid cells, each once."""
    return sorted({point for cell in cells for points in cell_checks(cell).values() for point in points})


def parts_for(ratio: float, share: float) -> int:
    """Equal parts to cut an interval into when its worst check point misses by ratio of the bound.

    The count assumes that the error falls only in proportion to the interval's width, as it does
    where delay bends sharply at light loads, and is even so that the measured midpoint stays a grid
    line.
    """
    if not ratio > share:
        raise ValueError(f"a miss of {ratio} of the bound does not pass the share {share}")
    parts = max(2, math.ceil(ratio / share))
    return min(parts + parts % 2, MOST_PARTS)


def plan_by_axis(tables: dict[str, Table], measured: dict, cells, share: float, bound_pct: float,
                 bound_ps: float) -> tuple[dict, dict]:
    """Slew and load intervals to split, each miss charged to the axis that causes it.

    measured maps each check point to its direct values by table name. A point misses when any table
    passes the share of the bound there. Returns each axis's intervals, as (low, high) pairs, with
    the number of equal parts to cut them into.
    """
    for table in tables.values():
        _check_table(table)

    # Refuse any unmeasured or failed check point before a miss can hide it
    for point in check_points(cells):
        if point not in measured:
            raise ValueError(f"check point {point} was not measured")
        for name in tables:
            value = measured[point].get(name)
            if value is None or not math.isfinite(value):
                raise ValueError(f"measured {name} at {point} is {value}")

    # Compare every table at a point, as a share of its bound
    def ratio(point) -> float:
        return max(abs(bilinear(table, *point) - measured[point][name])
                   / error_bound(measured[point][name], bound_pct, bound_ps) for name, table in tables.items())

    # Charge each cell's misses to its axes
    slew_splits: dict = {}
    load_splits: dict = {}
    for cell in cells:
        checks = cell_checks(cell)
        slew_ratio = max(ratio(point) for point in checks["slew"])
        load_ratio = max(ratio(point) for point in checks["load"])
        centre_ratio = ratio(checks["centre"][0])
        slew_missed, load_missed, centre_missed = (value > share for value in (slew_ratio, load_ratio, centre_ratio))
        if slew_missed or (centre_missed and not load_missed):
            worst = max(slew_ratio, centre_ratio) if centre_missed else slew_ratio
            interval = (cell[0], cell[1])
            slew_splits[interval] = max(slew_splits.get(interval, 2), parts_for(worst, share))
        if load_missed or (centre_missed and not slew_missed):
            worst = max(load_ratio, centre_ratio) if centre_missed else load_ratio
            interval = (cell[2], cell[3])
            load_splits[interval] = max(load_splits.get(interval, 2), parts_for(worst, share))
    return slew_splits, load_splits


def _cuts(splits) -> list[float]:
    """Inner points of each split interval, its measured midpoint kept exact."""
    if not isinstance(splits, dict):
        splits = {interval: 2 for interval in splits}
    cuts = []
    for (low, high), parts in splits.items():
        if parts < 2 or parts % 2:
            raise ValueError(f"interval ({low}, {high}) cut into {parts} parts, not an even count")
        cuts += [_midpoint(low, high) if 2 * step == parts else round(low + step * (high - low) / parts, 6)
                 for step in range(1, parts)]
    return cuts


def split(slews, loads, slew_splits, load_splits) -> tuple[list[float], list[float], list]:
    """Cut the given intervals into equal parts; returns the new axes and the grid cells split.

    Each split is a mapping of interval to its even count of parts, or a set of intervals to halve.
    """
    new_slews = merge_axis(slews, _cuts(slew_splits))
    new_loads = merge_axis(loads, _cuts(load_splits))
    old_slew_intervals = set(zip(slews, slews[1:]))
    old_load_intervals = set(zip(loads, loads[1:]))
    split_cells = [cell for cell in grid_cells(new_slews, new_loads)
                   if (cell[0], cell[1]) not in old_slew_intervals or (cell[2], cell[3]) not in old_load_intervals]
    return new_slews, new_loads, split_cells


def merge_axis(axis, additions) -> list[float]:
    """Sorted union of an axis and its additions, keeping every original point."""
    merged = list(axis)
    for value in sorted(additions):
        if not _on_axis(value, merged):
            merged.append(value)
    return sorted(merged)


def _at(low: float, high: float, fraction: float) -> float:
    return round(low + fraction * (high - low), 6)


def unseen_points(slews, loads) -> list[tuple[float, float]]:
    """One point in every grid cell, a third along its slew interval and two thirds along its load interval."""
    return [(_at(slew_low, slew_high, 1 / 3), _at(load_low, load_high, 2 / 3))
            for slew_low, slew_high, load_low, load_high in grid_cells(slews, loads)]


def _kit_value(value: float, axis, name: str) -> float:
    for point in axis:
        if abs(point - value) <= SAME_POINT:
            return point
    raise ValueError(f"{name} {value} is not on the kit axis {list(axis)}")


def anchors(kit_slews, kit_loads) -> dict:
    """Anchor points of a cell, named by value from its kit grid.

    Always pass the kit axes, never a refined one: an added point shifts the
    indices, and the fourth load of a refined axis is another load.
    """
    _check_axis(kit_slews, "kit slew")
    _check_axis(kit_loads, "kit load")
    if len(kit_loads) < 4:
        raise ValueError(f"kit load axis needs at least four points, got {list(kit_loads)}")

    # Pick the slews by value
    summary_slews = [_kit_value(slew, kit_slews, "slew") for slew in SUMMARY_SLEWS]
    centre_slew = _kit_value(CENTRE_SLEW, kit_slews, "slew")
    sweep_slews = [_kit_value(slew, kit_slews, "slew") for slew in SWEEP_SLEWS]

    # Pick the loads by kit position
    first, second, fourth, last = kit_loads[0], kit_loads[1], kit_loads[3], kit_loads[-1]
    return {
        "summary": {"slews": summary_slews, "loads": [first, fourth, last]},
        "centre": (centre_slew, fourth),
        "sweep": {"slews": sweep_slews, "loads": [first, second, fourth, last]},
    }
