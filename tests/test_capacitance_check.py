"""Capacitance check tests"""

import dataclasses
from pathlib import Path

import pytest

from hazewatch import capacitance_check
from hazewatch import config as configuration
from hazewatch.capacitance_check import CheckError
from hazewatch.kit import read_kit

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = configuration.load(ROOT / "hazewatch.toml")
LIMIT_PCT = SHIPPED.capacitance["check_pct"]
CORNER = "fresh_1p20"
CELL = "sg13g2_nor2_2"

# Simulated figures in pF, nor2_2 A's two edges 10 % apart
SIMULATED = {
    (CORNER, CELL, "A"): {"rise": 0.0050, "fall": 0.0055},
    (CORNER, CELL, "B"): {"rise": 0.0060, "fall": 0.0060},
    (CORNER, "sg13g2_inv_8", "A"): {"rise": 0.0238, "fall": 0.0237},
}

LIBRARY = """library (check_test) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_nor2_2) {
    area : 12.7;
    pin (A) {
      direction : input;
      capacitance : 0.00525;
      rise_capacitance : 0.005;
      fall_capacitance : 0.0055;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
      rise_capacitance : 0.006;
      fall_capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
    }
  }
}
"""


def copied(figures: dict) -> dict:
    return {key: dict(entry) for key, entry in figures.items()}


def compared(found: dict, simulated: dict = SIMULATED) -> tuple[list[dict], list[str]]:
    rows, failures = capacitance_check.compare(found, simulated, LIMIT_PCT)
    for row in rows:
        print(f"  {row['cell']} {row['pin']} {row['edge']}: written {row['written'] * 1e3:.4f} fF, simulated "
              f"{row['simulated'] * 1e3:.4f} fF, {row['error_pct']:+.3f} %")
    for failure in failures:
        print(f"  FAIL {failure}")
    return rows, failures


# Comparison

def test_compare_passes_equal_figures():
    print(f"capacitance check: written figures equal to the simulated ones pass within {LIMIT_PCT} %")
    rows, failures = compared(copied(SIMULATED))
    assert failures == []
    assert len(rows) == 2 * len(SIMULATED)


def test_compare_fails_a_doubled_pin():
    print("capacitance check: nor2_2 B written at twice its simulated figures")
    found = copied(SIMULATED)
    found[(CORNER, CELL, "B")] = {"rise": 0.012, "fall": 0.012}
    _, failures = compared(found)
    assert len(failures) == 2
    assert all(f"{CELL} B" in failure for failure in failures)


def test_compare_fails_swapped_edges():
    # Swapping A's 5.0 fF and 5.5 fF puts rise 10 % high and fall 9.1 % low
    print("capacitance check: nor2_2 A written with rise and fall swapped")
    found = copied(SIMULATED)
    found[(CORNER, CELL, "A")] = {"rise": 0.0055, "fall": 0.0050}
    _, failures = compared(found)
    assert len(failures) == 2
    assert any("rise_capacitance" in failure and "+10.00 %" in failure for failure in failures)
    assert any("fall_capacitance" in failure and "-9.09 %" in failure for failure in failures)


