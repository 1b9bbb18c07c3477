"""Tests of the aged netlists, their files and the union check rows"""

import dataclasses
import os
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch.characterize import subcircuit
from hazewatch.checks import UNION_COLUMNS, CheckError, read_union, union_worst, write_union
from hazewatch.kit import read_kit
from hazewatch.netlist import NetlistError, prepare, shifted_netlist, write_aged_netlists

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MADE_UP = CASES / "netlist_cells.spice"
NAND3 = ROOT / "build/extracted/sg13g2_nand3_1.spice"
CELLS = ("sg13g2_nand3_1", "sg13g2_buf_1")
AGED = "aged50_1p20"
FRESH = "fresh_1p20"
SHIFT_MV = 50.0
TITLE = "test title"
JOBS = 2

# Line 5 of build/extracted/sg13g2_nand3_1.spice, the PMOS gated by A
NAND3_X2 = ("X2 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u "
            "pre_layout=0")


def v_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith("V")]


# Shifted netlist text

def test_nand3_x2_moved_behind_its_source():
    print("shifted_netlist: X2 of sg13g2_nand3_1 gets gate X2_gate and VX2 X2_gate A DC 0.05")
    text = NAND3.read_text()
    shifted = shifted_netlist(text, "sg13g2_nand3_1", ("X2",), SHIFT_MV, TITLE)
    moved = NAND3_X2.replace(" A ", " X2_gate ", 1)
    assert moved.startswith("X2 Y X2_gate VDD VDD sg13_lv_pmos")
    assert moved in shifted.splitlines()
    assert v_lines(shifted) == ["VX2 X2_gate A DC 0.05"]


def test_nand3_every_other_line_unchanged():
    print("shifted_netlist: the title, then the fresh lines with X2's line replaced by two")
    text = NAND3.read_text()
    original = text.splitlines()
    index = original.index(NAND3_X2)
    expected = ([f"* {TITLE}"] + original[:index]
                + [NAND3_X2.replace(" A ", " X2_gate ", 1), "VX2 X2_gate A DC 0.05"] + original[index + 1:])
    assert shifted_netlist(text, "sg13g2_nand3_1", ("X2",), SHIFT_MV, TITLE).splitlines() == expected


@pytest.mark.parametrize("shift_mv, written", [(50, "0.05"), (50.0, "0.05"), (12.5, "0.0125"), (0, "0")])
def test_shift_in_volts(shift_mv, written):
    print(f"shifted_netlist: a shift of {shift_mv} mV is written DC {written}")
    shifted = shifted_netlist(NAND3.read_text(), "sg13g2_nand3_1", ("X0",), shift_mv, TITLE)
    assert v_lines(shifted) == [f"VX0 X0_gate C DC {written}"]


def test_no_multiplier_added():
    print("shifted_netlist: shifting all three PMOS of sg13g2_nand3_1 adds no m=")
    text = NAND3.read_text()
    shifted = shifted_netlist(text, "sg13g2_nand3_1", ("X0", "X1", "X2"), SHIFT_MV, TITLE)
    assert not any(word.lower().startswith("m=") for word in shifted.split())
    assert v_lines(shifted) == ["VX0 X0_gate C DC 0.05", "VX1 X1_gate B DC 0.05", "VX2 X2_gate A DC 0.05"]


@pytest.mark.parametrize("device", ["X7", "Cw0", "x2"], ids=["no such device", "a capacitor", "wrong case"])
def test_unknown_device_raises(device):
    print(f"shifted_netlist: shifting {device} of sg13g2_nand3_1 raises")
    with pytest.raises(NetlistError, match=f"no transistor {device}"):
        shifted_netlist(NAND3.read_text(), "sg13g2_nand3_1", (device,), SHIFT_MV, TITLE)


@pytest.mark.parametrize("cell", ["netlist_clash", "netlist_clash_lower"], ids=["same case", "lower case"])
def test_new_node_clashing_with_a_net_raises(cell):
    print(f"shifted_netlist: {cell} already has a net named X1_gate, so shifting X1 raises")
    with pytest.raises(NetlistError, match="already has the names"):
        shifted_netlist(MADE_UP.read_text(), cell, ("X1",), SHIFT_MV, TITLE)


def test_source_name_clashing_with_an_element_raises():
    print("shifted_netlist: netlist_source_clash already holds an element vx1, so shifting X1 raises")
    with pytest.raises(NetlistError, match="already has the names VX1"):
        shifted_netlist(MADE_UP.read_text(), "netlist_source_clash", ("X1",), SHIFT_MV, TITLE)


