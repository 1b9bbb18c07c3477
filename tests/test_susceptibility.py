"""Tests of the repeatability floor, the susceptibility marks and the sweep's figures"""

import pytest

from hazewatch import susceptibility
from hazewatch.checks import CheckError
from hazewatch.susceptibility import StudyError

FLOOR_PCT = 0.05
NAMES = {"sg13g2_nand3_1": {"X0", "X1", "X2", "X3", "X4", "X5"}}
ARC = ("aged50_1p20", "sg13g2_nand3_1", "A", "Y", "B&C")


def run_row(device="X2", step=10.0, slew=0.0186, load=0.001, fresh=(0.1, 0.05), shifted=(0.1, 0.05),
            role="stressed") -> dict:
    return {"corner": ARC[0], "vdd": 1.2, "cell": ARC[1], "related_pin": ARC[2], "output": ARC[3], "when": ARC[4],
            "device": device, "role": role, "shift_mv": step, "slew": slew, "load": load, "fresh_rise": fresh[0],
            "fresh_fall": fresh[1], "cell_rise": shifted[0], "cell_fall": shifted[1]}


def floor_row(tables: float, repeat: float, cell="sg13g2_nand3_1", measurement="zero sources") -> dict:
    return {"corner": "fresh_1p20", "vdd": 1.2, "cell": cell, "related_pin": "A", "output": "Y", "when": "B&C",
            "measurement": measurement, "slew": 0.0186, "load": 0.001, "table": "cell_rise", "tables": tables,
            "repeat": repeat}


# Repeatability floor

def test_floor_is_the_largest_difference_times_the_margin_in_both_orders():
    print("floor from two cells, both orders")
    rows = [floor_row(0.1, 0.10001, cell="sg13g2_inv_8"), floor_row(0.2, 0.19990, measurement="deck order")]
    for ordered in (rows, rows[::-1]):
        floor = susceptibility.repeatability_floor(ordered, 2.0, ("zero sources", "deck order"))
        assert floor.largest_pct == pytest.approx(0.05)
        assert floor.pct == pytest.approx(0.1)
        assert floor.largest["measurement"] == "deck order"
        assert floor.by_cell == pytest.approx({"sg13g2_inv_8": 0.01, "sg13g2_nand3_1": 0.05})


def test_floor_takes_only_the_named_repeats():
    print("a larger difference of the aged pilot repeat stays out of a floor that does not name it")
    rows = [floor_row(0.1, 0.10001), floor_row(0.1, 0.10002, measurement="deck order"),
            floor_row(0.1, 0.1005, measurement="aged pilot")]
    assert susceptibility.repeatability_floor(rows, 2.0, ("zero sources", "deck order")).pct == pytest.approx(0.04)
    assert susceptibility.repeatability_floor(rows, 2.0, ("zero sources", "deck order", "aged pilot")).pct == \
        pytest.approx(1.0)


def test_floor_without_measurements_fails():
    with pytest.raises(StudyError):
        susceptibility.repeatability_floor([], 2.0, ("zero sources",))


def test_floor_without_one_named_repeat_fails():
    with pytest.raises(StudyError, match="deck order"):
        susceptibility.repeatability_floor([floor_row(0.1, 0.10001)], 2.0, ("zero sources", "deck order"))


# Marks

def test_slowdown_just_past_the_floor_marks():
    print("a slowdown of 0.0501 % against a floor of 0.05 %")
    entry = susceptibility.mark([run_row(shifted=(0.1000501, 0.05))], FLOOR_PCT)
    assert entry.susceptible
    assert entry.first_step == 10.0


def test_slowdown_just_under_the_floor_does_not_mark():
    print("a slowdown of 0.0499 % against a floor of 0.05 %")
    entry = susceptibility.mark([run_row(shifted=(0.1000499, 0.05))], FLOOR_PCT)
    assert not entry.susceptible
    assert entry.first_step is None


def test_a_faster_run_does_not_mark():
    entry = susceptibility.mark([run_row(shifted=(0.09, 0.04))], FLOOR_PCT)
    assert not entry.susceptible
    assert entry.largest_pct < 0


def test_largest_slowdown_is_picked_in_both_orders():
    print("largest slowdown among a rise of +2 % at 20 mV and a fall of +3 % at 30 mV")
    rows = [run_row(step=20.0, shifted=(0.102, 0.05)), run_row(step=30.0, slew=2.5074, shifted=(0.1, 0.0515)),
            run_row(step=10.0, shifted=(0.1001, 0.05))]
    for ordered in (rows, rows[::-1]):
        entry = susceptibility.mark(ordered, FLOOR_PCT)
        assert entry.largest_pct == pytest.approx(3.0)
        assert entry.largest_ps == pytest.approx(1.5)
        assert (entry.table, entry.step, entry.point) == ("cell_fall", 30.0, (2.5074, 0.001))
        assert entry.first_step == 10.0