@pytest.mark.parametrize("factor, passes", [
    (1 + (LIMIT_PCT + 0.01) / 100, False),
    (1 + (LIMIT_PCT - 0.01) / 100, True),
    (1 - (LIMIT_PCT + 0.01) / 100, False),
    (1 - (LIMIT_PCT - 0.01) / 100, True),
], ids=["just past above", "just inside above", "just past below", "just inside below"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_compare_at_the_bound(factor, passes, edge):
    print(f"capacitance check: nor2_2 B {edge} written at {factor:.4f} of its simulated figure, bound {LIMIT_PCT} %")
    found = copied(SIMULATED)
    found[(CORNER, CELL, "B")][edge] *= factor
    _, failures = compared(found)
    assert (failures == []) is passes
    if not passes:
        assert len(failures) == 1 and f"{CELL} B {edge}_capacitance" in failures[0]


def test_compare_fails_a_pin_without_second_simulation():
    print("capacitance check: a written pin that the second simulation lacks")
    found = copied(SIMULATED)
    found[(CORNER, CELL, "C")] = {"rise": 0.005, "fall": 0.005}
    _, failures = compared(found)
    assert failures == [f"{CORNER} {CELL} C: no second simulation"]


@pytest.mark.parametrize("found, simulated", [({}, {}), ({}, SIMULATED)], ids=["nothing", "nothing written"])
def test_compare_fails_when_nothing_is_compared(found, simulated):
    print(f"capacitance check: {len(found)} written against {len(simulated)} simulated pins")
    rows, failures = compared(found, simulated)
    assert rows == []
    assert failures == ["no input pin was compared"]


@pytest.mark.parametrize("value", [0.0, -0.005, float("nan"), float("inf")], ids=["zero", "negative", "nan", "inf"])
def test_compare_fails_a_garbled_written_figure(value):
    print(f"capacitance check: nor2_2 A rise written as {value}")
    found = copied(SIMULATED)
    found[(CORNER, CELL, "A")]["rise"] = value
    _, failures = compared(found)
    assert any(f"{CELL} A rise_capacitance of {value} pF" in failure for failure in failures)


def test_compare_fails_a_garbled_simulated_figure():
    print("capacitance check: nor2_2 A simulated rise of NaN")
    simulated = copied(SIMULATED)
    simulated[(CORNER, CELL, "A")]["rise"] = float("nan")
    _, failures = compared(copied(SIMULATED), simulated)
    assert failures


# Written figures

def test_written_reads_every_input_pin(tmp_path):
    path = tmp_path / f"{CORNER}.lib"
    path.write_text(LIBRARY)
    figures = capacitance_check.written({CORNER: path})
    print(f"capacitance check: written figures {figures}")
    assert figures == {(CORNER, CELL, "A"): {"rise": 0.005, "fall": 0.0055},
                       (CORNER, CELL, "B"): {"rise": 0.006, "fall": 0.006}}


def test_written_fails_a_missing_library(tmp_path):
    print("capacitance check: a missing library")
    with pytest.raises(CheckError, match="absent.lib"):
        capacitance_check.written({CORNER: tmp_path / "absent.lib"})


@pytest.mark.parametrize("text", [
    LIBRARY[: len(LIBRARY) // 2],
    LIBRARY.replace("rise_capacitance : 0.005;", "rise_capacitance : 0.005 0.006;"),
    LIBRARY.replace("rise_capacitance : 0.005;", "rise_capacitance : five;"),
    "",
], ids=["cut short", "two values", "not a number", "empty"])
def test_written_fails_a_garbled_library(tmp_path, text):
    path = tmp_path / f"{CORNER}.lib"
    path.write_text(text)
    print(f"capacitance check: a garbled library of {len(text)} characters")
    with pytest.raises(CheckError) as error:
        capacitance_check.written({CORNER: path})
    print(f"  {error.value}")


@pytest.mark.parametrize("attribute", ["rise_capacitance", "fall_capacitance"])
def test_written_fails_an_input_pin_without_a_figure(tmp_path, attribute):
    path = tmp_path / f"{CORNER}.lib"
    line = f"      {attribute} : 0.006;\n"
    assert LIBRARY.count(line) == 1
    path.write_text(LIBRARY.replace(line, ""))
    print(f"capacitance check: nor2_2 B without {attribute}")
    with pytest.raises(CheckError, match=f"{CELL} pin B has no rise_capacitance and fall_capacitance"):
        capacitance_check.written({CORNER: path})


# One real second simulation

def test_simulate_nor2_2(tmp_path):
    definition = SHIPPED.capacitance["definition"]
    print(f"capacitance check: second simulation of {CELL} at {CORNER}, {definition} definition")
    config = dataclasses.replace(SHIPPED, cells=[CELL], corners=[SHIPPED.corner(CORNER)], build=tmp_path / "build")
    if not config.netlist_path(CELL).is_file():
        pytest.fail(f"{config.netlist_path(CELL)} is missing; run signoff extract first")
    header, cells = read_kit(config.liberty, config.lef, [CELL])
    figures = capacitance_check.simulate(config, header, cells, config.corners, 1, definition)
    for key, entry in sorted(figures.items()):
        print(f"  {' '.join(key)}: rise {entry['rise'] * 1e3:.4f} fF, fall {entry['fall'] * 1e3:.4f} fF")
    assert set(figures) == {(CORNER, CELL, "A"), (CORNER, CELL, "B")}

    # Expect a few fF on each edge of the two pins
    for key, entry in figures.items():
        for edge in ("rise", "fall"):
            assert 0.002 < entry[edge] < 0.012, f"{' '.join(key)} {edge} of {entry[edge]} pF"
