"""Settling of inner nodes in two-stage cells"""

import dataclasses
from pathlib import Path

import pytest

from hazewatch import characterize, spice
from hazewatch import config as configuration
from hazewatch.characterize import CharacterizationError, Timing, inner_nodes, settled, subcircuit
from hazewatch.kit import read_kit
from hazewatch.logic import derive_arcs

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "settle_slow_buffer.spice"
CORNER = "fresh_1p20"
VDD = 1.2
SETTLE_PCT = 1.0
POINT = (0.0186, 0.005)

# The first stage's RC is 0.5 ns, so 2 ns leave e^-4 (1.8 %) of its swing and 4 ns leave e^-8
SHORT_WINDOW = 2.0


def outputs(first: str) -> dict[str, float]:
    """Outputs settled at the end of both windows: the first edge's new rail, then the second's."""
    after_first, after_second = (VDD, 0.0) if first == "rise" else (0.0, VDD)
    return {"level_first": after_first, "level_second": after_second}


# Settling check on inner levels

@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("key", ["inner_first_0", "inner_second_1"])
@pytest.mark.parametrize("offset, expected", [(0.0119, True), (0.0121, False)])
def test_inner_node_just_inside_and_just_past(rail, key, offset, expected):
    print(f"inner node {key} {offset * 1000:.1f} mV from the {rail} V rail")
    values = {**outputs("rise"), "inner_first_0": 0.0, "inner_second_0": VDD, "inner_first_1": VDD,
              "inner_second_1": 0.0}
    values[key] = rail + offset if rail == 0.0 else rail - offset
    assert settled(values, "rise", VDD, SETTLE_PCT) is expected


def test_inner_node_half_way_is_not_settled():
    print("an inner node at half the supply is not settled, with the output on its rail")
    values = {**outputs("fall"), "inner_first_0": VDD, "inner_second_0": VDD / 2}
    assert not settled(values, "fall", VDD, SETTLE_PCT)


# Inner nodes of a netlist

def test_inner_nodes_of_the_slow_buffer():
    print("the slow buffer's first stage drives the kit inverter's gates")
    assert inner_nodes(CASE.read_text(), "settle_slow_buffer") == ["inner"]


def test_inner_nodes_follow_continued_lines():
    print("continued header and device lines are joined")
    ports, body = subcircuit(CASE.read_text(), "settle_continued")
    assert ports == ["X", "A", "VDD", "VSS"]
    assert body[0] == ["XN", "X", "inner", "VSS", "VSS", "sg13_lv_nmos", "w=0.74u", "l=0.13u"]
    assert inner_nodes(CASE.read_text(), "settle_continued") == ["inner"]


def test_inner_nodes_leave_out_series_stacks():
    print("the node between two series devices drives no gate")
    text = """.subckt stack Y A B VDD VSS
X0 Y A middle VSS sg13_lv_nmos w=1u l=0.13u
X1 middle B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""
    assert inner_nodes(text, "stack") == []


def test_inner_nodes_pass_over_diodes_and_other_subcircuits():
    print("an antenna diode and a nested subcircuit drive no gate")
    text = """.subckt guarded Y A VDD VSS
XD1 VSS inner dantenna l=0.78u w=0.78u m=1
XI1 inner A VDD VSS sg13g2_inv_1
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""
    assert inner_nodes(text, "guarded") == []


def test_subcircuit_without_end_raises():
    print("a subcircuit without .ends raises")
    with pytest.raises(CharacterizationError, match="no .ends"):
        subcircuit(".subckt open Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos\n", "open")


# Rerun of a point whose first stage has not settled

@pytest.fixture(scope="module")
def buffer():
    shipped = configuration.load(ROOT / "hazewatch.toml")
    header, cells = read_kit(shipped.liberty, shipped.lef, ["sg13g2_buf_1"])
    kit_cell = dataclasses.replace(cells["sg13g2_buf_1"], name="settle_slow_buffer")
    return shipped, header, kit_cell


def buffer_set(shipped, header, kit_cell, tmp_path, retries):
    config = dataclasses.replace(shipped, root=tmp_path, netlist=str(CASE), build=tmp_path / "build",
                                 corners=[shipped.corner(CORNER)], retries=retries)
    [arc] = derive_arcs(kit_cell)
    table_set = characterize.TableSet(kit_cell, config.corners[0], arc, arc.states[0])
    return config, table_set


def short_timing(table_set, point) -> Timing:
    return Timing(0.002, SHORT_WINDOW, SHORT_WINDOW, 1e-4, "gear")


def test_short_window_leaves_the_inner_node_moving(buffer, tmp_path):
    print(f"slow buffer: after {SHORT_WINDOW} ns the output is on its rail and the first stage is not")
    shipped, header, kit_cell = buffer
    config, table_set = buffer_set(shipped, header, kit_cell, tmp_path, 0)
    deck = characterize._deck([POINT], [short_timing(table_set, POINT)], 1.0, table_set, config, header)
    results, _, _ = spice.run_deck(deck)
    values = results["p0"]
    print(f"  output at the end of the first window {values['level_first']:.5f} V, "
          f"first stage {values['inner_first_0']:.5f} V")
    assert abs(values["level_first"] - VDD) <= SETTLE_PCT / 100 * VDD
    assert values["inner_first_0"] > SETTLE_PCT / 100 * VDD
    assert not settled(values, "rise", VDD, SETTLE_PCT)


def test_unsettled_inner_node_fails_without_retries(buffer, tmp_path):
    print("slow buffer: with no retry the point fails and gets no value")
    shipped, header, kit_cell = buffer
    config, table_set = buffer_set(shipped, header, kit_cell, tmp_path, 0)
    with pytest.raises(CharacterizationError, match="points failed after retries"):
        characterize.measure({0: {POINT}}, [table_set], config, header, 1, "settling test", characterize.Stats(),
                             short_timing)


def test_unsettled_inner_node_is_rerun_with_a_longer_window(buffer, tmp_path):
    print("slow buffer: one retry doubles the window and measures the point")
    shipped, header, kit_cell = buffer
    config, table_set = buffer_set(shipped, header, kit_cell, tmp_path, 1)
    stats = characterize.Stats()
    found = characterize.measure({0: {POINT}}, [table_set], config, header, 1, "settling test", stats,
                                 short_timing)
    stage, points, transients, _, _, _ = stats.stages[0]
    print(f"  {points} point, {transients} transients, rise delay {found[0][POINT]['cell_rise'] * 1000:.1f} ps")
    assert (points, transients) == (1, 2)
    assert found[0][POINT]["cell_rise"] > 0
