"""Committed grid files, their hash and a run on them, with analytic surfaces in place of ngspice"""

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from hazewatch import bench as run_bench, characterize, cli, config as configuration, grid, gridfile, netlist
from hazewatch.capacitance import DEFINITIONS
from hazewatch.gridfile import GridEntry, GridFileError
from hazewatch.kit import read_kit

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sg13g2_inv_8", "sg13g2_buf_1")
CORNER = "fresh_1p08"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def surface(slew: float, load: float) -> dict[str, float]:
    """Tables that are bilinear in slew and load, so that no refinement check point misses."""
    delay = 0.01 + 0.2 * slew + 2.0 * load
    transition = 0.005 + 0.1 * slew + 3.0 * load
    return {"cell_rise": delay, "cell_fall": 0.9 * delay, "rise_transition": transition,
            "fall_transition": 0.8 * transition,
            **{f"{edge}_capacitance_{name}": figure for name in DEFINITIONS
               for edge, figure in (("rise", 0.004), ("fall", 0.0042))}}


@pytest.fixture(scope="module")
def shipped():
    shipped = configuration.load(ROOT / "hazewatch.toml")
    header, cells = read_kit(shipped.liberty, shipped.lef, list(CELLS))
    return shipped, header, cells


def bench_config(shipped, tmp_path: Path, cells=CELLS, corners=(CORNER,)):
    """The shipped configuration cut to the given cells and corners, with netlists, build and grids under tmp_path.

    Each cell gets its own copy of the kit netlist, so that editing one touches one cell's hash.
    """
    config = shipped[0]
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    for cell in cells:
        shutil.copy(config.kit_root / KIT_NETLIST, folder / f"{cell}.spice")
    return dataclasses.replace(config, cells=list(cells), corners=[config.corner(name) for name in corners],
                               netlist=str(folder / "{cell}.spice"), build=tmp_path / "build",
                               grids=tmp_path / "grids")


def committed_axes(kit_cell) -> tuple[list[float], list[float]]:
    """The kit axes with one refined line each, between the first two kit points."""
    slews, loads = list(kit_cell.slews), list(kit_cell.loads)
    return (sorted(slews + [round(0.5 * (slews[0] + slews[1]), 6)]),
            sorted(loads + [round(0.5 * (loads[0] + loads[1]), 6)]))


def commit(config, cells, header, failed: dict | None = None) -> dict[tuple, GridEntry]:
    """Write a grid file for every corner of the configuration, as make grids would.

    failed maps a cell to the worst share that its grid is marked failed with; the rest pass.
    """
    failed = failed or {}
    written = {}
    if any(corner.shift_mv for corner in config.corners):
        netlist.prepare(config, {name: cells[name] for name in config.cells}, 1)
    for corner in config.corners:
        entries = []
        sets = run_bench.table_sets(dataclasses.replace(config, corners=[corner]), cells)
        for table_set, inputs in zip(sets, gridfile.state_hashes(config, header, sets)):
            name = table_set.cell.name
            slews, loads = committed_axes(table_set.cell)
            entry = GridEntry(
                cell=name, related_pin=table_set.arc.related_pin, output=table_set.arc.output,
                when=table_set.state.when or "", inputs=inputs, slews=slews,
                loads=loads, status="failed" if name in failed else "passed", worst=failed.get(name, 0.3),
                worst_at=f"cell_rise at ({slews[1]} ns, {loads[1]} pF)")
            entries.append(entry)
            written[(corner.name, *entry.key)] = entry
        gridfile.write_grid_file(gridfile.grid_path(config, corner.name), corner.name, entries)
    return written


def stand_in(monkeypatch) -> list[tuple[str, dict[str, set]]]:
    """Put the surface in place of characterize.measure and record each stage's requests by side state."""
    stages = []

    def measure(requests, sets, config, header, jobs, stage, stats, timing):
        stages.append((stage, {sets[key].label: set(points) for key, points in requests.items() if points}))
        for key, points in requests.items():
            for point in points:
                timing(sets[key], point)
        return {key: {point: surface(*point) for point in points} for key, points in requests.items()}

    monkeypatch.setattr(characterize, "measure", measure)
    return stages


def run(config, header, cells) -> run_bench.Outcome:
    return run_bench.run_tables(config, header, {name: cells[name] for name in config.cells}, 1,
                                characterize.Stats())


def written_axes(outcome: run_bench.Outcome, corner: str) -> dict[str, tuple[list[float], list[float]]]:
    """The axes of each written cell's first timing table at a corner."""
    axes = {}
    for cell in outcome.cells[corner]:
        [output] = [pin for pin in cell.pins if pin.direction == "output"]
        table = output.timing[0].tables["cell_rise"]
        axes[cell.name] = (table.slews, table.loads)
    return axes


