"""Liberty writer and reader"""

import math
import os
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from hazewatch.kit import THRESHOLD_NAMES, parse_liberty_file
from hazewatch.library import TABLE_NAMES, Cell, Corner, Table

GENERATOR_LINE = "/* Written by hazewatch; do not edit. */"

THRESHOLD_KEYS = (*THRESHOLD_NAMES, "slew_derate_from_library")

UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)

INDENT = "  "


def number(value: float) -> str:
    """Six significant digits without an exponent."""
    if isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"cannot write {value!r} as a Liberty number")
    text = format(Decimal(f"{value:.6g}"), "f")
    return "0" if text == "-0" else text


def _number_list(values) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


def _check_table(table: Table, where: str) -> None:
    for name, axis in (("index_1", table.slews), ("index_2", table.loads)):
        if not axis:
            raise ValueError(f"{where}: {name} is empty")
        if any(not math.isfinite(point) for point in axis):
            raise ValueError(f"{where}: {name} holds {list(axis)}")
        if any(not high > low for low, high in zip(axis, axis[1:])):
            raise ValueError(f"{where}: {name} is not strictly increasing: {list(axis)}")
    if len(table.values) != len(table.slews) or any(
        len(row) != len(table.loads) for row in table.values
    ):
        shape = [len(row) for row in table.values]
        raise ValueError(
            f"{where}: values have row lengths {shape} for a "
            f"{len(table.slews)} x {len(table.loads)} grid"
        )
    for row in table.values:
        for value in row:
            if not math.isfinite(value):
                raise ValueError(f"{where}: value {value}")

            # Reject a zero or negative figure, which only a broken measure gives
            if value <= 0:
                raise ValueError(f"{where}: non-positive value {value}")


def _table_lines(name: str, template: str, table: Table, where: str) -> list[str]:
    _check_table(table, where)
    lines = [
        f"{name} ({template}) {{",
        f"{INDENT}index_1 ({_number_list(table.slews)});",
        f"{INDENT}index_2 ({_number_list(table.loads)});",
        f"{INDENT}values ( \\",
    ]
    rows = [_number_list(row) for row in table.values]
    for index, row in enumerate(rows):
        ending = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f"{INDENT * 2}{row}{ending}")
    lines += [f"{INDENT});", "}"]
    return lines


def _indented(lines: list[str]) -> list[str]:
    return [INDENT + line for line in lines]


def template_name(table: Table) -> str:
    """Name of the template of a table's shape, which ABC requires to match the table's own index sizes."""
    return f"hazewatch_delay_{len(table.slews)}x{len(table.loads)}"


def _templates(cells: list[Cell]) -> dict[str, Table]:
    """The first table of each shape, in the order the cells give them."""
    templates = {}
    for cell in cells:
        for pin in cell.pins:
            for group in pin.timing:
                for name in TABLE_NAMES:
                    if name in group.tables:
                        templates.setdefault(template_name(group.tables[name]), group.tables[name])
    return templates


def _header_lines(name: str, corner: Corner, header, templates: dict[str, Table]) -> list[str]:
    lines = [f"library ({name}) {{", "delay_model : table_lookup;"]

    # Repeat the kit's units
    for key in UNIT_KEYS:
        lines.append(f'{key} : "{getattr(header, key)}";')
    scale, unit = header.capacitive_load_unit
    lines.append(f"capacitive_load_unit ({number(scale)}, {unit});")

    # Repeat the kit's thresholds and derate
    thresholds = {**header.thresholds, "slew_derate_from_library": header.slew_derate_from_library}
    missing = [key for key in THRESHOLD_KEYS if key not in thresholds]
    unknown = [key for key in thresholds if key not in THRESHOLD_KEYS]
    if missing or unknown:
        raise ValueError(f"header thresholds lack {missing} and hold unknown {unknown}")
    for key in THRESHOLD_KEYS:
        lines.append(f"{key} : {number(thresholds[key])};")
    lines.append(f"default_max_transition : {number(header.default_max_transition)};")

    # Give the corner
    lines += [
        "nom_process : 1;",
        f"nom_voltage : {number(corner.vdd)};",
        f"nom_temperature : {number(corner.temp)};",
        f"operating_conditions ({corner.name}) {{",
        f"{INDENT}process : 1;",
        f"{INDENT}voltage : {number(corner.vdd)};",
        f"{INDENT}temperature : {number(corner.temp)};",
        "}",
        f"default_operating_conditions : {corner.name};",
    ]

    # Give one template a table shape
    for template, table in templates.items():
        lines += [
            f"lu_table_template ({template}) {{",
            f"{INDENT}variable_1 : input_net_transition;",
            f"{INDENT}variable_2 : total_output_net_capacitance;",
            f"{INDENT}index_1 ({_number_list(table.slews)});",
            f"{INDENT}index_2 ({_number_list(table.loads)});",
            "}",
        ]
    return [lines[0]] + _indented(lines[1:])


