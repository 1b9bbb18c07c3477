"""Tests of the sweep and susceptibility checks as the command line runs them"""

import shutil
from pathlib import Path

import pytest

from hazewatch import bench, cli, config as configuration, grid, netlist, susceptibility, sweep
from hazewatch.kit import read_kit
from hazewatch.logic import derive_arcs

ROOT = Path(__file__).resolve().parent.parent
FLOOR_ROW = {"corner": "fresh_1p08", "vdd": 1.08, "cell": "sg13g2_inv_8", "related_pin": "A", "output": "Y",
             "when": "", "measurement": "zero sources", "slew": 0.0186, "load": 0.001, "table": "cell_rise",
             "tables": 0.1, "repeat": 0.10001}

# Each repeat 0.01 % off the table, so that both floors are 0.02 %, at the fresh twin of the ci profile's corner
FLOOR_ROWS = [{**FLOOR_ROW, "measurement": name} for name in sweep.SWEEP_FLOOR]

# The same at both fresh corners, as the library profile measures it
LIBRARY_FLOOR_ROWS = FLOOR_ROWS + [{**row, "corner": "fresh_1p20", "vdd": 1.2} for row in FLOOR_ROWS]


@pytest.fixture(scope="module")
def shipped():
    config = configuration.load(ROOT / "hazewatch.toml")
    _, cells = read_kit(config.liberty, config.lef, config.cells)
    return config, cells


def project(tmp_path: Path) -> Path:
    """A copy of the shipped configuration whose build folder lies under tmp_path, with the extracted netlists."""
    config = tmp_path / "hazewatch.toml"
    shutil.copy(ROOT / "hazewatch.toml", config)
    extracted = ROOT / "build" / "extracted"
    if not extracted.is_dir():
        pytest.fail(f"{extracted} is missing; run signoff extract first")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "extracted").symlink_to(extracted)
    return config


def sweep_rows(shipped) -> list[dict]:
    """Every aged side state at its sweep anchors, fresh 1 ns rising by 0.1 % a step."""
    config, cells = shipped
    rows = []
    for corner in config.corners:
        if not corner.shift_mv:
            continue
        for name in config.cells:
            anchors = grid.anchors(cells[name].slews, cells[name].loads)["sweep"]
            for arc in derive_arcs(cells[name]):
                for state in arc.states:
                    for slew in anchors["slews"]:
                        for load in anchors["loads"]:
                            for step in [0.0] + config.sweep_steps(corner):
                                value = 1.0 + step / 50000
                                rows.append({"corner": corner.name, "vdd": corner.vdd, "cell": name,
                                             "related_pin": arc.related_pin, "output": arc.output,
                                             "when": state.when or "", "slew": slew, "load": load, "shift_mv": step,
                                             "cell_rise": value, "rise_transition": 0.5, "cell_fall": 1.0,
                                             "fall_transition": 0.5})
    return rows


def check(config: Path, name: str, capsys, pending: Path | None = None, profile: str | None = None) -> tuple[int, str]:
    listed = ["--pending", str(pending)] if pending else []
    chosen = ["--profile", profile] if profile else []
    status = cli.main(["--config", str(config), *listed, "check", name, "-j", "2", *chosen])
    return status, capsys.readouterr().out


def pending_list(tmp_path: Path, with_control_row: bool) -> Path:
    """A pending list with one row, and the controls' row where asked."""
    path = tmp_path / "pending"
    rows = ["hazewatch:surrogate   not built: step 5\n"]
    if with_control_row:
        rows.append(f"{cli.CONTROL_ROW}   not met: controls slow their arc past the floor\n")
    path.write_text("".join(rows))
    return path


@pytest.mark.parametrize("profile, floor", [(None, FLOOR_ROWS), ("library", LIBRARY_FLOOR_ROWS)],
                         ids=["ci", "library"])
