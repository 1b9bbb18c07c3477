"""SDF write and read-back check"""

import re
import time
from dataclasses import dataclass, field, replace
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import sta
from .liberty import GroupRecord, read_pins

# Compare delays in whole units of 1 fs
SDF_DIGITS = 4
REPORT_DIGITS = 6
SDF_HALF_UNIT = 5 * 10 ** (REPORT_DIGITS - SDF_DIGITS - 1)

# Allow two report units on top of the SDF's rounding, since the report rounds both values it
# compares and OpenSTA holds delays in single precision
ROUNDING_UNITS = SDF_HALF_UNIT + 2
READ_UNITS = 2

# Require slews 1 ps apart, since a smaller difference moves a delay by less than the SDF's 0.1 ps
SLEW_DIFFERENCE_UNITS = 1000

EDGES = ("rise", "fall")
BOUNDS = ("min", "max")
SENSE_ARCS = {
    "positive_unate": {("rise", "rise"), ("fall", "fall")},
    "negative_unate": {("rise", "fall"), ("fall", "rise")},
    "non_unate": {("rise", "rise"), ("fall", "fall"), ("rise", "fall"), ("fall", "rise")},
}
WATCHED_PINS = {"sg13g2_xor2_1": ("A", "B"), "sg13g2_mux2_1": ("S",)}
HEADER_KEYS = {"SDFVERSION", "DESIGN", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS",
               "TEMPERATURE", "TIMESCALE"}
DEFAULT = "-"

_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_DELAY = rf"-?\d+\.\d{{{REPORT_DIGITS}}}"
_ARC_LINE = re.compile(rf"arc (\S+) (\S+) (\S+) (\S+) (\S+) ({'|'.join(SENSE_ARCS)}) (rise|fall) (rise|fall) "
                       rf"({_DELAY}) ([01]) ({_DELAY}) ([01])")
_SLEW_LINE = re.compile(rf"slew (\S+) (\S+) (\S+) ({_DELAY}) ({_DELAY}) ({_DELAY}) ({_DELAY})")
_TOKEN = re.compile(r'\s*(\(|\)|"[^"]*"|[^\s()"]+)')


class SdfError(Exception):
    """The SDF check cannot run, or cannot read what it was given."""


@dataclass(frozen=True)
class ArcSetKey:
    """One timing arc set of an instance, named by OpenSTA's condition or DEFAULT."""

    instance: str
    from_pin: str
    to_pin: str
    condition: str

    def __str__(self) -> str:
        state = "default group" if self.condition == DEFAULT else f"when {self.condition}"
        return f"{self.instance} {self.from_pin} to {self.to_pin} {state}"


@dataclass
class ArcSet:
    """The arcs of one arc set: delays in report units and annotation flags by (from edge, to edge, bound)."""

    cell: str
    sense: str
    delays: dict[tuple[str, str, str], int] = field(default_factory=dict)
    annotated: dict[tuple[str, str, str], bool] = field(default_factory=dict)

    def arcs(self) -> set[tuple[str, str]]:
        return {(from_edge, to_edge) for from_edge, to_edge, _ in self.delays}


@dataclass
class Iopath:
    """One IOPATH of the SDF with its delays in report units by (output edge, bound)."""

    instance: str
    cell: str
    from_pin: str
    to_pin: str
    condition: str | None
    delays: dict[tuple[str, str], int]


@dataclass
class Limit:
    """A difference that the SDF format forces on the other input edge of a non-unate default group."""

    arc: str
    bound: str
    before: int
    after: int

    @property
    def difference_ps(self) -> float:
        return (self.after - self.before) / 10 ** (REPORT_DIGITS - 3)


@dataclass(frozen=True)
class Kept:
    """The input edge whose delay the writer kept for one output edge of a non-unate default group."""

    cell: str
    from_pin: str
    to_pin: str
    to_edge: str
    bound: str
    edge: str
    instance: str


@dataclass
class Outcome:
    """What one design and corner gave."""

    arcs: int = 0
    conditions: int = 0
    limits: list[Limit] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    watched: dict[str, int] = field(default_factory=dict)
    kept: list[Kept] = field(default_factory=list)

    def limit_arcs(self) -> int:
        return len({limit.arc for limit in self.limits})

    def largest_limit(self) -> Limit | None:
        return largest(self.limits)


