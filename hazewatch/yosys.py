"""Yosys mapping of small designs and its equivalence proof"""

import os
import re
import shutil
import signal
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .liberty import read_pins
from .verilog import DesignError, read_design

SCRIPTS = Path(__file__).resolve().parent.parent / "yosys"
MAP_SCRIPT = SCRIPTS / "map.tcl"
EQUIV_SCRIPT = SCRIPTS / "equiv.tcl"
MAP_DONE = "hazewatch map done"
EQUIV_DONE = "hazewatch equiv done"
YOSYS_TIMEOUT = 600
SAT_TIMEOUT = 120
KIT_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Warning lines that say nothing about the library, each with the reason it may stand.
# Every other line that mentions a warning fails the run.
ALLOWED_WARNINGS = {
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").':
        "ABC's scorr step looks for latches to match and finds none in a design without flip-flops",
}

# Outcome lines of sat -prove
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
PROOF_FAILED = "SAT proof finished - model found: FAIL!"
PROOF_TIMED_OUT = "Called with -verify and proof did time out!"

_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
# Match error and warning words only where a line starts, since paths in the log may hold them,
# and the marks of a crash anywhere
_PROBLEM = re.compile(r"^(ABC:\s*)?(\*\*\s*cmd\s+)?(errors?|warnings?)\b|assertion\b.*\bfailed|segmentation fault"
                      r"|core dumped", re.IGNORECASE)
_ABC_LIBRARY = re.compile(r'ABC: Library "[^"]*" from "([^"]*)" has (\d+) cells \((\d+) skipped')


class YosysError(Exception):
    """A mapping or proof that cannot run, did not pass, or left a result that breaks a rule."""


@dataclass
class Netlist:
    inputs: list[str]
    outputs: list[str]
    wires: list[str]
    cells: dict[str, int]


@dataclass
class Mapping:
    """One design mapped onto one Liberty: the netlist, its cell counts and the Yosys log."""

    liberty: Path
    design: Path
    top: str
    netlist: Path
    cells: dict[str, int]
    log: Path
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    flip_flop_types: int = 0


# Tools and files

def kit_models() -> Path:
    """The kit's typical Liberty, whose cell functions model the mapped cells in the proof."""
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT_MODELS


def _require_file(path: Path, what: str) -> None:
    if not path.is_file():
        raise YosysError(f"{what} {path} is missing")


def _program(name: str) -> str:
    program = shutil.which(name)
    if program is None:
        raise YosysError(f"{name} is not on PATH")
    return program


def write_abc_wrapper(folder: Path) -> Path:
    """Write folder/yosys-abc.sh, which runs yosys-abc with line-buffered output, for the abc pass's -exe.

    Yosys's own way of starting ABC loses what ABC printed when it crashes and reports only a
    status, so the wrapper keeps ABC's messages in the log. The abc pass puts the -exe command
    in double quotes for the shell, so it must be one path without a quote in it.
    """
    wrapper = folder / "yosys-abc.sh"
    if '"' in str(wrapper.resolve()):
        raise YosysError(f"the ABC wrapper path {wrapper} holds a double quote")
    wrapper.write_text(f'#!/bin/sh\nexec "{_program("stdbuf")}" -oL -eL "{_program("yosys-abc")}" "$@"\n')
    wrapper.chmod(0o755)
    return wrapper


