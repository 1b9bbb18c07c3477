"""Pin chain ranking tests"""

import pytest

from hazewatch import ranking
from hazewatch.ranking import RankingError

INPUTS = ["a", "b"]
OUTPUTS = ["y", "z"]

# An inv_8 u1 and a nand2 u2 are unate and the xor2_1 u3 is non-unate, and every delay differs
ARCS = [
    "arc a u1/A rise rise 0.011",
    "arc a u1/A fall fall 0.012",
    "arc b u2/B rise rise 0.013",
    "arc b u2/B fall fall 0.014",
    "arc u1/Y u2/A rise rise 0.015",
    "arc u1/Y u2/A fall fall 0.016",
    "arc u1/Y u3/A rise rise 0.017",
    "arc u1/Y u3/A fall fall 0.018",
    "arc b u3/B rise rise 0.019",
    "arc b u3/B fall fall 0.021",
    "arc u2/Y y rise rise 0.022",
    "arc u2/Y y fall fall 0.023",
    "arc u3/X z rise rise 0.024",
    "arc u3/X z fall fall 0.025",
    "arc u1/A u1/Y rise fall 0.101",
    "arc u1/A u1/Y fall rise 0.132",
    "arc u2/A u2/Y rise fall 0.143",
    "arc u2/A u2/Y fall rise 0.154",
    "arc u2/B u2/Y rise fall 0.165",
    "arc u2/B u2/Y fall rise 0.176",
    "arc u3/A u3/X rise rise 0.187",
    "arc u3/A u3/X rise fall 0.198",
    "arc u3/A u3/X fall rise 0.209",
    "arc u3/A u3/X fall fall 0.221",
    "arc u3/B u3/X rise rise 0.232",
    "arc u3/B u3/X rise fall 0.243",
    "arc u3/B u3/X fall rise 0.254",
    "arc u3/B u3/X fall fall 0.285",
]

THROUGH_XOR_A = ("a", "u1/A", "u1/Y", "u3/A", "u3/X", "z")
THROUGH_NAND_A = ("a", "u1/A", "u1/Y", "u2/A", "u2/Y", "y")
THROUGH_XOR_B = ("b", "u3/B", "u3/X", "z")
THROUGH_NAND_B = ("b", "u2/B", "u2/Y", "y")

RANKED = {
    "rise": [
        (THROUGH_XOR_A, 0.011 + 0.101 + 0.018 + 0.221 + 0.025),
        (THROUGH_NAND_A, 0.011 + 0.101 + 0.016 + 0.154 + 0.022),
        (THROUGH_XOR_B, 0.019 + 0.243 + 0.025),
        (THROUGH_NAND_B, 0.013 + 0.165 + 0.023),
    ],
    "fall": [
        (THROUGH_XOR_A, 0.012 + 0.132 + 0.017 + 0.198 + 0.025),
        (THROUGH_XOR_B, 0.021 + 0.285 + 0.025),
        (THROUGH_NAND_A, 0.012 + 0.132 + 0.015 + 0.143 + 0.023),
        (THROUGH_NAND_B, 0.014 + 0.176 + 0.022),
    ],
}

XOR_A_VARIANTS = {
    "rise": {"rise": 0.011 + 0.101 + 0.018 + 0.209 + 0.024, "fall": 0.011 + 0.101 + 0.018 + 0.221 + 0.025},
    "fall": {"rise": 0.012 + 0.132 + 0.017 + 0.187 + 0.024, "fall": 0.012 + 0.132 + 0.017 + 0.198 + 0.025},
}

XOR_OUTPUT_ARRIVALS = {
    "rise": {"rise": 0.011 + 0.101 + 0.018 + 0.209, "fall": 0.011 + 0.101 + 0.018 + 0.221},
    "fall": {"rise": 0.012 + 0.132 + 0.017 + 0.187, "fall": 0.012 + 0.132 + 0.017 + 0.198},
}

# Two inv_8 cells fan out from a and meet at a nand2, the chain through u2 the longer
TWO_CHAINS = [
    "arc a u1/A rise rise 0.031",
    "arc a u2/A rise rise 0.034",
    "arc u1/A u1/Y rise fall 0.112",
    "arc u2/A u2/Y rise fall 0.127",
    "arc u1/Y u3/A fall fall 0.041",
    "arc u2/Y u3/B fall fall 0.036",
    "arc u3/A u3/Y fall rise 0.151",
    "arc u3/B u3/Y fall rise 0.163",
    "arc u3/Y y rise rise 0.027",
]
TWO_RANKED = [
    (("a", "u2/A", "u2/Y", "u3/B", "u3/Y", "y"), 0.034 + 0.127 + 0.036 + 0.163 + 0.027),
    (("a", "u1/A", "u1/Y", "u3/A", "u3/Y", "y"), 0.031 + 0.112 + 0.041 + 0.151 + 0.027),
]