def largest(limits: list[Limit]) -> Limit | None:
    return max(limits, key=lambda limit: abs(limit.after - limit.before), default=None)


def units(text: str, where: str) -> int:
    """A delay in ns as whole report units; more digits than the report holds raise."""
    try:
        value = Decimal(text) * 10 ** REPORT_DIGITS
    except InvalidOperation as error:
        raise SdfError(f"{where}: {text!r} is not a number") from error
    if value != value.to_integral_value():
        raise SdfError(f"{where}: {text} has more than {REPORT_DIGITS} decimals")
    return int(value)


def nanoseconds(value: int) -> str:
    return f"{value / 10 ** REPORT_DIGITS:.{REPORT_DIGITS}f}"


def parse_arcs(lines: list[str], where: str) -> dict[ArcSetKey, ArcSet]:
    """Arc sets of an OpenSTA arc report; an unread or repeated line raises."""
    arc_sets: dict[ArcSetKey, ArcSet] = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = _ARC_LINE.fullmatch(text)
        if match is None:
            raise SdfError(f"{where}: cannot read arc line {text!r}")
        (instance, cell, from_pin, to_pin, condition, sense, from_edge, to_edge,
         minimum, minimum_flag, maximum, maximum_flag) = match.groups()
        key = ArcSetKey(instance, from_pin, to_pin, condition)

        # Check cell and sense
        arc_set = arc_sets.setdefault(key, ArcSet(cell, sense))
        if (arc_set.cell, arc_set.sense) != (cell, sense):
            raise SdfError(f"{where}: {key} is {arc_set.cell} {arc_set.sense} and {cell} {sense}")
        if (from_edge, to_edge, "min") in arc_set.delays:
            raise SdfError(f"{where}: {key} {from_edge} to {to_edge} appears twice")
        for bound, value, flag in (("min", minimum, minimum_flag), ("max", maximum, maximum_flag)):
            arc_set.delays[from_edge, to_edge, bound] = units(value, where)
            arc_set.annotated[from_edge, to_edge, bound] = flag == "1"
    if not arc_sets:
        raise SdfError(f"{where}: the report holds no arc")
    return arc_sets


def parse_slews(lines: list[str], where: str) -> dict[tuple[str, str], tuple[str, dict[tuple[str, str], int]]]:
    """Slews at instance inputs, by (instance, pin): the cell and report units by (bound, edge)."""
    slews = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = _SLEW_LINE.fullmatch(text)
        if match is None:
            raise SdfError(f"{where}: cannot read slew line {text!r}")
        instance, cell, pin, *values = match.groups()
        if (instance, pin) in slews:
            raise SdfError(f"{where}: slew of {instance} {pin} appears twice")
        keys = [(bound, edge) for bound in BOUNDS for edge in EDGES]
        slews[instance, pin] = (cell, {key: units(value, where) for key, value in zip(keys, values)})
    if not slews:
        raise SdfError(f"{where}: the report holds no slew")
    return slews


def _tokens(text: str, where: str) -> list:
    """Nest the SDF's parentheses into lists of atoms."""
    stack: list[list] = [[]]
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            if text[position:].strip():
                raise SdfError(f"{where}: cannot read {text[position:position + 40]!r}")
            break
        position = match.end()
        token = match.group(1)
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise SdfError(f"{where}: a closing parenthesis has no opening one")
            closed = stack.pop()
            stack[-1].append(closed)
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise SdfError(f"{where}: {len(stack) - 1} parentheses are not closed")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list):
        raise SdfError(f"{where}: the file is not one DELAYFILE")
    return stack[0][0]


def _render(items: list) -> str:
    return " ".join(f"({_render(item)})" if isinstance(item, list) else item for item in items)


def _triple(item, where: str) -> dict[str, int] | None:
    """Min and max of one SDF triple; an empty triple gives None."""
    if not isinstance(item, list) or len(item) > 1 or (item and isinstance(item[0], list)):
        raise SdfError(f"{where}: {item!r} is not a delay triple")
    if not item:
        return None
    fields = item[0].split(":")
    if len(fields) == 1:
        fields = fields * 3
    if len(fields) != 3 or not fields[0] or not fields[2]:
        raise SdfError(f"{where}: {item[0]!r} is not min:typ:max")

    # Check the SDF's rounding
    for value in (fields[0], fields[2]):
        decimals = value.split(".")[1] if "." in value else ""
        if len(decimals) != SDF_DIGITS:
            raise SdfError(f"{where}: {value} has {len(decimals)} decimals, not {SDF_DIGITS}")
    return {"min": units(fields[0], where), "max": units(fields[2], where)}


