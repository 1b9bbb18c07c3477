"""Timed paths of a small structural design"""

import heapq
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import characterize, grid, kit, liberty, logic, ranking, sensitize, spice, sta
from .config import Config
from .library import Corner, Table
from .sta import Stage
from .verilog import TIES, Design, DesignError, Instance, connections, net_sinks, read_design, simulate, write_design

INPUT_PORT = "in"
OUTPUT_PORT = "out"
EDGES = ("rise", "fall")
SUPPLY_NODES = {1: "VDD", 0: "VSS"}
SUPPLY_PORTS = ("VDD", "VSS")

# Leave the output this long a stage after each input ramp ends, plus twice the ramp
# The slowest path of the designs averages 0.11 ns a stage (satadd8 at aged50_1p08), and a
# transient's cost follows its stop time, so a quarter of a nanosecond a stage leaves twice that.
SETTLE_NS_PER_STAGE = 0.25


class PathError(DesignError):
    """A timed path cannot be built, run or read."""


@dataclass(frozen=True)
class Step:
    """One instance on the path, entered at input_pin from input_net."""

    instance: Instance
    input_pin: str
    output_pin: str
    input_net: str
    output_net: str


@dataclass
class TimedPath:
    """A path from one input port to one output port, with the level of every other input port."""

    start: str
    end: str
    steps: list[Step]
    case: dict[str, int]


def walk(design: Design, directions: dict[str, dict[str, str]]) -> list[Step]:
    """Follow the chain from the input port to the output port through every instance once.

    An instance off the path may only load it: its inputs take path nets or constants, and none of
    its outputs drives a pin or a port. Such loads may hang on the output port's net too. On each net
    the path goes on through the one sink that drives something.
    """
    if INPUT_PORT not in design.inputs or OUTPUT_PORT not in design.outputs:
        raise PathError(f"{design.top}: the chain needs input {INPUT_PORT} and output {OUTPUT_PORT}")
    others = [port for port in design.inputs if port != INPUT_PORT]
    if others:
        raise PathError(f"{design.top}: a chain has one input, not also {others}; tie side inputs to 1'b1 or 1'b0")
    sinks, _ = connections(design, directions)

    def leads_on(instance: Instance) -> bool:
        return any(directions[instance.cell][pin] == "output" and (sinks.get(net) or net in design.outputs)
                   for pin, net in instance.pins.items())

    # Step from net to net through the one sink that leads on
    steps: list[Step] = []
    net = INPUT_PORT
    while net != OUTPUT_PORT:
        reached = [(instance, pin) for instance, pin in sinks.get(net, []) if leads_on(instance)]
        if len(reached) != 1:
            named = f" ({', '.join(f'{instance.name}.{pin}' for instance, pin in reached)})" if reached else ""
            raise PathError(f"net {net} drives {len(reached)} pins that lead on{named}; "
                            "the path must be a single chain")
        instance, input_pin = reached[0]
        outputs = [pin for pin in instance.pins if directions[instance.cell][pin] == "output"]
        if len(outputs) != 1:
            raise PathError(f"{instance.name} has {len(outputs)} connected outputs; expected one")
        if any(step.instance.name == instance.name for step in steps):
            raise PathError(f"the path loops through {instance.name}")
        output_net = instance.pins[outputs[0]]
        steps.append(Step(instance, input_pin, outputs[0], net, output_net))
        net = output_net

    # Require every other instance to be a load on the path and nothing hanging off its end
    path_nets = {INPUT_PORT} | {step.output_net for step in steps}
    on_path = {step.instance.name for step in steps}
    off_path = []
    for instance in design.instances:
        if instance.name in on_path:
            continue
        inputs = [net for pin, net in instance.pins.items() if directions[instance.cell][pin] == "input"]
        if leads_on(instance) or not set(inputs) <= path_nets | set(TIES) or not set(inputs) & path_nets:
            off_path.append(instance.name)
    if off_path:
        raise PathError(f"instances {sorted(off_path)} are off the path from {INPUT_PORT} to {OUTPUT_PORT}; "
                        "a load instance takes only path nets and constants and drives nothing")
    return steps


def chain_path(design: Design, directions: dict[str, dict[str, str]]) -> TimedPath:
    """The one path of a chain design, whose side inputs are all tied."""
    return TimedPath(INPUT_PORT, OUTPUT_PORT, walk(design, directions), {})


def _loose_side_pins(steps: list[Step], directions: dict[str, dict[str, str]], levels: dict) -> list[str]:
    """Side pins of the path that the levels leave unknown."""
    loose = []
    for step in steps:
        for pin, net in step.instance.pins.items():
            if pin in (step.input_pin, step.output_pin) or directions[step.instance.cell][pin] != "input":
                continue
            if levels.get(net) is None:
                loose.append(f"{step.instance.name}.{pin} on net {net}")
    return loose


