"""Kit reader for the sg13g2_stdcell Liberty and LEF"""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from hazewatch.library import TABLE_NAMES

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

UNIT_NAMES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

SIZE_PATTERN = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


class KitError(Exception):
    """The kit files are missing, incomplete or unreadable."""


@dataclass
class KitHeader:
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    template_name: str
    template_slews: list[float]
    template_loads: list[float]
    default_max_transition: float


@dataclass
class KitPin:
    name: str
    direction: str
    function: str | None
    max_transition: float | None
    max_capacitance: float | None


@dataclass
class KitCell:
    name: str
    area: float
    pins: dict[str, KitPin]
    slews: list[float]
    loads: list[float]
    max_capacitance: float
    max_transition: float


def read_kit(liberty_path, lef_path, cells: list[str]) -> tuple[KitHeader, dict[str, KitCell]]:
    """Read the header and the named cells from the kit Liberty, with areas from the LEF."""
    library = _parse_liberty_file(Path(liberty_path))
    sizes = _read_lef_sizes(Path(lef_path))
    header, templates = _read_header(library, liberty_path)

    # Index the library cells by name
    groups = {}
    for group in library.get_groups("cell"):
        if not group.args:
            raise KitError(f"{liberty_path}: a cell group has no name")
        groups[_text(group.args[0])] = group

    kit_cells = {}
    for name in cells:
        if name not in groups:
            raise KitError(f"{liberty_path}: no cell {name}")
        if name not in sizes:
            raise KitError(f"{lef_path}: no MACRO {name} with a SIZE")
        width, height = sizes[name]
        kit_cells[name] = _read_cell(library, groups[name], round(width * height, 6), header, templates, liberty_path)
    return header, kit_cells


def parse_liberty_file(path) -> Group:
    """Parse a Liberty file; a file that can't be read raises OSError, a garbled one ValueError."""
    text = Path(path).read_text()
    try:
        return parse_liberty(text)
    except Exception as error:
        raise ValueError(f"cannot parse Liberty {path}: {error}") from error


def _parse_liberty_file(path: Path) -> Group:
    try:
        library = parse_liberty_file(path)
    except (OSError, ValueError) as error:
        raise KitError(f"cannot read Liberty file {path}: {error}") from error
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")
    return library


