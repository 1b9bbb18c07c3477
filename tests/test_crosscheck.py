"""Ageing cross-check"""

import dataclasses
import math
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import crosscheck
from hazewatch.crosscheck import CrosscheckError, Route
from hazewatch.spice import parse_log

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TOLERANCE = 1e-5


# Threshold interpolation

CURVE = [(0.0, 0.0), (0.1, 1.0), (0.2, 3.0)]


@pytest.mark.parametrize("current, expected", [(0.5, 0.05), (2.0, 0.15), (3.0, 0.2)])
def test_crossing_interpolates_between_sweep_points(current, expected):
    print(f"|ID| {current} on {CURVE}: |VGS| {expected}, the last two in the last interval")
    assert crosscheck.crossing(CURVE, current) == pytest.approx(expected, abs=1e-12)


def test_crossing_of_a_current_never_reached_fails():
    print("a current past the end of the sweep fails")
    with pytest.raises(CrosscheckError, match="never reaches") as error:
        crosscheck.crossing(CURVE, 3.5)
    print(error.value)


def test_crossing_below_the_first_point_fails():
    print("a current already passed at the first sweep point fails")
    with pytest.raises(CrosscheckError, match="already past") as error:
        crosscheck.crossing([(0.0, 2.0), (0.1, 3.0)], 1.0)
    print(error.value)


@pytest.mark.parametrize("second", ["hazewatch s1 vsg=0.001 current=1.2E-9x", ""])
def test_garbled_or_missing_sweep_value_fails(second):
    print(f"sweep log with its second line {second or 'missing'!r}")
    log = "\n".join(["hazewatch s0 vsg=0 current=1e-9", second, "hazewatch s2 vsg=0.002 current=3e-9"])
    outcome = parse_log(log, ["s0", "s1", "s2"], ["vsg", "current"])
    with pytest.raises(CrosscheckError, match="s1 of 3 has no value") as error:
        crosscheck.sweep_curve(outcome, 3)
    print(error.value)


def test_sweep_curve_takes_the_magnitude():
    print("a negative drain current reads as its magnitude")
    outcome = parse_log("hazewatch s0 vsg=0 current=-1e-9\nhazewatch s1 vsg=0.001 current=-2e-9",
                        ["s0", "s1"], ["vsg", "current"])
    assert crosscheck.sweep_curve(outcome, 2) == [(0.0, 1e-9), (0.001, 2e-9)]


# delvto search

def curved(delvto: float) -> float:
    return 1.004 * delvto + 3.0 * delvto ** 2


def test_search_finds_the_target_on_a_monotone_function():
    search = crosscheck.find_delvto(curved, 0.05, 0.0, 0.2, TOLERANCE, 30)
    print(f"shift = 1.004 x + 3 x^2: delvto {search.value:.7f} V gives {search.shift * 1000:.5f} mV "
          f"in {search.iterations} iterations")
    assert abs(curved(search.value) - 0.05) <= TOLERANCE
    assert search.shift == pytest.approx(curved(search.value))
    assert 0 < search.iterations <= 30


def test_search_counts_only_the_readings_inside_the_bracket():
    readings = []

    def shift_at(delvto: float) -> float:
        readings.append(delvto)
        return curved(delvto)

    search = crosscheck.find_delvto(shift_at, 0.05, 0.0, 0.2, TOLERANCE, 30)
    print(f"{len(readings)} readings, two of them the bracket's ends, for {search.iterations} iterations")
    assert len(readings) == search.iterations + 2


def test_search_with_a_bracket_that_misses_the_target_fails():
    print("a bracket of 0 to 0.03 V shifts at most 32.8 mV, short of 50 mV")
    with pytest.raises(CrosscheckError, match="does not hold") as error:
        crosscheck.find_delvto(curved, 0.05, 0.0, 0.03, TOLERANCE, 30)
    print(error.value)


