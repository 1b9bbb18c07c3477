"""Timing arcs from the Liberty pin function"""

import itertools
from dataclasses import dataclass

from hazewatch.kit import KitCell

NAME_START = "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ_"
NAME_BODY = NAME_START + "0123456789[]."
OPERATORS = "!'&*|+^()"


class LogicError(Exception):
    """A pin function cannot be parsed or names a pin the cell does not have."""


@dataclass(frozen=True)
class SideState:
    levels: tuple[tuple[str, int], ...]
    sense: str
    when: str
    sdf_cond: str


@dataclass
class Arc:
    cell: str
    related_pin: str
    output: str
    timing_sense: str
    states: list[SideState]


def evaluate(function: str, levels: dict[str, int]) -> int:
    """Return the output level of a Liberty function for the given pin levels."""
    return _value(parse(function), levels, function)


def parse(function: str):
    """Parse a Liberty function into a tree of tuples.

    A leaf is ("pin", name) or ("constant", level). An inner node is ("not", child) or
    (operator, left, right) with operator "and", "or" or "xor".
    """
    return _Parser(function).parse()


def pin_names(tree) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pin_names(child) for child in tree[1:]))


def derive_arcs(cell: KitCell) -> list[Arc]:
    """Return every input to output arc of a combinational cell with its sensitising side states."""
    inputs = sorted(name for name, pin in cell.pins.items() if pin.direction == "input")
    outputs = sorted(name for name, pin in cell.pins.items() if pin.direction == "output")

    arcs = []
    for output in outputs:
        function = cell.pins[output].function
        if function is None:
            raise LogicError(f"{cell.name}: output {output} has no function")

        # Parse once and check the pins it names
        tree = parse(function)
        unknown = pin_names(tree) - set(inputs)
        if unknown:
            names = ", ".join(sorted(unknown))
            raise LogicError(f"{cell.name}: function {function!r} of {output} names unknown pin {names}")

        for related in inputs:
            sides = [name for name in inputs if name != related]
            states = []

            # Try every side assignment, the first side pin as the most significant bit
            for side_levels in itertools.product((0, 1), repeat=len(sides)):
                levels = dict(zip(sides, side_levels))
                low = _value(tree, {**levels, related: 0}, function)
                high = _value(tree, {**levels, related: 1}, function)
                if low == high:
                    continue
                states.append(_side_state(levels, "positive_unate" if high else "negative_unate"))

            if not states:
                continue
            senses = {state.sense for state in states}
            timing_sense = senses.pop() if len(senses) == 1 else "non_unate"
            arcs.append(Arc(cell.name, related, output, timing_sense, states))
    return arcs


def slowest(values_by_state: list[list[list[float]]]) -> list[list[float]]:
    """Return the point by point maximum over states of equal-shaped value grids."""
    if not values_by_state:
        raise ValueError("no value grids to combine")

    # Check every grid against the first
    rows = len(values_by_state[0])
    columns = [len(row) for row in values_by_state[0]]
    for number, grid in enumerate(values_by_state):
        shape = [len(row) for row in grid]
        if len(grid) != rows or shape != columns:
            raise ValueError(f"value grid {number} has row lengths {shape}, grid 0 has {columns}")

    return [
        [max(grid[row][column] for grid in values_by_state) for column in range(columns[row])]
        for row in range(rows)
    ]


def _side_state(levels: dict[str, int], sense: str) -> SideState:
    ordered = tuple(sorted(levels.items()))
    when = "&".join(name if level else f"!{name}" for name, level in ordered)
    sdf_cond = " && ".join(f"{name} == 1'b{level}" for name, level in ordered)
    return SideState(levels=ordered, sense=sense, when=when, sdf_cond=sdf_cond)


def _value(tree, levels: dict[str, int], function: str) -> int:
    kind = tree[0]
    if kind == "constant":
        return tree[1]
    if kind == "pin":
        if tree[1] not in levels:
            raise LogicError(f"function {function!r} names unknown pin {tree[1]}")
        level = levels[tree[1]]
        if level not in (0, 1):
            raise LogicError(f"pin {tree[1]} has level {level!r}, expected 0 or 1")
        return int(level)
    if kind == "not":
        return 1 - _value(tree[1], levels, function)
    left = _value(tree[1], levels, function)
    right = _value(tree[2], levels, function)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


class _Parser:
    """Recursive descent over the Liberty function grammar.

    Inversion binds tightest, then XOR, then AND, then OR, as the Liberty reference orders
    them. Two operands next to each other with only space between them are ANDed.
    """

    def __init__(self, text: str):
        self.text = text
        self.tokens = self._tokenize(text)
        self.position = 0

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self._or()
        if self.position != len(self.tokens):
            self._fail(f"unexpected {self.tokens[self.position]!r}")
        return tree

    def _tokenize(self, text: str) -> list[str]:
        tokens = []
        index = 0
        while index < len(text):
            character = text[index]
            if character.isspace():
                index += 1
            elif character in OPERATORS:
                tokens.append(character)
                index += 1
            elif character in NAME_START or character in "01":
                end = index + 1
                if character in NAME_START:
                    while end < len(text) and text[end] in NAME_BODY:
                        end += 1
                tokens.append(text[index:end])
                index = end
            else:
                raise LogicError(f"function {text!r}: unexpected character {character!r}")
        return tokens

    def _peek(self) -> str | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self) -> str:
        token = self._peek()
        if token is None:
            self._fail("ends too early")
        self.position += 1
        return token

    def _fail(self, reason: str):
        raise LogicError(f"function {self.text!r}: {reason}")

    def _or(self):
        tree = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            tree = ("or", tree, self._and())
        return tree

    def _and(self):
        tree = self._xor()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
            elif token is None or token in ("|", "+", "^", ")", "'"):
                return tree
            tree = ("and", tree, self._xor())

    def _xor(self):
        tree = self._unary()
        while self._peek() == "^":
            self._take()
            tree = ("xor", tree, self._unary())
        return tree

    def _unary(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._unary())
        tree = self._primary()
        while self._peek() == "'":
            self._take()
            tree = ("not", tree)
        return tree

    def _primary(self):
        token = self._take()
        if token == "(":
            tree = self._or()
            if self._peek() != ")":
                self._fail("missing )")
            self._take()
            return tree
        if token in ("0", "1"):
            return ("constant", int(token))
        if token[0] in NAME_START:
            return ("pin", token)
        self._fail(f"unexpected {token!r}")
