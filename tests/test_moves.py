"""Tests of the moves between two sets of written libraries"""

import shutil
from pathlib import Path

import pytest

from hazewatch import cli, config as configuration, moves, susceptibility, sweep
from hazewatch.liberty import write_library
from hazewatch.library import TABLE_NAMES, Cell, Corner, Pin, Table, TimingGroup
from stand_ins import kit_header

ROOT = Path(__file__).resolve().parent.parent
SLEWS = [0.0186, 0.3294, 2.5074]
LOADS = [0.001, 0.0648, 0.3]
CORNERS = ("fresh_1p20", "fresh_1p08", "aged50_1p20", "aged50_1p08")

# Every table entry 0.1 ns and every capacitance 0.003 pF, so that a factor gives the move by hand
VALUE_NS = 0.1
CAPACITANCE_PF = 0.003

# Each repeat 0.5 % off the table, so that the floor is 0.5 % times the configured margin
FLOOR_ROWS = [{"corner": "fresh_1p20", "vdd": 1.2, "cell": "cell_one", "related_pin": "A", "output": "Y", "when": "",
               "measurement": name, "slew": 0.0186, "load": 0.001, "table": "cell_rise", "tables": 1.0,
               "repeat": 1.005} for name in sweep.SUSCEPTIBILITY_FLOOR]


def cell(name: str = "cell_one", slews=SLEWS) -> Cell:
    """A two-input cell with one timing group of A and flat tables."""
    tables = {table: Table(list(slews), list(LOADS), [[VALUE_NS] * len(LOADS) for _ in slews])
              for table in TABLE_NAMES}
    output = Pin("Y", "output", function="!(A&B)", max_capacitance=0.3,
                 timing=[TimingGroup("A", "negative_unate", tables=tables)])
    inputs = [Pin(pin, "input", rise_capacitance=CAPACITANCE_PF, fall_capacitance=CAPACITANCE_PF,
                  max_transition=2.5074) for pin in ("A", "B")]
    return Cell(name, 5.0, [*inputs, output])


def library(path: Path, cells: list[Cell], corner: str = "fresh_1p20") -> Path:
    write_library(path, f"hazewatch_sg13g2_{corner}", Corner(corner, "tt", 1.2, 25), kit_header(), cells)
    return path


def moved(table: str, factor: float, index: tuple[int, int] = (1, 1), record: Cell | None = None) -> Cell:
    """The cell with one entry of one table times the factor."""
    record = record or cell()
    values = record.pins[2].timing[0].tables[table].values
    values[index[0]][index[1]] = float(f"{VALUE_NS * factor:.6g}")
    return record


def test_equal_libraries_move_nothing(tmp_path):
    print("compare: a library against an equal copy gives a zero move of every kind")
    old = library(tmp_path / "old.lib", [cell(), cell("cell_two")])
    new = library(tmp_path / "new.lib", [cell(), cell("cell_two")])
    found = moves.compare(old, new)
    largest = moves.largest(found)
    print(f"  {len(found)} values, largest {[move.describe() for move in largest.values()]}")
    assert len(found) == 2 * (4 * 9 + 2 * 3)
    assert sorted(largest) == sorted(moves.KINDS)
    assert all(move.pct == 0 for move in found)


@pytest.mark.parametrize("factor, past", [(1.0099, False), (1.0101, True), (0.9899, True)])
def test_a_move_against_a_floor_given_by_hand(tmp_path, factor, past):
    print(f"past_floor: cell_fall times {factor} against a floor of 1 % is {'past' if past else 'inside'}")
    old = library(tmp_path / "old.lib", [cell()])
    new = library(tmp_path / "new.lib", [moved("cell_fall", factor)])
    found = moves.compare(old, new)
    beyond = moves.past_floor(found, 1.0)
    print(f"  largest {moves.largest(found)['delay'].describe()}, {len(beyond)} past")
    assert moves.largest(found)["delay"].pct == pytest.approx((factor - 1) * 100)
    assert [move.where() for move in beyond] == (
        ["cell_fall cell_one A->Y [-] at index 1,1 (0.3294 ns, 0.0648 pF)"] if past else [])


@pytest.mark.parametrize("first, second", [(1.02, 0.97), (0.97, 1.02)])
def test_the_larger_of_two_moves_is_reported(tmp_path, first, second):
    print(f"largest: rise_transition times {first} at index 0,0 and {second} at index 2,2 gives the -3 %")
    old = library(tmp_path / "old.lib", [cell()])
    new = library(tmp_path / "new.lib", [moved("rise_transition", second, (2, 2),
                                               moved("rise_transition", first, (0, 0)))])
    slew = moves.largest(moves.compare(old, new))["slew"]
    print(f"  {slew.describe()}")
    assert slew.pct == pytest.approx(-3.0)
    assert slew.index == ((0, 0) if first == 0.97 else (2, 2))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_capacitance_move_is_found_on_either_edge(tmp_path, edge):
    print(f"largest: a 2 % larger {edge}_capacitance of B is the largest capacitance move, the mean moving 1 %")
    changed = cell()
    setattr(changed.pins[1], f"{edge}_capacitance", CAPACITANCE_PF * 1.02)
    old = library(tmp_path / "old.lib", [cell()])
    new = library(tmp_path / "new.lib", [changed])
    found = moves.compare(old, new)
    capacitance = moves.largest(found)["capacitance"]
    print(f"  {capacitance.describe()}")
    assert capacitance.where() == f"{edge}_capacitance cell_one B"
    assert capacitance.pct == pytest.approx(2.0)
    assert {move.where(): move.pct for move in found if move.pct}["capacitance cell_one B"] == pytest.approx(1.0)


