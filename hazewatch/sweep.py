"""Threshold sweep, susceptibility runs and the repeatability floor"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import characterize, grid
from .characterize import CharacterizationError, Stats, TableSet
from .config import Config
from .kit import KitHeader
from .library import TABLE_NAMES
from .netlist import shifted_netlist
from .stress import Stress, union

# The three repeats of the repeatability floor
ZERO_SOURCES = "zero sources"
DECK_ORDER = "deck order"
EXPECTED_FIGURES = "aged pilot"

SWEEP_STAGE = "ageing sweep"
SUSCEPTIBILITY_STAGE = "susceptibility"
FLOOR_STAGES = {name: f"repeatability floor, {name}" for name in (ZERO_SOURCES, DECK_ORDER, EXPECTED_FIGURES)}
STAGES = (SWEEP_STAGE, SUSCEPTIBILITY_STAGE, *FLOOR_STAGES.values())

# The susceptibility runs share the fresh tables' pilot, so only these repeats apply to them. The
# sweep's steps take the aged pilot while its 0 mV figures are the fresh tables', so all three apply.
SUSCEPTIBILITY_FLOOR = (ZERO_SOURCES, DECK_ORDER)
SWEEP_FLOOR = (ZERO_SOURCES, DECK_ORDER, EXPECTED_FIGURES)

# The delay tables that the study judges, one an output edge
DELAYS = ("cell_rise", "cell_fall")


@dataclass
class AgeingRows:
    """Rows of the sweep, the susceptibility runs and the floor measurements of one run."""

    sweep: list[dict] = field(default_factory=list)
    susceptibility: list[dict] = field(default_factory=list)
    floor: list[dict] = field(default_factory=list)


def state_name(when: str | None) -> str:
    return (when or "none").replace("&", "_").replace("!", "n")


def _write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def _copy(table_set: TableSet, netlist: Path, expected: dict) -> TableSet:
    return TableSet(table_set.cell, table_set.corner, table_set.arc, table_set.state, table_set.slews,
                    table_set.loads, expected=expected, netlist=netlist)


def _points(table_set: TableSet, anchor_set: str) -> list[tuple[float, float]]:
    anchors = grid.anchors(table_set.cell.slews, table_set.cell.loads)[anchor_set]
    return [(slew, load) for slew in anchors["slews"] for load in anchors["loads"]]


def _base(table_set: TableSet) -> dict:
    return {"corner": table_set.corner.name, "vdd": table_set.corner.vdd, "cell": table_set.cell.name,
            "related_pin": table_set.arc.related_pin, "output": table_set.arc.output,
            "when": table_set.state.when or ""}


def pairs(sets: list[TableSet], config: Config) -> list[tuple[TableSet, TableSet]]:
    """Each shifted table set beside the same side state at its corner's fresh twin."""
    fresh = {(table_set.corner.name, table_set.cell.name, table_set.arc.related_pin, table_set.arc.output,
              table_set.state.when or ""): table_set for table_set in sets if not table_set.corner.shift_mv}
    result = []
    for table_set in sets:
        if not table_set.corner.shift_mv:
            continue
        twin = config.fresh_twin(table_set.corner)
        key = (twin.name, table_set.cell.name, table_set.arc.related_pin, table_set.arc.output,
               table_set.state.when or "")
        if key not in fresh:
            raise CharacterizationError(f"{table_set.label}: no fresh side state at {twin.name} to set beside it")
        result.append((table_set, fresh[key]))
    return result


def stressed_set(stresses: list[Stress], table_set: TableSet) -> Stress:
    key = (table_set.corner.name, table_set.cell.name, table_set.arc.related_pin, table_set.arc.output,
           table_set.state.when or "")
    for entry in stresses:
        if (entry.corner, entry.cell, entry.related_pin, entry.output, entry.when) == key:
            return entry
    raise CharacterizationError(f"{table_set.label}: no stressed set; run hazewatch netlists")


def studied(twins, config: Config, profile: str) -> list[tuple[TableSet, TableSet]]:
    """The twins whose shifted corner the profile runs the susceptibility study and its floor at."""
    corners = [corner.name for corner in config.susceptibility_corners(profile)]
    chosen = [(aged, fresh) for aged, fresh in twins if aged.corner.name in corners]
    print(f"{SUSCEPTIBILITY_STAGE} and repeatability floor, profile {profile}: {len(chosen)} of {len(twins)} shifted "
          f"side states, at {', '.join(corners)}", file=sys.stderr)
    return chosen


