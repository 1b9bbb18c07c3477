"""Tests of the unseen-point and resolution checks and the pending list"""

from pathlib import Path

import pytest

from hazewatch.checks import (
    RESOLUTION_COLUMNS,
    UNSEEN_COLUMNS,
    CheckError,
    accuracy_rows,
    read_pending,
    read_resolution,
    read_unseen,
    resolution_errors,
    unseen_errors,
    write_resolution,
    write_unseen,
)

CASES = Path(__file__).parent / "cases"
LIBERTY = CASES / "checks_a21oi.lib"
CELL = "sg13g2_a21oi_1"
CORNER = "fresh_1p20"
HEADER = ",".join(UNSEEN_COLUMNS)
GOOD_ROW = "fresh_1p20,sg13g2_a21oi_1,B1,Y,,cell_rise,0.2,0.06,0.65"
RESOLUTION_HEADER = ",".join(RESOLUTION_COLUMNS)
GOOD_RESOLUTION_ROW = "fresh_1p20,sg13g2_a21oi_1,B1,Y,,cell_rise,0.3294,0.0648,0.4021,0.4018"

# Share of the unseen bound the bench may differ from its reference by
RESOLUTION_SHARE = 0.1


def unseen_row(table: str, measured: float, when: str = "", **overrides) -> dict:
    """One unseen point of B1->Y at (0.2 ns, 0.06 pF), a quarter along slew and half along load."""
    row = {"corner": CORNER, "cell": CELL, "related_pin": "B1", "output": "Y", "when": when, "table": table,
           "slew": 0.2, "load": 0.06, "measured": measured}
    row.update(overrides)
    return row


def errors(rows: list[dict]):
    return unseen_errors(LIBERTY, rows, CORNER, 5, 2)


def write_csv(tmp_path, text: str) -> Path:
    path = tmp_path / "unseen.csv"
    path.write_text(text)
    return path


def test_read_unseen_good_file(tmp_path):
    path = write_csv(tmp_path, f"{HEADER}\n{GOOD_ROW}\nfresh_1p20,{CELL},B1,Y,A1&!A2,cell_fall,0.3,0.11,0.014\n")
    rows = read_unseen(path)
    print(f"read {len(rows)} unseen rows")
    assert rows == [
        {"corner": CORNER, "cell": CELL, "related_pin": "B1", "output": "Y", "when": "", "table": "cell_rise",
         "slew": 0.2, "load": 0.06, "measured": 0.65},
        {"corner": CORNER, "cell": CELL, "related_pin": "B1", "output": "Y", "when": "A1&!A2", "table": "cell_fall",
         "slew": 0.3, "load": 0.11, "measured": 0.014},
    ]


def test_read_unseen_reads_what_write_unseen_wrote(tmp_path):
    rows = [unseen_row("cell_rise", 0.65), unseen_row("cell_fall", 0.014, when="A1&!A2", slew=0.3)]
    path = tmp_path / "checks" / "unseen.csv"
    write_unseen(path, rows)
    print(f"round trip of {len(rows)} rows through {path.name}")
    assert read_unseen(path) == rows


def test_read_unseen_missing_file(tmp_path):
    print("missing unseen file must raise")
    with pytest.raises(CheckError, match="missing"):
        read_unseen(tmp_path / "unseen.csv")