def test_same_name_in_another_subcircuit_untouched():
    print("shifted_netlist: X1 of netlist_inverter moves, X1 of netlist_twin stays")
    text = MADE_UP.read_text()
    shifted = shifted_netlist(text, "netlist_inverter", ("X1",), SHIFT_MV, TITLE)
    assert v_lines(shifted) == ["VX1 X1_gate A DC 0.05"]
    assert subcircuit(shifted, "netlist_twin") == subcircuit(text, "netlist_twin")
    assert ["X1", "Y", "X1_gate", "VDD", "VDD", "sg13_lv_pmos", "w=1.12u", "l=0.13u"] in \
        subcircuit(shifted, "netlist_inverter")[1]


def test_gate_on_a_continuation_line_raises():
    print("shifted_netlist: a PMOS whose gate sits on a continuation line raises")
    with pytest.raises(NetlistError, match="does not hold its gate"):
        shifted_netlist(MADE_UP.read_text(), "netlist_gate_continued", ("X1",), SHIFT_MV, TITLE)


def test_sizes_on_a_continuation_line_stay_with_the_device():
    print("shifted_netlist: a PMOS whose sizes follow on a continuation line keeps them, and its source takes none")
    shifted = shifted_netlist(MADE_UP.read_text(), "netlist_sizes_continued", ("X1",), SHIFT_MV, TITLE)
    body = subcircuit(shifted, "netlist_sizes_continued")[1]
    print(f"  statements: {body}")
    assert ["X1", "Y", "X1_gate", "VDD", "VDD", "sg13_lv_pmos", "w=1.12u", "l=0.13u"] in body
    assert ["VX1", "X1_gate", "A", "DC", "0.05"] in body


# Aged netlist files

@pytest.fixture(scope="module")
def shipped():
    shipped = configuration.load(ROOT / "hazewatch.toml")
    _, cells = read_kit(shipped.liberty, shipped.lef, list(CELLS))
    return shipped, cells


@pytest.fixture(scope="module")
def prepared(shipped, tmp_path_factory):
    config = dataclasses.replace(shipped[0], cells=list(CELLS), corners=[shipped[0].corner(FRESH),
                                                                         shipped[0].corner(AGED)],
                                 build=tmp_path_factory.mktemp("netlists") / "build")
    for cell in CELLS:
        if not config.netlist_path(cell).is_file():
            pytest.fail(f"{config.netlist_path(cell)} is missing; run signoff extract first")
    return config, prepare(config, shipped[1], JOBS)


def test_prepare_writes_side_state_files(prepared):
    config, stresses = prepared
    corner = config.corner(AGED)
    print(f"prepare: {len(stresses)} side states, each with its own stressed set at config.arc_netlist")
    assert len(stresses) == 4
    for entry in stresses:
        path = config.arc_netlist(corner, entry.cell, entry.related_pin, entry.output, entry.when)
        print(f"  {entry.label}: {path.relative_to(config.build)}")
        assert path.parent == config.build / "netlists" / AGED / "arcs"
        sources = v_lines(path.read_text())
        assert [line.split()[0] for line in sources] == [f"V{device}" for device in entry.devices]
    nand3_a = config.arc_netlist(corner, "sg13g2_nand3_1", "A", "Y", "B&C")
    assert v_lines(nand3_a.read_text()) == ["VX2 X2_gate A DC 0.05"]


def test_prepare_writes_union_files(prepared):
    config, _ = prepared
    corner = config.corner(AGED)
    print("prepare: the union netlists at config.cell_netlist shift all three nand3 PMOS and both buf_1 PMOS")
    nand3 = config.cell_netlist(corner, "sg13g2_nand3_1")
    buf1 = config.cell_netlist(corner, "sg13g2_buf_1")
    assert nand3 == config.build / "netlists" / AGED / "sg13g2_nand3_1.spice"
    assert v_lines(nand3.read_text()) == ["VX0 X0_gate C DC 0.05", "VX1 X1_gate B DC 0.05", "VX2 X2_gate A DC 0.05"]
    assert v_lines(buf1.read_text()) == ["VX1 X1_gate net1 DC 0.05", "VX2 X2_gate A DC 0.05"]
    assert sorted(path.name for path in (config.build / "netlists").iterdir()) == [AGED]
    assert (config.build / "reports" / "stress.txt").is_file()