def test_search_past_its_iteration_limit_fails():
    print("a steep exponential with one iteration allowed fails")
    with pytest.raises(CrosscheckError, match="after 1 iterations") as error:
        crosscheck.find_delvto(lambda delvto: math.expm1(40 * delvto) / 40, 0.05, 0.0, 0.2, TOLERANCE, 1)
    print(error.value)


# Criteria

FRESH = {"cell_rise": 0.300, "cell_fall": 0.280}
COPY = {"cell_rise": 0.330, "cell_fall": 0.280}


@pytest.mark.parametrize("error_pct, agrees", [(1.99, True), (-1.99, True), (2.01, False), (-2.01, False)])
def test_rise_against_the_copy_just_inside_and_just_past(error_pct, agrees):
    aged = {"cell_rise": COPY["cell_rise"] * (1 + error_pct / 100), "cell_fall": FRESH["cell_fall"]}
    result = crosscheck.judge(FRESH, aged, COPY, 2.0, 0.2, 5.0)
    print(f"aged rise {error_pct:+} % from the copy's against 2 %: {'pass' if result.rise_agrees else 'fail'}")
    assert result.rise_error_pct == pytest.approx(error_pct)
    assert result.rise_agrees is agrees
    if not agrees:
        assert not result.passed


@pytest.mark.parametrize("error_pct, agrees", [(4.99, True), (-4.99, True), (5.01, False), (-5.01, False)])
def test_rise_shift_against_the_copy_just_inside_and_just_past(error_pct, agrees):
    copy_shift = COPY["cell_rise"] - FRESH["cell_rise"]
    aged = {"cell_rise": FRESH["cell_rise"] + copy_shift * (1 + error_pct / 100), "cell_fall": FRESH["cell_fall"]}
    result = crosscheck.judge(FRESH, aged, COPY, 2.0, 0.2, 5.0)
    print(f"aged rise shift {error_pct:+} % from the copy's against 5 %: {'pass' if result.shift_agrees else 'fail'}")
    assert result.shift_error_pct == pytest.approx(error_pct)
    assert result.rise_agrees
    assert result.shift_agrees is agrees
    assert result.passed is agrees


def test_copy_that_did_not_slow_fails_the_shift():
    print("a copy whose rise did not move gives the shift criterion nothing to compare with, so it fails")
    result = crosscheck.judge(FRESH, {"cell_rise": 0.31, "cell_fall": FRESH["cell_fall"]}, FRESH, 5.0, 0.2, 5.0)
    assert not result.shift_agrees and not result.passed


@pytest.mark.parametrize("share, holds", [(0.199, True), (-0.199, True), (0.201, False), (-0.201, False)])
def test_fall_share_just_inside_and_just_past(share, holds):
    rise_shift = COPY["cell_rise"] - FRESH["cell_rise"]
    aged = {"cell_rise": COPY["cell_rise"], "cell_fall": FRESH["cell_fall"] + share * rise_shift}
    result = crosscheck.judge(FRESH, aged, COPY, 2.0, 0.2, 5.0)
    print(f"fall moved by {share:+} of the rise shift against 0.2: {'pass' if result.fall_holds else 'fail'}")
    assert result.fall_holds is holds
    assert result.passed is holds


def test_rise_that_got_faster_fails():
    print("an aged rise 1 % faster than fresh fails, even with the copy agreeing")
    aged = {"cell_rise": FRESH["cell_rise"] * 0.99, "cell_fall": FRESH["cell_fall"]}
    result = crosscheck.judge(FRESH, aged, aged, 2.0, 0.2, 5.0)
    assert result.rise_agrees
    assert not result.slower
    assert not result.passed


# Subcircuit copy