def run(sets: list[TableSet], stresses: list[Stress], config: Config, header: KitHeader, jobs: int,
        stats: Stats, profile: str = "ci") -> AgeingRows:
    """Measure the sweep, the susceptibility runs, the unstressed controls and the floor of the shifted side states.

    The sweep takes every shifted side state, and the rest those at the profile's corners.
    """
    twins = pairs(sets, config)
    if not twins:
        return AgeingRows()
    chosen = studied(twins, config, profile)
    rows = AgeingRows()
    rows.sweep = sweep_rows(twins, stresses, config, header, jobs, stats)
    rows.susceptibility = susceptibility_rows(chosen, stresses, config, header, jobs, stats)
    rows.floor = floor_rows(chosen, stresses, config, header, jobs, stats)
    return rows


def _fresh_text(config: Config, cell: str) -> str:
    path = config.netlist_path(cell)
    if not path.is_file():
        raise CharacterizationError(f"netlist {path} is missing; run signoff extract first")
    return path.read_text()


def sweep_rows(twins, stresses: list[Stress], config: Config, header: KitHeader, jobs: int,
               stats: Stats) -> list[dict]:
    """Every shifted side state at the sweep anchors with its own stressed set at each step below the corner's shift.

    The fresh and full-shift figures are the tables' own values at the same points, from the same decks
    as the written Liberty. The steps between take the shifted side state's expected figures, so that
    their step and windows follow the aged run's.
    """
    copies, requests, keys = [], {}, []
    for aged, fresh in twins:
        entry = stressed_set(stresses, aged)
        text = _fresh_text(config, aged.cell.name)
        for step in config.sweep_steps(aged.corner)[:-1]:
            path = config.build / "sweep" / aged.corner.name / "sweep" / (
                f"{aged.cell.name}.{aged.arc.related_pin}.{aged.arc.output}.{state_name(aged.state.when)}."
                f"{step:g}mV.spice")
            title = f"{entry.label}: stressed {' '.join(entry.devices)}, shifted by {step:g} mV; hazewatch sweep"
            _write(path, shifted_netlist(text, aged.cell.name, entry.devices, step, title))
            requests[len(copies)] = set(_points(aged, "sweep"))
            copies.append(_copy(aged, path, aged.expected))
            keys.append((aged, fresh, step))
    print(f"{SWEEP_STAGE}: {len(copies)} side states and steps at the sweep anchors", file=sys.stderr)
    found = characterize.measure(requests, copies, config, header, jobs, SWEEP_STAGE, stats,
                                 characterize.bench_timer(config, header))

    # Set each step beside the fresh and full-shift tables
    measured: dict[int, dict[float, dict]] = {}
    for index, (aged, fresh, step) in enumerate(keys):
        measured.setdefault(id(aged), {})[step] = found[index]
    rows = []
    for aged, fresh in twins:
        steps = [0.0] + list(config.sweep_steps(aged.corner))
        for point in _points(aged, "sweep"):
            for step in steps:
                if step == 0:
                    values = fresh.measured[point]
                elif step == aged.corner.shift_mv:
                    values = aged.measured[point]
                else:
                    values = measured[id(aged)][step][point]
                rows.append({**_base(aged), "slew": point[0], "load": point[1], "shift_mv": step,
                             **{name: values[name] for name in TABLE_NAMES}})
    return rows


def single_netlist(config: Config, corner_name: str, cell: str, device: str, step: float, text: str) -> Path:
    """The cell's netlist with one device alone behind a series source of the step, shared by every arc."""
    path = config.build / "sweep" / corner_name / "single" / f"{cell}.{device}.{step:g}mV.spice"
    title = f"{cell} at {corner_name}: {device} alone shifted by {step:g} mV; hazewatch susceptibility"
    return _write(path, shifted_netlist(text, cell, (device,), step, title))


