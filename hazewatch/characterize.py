"""Fresh characterisation of delay and slew tables"""

import random
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import capacitance, grid, spice
from .config import Config
from .kit import KitCell, KitHeader
from .library import TABLE_NAMES, Corner, Table, TimingGroup
from .logic import Arc, SideState, derive_arcs, slowest
from .pool import run_all

POINT_KEYS = ["delay_first", "slew_first", "delay_second", "slew_second",
              "level_first", "level_second", "charge_first", "charge_second",
              "charge_half_first", "charge_half_second", "charge_switch_first", "charge_switch_second",
              "level_switch_first", "level_switch_second"]
POINTS_PER_DECK = 40
MIDDLE_SLEW = 0.3294

# The pilot's step is at least its window over this count
PILOT_STEPS_PER_WINDOW = 1000

# An RC output needs about 1.7 full transitions past its 50 % point to come within 1 % of its
# rail, so the window allows two on top of the delay.
SETTLE_TRANSITIONS = 2.0

REFERENCE_STAGE = "resolution reference"


class CharacterizationError(Exception):
    pass


@dataclass
class TableSet:
    """The four tables of one arc in one side state at one corner, and every point measured for it.

    netlist, when given, replaces the side state's own netlist, as for the union netlist or the
    cross-check's copy.
    """

    cell: KitCell
    corner: Corner
    arc: Arc
    state: SideState
    slews: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)
    measured: dict[tuple[float, float], dict[str, float]] = field(default_factory=dict)
    expected: dict[str, Table] = field(default_factory=dict)
    checked: set = field(default_factory=set)
    netlist: Path | None = None

    @property
    def label(self) -> str:
        side = self.state.when or "no side pins"
        return f"{self.cell.name} {self.arc.related_pin}->{self.arc.output} [{side}] {self.corner.name}"

    def table(self, name: str) -> Table:
        return Table(list(self.slews), list(self.loads),
                     [[self.measured[(slew, load)][name] for load in self.loads] for slew in self.slews])

    def tables(self) -> dict[str, Table]:
        return {name: self.table(name) for name in TABLE_NAMES}

    def grid_points(self) -> set[tuple[float, float]]:
        return {(slew, load) for slew in self.slews for load in self.loads}


@dataclass
class Stats:
    """Points, transients and seconds by stage, and the side states and corners they served.

    transients counts every try of every point, cached or not; simulated counts those that ngspice
    ran, which the CPU seconds belong to.
    """

    stages: list[tuple[str, int, int, int, float, float]] = field(default_factory=list)
    side_states: int = 0

    def add(self, stage: str, points: int, transients: int, simulated: int, seconds: float, cpu: float) -> None:
        self.stages.append((stage, points, transients, simulated, seconds, cpu))


