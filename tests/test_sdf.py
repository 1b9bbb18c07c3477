"""SDF write and read-back check tests"""

import dataclasses
import os
import shutil
import sys
from pathlib import Path

import pytest

from hazewatch import sdf
from hazewatch.liberty import GroupRecord

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sdf_cells.lib"
PAIR = CASES / "sdf_pair.v"
XOR_ONLY = CASES / "sdf_xor_only.v"
RISE_SLEW = 0.0816
FALL_SLEW = 0.0730
LOAD = 0.02

# Give the default group the plan's known case: A falling to X falling reads 149.8 ps before the SDF,
# and the writer keeps A rising to X falling at 154.0 ps
BEFORE = {
    ("-", "fall", "fall"): "0.149800",
    ("-", "rise", "fall"): "0.154000",
    ("-", "rise", "rise"): "0.137043",
    ("-", "fall", "rise"): "0.133522",
    ("B", "rise", "fall"): "0.091391",
    ("B", "fall", "rise"): "0.108512",
    ("!B", "rise", "rise"): "0.137043",
    ("!B", "fall", "fall"): "0.149800",
}
SDF_VALUES = {"-": ("0.1335", "0.1540"), "B": ("0.1085", "0.0914"), "!B": ("0.1370", "0.1498")}
SENSES = {"-": "non_unate", "B": "negative_unate", "!B": "positive_unate"}
SDF_CONDITIONS = {"B": "B == 1'b1", "!B": "B == 1'b0"}
GROUPS = [
    GroupRecord("sg13g2_xor2_1", "X", "A", "positive_unate", "!B", "B == 1'b0"),
    GroupRecord("sg13g2_xor2_1", "X", "A", "negative_unate", "B", "B == 1'b1"),
    GroupRecord("sg13g2_xor2_1", "X", "A", "non_unate", None, None),
]


def arc_lines(values: dict, flags: dict | None = None) -> list[str]:
    """Report lines of instance x1, each arc with one delay for min and max."""
    flags = flags or {}
    return [f"arc x1 sg13g2_xor2_1 A X {condition} {SENSES[condition]} {from_edge} {to_edge} "
            f"{value} {flags.get(key, '1')} {value} {flags.get(key, '1')}"
            for key, value in values.items() for condition, from_edge, to_edge in [key]]


def sdf_text(values: dict, entries: list[str] | None = None) -> str:
    """An SDF laid out as OpenSTA writes it, with the default IOPATH first."""
    lines = []
    for condition in entries or list(values):
        rise, fall = values[condition]
        iopath = f"(IOPATH A X ({rise}::{rise}) ({fall}::{fall}))"
        lines.append(f"    {iopath}" if condition == "-" else f"    (COND {SDF_CONDITIONS[condition]}\n     {iopath})")
    return "\n".join([
        "(DELAYFILE", ' (SDFVERSION "3.0")', ' (DESIGN "case")', ' (VENDOR "Parallax")', ' (PROGRAM "STA")',
        ' (VERSION "3.1.0")', " (DIVIDER /)", " (VOLTAGE 1.200::1.200)", ' (PROCESS "1.000::1.000")',
        " (TEMPERATURE 25.000::25.000)", " (TIMESCALE 1ns)",
        " (CELL", '  (CELLTYPE "case")', "  (INSTANCE)", "  (DELAY", "   (ABSOLUTE",
        "    (INTERCONNECT a x1/A (0.0000::0.0000))", "   )", "  )", " )",
        " (CELL", '  (CELLTYPE "sg13g2_xor2_1")', "  (INSTANCE x1)", "  (DELAY", "   (ABSOLUTE",
        *lines, "   )", "  )", " )", ")",
    ]) + "\n"


def read_back(values: dict) -> dict:
    """The delays each arc reads back from an SDF of these values."""
    return {(condition, from_edge, to_edge): f"{values[condition][0 if to_edge == 'rise' else 1]}00"
            for condition, from_edge, to_edge in BEFORE}