def _read_lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    """Return (width, height) in um of every MACRO in a LEF file."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read LEF file {path}: {error}") from error

    sizes = {}
    macro = None
    in_definitions = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue

        # Skip property definitions, which declare MACRO properties
        if macro is None and words[0] == "PROPERTYDEFINITIONS":
            in_definitions = True
        if in_definitions:
            in_definitions = words != ["END", "PROPERTYDEFINITIONS"]
            continue

        # Open a macro
        if words[0] == "MACRO":
            if macro is not None:
                raise KitError(f"{path}:{number}: MACRO inside MACRO {macro}")
            if len(words) != 2:
                raise KitError(f"{path}:{number}: malformed MACRO line")
            macro = words[1]
            if macro in sizes:
                raise KitError(f"{path}:{number}: MACRO {macro} appears twice")
            continue
        if macro is None:
            continue

        # Close it on END with its own name
        if words == ["END", macro]:
            if macro not in sizes:
                raise KitError(f"{path}:{number}: MACRO {macro} has no SIZE")
            macro = None
            continue

        # Take its size
        if words[0] == "SIZE":
            match = SIZE_PATTERN.fullmatch(line.strip())
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise KitError(f"{path}:{number}: malformed SIZE line in MACRO {macro}") from None
            if width <= 0 or height <= 0:
                raise KitError(f"{path}:{number}: MACRO {macro} has a size of {width} by {height}")
            sizes[macro] = (width, height)

    if macro is not None:
        raise KitError(f"{path}: MACRO {macro} has no END")
    return sizes


def _read_header(library: Group, path) -> tuple[KitHeader, dict[str, Group]]:
    units = {name: _text(_required(library, name, path)) for name in UNIT_NAMES}

    # Read the load unit, a pair like (1,pf)
    load_unit = _required(library, "capacitive_load_unit", path)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: capacitive_load_unit is not a (value, unit) pair: {load_unit}")
    capacitive_load_unit = (_number(load_unit[0], "capacitive_load_unit", path), _text(load_unit[1]).lower())

    thresholds = {name: _number(_required(library, name, path), name, path) for name in THRESHOLD_NAMES}

    # Find the delay template by its variables
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    delay_templates = [
        name
        for name, group in templates.items()
        if tuple(_text(group.get(key, "")) for key in ("variable_1", "variable_2")) == DELAY_VARIABLES
    ]
    if len(delay_templates) != 1:
        raise KitError(
            f"{path}: expected one lu_table_template over {' and '.join(DELAY_VARIABLES)}, found {len(delay_templates)}"
        )
    template_name = delay_templates[0]
    template = templates[template_name]

    header = KitHeader(
        **units,
        capacitive_load_unit=capacitive_load_unit,
        thresholds=thresholds,
        slew_derate_from_library=_number(
            _required(library, "slew_derate_from_library", path), "slew_derate_from_library", path
        ),
        template_name=template_name,
        template_slews=_axis(_required(template, "index_1", path), f"template {template_name} index_1", path),
        template_loads=_axis(_required(template, "index_2", path), f"template {template_name} index_2", path),
        default_max_transition=_number(
            _required(library, "default_max_transition", path), "default_max_transition", path
        ),
    )
    return header, templates


def _read_cell(
    library: Group, cell: Group, area: float, header: KitHeader, templates: dict[str, Group], path
) -> KitCell:
    name = _text(cell.args[0])
    where = f"{path}: cell {name}"

    # Read the pins
    pins = {}
    for group in cell.get_groups("pin"):
        if len(group.args) != 1:
            raise KitError(f"{where}: pin group with arguments {group.args}")
        pin_name = _text(group.args[0])
        direction = _text(_required(group, "direction", f"{where} pin {pin_name}"))
        function = group.get("function")
        max_transition = group.get("max_transition")
        max_capacitance = group.get("max_capacitance")
        pins[pin_name] = KitPin(
            name=pin_name,
            direction=direction,
            function=_text(function) if function is not None and direction == "output" else None,
            max_transition=None if max_transition is None else _number(max_transition, "max_transition", where),
            max_capacitance=None if max_capacitance is None else _number(max_capacitance, "max_capacitance", where),
        )

    # Collect the axes of every delay and slew table
    grids = set()
    for group in cell.get_groups("pin"):
        for timing in group.get_groups("timing"):
            for table in timing.groups:
                if table.group_name in TABLE_NAMES:
                    grids.add(_table_axes(table, templates, f"{where} {table.group_name}"))
    if len(grids) > 1:
        described = "; ".join(f"slews {list(slews)} loads {list(loads)}" for slews, loads in sorted(grids))
        raise KitError(f"{where}: timing tables disagree on their axes: {described}")
    if grids:
        slews, loads = (list(axis) for axis in grids.pop())
    else:
        slews, loads = list(header.template_slews), list(header.template_loads)

    # Take the load limit from the outputs, else the library default
    limits = {pin.max_capacitance for pin in pins.values() if pin.direction == "output" and pin.max_capacitance is not None}
    if len(limits) > 1:
        raise KitError(f"{where}: output pins disagree on max_capacitance: {sorted(limits)}")
    if limits:
        max_capacitance = limits.pop()
    else:
        max_capacitance = _number(
            _required(library, "default_max_capacitance", path), "default_max_capacitance", path
        )

    return KitCell(
        name=name,
        area=area,
        pins=pins,
        slews=slews,
        loads=loads,
        max_capacitance=max_capacitance,
        max_transition=slews[-1],
    )


def _table_axes(table: Group, templates: dict[str, Group], where: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Return the table's own index_1 and index_2, each taken from its template where the table has none."""
    template = None
    if table.args:
        template = templates.get(_text(table.args[0]))
    axes = []
    for key in ("index_1", "index_2"):
        value = table.get(key)
        if value is None and template is not None:
            value = template.get(key)
        if value is None:
            raise KitError(f"{where}: no {key} in the table or its template")
        axes.append(tuple(_axis(value, key, where)))
    return axes[0], axes[1]


def _required(group: Group, key: str, where):
    try:
        value = group.get(key)
    except AssertionError:
        raise KitError(f"{where}: {key} appears more than once") from None
    if value is None:
        raise KitError(f"{where}: missing attribute {key}")
    return value


def _text(value) -> str:
    if isinstance(value, EscapedString):
        value = value.value
    return str(value).strip().strip('"')


def _number(value, key: str, where) -> float:
    try:
        return float(_text(value))
    except ValueError:
        raise KitError(f"{where}: {key} is not a number: {value}") from None


def _axis(value, key: str, where) -> list[float]:
    """Turn an index attribute, one or more quoted comma lists, into floats."""
    parts = value if isinstance(value, list) else [value]
    words = [word for part in parts for word in _text(part).split(",")]
    try:
        axis = [float(word) for word in words]
    except ValueError:
        raise KitError(f"{where}: {key} is not a list of numbers: {value}") from None
    if not axis or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise KitError(f"{where}: {key} is not a rising list of numbers: {value}")
    return axis