def test_subcircuit_copy_of_the_made_up_model(tmp_path):
    print("the made-up PMOS subcircuit: renamed, a shift parameter, both delvto replaced, include absolute")
    path = crosscheck.write_subcircuit(CASES / "crosscheck_model.lib", tmp_path)
    text = path.read_text()
    print(text)
    lines = text.splitlines()
    assert path == tmp_path / "sg13_lv_pmos_delvto.lib"
    assert lines[1] == ".subckt sg13_lv_pmos_delvto d g s b"
    assert lines[4] == "+ shift=0"
    assert text.count("delvto='shift'") == 2
    assert "delvto=0" not in text
    assert f".include '{(CASES / 'crosscheck_parameters.lib').resolve()}'" in text
    assert "sg13_lv_nmos" not in text
    assert lines[-1] == ".ends"


def test_subcircuit_copy_without_delvto_fails(tmp_path):
    print("a PMOS subcircuit that passes no delvto=0 fails")
    with pytest.raises(CrosscheckError, match="no delvto=0") as error:
        crosscheck.write_subcircuit(CASES / "crosscheck_model_without_delvto.lib", tmp_path)
    print(error.value)
    assert not (tmp_path / "sg13_lv_pmos_delvto.lib").exists()


def test_subcircuit_copy_with_an_instance_short_of_delvto_fails():
    print("one instance without delvto=0 beside one with it fails")
    text = (CASES / "crosscheck_model.lib").read_text()
    text = text.replace("      + delvto=0\n      + factuo=1", "      + factuo=1")
    with pytest.raises(CrosscheckError, match="2 instances") as error:
        crosscheck.copy_subcircuit(text, CASES, "edited model")
    print(error.value)


def test_subcircuit_copy_of_a_file_without_the_pmos_fails():
    print("a model file of the made-up kit nokit without sg13_lv_pmos fails")
    with pytest.raises(CrosscheckError, match="no subcircuit sg13_lv_pmos") as error:
        crosscheck.copy_subcircuit(".subckt nokit_pmos d g s b\n.ends\n", CASES, "nokit model")
    print(error.value)


NETLIST = """* made-up buffer
.subckt buffer Y A VDD VSS
X0 VSS A mid VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD A mid VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VSS mid Y VSS sg13_lv_nmos w=0.74u l=0.13u
X3 VDD mid Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends buffer
"""


INVERTER = """* made-up inverter of two fingers
.subckt inverter Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends inverter
"""


def test_input_pmos_refuses_a_pmos_off_the_input():
    print("a PMOS driven by an inner net needs the stress analysis, so the copy refuses it")
    with pytest.raises(CrosscheckError, match="X3 \\(gate mid\\)") as error:
        crosscheck.input_pmos(NETLIST, "buffer", "A")
    print(error.value)


def test_copy_netlist_moves_every_pmos_of_an_inverter(tmp_path):
    print("every PMOS of a one-stage netlist calls the copy with the shift, the NMOS stay")
    devices = crosscheck.input_pmos(INVERTER, "inverter", "A")
    assert devices == ("X1", "X3")
    text = crosscheck.copy_netlist(INVERTER, "inverter", devices, tmp_path / "copy.lib", 0.0497, "test")
    print(text)
    assert f".include '{(tmp_path / 'copy.lib').resolve()}'" in text
    assert "X1 VDD A Y VDD sg13_lv_pmos_delvto w=1.12u l=0.13u shift=0.0497" in text
    assert "X3 Y A VDD VDD sg13_lv_pmos_delvto w=1.12u l=0.13u shift=0.0497" in text
    assert "X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u" in text


def test_copy_netlist_moves_only_the_named_pmos(tmp_path):
    print("the named PMOS of the buffer calls the copy, the other PMOS and the NMOS stay")
    text = crosscheck.copy_netlist(NETLIST, "buffer", ("X3",), tmp_path / "copy.lib", 0.0199, "test")
    print(text)
    assert "X3 VDD mid Y VDD sg13_lv_pmos_delvto w=1.12u l=0.13u shift=0.0199" in text
    assert "X1 VDD A mid VDD sg13_lv_pmos w=1.12u l=0.13u" in text
    assert text.count("sg13_lv_pmos_delvto") == 1