@pytest.mark.parametrize(
    "text, match",
    [
        ("", "columns"),
        (f"{HEADER}\n", "no points"),
        (HEADER.replace(",when", "") + "\nfresh_1p20,sg13g2_a21oi_1,B1,Y,cell_rise,0.2,0.06,0.65\n", "columns"),
        (HEADER.replace("slew,load", "load,slew") + f"\n{GOOD_ROW}\n", "columns"),
        (f"{HEADER},note\n{GOOD_ROW},x\n", "columns"),
        (f"{HEADER}\n{GOOD_ROW.replace(',0.65', ',fast')}\n", ":2:"),
        (f"{HEADER}\n{GOOD_ROW}\n{GOOD_ROW.replace(',0.2,', ',,')}\n", ":3:"),
        (f"{HEADER}\n{GOOD_ROW.rsplit(',', 1)[0]}\n", ":2:"),
        (f"{HEADER}\n{GOOD_ROW.replace(',0.65', ',nan')}\n", "out of range"),
        (f"{HEADER}\n{GOOD_ROW.replace(',0.06,', ',inf,')}\n", "out of range"),
        (f"{HEADER}\n{GOOD_ROW.replace(',0.65', ',0')}\n", "out of range"),
        (f"{HEADER}\n{GOOD_ROW.replace(',0.65', ',-0.65')}\n", "out of range"),
        (f"{HEADER}\n{GOOD_ROW.replace(',0.2,', ',0,')}\n", "out of range"),
        (f"{HEADER}\n{GOOD_ROW.replace(',0.06,', ',-0.06,')}\n", "out of range"),
    ],
    ids=["empty", "header only", "column missing", "columns swapped", "extra column", "word for value",
         "empty slew", "short row", "nan measured", "infinite load", "zero measured", "negative measured",
         "zero slew", "negative load"],
)
def test_read_unseen_garbled_file(tmp_path, text, match):
    print(f"garbled unseen file must raise ({match})")
    with pytest.raises(CheckError, match=match):
        read_unseen(write_csv(tmp_path, text))


def test_read_unseen_row_with_extra_value(tmp_path):
    print("row with a tenth value must raise")
    with pytest.raises(CheckError):
        read_unseen(write_csv(tmp_path, f"{HEADER}\n{GOOD_ROW},0.7\n"))


@pytest.mark.parametrize(
    "table, measured, missed",
    [
        # Bound the 0.65 ns table value by 5 % of the measure, 31 ps or more
        ("cell_rise", 0.6191, False),
        ("cell_rise", 0.6190, True),
        ("cell_rise", 0.6842, False),
        ("cell_rise", 0.6843, True),
        # Bound the 13 ps table value by 2 ps, 5 % being under 0.8 ps
        ("cell_fall", 0.01101, False),
        ("cell_fall", 0.01099, True),
        ("cell_fall", 0.01499, False),
        ("cell_fall", 0.01501, True),
    ],
)
def test_unseen_errors_just_inside_and_just_past(table, measured, missed):
    worst, misses, compared = errors([unseen_row(table, measured)])
    print(f"{table} measured {measured} ns: error {worst['error_ps']:+.2f} ps, ratio {worst['ratio']:.4f}")
    assert compared == 1
    assert worst["table_value"] == pytest.approx(0.65 if table == "cell_rise" else 0.013)
    assert (worst["ratio"] > 1) is missed
    assert [miss["measured"] for miss in misses] == ([measured] if missed else [])


