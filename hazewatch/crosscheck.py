"""Ageing cross-check: the series gate sources against a delvto copy of the kit's PMOS"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import characterize, grid, kit, netlist, spice
from .characterize import CharacterizationError, Stats, TableSet, subcircuit, transistors
from .config import Config
from .kit import KitCell, KitError
from .library import Corner
from .logic import Arc, LogicError, SideState, derive_arcs
from .netlist import NetlistError
from .pool import run_all
from .stress import Stress, StressError

MODEL_FILE = "sg13g2_moslv_mod.lib"
KIT_SUBCIRCUIT = "sg13_lv_pmos"
COPY_SUBCIRCUIT = "sg13_lv_pmos_delvto"
SHIFT_PARAMETER = "shift"

# The threshold sweep runs |VGS| from 0 to the supply in steps of this many volts
SWEEP_STEP_V = 0.001

# The copy at shift 0 runs the kit's own equations, and the series source moves the gate by a whole
# number of sweep steps, so both readings match the kit's to the printed digits. The bound leaves
# room for rounding alone.
READING_BOUND_V = 1e-6

# The search brackets delvto between these values and stops within the tolerance of the target shift
SEARCH_LOW_V = 0.0
SEARCH_HIGH_V = 0.2
SEARCH_TOLERANCE_V = 1e-5
SEARCH_ITERATIONS = 30

DELVTO_ZERO = re.compile(r"\bdelvto\s*=\s*0(?![\w.])", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*)\.(?:include|inc)\s+(?:'([^']+)'|\"([^\"]+)\"|(\S+))\s*$", re.IGNORECASE)
SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


class CrosscheckError(Exception):
    pass


def spice_number(text: str) -> float:
    """A SPICE value such as 1.12u, with its scale letter."""
    match = SPICE_VALUE.fullmatch(text.strip().lower())
    if not match:
        raise CrosscheckError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES[match.group(2)]


# Subcircuit copy

def copy_subcircuit(model_text: str, model_folder: Path, source: str) -> str:
    """The kit's PMOS subcircuit renamed, with a shift parameter in every delvto and its includes by absolute path.

    Every OSDI instance of the subcircuit must pass delvto=0, and no other delvto may stand in it.
    """
    lines = model_text.splitlines()
    words = [[word.lower() for word in line.split()[:2]] for line in lines]

    # Find the subcircuit
    start = next((index for index, first in enumerate(words) if first == [".subckt", KIT_SUBCIRCUIT]), None)
    if start is None:
        raise CrosscheckError(f"{source}: no subcircuit {KIT_SUBCIRCUIT}")
    end = next((index for index in range(start + 1, len(lines)) if words[index][:1] == [".ends"]), None)
    if end is None:
        raise CrosscheckError(f"{source}: subcircuit {KIT_SUBCIRCUIT} has no .ends")
    body = lines[start:end + 1]

    # Rename it and add the shift
    header = 1
    while header < len(body) and body[header].lstrip().startswith("+"):
        header += 1
    words = body[0].split()
    words[1] = COPY_SUBCIRCUIT
    copied = [" ".join(words), *body[1:header], f"+ {SHIFT_PARAMETER}=0"]

    # Replace delvto and include paths
    instances = replaced = 0
    for line in body[header:]:
        words = line.split()
        if words and words[0][0] in "Nn":
            instances += 1
        include = INCLUDE.match(line)
        if include:
            name = next(group for group in include.groups()[1:] if group)
            path = Path(name) if Path(name).is_absolute() else model_folder / name
            if not path.is_file():
                raise CrosscheckError(f"{source}: {KIT_SUBCIRCUIT} includes {name}, which is not at {path}")
            line = f"{include.group(1)}.include '{path.resolve()}'"
        line, count = DELVTO_ZERO.subn(f"delvto='{SHIFT_PARAMETER}'", line)
        replaced += count
        copied.append(line)
    standing = sum(len(re.findall(r"\bdelvto\b", line, re.IGNORECASE)) for line in body)
    if replaced == 0:
        raise CrosscheckError(f"{source}: {KIT_SUBCIRCUIT} has no delvto=0 line")
    if replaced != standing or replaced != instances:
        raise CrosscheckError(f"{source}: {KIT_SUBCIRCUIT} has {instances} instances and {standing} delvto "
                              f"settings, of which {replaced} read delvto=0; each instance must pass delvto=0 once")
    title = (f"* {COPY_SUBCIRCUIT}: test-only copy of {KIT_SUBCIRCUIT} from {source} for the ageing cross-check, "
             f"with delvto set by {SHIFT_PARAMETER}")
    return "\n".join([title, *copied]) + "\n"


def write_subcircuit(model_file: Path, folder: Path) -> Path:
    """Write the delvto copy of the PMOS subcircuit of a model file into a folder."""
    if not model_file.is_file():
        raise CrosscheckError(f"model file {model_file} is missing")
    text = copy_subcircuit(model_file.read_text(), model_file.parent, str(model_file))
    path = folder / f"{COPY_SUBCIRCUIT}.lib"
    folder.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def input_pmos(text: str, cell: str, input_pin: str) -> tuple[str, ...]:
    """Every PMOS of a single-input cell, each of which must take its gate from that input.

    A PMOS on the input rests low before a rising input and so is stressed in the arc. A PMOS on any
    other net would need the stress analysis to tell whether it is stressed, and the copy must not
    lean on what it checks.
    """
    devices = [device for device in transistors(text, cell) if device.kind == "pmos"]
    if not devices:
        raise CrosscheckError(f"{cell}: no PMOS in the netlist")
    others = [f"{device.name} (gate {device.gate})" for device in devices if device.gate != input_pin]
    if others:
        raise CrosscheckError(f"{cell}: PMOS {', '.join(others)} are not driven by the single input {input_pin}, so "
                              "the copy cannot tell the stressed set without the stress analysis")
    return tuple(device.name for device in devices)


def copy_netlist(text: str, cell: str, devices: tuple[str, ...], subcircuit_file: Path, delvto: float,
                 title: str) -> str:
    """The fresh netlist with the named PMOS of the cell calling the delvto copy at the given value.

    Every other line, each other PMOS included, stays as it is.
    """
    kinds = {device.name: device.kind for device in transistors(text, cell)}
    if not devices:
        raise CrosscheckError(f"{cell}: no device named for the delvto copy")
    unknown = [name for name in devices if name not in kinds]
    if unknown:
        raise CrosscheckError(f"{cell}: no transistor {', '.join(unknown)} in the netlist, which holds "
                              f"{' '.join(kinds) or 'none'}")
    others = [f"{name} ({kinds[name]})" for name in devices if kinds[name] != "pmos"]
    if others:
        raise CrosscheckError(f"{cell}: {', '.join(others)} are not PMOS, and the copy stands for {KIT_SUBCIRCUIT} "
                              "alone")
    names = set(devices)

    # Rewrite the named PMOS lines
    lines, inside, moved = [f"* {title}", f".include '{subcircuit_file.resolve()}'"], False, set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        if inside and words and words[0] in names:
            if KIT_SUBCIRCUIT not in words:
                raise CrosscheckError(f"{cell}: the line of {words[0]} does not name {KIT_SUBCIRCUIT}: {line}")
            words[words.index(KIT_SUBCIRCUIT)] = COPY_SUBCIRCUIT
            lines.append(" ".join(words + [f"{SHIFT_PARAMETER}={delvto:.9g}"]))
            moved.add(words[0])
            continue
        lines.append(line)
    if moved != names:
        raise CrosscheckError(f"{cell}: PMOS {sorted(names - moved)} were not found in the subcircuit")
    return "\n".join(lines) + "\n"


def _write_text(path: Path, text: str) -> None:
    """Write a file whose text would change, and leave it as it is otherwise."""
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


# Threshold readings

def sweep_curve(outcome: dict, count: int) -> list[tuple[float, float]]:
    """The (|VGS|, |ID|) points of one sweep in order; a point without a value raises."""
    curve = []
    for index in range(count):
        values = outcome.get(f"s{index}")
        if values is None:
            raise CrosscheckError(f"sweep point s{index} of {count} has no value")
        curve.append((values["vsg"], abs(values["current"])))
    return curve


def crossing(curve: list[tuple[float, float]], current: float) -> float:
    """|VGS| at which |ID| first reaches current, interpolated linearly between two sweep points."""
    if len(curve) < 2:
        raise CrosscheckError(f"a sweep of {len(curve)} points has no interval")
    for (low, _), (high, _) in zip(curve, curve[1:]):
        if not high > low:
            raise CrosscheckError(f"the sweep does not rise at {low} V to {high} V")
    if curve[0][1] >= current:
        raise CrosscheckError(f"|ID| is {curve[0][1]:.4g} A at the first sweep point, already past {current:.4g} A")

    # Interpolate in the first interval that reaches the current
    for (low_volts, low_current), (high_volts, high_current) in zip(curve, curve[1:]):
        if high_current >= current:
            share = (current - low_current) / (high_current - low_current)
            return low_volts + share * (high_volts - low_volts)
    raise CrosscheckError(f"|ID| never reaches {current:.4g} A; it ends at {curve[-1][1]:.4g} A at |VGS| "
                          f"{curve[-1][0]:g} V")


@dataclass
class Search:
    """A delvto found, the threshold shift it gives and the iterations it took."""

    value: float
    shift: float
    iterations: int


def find_delvto(shift_at, target: float, low: float, high: float, tolerance: float, iterations: int) -> Search:
    """The delvto whose threshold shift lies within tolerance of target, by regula falsi in a bracket.

    shift_at(delvto) gives the shift. The two ends are read first, and each further reading counts
    as an iteration; past the limit the search raises.
    """
    low_error = shift_at(low) - target
    high_error = shift_at(high) - target
    if low_error * high_error > 0:
        raise CrosscheckError(f"delvto from {low:g} to {high:g} V shifts the threshold by {low_error + target:.6g} to "
                              f"{high_error + target:.6g} V, which does not hold {target:g} V")
    for value, error in ((low, low_error), (high, high_error)):
        if abs(error) <= tolerance:
            return Search(value, error + target, 0)

    # Halve the error at the end that stays when the other end moves twice running (Illinois), so
    # that a curved shift still closes in from both sides.
    moved = ""
    for count in range(1, iterations + 1):
        value = high - high_error * (high - low) / (high_error - low_error)
        error = shift_at(value) - target
        if abs(error) <= tolerance:
            return Search(value, error + target, count)
        if (error > 0) == (high_error > 0):
            high, high_error = value, error
            if moved == "high":
                low_error /= 2
            moved = "high"
        else:
            low, low_error = value, error
            if moved == "low":
                high_error /= 2
            moved = "low"
    raise CrosscheckError(f"no delvto within {tolerance * 1000:g} mV of a {target * 1000:g} mV shift after "
                          f"{iterations} iterations; the bracket closed to {low:.6g} to {high:.6g} V")


def device_parameters(text: str, cell: str, device: str | None = None) -> tuple[str, list[str], float, float]:
    """Name, instance parameters, W and L in metres of a PMOS of the cell, by default its first."""
    devices = [found for found in transistors(text, cell) if found.kind == "pmos"]
    if not devices:
        raise CrosscheckError(f"{cell}: no PMOS in the netlist")
    if device is not None and device not in {found.name for found in devices}:
        raise CrosscheckError(f"{cell}: no PMOS {device} in the netlist")
    name = device or devices[0].name
    words = next(words for words in subcircuit(text, cell)[1] if words[0] == name)
    parameters = [word for word in words if "=" in word]
    values = {word.partition("=")[0].lower(): word.partition("=")[2] for word in parameters}
    if "m" in values:
        raise CrosscheckError(f"{cell}: {name} carries m={values['m']}, which the threshold's W / L would not count")
    if "w" not in values or "l" not in values:
        raise CrosscheckError(f"{cell}: {name} gives no w and l")
    return name, parameters, spice_number(values["w"]), spice_number(values["l"])


@dataclass(frozen=True)
class Route:
    """One way to run the PMOS in the threshold deck."""

    label: str
    delvto: float | None = None
    series_v: float = 0.0


def sweep_count(vdd: float) -> int:
    return round(vdd / SWEEP_STEP_V) + 1


def threshold_deck(config: Config, corner: Corner, route: Route, parameters: list[str], copy_file: Path) -> spice.Deck:
    """One DC sweep of |VGS| of a single PMOS, its source and bulk at the corner's supply."""
    vds = config.ageing["threshold_vds_v"]
    copied = route.delvto is not None
    gate = "shifted_gate" if route.series_v else "gate"
    text = spice.render(
        "threshold.sp", label=f"{route.label} at {corner.name}", vdd=corner.vdd, vds=vds,
        models=config.models.resolve(), process=corner.process, temp=corner.temp,
        includes=f".include '{copy_file.resolve()}'" if copied else "",
        gate_source=f"Vshift shifted_gate gate DC {route.series_v:g}" if route.series_v else "",
        device_gate=gate, model=COPY_SUBCIRCUIT if copied else KIT_SUBCIRCUIT,
        parameters=" ".join(parameters + ([f"{SHIFT_PARAMETER}={route.delvto:.9g}"] if copied else [])),
        stop=f"{corner.vdd:g}", step=f"{SWEEP_STEP_V:g}")
    return spice.Deck(text=text, ids=[f"s{index}" for index in range(sweep_count(corner.vdd))],
                      keys=["vsg", "current"], osdi_folder=config.osdi, cache_folder=config.build / "cache",
                      runs_folder=config.build / "runs", label=f"threshold {route.label} {corner.name}")