def sample_entry(**changes) -> GridEntry:
    values = dict(cell="sg13g2_inv_8", related_pin="A", output="Y", when="", inputs="0123456789abcdef" * 4,
                  slews=[0.0186, 0.0576, 0.0966], loads=[0.001, 0.0234], status="passed", worst=0.412345,
                  worst_at="cell_fall at (0.0576 ns, 0.001 pF)")
    return GridEntry(**{**values, **changes})


def test_grid_file_round_trip(tmp_path):
    print("grid file: written entries read back equal, the generator named in the first line")
    entries = [sample_entry(),
               sample_entry(cell="sg13g2_nand3_1", related_pin="B", when="A&C", status="failed", worst=1.25),
               sample_entry(cell="sg13g2_a21oi_1", related_pin="B1", when="A1&!A2", worst=0)]
    path = tmp_path / "grids" / f"{CORNER}.toml"
    gridfile.write_grid_file(path, CORNER, entries)
    first = path.read_text().splitlines()[0]
    print(f"first line: {first}")
    assert first == gridfile.GENERATOR and "hazewatch grid" in first
    assert gridfile.read_grid_file(path, CORNER) == {entry.key: entry for entry in entries}


GARBLES = {
    "bad-toml": ('status = "passed"', "status = passed", "garbled"),
    "cell-not-a-string": ('cell = "sg13g2_inv_8"', "cell = 8", "string"),
    "worst-not-a-number": ("worst = 0.412345", 'worst = "small"', "share"),
    "short-hash": ('inputs = "' + "0123456789abcdef" * 4, 'inputs = "' + "0123456789abcdef" * 3, "SHA-256"),
    "hash-not-hex": ('inputs = "' + "0123456789abcdef" * 4, 'inputs = "' + "g" * 64, "SHA-256"),
    "status-pending": ('status = "passed"', 'status = "pending"', "status"),
    "no-generator": (gridfile.GENERATOR, "# grids", "generator"),
    "slews-not-a-list": ("slews = [0.0186, 0.0576, 0.0966]", 'slews = "0.0186"', "not a list of numbers"),
}


@pytest.mark.parametrize("old, new, word", GARBLES.values(), ids=GARBLES.keys())
def test_garbled_grid_file_is_refused(tmp_path, old, new, word):
    print(f"grid file: {new!r} in place of {old!r} raises, naming {word!r} and make grids")
    path = tmp_path / f"{CORNER}.toml"
    gridfile.write_grid_file(path, CORNER, [sample_entry()])
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(GridFileError, match=re.escape(word)) as error:
        gridfile.read_grid_file(path, CORNER)
    print(f"  {error.value}")
    assert "make grids" in str(error.value)


def test_grid_file_of_another_corner_is_refused(tmp_path):
    print("grid file: a file written for fresh_1p20 read as fresh_1p08 raises")
    path = tmp_path / f"{CORNER}.toml"
    gridfile.write_grid_file(path, "fresh_1p20", [sample_entry()])
    with pytest.raises(GridFileError, match="for corner 'fresh_1p20'") as error:
        gridfile.read_grid_file(path, CORNER)
    assert "make grids" in str(error.value)


def test_missing_grid_file_is_refused(tmp_path):
    print("grid file: a corner without its file raises")
    with pytest.raises(GridFileError, match="can't be read") as error:
        gridfile.read_grid_file(tmp_path / f"{CORNER}.toml", CORNER)
    assert "make grids" in str(error.value)


def test_grid_file_side_state_of_wrong_type_is_refused(tmp_path):
    print("grid file: side_state given as a string raises GridFileError")
    path = tmp_path / f"{CORNER}.toml"
    path.write_text(f'{gridfile.GENERATOR}\ncorner = "{CORNER}"\nside_state = "sg13g2_inv_8"\n')
    with pytest.raises(GridFileError, match="make grids"):
        gridfile.read_grid_file(path, CORNER)


def test_missing_side_state_is_refused(shipped, tmp_path):
    print("read_grids: a grid file without sg13g2_buf_1 raises for it")
    _, _, cells = shipped
    config = bench_config(shipped, tmp_path)
    commit(dataclasses.replace(config, cells=["sg13g2_inv_8"]), cells, shipped[1])
    with pytest.raises(GridFileError, match="no grid for sg13g2_buf_1") as error:
        run_bench.read_grids(config, shipped[1], run_bench.table_sets(config, cells))
    assert "make grids" in str(error.value)


