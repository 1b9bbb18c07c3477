"""Monte Carlo sigma at the centre anchors"""

import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import checks, characterize, grid, spice
from .characterize import Stats, TableSet
from .config import Config
from .kit import KitCell, KitHeader
from .library import Corner
from .netlist import series_source, shifted_netlist
from .pool import run_all
from .stress import Stress, union
from .sweep import stressed_set

MISMATCH = "mismatch"
DIE_TO_DIE = "die-to-die"

# The kit names each process's local mismatch section <process>_mismatch and its die-to-die section
# <process>_stat.
SECTION_SUFFIXES = {MISMATCH: "_mismatch", DIE_TO_DIE: "_stat"}

STAGES = {MISMATCH: "Monte Carlo mismatch", DIE_TO_DIE: "Monte Carlo die-to-die"}

POINT_KEYS = ["seed", "delay_first", "slew_first", "delay_second", "slew_second", "level_first", "level_second"]

SIGMA_COLUMNS = ["cell", "related_pin", "output", "when", "corner", "edge", "section", "samples", "mean_ns",
                 "sigma_ns", "sigma_over_mean_pct"]
SAMPLE_COLUMNS = ["cell", "related_pin", "output", "when", "corner", "edge", "section", "sample", "seed", "delay_ns"]

# The input ramp starts at this time in ns, as in the tables' decks
START_NS = 0.05


class MonteCarloError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    """One measured point of a sample: a side state at a corner, with the devices its series sources shift."""

    table_set: TableSet
    shifted: tuple[str, ...]


@dataclass
class Plan:
    """One deck: a cell at one supply in one section, its union netlist and every condition of each sample."""

    cell: KitCell
    index: int
    corner: Corner
    section: str
    kind: str
    netlist: Path
    devices: tuple[str, ...]
    conditions: list[Condition] = field(default_factory=list)

    @property
    def label(self) -> str:
        return f"{self.cell.name} {self.section} at {self.corner.vdd:g} V"


def seed(index: int, sample: int, step: int) -> int:
    """The seed of sample k of the cell with index c in the configuration: step x (c + 1) + k (finding DR24)."""
    if not 0 <= sample < step:
        raise MonteCarloError(f"sample {sample} lies outside the seed range of {step} samples a cell")
    return step * (index + 1) + sample


def sample_sigma(values: list[float]) -> float:
    """The sample standard deviation, with n - 1 in the denominator."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MonteCarloError(f"sigma needs at least two finite values, not {values!r}")
    mean = math.fsum(values) / len(values)
    return math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))


def section(corner: Corner, kind: str) -> str:
    return corner.process + SECTION_SUFFIXES[kind]


def centre(cell: KitCell) -> tuple[float, float]:
    return grid.anchors(cell.slews, cell.loads)["centre"]


def input_pins(cell: KitCell) -> list[str]:
    """Every input pin of a cell, each of which gets a source in the deck."""
    pins = sorted(pin.name for pin in cell.pins.values() if pin.direction == "input")
    if not pins:
        raise MonteCarloError(f"{cell.name} has no input pin")
    return pins


def union_netlist(config: Config, corner: Corner, cell: str, devices: tuple[str, ...]) -> Path:
    """The cell's netlist with a series gate source at 0 V on every device that any arc at the supply stresses."""
    fresh = config.netlist_path(cell)
    if not fresh.is_file():
        raise MonteCarloError(f"netlist {fresh} is missing; run signoff extract first")
    if not devices:
        return fresh
    path = config.build / "montecarlo" / "netlists" / f"{cell}.{corner.name}.spice"
    title = (f"{cell} at {corner.name}: series sources at 0 V on {' '.join(devices)}, set for each side state "
             "by the Monte Carlo deck")
    text = shifted_netlist(fresh.read_text(), cell, devices, 0.0, title)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def plans(sets: list[TableSet], stresses: list[Stress], config: Config, profile: str = "ci") -> list[Plan]:
    """The mismatch deck of each cell at each fresh corner's supply, and the die-to-die deck at its own corner.

    A mismatch deck measures every side state fresh and at each shifted corner of the same process,
    supply and temperature, so the fresh and aged figures of a sample share one draw. The die-to-die
    deck takes the first side state of each cell or every one, as the profile says.
    """
    result = []
    for fresh in [corner for corner in config.corners if not corner.shift_mv]:
        shifted = [corner for corner in config.corners if corner.shift_mv and config.fresh_twin(corner) == fresh]
        kinds = [MISMATCH] + ([DIE_TO_DIE] if fresh.name == config.montecarlo["die_to_die_corner"] else [])
        for index, name in enumerate(config.cells):
            fresh_sets = [table_set for table_set in sets if table_set.corner == fresh and table_set.cell.name == name]
            aged_sets = [table_set for table_set in sets if table_set.corner in shifted and table_set.cell.name == name]
            if not fresh_sets:
                raise MonteCarloError(f"{name} has no side state at {fresh.name}")
            devices = tuple(device for corner in shifted for device in union(stresses, corner.name, name))
            devices = tuple(dict.fromkeys(devices))
            netlist = union_netlist(config, fresh, name, devices)
            for kind in kinds:
                plan = Plan(fresh_sets[0].cell, index, fresh, section(fresh, kind), kind, netlist, devices)
                plan.conditions = [Condition(table_set, ()) for table_set in fresh_sets]
                if kind == DIE_TO_DIE and config.die_to_die_side_states(profile) == "first":
                    plan.conditions = plan.conditions[:1]
                if kind == MISMATCH:
                    plan.conditions += [Condition(table_set, tuple(stressed_set(stresses, table_set).devices)) for table_set in aged_sets]
                result.append(plan)
    return result