def thresholds(config: Config, corner: Corner, routes: list[Route], parameters: list[str], copy_file: Path,
               current: float, jobs: int) -> list[float]:
    """The constant-current threshold of each route."""
    decks = [threshold_deck(config, corner, route, parameters, copy_file) for route in routes]
    outcomes = run_all(decks, jobs, "threshold sweeps")[0]
    found = []
    for route, outcome in zip(routes, outcomes):
        try:
            found.append(crossing(sweep_curve(outcome, sweep_count(corner.vdd)), current))
        except CrosscheckError as error:
            raise CrosscheckError(f"{route.label} at {corner.name}: {error}") from error
    return found


# Criteria

@dataclass
class Judgement:
    """The criteria at one corner, in ns and per cent."""

    rise_error_pct: float
    shift_error_pct: float
    rise_shift: float
    fall_shift: float
    fall_limit: float
    rise_agrees: bool
    shift_agrees: bool
    fall_holds: bool
    slower: bool

    @property
    def passed(self) -> bool:
        return self.rise_agrees and self.shift_agrees and self.fall_holds and self.slower


def judge(fresh: dict, aged: dict, copy: dict, error_pct: float, fall_share: float, shift_pct: float) -> Judgement:
    """Compare the bench's aged run with the copy and with the fresh run.

    The aged rising delay must lie within error_pct of the copy's and be slower than the fresh one,
    its shift from fresh within shift_pct of the copy's shift, and the aged falling delay must move
    by less than fall_share of the rising delay's shift.
    """
    rise_error_pct = (aged["cell_rise"] - copy["cell_rise"]) / copy["cell_rise"] * 100
    rise_shift = aged["cell_rise"] - fresh["cell_rise"]
    copy_shift = copy["cell_rise"] - fresh["cell_rise"]
    shift_error_pct = (rise_shift - copy_shift) / copy_shift * 100 if copy_shift > 0 else math.inf
    fall_shift = aged["cell_fall"] - fresh["cell_fall"]
    fall_limit = fall_share * rise_shift
    return Judgement(rise_error_pct, shift_error_pct, rise_shift, fall_shift, fall_limit,
                     abs(rise_error_pct) <= error_pct, abs(shift_error_pct) <= shift_pct,
                     abs(fall_shift) < fall_limit, rise_shift > 0)


