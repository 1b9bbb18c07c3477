"""Structural Verilog designs: reading, writing and logic simulation"""

import re
from dataclasses import dataclass
from pathlib import Path

from . import logic

TIES = {"1'b1": 1, "1'b0": 0}
RESERVED_NODES = {"0", "gnd", "vdd", "vss"}

_NAME = r"[A-Za-z_][A-Za-z0-9_]*"


class DesignError(Exception):
    """A design cannot be read, written or simulated."""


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


def read_design(design_path, top: str) -> Design:
    """Read one flat module of named-port instances; anything else raises."""
    path = Path(design_path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"cannot read design {path}: {error}") from error

    # Strip comments
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    # Find exactly one module
    modules = re.findall(r"\bmodule\b", text)
    if len(modules) != 1:
        raise DesignError(f"{path}: expected one module, found {len(modules)}")
    match = re.fullmatch(rf"\s*module\s+({_NAME})\s*\(([^()]*)\)\s*;(.*)\bendmodule\s*", text, flags=re.S)
    if match is None:
        raise DesignError(f"{path}: cannot read the module header and endmodule")
    name, port_text, body = match.groups()
    if name != top:
        raise DesignError(f"{path}: module is {name}, not {top}")
    ports = [word.strip() for word in port_text.split(",")]

    # Read each statement
    declared: dict[str, list[str]] = {"input": [], "output": [], "wire": []}
    instances: list[Instance] = []
    statements = body.split(";")
    if statements[-1].strip():
        raise DesignError(f"{path}: text after the last statement: {statements[-1].strip()!r}")
    for statement in (part.strip() for part in statements[:-1]):
        words = statement.split(None, 1)
        if words and words[0] in declared:
            names = [word.strip() for word in words[1].split(",")] if len(words) > 1 else []
            if not names or not all(re.fullmatch(_NAME, word) for word in names):
                raise DesignError(f"{path}: cannot read declaration {statement!r}")
            declared[words[0]].extend(names)
            continue
        instances.append(_read_instance(statement, path))

    # Drop a wire that repeats a port, as Yosys writes them
    ports_declared = set(declared["input"] + declared["output"])
    declared["wire"] = [net for net in declared["wire"] if net not in ports_declared]

    # Check names and connections
    nets = declared["input"] + declared["output"] + declared["wire"]
    if len(set(nets)) != len(nets):
        raise DesignError(f"{path}: a net is declared twice in {nets}")
    if sorted(ports) != sorted(declared["input"] + declared["output"]):
        raise DesignError(f"{path}: module ports {ports} differ from the declared inputs and outputs")
    lowered = [net.lower() for net in nets]
    if len(set(lowered)) != len(lowered) or RESERVED_NODES & set(lowered):
        raise DesignError(f"{path}: net names {nets} clash in SPICE, which ignores case "
                          f"and keeps {sorted(RESERVED_NODES)}")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise DesignError(f"{path}: an instance name appears twice in {names}")
    for instance in instances:
        for pin, net in instance.pins.items():
            if net not in TIES and net not in nets:
                raise DesignError(f"{path}: {instance.name}.{pin} connects undeclared net {net}")
    return Design(top, declared["input"], declared["output"], declared["wire"], instances)


def _read_instance(statement: str, path: Path) -> Instance:
    match = re.fullmatch(rf"({_NAME})\s+({_NAME})\s*\((.*)\)", statement, flags=re.S)
    if match is None:
        raise DesignError(f"{path}: cannot read statement {statement!r}")
    cell, name, connections = match.groups()
    pins: dict[str, str] = {}
    for connection in connections.split(","):
        pin = re.fullmatch(rf"\s*\.({_NAME})\s*\(\s*({_NAME}|1'b[01])\s*\)\s*", connection)
        if pin is None:
            raise DesignError(f"{path}: {name}: cannot read connection {connection.strip()!r}; give every pin by name")
        if pin.group(1) in pins:
            raise DesignError(f"{path}: {name}: pin {pin.group(1)} is connected twice")
        pins[pin.group(1)] = pin.group(2)
    return Instance(cell, name, pins)


