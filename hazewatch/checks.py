"""Own accuracy checks and the pending list"""

import csv
import math
from pathlib import Path

from . import grid
from .liberty import read_tables

UNSEEN_COLUMNS = ["corner", "cell", "related_pin", "output", "when", "table", "slew", "load", "measured"]
RESOLUTION_COLUMNS = ["corner", "cell", "related_pin", "output", "when", "table", "slew", "load", "bench",
                      "reference"]

UNION_COLUMNS = ["corner", "cell", "related_pin", "output", "when", "table", "slew", "load", "arc", "union"]

# Pending keys that name an accuracy gate; none may stand on the list
ACCURACY_KEYS = ("hazewatch:unseen", "hazewatch:paths", "hazewatch:resolution", "hazewatch:playback",
                 "fresh:arcs", "fresh:reference", "aged:arcs", "aged:reference")


class CheckError(Exception):
    pass


def write_rows(path: Path, rows: list[dict], columns: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def _read_rows(path: Path, columns: list[str], numbers: tuple[str, ...]) -> list[dict]:
    """Rows of a check file with positive finite numbers in the named columns; a garbled row raises."""
    if not Path(path).is_file():
        raise CheckError(f"{path} is missing")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise CheckError(f"{path}: columns {reader.fieldnames} are not {columns}")
        for number, row in enumerate(reader, start=2):
            if None in row or None in row.values():
                raise CheckError(f"{path}:{number}: values and columns do not match")
            try:
                for key in numbers:
                    row[key] = float(row[key])
            except (TypeError, ValueError) as error:
                raise CheckError(f"{path}:{number}: {error}") from error
            if not all(math.isfinite(row[key]) and row[key] > 0 for key in numbers):
                raise CheckError(f"{path}:{number}: value out of range")
            rows.append(row)
    if not rows:
        raise CheckError(f"{path} holds no points")
    return rows


def write_unseen(path: Path, rows: list[dict]) -> None:
    write_rows(path, rows, UNSEEN_COLUMNS)


def read_unseen(path: Path) -> list[dict]:
    """Direct ngspice values at points no table holds; a garbled row raises."""
    return _read_rows(path, UNSEEN_COLUMNS, ("slew", "load", "measured"))


def write_resolution(path: Path, rows: list[dict]) -> None:
    write_rows(path, rows, RESOLUTION_COLUMNS)


def read_resolution(path: Path) -> list[dict]:
    """The bench's values beside the reference runs of the resolution check; a garbled row raises."""
    return _read_rows(path, RESOLUTION_COLUMNS, ("slew", "load", "bench", "reference"))


def write_union(path: Path, rows: list[dict]) -> None:
    write_rows(path, rows, UNION_COLUMNS)


def read_union(path: Path) -> list[dict]:
    """Each shifted side state's values beside the same points on its cell's union netlist; a garbled row raises."""
    return _read_rows(path, UNION_COLUMNS, ("slew", "load", "arc", "union"))


def union_worst(rows: list[dict]) -> dict:
    """The row whose union value differs most from its side state's own, in per cent of the side state's value."""
    if not rows:
        raise CheckError("no union points to compare")
    worst = None
    for row in rows:
        difference = row["union"] - row["arc"]
        result = {**row, "difference_ps": difference * 1000, "difference_pct": 100 * difference / row["arc"]}
        if worst is None or abs(result["difference_pct"]) > abs(worst["difference_pct"]):
            worst = result
    return worst


def ageing_shifts(fresh_path: Path, aged_path: Path, centres: dict[str, tuple[float, float]]) -> tuple[list[dict],
                                                                                                   list[str]]:
    """Aged against fresh delay of every default timing group at each cell's centre anchor.

    centres maps each cell to its centre anchor, a point of every grid. Returns the rows and the
    cells that only one of the two libraries holds.
    """
    fresh, aged = read_tables(fresh_path), read_tables(aged_path)
    rows, one_side = [], set()
    for key in sorted(set(fresh) | set(aged), key=lambda key: (key[0], key[2], key[1], key[3] or "")):
        cell, output, related_pin, when = key
        if when is not None or cell not in centres:
            continue
        if key not in fresh or key not in aged:
            one_side.add(cell)
            continue
        for name in ("cell_rise", "cell_fall"):
            before = grid.bilinear(fresh[key][name], *centres[cell])
            after = grid.bilinear(aged[key][name], *centres[cell])
            rows.append({"cell": cell, "related_pin": related_pin, "output": output, "table": name,
                         "slew": centres[cell][0], "load": centres[cell][1], "fresh": before, "aged": after,
                         "shift_ps": (after - before) * 1000, "shift_pct": 100 * (after - before) / before})
    return rows, sorted(one_side)


def resolution_errors(rows: list[dict], bound_pct: float, bound_ps: float, share: float):
    """Compare the bench with its reference runs, each difference as a share of the unseen bound.

    Returns (worst, misses): worst is the row with the largest share, misses the rows past the given share.
    """
    if not rows:
        raise CheckError("no resolution points to compare")
    worst, misses = None, []
    for row in rows:
        difference = row["bench"] - row["reference"]
        ratio = abs(difference) / grid.error_bound(row["reference"], bound_pct, bound_ps)
        result = {**row, "difference_ps": difference * 1000, "ratio": ratio}
        if worst is None or ratio > worst["ratio"]:
            worst = result
        if ratio > share:
            misses.append(result)
    return worst, misses


def unseen_errors(liberty_path: Path, rows: list[dict], corner: str, bound_pct: float, bound_ps: float):
    """Compare the written tables with direct runs at unseen points.

    Returns (worst, misses, compared): worst is the row with the largest error over its bound, misses the rows
    past the bound. A point whose group is missing from the written library is a failure.
    """
    tables = read_tables(liberty_path)
    written_cells = {key[0] for key in tables}
    worst, misses, compared = None, [], 0
    for row in rows:
        if row["corner"] != corner or row["cell"] not in written_cells:
            continue
        key = (row["cell"], row["output"], row["related_pin"], row["when"] or None)
        if key not in tables or row["table"] not in tables[key]:
            raise CheckError(f"{liberty_path}: no {row['table']} for {key}")
        value = grid.bilinear(tables[key][row["table"]], row["slew"], row["load"])
        error = value - row["measured"]
        ratio = abs(error) / grid.error_bound(row["measured"], bound_pct, bound_ps)
        result = {**row, "table_value": value, "error_ps": error * 1000,
                  "error_pct": 100 * error / row["measured"], "ratio": ratio}
        compared += 1
        if worst is None or ratio > worst["ratio"]:
            worst = result
        if grid.miss(value, row["measured"], bound_pct, bound_ps):
            misses.append(result)
    if compared == 0:
        raise CheckError(f"no unseen point of corner {corner} matches a cell of {liberty_path}")
    return worst, misses, compared


def read_pending(path: Path) -> list[tuple[str, str]]:
    """Rows of signoff/pending as (key, reason); a row without a reason raises."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise CheckError(f"{path}:{number}: row without a reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows: list[tuple[str, str]]) -> list[str]:
    """Keys of pending rows that stand for an accuracy gate."""
    return [key for key, _ in rows if any(key == gate or key.startswith(gate + ":") for gate in ACCURACY_KEYS)]