def _point(plan: Plan, number: int, sample: int, scale: float, pins: list[str], nodes: list[str], config: Config,
           header: KitHeader) -> str:
    """Two transients of one condition's centre anchor, one an input edge, each from its operating point."""
    condition = plan.conditions[number]
    table_set = condition.table_set
    corner = table_set.corner
    vdd = corner.vdd
    thresholds = header.thresholds
    slew, load = centre(table_set.cell)
    timing = characterize.bench_timing(slew, load, table_set.expected, table_set.state.sense, header, config)
    first, second = ("rise", "fall") if table_set.state.sense == "positive_unate" else ("fall", "rise")
    stops = {"first": START_NS + timing.window_first * scale, "second": START_NS + timing.window_second * scale}
    start, end = spice.ramp_times(START_NS, characterize.ramp(slew, header))

    # Hold the side pins and set every series source
    levels = dict(table_set.state.levels)
    lines = []
    for pin in pins:
        if pin == table_set.arc.related_pin:
            continue
        if pin not in levels:
            raise MonteCarloError(f"{table_set.label}: side state gives no level for input {pin}")
        level = f"{vdd if levels[pin] else 0:.6g}"
        lines.append(f"alter @vin_{pin}[pwl] = [ 0 {level} 1n {level} ]")
    for device in plan.devices:
        volts = corner.shift_mv / 1000 if device in condition.shifted else 0.0
        lines.append(f"alter @v.xdut.{series_source(device).lower()}[dc] = {volts:g}")

    # Read each inner node at the end of each window
    inner = {"first": [], "second": []}
    keep, echo = [], []
    for index, node in enumerate(nodes):
        for edge in ("first", "second"):
            inner[edge].append(f"meas tran inner_{edge}_{index} find v(xdut.{node}) at={stops[edge]:.6g}n")
        keep.append(f'set hw_inner_first_{index} = "$&inner_first_{index}"')
        echo.append(f" inner_first_{index}=$hw_inner_first_{index} inner_second_{index}=$&inner_second_{index}")

    start_first, end_first = characterize.slew_levels(first, vdd, header)
    start_second, end_second = characterize.slew_levels(second, vdd, header)
    return spice.render(
        "montecarlo_point.sp", id=point_id(sample, number), label=table_set.label, levels="\n".join(lines),
        pin=table_set.arc.related_pin, output=table_set.arc.output, vdd=f"{vdd:.6g}",
        t1=start, ramp_end=end, load=f"{load}p",
        seed=seed(plan.index, sample, config.montecarlo["seed_step"]),
        step_first=f"{stops['first'] / 4000:.6g}n", end_first=f"{stops['first'] * (1 + 1 / 4000):.6g}n",
        stop_first=f"{stops['first']:.6g}n", step_second=f"{stops['second'] / 4000:.6g}n",
        end_second=f"{stops['second'] * (1 + 1 / 4000):.6g}n", stop_second=f"{stops['second']:.6g}n",
        max_step=f"{timing.max_step:.6g}n",
        input_mid=f"{thresholds['input_threshold_pct_rise'] / 100 * vdd:.6g}",
        output_mid=f"{thresholds[f'output_threshold_pct_{first}'] / 100 * vdd:.6g}",
        output_first=first, output_second=second,
        output_start_first=f"{start_first:.6g}", output_end_first=f"{end_first:.6g}",
        output_start_second=f"{start_second:.6g}", output_end_second=f"{end_second:.6g}",
        inner_first="\n".join(inner["first"]), inner_second="\n".join(inner["second"]),
        inner_first_keep="\n".join(keep), inner_echo="".join(echo)).rstrip("\n")