def connections(design: Design, directions: dict[str, dict[str, str]]):
    """Sink and driver pins of every net; an unknown cell or pin, or a net with two drivers, raises."""
    for instance in design.instances:
        if instance.cell not in directions:
            raise DesignError(f"{instance.name}: no cell {instance.cell}")
        unknown = set(instance.pins) - set(directions[instance.cell])
        if unknown:
            raise DesignError(f"{instance.name}: {instance.cell} has no pin {', '.join(sorted(unknown))}")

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
                raise DesignError(f"{instance.name}.{pin} is an {kind} pin")
    for net, driving in drivers.items():
        if net in TIES or net in design.inputs or len(driving) > 1:
            names = ", ".join(f"{instance.name}.{pin}" for instance, pin in driving)
            raise DesignError(f"net {net} is driven by {names} and may have only one driver")
    return sinks, drivers


def evaluate(function: str, pins: dict[str, int | None], where: str) -> int | None:
    """A cell output for known and unknown inputs; unknown when the unknown ones change it."""
    unknown = [pin for pin, level in pins.items() if level is None]
    results = set()
    for number in range(2 ** len(unknown)):
        trial = dict(pins)
        for index, pin in enumerate(unknown):
            trial[pin] = (number >> index) & 1
        try:
            results.add(logic.evaluate(function, trial))
        except logic.LogicError as error:
            raise DesignError(f"{where}: {error}") from error
    return results.pop() if len(results) == 1 else None


def simulate(design: Design, directions: dict[str, dict[str, str]], functions: dict[str, dict[str, str]],
             inputs: dict[str, int | None]) -> dict[str, int | None]:
    """Level of every net for the given input ports, None where it is unknown; a loop raises.

    An input port that inputs does not give is unknown.
    """
    unknown = set(inputs) - set(design.inputs)
    if unknown:
        raise DesignError(f"{design.top} has no input {', '.join(sorted(unknown))}")
    levels: dict[str, int | None] = {**TIES, **{port: None for port in design.inputs}, **inputs}
    waiting = list(design.instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(net in levels for pin, net in instance.pins.items()
                        if directions[instance.cell][pin] == "input")]
        if not ready:
            raise DesignError(f"{design.top}: instances {[instance.name for instance in waiting]} form a loop "
                              "or take an undriven net")
        for instance in ready:
            pins = {pin: levels[net] for pin, net in instance.pins.items()
                    if directions[instance.cell][pin] == "input"}
            for pin, net in instance.pins.items():
                if directions[instance.cell][pin] != "output":
                    continue
                function = functions.get(instance.cell, {}).get(pin)
                if function is None:
                    raise DesignError(f"{instance.cell} pin {pin} has no function")
                levels[net] = evaluate(function, pins, instance.name)
            waiting.remove(instance)
    return levels


def write_design(design: Design, case: dict[str, int]) -> str:
    """Verilog of the design with each held input port's pins tied to its level.

    The port stays declared and drives nothing. OpenSTA gives a tied pin no slew, as the rail it stands
    for has none, while a port held by set_case_analysis still passes its arcs' slews on to the outputs.
    """
    unknown = set(case) - set(design.inputs)
    if unknown:
        raise DesignError(f"{design.top} has no input {', '.join(sorted(unknown))} to tie")
    ports = design.inputs + design.outputs
    lines = [f"module {design.top} ({', '.join(ports)});"]
    for kind, names in (("input", design.inputs), ("output", design.outputs), ("wire", design.wires)):
        if names:
            lines.append(f"  {kind} {', '.join(names)};")
    for instance in design.instances:
        pins = ", ".join(f".{pin}({f'1{chr(39)}b{case[net]}' if net in case else net})"
                         for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def net_sinks(design: Design, directions: dict[str, dict[str, str]]) -> dict[str, list[tuple[Instance, str]]]:
    """Input pins on every net."""
    sinks: dict[str, list[tuple[Instance, str]]] = {}
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if directions[instance.cell][pin] == "input":
                sinks.setdefault(net, []).append((instance, pin))
    return sinks