@dataclass
class DeviceJudgement:
    """The device check's criteria at one corner, in ns and per cent."""

    series_shift: float
    copy_shift: float
    shift_error_pct: float
    stressed: tuple[str, ...]
    shift_agrees: bool
    slower: bool
    in_stressed_set: bool

    @property
    def passed(self) -> bool:
        return self.shift_agrees and self.slower and self.in_stressed_set


def judge_device(fresh: dict, series: dict, copy: dict, error_pct: float, device: str,
                 stressed: tuple[str, ...]) -> DeviceJudgement:
    """Compare one device's series source with its delvto copy, each against the fresh run.

    The rising delay's shift through the series source must lie within error_pct of the copy's shift
    and be a slowdown, and the device must be one that the stress analysis shifts for the arc.
    """
    series_shift = series["cell_rise"] - fresh["cell_rise"]
    copy_shift = copy["cell_rise"] - fresh["cell_rise"]
    shift_error_pct = (series_shift - copy_shift) / copy_shift * 100 if copy_shift > 0 else math.inf
    return DeviceJudgement(series_shift, copy_shift, shift_error_pct, stressed, abs(shift_error_pct) <= error_pct,
                           series_shift > 0, device in stressed)


# The check

def _single_arc(cell: KitCell):
    """The single input and the one arc of a cell with one input and one output."""
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CrosscheckError(f"{cell.name} has inputs {inputs} and outputs {outputs}; the cross-check needs one "
                              "of each")
    arcs = derive_arcs(cell)
    if len(arcs) != 1 or len(arcs[0].states) != 1:
        raise CrosscheckError(f"{cell.name} has {len(arcs)} arcs; the cross-check needs one with one side state")
    return inputs[0], arcs[0]


