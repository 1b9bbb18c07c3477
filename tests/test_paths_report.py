"""Tests of the timed-path gate's report lines as the command line writes them"""

import dataclasses
import shutil
from pathlib import Path

import pytest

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
    lines, failures, _ = cli._path_lines("paths nokit mapped fresh_1p20", timing(3.0, "side pins s1.A lie in the "
                                                                                 "fan-out of b"), 10.0)
    print("\n".join(lines))
    assert not failures
    assert any("path in to out through 1 stages (s1/Y), other inputs held at b=1 c=1" in line for line in lines)
    assert sum("false for input" in line for line in lines) == 2
    assert any("+3.00 %" in line for line in lines)


def test_report_fails_past_the_bound_and_on_unequal_stage_counts():
    _, failures, _ = cli._path_lines("paths nokit mapped fresh_1p20", timing(10.01, None), 10.0)
    print(failures)
    assert len(failures) == 2 and all("+10.01 %" in failure for failure in failures)
    _, failures, _ = cli._path_lines("paths nokit mapped fresh_1p20", timing(-9.99, None), 10.0)
    assert not failures
    broken = timing(1.0, None)
    broken.edges["rise"].spice_stages.append(0.01)
    _, failures, _ = cli._path_lines("paths nokit mapped fresh_1p20", broken, 10.0)
    print(failures)
    assert any("OpenSTA has 1 stages, ngspice 2" in failure for failure in failures)


@pytest.mark.parametrize("error_pct", [10.01, -10.01])
def test_listed_edge_past_the_bound_is_a_listed_miss(error_pct):
    print(f"report: both edges listed, both {error_pct:+.2f} % off ngspice: two listed misses, no failure")
    _, failures, misses = cli._path_lines("paths nokit fresh_1p20", timing(error_pct, None), 10.0,
                                          frozenset({"rise", "fall"}))
    print(misses)
    assert not failures
    assert len(misses) == 2 and all(f"{error_pct:+.2f} %" in miss for miss in misses)


@pytest.mark.parametrize("listed", ["rise", "fall"])
def test_unlisted_edge_past_the_bound_fails_beside_a_listed_one(listed):
    other = "fall" if listed == "rise" else "rise"
    print(f"report: {listed} listed, both 10.01 % off: {other} fails, {listed} is a listed miss")
    _, failures, misses = cli._path_lines("paths nokit fresh_1p20", timing(10.01, None), 10.0, frozenset({listed}))
    print(failures, misses)
    assert [failure.split(": ")[1] for failure in failures] == [f"input {other}"]
    assert [miss.split(": ")[1] for miss in misses] == [f"input {listed}"]


@pytest.mark.parametrize("error_pct", [9.99, -9.99])
def test_listed_edge_within_the_bound_fails(error_pct):
    print(f"report: rise listed but {error_pct:+.2f} % off: the listed miss must come off the list")
    _, failures, misses = cli._path_lines("paths nokit fresh_1p20", timing(error_pct, None), 10.0, frozenset({"rise"}))
    print(failures)
    assert not misses
    assert failures == ["paths nokit fresh_1p20 input rise: a listed miss is now within 10.0 %; take it off "
                        "[paths] listed_misses"]


def test_listed_edges_match_design_corner_and_slew():
    print("check paths: a listed row names one edge of one job, never of a mapped run or another design, corner "
          "or slew")
    shipped = configuration.load(ROOT / "hazewatch.toml")
    row = ("designs/inv8_fanout.v", "fresh_1p08", 0.05, "rise")
    config = dataclasses.replace(shipped, paths={**shipped.paths, "listed_misses": [row]})
    job = ("hazewatch.toml", "designs/inv8_fanout.v", False, "fresh_1p08", 0.05)
    assert cli._listed_edges(config, job) == {"rise"}
    for changed in ((1, "designs/xor2_fanout.v"), (2, True), (3, "fresh_1p20"), (4, 0.1)):
        other = job[:changed[0]] + (changed[1],) + job[changed[0] + 1:]
        print(f"  {other}: {sorted(cli._listed_edges(config, other))}")
        assert cli._listed_edges(config, other) == frozenset()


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
