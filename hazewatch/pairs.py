"""Driver and receiver pairs, against a lumped capacitor in place of the receiver's pin"""

import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import capacitance, characterize, grid, liberty, spice
from .config import Config
from .kit import KitCell, KitHeader
from .library import Corner, Table
from .logic import SideState, derive_arcs
from .pool import run_all

EDGES = ("rise", "fall")
SUPPLY_PORTS = ("VDD", "VSS")
POINTS_PER_DECK = 40

# The sweep's lumped capacitors, as shares of the receiver pin's charge over the swing. The
# delay-matched capacitor of every pair lies inside them.
SWEEP_SHARES = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)

# Capacitors closer than this in pF are one point of a sweep
SAME_CAPACITOR = 1e-6

# Each transient runs the input ramp and this much more, times the try's window
SETTLE_NS = 2.0

# Every candidate, the bench's own definitions and the delay-matched capacitor of the pairs
CANDIDATES = (*capacitance.DEFINITIONS, "matched")


class PairError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    """One cell switched from one input pin to its output, its other inputs at a side state.

    grouped tells whether the arc has more than one side state, so that the library gives this state
    a timing group with its when.
    """

    cell: str
    pin: str
    output: str
    state: SideState
    grouped: bool

    @property
    def label(self) -> str:
        return f"{self.cell} {self.pin}->{self.output} [{self.state.when or 'no side pins'}]"

    def output_edge(self, input_edge: str) -> str:
        if self.state.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def _stages(cell: KitCell) -> list[Stage]:
    return [Stage(cell.name, arc.related_pin, arc.output, state, len(arc.states) > 1)
            for arc in derive_arcs(cell) for state in arc.states]


def _pin_stages(cells: dict[str, KitCell], cell: str, pin: str) -> list[Stage]:
    stages = [stage for stage in _stages(cells[cell]) if stage.pin == pin]
    if not stages:
        raise PairError(f"{cell} has no arc from input pin {pin}")
    return stages


def drivers(cells: dict[str, KitCell], pins: list[tuple[str, str]]) -> list[Stage]:
    """The first side state of the arc from each named input pin."""
    return [_pin_stages(cells, cell, pin)[0] for cell, pin in pins]


def receivers(cells: dict[str, KitCell], pins: list[tuple[str, str]]) -> list[Stage]:
    """Every side state of every arc from each named input pin."""
    return [stage for cell, pin in pins for stage in _pin_stages(cells, cell, pin)]


@dataclass(frozen=True, eq=False)
class Run:
    """One deck's worth of points: a driver at a corner and input slew, into a receiver with a load on its
    output, or into lumped capacitors, in pF."""

    corner: Corner
    driver: Stage
    slew: float
    receiver: Stage | None = None
    load: float | None = None
    lumped: tuple[float, ...] = ()


def _instance(config: Config, corner: Corner, stage: Stage, prefix: str, input_node: str,
              output_node: str) -> tuple[Path, list[str]]:
    """Netlist of one stage's cell, its instance line and the sources of its side pins."""
    netlist = config.cell_netlist(corner, stage.cell)
    if not netlist.is_file():
        raise PairError(f"netlist {netlist} is missing; run signoff extract first, and hazewatch netlists for a "
                        "shifted corner")
    ports = characterize.port_order(netlist.read_text(), stage.cell)
    levels = dict(stage.state.levels)
    nodes = []
    for port in ports:
        if port == stage.pin:
            nodes.append(input_node)
        elif port == stage.output:
            nodes.append(output_node)
        elif port in SUPPLY_PORTS:
            nodes.append(port)
        elif port in levels:
            nodes.append(f"{prefix}_{port}")
        else:
            raise PairError(f"{stage.label}: port {port} of {stage.cell} is neither the pin, the output, a supply "
                            "nor a side pin")
    sides = [f"V{prefix}_{pin} {prefix}_{pin} 0 {corner.vdd if level else 0}" for pin, level in stage.state.levels]
    return netlist.resolve(), [f"X{prefix} {' '.join(nodes)} {stage.cell}", *sides]


