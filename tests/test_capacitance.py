"""Input pin capacitance tests"""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from hazewatch import capacitance, characterize, grid, spice
from hazewatch import config as configuration
from hazewatch.characterize import CharacterizationError
from hazewatch.kit import read_kit
from hazewatch.logic import derive_arcs

from stand_ins import kit_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "capacitance_ideal.spice"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL = "sg13g2_inv_8"
CORNER = "fresh_1p20"
HAND_PCT = 1.0
SECOND_PCT = 15.0
EDGES = ("rise", "fall")

# Write the waveform of this pin, and read its columns by these indexes
WAVEFORM_CELL = "sg13g2_nor2_2"
WAVEFORM_PIN = "B"
CURRENT, INPUT, OUTPUT = 1, 2, 3

# Raw measures of one point in coulomb and volt, every figure they give worked by hand below
HAND_MEASURES = {
    "charge_first": -30e-15, "charge_second": 24e-15,
    "charge_half_first": -10.08e-15, "charge_half_second": 11.52e-15,
    "charge_switch_first": -19.2e-15, "charge_switch_second": 12.75e-15,
    "level_switch_first": 0.8, "level_switch_second": 0.45,
}

# Keep the series resistor's RC near 4 ns, about twelve times the inverter's delay at the centre load
SERIES_RESISTANCE = 200e3

# Give the gate-drain overlap of the inv_8 devices as width, lov and toxovo from the kit's PSP parameters
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12
OVERLAPS = {"nmos": (5.92e-6, 2.9423e-8, 2.2404e-9), "pmos": (8.96e-6, 2.5254e-8, 1.9704e-9)}


@pytest.fixture(scope="module")
def bench():
    """The shipped configuration, the kit header and the kit's inv_8 record, read once."""
    shipped = configuration.load(ROOT / "hazewatch.toml")
    header, cells = read_kit(shipped.liberty, shipped.lef, [CELL])
    return shipped, header, cells[CELL]


def bench_config(shipped, tmp_path: Path, netlist: Path, retries: int | None = None):
    """The shipped settings at one corner, reading one netlist and building under tmp_path."""
    return dataclasses.replace(
        shipped, root=tmp_path, netlist=str(netlist), build=tmp_path / "build",
        corners=[shipped.corner(CORNER)], retries=shipped.retries if retries is None else retries,
    )


def centre_point(kit_cell) -> tuple[float, float]:
    slew, load = grid.anchors(kit_cell.slews, kit_cell.loads)["centre"]
    assert slew == characterize.MIDDLE_SLEW
    return slew, load


def product_point(config, header, kit_cell, point) -> dict[str, float]:
    """One point of the A to Y arc through the product's deck, run and measuring code."""
    [arc] = derive_arcs(kit_cell)
    table_set = characterize.TableSet(kit_cell, config.corners[0], arc, arc.states[0])
    stats = characterize.Stats()
    characterize.run_pilot([table_set], config, header, 1, stats)
    found = characterize.measure({0: {point}}, [table_set], config, header, 1, "capacitance test", stats,
                                 characterize.bench_timer(config, header))
    return found[0][point]


