"""Side levels that open a timed path, by a satisfiability search"""

import itertools
from dataclasses import dataclass

import pycosat

from . import logic
from .verilog import TIES, Design, DesignError, Instance, simulate


class SearchError(DesignError):
    """The search for side levels cannot run, reached its bound, or gave levels that do not open the path."""


@dataclass(frozen=True)
class PathPins:
    """The nets of a path and the side pins of its cells, as the search needs them."""

    start: str
    nets: tuple[str, ...]
    side_pins: tuple[tuple[str, str, str], ...]


class _Formula:
    """Clauses over numbered variables, with one variable fixed true."""

    def __init__(self):
        self.count = 1
        self.clauses: list[list[int]] = [[1]]
        self.true = 1

    def variable(self) -> int:
        self.count += 1
        return self.count

    def constant(self, level: int) -> int:
        return self.true if level else -self.true

    def both(self, left: int, right: int) -> int:
        out = self.variable()
        self.clauses += [[-out, left], [-out, right], [out, -left, -right]]
        return out

    def either(self, literals: list[int]) -> int:
        if not literals:
            return -self.true
        out = self.variable()
        self.clauses += [[out, -literal] for literal in literals] + [[-out, *literals]]
        return out

    def differ(self, left: int, right: int) -> int:
        out = self.variable()
        self.clauses += [[-out, left, right], [-out, -left, -right], [out, -left, right], [out, left, -right]]
        return out

    def tree(self, tree, pins: dict[str, int]) -> int:
        """Literal of a parsed Liberty function over the literals of its pins."""
        kind = tree[0]
        if kind == "pin":
            return pins[tree[1]]
        if kind == "constant":
            return self.constant(tree[1])
        if kind == "not":
            return -self.tree(tree[1], pins)
        left, right = self.tree(tree[1], pins), self.tree(tree[2], pins)
        if kind == "and":
            return self.both(left, right)
        if kind == "or":
            return self.either([left, right])
        return self.differ(left, right)


def _inputs(instance: Instance, directions: dict[str, dict[str, str]]) -> list[str]:
    return sorted(pin for pin in instance.pins if directions[instance.cell][pin] == "input")


def _function(instance: Instance, functions: dict[str, dict[str, str]], pin: str) -> str:
    function = functions.get(instance.cell, {}).get(pin)
    if function is None:
        raise SearchError(f"{instance.cell} pin {pin} has no function")
    return function


def _minterms(function: str, inputs: list[str], where: str) -> dict[tuple[int, ...], int]:
    try:
        return {levels: logic.evaluate(function, dict(zip(inputs, levels)))
                for levels in itertools.product((0, 1), repeat=len(inputs))}
    except logic.LogicError as error:
        raise SearchError(f"{where}: {error}") from error


def _order(design: Design, directions: dict[str, dict[str, str]]) -> list[Instance]:
    """Instances in an order where every input net is driven before it is read."""
    driven = set(TIES) | set(design.inputs)
    waiting, ordered = list(design.instances), []
    while waiting:
        ready = [instance for instance in waiting
                 if all(instance.pins[pin] in driven for pin in _inputs(instance, directions))]
        if not ready:
            raise SearchError(f"{design.top}: instances {[instance.name for instance in waiting]} lie on or after "
                              "a loop, or take an undriven net")
        for instance in ready:
            ordered.append(instance)
            driven.update(net for pin, net in instance.pins.items() if directions[instance.cell][pin] == "output")
            waiting.remove(instance)
    return ordered


def path_pins(steps, directions: dict[str, dict[str, str]], start: str) -> PathPins:
    """The nets a path passes and every input pin of its cells that the path does not enter."""
    nets = tuple([start] + [step.output_net for step in steps])
    sides = tuple((step.instance.name, pin, step.instance.pins[pin]) for step in steps
                  for pin in _inputs(step.instance, directions) if pin != step.input_pin)
    return PathPins(start, nets, sides)


def _before(input_edge: str) -> int:
    """Level of the start before its edge."""
    if input_edge not in ("rise", "fall"):
        raise SearchError(f"no input edge {input_edge!r}")
    return 0 if input_edge == "rise" else 1


