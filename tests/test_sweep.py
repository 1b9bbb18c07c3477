"""Tests of the sweep, susceptibility and floor runs, with the simulator stood in"""

import dataclasses
import re
from pathlib import Path

import pytest

from hazewatch import bench, characterize, config as configuration, sweep
from hazewatch.kit import read_kit
from hazewatch.netlist import NetlistError
from hazewatch.stress import Stress

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_nand3_1"
GATES = {"X0": (1.2, 1.2), "X1": (1.2, 1.2), "X2": (0.0, 1.2)}


@pytest.fixture
def nand3(tmp_path):
    shipped = configuration.load(ROOT / "hazewatch.toml")
    if not shipped.netlist_path(CELL).is_file():
        pytest.fail(f"{shipped.netlist_path(CELL)} is missing; run signoff extract first")
    header, cells = read_kit(shipped.liberty, shipped.lef, [CELL])
    config = dataclasses.replace(shipped, cells=[CELL], build=tmp_path / "build",
                                 corners=[shipped.corner("fresh_1p20"), shipped.corner("aged50_1p20")])
    return config, header, cells


def stresses(corner: str = "aged50_1p20") -> list[Stress]:
    return [Stress(corner, CELL, "A", "Y", "B&C", ("X2",), dict(GATES)),
            Stress(corner, CELL, "B", "Y", "A&C", ("X1",), {"X0": (1.2, 1.2), "X1": (0.0, 1.2), "X2": (1.2, 1.2)}),
            Stress(corner, CELL, "C", "Y", "A&B", ("X0",), {"X0": (0.0, 1.2), "X1": (1.2, 1.2), "X2": (1.2, 1.2)})]


def measured_sets(config, cells):
    """Every side state at every corner, every kit point 1 ns fresh and 1.5 ns aged."""
    sets = bench.table_sets(config, cells)
    for table_set in sets:
        value = 1.5 if table_set.corner.shift_mv else 1.0
        table_set.measured = {(slew, load): {name: value for name in characterize.TABLE_NAMES}
                              for slew in table_set.slews for load in table_set.loads}
        table_set.expected = {"from": table_set.corner.name}
    return sets


def measured_twins(config, cells):
    """Each aged side state beside its fresh twin, every kit point 1 ns fresh and 1.5 ns aged."""
    return sweep.pairs(measured_sets(config, cells), config)


class StandIn:
    """A measure that reads 1 ns plus a thousandth of the netlist's shift in mV, and keeps each call."""

    def __init__(self):
        self.calls = []

    def __call__(self, requests, sets, config, header, jobs, stage, stats, timing, descending=False):
        self.calls.append((stage, descending, {key: sets[key] for key in requests}))
        found = {}
        for key, points in requests.items():
            match = re.search(r"\.(\d+)mV\.spice$", str(sets[key].netlist))
            value = 1.0 + (int(match.group(1)) / 1000 if match else 0.0)
            found[key] = {point: {name: value for name in characterize.TABLE_NAMES} for point in points}
        return found


def test_pairs_set_each_aged_state_beside_its_fresh_twin(nand3):
    config, _, cells = nand3
    twins = measured_twins(config, cells)
    print(f"pairs: {[(aged.label, fresh.label) for aged, fresh in twins]}")
    assert [(aged.corner.name, fresh.corner.name) for aged, fresh in twins] == [("aged50_1p20", "fresh_1p20")] * 3
    assert all(sweep.stressed_set(stresses(), aged).related_pin == aged.arc.related_pin for aged, _ in twins)


def test_pairs_without_a_fresh_twin_raise(nand3):
    config, _, cells = nand3
    aged_only = dataclasses.replace(config, corners=[config.corner("aged50_1p20")])
    with pytest.raises(configuration.ConfigError, match="no fresh corner"):
        sweep.pairs(bench.table_sets(aged_only, cells), aged_only)