def test_unseen_errors_reads_the_when_group():
    # Find 0.75 ns and 14 ps in the A1&!A2 group, 0.1 ns and 1 ps above the default group
    rows = [unseen_row("cell_rise", 0.75, when="A1&!A2"), unseen_row("cell_fall", 0.014, when="A1&!A2")]
    worst, misses, compared = errors(rows)
    print(f"when group rows: worst ratio {worst['ratio']:.4f}")
    assert compared == 2
    assert misses == []
    assert worst["ratio"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_unseen_errors_picks_the_worst_ratio(order):
    # Take 10 ps over a 32 ps bound against 1 ps over a 2 ps bound
    rise = unseen_row("cell_rise", 0.64)
    fall = unseen_row("cell_fall", 0.012)
    rows = [rise, fall] if order == "rise first" else [fall, rise]
    worst, misses, compared = errors(rows)
    print(f"{order}: worst {worst['table']} at {worst['ratio']:.4f} of its bound")
    assert compared == 2
    assert misses == []
    assert worst["table"] == "cell_fall"
    assert worst["ratio"] == pytest.approx(0.5)
    assert worst["error_ps"] == pytest.approx(1.0)
    assert worst["error_pct"] == pytest.approx(100 / 12)


@pytest.mark.parametrize(
    "overrides",
    [{"when": "!A1&!A2"}, {"related_pin": "A1"}, {"output": "X"}, {"table": "rise_transition"}],
    ids=["when", "related pin", "output", "table"],
)
def test_unseen_errors_group_missing_from_liberty(overrides):
    print(f"row with {overrides} not in the Liberty must raise")
    rows = [unseen_row("cell_rise", 0.65), {**unseen_row("cell_rise", 0.65), **overrides}]
    with pytest.raises(CheckError, match="no "):
        errors(rows)


def test_unseen_errors_skips_other_corners_and_cells():
    # Leave out a cell the Liberty does not hold, as cli run does for a cell that missed
    rows = [unseen_row("cell_rise", 0.65), unseen_row("cell_rise", 0.1, corner="fresh_1p08"),
            unseen_row("cell_rise", 0.1, cell="sg13g2_nor2_2")]
    worst, misses, compared = errors(rows)
    print(f"{compared} of {len(rows)} rows compared")
    assert compared == 1
    assert misses == []


@pytest.mark.parametrize(
    "rows",
    [[], [unseen_row("cell_rise", 0.65, corner="fresh_1p08")], [unseen_row("cell_rise", 0.65, cell="sg13g2_nor2_2")]],
    ids=["no rows", "other corner", "other cell"],
)
def test_unseen_errors_without_a_matching_row(rows):
    print(f"{len(rows)} rows and none of {CELL} at {CORNER} must raise")
    with pytest.raises(CheckError, match="no unseen point"):
        errors(rows)


def test_unseen_errors_missing_liberty(tmp_path):
    print("missing Liberty must raise")
    with pytest.raises(FileNotFoundError):
        unseen_errors(tmp_path / "fresh_1p20.lib", [unseen_row("cell_rise", 0.65)], CORNER, 5, 2)


def resolution_row(table: str, bench: float, reference: float, **overrides) -> dict:
    """One resolution point of B1->Y at the centre anchor (0.3294 ns, 0.0648 pF)."""
    row = {"corner": CORNER, "cell": CELL, "related_pin": "B1", "output": "Y", "when": "", "table": table,
           "slew": 0.3294, "load": 0.0648, "bench": bench, "reference": reference}
    row.update(overrides)
    return row


def write_resolution_csv(tmp_path, text: str) -> Path:
    path = tmp_path / "resolution.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "bench, reference, missed",
    [
        # Allow 0.1 of 5 % of 1 ns, 5 ps
        (1.00499, 1.0, False),
        (1.00501, 1.0, True),
        (0.99501, 1.0, False),
        (0.99499, 1.0, True),
        # Allow 0.1 of 2 ps near 10 ps, 5 % being 0.5 ps
        (0.01019, 0.01, False),
        (0.01021, 0.01, True),
        (0.00981, 0.01, False),
        (0.00979, 0.01, True),
    ],
)
def test_resolution_errors_just_inside_and_just_past(bench, reference, missed):
    row = resolution_row("cell_rise", bench, reference)
    worst, misses = resolution_errors([row], 5, 2, RESOLUTION_SHARE)
    print(f"bench {bench} ns against reference {reference} ns: {worst['difference_ps']:+.2f} ps, "
          f"ratio {worst['ratio']:.4f}")
    assert worst["difference_ps"] == pytest.approx((bench - reference) * 1000)
    assert (worst["ratio"] > RESOLUTION_SHARE) is missed
    assert [miss["bench"] for miss in misses] == ([bench] if missed else [])


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_resolution_errors_picks_the_worst_ratio(order):
    # Take 3 ps over a 50 ps bound against 0.15 ps over a 2 ps bound
    rise = resolution_row("cell_rise", 1.003, 1.0)
    fall = resolution_row("cell_fall", 0.01015, 0.01)
    rows = [rise, fall] if order == "rise first" else [fall, rise]
    worst, misses = resolution_errors(rows, 5, 2, RESOLUTION_SHARE)
    print(f"{order}: worst {worst['table']} at {worst['ratio']:.4f} of its bound")
    assert misses == []
    assert worst["table"] == "cell_fall"
    assert worst["ratio"] == pytest.approx(0.075)
    assert worst["difference_ps"] == pytest.approx(0.15)


def test_resolution_errors_without_rows():
    print("no resolution rows must raise")
    with pytest.raises(CheckError, match="no resolution points"):
        resolution_errors([], 5, 2, RESOLUTION_SHARE)


