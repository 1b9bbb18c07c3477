"""Configuration tests of the shifted corners, their netlist paths and the ageing keys"""

from pathlib import Path

import pytest

from hazewatch.config import ConfigError, load, signoff_name
from test_config import SHIPPED, changed, toml_value, write

ROOT = Path(__file__).resolve().parent.parent

# A kit cell that the bench does not characterise
OUTSIDE_CELL = "sg13g2_nand2_1"


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)


def with_shift(shift) -> dict:
    """The shipped configuration with its first corner shifted, the die-to-die samples moved to the second."""
    data = changed()
    data["corner"][0]["shift_mv"] = shift
    data["montecarlo"]["die_to_die_corner"] = data["corner"][1]["name"]
    return data


# Shipped shifted corners

def test_shipped_shifted_corners():
    print("config: the shipped aged50 corners carry 50 mV, the fresh ones none")
    config = load(SHIPPED)
    assert {corner.name: corner.shift_mv for corner in config.corners} == {
        "fresh_1p20": 0.0, "fresh_1p08": 0.0, "aged50_1p20": 50.0, "aged50_1p08": 50.0}
    assert config.resolution["aged_cells"] == ["sg13g2_inv_8", "sg13g2_nand3_1"]
    assert config.ageing == {"cell": "sg13g2_inv_8", "error_pct": 2.0, "fall_share": 0.2, "shift_pct": 5.0,
                             "threshold_current_na": 100.0, "threshold_vds_v": 0.05,
                             "steps_mv": [10.0, 20.0, 30.0, 40.0], "floor_margin": 2.0}


# Shift values

@pytest.mark.parametrize("shift, loaded", [(50, 50.0), (12.5, 12.5), (0, 0.0)])
def test_shift_loads(tmp_path, shift, loaded):
    print(f"config: shift_mv = {toml_value(shift)} loads as {loaded}")
    assert load(write(tmp_path, with_shift(shift))).corners[0].shift_mv == loaded


@pytest.mark.parametrize("shift", [-1, -0.001])
def test_negative_shift_raises(tmp_path, shift):
    print(f"config: shift_mv = {toml_value(shift)} raises")
    with pytest.raises(ConfigError, match="shift_mv must be a finite figure of at least 0"):
        load(write(tmp_path, with_shift(shift)))


@pytest.mark.parametrize("shift", ["fifty", True, [50]], ids=["word", "boolean", "list"])
def test_non_numeric_shift_raises(tmp_path, shift):
    print(f"config: shift_mv = {toml_value(shift)} raises")
    with pytest.raises(ConfigError, match="shift_mv"):
        load(write(tmp_path, with_shift(shift)))


@pytest.mark.parametrize("shift", [float("nan"), float("inf")], ids=["nan", "inf"])
def test_non_finite_shift_raises(tmp_path, shift):
    print(f"config: shift_mv = {toml_value(shift)} raises, since it would be written into every aged netlist")
    with pytest.raises(ConfigError, match="shift_mv"):
        load(write(tmp_path, with_shift(shift)))


@pytest.mark.parametrize("key", ["shift_v", "delvto", "Shift_mv"])
def test_unknown_corner_key_raises(tmp_path, key):
    print(f"config: a corner key {key} raises")
    data = changed()
    data["corner"][2][key] = 50
    with pytest.raises(ConfigError, match=f"unknown keys \\['{key}'\\]"):
        load(write(tmp_path, data))


# Sign-off name and netlist paths

def test_signoff_name():
    print("signoff_name: aged for a shifted corner, fresh for the others")
    config = load(SHIPPED)
    assert [signoff_name(corner) for corner in config.corners] == ["fresh", "fresh", "aged", "aged"]


def test_fresh_corner_netlists_are_the_fresh_netlist():
    print("cell_netlist and arc_netlist: a fresh corner gives the extracted netlist")
    config = load(SHIPPED)
    fresh = config.corner("fresh_1p20")
    extracted = ROOT / "build/extracted/sg13g2_nand3_1.spice"
    assert config.cell_netlist(fresh, "sg13g2_nand3_1") == extracted
    assert config.arc_netlist(fresh, "sg13g2_nand3_1", "A", "Y", "B&C") == extracted


