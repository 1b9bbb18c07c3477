"""Fresh characterisation of delay and slew tables"""

import random
import sys
import time
from dataclasses import dataclass, field

from . import grid, spice
from .config import Config
from .kit import KitCell, KitHeader
from .library import TABLE_NAMES, Cell, Corner, Pin, Table, TimingGroup
from .logic import Arc, SideState, derive_arcs, slowest
from .pool import run_all

POINT_KEYS = ["delay_first", "slew_first", "delay_second", "slew_second",
              "level_first", "level_second", "charge_first", "charge_second"]
POINTS_PER_DECK = 40
MIDDLE_SLEW = 0.3294


class CharacterizationError(Exception):
    pass


@dataclass
class TableSet:
    """The four tables of one arc in one side state at one corner, and every point measured for it."""

    cell: KitCell
    corner: Corner
    arc: Arc
    state: SideState
    axes: dict[str, tuple[list[float], list[float]]] = field(default_factory=dict)
    measured: dict[tuple[float, float], dict[str, float]] = field(default_factory=dict)

    @property
    def label(self) -> str:
        side = self.state.when or "no side pins"
        return f"{self.cell.name} {self.arc.related_pin}->{self.arc.output} [{side}] {self.corner.name}"

    def table(self, name: str) -> Table:
        slews, loads = self.axes[name]
        return Table(list(slews), list(loads),
                     [[self.measured[(slew, load)][name] for load in loads] for slew in slews])

    def grid_points(self) -> set[tuple[float, float]]:
        return {(slew, load) for slews, loads in self.axes.values() for slew in slews for load in loads}


@dataclass
class Stats:
    """Transients run and seconds spent, by stage."""

    stages: list[tuple[str, int, int, float, float]] = field(default_factory=list)

    def add(self, stage: str, points: int, ran: int, seconds: float, cpu: float) -> None:
        self.stages.append((stage, points, ran, seconds, cpu))


