"""Own accuracy checks and the pending list"""

import csv
import math
from pathlib import Path

from . import grid
from .liberty import read_tables

UNSEEN_COLUMNS = ["corner", "cell", "related_pin", "output", "when", "table", "slew", "load", "measured"]

# Pending keys that name an accuracy gate; none may stand on the list
ACCURACY_KEYS = ("hazewatch:unseen", "hazewatch:paths", "hazewatch:playback", "fresh:arcs", "fresh:reference",
                 "aged:arcs", "aged:reference")


class CheckError(Exception):
    pass


def write_unseen(path: Path, rows: list[dict]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=UNSEEN_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_unseen(path: Path) -> list[dict]:
    """Direct ngspice values at points no table holds; a garbled row raises."""
    if not Path(path).is_file():
        raise CheckError(f"{path} is missing")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != UNSEEN_COLUMNS:
            raise CheckError(f"{path}: columns {reader.fieldnames} are not {UNSEEN_COLUMNS}")
        for number, row in enumerate(reader, start=2):
            if None in row:
                raise CheckError(f"{path}:{number}: more values than columns")
            try:
                row["slew"], row["load"], row["measured"] = (float(row["slew"]), float(row["load"]),
                                                             float(row["measured"]))
            except (TypeError, ValueError) as error:
                raise CheckError(f"{path}:{number}: {error}") from error
            if not all(math.isfinite(row[key]) and row[key] > 0 for key in ("slew", "load", "measured")):
                raise CheckError(f"{path}:{number}: value out of range")
            rows.append(row)
    if not rows:
        raise CheckError(f"{path} holds no points")
    return rows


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