def test_second_write_leaves_files_alone(prepared):
    config, stresses = prepared
    files = sorted((config.build / "netlists").rglob("*.spice"))
    print(f"write_aged_netlists: a second call with the same stresses leaves {len(files)} files untouched")
    assert len(files) == 6

    # Date the files back, so that any rewrite shows
    stamp = 1_000_000_000_000_000_000
    for path in files:
        os.utime(path, ns=(stamp, stamp))
    written = write_aged_netlists(config, stresses)
    assert sorted(written) == files
    assert [path.stat().st_mtime_ns for path in files] == [stamp] * len(files)


def test_second_prepare_leaves_files_alone(prepared, shipped):
    config, _ = prepared
    files = sorted((config.build / "netlists").rglob("*.spice"))
    print(f"prepare: a second run of the whole step leaves {len(files)} files untouched")
    stamp = 1_100_000_000_000_000_000
    for path in files:
        os.utime(path, ns=(stamp, stamp))
    prepare(config, shipped[1], JOBS)
    assert [path.stat().st_mtime_ns for path in files] == [stamp] * len(files)


# Union check rows

def union_row(arc: float, union: float, pin: str = "A") -> dict:
    return {"corner": AGED, "cell": "sg13g2_nand3_1", "related_pin": pin, "output": "Y", "when": "",
            "table": "cell_rise", "slew": 0.3294, "load": 0.0648, "arc": arc, "union": union}


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_union_worst_picks_the_larger_difference(order):
    rows = [union_row(1.0, 1.02, "A"), union_row(1.0, 1.05, "B")]
    if order == "large first":
        rows.reverse()
    worst = union_worst(rows)
    print(f"union_worst: +2 % and +5 %, {order}, picks {worst['difference_pct']:.2f} %")
    assert worst["related_pin"] == "B"
    assert worst["difference_pct"] == pytest.approx(5.0)
    assert worst["difference_ps"] == pytest.approx(50.0)


@pytest.mark.parametrize("order", ["negative first", "negative last"])
def test_union_worst_negative_difference(order):
    rows = [union_row(1.0, 0.94, "A"), union_row(1.0, 1.05, "B")]
    if order == "negative last":
        rows.reverse()
    worst = union_worst(rows)
    print(f"union_worst: -6 % beside +5 %, {order}, picks {worst['difference_pct']:.2f} %")
    assert worst["related_pin"] == "A"
    assert worst["difference_pct"] == pytest.approx(-6.0)


def test_union_worst_in_per_cent_not_picoseconds():
    print("union_worst: +10 % of 0.1 ns beats +5 % of 1 ns, though its 10 ps are fewer than 50 ps")
    worst = union_worst([union_row(1.0, 1.05, "B"), union_row(0.1, 0.11, "C")])
    assert worst["related_pin"] == "C"
    assert worst["difference_pct"] == pytest.approx(10.0)


def test_union_worst_empty_raises():
    print("union_worst: no rows raises")
    with pytest.raises(CheckError, match="no union points"):
        union_worst([])


def test_read_union_reads_what_write_union_wrote(tmp_path):
    rows = [union_row(1.0, 1.02, "A"), union_row(0.1, 0.11, "C")]
    path = tmp_path / "checks" / "union.csv"
    write_union(path, rows)
    print(f"read_union: round trip of {len(rows)} rows")
    assert read_union(path) == rows


def test_read_union_missing_file_raises(tmp_path):
    print("read_union: a missing file raises")
    with pytest.raises(CheckError, match="missing"):
        read_union(tmp_path / "union.csv")


GOOD_UNION_ROW = f"{AGED},sg13g2_nand3_1,A,Y,,cell_rise,0.3294,0.0648,0.41,0.42"


@pytest.mark.parametrize("text", [
    "",
    ",".join(UNION_COLUMNS) + "\n",
    ",".join(UNION_COLUMNS[:-1]) + "\n" + GOOD_UNION_ROW.rsplit(",", 1)[0] + "\n",
    ",".join(UNION_COLUMNS) + "\n" + GOOD_UNION_ROW.replace("0.42", "slow") + "\n",
    ",".join(UNION_COLUMNS) + "\n" + GOOD_UNION_ROW.replace("0.42", "-0.42") + "\n",
    ",".join(UNION_COLUMNS) + "\n" + GOOD_UNION_ROW.rsplit(",", 1)[0] + "\n",
], ids=["empty", "header only", "union column missing", "word for value", "negative value", "short row"])
def test_read_union_garbled_file_raises(tmp_path, text):
    print(f"read_union: a garbled file raises ({text.count(chr(10))} lines)")
    path = tmp_path / "union.csv"
    path.write_text(text)
    with pytest.raises(CheckError):
        read_union(path)