def test_read_resolution_reads_what_write_resolution_wrote(tmp_path):
    rows = [resolution_row("cell_rise", 0.4021, 0.4018),
            resolution_row("fall_transition", 0.0123, 0.0124, when="A1&!A2", slew=2.5074, load=0.3)]
    path = tmp_path / "checks" / "resolution.csv"
    write_resolution(path, rows)
    print(f"round trip of {len(rows)} rows through {path.name}")
    assert read_resolution(path) == rows


def test_read_resolution_missing_file(tmp_path):
    print("missing resolution file must raise")
    with pytest.raises(CheckError, match="missing"):
        read_resolution(tmp_path / "resolution.csv")


@pytest.mark.parametrize(
    "text, match",
    [
        (f"{HEADER}\n{GOOD_ROW}\n", "columns"),
        (RESOLUTION_HEADER.replace("bench,reference", "reference,bench") + f"\n{GOOD_RESOLUTION_ROW}\n", "columns"),
        (f"{RESOLUTION_HEADER}\n", "no points"),
        (f"{RESOLUTION_HEADER}\n{GOOD_RESOLUTION_ROW.replace(',0.4018', ',slow')}\n", ":2:"),
        (f"{RESOLUTION_HEADER}\n{GOOD_RESOLUTION_ROW}\n{GOOD_RESOLUTION_ROW.rsplit(',', 1)[0]}\n", ":3:"),
        (f"{RESOLUTION_HEADER}\n{GOOD_RESOLUTION_ROW},0.4019\n", ":2:"),
        (f"{RESOLUTION_HEADER}\n{GOOD_RESOLUTION_ROW.replace(',0.4021,', ',nan,')}\n", "out of range"),
        (f"{RESOLUTION_HEADER}\n{GOOD_RESOLUTION_ROW.replace(',0.4018', ',0')}\n", "out of range"),
    ],
    ids=["unseen columns", "columns swapped", "header only", "word for reference", "short row", "long row",
         "nan bench", "zero reference"],
)
def test_read_resolution_garbled_file(tmp_path, text, match):
    print(f"garbled resolution file must raise ({match})")
    with pytest.raises(CheckError, match=match):
        read_resolution(write_resolution_csv(tmp_path, text))


def test_read_pending_skips_comments_and_blank_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text(
        "# gates not built yet\n"
        "\n"
        "   \n"
        "    # indented comment\n"
        "hazewatch:sdf       not built: SDF read-back (step 2)\n"
        "  fresh:liberty:sg13g2_buf_1/fresh_1p08/present\tnot characterised yet  \n"
    )
    rows = read_pending(path)
    print(f"read {len(rows)} pending rows")
    assert rows == [
        ("hazewatch:sdf", "not built: SDF read-back (step 2)"),
        ("fresh:liberty:sg13g2_buf_1/fresh_1p08/present", "not characterised yet"),
    ]


@pytest.mark.parametrize("line", ["hazewatch:sdf", "hazewatch:sdf   ", "  hazewatch:sdf\t"])
def test_read_pending_row_without_reason(tmp_path, line):
    print(f"pending row {line!r} without a reason must raise")
    path = tmp_path / "pending"
    path.write_text(f"# gates\nhazewatch:mapping   not built\n{line}\n")
    with pytest.raises(CheckError, match=":3: row without a reason"):
        read_pending(path)


def test_accuracy_rows_find_gates_and_not_near_misses():
    rows = [(key, "reason") for key in (
        "hazewatch:unseen", "fresh:reference:sg13g2_inv_8", "aged:arcs", "hazewatch:paths:chain",
        "hazewatch:unseenx", "hazewatch:unsee", "fresh:liberty:sg13g2_inv_8", "fresh:referencex:sg13g2_inv_8",
        "aged:reference_old", "hazewatch:sdf", "hazewatch:resolution", "hazewatch:target:cpu",
    )]
    found = accuracy_rows(rows)
    print(f"accuracy rows {found}")
    assert found == ["hazewatch:unseen", "fresh:reference:sg13g2_inv_8", "aged:arcs", "hazewatch:paths:chain",
                     "hazewatch:resolution"]
