"""Timed paths of a small structural design"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import characterize, grid, kit, liberty, logic, spice
from .config import Config
from .library import Corner, Table

INPUT_PORT = "in"
OUTPUT_PORT = "out"
EDGES = ("rise", "fall")
TIES = {"1'b1": 1, "1'b0": 0}
SUPPLY_NODES = {1: "VDD", 0: "VSS"}
SUPPLY_PORTS = ("VDD", "VSS")
RESERVED_NODES = {"0", "gnd", "vdd", "vss"}
STA_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
STA_TIMEOUT = 120
SPICE_KEYS = ["delay_rise", "delay_fall", "level_rise", "level_fall"]

# Leave the output this long a stage after each input ramp ends, plus twice the ramp
SETTLE_NS_PER_STAGE = 0.5

_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_NUMBER = r"-?\d+\.\d+"
_EDGE_MARKS = {"^": "rise", "v": "fall"}


class PathError(Exception):
    """A timed path cannot be built, run or read."""


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict[str, str]


@dataclass
class Design:
    top: str
    inputs: list[str]
    outputs: list[str]
    wires: list[str]
    instances: list[Instance]


@dataclass(frozen=True)
class Step:
    """One instance on the path, entered at input_pin from input_net."""

    instance: Instance
    input_pin: str
    output_pin: str
    input_net: str
    output_net: str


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


# Structural Verilog

def read_design(design_path, top: str) -> Design:
    """Read one flat module of named-port instances; anything else raises."""
    path = Path(design_path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"cannot read design {path}: {error}") from error

    # Strip comments
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    # Find exactly one module
    modules = re.findall(r"\bmodule\b", text)
    if len(modules) != 1:
        raise PathError(f"{path}: expected one module, found {len(modules)}")
    match = re.fullmatch(rf"\s*module\s+({_NAME})\s*\(([^()]*)\)\s*;(.*)\bendmodule\s*", text, flags=re.S)
    if match is None:
        raise PathError(f"{path}: cannot read the module header and endmodule")
    name, port_text, body = match.groups()
    if name != top:
        raise PathError(f"{path}: module is {name}, not {top}")
    ports = [word.strip() for word in port_text.split(",")]

    # Read each statement
    declared: dict[str, list[str]] = {"input": [], "output": [], "wire": []}
    instances: list[Instance] = []
    statements = body.split(";")
    if statements[-1].strip():
        raise PathError(f"{path}: text after the last statement: {statements[-1].strip()!r}")
    for statement in (part.strip() for part in statements[:-1]):
        words = statement.split(None, 1)
        if words and words[0] in declared:
            names = [word.strip() for word in words[1].split(",")] if len(words) > 1 else []
            if not names or not all(re.fullmatch(_NAME, word) for word in names):
                raise PathError(f"{path}: cannot read declaration {statement!r}")
            declared[words[0]].extend(names)
            continue
        instances.append(_read_instance(statement, path))

    # Check names and connections
    nets = declared["input"] + declared["output"] + declared["wire"]
    if len(set(nets)) != len(nets):
        raise PathError(f"{path}: a net is declared twice in {nets}")
    if sorted(ports) != sorted(declared["input"] + declared["output"]):
        raise PathError(f"{path}: module ports {ports} differ from the declared inputs and outputs")
    lowered = [net.lower() for net in nets]
    if len(set(lowered)) != len(lowered) or RESERVED_NODES & set(lowered):
        raise PathError(f"{path}: net names {nets} clash in SPICE, which ignores case "
                        f"and keeps {sorted(RESERVED_NODES)}")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise PathError(f"{path}: an instance name appears twice in {names}")
    for instance in instances:
        for pin, net in instance.pins.items():
            if net not in TIES and net not in nets:
                raise PathError(f"{path}: {instance.name}.{pin} connects undeclared net {net}")
    if INPUT_PORT not in declared["input"] or OUTPUT_PORT not in declared["output"]:
        raise PathError(f"{path}: the path needs input {INPUT_PORT} and output {OUTPUT_PORT}")
    return Design(top, declared["input"], declared["output"], declared["wire"], instances)


def _read_instance(statement: str, path: Path) -> Instance:
    match = re.fullmatch(rf"({_NAME})\s+({_NAME})\s*\((.*)\)", statement, flags=re.S)
    if match is None:
        raise PathError(f"{path}: cannot read statement {statement!r}")
    cell, name, connections = match.groups()
    pins: dict[str, str] = {}
    for connection in connections.split(","):
        pin = re.fullmatch(rf"\s*\.({_NAME})\s*\(\s*({_NAME}|1'b[01])\s*\)\s*", connection)
        if pin is None:
            raise PathError(f"{path}: {name}: cannot read connection {connection.strip()!r}; give every pin by name")
        if pin.group(1) in pins:
            raise PathError(f"{path}: {name}: pin {pin.group(1)} is connected twice")
        pins[pin.group(1)] = pin.group(2)
    return Instance(cell, name, pins)


def walk(design: Design, directions: dict[str, dict[str, str]]) -> list[Step]:
    """Follow the chain from the input port to the output port through every instance once."""
    for instance in design.instances:
        if instance.cell not in directions:
            raise PathError(f"{instance.name}: no cell {instance.cell}")
        unknown = set(instance.pins) - set(directions[instance.cell])
        if unknown:
            raise PathError(f"{instance.name}: {instance.cell} has no pin {', '.join(sorted(unknown))}")

    # Index the sinks and drivers of every net
    sinks: dict[str, list[tuple[Instance, str]]] = {}
    drivers: dict[str, list[tuple[Instance, str]]] = {}
    for instance in design.instances:
        for pin, net in instance.pins.items():
            kind = directions[instance.cell][pin]
            if kind == "input":
                sinks.setdefault(net, []).append((instance, pin))
            elif kind == "output":
                drivers.setdefault(net, []).append((instance, pin))
            else:
                raise PathError(f"{instance.name}.{pin} is an {kind} pin")
    for net, driving in drivers.items():
        if net in TIES or net in design.inputs or len(driving) > 1:
            names = ", ".join(f"{instance.name}.{pin}" for instance, pin in driving)
            raise PathError(f"net {net} is driven by {names} and may have only one driver")

    # Step from net to net
    steps: list[Step] = []
    net = INPUT_PORT
    while net != OUTPUT_PORT:
        reached = sinks.get(net, [])
        if len(reached) != 1:
            raise PathError(f"net {net} drives {len(reached)} pins; the path must be a single chain")
        instance, input_pin = reached[0]
        outputs = [pin for pin in instance.pins if directions[instance.cell][pin] == "output"]
        if len(outputs) != 1:
            raise PathError(f"{instance.name} has {len(outputs)} connected outputs; expected one")
        if any(step.instance.name == instance.name for step in steps):
            raise PathError(f"the path loops through {instance.name}")
        output_net = instance.pins[outputs[0]]
        steps.append(Step(instance, input_pin, outputs[0], net, output_net))
        net = output_net

    # Require every instance on the path and nothing hanging off its end
    off_path = {instance.name for instance in design.instances} - {step.instance.name for step in steps}
    if off_path:
        raise PathError(f"instances {sorted(off_path)} are off the path from {INPUT_PORT} to {OUTPUT_PORT}")
    if sinks.get(OUTPUT_PORT):
        raise PathError(f"output {OUTPUT_PORT} also drives instance pins")
    return steps


def path_levels(steps: list[Step], functions: dict[str, dict[str, str]], input_level: int) -> dict[str, int]:
    """Logic level of every path net with the input port at input_level and the side pins tied."""
    levels = {INPUT_PORT: input_level}
    for step in steps:
        pins: dict[str, int] = {}
        for pin, net in step.instance.pins.items():
            if pin == step.output_pin:
                continue
            if pin == step.input_pin:
                pins[pin] = levels[step.input_net]
            elif net in TIES:
                pins[pin] = TIES[net]
            else:
                raise PathError(f"{step.instance.name}.{pin} is a side input on net {net}; tie it to 1'b1 or 1'b0")
        function = functions[step.instance.cell].get(step.output_pin)
        if function is None:
            raise PathError(f"{step.instance.cell} pin {step.output_pin} has no function")
        try:
            levels[step.output_net] = logic.evaluate(function, pins)
        except logic.LogicError as error:
            raise PathError(f"{step.instance.name}: {error}") from error
    return levels


def net_edges(steps: list[Step], functions: dict[str, dict[str, str]]) -> dict[str, dict[str, str]]:
    """Edge of every path net for each input edge; a stage that does not switch raises."""
    low = path_levels(steps, functions, 0)
    high = path_levels(steps, functions, 1)
    edges: dict[str, dict[str, str]] = {}
    for net in low:
        if low[net] == high[net]:
            raise PathError(f"net {net} holds {low[net]} for either input level; a side input is controlling")
        rising = high[net] > low[net]
        edges[net] = {"rise": "rise" if rising else "fall", "fall": "fall" if rising else "rise"}
    return edges


# OpenSTA

def run_sta(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float) -> str:
    """Run OpenSTA in batch on sta/paths.tcl and return what it printed."""
    liberty_path, design_path = Path(liberty_path), Path(design_path)
    for path, what in ((liberty_path, "Liberty"), (design_path, "design"), (STA_SCRIPT, "OpenSTA script")):
        if not path.is_file():
            raise PathError(f"{what} {path} is missing")
    _check_figures(input_slew_ns, load_pf)

    # Run sta with the parameters in its environment
    program = shutil.which("sta")
    if program is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ)
    environment.update(
        HAZEWATCH_LIBERTY=str(liberty_path.resolve()),
        HAZEWATCH_DESIGN=str(design_path.resolve()),
        HAZEWATCH_TOP=top,
        HAZEWATCH_INPUT_SLEW=repr(float(input_slew_ns)),
        HAZEWATCH_LOAD=repr(float(load_pf)),
    )
    try:
        result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                capture_output=True, text=True, env=environment, timeout=STA_TIMEOUT, check=False)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PathError(f"OpenSTA did not run: {error}") from error
    if result.returncode != 0:
        raise PathError(f"OpenSTA exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout + result.stderr


def sta_stages(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float) -> dict[str, list[Stage]]:
    """Stages of the OpenSTA path for each input edge."""
    design = read_design(design_path, top)
    text = run_sta(liberty_path, design_path, top, input_slew_ns, load_pf)
    return parse_sta_report(text, [instance.name for instance in design.instances])


def sta_paths(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float) -> dict[str, float]:
    """OpenSTA path delay in ns from in to out for each input edge."""
    stages = sta_stages(liberty_path, design_path, top, input_slew_ns, load_pf)
    return {edge: sum(stage.delay for stage in path) for edge, path in stages.items()}


def parse_sta_report(text: str, instances: list[str]) -> dict[str, list[Stage]]:
    """Read the two path reports of sta/paths.tcl; a line out of place or a missing one raises."""
    sections: dict[str, list[str]] = {}
    current: list[str] | None = None
    done = False
    for line in text.splitlines():
        if re.match(r"\s*(Warning|Error)\b", line):
            raise PathError(f"OpenSTA: {line.strip()}")
        marker = re.fullmatch(r"hazewatch path (\w+)", line.strip())
        if marker:
            edge = marker.group(1)
            if edge not in EDGES or edge in sections or done:
                raise PathError(f"OpenSTA report: unexpected marker {line.strip()!r}")
            current = sections[edge] = []
        elif line.strip() == "hazewatch done":
            if done:
                raise PathError("OpenSTA report: two end markers")
            done, current = True, None
        elif current is not None:
            current.append(line)
        elif line.strip():
            raise PathError(f"OpenSTA report: unexpected line {line.strip()!r}")
    if not done:
        raise PathError("OpenSTA report ends before its end marker")
    if sorted(sections) != sorted(EDGES):
        raise PathError(f"OpenSTA report holds edges {sorted(sections)}, not {sorted(EDGES)}")
    return {edge: _parse_path(edge, sections[edge], instances) for edge in EDGES}


def _parse_path(edge: str, lines: list[str], instances: list[str]) -> list[Stage]:
    where = f"OpenSTA report, input {edge}"
    fixed = {
        f"Startpoint: {INPUT_PORT} (input port)",
        f"Endpoint: {OUTPUT_PORT} (output port)",
        "Path Group: unconstrained",
        "Path Type: max",
        "Cap Slew Delay Time Description",
        "(Path is unconstrained)",
    }
    seen: set[str] = set()
    stages: list[Stage] = []
    start = end = arrival = None
    for line in lines:
        text = " ".join(line.split())
        if not text or re.fullmatch(r"-+", text):
            continue
        if text in fixed:
            seen.add(text)
            continue
        if re.fullmatch(rf"{_NUMBER} {_NUMBER} [v^] input external delay", text):
            continue
        four = rf"({_NUMBER}) ({_NUMBER}) ({_NUMBER}) ({_NUMBER}) ([v^])"
        port = re.fullmatch(rf"{four} {INPUT_PORT} \({INPUT_PORT}\)", text)
        stage = re.fullmatch(rf"{four} (\S+)/(\S+) \((\S+)\)", text)
        finish = re.fullmatch(rf"({_NUMBER}) ({_NUMBER}) ({_NUMBER}) ([v^]) {OUTPUT_PORT} \({OUTPUT_PORT}\)", text)
        total = re.fullmatch(rf"({_NUMBER}) data arrival time", text)
        if port and start is None:
            start = port
        elif stage:
            load, slew, delay, _ = (float(value) for value in stage.groups()[:4])
            stages.append(Stage(stage.group(6), stage.group(8), stage.group(7), _EDGE_MARKS[stage.group(5)],
                                load, slew, delay))
        elif finish and end is None:
            end = finish
        elif total and arrival is None:
            arrival = float(total.group(1))
        else:
            raise PathError(f"{where}: unexpected line {line.strip()!r}")

    # Require every part of the report
    missing = sorted(fixed - seen)
    if missing or start is None or end is None or arrival is None:
        parts = missing + [name for name, value in (("input line", start), ("output line", end),
                                                   ("data arrival time", arrival)) if value is None]
        raise PathError(f"{where}: missing {', '.join(parts)}")
    if _EDGE_MARKS[start.group(5)] != edge:
        raise PathError(f"{where}: the path starts on a {_EDGE_MARKS[start.group(5)]} edge")
    if sorted(stage.instance for stage in stages) != sorted(instances):
        passed = [stage.instance for stage in stages]
        raise PathError(f"{where}: the path passes {passed}, not every instance of {instances}")

    # Check the sums the report gives
    summed = sum(stage.delay for stage in stages)
    if abs(float(end.group(3)) - arrival) > 2e-6 or abs(summed - arrival) > 2e-6 * len(stages):
        raise PathError(f"{where}: the stage delays do not add up to the arrival time {arrival}")
    if not arrival > 0:
        raise PathError(f"{where}: arrival time {arrival} ns")
    return stages


def _check_figures(input_slew_ns: float, load_pf: float) -> None:
    if not (math.isfinite(input_slew_ns) and input_slew_ns > 0):
        raise PathError(f"input slew of {input_slew_ns} ns")
    if not (math.isfinite(load_pf) and load_pf >= 0):
        raise PathError(f"load of {load_pf} pF")


# Hand calculation from the written tables

@dataclass
class LibertyPins:
    """Pin directions, functions, capacitances and timing senses of a written library."""

    directions: dict[str, dict[str, str]]
    functions: dict[str, dict[str, str]]
    capacitances: dict[str, dict[str, dict[str, float]]]
    senses: dict[tuple, str]


def read_liberty_pins(liberty_path) -> LibertyPins:
    path = Path(liberty_path)
    try:
        library = kit.parse_liberty_file(path)
    except OSError as error:
        raise PathError(f"cannot read Liberty {path}: {error}") from error
    except ValueError as error:
        raise PathError(str(error)) from error

    pins = LibertyPins({}, {}, {}, {})
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        for cell_map in (pins.directions, pins.functions, pins.capacitances):
            cell_map[cell_name] = {}
        for pin in cell.get_groups("pin"):
            name = _text(pin.args[0])
            direction = pin.get("direction")
            if direction is None:
                raise PathError(f"{path}: {cell_name} pin {name} has no direction")
            pins.directions[cell_name][name] = _text(direction)
            if pin.get("function") is not None:
                pins.functions[cell_name][name] = _text(pin.get("function"))

            # Keep every capacitance the pin gives
            figures = {}
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin.get(key) is not None:
                    try:
                        figures[key] = float(_text(pin.get(key)))
                    except ValueError as error:
                        raise PathError(f"{path}: {cell_name} pin {name} {key}: {error}") from error
            pins.capacitances[cell_name][name] = figures

            for timing in pin.get_groups("timing"):
                related = timing.get("related_pin")
                sense = timing.get("timing_sense")
                when = timing.get("when")
                if related is None or sense is None:
                    raise PathError(f"{path}: {cell_name} pin {name} has a timing group "
                                    "without related_pin or timing_sense")
                pins.senses[(cell_name, name, _text(related), None if when is None else _text(when))] = _text(sense)
    return pins


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip().strip('"')


def pin_load(capacitances: dict[str, float], edge: str, where: str) -> float:
    """Capacitance of an input pin for an edge arriving at it, as OpenSTA takes it."""
    value = capacitances.get(f"{edge}_capacitance", capacitances.get("capacitance"))
    if value is None:
        raise PathError(f"{where} has no capacitance")
    return value


def lookup(table: Table, slew: float, load: float) -> float:
    """Bilinear lookup, extrapolated from the end intervals outside the grid as OpenSTA does."""
    if table.slews[0] <= slew <= table.slews[-1] and table.loads[0] <= load <= table.loads[-1]:
        return grid.bilinear(table, slew, load)
    if len(table.slews) < 2 or len(table.loads) < 2:
        raise PathError(f"cannot extrapolate a {len(table.slews)} x {len(table.loads)} table")

    # Take the end interval on each side of the grid
    i = min(max(sum(1 for point in table.slews if point <= slew) - 1, 0), len(table.slews) - 2)
    j = min(max(sum(1 for point in table.loads if point <= load) - 1, 0), len(table.loads) - 2)
    x = (slew - table.slews[i]) / (table.slews[i + 1] - table.slews[i])
    y = (load - table.loads[j]) / (table.loads[j + 1] - table.loads[j])
    values = table.values
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + x * y * values[i + 1][j + 1] + (1 - x) * y * values[i][j + 1])


def timing_key(tables: dict, step: Step, where: str) -> tuple:
    """Key of the timing group that a timer takes for a stage with its side pins tied.

    OpenSTA evaluates each when against the tied levels and takes the group that holds in place of
    the group without when, which holds the slowest state. A cell without when groups has only that one.
    """
    instance = step.instance
    side = {pin: TIES[net] for pin, net in instance.pins.items()
            if pin not in (step.input_pin, step.output_pin) and net in TIES}
    holding = []
    for key in tables:
        if key[:3] != (instance.cell, step.output_pin, step.input_pin) or key[3] is None:
            continue
        try:
            if logic.evaluate(key[3], side):
                holding.append(key)
        except logic.LogicError as error:
            raise PathError(f"{where} when {key[3]!r} on {instance.name}: {error}") from error
    if len(holding) > 1:
        raise PathError(f"{where}: when groups {[key[3] for key in holding]} all hold on {instance.name}")
    return holding[0] if holding else (instance.cell, step.output_pin, step.input_pin, None)


def hand_stages(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float) -> dict[str, list[Stage]]:
    """Walk the chain through the written tables, carrying the slew from stage to stage."""
    path = Path(liberty_path)
    if not path.is_file():
        raise PathError(f"Liberty {path} is missing")
    _check_figures(input_slew_ns, load_pf)
    design = read_design(design_path, top)
    pins = read_liberty_pins(path)
    try:
        tables = liberty.read_tables(path)
    except ValueError as error:
        raise PathError(str(error)) from error
    steps = walk(design, pins.directions)
    edges = net_edges(steps, pins.functions)

    # Gather the sink pins of every net
    sinks: dict[str, list[tuple[Instance, str]]] = {}
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if pins.directions[instance.cell][pin] == "input":
                sinks.setdefault(net, []).append((instance, pin))

    result = {}
    for input_edge in EDGES:
        slew = input_slew_ns
        stages = []
        for step in steps:
            cell = step.instance.cell
            edge_in = edges[step.input_net][input_edge]
            edge_out = edges[step.output_net][input_edge]
            key = timing_key(tables, step, f"{path}: {cell}")

            # Check the arc against its timing sense
            sense = pins.senses.get(key)
            if key not in tables or sense is None:
                raise PathError(f"{path}: no default timing group {step.input_pin}->{step.output_pin} in {cell}")
            expected = {"positive_unate": edge_in, "negative_unate": "fall" if edge_in == "rise" else "rise"}
            if expected.get(sense) != edge_out:
                raise PathError(f"{path}: {cell} {step.input_pin}->{step.output_pin} is {sense}, "
                                f"but the logic turns {edge_in} into {edge_out}")

            # Sum the load on the output net
            load = load_pf if step.output_net == OUTPUT_PORT else 0.0
            for sink, sink_pin in sinks.get(step.output_net, []):
                load += pin_load(pins.capacitances[sink.cell][sink_pin], edge_out,
                                 f"{path}: {sink.cell} pin {sink_pin}")

            # Look up delay and output slew
            group = tables[key]
            for name in (f"cell_{edge_out}", f"{edge_out}_transition"):
                if name not in group:
                    raise PathError(f"{path}: {cell} {step.input_pin}->{step.output_pin} has no {name}")
            delay = lookup(group[f"cell_{edge_out}"], slew, load)
            slew = lookup(group[f"{edge_out}_transition"], slew, load)
            stages.append(Stage(step.instance.name, cell, step.output_pin, edge_out, load, slew, delay))
        result[input_edge] = stages
    return result


def hand_path(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float) -> dict[str, float]:
    """Path delay in ns for each input edge by hand from the written tables."""
    stages = hand_stages(liberty_path, design_path, top, input_slew_ns, load_pf)
    return {edge: sum(stage.delay for stage in path) for edge, path in stages.items()}


# ngspice

def _port_order(netlist: Path, cell: str) -> list[str]:
    try:
        return characterize.port_order(netlist.read_text(), cell)
    except characterize.CharacterizationError as error:
        raise PathError(f"{netlist}: {error}") from error


def path_deck(config: Config, corner: Corner, design_path, top: str, input_slew_ns: float,
              load_pf: float) -> tuple[spice.Deck, dict[str, int]]:
    """ngspice deck of the design on the extracted netlists, and the output level before each input edge."""
    _check_figures(input_slew_ns, load_pf)

    # Refuse a shifted corner, which this deck would run as a fresh one
    if corner.shift_mv:
        raise PathError(f"corner {corner.name} shifts the devices by {corner.shift_mv} mV, "
                        "and the path deck runs fresh devices only")
    design = read_design(design_path, top)
    cells = sorted({instance.cell for instance in design.instances})

    # Read the kit header and pin functions
    try:
        header, kit_cells = kit.read_kit(config.liberty, config.lef, cells)
    except kit.KitError as error:
        raise PathError(str(error)) from error
    directions = {name: {pin: record.direction for pin, record in cell.pins.items()}
                  for name, cell in kit_cells.items()}
    functions = {name: {pin: record.function for pin, record in cell.pins.items() if record.function}
                 for name, cell in kit_cells.items()}
    steps = walk(design, directions)
    edges = net_edges(steps, functions)
    output_edges = edges[OUTPUT_PORT]
    before = {"rise": path_levels(steps, functions, 0)[OUTPUT_PORT],
              "fall": path_levels(steps, functions, 1)[OUTPUT_PORT]}

    # Find each extracted netlist and its port order
    netlists = {}
    for cell in cells:
        netlist = config.netlist_path(cell)
        if not netlist.is_file():
            raise PathError(f"netlist {netlist} is missing; "
                            f"run signoff extract signoff/fresh.toml {' '.join(cells)}")
        netlists[cell] = (netlist.resolve(), _port_order(netlist, cell))

    # Connect each instance by the subcircuit's port order, one line per instance
    lines = []
    for instance in design.instances:
        _, ports = netlists[instance.cell]
        unknown = set(instance.pins) - set(ports)
        if unknown:
            raise PathError(f"{instance.name}: subcircuit {instance.cell} has no port {', '.join(sorted(unknown))}")
        nodes = []
        for port in ports:
            if port in instance.pins:
                net = instance.pins[port]
                nodes.append(SUPPLY_NODES[TIES[net]] if net in TIES else net)
            elif port in SUPPLY_PORTS:
                nodes.append(port)
            else:
                raise PathError(f"{instance.name}: port {port} of {instance.cell} is not connected")
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")

    # Place the two input edges with room for the output to settle
    vdd = corner.vdd
    thresholds = header.thresholds
    output_mid = {edge: thresholds[f"output_threshold_pct_{output_edges[edge]}"] / 100 * vdd for edge in EDGES}
    ramp_rise = characterize.ramp(input_slew_ns, header, "rise")
    ramp_fall = characterize.ramp(input_slew_ns, header, "fall")
    first = 0.05
    settle = SETTLE_NS_PER_STAGE * len(steps)
    second = first + 3 * ramp_rise + settle
    stop = second + 3 * ramp_fall + settle
    max_step = max(0.0005, min(ramp_rise / 40, ramp_fall / 40, 0.005))

    # Time every stage from its input's crossing to its output's, after each input edge
    measures, echo, keys = [], [], list(SPICE_KEYS)
    for input_edge, start in (("rise", first), ("fall", second)):
        for number, step in enumerate(steps, 1):
            edge_in, edge_out = edges[step.input_net][input_edge], edges[step.output_net][input_edge]
            key = f"stage{number}_{input_edge}"
            input_mid = thresholds[f"input_threshold_pct_{edge_in}"] / 100 * vdd
            stage_mid = thresholds[f"output_threshold_pct_{edge_out}"] / 100 * vdd
            measures.append(f"meas tran {key} trig v({step.input_net}) val={input_mid:.6g} td={start:.6g}n "
                            f"{edge_in}=1 targ v({step.output_net}) val={stage_mid:.6g} td={start:.6g}n {edge_out}=1")
            echo.append(f" {key}=$&{key}")
            keys.append(key)

    text = spice.render(
        "path.sp", top=top, corner=corner.name, input=INPUT_PORT, output=OUTPUT_PORT, vdd=f"{vdd:.6g}",
        models=config.models.resolve(), process=corner.process, temp=corner.temp,
        includes="\n".join(f".include '{netlist}'" for netlist, _ in netlists.values()),
        instances="\n".join(lines), load=f"{load_pf!r}p",
        first=f"{first:.6g}n", first_end=f"{first + ramp_rise:.6g}n",
        second=f"{second:.6g}n", second_end=f"{second + ramp_fall:.6g}n",
        step=f"{stop / 4000:.6g}n", stop=f"{stop:.6g}n", max_step=f"{max_step:.6g}n",
        input_mid_rise=f"{thresholds['input_threshold_pct_rise'] / 100 * vdd:.6g}",
        input_mid_fall=f"{thresholds['input_threshold_pct_fall'] / 100 * vdd:.6g}",
        output_mid_rise=f"{output_mid['rise']:.6g}", output_mid_fall=f"{output_mid['fall']:.6g}",
        output_edge_rise=output_edges["rise"], output_edge_fall=output_edges["fall"],
        stage_measures="\n".join(measures), stage_echo="".join(echo),
    )
    deck = spice.Deck(text=text, ids=["p0"], keys=keys, osdi_folder=config.osdi,
                      cache_folder=config.build / "cache", runs_folder=config.build / "runs",
                      label=f"path {top} {corner.name}")
    return deck, before


def spice_paths(config: Config, corner: Corner, design_path, top: str, input_slew_ns: float,
                load_pf: float) -> dict[str, float]:
    """ngspice path delay in ns from in to out for each input edge, in one transient."""
    return spice_stages(config, corner, design_path, top, input_slew_ns, load_pf)[0]


def spice_stages(config: Config, corner: Corner, design_path, top: str, input_slew_ns: float,
                 load_pf: float) -> tuple[dict[str, float], dict[str, list[float]]]:
    """ngspice path delay and each stage's 50 % to 50 % delay in ns for each input edge."""
    deck, before = path_deck(config, corner, design_path, top, input_slew_ns, load_pf)
    try:
        results, _, _ = spice.run_deck(deck)
    except spice.SpiceError as error:
        raise PathError(f"{deck.label}: {error}") from error
    values = results.get("p0")
    if values is None:
        log = Path(deck.runs_folder) / f"worker-{os.getpid()}" / "ngspice.log"
        raise PathError(f"{deck.label}: ngspice gave no complete result line; see {log}")

    # Require the output at its rail before each input edge
    bound = config.settle_pct / 100 * corner.vdd
    for edge in EDGES:
        rail = corner.vdd * before[edge]
        level = values[f"level_{edge}"]
        if abs(level - rail) > bound:
            raise PathError(f"{deck.label}: output at {level:.4g} V before the input {edge}s, "
                            f"not within {config.settle_pct} % of {rail:.4g} V")

    delays = {edge: values[f"delay_{edge}"] * 1e9 for edge in EDGES}
    for edge, delay in delays.items():
        if not (math.isfinite(delay) and delay > 0):
            raise PathError(f"{deck.label}: input {edge} delay of {delay} ns")

    # Gather the stages in path order
    count = sum(1 for key in values if key.startswith("stage") and key.endswith("_rise"))
    stages = {edge: [values[f"stage{number}_{edge}"] * 1e9 for number in range(1, count + 1)] for edge in EDGES}
    for edge, path in stages.items():
        if not all(math.isfinite(delay) for delay in path):
            raise PathError(f"{deck.label}: input {edge} stage delays {path} ns")
    return delays, stages


# Gate

def check_paths(sta: dict[str, float], spice_delays: dict[str, float], error_pct: float) -> list[str]:
    """One message per edge past the bound, the worst first; differing or empty edge sets fail."""
    if not sta or not spice_delays:
        return [f"no edges to compare: OpenSTA {sorted(sta)}, ngspice {sorted(spice_delays)}"]
    if set(sta) != set(spice_delays):
        return [f"edges differ: OpenSTA {sorted(sta)}, ngspice {sorted(spice_delays)}"]
    misses: list[tuple[float, str]] = []
    for edge in sta:
        reference, timed = spice_delays[edge], sta[edge]
        if not (math.isfinite(reference) and reference > 0 and math.isfinite(timed)):
            misses.append((math.inf, f"input {edge}: OpenSTA {timed} ns, ngspice {reference} ns cannot be compared"))
            continue
        error = 100 * (timed - reference) / reference
        if abs(error) > error_pct:
            misses.append((abs(error), f"input {edge}: OpenSTA {timed:.5f} ns, ngspice {reference:.5f} ns, "
                                       f"{error:+.2f} % against a bound of {error_pct} %"))
    misses.sort(key=lambda miss: miss[0], reverse=True)
    return [message for _, message in misses]
