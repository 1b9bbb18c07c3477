"""Tests of the settling check, point conversion, ramps, draws, step and window, and port order"""

from types import SimpleNamespace

import pytest

from hazewatch.characterize import (CharacterizationError, bench_timing, draws, pilot_timing, point_tables, port_order,
                                    ramp, reference_timing, settled)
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
    """Output levels at the end of both windows, one of them moved off its rail towards the other rail."""
    after_first, after_second = (VDD, 0.0) if first == "rise" else (0.0, VDD)
    values = {"level_first": after_first, "level_second": after_second}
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

    # Refuse an output that ended each window on the wrong rail
    other = "fall" if first == "rise" else "rise"
    assert not settled(levels(first, "level_first", 0.0), other, VDD, SETTLE_PCT)


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_settled_overshoot_past_the_rail(first):
    print(f"{first}-first output overshooting its rail at the end of the first window")
    rail = VDD if first == "rise" else 0.0
    outward = 1 if first == "rise" else -1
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
        "level_first": VDD,
        "level_second": 0.0,
        "charge_first": -5.4e-15,
        "charge_second": 3.24e-15,
        "charge_half_first": -2.16e-15,
        "charge_half_second": 1.296e-15,
        "charge_switch_first": -3.78e-15,
        "charge_switch_second": 2.2e-15,
        "level_switch_first": 0.9,
        "level_switch_second": 0.08,
    }


# Capacitances of raw_point by hand, in pF: the whole swing over 1.08 V, the charge to the input's
# 50 % point over 0.54 V, the charge to the output's 50 % point over the input's step then (0.9 V
# rising, 1.0 V falling), and the mean of the half and the swing
CAPACITANCES = {
    "rise_capacitance_swing": 0.005, "fall_capacitance_swing": 0.003,
    "rise_capacitance_half": 0.004, "fall_capacitance_half": 0.0024,
    "rise_capacitance_switch": 0.0042, "fall_capacitance_switch": 0.0022,
    "rise_capacitance_mean": 0.0045, "fall_capacitance_mean": 0.0027,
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
        **CAPACITANCES,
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
        **CAPACITANCES,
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
                                        ("charge_second", 0.0), ("charge_second", -3.24e-15),
                                        ("charge_switch_first", 3.78e-15), ("charge_half_second", -1.296e-15)])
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
    seed = "4242/fresh_1p20/sg13g2_inv_8/A/Y"
    points = draws(table.slews, table.loads, 12, seed)
    print(f"12 draws on the inv_8 grid, first {points[0]}")
    assert len(points) == 12
    assert draws(table.slews, table.loads, 12, seed) == points
    assert draws(table.slews, table.loads, 12, seed.replace("fresh_1p20", "fresh_1p08")) != points
    assert_off_grid(table, points)


def test_draws_skip_taken_points():
    seed = "4242/fresh_1p20/sg13g2_inv_8/A/Y"
    points = draws(KIT_SLEWS, INV_8_LOADS, 12, seed)
    taken = set(points[:5])
    again = draws(KIT_SLEWS, INV_8_LOADS, 12, seed, taken)
    print(f"draws with the first five taken: {len(set(again) & taken)} of them drawn again")
    assert len(again) == 12 and not set(again) & taken
    assert again[:7] == points[5:]


def test_draws_skip_grid_lines_on_a_dense_grid():
    # Leave only 0.100001 and 0.100003 between the lines of each axis at six decimals
    slews = [0.1, 0.100002, 0.100004]
    loads = [0.01, 0.010002, 0.010004]
    table = Table(slews, loads, [[1.0] * 3 for _ in slews])
    points = draws(slews, loads, 4, "dense")
    print(f"4 draws on a dense grid, {len(set(points))} distinct points")
    assert_off_grid(table, points)
    assert set(points) == {(0.100001, 0.010001), (0.100001, 0.010003), (0.100003, 0.010001), (0.100003, 0.010003)}


def test_draws_on_a_grid_without_room_raise():
    print("draws: a grid with no six-decimal value between its lines raises after a bounded count")
    with pytest.raises(CharacterizationError, match="0 of 5"):
        draws([0.1, 0.100001], [0.01, 0.010001], 5, "full")
    with pytest.raises(CharacterizationError, match="4 of 5"):
        draws([0.1, 0.100002, 0.100004], [0.01, 0.010002, 0.010004], 5, "dense")


# Step and window from the pilot's expected figures

def flat(value: float) -> Table:
    return Table([0.0186, 2.5074], [0.001, 0.3], [[value, value], [value, value]])


def expected_tables(delay_rise, rise, delay_fall, fall) -> dict[str, Table]:
    return {"cell_rise": flat(delay_rise), "rise_transition": flat(rise),
            "cell_fall": flat(delay_fall), "fall_transition": flat(fall)}