def _threshold_figures(config: Config, corner: Corner, shift_mv: float, parameters: list[str], copy_file: Path,
                       current: float, jobs: int, say) -> tuple[float, bool]:
    """Read the thresholds at one corner's supply, search the delvto of a shift, print them and return delvto and
    whether the readings hold."""
    target = shift_mv / 1000
    kit_v, zero_v, series_v = thresholds(
        config, corner, [Route("kit device"), Route("copy at delvto 0", delvto=0.0),
                         Route(f"kit device behind a {shift_mv:g} mV gate source", series_v=target)],
        parameters, copy_file, current, jobs)

    def shift_at(delvto: float) -> float:
        return thresholds(config, corner, [Route(f"copy at delvto {delvto:.6g}", delvto=delvto)], parameters,
                          copy_file, current, jobs)[0] - kit_v

    search = find_delvto(shift_at, target, SEARCH_LOW_V, SEARCH_HIGH_V, SEARCH_TOLERANCE_V, SEARCH_ITERATIONS)
    zero_holds = abs(zero_v - kit_v) <= READING_BOUND_V
    series_holds = abs(series_v - kit_v - target) <= READING_BOUND_V
    bound = f"{READING_BOUND_V * 1000:g} mV"
    say(f"{corner.name} ({corner.vdd:g} V) thresholds:")
    say(f"  {'route':36} {'threshold mV':>12} {'shift mV':>10}  check")
    say(f"  {'kit ' + KIT_SUBCIRCUIT:36} {kit_v * 1000:12.4f}")
    say(f"  {'copy at delvto 0':36} {zero_v * 1000:12.4f} {(zero_v - kit_v) * 1000:+10.4f}  equal to the kit "
        f"within {bound}: {'pass' if zero_holds else 'FAIL'}")
    say(f"  {f'kit behind a {shift_mv:g} mV gate source':36} {series_v * 1000:12.4f} "
        f"{(series_v - kit_v) * 1000:+10.4f}  {shift_mv:g} mV within {bound}: "
        f"{'pass' if series_holds else 'FAIL'}")
    say(f"  {f'copy at delvto {search.value:.7f} V':36} {(kit_v + search.shift) * 1000:12.4f} "
        f"{search.shift * 1000:+10.4f}  {shift_mv:g} mV within {SEARCH_TOLERANCE_V * 1000:g} mV, found in "
        f"{search.iterations} of at most {SEARCH_ITERATIONS} iterations")
    return search.value, zero_holds and series_holds


