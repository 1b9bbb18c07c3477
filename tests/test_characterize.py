"""Tests of the settling check, point conversion, ramps, draws and port order"""

from types import SimpleNamespace

import pytest

from hazewatch.characterize import CharacterizationError, _draws, point_tables, port_order, ramp, settled
from hazewatch.library import Table

KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
INV_8_LOADS = [0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4]

# One per cent of 1.08 V is 10.8 mV
VDD = 1.08
SETTLE_PCT = 1.0
INSIDE = 0.0105
PAST = 0.0111


def kit_header(lower: float, upper: float, derate: float) -> SimpleNamespace:
    """Stand-in for the kit header with the thresholds and derate only."""
    thresholds = {}
    for edge in ("rise", "fall"):
        thresholds[f"input_threshold_pct_{edge}"] = 50
        thresholds[f"output_threshold_pct_{edge}"] = 50
        thresholds[f"slew_lower_threshold_pct_{edge}"] = lower
        thresholds[f"slew_upper_threshold_pct_{edge}"] = upper
    return SimpleNamespace(thresholds=thresholds, slew_derate_from_library=derate)


def levels(first: str, level: str, offset: float) -> dict[str, float]:
    """Output levels before both edges, one of them moved off its rail towards the other rail."""
    before, after = (0.0, VDD) if first == "rise" else (VDD, 0.0)
    values = {"level_first": before, "level_second": after}
    rail = values[level]
    values[level] = rail + offset if rail == 0.0 else rail - offset
    return values


@pytest.mark.parametrize("first", ["rise", "fall"])
@pytest.mark.parametrize("level", ["level_first", "level_second"])
@pytest.mark.parametrize("offset, expected", [(INSIDE, True), (PAST, False)])
def test_settled_just_inside_and_just_past(first, level, offset, expected):
    values = levels(first, level, offset)
    print(f"{first}-first output, {level} {offset * 1000:.1f} mV off its rail")
    assert settled(values, first, VDD, SETTLE_PCT) is expected


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_settled_on_both_rails(first):
    print(f"{first}-first output resting on both rails")
    assert settled(levels(first, "level_first", 0.0), first, VDD, SETTLE_PCT)

    # Refuse an output that sat on the wrong rail before each edge
    other = "fall" if first == "rise" else "rise"
    assert not settled(levels(first, "level_first", 0.0), other, VDD, SETTLE_PCT)


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_settled_overshoot_past_the_rail(first):
    print(f"{first}-first output overshooting its rail before the first edge")
    rail = 0.0 if first == "rise" else VDD
    outward = -1 if first == "rise" else 1
    values = levels(first, "level_first", 0.0)
    values["level_first"] = rail + outward * INSIDE
    assert settled(values, first, VDD, SETTLE_PCT)
    values["level_first"] = rail + outward * PAST
    assert not settled(values, first, VDD, SETTLE_PCT)


def raw_point() -> dict[str, float]:
    """Raw measures in seconds, volts and coulombs, every one distinct."""
    return {
        "delay_first": 41e-12,
        "slew_first": 120e-12,
        "delay_second": 53e-12,
        "slew_second": 180e-12,
        "level_first": 0.0,
        "level_second": VDD,
        "charge_first": -5.4e-15,
        "charge_second": 3.24e-15,
    }


def test_point_tables_negative_unate():
    # Map input rising to the output fall, slews over 0.6 and charges over 1.08 V
    result = point_tables(raw_point(), "negative_unate", VDD, kit_header(20, 80, 0.6))
    print(f"negative_unate point {result}")
    assert result == pytest.approx({
        "cell_fall": 0.041,
        "fall_transition": 0.2,
        "cell_rise": 0.053,
        "rise_transition": 0.3,
        "rise_capacitance": 0.005,
        "fall_capacitance": 0.003,
    })


def test_point_tables_positive_unate():
    # Map input rising to the output rise and keep each capacitance on its input edge
    result = point_tables(raw_point(), "positive_unate", VDD, kit_header(20, 80, 0.6))
    print(f"positive_unate point {result}")
    assert result == pytest.approx({
        "cell_rise": 0.041,
        "rise_transition": 0.2,
        "cell_fall": 0.053,
        "fall_transition": 0.3,
        "rise_capacitance": 0.005,
        "fall_capacitance": 0.003,
    })


@pytest.mark.parametrize("key", ["delay_first", "slew_first", "delay_second", "slew_second"])
@pytest.mark.parametrize("value", [0.0, -2e-12, float("nan")])
def test_point_tables_refuses_non_positive_delay(key, value):
    print(f"{key} of {value} s must raise")
    values = raw_point()
    values[key] = value
    with pytest.raises(CharacterizationError, match="not positive"):
        point_tables(values, "negative_unate", VDD, kit_header(20, 80, 0.6))