def test_shifted_corner_netlists():
    print("cell_netlist and arc_netlist: a shifted corner gives files under build/netlists/<corner>")
    config = load(SHIPPED)
    aged = config.corner("aged50_1p08")
    folder = ROOT / "build/netlists/aged50_1p08"
    assert config.cell_netlist(aged, "sg13g2_nand3_1") == folder / "sg13g2_nand3_1.spice"
    assert config.arc_netlist(aged, "sg13g2_a21oi_1", "B1", "Y", "A1&!A2") == \
        folder / "arcs/sg13g2_a21oi_1.B1.Y.A1_nA2.spice"
    assert config.arc_netlist(aged, "sg13g2_inv_8", "A", "Y", None) == folder / "arcs/sg13g2_inv_8.A.Y.none.spice"
    assert config.arc_netlist(aged, "sg13g2_inv_8", "A", "Y", "") == folder / "arcs/sg13g2_inv_8.A.Y.none.spice"


# Resolution and ageing keys

@pytest.mark.parametrize("aged_cells", [[OUTSIDE_CELL], ["sg13g2_inv_8", OUTSIDE_CELL], []],
                         ids=["outside", "one outside", "empty"])
def test_aged_cells_outside_the_bench_raise(tmp_path, aged_cells):
    print(f"config: resolution.aged_cells = {aged_cells} raises")
    data = changed()
    data["resolution"]["aged_cells"] = aged_cells
    with pytest.raises(ConfigError, match="aged_cells"):
        load(write(tmp_path, data))


def test_crosscheck_cell_outside_the_bench_raises(tmp_path):
    print(f"config: ageing.crosscheck_cell = {OUTSIDE_CELL} raises")
    data = changed()
    data["ageing"]["crosscheck_cell"] = OUTSIDE_CELL
    with pytest.raises(ConfigError, match="crosscheck_cell"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("key", ["crosscheck_pct", "crosscheck_fall_share", "crosscheck_shift_pct",
                                 "threshold_current_na", "threshold_vds_v"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_ageing_figures_must_be_positive(tmp_path, key, value):
    print(f"config: ageing.{key} = {value} raises")
    data = changed()
    data["ageing"][key] = value
    with pytest.raises(ConfigError, match="ageing figures must be positive"):
        load(write(tmp_path, data))


# Sweep steps, fresh twins and the floor's margin

def test_sweep_steps_end_at_each_corner_shift(tmp_path):
    print("config: steps 10 to 40 mV below a 50 mV corner, and only 10 mV below a 12.5 mV one")
    config = load(write(tmp_path, with_shift(12.5)))
    assert config.sweep_steps(config.corner("aged50_1p20")) == [10.0, 20.0, 30.0, 40.0, 50.0]
    assert config.sweep_steps(config.corners[0]) == [10.0, 12.5]


def test_fresh_twin_has_the_same_supply():
    config = load(SHIPPED)
    assert config.fresh_twin(config.corner("aged50_1p20")).name == "fresh_1p20"
    assert config.fresh_twin(config.corner("aged50_1p08")).name == "fresh_1p08"


def test_shifted_corner_without_a_fresh_twin_raises(tmp_path):
    print("config: aged50_1p08 at 1.0 V has no fresh corner of its supply")
    data = changed()
    data["corner"][3]["vdd"] = 1.0
    config = load(write(tmp_path, data))
    with pytest.raises(ConfigError, match="no fresh corner"):
        config.fresh_twin(config.corner("aged50_1p08"))


@pytest.mark.parametrize("steps", [[20, 10], [10, 10], [0, 10], [-10], ["ten"], [True], [float("nan")]],
                         ids=["falling", "repeated", "zero", "negative", "word", "boolean", "nan"])
def test_garbled_steps_raise(tmp_path, steps):
    print(f"config: ageing.steps_mv = {steps} raises")
    data = changed()
    data["ageing"]["steps_mv"] = steps
    with pytest.raises(ConfigError, match="steps_mv"):
        load(write(tmp_path, data))


@pytest.mark.parametrize("margin", [0.999, 0.0, -2.0])
def test_floor_margin_under_one_raises(tmp_path, margin):
    print(f"config: ageing.floor_margin = {margin} raises, since a floor under the measured difference marks noise")
    data = changed()
    data["ageing"]["floor_margin"] = margin
    with pytest.raises(ConfigError, match="floor_margin"):
        load(write(tmp_path, data))