def _say_runs(runs: dict, figures: dict, shifted: str, say, notes: tuple = ()) -> None:
    """Print the fresh, shifted and copy runs at one corner, any notes, and each shift from fresh."""
    fresh = figures["fresh"]
    say(f"  {'run':6} {'rise ps':>9} {'fall ps':>9}  netlist")
    for name, values in figures.items():
        say(f"  {name:6} {values['cell_rise'] * 1000:9.3f} {values['cell_fall'] * 1000:9.3f}  {runs[name].netlist}")
    for note in notes:
        say(f"  {note}")
    for name in (shifted, "copy"):
        rise = figures[name]["cell_rise"] - fresh["cell_rise"]
        fall = figures[name]["cell_fall"] - fresh["cell_fall"]
        say(f"  {name} against fresh: rise {rise * 1000:+.3f} ps ({rise / fresh['cell_rise'] * 100:+.3f} %), "
            f"fall {fall * 1000:+.3f} ps ({fall / fresh['cell_fall'] * 100:+.3f} %)")


def _say_delays(corner: Corner, cell: KitCell, arc, centre, runs: dict, figures: dict, stressed, result: Judgement,
                settings: dict, say) -> None:
    """Print the three runs at one corner, their shifts and the criteria."""
    say(f"{corner.name} {cell.name} {arc.related_pin}->{arc.output} at the centre anchor ({centre[0]:g} ns, "
        f"{centre[1]:g} pF):")
    _say_runs(runs, figures, "aged", say, [f"aged netlist's stressed set: {' '.join(stressed) or 'none'}"])
    say(f"  aged rise against the copy's: {result.rise_error_pct:+.3f} %, limit {settings['error_pct']:g} %: "
        f"{'pass' if result.rise_agrees else 'FAIL'}")
    say(f"  aged rise shift against the copy's: {result.shift_error_pct:+.3f} %, limit {settings['shift_pct']:g} %: "
        f"{'pass' if result.shift_agrees else 'FAIL'}")
    say(f"  aged fall moved {abs(result.fall_shift) * 1000:.3f} ps, limit {settings['fall_share']:g} of the rise "
        f"shift, {result.fall_limit * 1000:.3f} ps: {'pass' if result.fall_holds else 'FAIL'}")
    say(f"  aged rise slower than fresh, by {result.rise_shift * 1000:+.3f} ps: {'pass' if result.slower else 'FAIL'}")


