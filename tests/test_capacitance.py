"""Input pin capacitance tests"""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from hazewatch import characterize, grid, spice
from hazewatch import config as configuration
from hazewatch.characterize import CharacterizationError
from hazewatch.kit import read_kit
from hazewatch.logic import derive_arcs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "capacitance_ideal.spice"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL = "sg13g2_inv_8"
CORNER = "fresh_1p20"
HAND_PCT = 1.0
SECOND_PCT = 15.0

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
    print(f"  rise {values['rise_capacitance'] * 1e3:.4f} fF ({percent(values['rise_capacitance'], rise):+.2f} %), "
          f"fall {values['fall_capacitance'] * 1e3:.4f} fF ({percent(values['fall_capacitance'], fall):+.2f} %)")

    # Check both edges, which the edge cell tells apart
    assert values["rise_capacitance"] == pytest.approx(rise, rel=HAND_PCT / 100)
    assert values["fall_capacitance"] == pytest.approx(fall, rel=HAND_PCT / 100)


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
    print(f"  at {point[0]} ns and {point[1]} pF: product rise {product['rise_capacitance'] * 1e3:.3f} fF, "
          f"fall {product['fall_capacitance'] * 1e3:.3f} fF")
    print(f"  series resistor rise {measured['rise'] * 1e3:.3f} fF, fall {measured['fall'] * 1e3:.3f} fF, "
          f"overlap by hand {overlap * 1e3:.3f} fF")

    # Require the output to still sit at its rail when the pin crosses 50 %
    assert measured["lag_rise"] > 0 and measured["lag_fall"] > 0, "output moved before the pin reached 50 %"

    # Expect the same gate charge on both edges, which start and end in the same two states
    assert product["rise_capacitance"] == pytest.approx(product["fall_capacitance"], rel=0.01)

    # Compare with the series figure plus the overlap. The 50 % time misses the Miller charge, since the
    # loaded output has not moved yet, while the product's full swing moves the gate-drain overlap charge
    # of both devices a second time. The little Miller charge that arrives before 50 % makes the sum
    # read a few percent high.
    for edge in ("rise", "fall"):
        expected = measured[edge] + overlap
        difference = percent(product[f"{edge}_capacitance"], expected)
        print(f"  {edge}: product {product[f'{edge}_capacitance'] * 1e3:.3f} fF against "
              f"{expected * 1e3:.3f} fF, {difference:+.1f} %")
        assert abs(difference) <= SECOND_PCT, f"{edge} capacitance is {difference:+.1f} % off the second method"


# Hand calculation from the charge integral of a new pin

def test_nor2_2_b_against_the_integrated_waveform(bench, tmp_path):
    cell_name, pin = "sg13g2_nor2_2", "B"
    print(f"capacitance: {cell_name} pin {pin}, product figures against the input current integrated by hand")
    shipped, header, _ = bench
    _, cells = read_kit(shipped.liberty, shipped.lef, [cell_name])
    kit_cell = cells[cell_name]
    netlist = shipped.kit_root / KIT_NETLIST
    config = bench_config(shipped, tmp_path, netlist)
    arc = next(arc for arc in derive_arcs(kit_cell) if arc.related_pin == pin)
    table_set = characterize.TableSet(kit_cell, config.corners[0], arc, arc.states[0])
    characterize.run_pilot([table_set], config, header, 1, characterize.Stats())
    point = centre_point(kit_cell)
    timing = characterize.bench_timing(*point, table_set.expected, arc.states[0].sense, header, config)

    # Run the product's deck once more, writing the input source's current after each transient
    deck = characterize._deck([point], [timing], 1.0, table_set, config, header)
    text = deck.text.replace("\n* point p0, second edge", "\nwrdata current_rise.txt i(Vin)\n* point p0, second edge", 1)
    text = text.replace("echo \"hazewatch p0", "wrdata current_fall.txt i(Vin)\necho \"hazewatch p0", 1)
    assert text.count("wrdata") == 2
    folder = tmp_path / "waveform"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice.spiceinit_text(config.osdi))
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, check=False)
    log = result.stdout + result.stderr
    values = spice.parse_log(log, deck.ids, deck.keys)["p0"]
    assert result.returncode == 0 and values is not None, f"waveform run failed:\n{log[-2000:]}"
    product = characterize.point_tables(values, arc.states[0].sense, config.corners[0].vdd, header)

    # Integrate each transient's current over its window by the trapezoid rule
    vdd = config.corners[0].vdd
    windows = [(float(start) * 1e-9, float(end) * 1e-9)
               for start, end in re.findall(r"integ i\(Vin\) from=([\d.e+-]+)n to=([\d.e+-]+)n", text)]
    assert len(windows) == 2
    hand = {}
    for edge, (start, end) in zip(("rise", "fall"), windows):
        samples = [tuple(float(word) for word in line.split()[:2])
                   for line in (folder / f"current_{edge}.txt").read_text().splitlines() if line.strip()]
        inside = [(time, current) for time, current in samples if start <= time <= end]
        charge = sum((t2 - t1) * (i1 + i2) / 2 for (t1, i1), (t2, i2) in zip(inside, inside[1:]))
        hand[edge] = abs(charge) / vdd * 1e12
        print(f"  {edge}: product {product[f'{edge}_capacitance'] * 1e3:.4f} fF, by hand over "
              f"{len(inside)} samples {hand[edge] * 1e3:.4f} fF")
        assert product[f"{edge}_capacitance"] == pytest.approx(hand[edge], rel=HAND_PCT / 100)

    # Both windows start and end in the same two static states, so rise and fall agree here and a
    # swapped pair would pass. The ideal edge cell above is the test of the edges.
    assert product["rise_capacitance"] == pytest.approx(product["fall_capacitance"], rel=0.01)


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


@pytest.mark.parametrize("measure", ["charge_first", "charge_second"])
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