def ramp(slew: float, header: KitHeader, edge: str = "rise") -> float:
    """Full ramp in ns whose time between the slew thresholds of the edge is the Liberty slew."""
    swing = (header.thresholds[f"slew_upper_threshold_pct_{edge}"]
             - header.thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew * header.slew_derate_from_library / swing


def _window(slew: float, load: float, cell: KitCell, header: KitHeader) -> float:
    """Time in ns after an input edge for the output to settle, scaled by the cell's drive."""
    return 2 * ramp(slew, header) + 0.5 + 8.0 * load / cell.max_capacitance


def port_order(netlist_text: str, cell: str) -> list[str]:
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacterizationError(f"no subcircuit {cell} in the netlist")


def _edges(sense: str) -> tuple[str, str]:
    """Output edge of the first (input rising) and second (input falling) transition."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def _point_block(index: int, slew: float, load: float, scale: float, table_set: TableSet,
                 header: KitHeader) -> str:
    vdd = table_set.corner.vdd
    thresholds = header.thresholds
    first, second = _edges(table_set.state.sense)
    ramp_ns = ramp(slew, header)
    window = _window(slew, load, table_set.cell, header) * scale
    t1 = 0.05
    t2 = t1 + ramp_ns + window
    stop = t2 + ramp_ns + window
    max_step = max(0.0005, min(ramp_ns / 40, 0.005))

    def levels(edge: str) -> tuple[float, float]:
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
        return (lower, upper) if edge == "rise" else (upper, lower)

    start_first, end_first = levels(first)
    start_second, end_second = levels(second)
    return spice.render(
        "delay_point.sp", id=f"p{index}", pin=table_set.arc.related_pin, output=table_set.arc.output,
        slew=f"{slew}n", load=f"{load}p", ramp=f"{ramp_ns:.6g}n", t1=f"{t1}n", t2=f"{t2:.6g}n",
        step=f"{stop / 4000:.6g}n", stop=f"{stop:.6g}n", max_step=f"{max_step:.6g}n",
        input_mid=f"{thresholds['input_threshold_pct_rise'] / 100 * vdd:.6g}",
        output_mid=f"{thresholds[f'output_threshold_pct_{first}'] / 100 * vdd:.6g}",
        input_first="rise", input_second="fall", output_first=first, output_second=second,
        output_start_first=f"{start_first:.6g}", output_end_first=f"{end_first:.6g}",
        output_start_second=f"{start_second:.6g}", output_end_second=f"{end_second:.6g}",
    )


def _deck(points: list[tuple[float, float]], scale: float, table_set: TableSet, config: Config,
          header: KitHeader) -> spice.Deck:
    netlist = config.netlist_path(table_set.cell.name)
    if not netlist.is_file():
        raise CharacterizationError(f"netlist {netlist} is missing; run signoff extract first")
    ports = port_order(netlist.read_text(), table_set.cell.name)
    vdd = table_set.corner.vdd
    side = "\n".join(f"Vside_{pin} {pin} 0 {vdd if level else 0}" for pin, level in table_set.state.levels)
    blocks = [_point_block(index, slew, load, scale, table_set, header) for index, (slew, load) in enumerate(points)]
    text = spice.render(
        "delay.sp", cell=table_set.cell.name, pin=table_set.arc.related_pin, output=table_set.arc.output,
        state=table_set.state.when or "none", vdd=vdd, models=config.models.resolve(),
        process=table_set.corner.process, netlist=netlist.resolve(), temp=table_set.corner.temp,
        side=side, level_before=0, level_after=vdd, ports=" ".join(ports), points="\n".join(blocks),
    )
    return spice.Deck(text=text, ids=[f"p{index}" for index in range(len(points))], keys=POINT_KEYS,
                      osdi_folder=config.osdi, cache_folder=config.build / "cache",
                      runs_folder=config.build / "runs", label=table_set.label)


def settled(values: dict[str, float], first: str, vdd: float, settle_pct: float) -> bool:
    """True when the output sat within settle_pct of the swing from its rail before both edges."""
    before = 0.0 if first == "rise" else vdd
    after = vdd if first == "rise" else 0.0
    bound = settle_pct / 100 * vdd
    return abs(values["level_first"] - before) <= bound and abs(values["level_second"] - after) <= bound


def point_tables(values: dict[str, float], sense: str, vdd: float, header: KitHeader) -> dict[str, float]:
    """Turn one point's raw measures into table values in ns and charges into pF."""
    first, second = _edges(sense)
    derate = header.slew_derate_from_library
    result = {
        f"cell_{first}": values["delay_first"] * 1e9,
        f"{first}_transition": values["slew_first"] * 1e9 / derate,
        f"cell_{second}": values["delay_second"] * 1e9,
        f"{second}_transition": values["slew_second"] * 1e9 / derate,
        "rise_capacitance": -values["charge_first"] / vdd * 1e12,
        "fall_capacitance": values["charge_second"] / vdd * 1e12,
    }

    # Refuse a non-positive figure
    # The source delivers charge on the rising input edge, so i(Vin) integrates negative there and
    # positive on the falling edge. A sign the other way means swapped windows, not a capacitance.
    for name, value in result.items():
        if not value > 0:
            raise CharacterizationError(f"{name} of {value} is not positive")
    return result


def measure(requests: dict[int, set[tuple[float, float]]], sets: list[TableSet], config: Config,
            header: KitHeader, jobs: int, stage: str, stats: Stats) -> dict[int, dict]:
    """Simulate points of many table sets, retrying failed or unsettled ones with a doubled window."""
    start = time.monotonic()
    pending = {key: sorted(points) for key, points in requests.items() if points}
    found: dict[int, dict] = {key: {} for key in requests}
    total = sum(len(points) for points in pending.values())
    ran = 0
    cpu = 0.0
    for attempt in range(config.retries + 1):
        if not pending:
            break
        scale = 2.0 ** attempt

        # Build decks of bounded size
        decks, owners = [], []
        for key, points in pending.items():
            for offset in range(0, len(points), POINTS_PER_DECK):
                chunk = points[offset:offset + POINTS_PER_DECK]
                decks.append(_deck(chunk, scale, sets[key], config, header))
                owners.append((key, chunk))

        # Run them and sort good from failed points
        outcomes, seconds, simulated = run_all(decks, jobs, f"{stage}, try {attempt + 1}")
        cpu += seconds
        ran += simulated
        failed: dict[int, list] = {}
        for (key, chunk), outcome in zip(owners, outcomes):
            table_set = sets[key]
            first, _ = _edges(table_set.state.sense)
            for index, point in enumerate(chunk):
                values = outcome.get(f"p{index}")
                if values is None or not settled(values, first, table_set.corner.vdd, config.settle_pct):
                    failed.setdefault(key, []).append(point)
                    continue
                found[key][point] = point_tables(values, table_set.state.sense, table_set.corner.vdd, header)
        pending = failed

    # Fail loudly on what never settled or measured
    if pending:
        lines = [f"{sets[key].label} at {points}" for key, points in pending.items()]
        raise CharacterizationError("points failed after retries: " + "; ".join(lines))
    stats.add(stage, total, ran, time.monotonic() - start, cpu)
    return found


def _store(found: dict[int, dict], sets: list[TableSet]) -> None:
    for key, points in found.items():
        sets[key].measured.update(points)


def _unmeasured(table_set: TableSet, points) -> set[tuple[float, float]]:
    return {point for point in points if point not in table_set.measured}


def _draws(table: Table, count: int, seed: str) -> list[tuple[float, float]]:
    """Points drawn inside a grid with a fixed seed, off every grid line."""
    draw = random.Random(seed)
    points = []
    for attempt in range(100 * count):
        if len(points) == count:
            break
        slew = round(draw.uniform(table.slews[0], table.slews[-1]), 6)
        load = round(draw.uniform(table.loads[0], table.loads[-1]), 6)
        if slew in table.slews or load in table.loads:
            continue
        points.append((slew, load))
    if len(points) < count:
        raise CharacterizationError(f"only {len(points)} of {count} draws fell off the grid lines")
    return points


def characterize(config: Config, header: KitHeader, cells: dict[str, KitCell], jobs: int,
                 stats: Stats) -> tuple[dict[str, list[Cell]], list[dict]]:
    """Measure, refine and check every table; returns cells by corner and the unseen-point rows."""
    sets: list[TableSet] = []
    for corner in config.corners:
        for name in config.cells:
            cell = cells[name]
            for arc in derive_arcs(cell):
                for state in arc.states:
                    axes = {table: (list(cell.slews), list(cell.loads)) for table in TABLE_NAMES}
                    sets.append(TableSet(cell, corner, arc, state, axes))
    print(f"characterising {len(sets)} side states over {len(config.corners)} corners", file=sys.stderr)

    # Measure the kit grid
    requests = {key: table_set.grid_points() for key, table_set in enumerate(sets)}
    _store(measure(requests, sets, config, header, jobs, "kit grid", stats), sets)

    # Refine each table on its own axes
    for round_number in range(1, config.rounds + 1):
        checks = {key: _unmeasured(table_set, {point for name in TABLE_NAMES
                                               for point in grid.check_points(table_set.table(name))})
                  for key, table_set in enumerate(sets)}
        _store(measure(checks, sets, config, header, jobs, f"refinement {round_number} checks", stats), sets)
        additions: dict[int, set] = {}
        for key, table_set in enumerate(sets):
            for name in TABLE_NAMES:
                table = table_set.table(name)
                measured = {point: values[name] for point, values in table_set.measured.items()
                            if not grid.on_grid(table, point)}
                new_slews, new_loads = grid.plan_refinement(table, measured, config.refine_pct, config.refine_ps)
                if new_slews or new_loads:
                    table_set.axes[name] = (grid.merge_axis(table.slews, new_slews),
                                            grid.merge_axis(table.loads, new_loads))
                    additions.setdefault(key, set()).update(
                        _unmeasured(table_set, grid.missing_points(table, new_slews, new_loads)))
        grown = sum(1 for key in additions)
        print(f"refinement round {round_number}: {grown} side states grew", file=sys.stderr)
        if not additions:
            break
        _store(measure(additions, sets, config, header, jobs, f"refinement {round_number} points", stats), sets)

    # Share one grid among the side states of an arc
    arcs: dict[tuple, list[int]] = {}
    for key, table_set in enumerate(sets):
        arcs.setdefault((table_set.corner.name, table_set.cell.name, table_set.arc.related_pin,
                         table_set.arc.output), []).append(key)
    extra: dict[int, set] = {}
    for keys in arcs.values():
        if len(keys) < 2:
            continue
        for name in TABLE_NAMES:
            slews = sorted({slew for key in keys for slew in sets[key].axes[name][0]})
            loads = sorted({load for key in keys for load in sets[key].axes[name][1]})
            for key in keys:
                sets[key].axes[name] = (slews, loads)
                extra.setdefault(key, set()).update(_unmeasured(sets[key], {(s, l) for s in slews for l in loads}))
    if any(extra.values()):
        _store(measure(extra, sets, config, header, jobs, "shared arc grid", stats), sets)

    # Measure the unseen points of every final table
    unseen_points: dict[tuple, set] = {}
    for arc_key, keys in arcs.items():
        points = set()
        for name in TABLE_NAMES:
            table = sets[keys[0]].table(name)
            points.update(grid.check_points(table))
            points.update(_draws(table, config.unseen_draws, f"{config.unseen_seed}/{'/'.join(arc_key)}/{name}"))
        unseen_points[arc_key] = points
    requests = {key: {point for point in unseen_points[arc_key] if point not in sets[key].measured}
                for arc_key, keys in arcs.items() for key in keys}
    unseen_found = measure(requests, sets, config, header, jobs, "unseen points", stats)

    # Gather the unseen rows, the default group holding the slowest state
    rows = []
    for arc_key, keys in arcs.items():
        for point in sorted(unseen_points[arc_key]):
            values = [unseen_found[key].get(point) or sets[key].measured[point] for key in keys]
            for name in TABLE_NAMES:
                if grid.on_grid(sets[keys[0]].table(name), point):
                    continue
                base = {"corner": arc_key[0], "cell": arc_key[1], "related_pin": arc_key[2], "output": arc_key[3],
                        "table": name, "slew": point[0], "load": point[1]}
                rows.append({**base, "when": "", "measured": max(value[name] for value in values)})
                if len(keys) > 1:
                    for key, value in zip(keys, values):
                        rows.append({**base, "when": sets[key].state.when, "measured": value[name]})

    return _assemble(sets, arcs, config, header, cells), rows


def _assemble(sets, arcs, config: Config, header: KitHeader, cells) -> dict[str, list[Cell]]:
    """Build the cell records of each corner from the measured tables."""
    result: dict[str, list[Cell]] = {}
    for corner in config.corners:
        result[corner.name] = []
        for name in config.cells:
            kit_cell = cells[name]
            pins = []
            for pin_name, kit_pin in kit_cell.pins.items():
                if kit_pin.direction != "input":
                    continue
                key = next(key for key, table_set in enumerate(sets)
                           if table_set.corner.name == corner.name and table_set.cell.name == name
                           and table_set.arc.related_pin == pin_name)
                centre = grid.anchors(kit_cell.slews, kit_cell.loads)["centre"]
                point = sets[key].measured[(MIDDLE_SLEW, centre[1])]
                pins.append(Pin(pin_name, "input", rise_capacitance=point["rise_capacitance"],
                                fall_capacitance=point["fall_capacitance"], max_transition=kit_cell.max_transition))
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
                    default = {}
                    for table_name in TABLE_NAMES:
                        tables = [table_set.table(table_name) for table_set in state_sets]
                        default[table_name] = Table(tables[0].slews, tables[0].loads,
                                                    slowest([table.values for table in tables]))
                    groups.append(TimingGroup(related, state_sets[0].arc.timing_sense, None, None, default))
                pins.append(Pin(pin_name, "output", function=kit_pin.function,
                                max_capacitance=kit_cell.max_capacitance, timing=groups))
            result[corner.name].append(Cell(name, kit_cell.area, pins))
    return result
