"""Sweep figures at fresh and the full step against the written libraries"""

import os
from pathlib import Path

import matplotlib.image
import pytest

from hazewatch import config as configuration
from hazewatch import liberty, plot, susceptibility
from hazewatch.library import TABLE_NAMES

ROOT = Path(__file__).resolve().parent.parent.parent
SETTINGS = configuration.load(ROOT / "hazewatch.toml")
BUILD = Path(os.environ["HAZEWATCH_BUILD"]) if os.environ.get("HAZEWATCH_BUILD") else SETTINGS.build


def left_out(corner: str) -> set[str]:
    path = BUILD / "checks" / "left_out"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make bench first")
    return {line.split(":")[2].split("/")[0] for line in path.read_text().splitlines()
            if line.split("   ")[0].endswith(f"/{corner}/present")}


@pytest.mark.parametrize("aged", [corner.name for corner in SETTINGS.corners if corner.shift_mv])
def test_sweep_ends_equal_the_written_tables(written_libraries, aged):
    corner = SETTINGS.corner(aged)
    fresh = SETTINGS.fresh_twin(corner)
    rows = [row for row in susceptibility.read_sweep(BUILD / "reports" / "sweep.csv") if row["corner"] == aged]
    assert rows, f"the sweep holds no row of {aged}"

    # Find the arcs with one side state, which the library writes without when
    states: dict[tuple, set] = {}
    for row in rows:
        states.setdefault((row["cell"], row["related_pin"], row["output"]), set()).add(row["when"])

    # Compare the fresh and full-step rows with the written tables
    compared = 0
    for name, step in ((fresh.name, 0.0), (aged, corner.shift_mv)):
        tables = liberty.read_tables(written_libraries[name])
        gone = left_out(name)
        written = {key[0] for key in tables}
        for row in rows:
            if row["shift_mv"] != step:
                continue
            if row["cell"] not in written:
                assert row["cell"] in gone, f"{row['cell']} is neither in {name}.lib nor listed as left out"
                continue
            single = len(states[(row["cell"], row["related_pin"], row["output"])]) == 1
            group = tables[(row["cell"], row["output"], row["related_pin"], None if single else row["when"])]
            for table_name in TABLE_NAMES:
                table = group[table_name]
                value = table.values[table.slews.index(row["slew"])][table.loads.index(row["load"])]
                assert float(liberty.number(row[table_name])) == value, (name, row, table_name)
                compared += 1
        print(f"{aged}: sweep rows at {step:g} mV equal {name}.lib at {compared} figures so far")
    assert compared > 0


def test_shift_plot_reads_back():
    path = BUILD / "plots" / "ageing_shift.png"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run hazewatch check sweep first")
    image = matplotlib.image.imread(path)
    height, width = image.shape[:2]
    print(f"{path}: {width} x {height} pixels")
    assert (width, height) == (int(plot.FIGURE_INCHES[0] * plot.DPI), int(plot.FIGURE_INCHES[1] * plot.DPI))
    assert image[..., :3].min() < image[..., :3].max(), "the plot is blank"