def _path_nets(path: TimedPath) -> list[str]:
    return [path.start] + [step.output_net for step in path.steps]


def side_levels(design: Design, directions: dict[str, dict[str, str]], functions: dict[str, dict[str, str]],
                start: str, steps: list[Step], propagations: int, edges: dict[str, str] | None = None,
                input_edge: str = "rise") -> dict[str, int] | None:
    """Levels of the other input ports that open the path, or None for a false path.

    Given the edge of each path net for an input edge, the levels must also turn the nets that way.
    The levels come from the satisfiability search of the sensitize module and are simulated again
    with the start low, high and unknown before they are used, so a wrong answer raises.
    """
    pins = sensitize.path_pins(steps, directions, start)
    case = sensitize.search(design, directions, functions, pins, propagations, edges, input_edge)
    if case is not None:
        sensitize.confirm(design, directions, functions, pins, case, edges, input_edge)
    return case


def path_levels(design: Design, directions: dict[str, dict[str, str]], functions: dict[str, dict[str, str]],
                path: TimedPath, start_level: int) -> dict[str, int | None]:
    """Level of every net with the start port at start_level and the other ports at the path's case."""
    return simulate(design, directions, functions, {**path.case, path.start: start_level})


def net_edges(design: Design, directions: dict[str, dict[str, str]], functions: dict[str, dict[str, str]],
              path: TimedPath) -> dict[str, dict[str, str]]:
    """Edge of every path net for each input edge; a side pin left loose or a stage that does not switch raises."""
    held = simulate(design, directions, functions, {**path.case, path.start: None})
    loose = _loose_side_pins(path.steps, directions, held)
    if loose:
        raise PathError(f"side inputs {loose} are not held; tie them to 1'b1 or 1'b0 or give their ports a level")
    low = path_levels(design, directions, functions, path, 0)
    high = path_levels(design, directions, functions, path, 1)
    edges: dict[str, dict[str, str]] = {}
    for net in _path_nets(path):
        if low[net] == high[net]:
            raise PathError(f"net {net} holds {low[net]} for either input level; a side input is controlling")
        rising = high[net] > low[net]
        edges[net] = {"rise": "rise" if rising else "fall", "fall": "fall" if rising else "rise"}
    return edges


# OpenSTA

def _sta_files(liberty_path, design_path) -> dict[str, Path]:
    return {"liberty": Path(liberty_path), "design": Path(design_path)}


def _sta_parameters(top: str, input_slew_ns: float, load_pf: float, mode: str) -> dict[str, str]:
    _check_figures(input_slew_ns, load_pf)
    return {"top": top, "input_slew": repr(float(input_slew_ns)), "load": repr(float(load_pf)), "mode": mode}


def _run_sta(liberty_path, design_path, parameters: dict[str, str], names: list[str]) -> dict[str, list[str]]:
    try:
        text = sta.run("paths.tcl", parameters, _sta_files(liberty_path, design_path))
        return sta.sections(text, names)
    except sta.StaError as error:
        raise PathError(str(error)) from error


class NoOpenPath(PathError):
    """None of the paths that OpenSTA lists for an input edge can be opened."""


@dataclass
class FalsePath:
    """A path that no levels of the other input ports open, with what its side pins show."""

    path: TimedPath
    reason: str


@dataclass
class EdgePaths:
    """The path timed for each input edge, and the longer ones passed over as false, longest first."""

    chosen: dict[str, TimedPath]
    false: dict[str, list[FalsePath]]


def describe(path: TimedPath) -> str:
    stages = " ".join(f"{step.instance.name}/{step.output_pin}" for step in path.steps)
    return f"{path.start} to {path.end} through {len(path.steps)} stages ({stages})"


def why_false(design: Design, directions: dict[str, dict[str, str]], path: TimedPath) -> str:
    """The side pins of a false path that lie in the fan-out of its start, where reconvergence meets it."""
    pins = sensitize.reconvergent(design, directions, sensitize.path_pins(path.steps, directions, path.start))
    if pins:
        return f"side pins {', '.join(pins)} lie in the fan-out of {path.start}"
    return f"no side pin lies in the fan-out of {path.start}, so the levels its side pins need conflict"


