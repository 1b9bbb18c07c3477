"""Tests of the shared OpenSTA runner and report reader"""

import sys

import pytest

from hazewatch import sta
from test_paths import INPUT_SLEW, LOAD, SIDE_PORTS_DESIGN, a21oi_cell, make_cells, write


@pytest.fixture(scope="module")
def longest_report(tmp_path_factory) -> str:
    """OpenSTA's longest path from a falling input of a made-up design of three inputs and two outputs."""
    folder = tmp_path_factory.mktemp("sta")
    library = write(folder / "sta_made_up.lib", [*make_cells(), a21oi_cell()])
    design = folder / "side_ports.v"
    design.write_text(SIDE_PORTS_DESIGN)
    parameters = {"top": "side_ports", "input_slew": repr(INPUT_SLEW), "load": repr(LOAD), "mode": "longest",
                  "edge": "fall"}
    return sta.run("paths.tcl", parameters, {"liberty": library, "design": design})


def test_longest_path_names_its_ports(longest_report):
    lines = sta.sections(longest_report, ["longest", "arcs"])["longest"]
    path = sta.parse_path(lines, "longest")
    print(f"{path.start} {path.start_edge} to {path.end}: {[stage.instance for stage in path.stages]}, "
          f"{path.arrival} ns")
    assert (path.start, path.end) == ("b1", "y")
    assert [stage.instance for stage in path.stages] == ["s1", "s2", "s3"]
    assert sum(stage.delay for stage in path.stages) == pytest.approx(path.arrival, abs=1e-5)


def test_path_of_other_ports_raises(longest_report):
    lines = sta.sections(longest_report, ["longest", "arcs"])["longest"]
    for start, end in (("a1", None), (None, "z")):
        with pytest.raises(sta.StaError, match="not") as error:
            sta.parse_path(lines, "longest", start, end)
        print(f"start {start} end {end}: {error.value}")


def test_mutated_longest_report_raises(longest_report):
    lines = sta.sections(longest_report, ["longest", "arcs"])["longest"]
    mutations = {
        "startpoint cut": [line for line in lines if not line.startswith("Startpoint")],
        "endpoint cut": [line for line in lines if not line.startswith("Endpoint")],
        "stage of no instance": [line for line in lines if "s2/Y" not in line],
        "stray line": lines + ["Slack: 0.1"],
        "no stage": [line for line in lines if "/Y" not in line],
    }
    for name, mutated in mutations.items():
        with pytest.raises(sta.StaError) as error:
            sta.parse_path(mutated, name)
        print(f"{name}: {error.value}")


def test_sections_refuse_what_is_out_of_place():
    good = "hazewatch rise\nline\nhazewatch fall\nline\nhazewatch done\n"
    assert sta.sections(good, ["rise", "fall"]) == {"rise": ["line"], "fall": ["line"]}
    cases = {
        "missing name": ("hazewatch rise\nhazewatch done\n", ["rise", "fall"]),
        "unknown name": ("hazewatch rise\nhazewatch other\nhazewatch done\n", ["rise"]),
        "twice": ("hazewatch rise\nhazewatch rise\nhazewatch done\n", ["rise"]),
        "after the end": ("hazewatch done\nhazewatch rise\n", ["rise"]),
        "no end": ("hazewatch rise\n", ["rise"]),
        "line before": ("stray\nhazewatch rise\nhazewatch done\n", ["rise"]),
        "warning": ("hazewatch rise\nWarning: odd\nhazewatch done\n", ["rise"]),
        "error": ("Error: odd\nhazewatch rise\nhazewatch done\n", ["rise"]),
    }
    for name, (text, names) in cases.items():
        with pytest.raises(sta.StaError) as error:
            sta.sections(text, names)
        print(f"{name}: {error.value}")


def test_run_refuses_a_missing_file_or_tool(tmp_path, monkeypatch):
    with pytest.raises(sta.StaError, match="missing") as error:
        sta.run("paths.tcl", {}, {"liberty": tmp_path / "nokit.lib"})
    print(error.value)
    with pytest.raises(sta.StaError, match="missing") as error:
        sta.run("nokit.tcl", {}, {})
    print(error.value)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH") as error:
        sta.run("paths.tcl", {}, {})
    print(error.value)


def test_run_refuses_a_failed_exit(tmp_path, monkeypatch):
    script = tmp_path / "sta"
    script.write_text(f"#!{sys.executable}\nimport sys\nprint('Error: cannot read')\nsys.exit(3)\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(sta.StaError, match="exited with 3") as error:
        sta.run("paths.tcl", {}, {})
    print(error.value)
