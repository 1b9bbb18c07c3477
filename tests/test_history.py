"""History of a point: each edge against the same edge run alone from the DC operating point"""

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from hazewatch import characterize, grid
from hazewatch import config as configuration
from hazewatch.characterize import Timing
from hazewatch.kit import read_kit
from hazewatch.logic import derive_arcs

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "history_pairs.toml"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("first", "second")
CELL = "sg13g2_a21oi_1"
CORNER = "fresh_1p20"

# Keys and kinds of each row of the case file
ROW_KEYS = {
    "pair": {"corner": str, "cell": str, "related_pin": str, "output": str, "when": str, "slew": float,
             "load": float, "table": str, "edge": str, "two_edge_ns": float, "single_edge_ns": float,
             "preconditioned_ns": float},
    "issue": {"when": str, "table": str, "edge": str, "interpolated_ns": float, "two_edge_ns": float,
              "single_edge_ns": float},
    "gate": {"corner": str, "cell": str, "related_pin": str, "when": str, "net": str, "slew": float, "load": float,
             "dc_before_v": float, "dc_after_v": float, "transient_before_v": float, "transient_after_v": float},
}

class CaseError(Exception):
    pass


@pytest.fixture(scope="module")
def shipped():
    return configuration.load(ROOT / "hazewatch.toml")


@pytest.fixture(scope="module")
def case():
    return read_case(CASE)


# Case reader and worst share