def bench_settings(steps=40, largest_ps=50.0, margin=1.5, reference_steps=400, reference_ps=5.0) -> SimpleNamespace:
    return SimpleNamespace(steps_per_transition=steps, largest_step_ps=largest_ps, window_margin=margin, method="trap",
                           reltol=2e-5,
                           resolution={"steps_per_transition": reference_steps, "largest_step_ps": reference_ps,
                                       "method": "gear", "reltol": 1e-5})


def test_bench_timing_by_hand():
    # Ramp 1.0 ns; falling output full 0.1 ns, rising 0.5 ns
    header = kit_header(20, 80, 1.0)
    expected = expected_tables(0.2, 0.3, 0.1, 0.06)
    timing = bench_timing(0.6, 0.01, expected, "negative_unate", header, bench_settings())
    print(f"timing at 0.6 ns: step {timing.max_step * 1000:.3f} ps, windows {timing.window_first:.3f} "
          f"and {timing.window_second:.3f} ns")

    # Take the falling output first, its full transition being the shortest time
    assert timing.max_step == pytest.approx(0.1 / 40)
    assert timing.window_first == pytest.approx(1.5 * (1.0 + 2 * 0.1))
    assert timing.window_second == pytest.approx(1.5 * (1.0 + 2 * 0.5))
    assert (timing.reltol, timing.method) == (2e-5, "trap")

    # Swap the edges for a positive arc
    swapped = bench_timing(0.6, 0.01, expected, "positive_unate", header, bench_settings())
    assert swapped.window_first == pytest.approx(timing.window_second)
    assert swapped.window_second == pytest.approx(timing.window_first)


def test_bench_timing_fast_input_into_a_heavy_load_follows_the_output():
    # A 0.031 ns ramp into outputs of 2.0 and 2.5 ns full transition
    header = kit_header(20, 80, 1.0)
    timing = bench_timing(0.0186, 0.3, expected_tables(0.9, 1.2, 0.8, 1.5), "negative_unate", header,
                          bench_settings())
    ramp_ns = 0.0186 / 0.6
    print(f"fast input, slow output: step {timing.max_step * 1000:.4f} ps, a fortieth of the ramp would be "
          f"{ramp_ns / 40 * 1000:.4f} ps")
    assert timing.max_step == pytest.approx(1.2 / 0.6 / 40)

    # Start the window at the later 50 % crossing when the delay outlasts half the ramp
    assert timing.window_first == pytest.approx(1.5 * (ramp_ns / 2 + 0.8 + 2 * 1.5 / 0.6))


def test_bench_timing_slow_input_into_a_light_load_follows_the_output():
    # A 4.179 ns ramp into outputs of 0.05 and 0.0333 ns full transition
    header = kit_header(20, 80, 1.0)
    timing = bench_timing(2.5074, 0.001, expected_tables(0.5, 0.03, 0.4, 0.02), "negative_unate", header,
                          bench_settings())
    print(f"slow input, light load: step {timing.max_step * 1000:.4f} ps")
    assert timing.max_step == pytest.approx(0.02 / 0.6 / 40)


@pytest.mark.parametrize("largest_ps, expected_ps", [(50.0, 50.0), (62.0, 62.0), (63.0, 62.5)])
def test_bench_timing_step_cap(largest_ps, expected_ps):
    # Full transitions of 2.5 and 2.75 ns give 62.5 ps at a fortieth, whatever the ramp
    header = kit_header(20, 80, 1.0)
    timing = bench_timing(0.0186, 0.3, expected_tables(0.5, 1.5, 0.5, 1.65), "negative_unate", header,
                          bench_settings(largest_ps=largest_ps))
    print(f"cap {largest_ps} ps: step {timing.max_step * 1000:.2f} ps")
    assert timing.max_step * 1000 == pytest.approx(expected_ps)


def test_bench_timing_just_past_the_ceiling():
    # A fortieth of a 2.0008 ns transition is 50.02 ps, just past the 50 ps ceiling
    header = kit_header(20, 80, 1.0)
    timing = bench_timing(0.0186, 0.3, expected_tables(0.5, 1.20048, 0.5, 1.5), "negative_unate", header,
                          bench_settings())
    print(f"just past the ceiling: step {timing.max_step * 1000:.4f} ps")
    assert timing.max_step * 1000 == pytest.approx(50.0)
    under = bench_timing(0.0186, 0.3, expected_tables(0.5, 1.19952, 0.5, 1.5), "negative_unate", header,
                         bench_settings())
    assert under.max_step * 1000 == pytest.approx(1.19952 / 0.6 / 40 * 1000)


@pytest.mark.parametrize("slew, expected_ps", [(0.0186, 0.0186 / 0.6 / 400 * 1000), (0.6, 0.1 / 400 * 1000),
                                               (2.5074, 0.1 / 400 * 1000)])