def test_a_missing_library_fails(tmp_path):
    print("compare: a library that is not there fails")
    old = library(tmp_path / "old.lib", [cell()])
    with pytest.raises(moves.MoveError, match="cannot read") as error:
        moves.compare(old, tmp_path / "new.lib")
    print(f"  {error.value}")


def test_a_garbled_library_fails(tmp_path):
    print("compare: a library cut off halfway fails")
    old = library(tmp_path / "old.lib", [cell()])
    new = tmp_path / "new.lib"
    text = old.read_text()
    new.write_text(text[:len(text) // 2])
    with pytest.raises(moves.MoveError, match="cannot read") as error:
        moves.compare(old, new)
    print(f"  {str(error.value)[:200]}")


def test_a_missing_cell_fails(tmp_path):
    print("compare: a cell in the old library alone fails")
    old = library(tmp_path / "old.lib", [cell(), cell("cell_two")])
    new = library(tmp_path / "new.lib", [cell()])
    with pytest.raises(moves.MoveError, match="cells differ") as error:
        moves.compare(old, new)
    print(f"  {error.value}")
    assert "cell_two" in str(error.value)


def test_a_changed_index_fails(tmp_path):
    print("compare: the same tables on another index_1 fail")
    old = library(tmp_path / "old.lib", [cell()])
    new = library(tmp_path / "new.lib", [cell(slews=[0.0186, 0.3294, 1.263])])
    with pytest.raises(moves.MoveError, match="index_1") as error:
        moves.compare(old, new)
    print(f"  {str(error.value)[:200]}")


def test_a_timing_group_on_one_side_fails(tmp_path):
    print("compare: a timing group of B in the new library alone fails")
    changed = cell()
    changed.pins[2].timing.append(TimingGroup("B", "negative_unate", tables=dict(cell().pins[2].timing[0].tables)))
    old = library(tmp_path / "old.lib", [cell()])
    new = library(tmp_path / "new.lib", [changed])
    with pytest.raises(moves.MoveError, match="timing groups differ") as error:
        moves.compare(old, new)
    print(f"  {error.value}")


def project(tmp_path: Path, factors: dict[str, float], floor: bool = True) -> Path:
    """A configuration under tmp_path, the floor file and old and new folders of every corner.

    The new cell_rise of each corner at index 1,1 is the old one times its factor.
    """
    config = tmp_path / "hazewatch.toml"
    shutil.copy(ROOT / "hazewatch.toml", config)
    if floor:
        susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", FLOOR_ROWS)
    for corner in CORNERS:
        library(tmp_path / "old" / f"{corner}.lib", [cell()], corner)
        library(tmp_path / "new" / f"{corner}.lib", [moved("cell_rise", factors.get(corner, 1.0))], corner)
    return config


def command(tmp_path: Path, config: Path, capsys, *kinds: str) -> tuple[int, str]:
    status = cli.main(["--config", str(config), "moves", str(tmp_path / "old"), str(tmp_path / "new"), *kinds])
    out = capsys.readouterr().out
    print(out)
    return status, out


@pytest.mark.parametrize("share, expected", [(0.98, 0), (1.02, 1)])
def test_command_against_the_measured_floor(tmp_path, capsys, share, expected):
    print(f"hazewatch moves: cell_rise at aged50_1p08 moved by {share} of the measured floor exits {expected}")
    floor_pct = 0.5 * configuration.load(ROOT / "hazewatch.toml").ageing["floor_margin"]
    config = project(tmp_path, {"aged50_1p08": 1 + share * floor_pct / 100})
    status, out = command(tmp_path, config, capsys)
    assert status == expected
    assert out.strip().endswith("moves: PASS" if expected == 0 else "moves: FAIL")
    assert ("FAIL moves aged50_1p08 delay: 1 of 18 values past the repeatability floor" in out) == bool(expected)
    assert "moves overall: largest delay at aged50_1p08, " in out
    assert sum(line.startswith("moves ") and " values, largest " in line for line in out.splitlines()) == 4 * 3


def test_command_reports_the_largest_corner_overall(tmp_path, capsys):
    print("hazewatch moves --kinds delay: of -0.1 % at fresh_1p08 and +0.05 % at fresh_1p20 the overall is fresh_1p08")
    config = project(tmp_path, {"fresh_1p20": 1.0005, "fresh_1p08": 0.999})
    status, out = command(tmp_path, config, capsys, "--kinds", "delay")
    assert status == 0
    assert "moves overall: largest delay at fresh_1p08, -0.1000 % cell_rise" in out
    assert not any(" slew: " in line or " capacitance: " in line for line in out.splitlines())


def test_command_without_the_floor_fails(tmp_path, capsys):
    print("hazewatch moves: no floor.csv fails")
    config = project(tmp_path, {}, floor=False)
    status, out = command(tmp_path, config, capsys)
    assert status == 1
    assert "FAIL moves: " in out and "is missing" in out
    assert out.strip().endswith("moves: FAIL")


def test_command_with_a_corner_missing_fails(tmp_path, capsys):
    print("hazewatch moves: a new folder without fresh_1p08.lib fails and still compares the other corners")
    config = project(tmp_path, {})
    (tmp_path / "new" / "fresh_1p08.lib").unlink()
    status, out = command(tmp_path, config, capsys)
    assert status == 1
    assert "FAIL moves fresh_1p08: cannot read" in out
    assert "moves aged50_1p08 delay: 18 values" in out
    assert out.strip().endswith("moves: FAIL")