def series_resistor_capacitance(config, netlist: Path, cell: str, load: float, folder: Path) -> dict[str, float]:
    """Pin A capacitance in pF from the 50 % time of a step through a series resistor, by edge.

    Also gives the output's lag in seconds, from the pin's 50 % crossing to the output's.
    """
    vdd = config.corner(CORNER).vdd
    half = vdd / 2

    # Hold each level for 15 time constants of a 30 fF pin, after a 1 ps edge
    time_constant = SERIES_RESISTANCE * 30e-15
    edge = 1e-12
    start = 0.1e-9
    hold = 15 * time_constant
    fall = start + edge + hold
    stop = fall + edge + hold

    # Time the pin and the output from the step's midpoint, which a slow RC sees as the step itself
    deck = f"""* series resistor step on {cell} pin A
.lib '{config.models.resolve()}/cornerMOSlv.lib' mos_tt
.include '{netlist.resolve()}'
.temp {config.corner(CORNER).temp}
.options method=gear reltol=1e-5

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vstep step 0 PWL(0 0 {start} 0 {start + edge} {vdd} {fall} {vdd} {fall + edge} 0)
Rseries step A {SERIES_RESISTANCE}
Cload Y 0 {load}p
Xdut Y A VDD VSS {cell}

.control
tran {stop / 4000} {stop} 0 {time_constant / 400}
meas tran pin_rise trig v(step) val={half} rise=1 targ v(A) val={half} rise=1
meas tran pin_fall trig v(step) val={half} fall=1 targ v(A) val={half} fall=1
meas tran output_rise trig v(step) val={half} rise=1 targ v(Y) val={half} fall=1
meas tran output_fall trig v(step) val={half} fall=1 targ v(Y) val={half} rise=1
echo "capacitance pin_rise=$&pin_rise pin_fall=$&pin_fall output_rise=$&output_rise output_fall=$&output_fall"
.endc
.end
"""
    # Run ngspice with the kit's OSDI files and one thread
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit_text(config.osdi))
    (folder / "series.sp").write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    environment.pop("SPICE_LIB_DIR", None)
    result = subprocess.run(["ngspice", "-b", "series.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, check=False)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"series resistor run failed:\n{log[-2000:]}"

    # Read the four times, failing on any that did not measure
    lines = [line for line in log.splitlines() if line.startswith("capacitance ")]
    assert len(lines) == 1, f"no result line from the series resistor run:\n{log[-2000:]}"
    times = {}
    for word in lines[0].split()[1:]:
        name, _, value = word.partition("=")
        try:
            times[name] = float(value)
        except ValueError:
            pytest.fail(f"series resistor measure {name} failed:\n{log[-2000:]}")
    return {
        "rise": times["pin_rise"] / (SERIES_RESISTANCE * math.log(2)) * 1e12,
        "fall": times["pin_fall"] / (SERIES_RESISTANCE * math.log(2)) * 1e12,
        "lag_rise": times["output_rise"] - times["pin_rise"],
        "lag_fall": times["output_fall"] - times["pin_fall"],
    }


def percent(value: float, reference: float) -> float:
    return (value - reference) / reference * 100


# Hand calculation through the product's path

@pytest.mark.parametrize("cell, rise, fall", [
    ("capacitance_linear", 0.020, 0.020),
    ("capacitance_edge", 0.024, 0.016),
])
def test_product_reads_known_capacitance(bench, tmp_path, cell, rise, fall):
    print(f"capacitance: product charge over swing on {cell}, expecting {rise * 1e3:g} fF rising "
          f"and {fall * 1e3:g} fF falling")
    shipped, header, kit_cell = bench
    config = bench_config(shipped, tmp_path, IDEAL)
    ideal_cell = dataclasses.replace(kit_cell, name=cell)
    point = centre_point(kit_cell)
    values = product_point(config, header, ideal_cell, point)
    found = values["rise_capacitance_swing"], values["fall_capacitance_swing"]
    print(f"  rise {found[0] * 1e3:.4f} fF ({percent(found[0], rise):+.2f} %), "
          f"fall {found[1] * 1e3:.4f} fF ({percent(found[1], fall):+.2f} %)")

    # Check both edges, which the edge cell tells apart
    assert found[0] == pytest.approx(rise, rel=HAND_PCT / 100)
    assert found[1] == pytest.approx(fall, rel=HAND_PCT / 100)


def test_series_resistor_reads_linear_capacitor(bench, tmp_path):
    print("capacitance: series resistor 50 % time on the 20 fF ideal cell")
    shipped, _, kit_cell = bench
    config = bench_config(shipped, tmp_path, IDEAL)
    _, load = centre_point(kit_cell)
    measured = series_resistor_capacitance(config, IDEAL, "capacitance_linear", load, tmp_path / "series")
    print(f"  rise {measured['rise'] * 1e3:.4f} fF, fall {measured['fall'] * 1e3:.4f} fF")
    assert measured["rise"] == pytest.approx(0.020, rel=HAND_PCT / 100)
    assert measured["fall"] == pytest.approx(0.020, rel=HAND_PCT / 100)


# Second simulation on the kit's inv_8

def test_inv_8_against_series_resistor(bench, tmp_path):
    print(f"capacitance: {CELL} pin A, product charge over swing against a series resistor step")
    shipped, header, kit_cell = bench
    netlist = shipped.kit_root / KIT_NETLIST
    assert netlist.is_file(), f"kit netlist {netlist} is missing"
    config = bench_config(shipped, tmp_path, netlist)
    point = centre_point(kit_cell)
    product = product_point(config, header, kit_cell, point)
    measured = series_resistor_capacitance(config, netlist, CELL, point[1], tmp_path / "series")
    overlap = sum(OXIDE_PERMITTIVITY * width * length / oxide for width, length, oxide in OVERLAPS.values()) * 1e12
    print(f"  at {point[0]} ns and {point[1]} pF: product rise {product['rise_capacitance_swing'] * 1e3:.3f} fF, "
          f"fall {product['fall_capacitance_swing'] * 1e3:.3f} fF")
    print(f"  series resistor rise {measured['rise'] * 1e3:.3f} fF, fall {measured['fall'] * 1e3:.3f} fF, "
          f"overlap by hand {overlap * 1e3:.3f} fF")

    # Require the output to still sit at its rail when the pin crosses 50 %
    assert measured["lag_rise"] > 0 and measured["lag_fall"] > 0, "output moved before the pin reached 50 %"

    # Expect the same gate charge on both edges, which start and end in the same two states
    assert product["rise_capacitance_swing"] == pytest.approx(product["fall_capacitance_swing"], rel=0.01)

    # Compare with the series figure plus the overlap. The 50 % time misses the Miller charge, since the
    # loaded output has not moved yet, while the product's full swing moves the gate-drain overlap charge
    # of both devices a second time. The little Miller charge that arrives before 50 % makes the sum
    # read a few percent high.
    for edge in ("rise", "fall"):
        expected = measured[edge] + overlap
        difference = percent(product[f"{edge}_capacitance_swing"], expected)
        print(f"  {edge}: product {product[f'{edge}_capacitance_swing'] * 1e3:.3f} fF against "
              f"{expected * 1e3:.3f} fF, {difference:+.1f} %")
        assert abs(difference) <= SECOND_PCT, f"{edge} capacitance is {difference:+.1f} % off the second method"


# Hand calculation from the charge integral of a new pin

@dataclasses.dataclass
class Waveform:
    """One run of the product's deck with the input current and both pins written after each transient.

    samples holds (time, input current, input pin, output) by input edge, windows the swing
    window of each edge in seconds, and product the product's figures of that very run.
    """

    samples: dict[str, list[tuple[float, float, float, float]]]
    windows: dict[str, tuple[float, float]]
    product: dict[str, float]
    vdd: float
    input_mid: float
    output_mid: dict[str, float]
    output_edges: dict[str, str]


@pytest.fixture(scope="module")
def waveform(bench, tmp_path_factory) -> Waveform:
    shipped, header, _ = bench
    _, cells = read_kit(shipped.liberty, shipped.lef, [WAVEFORM_CELL])
    kit_cell = cells[WAVEFORM_CELL]
    netlist = shipped.kit_root / KIT_NETLIST
    root = tmp_path_factory.mktemp("waveform")
    config = bench_config(shipped, root, netlist)
    arc = next(arc for arc in derive_arcs(kit_cell) if arc.related_pin == WAVEFORM_PIN)
    table_set = characterize.TableSet(kit_cell, config.corners[0], arc, arc.states[0])
    characterize.run_pilot([table_set], config, header, 1, characterize.Stats())
    point = centre_point(kit_cell)
    timing = characterize.bench_timing(*point, table_set.expected, arc.states[0].sense, header, config)

    # Run the product's deck once more, writing the input current and both pins after each transient
    deck = characterize._deck([point], [timing], 1.0, table_set, config, header)
    vectors = f"i(Vin) v({arc.related_pin}) v({arc.output})"
    text = deck.text.replace("\n* point p0, second edge",
                             f"\nwrdata waveform_rise.txt {vectors}\n* point p0, second edge", 1)
    text = text.replace("echo \"hazewatch p0", f"wrdata waveform_fall.txt {vectors}\necho \"hazewatch p0", 1)
    assert text.count("wrdata") == 2
    folder = root / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice.spiceinit_text(config.osdi))
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, check=False)
    log = result.stdout + result.stderr
    values = spice.parse_log(log, deck.ids, deck.keys)["p0"]
    assert result.returncode == 0 and values is not None, f"waveform run failed:\n{log[-2000:]}"
    vdd = config.corners[0].vdd
    product = characterize.point_tables(values, arc.states[0].sense, vdd, header)

    # Read the samples, each vector written beside its own copy of the time
    samples = {}
    for edge in EDGES:
        rows = []
        for line in (folder / f"waveform_{edge}.txt").read_text().splitlines():
            if not line.strip():
                continue
            words = [float(word) for word in line.split()]
            assert len(words) == 6 and words[0] == words[2] == words[4], f"unexpected wrdata line {line!r}"
            rows.append((words[0], words[1], words[3], words[5]))
        samples[edge] = rows

    # Take each swing window from the deck's own charge measures
    windows = [(float(start.rstrip("n")) * 1e-9, float(end) * 1e-9)
               for start, end in re.findall(r"integ i\(Vin\) from=([\d.e+-]+n?) to=([\d.e+-]+)n", text)]
    assert len(windows) == 2
    first, second = ("rise", "fall") if arc.states[0].sense == "positive_unate" else ("fall", "rise")
    output_edges = {"rise": first, "fall": second}
    thresholds = header.thresholds
    return Waveform(samples, dict(zip(EDGES, windows)), product, vdd,
                    thresholds["input_threshold_pct_rise"] / 100 * vdd,
                    {edge: thresholds[f"output_threshold_pct_{output}"] / 100 * vdd
                     for edge, output in output_edges.items()}, output_edges)