def read_case(path: Path) -> dict[str, list[dict]]:
    """Rows of a history case file by kind; a missing file, a garbled line or a bad row raises."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from error
    rows = {}
    for kind, keys in ROW_KEYS.items():
        if not isinstance(data.get(kind), list) or not data[kind]:
            raise CaseError(f"{path}: no {kind} rows")
        for row in data[kind]:
            if not isinstance(row, dict) or set(row) != set(keys):
                raise CaseError(f"{path}: a {kind} row must hold {sorted(keys)}, not {row!r}")
            for key, kind_of in keys.items():
                value = row[key]
                if kind_of is float and isinstance(value, int) and not isinstance(value, bool):
                    value = row[key] = float(value)
                if not isinstance(value, kind_of) or isinstance(value, bool):
                    raise CaseError(f"{path}: {kind} {key} = {value!r} is not a {kind_of.__name__}")
            if "table" in row and (row["table"] not in TABLES or row["edge"] not in EDGES):
                raise CaseError(f"{path}: unknown table {row['table']!r} or edge {row['edge']!r}")
            if any(row[key] <= 0 for key in keys if key.endswith("_ns")):
                raise CaseError(f"{path}: a {kind} row holds a time that is not positive: {row!r}")
        rows[kind] = data[kind]
    return rows


def share(row: dict, other: str, bound_pct: float, bound_ps: float) -> float:
    """How far the other value lies from the two-edge value, as a share of the unseen bound."""
    return abs(row[other] - row["two_edge_ns"]) / grid.error_bound(row["two_edge_ns"], bound_pct, bound_ps)


def worst(rows: list[dict], other: str, bound_pct: float, bound_ps: float) -> tuple[float, dict]:
    """The row whose other value lies furthest from its two-edge value, and that share."""
    if not rows:
        raise CaseError("no rows to take the worst of")
    found = max(rows, key=lambda row: share(row, other, bound_pct, bound_ps))
    return share(found, other, bound_pct, bound_ps), found


def label(row: dict) -> str:
    return (f"{row.get('cell', CELL)} {row.get('related_pin', 'B1')} [{row['when']}] {row['table']} "
            f"{row.get('corner', CORNER)} {row.get('slew', '')} {row.get('load', '')}")


def pair(two: float, single: float) -> dict:
    return {"when": "A", "table": "cell_rise", "two_edge_ns": two, "single_edge_ns": single}


def test_worst_share_just_inside_and_just_past():
    print("a single-edge value 0.1 of the 5 % bound away, just inside and just past")
    inside, past = pair(1.0, 1.0 + 0.00499), pair(1.0, 1.0 + 0.00501)
    assert worst([inside], "single_edge_ns", 5.0, 2.0)[0] < 0.1 < worst([past], "single_edge_ns", 5.0, 2.0)[0]


def test_worst_share_takes_the_absolute_bound_on_short_values():
    print("on a 10 ps value the 2 ps bound rules, so 0.21 ps is 0.105 of it")
    assert worst([pair(0.010, 0.01021)], "single_edge_ns", 5.0, 2.0)[0] == pytest.approx(0.105)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_share_picks_the_larger_in_both_orders(order):
    print(f"two unequal pairs, order {order}")
    small, large = pair(1.0, 1.001), pair(1.0, 0.99)
    assert worst([small, large][::order], "single_edge_ns", 5.0, 2.0)[1] is large


def test_worst_share_of_no_rows_fails():
    print("no rows is a failure, not a pass")
    with pytest.raises(CaseError):
        worst([], "single_edge_ns", 5.0, 2.0)


def test_case_file_missing_fails(tmp_path):
    print("a missing case file fails")
    with pytest.raises(CaseError):
        read_case(tmp_path / "nothing.toml")


def test_case_file_garbled_fails(tmp_path):
    print("a garbled case file fails")
    path = tmp_path / "garbled.toml"
    path.write_text(CASE.read_text().replace("pair = [", "pair = [[", 1))
    with pytest.raises(CaseError):
        read_case(path)


@pytest.mark.parametrize("change", [("single_edge_ns = 0.330147", "single_edge_ns = -0.330147"),
                                    ("single_edge_ns = 0.330147, ", ""),
                                    ('edge = "first"', 'edge = "third"')])
def test_case_file_with_a_bad_row_fails(tmp_path, change):
    print(f"a pair row changed from {change[0]!r} to {change[1]!r} fails")
    text = CASE.read_text()
    assert change[0] in text
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(CaseError):
        read_case(path)


# The definition on the measured pairs
# Each table value is to be the response to one input edge that starts from the DC operating point of
# its static input state, the side pins at their levels and the related pin at its level before the
# edge. The stress analysis reads its PMOS gates in the same two states.

def test_first_edges_start_from_the_dc_operating_point(shipped, case):
    limit = shipped.resolution["share"]
    rows = [row for row in case["pair"] if row["edge"] == "first"]
    found, row = worst(rows, "single_edge_ns", shipped.unseen_pct, shipped.unseen_ps)
    print(f"first edges: worst single-edge run {found:.4f} of the bound at {label(row)}, limit {limit}")
    assert found <= limit


def test_the_two_edge_deck_missed_on_second_edges(shipped, case):
    limit = shipped.resolution["share"]
    rows = [row for row in case["pair"] if row["edge"] == "second"]
    found, row = worst(rows, "single_edge_ns", shipped.unseen_pct, shipped.unseen_ps)
    print(f"second edges of the two-edge deck: worst single-edge run {found:.4f} of the bound at {label(row)}, "
          f"limit {limit}")
    assert found > limit, "the case no longer holds the miss that it was written for"


def test_product_measures_second_edges_as_single_edge_runs(shipped, case):
    print("the product's deck at each second-edge pair of the case, against the single-edge run")
    limit = shipped.resolution["share"]
    rows = [row for row in case["pair"] if row["edge"] == "second"]
    names = sorted({row["cell"] for row in rows})
    corners = sorted({row["corner"] for row in rows})
    config = dataclasses.replace(shipped, cells=names, corners=[shipped.corner(name) for name in corners])
    missing = [name for name in names if not config.netlist_path(name).is_file()]
    if missing:
        pytest.fail(f"netlists of {missing} are missing; run signoff extract first")
    header, cells = read_kit(config.liberty, config.lef, names)

    # Measure each pair's point on its side state, after its own pilot
    sets = []
    for row in rows:
        arc = next(arc for arc in derive_arcs(cells[row["cell"]])
                   if (arc.related_pin, arc.output) == (row["related_pin"], row["output"]))
        state = next(state for state in arc.states if (state.when or "") == row["when"])
        sets.append(characterize.TableSet(cells[row["cell"]], config.corner(row["corner"]), arc, state))
    characterize.run_pilot(sets, config, header, 2, characterize.Stats())
    found = characterize.measure({index: {(row["slew"], row["load"])} for index, row in enumerate(rows)}, sets,
                                 config, header, 2, "history case", characterize.Stats(),
                                 characterize.bench_timer(config, header))
    measured = [{**row, "two_edge_ns": found[index][(row["slew"], row["load"])][row["table"]]}
                for index, row in enumerate(rows)]
    for row in measured:
        print(f"  {label(row)}: product {row['two_edge_ns']:.6f} ns, single edge {row['single_edge_ns']:.6f} ns")
    share_found, row = worst(measured, "single_edge_ns", shipped.unseen_pct, shipped.unseen_ps)
    print(f"worst {share_found:.4f} of the bound at {label(row)}, limit {limit}")
    assert share_found <= limit


def test_the_two_starts_differ_past_the_resolution(shipped, case):
    limit = shipped.resolution["share"]
    moved = [{**row, "two_edge_ns": row["preconditioned_ns"]} for row in case["pair"]]
    found, row = worst(moved, "single_edge_ns", shipped.unseen_pct, shipped.unseen_ps)
    print(f"DC start against the start after an opposite edge: {found:.4f} of the bound at {label(row)}")
    assert found > limit, "the start would not matter, so no definition needs stating"


# The issue's point

def test_issue_point_has_no_history(shipped, case):
    limit = shipped.resolution["share"]
    found, row = worst(case["issue"], "single_edge_ns", shipped.unseen_pct, shipped.unseen_ps)
    print(f"issue point: worst single-edge run {found:.4f} of the bound at {label(row)}")
    assert found <= limit


def test_issue_gap_is_interpolation_inside_the_bound(shipped, case):
    delays = [row for row in case["issue"] if row["table"].startswith("cell_")]
    gaps = [100 * (row["two_edge_ns"] / row["interpolated_ns"] - 1) for row in delays]
    print("issue point: direct run against the table, per cent: " + ", ".join(f"{gap:+.3f}" for gap in gaps))
    assert all(gap > 0 for gap in gaps)
    found, row = worst([{**row, "single_edge_ns": row["interpolated_ns"]} for row in case["issue"]],
                       "single_edge_ns", shipped.unseen_pct, shipped.unseen_ps)
    print(f"  worst interpolation {found:.4f} of the bound at {label(row)}")
    assert found <= 1.0


# Stress analysis against the transient

def test_stress_reads_the_gates_that_the_transient_sees(shipped, case):
    for row in case["gate"]:
        vdd = shipped.corner(row["corner"]).vdd
        bound = shipped.settle_pct / 100 * vdd
        spread = max(abs(row["dc_before_v"] - row["transient_before_v"]),
                     abs(row["dc_after_v"] - row["transient_after_v"]))
        stressed_dc = min(row["dc_before_v"], row["dc_after_v"]) < vdd / 2
        stressed_transient = min(row["transient_before_v"], row["transient_after_v"]) < vdd / 2
        print(f"{row['cell']} {row['net']} [{row['when']}] {row['corner']}: {spread * 1000:.3f} mV apart, "
              f"stressed {stressed_dc} at DC and {stressed_transient} in the transient")
        assert spread <= bound
        assert stressed_dc == stressed_transient


# The product's deck

PARAMETER = re.compile(r"^\s*(?:\.param|alterparam)\s+(.*)$", re.IGNORECASE)
ALTER_PWL = re.compile(r"^\s*alter\s+@vin\[pwl\]\s*=\s*\[(.*)\]\s*$", re.IGNORECASE)
MEASURE = re.compile(r"^meas tran (delay_\w+) trig v\((\w+)\) val=(\S+)(?: td=(\S+))? (rise|fall)=1 ", re.IGNORECASE)


def number_in_ns(text: str, time: bool = False) -> float:
    """A level in volts, or a time in ns, which a figure without the suffix n gives in seconds."""
    match = re.fullmatch(r"([-+0-9.eE]+)(n?)", text)
    if not match:
        raise ValueError(f"cannot read the time or level {text!r}")
    if time and not match.group(2):
        return float(match.group(1)) * 1e9
    return float(match.group(1))


def evaluate(expression: str, parameters: dict[str, str], time: bool = False) -> float:
    """A PWL entry: a number or a brace expression that sums parameters, in ns or volts."""
    if not expression.startswith("{"):
        return number_in_ns(expression, time)
    total = 0.0
    for term in expression.strip("{}").split("+"):
        if term not in parameters:
            raise ValueError(f"cannot read the PWL term {term!r} of {expression!r}")
        total += number_in_ns(parameters[term], time)
    return total


def prior_edges(deck_text: str, pin: str) -> dict[str, int]:
    """For each delay measure of the first point, how many input transitions its transient makes before its edge.

    Each measure belongs to the transient above it and reads the PWL with the parameters and the
    alter of the source's vector set up to that transient. An edge that starts from the DC operating
    point of its static state has none.
    """
    lines = deck_text.splitlines()
    sources = [line for line in lines if line.split()[:1] == ["Vin"]]
    if len(sources) != 1 or "PWL(" not in sources[0]:
        raise ValueError(f"expected one Vin PWL source, found {sources}")
    words = sources[0][sources[0].index("PWL(") + 4:sources[0].rindex(")")].split()
    if len(words) % 2 or len(words) < 4:
        raise ValueError(f"garbled PWL {words}")

    # Read the parameters and vector of each transient of the first point and the delay measures after it
    parameters: dict[str, str] = {}
    measures = []
    snapshot = None
    point = None
    for line in lines:
        match = PARAMETER.match(line)
        if match:
            for assignment in match.group(1).split():
                name, _, value = assignment.partition("=")
                parameters[name] = value
        altered = ALTER_PWL.match(line)
        if altered:
            words = altered.group(1).split()
            if len(words) % 2 or len(words) < 4:
                raise ValueError(f"garbled altered PWL {words}")
        if line.startswith("* point "):
            if point is not None and line.split()[2].rstrip(",") != point:
                break
            point = line.split()[2].rstrip(",")
        if line.split()[:1] == ["tran"]:
            snapshot = (dict(parameters), list(words))
        found = MEASURE.match(line)
        if found and point is not None:
            if snapshot is None:
                raise ValueError(f"{found.group(1)} comes before any transient")
            measures.append((*found.groups(), snapshot))
    if not measures:
        raise ValueError("no delay measures in the first point")

    # Find each measured edge's segment and count the transitions before it
    counts = {}
    for name, trigger_pin, value, delay, direction, (values, words) in measures:
        if trigger_pin != pin:
            raise ValueError(f"{name} triggers on {trigger_pin}, not {pin}")
        points = [(evaluate(words[index], values, time=True), evaluate(words[index + 1], values))
                  for index in range(0, len(words), 2)]
        level = float(value)
        after = number_in_ns(delay, time=True) if delay else 0.0
        for index, ((start, low), (end, high)) in enumerate(zip(points, points[1:])):
            rising = low < level <= high
            falling = low > level >= high
            if end > after and ((direction == "rise" and rising) or (direction == "fall" and falling)):
                counts[name] = sum(1 for (_, one), (_, two) in zip(points[:index], points[1:index + 1]) if one != two)
                break
        else:
            raise ValueError(f"{name}: the input never crosses {level} {direction} after {after} ns")
    return counts


SINGLE_EDGE_DECK = """Vin B1 0 PWL(0 0 {t1} 0 {t1+ramp} 1.2)
.param t1=0.1n ramp=1n
* point p0
alterparam t1=0.05n
alterparam ramp=4.179n
tran 0.002n 12n 0 0.01n
meas tran delay_first trig v(B1) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
"""

TWO_EDGE_DECK = """Vin B1 0 PWL(0 0 {t1} 0 {t1+ramp} 1.2 {t2} 1.2 {t2+ramp} 0)
.param t1=0.1n t2=2n ramp=1n
* point p0
alterparam t1=0.05n
alterparam t2=6.05n
alterparam ramp=4.179n
tran 0.002n 14n 0 0.01n
meas tran delay_first trig v(B1) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
meas tran delay_second trig v(B1) val=0.6 td=6.05n fall=1 targ v(Y) val=0.6 td=6.05n rise=1
"""


def test_prior_edges_of_a_single_edge_deck():
    print("an input held low from DC and rising once has no edge before its measured one")
    assert prior_edges(SINGLE_EDGE_DECK, "B1") == {"delay_first": 0}


def test_prior_edges_of_a_deck_of_one_transient_an_edge():
    print("a deck whose second transient swaps the levels has no edge before either measured one")
    deck = SINGLE_EDGE_DECK.replace("{t1+ramp} 1.2)", "{t1+ramp} {after})").replace(
        ".param t1=0.1n ramp=1n", ".param t1=0.1n ramp=1n after=1.2")
    deck = deck.replace("PWL(0 0 {t1} 0", "PWL(0 {before} {t1} {before}").replace(
        ".param t1=0.1n", ".param before=0 t1=0.1n")
    deck += ("alterparam before=1.2\nalterparam after=0\ntran 0.002n 12n 0 0.01n\n"
             "meas tran delay_second trig v(B1) val=0.6 fall=1 targ v(Y) val=0.6 rise=1\n")
    assert prior_edges(deck, "B1") == {"delay_first": 0, "delay_second": 0}


def test_prior_edges_of_a_two_edge_deck():
    print("the falling edge of a two-edge input follows the rising one")
    assert prior_edges(TWO_EDGE_DECK, "B1") == {"delay_first": 0, "delay_second": 1}


ALTERED_DECK = """Vin B1 0 PWL(0 0 1n 0)
* point p0
alter @vin[pwl] = [ 0 0 0.05n 0 4.229n 1.2 ]
tran 0.002n 12n 0 0.01n
meas tran delay_first trig v(B1) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
alter @vin[pwl] = [ 0 0 0.05n 0 4.229n 1.2 6.05n 1.2 10.229n 0 ]
tran 0.002n 14n 0 0.01n
meas tran delay_second trig v(B1) val=0.6 td=6.05n fall=1 targ v(Y) val=0.6 td=6.05n rise=1
"""


def test_prior_edges_follow_an_altered_vector():
    print("each transient reads the vector that the alter above it set, so the two-edge vector counts its rise")
    assert prior_edges(ALTERED_DECK, "B1") == {"delay_first": 0, "delay_second": 1}


def test_prior_edges_of_a_garbled_altered_vector_fail():
    print("an altered vector of an odd count fails")
    with pytest.raises(ValueError):
        prior_edges(ALTERED_DECK.replace("4.229n 1.2 ]", "4.229n ]", 1), "B1")


@pytest.mark.parametrize("change", [("{t1+ramp} 1.2)", "{t1+ramp})"), ("{t1+ramp}", "{t1+slope}"),
                                    ("val=0.6 rise=1", "val=1.5 rise=1")])
def test_prior_edges_of_a_garbled_deck_fail(change):
    print(f"a deck changed from {change[0]!r} to {change[1]!r} fails")
    with pytest.raises(ValueError):
        prior_edges(SINGLE_EDGE_DECK.replace(change[0], change[1], 1), "B1")


def test_product_deck_starts_each_edge_from_its_dc_state(shipped):
    config = dataclasses.replace(shipped, corners=[shipped.corner(CORNER)])
    if not config.netlist_path(CELL).is_file():
        pytest.fail(f"{config.netlist_path(CELL)} is missing; run signoff extract first")
    header, cells = read_kit(config.liberty, config.lef, [CELL])
    arc = next(arc for arc in derive_arcs(cells[CELL]) if arc.related_pin == "B1")
    state = next(state for state in arc.states if state.when == "A1&!A2")
    table_set = characterize.TableSet(cells[CELL], config.corners[0], arc, state)
    timing = Timing(0.002, 6.0, 7.0, config.reltol, config.method)
    deck = characterize._deck([(2.5074, 0.001)], [timing], 1.0, table_set, config, header)
    counts = prior_edges(deck.text, "B1")
    print(f"{table_set.label}: input transitions before each measured edge {counts}")
    assert counts and all(count == 0 for count in counts.values())
