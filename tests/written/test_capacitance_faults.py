"""Capacitance check of the written library and of faults planted in its copies"""

import dataclasses
import re
from pathlib import Path

import pytest

from hazewatch import capacitance_check, liberty
from hazewatch import config as configuration
from hazewatch.kit import read_kit

ROOT = Path(__file__).resolve().parent.parent.parent
SETTINGS = configuration.load(ROOT / "hazewatch.toml")
CORNER = "fresh_1p20"
CELLS = ("sg13g2_nor2_2", "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_inv_8")
DOUBLED = ("sg13g2_nand3_1", "B")


@pytest.fixture(scope="module")
def simulated(tmp_path_factory) -> dict:
    """The second simulation of the cells at the corner, by the configured definition."""
    config = dataclasses.replace(SETTINGS, cells=list(CELLS), corners=[SETTINGS.corner(CORNER)],
                                 build=tmp_path_factory.mktemp("capacitance") / "build")
    for cell in CELLS:
        if not config.netlist_path(cell).is_file():
            pytest.fail(f"{config.netlist_path(cell)} is missing; run signoff extract first")
    header, cells = read_kit(config.liberty, config.lef, list(CELLS))
    print(f"capacitance faults: second simulation of {', '.join(CELLS)} at {CORNER}, "
          f"{config.capacitance['definition']} definition")
    return capacitance_check.simulate(config, header, cells, config.corners, 2, config.capacitance["definition"])


def cell_span(text: str, cell: str) -> tuple[int, int]:
    """Start and end of a cell group, from its header to its closing brace."""
    headers = [match.start() for match in re.finditer(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{", text, flags=re.M)]
    assert len(headers) == 1, f"{cell} appears {len(headers)} times"
    depth = 0
    for position in range(text.index("{", headers[0]), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return headers[0], position + 1
    raise AssertionError(f"{cell} has no closing brace")


def with_figures(text: str, cell: str, pin: str, rise: float, fall: float) -> str:
    """Library text whose one input pin gives these figures in pF, and their mean as capacitance."""
    start, end = cell_span(text, cell)
    block = re.search(rf"pin\s*\(\s*\"?{pin}\"?\s*\)\s*\{{[^{{}}]*\}}", text[start:end])
    assert block is not None, f"{cell} has no pin {pin} without groups inside"
    pin_text = block.group(0)
    for name, value in (("capacitance", 0.5 * (rise + fall)), ("rise_capacitance", rise), ("fall_capacitance", fall)):
        pin_text, count = re.subn(rf"(\n\s*){name} : [^;]+;", rf"\g<1>{name} : {liberty.number(value)};", pin_text)
        assert count == 1, f"{cell} {pin} gives {name} {count} times"
    return text[:start] + text[start:end].replace(block.group(0), pin_text, 1) + text[end:]


def checked(path: Path, simulated: dict, what: str) -> list[str]:
    """Compare a library's figures of the cells with the second simulation, printing every row."""
    found = {key: entry for key, entry in capacitance_check.written({CORNER: path}).items() if key[1] in CELLS}
    rows, failures = capacitance_check.compare(found, simulated, SETTINGS.capacitance["check_pct"])
    print(f"{what}: {len(rows)} figures against the second simulation, bound {SETTINGS.capacitance['check_pct']} %")
    for row in rows:
        print(f"  {row['cell']} {row['pin']} {row['edge']}: written {row['written'] * 1e3:.4f} fF, simulated "
              f"{row['simulated'] * 1e3:.4f} fF, {row['error_pct']:+.3f} %")
    for failure in failures:
        print(f"  FAIL {failure}")
    return failures


def test_written_library_passes_its_check(written_libraries, simulated):
    failures = checked(written_libraries[CORNER], simulated, f"unchanged {CORNER}.lib")
    assert failures == []


def test_doubled_pin_fails_the_check(written_libraries, simulated, tmp_path):
    # Deliberate test fault: a copy of the written library whose nand3_1 B gives twice its figures
    text = written_libraries[CORNER].read_text()
    cell, pin = DOUBLED
    given = capacitance_check.written({CORNER: written_libraries[CORNER]})[(CORNER, cell, pin)]
    faulty = tmp_path / f"{CORNER}_doubled.lib"
    faulty.write_text(with_figures(text, cell, pin, 2 * given["rise"], 2 * given["fall"]))
    failures = checked(faulty, simulated, f"{CORNER}.lib with {cell} {pin} doubled")
    for edge in ("rise", "fall"):
        assert any(f"{cell} {pin} {edge}_capacitance" in failure for failure in failures), edge


def test_swapped_edges_fail_the_check(written_libraries, simulated, tmp_path):
    # Deliberate test fault: a copy of the written library with rise and fall swapped on the pin of the
    # cells whose two figures differ most
    found = {key: entry for key, entry in capacitance_check.written({CORNER: written_libraries[CORNER]}).items()
             if key[1] in CELLS}
    key = max(found, key=lambda key: abs(found[key]["rise"] - found[key]["fall"]) / min(found[key].values()))
    given = found[key]
    spread = 100 * abs(given["rise"] - given["fall"]) / min(given.values())
    print(f"swapping {key[1]} {key[2]}: rise {given['rise'] * 1e3:.4f} fF, fall {given['fall'] * 1e3:.4f} fF, "
          f"{spread:.2f} % apart")
    if not spread > 2 * SETTINGS.capacitance["check_pct"]:
        pytest.fail(f"no pin of {', '.join(CELLS)} has figures more than twice the bound apart, so a swap cannot be "
                    "told from the bound")
    faulty = tmp_path / f"{CORNER}_swapped.lib"
    faulty.write_text(with_figures(written_libraries[CORNER].read_text(), key[1], key[2], given["fall"], given["rise"]))
    failures = checked(faulty, simulated, f"{CORNER}.lib with {key[1]} {key[2]} swapped")
    for edge in ("rise", "fall"):
        assert any(f"{key[1]} {key[2]} {edge}_capacitance" in failure for failure in failures), edge


@pytest.mark.xfail(strict=True, reason="sg13g2_inv_8 A's rise and fall figures lie 0.38 % apart, inside the "
                                        "check's bound, so a swap of the two on that pin alone passes")
def test_swapped_edges_of_the_large_pin_fail_the_check(written_libraries, simulated, tmp_path):
    # Deliberate test fault: a copy of the written library with rise and fall swapped on sg13g2_inv_8 A
    given = capacitance_check.written({CORNER: written_libraries[CORNER]})[(CORNER, "sg13g2_inv_8", "A")]
    print(f"swapping sg13g2_inv_8 A: rise {given['rise'] * 1e3:.4f} fF, fall {given['fall'] * 1e3:.4f} fF")
    faulty = tmp_path / f"{CORNER}_swapped_inv_8.lib"
    faulty.write_text(with_figures(written_libraries[CORNER].read_text(), "sg13g2_inv_8", "A", given["fall"],
                                   given["rise"]))
    failures = checked(faulty, simulated, f"{CORNER}.lib with sg13g2_inv_8 A swapped")
    assert any("sg13g2_inv_8 A" in failure for failure in failures)
