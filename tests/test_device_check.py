"""Ageing device check: one PMOS behind a series source against its delvto copy"""

from pathlib import Path

import pytest

from hazewatch import crosscheck, netlist
from hazewatch.config import ConfigError, load
from hazewatch.crosscheck import CrosscheckError
from hazewatch.kit import KitCell, KitPin
from hazewatch.stress import Stress
from test_config import SHIPPED, changed, toml_value, write

CASES = Path(__file__).parent / "cases"
NAND = (CASES / "device_check_nand.spice").read_text()
FRESH = {"cell_rise": 0.100, "cell_fall": 0.080}
COPY = {"cell_rise": 0.104, "cell_fall": 0.080}
BOUND_PCT = 2.0


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)


def nand_cell() -> KitCell:
    pins = {name: KitPin(name, "input", None, 2.5074, None) for name in ("A", "B", "C")}
    pins["Y"] = KitPin("Y", "output", "!(A*B*C)", None, 0.3)
    return KitCell("nand3", 1.0, pins, [0.0186, 0.3294, 2.5074], [0.001, 0.0648, 0.3], 0.3, 2.5074)


def series_with(error_pct: float) -> dict:
    copy_shift = COPY["cell_rise"] - FRESH["cell_rise"]
    return {"cell_rise": FRESH["cell_rise"] + copy_shift * (1 + error_pct / 100), "cell_fall": FRESH["cell_fall"]}


# Settings

def test_shipped_device_check():
    print("config: the shipped device check is sg13g2_nand3_1 X2 on A->Y [B&C], 20 mV within 2 %")
    assert load(SHIPPED).device_check == {"cell": "sg13g2_nand3_1", "related_pin": "A", "output": "Y",
                                          "when": "B&C", "device": "X2", "shift_mv": 20.0, "error_pct": 2.0}


@pytest.mark.parametrize("key, value", [
    ("device_cell", "sg13g2_nand2_1"),
    ("device_related_pin", "A B"),
    ("device_output", ""),
    ("device_when", "B and C"),
    ("device_when", "B|C"),
    ("device", "X 2"),
    ("device", ""),
    ("device", 2),
    ("device_shift_mv", "twenty"),
    ("device_shift_mv", 0.0),
    ("device_shift_mv", -20.0),
    ("device_shift_mv", float("nan")),
    ("device_shift_mv", float("inf")),
    ("device_shift_pct", 0.0),
    ("device_shift_pct", "2 %"),
])
def test_garbled_device_setting_raises(tmp_path, key, value):
    print(f"config: ageing.{key} = {toml_value(value)} raises")
    data = changed()
    data["ageing"][key] = value
    with pytest.raises(ConfigError, match=key) as error:
        load(write(tmp_path, data))
    print(error.value)


def test_device_check_without_side_pins_loads(tmp_path):
    print("config: an empty device_when, an arc without side pins, loads")
    data = changed()
    data["ageing"]["device_when"] = ""
    assert load(write(tmp_path, data)).device_check["when"] == ""


# Arc and device

def test_arc_state_finds_the_named_side_state():
    arc, state = crosscheck.arc_state(nand_cell(), "A", "Y", "B&C")
    print(f"nand3 A->Y [B&C]: {arc.timing_sense}, side levels {state.levels}")
    assert (arc.related_pin, arc.output, state.when) == ("A", "Y", "B&C")


@pytest.mark.parametrize("related_pin, output, when, message", [
    ("D", "Y", "B&C", "no arc D->Y; its arcs are A->Y, B->Y, C->Y"),
    ("A", "Z", "B&C", "no arc A->Z"),
    ("A", "Y", "C&B", "no side state C&B; its side states are B&C"),
    ("A", "Y", "", "no side state without side pins"),
])
def test_arc_state_of_an_unknown_arc_fails(related_pin, output, when, message):
    print(f"nand3 {related_pin}->{output} [{when}] fails")
    with pytest.raises(CrosscheckError, match=message) as error:
        crosscheck.arc_state(nand_cell(), related_pin, output, when)
    print(error.value)


def test_device_under_test_takes_a_pmos():
    print("X2, the PMOS on A, passes")
    crosscheck.device_under_test(NAND, "nand3", "X2")


@pytest.mark.parametrize("device, message", [
    ("X9", "no transistor X9 in the netlist, which holds X0 X1 X2 X3 X4 X5"),
    ("x2", "no transistor x2"),
    ("X5", "X5 \\(gate A\\) is an NMOS"),
], ids=["unknown", "wrong case", "nmos"])
def test_device_under_test_refuses(device, message):
    print(f"device {device} fails")
    with pytest.raises(CrosscheckError, match=message) as error:
        crosscheck.device_under_test(NAND, "nand3", device)
    print(error.value)