def _cell_lines(cell: Cell) -> list[str]:
    body = [f"area : {number(cell.area)};"]
    for pin in cell.pins:
        pin_body = [f"direction : {pin.direction};"]
        if pin.function is not None:
            pin_body.append(f'function : "{pin.function}";')

        # Write the capacitances the record holds
        if pin.capacitance is not None:
            pin_body.append(f"capacitance : {number(pin.capacitance)};")
        if pin.rise_capacitance is not None:
            pin_body.append(f"rise_capacitance : {number(pin.rise_capacitance)};")
        if pin.fall_capacitance is not None:
            pin_body.append(f"fall_capacitance : {number(pin.fall_capacitance)};")
        if pin.max_capacitance is not None:
            pin_body.append(f"max_capacitance : {number(pin.max_capacitance)};")
        if pin.max_transition is not None:
            pin_body.append(f"max_transition : {number(pin.max_transition)};")

        # Write each timing group
        for group in pin.timing:
            where = f"{cell.name} {pin.name} from {group.related_pin} when {group.when}"
            unknown = [name for name in group.tables if name not in TABLE_NAMES]
            if unknown or not group.tables:
                raise ValueError(f"{where}: tables {sorted(group.tables)} are not {TABLE_NAMES}")
            group_body = [
                f'related_pin : "{group.related_pin}";',
                f"timing_sense : {group.timing_sense};",
                "timing_type : combinational;",
            ]
            if group.when is not None:
                group_body.append(f'when : "{group.when}";')
            if group.sdf_cond is not None:
                group_body.append(f'sdf_cond : "{group.sdf_cond}";')
            for name in TABLE_NAMES:
                if name in group.tables:
                    table = group.tables[name]
                    group_body += _table_lines(name, template_name(table), table, f"{where} {name}")
            pin_body += ["timing () {", *_indented(group_body), "}"]

        body += [f"pin ({pin.name}) {{", *_indented(pin_body), "}"]
    return [f"cell ({cell.name}) {{", *_indented(body), "}"]


def write_library(path, name: str, corner: Corner, header, cells: list[Cell]) -> None:
    """Write one corner's library, all or nothing."""
    path = Path(path)

    # Build the whole text first so a bad record leaves no file
    lines = [GENERATOR_LINE, *_header_lines(name, corner, header, _templates(cells))]
    for cell in cells:
        lines += _indented(_cell_lines(cell))
    lines.append("}")
    text = "\n".join(lines) + "\n"

    # Write to a temporary name and rename
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def sample_library(source, cell: str, output, command: str) -> None:
    """Cut one cell and the library header out of a written library."""
    source, output = Path(source), Path(output)
    lines = source.read_text().splitlines()
    if not lines or lines[0] != GENERATOR_LINE:
        raise ValueError(f"{source} was not written by hazewatch")

    # Find the cell group and the end of the header
    opening = f"{INDENT}cell ({cell}) {{"
    if opening not in lines:
        raise ValueError(f"{source} holds no cell {cell}")
    start = lines.index(opening)
    end = lines.index(f"{INDENT}}}", start)
    first_cell = next(number for number, line in enumerate(lines) if line.startswith(f"{INDENT}cell ("))
    cell_lines = lines[start:end + 1]

    # Keep only the templates that the cell's tables name
    header, number = [], 1
    while number < first_cell:
        line = lines[number]
        if line.startswith(f"{INDENT}lu_table_template ("):
            closing = lines.index(f"{INDENT}}}", number)
            name = line.split("(", 1)[1].split(")", 1)[0]
            if any(f"({name}) {{" in cell_line for cell_line in cell_lines):
                header += lines[number:closing + 1]
            number = closing + 1
            continue
        header.append(line)
        number += 1

    # Write the sample with the command that made it
    text = "\n".join([f"/* Generated by `{command}` from a library written by hazewatch; do not edit. */",
                      *header, *cell_lines, "}"]) + "\n"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


