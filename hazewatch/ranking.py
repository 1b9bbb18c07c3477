"""Pin chains of a timing graph, longest first"""

import heapq
import math
import re
from dataclasses import dataclass

EDGES = ("rise", "fall")
ARC_LINE = re.compile(r"arc (\S+) (\S+) (rise|fall) (rise|fall) (-?\d+(?:\.\d+)?)")


class RankingError(Exception):
    """The arcs cannot be read, or the graph cannot be ranked."""


@dataclass(frozen=True)
class Chain:
    """One chain of pins from an input port to an output port and its longest delay in ns.

    A chain through a non-unate arc has several edge sequences, and its delay is the longest of them,
    as the longest of OpenSTA's paths along the same pins reads.
    """

    start: str
    end: str
    pins: tuple[str, ...]
    delay: float


def read_arcs(lines: list[str], where: str) -> dict[tuple[str, str], dict[tuple[str, str], float]]:
    """Worst delay of each edge pair of every arc between two pins; an unread line raises."""
    arcs: dict[tuple[str, str], dict[tuple[str, str], float]] = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = ARC_LINE.fullmatch(text)
        if match is None:
            raise RankingError(f"{where}: unexpected line {text!r}")
        source, target, edge_in, edge_out, delay = match.groups()
        value = float(delay)
        if not math.isfinite(value) or value < 0:
            raise RankingError(f"{where}: arc {source} to {target} has delay {delay}")
        pair = arcs.setdefault((source, target), {})
        pair[(edge_in, edge_out)] = max(value, pair.get((edge_in, edge_out), 0.0))
    if not arcs:
        raise RankingError(f"{where}: no arcs")
    return arcs


def _order(arcs, inputs: list[str]) -> list[str]:
    """Pins in an order where every arc runs forward; a loop raises."""
    pins = set(inputs) | {pin for pair in arcs for pin in pair}
    into = {pin: 0 for pin in pins}
    out: dict[str, list[str]] = {pin: [] for pin in pins}
    for source, target in arcs:
        into[target] += 1
        out[source].append(target)
    ready = sorted(pin for pin, count in into.items() if count == 0)
    ordered = []
    while ready:
        pin = ready.pop()
        ordered.append(pin)
        for target in sorted(out[pin]):
            into[target] -= 1
            if into[target] == 0:
                ready.append(target)
    if len(ordered) != len(pins):
        raise RankingError(f"the timing graph has a loop among {sorted(pins - set(ordered))[:5]} and the pins "
                           "after it")
    return ordered


def arrivals(arcs, inputs: list[str], start_edge: str) -> dict[tuple[str, str], float]:
    """Latest arrival at each pin and edge over the paths that start on start_edge at an input port."""
    if start_edge not in EDGES:
        raise RankingError(f"no input edge {start_edge!r}")
    into: dict[str, list[str]] = {}
    for source, target in arcs:
        into.setdefault(target, []).append(source)
    latest = {(port, start_edge): 0.0 for port in inputs}
    for pin in _order(arcs, inputs):
        for source in into.get(pin, []):
            for (edge_in, edge_out), delay in arcs[(source, pin)].items():
                if (source, edge_in) in latest:
                    value = latest[(source, edge_in)] + delay
                    if value > latest.get((pin, edge_out), -math.inf):
                        latest[(pin, edge_out)] = value
    return latest


def longest_chains(arcs, inputs: list[str], outputs: list[str], start_edge: str, count: int) -> list[Chain]:
    """The count longest chains of pins that start on start_edge, each once, longest first.

    The search grows chains backwards from the output ports. A partial chain's rank is the latest
    arrival at its first pin plus the longest delay of the rest, which is exactly the longest chain
    that can still complete it, so whole chains come out in order of their delay.
    """
    if not (isinstance(count, int) and not isinstance(count, bool) and count > 0):
        raise RankingError(f"the count of chains must be a positive integer, not {count!r}")
    latest = arrivals(arcs, inputs, start_edge)
    into: dict[str, list[str]] = {}
    for source, target in arcs:
        into.setdefault(target, []).append(source)

    # Start from every output port that a path reaches
    heap = []
    for port in sorted(outputs):
        rest = {edge: 0.0 for edge in EDGES if (port, edge) in latest}
        if rest:
            heapq.heappush(heap, (-max(latest[(port, edge)] for edge in rest), (port,), tuple(rest.items())))

    # Take the best partial chain and grow it by one arc, or keep it when it reaches an input
    chains: list[Chain] = []
    inputs_set = set(inputs)
    while heap and len(chains) < count:
        rank, suffix, rest_items = heapq.heappop(heap)
        rest = dict(rest_items)
        first = suffix[0]
        if first in inputs_set:
            chains.append(Chain(first, suffix[-1], suffix, rest[start_edge]))
            continue
        for source in sorted(into.get(first, [])):
            if source in suffix:
                raise RankingError(f"the timing graph loops through {source}")
            grown: dict[str, float] = {}
            for (edge_in, edge_out), delay in arcs[(source, first)].items():
                if edge_out in rest and (source, edge_in) in latest:
                    grown[edge_in] = max(grown.get(edge_in, -math.inf), delay + rest[edge_out])
            if grown:
                best = max(latest[(source, edge)] + value for edge, value in grown.items())
                heapq.heappush(heap, (-best, (source, *suffix), tuple(sorted(grown.items()))))
    return chains


def variants(arcs, chain: Chain, start_edge: str, count: int) -> list[tuple[tuple[str, ...], float]]:
    """The edge of every pin of a chain and its delay, for up to count edge sequences, longest first.

    A chain through non-unate arcs holds one of OpenSTA's paths for each sequence of edges its arcs
    allow, and the first equals the chain's own delay.
    """
    if not (isinstance(count, int) and not isinstance(count, bool) and count > 0):
        raise RankingError(f"the count of edge sequences must be a positive integer, not {count!r}")
    pins = chain.pins
    for source, target in zip(pins, pins[1:]):
        if (source, target) not in arcs:
            raise RankingError(f"the chain {pins} has no arc from {source} to {target}")

    # Find the longest rest of the chain from each pin and edge
    rest: list[dict[str, float]] = [{} for _ in pins]
    rest[-1] = {edge: 0.0 for edge in EDGES}
    for index in range(len(pins) - 2, -1, -1):
        for (edge_in, edge_out), delay in arcs[(pins[index], pins[index + 1])].items():
            if edge_out in rest[index + 1]:
                value = delay + rest[index + 1][edge_out]
                rest[index][edge_in] = max(rest[index].get(edge_in, -math.inf), value)
    if start_edge not in rest[0]:
        return []

    # Grow edge sequences forwards, best completion first
    heap = [(-rest[0][start_edge], (start_edge,), 0.0)]
    found: list[tuple[tuple[str, ...], float]] = []
    while heap and len(found) < count:
        _, edges, so_far = heapq.heappop(heap)
        index = len(edges) - 1
        if index == len(pins) - 1:
            found.append((edges, so_far))
            continue
        for (edge_in, edge_out), delay in sorted(arcs[(pins[index], pins[index + 1])].items()):
            if edge_in == edges[-1] and edge_out in rest[index + 1]:
                total = so_far + delay
                heapq.heappush(heap, (-(total + rest[index + 1][edge_out]), (*edges, edge_out), total))
    return found
