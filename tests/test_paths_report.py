"""Tests of the timed-path gate's report lines as the command line writes them"""

import dataclasses
from pathlib import Path

import pytest

from hazewatch import cli, config as configuration, kit, paths, verilog
from hazewatch.sta import Stage
from hazewatch.verilog import Instance
from stand_ins import shipped_copy

ROOT = Path(__file__).resolve().parent.parent
RECEIVER_CLASS = {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 4, "error_pct": 20.0}


def timing(error_pct: float, false_reason: str | None, receivers: int = 0) -> paths.DesignTiming:
    """One nand3_1 stage from in to out, OpenSTA off ngspice by error_pct, its output net carrying this
    many sg13g2_inv_8 A inputs, with one false path if asked."""
    instance = Instance("sg13g2_nand3_1", "s1", {"A": "in", "B": "b", "C": "c", "Y": "out"})
    step = paths.Step(instance, "A", "Y", "in", "out")
    path = paths.TimedPath("in", "out", [step], {"b": 1, "c": 1})
    passed = paths.TimedPath("b", "out", [paths.Step(instance, "B", "Y", "b", "out")], {})
    edges = {}
    for edge, output in (("rise", "fall"), ("fall", "rise")):
        spice = 0.1
        sta = [Stage("s1", "sg13g2_nand3_1", "Y", output, 0.02, 0.05, spice * (1 + error_pct / 100))]
        edges[edge] = paths.EdgeTiming(path, sta, None, spice, [spice], {"out": receivers})
    false = {edge: [paths.FalsePath(passed, false_reason)] if false_reason else [] for edge in paths.EDGES}
    return paths.DesignTiming(edges, false)


def test_report_names_the_path_its_levels_and_the_false_paths():
    lines, failures = cli._path_lines("paths nokit mapped fresh_1p20", timing(3.0, "side pins s1.A lie in the "
                                                                              "fan-out of b"), 10.0, RECEIVER_CLASS)
    print("\n".join(lines))
    assert not failures
    assert any("path in to out through 1 stages (s1/Y), other inputs held at b=1 c=1" in line for line in lines)
    assert sum("false for input" in line for line in lines) == 2
    assert any("+3.00 %, bound 10.0 % (net out drives 0 sg13g2_inv_8 A inputs, fewer than 4)" in line
               for line in lines)


def test_report_fails_past_the_bound_and_on_unequal_stage_counts():
    _, failures = cli._path_lines("paths nokit mapped fresh_1p20", timing(10.01, None), 10.0, RECEIVER_CLASS)
    print(failures)
    assert len(failures) == 2 and all("+10.01 %" in failure for failure in failures)
    _, failures = cli._path_lines("paths nokit mapped fresh_1p20", timing(-9.99, None), 10.0, RECEIVER_CLASS)
    assert not failures
    broken = timing(1.0, None)
    broken.edges["rise"].spice_stages.append(0.01)
    _, failures = cli._path_lines("paths nokit mapped fresh_1p20", broken, 10.0, RECEIVER_CLASS)
    print(failures)
    assert any("OpenSTA has 1 stages, ngspice 2" in failure for failure in failures)


@pytest.mark.parametrize("error_pct, receivers, fails", [
    (10.01, 3, True), (-10.01, 3, True), (9.99, 3, False),
    (19.99, 4, False), (-19.99, 4, False), (20.01, 4, True), (-20.01, 4, True),
])
def test_report_judges_the_receiver_class_at_its_own_bound(error_pct, receivers, fails):
    print(f"path off by {error_pct:+.2f} % with {receivers} sg13g2_inv_8 A inputs on its net: "
          f"{'fails' if fails else 'passes'}")
    lines, failures = cli._path_lines("paths nokit fresh_1p20", timing(error_pct, None, receivers), 10.0,
                                      RECEIVER_CLASS)
    print("\n".join(failures or lines[:1]))
    assert bool(failures) == fails
    bound = 20.0 if receivers >= 4 else 10.0
    assert all(f"bound {bound} %" in line for line in lines if ": OpenSTA" in line)


def test_report_fails_a_path_without_nets():
    broken = timing(1.0, None)
    broken.edges["fall"].receivers = {}
    _, failures = cli._path_lines("paths nokit fresh_1p20", broken, 10.0, RECEIVER_CLASS)
    print(failures)
    assert failures == ["paths nokit fresh_1p20: the path drives no net, so its receiver class cannot be told"]


def test_check_fails_when_a_mapped_netlist_is_missing(tmp_path, capsys):
    print("check paths on an empty build folder: every design fails, none passes")
    config = shipped_copy(tmp_path)
    status = cli.main(["--config", str(config), "check", "paths", "-j", "2"])
    output = capsys.readouterr().out
    print(output[-2000:])
    assert status == 1
    assert "timed paths: FAIL" in output
    settings = configuration.load(config)
    jobs = (len(settings.paths["designs"]) + len(settings.paths["extra_slew_designs"])
            + len(settings.paths["mapped"])) * len(settings.corners)
    assert len(cli._timed_designs(settings)) * len(settings.corners) == jobs
    assert output.count("FAIL paths ") == jobs
    slew = settings.paths["extra_input_slew_ns"]
    for name in settings.paths["extra_slew_designs"]:
        assert f"FAIL paths {Path(name).stem} fresh_1p20 at {slew:g} ns:" in output
    assert "FAIL paths satadd8 mapped fresh_1p20: cannot read design" in output


