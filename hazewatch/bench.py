"""A run: read the committed grids, measure the tables and their checks"""

import sys
from dataclasses import dataclass, field

from . import capacitance, characterize, grid, gridfile, montecarlo, refine, sweep
from .characterize import TableSet, Stats
from .config import Config, signoff_name
from .kit import KitCell, KitHeader
from .library import TABLE_NAMES, Cell, Pin, TimingGroup
from .logic import derive_arcs
from .stress import Stress, union

UNION_STAGE = "union netlists"


@dataclass
class Outcome:
    """What a run measured: the cells by corner, the rows of its checks and what it left out or refined."""

    cells: dict[str, list[Cell]]
    unseen_rows: list[dict]
    resolution_rows: list[dict]
    left_out: list[str] = field(default_factory=list)
    refined: list[str] = field(default_factory=list)
    union_rows: list[dict] = field(default_factory=list)
    ageing: sweep.AgeingRows = field(default_factory=sweep.AgeingRows)
    capacitance_rows: list[dict] = field(default_factory=list)
    sample_rows: list[dict] = field(default_factory=list)
    sigma_rows: list[dict] = field(default_factory=list)


def table_sets(config: Config, cells: dict[str, KitCell]) -> list[TableSet]:
    """One table set for every side state of every arc of every cell at every corner."""
    return [TableSet(cells[name], corner, arc, state, list(cells[name].slews), list(cells[name].loads))
            for corner in config.corners for name in config.cells
            for arc in derive_arcs(cells[name]) for state in arc.states]


def set_key(table_set: TableSet) -> tuple[str, str, str, str]:
    return (table_set.cell.name, table_set.arc.related_pin, table_set.arc.output, table_set.state.when or "")


def read_grids(config: Config, header: KitHeader, sets: list[TableSet]) -> tuple[dict[int, gridfile.GridEntry],
                                                                                  list[int]]:
    """Each table set's committed grid, and the table sets whose inputs differ from the hash.

    A missing corner or side state, a garbled file or an axis without a kit point raises GridFileError.
    """
    entries, stale = {}, []
    files: dict[str, dict] = {}
    hashes = gridfile.state_hashes(config, header, sets)
    for key, table_set in enumerate(sets):
        corner = table_set.corner.name
        if corner not in files:
            files[corner] = gridfile.read_grid_file(gridfile.grid_path(config, corner), corner)
        entry = files[corner].get(set_key(table_set))
        if entry is None:
            raise gridfile.GridFileError(f"no grid for {table_set.label} in {gridfile.grid_path(config, corner)}; "
                                         "run make grids")
        gridfile.check_kit_points(entry, table_set.cell.slews, table_set.cell.loads, corner)
        if entry.inputs != hashes[key]:
            stale.append(key)
        entries[key] = entry
    return entries, stale


def left_out_line(table_set: TableSet, entry: gridfile.GridEntry, source: str) -> str:
    return (f"{signoff_name(table_set.corner)}:liberty:{table_set.cell.name}/{table_set.corner.name}/present   "
            f"{source} grid failed past the "
            f"unseen bound: {entry.label} misses {entry.worst:.3f} of the bound at {entry.worst_at}")


def arc_unseen_points(state_sets: list[TableSet], draws: int, seed: str) -> list[tuple[float, float]]:
    """Unseen points of an arc whose side states share one final grid.

    Each grid cell gets a point a third along its slew interval and two thirds along its load
    interval, and the fixed-seed draw adds points anywhere inside. No point is one that any side
    state measured.
    """
    table_set = state_sets[0]
    taken = {point for state_set in state_sets for point in state_set.measured}
    fixed = grid.unseen_points(table_set.slews, table_set.loads)
    clashes = sorted(set(fixed) & taken)
    if clashes:
        raise characterize.CharacterizationError(f"{table_set.label}: unseen points {clashes} were measured before")
    drawn = characterize.draws(table_set.slews, table_set.loads, draws, seed, taken | set(fixed))
    return sorted(fixed + drawn)