def point_id(sample: int, number: int) -> str:
    return f"sample{sample}_point{number}"


def deck(plan: Plan, requests: dict[int, list[int]], scale: float, config: Config, header: KitHeader) -> spice.Deck:
    """The deck of a plan's requested samples, each with its requested conditions, at a window scale.

    Each sample sets its seed and reloads the circuit with mc_source, which draws every device again
    exactly as a deck of that one seed would, and then runs its points.
    """
    fresh_text = config.netlist_path(plan.cell.name).read_text()
    ports = characterize.port_order(fresh_text, plan.cell.name)

    # Require a series source on every device that a point shifts
    statements = characterize.subcircuit(plan.netlist.read_text(), plan.cell.name)[1]
    sources = {words[0].lower() for words in statements}
    missing = [device for device in plan.devices if series_source(device).lower() not in sources]
    if missing:
        raise MonteCarloError(f"{plan.netlist} holds no series source on {', '.join(missing)}")
    pins = input_pins(plan.cell)
    outputs = sorted({condition.table_set.arc.output for condition in plan.conditions})
    nodes = characterize.inner_nodes(fresh_text, plan.cell.name)
    samples, ids = [], []
    for sample in sorted(requests):
        points = []
        for number in requests[sample]:
            points.append(_point(plan, number, sample, scale, pins, nodes, config, header))
            ids.append(point_id(sample, number))
        samples.append(spice.render("montecarlo_sample.sp", sample=sample,
                                    seed=seed(plan.index, sample, config.montecarlo["seed_step"]),
                                    points="\n".join(points)).rstrip("\n"))
    seeds = [seed(plan.index, sample, config.montecarlo["seed_step"]) for sample in sorted(requests)]
    text = spice.render(
        "montecarlo.sp", cell=plan.cell.name, vdd=f"{plan.corner.vdd:.6g}", section=plan.section,
        seeds=f"{seeds[0]} to {seeds[-1]}" if seeds else "none", models=config.models.resolve(),
        netlist=plan.netlist.resolve(), temp=plan.corner.temp, method=config.method, reltol=f"{config.reltol:g}",
        inputs="\n".join(f"Vin_{pin} {pin} 0 PWL(0 0 1n 0)" for pin in pins),
        loads="\n".join(f"Cload_{output} {output} 0 1f" for output in outputs), ports=" ".join(ports),
        samples="\n".join(samples))
    keys = POINT_KEYS + characterize.inner_keys(nodes)
    return spice.Deck(text=text, ids=ids, keys=keys, osdi_folder=config.osdi, cache_folder=config.build / "cache",
                      runs_folder=config.build / "runs", label=f"{plan.label}, {len(requests)} samples")


