"""Stress analysis of every arc's static input states"""

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .characterize import port_order, transistors
from .config import Config
from .kit import KitCell
from .library import Corner
from .logic import derive_arcs
from .pool import run_all

# NBTI slows the PMOS whose gate rests low
STRESSED_KIND = "pmos"


class StressError(Exception):
    pass


@dataclass
class Stress:
    """The stressed PMOS of one side state of an arc at one corner, with every PMOS gate voltage.

    gates maps each PMOS to its gate voltage in the static state before the arc's edge (related pin
    low) and after it (related pin high).
    """

    corner: str
    cell: str
    related_pin: str
    output: str
    when: str
    devices: tuple[str, ...]
    gates: dict[str, tuple[float, float]]

    @property
    def label(self) -> str:
        return f"{self.cell} {self.related_pin}->{self.output} [{self.when or 'no side pins'}] {self.corner}"


def input_vectors(cell: KitCell) -> list[tuple[tuple[str, int], ...]]:
    """Every static level of a cell's inputs, the first input as the most significant bit."""
    inputs = sorted(name for name, pin in cell.pins.items() if pin.direction == "input")
    return [tuple(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def stressed(gates: dict[str, tuple[float, float]], vdd: float) -> tuple[str, ...]:
    """Devices whose gate sits below half the supply in either static state, in netlist order."""
    return tuple(device for device, levels in gates.items() if min(levels) < vdd / 2)


def check_rails(levels: dict[str, float], vdd: float, settle_pct: float, where: str) -> None:
    """Require every gate voltage within settle_pct of the swing from a rail.

    A gate that rests between the rails can be read neither as stressed nor as relaxed.
    """
    bound = settle_pct / 100 * vdd
    for net, value in levels.items():
        if min(abs(value), abs(value - vdd)) > bound:
            raise StressError(f"{where}: gate net {net} rests at {value:.4g} V, more than {settle_pct} % of the "
                              f"swing from either rail of {vdd} V")


def operating_point_deck(config: Config, corner: Corner, cell: KitCell, gate_nets: list[str]) -> spice.Deck:
    """One deck that solves the fresh netlist's operating point at every input vector of the cell."""
    netlist = config.netlist_path(cell.name)
    if not netlist.is_file():
        raise StressError(f"netlist {netlist} is missing; run signoff extract first")
    ports = port_order(netlist.read_text(), cell.name)
    vectors = input_vectors(cell)
    inputs = [name for name, _ in vectors[0]]
    probes = [f"v({net})" if net in ports else f"v(xdut.{net})" for net in gate_nets]

    # Set the inputs, solve and print each gate net
    blocks = []
    for number, vector in enumerate(vectors):
        lines = [f"* vector v{number}: " + " ".join(f"{name}={level}" for name, level in vector)]
        lines += [f"alter Vin_{name} dc={corner.vdd if level else 0}" for name, level in vector]
        lines.append("op")
        lines += [f"let gate_{index} = {probe}" for index, probe in enumerate(probes)]
        lines.append(f'echo "hazewatch v{number}' + "".join(f" gate_{index}=$&gate_{index}"
                                                           for index in range(len(probes))) + '"')
        blocks.append("\n".join(lines))
    text = spice.render(
        "operating_point.sp", cell=cell.name, corner=corner.name, vdd=corner.vdd, models=config.models.resolve(),
        process=corner.process, netlist=netlist.resolve(), temp=corner.temp,
        sources="\n".join(f"Vin_{name} {name} 0 0" for name in inputs), ports=" ".join(ports),
        vectors="\n".join(blocks))
    return spice.Deck(text=text, ids=[f"v{number}" for number in range(len(vectors))],
                      keys=[f"gate_{index}" for index in range(len(probes))], osdi_folder=config.osdi,
                      cache_folder=config.build / "cache", runs_folder=config.build / "runs",
                      label=f"operating points {cell.name} {corner.name}")


def analyse(config: Config, cells: dict[str, KitCell], jobs: int) -> list[Stress]:
    """The stressed set of every side state of every arc at every shifted corner."""
    corners = [corner for corner in config.corners if corner.shift_mv]
    jobs_list = []
    for corner in corners:
        for name in config.cells:
            if name not in cells:
                raise StressError(f"{name} is not among the kit cells read")
            netlist = config.netlist_path(name)
            if not netlist.is_file():
                raise StressError(f"netlist {netlist} is missing; run signoff extract first")
            devices = [device for device in transistors(netlist.read_text(), name) if device.kind == STRESSED_KIND]
            if not devices:
                raise StressError(f"{netlist}: {name} has no {STRESSED_KIND} transistor")
            gate_nets = sorted({device.gate for device in devices})
            jobs_list.append((corner, cells[name], devices, gate_nets))
    decks = [operating_point_deck(config, corner, cell, nets) for corner, cell, _, nets in jobs_list]
    outcomes = run_all(decks, jobs, "stress analysis")[0] if decks else []

    # Read each arc's two static states off the operating points
    result = []
    for (corner, cell, devices, gate_nets), outcome in zip(jobs_list, outcomes):
        levels = {}
        for number, vector in enumerate(input_vectors(cell)):
            values = outcome.get(f"v{number}")
            if values is None:
                raise StressError(f"{cell.name} at {corner.name}: no operating point for inputs {dict(vector)}")
            levels[vector] = {net: values[f"gate_{index}"] for index, net in enumerate(gate_nets)}
            check_rails(levels[vector], corner.vdd, config.settle_pct, f"{cell.name} at {corner.name}, inputs "
                        f"{dict(vector)}")
        for arc in derive_arcs(cell):
            for state in arc.states:
                before = tuple(sorted(state.levels + ((arc.related_pin, 0),)))
                after = tuple(sorted(state.levels + ((arc.related_pin, 1),)))
                gates = {device.name: (levels[before][device.gate], levels[after][device.gate])
                         for device in devices}
                result.append(Stress(corner.name, cell.name, arc.related_pin, arc.output, state.when or "",
                                     stressed(gates, corner.vdd), gates))
    return result


def union(stresses: list[Stress], corner: str, cell: str) -> tuple[str, ...]:
    """Every device that any arc of a cell stresses at a corner, in the order of the first arcs."""
    devices: list[str] = []
    for entry in stresses:
        if entry.corner == corner and entry.cell == cell:
            devices += [device for device in entry.devices if device not in devices]
    return tuple(devices)


def write_report(path: Path, stresses: list[Stress]) -> None:
    """One line per side state and corner: the stressed PMOS, and each PMOS gate before and after the edge."""
    lines = ["# Stressed PMOS of every side state, whose gate sits below VDD / 2 before or after the edge", ""]
    for entry in stresses:
        gates = " ".join(f"{device}={before:.2f}/{after:.2f}" for device, (before, after) in entry.gates.items())
        lines.append(f"{entry.label}: stressed {' '.join(entry.devices) or 'none'}")
        lines.append(f"  gate volts before/after: {gates}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