def test_axis_without_a_kit_point_is_refused(shipped, tmp_path):
    print("read_grids: a slew axis without the kit's first slew raises")
    _, _, cells = shipped
    config = bench_config(shipped, tmp_path, cells=["sg13g2_inv_8"])
    entries = list(commit(config, cells, shipped[1]).values())
    entries[0].slews = entries[0].slews[1:]
    gridfile.write_grid_file(gridfile.grid_path(config, CORNER), CORNER, entries)
    with pytest.raises(GridFileError, match="lacks the kit's") as error:
        run_bench.read_grids(config, shipped[1], run_bench.table_sets(config, cells))
    print(f"  {error.value}")
    assert "0.0186" in str(error.value) and "make grids" in str(error.value)


def test_committed_run_simulates_no_refinement_point(shipped, tmp_path, monkeypatch):
    print("run_tables: on a fresh committed grid every request is a pilot, grid or unseen point")
    _, header, cells = shipped
    config = bench_config(shipped, tmp_path, cells=["sg13g2_inv_8"])
    [entry] = commit(config, cells, shipped[1]).values()
    stages = stand_in(monkeypatch)
    outcome = run(config, header, cells)
    names = [stage for stage, _ in stages]
    print(f"stages {names}")
    assert outcome.refined == [] and outcome.left_out == []
    assert not any(stage.startswith(("refinement", "closing", "kit grid")) for stage in names)

    # Sort each request into pilot, grid and unseen points
    pilot = set(characterize.pilot_points(cells["sg13g2_inv_8"]))
    committed = {(slew, load) for slew in entry.slews for load in entry.loads}
    unseen = set()
    for stage, requests in stages:
        for label, points in requests.items():
            if stage == "unseen points":
                unseen |= points
            else:
                assert points <= pilot | committed, f"{stage} {label} asks for {sorted(points - pilot - committed)}"

    # Require the unseen points inside the grid and off its lines, one fixed point in every grid cell
    fixed = set(grid.unseen_points(entry.slews, entry.loads))
    print(f"{len(unseen)} unseen points, {len(fixed)} of them fixed")
    assert fixed <= unseen and len(unseen) == len(fixed) + config.unseen_draws
    for slew, load in unseen:
        assert entry.slews[0] < slew < entry.slews[-1] and slew not in entry.slews
        assert entry.loads[0] < load < entry.loads[-1] and load not in entry.loads

    # Expect the tables written on the committed axes
    assert written_axes(outcome, CORNER) == {"sg13g2_inv_8": (entry.slews, entry.loads)}


def change_model_file(config, tmp_path):
    """Point models at a copy of the kit's, then append a comment line to a file that mos_tt loads."""
    copy = tmp_path / "models"
    shutil.copytree(config.models, copy)

    def edit(config):
        with open(copy / "sg13g2_moslv_parm.lib", "a") as model:
            model.write("* edited\n")
        return config
    return dataclasses.replace(config, models=copy), edit


def change_netlist(config, tmp_path):
    """Append a comment line to sg13g2_inv_8's netlist."""
    def edit(config):
        with open(config.netlist_path("sg13g2_inv_8"), "a") as netlist:
            netlist.write("* edited\n")
        return config
    return config, edit


def change_supply(config, tmp_path):
    """Raise the supply of fresh_1p08 to 1.10 V."""
    def edit(config):
        corners = [dataclasses.replace(corner, vdd=1.10) if corner.name == CORNER else corner
                   for corner in config.corners]
        return dataclasses.replace(config, corners=corners)
    return config, edit


def change_steps(config, tmp_path):
    """Double measure.steps_per_transition."""
    return config, lambda config: dataclasses.replace(config, steps_per_transition=2 * config.steps_per_transition)


# Each change, and the (corner, cell) pairs it makes stale; the model file and the step setting reach every one
CHANGES = {
    "model-file": (change_model_file, None),
    "netlist": (change_netlist, {("fresh_1p20", "sg13g2_inv_8"), (CORNER, "sg13g2_inv_8")}),
    "supply": (change_supply, {(CORNER, "sg13g2_inv_8"), (CORNER, "sg13g2_buf_1")}),
    "steps": (change_steps, None),
}