@pytest.mark.parametrize("rise, flagged", [(0.1000499, False), (0.1000501, True), (0.0999499, False)],
                         ids=["slower under", "slower past", "faster past"])
def test_control_is_marked_by_its_slowdown(rise, flagged):
    print(f"a control whose rise reads {rise} against 0.1 ns, floor {FLOOR_PCT} %")
    entry = susceptibility.mark([run_row(device="X0", role="control", step=50.0, shifted=(rise, 0.05))], FLOOR_PCT)
    assert entry.susceptible is flagged
    assert entry.moved_pct == pytest.approx((rise - 0.1) / 0.1 * 100)


def test_largest_move_keeps_its_sign_in_both_orders():
    rows = [run_row(shifted=(0.1002, 0.05)), run_row(step=20.0, shifted=(0.1, 0.0498))]
    for ordered in (rows, rows[::-1]):
        assert susceptibility.largest_move(ordered) == pytest.approx(-0.4)


def test_first_step_is_the_smallest_past_the_floor():
    rows = [run_row(step=30.0, shifted=(0.1003, 0.05)), run_row(step=20.0, shifted=(0.1001, 0.05)),
            run_row(step=10.0, shifted=(0.10001, 0.05))]
    assert susceptibility.mark(rows, FLOOR_PCT).first_step == 20.0


# Study

def expected_runs(steps=(10.0, 20.0)) -> dict:
    return {(*ARC, "X2"): ("stressed", {(step, 0.0186, 0.001) for step in steps}),
            (*ARC, "X0"): ("control", {(50.0, 0.3294, 0.0648)})}


def study_rows() -> list[dict]:
    return [run_row(step=10.0, shifted=(0.101, 0.05)), run_row(step=20.0, shifted=(0.102, 0.05)),
            run_row(device="X0", role="control", step=50.0, slew=0.3294, load=0.0648, shifted=(0.1, 0.05))]


def test_study_marks_each_pair():
    marks = {entry.key[5]: entry for entry in susceptibility.study(study_rows(), expected_runs(), NAMES, FLOOR_PCT)}
    assert marks["X2"].susceptible and marks["X2"].role == "stressed"
    assert not marks["X0"].susceptible and marks["X0"].role == "control"
    assert susceptibility.counts(list(marks.values())) == {("aged50_1p20", "sg13g2_nand3_1"): (1, 1, 1, 1)}


def test_counts_take_a_transistor_once_and_every_pair():
    print("X2 marked for one side state and not for another, X1 for none")
    marks = [susceptibility.mark([run_row(shifted=(0.101, 0.05))], FLOOR_PCT),
             susceptibility.mark([{**run_row(shifted=(0.1, 0.05)), "when": "B&!C"}], FLOOR_PCT),
             susceptibility.mark([run_row(device="X1", shifted=(0.1, 0.05))], FLOOR_PCT)]
    assert susceptibility.counts(marks) == {("aged50_1p20", "sg13g2_nand3_1"): (1, 2, 1, 3)}


def test_study_with_a_missing_run_fails_and_marks_nothing():
    print("the 20 mV run of X2 is missing")
    rows = [row for row in study_rows() if row["shift_mv"] != 20.0]
    with pytest.raises(StudyError, match="missing"):
        susceptibility.study(rows, expected_runs(), NAMES, FLOOR_PCT)


def test_study_with_a_repeated_run_fails():
    rows = study_rows() + [run_row(step=10.0, shifted=(0.101, 0.05))]
    with pytest.raises(StudyError, match="repeated"):
        susceptibility.study(rows, expected_runs(), NAMES, FLOOR_PCT)


def test_study_with_a_transistor_not_in_the_netlist_fails():
    print("a run names X9, which sg13g2_nand3_1 lacks")
    rows = study_rows() + [run_row(device="X9")]
    with pytest.raises(StudyError, match="no transistor X9"):
        susceptibility.study(rows, expected_runs(), NAMES, FLOOR_PCT)


def test_study_with_a_run_of_no_expected_pair_fails():
    rows = study_rows() + [run_row(device="X1")]
    with pytest.raises(StudyError, match="no stressed set"):
        susceptibility.study(rows, expected_runs(), NAMES, FLOOR_PCT)


def test_study_with_the_wrong_role_fails():
    rows = study_rows()
    rows[-1]["role"] = "stressed"
    with pytest.raises(StudyError, match="not all control"):
        susceptibility.study(rows, expected_runs(), NAMES, FLOOR_PCT)


def test_garbled_susceptibility_file_fails(tmp_path):
    print("a run whose cell_rise reads nan")
    path = tmp_path / "susceptibility.csv"
    rows = study_rows()
    susceptibility.write_susceptibility(path, rows)
    assert len(susceptibility.read_susceptibility(path)) == 3
    rows[0]["cell_rise"] = "nan"
    susceptibility.write_susceptibility(path, rows)
    with pytest.raises(CheckError):
        susceptibility.read_susceptibility(path)