def keys(receiver: bool) -> list[str]:
    names = ["driver_delay", "driver_slew", "middle_level"] + (["receiver_delay", "receiver_level"] if receiver else [])
    return [f"{name}_{edge}" for edge in EDGES for name in names]


def deck(config: Config, header: KitHeader, run: Run, window: float = 1.0) -> spice.Deck:
    """ngspice deck of one run, each point both input edges, each edge from its operating point."""
    corner, driver, receiver = run.corner, run.driver, run.receiver
    if (receiver is None) == (not run.lumped):
        raise PairError("a run drives either a receiver or lumped capacitors")
    if not all(math.isfinite(value) and value > 0 for value in run.lumped):
        raise PairError(f"lumped capacitors of {list(run.lumped)} pF")
    vdd = corner.vdd
    thresholds = header.thresholds

    # Connect the driver, and the receiver with its load or the lumped capacitor
    includes = []
    netlist, driver_lines = _instance(config, corner, driver, "driver", "drive_in", "middle")
    includes.append(netlist)
    if receiver is not None:
        netlist, receiver_lines = _instance(config, corner, receiver, "receiver", "receive_in", "receive_out")
        if netlist not in includes:
            includes.append(netlist)
        receiver_lines.append(f"Cload receive_out 0 {run.load!r}p")
    else:
        receiver_lines = ["Clumped receive_in 0 1f"]

    # Measure each point's two edges
    t1 = 0.05
    ramp = characterize.ramp(run.slew, header)
    stop = t1 + ramp + window * SETTLE_NS
    max_step = max(0.0005, min(ramp / 40, 0.005))
    ramp_start, ramp_end = spice.ramp_times(t1, ramp)
    points = [None] if receiver is not None else list(run.lumped)
    blocks, ids = [], []
    for index, value in enumerate(points):
        point = f"p{index}"
        ids.append(point)
        echo = []
        for edge in EDGES:
            middle_edge = driver.output_edge(edge)
            start, end = _slew_levels(middle_edge, vdd, thresholds)
            measures = []
            names = [f"driver_delay_{edge}", f"driver_slew_{edge}", f"middle_level_{edge}"]
            if receiver is not None:
                out_edge = receiver.output_edge(middle_edge)
                out_mid = thresholds[f"output_threshold_pct_{out_edge}"] / 100 * vdd
                measures = [
                    f"meas tran receiver_delay_{edge} trig v(middle) "
                    f"val={thresholds[f'output_threshold_pct_{middle_edge}'] / 100 * vdd:.6g} {middle_edge}=1 "
                    f"targ v(receive_out) val={out_mid:.6g} {out_edge}=1",
                    f"meas tran receiver_level_{edge} find v(receive_out) at={stop:.6g}n"]
                names += [f"receiver_delay_{edge}", f"receiver_level_{edge}"]
            levels = (0, vdd) if edge == "rise" else (vdd, 0)
            blocks.append(spice.render(
                "pair_edge.sp", id=point, edge=edge, before=f"{levels[0]:.6g}", after=f"{levels[1]:.6g}",
                t1=ramp_start, ramp_end=ramp_end,
                lumped="" if value is None else f"alter clumped = {value!r}p",
                step=f"{stop / 4000:.6g}n", stop=f"{stop * (1 + 1 / 4000):.6g}n", max_step=f"{max_step:.6g}n",
                input_mid=f"{thresholds[f'input_threshold_pct_{edge}'] / 100 * vdd:.6g}",
                middle_mid=f"{thresholds[f'output_threshold_pct_{middle_edge}'] / 100 * vdd:.6g}",
                middle_edge=middle_edge, middle_start=f"{start:.6g}", middle_end=f"{end:.6g}", end=f"{stop:.6g}n",
                receiver_measures="\n".join(measures),
                keep="\n".join(f'set hw_{name}_{point} = "$&{name}"' for name in names)).rstrip("\n"))
            echo += [f" {name}=$hw_{name}_{point}" for name in names]
        blocks.append(f'echo "hazewatch {point}{"".join(echo)}"')

    text = spice.render(
        "pair.sp", driver_label=driver.label, corner=corner.name,
        receiver_label=receiver.label if receiver is not None else f"{len(points)} lumped capacitors", vdd=f"{vdd:.6g}",
        models=config.models.resolve(), process=corner.process,
        includes="\n".join(f".include '{path}'" for path in includes), temp=corner.temp, method=config.method,
        reltol=f"{config.reltol:g}", driver="\n".join(driver_lines),
        receiver="\n".join(receiver_lines), points="\n".join(blocks))
    into = f"{receiver.label} loaded by {run.load} pF" if receiver else "lumped"
    label = f"pair {driver.label} into {into} {corner.name} {run.slew} ns"
    return spice.Deck(text=text, ids=ids, keys=keys(receiver is not None), osdi_folder=config.osdi,
                      cache_folder=config.build / "cache", runs_folder=config.build / "runs", label=label)


