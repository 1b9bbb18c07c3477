"""The default timing group of a multi-state arc"""

from types import SimpleNamespace

import pytest

from hazewatch.characterize import CharacterizationError, TableSet, default_group, pin_capacitances
from hazewatch.library import TABLE_NAMES
from hazewatch.logic import Arc, SideState

SLEWS = [0.0186, 0.3294, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.0648, 0.3]
CORNER = SimpleNamespace(name="fresh_1p20")
CELL = SimpleNamespace(name="sg13g2_xor2_1")
B_LOW = SideState((("B", 0),), "positive_unate", "!B", "B == 1'b0")
B_HIGH = SideState((("B", 1),), "negative_unate", "B", "B == 1'b1")
ARC = Arc("sg13g2_xor2_1", "A", "X", "non_unate", [B_LOW, B_HIGH])

# Give the low state the steeper slew slope, so that the two cross inside the grid. The rise and
# fall tables cross along different lines, so one point may take its rise from one state and its
# fall from the other.
SLOPES = {
    B_LOW.when: {"cell_rise": (0.050, 0.20, 1.0), "cell_fall": (0.070, 0.05, 0.9),
                 "rise_transition": (0.030, 0.30, 2.0), "fall_transition": (0.020, 0.12, 1.1)},
    B_HIGH.when: {"cell_rise": (0.120, 0.05, 0.7), "cell_fall": (0.040, 0.11, 1.2),
                  "rise_transition": (0.090, 0.10, 1.6), "fall_transition": (0.050, 0.06, 1.7)},
}


def state_set(state: SideState) -> TableSet:
    table_set = TableSet(CELL, CORNER, ARC, state, list(SLEWS), list(LOADS))
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            table_set.measured[(slew, load)] = {
                name: offset + slew_gain * slew + load_gain * load + 0.0001 * (i + 5 * j)
                for name, (offset, slew_gain, load_gain) in SLOPES[state.when].items()}
    return table_set


@pytest.mark.parametrize("order", [(B_LOW, B_HIGH), (B_HIGH, B_LOW)], ids=["low-first", "high-first"])
def test_default_group_takes_the_slowest_state_at_every_point(order):
    print(f"default group of {ARC.related_pin}->{ARC.output} from {[state.when for state in order]}")
    sets = [state_set(state) for state in order]
    group = default_group(sets)
    assert (group.when, group.sdf_cond, group.timing_sense) == (None, None, "non_unate")

    # Check every point of every table and count which state won it
    for name in TABLE_NAMES:
        winners = set()
        table = group.tables[name]
        assert (table.slews, table.loads) == (SLEWS, LOADS)
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                values = {table_set.state.when: table_set.measured[(slew, load)][name] for table_set in sets}
                assert table.values[i][j] == max(values.values())
                winners.add(max(values, key=values.get))
        print(f"  {name}: slowest state somewhere in each of {sorted(winners)}")
        assert winners == {B_LOW.when, B_HIGH.when}


def test_default_group_mixes_states_by_edge():
    print("one point takes its rise delay from one state and its fall delay from the other")
    sets = [state_set(B_LOW), state_set(B_HIGH)]
    group = default_group(sets)
    low, high = (table_set.measured[(SLEWS[-1], LOADS[0])] for table_set in sets)
    assert group.tables["cell_rise"].values[-1][0] == low["cell_rise"] > high["cell_rise"]
    assert group.tables["cell_fall"].values[-1][0] == high["cell_fall"] > low["cell_fall"]


def test_default_group_refuses_different_grids():
    print("side states on different grids raise")
    sets = [state_set(B_LOW), state_set(B_HIGH)]
    sets[1].loads = LOADS[:-1]
    with pytest.raises(CharacterizationError, match="different grids"):
        default_group(sets)


def test_default_group_refuses_a_missing_point():
    print("a side state without a grid point raises")
    sets = [state_set(B_LOW), state_set(B_HIGH)]
    del sets[0].measured[(SLEWS[1], LOADS[2])]
    with pytest.raises(KeyError):
        default_group(sets)


# Pin capacitance over side states

CENTRE = (0.3294, 0.0648)


@pytest.mark.parametrize("order", [(B_LOW, B_HIGH), (B_HIGH, B_LOW)], ids=["low-first", "high-first"])
def test_pin_capacitance_takes_the_largest_state_by_edge(order):
    print(f"pin A capacitance over {[state.when for state in order]}: rise from !B, fall from B")
    sets = [state_set(state) for state in order]
    figures = {B_LOW.when: (0.0051, 0.0044), B_HIGH.when: (0.0046, 0.0049)}
    for table_set in sets:
        rise, fall = figures[table_set.state.when]
        table_set.measured[CENTRE] = {"rise_capacitance_switch": rise, "fall_capacitance_switch": fall,
                                      "rise_capacitance_swing": 2 * fall, "fall_capacitance_swing": 2 * rise}
    assert pin_capacitances(sets, CENTRE, "switch") == (0.0051, 0.0049)

    # Take the named definition's figures, not another's
    assert pin_capacitances(sets, CENTRE, "swing") == (0.0098, 0.0102)


def test_pin_capacitance_without_states_raises():
    print("a pin with no side state raises")
    with pytest.raises(CharacterizationError, match="no capacitance"):
        pin_capacitances([], CENTRE, "switch")


def test_pin_capacitance_without_the_point_raises():
    print("a side state that never measured the point raises")
    with pytest.raises(KeyError):
        pin_capacitances([state_set(B_LOW)], (0.5, 0.05), "switch")