@pytest.mark.parametrize("devices, message", [(("X9",), "no transistor X9"), (("X1", "x3"), "no transistor x3"),
                                              (("X2",), "X2 \\(nmos\\) are not PMOS"), ((), "no device named")],
                         ids=["unknown", "wrong case", "nmos", "none"])
def test_copy_netlist_refuses_a_device_it_cannot_move(tmp_path, devices, message):
    print(f"the copy of devices {devices} fails")
    with pytest.raises(CrosscheckError, match=message) as error:
        crosscheck.copy_netlist(NETLIST, "buffer", devices, tmp_path / "copy.lib", 0.02, "test")
    print(error.value)


def test_device_parameters_of_a_named_pmos():
    print("device_parameters reads the named PMOS, the first by default, and refuses an NMOS")
    netlist = NETLIST.replace("X3 VDD mid Y VDD sg13_lv_pmos w=1.12u", "X3 VDD mid Y VDD sg13_lv_pmos w=2.24u")
    assert crosscheck.device_parameters(netlist, "buffer")[::2] == ("X1", pytest.approx(1.12e-6))
    assert crosscheck.device_parameters(netlist, "buffer", "X3")[::2] == ("X3", pytest.approx(2.24e-6))
    with pytest.raises(CrosscheckError, match="no PMOS X2"):
        crosscheck.device_parameters(netlist, "buffer", "X2")


# ngspice on the kit device

def test_copy_at_zero_and_the_series_source_on_the_kit_device(tmp_path):
    print(f"kit PMOS, its copy at delvto 0 and the kit PMOS behind a series gate source; bound "
          f"{crosscheck.READING_BOUND_V * 1e6:g} uV")
    config = configuration.load(ROOT / "hazewatch.toml")
    config = dataclasses.replace(config, build=tmp_path)
    cell = config.ageing["cell"]
    netlist = config.netlist_path(cell)
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run signoff extract first")
    corner = next(corner for corner in config.corners if corner.shift_mv)
    target = corner.shift_mv / 1000
    copy_file = crosscheck.write_subcircuit(config.models / crosscheck.MODEL_FILE, tmp_path / "crosscheck")
    device, parameters, width, length = crosscheck.device_parameters(netlist.read_text(), cell)
    current = config.ageing["threshold_current_na"] * 1e-9 * width / length
    kit_v, zero_v, series_v = crosscheck.thresholds(
        config, corner, [Route("kit device"), Route("copy at delvto 0", delvto=0.0),
                         Route("kit device behind a gate source", series_v=target)],
        parameters, copy_file, current, 1)
    print(f"  {cell} {device} at {corner.name}: kit {kit_v * 1000:.4f} mV, copy at 0 {zero_v * 1000:.4f} mV, "
          f"series {series_v * 1000:.4f} mV, shift {(series_v - kit_v) * 1000:.5f} mV")
    assert 0.2 < kit_v < 0.8
    assert abs(zero_v - kit_v) <= crosscheck.READING_BOUND_V
    assert abs(series_v - kit_v - target) <= crosscheck.READING_BOUND_V


def test_check_that_cannot_run_says_error(tmp_path, capsys):
    print("check: a missing netlist ends ERROR, not FAIL, so a planted fault can't be caught by a crash")
    shipped = configuration.load(ROOT / "hazewatch.toml")
    config = dataclasses.replace(shipped, netlist=str(tmp_path / "missing" / "{cell}.spice"), build=tmp_path / "build")
    assert crosscheck.check(config, 1) is False
    out = capsys.readouterr().out
    print(out)
    assert "FAIL ageing: the check could not run" in out
    assert out.strip().splitlines()[-1] == "ageing cross-check: ERROR"
    assert (tmp_path / "build" / "reports" / "ageing_crosscheck.txt").read_text().endswith("ageing cross-check: ERROR\n")
