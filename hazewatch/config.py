"""Bench configuration"""

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .capacitance import DEFINITIONS
from .library import Corner


# Side states that the resolution check covers: the first of each cell, or every one
SIDE_STATE_CHOICES = ("first", "all")

# Profiles of a run and its checks: make test narrows to ci, make library keeps the whole scope
PROFILES = ("ci", "library")

# Keys of [profile.ci]
CI_PROFILE_KEYS = ("susceptibility_corners", "die_to_die_side_states", "resolution_corners")

# Integration methods that a deck may ask ngspice for
METHODS = ("gear", "trap")

# Keys that name one side state at one corner
REGENERATE_KEYS = ("corner", "cell", "related_pin", "output", "when")

# Bound of the specification over whole timed paths, in per cent
PATH_ERROR_PCT = 10.0

# Keys of [paths] receiver_class
RECEIVER_CLASS_KEYS = ("cell", "pin", "inputs", "error_pct")

# Keys of a [[corner]]
CORNER_KEYS = ("name", "process", "vdd", "temp", "shift_mv")

# Characters of a pin name, a when condition and a device name in the device check's settings
NAME_CHARACTERS = set("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_")
WHEN_CHARACTERS = NAME_CHARACTERS | set("&!")


class ConfigError(Exception):
    pass


@dataclass
class Config:
    root: Path
    kit_root: Path
    liberty: Path
    lef: Path
    models: Path
    osdi: Path
    cells: list[str]
    netlist: str
    build: Path
    corners: list[Corner]
    settle_pct: float
    retries: int
    steps_per_transition: int
    largest_step_ps: float
    method: str
    reltol: float
    window_margin: float
    rounds: int
    refine_share: float
    unseen_draws: int
    unseen_seed: int
    unseen_pct: float
    unseen_ps: float
    resolution: dict
    paths: dict
    mapping: dict
    sdf: dict
    grids: Path
    regenerate: list[dict]
    ageing: dict
    device_check: dict
    capacitance: dict
    pairs: dict
    montecarlo: dict
    profiles: dict

    def netlist_path(self, cell: str) -> Path:
        return self.root / self.netlist.format(cell=cell)

    def cell_netlist(self, corner: Corner, cell: str) -> Path:
        """The netlist that sign-off and the timed paths run for a cell at a corner.

        At a shifted corner it is the union netlist, which shifts every PMOS that any arc stresses.
        """
        if not corner.shift_mv:
            return self.netlist_path(cell)
        return self.build / "netlists" / corner.name / f"{cell}.spice"

    def arc_netlist(self, corner: Corner, cell: str, related_pin: str, output: str, when: str | None) -> Path:
        """The netlist that the bench measures one side state of an arc on, with that state's own stressed set."""
        if not corner.shift_mv:
            return self.netlist_path(cell)
        state = (when or "none").replace("&", "_").replace("!", "n")
        return self.build / "netlists" / corner.name / "arcs" / f"{cell}.{related_pin}.{output}.{state}.spice"

    def fresh_twin(self, corner: Corner) -> Corner:
        """The fresh corner of a shifted corner's process, supply and temperature."""
        for other in self.corners:
            if not other.shift_mv and (other.process, other.vdd, other.temp) == (corner.process, corner.vdd,
                                                                                 corner.temp):
                return other
        raise ConfigError(f"corner {corner.name} has no fresh corner of the same process, supply and temperature")

    def sweep_steps(self, corner: Corner) -> list[float]:
        """The threshold steps of a shifted corner in mV: the configured steps below its shift, then the shift."""
        return [step for step in self.ageing["steps_mv"] if step < corner.shift_mv] + [corner.shift_mv]

    def susceptibility_corners(self, profile: str) -> list[Corner]:
        """The shifted corners at which a profile measures the susceptibility study and its repeatability floor.

        The library profile takes every shifted corner, the ci profile those of [profile.ci].
        """
        if profile not in PROFILES:
            raise ConfigError(f"no profile named {profile!r}; choose one of {', '.join(PROFILES)}")
        if profile == "library":
            return [corner for corner in self.corners if corner.shift_mv]
        return [self.corner(name) for name in self.profiles["ci"]["susceptibility_corners"]]

    def resolution_corners(self, profile: str) -> list[Corner]:
        """The corners at which a profile runs the resolution check: every corner, or those of [profile.ci]."""
        if profile not in PROFILES:
            raise ConfigError(f"no profile named {profile!r}; choose one of {', '.join(PROFILES)}")
        if profile == "library":
            return list(self.corners)
        return [corner for corner in self.corners if corner.name in self.profiles["ci"]["resolution_corners"]]

    def die_to_die_side_states(self, profile: str) -> str:
        """The side states of each cell in the die-to-die samples: the first, or every one."""
        if profile not in PROFILES:
            raise ConfigError(f"no profile named {profile!r}; choose one of {', '.join(PROFILES)}")
        return "all" if profile == "library" else self.profiles["ci"]["die_to_die_side_states"]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"no corner named {name}")