def judge(before=None, values=None, after=None, flags=None, entries=None, groups=GROUPS) -> sdf.Outcome:
    """Parse made-up reports and SDF and compare them."""
    before = before or BEFORE
    values = values or SDF_VALUES
    after = after or read_back(values)
    outcome = sdf.compare(sdf.parse_arcs(arc_lines(before), "before"), sdf.parse_arcs(arc_lines(after, flags), "after"),
                          sdf.parse_sdf(sdf_text(values, entries), "case.sdf"), groups)
    print(f"{outcome.arcs} arcs, {outcome.conditions} COND, limits "
          f"{[(limit.arc, limit.bound, limit.difference_ps) for limit in outcome.limits]}, failures {outcome.failures}")
    return outcome


def test_clean_read_back_passes_with_the_known_format_limit():
    outcome = judge()
    assert outcome.failures == []
    assert (outcome.arcs, outcome.conditions) == (8, 2)
    differences = {(limit.arc, limit.bound): limit.difference_ps for limit in outcome.limits}
    assert differences == {
        ("x1 A fall to X fall", "min"): 4.2, ("x1 A fall to X fall", "max"): 4.2,
        ("x1 A rise to X rise", "min"): -3.543, ("x1 A rise to X rise", "max"): -3.543,
    }


@pytest.mark.parametrize("kept, other", [("rise", "fall"), ("fall", "rise")])
def test_kept_arc_is_the_one_the_sdf_holds_in_either_order(kept, other):
    before = dict(BEFORE)
    before["-", kept, "fall"], before["-", other, "fall"] = "0.154000", "0.149800"
    outcome = judge(before=before)
    assert outcome.failures == []
    assert {limit.arc for limit in outcome.limits if limit.arc.endswith("X fall")} == {f"x1 A {other} to X fall"}


@pytest.mark.parametrize("value, passes", [("0.091452", True), ("0.091453", False),
                                           ("0.091348", True), ("0.091347", False)])
def test_cond_delay_just_inside_and_just_past_the_rounding(value, passes):
    before = dict(BEFORE)
    before["B", "rise", "fall"] = value
    outcome = judge(before=before)
    assert (outcome.failures == []) == passes


def test_cond_delay_off_fails():
    values = dict(SDF_VALUES)
    values["B"] = ("0.1085", "0.0920")
    outcome = judge(values=values)
    assert any("x1 A to X when B to fall" in failure and "matches no arc" in failure for failure in outcome.failures)


def test_cond_entry_missing_fails():
    values = {condition: value for condition, value in SDF_VALUES.items() if condition != "B"}
    after = read_back(SDF_VALUES)
    outcome = judge(values=values, after=after)
    assert any("0 COND B == 1'b1 entries" in failure for failure in outcome.failures)


def test_default_value_that_matches_no_arc_fails():
    values = dict(SDF_VALUES)
    values["-"] = ("0.1335", "0.1600")
    outcome = judge(values=values)
    assert any("default group to fall" in failure and "matches no arc" in failure for failure in outcome.failures)


def test_arc_that_does_not_read_the_sdf_value_fails():
    # The default group's value stands on a when group, as if the unconditional IOPATH came last
    after = read_back(SDF_VALUES)
    after["B", "rise", "fall"] = "0.154000"
    outcome = judge(after=after)
    assert any("reads back 0.154000 ns, the COND B == 1'b1 holds 0.091400 ns" in failure
               for failure in outcome.failures)


def test_other_edge_of_the_default_group_must_share_the_value():
    after = read_back(SDF_VALUES)
    after["-", "fall", "fall"] = "0.149800"
    outcome = judge(after=after)
    assert any("input fall reads back 0.149800 ns" in failure for failure in outcome.failures)


def test_unannotated_arc_fails():
    outcome = judge(flags={("!B", "fall", "fall"): "0"})
    assert any("not annotated" in failure for failure in outcome.failures)


def test_when_group_without_sdf_cond_fails():
    groups = [dataclasses.replace(group, sdf_cond=None) if group.when == "B" else group for group in GROUPS]
    assert sdf.condition_problems(groups) == ["sg13g2_xor2_1 A to X when B has no sdf_cond"]
    outcome = judge(groups=groups)
    assert any("gives no sdf_cond" in failure for failure in outcome.failures)