def crossing(samples, column: int, level: float, direction: str, start: float) -> float:
    """First time from start that a column crosses level in the given direction, linear between samples."""
    for before, after in zip(samples, samples[1:]):
        if after[0] < start:
            continue
        low, high = before[column], after[column]
        if (direction == "rise" and low < level <= high) or (direction == "fall" and low > level >= high):
            return before[0] + (after[0] - before[0]) * (level - low) / (high - low)
    pytest.fail(f"column {column} never crosses {level} V going {direction}")


def value_at(samples, column: int, time: float) -> float:
    for before, after in zip(samples, samples[1:]):
        if before[0] <= time <= after[0]:
            return before[column] + (after[column] - before[column]) * (time - before[0]) / (after[0] - before[0])
    pytest.fail(f"no sample around {time} s")


def charge_between(samples, start: float, end: float) -> float:
    """Trapezoid integral of the input current from start to end, the end interval cut at end."""
    points = [(time, current) for time, current, _, _ in samples if start <= time < end]
    points.append((end, value_at(samples, CURRENT, end)))
    return sum((t2 - t1) * (i1 + i2) / 2 for (t1, i1), (t2, i2) in zip(points, points[1:]))


def test_nor2_2_b_against_the_integrated_waveform(waveform):
    print(f"capacitance: {WAVEFORM_CELL} pin {WAVEFORM_PIN}, product charge over swing against the input current "
          "integrated by hand")
    product = waveform.product

    # Integrate each transient's current over its window by the trapezoid rule
    hand = {}
    for edge, (start, end) in waveform.windows.items():
        inside = [(time, current) for time, current, _, _ in waveform.samples[edge] if start <= time <= end]
        charge = sum((t2 - t1) * (i1 + i2) / 2 for (t1, i1), (t2, i2) in zip(inside, inside[1:]))
        hand[edge] = abs(charge) / waveform.vdd * 1e12
        print(f"  {edge}: product {product[f'{edge}_capacitance_swing'] * 1e3:.4f} fF, by hand over "
              f"{len(inside)} samples {hand[edge] * 1e3:.4f} fF")
        assert product[f"{edge}_capacitance_swing"] == pytest.approx(hand[edge], rel=HAND_PCT / 100)

    # Both windows start and end in the same two static states, so rise and fall agree here and a
    # swapped pair would pass. The ideal edge cell above is the test of the edges.
    assert product["rise_capacitance_swing"] == pytest.approx(product["fall_capacitance_swing"], rel=0.01)


