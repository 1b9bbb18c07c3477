"""Aged netlists: a series gate source on every stressed PMOS"""

import sys
from pathlib import Path

from .characterize import subcircuit, transistors
from .config import Config
from .kit import KitCell
from .stress import Stress, analyse, union, write_report


class NetlistError(Exception):
    pass


def gate_node(device: str) -> str:
    return f"{device}_gate"


def series_source(device: str) -> str:
    """The DC source in series with a shifted device's gate."""
    return f"V{device}"


def shifted_netlist(text: str, cell: str, devices: tuple[str, ...], shift_mv: float, title: str) -> str:
    """The cell's netlist with each named device's gate moved to a new node behind a DC source.

    The source V<device> <new node> <old gate net> DC <shift> raises the device's own gate by the
    shift, which lowers a PMOS's |VGS| as a higher |VTH| would. Every other line stays as it is.
    """
    known = {device.name: device for device in transistors(text, cell)}
    unknown = [device for device in devices if device not in known]
    if unknown:
        raise NetlistError(f"{cell}: no transistor {', '.join(unknown)} in the netlist")

    # Refuse a new node or source whose name the cell already uses
    # ngspice folds names to lower case, so X1_gate and x1_gate are one net.
    body = subcircuit(text, cell)[1]
    nets = {word.lower() for words in body for word in words[1:] if "=" not in word}
    elements = {words[0].lower() for words in body}
    clashes = [gate_node(device) for device in devices if gate_node(device).lower() in nets]
    clashes += [series_source(device) for device in devices if series_source(device).lower() in elements]
    if clashes:
        raise NetlistError(f"{cell}: the netlist already has the names {', '.join(clashes)}")

    # Rewrite the device lines inside the cell's subcircuit
    # The source follows the device's last continuation line, so that no size moves onto it.
    lines, inside, moved, waiting = [f"* {title}"], False, set(), None
    for line in text.splitlines():
        words = line.split()
        if waiting and not (words and words[0].startswith("+")):
            lines.append(waiting)
            waiting = None
        if len(words) > 1 and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        if inside and words and words[0] in devices:
            if len(words) < 4 or "=" in words[2]:
                raise NetlistError(f"{cell}: the line of {words[0]} does not hold its gate: {line}")
            gate = words[2]
            words[2] = gate_node(words[0])
            lines.append(" ".join(words))
            waiting = f"{series_source(words[0])} {gate_node(words[0])} {gate} DC {shift_mv / 1000:g}"
            moved.add(words[0])
            continue
        lines.append(line)
    if waiting:
        lines.append(waiting)
    if moved != set(devices):
        raise NetlistError(f"{cell}: devices {sorted(set(devices) - moved)} were not found in the subcircuit")
    return "\n".join(lines) + "\n"


def write_aged_netlists(config: Config, stresses: list[Stress]) -> list[Path]:
    """Write each side state's netlist and each cell's union netlist at every shifted corner.

    A file whose text would not change is left as it is.
    """
    written = []
    for corner in config.corners:
        if not corner.shift_mv:
            continue
        for cell in config.cells:
            fresh = config.netlist_path(cell)
            if not fresh.is_file():
                raise NetlistError(f"netlist {fresh} is missing; run signoff extract first")
            text = fresh.read_text()
            source = f"{fresh.name}, written by hazewatch netlists"

            # Write the union of the cell's stressed sets
            devices = union(stresses, corner.name, cell)
            files = [(config.cell_netlist(corner, cell),
                      shifted_netlist(text, cell, devices, corner.shift_mv,
                                      f"{cell} at {corner.name}: every PMOS stressed by any arc, "
                                      f"{' '.join(devices)}, shifted by {corner.shift_mv:g} mV; from {source}"))]

            # Write each side state's own set
            for entry in stresses:
                if entry.corner != corner.name or entry.cell != cell:
                    continue
                title = (f"{entry.label}: stressed {' '.join(entry.devices) or 'none'}, shifted by "
                         f"{corner.shift_mv:g} mV; from {source}")
                files.append((config.arc_netlist(corner, cell, entry.related_pin, entry.output, entry.when),
                              shifted_netlist(text, cell, entry.devices, corner.shift_mv, title)))
            for path, content in files:
                path.parent.mkdir(parents=True, exist_ok=True)
                if not path.is_file() or path.read_text() != content:
                    path.write_text(content)
                written.append(path)

        # Remove the netlists of side states that no longer exist
        for path in (config.build / "netlists" / corner.name).rglob("*.spice"):
            if path not in written:
                path.unlink()
    return written


def prepare(config: Config, cells: dict[str, KitCell], jobs: int) -> list[Stress]:
    """Find every stressed set, report it and write the aged netlists of every shifted corner."""
    stresses = analyse(config, cells, jobs)
    if not stresses:
        return stresses
    report = config.build / "reports" / "stress.txt"
    write_report(report, stresses)
    written = write_aged_netlists(config, stresses)
    print(f"stress analysis: {len(stresses)} side states, report {report}, {len(written)} aged netlists under "
          f"{config.build / 'netlists'}", file=sys.stderr)
    return stresses
