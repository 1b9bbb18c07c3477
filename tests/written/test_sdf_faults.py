"""SDF read-back on the written libraries and the mapped designs"""

import os
import re
from decimal import Decimal
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import sdf

ROOT = Path(__file__).resolve().parent.parent.parent

# Drive every input with the plan's known sg13g2_xor2_1 slews and load every output as the timed paths do
RISE_SLEW = 0.0816
FALL_SLEW = 0.0730
LOAD = 0.02
SHIFT_NS = Decimal("0.0050")


def build_folder() -> tuple[Path, list[str], list[str]]:
    settings = configuration.load(ROOT / "hazewatch.toml")
    build = Path(os.environ["HAZEWATCH_BUILD"]) if os.environ.get("HAZEWATCH_BUILD") else settings.build
    tops = [Path(design).stem for design in settings.mapping["designs"]]
    return build, [corner.name for corner in settings.corners], tops


@pytest.fixture(scope="module")
def sdf_libraries() -> dict[str, Path]:
    """The written library of every corner; a missing one fails, since the bench should have written it."""
    build, corners, _ = build_folder()
    libraries = {corner: build / "liberty" / f"{corner}.lib" for corner in corners}
    missing = [str(path) for path in libraries.values() if not path.is_file()]
    if missing:
        pytest.fail(f"written libraries are missing: {', '.join(missing)}")
    return libraries


@pytest.fixture(scope="module")
def mapped_netlists(sdf_libraries) -> list[tuple[str, str, Path]]:
    """(corner, top, netlist) of every design mapped at every corner; a missing one fails."""
    build, _, tops = build_folder()
    netlists = [(corner, top, build / "mapped" / corner / f"{top}.v") for corner in sdf_libraries for top in tops]
    missing = [str(path) for _, _, path in netlists if not path.is_file()]
    if missing:
        pytest.fail(f"mapped netlists are missing: {', '.join(missing)}")
    return netlists


def test_written_libraries_write_and_read_back(tmp_path, sdf_libraries, mapped_netlists):
    report = tmp_path / "sdf.txt"
    passed = sdf.check_sdf(mapped_netlists, sdf_libraries, tmp_path / "sdf", report, RISE_SLEW, FALL_SLEW, LOAD)
    print(report.read_text())
    assert passed


def shift_first_cond_delay(text: str) -> tuple[str, str]:
    """Add SHIFT_NS to the max value of the first triple of the first COND entry."""
    match = re.search(r"\(INSTANCE (\S+)\)(?:(?!\(INSTANCE).)*?\(COND ([^\n]*)\n\s*\(IOPATH (\S+) (\S+) "
                      r"\((-?\d+\.\d+)::(-?\d+\.\d+)\)", text, re.S)
    if match is None:
        pytest.fail("the written SDF holds no COND entry to shift")
    shifted = Decimal(match.group(6)) + SHIFT_NS
    where = f"{match.group(1)} COND {match.group(2)} {match.group(3)} to {match.group(4)}"
    print(f"shifted {where} max from {match.group(6)} to {shifted} ns")
    return text[:match.start(6)] + f"{shifted}" + text[match.end(6):], match.group(1)


def test_shifted_sdf_delay_fails_the_read_back(tmp_path, sdf_libraries, mapped_netlists):
    corner, top, netlist = next(entry for entry in mapped_netlists if entry[1] == "mux4")
    design = sdf.Design(corner, top, netlist, sdf_libraries[corner], RISE_SLEW, FALL_SLEW, LOAD)
    groups = sdf.read_groups(sdf_libraries[corner])
    written = tmp_path / f"{top}.sdf"
    before, _ = sdf.write_sdf(design, written)
    clean = sdf.compare(before, sdf.read_sdf(design, written), sdf.parse_sdf(written.read_text(), str(written)), groups)
    assert clean.failures == []

    # Deliberate test fault: one COND delay of a copy of the written SDF is 5 ps later than OpenSTA wrote it
    text, instance = shift_first_cond_delay(written.read_text())
    shifted = tmp_path / f"{top}_shifted.sdf"
    shifted.write_text(text)
    outcome = sdf.compare(before, sdf.read_sdf(design, shifted), sdf.parse_sdf(text, str(shifted)), groups)
    print("\n".join(outcome.failures))
    assert outcome.failures
    assert all(failure.startswith(f"{instance} ") and "matches no arc" in failure for failure in outcome.failures)