def _centre_runs(runs: list[dict], corners: list[Corner], shifted: str, centre: tuple[float, float], config: Config,
                 header, jobs: int, stage: str) -> dict[tuple[str, str], dict]:
    """The fresh, shifted and copy runs of each corner at the centre anchor, keyed by (corner, run).

    The copy takes the shifted run's expected figures, so that its step and windows are the shifted
    run's and only the device route differs.
    """
    stats = Stats()
    characterize.run_pilot([run[name] for run in runs for name in ("fresh", shifted)], config, header, jobs, stats)
    for run in runs:
        run["copy"].expected = run[shifted].expected
    keys = [(corner.name, name) for corner, run in zip(corners, runs) for name in run]
    sets = [run[name] for run in runs for name in run]
    measured = characterize.measure({index: {centre} for index in range(len(sets))}, sets, config, header, jobs,
                                    stage, stats, characterize.bench_timer(config, header))
    return {key: measured[index][centre] for index, key in enumerate(keys)}


def _run(config: Config, jobs: int, say) -> bool:
    settings = config.ageing
    corners = [corner for corner in config.corners if corner.shift_mv]
    if not corners:
        raise CrosscheckError("no shifted corner is configured")
    header, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    cell = cells[settings["cell"]]
    input_pin, arc = _single_arc(cell)
    state = arc.states[0]
    names = ", ".join(corner.name for corner in corners)
    say(f"ageing cross-check of {cell.name} {arc.related_pin}->{arc.output} at {names}")

    # Write the aged netlists afresh
    stresses = netlist.prepare(config, cells, jobs)
    fresh_path = config.netlist_path(cell.name)
    fresh_text = fresh_path.read_text()

    # Write the delvto copy of the kit's PMOS
    folder = config.build / "crosscheck"
    copy_file = write_subcircuit(config.models / MODEL_FILE, folder)
    say(f"delvto copy {COPY_SUBCIRCUIT} of {KIT_SUBCIRCUIT}: {copy_file}")

    # Read the thresholds and search delvto
    device, parameters, width, length = device_parameters(fresh_text, cell.name)
    current = settings["threshold_current_na"] * 1e-9 * width / length
    say(f"threshold: |VGS| at |ID| = {settings['threshold_current_na']:g} nA x W / L = {current * 1e9:.2f} nA, "
        f"|VDS| {settings['threshold_vds_v']:g} V, source and bulk at VDD, {SWEEP_STEP_V * 1000:g} mV sweep steps, "
        f"device {device} of {cell.name} ({' '.join(parameters)})")
    passed = True
    found = {}
    for corner in corners:
        found[corner.name], holds = _threshold_figures(config, corner, corner.shift_mv, parameters, copy_file,
                                                       current, jobs, say)
        passed = passed and holds

    # Write the copy's netlist at each corner
    runs = []
    for corner in corners:
        copy_path = folder / corner.name / f"{cell.name}.spice"
        text = copy_netlist(fresh_text, cell.name, input_pmos(fresh_text, cell.name, input_pin), copy_file,
                            found[corner.name],
                            f"{cell.name} at {corner.name}: every PMOS on {COPY_SUBCIRCUIT} with {SHIFT_PARAMETER} "
                            f"{found[corner.name]:.9g} V; from {fresh_path.name}, written by the ageing cross-check")
        _write_text(copy_path, text)
        aged_path = config.arc_netlist(corner, cell.name, arc.related_pin, arc.output, state.when)
        if not aged_path.is_file():
            raise CrosscheckError(f"aged netlist {aged_path} is missing")
        runs.append({name: TableSet(cell, corner, arc, state, list(cell.slews), list(cell.loads), netlist=path)
                     for name, path in (("fresh", fresh_path), ("aged", aged_path), ("copy", copy_path))})

    # Measure the centre anchor three ways
    centre = grid.anchors(cell.slews, cell.loads)["centre"]
    values = _centre_runs(runs, corners, "aged", centre, config, header, jobs, "ageing cross-check")

    # Judge each corner
    for corner, run in zip(corners, runs):
        figures = {name: values[(corner.name, name)] for name in ("fresh", "aged", "copy")}
        stressed = next((entry.devices for entry in stresses
                         if (entry.corner, entry.cell, entry.related_pin, entry.output, entry.when)
                         == (corner.name, cell.name, arc.related_pin, arc.output, state.when or "")), ())
        result = judge(figures["fresh"], figures["aged"], figures["copy"], settings["error_pct"],
                       settings["fall_share"], settings["shift_pct"])
        _say_delays(corner, cell, arc, centre, run, figures, stressed, result, settings, say)
        passed = passed and result.passed
    return passed