def steps_from_chain(design: Design, directions: dict[str, dict[str, str]], chain: ranking.Chain) -> list[Step]:
    """Steps of a chain of OpenSTA pin names, from its input port through each cell to its output port."""
    if chain.start not in design.inputs or chain.end not in design.outputs:
        raise PathError(f"{design.top}: the chain from {chain.start} to {chain.end} does not run from an input "
                        "to an output")
    by_name = {instance.name: instance for instance in design.instances}
    inner = chain.pins[1:-1]
    if len(inner) % 2:
        raise PathError(f"{design.top}: the chain {chain.pins} does not enter and leave each cell")
    steps: list[Step] = []
    net = chain.start
    for entry, exit_ in zip(inner[0::2], inner[1::2]):
        instance_name, _, input_pin = entry.rpartition("/")
        other_name, _, output_pin = exit_.rpartition("/")
        instance = by_name.get(instance_name)
        if (instance is None or other_name != instance_name or instance.pins.get(input_pin) != net
                or directions[instance.cell].get(input_pin) != "input"
                or directions[instance.cell].get(output_pin) != "output" or output_pin not in instance.pins):
            raise PathError(f"{design.top}: the chain passes {entry} and {exit_}, which do not continue net {net}")
        steps.append(Step(instance, input_pin, output_pin, net, instance.pins[output_pin]))
        net = instance.pins[output_pin]
    if net != chain.end:
        raise PathError(f"{design.top}: the chain ends on net {net}, not on output {chain.end}")
    return steps


def longest_paths(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float, count: int,
                  propagations: int) -> EdgePaths:
    """The longest path of each input edge that side levels open, on OpenSTA's timing graph.

    The chains of pins are ranked longest first from OpenSTA's arc delays, each chain once whatever
    edges its non-unate arcs take, and the first must match the longest path that OpenSTA reports.
    Up to count paths are tried in turn, longest first, a path being one edge sequence of a chain as
    OpenSTA counts them. A chain that no levels open is false for that edge and counts once, and an
    edge sequence that no levels give is false too.
    """
    if not (isinstance(count, int) and not isinstance(count, bool) and count > 0):
        raise PathError(f"the count of paths to try must be a positive integer, not {count!r}")
    design = read_design(design_path, top)
    pins = read_liberty_pins(liberty_path)
    chosen: dict[str, TimedPath] = {}
    false: dict[str, list[FalsePath]] = {}
    for edge in EDGES:
        where = f"OpenSTA longest paths of {top}, input {edge}"
        parameters = {**_sta_parameters(top, input_slew_ns, load_pf, "longest"), "edge": edge}
        report = _run_sta(liberty_path, design_path, parameters, ["longest", "arcs"])
        try:
            longest = sta.parse_path(report["longest"], where)
            arcs = ranking.read_arcs(report["arcs"], where)
            chains = ranking.longest_chains(arcs, design.inputs, design.outputs, edge, count)
        except (sta.StaError, ranking.RankingError) as error:
            raise PathError(str(error)) from error

        # Check the ranking against OpenSTA's own longest path
        if longest.start_edge != edge:
            raise PathError(f"{where}: the longest path starts on a {longest.start_edge} edge")
        if not chains or abs(chains[0].delay - longest.arrival) > 2e-6 * (len(chains[0].pins) + 1):
            first = f"{chains[0].delay:.6f} ns" if chains else "nothing"
            raise PathError(f"{where}: the arcs rank {first} longest, OpenSTA reports {longest.arrival:.6f} ns")

        # Try each path, longest first, a chain at a time and then its other edge sequences
        # A chain that no levels open is false on every edge sequence, so one search settles it.
        false[edge] = []
        waiting: list[tuple[float, int, int]] = []
        opened: dict[int, tuple[list[Step], list[tuple[tuple[str, ...], float]]]] = {}
        taken = tried = 0
        while tried < count and edge not in chosen:
            if taken < len(chains) and (not waiting or chains[taken].delay >= -waiting[0][0]):
                number, taken = taken, taken + 1
                chain = chains[number]
                steps = steps_from_chain(design, pins.directions, chain)
                if side_levels(design, pins.directions, pins.functions, chain.start, steps, propagations) is None:
                    tried += 1
                    path = TimedPath(chain.start, chain.end, steps, {})
                    false[edge].append(FalsePath(path, why_false(design, pins.directions, path)))
                    continue
                try:
                    opened[number] = (steps, ranking.variants(arcs, chain, edge, count))
                except ranking.RankingError as error:
                    raise PathError(f"{where}: {error}") from error
                heapq.heappush(waiting, (-opened[number][1][0][1], number, 0))
                continue
            if not waiting:
                break

            # Time the edge sequence if levels turn its nets so
            _, number, rank = heapq.heappop(waiting)
            tried += 1
            chain = chains[number]
            steps, sequences = opened[number]
            pin_edges = sequences[rank][0]
            net_edges_wanted = {chain.start: edge, **{step.output_net: pin_edges[2 + 2 * index]
                                                      for index, step in enumerate(steps)}}
            case = side_levels(design, pins.directions, pins.functions, chain.start, steps, propagations,
                               net_edges_wanted, edge)
            path = TimedPath(chain.start, chain.end, steps, case or {})
            if case is not None:
                chosen[edge] = path
                break
            turns = " ".join(f"{step.instance.name} {net_edges_wanted[step.output_net]}" for step in steps)
            false[edge].append(FalsePath(path, f"other edges of this chain open, but no levels give {turns}"))
            if rank + 1 < len(sequences):
                heapq.heappush(waiting, (-sequences[rank + 1][1], number, rank + 1))
        if edge not in chosen:
            passed = "; ".join(describe(passed.path) for passed in false[edge])
            raise NoOpenPath(f"{top}: no levels open any of the {tried} longest paths for input {edge} "
                             f"(at most {count}): {passed}")
    return EdgePaths(chosen, false)


