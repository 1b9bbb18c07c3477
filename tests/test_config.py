"""Configuration tests"""

import json
import tomllib
from pathlib import Path

import pytest

from hazewatch.config import ConfigError, load

ROOT = Path(__file__).parent.parent
SHIPPED = ROOT / "hazewatch.toml"
CASES = Path(__file__).parent / "cases"
SHIPPED_DATA = tomllib.loads(SHIPPED.read_text())


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def dump(data: dict) -> str:
    """Write the simple tables and [[corner]] entries of a configuration as TOML."""
    lines = []
    for name, section in data.items():
        entries = section if isinstance(section, list) else [section]
        for entry in entries:
            lines.append(f"[[{name}]]" if isinstance(section, list) else f"[{name}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
            lines.append("")
    return "\n".join(lines)


def changed(**sections) -> dict:
    """A deep copy of the shipped data with whole sections replaced."""
    data = json.loads(json.dumps(SHIPPED_DATA))
    data.update(sections)
    return data


def write(tmp_path: Path, data: dict) -> Path:
    path = tmp_path / "hazewatch.toml"
    path.write_text(dump(data))
    return path


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)


def key_cases():
    cases = []
    for section, body in SHIPPED_DATA.items():
        if isinstance(body, list):
            continue
        for key in body:
            cases.append(pytest.param(section, key, id=f"{section}.{key}"))
    return cases


def wrong_value(value):
    if isinstance(value, str):
        return 12
    if isinstance(value, list):
        return "sg13g2_inv_8"
    return "twelve"


# Shipped file

def test_shipped_file_loads():
    print("config: the shipped hazewatch.toml loads")
    config = load(SHIPPED)
    assert [corner.name for corner in config.corners] == ["fresh_1p20", "fresh_1p08", "aged50_1p20", "aged50_1p08"]
    assert [corner.vdd for corner in config.corners] == [1.20, 1.08, 1.20, 1.08]
    assert [corner.shift_mv for corner in config.corners] == [0.0, 0.0, 50.0, 50.0]
    assert all(corner.process == "mos_tt" and corner.temp == 25.0 for corner in config.corners)
    assert config.cells == ["sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1",
                            "sg13g2_nor2_2", "sg13g2_buf_1"]
    assert config.kit_root == Path("/opt/pdk/ihp-sg13g2")
    assert config.models.is_dir() and config.osdi.is_dir()
    assert config.liberty.is_file() and config.lef.is_file()
    assert config.settle_pct == 1.0 and config.retries == 2
    assert (config.unseen_pct, config.unseen_ps) == (5.0, 2.0)
    assert config.rounds == 3 and config.refine_share == 0.6
    assert (config.steps_per_transition, config.largest_step_ps, config.window_margin) == (40, 50.0, 1.25)
    assert (config.method, config.reltol) == ("trap", 1e-5)
    assert config.resolution == {"share": 0.1, "steps_per_transition": 400, "largest_step_ps": 5.0, "method": "gear",
                                 "reltol": 1e-5, "side_states": "first",
                                 "aged_cells": ["sg13g2_inv_8", "sg13g2_nand3_1"]}
    assert config.ageing == {"cell": "sg13g2_inv_8", "error_pct": 2.0, "fall_share": 0.2,
                             "threshold_current_na": 100.0, "threshold_vds_v": 0.05, "shift_pct": 5.0,
                             "steps_mv": [10.0, 20.0, 30.0, 40.0], "floor_margin": 2.0}
    assert config.grids == ROOT / "grids" and len(config.regenerate) == 3
    assert config.paths["error_pct"] == 10.0
    assert config.paths["receiver_class"] == {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 4, "error_pct": 20.0}
    assert config.netlist_path("sg13g2_inv_8") == ROOT / "build/extracted/sg13g2_inv_8.spice"
    assert config.corner("fresh_1p08").vdd == 1.08


def test_dump_round_trip(tmp_path):
    print("config: the test writer gives back the shipped data")
    assert tomllib.loads(write(tmp_path, changed()).read_text()) == SHIPPED_DATA
    assert load(write(tmp_path, changed())).cells == SHIPPED_DATA["bench"]["cells"]