def test_sweep_rows_take_fresh_and_full_step_from_the_tables(nand3, monkeypatch):
    print("sweep_rows: 16 anchors and six shifts a side state, 0 and 50 mV from the tables, 10 to 40 mV measured")
    config, header, cells = nand3
    twins = measured_twins(config, cells)
    stand_in = StandIn()
    monkeypatch.setattr(characterize, "measure", stand_in)
    rows = sweep.sweep_rows(twins, stresses(), config, header, 1, characterize.Stats())
    assert len(rows) == 3 * 16 * 6
    values = {row["shift_mv"]: row["cell_rise"] for row in rows if row["related_pin"] == "A"}
    assert values == {0.0: 1.0, 10.0: 1.01, 20.0: 1.02, 30.0: 1.03, 40.0: 1.04, 50.0: 1.5}

    # Expect the aged pilot and a netlist shifting the side state's own set by the step
    stage, descending, runs = stand_in.calls[0]
    assert (stage, descending) == (sweep.SWEEP_STAGE, False)
    assert all(run.expected == {"from": "aged50_1p20"} for run in runs.values())
    text = next(run.netlist for run in runs.values() if run.arc.related_pin == "A"
                and run.netlist.name.endswith(".10mV.spice")).read_text()
    assert "VX2 X2_gate A DC 0.01" in text
    assert "VX0" not in text and "VX1" not in text


def test_susceptibility_rows_shift_each_device_alone(nand3, monkeypatch):
    print("susceptibility_rows: X2 of A->Y over five steps at nine anchors, X0 and X1 once at the centre")
    config, header, cells = nand3
    twins = measured_twins(config, cells)
    stand_in = StandIn()
    monkeypatch.setattr(characterize, "measure", stand_in)
    rows = sweep.susceptibility_rows(twins, stresses(), config, header, 1, characterize.Stats())
    arc_a = [row for row in rows if row["related_pin"] == "A"]
    stressed = [row for row in arc_a if row["role"] == "stressed"]
    controls = [row for row in arc_a if row["role"] == "control"]
    assert {row["device"] for row in stressed} == {"X2"} and len(stressed) == 5 * 9
    assert sorted(row["device"] for row in controls) == ["X0", "X1"]
    assert all((row["shift_mv"], row["slew"], row["load"]) == (50.0, 0.3294, 0.0648) for row in controls)
    assert {row["shift_mv"]: row["cell_fall"] for row in stressed} == {10.0: 1.01, 20.0: 1.02, 30.0: 1.03,
                                                                     40.0: 1.04, 50.0: 1.05}
    assert all(row["fresh_rise"] == row["fresh_fall"] == 1.0 for row in rows)

    # Expect the fresh pilot and one netlist a device and step, shared by the side states
    _, _, runs = stand_in.calls[0]
    assert all(run.expected == {"from": "fresh_1p20"} for run in runs.values())
    single = config.build / "sweep" / "aged50_1p20" / "single" / f"{CELL}.X0.50mV.spice"
    assert "VX0 X0_gate C DC 0.05" in single.read_text()


def test_floor_rows_run_three_repeats_of_the_fresh_tables(nand3, monkeypatch):
    print("floor_rows: zero sources and the aged pilot at nine anchors, the deck order at 16 in descending order")
    config, header, cells = nand3
    twins = measured_twins(config, cells)
    stand_in = StandIn()
    monkeypatch.setattr(characterize, "measure", stand_in)
    rows = sweep.floor_rows(twins, stresses(), config, header, 1, characterize.Stats())
    counts = {name: sum(1 for row in rows if row["measurement"] == name)
              for name in (sweep.ZERO_SOURCES, sweep.DECK_ORDER, sweep.EXPECTED_FIGURES)}
    assert counts == {sweep.ZERO_SOURCES: 3 * 9 * 2, sweep.DECK_ORDER: 3 * 16 * 2, sweep.EXPECTED_FIGURES: 3 * 9 * 2}
    assert [(stage, descending) for stage, descending, _ in stand_in.calls] == [
        (sweep.FLOOR_STAGES[sweep.ZERO_SOURCES], False), (sweep.FLOOR_STAGES[sweep.DECK_ORDER], True),
        (sweep.FLOOR_STAGES[sweep.EXPECTED_FIGURES], False)]
    assert all(row["corner"] == "fresh_1p20" and row["tables"] == 1.0 for row in rows)

    # Expect zero sources on the union and the aged pilot in the third repeat
    zero = (config.build / "sweep" / "fresh_1p20" / "zero" / f"{CELL}.spice").read_text()
    assert all(f"V{device} {device}_gate" in zero for device in ("X0", "X1", "X2"))
    assert zero.count(" DC 0\n") == 3
    assert all(run.expected == {"from": "aged50_1p20"} for run in stand_in.calls[2][2].values())