def _path_parameters(top: str, input_slew_ns: float, load_pf: float, path: TimedPath,
                     edges: dict[str, dict[str, str]]) -> dict[str, str]:
    parameters = _sta_parameters(top, input_slew_ns, load_pf, "path")
    parameters.update({"from": path.start, "to": path.end})
    # Pin each stage by the pin it enters as well as its output, so that no other route between the
    # same outputs on the same edges can stand in for the path
    for edge in EDGES:
        parameters[f"through_{edge}"] = " ".join(
            f"{step.instance.name}/{step.input_pin}:{edges[step.input_net][edge]} "
            f"{step.instance.name}/{step.output_pin}:{edges[step.output_net][edge]}" for step in path.steps)
    return parameters


def _expected_stages(path: TimedPath, edges: dict[str, dict[str, str]]) -> dict[str, list[tuple[str, str]]]:
    return {edge: [(step.instance.name, edges[step.output_net][edge]) for step in path.steps] for edge in EDGES}


def sta_report(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float,
               path: TimedPath | None = None) -> dict[str, list[Stage]]:
    """OpenSTA stages of the path for each input edge, with the other input ports tied to their levels.

    Without a path the design is a chain from in to out. With one that holds other ports, the keys
    'open rise' and 'open fall' give the same path on the same edges before the ports are tied, where
    OpenSTA takes the slowest timing group of each arc. In a written library that is the default
    group, since it holds the slowest state at every point of the grid that the states share.
    """
    if not Path(liberty_path).is_file():
        raise PathError(f"Liberty {liberty_path} is missing")
    design = read_design(design_path, top)
    pins = read_liberty_pins(liberty_path)
    if path is None:
        path = chain_path(design, pins.directions)
    edges = net_edges(design, pins.directions, pins.functions, path)
    parameters = _path_parameters(top, input_slew_ns, load_pf, path, edges)
    expected = _expected_stages(path, edges)
    try:
        text = sta.run("paths.tcl", parameters, _sta_files(liberty_path, design_path))
        opened = sta.read_paths(text, path.start, path.end, expected)
        if not path.case:
            return opened

        # Time a copy with the held ports tied
        with tempfile.TemporaryDirectory(prefix="hazewatch-tied-") as folder:
            tied = Path(folder) / f"{top}.v"
            tied.write_text(write_design(design, path.case))
            text = sta.run("paths.tcl", parameters, _sta_files(liberty_path, tied))
            result = sta.read_paths(text, path.start, path.end, expected)
    except sta.StaError as error:
        raise PathError(str(error)) from error
    return {**result, **{f"open {edge}": opened[edge] for edge in EDGES}}


def sta_stages(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float,
               path: TimedPath | None = None) -> dict[str, list[Stage]]:
    """Stages of the OpenSTA path for each input edge."""
    report = sta_report(liberty_path, design_path, top, input_slew_ns, load_pf, path)
    return {edge: report[edge] for edge in EDGES}


def sta_paths(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float,
              path: TimedPath | None = None) -> dict[str, float]:
    """OpenSTA path delay in ns for each input edge."""
    stages = sta_stages(liberty_path, design_path, top, input_slew_ns, load_pf, path)
    return {edge: sum(stage.delay for stage in path_stages) for edge, path_stages in stages.items()}


def _check_figures(input_slew_ns: float, load_pf: float) -> None:
    if not (math.isfinite(input_slew_ns) and input_slew_ns > 0):
        raise PathError(f"input slew of {input_slew_ns} ns")
    if not (math.isfinite(load_pf) and load_pf >= 0):
        raise PathError(f"load of {load_pf} pF")


# Hand calculation from the written tables

def read_liberty_pins(liberty_path) -> liberty.LibertyPins:
    path = Path(liberty_path)
    try:
        return liberty.read_pins(path)
    except OSError as error:
        raise PathError(f"cannot read Liberty {path}: {error}") from error
    except ValueError as error:
        raise PathError(str(error)) from error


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