# A nand2 u1 whose B pin reads its own output through the inv_8 u2
LOOP = [
    "arc a u1/A rise rise 0.011",
    "arc u1/A u1/Y rise fall 0.101",
    "arc u1/Y u2/A fall fall 0.015",
    "arc u2/A u2/Y fall rise 0.132",
    "arc u2/Y u1/B rise rise 0.017",
    "arc u1/B u1/Y rise fall 0.143",
    "arc u1/Y y fall fall 0.022",
]


def ranked(lines, edge: str, count: int = 10, inputs=INPUTS, outputs=OUTPUTS) -> list[ranking.Chain]:
    arcs = ranking.read_arcs(lines, "nokit arcs")
    return ranking.longest_chains(arcs, inputs, outputs, edge, count)


def show(chains: list[ranking.Chain]) -> str:
    return ", ".join(f"{' '.join(chain.pins)} {chain.delay:.3f} ns" for chain in chains)


# Ranking

@pytest.mark.parametrize("edge", ranking.EDGES)
def test_chains_come_out_longest_first(edge):
    chains = ranked(ARCS, edge)
    print(f"input {edge}: {show(chains)}")
    assert [chain.pins for chain in chains] == [pins for pins, _ in RANKED[edge]]
    for chain, (pins, delay) in zip(chains, RANKED[edge]):
        assert chain.delay == pytest.approx(delay, abs=1e-12)
        assert (chain.start, chain.end) == (pins[0], pins[-1])
    delays = [chain.delay for chain in chains]
    assert delays == sorted(delays, reverse=True)


@pytest.mark.parametrize("edge", ranking.EDGES)
def test_non_unate_chain_comes_out_once_with_its_longest_variant(edge):
    chains = ranked(ARCS, edge)
    through = [chain for chain in chains if chain.pins == THROUGH_XOR_A]
    variants = XOR_A_VARIANTS[edge]
    print(f"input {edge}: chain through u3/A listed {len(through)} times at {through[0].delay:.3f} ns, "
          f"z rising at {variants['rise']:.3f} ns and falling at {variants['fall']:.3f} ns")
    assert len(through) == 1
    assert through[0].delay == pytest.approx(max(variants.values()), abs=1e-12)
    assert len({chain.pins for chain in chains}) == len(chains) == 4


def test_start_edges_rank_differently():
    orders = {edge: [chain.pins for chain in ranked(ARCS, edge)] for edge in ranking.EDGES}
    print(f"second chain: rise {' '.join(orders['rise'][1])}, fall {' '.join(orders['fall'][1])}")
    assert orders["rise"] != orders["fall"]
    assert orders["rise"][1:3] == [THROUGH_NAND_A, THROUGH_XOR_B]
    assert orders["fall"][1:3] == [THROUGH_XOR_B, THROUGH_NAND_A]


@pytest.mark.parametrize("count", [1, 2, 3])
def test_count_stops_the_list(count):
    chains = ranked(ARCS, "fall", count)
    print(f"count {count}: {show(chains)}")
    assert [chain.pins for chain in chains] == [pins for pins, _ in RANKED["fall"][:count]]


@pytest.mark.parametrize("count", [0, -1, 2.5, "2", None, True])
def test_count_that_is_no_positive_integer_raises(count):
    with pytest.raises(RankingError, match="positive integer") as error:
        ranked(ARCS, "rise", count)
    print(f"count {count!r}: {error.value}")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_line_order_leaves_the_ranking(order):
    lines = TWO_CHAINS if order == "as written" else TWO_CHAINS[::-1]
    chains = ranked(lines, "rise", inputs=["a"], outputs=["y"])
    print(f"arc lines {order}: {show(chains)}")
    assert [chain.pins for chain in chains] == [pins for pins, _ in TWO_RANKED]
    for chain, (_, delay) in zip(chains, TWO_RANKED):
        assert chain.delay == pytest.approx(delay, abs=1e-12)

    # Rank the larger graph the same way
    lines = ARCS if order == "as written" else ARCS[::-1]
    for edge in ranking.EDGES:
        assert [chain.pins for chain in ranked(lines, edge)] == [pins for pins, _ in RANKED[edge]]


