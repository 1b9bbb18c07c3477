"""Ageing shift plot of the NBTI sweep"""

import math
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from hazewatch.grid import SAME_POINT

SHIFTS_MV = (0, 10, 20, 30, 40, 50)
EDGES = ("cell_rise", "cell_fall")
FIGURE_COLUMNS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TEXT_COLUMNS = ("corner", "cell", "related_pin", "output", "when")
NUMBER_COLUMNS = ("vdd", "slew", "load", "shift_mv") + FIGURE_COLUMNS

# Keep the figure the same size whatever the cell count, so that plots of two runs compare
FIGURE_INCHES = (18.0, 12.0)
DPI = 100

# Line style by supply, highest supply first
SUPPLY_STYLES = ("solid", "dashed", "dotted", "dashdot")
EDGE_MARKERS = {"cell_rise": "^", "cell_fall": "v"}


class PlotError(Exception):
    """The sweep rows can't give a complete shift plot."""


def _check_row(row: dict, number: int, shifts: tuple) -> None:
    missing = [column for column in TEXT_COLUMNS + NUMBER_COLUMNS if column not in row]
    if missing:
        raise PlotError(f"sweep row {number} lacks {', '.join(missing)}")

    # Check the names
    for column in TEXT_COLUMNS:
        value = row[column]
        if not isinstance(value, str) or (column != "when" and not value):
            raise PlotError(f"sweep row {number}: {column} is {value!r}, not a name")

    # Check the numbers
    for column in NUMBER_COLUMNS:
        value = row[column]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise PlotError(f"sweep row {number}: {column} is {value!r}, not a number")
        if column == "shift_mv":
            if value not in shifts:
                raise PlotError(f"sweep row {number}: shift {value} mV is not a sweep step {shifts}")
        elif not (math.isfinite(value) and value > 0):
            raise PlotError(f"sweep row {number}: {column} is {value}, not a finite positive number")


def _supplies(rows: list[dict]) -> list[float]:
    """Supplies of the rows, highest first, each with one corner."""
    corners: dict[float, set] = {}
    supplies: dict[str, set] = {}
    for row in rows:
        corners.setdefault(row["vdd"], set()).add(row["corner"])
        supplies.setdefault(row["corner"], set()).add(row["vdd"])

    # Refuse a supply shared by corners, or a corner at two supplies
    for vdd, names in corners.items():
        if len(names) > 1:
            raise PlotError(f"corners {sorted(names)} share the supply {vdd} V")
    for name, values in supplies.items():
        if len(values) > 1:
            raise PlotError(f"corner {name} has rows at supplies {sorted(values)} V")
    if len(corners) > len(SUPPLY_STYLES):
        raise PlotError(f"{len(corners)} supplies, more than the {len(SUPPLY_STYLES)} line styles")
    return sorted(corners, reverse=True)


def _at(value: float, anchor: float) -> bool:
    return abs(value - anchor) <= SAME_POINT


def _cell_lines(cell: str, rows: list[dict], centre, supplies: list[float], shifts: tuple) -> dict:
    """Delay shift in per cent of each arc, edge and supply of one cell at its centre anchor."""
    slew, load = centre

    # Collect the side states of each arc and supply over every anchor
    states: dict = {}
    for row in rows:
        arc = (row["related_pin"], row["output"])
        states.setdefault(arc, {}).setdefault(row["vdd"], set()).add(row["when"])

    # Index the centre anchor rows
    figures = {}
    for row in rows:
        if not (_at(row["slew"], slew) and _at(row["load"], load)):
            continue
        key = (row["related_pin"], row["output"], row["vdd"], row["when"], row["shift_mv"])
        if key in figures:
            raise PlotError(f"{cell} {key[0]}->{key[1]} when {key[3]!r} at {key[2]} V has two rows at "
                            f"{key[4]} mV on its centre anchor")
        figures[key] = row
    if not figures:
        raise PlotError(f"{cell} has no row at its centre anchor (slew {slew} ns, load {load} pF)")

    lines = {}
    for (pin, output), by_supply in states.items():
        # Require the same side states at every supply
        for vdd in supplies:
            if vdd not in by_supply:
                raise PlotError(f"{cell} {pin}->{output} has no row at {vdd} V")
            if by_supply[vdd] != by_supply[supplies[0]]:
                raise PlotError(f"{cell} {pin}->{output} has side states {sorted(by_supply[vdd])} at {vdd} V "
                                f"but {sorted(by_supply[supplies[0]])} at {supplies[0]} V")

        for vdd in supplies:
            whens = sorted(by_supply[vdd])
            if len(whens) > 1 and "" in whens:
                raise PlotError(f"{cell} {pin}->{output} at {vdd} V mixes a side state without when "
                                f"with {whens}")

            # Require every sweep step of every side state
            for when in whens:
                missing = [shift for shift in shifts if (pin, output, vdd, when, shift) not in figures]
                if missing:
                    raise PlotError(f"{cell} {pin}->{output} when {when!r} at {vdd} V lacks the shifts "
                                    f"{missing} mV on its centre anchor")

            # Take the default group, the slowest state at each shift
            for edge in EDGES:
                slowest = [max(figures[(pin, output, vdd, when, shift)][edge] for when in whens)
                           for shift in shifts]
                lines[(pin, output, edge, vdd)] = [100 * (value / slowest[0] - 1) for value in slowest]
    return lines