def timing_key(tables: dict, step: Step, levels: dict[str, int | None], where: str) -> tuple:
    """Key of the timing group that a timer takes for a stage whose side pins hold the given levels.

    OpenSTA evaluates each when against the held levels and takes the group that holds in place of
    the group without when, which holds the slowest state. A cell without when groups has only that one.
    """
    instance = step.instance
    side = {pin: levels[net] for pin, net in instance.pins.items()
            if pin not in (step.input_pin, step.output_pin) and levels.get(net) is not None}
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


TURNS = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
         "negative_unate": {("rise", "fall"), ("fall", "rise")},
         "non_unate": {("rise", "rise"), ("fall", "fall"), ("rise", "fall"), ("fall", "rise")}}


def _output_slews(tables: dict, senses: dict, key: tuple, slews: dict[str, float], loads: dict[str, float],
                  where: str) -> dict[str, float]:
    """Slew of each output edge as OpenSTA merges it.

    OpenSTA takes the largest over every arc of every group of the pin pair, each at the slew of its
    own input edge, whichever group's when holds.
    """
    result = {}
    for edge_out in EDGES:
        candidates = [lookup(tables[other][f"{edge_out}_transition"], slews[edge_in], loads[edge_out])
                      for other in tables if other[:3] == key[:3] and f"{edge_out}_transition" in tables[other]
                      for edge_in in EDGES if (edge_in, edge_out) in TURNS.get(senses.get(other), set())]
        if not candidates:
            raise PathError(f"{where}: no group gives {edge_out}_transition")
        result[edge_out] = max(candidates)
    return result


def hand_stages(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float,
                path: TimedPath | None = None) -> dict[str, list[Stage]]:
    """Walk the path through the written tables, carrying the rise and fall slews from stage to stage."""
    liberty_file = Path(liberty_path)
    if not liberty_file.is_file():
        raise PathError(f"Liberty {liberty_file} is missing")
    _check_figures(input_slew_ns, load_pf)
    design = read_design(design_path, top)
    pins = read_liberty_pins(liberty_file)
    try:
        tables = liberty.read_tables(liberty_file)
    except ValueError as error:
        raise PathError(str(error)) from error
    if path is None:
        path = chain_path(design, pins.directions)
    edges = net_edges(design, pins.directions, pins.functions, path)
    held = simulate(design, pins.directions, pins.functions, {**path.case, path.start: None})
    sinks = net_sinks(design, pins.directions)
    senses = pins.senses

    # Carry both slews of every path net, since a non-unate arc passes on the other edge's too
    slews = {edge: input_slew_ns for edge in EDGES}
    walked = []
    for step in path.steps:
        cell = step.instance.cell
        where = f"{liberty_file}: {cell} {step.input_pin}->{step.output_pin}"
        key = timing_key(tables, step, held, f"{liberty_file}: {cell}")
        if key not in tables or key not in senses:
            raise PathError(f"{liberty_file}: no default timing group {step.input_pin}->{step.output_pin} in {cell}")

        # Sum the load on the output net for each edge
        loads = {}
        for edge_out in EDGES:
            loads[edge_out] = load_pf if step.output_net in design.outputs else 0.0
            for sink, sink_pin in sinks.get(step.output_net, []):
                loads[edge_out] += pin_load(pins.capacitances[sink.cell][sink_pin], edge_out,
                                            f"{liberty_file}: {sink.cell} pin {sink_pin}")
        output_slews = _output_slews(tables, senses, key, slews, loads, where)
        walked.append((step, key, dict(slews), loads, output_slews))
        slews = output_slews

    result = {}
    for input_edge in EDGES:
        stages = []
        for step, key, input_slews, loads, output_slews in walked:
            cell = step.instance.cell
            edge_in = edges[step.input_net][input_edge]
            edge_out = edges[step.output_net][input_edge]

            # Check the arc against its timing sense
            sense = senses[key]
            if (edge_in, edge_out) not in TURNS.get(sense, set()) or sense == "non_unate":
                raise PathError(f"{liberty_file}: {cell} {step.input_pin}->{step.output_pin} is {sense}, "
                                f"but the logic turns {edge_in} into {edge_out}")

            # Look up the delay in the group that holds
            group = tables[key]
            if f"cell_{edge_out}" not in group:
                raise PathError(f"{liberty_file}: {cell} {step.input_pin}->{step.output_pin} has no cell_{edge_out}")
            delay = lookup(group[f"cell_{edge_out}"], input_slews[edge_in], loads[edge_out])
            stages.append(Stage(step.instance.name, cell, step.output_pin, edge_out, loads[edge_out],
                                output_slews[edge_out], delay))
        result[input_edge] = stages
    return result


