"""Table interpolation and grid refinement"""

import math

from hazewatch.library import Table

SUMMARY_SLEWS = (0.0186, 0.3294, 2.5074)
CENTRE_SLEW = 0.3294
SWEEP_SLEWS = (0.0186, 0.3294, 1.263, 2.5074)

# Values closer than this in ns or pF are the same grid point
SAME_POINT = 1e-9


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

    # Locate the grid cell
    i = _interval(table.slews, slew, "slew")
    j = _interval(table.loads, load, "load")

    # Weigh its four corners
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


def interval_centres(axis) -> list[float]:
    """Midpoint of each interval of an axis, rounded to 6 decimals."""
    return [_midpoint(low, high) for low, high in zip(axis, axis[1:])]


def check_points(table: Table) -> list[tuple[float, float]]:
    """Points between grid nodes that refinement compares with direct runs."""
    _check_table(table)
    slew_centres = interval_centres(table.slews)
    load_centres = interval_centres(table.loads)

    # Take cell centres
    points = [(slew, load) for slew in slew_centres for load in load_centres]

    # Add slew interval centres on every load
    points += [(slew, load) for slew in slew_centres for load in table.loads]

    # Add load interval centres on every slew
    points += [(slew, load) for slew in table.slews for load in load_centres]
    return sorted(points)


def error_bound(measured: float, bound_pct: float, bound_ps: float) -> float:
    """Allowed error in ns, the larger of the relative and the absolute bound."""
    return max(bound_pct / 100 * abs(measured), bound_ps / 1000)


def miss(table_value: float, measured: float, bound_pct: float, bound_ps: float) -> bool:
    """True when the table value lies past the bound of the measured value."""
    return abs(table_value - measured) > error_bound(measured, bound_pct, bound_ps)


def plan_refinement(
    table: Table,
    measured: dict[tuple[float, float], float],
    bound_pct: float = 5,
    bound_ps: float = 2,
) -> tuple[list[float], list[float]]:
    """Slews and loads to add so that each missed check point gets its own grid line."""
    _check_table(table)
    new_slews: set[float] = set()
    new_loads: set[float] = set()
    for (slew, load), value in measured.items():

        # Refuse a failed run
        if not math.isfinite(value):
            raise ValueError(f"measured value at ({slew}, {load}) is {value}")

        # Compare with the table
        if not miss(bilinear(table, slew, load), value, bound_pct, bound_ps):
            continue

        # Split the intervals holding the point
        if not _on_axis(slew, table.slews):
            i = _interval(table.slews, slew, "slew")
            new_slews.add(_midpoint(table.slews[i], table.slews[i + 1]))
        if not _on_axis(load, table.loads):
            j = _interval(table.loads, load, "load")
            new_loads.add(_midpoint(table.loads[j], table.loads[j + 1]))

    return sorted(new_slews), sorted(new_loads)


def merge_axis(axis, additions) -> list[float]:
    """Sorted union of an axis and its additions, keeping every original point."""
    merged = list(axis)
    for value in sorted(additions):
        if not _on_axis(value, merged):
            merged.append(value)
    return sorted(merged)


def missing_points(old_table: Table, new_slews, new_loads) -> list[tuple[float, float]]:
    """Points of the refined grid that the old table does not hold."""
    slews = merge_axis(old_table.slews, new_slews)
    loads = merge_axis(old_table.loads, new_loads)
    return [
        (slew, load)
        for slew in slews
        for load in loads
        if not (_on_axis(slew, old_table.slews) and _on_axis(load, old_table.loads))
    ]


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