def signoff_name(corner: Corner) -> str:
    """The sign-off configuration that judges a corner, whose name keys its pending rows."""
    return "aged" if corner.shift_mv else "fresh"


def _expand(text: str) -> str:
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return text.replace("$PDK_ROOT", pdk_root)


def _section(data: dict, name: str) -> dict:
    if name not in data or not isinstance(data[name], dict):
        raise ConfigError(f"section [{name}] is missing")
    return data[name]


def _key(section: dict, name: str, kind):
    if name not in section:
        raise ConfigError(f"key {name} is missing")
    value = section[name]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise ConfigError(f"key {name} should be {kind.__name__}, not {value!r}")
    return value


def _design_list(designs: list, name: str) -> None:
    if not designs:
        raise ConfigError(f"{name} is empty; it must name at least one design file")
    if not all(isinstance(design, str) for design in designs):
        raise ConfigError(f"{name} must hold file names, not {designs!r}")
    if len(set(designs)) != len(designs):
        raise ConfigError(f"{name} names a design file twice: {designs!r}")


def _receiver_class(entry, cells: list[str], error_pct: float) -> dict:
    """The timed paths judged against the wider bound, those on which a stage drives a net with at least
    inputs pins of cell's pin. That bound lies above error_pct and is at most twice it."""
    if not isinstance(entry, dict) or set(entry) != set(RECEIVER_CLASS_KEYS):
        raise ConfigError(f"paths.receiver_class must give {', '.join(RECEIVER_CLASS_KEYS)}, not {entry!r}")
    try:
        found = {key: _key(entry, key, kind) for key, kind in zip(RECEIVER_CLASS_KEYS, (str, str, int, float))}
    except ConfigError as error:
        raise ConfigError(f"paths.receiver_class: {error}") from error
    if found["cell"] not in cells:
        raise ConfigError(f"paths.receiver_class names {found['cell']}, which is not in bench.cells")
    if not found["pin"] or not set(found["pin"]) <= NAME_CHARACTERS:
        raise ConfigError(f"paths.receiver_class pin must be a pin name, not {found['pin']!r}")
    if found["inputs"] < 1:
        raise ConfigError(f"paths.receiver_class inputs must be a positive count, not {found['inputs']}")
    if not error_pct < found["error_pct"] <= 2 * error_pct:
        raise ConfigError(f"paths.receiver_class error_pct must lie above paths.error_pct, {error_pct} %, and be "
                          f"at most twice it, not {found['error_pct']}")
    return found