def test_arrivals_at_the_xor_output():
    arcs = ranking.read_arcs(ARCS, "nokit arcs")
    for start_edge in ranking.EDGES:
        latest = ranking.arrivals(arcs, INPUTS, start_edge)
        found = {edge: latest[("u3/X", edge)] for edge in ranking.EDGES}
        print(f"input {start_edge}: u3/X rises at {found['rise']:.3f} ns and falls at {found['fall']:.3f} ns")
        for edge, arrival in XOR_OUTPUT_ARRIVALS[start_edge].items():
            assert found[edge] == pytest.approx(arrival, abs=1e-12)

        # Expect one edge at u3/A, after the one inversion of u1
        entered = {edge for pin, edge in latest if pin == "u3/A"}
        assert entered == {"fall" if start_edge == "rise" else "rise"}


# Unreadable arcs and graphs

@pytest.mark.parametrize("line", [
    "arc a u1/A rise up 0.011",
    "arc a u1/A rise rise",
    "arc a u1/A rise rise 0.011 ns",
    "wire a u1/A rise rise 0.011",
    "arc a u1/A rise rise 1e-3",
    "arc a u1/A rise rise 0,011",
])
def test_garbled_arc_line_raises(line):
    with pytest.raises(RankingError, match="unexpected line") as error:
        ranking.read_arcs([*ARCS, line], "nokit arcs")
    print(error.value)


# Write one delay in 401 digits, since it passes the line pattern and reads as an infinite float
@pytest.mark.parametrize("delay, reason", [
    ("-0.011", "has delay"),
    ("1" + "0" * 400, "has delay"),
    ("inf", "unexpected line"),
    ("nan", "unexpected line"),
])
def test_negative_or_non_finite_delay_raises(delay, reason):
    with pytest.raises(RankingError, match=reason) as error:
        ranking.read_arcs([*ARCS, f"arc a u1/A rise rise {delay}"], "nokit arcs")
    print(f"delay {delay[:12]}: {str(error.value)[:100]}")


@pytest.mark.parametrize("lines", [[], ["", "   "]])
def test_empty_arc_list_raises(lines):
    with pytest.raises(RankingError, match="no arcs") as error:
        ranking.read_arcs(lines, "nokit arcs")
    print(f"{len(lines)} lines: {error.value}")


def test_loop_raises():
    arcs = ranking.read_arcs(LOOP, "nokit loop")
    for function in (lambda: ranking.arrivals(arcs, ["a"], "rise"),
                     lambda: ranking.longest_chains(arcs, ["a"], ["y"], "rise", 5)):
        with pytest.raises(RankingError, match="loop") as error:
            function()
        print(error.value)


def test_unknown_start_edge_raises():
    arcs = ranking.read_arcs(ARCS, "nokit arcs")
    with pytest.raises(RankingError, match="no input edge") as error:
        ranking.longest_chains(arcs, INPUTS, OUTPUTS, "up", 3)
    print(error.value)


# Edge sequences of one chain

def test_edge_sequences_of_the_xor_chain_by_hand():
    print("a through u1 and u3 to z from a rising a: u3 X falling, then rising, each summed by hand")
    arcs = ranking.read_arcs(ARCS, "nokit arcs")
    chain = ranking.longest_chains(arcs, INPUTS, OUTPUTS, "rise", 1)[0]
    found = ranking.variants(arcs, chain, "rise", 10)
    print(f"  {found}")
    assert [edges for edges, _ in found] == [("rise", "rise", "fall", "fall", "fall", "fall"),
                                             ("rise", "rise", "fall", "fall", "rise", "rise")]
    assert [delay for _, delay in found] == pytest.approx([0.011 + 0.101 + 0.018 + 0.221 + 0.025,
                                                           0.011 + 0.101 + 0.018 + 0.209 + 0.024], abs=1e-12)
    assert found[0][1] == pytest.approx(chain.delay, abs=1e-12)
    assert ranking.variants(arcs, chain, "rise", 1) == found[:1]


def test_edge_sequences_of_a_broken_chain_raise():
    arcs = ranking.read_arcs(ARCS, "nokit arcs")
    broken = ranking.Chain("a", "z", ("a", "u1/A", "u3/X", "z"), 0.3)
    with pytest.raises(RankingError, match="no arc") as error:
        ranking.variants(arcs, broken, "rise", 4)
    print(f"a chain that skips u1/Y: {error.value}")
    chain = ranking.longest_chains(arcs, INPUTS, OUTPUTS, "rise", 1)[0]
    for count in (0, True):
        with pytest.raises(RankingError):
            ranking.variants(arcs, chain, "rise", count)
