"""Own check of every written input capacitance against a second simulation"""

import math
from pathlib import Path

from . import capacitance, characterize, checks, grid, liberty, spice
from .config import Config
from .kit import KitCell, KitHeader
from .library import Corner
from .logic import Arc, SideState, derive_arcs
from .pool import run_all

EDGES = ("rise", "fall")

# The check's own numerics, apart from the bench's: gear integration and a step of at most a
# hundredth of the input ramp or 2 ps
STEPS_PER_RAMP = 100
LARGEST_STEP_NS = 0.002

# Each transient runs the input ramp and then 2 ns and ten times the load over max_capacitance in ns,
# times the try's window
SETTLE_NS = 2.0
SETTLE_NS_PER_SHARE = 10.0

COLUMNS = ["corner", "cell", "pin", "edge", "written", "simulated", "error_pct"]


class CheckError(Exception):
    pass


def deck(config: Config, header: KitHeader, corner: Corner, cell: KitCell, arc: Arc, state: SideState,
         window: float = 1.0) -> spice.Deck:
    """Both input edges of one side state at the cell's capacitance point, each from its operating point."""
    netlist = config.arc_netlist(corner, cell.name, arc.related_pin, arc.output, state.when)
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} is missing; run signoff extract first, and hazewatch netlists for a "
                         "shifted corner")
    ports = characterize.port_order(netlist.read_text(), cell.name)
    levels = dict(state.levels)
    vdd = corner.vdd
    thresholds = header.thresholds

    # Drive the pin through the probe and hold the side pins
    nodes = ["probe_out" if port == arc.related_pin else f"side_{port}" if port in levels else port for port in ports]
    instance = [f"Xcell {' '.join(nodes)} {cell.name}"]
    instance += [f"Vside_{pin} side_{pin} 0 {vdd if level else 0}" for pin, level in state.levels]

    # Run the rising and the falling input edge
    load = grid.anchors(cell.slews, cell.loads)["centre"][1]
    ramp = characterize.ramp(characterize.MIDDLE_SLEW, header)
    t1 = 0.05
    stop = t1 + ramp + window * (SETTLE_NS + SETTLE_NS_PER_SHARE * load / cell.max_capacitance)
    max_step = min(ramp / STEPS_PER_RAMP, LARGEST_STEP_NS)
    start, end = spice.ramp_times(t1, ramp)
    edges, echo = [], []
    for edge, name in zip(EDGES, ("first", "second")):
        output_edge = edge if state.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        names = [f"{key}_{name}" for key in ("charge", "charge_half", "charge_switch", "level_switch", "output_level")]
        levels_before_after = (0, vdd) if edge == "rise" else (vdd, 0)
        edges.append(spice.render(
            "capacitance_edge.sp", id="p0", edge=edge, name=name, before=f"{levels_before_after[0]:.6g}",
            after=f"{levels_before_after[1]:.6g}", ramp_end=end, step=f"{stop / 4000:.6g}n",
            stop=f"{stop * (1 + 1 / 4000):.6g}n", max_step=f"{max_step:.6g}n", t1=start, end=f"{stop:.6g}n",
            input_mid=f"{thresholds['input_threshold_pct_rise'] / 100 * vdd:.6g}", output=arc.output,
            output_mid=f"{thresholds[f'output_threshold_pct_{output_edge}'] / 100 * vdd:.6g}",
            output_edge=output_edge,
            keep="\n".join(f'set hw_{key} = "$&{key}"' for key in names)).rstrip("\n"))
        echo += [f" {key}=$hw_{key}" for key in names]

    text = spice.render(
        "capacitance.sp", cell=cell.name, pin=arc.related_pin, output=arc.output, state=state.when or "none",
        corner=corner.name, vdd=f"{vdd:.6g}", models=config.models.resolve(), process=corner.process,
        netlist=netlist.resolve(), temp=corner.temp, instance="\n".join(instance), load=f"{load!r}p",
        edges="\n".join(edges), echo="".join(echo))
    keys = [f"{key}_{name}" for name in ("first", "second")
            for key in ("charge", "charge_half", "charge_switch", "level_switch", "output_level")]
    return spice.Deck(text=text, ids=["p0"], keys=keys, osdi_folder=config.osdi, cache_folder=config.build / "cache",
                      runs_folder=config.build / "runs",
                      label=f"capacitance {cell.name} {arc.related_pin}->{arc.output} [{state.when or 'no side pins'}] "
                            f"{corner.name}")


def _settled(values: dict[str, float], sense: str, vdd: float, settle_pct: float) -> bool:
    after_rise = vdd if sense == "positive_unate" else 0.0
    bound = settle_pct / 100 * vdd
    return (abs(values["output_level_first"] - after_rise) <= bound
            and abs(values["output_level_second"] - (vdd - after_rise)) <= bound)


