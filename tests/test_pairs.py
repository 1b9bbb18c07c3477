"""Driver and receiver pair tests"""

import dataclasses
import math
import re
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import liberty, pairs
from hazewatch.kit import read_kit
from hazewatch.logic import SideState, derive_arcs
from hazewatch.pairs import PairError, PairRow, Run, Stage

ROOT = Path(__file__).resolve().parent.parent
CORNER = "fresh_1p20"
DRIVER = "sg13g2_a21oi_1"
RECEIVER = ("sg13g2_inv_8", "A")
SLEW = 0.3294
LUMPED = (0.017, 0.0238)
LOAD = 0.02
VDD = 1.2
SETTLE_PCT = 1.0

# A sweep of (capacitor in pF, driver delay in ns) whose intervals have unequal slopes
SWEEP = [(0.01, 0.10), (0.02, 0.14), (0.03, 0.20)]

INVERTING = SideState((), "negative_unate", "", "")
FOLLOWING = SideState((), "positive_unate", "", "")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The shipped settings at one corner for the driver and the receiver cell, building in a folder of its own."""
    shipped = configuration.load(ROOT / "hazewatch.toml")
    names = [DRIVER, RECEIVER[0]]
    for name in names:
        if not shipped.netlist_path(name).is_file():
            pytest.fail(f"{shipped.netlist_path(name)} is missing; run signoff extract first")
    header, cells = read_kit(shipped.liberty, shipped.lef, names)
    config = dataclasses.replace(shipped, cells=names, corners=[shipped.corner(CORNER)],
                                 build=tmp_path_factory.mktemp("pairs") / "build")
    [driver] = pairs.drivers(cells, [(DRIVER, "A1")])
    [receiver] = pairs.receivers(cells, [RECEIVER])
    return config, header, driver, receiver


def real_runs(bench) -> tuple[Run, Run]:
    config, _, driver, receiver = bench
    corner = config.corners[0]
    return Run(corner, driver, SLEW, receiver, LOAD), Run(corner, driver, SLEW, lumped=LUMPED)


def settled_figures(run: Run, vdd: float, delay: float = 40e-12) -> dict[str, float]:
    """Measures of one point in seconds and volts whose outputs sit on their new rails."""
    figures = {}
    for edge in pairs.EDGES:
        middle_edge = run.driver.output_edge(edge)
        figures.update({f"driver_delay_{edge}": delay, f"driver_slew_{edge}": 2 * delay,
                        f"middle_level_{edge}": vdd if middle_edge == "rise" else 0.0})
        if run.receiver is not None:
            out_edge = run.receiver.output_edge(middle_edge)
            figures.update({f"receiver_delay_{edge}": 3 * delay,
                            f"receiver_level_{edge}": vdd if out_edge == "rise" else 0.0})
    return figures


class StandInPool:
    """Stand-in for run_all that answers each deck from a function of the try and the deck."""

    def __init__(self, answer):
        self.answer = answer
        self.tries = []

    def __call__(self, decks, jobs, stage):
        self.tries.append((stage, decks))
        print(f"  {stage}: {len(decks)} decks, points {[deck.ids for deck in decks]}")
        return [self.answer(len(self.tries), deck) for deck in decks], 0.0, 0


# Delay-matched capacitor

@pytest.mark.parametrize("target, expected", [
    (0.12, 0.015),
    (0.17, 0.025),
    (0.14, 0.02),
    (0.10, 0.01),
    (0.20, 0.03),
], ids=["inside", "last interval", "on a point", "first point", "last point"])
def test_matched_value(target, expected):
    # 0.12 ns is halfway up the first interval, 0.17 ns halfway up the last
    value = pairs.matched_value(SWEEP, target)
    print(f"matched capacitor for {target} ns: {value} pF, by hand {expected} pF")
    assert value == pytest.approx(expected, rel=1e-12)

    # Expect the same from the sweep in any order
    assert pairs.matched_value(list(reversed(SWEEP)), target) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("target", [0.0999, 0.2001, float("nan")], ids=["below", "above", "garbled"])
def test_matched_value_outside_the_sweep_raises(target):
    print(f"a delay of {target} ns outside the sweep must raise")
    with pytest.raises(PairError, match="outside"):
        pairs.matched_value(SWEEP, target)


@pytest.mark.parametrize("points", [
    [(0.01, 0.10), (0.02, 0.10), (0.03, 0.20)],
    [(0.01, 0.14), (0.02, 0.10), (0.03, 0.20)],
    [(0.01, 0.10), (0.02, float("nan")), (0.03, 0.20)],
], ids=["flat", "falling", "garbled"])
def test_matched_value_on_a_delay_that_does_not_grow_raises(points):
    print(f"sweep {points} must raise")
    with pytest.raises(PairError, match="does not grow"):
        pairs.matched_value(points, 0.15)


def test_matched_value_on_a_later_fall_raises():
    # The delay falls from 0.14 to 0.12 ns after the target's interval, and 0.13 ns lies on both slopes
    points = [(0.01, 0.10), (0.02, 0.14), (0.03, 0.12)]
    print(f"sweep {points} with a target of 0.13 ns must raise")
    with pytest.raises(PairError, match="does not grow"):
        pairs.matched_value(points, 0.13)


@pytest.mark.parametrize("points", [[], [(0.01, 0.10)], [(0.01, 0.10), (0.01, 0.12)]],
                         ids=["none", "one", "one capacitor twice"])
def test_matched_value_needs_two_points(points):
    print(f"sweep {points} must raise")
    with pytest.raises(PairError, match="two or more"):
        pairs.matched_value(points, 0.10)


# Choice of a candidate

@pytest.mark.parametrize("scores, expected", [
    ({"swing": (5.0, 0.5), "switch": (3.0, 2.5)}, "switch"),
    ({"half": (3.0, 1.0), "mean": (3.0, 0.5)}, "mean"),
], ids=["least worst", "tie by median"])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_choose(scores, expected, order):
    if order == "reversed":
        scores = dict(reversed(list(scores.items())))
    choice = pairs.choose(scores)
    print(f"{order} {scores}: {choice}")
    assert choice == expected


@pytest.mark.parametrize("scores", [
    {"swing": (float("nan"), 1.0), "switch": (3.0, 2.5)},
    {"swing": (5.0, 1.0), "switch": (3.0, float("inf"))},
    {},
], ids=["nan worst", "inf median", "none"])
def test_choose_refuses_a_score_that_is_not_a_figure(scores):
    print(f"scores {scores} must raise")
    with pytest.raises(PairError):
        pairs.choose(scores)


def pair_row(errors: dict[str, float]) -> PairRow:
    stage = Stage("sg13g2_inv_8", "A", "Y", INVERTING, False)
    candidates = {name: {"capacitance": 0.02, "driver_delay": 0.1, "driver_slew": 0.1, "error_pct": error}
                  for name, error in errors.items()}
    return PairRow(CORNER, stage, stage, LOAD, SLEW, "rise", 0.1, 0.1, 0.1, candidates)


def test_score_on_two_rows():
    # swing misses by 2 % and 5 %, switch by 3 % and 1 %, each size taken whatever its sign
    rows = [pair_row({"swing": 2.0, "switch": -3.0}), pair_row({"swing": -5.0, "switch": 1.0})]
    scores = pairs.score(rows)
    print(f"scores {scores}")
    assert scores == {"swing": (pytest.approx(5.0), pytest.approx(3.5)), "switch": (pytest.approx(3.0),
                                                                                    pytest.approx(2.0))}
    assert pairs.choose(scores) == "switch"


def test_score_without_rows_raises():
    with pytest.raises(PairError, match="no pair"):
        pairs.score([])


# Candidate library

SMALL_LIBRARY = """library (candidate_test) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_8) {
    area : 18.144;
    pin (A) {
      direction : input;
      capacitance : 0.0237977;
      rise_capacitance : 0.0238086;
      fall_capacitance : 0.0237867;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 2.4;
    }
  }
  cell (sg13g2_nor2_2) {
    area : 12.7;
    pin (A) {
      direction : input;
      capacitance : 0.00573341;
      rise_capacitance : 0.00566197;
      fall_capacitance : 0.00580485;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00599757;
      rise_capacitance : 0.00599752;
      fall_capacitance : 0.00599762;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      max_capacitance : 0.3;
    }
  }
}
"""


def test_candidate_library_changes_the_named_pin_only(tmp_path):
    print("candidate library: sg13g2_nor2_2 A takes 4 fF rising and 2 fF falling, every other pin stays")
    text = pairs.candidate_library(SMALL_LIBRARY, {("sg13g2_nor2_2", "A"): {"rise": 0.004, "fall": 0.002}})
    path = tmp_path / "candidate.lib"
    path.write_text(text)
    before = liberty.read_pins(_written(tmp_path / "before.lib", SMALL_LIBRARY)).capacitances
    after = liberty.read_pins(path).capacitances
    print(f"  before {before}\n  after {after}")

    # Expect the mean as capacitance on the named pin, and the inverter's A and the nor's B as they were
    assert after["sg13g2_nor2_2"]["A"] == {"capacitance": 0.003, "rise_capacitance": 0.004, "fall_capacitance": 0.002}
    assert after["sg13g2_inv_8"] == before["sg13g2_inv_8"]
    assert after["sg13g2_nor2_2"]["B"] == before["sg13g2_nor2_2"]["B"]
    assert after["sg13g2_nor2_2"]["Y"] == before["sg13g2_nor2_2"]["Y"] == {}

    # Leave every other line as it was
    changed = [(old, new) for old, new in zip(SMALL_LIBRARY.splitlines(), text.splitlines()) if old != new]
    assert len(text.splitlines()) == len(SMALL_LIBRARY.splitlines())
    assert [new.strip() for _, new in changed] == ["capacitance : 0.003;", "rise_capacitance : 0.004;",
                                                   "fall_capacitance : 0.002;"]


def _written(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


@pytest.mark.parametrize("key, missing", [
    (("sg13g2_nor2_2", "C"), "capacitance"),
    (("sg13g2_nand3_1", "A"), "capacitance"),
    (("sg13g2_nor2_2", "B"), "rise_capacitance"),
], ids=["missing pin", "missing cell", "pin without rise_capacitance"])
def test_candidate_library_refuses_a_pin_it_cannot_set(key, missing):
    text = SMALL_LIBRARY.replace("      rise_capacitance : 0.00599752;\n", "")
    assert text != SMALL_LIBRARY
    print(f"candidate library: {key[0]} {key[1]} without {missing} must raise")
    with pytest.raises(PairError, match=missing):
        pairs.candidate_library(text, {key: {"rise": 0.004, "fall": 0.002},
                                        ("sg13g2_nor2_2", "A"): {"rise": 0.004, "fall": 0.002}})


# Settling

def stage(state: SideState) -> Stage:
    return Stage("stand_in", "A", "Y", state, False)


@pytest.mark.parametrize("key", ["middle_level_rise", "middle_level_fall", "receiver_level_rise",
                                 "receiver_level_fall"])
@pytest.mark.parametrize("offset, expected", [(0.0119, True), (0.0121, False)], ids=["just inside", "just past"])
@pytest.mark.parametrize("driver_state", [INVERTING, FOLLOWING], ids=["inverting", "following"])
def test_settled_just_inside_and_just_past(key, offset, expected, driver_state):
    # Take 1 % of 1.2 V, 12 mV, as the bound, and move one level that far off its rail toward the other
    run = Run(None, stage(driver_state), SLEW, stage(INVERTING), LOAD)
    values = settled_figures(run, VDD)
    values[key] += offset if values[key] == 0.0 else -offset
    print(f"{driver_state.sense} driver, {key} at {values[key]:.4f} V: expect {'settled' if expected else 'not'}")
    assert pairs.settled(values, run, VDD, SETTLE_PCT) is expected


def test_settled_on_the_wrong_rails():
    run = Run(None, stage(INVERTING), SLEW, stage(FOLLOWING), LOAD)
    values = settled_figures(run, VDD)
    print(f"levels {values} settle; each pair swapped must not")
    assert pairs.settled(values, run, VDD, SETTLE_PCT)
    for name in ("middle_level", "receiver_level"):
        swapped = {**values, f"{name}_rise": values[f"{name}_fall"], f"{name}_fall": values[f"{name}_rise"]}
        assert not pairs.settled(swapped, run, VDD, SETTLE_PCT), name


def test_settled_lumped_reads_the_driver_alone():
    run = Run(None, stage(INVERTING), SLEW, lumped=LUMPED)
    values = settled_figures(run, VDD)
    assert "receiver_level_rise" not in values
    assert pairs.settled(values, run, VDD, SETTLE_PCT)
    assert not pairs.settled({**values, "middle_level_rise": 0.0121}, run, VDD, SETTLE_PCT)


def test_settled_refuses_a_garbled_level():
    run = Run(None, stage(INVERTING), SLEW, stage(INVERTING), LOAD)
    values = {**settled_figures(run, VDD), "receiver_level_fall": float("nan")}
    print("a NaN receiver level must not read as settled")
    assert not pairs.settled(values, run, VDD, SETTLE_PCT)


def test_settled_refuses_a_missing_level():
    run = Run(None, stage(INVERTING), SLEW, stage(INVERTING), LOAD)
    values = settled_figures(run, VDD)
    del values["receiver_level_fall"]
    with pytest.raises(KeyError):
        pairs.settled(values, run, VDD, SETTLE_PCT)


# Measurement with a stand-in pool

def lumped_points(deck) -> dict[str, float]:
    """The lumped capacitor in pF of each point of a deck, read from its text."""
    found = {}
    for block in deck.text.split("* point ")[1:]:
        point = block.split(",")[0]
        value = float(re.search(r"alter clumped = ([\d.e+-]+)p", block).group(1))
        assert found.setdefault(point, value) == value
    assert list(found) == deck.ids
    return found


@pytest.mark.parametrize("answer", [
    lambda attempt, deck: {},
    lambda attempt, deck: {point: None for point in deck.ids},
], ids=["missing", "garbled"])
@pytest.mark.parametrize("which", ["receiver", "lumped"])
def test_measure_fails_after_retries(bench, monkeypatch, answer, which):
    config, header, _, _ = bench
    receiver_run, lumped_run = real_runs(bench)
    run = receiver_run if which == "receiver" else lumped_run
    pool = StandInPool(answer)
    monkeypatch.setattr(pairs, "run_all", pool)
    print(f"pairs: a {which} run whose points never come back must fail after {config.retries} retries")
    with pytest.raises(PairError, match="failed after retries") as error:
        pairs.measure([run], config, header, 1, "pairs test")
    print(f"  {error.value}")
    assert len(pool.tries) == config.retries + 1
    assert [stage for stage, _ in pool.tries] == [f"pairs test, try {number}" for number in
                                                  range(1, config.retries + 2)]


def test_measure_fails_on_one_missing_lumped_point(bench, monkeypatch):
    config, header, _, _ = bench
    _, run = real_runs(bench)

    # Answer the first capacitor and never the second, wherever the deck puts them
    def answer(attempt, deck):
        return {point: settled_figures(run, VDD) for point, value in lumped_points(deck).items() if value == LUMPED[0]}

    pool = StandInPool(answer)
    monkeypatch.setattr(pairs, "run_all", pool)
    print(f"pairs: lumped run of {LUMPED} pF whose second point never comes back")
    with pytest.raises(PairError, match=re.escape(f"[{LUMPED[1]}]")) as error:
        pairs.measure([run], config, header, 1, "pairs test")
    print(f"  {error.value}")

    # Retry only the missing capacitor
    assert [deck.ids for deck in pool.tries[1][1]] == [["p0"]]
    assert f"alter clumped = {LUMPED[1]!r}p" in pool.tries[1][1][0].text
    assert f"alter clumped = {LUMPED[0]!r}p" not in pool.tries[1][1][0].text


def test_measure_fails_on_an_unsettled_point(bench, monkeypatch):
    config, header, _, _ = bench
    run, _ = real_runs(bench)
    unsettled = {**settled_figures(run, VDD), "receiver_level_rise": 0.6}
    monkeypatch.setattr(pairs, "run_all", StandInPool(lambda attempt, deck: {"p0": dict(unsettled)}))
    print("pairs: a receiver still at mid swing after every window must fail")
    with pytest.raises(PairError, match="failed after retries"):
        pairs.measure([run], config, header, 1, "pairs test")


def test_measure_passes_good_points_in_ns(bench, monkeypatch):
    config, header, _, _ = bench
    receiver_run, lumped_run = real_runs(bench)

    # Lose every point on the first try, then answer each with its own delay
    delays = {receiver_run: 40e-12, lumped_run: 50e-12}

    def answer(attempt, deck):
        if attempt == 1:
            return {}
        run = receiver_run if "into lumped" not in deck.label else lumped_run
        return {point: settled_figures(run, VDD, delays[run] + index * 1e-12) for index, point in enumerate(deck.ids)}

    pool = StandInPool(answer)
    monkeypatch.setattr(pairs, "run_all", pool)
    found = pairs.measure([receiver_run, lumped_run], config, header, 1, "pairs test")
    for key, figures in found.items():
        print(f"  {key[0].driver.label} into {key[0].receiver.label if key[0].receiver else 'lumped'} {key[1]}: "
              f"{figures}")
    assert len(pool.tries) == 2
    assert set(found) == {(receiver_run, None), (lumped_run, LUMPED[0]), (lumped_run, LUMPED[1])}

    # Scale times to ns and keep levels in volts
    expected = {(receiver_run, None): 40e-12, (lumped_run, LUMPED[0]): 50e-12, (lumped_run, LUMPED[1]): 51e-12}
    for key, delay in expected.items():
        raw = settled_figures(key[0], VDD, delay)
        assert set(found[key]) == set(raw)
        for name, value in raw.items():
            assert found[key][name] == pytest.approx(value if "_level_" in name else value * 1e9, rel=1e-12), name

    # Run the second try with twice the window
    stops = [float(re.search(r"middle_level_rise find v\(middle\) at=([\d.e+-]+)n", decks[0].text).group(1))
             for _, decks in pool.tries]
    print(f"  first window ends at {stops[0]} ns, the retry's at {stops[1]} ns")
    assert stops[1] - stops[0] == pytest.approx(pairs.SETTLE_NS, rel=1e-4)


# One real pair and one lumped sweep

def test_real_pair_and_lumped_sweep(bench):
    config, header, driver, receiver = bench
    receiver_run, lumped_run = real_runs(bench)
    print(f"pairs: {driver.label} into {receiver.label} and into {LUMPED} pF at {CORNER}, {SLEW} ns")
    found = pairs.measure([receiver_run, lumped_run], config, header, 1, "pairs real run")
    pair = found[(receiver_run, None)]
    small, large = found[(lumped_run, LUMPED[0])], found[(lumped_run, LUMPED[1])]
    for label, figures in (("pair", pair), (f"{LUMPED[0]} pF", small), (f"{LUMPED[1]} pF", large)):
        print(f"  {label}: " + ", ".join(f"{name} {value:.5f}" for name, value in figures.items()))
        for name, value in figures.items():
            if "_level_" not in name:
                assert math.isfinite(value) and value > 0, f"{label} {name} of {value}"

    # Expect a longer driver delay into the larger capacitor on both edges
    for edge in pairs.EDGES:
        assert large[f"driver_delay_{edge}"] > small[f"driver_delay_{edge}"], edge


# Scope of the study

def test_scopes_list_every_driver_arc():
    shipped = configuration.load(ROOT / "hazewatch.toml")
    _, cells = read_kit(shipped.liberty, shipped.lef, shipped.cells)
    every_drivers, every_receivers = pairs.scope_stages(shipped, cells, "all")
    ci_drivers, ci_receivers = pairs.scope_stages(shipped, cells, "ci")
    print(f"scope all: {len(every_drivers)} driver arcs, {len(every_receivers)} receiver side states; "
          f"scope ci: {[stage.label for stage in ci_drivers]} into {[stage.label for stage in ci_receivers]}")

    # Expect one driver a cell's input pin, each in its first side state
    pins = sorted((name, pin) for name in shipped.cells for pin, record in cells[name].pins.items()
                  if record.direction == "input")
    assert sorted((stage.cell, stage.pin) for stage in every_drivers) == pins
    assert ("sg13g2_a21oi_1", "B1") in {(stage.cell, stage.pin) for stage in ci_drivers}
    assert len(every_receivers) == sum(len(arc.states) for name in shipped.cells for arc in derive_arcs(cells[name]))
    assert {(stage.cell, stage.pin) for stage in ci_receivers} == {("sg13g2_inv_8", "A")}

    # Refuse a scope that is neither
    with pytest.raises(PairError, match="scope"):
        pairs.scope_stages(shipped, cells, "some")


def test_matched_value_keeps_one_of_two_capacitors_closer_than_the_limit():
    # Two pins' values 13 aF apart gave one delay in the study, which is one point, not a flat sweep
    points = [(0.002902425, 0.0152399), (0.002902438, 0.0152399), (0.0035, 0.0172)]
    value = pairs.matched_value(points, 0.0162399)
    expected = 0.002902425 + (0.0035 - 0.002902425) * 0.001 / (0.0172 - 0.0152399)
    print(f"near twins: matched {value} pF, by hand {expected} pF")
    assert value == pytest.approx(expected, rel=1e-9)

    # Keep both just at the limit, where a flat delay still raises
    apart = [(0.002, 0.0152399), (0.002 + pairs.SAME_CAPACITOR, 0.0152399), (0.0035, 0.0172)]
    with pytest.raises(PairError, match="does not grow"):
        pairs.matched_value(apart, 0.0162399)
