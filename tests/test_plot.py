"""Tests of the ageing shift plot"""

import csv
import math
from pathlib import Path

import pytest
from matplotlib.image import imread

from hazewatch.grid import SAME_POINT, anchors
from hazewatch.plot import DPI, FIGURE_COLUMNS, FIGURE_INCHES, NUMBER_COLUMNS, SHIFTS_MV, PlotError, plot_ageing_shift

CASE = Path(__file__).parent / "cases" / "sweep_small.csv"
COLUMNS = ["corner", "vdd", "cell", "related_pin", "output", "when", "slew", "load", "shift_mv", "cell_rise",
           "rise_transition", "cell_fall", "fall_transition"]

# Kit axes of the two cells in the case
KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
TEMPLATE_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
INV_8_LOADS = [0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4]
CENTRES = {
    "sg13g2_inv_8": anchors(KIT_SLEWS, INV_8_LOADS)["centre"],
    "sg13g2_xor2_1": anchors(KIT_SLEWS, TEMPLATE_LOADS)["centre"],
}

XOR_RISE_1P20 = ("A", "X", "cell_rise", 1.2)
XOR_FALL_1P20 = ("A", "X", "cell_fall", 1.2)


def read_case() -> list[dict]:
    """Rows of the small sweep case, numbers as floats."""
    with open(CASE, newline="") as handle:
        reader = csv.DictReader(handle)
        assert reader.fieldnames == COLUMNS, f"{CASE} has the header {reader.fieldnames}"
        return [{column: float(value) if column in NUMBER_COLUMNS else value for column, value in row.items()}
                for row in reader]


def at_centre(row: dict) -> bool:
    slew, load = CENTRES[row["cell"]]
    return abs(row["slew"] - slew) <= SAME_POINT and abs(row["load"] - load) <= SAME_POINT


def find(rows: list[dict], **match) -> dict:
    """The one centre anchor row that matches every given column."""
    found = [row for row in rows if at_centre(row) and all(row[key] == value for key, value in match.items())]
    assert len(found) == 1, f"{len(found)} centre rows match {match}"
    return found[0]


def test_plot_writes_a_png_of_the_figure_size(tmp_path):
    path = tmp_path / "plots" / "ageing_shift.png"
    print(f"writing the plot of {CASE.name} to {path}")
    plot_ageing_shift(read_case(), CENTRES, path)

    # Read the picture back
    image = imread(path)
    height, width = round(FIGURE_INCHES[1] * DPI), round(FIGURE_INCHES[0] * DPI)
    print(f"  {image.shape[1]} x {image.shape[0]} pixels for {width} x {height}")
    assert image.shape[:2] == (height, width)

    # Count the pixels that are not white
    drawn = (image[:, :, :3] < 0.95).any(axis=2).mean()
    colours = len({tuple(pixel) for pixel in image[::7, ::7, :3].reshape(-1, 3).round(2).tolist()})
    print(f"  {100 * drawn:.1f} % of pixels drawn, {colours} colours in a sample")
    assert drawn > 0.01
    assert colours > 10


def test_plot_puts_cells_in_the_order_the_rows_name_them(tmp_path):
    rows = read_case()
    lines = plot_ageing_shift(rows, CENTRES, tmp_path / "forward.png")
    print(f"cells in row order {list(lines)}")
    assert list(lines) == ["sg13g2_inv_8", "sg13g2_xor2_1"]
    assert len(lines["sg13g2_inv_8"]) == len(lines["sg13g2_xor2_1"]) == 4

    # Reverse the rows, which puts the xor first
    backward = plot_ageing_shift(rows[::-1], CENTRES, tmp_path / "backward.png")
    print(f"cells in reversed row order {list(backward)}")
    assert list(backward) == ["sg13g2_xor2_1", "sg13g2_inv_8"]