def run_tables(config: Config, header: KitHeader, cells: dict[str, KitCell], jobs: int, stats: Stats,
               resolution_scope: str | None = None, stresses: list[Stress] | None = None,
               profile: str = "ci") -> Outcome:
    """Measure every table on its committed grid, refining only side states whose inputs changed.

    The profile picks the shifted corners of the susceptibility study and its floor.
    """
    sets = table_sets(config, cells)
    entries, stale = read_grids(config, header, sets)
    print(f"characterising {len(sets)} side states over {len(config.corners)} corners, {len(stale)} with inputs "
          "that differ from their committed grid", file=sys.stderr)

    # Leave out each cell whose committed grid failed past the unseen bound
    # Its tables are still measured, so that the resolution check sees every configured cell.
    left_out, dropped = [], set()
    for key, table_set in enumerate(sets):
        entry = entries[key]
        if key not in stale and entry.status == "failed" and entry.worst > 1:
            left_out.append(left_out_line(table_set, entry, "committed"))
            dropped.add((table_set.corner.name, table_set.cell.name))
    stats.side_states = len(sets)

    # Measure the expected figures
    characterize.run_pilot(sets, config, header, jobs, stats)

    # Refine the side states whose inputs changed, as make grids does
    refined = []
    if stale:
        changed = [sets[key] for key in stale]
        for key, entry in zip(stale, refine.generate(changed, config, header, jobs, stats)):
            entries[key] = entry
            refined.append(f"{sets[key].label}: {entry.status}, worst {entry.worst:.3f} of the bound")
            if entry.status == "failed" and entry.worst > 1:
                left_out.append(left_out_line(sets[key], entry, "refined"))
                dropped.add((sets[key].corner.name, sets[key].cell.name))
        for line in refined:
            print(f"refined {line}", file=sys.stderr)
        print(f"refined {len(stale)} side states whose inputs differ from grids/; make grids would commit them",
              file=sys.stderr)

    # Share one grid among the side states of an arc
    arcs: dict[tuple, list[int]] = {}
    for key, table_set in enumerate(sets):
        arcs.setdefault((table_set.corner.name, table_set.cell.name, table_set.arc.related_pin,
                         table_set.arc.output), []).append(key)
    for keys in arcs.values():
        slews = sorted({slew for key in keys for slew in entries[key].slews})
        loads = sorted({load for key in keys for load in entries[key].loads})
        for key in keys:
            sets[key].slews, sets[key].loads = list(slews), list(loads)

    # Measure the grid
    bench = characterize.bench_timer(config, header)
    requests = {key: characterize.unmeasured(table_set, table_set.grid_points()) for key, table_set in enumerate(sets)}
    characterize.store(characterize.measure(requests, sets, config, header, jobs, "committed grid", stats, bench),
                       sets)

    # Place the unseen points off every measured point
    unseen_points = {arc_key: arc_unseen_points([sets[key] for key in keys], config.unseen_draws,
                                                f"{config.unseen_seed}/{'/'.join(arc_key)}")
                     for arc_key, keys in arcs.items()}
    requests = {key: set(unseen_points[arc_key]) for arc_key, keys in arcs.items() for key in keys}
    unseen_found = characterize.measure(requests, sets, config, header, jobs, "unseen points", stats, bench)

    # Gather the unseen rows, the default group holding the slowest state
    rows = []
    for arc_key, keys in arcs.items():
        if arc_key[:2] in dropped:
            continue
        for point in unseen_points[arc_key]:
            values = [unseen_found[key][point] for key in keys]
            for name in TABLE_NAMES:
                base = {"corner": arc_key[0], "cell": arc_key[1], "related_pin": arc_key[2], "output": arc_key[3],
                        "table": name, "slew": point[0], "load": point[1]}
                rows.append({**base, "when": "", "measured": max(value[name] for value in values)})
                if len(keys) > 1:
                    for key, value in zip(keys, values):
                        rows.append({**base, "when": sets[key].state.when, "measured": value[name]})

    scope = resolution_scope or config.resolution["side_states"]
    resolution = resolution_rows(sets, config, header, jobs, stats, scope, profile)
    union = union_rows(sets, stresses or [], config, header, jobs, stats)
    ageing = sweep.run(sets, stresses or [], config, header, jobs, stats, profile)
    samples, sigma = montecarlo.run(sets, stresses or [], config, header, jobs, stats, profile)
    return Outcome(assemble(sets, arcs, config, cells, dropped), rows, resolution, left_out, refined, union, ageing,
                   capacitance_rows(sets), samples, sigma)


def capacitance_rows(sets: list[TableSet]) -> list[dict]:
    """Every definition's rise and fall capacitance of each side state, at its cell's capacitance point."""
    rows = []
    for table_set in sets:
        centre = grid.anchors(table_set.cell.slews, table_set.cell.loads)["centre"]
        values = table_set.measured[(characterize.MIDDLE_SLEW, centre[1])]
        for edge in ("rise", "fall"):
            rows.append({"corner": table_set.corner.name, "cell": table_set.cell.name,
                         "pin": table_set.arc.related_pin, "output": table_set.arc.output,
                         "when": table_set.state.when or "", "edge": edge,
                         **{name: values[f"{edge}_capacitance_{name}"] for name in capacitance.DEFINITIONS}})
    return rows


