"""Tests of the study that times the paths on each definition's libraries"""

import importlib.util
from pathlib import Path

import pytest

from stand_ins import shipped_copy

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("definition_paths", ROOT / "scripts" / "definition_paths.py")
definition_paths = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(definition_paths)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_rows_take_the_largest_error_on_and_off_the_class(order):
    rows = [("mean", "mean inv8_chain fresh_1p20", {"rise": (-13.5, 20.0), "fall": (-16.1, 20.0)}),
            ("mean", "mean xor2_chain aged50_1p08", {"rise": (-8.3, 20.0), "fall": (-18.0, 20.0)}),
            ("mean", "mean seven_cells fresh_1p20", {"rise": (2.1, 10.0), "fall": (-3.9, 10.0)}),
            ("mean", "mean satadd8 mapped fresh_1p20", {"rise": (-6.7, 10.0), "fall": (1.0, 10.0)})]
    timed = [rows[order[0]], rows[order[1]], rows[2 + order[0]], rows[2 + order[1]]]
    worst = definition_paths.worst_rows(definition_paths.class_rows(timed, 20.0))
    print(f"rows in order {order}: {worst}")
    assert worst["mean"][True] == (18.0, "mean xor2_chain aged50_1p08 input fall")
    assert worst["mean"][False] == (6.7, "mean satadd8 mapped fresh_1p20 input rise")


def test_study_fails_without_the_capacitance_report(tmp_path, capsys):
    print("definition paths on an empty build folder: fails on the missing capacitance report")
    config = shipped_copy(tmp_path)
    status = definition_paths.main(["--config", str(config)])
    output = capsys.readouterr().out
    print(output)
    assert status == 1 and "\ndefinition paths: FAIL " in output and "capacitance.csv" in output


def test_study_fails_on_a_row_that_cannot_be_timed(tmp_path, monkeypatch, capsys):
    print("definition paths: a row that cannot be timed fails the study")
    config = shipped_copy(tmp_path)
    monkeypatch.setattr(definition_paths.capacitance, "read_report", lambda path: [])
    monkeypatch.setattr(definition_paths.cli, "time_candidates",
                        lambda *arguments: ([], "swing adder4 mapped fresh_1p20: cannot read design"))
    status = definition_paths.main(["--config", str(config)])
    output = capsys.readouterr().out
    print(output)
    assert status == 1 and "FAIL swing adder4 mapped fresh_1p20: cannot read design" in output


def test_study_lists_each_row_and_each_definition_worst(tmp_path, monkeypatch, capsys):
    print("definition paths: two rows a definition give each definition's worst on the class and off it")
    config = shipped_copy(tmp_path)
    monkeypatch.setattr(definition_paths.capacitance, "read_report", lambda path: [])
    monkeypatch.setattr(definition_paths.capacitance, "pin_figures", lambda rows, name: {})
    timed = []
    for number, name in enumerate(definition_paths.capacitance.DEFINITIONS):
        timed += [(name, f"{name} inv8_chain fresh_1p20", {"rise": (-12.0 - number, 20.0), "fall": (-15.0, 20.0)}),
                  (name, f"{name} adder4 mapped fresh_1p20", {"rise": (1.5, 10.0), "fall": (2.5 + number, 10.0)})]
    monkeypatch.setattr(definition_paths.cli, "time_candidates", lambda *arguments: (timed, None))
    status = definition_paths.main(["--config", str(config)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "swing inv8_chain fresh_1p20 input rise: -12.00 %, receiver class" in output
    assert "swing adder4 mapped fresh_1p20 input fall: +2.50 %\n" in output
    assert "  swing    receiver class worst  15.00 % at swing inv8_chain fresh_1p20 input fall" in output
    assert "  mean     receiver class worst  15.00 % at mean inv8_chain fresh_1p20 input rise" in output
    assert "  mean     other paths    worst   5.50 % at mean adder4 mapped fresh_1p20 input fall" in output
    assert (tmp_path / "build" / "reports" / "definition_paths.txt").is_file()