def hand_path(liberty_path, design_path, top: str, input_slew_ns: float, load_pf: float,
              path: TimedPath | None = None) -> dict[str, float]:
    """Path delay in ns for each input edge by hand from the written tables."""
    stages = hand_stages(liberty_path, design_path, top, input_slew_ns, load_pf, path)
    return {edge: sum(stage.delay for stage in path_stages) for edge, path_stages in stages.items()}


# ngspice

def _port_order(netlist: Path, cell: str) -> list[str]:
    try:
        return characterize.port_order(netlist.read_text(), cell)
    except characterize.CharacterizationError as error:
        raise PathError(f"{netlist}: {error}") from error


def path_deck(config: Config, corner: Corner, design_path, top: str, input_slew_ns: float,
              load_pf: float, path: TimedPath | None = None, edges: tuple[str, ...] = EDGES,
              window: float = 1.0) -> tuple[spice.Deck, dict[str, int]]:
    """ngspice deck of the design on the extracted netlists for the given input edges, and the output
    level before each input edge.

    Each edge's transient lasts three input ramps and a settling time a stage, times window.
    """
    _check_figures(input_slew_ns, load_pf)
    if not edges or len(set(edges)) != len(edges) or not set(edges) <= set(EDGES):
        raise PathError(f"input edges {edges!r}; give rise, fall or both once")
    if not (math.isfinite(window) and window >= 1):
        raise PathError(f"a window of {window} times the settling time")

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
    if path is None:
        path = chain_path(design, directions)
    net_turns = net_edges(design, directions, functions, path)
    output_edges = net_turns[path.end]
    before = {"rise": path_levels(design, directions, functions, path, 0)[path.end],
              "fall": path_levels(design, directions, functions, path, 1)[path.end]}

    # Find each cell's netlist at the corner and its port order
    # A shifted corner runs the union netlists, which sign-off replays too.
    netlists = {}
    for cell in cells:
        netlist = config.cell_netlist(corner, cell)
        if not netlist.is_file():
            raise PathError(f"netlist {netlist} is missing; run signoff extract signoff/fresh.toml "
                            f"{' '.join(cells)}" + (", then hazewatch netlists" if corner.shift_mv else ""))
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

    # Hold the other inputs at their rails and load every output
    sources = [f"Vside_{port} {port} 0 {'{vdd}' if level else '0'}" for port, level in path.case.items()]
    loads = [f"Cload_{port} {port} 0 {load_pf!r}p" for port in design.outputs]

    # Run each input edge in its own transient from the operating point before it
    # This is the tables' own definition, so a stack node inside a stage starts where the
    # characterisation started it, not where an earlier edge left it.
    vdd = corner.vdd
    thresholds = header.thresholds
    ramps = {edge: characterize.ramp(input_slew_ns, header, edge) for edge in EDGES}
    first = 0.05
    settle = window * SETTLE_NS_PER_STAGE * len(path.steps)
    max_step = max(0.0005, min(ramps["rise"] / 40, ramps["fall"] / 40, 0.005))

    # Time every stage from its input's crossing to its output's, after each input edge
    # Every figure is kept in a variable, since destroy all drops the vectors of the edge before.
    runs, echo, keys = [], [], []
    for number, input_edge in enumerate(edges):
        levels = {"rise": (0, vdd), "fall": (vdd, 0)}[input_edge]
        start, end = spice.ramp_times(first, ramps[input_edge])
        restart = "" if number == 0 else "\n".join([
            "destroy all", f"alter @vin[pwl] = [ 0 {levels[0]:.6g} {start} {levels[0]:.6g} {end} {levels[1]:.6g} ]"])
        names = [f"delay_{input_edge}", f"level_{input_edge}"]
        measures = []
        for stage, step in enumerate(path.steps, 1):
            edge_in, edge_out = net_turns[step.input_net][input_edge], net_turns[step.output_net][input_edge]
            key = f"stage{stage}_{input_edge}"
            input_mid = thresholds[f"input_threshold_pct_{edge_in}"] / 100 * vdd
            stage_mid = thresholds[f"output_threshold_pct_{edge_out}"] / 100 * vdd
            measures.append(f"meas tran {key} trig v({step.input_net}) val={input_mid:.6g} "
                            f"td={first:.6g}n {edge_in}=1 targ v({step.output_net}) val={stage_mid:.6g} "
                            f"td={first:.6g}n {edge_out}=1")
            names.append(key)
        stop = first + 3 * ramps[input_edge] + settle
        runs.append(spice.render(
            "path_edge.sp", edge=input_edge, level="low" if input_edge == "rise" else "high", restart=restart,
            step=f"{stop / 4000:.6g}n", stop=f"{stop:.6g}n", max_step=f"{max_step:.6g}n", input=path.start,
            output=path.end, first=f"{first:.6g}n",
            input_mid=f"{thresholds[f'input_threshold_pct_{input_edge}'] / 100 * vdd:.6g}",
            output_mid=f"{thresholds[f'output_threshold_pct_{output_edges[input_edge]}'] / 100 * vdd:.6g}",
            output_edge=output_edges[input_edge], stage_measures="\n".join(measures),
            keep="\n".join(f'set hw_{name} = "$&{name}"' for name in names)))
        echo += [f" {name}=$hw_{name}" for name in names]
        keys += names

    levels = {"rise": (0, vdd), "fall": (vdd, 0)}[edges[0]]
    start, end = spice.ramp_times(first, ramps[edges[0]])
    text = spice.render(
        "path.sp", top=top, corner=corner.name, input=path.start, output=path.end, vdd=f"{vdd:.6g}",
        before=f"{levels[0]:.6g}", after=f"{levels[1]:.6g}", start=start, ramp_end=end,
        models=config.models.resolve(), process=corner.process, temp=corner.temp,
        includes="\n".join(f".include '{netlist}'" for netlist, _ in netlists.values()),
        instances="\n".join(lines), sources="\n".join(sources), loads="\n".join(loads),
        first=f"{first:.6g}n", runs="\n".join(run.rstrip("\n") for run in runs), echo="".join(echo),
    )
    deck = spice.Deck(text=text, ids=["p0"], keys=keys, osdi_folder=config.osdi,
                      cache_folder=config.build / "cache", runs_folder=config.build / "runs",
                      label=f"path {top} {corner.name}")
    return deck, before


