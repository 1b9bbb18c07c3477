"""Repeatability floor, susceptibility marks and the sweep's figures"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .checks import CheckError, _read_rows, write_rows
from .sweep import DELAYS

SWEEP_COLUMNS = ["corner", "vdd", "cell", "related_pin", "output", "when", "slew", "load", "shift_mv", "cell_rise",
                 "rise_transition", "cell_fall", "fall_transition"]
SUSCEPTIBILITY_COLUMNS = ["corner", "vdd", "cell", "related_pin", "output", "when", "device", "role", "shift_mv",
                          "slew", "load", "fresh_rise", "fresh_fall", "cell_rise", "cell_fall"]
FLOOR_COLUMNS = ["corner", "vdd", "cell", "related_pin", "output", "when", "measurement", "slew", "load", "table",
                 "tables", "repeat"]

# The fresh figure of each delay in a susceptibility row
FRESH = {"cell_rise": "fresh_rise", "cell_fall": "fresh_fall"}

ROLES = ("stressed", "control")


class StudyError(Exception):
    pass


def write_sweep(path: Path, rows: list[dict]) -> None:
    write_rows(path, rows, SWEEP_COLUMNS)


def write_susceptibility(path: Path, rows: list[dict]) -> None:
    write_rows(path, rows, SUSCEPTIBILITY_COLUMNS)


def write_floor(path: Path, rows: list[dict]) -> None:
    write_rows(path, rows, FLOOR_COLUMNS)


def _shifts(rows: list[dict], path: Path) -> list[dict]:
    """Read each row's shift_mv, which is 0 for the fresh figures and positive otherwise."""
    for number, row in enumerate(rows, start=2):
        try:
            row["shift_mv"] = float(row["shift_mv"])
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(row["shift_mv"]) and row["shift_mv"] >= 0):
            raise CheckError(f"{path}:{number}: shift_mv {row['shift_mv']} is out of range")
    return rows


def read_sweep(path: Path) -> list[dict]:
    numbers = ("vdd", "slew", "load", "cell_rise", "rise_transition", "cell_fall", "fall_transition")
    return _shifts(_read_rows(path, SWEEP_COLUMNS, numbers), path)


def read_susceptibility(path: Path) -> list[dict]:
    rows = _shifts(_read_rows(path, SUSCEPTIBILITY_COLUMNS, ("vdd", "slew", "load", "fresh_rise", "fresh_fall",
                                                             "cell_rise", "cell_fall")), path)
    for number, row in enumerate(rows, start=2):
        if row["role"] not in ROLES:
            raise CheckError(f"{path}:{number}: role {row['role']!r} is not one of {ROLES}")
    return rows


def read_floor(path: Path) -> list[dict]:
    rows = _read_rows(path, FLOOR_COLUMNS, ("vdd", "slew", "load", "tables", "repeat"))
    for number, row in enumerate(rows, start=2):
        if row["table"] not in DELAYS:
            raise CheckError(f"{path}:{number}: table {row['table']!r} is not one of {DELAYS}")
    return rows


def require_corners(rows: list[dict], wanted: set[str], what: str, profile: str) -> None:
    """Require rows at every corner of the profile and at no other, so that the run and its check agree."""
    held = {row["corner"] for row in rows}
    extra = sorted(held - wanted)
    if extra:
        raise StudyError(f"{what} holds rows at {', '.join(extra)}, outside the profile {profile}; the run and the "
                         "check took different profiles")
    missing = sorted(wanted - held)
    if missing:
        raise StudyError(f"{what} holds no rows at {', '.join(missing)} of the profile {profile}")


# Repeatability floor

@dataclass
class Floor:
    """The floor in per cent of the fresh delay, and the repeat difference it was made from."""

    pct: float
    margin: float
    largest_pct: float
    largest: dict
    by_cell: dict[str, float]


def difference_pct(row: dict) -> float:
    return abs(row["repeat"] - row["tables"]) / row["tables"] * 100


def repeatability_floor(rows: list[dict], margin: float, measurements: tuple[str, ...]) -> Floor:
    """The largest difference of the named repeats over every cell, times the margin.

    Each named repeat must hold rows, so that a floor is never made from fewer repeats than it names.
    """
    chosen = [row for row in rows if row["measurement"] in measurements]
    lacking = [name for name in measurements if not any(row["measurement"] == name for row in chosen)]
    if lacking:
        raise StudyError(f"no floor measurement of {', '.join(lacking)} to make the floor from")
    largest = max(chosen, key=difference_pct)
    by_cell: dict[str, float] = {}
    for row in chosen:
        by_cell[row["cell"]] = max(by_cell.get(row["cell"], 0.0), difference_pct(row))
    return Floor(margin * difference_pct(largest), margin, difference_pct(largest), largest, by_cell)


# Susceptibility

def slowdown(row: dict, table: str) -> tuple[float, float]:
    """How much a shifted run is slower than the fresh table at its point, in per cent and ps."""
    fresh = row[FRESH[table]]
    return (row[table] - fresh) / fresh * 100, (row[table] - fresh) * 1000