# The device check

def arc_state(cell: KitCell, related_pin: str, output: str, when: str) -> tuple[Arc, SideState]:
    """The arc and side state of a cell that the settings name; an empty when names a state without side pins."""
    arcs = derive_arcs(cell)
    arc = next((arc for arc in arcs if (arc.related_pin, arc.output) == (related_pin, output)), None)
    if arc is None:
        names = ", ".join(f"{arc.related_pin}->{arc.output}" for arc in arcs)
        raise CrosscheckError(f"{cell.name} has no arc {related_pin}->{output}; its arcs are {names}")
    state = next((state for state in arc.states if (state.when or "") == when), None)
    if state is None:
        names = ", ".join(state.when or "no side pins" for state in arc.states)
        raise CrosscheckError(f"{cell.name} {related_pin}->{output} has no side state {when or 'without side pins'}; "
                              f"its side states are {names}")
    return arc, state


def device_under_test(text: str, cell: str, device: str) -> None:
    """Require the named device to be a PMOS of the cell's netlist."""
    devices = {found.name: found for found in transistors(text, cell)}
    if device not in devices:
        raise CrosscheckError(f"{cell}: no transistor {device} in the netlist, which holds "
                              f"{' '.join(devices) or 'none'}")
    if devices[device].kind != "pmos":
        raise CrosscheckError(f"{cell}: {device} (gate {devices[device].gate}) is an NMOS; the device check shifts "
                              "one PMOS")


def stressed_set(stresses: list[Stress], corner: str, cell: str, arc: Arc, state: SideState) -> tuple[str, ...]:
    """The devices that the stress analysis shifts for one side state at one corner."""
    for entry in stresses:
        if (entry.corner, entry.cell, entry.related_pin, entry.output, entry.when) == \
                (corner, cell, arc.related_pin, arc.output, state.when or ""):
            return entry.devices
    raise CrosscheckError(f"the stress analysis gave no stressed set for {cell} {arc.related_pin}->{arc.output} "
                          f"[{state.when or 'no side pins'}] at {corner}")


def _say_device(corner: Corner, cell: KitCell, arc: Arc, state: SideState, centre, runs: dict, figures: dict,
                result: DeviceJudgement, settings: dict, say) -> None:
    """Print the device check's three runs at one corner, their shifts and the criteria."""
    device = settings["device"]
    say(f"{corner.name} {cell.name} {arc.related_pin}->{arc.output} [{state.when or 'no side pins'}] at the centre "
        f"anchor ({centre[0]:g} ns, {centre[1]:g} pF), {device} alone shifted by {settings['shift_mv']:g} mV:")
    _say_runs(runs, figures, "series", say)
    say(f"  series rise shift against the copy's, {result.series_shift * 1000:+.3f} against "
        f"{result.copy_shift * 1000:+.3f} ps: {result.shift_error_pct:+.3f} %, limit {settings['error_pct']:g} %: "
        f"{'pass' if result.shift_agrees else 'FAIL'}")
    say(f"  series rise slower than fresh, by {result.series_shift * 1000:+.3f} ps: "
        f"{'pass' if result.slower else 'FAIL'}")
    say(f"  stressed set of the arc: {' '.join(result.stressed) or 'none'}; {device} in it: "
        f"{'pass' if result.in_stressed_set else 'FAIL'}")