def test_second_unconditional_entry_fails():
    outcome = judge(entries=["-", "-", "B", "!B"])
    assert any("2 unconditional IOPATH entries" in failure for failure in outcome.failures)


def test_liberty_group_without_arcs_fails():
    before = {key: value for key, value in BEFORE.items() if key[0] != "!B"}
    after = {key: value for key, value in read_back(SDF_VALUES).items() if key[0] != "!B"}
    outcome = judge(before=before, after=after, entries=["-", "B"])
    assert any("when !B of the Liberty has no arc" in failure for failure in outcome.failures)


def test_default_group_lacking_an_arc_fails():
    before = {key: value for key, value in BEFORE.items() if key != ("-", "fall", "fall")}
    after = {key: value for key, value in read_back(SDF_VALUES).items() if key != ("-", "fall", "fall")}
    outcome = judge(before=before, after=after)
    assert any("OpenSTA gives non_unate arcs" in failure for failure in outcome.failures)


def test_arc_missing_after_the_sdf_fails():
    after = {key: value for key, value in read_back(SDF_VALUES).items() if key[0] != "B"}
    outcome = judge(after=after)
    assert outcome.failures == ["x1 A to X when B is missing after the SDF"]


GOOD_ARC = "arc x1 sg13g2_xor2_1 A X - non_unate fall fall 0.149800 0 0.149800 0"


@pytest.mark.parametrize("line", [
    "arc x1 sg13g2_xor2_1 A X - non_unate fall fall 0.1498 0 0.149800 0",
    "arc x1 sg13g2_xor2_1 A X - non_unate fall down 0.149800 0 0.149800 0",
    "arc x1 sg13g2_xor2_1 A X - unate fall fall 0.149800 0 0.149800 0",
    "arc x1 sg13g2_xor2_1 A X - non_unate fall fall 0.149800 2 0.149800 0",
    "arc x1 sg13g2_xor2_1 A X - non_unate fall fall 0.149800 0 0.149800",
    "arc x1 sg13g2_xor2_1 A X - non_unate fall fall 0.149800 0 0.149800 0 extra",
    "arc x1 sg13g2_xor2_1 A X - non_unate fall fall nan 0 0.149800 0",
    "Annotated Arcs",
])
def test_garbled_arc_line_fails(line):
    with pytest.raises(sdf.SdfError) as error:
        sdf.parse_arcs([GOOD_ARC, line], "report")
    print(error.value)


def test_repeated_or_missing_arcs_fail():
    for lines in ([GOOD_ARC, GOOD_ARC], [], [""],
                  [GOOD_ARC, GOOD_ARC.replace("sg13g2_xor2_1", "sg13g2_mux2_1").replace("fall fall", "rise fall")]):
        with pytest.raises(sdf.SdfError) as error:
            sdf.parse_arcs(lines, "report")
        print(error.value)


def slew_line(pin: str, rise: str, fall: str, cell: str = "sg13g2_xor2_1") -> str:
    return f"slew x1 {cell} {pin} {rise} {fall} {rise} {fall}"


@pytest.mark.parametrize("rise, fall, counted", [
    ("0.081600", "0.080600", True), ("0.080600", "0.081600", True),
    ("0.081600", "0.080601", False), ("0.080601", "0.081600", False),
])
def test_slews_just_apart_and_just_too_close(rise, fall, counted):
    slews = sdf.parse_slews([slew_line("A", rise, fall), slew_line("Y", rise, fall)], "report")
    assert sdf.watched_slews(slews) == {"sg13g2_xor2_1": int(counted), "sg13g2_mux2_1": 0}


def test_slews_on_other_pins_do_not_count():
    lines = [slew_line("A0", "0.081600", "0.073000", "sg13g2_mux2_1"),
             slew_line("S", "0.081600", "0.073000", "sg13g2_mux2_1"),
             slew_line("A", "0.081600", "0.073000", "sg13g2_buf_1")]
    assert sdf.watched_slews(sdf.parse_slews(lines, "report")) == {"sg13g2_xor2_1": 0, "sg13g2_mux2_1": 1}