def _slew_levels(edge: str, vdd: float, thresholds: dict) -> tuple[float, float]:
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    return (lower, upper) if edge == "rise" else (upper, lower)


def settled(values: dict[str, float], run: Run, vdd: float, settle_pct: float) -> bool:
    """True when the driver's output, and the receiver's where there is one, sat at their new rails at the end."""
    bound = settle_pct / 100 * vdd
    for edge in EDGES:
        middle_edge = run.driver.output_edge(edge)
        if not abs(values[f"middle_level_{edge}"] - (vdd if middle_edge == "rise" else 0.0)) <= bound:
            return False
        if run.receiver is not None:
            out_edge = run.receiver.output_edge(middle_edge)
            if not abs(values[f"receiver_level_{edge}"] - (vdd if out_edge == "rise" else 0.0)) <= bound:
                return False
    return True


def measure(runs: list[Run], config: Config, header: KitHeader, jobs: int, stage: str) -> dict:
    """Figures in ns of every point of the runs, keyed by (run, lumped value or None) and then by name.

    A point whose measure fails or whose outputs have not settled runs again with twice the window, at
    most [measure] retries times, and then the study fails. No point is ever given a value it did not
    measure.
    """
    pending = [(run, (None,) if run.receiver is not None else run.lumped) for run in runs]
    found: dict = {}
    for attempt in range(config.retries + 1):
        if not pending:
            break

        # Build decks of bounded size
        decks, owners = [], []
        for run, values in pending:
            for offset in range(0, len(values), POINTS_PER_DECK):
                chunk = values[offset:offset + POINTS_PER_DECK]
                part = run if run.receiver is not None else Run(run.corner, run.driver, run.slew, lumped=tuple(chunk))
                decks.append(deck(config, header, part, 2.0 ** attempt))
                owners.append((run, chunk))

        # Keep the settled points and retry the others
        outcomes, _, _ = run_all(decks, jobs, f"{stage}, try {attempt + 1}")
        failed: dict = {}
        for (run, chunk), outcome in zip(owners, outcomes):
            for index, value in enumerate(chunk):
                figures = outcome.get(f"p{index}")
                if figures is None or not settled(figures, run, run.corner.vdd, config.settle_pct):
                    failed.setdefault(run, []).append(value)
                    continue
                found[(run, value)] = {name: number if "_level_" in name else number * 1e9
                                       for name, number in figures.items()}
        pending = [(run, tuple(values)) for run, values in failed.items()]
    if pending:
        lines = [f"{run.driver.label} into {run.receiver.label if run.receiver else 'lumped'} at {run.corner.name}, "
                 f"{run.slew} ns, {list(values)}" for run, values in pending]
        raise PairError("pair points failed after retries: " + "; ".join(lines))
    return found