@pytest.mark.parametrize("change, stale", CHANGES.values(), ids=CHANGES.keys())
def test_changed_input_refines_its_side_states(shipped, tmp_path, monkeypatch, capsys, change, stale):
    _, header, cells = shipped
    config = bench_config(shipped, tmp_path, corners=("fresh_1p20", CORNER))
    everything = {(corner.name, cell) for corner in config.corners for cell in config.cells}
    stale = everything if stale is None else stale
    print(f"run_tables: {change.__name__} makes {sorted(stale)} stale and leaves {sorted(everything - stale)}")

    # Commit the grids, then change one input
    config, edit = change(config, tmp_path)
    committed = commit(config, cells, shipped[1])
    config = edit(config)
    stages = stand_in(monkeypatch)
    outcome = run(config, header, cells)
    err = capsys.readouterr().err

    # Expect the stale side states refined from their kit grids and no other
    sets = {(table_set.corner.name, table_set.cell.name): table_set.label
            for table_set in run_bench.table_sets(config, cells)}
    refined = {line.split(":")[0] for line in outcome.refined}
    print(f"refined {sorted(refined)}")
    assert refined == {sets[pair] for pair in stale}
    assert "make grids would commit them" in err
    names = [stage for stage, _ in stages]
    assert "refinement 1 checks" in names and "closing checks" in names
    for stage, requests in stages:
        if stage.startswith(("kit grid", "refinement", "closing")):
            assert set(requests) <= refined, f"{stage} measured {sorted(set(requests) - refined)}"

    # Expect the others measured on their committed axes
    for corner_name, cell in everything - stale:
        entry = next(entry for key, entry in committed.items() if key[:2] == (corner_name, cell))
        assert written_axes(outcome, corner_name)[cell] == (entry.slews, entry.loads)


def test_hash_check_fails_on_a_stale_grid(tmp_path, capsys):
    print("check grids: passes on the committed grids, then fails naming the side states whose netlist changed, "
          "the aged ones with them")
    config_path = project(tmp_path)
    config = configuration.load(config_path)
    header, cells = read_kit(config.liberty, config.lef, config.cells)
    commit(config, cells, header)
    assert cli.main(["--config", str(config_path), "check", "grids"]) == 0
    assert capsys.readouterr().out.strip().endswith("grids: PASS")

    # Edit the netlist and check again
    with open(config.netlist_path("sg13g2_inv_8"), "a") as netlist:
        netlist.write("* edited\n")
    status = cli.main(["--config", str(config_path), "check", "grids"])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    for corner in ("fresh_1p20", "fresh_1p08", "aged50_1p20", "aged50_1p08"):
        assert f"FAIL grids: the inputs of sg13g2_inv_8 A->Y [no side pins] {corner} differ" in out
    assert "4 stale" in out and "grids: FAIL" in out


@pytest.mark.parametrize("worst, written", [(1.2, ["sg13g2_buf_1"]), (0.8, ["sg13g2_inv_8", "sg13g2_buf_1"])])
def test_failed_grid_past_the_bound_is_left_out(shipped, tmp_path, monkeypatch, worst, written):
    print(f"run_tables: sg13g2_inv_8 committed failed at {worst} of the bound; written cells {written}")
    _, header, cells = shipped
    config = bench_config(shipped, tmp_path)
    commit(config, cells, shipped[1], failed={"sg13g2_inv_8": worst})
    stand_in(monkeypatch)
    outcome = run(config, header, cells)
    print(f"left out {outcome.left_out}")
    assert [cell.name for cell in outcome.cells[CORNER]] == written
    assert outcome.refined == []
    if worst > 1:
        [line] = outcome.left_out
        assert line.startswith(f"fresh:liberty:sg13g2_inv_8/{CORNER}/present")
        assert "committed grid failed" in line and "1.200 of the bound" in line
        assert not any(row["cell"] == "sg13g2_inv_8" for row in outcome.unseen_rows)
    else:
        assert outcome.left_out == []
    assert any(row["cell"] == "sg13g2_buf_1" for row in outcome.unseen_rows)


def swap(text: str, pattern: str, replacement: str) -> str:
    text, count = re.subn(pattern, replacement, text, count=1, flags=re.M | re.S)
    assert count == 1, f"{pattern} not found in the shipped configuration"
    return text