def edge_timing(errors: dict[str, float], receivers: dict[str, int]) -> paths.DesignTiming:
    """The one-stage timing of timing(), each input edge off ngspice by its own per cent, with these
    counts of sg13g2_inv_8 A inputs on the nets of its path."""
    found = timing(0.0, None)
    for edge, error_pct in errors.items():
        stage = found.edges[edge].sta[0]
        found.edges[edge].sta[0] = dataclasses.replace(stage, delay=found.edges[edge].spice * (1 + error_pct / 100))
        found.edges[edge].receivers = receivers
    return found


def test_shipped_check_fails_on_a_row_past_its_bound(tmp_path, monkeypatch, capsys):
    print("check paths with the shipped configuration, each chain's receiver class read from its design file: "
          "inv8_chain -20.01 % and xor2_chain -19.99 % on one row each, seven_cells and big_receivers +10.01 % "
          "and inv8_fanout +10.10 %, every other row +1.00 %; the check fails on inv8_chain, seven_cells and "
          "big_receivers")
    config = shipped_copy(tmp_path)
    settings = configuration.load(config)
    assert settings.paths["error_pct"] == 10.0
    assert settings.paths["receiver_class"] == RECEIVER_CLASS
    _, cells = kit.read_kit(settings.liberty, settings.lef, settings.cells)
    directions = {name: {pin: entry.direction for pin, entry in cell.pins.items()} for name, cell in cells.items()}
    short = settings.paths["extra_input_slew_ns"]
    rows = {("inv8_chain", "aged50_1p08", short): -20.01, ("xor2_chain", "aged50_1p08", short): -19.99,
            ("seven_cells", "fresh_1p20", 0.1): 10.01, ("big_receivers", "fresh_1p08", 0.1): 10.01,
            ("inv8_fanout", "aged50_1p08", 0.1): 10.10}

    # Give every job its figures without a simulation; the forked workers inherit the stand-in
    def stand_in(config, corner, liberty_path, design_path, top, mapped, slew):
        receivers = {"out": 0}
        if not mapped:
            design = verilog.read_design(design_path, top)
            receivers = paths.receiver_inputs(design, directions, paths.chain_path(design, directions),
                                              "sg13g2_inv_8", "A")
        return edge_timing({"rise": 1.0, "fall": rows.get((top, corner.name, slew), 1.0)}, receivers)

    monkeypatch.setattr(paths, "time_design", stand_in)
    status = cli.main(["--config", str(config), "check", "paths", "-j", "2"])
    output = capsys.readouterr().out
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    print("\n".join(failures) or "no failure")
    assert status == 1
    assert "timed paths: FAIL" in output
    assert len(failures) == 3
    assert failures[0].startswith("FAIL paths seven_cells fresh_1p20: input fall") and "+10.01 %" in failures[0]
    assert failures[1].startswith("FAIL paths big_receivers fresh_1p08: input fall") and "+10.01 %" in failures[1]
    assert failures[2].startswith(f"FAIL paths inv8_chain aged50_1p08 at {short:g} ns: input fall")
    assert "-20.01 % against a bound of 20.0 %" in failures[2]
    assert (f"paths xor2_chain aged50_1p08 at {short:g} ns input fall: OpenSTA 0.08001 ns, ngspice 0.10000 ns, "
            "-19.99 %, bound 20.0 % (net net2 drives 12 sg13g2_inv_8 A inputs)") in output
    assert ("paths inv8_fanout aged50_1p08 input fall: OpenSTA 0.11010 ns, ngspice 0.10000 ns, +10.10 %, "
            "bound 20.0 % (net out drives 8 sg13g2_inv_8 A inputs)") in output


def test_each_job_times_its_design_at_its_own_slew(monkeypatch):
    print("check paths: each design runs at [paths] input_slew_ns, and the designs of extra_slew_designs "
          "once more at extra_input_slew_ns")
    settings = configuration.load(ROOT / "hazewatch.toml")
    seen = []
    monkeypatch.setattr(paths, "time_design", lambda *arguments: seen.append((arguments[4], arguments[6])))
    for name, mapped, slew in cli._timed_designs(settings):
        if not mapped:
            cli._time_job((str(ROOT / "hazewatch.toml"), name, mapped, "fresh_1p20", slew))
    print(f"  timed {seen}")
    chains = [Path(name).stem for name in settings.paths["designs"]]
    extra = [Path(name).stem for name in settings.paths["extra_slew_designs"]]
    assert seen == ([(top, settings.paths["input_slew_ns"]) for top in chains]
                    + [(top, settings.paths["extra_input_slew_ns"]) for top in extra])
