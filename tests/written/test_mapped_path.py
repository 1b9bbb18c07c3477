"""Hand walk against OpenSTA on the longest path of each mapped design"""

import os
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import paths

ROOT = Path(__file__).resolve().parent.parent.parent
SETTINGS = configuration.load(ROOT / "hazewatch.toml")
HAND_PCT = 0.5


@pytest.mark.parametrize("corner", [corner.name for corner in SETTINGS.corners])
@pytest.mark.parametrize("design", SETTINGS.mapping["designs"])
def test_hand_walk_matches_sta_on_the_mapped_path(written_libraries, corner, design):
    build = Path(os.environ["HAZEWATCH_BUILD"]) if os.environ.get("HAZEWATCH_BUILD") else SETTINGS.build
    top = Path(design).stem
    netlist = build / "mapped" / corner / f"{top}.v"
    if not netlist.is_file():
        pytest.fail(f"mapped netlist {netlist} is missing; run hazewatch check mapping first")
    slew, load = SETTINGS.paths["input_slew_ns"], SETTINGS.paths["load_pf"]
    library = written_libraries[corner]
    path = paths.longest_path(library, netlist, top, slew, load)
    timed = paths.sta_stages(library, netlist, top, slew, load, path)
    hand = paths.hand_stages(library, netlist, top, slew, load, path)
    for edge in paths.EDGES:
        sta_total = sum(stage.delay for stage in timed[edge])
        hand_total = sum(stage.delay for stage in hand[edge])
        print(f"{top} {corner} {path.start} to {path.end} input {edge}: OpenSTA {sta_total:.5f} ns, "
              f"hand {hand_total:.5f} ns")
        assert [stage.edge for stage in hand[edge]] == [stage.edge for stage in timed[edge]]
        assert abs(hand_total - sta_total) <= HAND_PCT / 100 * sta_total

        # Require every slew passed on, the other edge of a non-unate arc included
        for mine, theirs in zip(hand[edge], timed[edge]):
            assert abs(mine.slew - theirs.slew) <= HAND_PCT / 100 * theirs.slew, (mine, theirs)