def union_rows(sets: list[TableSet], stresses: list[Stress], config: Config, header: KitHeader, jobs: int,
               stats: Stats) -> list[dict]:
    """Each shifted side state's values at the summary anchors beside the same points on its cell's union netlist.

    A side state whose stressed set is the union's runs the same netlist, so it is not simulated again
    and its difference is zero.
    """
    stressed = {(entry.corner, entry.cell, entry.related_pin, entry.output, entry.when): entry.devices
                for entry in stresses}
    requests, copies, same = {}, [], []
    for table_set in sets:
        if not table_set.corner.shift_mv:
            continue
        key = (table_set.corner.name, *set_key(table_set))
        if key not in stressed:
            raise characterize.CharacterizationError(f"{table_set.label}: no stressed set; run hazewatch netlists")
        points = set(characterize.pilot_points(table_set.cell))
        if set(stressed[key]) == set(union(stresses, table_set.corner.name, table_set.cell.name)):
            same.append(table_set)
            continue
        copy = TableSet(table_set.cell, table_set.corner, table_set.arc, table_set.state, table_set.slews,
                        table_set.loads, expected=table_set.expected,
                        netlist=config.cell_netlist(table_set.corner, table_set.cell.name))
        requests[len(copies)] = points
        copies.append((table_set, copy))
    found = characterize.measure(requests, [copy for _, copy in copies], config, header, jobs, UNION_STAGE,
                                 stats, characterize.bench_timer(config, header)) if copies else {}

    # Set each point beside the side state's own value
    rows = []
    pairs = [(table_set, table_set.measured) for table_set in same]
    pairs += [(table_set, found[key]) for key, (table_set, _) in enumerate(copies)]
    for table_set, values in pairs:
        for point in sorted(characterize.pilot_points(table_set.cell)):
            for name in TABLE_NAMES:
                rows.append({"corner": table_set.corner.name, "cell": table_set.cell.name,
                             "related_pin": table_set.arc.related_pin, "output": table_set.arc.output,
                             "when": table_set.state.when or "", "table": name, "slew": point[0], "load": point[1],
                             "arc": table_set.measured[point][name], "union": values[point][name]})
    return rows


def resolution_rows(sets: list[TableSet], config: Config, header: KitHeader, jobs: int, stats: Stats,
                    scope: str, profile: str = "ci") -> list[dict]:
    """Run the reference points of the resolution check beside the bench's own values."""
    chosen = []
    for key, table_set in enumerate(sets):
        if not characterize.resolution_covers(config, table_set.corner, table_set.cell.name, scope, profile):
            continue
        covered = [(arc.related_pin, arc.output, state.when) for arc, state in characterize.resolution_states(table_set.cell, scope)]
        if (table_set.arc.related_pin, table_set.arc.output, table_set.state.when) in covered:
            chosen.append(key)
    requests = {key: set(characterize.resolution_points(sets[key].cell)) for key in chosen}
    found = characterize.measure(requests, sets, config, header, jobs, characterize.REFERENCE_STAGE, stats,
                    characterize.reference_timer(config, header))
    rows = []
    for key in sorted(found):
        table_set = sets[key]
        for point in sorted(found[key]):
            for name in TABLE_NAMES:
                rows.append({"corner": table_set.corner.name, "cell": table_set.cell.name,
                             "related_pin": table_set.arc.related_pin, "output": table_set.arc.output,
                             "when": table_set.state.when or "", "table": name, "slew": point[0], "load": point[1],
                             "bench": table_set.measured[point][name], "reference": found[key][point][name]})
    return rows



def assemble(sets, arcs, config: Config, cells, left_out: set) -> dict[str, list[Cell]]:
    """Build the cell records of each corner from the measured tables, leaving out the given (corner, cell) pairs."""
    result: dict[str, list[Cell]] = {}
    for corner in config.corners:
        result[corner.name] = []
        for name in config.cells:
            if (corner.name, name) in left_out:
                continue
            kit_cell = cells[name]
            pins = []
            for pin_name, kit_pin in kit_cell.pins.items():
                if kit_pin.direction != "input":
                    continue
                pin_sets = [table_set for table_set in sets
                            if table_set.corner.name == corner.name and table_set.cell.name == name
                            and table_set.arc.related_pin == pin_name]
                centre = grid.anchors(kit_cell.slews, kit_cell.loads)["centre"]
                rise, fall = characterize.pin_capacitances(pin_sets, (characterize.MIDDLE_SLEW, centre[1]),
                                                            config.capacitance["definition"])
                pins.append(Pin(pin_name, "input", rise_capacitance=rise, fall_capacitance=fall,
                                max_transition=kit_cell.max_transition))
            for pin_name, kit_pin in kit_cell.pins.items():
                if kit_pin.direction != "output":
                    continue
                groups = []
                for (corner_name, cell_name, related, output), keys in arcs.items():
                    if corner_name != corner.name or cell_name != name or output != pin_name:
                        continue
                    state_sets = [sets[key] for key in keys]
                    if len(keys) > 1:
                        for table_set in state_sets:
                            groups.append(TimingGroup(related, table_set.state.sense, table_set.state.when,
                                                      table_set.state.sdf_cond,
                                                      {n: table_set.table(n) for n in TABLE_NAMES}))
                    groups.append(characterize.default_group(state_sets))
                pins.append(Pin(pin_name, "output", function=kit_pin.function,
                                max_capacitance=kit_cell.max_capacitance, timing=groups))
            result[corner.name].append(Cell(name, kit_cell.area, pins))
    return result
