"""Yosys mapping of the written libraries and faults planted in their copies"""

import re
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import yosys

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
SETTINGS = configuration.load(ROOT / "hazewatch.toml")
DESIGNS = [ROOT / name for name in SETTINGS.mapping["designs"]]
AND3 = CASES / "yosys_and3.v"
CORNERS = [corner.name for corner in SETTINGS.corners]


def cell_span(text: str, cell: str) -> tuple[int, int]:
    """Start and end of a cell group in Liberty text, from its header to its closing brace."""
    headers = [match.start() for match in re.finditer(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{", text, flags=re.M)]
    assert len(headers) == 1, f"{cell} appears {len(headers)} times"
    depth = 0
    for position in range(text.index("{", headers[0]), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return headers[0], position + 1
    raise AssertionError(f"{cell} has no closing brace")


def test_written_libraries_map_and_prove(written_libraries, written_cells, tmp_path):
    for corner, path in written_libraries.items():
        assert sorted(yosys.read_library_cells(path)) == sorted(written_cells), corner
    report = tmp_path / "mapping.txt"
    passed = yosys.check_mapping(DESIGNS, written_libraries, tmp_path / "map", report)
    print(report.read_text())
    assert passed, report.read_text()
    assert report.read_text().count(" proven ") == len(DESIGNS) * len(written_libraries)


@pytest.mark.parametrize("corner", CORNERS)
def test_nand3_as_and_fails_the_proof(written_libraries, corner, tmp_path):
    # Deliberate test fault: a copy of the written library whose sg13g2_nand3_1 claims an AND
    text = written_libraries[corner].read_text()
    start, end = cell_span(text, "sg13g2_nand3_1")
    functions = re.findall(r'function\s*:\s*"!\((.*)\)"\s*;', text[start:end])
    assert len(functions) == 1, f"sg13g2_nand3_1 gives {functions}, not one inverted function"
    cell = re.sub(r'function\s*:\s*"!\((.*)\)"\s*;', r'function : "(\1)";', text[start:end])
    faulty = tmp_path / f"{corner}_nand3_as_and.lib"
    faulty.write_text(text[:start] + cell + text[end:])

    # Map every design and the AND3 case; only a netlist that uses the cell may fail its proof
    caught = []
    for design in [*DESIGNS, AND3]:
        mapping = yosys.map_design(faulty, design, design.stem, tmp_path / design.stem)
        if "sg13g2_nand3_1" in mapping.cells:
            with pytest.raises(yosys.YosysError, match="differs from") as error:
                yosys.prove_equivalent(design, design.stem, mapping, tmp_path / design.stem)
            caught.append(design.stem)
            print(f"{corner} {design.stem} uses sg13g2_nand3_1 and fails its proof: {error.value}")
        else:
            print(yosys.prove_equivalent(design, design.stem, mapping, tmp_path / design.stem))
    assert AND3.stem in caught and "decoder3" in caught


@pytest.mark.parametrize("corner", CORNERS)
def test_library_without_buffer_fails_mapping(written_libraries, corner, tmp_path):
    # Deliberate test fault: a copy of the written library without sg13g2_buf_1
    text = written_libraries[corner].read_text()
    start, end = cell_span(text, "sg13g2_buf_1")
    faulty = tmp_path / f"{corner}_no_buffer.lib"
    faulty.write_text(text[:start] + text[end:])
    for design in DESIGNS:
        with pytest.raises(yosys.YosysError, match="cannot detect the buffer gate") as error:
            yosys.map_design(faulty, design, design.stem, tmp_path)
        print(f"{corner} {design.stem}: {error.value}")