def test_unknown_corner_raises():
    print("config: an unknown corner name raises")
    with pytest.raises(ConfigError, match="fresh_nokit"):
        load(SHIPPED).corner("fresh_nokit")


# Broken files

def test_missing_file_raises(tmp_path):
    print("config: a missing file raises")
    with pytest.raises(ConfigError):
        load(tmp_path / "hazewatch.toml")


def test_garbled_toml_raises():
    print("config: a garbled TOML file raises")
    with pytest.raises(ConfigError):
        load(CASES / "config_garbled.toml")


def test_truncated_toml_raises(tmp_path):
    print("config: the shipped file cut inside a string raises")
    text = SHIPPED.read_text()
    path = tmp_path / "hazewatch.toml"
    path.write_text(text[:text.index('"sg13g2_nand3_1"') + 5])
    with pytest.raises(ConfigError):
        load(path)


@pytest.mark.parametrize("section", ["kit", "bench", "measure", "refinement", "unseen", "resolution", "paths",
                                     "corner", "capacitance", "pairs", "profile"])
def test_missing_section_raises(tmp_path, section):
    print(f"config: a missing [{section}] raises")
    data = changed()
    del data[section]
    with pytest.raises(ConfigError):
        load(write(tmp_path, data))


@pytest.mark.parametrize("section, key", key_cases())
def test_missing_key_raises(tmp_path, section, key):
    print(f"config: a missing {section}.{key} raises")
    data = changed()
    del data[section][key]
    with pytest.raises(ConfigError):
        load(write(tmp_path, data))


@pytest.mark.parametrize("section, key", key_cases())
def test_wrong_type_raises(tmp_path, section, key):
    data = changed()
    data[section][key] = wrong_value(data[section][key])
    print(f"config: {section}.{key} = {toml_value(data[section][key])} raises")
    with pytest.raises(ConfigError):
        load(write(tmp_path, data))


@pytest.mark.parametrize("section, key", [("measure", "retries"), ("measure", "steps_per_transition"),
                                          ("refinement", "rounds"), ("unseen", "draws"), ("unseen", "seed"),
                                          ("resolution", "steps_per_transition"), ("paths", "path_count"),
                                          ("paths", "search_propagations")])
def test_fraction_for_a_count_raises(tmp_path, section, key):
    print(f"config: a fraction for the count {section}.{key} raises")
    data = changed()
    data[section][key] = 2.5
    with pytest.raises(ConfigError):
        load(write(tmp_path, data))


