"""Refinement rounds, closing checks and unseen points of a side state, on analytic surfaces in place of ngspice"""

import dataclasses
import math
from pathlib import Path

import pytest

from hazewatch import bench as run_bench, characterize, config as configuration, grid, refine as refinement
from hazewatch.kit import read_kit
from hazewatch.library import TABLE_NAMES

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_8"
CORNER = "fresh_1p08"


def fading_slew_curvature(strength: float):
    """Delay in ns curved in slew on the lightest load line, the curvature fading smoothly with load."""
    def surface(slew: float, load: float) -> float:
        return 0.02 + 0.004 * load + 0.05 * slew + strength * 0.05 * slew ** 2 * math.exp(-load / 0.05)
    return surface


@pytest.fixture(scope="module")
def bench():
    shipped = configuration.load(ROOT / "hazewatch.toml")
    header, cells = read_kit(shipped.liberty, shipped.lef, [CELL])
    config = dataclasses.replace(shipped, cells=[CELL], corners=[shipped.corner(CORNER)])
    return config, header, cells[CELL]


def refine(bench, surface, monkeypatch) -> tuple[characterize.TableSet, list]:
    """Run the product's refinement rounds with every measure read off the surface."""
    config, header, cell = bench
    rounds = []

    def stand_in(requests, sets, config, header, jobs, stage, stats, timing):
        rounds.append((stage, {key: sorted(points) for key, points in requests.items()}))
        return {key: {point: {name: surface(*point) for name in TABLE_NAMES} for point in points}
                for key, points in requests.items()}

    monkeypatch.setattr(characterize, "measure", stand_in)
    [arc] = characterize.derive_arcs(cell)
    table_set = characterize.TableSet(cell, config.corners[0], arc, arc.states[0], list(cell.slews), list(cell.loads))
    table_set.measured.update({point: {name: surface(*point) for name in TABLE_NAMES}
                               for point in table_set.grid_points()})
    refinement.refine_rounds([table_set], config, header, 1, characterize.Stats())
    return table_set, rounds


def new_lines(before, after) -> list[float]:
    return sorted(set(after) - set(before))


def test_rounds_halve_then_the_last_cuts_by_the_miss(bench, monkeypatch):
    surface = fading_slew_curvature(6.0)
    table_set, rounds = refine(bench, surface, monkeypatch)
    stages = [stage for stage, _ in rounds]
    print(f"stages {stages}")
    print(f"final slews {table_set.slews}")
    assert stages[0] == "refinement 1 checks"

    # Find each round's slew lines from the checks it ran
    checked_slews = [sorted({point[0] for points in requests.values() for point in points})
                     for stage, requests in rounds if stage.endswith("checks")]
    assert len(checked_slews) == 3

    # Expect only midpoints of the kit intervals after round 1 and of the round 2 grid after round 2
    _, cell = bench[0], bench[2]
    added = new_lines(cell.slews, table_set.slews)
    midpoints = {round(0.5 * (low + high), 6) for low, high in zip(cell.slews, cell.slews[1:])}
    first_round = [slew for slew in added if slew in midpoints]
    print(f"added slews {added}, of which kit midpoints {first_round}")
    assert first_round

    # Expect some interval of the last round cut into more than two parts
    assert any(slew not in midpoints for slew in added)
    assert not any(grid.SAME_POINT < slew - round(slew, 6) for slew in added)


def test_unchecked_cells_are_the_last_rounds_cells(bench, monkeypatch):
    table_set, _ = refine(bench, fading_slew_curvature(6.0), monkeypatch)
    final = grid.grid_cells(table_set.slews, table_set.loads)
    unchecked = [cell for cell in final if cell not in table_set.checked]
    print(f"{len(final)} final cells, {len(unchecked)} never checked")
    assert unchecked

    # Require every unchecked cell to lie inside a cell the third round checked
    third = [cell for cell in table_set.checked if cell not in final]
    for slew_low, slew_high, load_low, load_high in unchecked:
        assert any(low_s <= slew_low and slew_high <= high_s and low_l <= load_low and load_high <= high_l
                   for low_s, high_s, low_l, high_l in third)


def test_closing_checks_read_the_worst_of_unchecked_cells(bench, monkeypatch):
    surface = fading_slew_curvature(6.0)
    table_set, _ = refine(bench, surface, monkeypatch)
    unchecked = [cell for cell in grid.grid_cells(table_set.slews, table_set.loads) if cell not in table_set.checked]
    characterize.store({0: {point: {name: surface(*point) for name in TABLE_NAMES}
                            for point in grid.check_points(unchecked)}}, [table_set])
    worst, where = refinement.worst_check(table_set, bench[0])
    table = table_set.table("cell_rise")

    def ratio(point) -> float:
        value = surface(*point)
        return abs(grid.bilinear(table, *point) - value) / grid.error_bound(value, 5, 2)

    # Compare the worst check point with a 25 x 25 probe of every unchecked cell
    probe = max(ratio((slew_low + i / 24 * (slew_high - slew_low), load_low + j / 24 * (load_high - load_low)))
                for slew_low, slew_high, load_low, load_high in unchecked for i in range(25) for j in range(25))
    print(f"closing checks read {worst:.3f} of the bound at {where}, the probe of unchecked cells {probe:.3f}")

    # Allow a little below the probe, since midpoints find the peak exactly only for curvature in one axis
    assert worst >= 0.95 * probe


def test_worst_check_refuses_an_unmeasured_check_point(bench, monkeypatch):
    table_set, _ = refine(bench, fading_slew_curvature(6.0), monkeypatch)
    print("worst_check: a final cell whose check points were never simulated raises")
    with pytest.raises(characterize.CharacterizationError, match="not measured"):
        refinement.worst_check(table_set, bench[0])


def test_unseen_points_refuse_a_measured_fixed_point(bench, monkeypatch):
    table_set, _ = refine(bench, fading_slew_curvature(6.0), monkeypatch)
    fixed = grid.unseen_points(table_set.slews, table_set.loads)[0]
    table_set.measured[fixed] = {name: 0.1 for name in TABLE_NAMES}
    with pytest.raises(characterize.CharacterizationError, match="measured before"):
        run_bench.arc_unseen_points([table_set], 12, "4242/test")
