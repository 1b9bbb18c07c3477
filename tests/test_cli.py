"""Tests of the resolution gate and the pair study's judgement as the command line runs them"""

import shutil
from pathlib import Path

import pytest

from hazewatch import cli, config as configuration
from hazewatch.characterize import resolution_covers, resolution_points, resolution_states
from hazewatch.checks import write_resolution
from hazewatch.kit import read_kit
from hazewatch.library import TABLE_NAMES

ROOT = Path(__file__).resolve().parent.parent


def project(tmp_path: Path) -> Path:
    """A copy of the shipped configuration whose build folder lies under tmp_path."""
    config = tmp_path / "hazewatch.toml"
    shutil.copy(ROOT / "hazewatch.toml", config)
    return config


def rows(difference_ps: float = 0.5, skip: tuple = (), scope: str = "first", profile: str = "ci") -> list[dict]:
    """Every resolution row the scope asks for, the bench at 1 ns plus the difference and the reference at 1 ns.

    At 1 ns the bound is 50 ps, so the limit of 0.1 of it is 5 ps. The first row takes the difference and
    the rest 0.5 ps. Under the first scope a shifted corner holds rows of resolution.aged_cells alone.
    """
    shipped = configuration.load(ROOT / "hazewatch.toml")
    _, cells = read_kit(shipped.liberty, shipped.lef, shipped.cells)
    result = []
    for corner_record in shipped.corners:
        corner = corner_record.name
        for cell in shipped.cells:
            if (cell, corner) in skip or not resolution_covers(shipped, corner_record, cell, scope, profile):
                continue
            for arc, state in resolution_states(cells[cell], scope):
                for slew, load in resolution_points(cells[cell]):
                    for table in TABLE_NAMES:
                        result.append({"corner": corner, "cell": cell, "related_pin": arc.related_pin,
                                       "output": arc.output, "when": state.when or "", "table": table,
                                       "slew": slew, "load": load, "bench": 1.0005, "reference": 1.0})
    result[0]["bench"] = 1.0 + difference_ps / 1000
    return result


def gate(config: Path, capsys) -> tuple[int, str]:
    status = cli.main(["--config", str(config), "check", "resolution"])
    return status, capsys.readouterr().out


@pytest.mark.parametrize("difference_ps, expected", [(4.99, 0), (5.01, 1), (-5.01, 1)])
def test_resolution_gate_just_inside_and_just_past(tmp_path, capsys, difference_ps, expected):
    print(f"check resolution: {difference_ps} ps on 1 ns against a limit of 0.1 of 50 ps")
    config = project(tmp_path)
    write_resolution(tmp_path / "build" / "checks" / "resolution.csv", rows(difference_ps))
    status, out = gate(config, capsys)
    print(out)
    assert status == expected
    assert out.strip().endswith("PASS" if expected == 0 else "FAIL")


def test_resolution_gate_without_its_file_fails(tmp_path, capsys):
    print("check resolution: no resolution.csv fails")
    status, out = gate(project(tmp_path), capsys)
    assert status == 1 and "is missing" in out


def test_resolution_gate_without_a_cell_fails(tmp_path, capsys):
    print("check resolution: a configured cell with no reference run fails")
    config = project(tmp_path)
    write_resolution(tmp_path / "build" / "checks" / "resolution.csv", rows(skip=(("sg13g2_nand3_1", "fresh_1p08"),)))
    status, out = gate(config, capsys)
    assert status == 1
    assert "FAIL resolution fresh_1p08 sg13g2_nand3_1: 24 reference values missing" in out


def test_resolution_gate_at_a_shifted_corner_needs_its_cells_alone(tmp_path, capsys):
    print("check resolution: at aged50_1p08 a cell of resolution.aged_cells without rows fails, another passes")
    config = project(tmp_path)
    path = tmp_path / "build" / "checks" / "resolution.csv"
    write_resolution(path, rows(skip=(("sg13g2_inv_8", "aged50_1p08"),)))
    status, out = gate(config, capsys)
    assert status == 1
    assert "FAIL resolution aged50_1p08 sg13g2_inv_8: 24 reference values missing" in out
    assert "resolution aged50_1p08 sg13g2_xor2_1: not in the scope first of profile ci" in out
    write_resolution(path, rows())
    assert gate(config, capsys)[0] == 0


def test_resolution_gate_without_one_row_fails(tmp_path, capsys):
    print("check resolution: one reference value dropped fails")
    config = project(tmp_path)
    write_resolution(tmp_path / "build" / "checks" / "resolution.csv", rows()[:-1])
    status, out = gate(config, capsys)
    assert status == 1 and "1 reference values missing" in out