def ramp(slew: float, header: KitHeader, edge: str = "rise") -> float:
    """Full ramp in ns whose time between the slew thresholds of the edge is the Liberty slew."""
    swing = (header.thresholds[f"slew_upper_threshold_pct_{edge}"]
             - header.thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew * header.slew_derate_from_library / swing


@dataclass
class Timing:
    """Largest step and the window after each edge of one point, in ns, and the deck's integration."""

    max_step: float
    window_first: float
    window_second: float
    reltol: float
    method: str


def pilot_timing(slew: float, load: float, cell: KitCell, header: KitHeader, reltol: float, method: str) -> Timing:
    """Timing of a pilot point, before any expected figure exists.

    The window is scaled by the cell's drive and is far longer than an output needs, which is why
    only the few pilot points take it. The step is a fortieth of the input ramp, held between 0.5 and
    5 ps, or a thousandth of the window where that is longer. The pilot's figures only size the
    bench's step and windows. In a development probe over all 44 side states the longer step moved no
    expected figure by more than 4.6 % and cut the pilot's ngspice CPU from 280 s to 78 s.
    """
    ramp_ns = ramp(slew, header)
    window = 3 * ramp_ns + 0.5 + 8.0 * load / cell.max_capacitance
    step = max(max(0.0005, min(ramp_ns / 40, 0.005)), window / PILOT_STEPS_PER_WINDOW)
    return Timing(step, window, window, reltol, method)


def expected_edges(slew: float, load: float, expected: dict[str, Table], sense: str, header: KitHeader,
                   margin: float) -> tuple[list[float], list[float]]:
    """Expected full output transition and window of each edge of a point, read off its pilot tables.

    Each window covers the later of the input ramp and the expected 50 % crossing, then the output's
    settling, with a margin.
    """
    ramp_ns = ramp(slew, header)
    windows, transitions = [], []
    for edge in _edges(sense):
        delay = grid.bilinear(expected[f"cell_{edge}"], *_clamp(expected[f"cell_{edge}"], slew, load))
        slew_out = grid.bilinear(expected[f"{edge}_transition"], *_clamp(expected[f"{edge}_transition"], slew, load))
        full = ramp(slew_out, header, edge)
        transitions.append(full)
        needed = max(ramp_ns, ramp_ns / 2 + delay) + SETTLE_TRANSITIONS * full
        windows.append(margin * needed)
    return transitions, windows


def bench_timing(slew: float, load: float, expected: dict[str, Table], sense: str, header: KitHeader,
                 config: Config) -> Timing:
    """Timing of a point from the expected delay and transition of its pilot run.

    The largest step is a fraction of the shorter expected full output transition of the two edges.
    The input ramp takes no step of its own, since ngspice puts a time point on each corner of the
    PWL source.
    """
    transitions, windows = expected_edges(slew, load, expected, sense, header, config.window_margin)
    max_step = min(min(transitions) / config.steps_per_transition, config.largest_step_ps / 1000)
    return Timing(max_step, windows[0], windows[1], config.reltol, config.method)


def reference_timing(slew: float, load: float, expected: dict[str, Table], sense: str, header: KitHeader,
                     config: Config) -> Timing:
    """Timing of a resolution reference run, a fixed standard whatever rule the bench's step follows.

    The largest step is a fraction of the shorter of the full input ramp and the expected full
    output transition, with its own ceiling, tolerance and method, and the bench's windows.
    """
    settings = config.resolution
    transitions, windows = expected_edges(slew, load, expected, sense, header, config.window_margin)
    shortest = min(ramp(slew, header), *transitions)
    max_step = min(shortest / settings["steps_per_transition"], settings["largest_step_ps"] / 1000)
    return Timing(max_step, windows[0], windows[1], settings["reltol"], settings["method"])


def _clamp(table: Table, slew: float, load: float) -> tuple[float, float]:
    return (min(max(slew, table.slews[0]), table.slews[-1]), min(max(load, table.loads[0]), table.loads[-1]))


def subcircuit(netlist_text: str, cell: str) -> tuple[list[str], list[list[str]]]:
    """Ports and body statements of one subcircuit, each statement split into words.

    Continuation lines that start with '+' are joined to the statement above them.
    """
    statements: list[list[str]] = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and statements:
            statements[-1].extend(" ".join(words)[1:].split())
        else:
            statements.append(words)

    # Find the cell's header and the statements up to its end
    for index, words in enumerate(statements):
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            body = []
            for statement in statements[index + 1:]:
                if statement[0].lower() == ".ends":
                    return words[2:], body
                body.append(statement)
            raise CharacterizationError(f"subcircuit {cell} has no .ends")
    raise CharacterizationError(f"no subcircuit {cell} in the netlist")


def port_order(netlist_text: str, cell: str) -> list[str]:
    return subcircuit(netlist_text, cell)[0]


@dataclass(frozen=True)
class Transistor:
    name: str
    gate: str
    kind: str


def transistors(netlist_text: str, cell: str) -> list[Transistor]:
    """The transistors of a cell in netlist order, each with its gate net and kind, nmos or pmos.

    A transistor is an X or M line of four nodes and a model whose name ends in nmos or pmos, with
    the gate second, so antenna diodes and other subcircuits are passed over.
    """
    found = []
    for words in subcircuit(netlist_text, cell)[1]:
        names = [word for word in words if "=" not in word]
        if words[0][0].lower() in "xm" and len(names) == 6 and names[-1].lower().endswith(("nmos", "pmos")):
            found.append(Transistor(names[0], names[2], names[-1].lower()[-4:]))
    return found


def inner_nodes(netlist_text: str, cell: str) -> list[str]:
    """Nets inside a cell that drive a transistor gate, such as the first stage of a buffer.

    Nodes inside series stacks drive no gate, so they may rest between the rails and are left out.
    """
    ports = port_order(netlist_text, cell)
    gates = {device.gate for device in transistors(netlist_text, cell)}
    return sorted(gate for gate in gates if gate not in ports and gate != "0")


def _edges(sense: str) -> tuple[str, str]:
    """Output edge of the first (input rising) and second (input falling) transition."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def slew_levels(edge: str, vdd: float, header: KitHeader) -> tuple[float, float]:
    """The output levels in volts where an edge's slew measure starts and ends."""
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    return (lower, upper) if edge == "rise" else (upper, lower)


def inner_keys(nodes: list[str]) -> list[str]:
    return [f"inner_{edge}_{number}" for number in range(len(nodes)) for edge in ("first", "second")]


def _point_block(index: int, slew: float, load: float, timing: Timing, scale: float, table_set: TableSet,
                 header: KitHeader, nodes: list[str]) -> str:
    """Two transients of one point, one an input edge, each from the DC operating point of its static state.

    A node inside a series stack drives no gate and settles only by leakage, far slower than a
    window, so an edge that followed the other edge in one transient would start from whatever
    that edge left (the history case in tests/cases/history_pairs.toml).
    """
    vdd = table_set.corner.vdd
    thresholds = header.thresholds
    first, second = _edges(table_set.state.sense)
    ramp_ns = ramp(slew, header)
    t1 = 0.05
    start, end = spice.ramp_times(t1, ramp_ns)
    stops = {"first": t1 + timing.window_first * scale, "second": t1 + timing.window_second * scale}

    # Read each inner node at the end of each window
    # The first transient's values are kept in variables, since destroy all drops its vectors.
    inner = {"first": [], "second": []}
    keep, echo = [], []
    for number, node in enumerate(nodes):
        for edge in ("first", "second"):
            key = f"inner_{edge}_{number}"
            inner[edge].append(f"meas tran {key} find v(xdut.{node}) at={stops[edge]:.6g}n")
        keep.append(f'set hw_inner_first_{number} = "$&inner_first_{number}"')
        echo.append(f" inner_first_{number}=$hw_inner_first_{number} inner_second_{number}=$&inner_second_{number}")

    # Run each transient one print step past its window, since a find at its very last time fails
    start_first, end_first = slew_levels(first, vdd, header)
    start_second, end_second = slew_levels(second, vdd, header)
    return spice.render(
        "delay_point.sp", id=f"p{index}", pin=table_set.arc.related_pin, output=table_set.arc.output,
        load=f"{load}p", t1=start, ramp_end=end, level_before=0, level_after=vdd,
        step_first=f"{stops['first'] / 4000:.6g}n", stop_first=f"{stops['first']:.6g}n",
        end_first=f"{stops['first'] * (1 + 1 / 4000):.6g}n",
        step_second=f"{stops['second'] / 4000:.6g}n", stop_second=f"{stops['second']:.6g}n",
        end_second=f"{stops['second'] * (1 + 1 / 4000):.6g}n",
        max_step=f"{timing.max_step:.6g}n",
        input_mid=f"{thresholds['input_threshold_pct_rise'] / 100 * vdd:.6g}",
        output_mid=f"{thresholds[f'output_threshold_pct_{first}'] / 100 * vdd:.6g}",
        input_first="rise", input_second="fall", output_first=first, output_second=second,
        output_start_first=f"{start_first:.6g}", output_end_first=f"{end_first:.6g}",
        output_start_second=f"{start_second:.6g}", output_end_second=f"{end_second:.6g}",
        inner_first="\n".join(inner["first"]), inner_second="\n".join(inner["second"]),
        inner_first_keep="\n".join(keep), inner_echo="".join(echo),
    )


def _deck(points: list[tuple[float, float]], timings: list[Timing], scale: float, table_set: TableSet,
          config: Config, header: KitHeader) -> spice.Deck:
    # Read the ports and inner nodes from the fresh netlist
    # A shifted netlist adds a node at each shifted gate that rests the shift away from its rail,
    # which the settling check must not read.
    fresh = config.netlist_path(table_set.cell.name)
    netlist = table_set.netlist or config.arc_netlist(table_set.corner, table_set.cell.name,
                                                      table_set.arc.related_pin, table_set.arc.output,
                                                      table_set.state.when)
    for path in (fresh, netlist):
        if not path.is_file():
            raise CharacterizationError(f"netlist {path} is missing; run signoff extract first, and hazewatch "
                                        "netlists for a shifted corner")
    fresh_text = fresh.read_text()
    ports = port_order(fresh_text, table_set.cell.name)
    nodes = inner_nodes(fresh_text, table_set.cell.name)
    vdd = table_set.corner.vdd
    side = "\n".join(f"Vside_{pin} {pin} 0 {vdd if level else 0}" for pin, level in table_set.state.levels)
    blocks = [_point_block(index, slew, load, timing, scale, table_set, header, nodes)
              for index, ((slew, load), timing) in enumerate(zip(points, timings))]
    integration = {(timing.reltol, timing.method) for timing in timings}
    if len(integration) != 1:
        raise CharacterizationError(f"{table_set.label}: one deck mixes tolerances and methods {sorted(integration)}")
    reltol, method = integration.pop()
    text = spice.render(
        "delay.sp", reltol=f"{reltol:g}", method=method, cell=table_set.cell.name, pin=table_set.arc.related_pin,
        output=table_set.arc.output,
        state=table_set.state.when or "none", vdd=vdd, models=config.models.resolve(),
        process=table_set.corner.process, netlist=netlist.resolve(), temp=table_set.corner.temp,
        side=side, level_before=0, level_after=vdd, ports=" ".join(ports), points="\n".join(blocks),
    )
    return spice.Deck(text=text, ids=[f"p{index}" for index in range(len(points))],
                      keys=POINT_KEYS + inner_keys(nodes), osdi_folder=config.osdi,
                      cache_folder=config.build / "cache", runs_folder=config.build / "runs", label=table_set.label)


def settled(values: dict[str, float], first: str, vdd: float, settle_pct: float) -> bool:
    """True when the output sat within settle_pct of the swing from its new rail at the end of both windows.

    level_first is the output at the end of the first edge's window and level_second at the end of
    the second's. Each inner node, given as inner_first_N and inner_second_N, must also sit that close
    to one of the rails there, since a first stage still moving would still be moving the output.
    """
    after_first = vdd if first == "rise" else 0.0
    after_second = vdd - after_first
    bound = settle_pct / 100 * vdd
    if abs(values["level_first"] - after_first) > bound or abs(values["level_second"] - after_second) > bound:
        return False
    inner = [value for key, value in values.items() if key.startswith("inner_")]
    return all(min(abs(value), abs(value - vdd)) <= bound for value in inner)


def point_tables(values: dict[str, float], sense: str, vdd: float, header: KitHeader) -> dict[str, float]:
    """Turn one point's raw measures into table values in ns and input capacitances in pF.

    Each input capacitance is given by every definition of the capacitance module, as
    rise_capacitance_NAME and fall_capacitance_NAME.
    """
    first, second = _edges(sense)
    derate = header.slew_derate_from_library
    result = {
        f"cell_{first}": values["delay_first"] * 1e9,
        f"{first}_transition": values["slew_first"] * 1e9 / derate,
        f"cell_{second}": values["delay_second"] * 1e9,
        f"{second}_transition": values["slew_second"] * 1e9 / derate,
    }
    for name, (rise, fall) in capacitance.definitions(values, vdd, header).items():
        result[f"rise_capacitance_{name}"] = rise
        result[f"fall_capacitance_{name}"] = fall

    # Refuse a non-positive figure
    for name, value in result.items():
        if not value > 0:
            raise CharacterizationError(f"{name} of {value} is not positive")
    return result


def measure(requests: dict[int, set[tuple[float, float]]], sets: list[TableSet], config: Config,
            header: KitHeader, jobs: int, stage: str, stats: Stats, timing, descending: bool = False) -> dict[int, dict]:
    """Simulate points of many table sets, retrying failed or unsettled ones with a doubled window.

    timing(table_set, point) gives each point's step and windows. Each deck runs its points in
    ascending order, or descending where asked.
    """
    start = time.monotonic()
    pending = {key: sorted(points, reverse=descending) for key, points in requests.items() if points}
    found: dict[int, dict] = {key: {} for key in requests}
    total = sum(len(points) for points in pending.values())
    transients = 0
    ran = 0
    cpu = 0.0
    for attempt in range(config.retries + 1):
        if not pending:
            break
        scale = 2.0 ** attempt
        transients += sum(len(points) for points in pending.values())

        # Build decks of bounded size
        decks, owners = [], []
        for key, points in pending.items():
            for offset in range(0, len(points), POINTS_PER_DECK):
                chunk = points[offset:offset + POINTS_PER_DECK]
                timings = [timing(sets[key], point) for point in chunk]
                decks.append(_deck(chunk, timings, scale, sets[key], config, header))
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
    stats.add(stage, total, transients, ran, time.monotonic() - start, cpu)
    return found


def store(found: dict[int, dict], sets: list[TableSet]) -> None:
    for key, points in found.items():
        sets[key].measured.update(points)


def unmeasured(table_set: TableSet, points) -> set[tuple[float, float]]:
    return {point for point in points if point not in table_set.measured}


def draws(slews, loads, count: int, seed: str, taken=()) -> list[tuple[float, float]]:
    """Points drawn inside a grid with a fixed seed, off every grid line and every taken point."""
    draw = random.Random(seed)
    taken = set(taken)
    points = []
    for attempt in range(100 * count):
        if len(points) == count:
            break
        slew = round(draw.uniform(slews[0], slews[-1]), 6)
        load = round(draw.uniform(loads[0], loads[-1]), 6)
        if slew in slews or load in loads or (slew, load) in taken or (slew, load) in points:
            continue
        points.append((slew, load))
    if len(points) < count:
        raise CharacterizationError(f"only {len(points)} of {count} draws fell off the grid lines")
    return points


def pilot_points(cell: KitCell) -> list[tuple[float, float]]:
    """The summary anchors of a cell, where the pilot run measures the expected figures."""
    summary = grid.anchors(cell.slews, cell.loads)["summary"]
    return [(slew, load) for slew in summary["slews"] for load in summary["loads"]]


def resolution_points(cell: KitCell) -> list[tuple[float, float]]:
    """The four corners and the centre anchor of a cell's kit grid, and the second slew on its heaviest load.

    The sixth point is where a fast input meets a heavy load and the step's error came out largest in
    the probe of the step rule (plan, section Measurement).
    """
    return sorted({(cell.slews[0], cell.loads[0]), (cell.slews[0], cell.loads[-1]),
                   (cell.slews[-1], cell.loads[0]), (cell.slews[-1], cell.loads[-1]),
                   grid.anchors(cell.slews, cell.loads)["centre"], (cell.slews[1], cell.loads[-1])})


def resolution_states(cell: KitCell, scope: str) -> list[tuple[Arc, SideState]]:
    """Side states that the resolution check covers: the first of the cell, or every one."""
    states = [(arc, state) for arc in derive_arcs(cell) for state in arc.states]
    return states if scope == "all" else states[:1]


def resolution_covers(config: Config, corner: Corner, cell: str, scope: str, profile: str = "ci") -> bool:
    """Whether the resolution check covers a cell at a corner.

    The profile names the corners. Under the first scope a shifted corner checks only the cells of
    resolution.aged_cells, since its netlists differ from the fresh ones only by DC sources at PMOS gates.
    """
    if corner.name not in [entry.name for entry in config.resolution_corners(profile)]:
        return False
    return scope == "all" or not corner.shift_mv or cell in config.resolution["aged_cells"]


def run_pilot(sets: list[TableSet], config: Config, header: KitHeader, jobs: int, stats: Stats) -> None:
    """Measure each table set's expected figures at fixed points with the pilot timing."""
    requests = {key: set(pilot_points(table_set.cell)) for key, table_set in enumerate(sets)}
    found = measure(requests, sets, config, header, jobs, "pilot", stats,
                    lambda table_set, point: pilot_timing(*point, table_set.cell, header, config.reltol, config.method))
    for key, table_set in enumerate(sets):
        summary = grid.anchors(table_set.cell.slews, table_set.cell.loads)["summary"]
        table_set.expected = {
            name: Table(list(summary["slews"]), list(summary["loads"]),
                        [[found[key][(slew, load)][name] for load in summary["loads"]] for slew in summary["slews"]])
            for name in TABLE_NAMES}


def bench_timer(config: Config, header: KitHeader):
    return lambda table_set, point: bench_timing(*point, table_set.expected, table_set.state.sense, header, config)


def reference_timer(config: Config, header: KitHeader):
    return lambda table_set, point: reference_timing(*point, table_set.expected, table_set.state.sense, header,
                                                     config)


def pin_capacitances(pin_sets: list[TableSet], point: tuple[float, float], definition: str) -> tuple[float, float]:
    """Rise and fall capacitance of an input pin by one definition, each the largest over the side states it drives.

    A pin draws more charge in some side states than in others (sg13g2_mux2_1 S by about a sixth), and
    Liberty holds one figure an edge, so each edge takes the side state that loads a driver most.
    """
    if not pin_sets:
        raise CharacterizationError("an input pin drives no arc, so it has no capacitance")
    values = [table_set.measured[point] for table_set in pin_sets]
    return (max(value[f"rise_capacitance_{definition}"] for value in values),
            max(value[f"fall_capacitance_{definition}"] for value in values))


def default_group(state_sets: list[TableSet]) -> TimingGroup:
    """The timing group without when of an arc, holding the slowest side state point by point.

    Each table takes its own maximum, so cell_rise and cell_fall may come from different states.
    """
    arc = state_sets[0].arc
    tables = {}
    for name in TABLE_NAMES:
        state_tables = [table_set.table(name) for table_set in state_sets]
        for table in state_tables[1:]:
            if (table.slews, table.loads) != (state_tables[0].slews, state_tables[0].loads):
                raise CharacterizationError(f"{state_sets[0].label}: side states of one arc have different grids")
        tables[name] = Table(state_tables[0].slews, state_tables[0].loads,
                             slowest([table.values for table in state_tables]))
    return TimingGroup(arc.related_pin, arc.timing_sense, None, None, tables)