def matched_value(points: list[tuple[float, float]], target: float) -> float:
    """The lumped capacitor whose driver delay equals target, linear between the two sweep points around it.

    points are (capacitance, delay) pairs; a target outside the delays they span raises, since the
    sweep must bracket every pair.
    """
    # Keep one of capacitors closer than the same-capacitor limit, which two pins' values may be
    ordered = []
    for value, delay in sorted(points):
        if not ordered or value - ordered[-1][0] >= SAME_CAPACITOR:
            ordered.append((value, delay))
    if len(ordered) < 2:
        raise PairError(f"a sweep needs two or more distinct capacitors, not {sorted(points)}")

    # Require the delay to grow over the whole sweep, so that one capacitor matches
    for (low, low_delay), (high, high_delay) in zip(ordered, ordered[1:]):
        if not low_delay < high_delay:
            raise PairError(f"the driver's delay does not grow from {low} to {high} pF: {low_delay} and "
                            f"{high_delay} ns")

    # Interpolate in the interval that holds the target
    for (low, low_delay), (high, high_delay) in zip(ordered, ordered[1:]):
        if low_delay <= target <= high_delay:
            return low + (high - low) * (target - low_delay) / (high_delay - low_delay)
    raise PairError(f"a delay of {target} ns lies outside the sweep's {ordered[0][1]} to {ordered[-1][1]} ns")


def choose(scores: dict[str, tuple[float, float]]) -> str:
    """The candidate of the least worst error, and of the least median error where two worst errors are equal."""
    if not scores:
        raise PairError("no candidate to choose from")
    for name, (worst, median) in scores.items():
        if not (math.isfinite(worst) and math.isfinite(median)):
            raise PairError(f"{name}: worst {worst} and median {median} are not figures")
    return min(scores, key=lambda name: scores[name])


@dataclass
class PairRow:
    """One input edge of one driver and receiver pair at one corner and input slew, times in ns.

    candidates gives each candidate's capacitor in pF, the driver's delay and slew into it, the error
    of that delay against the driver's into the real pin, and the error of the driver's delay plus the
    receiver's table delay at that slew and the receiver's load against the real pair.
    """

    corner: str
    driver: Stage
    receiver: Stage
    load: float
    slew: float
    input_edge: str
    driver_delay: float
    driver_slew: float
    receiver_delay: float
    candidates: dict[str, dict[str, float]]

    @property
    def receiver_edge(self) -> str:
        return self.driver.output_edge(self.input_edge)


@dataclass
class Study:
    rows: list[PairRow]
    scores: dict[str, tuple[float, float]]
    choice: str
    matched: dict[tuple[str, str, str], dict[str, float]]


def scope_stages(config: Config, cells: dict[str, KitCell], scope: str) -> tuple[list[Stage], list[Stage]]:
    """Drivers and receivers of the CI subset or of every cell and input pin."""
    named = {cell for cell, _ in config.pairs["ci_drivers"] + config.pairs["ci_receivers"]}
    if scope == "ci" and not named <= set(config.cells):
        raise PairError(f"the CI pairs name {', '.join(sorted(named - set(config.cells)))}, which the bench does not "
                        "characterise")
    if scope == "ci":
        return drivers(cells, config.pairs["ci_drivers"]), receivers(cells, config.pairs["ci_receivers"])
    if scope != "all":
        raise PairError(f"scope {scope!r}; give ci or all")
    pins = [(name, pin) for name in config.cells for pin in sorted(cells[name].pins)
            if cells[name].pins[pin].direction == "input"]
    return drivers(cells, pins), receivers(cells, pins)


def _receiver_table(tables: dict, stage: Stage, edge: str, where: str) -> Table:
    key = (stage.cell, stage.output, stage.pin, stage.state.when if stage.grouped else None)
    if key not in tables or f"cell_{edge}" not in tables[key]:
        raise PairError(f"{where} has no cell_{edge} table for {stage.label}")
    return tables[key][f"cell_{edge}"]