@pytest.mark.parametrize("name", ["half", "switch"])
def test_nor2_2_b_cut_windows_against_the_integrated_waveform(waveform, name):
    print(f"capacitance: {WAVEFORM_CELL} pin {WAVEFORM_PIN}, product {name} figures against the input current "
          "integrated by hand")
    hand = {}
    for edge in EDGES:
        samples = waveform.samples[edge]
        start = waveform.windows[edge][0]

        # Cut the window at the input's 50 % crossing or at the output's
        if name == "half":
            end = crossing(samples, INPUT, waveform.input_mid, edge, start)
        else:
            end = crossing(samples, OUTPUT, waveform.output_mid[edge], waveform.output_edges[edge], start)

        # Divide the charge by the input's step by then, whose sign follows the edge as the charge's does
        charge = charge_between(samples, start, end)
        step = value_at(samples, INPUT, end) - value_at(samples, INPUT, start)
        hand[edge] = -charge / step * 1e12
        figure = waveform.product[f"{edge}_capacitance_{name}"]
        print(f"  {edge}: window {start * 1e9:.4f} to {end * 1e9:.4f} ns, charge {charge * 1e15:+.4f} fC over "
              f"{step:+.4f} V, by hand {hand[edge] * 1e3:.4f} fF, product {figure * 1e3:.4f} fF "
              f"({percent(figure, hand[edge]):+.3f} %)")
        assert figure == pytest.approx(hand[edge], rel=HAND_PCT / 100)
    print(f"  rise and fall by hand differ by {percent(hand['rise'], hand['fall']):+.2f} %")


