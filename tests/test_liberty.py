"""Tests of the Liberty writer and reader"""

import math
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from hazewatch.liberty import GENERATOR_LINE, number, read_tables, sample_library, write_library
from hazewatch.library import TABLE_NAMES, Cell, Corner, Pin, Table, TimingGroup
from stand_ins import THRESHOLDS, kit_header

LIBRARY_NAME = "hazewatch_sg13g2_fresh_1p20"
CELL_NAME = "sg13g2_a21oi_1"

def make_table(slews, loads, scale: float) -> Table:
    """A table of distinct values with at most six significant digits."""
    values = [
        [float(f"{scale * (0.0123 + 0.21 * slew + 1.7 * load + 0.01 * i * j):.6g}") for j, load in enumerate(loads)]
        for i, slew in enumerate(slews)
    ]
    return Table(slews=list(slews), loads=list(loads), values=values)


def make_group(related_pin, slews, loads, when=None, sdf_cond=None) -> TimingGroup:
    tables = {name: make_table(slews, loads, 1.0 + 0.1 * index) for index, name in enumerate(TABLE_NAMES)}
    return TimingGroup(related_pin, "negative_unate", when=when, sdf_cond=sdf_cond, tables=tables)


def make_cell() -> Cell:
    """One cell with a state-dependent group on a refined grid and a plain group."""
    refined_slews = [0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    refined_loads = [0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    kit_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    kit_loads = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    output = Pin(
        "Y",
        "output",
        function="!((A1&A2)|B1)",
        max_capacitance=0.3,
        timing=[
            make_group("B1", refined_slews, refined_loads, when="A1&!A2", sdf_cond="A1 == 1'b1 && A2 == 1'b0"),
            make_group("B1", kit_slews, kit_loads),
        ],
    )
    inputs = [
        Pin(name, "input", rise_capacitance=0.00311, fall_capacitance=0.00297, max_transition=2.5074)
        for name in ("A1", "A2", "B1")
    ]
    return Cell(CELL_NAME, 7.2576, [*inputs, output])


def drop_last_value(text: str) -> str:
    """Remove the last value of the first row of the first table."""
    return re.sub(r', [0-9.]+(", \\\n)', r"\1", text, count=1)


def write(path, cells=None) -> None:
    corner = Corner("fresh_1p20", "tt", 1.2, 25)
    write_library(path, LIBRARY_NAME, corner, kit_header(), [make_cell()] if cells is None else cells)


def test_number_format():
    cases = {
        0.0186: "0.0186",
        2.5074: "2.5074",
        1.0: "1",
        25: "25",
        0.0001: "0.0001",
        0.000123456789: "0.000123457",
        1234.5678: "1234.57",
        0.00001: "0.00001",
        -0.0: "0",
    }
    for value, text in cases.items():
        print(f"{value!r} -> {number(value)}")
        assert number(value) == text
    with pytest.raises(ValueError):
        number(math.nan)


def test_round_trip(tmp_path):
    path = tmp_path / "fresh_1p20.lib"
    cell = make_cell()
    write(path, [cell])
    tables = read_tables(path)
    print(f"read back {len(tables)} timing groups")

    output = cell.pins[-1]
    assert set(tables) == {
        (CELL_NAME, "Y", "B1", "A1&!A2"),
        (CELL_NAME, "Y", "B1", None),
    }
    for group in output.timing:
        read = tables[(CELL_NAME, "Y", group.related_pin, group.when)]
        assert set(read) == set(TABLE_NAMES)
        for name in TABLE_NAMES:
            print(f"compare {group.when} {name}")
            assert read[name] == group.tables[name]


def test_template_for_each_table_shape(tmp_path):
    path = tmp_path / "fresh_1p20.lib"
    write(path)
    library = parse_liberty(path.read_text())

    # Index every template by name
    templates = {}
    for group in library.get_groups("lu_table_template"):
        templates[group.args[0]] = (len(group["index_1"][0].value.split(",")), len(group["index_2"][0].value.split(",")))
    print(f"templates: {templates}")
    assert templates == {"hazewatch_delay_8x8": (8, 8), "hazewatch_delay_7x7": (7, 7)}

    # Require each table's own index sizes to match its template, which ABC asserts
    cell = library.get_group("cell", CELL_NAME)
    checked = 0
    for timing in cell.get_group("pin", "Y").get_groups("timing"):
        for name in TABLE_NAMES:
            table = timing.get_group(name)
            sizes = (len(table["index_1"][0].value.split(",")), len(table["index_2"][0].value.split(",")))
            assert templates[table.args[0]] == sizes
            checked += 1
    assert checked == 2 * len(TABLE_NAMES)


def test_header_and_cell_attributes(tmp_path):
    path = tmp_path / "fresh_1p20.lib"
    write(path)
    text = path.read_text()
    assert text.splitlines()[0] == GENERATOR_LINE

    # Check the header against the stand-in
    library = parse_liberty(text)
    assert library.args == [LIBRARY_NAME]
    for key, value in THRESHOLDS.items():
        print(f"{key} = {library[key]}")
        assert library[key] == value
    assert library["delay_model"] == "table_lookup"
    assert library["time_unit"].value == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["nom_voltage"] == 1.2
    assert library["nom_temperature"] == 25
    assert library["default_operating_conditions"] == "fresh_1p20"
    conditions = library.get_group("operating_conditions", "fresh_1p20")
    assert (conditions["process"], conditions["voltage"], conditions["temperature"]) == (1, 1.2, 25)
    template = library.get_group("lu_table_template", "hazewatch_delay_7x7")
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"

    # Check the pins
    cell = library.get_group("cell", CELL_NAME)
    assert cell["area"] == 7.2576
    pin = cell.get_group("pin", "A1")
    assert pin["direction"] == "input"
    assert pin["capacitance"] == 0.00304
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.00311, 0.00297)
    assert pin["max_transition"] == 2.5074
    output = cell.get_group("pin", "Y")
    assert output["function"].value == "!((A1&A2)|B1)"
    assert output["max_capacitance"] == 0.3
    timing = output.get_groups("timing")
    assert [group["timing_type"] for group in timing] == ["combinational", "combinational"]
    assert timing[0]["sdf_cond"].value == "A1 == 1'b1 && A2 == 1'b0"
    assert "when" not in timing[1] and "sdf_cond" not in timing[1]


def assert_refused(path, cell, match):
    with pytest.raises(ValueError, match=match):
        write(path, [cell])
    leftovers = sorted(item.name for item in path.parent.iterdir())
    print(f"files after the refused write: {leftovers}")
    return leftovers


def test_wrong_shape_leaves_no_file(tmp_path):
    cell = make_cell()
    cell.pins[-1].timing[0].tables["cell_fall"].values[2].pop()
    assert assert_refused(tmp_path / "fresh_1p20.lib", cell, "row lengths") == []


def test_nan_leaves_no_file(tmp_path):
    cell = make_cell()
    cell.pins[-1].timing[1].tables["rise_transition"].values[3][4] = math.nan
    assert assert_refused(tmp_path / "fresh_1p20.lib", cell, "nan") == []


def test_negative_delay_leaves_no_file(tmp_path):
    cell = make_cell()
    cell.pins[-1].timing[0].tables["cell_rise"].values[0][0] = -0.001
    assert assert_refused(tmp_path / "fresh_1p20.lib", cell, "non-positive") == []


def test_refused_write_keeps_previous_file(tmp_path):
    path = tmp_path / "fresh_1p20.lib"
    write(path)
    before = path.read_text()
    cell = make_cell()
    cell.pins[-1].timing[1].tables["cell_fall"].values[1][1] = 0.0
    assert assert_refused(path, cell, "non-positive") == ["fresh_1p20.lib"]
    assert path.read_text() == before


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "fresh_1p20.lib"
    write(path)
    text = path.read_text()

    # Cut the file short
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        read_tables(path)

    # Spoil one number of a table's own index, past the templates
    start = text.index("cell (")
    path.write_text(text[:start] + text[start:].replace('"0.0186, 0.0576,', '"0.0186, 0.05x6,', 1))
    with pytest.raises(ValueError, match="bad number"):
        read_tables(path)

    # Drop one value of a row
    path.write_text(drop_last_value(text))
    with pytest.raises(ValueError, match="grid"):
        read_tables(path)


def run_sta(tmp_path, library_path, cell: str = CELL_NAME) -> str:
    """Read one library with OpenSTA and return what it printed."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH, so the Liberty check cannot run"
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {{{library_path}}}\n"
        f"report_lib_cell {LIBRARY_NAME}/{cell}\n"
    )
    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0, f"sta exited with {result.returncode}"
    return output


def warnings_and_errors(output: str) -> list[str]:
    return [line for line in output.splitlines() if "Warning" in line or "Error" in line]


def test_opensta_reads_library_cleanly(tmp_path):
    path = tmp_path / "fresh_1p20.lib"
    write(path)
    output = run_sta(tmp_path, path)
    assert warnings_and_errors(output) == []
    assert f"Cell {CELL_NAME}" in output
    assert "when A1*!A2" in output


def test_opensta_check_sees_a_bad_row(tmp_path):
    # Show that the clean-read test would catch a short row
    path = tmp_path / "fresh_1p20.lib"
    write(path)
    text = path.read_text()
    path.write_text(drop_last_value(text))
    output = run_sta(tmp_path, path)
    assert warnings_and_errors(output) != []


def two_cells() -> list[Cell]:
    first = make_cell()
    second = make_cell()
    second.name = "sg13g2_a21oi_2"
    return [first, second]


def test_sample_keeps_one_cell(tmp_path):
    print("sample_library: keeps the header and the one named cell")
    source, output = tmp_path / "fresh_1p20.lib", tmp_path / "sample.lib"
    write(source, two_cells())
    sample_library(source, "sg13g2_a21oi_2", output, "hazewatch sample sg13g2_a21oi_2 fresh_1p20 sample.lib")
    text = output.read_text()
    assert text.startswith("/* Generated by `hazewatch sample sg13g2_a21oi_2 fresh_1p20 sample.lib`")
    assert {key[0] for key in read_tables(output)} == {"sg13g2_a21oi_2"}
    assert read_tables(output) == {key: value for key, value in read_tables(source).items()
                                   if key[0] == "sg13g2_a21oi_2"}
    output_text = run_sta(tmp_path, output, "sg13g2_a21oi_2")
    assert warnings_and_errors(output_text) == []
    assert "Cell sg13g2_a21oi_2" in output_text


def test_sample_keeps_only_the_templates_of_its_cell(tmp_path):
    print("sample_library: a cell on the kit grid alone keeps the 7 x 7 template and drops the 8 x 8 one")
    first = make_cell()
    kit_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    kit_loads = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    second = Cell("sg13g2_a21oi_2", 7.2576, [*first.pins[:-1], Pin(
        "Y", "output", function="!((A1&A2)|B1)", max_capacitance=0.3,
        timing=[make_group("B1", kit_slews, kit_loads)])])
    source, output = tmp_path / "fresh_1p20.lib", tmp_path / "sample.lib"
    write(source, [first, second])
    assert "hazewatch_delay_8x8" in source.read_text()
    sample_library(source, "sg13g2_a21oi_2", output, "hazewatch sample")
    text = output.read_text()
    assert "lu_table_template (hazewatch_delay_7x7)" in text
    assert "hazewatch_delay_8x8" not in text
    assert read_tables(output) == {key: value for key, value in read_tables(source).items()
                                   if key[0] == "sg13g2_a21oi_2"}


def test_sample_of_missing_cell_raises(tmp_path):
    print("sample_library: a cell the library does not hold is refused")
    source = tmp_path / "fresh_1p20.lib"
    write(source)
    with pytest.raises(ValueError):
        sample_library(source, "sg13g2_nor2_2", tmp_path / "sample.lib", "hazewatch sample")
    assert not (tmp_path / "sample.lib").exists()


def test_sample_of_foreign_file_raises(tmp_path):
    print("sample_library: a file hazewatch did not write is refused")
    source = tmp_path / "fresh_1p20.lib"
    write(source)
    source.write_text("library (x) {\n}\n")
    with pytest.raises(ValueError):
        sample_library(source, CELL_NAME, tmp_path / "sample.lib", "hazewatch sample")