def _iopath(item: list, instance: str, cell: str, condition: str | None, where: str) -> Iopath:
    if len(item) not in (4, 5) or not all(isinstance(name, str) for name in item[1:3]):
        raise SdfError(f"{where}: cannot read IOPATH {_render(item)}")
    triples = [_triple(value, where) for value in item[3:]]
    if len(triples) == 1:
        triples = triples * 2
    delays = {(edge, bound): triple[bound]
              for edge, triple in zip(EDGES, triples) if triple is not None for bound in BOUNDS}
    return Iopath(instance, cell, item[1], item[2], condition, delays)


def parse_sdf(text: str, where: str) -> list[Iopath]:
    """IOPATH entries of an SDF as OpenSTA writes it; anything else it holds raises."""
    tree = _tokens(text, where)
    if tree[:1] != ["DELAYFILE"]:
        raise SdfError(f"{where}: the file does not start with DELAYFILE")

    # Read header and cells
    iopaths = []
    for item in tree[1:]:
        if not isinstance(item, list) or not item or not isinstance(item[0], str):
            raise SdfError(f"{where}: cannot read {item!r}")
        key = item[0]
        if key == "TIMESCALE":
            if item[1:] != ["1ns"]:
                raise SdfError(f"{where}: TIMESCALE {_render(item[1:])}, not 1ns")
        elif key == "DATE":
            raise SdfError(f"{where}: the SDF carries a DATE, so it does not reproduce")
        elif key == "CELL":
            iopaths += _cell(item, where)
        elif key not in HEADER_KEYS:
            raise SdfError(f"{where}: unknown SDF entry {key}")
    return iopaths


def _cell(item: list, where: str) -> list[Iopath]:
    fields = {entry[0]: entry for entry in item[1:] if isinstance(entry, list) and entry}
    if len(fields) != len(item) - 1 or set(fields) - {"CELLTYPE", "INSTANCE", "DELAY"} or "CELLTYPE" not in fields:
        raise SdfError(f"{where}: cannot read CELL {_render(item[1:])[:80]}")
    cell = fields["CELLTYPE"][1].strip('"') if len(fields["CELLTYPE"]) == 2 else None
    instance = fields.get("INSTANCE", ["INSTANCE"])[1:]
    if cell is None or len(instance) > 1:
        raise SdfError(f"{where}: cannot read CELL {_render(item[1:])[:80]}")
    name = instance[0] if instance else ""

    # Read absolute delays
    iopaths = []
    for delay in fields.get("DELAY", ["DELAY"])[1:]:
        if not isinstance(delay, list) or delay[:1] != ["ABSOLUTE"]:
            raise SdfError(f"{where}: {name} holds a DELAY that is not ABSOLUTE")
        for entry in delay[1:]:
            kind = entry[0] if isinstance(entry, list) and entry else None
            if kind == "INTERCONNECT" and not name and len(entry) in (4, 5):
                for value in entry[3:]:
                    _triple(value, where)
            elif kind == "IOPATH" and name:
                iopaths.append(_iopath(entry, name, cell, None, where))
            elif kind == "COND" and name and len(entry) >= 3 and isinstance(entry[-1], list) \
                    and entry[-1][:1] == ["IOPATH"]:
                iopaths.append(_iopath(entry[-1], name, cell, _render(entry[1:-1]), where))
            else:
                raise SdfError(f"{where}: cannot read {kind} entry {_render(entry) if kind else entry!r}")
    return iopaths


def read_groups(path) -> list[GroupRecord]:
    """Timing groups of every cell of a Liberty file."""
    try:
        records = read_pins(path).groups
    except ValueError as error:
        raise SdfError(str(error)) from error
    if not records:
        raise SdfError(f"{path}: the library holds no timing group")
    return records