def test_check_sweep_passes_on_a_whole_sweep_and_plots(tmp_path, capsys, shipped, profile, floor):
    print(f"check sweep, profile {profile or 'ci'}: every side state and anchor at six shifts passes and writes the "
          "report and the plot")
    config = project(tmp_path)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", floor)
    susceptibility.write_sweep(tmp_path / "build" / "reports" / "sweep.csv", sweep_rows(shipped))
    status, out = check(config, "sweep", capsys, profile=profile)
    print(out[-400:])
    assert status == 0 and out.rstrip().endswith("ageing sweep: PASS")
    assert "floor of the sweep: 0.0200 %" in out
    assert "+0.10 %" in out
    assert (tmp_path / "build" / "plots" / "ageing_shift.png").is_file()
    assert (tmp_path / "build" / "reports" / "sweep.txt").is_file()


def test_check_sweep_without_one_row_fails(tmp_path, capsys, shipped):
    print("check sweep: a sweep missing one 20 mV row fails")
    config = project(tmp_path)
    rows = sweep_rows(shipped)
    dropped = next(index for index, row in enumerate(rows) if row["shift_mv"] == 20.0)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", FLOOR_ROWS)
    susceptibility.write_sweep(tmp_path / "build" / "reports" / "sweep.csv", rows[:dropped] + rows[dropped + 1:])
    status, out = check(config, "sweep", capsys)
    assert status == 1 and "FAIL sweep" in out and not (tmp_path / "build" / "plots").exists()


def test_check_sweep_without_the_floor_fails(tmp_path, capsys, shipped):
    config = project(tmp_path)
    susceptibility.write_sweep(tmp_path / "build" / "reports" / "sweep.csv", sweep_rows(shipped))
    status, out = check(config, "sweep", capsys)
    assert status == 1 and "floor.csv is missing" in out


def test_check_sweep_without_one_repeat_fails(tmp_path, capsys, shipped):
    print("check sweep: a floor file without the aged pilot repeat fails")
    config = project(tmp_path)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", FLOOR_ROWS[:2])
    susceptibility.write_sweep(tmp_path / "build" / "reports" / "sweep.csv", sweep_rows(shipped))
    status, out = check(config, "sweep", capsys)
    assert status == 1 and "no floor measurement of aged pilot" in out


@pytest.mark.parametrize("profile, floor, message", [
    (None, LIBRARY_FLOOR_ROWS, "rows at fresh_1p20, outside the profile ci"),
    ("library", FLOOR_ROWS, "holds no rows at fresh_1p20 of the profile library"),
], ids=["ci with both supplies", "library with 1.08 V alone"])
def test_check_sweep_with_the_floor_of_another_profile_fails(tmp_path, capsys, shipped, profile, floor, message):
    print(f"check sweep, profile {profile or 'ci'}: a floor of the other profile fails")
    config = project(tmp_path)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", floor)
    susceptibility.write_sweep(tmp_path / "build" / "reports" / "sweep.csv", sweep_rows(shipped))
    status, out = check(config, "sweep", capsys, profile=profile)
    print(out[-300:])
    assert status == 1 and message in out and not (tmp_path / "build" / "plots").exists()


@pytest.fixture(scope="module")
def stresses(tmp_path_factory, shipped):
    """The stress analysis of the shipped cells, run once in a project copy."""
    folder = tmp_path_factory.mktemp("stress")
    config = configuration.load(project(folder))
    return netlist.prepare(config, shipped[1], 2)


def susceptibility_rows(shipped, stresses, moved=1.0, corners=("aged50_1p08",)) -> list[dict]:
    """Every stressed device at every step and summary anchor 1 % slower, and every control moved by the factor.

    The rows cover the given shifted corners, by default the ci profile's.
    """
    config, cells = shipped
    rows = []
    for entry in stresses:
        if entry.corner not in corners:
            continue
        corner = config.corner(entry.corner)
        anchors = grid.anchors(cells[entry.cell].slews, cells[entry.cell].loads)
        base = {"corner": entry.corner, "vdd": corner.vdd, "cell": entry.cell, "related_pin": entry.related_pin,
                "output": entry.output, "when": entry.when, "fresh_rise": 1.0, "fresh_fall": 1.0}
        for device in entry.gates:
            if device in entry.devices:
                runs = [(step, slew, load) for step in config.sweep_steps(corner)
                        for slew in anchors["summary"]["slews"] for load in anchors["summary"]["loads"]]
                shifted, role = 1.01, "stressed"
            else:
                runs = [(corner.shift_mv, *anchors["centre"])]
                shifted, role = moved, "control"
            rows += [{**base, "device": device, "role": role, "shift_mv": step, "slew": slew, "load": load,
                      "cell_rise": shifted, "cell_fall": 1.0} for step, slew, load in runs]
    return rows