def _text(value) -> str:
    return str(getattr(value, "value", value))


def _parse_numbers(text: str, where: str) -> list[float]:
    try:
        return [float(field) for field in text.replace("\\\n", "").split(",")]
    except ValueError as error:
        raise ValueError(f"{where}: bad number list {text!r}") from error


def _read_table(group, where: str) -> Table:
    for key in ("index_1", "index_2", "values"):
        if key not in group:
            raise ValueError(f"{where}: no {key}")
    slews = [value for item in group["index_1"] for value in _parse_numbers(_text(item), where)]
    loads = [value for item in group["index_2"] for value in _parse_numbers(_text(item), where)]
    values = [_parse_numbers(_text(item), where) for item in group["values"]]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise ValueError(f"{where}: values do not match a {len(slews)} x {len(loads)} grid")
    return Table(slews=slews, loads=loads, values=values)


def read_tables(path) -> dict:
    """Tables of a written library keyed by (cell, pin, related pin, when or None)."""
    path = Path(path)
    library = parse_liberty_file(path)

    # Collect every timing group
    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            for group in pin.get_groups("timing"):
                related_pin = group.get("related_pin")
                if related_pin is None:
                    raise ValueError(f"{path}: {cell_name} {pin_name} has a timing group without related_pin")
                when = group.get("when")
                key = (cell_name, pin_name, _text(related_pin), None if when is None else _text(when))
                if key in tables:
                    raise ValueError(f"{path}: timing group {key} appears twice")
                tables[key] = {
                    name: _read_table(group.get_group(name), f"{path}: {key} {name}")
                    for name in TABLE_NAMES
                    if group.get_groups(name)
                }
    return tables


@dataclass(frozen=True)
class GroupRecord:
    """One timing group's pins, sense and conditions as a library gives them."""

    cell: str
    pin: str
    related_pin: str
    sense: str
    when: str | None
    sdf_cond: str | None


@dataclass
class LibertyPins:
    """Pin directions, functions and capacitances, and the timing groups of a library."""

    directions: dict[str, dict[str, str]]
    functions: dict[str, dict[str, str]]
    capacitances: dict[str, dict[str, dict[str, float]]]
    groups: list[GroupRecord]

    @property
    def senses(self) -> dict[tuple, str]:
        """Timing sense by (cell, pin, related pin, when)."""
        return {(group.cell, group.pin, group.related_pin, group.when): group.sense for group in self.groups}


def read_pins(liberty_path) -> LibertyPins:
    """Read what the checks need besides the tables; an unreadable file or a missing attribute raises."""
    path = Path(liberty_path)
    library = parse_liberty_file(path)
    pins = LibertyPins({}, {}, {}, [])
    for cell in library.get_groups("cell"):
        cell_name = text_value(cell.args[0])
        for cell_map in (pins.directions, pins.functions, pins.capacitances):
            cell_map[cell_name] = {}
        for pin in cell.get_groups("pin"):
            name = text_value(pin.args[0])
            direction = pin.get("direction")
            if direction is None:
                raise ValueError(f"{path}: {cell_name} pin {name} has no direction")
            pins.directions[cell_name][name] = text_value(direction)
            if pin.get("function") is not None:
                pins.functions[cell_name][name] = text_value(pin.get("function"))

            # Keep every capacitance the pin gives
            figures = {}
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin.get(key) is not None:
                    try:
                        figures[key] = float(text_value(pin.get(key)))
                    except ValueError as error:
                        raise ValueError(f"{path}: {cell_name} pin {name} {key}: {error}") from error
            pins.capacitances[cell_name][name] = figures

            # Keep each timing group's pins and conditions
            for timing in pin.get_groups("timing"):
                values = {key: timing.get(key) for key in ("related_pin", "timing_sense", "when", "sdf_cond")}
                if values["related_pin"] is None or values["timing_sense"] is None:
                    raise ValueError(f"{path}: {cell_name} pin {name} has a timing group "
                                     "without related_pin or timing_sense")
                pins.groups.append(GroupRecord(
                    cell_name, name, text_value(values["related_pin"]), text_value(values["timing_sense"]),
                    *(None if values[key] is None else text_value(values[key]) for key in ("when", "sdf_cond"))))
    if not pins.directions:
        raise ValueError(f"{path} holds no cells")
    return pins


def text_value(value) -> str:
    """A Liberty attribute as plain text, without quotes."""
    return str(getattr(value, "value", value)).strip().strip('"')