def search(design: Design, directions: dict[str, dict[str, str]], functions: dict[str, dict[str, str]],
           pins: PathPins, propagations: int, edges: dict[str, str] | None = None,
           input_edge: str = "rise") -> dict[str, int] | None:
    """Levels of the other input ports that open the path, or None when no levels do.

    Given the edge of each path net for an input edge, the levels must also turn every net that way.

    Two copies of the logic share every input port but the start, which is low in one and high in
    the other, and every net of the path must differ between them. A third copy takes the start as
    unknown, each cell giving a known level only where every level of its unknown pins gives the same
    output, as the bench's own simulation does. Every side pin must be known there, so it holds one
    level in both copies whatever the start does, and OpenSTA's constant propagation holds it too.
    The solver stops after the given number of propagations, and a search that reaches it raises.
    """
    if not (isinstance(propagations, int) and not isinstance(propagations, bool) and propagations > 0):
        raise SearchError(f"the search bound must be a positive count of propagations, not {propagations!r}")
    if pins.start not in design.inputs:
        raise SearchError(f"{design.top}: the path starts at {pins.start}, which is no input port")
    formula = _Formula()

    # Give every input port a level, the start its own in each copy
    shared = {port: formula.variable() for port in design.inputs if port != pins.start}
    low = {net: formula.constant(level) for net, level in TIES.items()}
    high = dict(low)
    can_low = {net: -literal for net, literal in low.items()}
    can_high = dict(low)
    for port, literal in shared.items():
        low[port] = high[port] = can_high[port] = literal
        can_low[port] = -literal
    low[pins.start], high[pins.start] = -formula.true, formula.true
    can_low[pins.start] = can_high[pins.start] = formula.true

    # Encode every cell output in the two copies and the unknown-start copy
    for instance in _order(design, directions):
        inputs = _inputs(instance, directions)
        for pin, net in instance.pins.items():
            if directions[instance.cell][pin] != "output":
                continue
            function = _function(instance, functions, pin)
            try:
                tree = logic.parse(function)
            except logic.LogicError as error:
                raise SearchError(f"{instance.name}: {error}") from error
            unknown = logic.pin_names(tree) - set(inputs)
            if unknown:
                raise SearchError(f"{instance.name}: pins {sorted(unknown)} of {instance.cell} are not connected")
            low[net] = formula.tree(tree, {name: low[instance.pins[name]] for name in inputs})
            high[net] = formula.tree(tree, {name: high[instance.pins[name]] for name in inputs})

            # Let the output reach a level where some completion of the pins gives it
            reach = {0: [], 1: []}
            for levels, value in _minterms(function, inputs, instance.name).items():
                rails = [can_high[instance.pins[name]] if level else can_low[instance.pins[name]]
                         for name, level in zip(inputs, levels)]
                term = rails[0]
                for rail in rails[1:]:
                    term = formula.both(term, rail)
                reach[value].append(term)
            can_low[net], can_high[net] = formula.either(reach[0]), formula.either(reach[1])

    # Require every path net to switch and every side pin to hold
    missing = [net for net in pins.nets if net not in low]
    if missing:
        raise SearchError(f"{design.top}: the path passes nets {missing} that no cell drives")
    for net in pins.nets:
        formula.clauses += [[low[net], high[net]], [-low[net], -high[net]]]
    for _, _, net in pins.side_pins:
        formula.clauses.append([-can_low[net], -can_high[net]])

    # Hold each path net before the input edge at the level its own edge starts from
    if edges is not None:
        before = low if _before(input_edge) == 0 else high
        unknown = sorted(set(edges) - set(pins.nets))
        if unknown or edges.get(pins.start, input_edge) != input_edge:
            raise SearchError(f"{design.top}: edges {edges} do not fit the path nets {pins.nets} from a "
                              f"{input_edge} input")
        for net, edge in edges.items():
            if edge not in ("rise", "fall"):
                raise SearchError(f"{design.top}: net {net} has no edge {edge!r}")
            formula.clauses.append([-before[net]] if edge == "rise" else [before[net]])

    # Solve within the bound
    answer = pycosat.solve(formula.clauses, vars=formula.count, prop_limit=propagations)
    if answer == "UNSAT":
        return None
    if answer == "UNKNOWN":
        raise SearchError(f"{design.top}: the search for side levels from {pins.start} reached its bound of "
                          f"{propagations} propagations")
    if not isinstance(answer, list):
        raise SearchError(f"{design.top}: the solver answered {answer!r}")
    values = {abs(literal): literal > 0 for literal in answer}
    return {port: int(values[literal]) for port, literal in shared.items()}


def confirm(design: Design, directions: dict[str, dict[str, str]], functions: dict[str, dict[str, str]],
            pins: PathPins, case: dict[str, int], edges: dict[str, str] | None = None,
            input_edge: str = "rise") -> None:
    """Simulate the levels found with the start low, high and unknown; raise unless they open the path,
    and, given the edge of each path net, unless they turn every net that way."""
    where = f"{design.top}: side levels {case} from {pins.start}"
    if set(case) != set(design.inputs) - {pins.start}:
        raise SearchError(f"{where} do not give every other input port a level")
    levels = {level: simulate(design, directions, functions, {**case, pins.start: level}) for level in (0, 1, None)}
    for net in pins.nets:
        if levels[0][net] is None or levels[1][net] is None or levels[0][net] == levels[1][net]:
            raise SearchError(f"{where} leave path net {net} at {levels[0][net]} and {levels[1][net]}")
    for instance, pin, net in pins.side_pins:
        held = {level: levels[level][net] for level in (0, 1, None)}
        if held[None] is None or len(set(held.values())) != 1:
            raise SearchError(f"{where} leave side pin {instance}.{pin} on net {net} at {held}")
    for net, edge in (edges or {}).items():
        start_level = levels[_before(input_edge)][net]
        if start_level != (0 if edge == "rise" else 1):
            raise SearchError(f"{where} start net {net} at {start_level} before a {input_edge} input, "
                              f"where it should {edge}")


def reconvergent(design: Design, directions: dict[str, dict[str, str]], pins: PathPins) -> list[str]:
    """Side pins of the path whose nets the start reaches by another route, as instance.pin."""
    reached = {pins.start}
    for instance in _order(design, directions):
        if any(instance.pins[pin] in reached for pin in _inputs(instance, directions)):
            reached.update(net for pin, net in instance.pins.items() if directions[instance.cell][pin] == "output")
    return [f"{instance}.{pin}" for instance, pin, net in pins.side_pins if net in reached]