def test_a_stressed_device_not_in_the_netlist_fails(nand3, monkeypatch):
    print("susceptibility_rows: a stressed set naming X9, which the netlist lacks, raises")
    config, header, cells = nand3
    twins = measured_twins(config, cells)
    monkeypatch.setattr(characterize, "measure", StandIn())
    wrong = stresses()
    wrong[0] = Stress("aged50_1p20", CELL, "A", "Y", "B&C", ("X9",), {**GATES, "X9": (0.0, 1.2)})
    with pytest.raises(NetlistError, match="no transistor X9"):
        sweep.susceptibility_rows(twins, wrong, config, header, 1, characterize.Stats())


def test_a_side_state_without_a_stressed_set_fails(nand3, monkeypatch):
    config, header, cells = nand3
    twins = measured_twins(config, cells)
    monkeypatch.setattr(characterize, "measure", StandIn())
    with pytest.raises(characterize.CharacterizationError, match="no stressed set"):
        sweep.sweep_rows(twins, stresses()[1:], config, header, 1, characterize.Stats())


# Profiles

@pytest.fixture
def both_supplies(nand3):
    """The nand3 configuration with all four shipped corners, and its stressed sets at both shifted corners."""
    config, header, cells = nand3
    shipped = configuration.load(ROOT / "hazewatch.toml")
    config = dataclasses.replace(config, corners=list(shipped.corners))
    return config, header, cells, stresses("aged50_1p20") + stresses("aged50_1p08")


@pytest.mark.parametrize("profile, studied", [("ci", ["aged50_1p08"]), ("library", ["aged50_1p20", "aged50_1p08"])])
def test_profile_picks_the_twins_of_its_corners(both_supplies, profile, studied):
    print(f"studied: profile {profile} keeps the three side states at {', '.join(studied)}")
    config, _, cells, _ = both_supplies
    twins = measured_twins(config, cells)
    chosen = sweep.studied(twins, config, profile)
    assert len(twins) == 6
    assert [aged.corner.name for aged, _ in chosen] == [name for name in studied for _ in range(3)]
    assert all(fresh.corner == config.fresh_twin(aged.corner) for aged, fresh in chosen)


@pytest.mark.parametrize("profile, studied", [("ci", {"aged50_1p08"}), ("library", {"aged50_1p20", "aged50_1p08"})])
def test_run_narrows_susceptibility_and_floor_and_keeps_the_whole_sweep(both_supplies, monkeypatch, profile, studied):
    print(f"sweep.run, profile {profile}: the sweep at both shifted corners, susceptibility and the floor at "
          f"{', '.join(sorted(studied))}")
    config, header, cells, entries = both_supplies
    stand_in = StandIn()
    monkeypatch.setattr(characterize, "measure", stand_in)
    rows = sweep.run(measured_sets(config, cells), entries, config, header, 1, characterize.Stats(), profile)
    fresh = {config.fresh_twin(config.corner(name)).name for name in studied}
    assert {row["corner"] for row in rows.sweep} == {"aged50_1p20", "aged50_1p08"}
    assert {row["corner"] for row in rows.susceptibility} == studied
    assert {row["corner"] for row in rows.floor} == fresh

    # Expect the study's and the floor's simulations at the profile's corners alone
    for stage, _, runs in stand_in.calls:
        corners = {run.corner.name for run in runs.values()}
        print(f"  {stage}: {len(runs)} runs at {', '.join(sorted(corners))}")
        if stage == sweep.SWEEP_STAGE:
            assert corners == {"aged50_1p20", "aged50_1p08"}
        else:
            assert corners == (studied if stage == sweep.SUSCEPTIBILITY_STAGE else fresh)
