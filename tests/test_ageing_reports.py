"""Aged against fresh shifts, the union comparison and its report"""

import dataclasses
from pathlib import Path

import pytest

from hazewatch import bench, characterize, checks, cli, config as configuration
from hazewatch.kit import read_kit
from hazewatch.liberty import write_library
from hazewatch.library import Cell, Corner, Pin, Table, TimingGroup
from hazewatch.logic import derive_arcs
from hazewatch.stress import Stress
from stand_ins import kit_header
from test_liberty import make_group

ROOT = Path(__file__).resolve().parent.parent
SLEWS = [0.0186, 0.3294, 2.5074]
LOADS = [0.001, 0.0648, 0.3]
CENTRE = (0.3294, 0.0648)


def scaled_group(related_pin: str, rise: float, fall: float, when=None) -> TimingGroup:
    """A group whose cell_rise and cell_fall are the plain group's times the given factors."""
    group = make_group(related_pin, SLEWS, LOADS, when=when)
    for name, factor in (("cell_rise", rise), ("cell_fall", fall)):
        table = group.tables[name]
        group.tables[name] = Table(table.slews, table.loads,
                                   [[float(f"{value * factor:.6g}") for value in row] for row in table.values])
    return group


def library(path: Path, corner: str, cells: dict[str, tuple[float, float]]) -> Path:
    """A library of made-up two-input cells whose default group of A is scaled by (rise, fall)."""
    records = []
    for name, (rise, fall) in cells.items():
        output = Pin("Y", "output", function="!(A&B)", max_capacitance=0.3,
                     timing=[scaled_group("A", rise, fall, when="B"), scaled_group("A", rise, fall)])
        inputs = [Pin(pin, "input", rise_capacitance=0.003, fall_capacitance=0.003, max_transition=2.5074)
                  for pin in ("A", "B")]
        records.append(Cell(name, 5.0, [*inputs, output]))
    write_library(path, f"hazewatch_sg13g2_{corner}", Corner(corner, "tt", 1.2, 25), kit_header(), records)
    return path


def test_shifts_read_the_default_group_at_the_centre(tmp_path):
    print("ageing_shifts: a 10 % slower rise and a 1 % faster fall read as +10 % and -1 % at the centre anchor")
    fresh = library(tmp_path / "fresh.lib", "fresh_1p20", {"cell_one": (1.0, 1.0)})
    aged = library(tmp_path / "aged.lib", "aged50_1p20", {"cell_one": (1.1, 0.99)})
    rows, one_side = checks.ageing_shifts(fresh, aged, {"cell_one": CENTRE})
    for row in rows:
        print(f"  {row['table']}: {row['fresh']:.5f} to {row['aged']:.5f} ns, {row['shift_pct']:+.3f} %")
    assert one_side == []
    assert [(row["related_pin"], row["table"]) for row in rows] == [("A", "cell_rise"), ("A", "cell_fall")]
    rise, fall = rows
    assert rise["shift_pct"] == pytest.approx(10.0, abs=1e-3)
    assert fall["shift_pct"] == pytest.approx(-1.0, abs=1e-3)

    # Work the rise by hand from the plain table's formula at the centre, the fourth slew and load indices
    by_hand = 0.0123 + 0.21 * 0.3294 + 1.7 * 0.0648 + 0.01 * 1 * 1
    assert rise["fresh"] == pytest.approx(by_hand, rel=1e-5)
    assert rise["shift_ps"] == pytest.approx(100 * by_hand, rel=1e-4)


def test_shifts_list_a_cell_written_on_one_side(tmp_path):
    print("ageing_shifts: a cell that only the fresh library holds is listed, and the other is compared")
    fresh = library(tmp_path / "fresh.lib", "fresh_1p20", {"cell_one": (1.0, 1.0), "cell_two": (1.0, 1.0)})
    aged = library(tmp_path / "aged.lib", "aged50_1p20", {"cell_one": (1.05, 1.0)})
    rows, one_side = checks.ageing_shifts(fresh, aged, {"cell_one": CENTRE, "cell_two": CENTRE})
    assert one_side == ["cell_two"]
    assert {row["cell"] for row in rows} == {"cell_one"}


def test_shifts_of_a_missing_library_raise(tmp_path):
    print("ageing_shifts: a missing aged library raises")
    fresh = library(tmp_path / "fresh.lib", "fresh_1p20", {"cell_one": (1.0, 1.0)})
    with pytest.raises(OSError):
        checks.ageing_shifts(fresh, tmp_path / "aged.lib", {"cell_one": CENTRE})


# Union rows

@pytest.fixture(scope="module")
def nand3():
    shipped = configuration.load(ROOT / "hazewatch.toml")
    header, cells = read_kit(shipped.liberty, shipped.lef, ["sg13g2_nand3_1"])
    config = dataclasses.replace(shipped, cells=["sg13g2_nand3_1"], corners=[shipped.corner("aged50_1p20")])
    return config, header, cells