def test_reference_timing_is_a_fixed_standard(slew, expected_ps):
    # The shorter of the ramp and a 0.1 ns falling transition, at a four-hundredth
    header = kit_header(20, 80, 1.0)
    expected = expected_tables(0.2, 0.3, 0.1, 0.06)
    steps = [reference_timing(slew, 0.01, expected, "negative_unate", header, bench_settings(steps=steps))
             for steps in (20, 40, 80)]
    print(f"reference at {slew} ns: step {steps[0].max_step * 1000:.4f} ps for bench fractions of 20, 40 and 80")
    assert all(timing.max_step * 1000 == pytest.approx(expected_ps) for timing in steps)
    assert all((timing.reltol, timing.method) == (1e-5, "gear") for timing in steps)


@pytest.mark.parametrize("slew, load, expected_ps", [
    (0.0186, 0.001, 0.0186 / 0.6 / 40 * 1000),
    (0.6, 0.001, 5.0),
    (0.0186, 2.4, (0.0186 / 0.6 * 3 + 0.5 + 8.0) / 1000 * 1000),
    (2.5074, 0.001, (2.5074 / 0.6 * 3 + 0.5 + 8.0 * 0.001 / 2.4) / 1000 * 1000),
], ids=["ramp", "ceiling", "heavy-window", "slow-window"])
def test_pilot_timing(slew, load, expected_ps):
    # A cell of 2.4 pF maximum load
    header = kit_header(20, 80, 1.0)
    cell = SimpleNamespace(max_capacitance=2.4)
    timing = pilot_timing(slew, load, cell, header, 1e-5, "trap")
    print(f"pilot at ({slew} ns, {load} pF): step {timing.max_step * 1000:.4f} ps, window {timing.window_first:.4f} ns")
    assert timing.max_step * 1000 == pytest.approx(expected_ps)
    assert timing.window_first == timing.window_second == pytest.approx(3 * slew / 0.6 + 0.5 + 8.0 * load / 2.4)


def test_pilot_timing_switches_to_the_window_just_past_five_ps():
    # A window of 5.001 ns gives 5.001 ps, just past the ramp rule's ceiling
    header = kit_header(20, 80, 1.0)
    cell = SimpleNamespace(max_capacitance=2.4)
    load = (5.001 - 0.5 - 3 * 0.6 / 0.6) / 8.0 * 2.4
    timing = pilot_timing(0.6, load, cell, header, 1e-5, "trap")
    print(f"pilot window 5.001 ns: step {timing.max_step * 1000:.4f} ps")
    assert timing.max_step * 1000 == pytest.approx(5.001)


def test_reference_timing_ceiling():
    # Ramp 4.179 ns and transitions of 2.5 ns give 6.25 ps, held to 5 ps
    header = kit_header(20, 80, 1.0)
    timing = reference_timing(2.5074, 0.3, expected_tables(0.5, 1.5, 0.5, 1.5), "negative_unate", header,
                              bench_settings())
    print(f"reference ceiling: step {timing.max_step * 1000:.3f} ps")
    assert timing.max_step * 1000 == pytest.approx(5.0)


def test_bench_timing_reads_the_pilot_off_its_grid():
    # Pilot tables whose corners all differ, read in the last interval of both axes
    header = kit_header(20, 80, 1.0)
    rising = Table([0.1, 0.5, 2.5], [0.001, 0.05, 0.3], [[0.02, 0.20, 1.0], [0.04, 0.24, 1.1], [0.08, 0.30, 1.3]])
    expected = {"cell_rise": flat(0.01), "rise_transition": rising, "cell_fall": flat(0.01),
                "fall_transition": flat(10.0)}
    timing = bench_timing(2.0, 0.2, expected, "positive_unate", header, bench_settings(largest_ps=1e6))
    slew_fraction, load_fraction = 0.75, 0.6
    transition = ((1 - slew_fraction) * (1 - load_fraction) * 0.24 + slew_fraction * (1 - load_fraction) * 0.30
                  + (1 - slew_fraction) * load_fraction * 1.1 + slew_fraction * load_fraction * 1.3)
    print(f"pilot read at (2.0 ns, 0.2 pF): rising transition {transition:.4f} ns")
    assert timing.max_step == pytest.approx(transition / 0.6 / 40)


def test_bench_timing_clamps_to_the_pilot_grid():
    header = kit_header(20, 80, 1.0)
    expected = expected_tables(0.2, 0.3, 0.1, 0.06)
    expected["fall_transition"] = Table([0.0186, 2.5074], [0.001, 0.3], [[0.06, 0.6], [0.12, 1.2]])
    inside = bench_timing(2.5074, 0.3, expected, "negative_unate", header, bench_settings())
    outside = bench_timing(2.5074, 0.31, expected, "negative_unate", header, bench_settings())
    print(f"past the last pilot load: window {outside.window_first:.4f} ns against {inside.window_first:.4f} ns")
    assert outside.window_first == pytest.approx(inside.window_first)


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
