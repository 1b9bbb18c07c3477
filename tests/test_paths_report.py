"""Tests of the timed-path gate's report lines as the command line writes them"""

import shutil
from pathlib import Path

from hazewatch import cli, config as configuration, paths
from hazewatch.sta import Stage
from hazewatch.verilog import Instance

ROOT = Path(__file__).resolve().parent.parent


def timing(error_pct: float, false_reason: str | None) -> paths.DesignTiming:
    """One nand3_1 stage from in to out, OpenSTA off ngspice by error_pct, with one false path if asked."""
    instance = Instance("sg13g2_nand3_1", "s1", {"A": "in", "B": "b", "C": "c", "Y": "out"})
    step = paths.Step(instance, "A", "Y", "in", "out")
    path = paths.TimedPath("in", "out", [step], {"b": 1, "c": 1})
    passed = paths.TimedPath("b", "out", [paths.Step(instance, "B", "Y", "b", "out")], {})
    edges = {}
    for edge, output in (("rise", "fall"), ("fall", "rise")):
        spice = 0.1
        sta = [Stage("s1", "sg13g2_nand3_1", "Y", output, 0.02, 0.05, spice * (1 + error_pct / 100))]
        edges[edge] = paths.EdgeTiming(path, sta, None, spice, [spice])
    false = {edge: [paths.FalsePath(passed, false_reason)] if false_reason else [] for edge in paths.EDGES}
    return paths.DesignTiming(edges, false)


def test_report_names_the_path_its_levels_and_the_false_paths():
    lines, failures = cli._path_lines("paths nokit mapped fresh_1p20", timing(3.0, "side pins s1.A lie in the "
                                                                              "fan-out of b"), 10.0)
    print("\n".join(lines))
    assert not failures
    assert any("path in to out through 1 stages (s1/Y), other inputs held at b=1 c=1" in line for line in lines)
    assert sum("false for input" in line for line in lines) == 2
    assert any("+3.00 %" in line for line in lines)


def test_report_fails_past_the_bound_and_on_unequal_stage_counts():
    _, failures = cli._path_lines("paths nokit mapped fresh_1p20", timing(10.01, None), 10.0)
    print(failures)
    assert len(failures) == 2 and all("+10.01 %" in failure for failure in failures)
    _, failures = cli._path_lines("paths nokit mapped fresh_1p20", timing(-9.99, None), 10.0)
    assert not failures
    broken = timing(1.0, None)
    broken.edges["rise"].spice_stages.append(0.01)
    _, failures = cli._path_lines("paths nokit mapped fresh_1p20", broken, 10.0)
    print(failures)
    assert any("OpenSTA has 1 stages, ngspice 2" in failure for failure in failures)


def test_check_fails_when_a_mapped_netlist_is_missing(tmp_path, capsys):
    print("check paths on an empty build folder: every design fails, none passes")
    config = tmp_path / "hazewatch.toml"
    text = (ROOT / "hazewatch.toml").read_text().replace('build = "build"', f'build = "{tmp_path / "build"}"')
    config.write_text(text)
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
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