@pytest.mark.parametrize("key, value", [("charge_first", 0.0), ("charge_first", 5.4e-15),
                                        ("charge_second", 0.0), ("charge_second", -3.24e-15)])
def test_point_tables_refuses_zero_or_reversed_charge(key, value):
    print(f"{key} of {value} C must raise")
    values = raw_point()
    values[key] = value
    with pytest.raises(CharacterizationError, match="capacitance"):
        point_tables(values, "negative_unate", VDD, kit_header(20, 80, 0.6))


@pytest.mark.parametrize(
    "lower, upper, derate, slew, expected",
    [
        # Stretch 0.3294 ns across 60 % of the swing to 0.549 ns
        (20, 80, 1.0, 0.3294, 0.549),
        # Derate 0.4 ns to 0.24 ns and stretch it across 80 % of the swing
        (10, 90, 0.6, 0.4, 0.3),
        (30, 70, 0.5, 1.2, 1.5),
    ],
)
def test_ramp(lower, upper, derate, slew, expected):
    full = ramp(slew, kit_header(lower, upper, derate))
    print(f"ramp of {slew} ns at {lower}..{upper} % and derate {derate}: {full} ns")
    assert full == pytest.approx(expected)


def assert_off_grid(table: Table, points) -> None:
    for slew, load in points:
        assert table.slews[0] < slew < table.slews[-1]
        assert table.loads[0] < load < table.loads[-1]
        assert all(abs(slew - node) > 1e-9 for node in table.slews)
        assert all(abs(load - node) > 1e-9 for node in table.loads)



def test_ramp_takes_the_thresholds_of_its_edge():
    header = kit_header(20, 80, 1.0)
    header.thresholds["slew_lower_threshold_pct_fall"] = 10
    header.thresholds["slew_upper_threshold_pct_fall"] = 90
    print("ramp: a falling edge with 10..90 % thresholds against a rising one with 20..80 %")
    assert ramp(0.4, header, "rise") == pytest.approx(0.4 / 0.6)
    assert ramp(0.4, header, "fall") == pytest.approx(0.5)

def test_draws_reproducible_and_off_grid():
    table = Table(KIT_SLEWS, INV_8_LOADS, [[1.0] * len(INV_8_LOADS) for _ in KIT_SLEWS])
    seed = "4242/fresh_1p20/sg13g2_inv_8/A/Y/cell_rise"
    points = _draws(table, 12, seed)
    print(f"12 draws on the inv_8 grid, first {points[0]}")
    assert len(points) == 12
    assert _draws(table, 12, seed) == points
    assert _draws(table, 12, seed.replace("cell_rise", "cell_fall")) != points
    assert_off_grid(table, points)


def test_draws_skip_grid_lines_on_a_dense_grid():
    # Leave only 0.100001 and 0.100003 between the lines of each axis at six decimals
    slews = [0.1, 0.100002, 0.100004]
    loads = [0.01, 0.010002, 0.010004]
    table = Table(slews, loads, [[1.0] * 3 for _ in slews])
    points = _draws(table, 40, "dense")
    print(f"40 draws on a dense grid, {len(set(points))} distinct points")
    assert len(points) == 40
    assert_off_grid(table, points)
    assert set(points) == {(0.100001, 0.010001), (0.100001, 0.010003), (0.100003, 0.010001), (0.100003, 0.010003)}


def test_draws_on_a_grid_without_room_raise():
    print("_draws: a grid with no six-decimal value between its lines raises after a bounded count")
    table = Table([0.1, 0.100001], [0.01, 0.010001], [[1.0, 1.1], [1.2, 1.3]])
    with pytest.raises(CharacterizationError, match="0 of 5"):
        _draws(table, 5, "full")


NETLIST = """* two cells, extracted by Magic
.subckt sg13g2_inv_8 Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
* sg13g2_nand3_10 Y A B C VDD VSS
.SUBCKT sg13g2_nand3_1 VDD Y C B A VSS
X0 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
"""


def testport_order_finds_the_subcircuit():
    ports = port_order(NETLIST, "sg13g2_nand3_1")
    print(f"sg13g2_nand3_1 ports {ports}")
    assert ports == ["VDD", "Y", "C", "B", "A", "VSS"]
    assert port_order(NETLIST, "sg13g2_inv_8") == ["Y", "A", "VDD", "VSS"]


@pytest.mark.parametrize("cell", ["sg13g2_nand3_10", "sg13g2_nand3", "sg13g2_buf_1"])
def testport_order_without_the_subcircuit_raises(cell):
    print(f"no subcircuit {cell} in the netlist")
    with pytest.raises(CharacterizationError, match=cell):
        port_order(NETLIST, cell)