@pytest.mark.parametrize("moved, listed, expected", [
    (1.0, False, 0), (1.00019, False, 0), (0.99979, False, 0), (1.00021, False, 1), (1.00021, True, 0),
    (1.00019, True, 1)], ids=["still", "just under", "faster", "just past unlisted", "just past listed",
                              "under but listed"])
def test_check_susceptibility_lists_the_controls_past_the_floor(tmp_path, capsys, shipped, stresses, moved, listed,
                                                               expected):
    print(f"check susceptibility: controls {moved} times fresh against a floor of 0.02 %, pending row {listed}")
    config = project(tmp_path)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", FLOOR_ROWS)
    susceptibility.write_susceptibility(tmp_path / "build" / "checks" / "susceptibility.csv",
                                        susceptibility_rows(shipped, stresses, moved))
    status, out = check(config, "susceptibility", capsys, pending_list(tmp_path, listed))
    print(out[-300:])
    assert status == expected
    assert ("listed miss: unstressed" in out) is (moved > 1.0002)
    assert "sg13g2_nand3_1 at aged50_1p08 (1.08 V): 3 of 3 stressed transistors susceptible" in out
    assert (tmp_path / "build" / "reports" / "susceptibility.txt").is_file()


def test_check_susceptibility_without_the_pending_list_fails(tmp_path, capsys, shipped, stresses):
    config = project(tmp_path)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", FLOOR_ROWS)
    susceptibility.write_susceptibility(tmp_path / "build" / "checks" / "susceptibility.csv",
                                        susceptibility_rows(shipped, stresses))
    status, out = check(config, "susceptibility", capsys, tmp_path / "nothing")
    assert status == 1 and "pending list can't be read" in out


def test_check_susceptibility_needs_the_device_check_transistor_marked(tmp_path, capsys, shipped, stresses):
    print("check susceptibility: X2 of sg13g2_nand3_1 A->Y no slower than fresh fails the check")
    config = project(tmp_path)
    rows = susceptibility_rows(shipped, stresses)
    for row in rows:
        if (row["cell"], row["related_pin"], row["device"]) == ("sg13g2_nand3_1", "A", "X2"):
            row["cell_rise"] = 1.0
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", FLOOR_ROWS)
    susceptibility.write_susceptibility(tmp_path / "build" / "checks" / "susceptibility.csv", rows)
    status, out = check(config, "susceptibility", capsys, pending_list(tmp_path, False))
    assert status == 1 and "device check's X2 of sg13g2_nand3_1 is not susceptible" in out


def test_check_susceptibility_without_one_run_fails_and_marks_nothing(tmp_path, capsys, shipped, stresses):
    config = project(tmp_path)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", FLOOR_ROWS)
    susceptibility.write_susceptibility(tmp_path / "build" / "checks" / "susceptibility.csv",
                                        susceptibility_rows(shipped, stresses)[1:])
    status, out = check(config, "susceptibility", capsys, pending_list(tmp_path, False))
    assert status == 1 and "FAIL susceptibility" in out
    assert not (tmp_path / "build" / "reports" / "susceptibility.txt").exists()


def test_check_susceptibility_of_the_library_profile_marks_both_supplies(tmp_path, capsys, shipped, stresses):
    print("check susceptibility --profile library: runs and floor at both supplies pass with a table a supply")
    config = project(tmp_path)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", LIBRARY_FLOOR_ROWS)
    susceptibility.write_susceptibility(tmp_path / "build" / "checks" / "susceptibility.csv",
                                        susceptibility_rows(shipped, stresses, corners=("aged50_1p20", "aged50_1p08")))
    status, out = check(config, "susceptibility", capsys, pending_list(tmp_path, False), "library")
    print(out[-300:])
    assert status == 0
    assert "sg13g2_nand3_1 at aged50_1p20 (1.20 V): 3 of 3 stressed transistors susceptible" in out
    assert "sg13g2_nand3_1 at aged50_1p08 (1.08 V): 3 of 3 stressed transistors susceptible" in out


