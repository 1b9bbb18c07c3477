"""Kit reader tests"""

import re
from pathlib import Path

import pytest

from hazewatch.kit import KitError, read_kit

KIT = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
LEF = KIT / "lef" / "sg13g2_stdcell.lef"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return read_kit(LIBERTY, LEF, ["sg13g2_inv_8", "sg13g2_nand3_1"])


def cut_liberty(path: Path, cell: str, drop: str | None = None) -> Path:
    """Write the kit header with one cell, optionally without one header statement."""
    text = LIBERTY.read_text()
    start = text.index("\n  cell (")
    header = text[:start + 1]

    # Remove the header statement, a whole group or a one-line attribute
    if drop is not None:
        if f"\n  {drop} {{\n" in header:
            pattern = rf"^  {re.escape(drop)} \{{\n.*?^  \}}\n"
        else:
            pattern = rf"^  {re.escape(drop)}\s*[:(][^\n]*;\n"
        header, count = re.subn(pattern, "", header, count=1, flags=re.M | re.S)
        assert count == 1, f"{drop} not found in the kit header"

    # Cut out the cell up to the next one
    begin = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", begin + 1)
    body = text[begin:end + 1] if end >= 0 else text[begin:].rstrip().removesuffix("}")
    path.write_text(header + body + "}\n")
    return path


def cut_lef(path: Path, macro: str) -> Path:
    """Write the kit LEF without one macro."""
    text = LEF.read_text()
    text, count = re.subn(rf"^MACRO {macro}\n.*?^END {macro}\n", "", text, count=1, flags=re.M | re.S)
    assert count == 1
    path.write_text(text)
    return path


def test_header_thresholds_and_units(kit):
    header, _ = kit
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert header.thresholds[name] == 50.0
    for edge in ("rise", "fall"):
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_derate_from_library == 1.0


def test_header_template(kit):
    header, _ = kit
    assert header.template_name == "TIMING_DELAY_7x7ds1"
    assert header.template_slews == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert header.template_loads == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert header.default_max_transition == 2.5074


def test_inv_8_has_its_own_load_axis(kit):
    header, cells = kit
    inverter = cells["sg13g2_inv_8"]
    assert inverter.loads[0] == 0.001
    assert inverter.loads[-1] == 2.4
    assert inverter.max_capacitance == 2.4
    assert inverter.slews == header.template_slews
    assert inverter.max_transition == 2.5074
    assert inverter.pins["Y"].function == "!(A)"
    assert inverter.pins["A"].direction == "input"


def test_nand3_uses_template_loads(kit):
    header, cells = kit
    nand = cells["sg13g2_nand3_1"]
    assert nand.loads == header.template_loads
    assert nand.loads[-1] == 0.3
    assert nand.max_capacitance == 0.3
    assert sorted(nand.pins) == ["A", "B", "C", "Y"]


def test_area_from_lef(kit):
    _, cells = kit
    assert cells["sg13g2_inv_8"].area == round(4.8 * 3.78, 6)


def test_missing_liberty_file(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        read_kit(tmp_path / "nokit.lib", LEF, ["sg13g2_inv_8"])


def test_missing_lef_file(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        read_kit(LIBERTY, tmp_path / "nokit.lef", ["sg13g2_inv_8"])


def test_cell_missing_from_liberty(tmp_path):
    liberty = cut_liberty(tmp_path / "cut.lib", "sg13g2_inv_8")
    with pytest.raises(KitError, match="nokit_inv_1"):
        read_kit(liberty, LEF, ["nokit_inv_1"])


def test_cell_missing_from_lef(tmp_path):
    liberty = cut_liberty(tmp_path / "cut.lib", "sg13g2_inv_8")
    lef = cut_lef(tmp_path / "cut.lef", "sg13g2_inv_8")
    with pytest.raises(KitError, match="MACRO sg13g2_inv_8"):
        read_kit(liberty, lef, ["sg13g2_inv_8"])


def test_cut_down_kit_reads_like_the_full_kit(tmp_path, kit):
    liberty = cut_liberty(tmp_path / "cut.lib", "sg13g2_inv_8")
    header, cells = read_kit(liberty, LEF, ["sg13g2_inv_8"])
    assert header == kit[0]
    assert cells["sg13g2_inv_8"] == kit[1]["sg13g2_inv_8"]


@pytest.mark.parametrize("attribute", [
    "time_unit",
    "capacitive_load_unit",
    "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
    "default_max_transition",
    "lu_table_template (TIMING_DELAY_7x7ds1)",
])
def test_missing_header_attribute(tmp_path, attribute):
    liberty = cut_liberty(tmp_path / "cut.lib", "sg13g2_inv_8", drop=attribute)
    with pytest.raises(KitError, match=attribute.split()[0]):
        read_kit(liberty, LEF, ["sg13g2_inv_8"])


def test_garbled_liberty():
    with pytest.raises(KitError, match="cannot parse"):
        read_kit(CASES / "kit_garbled.lib", CASES / "kit_nokit.lef", ["nokit_inv_1"])


def test_garbled_lef():
    with pytest.raises(KitError, match="SIZE"):
        read_kit(CASES / "kit_axes_disagree.lib", CASES / "kit_garbled.lef", ["nokit_inv_1"])


def test_timing_groups_disagreeing_on_axes():
    with pytest.raises(KitError, match="disagree"):
        read_kit(CASES / "kit_axes_disagree.lib", CASES / "kit_nokit.lef", ["nokit_inv_1"])