def project(tmp_path: Path, designs: str | None = None) -> Path:
    """A copy of the shipped configuration for sg13g2_inv_8 alone, its device check on X1, with its netlist, build and
    grids under tmp_path."""
    text = (ROOT / "hazewatch.toml").read_text()
    text = swap(text, r"^cells = \[.*?\]", 'cells = ["sg13g2_inv_8"]')
    text = swap(text, r"^aged_cells = \[.*?\]", 'aged_cells = ["sg13g2_inv_8"]')
    text = swap(text, r"^regenerate = \[.*?^\]",
                'regenerate = [{corner = "fresh_1p20", cell = "sg13g2_inv_8", related_pin = "A", output = "Y", when = ""}]')
    text = swap(text, r"^netlist = .*?$", 'netlist = "netlists/{cell}.spice"')
    text = swap(text, r"^device_cell = .*?$", 'device_cell = "sg13g2_inv_8"')
    text = swap(text, r"^device_when = .*?$", 'device_when = ""')
    text = swap(text, r"^device = .*?$", 'device = "X1"')
    if designs is not None:
        text = swap(text, r'^designs = \["designs/seven_cells.v".*?\]$', f"designs = {designs}")
    path = tmp_path / "hazewatch.toml"
    path.write_text(text)
    (tmp_path / "netlists").mkdir()
    shipped = configuration.load(ROOT / "hazewatch.toml")
    shutil.copy(shipped.kit_root / KIT_NETLIST, tmp_path / "netlists" / "sg13g2_inv_8.spice")
    return path


def one_line_error(argv: list[str], capsys) -> str:
    """Run the command line and require status 2 and one error line, the last on stderr, with nothing on stdout.

    The stress analysis may print its progress on stderr before the error.
    """
    print(f"  hazewatch {' '.join(argv[2:])}")
    capsys.readouterr()
    status = cli.main(argv)
    captured = capsys.readouterr()
    print(f"  status {status}, stderr {captured.err!r}")
    assert status == 2 and captured.out == ""
    errors = [line for line in captured.err.splitlines() if line.startswith("hazewatch ")]
    assert len(errors) == 1 and captured.err.splitlines()[-1] == errors[0] and "Traceback" not in captured.err
    return errors[0]


def test_empty_design_list_is_one_line(tmp_path, capsys):
    print("cli: paths.designs = [] gives one line naming paths.designs and status 2")
    err = one_line_error(["--config", str(project(tmp_path, designs="[]")), "check", "grids"], capsys)
    assert err.startswith("hazewatch check: paths.designs is empty")


def test_garbled_grid_file_is_one_line(tmp_path, capsys):
    print("cli: a garbled grid file gives one line naming the file and status 2")
    config_path = project(tmp_path)
    path = tmp_path / "grids" / "fresh_1p20.toml"
    path.parent.mkdir()
    path.write_text(f'{gridfile.GENERATOR}\ncorner = "fresh_1p20\n')
    err = one_line_error(["--config", str(config_path), "check", "grids"], capsys)
    assert err.startswith("hazewatch check: grid file") and str(path) in err and "garbled" in err


def test_grid_file_not_in_utf8_is_one_line(tmp_path, capsys):
    print("cli: a grid file with bytes that are not UTF-8 gives one line naming the file and status 2")
    config_path = project(tmp_path)
    path = tmp_path / "grids" / "fresh_1p20.toml"
    path.parent.mkdir()
    path.write_bytes(f'{gridfile.GENERATOR}\ncorner = "fresh_1p20"\n'.encode() + b"\xff\xfe\n")
    err = one_line_error(["--config", str(config_path), "check", "grids"], capsys)
    assert "garbled" in err and "fresh_1p20.toml" in err


def test_unknown_process_raises_a_grid_file_error(shipped, tmp_path):
    print("inputs_hash: a corner whose process section the models lack raises GridFileError, which main prints")
    config = bench_config(shipped, tmp_path)
    corner = dataclasses.replace(config.corners[0], process="mos_xx")
    with pytest.raises(GridFileError, match="mos_xx"):
        gridfile.inputs_hash(config, corner, shipped[2]["sg13g2_inv_8"], shipped[1], config.netlist_path("sg13g2_inv_8"))


def test_kit_thresholds_decide_the_hash(shipped, tmp_path):
    print("inputs_hash: a changed slew threshold or kit load axis of the kit's Liberty changes the hash")
    _, header, cells = shipped
    config = bench_config(shipped, tmp_path)
    cell = cells["sg13g2_inv_8"]
    corner = config.corners[0]
    path = config.netlist_path("sg13g2_inv_8")
    before = gridfile.inputs_hash(config, corner, cell, header, path)
    thresholds = {**header.thresholds, "slew_lower_threshold_pct_rise": 10.0}
    assert gridfile.inputs_hash(config, corner, cell, dataclasses.replace(header, thresholds=thresholds),
                                path) != before
    moved = dataclasses.replace(cell, loads=[*cell.loads[:-1], cell.loads[-1] * 1.01])
    assert gridfile.inputs_hash(config, corner, moved, header, path) != before
    assert gridfile.inputs_hash(config, corner, cell, header, path) == before