def condition_problems(groups: list[GroupRecord]) -> list[str]:
    """Every when group needs its sdf_cond, or the SDF cannot tell it from the default group."""
    return [f"{group.cell} {group.related_pin} to {group.pin} when {group.when} has no sdf_cond"
            for group in groups if group.when is not None and not (group.sdf_cond or "").strip()]


def literals(expression: str, where: str) -> frozenset[str]:
    """The literals of a condition that is a product of pins, as OpenSTA (*) or Liberty (&) writes it."""
    terms = re.split(r"[&*]", "".join(expression.split()))
    if not all(re.fullmatch(rf"!?{_NAME}", term) for term in terms):
        raise SdfError(f"{where}: condition {expression!r} is not a product of pins")
    return frozenset(terms)


def _squeezed(text: str) -> str:
    return "".join(text.split())


def compare(before: dict[ArcSetKey, ArcSet], after: dict[ArcSetKey, ArcSet], iopaths: list[Iopath],
            groups: list[GroupRecord]) -> Outcome:
    """Judge the read-back against the delays before the SDF and the Liberty's timing groups."""
    outcome = Outcome()
    failures = outcome.failures

    # Refuse arcs new after the SDF
    failures += [f"{key} appears only after the SDF" for key in sorted(map(str, set(after) - set(before)))]

    # Index the Liberty groups
    by_cell: dict[str, dict[tuple, GroupRecord]] = {}
    for group in groups:
        when = None if group.when is None else literals(group.when, f"{group.cell} {group.pin}")
        by_cell.setdefault(group.cell, {})[group.pin, group.related_pin, when] = group

    # Match arc sets to groups
    claimed: set[int] = set()
    seen: dict[str, set] = {}
    for key, arc_set in sorted(before.items(), key=lambda item: str(item[0])):
        when = None if key.condition == DEFAULT else literals(key.condition, str(key))
        group = by_cell.get(arc_set.cell, {}).get((key.to_pin, key.from_pin, when))
        if group is None:
            failures.append(f"{key}: {arc_set.cell} has no such timing group in the Liberty")
            continue
        seen.setdefault(key.instance, set()).add((key.to_pin, key.from_pin, when))
        if arc_set.sense != group.sense or arc_set.arcs() != SENSE_ARCS[group.sense]:
            failures.append(f"{key}: OpenSTA gives {arc_set.sense} arcs {sorted(arc_set.arcs())}, "
                            f"the Liberty {group.sense}")
            continue
        if group.when is not None and not (group.sdf_cond or "").strip():
            failures.append(f"{key}: the Liberty gives no sdf_cond, so the SDF holds no COND for it")
            continue

        # Find the SDF entry
        wanted = None if group.when is None else _squeezed(group.sdf_cond)
        matches = [number for number, iopath in enumerate(iopaths)
                   if (iopath.instance, iopath.from_pin, iopath.to_pin) == (key.instance, key.from_pin, key.to_pin)
                   and (None if iopath.condition is None else _squeezed(iopath.condition)) == wanted]
        claimed.update(matches)
        label = "unconditional IOPATH" if wanted is None else f"COND {group.sdf_cond}"
        if len(matches) != 1:
            failures.append(f"{key}: the SDF holds {len(matches)} {label} entries for it, not one")
            continue
        if wanted is not None:
            outcome.conditions += 1

        # Compare the read-back
        if key not in after:
            failures.append(f"{key} is missing after the SDF")
            continue
        if after[key].arcs() != arc_set.arcs():
            failures.append(f"{key}: the arcs after the SDF are not those before it")
            continue
        _compare_arc_set(key, arc_set, after[key], iopaths[matches[0]], label, outcome)
        outcome.arcs += len(arc_set.arcs())

    # Require every Liberty group
    cells = {key.instance: arc_set.cell for key, arc_set in before.items()}
    for instance, cell in sorted(cells.items()):
        for group_key, group in by_cell.get(cell, {}).items():
            if group_key not in seen.get(instance, set()):
                failures.append(f"{instance} {group.related_pin} to {group.pin} "
                                f"{'default group' if group.when is None else 'when ' + group.when} "
                                f"of the Liberty has no arc in OpenSTA's report")

    # Require an owner for every entry
    for number, iopath in enumerate(iopaths):
        if number not in claimed:
            label = "IOPATH" if iopath.condition is None else f"COND {iopath.condition} IOPATH"
            failures.append(f"{iopath.instance} {label} {iopath.from_pin} {iopath.to_pin} matches no arc set")
    return outcome