def yosys_version() -> str:
    try:
        result = subprocess.run([_program("yosys"), "-V"], capture_output=True, text=True, timeout=60, check=False)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise YosysError(f"yosys -V did not run: {error}") from error
    if result.returncode != 0 or not result.stdout.strip():
        raise YosysError(f"yosys -V exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout.strip().splitlines()[0]


def run_yosys(script: Path, parameters: dict[str, str], log: Path, folder: Path) -> int:
    """Run one Tcl script with its parameters in the environment, writing the whole log; return the exit code."""
    program = _program("yosys")
    _require_file(script, "Yosys script")
    if log.exists():
        log.unlink()
    # Hold Yosys to one thread, since its abc pass otherwise runs on a thread pool
    environment = dict(os.environ)
    environment.update(parameters, YOSYS_MAX_THREADS="1")
    try:
        process = subprocess.Popen([program, "-q", "-l", str(log), "-c", str(script)], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    except OSError as error:
        raise YosysError(f"yosys did not run: {error}") from error

    # Stop Yosys and the ABC it started when the run overstays
    try:
        stdout, stderr = process.communicate(timeout=YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise YosysError(f"yosys on {script.name} did not finish in {YOSYS_TIMEOUT} s") from error
    if process.returncode != 0 and not log.is_file():
        raise YosysError(f"yosys exited with {process.returncode} and wrote no log: "
                         f"{(stderr or stdout).strip()[-2000:]}")
    return process.returncode


# Log

def read_lines(log: Path) -> list[str]:
    try:
        text = Path(log).read_text(encoding="utf-8")
    except FileNotFoundError as error:
        raise YosysError(f"Yosys log {log} is missing") from error
    except (OSError, UnicodeDecodeError) as error:
        raise YosysError(f"cannot read Yosys log {log}: {error}") from error
    return text.splitlines()


def problems(lines: list[str]) -> list[str]:
    """Lines that report an error, a crash, or a warning outside ALLOWED_WARNINGS, each once."""
    found: list[str] = []
    for line in lines:
        text = line.strip()
        if _PROBLEM.search(text) and text not in ALLOWED_WARNINGS and text not in found:
            found.append(text)
    return found


def check_log(log: Path, marker: str) -> list[str]:
    """Lines of a finished, clean Yosys log; an error, a warning or a log cut short raises."""
    lines = read_lines(log)
    found = problems(lines)
    if found:
        raise YosysError(f"{log}: {' | '.join(found)}")
    stripped = [line.strip() for line in lines]
    if stripped.count(marker) != 1:
        raise YosysError(f"{log}: the line {marker!r} appears {stripped.count(marker)} times, not once")
    if not any(line.startswith("End of script.") for line in stripped):
        raise YosysError(f"{log}: no 'End of script.' line; the log is cut short or garbled")
    return lines


def check_abc_library(lines: list[str], liberty: Path, cells: int) -> None:
    """Require every ABC read of the library to take all of its cells and skip none."""
    reads = [_ABC_LIBRARY.search(line) for line in lines]
    reads = [match for match in reads if match]
    if not reads:
        raise YosysError(f"the log holds no line where ABC reads {liberty}")
    for match in reads:
        path, count, skipped = match.group(1), int(match.group(2)), int(match.group(3))
        if Path(path).resolve() != liberty.resolve() or count != cells or skipped != 0:
            raise YosysError(f"ABC read {count} cells and skipped {skipped} from {path}; "
                             f"{liberty} holds {cells} cells")


def flip_flop_types(lines: list[str]) -> int:
    """Internal flip-flop and latch types that dfflibmap found a library cell for; a log without the pass raises."""
    if not any("Executing DFFLIBMAP pass" in line for line in lines):
        raise YosysError("the log holds no dfflibmap pass")
    count = 0
    inside = False
    for line in lines:
        text = line.strip()
        if text == "final dff/dlatch cell mappings:":
            inside = True
        elif inside and not text:
            inside = False
        elif inside and not text.startswith("unmapped dff/dlatch cell:"):
            count += 1
    return count


# Library and netlist

def read_library_cells(liberty: Path) -> dict[str, dict[str, str]]:
    """Pin directions of every cell of a Liberty file."""
    try:
        return read_pins(liberty).directions
    except (OSError, ValueError) as error:
        raise YosysError(f"cannot read Liberty {liberty}: {error}") from error


def check_netlist(path: Path, top: str, library: dict[str, dict[str, str]]) -> Netlist:
    """Read a mapped netlist under the rules of the path reader; a break of any rule raises.

    One flat module with scalar ports, input, output and wire declarations, and instances of
    library cells with every pin given by name. No assign, constant, bus, escaped name or $.
    """
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise YosysError(f"cannot read netlist {path}: {error}") from error

    # Reject what the reader cannot take or must not see
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    rules = ((r"\\", "an escaped name"), (r"\$", "a $ in a name"), (r"\bassign\b", "an assign"), (r"'", "a constant"),
             (r"[\[\]]", "a bus or bit select"), (r"\battribute\b|\(\*", "an attribute"))
    for pattern, what in rules:
        if re.search(pattern, text):
            raise YosysError(f"netlist {path} holds {what}")
    try:
        design = read_design(path, top)
    except DesignError as error:
        raise YosysError(f"netlist {error}") from error

    # Check each instance against the library
    nets = design.inputs + design.outputs + design.wires
    drivers: Counter = Counter({net: 1 for net in design.inputs})
    sinks: Counter = Counter()
    for instance in design.instances:
        cell, pins = instance.cell, instance.pins
        if cell not in library:
            raise YosysError(f"netlist {path}: {instance.name} is a {cell}, which the library does not hold")
        if sorted(pins) != sorted(library[cell]):
            raise YosysError(f"netlist {path}: {instance.name} connects pins {sorted(pins)}, "
                             f"{cell} has {sorted(library[cell])}")
        for pin, net in pins.items():
            direction = library[cell][pin]
            if direction == "output":
                drivers[net] += 1
            elif direction == "input":
                sinks[net] += 1
            else:
                raise YosysError(f"netlist {path}: {instance.name}.{pin} is an {direction} pin")

    # Require one driver on every net and a sink on every inner net
    for net in nets:
        if drivers[net] != 1:
            raise YosysError(f"netlist {path}: net {net} has {drivers[net]} drivers")
    for net in design.wires:
        if sinks[net] == 0:
            raise YosysError(f"netlist {path}: wire {net} drives nothing")
    cells = dict(sorted(Counter(instance.cell for instance in design.instances).items()))
    if not cells:
        raise YosysError(f"netlist {path} holds no cells")
    return Netlist(design.inputs, design.outputs, design.wires, cells)


def map_design(liberty: Path, design: Path, top: str, folder: Path) -> Mapping:
    """Map design onto liberty with Yosys and ABC, writing folder/<top>.v and folder/<top>_map.log."""
    liberty, design, folder = Path(liberty), Path(design), Path(folder)
    _program("yosys")
    _require_file(liberty, "Liberty")
    _require_file(design, "design")
    _require_file(MAP_SCRIPT, "Yosys map script")
    library = read_library_cells(liberty)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.v"
    log = folder / f"{top}_map.log"

    # Remove the last run's netlist, so that a failed run leaves none behind
    if netlist.exists():
        netlist.unlink()
    status = run_yosys(MAP_SCRIPT, {
        "HAZEWATCH_LIBERTY": str(liberty.resolve()),
        "HAZEWATCH_DESIGN": str(design.resolve()),
        "HAZEWATCH_TOP": top,
        "HAZEWATCH_NETLIST": str(netlist.resolve()),
        "HAZEWATCH_ABC": str(write_abc_wrapper(folder).resolve()),
    }, log, folder)

    # Give Yosys's and ABC's own words for a failed run
    if status != 0:
        found = problems(read_lines(log))
        raise YosysError(f"mapping {top} onto {liberty.name} failed, yosys exited with {status}: "
                         + (" | ".join(found) if found else "no error line in the log"))
    lines = check_log(log, MAP_DONE)
    check_abc_library(lines, liberty, len(library))
    types = flip_flop_types(lines)
    _require_file(netlist, "mapped netlist")
    result = check_netlist(netlist, top, library)
    return Mapping(liberty, design, top, netlist, result.cells, log, result.inputs, result.outputs, types)


def prove_equivalent(design: Path, top: str, mapping: Mapping, folder: Path, models: Path | None = None) -> str:
    """Prove the mapped netlist equal to the design with SAT on a miter; return a one-line summary.

    The mapped cells take their logic from models, by default the kit's typical Liberty read
    without -lib, never from the written Liberty that was mapped with, so that a wrong function
    in the written library fails here. The kit's Verilog models cannot serve, since Yosys cannot
    read the user-defined primitive of sg13g2_mux2_1 nor the specify blocks of the cells.

    The proof is undecided when the log shows neither a proof nor a counterexample, as when the
    solver runs past its time-out. An undecided proof raises, as does a disproved one.
    """
    design, folder = Path(design), Path(folder)
    models = Path(models) if models is not None else kit_models()
    _program("yosys")
    _require_file(design, "design")
    _require_file(mapping.netlist, "mapped netlist")
    _require_file(models, "cell models")
    _require_file(EQUIV_SCRIPT, "Yosys proof script")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{top}_equiv.log"
    status = run_yosys(EQUIV_SCRIPT, {
        "HAZEWATCH_DESIGN": str(design.resolve()),
        "HAZEWATCH_TOP": top,
        "HAZEWATCH_NETLIST": str(mapping.netlist.resolve()),
        "HAZEWATCH_MODELS": str(models.resolve()),
        "HAZEWATCH_SAT_TIMEOUT": str(SAT_TIMEOUT),
    }, log, folder)
    lines = read_lines(log)
    verdict = proof_verdict(lines, status)
    if verdict == "disproved":
        raise YosysError(f"{top}: {mapping.netlist} differs from {design.name} with cells from {models.name}, "
                         f"for example at {counterexample(lines)}: {' | '.join(problems(lines))}")
    if verdict != "proven":
        found = problems(lines)
        raise YosysError(f"{top}: proof undecided, yosys exited with {status}: "
                         + (" | ".join(found) if found else "the log holds neither a proof nor a counterexample"))
    check_log(log, EQUIV_DONE)
    return (f"{top}: {mapping.netlist} proven equal to {design.name} over {len(mapping.inputs)} inputs "
            f"and {len(mapping.outputs)} outputs, cell logic from {models.name}")


def proof_verdict(lines: list[str], status: int) -> str:
    """proven, disproved or undecided, from the outcome lines of sat -prove and the exit code."""
    stripped = [line.strip() for line in lines]
    passed, failed = stripped.count(PROOF_PASSED), stripped.count(PROOF_FAILED)
    if failed:
        return "disproved"
    if passed == 1 and status == 0 and PROOF_TIMED_OUT not in stripped:
        return "proven"
    return "undecided"


def counterexample(lines: list[str]) -> str:
    """Input values of the first model that sat printed after a failed proof."""
    values = []
    after = False
    for line in lines:
        if line.strip() == PROOF_FAILED:
            after = True
        match = re.fullmatch(rf"\s*\\in_({_NAME})\s+(\d+)\s+\S+\s+\S+\s*", line)
        if after and match:
            values.append(f"{match.group(1)}={match.group(2)}")
    return " ".join(values) if values else "no input values in the log"


# Whole check

def mapped_netlist(folder: Path, corner: str, top: str) -> Path:
    """Where check_mapping leaves the proven netlist of one design and corner."""
    return Path(folder) / corner / f"{top}.v"


def check_mapping(designs: list[Path], libraries: dict[str, Path], folder: Path, report: Path) -> bool:
    """Map and prove every design on every corner's library, print a line each, and write the report."""
    folder, report = Path(folder), Path(report)
    rows: list[tuple[str, str, str, str, str]] = []
    failures: list[str] = []

    # Name the tool, or fail every pair when it is missing
    try:
        version = yosys_version()
    except YosysError as error:
        version = f"no Yosys: {error}"
        failures.append(str(error))
    if not designs:
        failures.append("no designs to map")
    if not libraries:
        failures.append("no libraries to map onto")
    print(f"mapping with {version}", flush=True)

    # Remove the netlists of an earlier run, so that no later stage reads one this run did not prove
    for corner in libraries:
        for design in designs:
            mapped_netlist(folder, corner, Path(design).stem).unlink(missing_ok=True)

    # Map and prove each pair
    if not failures:
        for corner, liberty in libraries.items():
            for design in (Path(path) for path in designs):
                top = design.stem
                start = time.monotonic()
                try:
                    mapping = map_design(liberty, design, top, folder / corner)
                    prove_equivalent(design, top, mapping, folder / corner)
                except YosysError as error:
                    mapped_netlist(folder, corner, top).unlink(missing_ok=True)
                    failures.append(f"{corner} {top}: {error}")
                    rows.append((corner, top, "FAIL", "-", "-"))
                    print(f"FAIL mapping {corner} {top}: {error}", flush=True)
                    continue
                used = ", ".join(f"{cell} {count}" for cell, count in mapping.cells.items())
                rows.append((corner, top, "proven", str(mapping.flip_flop_types), used))
                print(f"mapping {corner} {top}: {sum(mapping.cells.values())} cells ({used}), proven "
                      f"in {time.monotonic() - start:.1f} s", flush=True)

    # Write the report
    lines = [f"Yosys mapping and equivalence, {version}", ""]
    lines.append(f"{'Corner':12} {'Design':10} {'Proof':8} {'Flip-flop types':16} Cells")
    lines.extend(f"{corner:12} {top:10} {proof:8} {types:16} {used}" for corner, top, proof, types, used in rows)
    lines.extend(["", "Flip-flop types counts the flip-flop and latch types that dfflibmap found a library cell for."])
    if failures:
        lines.extend(["", "Failures"])
        lines.extend(failures)
    lines.extend(["", "mapping: " + ("FAIL" if failures else "PASS")])
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("mapping: " + ("FAIL" if failures else "PASS"), flush=True)
    return not failures