def test_resolution_gate_for_every_side_state_needs_them_all(tmp_path, capsys):
    print("check resolution --scope all: the first side state of each cell alone fails, every one passes")
    config = project(tmp_path)
    path = tmp_path / "build" / "checks" / "resolution.csv"
    write_resolution(path, rows())
    status = cli.main(["--config", str(config), "check", "resolution", "--scope", "all"])
    out = capsys.readouterr().out
    assert status == 1 and "FAIL resolution fresh_1p08 sg13g2_nand3_1" in out
    write_resolution(path, rows(scope="all"))
    assert cli.main(["--config", str(config), "check", "resolution", "--scope", "all"]) == 0


def test_resolution_gate_of_the_library_profile_needs_every_corner(tmp_path, capsys):
    print("check resolution: the ci profile's rows at the 1.08 V corners pass under ci and fail under library")
    config = project(tmp_path)
    path = tmp_path / "build" / "checks" / "resolution.csv"
    write_resolution(path, rows())
    assert {row["corner"] for row in rows()} == {"fresh_1p08", "aged50_1p08"}
    assert gate(config, capsys)[0] == 0
    status = cli.main(["--config", str(config), "check", "resolution", "--profile", "library"])
    out = capsys.readouterr().out
    assert status == 1 and "FAIL resolution fresh_1p20 sg13g2_inv_8: 24 reference values missing" in out
    write_resolution(path, rows(profile="library"))
    assert cli.main(["--config", str(config), "check", "resolution", "--profile", "library"]) == 0


def test_unseen_gate_without_the_pending_list_fails(tmp_path, capsys):
    print("check unseen: a missing pending list fails instead of crashing")
    config = project(tmp_path)
    status = cli.main(["--config", str(config), "--pending", str(tmp_path / "pending"), "check", "unseen"])
    out = capsys.readouterr().out
    assert status == 1 and "FAIL unseen" in out


# Judgement of the pair study

def stand_in_study(monkeypatch, worst: dict[str, float]) -> None:
    """Put a study whose candidates have these worst errors in place of the measurement, with one pair row."""
    from hazewatch import pairs
    from hazewatch.logic import SideState

    scores = {name: (worst.get(name, 50.0), 1.0) for name in pairs.CANDIDATES}
    stage = pairs.Stage("sg13g2_inv_8", "A", "Y", SideState((), "negative_unate", "", ""), False)
    row = pairs.PairRow("fresh_1p20", stage, stage, 0.02, 0.3294, "rise", 0.1, 0.1, 0.1,
                        {name: {"capacitance": 0.02, "driver_delay": 0.1, "driver_slew": 0.1, "driver_error_pct": 1.0,
                                "error_pct": scores[name][0]} for name in pairs.CANDIDATES})

    def study(config, header, cells, scope, jobs, libraries):
        print(f"stand-in study, scope {scope}: worst errors {worst}")
        return pairs.Study([row], scores, pairs.choose({name: scores[name] for name in ("swing", "half", "switch",
                                                                                        "mean")}), {})

    monkeypatch.setattr(pairs, "study", study)
    monkeypatch.setattr(pairs, "write_rows", lambda path, rows: None)
    monkeypatch.setattr(cli, "_write_report", lambda path, lines: None)


@pytest.mark.parametrize("worst, scope, expected", [
    ({"mean": 9.90, "switch": 9.91}, "all", 0),
    ({"mean": 9.91, "switch": 9.90}, "all", 1),
    ({"mean": 9.91, "switch": 9.90}, "ci", 0),
    ({"mean": 9.90, "matched": 1.0}, "all", 0),
], ids=["configured-least", "other-least", "subset-not-judged", "reference-not-chosen"])
def test_pair_study_judges_the_configured_definition_on_every_pair(tmp_path, monkeypatch, capsys, worst, scope,
                                                                     expected):
    config = project(tmp_path)
    text = config.read_text()
    text = text.replace('definition = "', 'definition = "mean" #', 1)
    config.write_text(text)
    stand_in_study(monkeypatch, worst)
    status = cli.main(["--config", str(config), "pairs", "--scope", scope, "-j", "1"])
    output = capsys.readouterr().out
    print(output)
    assert status == expected
    assert "pair study: " + ("PASS" if expected == 0 else "FAIL") in output


def test_pair_study_times_designs_only_over_every_pair(tmp_path, monkeypatch, capsys):
    stand_in_study(monkeypatch, {"mean": 1.0})
    status = cli.main(["--config", str(project(tmp_path)), "pairs", "--scope", "ci", "--designs", "-j", "1"])
    output = capsys.readouterr().out
    print(output)
    assert status == 1 and "--designs needs --scope all" in output
