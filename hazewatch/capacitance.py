"""Input pin capacitance by definition, its report and its own check"""

import csv
import math
from pathlib import Path

from . import checks
from .kit import KitHeader

# Every definition measured at a cell's capacitance point, by the window of input charge it takes
DEFINITIONS = ("swing", "half", "switch", "mean")

DESCRIPTIONS = {
    "swing": "the charge over the whole swing",
    "half": "the charge to the driver's 50 % point",
    "switch": "the charge until the receiver's output crosses 50 %, over the input's step by then",
    "mean": "the mean of the charge to the driver's 50 % point and the charge over the swing",
    "matched": "the capacitor that gives the driver's 50 % delay, the median over the pairs, a reference only",
}

COLUMNS = ["corner", "cell", "pin", "output", "when", "edge", *DEFINITIONS]


class CapacitanceError(Exception):
    pass


def definitions(values: dict[str, float], vdd: float, header: KitHeader) -> dict[str, tuple[float, float]]:
    """Rise and fall capacitance in pF of every definition, from one point's raw measures.

    The first transient is the rising input edge, whose source charge integrates negative, and the
    second the falling one. The input has moved by level_switch_* from its rail when the cell's
    output crosses its 50 % point.
    """
    rise_mid = header.thresholds["input_threshold_pct_rise"] / 100 * vdd
    steps = {"swing": (vdd, vdd), "half": (rise_mid, vdd - rise_mid),
             "switch": (values["level_switch_first"], vdd - values["level_switch_second"])}
    charges = {"swing": ("charge_first", "charge_second"), "half": ("charge_half_first", "charge_half_second"),
               "switch": ("charge_switch_first", "charge_switch_second")}

    # Refuse an input that had not moved, which no window can turn into a capacitance
    figures = {}
    for name, (rise_step, fall_step) in steps.items():
        if not (rise_step > 0 and fall_step > 0):
            raise CapacitanceError(f"{name}: the input moved by {rise_step:.4g} V and {fall_step:.4g} V")
        rise_charge, fall_charge = charges[name]
        figures[name] = (-values[rise_charge] / rise_step, values[fall_charge] / fall_step)
    figures["mean"] = tuple(0.5 * (half + swing) for half, swing in zip(figures["half"], figures["swing"]))
    return {name: (rise * 1e12, fall * 1e12) for name, (rise, fall) in figures.items()}


def write_report(path: Path, rows: list[dict]) -> None:
    checks.write_rows(path, [{key: f"{row[key]:.6g}" if key in DEFINITIONS else row[key] for key in COLUMNS}
                             for row in rows], COLUMNS)


def read_report(path: Path) -> list[dict]:
    """Rows of the bench's capacitance report; a missing file, column or figure raises."""
    try:
        with Path(path).open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != COLUMNS:
                raise CapacitanceError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
            rows = list(reader)
    except OSError as error:
        raise CapacitanceError(f"{path}: {error}; run hazewatch run first") from error
    for row in rows:
        if row["edge"] not in ("rise", "fall"):
            raise CapacitanceError(f"{path}: edge {row['edge']!r}")
        for name in DEFINITIONS:
            try:
                row[name] = float(row[name])
            except (TypeError, ValueError) as error:
                raise CapacitanceError(f"{path}: {name} of {row['cell']} {row['pin']} is {row[name]!r}") from error
            if not (math.isfinite(row[name]) and row[name] > 0):
                raise CapacitanceError(f"{path}: {name} of {row['cell']} {row['pin']} is {row[name]}")
    if not rows:
        raise CapacitanceError(f"{path} holds no rows")
    return rows


def pin_figures(rows: list[dict], definition: str) -> dict[tuple[str, str, str], dict[str, float]]:
    """Rise and fall capacitance of each (corner, cell, pin) by one definition, the largest over its side states."""
    figures: dict[tuple[str, str, str], dict[str, float]] = {}
    for row in rows:
        entry = figures.setdefault((row["corner"], row["cell"], row["pin"]), {})
        entry[row["edge"]] = max(entry.get(row["edge"], 0.0), row[definition])
    for key, entry in figures.items():
        if set(entry) != {"rise", "fall"}:
            raise CapacitanceError(f"{' '.join(key)}: no {'rise' if 'rise' not in entry else 'fall'} figure")
    return figures