def _draw(lines: dict, centres: dict, supplies: list[float], path: Path, shifts: tuple) -> None:
    figure = Figure(figsize=FIGURE_INCHES, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    columns = math.ceil(math.sqrt(len(lines)))
    panels = iter(figure.subplots(math.ceil(len(lines) / columns), columns, squeeze=False).flat)
    figure.suptitle("Delay shift from fresh at the centre anchor, default group of each arc")

    for (cell, cell_lines), panel in zip(lines.items(), panels):
        slew, load = centres[cell]
        pairs = list(dict.fromkeys((pin, output, edge) for pin, output, edge, _ in cell_lines))

        # Draw one line per arc, edge and supply
        for (pin, output, edge, vdd), values in cell_lines.items():
            panel.plot(shifts, values, color=f"C{pairs.index((pin, output, edge)) % 10}",
                       linestyle=SUPPLY_STYLES[supplies.index(vdd)], marker=EDGE_MARKERS[edge],
                       label=f"{pin}\u2192{output} {edge} {vdd:.2f} V")

        # Label the panel
        panel.set_title(f"{cell}, slew {slew:g} ns, load {load:g} pF")
        panel.set_xlabel("PMOS threshold shift (mV)")
        panel.set_ylabel("delay shift from fresh (%)")
        panel.set_xlim(shifts[0], shifts[-1])
        panel.set_xticks(shifts)
        panel.axhline(0, color="grey", linewidth=0.5)
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize="x-small", loc="upper left", bbox_to_anchor=(1.01, 1.0))

    # Remove the spare panels
    for panel in panels:
        panel.remove()

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")


def plot_ageing_shift(rows: list[dict], centres: dict, path, shifts: tuple = SHIFTS_MV) -> dict:
    """Write the shift plot of the sweep rows as a PNG and return its lines.

    centres maps each cell to its centre anchor (slew, load), and shifts gives the steps in mV, 0
    first. The lines come cell by cell in the order the rows first name the cells, each keyed by
    (related pin, output, edge, vdd) and holding the delay shift in per cent at every step.
    """
    if not rows:
        raise PlotError("no sweep rows to plot")
    shifts = tuple(shifts)
    if not shifts or shifts[0] != 0 or list(shifts) != sorted(set(shifts)):
        raise PlotError(f"the steps {shifts} must rise from 0 mV")
    for number, row in enumerate(rows, 1):
        _check_row(row, number, shifts)
    supplies = _supplies(rows)

    # Match the cells with their centre anchors
    cells = list(dict.fromkeys(row["cell"] for row in rows))
    unanchored = [cell for cell in cells if cell not in centres]
    if unanchored:
        raise PlotError(f"no centre anchor given for {', '.join(unanchored)}")
    unswept = [cell for cell in centres if cell not in cells]
    if unswept:
        raise PlotError(f"no sweep rows for {', '.join(unswept)}")
    for cell in cells:
        centre = centres[cell]
        if not (isinstance(centre, (tuple, list)) and len(centre) == 2
                and all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in centre)):
            raise PlotError(f"centre anchor of {cell} is {centre!r}, not a (slew, load) pair")

    lines = {cell: _cell_lines(cell, [row for row in rows if row["cell"] == cell], centres[cell], supplies, shifts)
             for cell in cells}
    _draw(lines, centres, supplies, Path(path), shifts)
    return lines