def measured_sets(config, cells):
    """The nand3 side states at the aged corner, every kit point measured as 1 ns times a per-state factor."""
    sets = bench.table_sets(config, cells)
    for number, table_set in enumerate(sets):
        table_set.measured = {(slew, load): {name: 1.0 + number / 10 for name in characterize.TABLE_NAMES}
                              for slew in table_set.slews for load in table_set.loads}
    return sets


def test_union_rows_simulate_only_the_side_states_whose_set_differs(nand3, monkeypatch):
    print("union_rows: A->Y whose set is the union is not simulated; B->Y and C->Y run on the union netlist")
    config, header, cells = nand3
    sets = measured_sets(config, cells)
    stresses = [Stress("aged50_1p20", "sg13g2_nand3_1", "A", "Y", "B&C", ("X0", "X1", "X2"), {}),
                Stress("aged50_1p20", "sg13g2_nand3_1", "B", "Y", "A&C", ("X1",), {}),
                Stress("aged50_1p20", "sg13g2_nand3_1", "C", "Y", "A&B", ("X0",), {})]
    seen = []

    def measure(requests, sets_given, config, header, jobs, stage, stats, timing):
        seen.extend((sets_given[key].arc.related_pin, sets_given[key].netlist, stage) for key in requests)
        return {key: {point: {name: 2.0 for name in characterize.TABLE_NAMES} for point in points}
                for key, points in requests.items()}

    monkeypatch.setattr(characterize, "measure", measure)
    rows = bench.union_rows(sets, stresses, config, header, 1, characterize.Stats())
    union = config.cell_netlist(config.corners[0], "sg13g2_nand3_1")
    print(f"  simulated {[(pin, str(path)) for pin, path, _ in seen]}")
    assert sorted(seen) == [("B", union, bench.UNION_STAGE), ("C", union, bench.UNION_STAGE)]

    # Expect nine anchors and four tables a side state, the same value where nothing ran
    assert len(rows) == 3 * 9 * 4
    same = [row for row in rows if row["related_pin"] == "A"]
    assert all(row["arc"] == row["union"] == 1.0 for row in same)
    assert all(row["union"] == 2.0 for row in rows if row["related_pin"] != "A")


def test_union_rows_without_a_stressed_set_raise(nand3):
    print("union_rows: a shifted side state that the stress analysis did not cover raises")
    config, header, cells = nand3
    with pytest.raises(characterize.CharacterizationError, match="no stressed set"):
        bench.union_rows(measured_sets(config, cells), [], config, header, 1, characterize.Stats())


# The union check as the command line runs it

def union_project(tmp_path: Path) -> Path:
    path = tmp_path / "hazewatch.toml"
    path.write_text((ROOT / "hazewatch.toml").read_text())
    return path


def union_row(corner, cell, pin, output, when, arc=1.0, union=1.0) -> dict:
    return {"corner": corner, "cell": cell, "related_pin": pin, "output": output, "when": when,
            "table": "cell_rise", "slew": 0.3294, "load": 0.0648, "arc": arc, "union": union}


def every_union_row(config_path: Path) -> list[dict]:
    """One row for every side state of every cell at each shifted corner."""
    config = configuration.load(config_path)
    _, cells = read_kit(config.liberty, config.lef, config.cells)
    return [union_row(corner.name, name, arc.related_pin, arc.output, state.when or "")
            for corner in config.corners if corner.shift_mv for name in config.cells
            for arc in derive_arcs(cells[name]) for state in arc.states]


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_union_check_reports_the_largest_difference(tmp_path, capsys, order):
    print(f"check union: the larger of two unequal differences is reported, {order}")
    config_path = union_project(tmp_path)
    rows = every_union_row(config_path)
    small, large = dict(rows[0], union=1.001), dict(rows[1], union=0.99)
    rows[0], rows[1] = (small, large) if order == "small first" else (large, small)
    checks.write_union(tmp_path / "build" / "checks" / "union.csv", rows)
    status = cli.main(["--config", str(config_path), "check", "union"])
    out = capsys.readouterr().out
    print(out)
    assert status == 0 and out.strip().endswith("union netlists: PASS")
    assert f"{large['cell']} {large['related_pin']}->{large['output']}" in out and "-1.000 %" in out


def test_union_check_without_a_side_state_fails(tmp_path, capsys):
    print("check union: a shifted side state without a row fails")
    config_path = union_project(tmp_path)
    rows = every_union_row(config_path)
    checks.write_union(tmp_path / "build" / "checks" / "union.csv", rows[1:])
    status = cli.main(["--config", str(config_path), "check", "union"])
    out = capsys.readouterr().out
    assert status == 1 and "FAIL union: no comparison for" in out and out.strip().endswith("FAIL")


def test_union_check_without_its_file_fails(tmp_path, capsys):
    print("check union: no union.csv fails")
    status = cli.main(["--config", str(union_project(tmp_path)), "check", "union"])
    out = capsys.readouterr().out
    assert status == 1 and "is missing" in out