def test_default_group_takes_the_slowest_state_at_each_shift(tmp_path):
    lines = plot_ageing_shift(read_case(), CENTRES, tmp_path / "plot.png")["sg13g2_xor2_1"]

    # Worked from the case at 1.20 V, centre anchor 0.3294 ns and 0.0648 pF.
    # cell_rise at 0 mV is 0.1000 ns for !B and 0.0980 ns for B, so the default group holds 0.1000 ns.
    # At 10 mV it is 0.1060 ns for !B and 0.1100 ns for B, so B is now the slowest, at 0.1100 ns.
    # The line reads 0.1100 / 0.1000 - 1 = +10.0 %. Either state alone would read +6.0 % (!B) or +12.2 % (B).
    rise = lines[XOR_RISE_1P20]
    print(f"xor2 A->X cell_rise at 1.20 V: {[round(value, 4) for value in rise]} %")
    assert rise[0] == 0
    assert rise[SHIFTS_MV.index(10)] == pytest.approx(10.0, abs=1e-9)

    # cell_fall at 0 mV is 0.0850 ns for !B and 0.0860 ns for B, at 50 mV 0.0870 ns and 0.08605 ns.
    # The slowest state turns from B to !B, and the line reads 0.0870 / 0.0860 - 1 = +1.163 %.
    fall = lines[XOR_FALL_1P20]
    print(f"xor2 A->X cell_fall at 1.20 V: {[round(value, 4) for value in fall]} %")
    assert fall[SHIFTS_MV.index(50)] == pytest.approx(100 * (0.0870 / 0.0860 - 1), abs=1e-9)

    # Check every point against the rows
    rows = read_case()
    for (pin, output, edge, vdd), values in lines.items():
        for shift, value in zip(SHIFTS_MV, values):
            slowest, fresh = (max(find(rows, cell="sg13g2_xor2_1", vdd=vdd, when=when, shift_mv=step)[edge]
                                  for when in ("!B", "B")) for step in (shift, 0))
            assert value == pytest.approx(100 * (slowest / fresh - 1), abs=1e-9)


@pytest.mark.parametrize("order", ["as written", "states swapped"])
def test_default_group_does_not_depend_on_the_state_order(tmp_path, order):
    rows = read_case()
    if order == "states swapped":
        rows = sorted(rows, key=lambda row: row["when"] != "B")
    print(f"xor2 rows with the side states {order}")
    lines = plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")["sg13g2_xor2_1"]
    assert lines[XOR_RISE_1P20][SHIFTS_MV.index(10)] == pytest.approx(10.0, abs=1e-9)
    assert lines[XOR_FALL_1P20][SHIFTS_MV.index(50)] == pytest.approx(100 * (0.0870 / 0.0860 - 1), abs=1e-9)


def test_plot_reads_only_the_centre_anchor(tmp_path):
    rows = read_case()
    before = plot_ageing_shift(rows, CENTRES, tmp_path / "before.png")

    # Slow every row off the centre anchor
    for row in rows:
        if not at_centre(row):
            row["cell_rise"] *= 3
    after = plot_ageing_shift(rows, CENTRES, tmp_path / "after.png")
    print("rows off the centre anchor leave the lines unchanged")
    assert after == before