def _compare_arc_set(key: ArcSetKey, before: ArcSet, after: ArcSet, iopath: Iopath, label: str,
                     outcome: Outcome) -> None:
    for to_edge in EDGES:
        from_edges = sorted(from_edge for from_edge, edge in before.arcs() if edge == to_edge)
        for bound in BOUNDS:
            where = f"{key} to {to_edge} {bound}"
            if (to_edge, bound) not in iopath.delays:
                outcome.failures.append(f"{where}: the {label} holds no {to_edge} value")
                continue
            written = iopath.delays[to_edge, bound]
            unannotated = [edge for edge in from_edges if not after.annotated[edge, to_edge, bound]]
            if unannotated:
                outcome.failures.append(f"{where}: input {', '.join(unannotated)} not annotated by the SDF")
                continue

            # Check the annotated values
            read = {edge: after.delays[edge, to_edge, bound] for edge in from_edges}
            strays = [edge for edge in from_edges if abs(read[edge] - written) > READ_UNITS]
            if strays:
                outcome.failures.append(
                    f"{where}: input {strays[0]} reads back {nanoseconds(read[strays[0]])} ns, "
                    f"the {label} holds {nanoseconds(written)} ns")
                continue

            # Find the arc the writer kept
            differences = {edge: read[edge] - before.delays[edge, to_edge, bound] for edge in from_edges}
            kept = min(from_edges, key=lambda edge: (abs(differences[edge]), edge))
            if abs(differences[kept]) > ROUNDING_UNITS:
                values = ", ".join(f"{edge} {nanoseconds(before.delays[edge, to_edge, bound])}"
                                   for edge in from_edges)
                outcome.failures.append(f"{where}: annotated {nanoseconds(read[kept])} ns matches no arc "
                                        f"before the SDF ({values} ns)")
                continue

            # Keep the writer's choice where the two input edges differ by more than the rounding
            others = [edge for edge in from_edges if edge != kept]
            if key.condition == DEFAULT and others and all(abs(differences[edge]) > ROUNDING_UNITS for edge in others):
                outcome.kept.append(Kept(before.cell, key.from_pin, key.to_pin, to_edge, bound, kept, key.instance))

            # Report the format's limit
            for edge in from_edges:
                if edge == kept or abs(differences[edge]) <= ROUNDING_UNITS:
                    continue
                shared = f"{key.instance} {key.from_pin} {edge} to {key.to_pin} {to_edge}"
                if key.condition == DEFAULT and len(from_edges) > 1:
                    outcome.limits.append(Limit(shared, bound, before.delays[edge, to_edge, bound], read[edge]))
                else:
                    outcome.failures.append(f"{shared} {bound}: {nanoseconds(before.delays[edge, to_edge, bound])} "
                                            f"ns before the SDF, {nanoseconds(read[edge])} ns after")


def kept_problems(kept: list[Kept]) -> list[str]:
    """The writer keeps one input edge for each cell, pin pair, output edge and bound; a mix fails.

    Nearest value alone cannot tell a delay moved onto the other input edge's value from the writer's
    choice, so every instance must agree with the others of its cell.
    """
    choices: dict[tuple, dict[str, list[str]]] = {}
    for item in kept:
        arc = (item.cell, item.from_pin, item.to_pin, item.to_edge, item.bound)
        choices.setdefault(arc, {}).setdefault(item.edge, []).append(item.instance)
    problems = []
    for (cell, from_pin, to_pin, to_edge, bound), edges in sorted(choices.items()):
        if len(edges) > 1:
            spread = "; ".join(f"input {edge} on {', '.join(sorted(set(instances)))}"
                               for edge, instances in sorted(edges.items()))
            problems.append(f"{cell} {from_pin} to {to_pin} {to_edge} {bound}: the SDF keeps {spread}")
    return problems


def watched_slews(slews: dict) -> dict[str, int]:
    """Count the sg13g2_xor2_1 inputs and sg13g2_mux2_1 S pins whose rise and fall slews differ."""
    counts = {cell: 0 for cell in WATCHED_PINS}
    for (_, pin), (cell, values) in slews.items():
        if pin not in WATCHED_PINS.get(cell, ()):
            continue
        if all(abs(values[bound, "rise"] - values[bound, "fall"]) >= SLEW_DIFFERENCE_UNITS for bound in BOUNDS):
            counts[cell] += 1
    return counts