@pytest.mark.parametrize("section, key, value, passes", [
    ("refinement", "share", 1.0, True),
    ("refinement", "share", 1.001, False),
    ("refinement", "share", 0.0, False),
    ("measure", "window_margin", 1.0, True),
    ("measure", "window_margin", 0.999, False),
    ("measure", "steps_per_transition", 0, False),
    ("resolution", "steps_per_transition", 0, False),
    ("measure", "method", "gear", True),
    ("measure", "reltol", 0.0, False),
    ("measure", "method", "euler", False),
    ("resolution", "method", "Gear", False),
    ("measure", "largest_step_ps", 0.0, False),
    ("resolution", "largest_step_ps", -5.0, False),
    ("resolution", "side_states", "all", True),
    ("resolution", "side_states", "every", False),
    ("paths", "path_count", 1, True),
    ("paths", "path_count", 0, False),
    ("paths", "search_propagations", 1, True),
    ("paths", "search_propagations", 0, False),
    ("paths", "extra_input_slew_ns", 0.0001, True),
    ("paths", "extra_input_slew_ns", 0.0, False),
    ("paths", "extra_input_slew_ns", 0.1, False),
    ("paths", "extra_slew_designs", [], True),
    ("paths", "extra_slew_designs", ["designs/adder4.v"], False),
    ("paths", "extra_slew_designs", [3], False),
    ("paths", "extra_slew_designs", ["designs/inv8_fanout.v"] * 2, False),
    ("paths", "error_pct", 0.0, False),
    ("paths", "error_pct", 10.001, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 1, "error_pct": 20.0}, True),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 0, "error_pct": 20.0}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 2.5, "error_pct": 20.0}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": True, "error_pct": 20.0}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 3, "error_pct": 10.001}, True),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 3, "error_pct": 10.0}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 3, "error_pct": 20.001}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_1", "pin": "A", "inputs": 3, "error_pct": 20.0}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "", "inputs": 3, "error_pct": 20.0}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A Y", "inputs": 3, "error_pct": 20.0}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 3}, False),
    ("paths", "receiver_class", {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 3, "error_pct": 20.0, "edge": "rise"},
     False),
    ("capacitance", "definition", "mean", True),
    ("capacitance", "definition", "matched", False),
    ("capacitance", "check_pct", 0.001, True),
    ("capacitance", "check_pct", 0.0, False),
    ("pairs", "receiver_loads_pf", [0.0001], True),
    ("pairs", "receiver_loads_pf", [0.0, 0.02], False),
    ("pairs", "receiver_loads_pf", [0.02, 0.003], False),
    ("pairs", "ci_drivers", [], False),
    ("pairs", "ci_drivers", ["sg13g2_nor2_2"], False),
    ("pairs", "ci_receivers", [{"cell": "sg13g2_inv_8"}], False),
])
def test_setting_limits(tmp_path, section, key, value, passes):
    print(f"config: {section}.{key} = {value!r} {'loads' if passes else 'raises'}")
    data = changed()
    data[section][key] = value
    if passes:
        load(write(tmp_path, data))
    else:
        with pytest.raises(ConfigError, match=key):
            load(write(tmp_path, data))


@pytest.mark.parametrize("class_pct, passes", [(16.0, True), (16.001, False)])
def test_receiver_class_bound_follows_a_lowered_path_bound(tmp_path, class_pct, passes):
    print(f"config: paths.error_pct = 8.0 with a receiver class bound of {class_pct} % "
          f"{'loads' if passes else 'raises'}")
    data = changed()
    data["paths"]["error_pct"] = 8.0
    data["paths"]["receiver_class"]["error_pct"] = class_pct
    if passes:
        assert load(write(tmp_path, data)).paths["receiver_class"]["error_pct"] == class_pct
    else:
        with pytest.raises(ConfigError, match="at most twice"):
            load(write(tmp_path, data))


@pytest.mark.parametrize("designs", [[], ["designs/seven_cells.v", 3], ["designs/seven_cells.v"] * 2],
                         ids=["empty", "not-a-name", "twice"])