def delays(values: dict[str, float], sense: str) -> dict[str, float]:
    """The rise and fall delay of one measured point in ns."""
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    return {f"cell_{first}": values["delay_first"] * 1e9, f"cell_{second}": values["delay_second"] * 1e9}


def accept(plan: Plan, sample: int, number: int, values: dict[str, float] | None, config: Config) -> bool:
    """Whether a point printed its sample's seed, measured both edges and settled within both windows."""
    if values is None:
        return False
    if values["seed"] != seed(plan.index, sample, config.montecarlo["seed_step"]):
        return False
    table_set = plan.conditions[number].table_set
    first = "rise" if table_set.state.sense == "positive_unate" else "fall"
    if not characterize.settled(values, first, table_set.corner.vdd, config.settle_pct):
        return False
    return all(value > 0 for value in delays(values, table_set.state.sense).values())


def measure(plans: list[Plan], samples: int, config: Config, header: KitHeader, jobs: int, stats: Stats,
            stage: str) -> dict[tuple[int, int, int], dict[str, float]]:
    """Every condition of every sample of every plan, keyed by plan, sample and condition.

    A point that fails or has not settled runs again in the same sample, so with the same draw, with
    twice the window, at most [measure] retries times. A point that still fails fails the run, and no
    sample is ever dropped.
    """
    start = time.monotonic()
    pending = {index: {sample: list(range(len(plan.conditions))) for sample in range(samples)}
               for index, plan in enumerate(plans)}
    found: dict[tuple[int, int, int], dict[str, float]] = {}
    total = sum(samples * len(plan.conditions) for plan in plans)
    tries = ran = reloads = 0
    cpu = 0.0
    for attempt in range(config.retries + 1):
        if not pending:
            break
        scale = 2.0 ** attempt
        keys = sorted(pending)
        decks = [deck(plans[index], pending[index], scale, config, header) for index in keys]
        tries += sum(len(numbers) for index in keys for numbers in pending[index].values())
        reloads += sum(len(pending[index]) for index in keys)
        outcomes, seconds, simulated = run_all(decks, jobs, f"{stage}, try {attempt + 1}")
        cpu += seconds
        ran += simulated

        # Keep the good points and ask again for the rest
        failed: dict[int, dict[int, list[int]]] = {}
        for index, outcome in zip(keys, outcomes):
            plan = plans[index]
            for sample, numbers in pending[index].items():
                for number in numbers:
                    values = outcome.get(point_id(sample, number))
                    if accept(plan, sample, number, values, config):
                        found[(index, sample, number)] = delays(values, plan.conditions[number].table_set.state.sense)
                    else:
                        failed.setdefault(index, {}).setdefault(sample, []).append(number)
        pending = failed

    # Fail on any point that never measured
    if pending:
        lines = [f"{plans[index].conditions[number].table_set.label} in sample {sample} (seed "
                 f"{seed(plans[index].index, sample, config.montecarlo['seed_step'])})"
                 for index in sorted(pending) for sample, numbers in sorted(pending[index].items()) for number in numbers]
        raise MonteCarloError(f"{stage}: {len(lines)} points failed after retries: " + "; ".join(lines[:20]))
    redrawn(plans, samples, found)
    stats.add(stage, total, tries, ran, time.monotonic() - start, cpu)
    print(f"{stage}: {total} points in {len(plans)} decks, {reloads} reloads", file=sys.stderr)
    return found


def redrawn(plans: list[Plan], samples: int, found: dict) -> None:
    """Refuse a deck in which two following samples gave every point the same delays.

    A sample whose setseed or mc_source did not run would measure the draw before it again, and the
    seed printed on each line would not show it.
    """
    for index, plan in enumerate(plans):
        for sample in range(1, samples):
            numbers = range(len(plan.conditions))
            if all(found[(index, sample, number)] == found[(index, sample - 1, number)] for number in numbers):
                raise MonteCarloError(f"{plan.label}: samples {sample - 1} and {sample} measured the same delays at "
                                      "every point, so the second drew nothing new")