def pair_key(row: dict) -> tuple[str, str, str, str, str, str]:
    return (row["corner"], row["cell"], row["related_pin"], row["output"], row["when"], row["device"])


@dataclass
class Mark:
    """One transistor of one side state: its largest slowdown, its largest move either way and the first step past the floor.

    A transistor, stressed or a control, is marked when its largest slowdown passes the floor.
    """

    key: tuple
    role: str
    vdd: float
    susceptible: bool
    largest_pct: float
    largest_ps: float
    table: str
    step: float
    point: tuple[float, float]
    first_step: float | None
    moved_pct: float


def largest_slowdown(rows: list[dict]) -> tuple[float, float, str, dict]:
    """The largest slowdown in per cent over the rows and both delays, with its ps, table and row."""
    if not rows:
        raise StudyError("no run to take the largest slowdown of")
    best = None
    for row in rows:
        for table in DELAYS:
            pct, ps = slowdown(row, table)
            if best is None or pct > best[0]:
                best = (pct, ps, table, row)
    return best


def largest_move(rows: list[dict]) -> float:
    """The slowdown or speed-up of the largest size over the rows and both delays, in per cent, with its sign."""
    if not rows:
        raise StudyError("no run to take the largest move of")
    return max((slowdown(row, table)[0] for row in rows for table in DELAYS), key=abs)


def mark(rows: list[dict], floor_pct: float) -> Mark:
    """Mark one transistor of one side state from all its runs."""
    pct, ps, table, row = largest_slowdown(rows)
    moved = largest_move(rows)
    passing = sorted({row["shift_mv"] for row in rows for name in DELAYS if slowdown(row, name)[0] > floor_pct})
    return Mark(pair_key(row), row["role"], row["vdd"], pct > floor_pct, pct, ps, table, row["shift_mv"],
                (row["slew"], row["load"]), passing[0] if passing else None, moved)


def study(rows: list[dict], expected: dict[tuple, tuple[str, set]], transistors: dict[str, set[str]],
          floor_pct: float) -> list[Mark]:
    """Mark every transistor of every side state, after requiring each expected run once and no other.

    expected maps each pair key to its role and the set of (shift_mv, slew, load) it must hold;
    transistors maps each cell to the names in its extracted netlist. A missing, repeated or unknown
    run, or a name the netlist lacks, raises and gives no mark.
    """
    groups: dict[tuple, list[dict]] = {}
    for row in rows:
        if row["device"] not in transistors.get(row["cell"], set()):
            raise StudyError(f"{row['cell']}: no transistor {row['device']} in the extracted netlist")
        groups.setdefault(pair_key(row), []).append(row)
    unknown = sorted(set(groups) - set(expected))
    if unknown:
        raise StudyError(f"runs of no stressed set or control: {' '.join(unknown[0])}")
    marks = []
    for key, (role, points) in expected.items():
        held = [(row["shift_mv"], row["slew"], row["load"]) for row in groups.get(key, [])]
        if len(held) != len(set(held)) or set(held) != points:
            missing = sorted(points - set(held))
            raise StudyError(f"{' '.join(key)}: runs {'missing ' + str(missing[:3]) if missing else 'repeated'}")
        if any(row["role"] != role for row in groups[key]):
            raise StudyError(f"{' '.join(key)}: runs are not all {role}")
        marks.append(mark(groups[key], floor_pct))
    return marks


def counts(marks: list[Mark]) -> dict[tuple[str, str], tuple[int, int, int, int]]:
    """Susceptible and stressed transistors of each cell and corner, and the same for transistor and side state pairs.

    A transistor counts once, as susceptible when it is marked for any side state.
    """
    stressed: dict[tuple[str, str], set] = {}
    susceptible: dict[tuple[str, str], set] = {}
    pairs: dict[tuple[str, str], list[bool]] = {}
    for entry in marks:
        if entry.role != "stressed":
            continue
        corner, cell, device = entry.key[0], entry.key[1], entry.key[5]
        stressed.setdefault((corner, cell), set()).add(device)
        pairs.setdefault((corner, cell), []).append(entry.susceptible)
        if entry.susceptible:
            susceptible.setdefault((corner, cell), set()).add(device)
    return {key: (len(susceptible.get(key, set())), len(devices), sum(pairs[key]), len(pairs[key]))
            for key, devices in stressed.items()}


