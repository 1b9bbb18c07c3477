"""OpenSTA runs and report reading"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent.parent / "sta"
TIMEOUT_S = 120
EDGE_MARKS = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+\.\d+"


class StaError(Exception):
    """OpenSTA cannot run, or printed what the bench cannot accept."""


@dataclass
class Stage:
    """One timed stage: the output edge, its load in pF, and delay and output slew in ns."""

    instance: str
    cell: str
    output_pin: str
    edge: str
    load: float
    slew: float
    delay: float


@dataclass
class ReportedPath:
    """One path of report_checks: its ports, the edge it starts on, its stages and arrival in ns."""

    start: str
    end: str
    start_edge: str
    stages: list[Stage]
    arrival: float


def run(script: str, parameters: dict[str, str], files: dict[str, Path]) -> str:
    """Run OpenSTA in batch on one script of sta/ and return what it printed.

    Every parameter and file reaches the script as HAZEWATCH_<NAME> in its environment.
    """
    script_path = SCRIPTS / script
    for name, path in (*files.items(), ("script", script_path)):
        if not Path(path).is_file():
            raise StaError(f"OpenSTA {name.lower()} {path} is missing")
    program = shutil.which("sta")
    if program is None:
        raise StaError("OpenSTA (sta) is not on PATH")

    # Pass the parameters in the environment
    environment = dict(os.environ)
    for name, value in parameters.items():
        environment[f"HAZEWATCH_{name.upper()}"] = str(value)
    for name, path in files.items():
        environment[f"HAZEWATCH_{name.upper()}"] = str(Path(path).resolve())

    # Run it in batch
    try:
        result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script_path)],
                                capture_output=True, text=True, env=environment, timeout=TIMEOUT_S, check=False)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StaError(f"OpenSTA did not run {script}: {error}") from error
    if result.returncode != 0:
        raise StaError(f"OpenSTA exited with {result.returncode} on {script}: "
                       f"{(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout + result.stderr


def sections(text: str, names: list[str]) -> dict[str, list[str]]:
    """Lines under each 'hazewatch NAME' marker up to 'hazewatch done'.

    A warning or error anywhere, a line outside the markers, a marker out of place or a missing one raises.
    """
    found: dict[str, list[str]] = {}
    current: list[str] | None = None
    done = False
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"(Warning|Error)\b", stripped):
            raise StaError(f"OpenSTA: {stripped}")
        marker = re.fullmatch(r"hazewatch (.+)", stripped)
        if stripped == "hazewatch done":
            if done:
                raise StaError("OpenSTA report: two end markers")
            done, current = True, None
        elif marker:
            name = marker.group(1)
            if name not in names or name in found or done:
                raise StaError(f"OpenSTA report: unexpected marker {stripped!r}")
            current = found[name] = []
        elif current is not None:
            current.append(line)
        elif stripped:
            raise StaError(f"OpenSTA report: unexpected line {stripped!r}")
    if not done:
        raise StaError("OpenSTA report ends before its end marker")
    missing = [name for name in names if name not in found]
    if missing:
        raise StaError(f"OpenSTA report lacks {', '.join(repr(name) for name in missing)}")
    return found


def parse_path(lines: list[str], where: str, start: str | None = None, end: str | None = None) -> ReportedPath:
    """Read one unconstrained path of report_checks -format full with the cap and slew fields.

    Without start and end, the ports are taken from the report's Startpoint and Endpoint lines.
    """
    fixed = {"Path Group: unconstrained", "Path Type: max", "Cap Slew Delay Time Description",
             "(Path is unconstrained)"}
    seen: set[str] = set()
    stages: list[Stage] = []
    port = finish = arrival = None
    four = rf"({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ([v^])"
    for line in lines:
        text = " ".join(line.split())
        if not text or re.fullmatch(r"-+", text):
            continue
        if text in fixed:
            seen.add(text)
            continue

        # Take the ports from their own lines
        startpoint = re.fullmatch(r"Startpoint: (\S+) \(input port\)", text)
        endpoint = re.fullmatch(r"Endpoint: (\S+) \(output port\)", text)
        if startpoint and "startpoint" not in seen:
            if start is not None and startpoint.group(1) != start:
                raise StaError(f"{where}: the path starts at {startpoint.group(1)}, not {start}")
            start = startpoint.group(1)
            seen.add("startpoint")
            continue
        if endpoint and "endpoint" not in seen:
            if end is not None and endpoint.group(1) != end:
                raise StaError(f"{where}: the path ends at {endpoint.group(1)}, not {end}")
            end = endpoint.group(1)
            seen.add("endpoint")
            continue
        if re.fullmatch(rf"{NUMBER} {NUMBER} [v^] input external delay", text):
            continue

        # Read the port, stage, end and arrival lines
        port_line = re.fullmatch(rf"{four} (\S+) \(in\)", text)
        stage = re.fullmatch(rf"{four} (\S+)/(\S+) \((\S+)\)", text)
        finish_line = re.fullmatch(rf"({NUMBER}) ({NUMBER}) ({NUMBER}) ([v^]) (\S+) \(out\)", text)
        total = re.fullmatch(rf"({NUMBER}) data arrival time", text)
        if port_line and port is None and port_line.group(6) == start:
            port = port_line
        elif stage:
            load, slew, delay, _ = (float(value) for value in stage.groups()[:4])
            stages.append(Stage(stage.group(6), stage.group(8), stage.group(7), EDGE_MARKS[stage.group(5)],
                                load, slew, delay))
        elif finish_line and finish is None and finish_line.group(5) == end:
            finish = finish_line
        elif total and arrival is None:
            arrival = float(total.group(1))
        else:
            raise StaError(f"{where}: unexpected line {line.strip()!r}")

    # Require every part of the report
    missing = sorted(fixed - seen) + [name for name in ("startpoint", "endpoint") if name not in seen]
    missing += [name for name, value in (("input line", port), ("output line", finish),
                                         ("data arrival time", arrival)) if value is None]
    if missing:
        raise StaError(f"{where}: missing {', '.join(missing)}")
    if not stages:
        raise StaError(f"{where}: the path passes no instance")

    # Check the sums the report gives
    summed = sum(stage.delay for stage in stages)
    if abs(float(finish.group(3)) - arrival) > 2e-6 or abs(summed - arrival) > 2e-6 * len(stages):
        raise StaError(f"{where}: the stage delays do not add up to the arrival time {arrival}")
    if not arrival > 0:
        raise StaError(f"{where}: arrival time {arrival} ns")
    return ReportedPath(start, end, EDGE_MARKS[port.group(5)], stages, arrival)


def read_paths(text: str, start: str, end: str, expected: dict[str, list[tuple[str, str]]]) -> dict[str, list[Stage]]:
    """Read the path of each input edge that sta/paths.tcl printed.

    expected gives, for each input edge, the instance and output edge of every stage in order, and a
    path that passes other instances or edges raises.
    """
    report = sections(text, list(expected))
    result = {}
    for edge, stages in expected.items():
        where = f"OpenSTA report, {edge} input"
        reported = parse_path(report[edge], where, start, end)
        passed = [(stage.instance, stage.edge) for stage in reported.stages]
        if passed != stages:
            raise StaError(f"{where}: the path passes {passed}, not {stages}")
        if reported.start_edge != edge:
            raise StaError(f"{where}: the path starts on a {reported.start_edge} edge")
        result[edge] = reported.stages
    return result