def susceptibility_rows(twins, stresses: list[Stress], config: Config, header: KitHeader, jobs: int,
                        stats: Stats) -> list[dict]:
    """Each stressed PMOS of each side state shifted alone over the steps at the summary anchors.

    Every PMOS outside the stressed set is also shifted alone by the full step at the centre anchor,
    as a control that the study bounds by the floor. The runs take the fresh side state's expected
    figures, so that they differ from the fresh tables only by the source and the deck.
    """
    copies, requests, keys = [], {}, []
    for aged, fresh in twins:
        entry = stressed_set(stresses, aged)
        text = _fresh_text(config, aged.cell.name)
        steps = config.sweep_steps(aged.corner)
        for device in entry.gates:
            if device in entry.devices:
                runs = [(step, set(_points(aged, "summary"))) for step in steps]
                role = "stressed"
            else:
                runs = [(steps[-1], {grid.anchors(aged.cell.slews, aged.cell.loads)["centre"]})]
                role = "control"
            for step, points in runs:
                path = single_netlist(config, aged.corner.name, aged.cell.name, device, step, text)
                requests[len(copies)] = points
                copies.append(_copy(aged, path, fresh.expected))
                keys.append((aged, fresh, device, role, step))
    stressed_runs = sum(1 for key in keys if key[3] == "stressed")
    print(f"{SUSCEPTIBILITY_STAGE}: {stressed_runs} device steps at the summary anchors and "
          f"{len(keys) - stressed_runs} unstressed controls at the centre anchor", file=sys.stderr)
    found = characterize.measure(requests, copies, config, header, jobs, SUSCEPTIBILITY_STAGE, stats,
                                 characterize.bench_timer(config, header))

    # Set each run beside the fresh table
    rows = []
    for index, (aged, fresh, device, role, step) in enumerate(keys):
        for point in sorted(found[index]):
            rows.append({**_base(aged), "device": device, "role": role, "shift_mv": step, "slew": point[0],
                         "load": point[1], "fresh_rise": fresh.measured[point]["cell_rise"],
                         "fresh_fall": fresh.measured[point]["cell_fall"],
                         "cell_rise": found[index][point]["cell_rise"],
                         "cell_fall": found[index][point]["cell_fall"]})
    return rows


def floor_rows(twins, stresses: list[Stress], config: Config, header: KitHeader, jobs: int,
               stats: Stats) -> list[dict]:
    """Three repeats of the fresh tables' points, whose differences from the tables make the repeatability floor.

    The first runs the summary anchors on the fresh netlist with every series source of the cell's
    union netlist inserted at 0 V. The second runs the sweep anchors on the fresh netlist in one deck
    in descending order, so that each point follows other points than it did in its table's deck.
    The third runs the summary anchors on the fresh netlist with the step and windows sized from the
    aged side state's expected figures, as the sweep's steps and the aged tables are.
    """
    runs: dict[str, list[TableSet]] = {ZERO_SOURCES: [], DECK_ORDER: [], EXPECTED_FIGURES: []}
    for aged, fresh in twins:
        devices = union(stresses, aged.corner.name, aged.cell.name)
        text = _fresh_text(config, aged.cell.name)
        path = config.build / "sweep" / fresh.corner.name / "zero" / f"{aged.cell.name}.spice"
        title = (f"{aged.cell.name} at {fresh.corner.name}: series sources at 0 V on {' '.join(devices)}; "
                 "hazewatch repeatability floor")
        _write(path, shifted_netlist(text, aged.cell.name, devices, 0.0, title))
        runs[ZERO_SOURCES].append(_copy(fresh, path, fresh.expected))
        runs[DECK_ORDER].append(_copy(fresh, config.netlist_path(aged.cell.name), fresh.expected))
        runs[EXPECTED_FIGURES].append(_copy(fresh, config.netlist_path(aged.cell.name), aged.expected))
    print(f"repeatability floor: {len(twins)} side states with zero sources, in descending deck order and under "
          "the aged expected figures", file=sys.stderr)

    # Run each repeat and set it beside the table
    timer = characterize.bench_timer(config, header)
    rows = []
    for measurement, copies in runs.items():
        anchor_set = "sweep" if measurement == DECK_ORDER else "summary"
        requests = {index: set(_points(table_set, anchor_set)) for index, table_set in enumerate(copies)}
        found = characterize.measure(requests, copies, config, header, jobs, FLOOR_STAGES[measurement], stats, timer,
                                     descending=measurement == DECK_ORDER)
        for index, (_, fresh) in enumerate(twins):
            for point in sorted(found[index]):
                for name in DELAYS:
                    rows.append({**_base(fresh), "measurement": measurement, "slew": point[0], "load": point[1],
                                 "table": name, "tables": fresh.measured[point][name],
                                 "repeat": found[index][point][name]})
    return rows
