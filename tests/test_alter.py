"""Deck templates set by alter against the same decks set by alterparam and reset"""

import dataclasses
import re
from pathlib import Path

import pytest

from hazewatch import capacitance_check, characterize, paths, spice
from hazewatch.characterize import Timing
from hazewatch.kit import read_kit
from hazewatch.logic import derive_arcs
from hazewatch.pairs import deck as pair_deck

# Reuse the shipped configuration, the pair bench and the timed-path design
from test_history import shipped
from test_pairs import bench, real_runs
from test_paths import DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD

CASE = Path(__file__).parent / "cases" / "alter_points.sp"
CELL = "sg13g2_nand3_1"
PIN = "B"
FRESH = "fresh_1p08"
AGED = "aged50_1p08"
SLEW = 0.3294
POINT_LOAD = 0.0234

# The pilot's step and windows at this point
TIMING = (0.005, 3.0, 3.0)

# The bench's repeatability floor of 0.0006 %, the plan's figure
BOUND = 6e-6

# Compare delays, slews, stage delays and charges, not levels
COMPARED = re.compile(r"delay|slew|charge|^stage\d+_")

ALTER = re.compile(r"^\s*alter\s", re.IGNORECASE)
ALTER_VECTOR = re.compile(r"^\s*alter\s+@vin\[pwl\]\s*=\s*\[([^\[\]]*)\]\s*$", re.IGNORECASE)
ALTER_CAPACITOR = re.compile(r"^\s*alter\s+(cload|clumped)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SOURCE = re.compile(r"^(vin\s+\S+\s+\S+\s+)pwl\(([^()]*)\)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?([fpnum]?)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ConversionError(Exception):
    pass


# Conversion to the reference deck

def number(word: str, line: str) -> float:
    match = NUMBER.match(word)
    if not match:
        raise ConversionError(f"{word!r} is not a number in {line.strip()!r}")
    return float(word[:len(word) - len(match.group(1))]) * SCALE[match.group(1).lower()]


def vector(words: list[str], line: str) -> list[str]:
    """The times and levels of a PWL after its first time, which must be 0."""
    if len(words) < 4 or len(words) % 2 or words[0] != "0":
        raise ConversionError(f"garbled PWL vector in {line.strip()!r}")
    for word in words:
        number(word, line)
    return words[1:]


def reference_deck(text: str) -> str:
    """The deck with each alter turned into alterparam lines and one reset before the transient they set.

    The Vin source reads its PWL from parameters vin_1, vin_2 and on, and each altered capacitor its
    value from a parameter, with the source's and the capacitor's literal values as defaults.
    """
    lines = text.splitlines()

    # Read every alter line
    vectors, capacitors = [], set()
    for line in lines:
        if not ALTER.match(line):
            continue
        altered_vector = ALTER_VECTOR.match(line)
        altered_capacitor = ALTER_CAPACITOR.match(line)
        if altered_vector:
            vectors.append(vector(altered_vector.group(1).split(), line))
        elif altered_capacitor:
            capacitors.add(altered_capacitor.group(1).lower())
            number(altered_capacitor.group(2), line)
        else:
            raise ConversionError(f"cannot convert {line.strip()!r}")
    if not vectors and not capacitors:
        raise ConversionError("the deck has no alter line")
    lengths = {len(words) for words in vectors}
    if len(lengths) > 1:
        raise ConversionError(f"altered PWL vectors of {sorted(lengths)} entries after the first time")
    count = lengths.pop() if lengths else 0

    # Give the source and the altered capacitors their parameters
    converted, sources, pending = [], 0, False
    for line in lines:
        words = line.split()
        source = SOURCE.match(line)
        if count and source:
            defaults = vector(source.group(2).split(), line)
            if len(defaults) > count:
                raise ConversionError(f"the source holds more entries than the altered vectors: {line.strip()!r}")

            # Pad a shorter source with its last level a nanosecond later
            # Every transient after an alter runs on the altered values, so the padding only keeps the
            # deck's first parse valid.
            while len(defaults) < count:
                defaults += [f"{number(defaults[-2], line) + 1e-9:.6g}", defaults[-1]]
            names = [f"vin_{index}" for index in range(1, count + 1)]
            converted.append(".param " + " ".join(f"{name}={value}" for name, value in zip(names, defaults)))
            converted.append(f"{source.group(1)}PWL(0 " + " ".join(f"{{{name}}}" for name in names) + ")")
            sources += 1
            continue
        if words and words[0].lower() in capacitors:
            if len(words) != 4:
                raise ConversionError(f"cannot read the capacitor {line.strip()!r}")
            name = f"{words[0].lower()}_value"
            number(words[3], line)
            converted.append(f".param {name}={words[3]}")
            converted.append(" ".join([*words[:3], f"{{{name}}}"]))
            capacitors.discard(words[0].lower())
            continue

        # Turn each alter into alterparam lines and reset once before the transient
        altered_vector = ALTER_VECTOR.match(line)
        altered_capacitor = ALTER_CAPACITOR.match(line)
        if altered_vector:
            values = altered_vector.group(1).split()[1:]
            converted += [f"alterparam vin_{index}={value}" for index, value in enumerate(values, 1)]
            pending = True
        elif altered_capacitor:
            converted.append(f"alterparam {altered_capacitor.group(1).lower()}_value={altered_capacitor.group(2)}")
            pending = True
        else:
            if words[:1] == ["tran"] and pending:
                converted.append("reset")
                pending = False
            converted.append(line)
    if count and sources != 1:
        raise ConversionError(f"expected one Vin PWL source, found {sources}")
    if capacitors:
        raise ConversionError(f"no capacitor line for {sorted(capacitors)}")
    if pending:
        raise ConversionError("an alter sets no transient")
    return "\n".join(converted) + "\n"


def test_conversion_of_the_case_deck():
    print(f"{CASE.name}: four transients each set by alter become four resets and no alter")
    text = reference_deck(CASE.read_text())
    lines = text.splitlines()
    assert not any(ALTER.match(line) for line in lines)
    assert lines.count("reset") == 4
    assert sum(line.startswith("alterparam vin_") for line in lines) == 20
    assert lines.count("alterparam cload_value=0.108p") == 1
    assert ".param vin_1=0 vin_2=1n vin_3=0 vin_4=2e-09 vin_5=0" in lines
    assert "Vin A 0 PWL(0 {vin_1} {vin_2} {vin_3} {vin_4} {vin_5})" in lines
    assert "Cload Y 0 {cload_value}" in lines

    # Expect each reset right before its transient
    for index, line in enumerate(lines):
        if line == "reset":
            assert lines[index + 1].startswith("tran ")


def test_conversion_of_a_deck_without_alter_fails():
    print("a deck with no alter line has nothing to compare, so its conversion fails")
    text = "\n".join(line for line in CASE.read_text().splitlines() if not ALTER.match(line))
    with pytest.raises(ConversionError, match="no alter"):
        reference_deck(text)


@pytest.mark.parametrize("change", [
    ("0.599n 1.2 ]", "0.599n ]"),
    ("0.599n 1.2 ]", "0.599n 1.2"),
    ("[ 0 0 0.05n", "[ 1n 0 0.05n"),
    ("0.05n 0 0.599n", "0.05q 0 0.599n"),
    ("[ 0 1.2 0.05n 1.2 0.599n 0 ]", "[ 0 1.2 0.05n 1.2 0.599n 0 0.7n 0 ]"),
    ("alter cload = 0.0234p", "alter rload = 1k"),
    ("alter cload = 0.0234p", "alter cload = small"),
    ("alter @vin[pwl] = [ 0 0 0.05n 0 0.599n 1.2 ]", "alter @vin[dc] = 1.2"),
    ("Cload Y 0 1f", "Cout Y 0 1f"),
])
def test_conversion_of_a_garbled_deck_fails(change):
    print(f"the case deck changed from {change[0]!r} to {change[1]!r} fails")
    text = CASE.read_text()
    assert change[0] in text
    with pytest.raises(ConversionError):
        reference_deck(text.replace(change[0], change[1], 1))


# Both ways through ngspice

def simulate(deck: spice.Deck, folder: Path) -> dict[str, dict[str, float]]:
    """Run a deck in its own cache and runs folders, so that no result comes from a cache."""
    results, cached, cpu = spice.run_deck(dataclasses.replace(deck, cache_folder=folder / "cache",
                                                              runs_folder=folder / "runs"))
    assert not cached
    failed = [point for point in deck.ids if results.get(point) is None]
    if failed:
        logs = sorted((folder / "runs").glob("worker-*/ngspice.log"))
        pytest.fail(f"{deck.label}: points {failed} gave no figures; see {logs}")
    print(f"    {folder.name}: {cpu:.1f} s of ngspice CPU")
    return results


def compare_both_ways(name: str, deck: spice.Deck, resets: int, folder: Path) -> None:
    """Run a deck by alter and by alterparam and reset, and hold its delays, slews and charges to the floor."""
    print(f"{name}: {deck.label}")
    reference = reference_deck(deck.text)
    lines = reference.splitlines()
    assert not any(ALTER.match(line) for line in lines)
    assert lines.count("reset") == resets
    altered = simulate(deck, folder / "alter")
    reset = simulate(dataclasses.replace(deck, text=reference), folder / "reset")

    # Take every figure of a delay, slew or charge
    differences = []
    for point in deck.ids:
        for key in deck.keys:
            if COMPARED.search(key):
                one, other = altered[point][key], reset[point][key]
                differences.append((abs(one - other) / abs(other), point, key, one, other))
    assert differences, f"no delay, slew or charge among the keys {deck.keys}"

    # Report the largest of the timing figures and of the charges
    for kind in ("timing", "charge"):
        entries = [entry for entry in differences if ("charge" in entry[2]) == (kind == "charge")]
        if entries:
            share, point, key, one, other = max(entries)
            print(f"  {len(entries)} {kind} figures, largest relative difference {share:.3g} at {point} {key}: "
                  f"{one:.6g} by alter, {other:.6g} by reset, bound {BOUND:g}")

    # Fail on any figure past the floor
    past = [f"{point} {key} {one:.6g} against {other:.6g} ({share:.3g})"
            for share, point, key, one, other in differences if share > BOUND]
    assert not past, f"{name}: figures past {BOUND:g} relative: {past}"


@pytest.fixture(scope="module")
def nand(shipped):
    if not shipped.netlist_path(CELL).is_file():
        pytest.fail(f"{shipped.netlist_path(CELL)} is missing; run signoff extract first")
    header, cells = read_kit(shipped.liberty, shipped.lef, [CELL])
    arc = next(arc for arc in derive_arcs(cells[CELL]) if arc.related_pin == PIN)
    return header, cells[CELL], arc, arc.states[0]


@pytest.mark.parametrize("corner_name", [FRESH, AGED])
def test_delay_deck_both_ways(shipped, nand, corner_name, tmp_path):
    header, cell, arc, state = nand
    corner = shipped.corner(corner_name)
    netlist = shipped.arc_netlist(corner, CELL, arc.related_pin, arc.output, state.when)
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run signoff extract first, and hazewatch netlists for a shifted corner")
    if corner.shift_mv:
        sources = [line for line in netlist.read_text().splitlines() if line.startswith("V")]
        print(f"{netlist.name}: series gate sources {[line.split()[0] for line in sources]}")
        assert sources, f"{netlist} holds no series gate source"

    # Build the product's deck of one point
    table_set = characterize.TableSet(cell, corner, arc, state)
    timing = Timing(*TIMING, shipped.reltol, shipped.method)
    deck = characterize._deck([(SLEW, POINT_LOAD)], [timing], 1.0, table_set, shipped, header)
    assert f".include '{netlist.resolve()}'" in deck.text
    compare_both_ways(f"delay deck at ({SLEW} ns, {POINT_LOAD} pF)", deck, 2, tmp_path)


def test_capacitance_deck_both_ways(shipped, nand, tmp_path):
    header, cell, arc, state = nand
    deck = capacitance_check.deck(shipped, header, shipped.corner(FRESH), cell, arc, state)
    compare_both_ways("capacitance check deck", deck, 2, tmp_path)


@pytest.mark.parametrize("into", ["receiver", "lumped"])
def test_pair_deck_both_ways(bench, into, tmp_path):
    config, header, _, _ = bench
    receiver_run, lumped_run = real_runs(bench)
    run = receiver_run if into == "receiver" else lumped_run
    deck = pair_deck(config, header, run)
    if into == "lumped":
        assert deck.text.count("alter clumped = ") == 2 * len(run.lumped) >= 4
    compare_both_ways(f"pair deck into {into}", deck, 2 * len(deck.ids), tmp_path)


def test_path_deck_both_ways(shipped, tmp_path):
    deck, _ = paths.path_deck(shipped, shipped.corner(FRESH), DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    assert deck.text.count("alter @vin[pwl]") == 1
    compare_both_ways("timed-path deck of both input edges", deck, 1, tmp_path)