def test_netlists_of_one_device(tmp_path):
    print("series and copy netlists of X2 alone: X0 and X1 stay on the kit's PMOS with their own gates")
    series = netlist.shifted_netlist(NAND, "nand3", ("X2",), 20.0, "series")
    copy = crosscheck.copy_netlist(NAND, "nand3", ("X2",), tmp_path / "copy.lib", 0.0199, "copy")
    print(series)
    print(copy)
    assert "X2 Y X2_gate VDD VDD sg13_lv_pmos w=1.12u l=0.13u" in series
    assert "VX2 X2_gate A DC 0.02" in series
    assert series.count(" DC ") == 1
    assert "X2 Y A VDD VDD sg13_lv_pmos_delvto w=1.12u l=0.13u shift=0.0199" in copy
    assert copy.count("sg13_lv_pmos_delvto") == 1
    for line in ("X0 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "X1 VDD B Y VDD sg13_lv_pmos w=1.12u l=0.13u"):
        assert line in series and line in copy


# Stressed set

def stress(corner: str, related_pin: str, when: str, devices: tuple[str, ...]) -> Stress:
    return Stress(corner, "nand3", related_pin, "Y", when, devices, {})


STRESSES = [stress("aged50_1p20", "B", "A&C", ("X1",)), stress("aged50_1p20", "A", "B&C", ("X2",)),
            stress("aged50_1p08", "A", "B&C", ("X0",))]


def test_stressed_set_of_the_arc():
    arc, state = crosscheck.arc_state(nand_cell(), "A", "Y", "B&C")
    print("the stressed set is the arc's own at each corner")
    assert crosscheck.stressed_set(STRESSES, "aged50_1p20", "nand3", arc, state) == ("X2",)
    assert crosscheck.stressed_set(STRESSES, "aged50_1p08", "nand3", arc, state) == ("X0",)


def test_stressed_set_missing_fails():
    arc, state = crosscheck.arc_state(nand_cell(), "C", "Y", "A&B")
    print("an arc the stress analysis gave no set for fails")
    with pytest.raises(CrosscheckError, match="no stressed set for nand3 C->Y \\[A&B\\] at aged50_1p20") as error:
        crosscheck.stressed_set(STRESSES, "aged50_1p20", "nand3", arc, state)
    print(error.value)


@pytest.mark.parametrize("stressed", [("X0",), ("X1", "X0"), ()], ids=["other", "others", "none"])
def test_device_outside_the_stressed_set_fails(stressed):
    print(f"X2 against the stressed set {stressed or 'none'} fails, with the shifts agreeing exactly")
    result = crosscheck.judge_device(FRESH, COPY, COPY, BOUND_PCT, "X2", stressed)
    assert result.shift_agrees and result.slower
    assert not result.in_stressed_set
    assert not result.passed


# Criteria

@pytest.mark.parametrize("error_pct, agrees", [(1.99, True), (-1.99, True), (2.01, False), (-2.01, False)])
def test_shift_against_the_copy_just_inside_and_just_past(error_pct, agrees):
    result = crosscheck.judge_device(FRESH, series_with(error_pct), COPY, BOUND_PCT, "X2", ("X2",))
    side = "larger" if error_pct > 0 else "smaller"
    print(f"series shift {error_pct:+} % from the copy's ({side}) against 2 %: "
          f"{'pass' if result.shift_agrees else 'fail'}")
    assert result.shift_error_pct == pytest.approx(error_pct)
    assert result.shift_agrees is agrees
    assert result.slower and result.in_stressed_set
    assert result.passed is agrees


@pytest.mark.parametrize("series_rise", [0.100, 0.099], ids=["equal", "faster"])
def test_series_run_not_slower_than_fresh_fails(series_rise):
    print(f"a series rise of {series_rise * 1000:g} ps against a fresh {FRESH['cell_rise'] * 1000:g} ps fails")
    result = crosscheck.judge_device(FRESH, {"cell_rise": series_rise, "cell_fall": 0.08}, COPY, BOUND_PCT, "X2",
                                     ("X2",))
    assert not result.slower
    assert not result.passed


def test_copy_that_did_not_slow_fails_the_shift():
    print("a copy whose rise did not move gives the shift nothing to compare with, so it fails")
    result = crosscheck.judge_device(FRESH, COPY, FRESH, BOUND_PCT, "X2", ("X2",))
    assert result.slower
    assert not result.shift_agrees and not result.passed


# One verdict over both sections

@pytest.mark.parametrize("first, second, verdict", [
    (True, True, "PASS"), (True, False, "FAIL"), (False, True, "FAIL"),
    (True, "error", "ERROR"), ("error", True, "ERROR"), ("error", False, "ERROR"),
])
def test_one_verdict_covers_both_sections(tmp_path, monkeypatch, capsys, first, second, verdict):
    print(f"cross-check {first}, device check {second}: {verdict}")

    def section(name, outcome):
        def run(config, jobs, say):
            say(f"{name} figures")
            if outcome == "error":
                raise CrosscheckError(f"{name} stand-in could not run")
            return outcome
        return run

    monkeypatch.setattr(crosscheck, "_run", section("cross-check", first))
    monkeypatch.setattr(crosscheck, "_run_device", section("device check", second))
    config = load(SHIPPED)
    config.build = tmp_path
    assert crosscheck.check(config, 1) is (verdict == "PASS")
    out = capsys.readouterr().out
    print(out)
    report = (tmp_path / "reports" / "ageing_crosscheck.txt").read_text()
    assert "cross-check figures" in report and "device check figures" in report
    assert report.strip().splitlines()[-1] == f"ageing cross-check: {verdict}"
    assert out.strip().splitlines()[-1] == f"ageing cross-check: {verdict}"
    if second == "error":
        assert "FAIL ageing: the device check could not run: device check stand-in could not run" in report