def test_removed_sdf_cond_fails_the_conditions_check(tmp_path, sdf_libraries, mapped_netlists):
    corner = next(iter(sdf_libraries))
    text = sdf_libraries[corner].read_text()

    # Deliberate test fault: a copy of the written Liberty without the first when group's sdf_cond
    match = re.search(r'^[ \t]*sdf_cond : "([^"]*)";\n', text, re.M)
    assert match, "the written Liberty holds no sdf_cond"
    faulty = tmp_path / f"{corner}.lib"
    faulty.write_text(text[:match.start()] + text[match.end():])
    print(f"removed sdf_cond {match.group(1)!r} from a copy of {sdf_libraries[corner]}")

    report = tmp_path / "sdf.txt"
    netlists = [entry for entry in mapped_netlists if entry[0] == corner]
    passed = sdf.check_sdf(netlists, {corner: faulty}, tmp_path / "sdf", report, RISE_SLEW, FALL_SLEW, LOAD)
    print(report.read_text())
    assert not passed
    assert "has no sdf_cond" in report.read_text()


def test_default_delay_moved_to_the_other_edge_fails(tmp_path, sdf_libraries, mapped_netlists):
    corner, top, netlist = next(entry for entry in mapped_netlists if entry[1] == "parity8")
    design = sdf.Design(corner, top, netlist, sdf_libraries[corner], RISE_SLEW, FALL_SLEW, LOAD)
    groups = sdf.read_groups(sdf_libraries[corner])
    written = tmp_path / f"{top}.sdf"
    before, _ = sdf.write_sdf(design, written)
    clean = sdf.compare(before, sdf.read_sdf(design, written), sdf.parse_sdf(written.read_text(), str(written)), groups)
    assert clean.failures == [] and sdf.kept_problems(clean.kept) == []
    print(f"{len(clean.kept)} kept input edges agree over every sg13g2_xor2_1 of {top}")

    # Pick the first default group whose output fall max holds one input edge's delay
    item = next(kept for kept in clean.kept if kept.to_edge == "fall" and kept.bound == "max")
    other = "rise" if item.edge == "fall" else "fall"
    key = sdf.ArcSetKey(item.instance, item.from_pin, item.to_pin, sdf.DEFAULT)
    moved = Decimal(sdf.nanoseconds(before[key].delays[other, "fall", "max"])).quantize(Decimal("0.0001"))

    # Deliberate test fault: that IOPATH of a copy of the SDF takes the other input edge's delay
    text = written.read_text()
    pattern = (rf"(\(INSTANCE {re.escape(item.instance)}\)(?:(?!\(INSTANCE).)*?\(IOPATH {item.from_pin} "
               rf"{item.to_pin} \([^)]*\) \(-?\d+\.\d+::)(-?\d+\.\d+)\)")
    match = re.search(pattern, text, re.S)
    assert match, f"no unconditional IOPATH {item.from_pin} {item.to_pin} on {item.instance}"
    print(f"moved {item.instance} {item.from_pin} to {item.to_pin} fall max from {match.group(2)} to {moved} ns, "
          f"the input {other} delay")
    assert Decimal(match.group(2)) != moved
    text = text[:match.start(2)] + f"{moved}" + text[match.end(2):]
    faulty = tmp_path / f"{top}_moved.sdf"
    faulty.write_text(text)
    outcome = sdf.compare(before, sdf.read_sdf(design, faulty), sdf.parse_sdf(text, str(faulty)), groups)
    problems = sdf.kept_problems(outcome.kept)
    print("\n".join(outcome.failures + problems))
    assert problems and all(item.instance in problem for problem in problems)