def simulate(config: Config, header: KitHeader, cells: dict[str, KitCell], corners: list[Corner], jobs: int,
             definition: str) -> dict[tuple[str, str, str], dict[str, float]]:
    """Rise and fall capacitance in pF of every input pin by one definition, the largest over its side states.

    A side state whose output has not settled or whose measure fails runs again with twice the window,
    at most [measure] retries times, and then the check fails.
    """
    states = [(corner, cells[name], arc, state) for corner in corners for name in config.cells
              for arc in derive_arcs(cells[name]) for state in arc.states]
    figures: dict[tuple[str, str, str], dict[str, float]] = {}
    pending = list(range(len(states)))
    for attempt in range(config.retries + 1):
        if not pending:
            break
        decks = [deck(config, header, *states[index], 2.0 ** attempt) for index in pending]
        outcomes, _, _ = run_all(decks, jobs, f"capacitance check, try {attempt + 1}")
        failed = []
        for index, outcome in zip(pending, outcomes):
            corner, cell, arc, state = states[index]
            values = outcome.get("p0")
            if values is None or not _settled(values, state.sense, corner.vdd, config.settle_pct):
                failed.append(index)
                continue
            rise, fall = capacitance.definitions(values, corner.vdd, header)[definition]
            if not (rise > 0 and fall > 0):
                raise CheckError(f"{decks[pending.index(index)].label}: rise {rise} and fall {fall} pF; a figure "
                                 "that is not positive means a probe the wrong way round, not a capacitance")
            key = (corner.name, cell.name, arc.related_pin)
            entry = figures.setdefault(key, {"rise": rise, "fall": fall})
            entry["rise"], entry["fall"] = max(entry["rise"], rise), max(entry["fall"], fall)
        pending = failed
    if pending:
        labels = [f"{states[index][1].name} {states[index][2].related_pin} [{states[index][3].when or 'no side pins'}] "
                  f"{states[index][0].name}" for index in pending]
        raise CheckError("capacitance check points failed after retries: " + "; ".join(labels))
    return figures


def written(libraries: dict[str, Path]) -> dict[tuple[str, str, str], dict[str, float]]:
    """Rise and fall capacitance in pF of every input pin of the written libraries, by corner.

    An input pin without both figures, or a library that cannot be read, raises.
    """
    figures = {}
    for corner_name, path in libraries.items():
        try:
            pins = liberty.read_pins(path)
        except (OSError, ValueError) as error:
            raise CheckError(f"{path}: {error}") from error
        for cell, directions in pins.directions.items():
            for pin, direction in directions.items():
                if direction != "input":
                    continue
                given = pins.capacitances[cell].get(pin, {})
                if "rise_capacitance" not in given or "fall_capacitance" not in given:
                    raise CheckError(f"{path}: {cell} pin {pin} has no rise_capacitance and fall_capacitance")
                figures[(corner_name, cell, pin)] = {"rise": given["rise_capacitance"],
                                                     "fall": given["fall_capacitance"]}
    return figures


def compare(found: dict[tuple[str, str, str], dict[str, float]],
            simulated: dict[tuple[str, str, str], dict[str, float]], limit_pct: float) -> tuple[list[dict], list[str]]:
    """Every written figure beside its second simulation, and a failure for each past limit_pct or not simulated."""
    rows, failures = [], []
    for key in sorted(found):
        if key not in simulated:
            failures.append(f"{' '.join(key)}: no second simulation")
            continue
        for edge in EDGES:
            value, reference = found[key][edge], simulated[key][edge]
            if not (math.isfinite(value) and value > 0 and math.isfinite(reference) and reference > 0):
                failures.append(f"{' '.join(key)} {edge}_capacitance of {value} pF against {reference} pF")
                continue
            error = 100 * (value - reference) / reference
            rows.append({"corner": key[0], "cell": key[1], "pin": key[2], "edge": edge, "written": value,
                         "simulated": reference, "error_pct": error})
            if abs(error) > limit_pct:
                failures.append(f"{' '.join(key)} {edge}_capacitance {value * 1000:.4f} fF against "
                                f"{reference * 1000:.4f} fF, {error:+.2f} % past {limit_pct} %")
    if not rows and not failures:
        failures.append("no input pin was compared")
    return rows, failures


def write_rows(path: Path, rows: list[dict]) -> None:
    checks.write_rows(path, [{key: f"{row[key]:.6g}" if isinstance(row[key], float) else row[key] for key in COLUMNS}
                             for row in rows], COLUMNS)
