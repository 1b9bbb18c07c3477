"""Moves of written values between two libraries of one corner"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import liberty

CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

# The written values of each kind
KINDS = {
    "delay": ("cell_rise", "cell_fall"),
    "slew": ("rise_transition", "fall_transition"),
    "capacitance": CAPACITANCES,
}


class MoveError(Exception):
    pass


@dataclass(frozen=True)
class Move:
    """One written value in both libraries; delay and slew in ns, capacitance in pF.

    A table entry names its output as pin and its related pin, index and axis points; an input
    capacitance names its input as pin and leaves the rest None.
    """

    kind: str
    name: str
    cell: str
    pin: str
    old: float
    new: float
    related_pin: str | None = None
    when: str | None = None
    index: tuple[int, int] | None = None
    point: tuple[float, float] | None = None

    @property
    def pct(self) -> float:
        return (self.new - self.old) / self.old * 100

    def where(self) -> str:
        if self.index is None:
            return f"{self.name} {self.cell} {self.pin}"
        return (f"{self.name} {self.cell} {self.related_pin}->{self.pin} [{self.when or '-'}] at index "
                f"{self.index[0]},{self.index[1]} ({self.point[0]:g} ns, {self.point[1]:g} pF)")

    def describe(self) -> str:
        unit = "pF" if self.kind == "capacitance" else "ns"
        return f"{self.pct:+.4f} % {self.where()}: {self.old:.6g} {unit} to {self.new:.6g} {unit}"


def _kind(name: str) -> str:
    return next(kind for kind, names in KINDS.items() if name in names)


def _read(path: Path):
    try:
        return liberty.read_tables(path), liberty.read_pins(path)
    except (OSError, ValueError) as error:
        raise MoveError(f"cannot read {path}: {error}") from error


def _same_keys(old, new, what: str, old_path: Path, new_path: Path) -> None:
    """Raise when the two sides hold different keys, naming those of each side alone."""
    only_old = sorted(set(old) - set(new), key=str)
    only_new = sorted(set(new) - set(old), key=str)
    if only_old or only_new:
        raise MoveError(f"{what} differ: only in {old_path} {only_old}, only in {new_path} {only_new}")


def _checked(move: Move) -> Move:
    """The move, when both values are finite and the old one is not zero."""
    if not (math.isfinite(move.old) and math.isfinite(move.new)) or move.old == 0:
        raise MoveError(f"{move.where()}: no relative move from {move.old} to {move.new}")
    return move


def compare(old_path, new_path) -> list[Move]:
    """Every value written in both libraries, which must hold the same cells, groups, tables and indices."""
    old_path, new_path = Path(old_path), Path(new_path)
    old_tables, old_pins = _read(old_path)
    new_tables, new_pins = _read(new_path)

    # Require the same cells, pins and timing groups
    _same_keys(old_pins.directions, new_pins.directions, "cells", old_path, new_path)
    for cell, directions in old_pins.directions.items():
        _same_keys(directions.items(), new_pins.directions[cell].items(), f"pins of {cell}", old_path, new_path)
    _same_keys(old_tables, new_tables, "timing groups", old_path, new_path)

    # Compare every table entry on the same indices
    moves = []
    for key, tables in old_tables.items():
        cell, output, related_pin, when = key
        _same_keys(tables, new_tables[key], f"tables of {key}", old_path, new_path)
        for name, old in tables.items():
            new = new_tables[key][name]
            if (old.slews, old.loads) != (new.slews, new.loads):
                raise MoveError(f"{name} of {key} is on index_1 {old.slews} and index_2 {old.loads} in {old_path}, "
                                f"on {new.slews} and {new.loads} in {new_path}")
            for row, (slew, old_row, new_row) in enumerate(zip(old.slews, old.values, new.values)):
                for column, (load, old_value, new_value) in enumerate(zip(old.loads, old_row, new_row)):
                    moves.append(_checked(Move(_kind(name), name, cell, output, old_value, new_value, related_pin,
                                               when, (row, column), (slew, load))))

    # Compare every input pin's capacitances
    for cell, directions in old_pins.directions.items():
        for pin, direction in directions.items():
            if direction != "input":
                continue
            old = old_pins.capacitances[cell][pin]
            new = new_pins.capacitances[cell][pin]
            _same_keys(old, new, f"capacitances of {cell} {pin}", old_path, new_path)
            moves += [_checked(Move("capacitance", name, cell, pin, old[name], new[name]))
                      for name in CAPACITANCES if name in old]
    return moves


def largest(moves: list[Move]) -> dict[str, Move]:
    """The move of the largest size of each kind present."""
    found: dict[str, Move] = {}
    for move in moves:
        if move.kind not in found or abs(move.pct) > abs(found[move.kind].pct):
            found[move.kind] = move
    return found


def past_floor(moves: list[Move], floor_pct: float) -> list[Move]:
    """The moves whose size passes the floor in per cent."""
    return [move for move in moves if abs(move.pct) > floor_pct]
