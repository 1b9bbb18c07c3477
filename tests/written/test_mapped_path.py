"""Hand walk against OpenSTA on the longest open path of each mapped design, and the ranking of its paths"""

import os
import subprocess
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import paths, ranking, sensitize, sta, verilog

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
SETTINGS = configuration.load(ROOT / "hazewatch.toml")
HAND_PCT = 0.5
RANKED_DESIGN = "compare12"
RANKED_CORNER = "fresh_1p20"


def mapped_netlist(corner: str, top: str) -> Path:
    build = Path(os.environ["HAZEWATCH_BUILD"]) if os.environ.get("HAZEWATCH_BUILD") else SETTINGS.build
    netlist = build / "mapped" / corner / f"{top}.v"
    if not netlist.is_file():
        pytest.fail(f"mapped netlist {netlist} is missing; run hazewatch check mapping first")
    return netlist


@pytest.mark.parametrize("corner", [corner.name for corner in SETTINGS.corners])
@pytest.mark.parametrize("design", SETTINGS.mapping["designs"])
def test_hand_walk_matches_sta_on_the_mapped_path(written_libraries, corner, design):
    top = Path(design).stem
    netlist = mapped_netlist(corner, top)
    slew, load = SETTINGS.paths["input_slew_ns"], SETTINGS.paths["load_pf"]
    library = written_libraries[corner]
    found = paths.longest_paths(library, netlist, top, slew, load, SETTINGS.paths["path_count"],
                                SETTINGS.paths["search_propagations"])
    for edge in paths.EDGES:
        path = found.chosen[edge]
        timed = paths.sta_stages(library, netlist, top, slew, load, path)[edge]
        hand = paths.hand_stages(library, netlist, top, slew, load, path)[edge]
        sta_total = sum(stage.delay for stage in timed)
        hand_total = sum(stage.delay for stage in hand)
        print(f"{top} {corner} {path.start} to {path.end} input {edge}: OpenSTA {sta_total:.5f} ns, "
              f"hand {hand_total:.5f} ns")
        assert [stage.edge for stage in hand] == [stage.edge for stage in timed]
        assert abs(hand_total - sta_total) <= HAND_PCT / 100 * sta_total

        # Require every slew passed on, the other edge of a non-unate arc included
        # OpenSTA also merges the slew of a held side pin that the start reaches by another route, as
        # its constants do not stop slews, so such a stage may only read slower than its own arc.
        directions = paths.read_liberty_pins(library).directions
        pins = sensitize.path_pins(path.steps, directions, path.start)
        reached = {entry.split(".")[0] for entry in sensitize.reconvergent(verilog.read_design(netlist, top),
                                                                           directions, pins)}
        for mine, theirs in zip(hand, timed):
            if mine.instance in reached:
                if abs(mine.slew - theirs.slew) > HAND_PCT / 100 * theirs.slew:
                    print(f"  {mine.instance} has a side pin in the fan-out of {path.start}: OpenSTA slew "
                          f"{theirs.slew:.6f} ns, its own arc {mine.slew:.6f} ns")
                assert theirs.slew >= mine.slew * (1 - HAND_PCT / 100), (mine, theirs)
            else:
                assert abs(mine.slew - theirs.slew) <= HAND_PCT / 100 * theirs.slew, (mine, theirs)


def listed_chains(library: Path, netlist: Path, top: str, edge: str, count: int) -> list[tuple[tuple, float]]:
    """Each chain of pins once, in the order OpenSTA's own listing of every edge variant first reaches it."""
    environment = {**os.environ, "HAZEWATCH_LIBERTY": str(library), "HAZEWATCH_DESIGN": str(netlist),
                   "HAZEWATCH_TOP": top, "HAZEWATCH_EDGE": edge, "HAZEWATCH_COUNT": str(count),
                   "HAZEWATCH_INPUT_SLEW": repr(SETTINGS.paths["input_slew_ns"]),
                   "HAZEWATCH_LOAD": repr(SETTINGS.paths["load_pf"])}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "paths_every_variant.tcl")],
                            capture_output=True, text=True, env=environment, timeout=300, check=False)
    assert result.returncode == 0, result.stderr
    chunks: list[list[str]] = []
    for line in result.stdout.splitlines():
        if line.strip().startswith("Startpoint:"):
            chunks.append([line])
        elif chunks:
            chunks[-1].append(line)
    assert len(chunks) < count, "the listing reached its count, so it may not hold every variant"
    seen: dict[tuple, float] = {}
    for number, chunk in enumerate(chunks, 1):
        reported = sta.parse_path(chunk, f"{top} listing, path {number}")
        chain = (reported.start, tuple(stage.instance for stage in reported.stages))
        seen.setdefault(chain, reported.arrival)
    return list(seen.items())


@pytest.mark.parametrize("edge", paths.EDGES)
def test_ranking_follows_every_variant_that_opensta_lists(written_libraries, edge):
    print(f"{RANKED_DESIGN} at {RANKED_CORNER}, input {edge}: the ranked chains against OpenSTA's listing of "
          "every edge variant of every path")
    library = written_libraries[RANKED_CORNER]
    netlist = mapped_netlist(RANKED_CORNER, RANKED_DESIGN)
    listed = listed_chains(library, netlist, RANKED_DESIGN, edge, 20000)
    parameters = {"top": RANKED_DESIGN, "input_slew": repr(SETTINGS.paths["input_slew_ns"]),
                  "load": repr(SETTINGS.paths["load_pf"]), "mode": "longest", "edge": edge}
    report = sta.sections(sta.run("paths.tcl", parameters, {"liberty": library, "design": netlist}),
                          ["longest", "arcs"])
    design = verilog.read_design(netlist, RANKED_DESIGN)
    chains = ranking.longest_chains(ranking.read_arcs(report["arcs"], RANKED_DESIGN), design.inputs,
                                    design.outputs, edge, len(listed) + 1)
    ranked = [((chain.start, tuple(pin.split("/")[0] for pin in chain.pins[1:-1][1::2])), chain.delay)
              for chain in chains]
    print(f"  {len(listed)} chains listed, {len(ranked)} ranked, first {ranked[0]}")
    assert len(ranked) == len(listed)

    # Compare delays to the six printed digits and chains wherever the delays are not tied
    for position, ((mine, my_delay), (theirs, their_delay)) in enumerate(zip(ranked, listed)):
        assert abs(my_delay - their_delay) <= 5e-6, (position, mine, theirs)
    tied = {delay for _, delay in listed if sum(1 for _, other in listed if abs(other - delay) <= 5e-6) > 1}
    for (mine, my_delay), (theirs, _) in zip(ranked, listed):
        if not any(abs(my_delay - delay) <= 5e-6 for delay in tied):
            assert mine == theirs
    assert {chain for chain, _ in ranked} == {chain for chain, _ in listed}
