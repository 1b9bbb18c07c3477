"""Grid generation: refinement rounds and closing checks"""

import sys

from . import characterize, grid, gridfile
from .config import Config
from .kit import KitHeader


def refine_rounds(sets: list, config: Config, header: KitHeader, jobs: int, stats: characterize.Stats) -> None:
    """Refine every side state's grid by axis, checking only the grid cells the last round split."""
    bench = characterize.bench_timer(config, header)
    cells = {key: grid.grid_cells(table_set.slews, table_set.loads) for key, table_set in enumerate(sets)}
    for round_number in range(1, config.rounds + 1):

        # Measure the check points of the cells to check
        checks = {key: characterize.unmeasured(sets[key], grid.check_points(cells[key])) for key in cells}
        found = characterize.measure(checks, sets, config, header, jobs, f"refinement {round_number} checks", stats,
                                     bench)
        characterize.store(found, sets)
        for key in cells:
            sets[key].checked.update(cells[key])

        # Split the intervals that miss
        additions: dict[int, set] = {}
        next_cells = {}
        for key, table_set in enumerate(sets):
            if key not in cells:
                continue
            slew_splits, load_splits = grid.plan_by_axis(
                table_set.tables(), table_set.measured, cells[key], config.refine_share, config.unseen_pct,
                config.unseen_ps)
            if not slew_splits and not load_splits:
                continue

            # Halve before a round that checks again; cut by the miss in the last round
            if round_number < config.rounds:
                slew_splits, load_splits = set(slew_splits), set(load_splits)
            else:
                _report_cuts(table_set, slew_splits, load_splits)
            table_set.slews, table_set.loads, next_cells[key] = grid.split(
                table_set.slews, table_set.loads, slew_splits, load_splits)
            additions[key] = characterize.unmeasured(table_set, table_set.grid_points())
        print(f"refinement round {round_number}: {len(next_cells)} side states grew", file=sys.stderr)
        if not next_cells:
            break

        # Measure the new grid points
        found = characterize.measure(additions, sets, config, header, jobs, f"refinement {round_number} points",
                                     stats, bench)
        characterize.store(found, sets)
        cells = next_cells


def _report_cuts(table_set, slew_splits: dict, load_splits: dict) -> None:
    """Print each interval that the last round cuts into more than two parts."""
    for axis, splits in (("slew", slew_splits), ("load", load_splits)):
        for (low, high), parts in sorted(splits.items()):
            if parts == 2:
                continue
            note = ", the most a round allows" if parts == grid.MOST_PARTS else ""
            print(f"refinement: {table_set.label} {axis} interval ({low}, {high}) cut into {parts} parts{note}",
                  file=sys.stderr)


def worst_check(table_set, config: Config) -> tuple[float, str]:
    """Largest error over the check points of every final grid cell, as a share of the unseen bound.

    Every check point must have been measured; returns the share and where it fell.
    """
    tables = table_set.tables()
    worst, where = -1.0, ""
    for point in grid.check_points(grid.grid_cells(table_set.slews, table_set.loads)):
        if point not in table_set.measured:
            raise characterize.CharacterizationError(f"{table_set.label}: check point {point} was not measured")
        for name, table in tables.items():
            measured = table_set.measured[point][name]
            ratio = (abs(grid.bilinear(table, *point) - measured)
                     / grid.error_bound(measured, config.unseen_pct, config.unseen_ps))
            if ratio > worst:
                worst, where = ratio, f"{name} at ({point[0]} ns, {point[1]} pF)"
    return worst, where


def generate(sets: list, config: Config, header: KitHeader, jobs: int, stats: characterize.Stats) -> list:
    """Refine each side state from its kit grid, as make grids does, and return its grid entry.

    The table sets must hold their pilot figures. After the last round the check points of every grid
    cell that no round checked are simulated, and a side state whose worst check point still passes the
    refinement share is marked failed with it.
    """
    bench = characterize.bench_timer(config, header)

    # Measure the kit grid
    for table_set in sets:
        table_set.slews, table_set.loads = list(table_set.cell.slews), list(table_set.cell.loads)
    requests = {key: characterize.unmeasured(table_set, table_set.grid_points()) for key, table_set in enumerate(sets)}
    characterize.store(characterize.measure(requests, sets, config, header, jobs, "kit grid", stats, bench), sets)

    # Refine, then check the cells that no round checked
    refine_rounds(sets, config, header, jobs, stats)
    closing = {}
    for key, table_set in enumerate(sets):
        unchecked = [cell for cell in grid.grid_cells(table_set.slews, table_set.loads) if cell not in table_set.checked]
        closing[key] = characterize.unmeasured(table_set, grid.check_points(unchecked))
    characterize.store(characterize.measure(closing, sets, config, header, jobs, "closing checks", stats, bench), sets)

    # Mark each side state by its worst check point
    entries = []
    for table_set, inputs in zip(sets, gridfile.state_hashes(config, header, sets)):
        worst, where = worst_check(table_set, config)
        status = "failed" if worst > config.refine_share else "passed"
        if status == "failed":
            print(f"grid failed: {table_set.label} misses {worst:.3f} of the bound at {where}, past the share "
                  f"{config.refine_share}", file=sys.stderr)
        entries.append(gridfile.GridEntry(
            cell=table_set.cell.name, related_pin=table_set.arc.related_pin, output=table_set.arc.output,
            when=table_set.state.when or "", inputs=inputs, slews=list(table_set.slews),
            loads=list(table_set.loads), status=status, worst=round(worst, 6), worst_at=where))
    return entries