def study(config: Config, header: KitHeader, cells: dict[str, KitCell], scope: str, jobs: int,
          libraries: dict[str, Path]) -> Study:
    """Measure every pair of the scope at every corner and sweep slew, and score each candidate capacitance."""
    driver_stages, receiver_stages = scope_stages(config, cells, scope)
    report = capacitance.read_report(config.build / "reports" / "capacitance.csv")
    figures = {name: capacitance.pin_figures(report, name) for name in capacitance.DEFINITIONS}
    tables = {corner.name: liberty.read_tables(libraries[corner.name]) for corner in config.corners}
    receiver_pins = sorted({(stage.cell, stage.pin) for stage in receiver_stages})
    for corner in config.corners:
        for cell, pin in receiver_pins:
            if (corner.name, cell, pin) not in figures["swing"]:
                raise PairError(f"the capacitance report has no {cell} {pin} at {corner.name}")

    # Measure the real pairs and each driver into the sweep and the definitions' capacitors
    real_runs, lumped_runs = [], []
    for corner in config.corners:
        for driver in driver_stages:
            kit_cell = cells[driver.cell]
            slews = grid.anchors(kit_cell.slews, kit_cell.loads)["sweep"]["slews"]
            values = set()
            for cell, pin in receiver_pins:
                swing = figures["swing"][(corner.name, cell, pin)]
                values |= {round(share * max(swing.values()), 9) for share in SWEEP_SHARES}
                values |= {round(figures[name][(corner.name, cell, pin)][edge], 9)
                           for name in capacitance.DEFINITIONS for edge in EDGES}
            for slew in slews:
                real_runs += [Run(corner, driver, slew, receiver, load) for receiver in receiver_stages
                              for load in config.pairs["receiver_loads_pf"]]
                lumped_runs.append(Run(corner, driver, slew, lumped=tuple(sorted(values))))
    found = measure(real_runs + lumped_runs, config, header, jobs, "pairs")
    lumped: dict[tuple, dict[float, dict]] = {}
    for (run, value), result in found.items():
        if run.receiver is None:
            lumped.setdefault((run.corner.name, run.driver, run.slew), {})[value] = result

    # Find each pair's delay-matched capacitor and the median of each receiver pin and edge
    matched_pairs: dict[tuple[str, str, str, str], list[float]] = {}
    for run in real_runs:
        result = found[(run, None)]
        sweep = lumped[(run.corner.name, run.driver, run.slew)]
        for edge in EDGES:
            value = matched_value([(capacitor, into[f"driver_delay_{edge}"]) for capacitor, into in sweep.items()],
                                  result[f"driver_delay_{edge}"])
            key = (run.corner.name, run.receiver.cell, run.receiver.pin, run.driver.output_edge(edge))
            matched_pairs.setdefault(key, []).append(value)
    matched: dict[tuple[str, str, str], dict[str, float]] = {}
    for (corner_name, cell, pin, edge), values in matched_pairs.items():
        matched.setdefault((corner_name, cell, pin), {})[edge] = round(statistics.median(values), 9)

    # Measure each driver into the matched capacitors
    second = []
    for run in lumped_runs:
        values = {matched[(run.corner.name, cell, pin)][edge] for cell, pin in receiver_pins for edge in EDGES}
        second.append(Run(run.corner, run.driver, run.slew, lumped=tuple(sorted(values))))
    for (run, value), result in measure(second, config, header, jobs, "pairs, matched capacitors").items():
        lumped[(run.corner.name, run.driver, run.slew)][value] = result
    figures["matched"] = matched

    # Score every candidate on every pair and edge
    derate = header.slew_derate_from_library
    rows = []
    for run in real_runs:
        result = found[(run, None)]
        sweep = lumped[(run.corner.name, run.driver, run.slew)]
        for edge in EDGES:
            middle_edge = run.driver.output_edge(edge)
            table = _receiver_table(tables[run.corner.name], run.receiver,
                                    run.receiver.output_edge(middle_edge), str(libraries[run.corner.name]))
            real = result[f"driver_delay_{edge}"] + result[f"receiver_delay_{edge}"]
            candidates = {}
            for name in CANDIDATES:
                value = round(figures[name][(run.corner.name, run.receiver.cell, run.receiver.pin)][middle_edge], 9)
                into = sweep[value]
                delay, slew = into[f"driver_delay_{edge}"], into[f"driver_slew_{edge}"]
                stage = delay + grid.bilinear_extended(table, slew / derate, run.load)
                candidates[name] = {"capacitance": value, "driver_delay": delay, "driver_slew": slew,
                                    "driver_error_pct": 100 * (delay - result[f"driver_delay_{edge}"])
                                    / result[f"driver_delay_{edge}"],
                                    "error_pct": 100 * (stage - real) / real}
            rows.append(PairRow(run.corner.name, run.driver, run.receiver, run.load, run.slew, edge,
                                result[f"driver_delay_{edge}"], result[f"driver_slew_{edge}"],
                                result[f"receiver_delay_{edge}"], candidates))

    scores = score(rows)
    return Study(rows, scores, choose({name: scores[name] for name in capacitance.DEFINITIONS}), matched)