def _run_device(config: Config, jobs: int, say) -> bool:
    settings = config.device_check
    corners = [corner for corner in config.corners if corner.shift_mv]
    if not corners:
        raise CrosscheckError("no shifted corner is configured")
    header, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    cell = cells[settings["cell"]]
    arc, state = arc_state(cell, settings["related_pin"], settings["output"], settings["when"])
    device, shift_mv = settings["device"], settings["shift_mv"]
    names = ", ".join(f"{corner.name} ({corner.vdd:g} V)" for corner in corners)
    say(f"device check of {cell.name} {device} in {arc.related_pin}->{arc.output} [{state.when or 'no side pins'}], "
        f"{shift_mv:g} mV at the supplies of {names}")

    # Check the device
    fresh_path = config.netlist_path(cell.name)
    if not fresh_path.is_file():
        raise CrosscheckError(f"netlist {fresh_path} is missing; run signoff extract first")
    fresh_text = fresh_path.read_text()
    device_under_test(fresh_text, cell.name, device)

    # Find the arc's stressed set
    stresses = netlist.prepare(config, cells, jobs)
    stressed = {corner.name: stressed_set(stresses, corner.name, cell.name, arc, state) for corner in corners}

    # Read the device's thresholds and search delvto
    folder = config.build / "crosscheck"
    copy_file = write_subcircuit(config.models / MODEL_FILE, folder)
    _, parameters, width, length = device_parameters(fresh_text, cell.name, device)
    current = config.ageing["threshold_current_na"] * 1e-9 * width / length
    say(f"threshold: |VGS| at |ID| = {config.ageing['threshold_current_na']:g} nA x W / L = {current * 1e9:.2f} nA, "
        f"|VDS| {config.ageing['threshold_vds_v']:g} V, source and bulk at VDD, {SWEEP_STEP_V * 1000:g} mV sweep "
        f"steps, device {device} of {cell.name} ({' '.join(parameters)})")
    passed = True
    found = {}
    for corner in corners:
        found[corner.name], holds = _threshold_figures(config, corner, shift_mv, parameters, copy_file, current, jobs,
                                                       say)
        passed = passed and holds

    # Write the series and copy netlists at each corner
    runs = []
    source = f"from {fresh_path.name}, written by the ageing device check"
    for corner in corners:
        series_path = folder / "device" / corner.name / f"{cell.name}.{device}.series.spice"
        _write_text(series_path, netlist.shifted_netlist(
            fresh_text, cell.name, (device,), shift_mv,
            f"{cell.name} at {corner.name}: {device} alone behind a {shift_mv:g} mV gate source; {source}"))
        copy_path = folder / "device" / corner.name / f"{cell.name}.{device}.copy.spice"
        _write_text(copy_path, copy_netlist(
            fresh_text, cell.name, (device,), copy_file, found[corner.name],
            f"{cell.name} at {corner.name}: {device} alone on {COPY_SUBCIRCUIT} with {SHIFT_PARAMETER} "
            f"{found[corner.name]:.9g} V; {source}"))
        runs.append({name: TableSet(cell, corner, arc, state, list(cell.slews), list(cell.loads), netlist=path)
                     for name, path in (("fresh", fresh_path), ("series", series_path), ("copy", copy_path))})

    # Measure the centre anchor three ways
    centre = grid.anchors(cell.slews, cell.loads)["centre"]
    values = _centre_runs(runs, corners, "series", centre, config, header, jobs, "ageing device check")

    # Judge each corner
    for corner, run in zip(corners, runs):
        figures = {name: values[(corner.name, name)] for name in ("fresh", "series", "copy")}
        result = judge_device(figures["fresh"], figures["series"], figures["copy"], settings["error_pct"], device,
                              stressed[corner.name])
        _say_device(corner, cell, arc, state, centre, run, figures, result, settings, say)
        passed = passed and result.passed
    return passed


def check(config: Config, jobs: int) -> bool:
    """Run the ageing cross-check and then the device check, print every figure and write
    build/reports/ageing_crosscheck.txt with both sections under one verdict.

    Anything that keeps a figure from being read fails the check.
    """
    lines: list[str] = []

    def say(text: str) -> None:
        print(text, flush=True)
        lines.append(text)

    # Run both, telling a check that could not run from one that missed
    # A planted fault must be caught by a criterion, and a crash is no catch, so the two verdicts
    # differ. The device check runs even when the first could not, so that its figures still show.
    passed, errored = True, False
    for name, run in (("check", _run), ("device check", _run_device)):
        if lines:
            say("")
        try:
            passed = run(config, jobs, say) and passed
        except (CrosscheckError, CharacterizationError, spice.SpiceError, StressError, NetlistError, KitError,
                LogicError, OSError, ValueError) as error:
            say(f"FAIL ageing: the {name} could not run: {error}")
            passed, errored = False, True

    # Write the report
    verdict = f"ageing cross-check: {'ERROR' if errored else 'PASS' if passed else 'FAIL'}"
    report = config.build / "reports" / "ageing_crosscheck.txt"
    try:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text("\n".join(lines + [verdict]) + "\n")
        print(f"report {report}", file=sys.stderr)
    except OSError as error:
        print(f"FAIL ageing: report {report} not written: {error}")
        verdict, passed = "ageing cross-check: ERROR", False
    print(verdict, flush=True)
    return passed