# Definitions worked by hand

def test_definitions_on_hand_made_measures():
    print("capacitance: every definition from hand-made measures at 1.2 V and a 40 % input threshold")
    header = kit_header()
    header.thresholds["input_threshold_pct_rise"] = 40
    header.thresholds["input_threshold_pct_fall"] = 40
    values = dict(HAND_MEASURES)
    figures = capacitance.definitions(values, 1.2, header)

    # Work each figure as the charge over the input's step in that window
    # swing: 30 fC and 24 fC over 1.2 V
    # half: 10.08 fC over 0.48 V, and 11.52 fC over 1.2 - 0.48 = 0.72 V
    # switch: 19.2 fC over 0.8 V, and 12.75 fC over 1.2 - 0.45 = 0.75 V
    # mean: half and swing averaged, (21 + 25) / 2 and (16 + 20) / 2 fF
    expected = {"swing": (0.025, 0.020), "half": (0.021, 0.016), "switch": (0.024, 0.017), "mean": (0.023, 0.018)}
    assert set(figures) == set(capacitance.DEFINITIONS)
    for name, (rise, fall) in expected.items():
        print(f"  {name}: rise {figures[name][0] * 1e3:.4f} fF, fall {figures[name][1] * 1e3:.4f} fF")
        assert figures[name][0] == pytest.approx(rise, rel=1e-9)
        assert figures[name][1] == pytest.approx(fall, rel=1e-9)


@pytest.mark.parametrize("key, value", [("level_switch_first", 0.0), ("level_switch_first", -0.05),
                                        ("level_switch_second", 1.2), ("level_switch_second", float("nan"))],
                         ids=["rise unmoved", "rise backwards", "fall unmoved", "fall garbled"])
def test_definitions_refuse_an_input_that_has_not_moved(key, value):
    print(f"capacitance: {key} of {value} V raises")
    values = {**HAND_MEASURES, key: value}
    with pytest.raises(capacitance.CapacitanceError, match="switch"):
        capacitance.definitions(values, 1.2, kit_header())