def spice_paths(config: Config, corner: Corner, design_path, top: str, input_slew_ns: float,
                load_pf: float, path: TimedPath | None = None) -> dict[str, float]:
    """ngspice path delay in ns for each input edge, each in its own transient from its operating point."""
    return spice_stages(config, corner, design_path, top, input_slew_ns, load_pf, path)[0]


def spice_stages(config: Config, corner: Corner, design_path, top: str, input_slew_ns: float,
                 load_pf: float, path: TimedPath | None = None,
                 edges: tuple[str, ...] = EDGES) -> tuple[dict[str, float], dict[str, list[float]]]:
    """ngspice path delay and each stage's 50 % to 50 % delay in ns for each of the given input edges.

    A run whose output does not cross within its window runs again with twice the window, at most
    [measure] retries times, as a table point does, and then raises.
    """
    for attempt in range(config.retries + 1):
        deck, before = path_deck(config, corner, design_path, top, input_slew_ns, load_pf, path, edges,
                                 2.0 ** attempt)
        try:
            results, _, _ = spice.run_deck(deck)
        except spice.SpiceError as error:
            raise PathError(f"{deck.label}: {error}") from error
        values = results.get("p0")
        if values is not None:
            break
        log = Path(deck.runs_folder) / f"worker-{os.getpid()}" / "ngspice.log"
        print(f"{deck.label}: ngspice gave no complete result line with a window of {2 ** attempt} times "
              f"the settling time; see {log}", flush=True)
    else:
        raise PathError(f"{deck.label}: ngspice gave no complete result line in {config.retries + 1} runs, the "
                        f"last with a window of {2 ** config.retries} times the settling time")

    # Require the output at its rail before each input edge
    bound = config.settle_pct / 100 * corner.vdd
    for edge in edges:
        rail = corner.vdd * before[edge]
        level = values[f"level_{edge}"]
        if abs(level - rail) > bound:
            raise PathError(f"{deck.label}: output at {level:.4g} V before the input {edge}s, "
                            f"not within {config.settle_pct} % of {rail:.4g} V")

    delays = {edge: values[f"delay_{edge}"] * 1e9 for edge in edges}
    for edge, delay in delays.items():
        if not (math.isfinite(delay) and delay > 0):
            raise PathError(f"{deck.label}: input {edge} delay of {delay} ns")

    # Gather the stages in path order
    count = sum(1 for key in values if key.startswith("stage") and key.endswith(f"_{edges[0]}"))
    stages = {edge: [values[f"stage{number}_{edge}"] * 1e9 for number in range(1, count + 1)] for edge in edges}
    for edge, path_stages in stages.items():
        if not all(math.isfinite(delay) for delay in path_stages):
            raise PathError(f"{deck.label}: input {edge} stage delays {path_stages} ns")
    return delays, stages


# Whole designs

@dataclass
class EdgeTiming:
    """One input edge of a timed design: its path, OpenSTA's stages with the other inputs held and
    before they are, ngspice's path delay and stage delays in ns, and the count of the receiver
    class's input pins on each net that a stage of the path drives."""

    path: TimedPath
    sta: list[Stage]
    open: list[Stage] | None
    spice: float
    spice_stages: list[float]
    receivers: dict[str, int]