@pytest.mark.parametrize("lines", [[], ["slew x1 sg13g2_xor2_1 A 0.0816 0.073000 0.081600 0.073000"],
                                   [slew_line("A", "0.081600", "0.073000")] * 2])
def test_garbled_slews_fail(lines):
    with pytest.raises(sdf.SdfError) as error:
        sdf.parse_slews(lines, "report")
    print(error.value)


def test_sdf_entries_are_read():
    iopaths = sdf.parse_sdf(sdf_text(SDF_VALUES), "case.sdf")
    assert [(iopath.instance, iopath.cell, iopath.condition) for iopath in iopaths] == [
        ("x1", "sg13g2_xor2_1", None), ("x1", "sg13g2_xor2_1", "B == 1'b1"), ("x1", "sg13g2_xor2_1", "B == 1'b0")]
    assert iopaths[1].delays == {("rise", "min"): 108500, ("rise", "max"): 108500,
                                 ("fall", "min"): 91400, ("fall", "max"): 91400}


@pytest.mark.parametrize("old, new", [
    ("(IOPATH A X (0.1335", "(IOPATH A X ((0.1335"),
    (" (TIMESCALE 1ns)", " (TIMESCALE 1ns))"),
    (" (TIMESCALE 1ns)", " (TIMESCALE 1ps)"),
    (" (TIMESCALE 1ns)", ' (DATE "Tue Dec 23 01:00:00 2026")'),
    ("(0.1540::0.1540)", "(0.154::0.154)"),
    ("(0.1540::0.1540)", "(0.15400::0.15400)"),
    ("(0.1540::0.1540)", "(0.1540:0.1540)"),
    ("(0.1540::0.1540)", "(0.15x0::0.1540)"),
    ("(0.1540::0.1540)", "(::0.1540)"),
    ("   (ABSOLUTE\n    (IOPATH", "   (INCREMENT\n    (IOPATH"),
    ("  (INSTANCE x1)", "  (INSTANCE x1)\n  (TIMINGCHECK (WIDTH A (0.1000)))"),
    ("(IOPATH A X", "(PORT A X"),
    ('(CELLTYPE "sg13g2_xor2_1")', "(CELLTYPE)"),
    ("(DELAYFILE", "(DELAYFILES"),
    ('"3.0"', '"3.0'),
])
def test_garbled_sdf_fails(old, new):
    text = sdf_text(SDF_VALUES)
    assert old in text
    with pytest.raises(sdf.SdfError) as error:
        sdf.parse_sdf(text.replace(old, new, 1), "case.sdf")
    print(f"{new!r}: {error.value}")


def test_conditions_match_whatever_the_and_sign():
    assert sdf.literals("A0*!A1", "OpenSTA") == sdf.literals("!A1 & A0", "Liberty")
    assert sdf.literals("A0*!A1", "OpenSTA") != sdf.literals("A0&A1", "Liberty")
    for expression in ("A|B", "(A)", "A^B", "", "!"):
        with pytest.raises(sdf.SdfError):
            sdf.literals(expression, "case")


def test_case_library_groups_all_carry_sdf_cond():
    groups = sdf.read_groups(LIBRARY)
    conditions = [group for group in groups if group.when is not None]
    print(f"{len(groups)} groups, {len(conditions)} with when")
    assert (len(groups), len(conditions)) == (15, 10)
    assert sdf.condition_problems(groups) == []