@pytest.mark.parametrize("key", ["charge_half_second", "level_switch_first"])
def test_definitions_refuse_a_missing_measure(key):
    print(f"capacitance: measures without {key} raise")
    values = {name: value for name, value in HAND_MEASURES.items() if name != key}
    with pytest.raises(KeyError, match=key):
        capacitance.definitions(values, 1.2, kit_header())


@pytest.mark.parametrize("cell, rise, fall", [
    ("capacitance_linear", 0.020, 0.020),
    ("capacitance_edge", 0.024, 0.016),
])
def test_every_definition_reads_the_ideal_cells(bench, tmp_path, cell, rise, fall):
    # A fixed capacitor draws the same charge per volt in every window, so each definition must read it
    print(f"capacitance: every definition on {cell}, expecting {rise * 1e3:g} fF rising and {fall * 1e3:g} fF falling")
    shipped, header, kit_cell = bench
    config = bench_config(shipped, tmp_path, IDEAL)
    values = product_point(config, header, dataclasses.replace(kit_cell, name=cell), centre_point(kit_cell))
    for name in capacitance.DEFINITIONS:
        found = values[f"rise_capacitance_{name}"], values[f"fall_capacitance_{name}"]
        print(f"  {name}: rise {found[0] * 1e3:.4f} fF ({percent(found[0], rise):+.2f} %), "
              f"fall {found[1] * 1e3:.4f} fF ({percent(found[1], fall):+.2f} %)")
        assert found[0] == pytest.approx(rise, rel=HAND_PCT / 100), name
        assert found[1] == pytest.approx(fall, rel=HAND_PCT / 100), name


# Failures

def test_missing_netlist_raises(bench, tmp_path):
    print("capacitance: a missing netlist raises")
    shipped, header, kit_cell = bench
    config = bench_config(shipped, tmp_path, tmp_path / "capacitance_absent.spice")
    with pytest.raises(CharacterizationError, match="missing"):
        product_point(config, header, kit_cell, centre_point(kit_cell))


def test_netlist_without_cell_raises(bench, tmp_path):
    print("capacitance: a netlist without the cell raises")
    shipped, header, kit_cell = bench
    config = bench_config(shipped, tmp_path, IDEAL)
    with pytest.raises(CharacterizationError, match="no subcircuit"):
        product_point(config, header, dataclasses.replace(kit_cell, name="capacitance_absent"),
                      centre_point(kit_cell))


@pytest.mark.parametrize("measure", ["charge_first", "charge_second", "charge_half_first", "charge_half_second",
                                     "charge_switch_first", "charge_switch_second"])
def test_failed_charge_measure_raises(bench, tmp_path, monkeypatch, measure):
    print(f"capacitance: a deck whose {measure} measure fails raises")
    shipped, header, kit_cell = bench
    config = bench_config(shipped, tmp_path, IDEAL, retries=1)
    build_deck = characterize._deck

    # Point the charge integral at a source the deck lacks
    def broken_deck(*arguments, **keywords):
        deck = build_deck(*arguments, **keywords)
        text, count = re.subn(rf"(meas tran {measure} integ) i\(Vin\)", r"\1 i(Vabsent)", deck.text)
        assert count == len(deck.ids)
        return dataclasses.replace(deck, text=text)

    monkeypatch.setattr(characterize, "_deck", broken_deck)
    with pytest.raises(CharacterizationError, match="points failed after retries"):
        product_point(config, header, dataclasses.replace(kit_cell, name="capacitance_linear"),
                      centre_point(kit_cell))


def test_pin_without_charge_raises(bench, tmp_path):
    print("capacitance: a pin that draws no charge raises")
    shipped, header, kit_cell = bench
    config = bench_config(shipped, tmp_path, IDEAL)
    with pytest.raises(CharacterizationError):
        product_point(config, header, dataclasses.replace(kit_cell, name="capacitance_open"),
                      centre_point(kit_cell))