def natural(name: str) -> list:
    """A sort key that puts X2 before X10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def report_lines(marks: list[Mark], floor: Floor) -> list[str]:
    """A table a cell and corner, transistor by arc, with the controls and the counts."""
    lines = [f"# Susceptibility of every stressed PMOS, each shifted alone, against a repeatability floor of "
             f"{floor.pct:.4f} % ({floor.margin:g} x the largest repeat difference, {floor.largest_pct:.4f} %)", ""]
    tally = counts(marks)
    corners = sorted({(entry.key[0], entry.key[1], entry.vdd) for entry in marks}, key=lambda item: (item[1], item[0]))
    for corner, cell, vdd in corners:
        susceptible, stressed, marked, pairs = tally.get((corner, cell), (0, 0, 0, 0))
        lines.append(f"{cell} at {corner} ({vdd:.2f} V): {susceptible} of {stressed} stressed transistors "
                     f"susceptible for a side state, {marked} of {pairs} transistor and side state pairs")
        lines.append(f"  {'transistor':10} {'arc':22} {'role':8} {'mark':12} {'largest ps':>10} {'largest %':>9} "
                     f"{'first step':>10}  where")
        for entry in sorted((entry for entry in marks if entry.key[:2] == (corner, cell)),
                            key=lambda entry: (entry.role == "control", natural(entry.key[5]), entry.key[2:5])):
            arc = f"{entry.key[2]}->{entry.key[3]} [{entry.key[4] or '-'}]"
            first = f"{entry.first_step:g} mV" if entry.first_step is not None else "none"
            label = "susceptible" if entry.susceptible else "no"
            where = f"{entry.table} at {entry.step:g} mV ({entry.point[0]} ns, {entry.point[1]} pF)"
            if entry.role == "control":
                label = "PAST FLOOR" if entry.susceptible else "within"
                where += f", largest move either way {entry.moved_pct:+.4f} %"
                if abs(entry.moved_pct) > floor.pct:
                    where += ", past the floor in size"
            lines.append(f"  {entry.key[5]:10} {arc:22} {entry.role:8} {label:12} {entry.largest_ps:+10.3f} "
                         f"{entry.largest_pct:+9.4f} {first:>10}  {where}")
        lines.append("")
    return lines


# Sweep figures

def sweep_groups(rows: list[dict]) -> dict[tuple, dict[float, dict]]:
    """The sweep rows of each side state and anchor, by shift."""
    groups: dict[tuple, dict[float, dict]] = {}
    for row in rows:
        key = (row["corner"], row["cell"], row["related_pin"], row["output"], row["when"], row["slew"], row["load"])
        if row["shift_mv"] in groups.setdefault(key, {}):
            raise StudyError(f"sweep repeats {' '.join(map(str, key))} at {row['shift_mv']:g} mV")
        groups[key][row["shift_mv"]] = row
    return groups


def check_sweep(rows: list[dict], expected: dict[tuple, list[float]]) -> dict[tuple, dict[float, dict]]:
    """Require every expected side state and anchor at fresh and at each of its steps, and nothing else."""
    groups = sweep_groups(rows)
    missing = sorted(set(expected) - set(groups))
    extra = sorted(set(groups) - set(expected))
    if missing or extra:
        key = (missing or extra)[0]
        raise StudyError(f"sweep {'lacks' if missing else 'holds an unexpected'} {' '.join(map(str, key))}")
    for key, shifts in groups.items():
        wanted = {0.0, *expected[key]}
        if set(shifts) != wanted:
            raise StudyError(f"sweep {' '.join(map(str, key))} holds shifts {sorted(shifts)}, not {sorted(wanted)}")
    return groups


def monotonic(values: list[float]) -> bool:
    steps = [after - before for before, after in zip(values, values[1:])]
    return all(step >= 0 for step in steps) or all(step <= 0 for step in steps)


def non_monotonic(groups: dict[tuple, dict[float, dict]], floor_pct: float) -> list[dict]:
    """Every side state, anchor and delay whose shift does not move one way over the steps.

    Each is given with its figures and its largest step back in per cent of fresh, and whether that
    passes the floor.
    """
    found = []
    for key, shifts in groups.items():
        order = sorted(shifts)
        for table in DELAYS:
            values = [shifts[step][table] for step in order]
            if monotonic(values):
                continue
            fresh = values[0]
            rising = values[-1] >= values[0]
            backs = [(before - after) if rising else (after - before) for before, after in zip(values, values[1:])]
            back_pct = max(backs) / fresh * 100
            found.append({"key": key, "table": table, "shifts": order, "values": values, "back_pct": back_pct,
                          "past_floor": back_pct > floor_pct})
    return found


def largest_shifts(groups: dict[tuple, dict[float, dict]], step: float) -> dict[tuple[str, str, str], dict]:
    """The largest move of each cell, corner and delay at a step, in per cent of fresh, with its ps and where."""
    found: dict[tuple[str, str, str], dict] = {}
    for key, shifts in groups.items():
        for table in DELAYS:
            fresh, aged = shifts[0.0][table], shifts[step][table]
            pct = (aged - fresh) / fresh * 100
            slot = (key[1], key[0], table)
            if slot not in found or abs(pct) > abs(found[slot]["pct"]):
                found[slot] = {"pct": pct, "ps": (aged - fresh) * 1000, "key": key, "fresh": fresh, "aged": aged}
    return found


def centre_rows(rows: list[dict], centres: dict[str, tuple[float, float]]) -> list[dict]:
    """The sweep rows at each cell's centre anchor."""
    return [row for row in rows if (row["slew"], row["load"]) == centres[row["cell"]]]