@dataclass(frozen=True)
class Design:
    """One mapped netlist at one corner, with the constraints OpenSTA sets on it."""

    corner: str
    top: str
    netlist: Path
    library: Path
    rise_slew_ns: float
    fall_slew_ns: float
    load_pf: float

    def run(self, script: str, sections: list[str], parameters: dict, files: dict) -> dict[str, list[str]]:
        """Run one script of sta/ on the design and return its report sections."""
        parameters = {"top": self.top, "rise_slew": self.rise_slew_ns, "fall_slew": self.fall_slew_ns,
                      "load": self.load_pf, "sdf_digits": SDF_DIGITS, "report_digits": REPORT_DIGITS, **parameters}
        files = {"liberty": self.library, "netlist": self.netlist, **files}
        return sta.sections(sta.run(script, parameters, files), sections)


def write_sdf(design: Design, sdf_path: Path) -> tuple[dict[ArcSetKey, ArcSet], dict]:
    """Write the SDF and return the arcs and input slews that OpenSTA reported before it."""
    sdf_path = Path(sdf_path).resolve()
    sdf_path.parent.mkdir(parents=True, exist_ok=True)
    sdf_path.unlink(missing_ok=True)
    written = design.run("sdf_write.tcl", ["slews", "arcs"], {"sdf": sdf_path}, {})
    if not sdf_path.is_file():
        raise SdfError(f"OpenSTA wrote no SDF at {sdf_path}")
    return parse_arcs(written["arcs"], "arcs before the SDF"), parse_slews(written["slews"], "slews")


def read_sdf(design: Design, sdf_path: Path) -> dict[ArcSetKey, ArcSet]:
    """Read the SDF back on a fresh OpenSTA start and return the arcs as annotated."""
    read = design.run("sdf_read.tcl", ["arcs"], {}, {"sdf": Path(sdf_path)})
    return parse_arcs(read["arcs"], "arcs after the SDF")


def check_design(design: Design, groups: list[GroupRecord], sdf_path: Path) -> Outcome:
    """Write one design's SDF, read it back, and compare."""
    before, slews = write_sdf(design, sdf_path)
    after = read_sdf(design, sdf_path)
    outcome = compare(before, after, parse_sdf(Path(sdf_path).read_text(), str(sdf_path)), groups)
    outcome.watched = watched_slews(slews)
    return outcome