def load(path: str | Path) -> Config:
    """Read hazewatch.toml; every key is required."""
    path = Path(path).resolve()
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from error
    root = path.parent

    # Read the kit paths
    kit = _section(data, "kit")
    kit_root = Path(_expand(_key(kit, "root", str)))
    if not kit_root.is_dir():
        raise ConfigError(f"kit folder {kit_root} does not exist")

    # Read the bench, measurement and check settings
    bench = _section(data, "bench")
    measure = _section(data, "measure")
    refinement = _section(data, "refinement")
    unseen = _section(data, "unseen")
    resolution = _section(data, "resolution")
    paths = _section(data, "paths")
    mapping = _section(data, "mapping")
    sdf = _section(data, "sdf")
    grids = _section(data, "grids")
    ageing = _section(data, "ageing")
    capacitance = _section(data, "capacitance")
    pairs = _section(data, "pairs")
    montecarlo = _section(data, "montecarlo")
    cells = _key(bench, "cells", list)
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError("bench.cells must list cell names")
    netlist = _key(bench, "netlist", str)
    try:
        netlist.format(cell=cells[0])
    except (KeyError, IndexError, ValueError) as error:
        raise ConfigError(f"bench.netlist {netlist!r} must name its file with {{cell}} alone ({error!r})") from error
    designs = _key(paths, "designs", list)
    _design_list(designs, "paths.designs")
    mapped_designs = _key(mapping, "designs", list)
    _design_list(mapped_designs, "mapping.designs")
    timed_mapped = _key(paths, "mapped", list)
    if not all(isinstance(design, str) for design in timed_mapped) or not set(timed_mapped) <= set(mapped_designs):
        raise ConfigError(f"paths.mapped must list designs of mapping.designs, not {timed_mapped!r}")
    extra_slew_designs = _key(paths, "extra_slew_designs", list)
    if extra_slew_designs:
        _design_list(extra_slew_designs, "paths.extra_slew_designs")
    if not set(extra_slew_designs) <= set(designs):
        raise ConfigError(f"paths.extra_slew_designs must list designs of paths.designs, not {extra_slew_designs!r}")
    input_slew = _key(paths, "input_slew_ns", float)
    extra_input_slew = _key(paths, "extra_input_slew_ns", float)
    if not (input_slew > 0 and extra_input_slew > 0) or extra_input_slew == input_slew:
        raise ConfigError(f"paths.input_slew_ns and paths.extra_input_slew_ns must be positive and differ, not "
                          f"{input_slew} and {extra_input_slew}")
    error_pct = _key(paths, "error_pct", float)
    if not 0 < error_pct <= PATH_ERROR_PCT:
        raise ConfigError(f"paths.error_pct must lie above 0 and be at most {PATH_ERROR_PCT} %, the specification's "
                          f"bound over whole timed paths, not {error_pct}")
    receiver_class = _receiver_class(_key(paths, "receiver_class", dict), cells, error_pct)
    path_count = _key(paths, "path_count", int)
    search_propagations = _key(paths, "search_propagations", int)
    if path_count < 1 or search_propagations < 1:
        raise ConfigError(f"paths.path_count and paths.search_propagations must be positive counts, not "
                          f"{path_count} and {search_propagations}")
    sdf_figures = {key: _key(sdf, key, float) for key in ("input_slew_rise_ns", "input_slew_fall_ns", "load_pf")}
    if sdf_figures["input_slew_rise_ns"] == sdf_figures["input_slew_fall_ns"]:
        raise ConfigError("sdf.input_slew_rise_ns and sdf.input_slew_fall_ns must differ, so that the SDF check "
                          "tells the two input edges apart")
    if min(sdf_figures.values()) <= 0:
        raise ConfigError(f"sdf slews and load must be positive, not {sdf_figures}")

    # Read the side states that make test regenerates
    regenerate = _key(grids, "regenerate", list)
    if not regenerate:
        raise ConfigError("grids.regenerate is empty; it must name the side states that make test regenerates")
    for entry in regenerate:
        if (not isinstance(entry, dict) or set(entry) != set(REGENERATE_KEYS)
                or not all(isinstance(entry[key], str) for key in REGENERATE_KEYS)):
            raise ConfigError(f"grids.regenerate entries must give {', '.join(REGENERATE_KEYS)} as strings, "
                              f"not {entry!r}")

    # Read the corners
    corners = []
    for entry in data.get("corner", []):
        corners.append(Corner(
            name=_key(entry, "name", str),
            process=_key(entry, "process", str),
            vdd=_key(entry, "vdd", float),
            temp=_key(entry, "temp", float),
            shift_mv=_key(entry, "shift_mv", float) if "shift_mv" in entry else 0.0,
        ))
        unknown = set(entry) - set(CORNER_KEYS)
        if unknown:
            raise ConfigError(f"corner {entry['name']}: unknown keys {sorted(unknown)}")
        if not (math.isfinite(corners[-1].shift_mv) and corners[-1].shift_mv >= 0):
            raise ConfigError(f"corner {entry['name']}: shift_mv must be a finite figure of at least 0, "
                              f"not {corners[-1].shift_mv}")
    if not corners:
        raise ConfigError("no [[corner]] given")

    # Check the shares and counts
    share = _key(refinement, "share", float)
    if not 0 < share <= 1:
        raise ConfigError(f"refinement.share must lie in (0, 1], not {share}")
    if _key(measure, "steps_per_transition", int) < 1 or _key(resolution, "steps_per_transition", int) < 1:
        raise ConfigError("measure.steps_per_transition and resolution.steps_per_transition must be at least 1")
    for section, name in ((measure, "measure"), (resolution, "resolution")):
        if _key(section, "method", str) not in METHODS:
            raise ConfigError(f"{name}.method must be one of {METHODS}, not {section['method']!r}")
        for key in ("largest_step_ps", "reltol"):
            if _key(section, key, float) <= 0:
                raise ConfigError(f"{name}.{key} must be positive, not {section[key]}")
    if _key(measure, "window_margin", float) < 1:
        raise ConfigError("measure.window_margin must be at least 1")
    side_states = _key(resolution, "side_states", str)
    if side_states not in SIDE_STATE_CHOICES:
        raise ConfigError(f"resolution.side_states must be one of {SIDE_STATE_CHOICES}, not {side_states!r}")
    aged_cells = _key(resolution, "aged_cells", list)
    if not aged_cells or not all(isinstance(cell, str) and cell in cells for cell in aged_cells):
        raise ConfigError(f"resolution.aged_cells must name cells of bench.cells, not {aged_cells!r}")

    # Read the ageing cross-check
    crosscheck = {
        "cell": _key(ageing, "crosscheck_cell", str),
        "error_pct": _key(ageing, "crosscheck_pct", float),
        "fall_share": _key(ageing, "crosscheck_fall_share", float),
        "shift_pct": _key(ageing, "crosscheck_shift_pct", float),
        "threshold_current_na": _key(ageing, "threshold_current_na", float),
        "threshold_vds_v": _key(ageing, "threshold_vds_v", float),
    }
    if crosscheck["cell"] not in cells:
        raise ConfigError(f"ageing.crosscheck_cell {crosscheck['cell']} is not in bench.cells")
    if min(value for key, value in crosscheck.items() if key != "cell") <= 0:
        raise ConfigError(f"ageing figures must be positive, not {crosscheck}")

    # Read the device check
    device_check = {
        "cell": _key(ageing, "device_cell", str),
        "related_pin": _key(ageing, "device_related_pin", str),
        "output": _key(ageing, "device_output", str),
        "when": _key(ageing, "device_when", str),
        "device": _key(ageing, "device", str),
        "shift_mv": _key(ageing, "device_shift_mv", float),
        "error_pct": _key(ageing, "device_shift_pct", float),
    }
    if device_check["cell"] not in cells:
        raise ConfigError(f"ageing.device_cell {device_check['cell']} is not in bench.cells")
    for key in ("related_pin", "output", "device"):
        if not device_check[key] or not set(device_check[key]) <= NAME_CHARACTERS:
            raise ConfigError(f"ageing.{'device' if key == 'device' else 'device_' + key} must be a name of "
                              f"letters, digits and underscores, not {device_check[key]!r}")
    if not set(device_check["when"]) <= WHEN_CHARACTERS:
        raise ConfigError(f"ageing.device_when must be a condition such as B&C or A1&!A2, or empty for an arc "
                          f"without side pins, not {device_check['when']!r}")
    for key in ("shift_mv", "error_pct"):
        if not (math.isfinite(device_check[key]) and device_check[key] > 0):
            raise ConfigError(f"ageing.device_{'shift_mv' if key == 'shift_mv' else 'shift_pct'} must be a finite "
                              f"figure above 0, not {device_check[key]}")
    for corner in corners:
        if corner.vdd <= 0:
            raise ConfigError(f"corner {corner.name} has a supply of {corner.vdd} V")

    # Read the sweep steps and the floor's margin
    steps = _key(ageing, "steps_mv", list)
    if (not all(isinstance(step, (int, float)) and not isinstance(step, bool) and math.isfinite(step) and step > 0
                for step in steps) or sorted(set(steps)) != steps):
        raise ConfigError(f"ageing.steps_mv must be rising positive figures, not {steps!r}")
    crosscheck["steps_mv"] = [float(step) for step in steps]
    crosscheck["floor_margin"] = _key(ageing, "floor_margin", float)
    if not (math.isfinite(crosscheck["floor_margin"]) and crosscheck["floor_margin"] >= 1):
        raise ConfigError(f"ageing.floor_margin must be at least 1, not {crosscheck['floor_margin']}")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise ConfigError(f"corner names must differ, not {names}")
    for entry in regenerate:
        if entry["corner"] not in names or entry["cell"] not in cells:
            raise ConfigError(f"grids.regenerate names {entry['cell']} at {entry['corner']}, which the bench does "
                              "not characterise")

    # Read the capacitance definition and the pair study
    definition = _key(capacitance, "definition", str)
    if definition not in DEFINITIONS:
        raise ConfigError(f"capacitance.definition must be one of {DEFINITIONS}, not {definition!r}")
    check_pct = _key(capacitance, "check_pct", float)
    if not (math.isfinite(check_pct) and check_pct > 0):
        raise ConfigError(f"capacitance.check_pct must be positive, not {check_pct}")
    receiver_loads = _key(pairs, "receiver_loads_pf", list)
    if (not receiver_loads or not all(isinstance(load, float) and math.isfinite(load) and load > 0
                                      for load in receiver_loads) or sorted(set(receiver_loads)) != receiver_loads):
        raise ConfigError(f"pairs.receiver_loads_pf must be rising positive figures, not {receiver_loads!r}")
    named = {}
    for key in ("ci_drivers", "ci_receivers"):
        entries = _key(pairs, key, list)
        if not entries or not all(isinstance(entry, dict) and set(entry) == {"cell", "pin"}
                                  and isinstance(entry["cell"], str) and isinstance(entry["pin"], str)
                                  for entry in entries):
            raise ConfigError(f"pairs.{key} must give the cell and input pin of each, not {entries!r}")
        named[key] = [(entry["cell"], entry["pin"]) for entry in entries]

    # Read the Monte Carlo samples and seeds
    samples = _key(montecarlo, "samples", int)
    seed_step = _key(montecarlo, "seed_step", int)
    if not 2 <= samples <= seed_step:
        raise ConfigError(f"montecarlo.samples must lie between 2 and montecarlo.seed_step, so that no two cells share "
                          f"a seed, not {samples} with a step of {seed_step}")
    die_to_die = _key(montecarlo, "die_to_die_corner", str)
    if die_to_die not in names or next(corner for corner in corners if corner.name == die_to_die).shift_mv:
        raise ConfigError(f"montecarlo.die_to_die_corner must name a fresh corner, not {die_to_die!r}")

    # Read the narrowings of the CI profile
    profile = _section(data, "profile")
    others = sorted(set(profile) - {"ci"})
    if others:
        raise ConfigError(f"[profile] holds {', '.join(others)}; only [profile.ci] narrows, and the library profile "
                          "keeps the whole scope")
    ci = _key(profile, "ci", dict)
    unknown = sorted(set(ci) - set(CI_PROFILE_KEYS))
    if unknown:
        raise ConfigError(f"profile.ci: unknown keys {unknown}")
    studied = _key(ci, "susceptibility_corners", list)
    if not studied or not all(isinstance(name, str) for name in studied) or len(set(studied)) != len(studied):
        raise ConfigError(f"profile.ci.susceptibility_corners must name shifted corners, each once, not {studied!r}")
    for name in studied:
        if name not in names:
            raise ConfigError(f"profile.ci.susceptibility_corners names {name}, which is no [[corner]]")
        if not next(corner for corner in corners if corner.name == name).shift_mv:
            raise ConfigError(f"profile.ci.susceptibility_corners names {name}, which is not shifted; the study "
                              "runs at shifted corners only")
    die_to_die_states = _key(ci, "die_to_die_side_states", str)
    if die_to_die_states not in SIDE_STATE_CHOICES:
        raise ConfigError(f"profile.ci.die_to_die_side_states must be one of {SIDE_STATE_CHOICES}, not "
                          f"{die_to_die_states!r}")
    checked = _key(ci, "resolution_corners", list)
    if (not checked or not all(isinstance(name, str) and name in names for name in checked)
            or len(set(checked)) != len(checked)):
        raise ConfigError(f"profile.ci.resolution_corners must name corners of [[corner]], each once, not {checked!r}")

    return Config(
        root=root,
        kit_root=kit_root,
        liberty=kit_root / _key(kit, "liberty", str),
        lef=kit_root / _key(kit, "lef", str),
        models=kit_root / _key(kit, "models", str),
        osdi=kit_root / _key(kit, "osdi", str),
        cells=cells,
        netlist=netlist,
        build=root / _key(bench, "build", str),
        corners=corners,
        settle_pct=_key(measure, "settle_pct", float),
        retries=_key(measure, "retries", int),
        steps_per_transition=_key(measure, "steps_per_transition", int),
        largest_step_ps=_key(measure, "largest_step_ps", float),
        method=_key(measure, "method", str),
        reltol=_key(measure, "reltol", float),
        window_margin=_key(measure, "window_margin", float),
        rounds=_key(refinement, "rounds", int),
        refine_share=share,
        unseen_draws=_key(unseen, "draws", int),
        unseen_seed=_key(unseen, "seed", int),
        unseen_pct=_key(unseen, "error_pct", float),
        unseen_ps=_key(unseen, "error_ps", float),
        resolution={
            "share": _key(resolution, "share", float),
            "steps_per_transition": _key(resolution, "steps_per_transition", int),
            "largest_step_ps": _key(resolution, "largest_step_ps", float),
            "method": _key(resolution, "method", str),
            "reltol": _key(resolution, "reltol", float),
            "side_states": side_states,
            "aged_cells": aged_cells,
        },
        paths={
            "designs": designs,
            "mapped": timed_mapped,
            "input_slew_ns": input_slew,
            "extra_slew_designs": extra_slew_designs,
            "extra_input_slew_ns": extra_input_slew,
            "load_pf": _key(paths, "load_pf", float),
            "error_pct": error_pct,
            "receiver_class": receiver_class,
            "path_count": path_count,
            "search_propagations": search_propagations,
        },
        mapping={"designs": mapped_designs},
        sdf=sdf_figures,
        grids=root / _key(grids, "folder", str),
        regenerate=regenerate,
        ageing=crosscheck,
        device_check=device_check,
        capacitance={"definition": definition, "check_pct": check_pct},
        pairs={"receiver_loads_pf": receiver_loads, **named},
        montecarlo={"samples": samples, "seed_step": seed_step, "die_to_die_corner": die_to_die},
        profiles={"ci": {"susceptibility_corners": studied, "die_to_die_side_states": die_to_die_states,
                         "resolution_corners": checked}},
    )