def receiver_inputs(design: Design, directions: dict[str, dict[str, str]], path: TimedPath, cell: str,
                    pin: str) -> dict[str, int]:
    """The count of cell's input pin on each net that a stage of the path drives."""
    if directions.get(cell, {}).get(pin) != "input":
        raise PathError(f"the receiver class names {cell} {pin}, which the library does not give as an input pin")
    sinks = net_sinks(design, directions)
    return {step.output_net: sum(1 for instance, sink in sinks.get(step.output_net, [])
                                 if instance.cell == cell and sink == pin)
            for step in path.steps}


@dataclass
class DesignTiming:
    """Every input edge of a timed design, and the false paths passed over for each."""

    edges: dict[str, EdgeTiming]
    false: dict[str, list[FalsePath]]


def time_design(config: Config, corner: Corner, liberty_path, design_path, top: str, mapped: bool,
                input_slew_ns: float | None = None) -> DesignTiming:
    """Time a chain design's one path, or each input edge's longest open path of a mapped design.

    The input ramp is [paths] input_slew_ns unless another is given. A path that both input edges
    chose is run once, in OpenSTA and in ngspice.
    """
    settings = config.paths
    slew = settings["input_slew_ns"] if input_slew_ns is None else input_slew_ns
    load = settings["load_pf"]
    design = read_design(design_path, top)
    directions = read_liberty_pins(liberty_path).directions
    if mapped:
        found = longest_paths(liberty_path, design_path, top, slew, load, settings["path_count"],
                              settings["search_propagations"])
        chosen, false = found.chosen, found.false
    else:
        path = chain_path(design, directions)
        chosen, false = {edge: path for edge in EDGES}, {edge: [] for edge in EDGES}

    # Count the class's inputs on each path's nets before timing, so that a wrong pin fails at once
    receiver_class = settings["receiver_class"]
    receivers = {edge: receiver_inputs(design, directions, chosen[edge], receiver_class["cell"], receiver_class["pin"])
                 for edge in EDGES}

    # Time each distinct path once, ngspice running only the input edges that chose it
    edges: dict[str, EdgeTiming] = {}
    for edge in EDGES:
        if edge in edges:
            continue
        path = chosen[edge]
        sharing = tuple(other for other in EDGES if chosen[other] == path)
        timed = sta_report(liberty_path, design_path, top, slew, load, path)
        delays, stages = spice_stages(config, corner, design_path, top, slew, load, path, sharing)
        for other in sharing:
            edges[other] = EdgeTiming(path, timed[other], timed.get(f"open {other}"), delays[other],
                                      stages[other], receivers[other])
    return DesignTiming(edges, false)


# Gate

def edge_bound(receivers: dict[str, int], error_pct: float, receiver_class: dict) -> tuple[float, str]:
    """The bound of one timed edge and its reason: the receiver class's bound when a net that a stage of
    the path drives carries at least the class's count of its input pin, and error_pct otherwise."""
    if not receivers:
        raise PathError("the path drives no net, so its receiver class cannot be told")
    net = max(receivers, key=lambda name: (receivers[name], name))
    count = receivers[net]
    named = f"{receiver_class['cell']} {receiver_class['pin']}"
    if count >= receiver_class["inputs"]:
        return receiver_class["error_pct"], f"net {net} drives {count} {named} inputs"
    return error_pct, f"net {net} drives {count} {named} inputs, fewer than {receiver_class['inputs']}"


def check_paths(sta: dict[str, float], spice_delays: dict[str, float], bounds: dict[str, float]) -> list[str]:
    """One message per edge past its bound in per cent, the worst first; differing or empty edge sets fail."""
    if not sta or not spice_delays:
        return [f"no edges to compare: OpenSTA {sorted(sta)}, ngspice {sorted(spice_delays)}"]
    if set(sta) != set(spice_delays) or set(sta) != set(bounds):
        return [f"edges differ: OpenSTA {sorted(sta)}, ngspice {sorted(spice_delays)}, bounds {sorted(bounds)}"]
    misses: list[tuple[float, str]] = []
    for edge in sta:
        reference, timed = spice_delays[edge], sta[edge]
        if not (math.isfinite(reference) and reference > 0 and math.isfinite(timed)):
            misses.append((math.inf, f"input {edge}: OpenSTA {timed} ns, ngspice {reference} ns cannot be compared"))
            continue
        error = 100 * (timed - reference) / reference
        if abs(error) > bounds[edge]:
            misses.append((abs(error), f"input {edge}: OpenSTA {timed:.5f} ns, ngspice {reference:.5f} ns, "
                                       f"{error:+.2f} % against a bound of {bounds[edge]} %"))
    misses.sort(key=lambda miss: miss[0], reverse=True)
    return [message for _, message in misses]
