"""The written Liberty does not depend on the job count"""

import dataclasses
from pathlib import Path

from hazewatch import bench, characterize, config as configuration, gridfile, liberty, refine
from hazewatch.kit import read_kit

ROOT = Path(__file__).resolve().parent.parent
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL = "sg13g2_inv_8"
CORNER = "fresh_1p20"

# Keep the anchor slews and five kit loads, so that the pilot and the anchors still exist
SLEWS = [0.0186, 0.3294, 1.263, 2.5074]
LOADS = [0.001, 0.1872, 0.312, 0.5184, 0.864]


def small_run(tmp_path: Path, jobs: int) -> tuple[bytes, list[dict], list[dict], bytes]:
    """Make inv_8's grid on a cut kit grid with two refinement rounds, then measure on it and write its Liberty."""
    shipped = configuration.load(ROOT / "hazewatch.toml")
    header, cells = read_kit(shipped.liberty, shipped.lef, [CELL])
    cell = dataclasses.replace(cells[CELL], slews=list(SLEWS), loads=list(LOADS))
    build = tmp_path / f"jobs_{jobs}"

    # Shorten the reference runs, which this test only needs to repeat
    config = dataclasses.replace(
        shipped, root=tmp_path, netlist=str(shipped.kit_root / KIT_NETLIST), build=build, grids=build / "grids",
        cells=[CELL], corners=[shipped.corner(CORNER)], rounds=2, unseen_draws=2,
        resolution={**shipped.resolution, "steps_per_transition": 40},
    )

    # Make the grid as make grids does
    sets = bench.table_sets(config, {CELL: cell})
    characterize.run_pilot(sets, config, header, jobs, characterize.Stats())
    grid_path = gridfile.grid_path(config, CORNER)
    gridfile.write_grid_file(grid_path, CORNER, refine.generate(sets, config, header, jobs, characterize.Stats()))

    # Measure on it
    outcome = bench.run_tables(config, header, {CELL: cell}, jobs, characterize.Stats())
    assert not outcome.refined and not outcome.left_out
    path = build / "liberty.lib"
    liberty.write_library(path, "hazewatch_determinism", config.corners[0], header, outcome.cells[CORNER])
    return path.read_bytes(), outcome.unseen_rows, outcome.resolution_rows, grid_path.read_bytes()


def test_job_count_writes_identical_liberty(tmp_path):
    print(f"determinism: {CELL} on a {len(SLEWS)} x {len(LOADS)} grid with -j 1 and -j 3, separate caches")
    one = small_run(tmp_path, 1)
    three = small_run(tmp_path, 3)
    print(f"  {len(one[0])} bytes of Liberty, {len(one[1])} unseen rows, {len(one[2])} resolution rows, "
          f"{len(one[3])} bytes of grid file")
    assert one[0] == three[0]
    assert one[1] == three[1]
    assert one[2] == three[2]
    assert one[3] == three[3]
    assert b"cell (sg13g2_inv_8)" in one[0]


def test_step_and_window_ignore_measured_points(tmp_path):
    print("determinism: a point's step and windows stay the same when other points are measured")
    shipped = configuration.load(ROOT / "hazewatch.toml")
    header, cells = read_kit(shipped.liberty, shipped.lef, [CELL])
    cell = dataclasses.replace(cells[CELL], slews=list(SLEWS), loads=list(LOADS))
    config = dataclasses.replace(shipped, root=tmp_path, netlist=str(shipped.kit_root / KIT_NETLIST),
                                 build=tmp_path / "build", corners=[shipped.corner(CORNER)])
    [arc] = characterize.derive_arcs(cell)
    table_set = characterize.TableSet(cell, config.corners[0], arc, arc.states[0], list(SLEWS), list(LOADS))
    characterize.run_pilot([table_set], config, header, 1, characterize.Stats())
    timer = characterize.bench_timer(config, header)
    point = (0.174, 0.25)
    before = timer(table_set, point)

    # Fill the measured points with values far from the pilot's
    for grid_point in table_set.grid_points():
        table_set.measured[grid_point] = {"cell_rise": 9.0, "cell_fall": 9.0, "rise_transition": 9.0,
                                          "fall_transition": 9.0}
    assert timer(table_set, point) == before