def test_missing_susceptibility_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        susceptibility.read_susceptibility(tmp_path / "susceptibility.csv")


def test_unknown_role_fails(tmp_path):
    path = tmp_path / "susceptibility.csv"
    rows = study_rows()
    rows[0]["role"] = "other"
    susceptibility.write_susceptibility(path, rows)
    with pytest.raises(CheckError, match="role"):
        susceptibility.read_susceptibility(path)


# Sweep

SWEEP_KEY = ("aged50_1p20", "sg13g2_nand3_1", "A", "Y", "B&C", 0.3294, 0.0648)
STEPS = [10.0, 20.0, 30.0, 40.0, 50.0]


def sweep_rows(rises=(0.1, 0.101, 0.102, 0.103, 0.104, 0.105), falls=(0.05,) * 6) -> list[dict]:
    return [{"corner": SWEEP_KEY[0], "vdd": 1.2, "cell": SWEEP_KEY[1], "related_pin": SWEEP_KEY[2],
             "output": SWEEP_KEY[3], "when": SWEEP_KEY[4], "slew": SWEEP_KEY[5], "load": SWEEP_KEY[6],
             "shift_mv": step, "cell_rise": rise, "rise_transition": 0.02, "cell_fall": fall,
             "fall_transition": 0.02} for step, rise, fall in zip([0.0] + STEPS, rises, falls)]


def test_sweep_file_reads_back(tmp_path):
    path = tmp_path / "sweep.csv"
    susceptibility.write_sweep(path, sweep_rows())
    rows = susceptibility.read_sweep(path)
    assert [row["shift_mv"] for row in rows] == [0.0] + STEPS
    assert susceptibility.check_sweep(rows, {SWEEP_KEY: STEPS})


def test_garbled_sweep_file_fails(tmp_path):
    print("a sweep row whose shift reads -10")
    path = tmp_path / "sweep.csv"
    rows = sweep_rows()
    rows[1]["shift_mv"] = -10
    susceptibility.write_sweep(path, rows)
    with pytest.raises(CheckError, match="shift_mv"):
        susceptibility.read_sweep(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        susceptibility.read_sweep(tmp_path / "sweep.csv")


def test_sweep_without_a_step_fails():
    rows = [row for row in sweep_rows() if row["shift_mv"] != 30.0]
    with pytest.raises(StudyError, match="holds shifts"):
        susceptibility.check_sweep(rows, {SWEEP_KEY: STEPS})


def test_sweep_without_a_side_state_fails():
    other = (*SWEEP_KEY[:5], 2.5074, 0.0648)
    with pytest.raises(StudyError, match="lacks"):
        susceptibility.check_sweep(sweep_rows(), {SWEEP_KEY: STEPS, other: STEPS})


def test_sweep_with_a_repeated_row_fails():
    with pytest.raises(StudyError, match="repeats"):
        susceptibility.check_sweep(sweep_rows() + sweep_rows()[:1], {SWEEP_KEY: STEPS})


def test_monotonic_shifts_either_way_are_not_reported():
    falling = (0.05, 0.0499, 0.0498, 0.0498, 0.0497, 0.0496)
    groups = susceptibility.check_sweep(sweep_rows(falls=falling), {SWEEP_KEY: STEPS})
    assert susceptibility.non_monotonic(groups, FLOOR_PCT) == []


def test_a_shift_turning_back_is_reported_with_its_step_back():
    print("cell_rise steps back by 0.0001 ns at 30 mV, 0.1 % of fresh, past a floor of 0.05 %")
    rises = (0.1, 0.101, 0.102, 0.1019, 0.103, 0.104)
    groups = susceptibility.check_sweep(sweep_rows(rises=rises), {SWEEP_KEY: STEPS})
    found = susceptibility.non_monotonic(groups, FLOOR_PCT)
    assert len(found) == 1 and found[0]["table"] == "cell_rise"
    assert found[0]["back_pct"] == pytest.approx(0.1)
    assert found[0]["past_floor"]
    assert not susceptibility.non_monotonic(groups, 0.11)[0]["past_floor"]


def test_largest_shift_is_picked_in_both_orders():
    first = sweep_rows(rises=(0.1, 0.101, 0.102, 0.103, 0.104, 0.105))
    second = [{**row, "slew": 2.5074} for row in sweep_rows(rises=(0.2, 0.202, 0.204, 0.206, 0.208, 0.22))]
    keys = {SWEEP_KEY: STEPS, (*SWEEP_KEY[:5], 2.5074, 0.0648): STEPS}
    for rows in (first + second, second + first):
        found = susceptibility.largest_shifts(susceptibility.check_sweep(rows, keys), 50.0)
        rise = found[("sg13g2_nand3_1", "aged50_1p20", "cell_rise")]
        assert rise["pct"] == pytest.approx(10.0)
        assert rise["ps"] == pytest.approx(20.0)
        assert rise["key"][5] == 2.5074