def test_path_designs_must_list_distinct_files(tmp_path, designs):
    print(f"config: paths.designs = {designs!r} raises")
    data = changed()
    data["paths"]["designs"] = designs
    with pytest.raises(ConfigError, match="designs"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("entry, message", [
    ({"corner": "fresh_1p20", "cell": "sg13g2_inv_8", "related_pin": "A", "output": "Y"}, "must give"),
    ({"corner": "fresh_1p20", "cell": "sg13g2_inv_8", "related_pin": "A", "output": "Y", "when": 0}, "must give"),
    ({"corner": "nokit_1p20", "cell": "sg13g2_inv_8", "related_pin": "A", "output": "Y", "when": ""}, "not"),
    ({"corner": "fresh_1p20", "cell": "sg13g2_inv_1", "related_pin": "A", "output": "Y", "when": ""}, "not"),
], ids=["no-when", "number-when", "unknown-corner", "unknown-cell"])
def test_regenerated_side_states_must_be_the_benchs(tmp_path, entry, message):
    print(f"config: grids.regenerate entry {entry} raises")
    data = changed()
    data["grids"]["regenerate"] = [entry]
    with pytest.raises(ConfigError, match=message):
        load(write(tmp_path, data))


def test_empty_regenerate_raises(tmp_path):
    print("config: an empty grids.regenerate raises, since make test would then check no refinement")
    data = changed()
    data["grids"]["regenerate"] = []
    with pytest.raises(ConfigError, match="regenerate is empty"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("netlist", ["build/extracted/{cel}.spice", "build/{cell}/{0}.spice"])
def test_netlist_pattern_takes_the_cell_alone(tmp_path, netlist):
    print(f"config: bench.netlist = {netlist!r} raises")
    data = changed()
    data["bench"]["netlist"] = netlist
    with pytest.raises(ConfigError, match="bench.netlist"):
        load(write(tmp_path, data))


def test_boolean_for_a_number_raises(tmp_path):
    print("config: true for settle_pct raises")
    data = changed()
    data["measure"]["settle_pct"] = True
    with pytest.raises(ConfigError):
        load(write(tmp_path, data))


def test_cells_must_be_names(tmp_path):
    print("config: an empty cell list and a number among the cells raise")
    for cells in ([], ["sg13g2_inv_8", 8]):
        data = changed()
        data["bench"]["cells"] = cells
        with pytest.raises(ConfigError):
            load(write(tmp_path, data))


# Kit folder

def test_wrong_kit_raises(tmp_path):
    print("config: a kit folder that does not exist raises")
    data = changed()
    data["kit"]["root"] = "$PDK_ROOT/nokit"
    with pytest.raises(ConfigError, match="nokit"):
        load(write(tmp_path, data))


def test_pdk_root_is_used(tmp_path, monkeypatch):
    print("config: $PDK_ROOT decides the kit folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ConfigError, match="nokit"):
        load(SHIPPED)


# Corners

@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_corner_missing_key_raises(tmp_path, key):
    print(f"config: a corner without {key} raises")
    data = changed()
    del data["corner"][1][key]
    with pytest.raises(ConfigError):
        load(write(tmp_path, data))


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_corner_wrong_type_raises(tmp_path, key):
    data = changed()
    data["corner"][1][key] = wrong_value(data["corner"][1][key])
    print(f"config: corner {key} = {toml_value(data['corner'][1][key])} raises")
    with pytest.raises(ConfigError):
        load(write(tmp_path, data))


@pytest.mark.parametrize("vdd", [0.0, -1.2])
def test_corner_supply_must_be_positive(tmp_path, vdd):
    print(f"config: a supply of {vdd} V raises")
    data = changed()
    data["corner"][0]["vdd"] = vdd
    with pytest.raises(ConfigError, match="supply"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("shift", [-0.001, "ten"])
def test_corner_shift_refused(tmp_path, shift):
    print(f"config: a corner with shift_mv = {toml_value(shift)} raises")
    data = changed()
    data["corner"][0]["shift_mv"] = shift
    with pytest.raises(ConfigError, match="shift_mv"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("mapped, passes", [([], True), (["designs/adder4.v"], True), (["designs/nokit.v"], False)],
                         ids=["none", "a mapping design", "not a mapping design"])
def test_timed_mapped_designs_come_from_the_mapping_list(tmp_path, mapped, passes):
    print(f"config: paths.mapped = {mapped!r} {'loads' if passes else 'raises'}")
    data = changed()
    data["paths"]["mapped"] = mapped
    if passes:
        assert load(write(tmp_path, data)).paths["mapped"] == mapped
    else:
        with pytest.raises(ConfigError, match="paths.mapped"):
            load(write(tmp_path, data))


@pytest.mark.parametrize("rise, fall, passes", [(0.08, 0.06, True), (0.06, 0.08, True), (0.07, 0.07, False),
                                                (0.0, 0.06, False)])
def test_sdf_slews_must_differ(tmp_path, rise, fall, passes):
    print(f"config: sdf slews rise {rise} fall {fall} {'load' if passes else 'raise'}")
    data = changed()
    data["sdf"]["input_slew_rise_ns"] = rise
    data["sdf"]["input_slew_fall_ns"] = fall
    if passes:
        assert load(write(tmp_path, data)).sdf["input_slew_fall_ns"] == fall
    else:
        with pytest.raises(ConfigError, match="sdf"):
            load(write(tmp_path, data))


# CI profile

def test_shipped_profiles():
    print("config: the ci profile studies aged50_1p08 alone, the library profile every shifted corner")
    config = load(SHIPPED)
    assert [corner.name for corner in config.susceptibility_corners("ci")] == ["aged50_1p08"]
    assert [corner.name for corner in config.susceptibility_corners("library")] == ["aged50_1p20", "aged50_1p08"]
    with pytest.raises(ConfigError, match="no profile named 'nightly'"):
        config.susceptibility_corners("nightly")


def test_profile_may_take_every_shifted_corner(tmp_path):
    print("config: profile.ci.susceptibility_corners with both shifted corners loads in the given order")
    data = changed()
    data["profile"]["ci"]["susceptibility_corners"] = ["aged50_1p08", "aged50_1p20"]
    config = load(write(tmp_path, data))
    assert [corner.name for corner in config.susceptibility_corners("ci")] == ["aged50_1p08", "aged50_1p20"]


@pytest.mark.parametrize("corners, message", [
    (["aged70_0p90"], "names aged70_0p90, which is no"),
    (["aged50_1p08", "fresh_0p95"], "names fresh_0p95, which is no"),
    (["fresh_1p08"], "names fresh_1p08, which is not shifted"),
    ([], "each once"),
    (["aged50_1p08", "aged50_1p08"], "each once"),
    (["aged50_1p08", 8], "each once"),
], ids=["unknown", "one unknown", "fresh", "empty", "twice", "number"])
def test_profile_corners_must_be_shifted_corners(tmp_path, corners, message):
    print(f"config: profile.ci.susceptibility_corners = {toml_value(corners)} raises")
    data = changed()
    data["profile"]["ci"]["susceptibility_corners"] = corners
    with pytest.raises(ConfigError, match=message):
        load(write(tmp_path, data))


def test_shipped_narrowings_of_die_to_die_and_resolution():
    print("config: ci takes each cell's first side state into die-to-die and checks resolution at 1.08 V alone")
    config = load(SHIPPED)
    assert config.die_to_die_side_states("ci") == "first"
    assert config.die_to_die_side_states("library") == "all"
    assert [corner.name for corner in config.resolution_corners("ci")] == ["fresh_1p08", "aged50_1p08"]
    assert [corner.name for corner in config.resolution_corners("library")] == [corner.name for corner in config.corners]
    for method in (config.die_to_die_side_states, config.resolution_corners):
        with pytest.raises(ConfigError, match="no profile named 'nightly'"):
            method("nightly")


@pytest.mark.parametrize("key, value, message", [
    ("die_to_die_side_states", "second", "die_to_die_side_states must be one of"),
    ("die_to_die_side_states", 1, "die_to_die_side_states should be str"),
    ("resolution_corners", ["nokit_corner"], "resolution_corners must name corners"),
    ("resolution_corners", [], "resolution_corners must name corners"),
    ("resolution_corners", ["fresh_1p08", "fresh_1p08"], "resolution_corners must name corners"),
], ids=["unknown scope", "number", "unknown corner", "empty", "twice"])
def test_profile_narrowings_refuse_wrong_values(tmp_path, key, value, message):
    print(f"config: profile.ci.{key} = {toml_value(value)} raises")
    data = changed()
    data["profile"]["ci"][key] = value
    with pytest.raises(ConfigError, match=message):
        load(write(tmp_path, data))


def test_profile_unknown_key_or_profile_raises(tmp_path):
    print("config: an unknown key of [profile.ci] and a [profile.nightly] raise")
    data = changed()
    data["profile"]["ci"]["lvf_corners"] = ["aged50_1p08"]
    with pytest.raises(ConfigError, match="unknown keys"):
        load(write(tmp_path, data))
    data = changed()
    data["profile"]["nightly"] = {"susceptibility_corners": ["aged50_1p08"]}
    with pytest.raises(ConfigError, match="nightly"):
        load(write(tmp_path, data))