def sample_rows(plans: list[Plan], samples: int, found: dict, config: Config) -> list[dict]:
    """One row for every delay of every sample."""
    rows = []
    for index, plan in enumerate(plans):
        for number, condition in enumerate(plan.conditions):
            table_set = condition.table_set
            for sample in range(samples):
                for table, delay in sorted(found[(index, sample, number)].items()):
                    rows.append({"cell": table_set.cell.name, "related_pin": table_set.arc.related_pin,
                                 "output": table_set.arc.output, "when": table_set.state.when or "",
                                 "corner": table_set.corner.name, "edge": table.removeprefix("cell_"),
                                 "section": plan.section, "sample": sample,
                                 "seed": seed(plan.index, sample, config.montecarlo["seed_step"]), "delay_ns": delay})
    return rows


def sigma_rows(rows: list[dict]) -> list[dict]:
    """The mean and sample sigma of each side state, corner, edge and section over its samples."""
    groups: dict[tuple, list[float]] = {}
    for row in rows:
        key = tuple(row[column] for column in SIGMA_COLUMNS[:7])
        groups.setdefault(key, []).append(row["delay_ns"])
    result = []
    for key, values in groups.items():
        mean = math.fsum(values) / len(values)
        sigma = sample_sigma(values)
        if not sigma > 0:
            raise MonteCarloError(f"{' '.join(str(part) for part in key)}: {len(values)} samples with a sigma of 0")
        result.append({**dict(zip(SIGMA_COLUMNS[:7], key)), "samples": len(values), "mean_ns": mean,
                       "sigma_ns": sigma, "sigma_over_mean_pct": sigma / mean * 100})
    return result


def run(sets: list[TableSet], stresses: list[Stress], config: Config, header: KitHeader, jobs: int,
        stats: Stats, profile: str = "ci") -> tuple[list[dict], list[dict]]:
    """Measure the mismatch and die-to-die samples and return their sample rows and sigma rows."""
    samples = config.montecarlo["samples"]
    every = plans(sets, stresses, config, profile)
    rows = []
    for kind in (MISMATCH, DIE_TO_DIE):
        chosen = [plan for plan in every if plan.kind == kind]
        points = sum(len(plan.conditions) for plan in chosen)
        print(f"{STAGES[kind]}: {samples} samples of {points} centre anchors in {len(chosen)} decks",
              file=sys.stderr)
        found = measure(chosen, samples, config, header, jobs, stats, STAGES[kind])
        rows += sample_rows(chosen, samples, found, config)
    return rows, sigma_rows(rows)


def write_samples(path: Path, rows: list[dict]) -> None:
    checks.write_rows(path, rows, SAMPLE_COLUMNS)


def write_sigma(path: Path, rows: list[dict]) -> None:
    checks.write_rows(path, rows, SIGMA_COLUMNS)


def summary_lines(rows: list[dict]) -> list[str]:
    """The largest sigma of each cell, corner, section and edge over its side states."""
    largest: dict[tuple, dict] = {}
    for row in rows:
        key = (row["cell"], row["corner"], row["section"], row["edge"])
        if key not in largest or row["sigma_ns"] > largest[key]["sigma_ns"]:
            largest[key] = row
    lines = [f"{'cell':16} {'corner':12} {'section':16} {'edge':5} {'group':22} {'mean ps':>8} {'sigma ps':>9} "
             f"{'sigma %':>8}"]
    if any(row["section"].endswith(SECTION_SUFFIXES[DIE_TO_DIE]) for row in rows):
        lines.insert(0, "The die-to-die rows leave out the PMOS mobility spread, since the kit's statistical file draws "
                        "no sg13g2_lv_pmos_muew (its line lacks a comma).")
    for key in sorted(largest):
        row = largest[key]
        group = f"{row['related_pin']}->{row['output']} [{row['when'] or '-'}]"
        lines.append(f"{row['cell']:16} {row['corner']:12} {row['section']:16} {row['edge']:5} {group:22} "
                     f"{row['mean_ns'] * 1000:8.2f} {row['sigma_ns'] * 1000:9.3f} {row['sigma_over_mean_pct']:8.2f}")
    return lines