@pytest.mark.parametrize("profile, corners, floor, message", [
    (None, ("aged50_1p20", "aged50_1p08"), FLOOR_ROWS,
     "susceptibility.csv holds rows at aged50_1p20, outside the profile ci"),
    (None, ("aged50_1p08",), LIBRARY_FLOOR_ROWS, "repeat holds rows at fresh_1p20, outside the profile ci"),
    ("library", ("aged50_1p08",), LIBRARY_FLOOR_ROWS,
     "susceptibility.csv holds no rows at aged50_1p20 of the profile library"),
    ("library", ("aged50_1p20", "aged50_1p08"), FLOOR_ROWS, "holds no rows at fresh_1p20 of the profile library"),
], ids=["ci with extra runs", "ci with an extra floor", "library without 1.20 V runs",
        "library without a 1.20 V floor"])
def test_check_susceptibility_with_the_rows_of_another_profile_fails(tmp_path, capsys, shipped, stresses, profile,
                                                                     corners, floor, message):
    print(f"check susceptibility, profile {profile or 'ci'}: runs at {', '.join(corners)} fail on '{message}'")
    config = project(tmp_path)
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", floor)
    susceptibility.write_susceptibility(tmp_path / "build" / "checks" / "susceptibility.csv",
                                        susceptibility_rows(shipped, stresses, corners=corners))
    status, out = check(config, "susceptibility", capsys, pending_list(tmp_path, False), profile)
    assert status == 1 and message in out
    assert not (tmp_path / "build" / "reports" / "susceptibility.txt").exists()


def test_check_susceptibility_needs_the_device_check_transistor_at_every_profile_corner(tmp_path, capsys, shipped,
                                                                                        stresses):
    print("check susceptibility --profile library: X2 of sg13g2_nand3_1 A->Y no slower at 1.20 V alone fails")
    config = project(tmp_path)
    rows = susceptibility_rows(shipped, stresses, corners=("aged50_1p20", "aged50_1p08"))
    for row in rows:
        if (row["corner"], row["cell"], row["related_pin"], row["device"]) == ("aged50_1p20", "sg13g2_nand3_1", "A",
                                                                               "X2"):
            row["cell_rise"] = 1.0
    susceptibility.write_floor(tmp_path / "build" / "checks" / "floor.csv", LIBRARY_FLOOR_ROWS)
    susceptibility.write_susceptibility(tmp_path / "build" / "checks" / "susceptibility.csv", rows)
    status, out = check(config, "susceptibility", capsys, pending_list(tmp_path, False), "library")
    assert status == 1 and "device check's X2 of sg13g2_nand3_1 is not susceptible at aged50_1p20\n" in out


def test_run_removes_the_last_rows_before_it_measures(tmp_path, monkeypatch):
    print("hazewatch run: rows of the last run are gone when the new run stops early")
    config = project(tmp_path)
    stale = [tmp_path / "build" / "reports" / "sweep.csv", tmp_path / "build" / "checks" / "susceptibility.csv",
             tmp_path / "build" / "checks" / "floor.csv", tmp_path / "build" / "checks" / "unseen.csv"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("left by the last run\n")

    def stop(*arguments, **keywords):
        raise RuntimeError("stopped before any measurement")

    monkeypatch.setattr(netlist, "prepare", stop)
    with pytest.raises(RuntimeError):
        cli.main(["--config", str(config), "run", "-j", "1"])
    assert not any(path.exists() for path in stale)


@pytest.mark.parametrize("given, profile", [([], "ci"), (["--profile", "library"], "library")],
                         ids=["default", "library"])
def test_run_hands_its_profile_to_the_bench(tmp_path, monkeypatch, given, profile):
    print(f"hazewatch run {' '.join(given) or '(no profile)'}: the bench measures under the {profile} profile")
    config = project(tmp_path)
    taken = []

    def stop(*arguments, **keywords):
        taken.append(arguments[-1])
        raise RuntimeError("stopped before any measurement")

    monkeypatch.setattr(netlist, "prepare", lambda *arguments: [])
    monkeypatch.setattr(bench, "run_tables", stop)
    with pytest.raises(RuntimeError):
        cli.main(["--config", str(config), "run", "-j", "1", *given])
    assert taken == [profile]