def check_sdf(netlists: list[tuple[str, str, Path]], libraries: dict[str, Path], folder: Path, report: Path,
              rise_slew_ns: float, fall_slew_ns: float, load_pf: float) -> bool:
    """Write and read back the SDF of every (corner, top, netlist) at its corner; False on any failure."""
    folder, report = Path(folder), Path(report)
    failures: list[str] = []
    rows: list[str] = []
    limits: list[Limit] = []
    watched: dict[str, dict[str, int]] = {}
    groups_by_corner: dict[str, list[GroupRecord]] = {}
    kept: list[Kept] = []

    # Refuse unusable settings
    if not netlists:
        failures.append("sdf: no netlist to check")
    if not (rise_slew_ns > 0 and fall_slew_ns > 0 and load_pf > 0):
        failures.append(f"sdf: slews {rise_slew_ns} and {fall_slew_ns} ns and load {load_pf} pF must be positive")
    elif rise_slew_ns == fall_slew_ns:
        failures.append(f"sdf: rise and fall input slews are both {rise_slew_ns} ns")
    for failure in failures:
        print(f"FAIL {failure}")

    for corner, top, netlist in [] if failures else netlists:
        where = f"sdf {top} {corner}"
        start = time.monotonic()
        try:
            # Read each corner's groups once
            if corner not in libraries:
                raise SdfError(f"no library for corner {corner}")
            if corner not in groups_by_corner:
                groups_by_corner[corner] = read_groups(libraries[corner])
                for problem in condition_problems(groups_by_corner[corner]):
                    failures.append(f"sdf {corner}: {problem}")
                    print(f"FAIL sdf {corner}: {problem}")
            design = Design(corner, top, Path(netlist), Path(libraries[corner]), rise_slew_ns, fall_slew_ns, load_pf)
            outcome = check_design(design, groups_by_corner[corner], folder / corner / f"{top}.sdf")
        except (sta.StaError, SdfError, OSError, ValueError) as error:
            failures.append(f"{where}: {error}")
            print(f"FAIL {where}: {error}")
            rows.append(f"{top:12} {corner:12} {'-':>6} {'-':>6} {'-':>7} {'-':>10} {'cannot run':>10}")
            continue

        # Print the design's figures
        corner_counts = watched.setdefault(corner, {cell: 0 for cell in WATCHED_PINS})
        for cell, count in outcome.watched.items():
            corner_counts[cell] += count
        limits += [replace(limit, arc=f"{top} {corner} {limit.arc}") for limit in outcome.limits]
        kept += [replace(item, instance=f"{top} {corner} {item.instance}") for item in outcome.kept]
        biggest = outcome.largest_limit()
        print(f"{where}: {outcome.arcs} arcs compared, {outcome.conditions} COND entries, "
              f"{outcome.limit_arcs()} arcs at the format's limit (largest "
              f"{'none' if biggest is None else f'{biggest.difference_ps:+.2f} ps on {biggest.arc} {biggest.bound}'}), "
              f"{len(outcome.failures)} failures, {time.monotonic() - start:.1f} s")
        for failure in outcome.failures:
            print(f"FAIL {where}: {failure}")
        failures += [f"{where}: {failure}" for failure in outcome.failures]
        rows.append(f"{top:12} {corner:12} {outcome.arcs:6} {outcome.conditions:6} {outcome.limit_arcs():7} "
                    f"{'-' if biggest is None else f'{biggest.difference_ps:+.2f}':>10} {len(outcome.failures):10}")

    # Require one kept input edge for each arc of a cell
    for problem in kept_problems(kept):
        failures.append(f"sdf: {problem}")
        print(f"FAIL sdf: {problem}")

    # Require unequal watched slews
    for corner, counts in sorted(watched.items()):
        for cell, count in counts.items():
            if count == 0:
                failure = (f"sdf {corner}: no {cell} {' or '.join(WATCHED_PINS[cell])} pin sees rise and fall "
                           f"slews {SLEW_DIFFERENCE_UNITS / 10 ** (REPORT_DIGITS - 3):g} ps apart")
                failures.append(failure)
                print(f"FAIL {failure}")

    _write_report(report, rows, limits, watched, failures, (rise_slew_ns, fall_slew_ns, load_pf))
    print("SDF read-back: " + ("FAIL" if failures else "PASS"))
    return not failures


def _write_report(report: Path, rows: list[str], limits: list[Limit], watched: dict[str, dict[str, int]],
                  failures: list[str], settings: tuple[float, float, float]) -> None:
    rise_slew_ns, fall_slew_ns, load_pf = settings
    lines = [
        "SDF write and read-back with OpenSTA",
        f"Input slews {rise_slew_ns} ns rising and {fall_slew_ns} ns falling, {load_pf} pF on every output.",
        f"The SDF holds {SDF_DIGITS} decimals of 1 ns. A delay read back may differ from its delay before the SDF "
        f"by {nanoseconds(ROUNDING_UNITS)} ns.",
        "",
        f"{'Design':12} {'Corner':12} {'Arcs':>6} {'COND':>6} {'Limits':>7} {'Largest ps':>10} {'Failures':>10}",
        *rows,
        "",
        "Pins with rise and fall slews apart: " + (", ".join(
            f"{corner} {cell} {count}" for corner, counts in sorted(watched.items())
            for cell, count in counts.items()) or "none"),
    ]

    # Give each bound's largest limit
    for bound in BOUNDS:
        biggest = largest([limit for limit in limits if limit.bound == bound])
        lines.append(f"Largest difference at the format's limit, {bound}: " + (
            "none" if biggest is None else
            f"{biggest.arc}, {nanoseconds(biggest.before)} ns before the SDF and {nanoseconds(biggest.after)} ns "
            f"after ({biggest.difference_ps:+.2f} ps)"))
    lines += ["", *(["Failures:", *(f"  {failure}" for failure in failures), ""] if failures else []),
              "Result: " + ("FAIL" if failures else "PASS")]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