def test_garbled_or_empty_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text().replace("cell (sg13g2_mux2_1) {", "cell (sg13g2_mux2_1 {", 1))
    with pytest.raises(sdf.SdfError):
        sdf.read_groups(garbled)
    empty = tmp_path / "empty.lib"
    empty.write_text("library (nokit) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(sdf.SdfError):
        sdf.read_groups(empty)


def run_check(tmp_path, netlists, libraries=None, slews=(RISE_SLEW, FALL_SLEW), load=LOAD) -> tuple[bool, str]:
    report = tmp_path / "sdf.txt"
    passed = sdf.check_sdf(netlists, {"fresh_1p20": LIBRARY} if libraries is None else libraries,
                           tmp_path / "sdf", report, *slews, load)
    return passed, report.read_text()


def test_case_library_writes_and_reads_back(tmp_path, capsys):
    passed, report = run_check(tmp_path, [("fresh_1p20", "sdf_pair", PAIR)])
    printed = capsys.readouterr().out
    print(printed + report)
    assert passed and report.endswith("Result: PASS\n")
    assert "sdf sdf_pair fresh_1p20: 52 arcs compared, 14 COND entries, 10 arcs at the format's limit" in printed

    # Require the same SDF from a second run, which the dropped date allows
    first = (tmp_path / "sdf" / "fresh_1p20" / "sdf_pair.sdf").read_text()
    assert "DATE" not in first
    assert run_check(tmp_path, [("fresh_1p20", "sdf_pair", PAIR)])[0]
    assert (tmp_path / "sdf" / "fresh_1p20" / "sdf_pair.sdf").read_text() == first


def test_equal_input_slews_fail(tmp_path):
    passed, report = run_check(tmp_path, [("fresh_1p20", "sdf_pair", PAIR)], slews=(0.08, 0.08))
    assert not passed and "rise and fall input slews are both 0.08 ns" in report


def test_netlists_without_a_mux_select_fail(tmp_path):
    passed, report = run_check(tmp_path, [("fresh_1p20", "sdf_xor_only", XOR_ONLY)])
    print(report)
    assert not passed and "no sg13g2_mux2_1 S pin sees rise and fall slews 1 ps apart" in report


@pytest.mark.parametrize("netlists, libraries, reason", [
    ([], None, "no netlist to check"),
    ([("fresh_1p20", "sdf_pair", CASES / "sdf_missing.v")], None, "is missing"),
    ([("fresh_1p08", "sdf_pair", PAIR)], None, "no library for corner fresh_1p08"),
    ([("fresh_1p20", "sdf_pair", PAIR)], {"fresh_1p20": CASES / "sdf_missing.lib"}, "No such file"),
    ([("fresh_1p20", "sdf_other", PAIR)], None, "cannot run"),
])
def test_missing_inputs_fail(tmp_path, netlists, libraries, reason):
    passed, report = run_check(tmp_path, netlists, libraries)
    print(report)
    assert not passed and reason in report


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    passed, report = run_check(tmp_path, [("fresh_1p20", "sdf_pair", PAIR)])
    assert not passed and "OpenSTA (sta) is not on PATH" in report


def fake_sta(folder: Path, body: str) -> None:
    """Put a Python script named sta first on PATH."""
    script = folder / "sta"
    script.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    script.chmod(0o755)


@pytest.mark.parametrize("body", [
    "print('hazewatch slews')\nprint('hazewatch arcs')\nprint('hazewatch done')",
    "print('hazewatch arcs')\nprint('hazewatch done')",
    "print('Warning 1: liberty pin A has no capacitance')\nprint('hazewatch done')",
    "print('Segmentation fault')\nsys.exit(139)",
    "print('hazewatch slews')",
])
def test_fake_sta_output_fails(tmp_path, monkeypatch, body):
    fake_sta(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which("sta") == str(tmp_path / "sta")
    passed, report = run_check(tmp_path, [("fresh_1p20", "sdf_pair", PAIR)])
    print(f"fake sta {body.splitlines()[0]!r}: {[line for line in report.splitlines() if 'sdf_pair' in line]}")
    assert not passed and "Result: FAIL" in report


def kept(edge: str, instance: str, to_edge: str = "fall") -> sdf.Kept:
    return sdf.Kept("sg13g2_xor2_1", "A", "X", to_edge, "max", edge, instance)


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_kept_edges_that_differ_between_instances_fail(first, second):
    mixed = [kept(first, "_01_"), kept(first, "_02_"), kept(second, "_03_")]
    problems = sdf.kept_problems(mixed)
    print(problems)
    assert len(problems) == 1 and "_03_" in problems[0] and "_01_" in problems[0]


def test_kept_edges_that_agree_pass():
    same = [kept("rise", "_01_"), kept("rise", "_02_"), kept("fall", "_01_", to_edge="rise")]
    assert sdf.kept_problems(same) == []
    assert sdf.kept_problems([]) == []
