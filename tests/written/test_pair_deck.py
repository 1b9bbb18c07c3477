"""The pair study's lumped deck against the written tables of its driver"""

from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import grid, liberty, pairs
from hazewatch.kit import read_kit

ROOT = Path(__file__).resolve().parent.parent.parent
SETTINGS = configuration.load(ROOT / "hazewatch.toml")
CORNER = "fresh_1p20"
DRIVER = ("sg13g2_a21oi_1", "A1")
SLEW = 0.3294
CAPACITOR = 0.0238


def test_lumped_driver_delay_matches_its_table(written_libraries):
    # Run the driver into one lumped capacitor in the pair deck, a second simulation of its tables
    header, cells = read_kit(SETTINGS.liberty, SETTINGS.lef, [DRIVER[0]])
    [driver] = pairs.drivers(cells, [DRIVER])
    run = pairs.Run(SETTINGS.corner(CORNER), driver, SLEW, lumped=(CAPACITOR,))
    found = pairs.measure([run], SETTINGS, header, 1, "pair deck against the tables")[(run, CAPACITOR)]

    # Read the same point off the written default group, between its grid points
    tables = liberty.read_tables(written_libraries[CORNER])[(driver.cell, driver.output, driver.pin, None)]
    for edge in pairs.EDGES:
        output_edge = driver.output_edge(edge)
        for figure, name in (("driver_delay", f"cell_{output_edge}"), ("driver_slew", f"{output_edge}_transition")):
            table = grid.bilinear(tables[name], SLEW, CAPACITOR)
            measured = found[f"{figure}_{edge}"]
            if figure == "driver_slew":
                measured /= header.slew_derate_from_library
            error = 100 * (table - measured) / measured
            print(f"{driver.label} input {edge}, {name} at ({SLEW} ns, {CAPACITOR} pF): table {table * 1000:.2f} ps, "
                  f"pair deck {measured * 1000:.2f} ps, {error:+.2f} %")

            # Expect the unseen-point bound, which a factor of 2 or a swapped edge would pass far beyond
            assert abs(table - measured) <= max(SETTINGS.unseen_pct / 100 * measured, SETTINGS.unseen_ps / 1000)