def score(rows: list[PairRow]) -> dict[str, tuple[float, float]]:
    """Worst and median size of each candidate's error in per cent over the rows."""
    if not rows:
        raise PairError("no pair was measured")
    return {name: (max(abs(row.candidates[name]["error_pct"]) for row in rows),
                   statistics.median(abs(row.candidates[name]["error_pct"]) for row in rows))
            for name in rows[0].candidates}


def candidate_library(text: str, figures: dict[tuple[str, str], dict[str, float]]) -> str:
    """A written library's text with each listed input pin's capacitances set to a candidate's, in pF.

    figures maps (cell, pin) to its rise and fall figure; capacitance becomes their mean. Every listed
    pin must be found with all three attributes.
    """
    # Set the listed pins' figures line by line
    lines, cell, pin, changed = [], None, None, {}
    for line in text.splitlines():
        words = line.replace("(", " ( ").replace(")", " ) ").split()
        if len(words) >= 4 and words[0] == "cell" and words[1] == "(":
            cell, pin = words[2].strip('"'), None
        elif len(words) >= 4 and words[0] == "pin" and words[1] == "(":
            pin = words[2].strip('"')
        elif (cell, pin) in figures and words and words[0] in ("capacitance", "rise_capacitance", "fall_capacitance"):
            entry = figures[(cell, pin)]
            value = {"capacitance": 0.5 * (entry["rise"] + entry["fall"]), "rise_capacitance": entry["rise"],
                     "fall_capacitance": entry["fall"]}[words[0]]
            indent = line[:len(line) - len(line.lstrip())]
            line = f"{indent}{words[0]} : {liberty.number(value)};"
            changed.setdefault((cell, pin), set()).add(words[0])
        lines.append(line)

    # Require every figure of every listed pin
    names = {"capacitance", "rise_capacitance", "fall_capacitance"}
    for key in figures:
        missing = names - changed.get(key, set())
        if missing:
            raise PairError(f"the library gives {key[0]} pin {key[1]} no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def write_rows(path: Path, rows: list[PairRow]) -> None:
    """Each pair and edge with its real figures and every candidate's, times in ns and capacitors in pF."""
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = ("capacitance", "driver_delay", "driver_slew", "driver_error_pct", "error_pct")
    columns = ["corner", "driver", "receiver", "load", "slew", "input_edge", "receiver_edge", "driver_delay",
               "driver_slew", "receiver_delay"] + [f"{name}_{figure}" for name in CANDIDATES for figure in figures]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row.corner, row.driver.label, row.receiver.label, row.load, row.slew, row.input_edge,
                             row.receiver_edge, f"{row.driver_delay:.6g}", f"{row.driver_slew:.6g}",
                             f"{row.receiver_delay:.6g}"]
                            + [f"{row.candidates[name][figure]:.6g}" for name in CANDIDATES for figure in figures])