def test_plot_refuses_empty_rows(tmp_path):
    print("no rows raises")
    with pytest.raises(PlotError, match="no sweep rows"):
        plot_ageing_shift([], CENTRES, tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()


def test_plot_refuses_a_cell_without_its_centre_anchor(tmp_path):
    rows = [row for row in read_case() if not (row["cell"] == "sg13g2_inv_8" and at_centre(row))]
    print(f"sg13g2_inv_8 without rows at {CENTRES['sg13g2_inv_8']} raises")
    with pytest.raises(PlotError, match="sg13g2_inv_8 has no row at its centre anchor"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


@pytest.mark.parametrize("offset, fails", [(0.5 * SAME_POINT, False), (2 * SAME_POINT, True)],
                         ids=["inside", "just-past"])
def test_plot_matches_the_centre_anchor_within_the_same_point(tmp_path, offset, fails):
    slew, load = CENTRES["sg13g2_xor2_1"]
    centres = dict(CENTRES, sg13g2_xor2_1=(slew, load + offset))
    print(f"centre load moved by {offset:g} pF, {'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(PlotError, match="sg13g2_xor2_1 has no row at its centre anchor"):
            plot_ageing_shift(read_case(), centres, tmp_path / "plot.png")
    else:
        plot_ageing_shift(read_case(), centres, tmp_path / "plot.png")


def test_plot_refuses_a_cell_without_a_centre_anchor(tmp_path):
    centres = {"sg13g2_xor2_1": CENTRES["sg13g2_xor2_1"]}
    print("rows of a cell with no centre anchor given raise")
    with pytest.raises(PlotError, match="no centre anchor given for sg13g2_inv_8"):
        plot_ageing_shift(read_case(), centres, tmp_path / "plot.png")


def test_plot_refuses_a_centre_anchor_without_rows(tmp_path):
    centres = dict(CENTRES, sg13g2_nand3_1=CENTRES["sg13g2_xor2_1"])
    print("a centre anchor of a cell with no rows raises")
    with pytest.raises(PlotError, match="no sweep rows for sg13g2_nand3_1"):
        plot_ageing_shift(read_case(), centres, tmp_path / "plot.png")


@pytest.mark.parametrize("centre", [None, (0.3294,), (0.3294, math.nan), ("0.3294", 0.0648)])
def test_plot_refuses_a_garbled_centre_anchor(tmp_path, centre):
    print(f"centre anchor {centre!r} raises")
    with pytest.raises(PlotError, match="not a \\(slew, load\\) pair"):
        plot_ageing_shift(read_case(), dict(CENTRES, sg13g2_xor2_1=centre), tmp_path / "plot.png")


@pytest.mark.parametrize("shift", SHIFTS_MV)
@pytest.mark.parametrize("cell, when, vdd", [("sg13g2_inv_8", "", 1.2), ("sg13g2_xor2_1", "B", 1.08)])
def test_plot_refuses_a_missing_shift(tmp_path, shift, cell, when, vdd):
    rows = read_case()
    rows.remove(find(rows, cell=cell, when=when, vdd=vdd, shift_mv=shift))
    print(f"{cell} when {when!r} at {vdd} V without its {shift} mV row raises")
    with pytest.raises(PlotError, match=f"lacks the shifts \\[{shift}\\] mV"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


@pytest.mark.parametrize("value", [0.0, -0.001, math.nan, math.inf, None, "0.1"],
                         ids=["zero", "negative", "nan", "inf", "none", "text"])
@pytest.mark.parametrize("column", FIGURE_COLUMNS)
def test_plot_refuses_a_figure_that_is_not_finite_positive(tmp_path, column, value):
    rows = read_case()
    find(rows, cell="sg13g2_xor2_1", when="!B", vdd=1.08, shift_mv=30)[column] = value
    print(f"{column} of {value!r} raises")
    with pytest.raises(PlotError, match=column):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


def test_plot_takes_a_small_positive_figure(tmp_path):
    rows = read_case()
    rows[0]["fall_transition"] = 1e-12
    print("a figure of 1e-12 ns off the centre anchor passes")
    plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


def test_plot_refuses_a_missing_column(tmp_path):
    rows = read_case()
    del rows[5]["cell_fall"]
    print("a row without cell_fall raises")
    with pytest.raises(PlotError, match="sweep row 6 lacks cell_fall"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


def test_plot_refuses_a_shift_off_the_sweep(tmp_path):
    rows = read_case()
    rows[3]["shift_mv"] = 25.0
    print("a row at 25 mV raises")
    with pytest.raises(PlotError, match="shift 25.0 mV is not a sweep step"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


def test_plot_refuses_a_repeated_row(tmp_path):
    rows = read_case()
    rows.append(dict(find(rows, cell="sg13g2_xor2_1", when="B", vdd=1.2, shift_mv=20)))
    print("two rows of one state, supply and shift at the centre anchor raise")
    with pytest.raises(PlotError, match="two rows at 20.0 mV"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


def test_plot_refuses_an_arc_missing_at_one_supply(tmp_path):
    rows = [row for row in read_case() if not (row["cell"] == "sg13g2_inv_8" and row["vdd"] == 1.08)]
    print("sg13g2_inv_8 with no row at 1.08 V raises")
    with pytest.raises(PlotError, match="sg13g2_inv_8 A->Y has no row at 1.08 V"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


def test_plot_refuses_side_states_that_differ_between_supplies(tmp_path):
    rows = [row for row in read_case() if not (row["when"] == "B" and row["vdd"] == 1.08)]
    print("sg13g2_xor2_1 A->X with state B at 1.20 V only raises")
    with pytest.raises(PlotError, match="has side states"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


def test_plot_refuses_two_corners_at_one_supply(tmp_path):
    rows = read_case()
    rows[0]["corner"] = "fresh_1p20"
    print("two corner names at 1.2 V raise")
    with pytest.raises(PlotError, match="share the supply 1.2 V"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "plot.png")


def test_other_steps_plot_when_given(tmp_path):
    print("plot: rows at 0, 25 and 50 mV plot with those steps and fail with the default ones")
    rows = [dict(row) for row in read_case() if row["shift_mv"] in (0.0, 20.0, 50.0)]
    for row in rows:
        if row["shift_mv"] == 20.0:
            row["shift_mv"] = 25.0
    lines = plot_ageing_shift(rows, CENTRES, tmp_path / "steps.png", (0.0, 25.0, 50.0))
    assert all(len(values) == 3 for cell in lines.values() for values in cell.values())
    with pytest.raises(PlotError, match="not a sweep step"):
        plot_ageing_shift(rows, CENTRES, tmp_path / "default.png")


@pytest.mark.parametrize("shifts", [(10.0, 50.0), (0.0, 50.0, 25.0), ()], ids=["no zero", "falling", "empty"])
def test_garbled_steps_fail(tmp_path, shifts):
    with pytest.raises(PlotError):
        plot_ageing_shift(read_case(), CENTRES, tmp_path / "bad.png", shifts)
