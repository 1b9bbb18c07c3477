"""Timed-path gate tests"""

import dataclasses
import fcntl
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import paths, sensitize, sta, verilog
from hazewatch.liberty import read_tables, write_library
from hazewatch.library import Cell, Corner, Pin, Table, TimingGroup
from hazewatch.verilog import DesignError
from stand_ins import kit_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "inverter_loads.v"
DESIGN_TOP = "inverter_loads"
TOP = "chain"
INPUT_SLEW = 0.1
LOAD = 0.02
HAND_PCT = 0.5
CORNER = Corner(name="fresh_1p20", process="mos_tt", vdd=1.2, temp=25.0)

# Start the inv_8 loads above a nand3_1 pin and the nand3_1 slews above an inv_8 output slew,
# so that both cells are looked up outside their grids as well as inside
INV_AXES = ([0.02, 0.06, 0.15, 0.4, 1.0], [0.005, 0.015, 0.05, 0.2])
NAND_AXES = ([0.05, 0.12, 0.3, 0.8], [0.002, 0.01, 0.04, 0.1])

# Give each table its own offset, slew gain and load gain in ns, ns/ns and ns/pF
INV_TABLES = {
    "cell_rise": (0.012, 0.25, 2.2),
    "cell_fall": (0.008, 0.18, 1.5),
    "rise_transition": (0.010, 0.12, 4.1),
    "fall_transition": (0.006, 0.08, 2.7),
}
NAND_TABLES = {
    "cell_rise": (0.020, 0.30, 5.0),
    "cell_fall": (0.031, 0.36, 8.2),
    "rise_transition": (0.022, 0.15, 9.0),
    "fall_transition": (0.034, 0.19, 14.0),
}
NAND_PINS = {"A": (1.00, 0.0034, 0.0031), "B": (1.07, 0.0033, 0.0030), "C": (1.13, 0.0032, 0.0029)}


def make_table(axes, offset: float, slew_gain: float, load_gain: float, scale: float) -> Table:
    """A table whose values all differ, bent so that bilinear lookup differs from a plane."""
    slews, loads = axes

    def value(i: int, slew: float, j: int, load: float) -> float:
        bend = 0.6 * slew * load + 0.004 * math.sqrt(slew) * (i + 2 * j + 1)
        return float(f"{scale * (offset + slew_gain * slew + load_gain * load + bend):.6g}")

    values = [[value(i, slew, j, load) for j, load in enumerate(loads)] for i, slew in enumerate(slews)]
    return Table(list(slews), list(loads), values)


def make_cells() -> list[Cell]:
    """sg13g2_inv_8 and sg13g2_nand3_1 with made-up tables and unequal rise and fall pin capacitances."""
    inv_tables = {name: make_table(INV_AXES, *gains, 1.0) for name, gains in INV_TABLES.items()}
    inverter = Cell("sg13g2_inv_8", 18.144, [
        Pin("A", "input", rise_capacitance=0.024, fall_capacitance=0.022, max_transition=2.5074),
        Pin("Y", "output", function="!(A)", max_capacitance=2.4,
            timing=[TimingGroup("A", "negative_unate", tables=inv_tables)]),
    ])
    groups = [
        TimingGroup(pin, "negative_unate",
                    tables={name: make_table(NAND_AXES, *gains, scale) for name, gains in NAND_TABLES.items()})
        for pin, (scale, _, _) in NAND_PINS.items()
    ]
    nand = Cell("sg13g2_nand3_1", 9.072, [
        *(Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall, max_transition=2.5074)
          for pin, (_, rise, fall) in NAND_PINS.items()),
        Pin("Y", "output", function="!(A*B*C)", max_capacitance=0.3, timing=groups),
    ])
    return [inverter, nand]


def write(path: Path, cells: list[Cell]) -> Path:
    write_library(path, "hazewatch_sg13g2_fresh_1p20", CORNER, kit_header(), cells)
    return path


def changed(cells: list[Cell], change) -> list[Cell]:
    """A deep copy of the cells with change(cell name, tables) applied to each timing group."""
    copied = [dataclasses.replace(cell, pins=[dataclasses.replace(pin, timing=[
        dataclasses.replace(group, tables=dict(group.tables)) for group in pin.timing]) for pin in cell.pins])
        for cell in cells]
    for cell in copied:
        for pin in cell.pins:
            for group in pin.timing:
                change(cell.name, group.tables)
    return copied


def scaled(table: Table, factor: float) -> Table:
    return Table(table.slews, table.loads, [[factor * value for value in row] for row in table.values])


def miss_pct(figure: dict[str, float], reference: dict[str, float]) -> dict[str, float]:
    return {edge: 100 * abs(figure[edge] - reference[edge]) / reference[edge] for edge in reference}


@pytest.fixture(scope="module")
def library(tmp_path_factory) -> Path:
    return write(tmp_path_factory.mktemp("paths") / "paths_made_up.lib", make_cells())


@pytest.fixture(scope="module")
def sta_figure(library) -> dict[str, float]:
    return paths.sta_paths(library, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)


# Hand calculation against OpenSTA

def test_made_up_tables_have_distinct_values(library):
    for key, tables in read_tables(library).items():
        for name, table in tables.items():
            values = [value for row in table.values for value in row]
            assert len(set(values)) == len(values), f"{key} {name} repeats a value"
    print(f"every table of {library.name} holds distinct values")


def test_sta_matches_hand_calculation(library, sta_figure):
    hand = paths.hand_stages(library, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    timed = paths.sta_stages(library, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    for edge in paths.EDGES:
        print(f"input {edge}")
        for mine, theirs in zip(hand[edge], timed[edge]):
            print(f"  {mine.instance} {mine.edge}: hand {mine.delay:.6f} ns, slew {mine.slew:.6f} ns, "
                  f"load {mine.load:.6f} pF; OpenSTA {theirs.delay:.6f} ns, slew {theirs.slew:.6f} ns, "
                  f"load {theirs.load:.6f} pF")
            assert (mine.instance, mine.edge) == (theirs.instance, theirs.edge)
    figure = paths.hand_path(library, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    for edge, error in miss_pct(figure, sta_figure).items():
        print(f"input {edge}: hand {figure[edge]:.6f} ns, OpenSTA {sta_figure[edge]:.6f} ns, {error:.4f} %")
        assert error <= HAND_PCT


# When groups with tied side pins

A21OI_AXES = ([0.02, 0.08, 0.3, 1.0], [0.002, 0.01, 0.04, 0.12])
A21OI_STATES = {"!A1&!A2": 1.00, "!A1&A2": 1.21, "A1&!A2": 0.87}
A21OI_DESIGN = """module when_chain (in, out);
  input in;
  output out;
  wire net1, net2;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_a21oi_1 stage2 (.A1(1'b1), .A2(1'b0), .B1(net1), .Y(net2));
  sg13g2_inv_8 stage3 (.A(net2), .Y(out));
endmodule
"""


def a21oi_cell() -> Cell:
    """sg13g2_a21oi_1 with one when group a side state of B1, each scaled apart, and its default group."""
    def tables(scale: float) -> dict[str, Table]:
        return {name: make_table(A21OI_AXES, *gains, scale) for name, gains in NAND_TABLES.items()}

    groups = [TimingGroup("B1", "negative_unate", when, when.replace("&", " && "), tables(scale))
              for when, scale in A21OI_STATES.items()]
    groups.append(TimingGroup("B1", "negative_unate", tables=tables(max(A21OI_STATES.values()))))
    groups += [TimingGroup(pin, "negative_unate", tables=tables(0.9)) for pin in ("A1", "A2")]
    return Cell("sg13g2_a21oi_1", 7.2576, [
        *(Pin(pin, "input", rise_capacitance=0.0031, fall_capacitance=0.0029, max_transition=2.5074)
          for pin in ("A1", "A2", "B1")),
        Pin("Y", "output", function="!((A1&A2)|B1)", max_capacitance=0.3, timing=groups),
    ])


def test_sta_and_hand_take_the_when_group_that_holds(tmp_path):
    print("a21oi_1 B1 with A1 tied high and A2 low: hand and OpenSTA take the A1&!A2 group")
    library = write(tmp_path / "paths_when.lib", [make_cells()[0], a21oi_cell()])
    design = tmp_path / "when_chain.v"
    design.write_text(A21OI_DESIGN)
    hand = paths.hand_stages(library, design, "when_chain", INPUT_SLEW, LOAD)
    timed = paths.sta_stages(library, design, "when_chain", INPUT_SLEW, LOAD)
    tables = read_tables(library)
    for edge in paths.EDGES:
        mine, theirs = hand[edge][1], timed[edge][1]
        slew = hand[edge][0].slew
        by_group = {when: paths.lookup(tables[("sg13g2_a21oi_1", "Y", "B1", when)][f"cell_{mine.edge}"], slew,
                                       mine.load)
                    for when in [*A21OI_STATES, None]}
        print(f"  input {edge}: hand {mine.delay:.6f} ns, OpenSTA {theirs.delay:.6f} ns, by group {by_group}")
        assert mine.delay == pytest.approx(by_group["A1&!A2"], rel=1e-9)
        assert abs(theirs.delay - mine.delay) <= HAND_PCT / 100 * mine.delay
        assert abs(by_group[None] - mine.delay) > 10 * HAND_PCT / 100 * mine.delay


def test_two_when_groups_that_hold_raise(tmp_path):
    print("two when groups that both hold for the tied pins raise")
    cell = a21oi_cell()
    output = cell.pins[-1]
    output.timing[0] = dataclasses.replace(output.timing[0], when="A1")
    library = write(tmp_path / "paths_when_twice.lib", [make_cells()[0], cell])
    design = tmp_path / "when_chain.v"
    design.write_text(A21OI_DESIGN)
    with pytest.raises(DesignError, match="all hold"):
        paths.hand_stages(library, design, "when_chain", INPUT_SLEW, LOAD)


# Paths of a design with several ports

SIDE_PORTS_DESIGN = """module side_ports (a1, a2, b1, y, z);
  input a1, a2, b1;
  output y, z;
  wire n1, n2;

  sg13g2_inv_8 s1 (.A(b1), .Y(n1));
  sg13g2_a21oi_1 s2 (.A1(a1), .A2(a2), .B1(n1), .Y(n2));
  sg13g2_inv_8 s3 (.A(n2), .Y(y));
  sg13g2_nand3_1 s4 (.A(n1), .B(a1), .C(a2), .Y(z));
endmodule
"""


@pytest.fixture(scope="module")
def side_ports(tmp_path_factory):
    """The made-up library with an a21oi_1 and a design of three inputs and two outputs."""
    folder = tmp_path_factory.mktemp("side_ports")
    library = write(folder / "paths_side_ports.lib", [*make_cells(), a21oi_cell()])
    design = folder / "side_ports.v"
    design.write_text(SIDE_PORTS_DESIGN)
    return library, design


def side_ports_path(library, design, case: dict[str, int]) -> paths.TimedPath:
    """The path b1 to y through s1, s2 and s3 of the side-ports design, held at the given levels."""
    top = verilog.read_design(design, "side_ports")
    directions = paths.read_liberty_pins(library).directions
    chain = paths.ranking.Chain("b1", "y", ("b1", "s1/A", "s1/Y", "s2/B1", "s2/Y", "s3/A", "s3/Y", "y"), 0.0)
    return paths.TimedPath("b1", "y", paths.steps_from_chain(top, directions, chain), case)


def test_longest_paths_hold_the_other_ports(side_ports):
    library, design = side_ports
    found = paths.longest_paths(library, design, "side_ports", INPUT_SLEW, LOAD, 5, 10000)
    expected = {"rise": ("a1", ["s2", "s3"], {"a2": 1, "b1": 1}), "fall": ("b1", ["s1", "s2", "s3"], None)}
    for edge, (start, instances, case) in expected.items():
        path = found.chosen[edge]
        print(f"input {edge}: {paths.describe(path)}, held {path.case}, false {len(found.false[edge])}")
        assert (path.start, path.end) == (start, "y")
        assert [step.instance.name for step in path.steps] == instances
        assert not found.false[edge]

        # Require a21oi_1 to pass b1 with A1 and A2 not both high, whatever the solver picked
        if case is not None:
            assert path.case == case
        else:
            assert set(path.case) == {"a1", "a2"} and not (path.case["a1"] and path.case["a2"])


def test_held_ports_choose_the_when_group_in_sta_and_by_hand(side_ports):
    print("b1 to y with a1 and a2 low: OpenSTA and the hand walk take the !A1&!A2 group of a21oi_1 B1")
    library, design = side_ports
    path = side_ports_path(library, design, {"a1": 0, "a2": 0})
    timed = paths.sta_report(library, design, "side_ports", INPUT_SLEW, LOAD, path)
    hand = paths.hand_stages(library, design, "side_ports", INPUT_SLEW, LOAD, path)
    tables = read_tables(library)
    for edge in paths.EDGES:
        mine, theirs, opened = hand[edge][1], timed[edge][1], timed[f"open {edge}"][1]
        slew = hand[edge][0].slew
        by_group = {when: paths.lookup(tables[("sg13g2_a21oi_1", "Y", "B1", when)][f"cell_{mine.edge}"], slew,
                                       mine.load)
                    for when in [*A21OI_STATES, None]}
        print(f"  input {edge}: hand {mine.delay:.6f} ns, OpenSTA held {theirs.delay:.6f} ns, "
              f"OpenSTA before holding {opened.delay:.6f} ns, by group {by_group}")
        assert mine.delay == pytest.approx(by_group["!A1&!A2"], rel=1e-9)
        assert abs(theirs.delay - mine.delay) <= HAND_PCT / 100 * mine.delay
        assert abs(opened.delay - by_group[None]) <= HAND_PCT / 100 * by_group[None]

        # Count the off-path nand3_1 pin and the port load on their nets
        first, last = hand[edge][0], hand[edge][2]
        assert first.load == pytest.approx(timed[edge][0].load, rel=1e-6)
        assert last.load == pytest.approx(LOAD, rel=1e-9)

        # Expect no slew from the tied pins' arcs in any stage
        for mine_stage, their_stage in zip(hand[edge], timed[edge]):
            assert their_stage.slew == pytest.approx(mine_stage.slew, rel=HAND_PCT / 100)


def test_write_design_ties_the_held_ports(side_ports):
    _, design_path = side_ports
    design = verilog.read_design(design_path, "side_ports")
    text = verilog.write_design(design, {"a1": 1, "a2": 0})
    print(text)
    tied = design_path.parent / "side_ports_tied.v"
    tied.write_text(text)
    again = verilog.read_design(tied, "side_ports")
    assert again.inputs == design.inputs and again.outputs == design.outputs
    assert again.instances[1].pins == {"A1": "1'b1", "A2": "1'b0", "B1": "n1", "Y": "n2"}
    assert again.instances[3].pins == {"A": "n1", "B": "1'b1", "C": "1'b0", "Y": "z"}
    with pytest.raises(DesignError, match="no input nokit"):
        verilog.write_design(design, {"nokit": 1})


def test_open_path_takes_the_slowest_group_over_all(tmp_path):
    print("b1 to y before a1 and a2 are held, with a default group below every state: "
          "OpenSTA takes the slowest when group, so the default group counts only as the slowest")
    cell = a21oi_cell()
    output = cell.pins[-1]
    low = {name: make_table(A21OI_AXES, *gains, 0.5) for name, gains in NAND_TABLES.items()}
    output.timing[3] = TimingGroup("B1", "negative_unate", tables=low)
    library = write(tmp_path / "paths_low_default.lib", [*make_cells(), cell])
    design = tmp_path / "side_ports.v"
    design.write_text(SIDE_PORTS_DESIGN)
    path = side_ports_path(library, design, {"a1": 0, "a2": 0})
    timed = paths.sta_report(library, design, "side_ports", INPUT_SLEW, LOAD, path)
    tables = read_tables(library)
    for edge in paths.EDGES:
        opened = timed[f"open {edge}"][1]
        slew = timed[f"open {edge}"][0].slew
        slowest = paths.lookup(tables[("sg13g2_a21oi_1", "Y", "B1", "!A1&A2")][f"cell_{opened.edge}"], slew,
                               opened.load)
        print(f"  input {edge}: OpenSTA before holding {opened.delay:.6f} ns, !A1&A2 group {slowest:.6f} ns")
        assert abs(opened.delay - slowest) <= HAND_PCT / 100 * slowest


def nand_steps(design_path, library, top: str) -> tuple[verilog.Design, dict, list[paths.Step]]:
    design = verilog.read_design(design_path, top)
    pins = paths.read_liberty_pins(library)
    chain = paths.ranking.Chain("in", "out", ("in", "s1/A", "s1/Y", "out"), 0.0)
    return design, pins, paths.steps_from_chain(design, pins.directions, chain)


def test_side_levels_open_the_path(tmp_path, library):
    design_path = tmp_path / "held.v"
    design_path.write_text("""module held (in, b, c, d, out);
  input in, b, c, d;
  output out;
  sg13g2_nand3_1 s1 (.A(in), .B(b), .C(c), .Y(out));
endmodule
""")
    design, pins, steps = nand_steps(design_path, library, "held")
    case = paths.side_levels(design, pins.directions, pins.functions, "in", steps, 10000)
    print(f"nand3_1 A with B and C on ports: {case}")
    assert case["b"] == 1 and case["c"] == 1 and set(case) == {"b", "c", "d"}


def test_side_levels_of_a_blocked_path_are_none(tmp_path, library):
    design_path = tmp_path / "blocked.v"
    design_path.write_text("""module blocked (in, b, out);
  input in, b;
  output out;
  sg13g2_nand3_1 s1 (.A(in), .B(b), .C(1'b0), .Y(out));
endmodule
""")
    design, pins, steps = nand_steps(design_path, library, "blocked")
    case = paths.side_levels(design, pins.directions, pins.functions, "in", steps, 10000)
    print(f"nand3_1 A with C tied low: {case}")
    assert case is None


def test_simulate_keeps_unknown_levels(side_ports):
    library, design_path = side_ports
    design = verilog.read_design(design_path, "side_ports")
    pins = paths.read_liberty_pins(library)
    held = verilog.simulate(design, pins.directions, pins.functions, {"a1": 0, "a2": 1, "b1": None})
    print(f"a1=0 a2=1 b1 unknown: {held}")
    assert held["n1"] is None and held["n2"] is None and held["z"] == 1
    both = verilog.simulate(design, pins.directions, pins.functions, {"a1": 1, "a2": 1, "b1": None})
    print(f"a1=1 a2=1 b1 unknown: {both}")
    assert both["n2"] == 0 and both["y"] == 1 and both["z"] is None


def test_chains_the_design_does_not_hold_raise(side_ports):
    library, design_path = side_ports
    design = verilog.read_design(design_path, "side_ports")
    directions = paths.read_liberty_pins(library).directions
    cases = {
        "unknown instance": ("b1", "s9/A", "s9/Y", "y"),
        "wrong pin": ("b1", "s1/B", "s1/Y", "y"),
        "output entered": ("b1", "s1/Y", "s1/A", "y"),
        "broken chain": ("b1", "s1/A", "s1/Y", "s3/A", "s3/Y", "y"),
        "wrong end": ("b1", "s1/A", "s1/Y", "z"),
        "start not an input": ("n1", "s2/B1", "s2/Y", "s3/A", "s3/Y", "y"),
        "cell left halfway": ("b1", "s1/A", "y"),
    }
    for name, pins in cases.items():
        with pytest.raises(DesignError) as error:
            paths.steps_from_chain(design, directions, paths.ranking.Chain(pins[0], pins[-1], pins, 0.0))
        print(f"{name}: {error.value}")


def test_loose_side_input_raises(side_ports):
    library, design_path = side_ports
    design = verilog.read_design(design_path, "side_ports")
    pins = paths.read_liberty_pins(library)
    loose = side_ports_path(library, design_path, {"a1": 0})
    with pytest.raises(DesignError, match="not held") as error:
        paths.net_edges(design, pins.directions, pins.functions, loose)
    print(error.value)


def test_hand_calculation_reaches_outside_the_grids(library):
    tables = read_tables(library)
    outside = []
    for edge, stages in paths.hand_stages(library, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD).items():
        slew = INPUT_SLEW
        for stage in stages:
            table = next(group[f"cell_{stage.edge}"] for key, group in tables.items() if key[0] == stage.cell)
            if not (table.slews[0] <= slew <= table.slews[-1] and table.loads[0] <= stage.load <= table.loads[-1]):
                outside.append(f"{edge} {stage.instance}")
            slew = stage.slew
    print(f"lookups outside the grid: {outside}")
    assert outside


@pytest.mark.parametrize("cell", ["sg13g2_inv_8", "sg13g2_nand3_1"])
@pytest.mark.parametrize("name", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_doubled_table_moves_hand_figure(tmp_path, sta_figure, cell, name):
    def double(cell_name, tables):
        if cell_name == cell:
            tables[name] = scaled(tables[name], 2.0)

    doubled = write(tmp_path / "paths_doubled.lib", changed(make_cells(), double))
    errors = miss_pct(paths.hand_path(doubled, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD), sta_figure)
    print(f"{cell} {name} doubled: hand misses OpenSTA by {errors}")
    assert max(errors.values()) > HAND_PCT


def test_swapped_edges_move_hand_figure(tmp_path, library, sta_figure):
    def swap(cell_name, tables):
        tables["cell_rise"], tables["cell_fall"] = tables["cell_fall"], tables["cell_rise"]
        tables["rise_transition"], tables["fall_transition"] = tables["fall_transition"], tables["rise_transition"]

    swapped = write(tmp_path / "paths_swapped.lib", changed(make_cells(), swap))
    errors = miss_pct(paths.hand_path(swapped, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD), sta_figure)
    print(f"rise and fall tables swapped: hand misses OpenSTA by {errors}")
    assert min(errors.values()) > HAND_PCT

    # Compare each input edge with the other one
    hand = paths.hand_path(library, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    crossed = {"rise": hand["fall"], "fall": hand["rise"]}
    errors = miss_pct(crossed, sta_figure)
    print(f"input edges swapped: hand misses OpenSTA by {errors}")
    assert min(errors.values()) > HAND_PCT


def test_doubled_load_moves_hand_figure(sta_figure, library):
    errors = miss_pct(paths.hand_path(library, DESIGN, DESIGN_TOP, INPUT_SLEW, 2 * LOAD), sta_figure)
    print(f"load doubled: hand misses OpenSTA by {errors}")
    assert min(errors.values()) > HAND_PCT


# Gate on the 10 % bound and the receiver class's bound

BOUNDS = {"rise": 10.0, "fall": 10.0}
RECEIVER_CLASS = {"cell": "sg13g2_inv_8", "pin": "A", "inputs": 4, "error_pct": 20.0}


def test_check_paths_just_past_and_just_inside():
    spice = {"rise": 0.5, "fall": 0.6}
    inside = {"rise": 0.5 * 1.0999, "fall": 0.6 * 0.9001}
    past = {"rise": 0.5 * 1.1001, "fall": 0.6 * 0.8999}
    assert paths.check_paths(inside, spice, BOUNDS) == []
    misses = paths.check_paths(past, spice, BOUNDS)
    print("\n".join(misses))
    assert len(misses) == 2


def test_check_paths_takes_each_edge_bound():
    print("check paths: rise judged at 20 %, fall at 10 %, each just inside and just past its own bound")
    spice = {"rise": 0.5, "fall": 0.6}
    bounds = {"rise": 20.0, "fall": 10.0}
    assert paths.check_paths({"rise": 0.5 * 1.1999, "fall": 0.6 * 0.9001}, spice, bounds) == []
    misses = paths.check_paths({"rise": 0.5 * 1.2001, "fall": 0.6 * 0.8999}, spice, bounds)
    print("\n".join(misses))
    assert [message.split(":")[0] for message in misses] == ["input rise", "input fall"]
    assert "against a bound of 20.0 %" in misses[0] and "against a bound of 10.0 %" in misses[1]
    assert paths.check_paths({"rise": 0.5, "fall": 0.6}, spice, {"rise": 10.0}), "a missing bound must fail"


@pytest.mark.parametrize("count, bound", [(3, 10.0), (4, 20.0), (12, 20.0)])
def test_edge_bound_from_the_count_of_class_inputs(count, bound):
    found, reason = paths.edge_bound({"net1": 1, "out": count}, 10.0, RECEIVER_CLASS)
    print(f"{count} sg13g2_inv_8 A inputs on one net: bound {found} % ({reason})")
    assert found == bound
    if bound == 20.0:
        assert reason == f"net out drives {count} sg13g2_inv_8 A inputs"
    else:
        assert reason == f"net out drives {count} sg13g2_inv_8 A inputs, fewer than 4"


@pytest.mark.parametrize("order", [("net1", "net2"), ("net2", "net1")])
def test_edge_bound_names_the_net_of_most_class_inputs(order):
    receivers = {name: {"net1": 5, "net2": 9}[name] for name in order}
    found, reason = paths.edge_bound(receivers, 10.0, RECEIVER_CLASS)
    print(f"nets in order {order}: {reason}")
    assert found == 20.0 and reason == "net net2 drives 9 sg13g2_inv_8 A inputs"


def test_edge_bound_refuses_a_path_without_nets():
    with pytest.raises(paths.PathError, match="no net"):
        paths.edge_bound({}, 10.0, RECEIVER_CLASS)


def test_receiver_inputs_counts_the_class_pin_on_each_driven_net():
    print("receiver inputs: inv8_chain has eight sg13g2_inv_8 A inputs on each net its stages drive, xor2_chain "
          "twelve on the sg13g2_xor2_1 output and one on each other")
    directions = {"sg13g2_inv_8": {"A": "input", "Y": "output"},
                  "sg13g2_xor2_1": {"A": "input", "B": "input", "X": "output"}}
    design = verilog.read_design(ROOT / "designs" / "inv8_chain.v", "inv8_chain")
    found = paths.receiver_inputs(design, directions, paths.chain_path(design, directions), "sg13g2_inv_8", "A")
    print(f"  inv8_chain {found}")
    assert found == {"net1": 8, "net2": 8, "net3": 8, "out": 8}
    design = verilog.read_design(ROOT / "designs" / "xor2_chain.v", "xor2_chain")
    found = paths.receiver_inputs(design, directions, paths.chain_path(design, directions), "sg13g2_inv_8", "A")
    print(f"  xor2_chain {found}")
    assert found == {"net1": 0, "net2": 12, "net3": 1, "out": 0}
    with pytest.raises(paths.PathError, match="not give as an input pin"):
        paths.receiver_inputs(design, directions, paths.chain_path(design, directions), "sg13g2_inv_8", "Y")
    with pytest.raises(paths.PathError, match="not give as an input pin"):
        paths.receiver_inputs(design, directions, paths.chain_path(design, directions), "sg13g2_inv_1", "A")


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_check_paths_lists_the_worse_edge(order, worse):
    better = "fall" if worse == "rise" else "rise"
    spice = {edge: 0.5 for edge in order}

    # Put one edge just past the bound and the other just inside
    sta = {edge: 0.5 * (1.1001 if edge == worse else 1.0999) for edge in order}
    misses = paths.check_paths(sta, spice, BOUNDS)
    print(f"order {order}, {worse} past: {misses}")
    assert len(misses) == 1 and misses[0].startswith(f"input {worse}:")

    # Put both past the bound, the worse one further
    sta = {edge: 0.5 * (1.3 if edge == worse else 0.85) for edge in order}
    misses = paths.check_paths(sta, spice, BOUNDS)
    print(f"order {order}, both past: {misses}")
    assert [message.split(":")[0] for message in misses] == [f"input {worse}", f"input {better}"]


def test_check_paths_refuses_differing_or_empty_edges():
    for sta, spice in (({}, {}), ({"rise": 0.5}, {}), ({"rise": 0.5, "fall": 0.6}, {"rise": 0.5}),
                       ({"rise": 0.5}, {"fall": 0.5})):
        misses = paths.check_paths(sta, spice, BOUNDS)
        print(f"OpenSTA {sta}, ngspice {spice}: {misses}")
        assert misses


def test_check_paths_refuses_a_non_positive_reference():
    misses = paths.check_paths({"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.0}, BOUNDS)
    print(misses)
    assert misses and misses[0].startswith("input fall:")


# Missing and garbled input

def test_missing_sta_raises(monkeypatch, tmp_path, library):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DesignError, match="not on PATH") as error:
        paths.sta_paths(library, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    print(error.value)


def fake_sta(folder: Path, body: str) -> None:
    """Put a Python script named sta first on PATH."""
    script = folder / "sta"
    script.write_text(f"#!{sys.executable}\n{body}\n")
    script.chmod(0o755)


def test_garbled_sta_output_raises(monkeypatch, tmp_path, library):
    for body in ("print('Startpoint: in (input port)')",
                 "print('hazewatch rise')\nprint('0.57 data arrival time')\nprint('hazewatch done')",
                 "import sys\nsys.exit(1)"):
        fake_sta(tmp_path, body)
        monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
        with pytest.raises(DesignError) as error:
            paths.sta_paths(library, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
        print(f"fake sta {body.splitlines()[0]!r}: {error.value}")


def report_mutations(text: str) -> dict[str, str]:
    lines = text.splitlines()
    arrival = next(index for index, line in enumerate(lines) if "data arrival time" in line)
    stage = next(index for index, line in enumerate(lines) if "stage3/Y" in line)
    start = next(index for index, line in enumerate(lines) if line.rstrip().endswith("^ in (in)"))
    fall = lines.index("hazewatch fall")
    return {
        "arrival line cut": "\n".join(lines[:arrival] + lines[arrival + 1:]),
        "number garbled": "\n".join(lines[:stage] + [lines[stage].replace(".", ",", 1)] + lines[stage + 1:]),
        "stage cut": "\n".join(lines[:stage] + lines[stage + 1:]),
        "start edge swapped": "\n".join(lines[:start] + [lines[start].replace("^ in", "v in")] + lines[start + 1:]),
        "stage edge swapped": "\n".join(lines[:stage] + [lines[stage].replace(" ^ ", " v ").replace(" v stage", " ^ stage")
                                                          if " ^ " in lines[stage] else lines[stage].replace(" v ", " ^ ")]
                                        + lines[stage + 1:]),
        "fall edge cut": "\n".join(lines[:fall]) + "\nhazewatch done",
        "end marker cut": text.replace("hazewatch done", ""),
        "no path": "\n".join(lines[:fall + 1] + ["No paths found.", "hazewatch done"]),
        "warning": "Warning: something odd\n" + text,
    }


def test_mutated_sta_report_raises(library):
    design = verilog.read_design(DESIGN, DESIGN_TOP)
    pins = paths.read_liberty_pins(library)
    chain = paths.chain_path(design, pins.directions)
    edges = paths.net_edges(design, pins.directions, pins.functions, chain)
    parameters = paths._path_parameters(DESIGN_TOP, INPUT_SLEW, LOAD, chain, edges)
    expected = paths._expected_stages(chain, edges)
    text = sta.run("paths.tcl", parameters, {"liberty": library, "design": DESIGN})
    assert set(sta.read_paths(text, "in", "out", expected)) == set(paths.EDGES)
    for name, mutated in report_mutations(text).items():
        with pytest.raises(sta.StaError) as error:
            sta.read_paths(mutated, "in", "out", expected)
        print(f"{name}: {error.value}")


def test_missing_liberty_raises(tmp_path):
    missing = tmp_path / "nokit.lib"
    for function in (paths.sta_paths, paths.hand_path):
        with pytest.raises(DesignError, match="missing") as error:
            function(missing, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
        print(f"{function.__name__}: {error.value}")


def test_liberty_without_a_cell_raises(tmp_path):
    inverter_only = write(tmp_path / "paths_inv_only.lib", make_cells()[:1])
    for function in (paths.sta_paths, paths.hand_path):
        with pytest.raises(DesignError) as error:
            function(inverter_only, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
        print(f"{function.__name__}: {error.value}")


def test_garbled_liberty_raises(tmp_path, library):
    garbled = tmp_path / "paths_garbled.lib"
    garbled.write_text(library.read_text().replace("cell (sg13g2_nand3_1) {", "cell (sg13g2_nand3_1 {", 1))
    for function in (paths.sta_paths, paths.hand_path):
        with pytest.raises(DesignError) as error:
            function(garbled, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
        print(f"{function.__name__}: {str(error.value)[:160]}")


def test_missing_design_raises(tmp_path, library):
    missing = tmp_path / "nokit.v"
    for function in (paths.sta_paths, paths.hand_path):
        with pytest.raises(DesignError) as error:
            function(library, missing, TOP, INPUT_SLEW, LOAD)
        print(f"{function.__name__}: {error.value}")
    config = configuration.load(ROOT / "hazewatch.toml")
    with pytest.raises(DesignError) as error:
        paths.spice_paths(config, config.corners[0], missing, TOP, INPUT_SLEW, LOAD)
    print(f"spice_paths: {error.value}")


def test_missing_extracted_netlist_raises(tmp_path):
    config = dataclasses.replace(configuration.load(ROOT / "hazewatch.toml"),
                                 netlist=str(tmp_path / "{cell}.spice"), build=tmp_path)
    with pytest.raises(DesignError, match="signoff extract") as error:
        paths.spice_paths(config, config.corners[0], DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    print(error.value)


@pytest.mark.parametrize("case, reason", [
    ("paths_positional.v", "by name"),
    ("paths_controlling.v", "controlling"),
])
def test_design_the_path_cannot_take_raises(library, case, reason):
    with pytest.raises(DesignError, match=reason) as error:
        paths.hand_path(library, CASES / case, TOP, INPUT_SLEW, LOAD)
    print(f"{case}: {error.value}")


def test_wrong_top_raises(library):
    with pytest.raises(DesignError, match="not nokit") as error:
        paths.hand_path(library, DESIGN, "nokit", INPUT_SLEW, LOAD)
    print(error.value)


# ngspice on the extracted netlists

@pytest.fixture(scope="module")
def config(tmp_path_factory):
    """The bench configuration, with the extracted netlists in place.

    Hold a lock in the folder that every xdist worker of the session shares while looking for the
    netlists and extracting them. Without it two workers could write the same files in build/extracted.
    """
    config = configuration.load(ROOT / "hazewatch.toml")
    with open(tmp_path_factory.getbasetemp().parent / "extraction.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        missing = [cell for cell in config.cells if not config.netlist_path(cell).is_file()]
        if missing:
            print(f"extracting {missing}")
            if shutil.which("signoff") is None:
                pytest.fail("signoff is not on PATH and the extracted netlists are missing")
            result = subprocess.run(["signoff", "extract", "signoff/fresh.toml", *missing], cwd=ROOT,
                                    capture_output=True, text=True, check=False)
            assert result.returncode == 0, result.stdout + result.stderr
    return config


def test_spice_deck_instances(config):
    deck, before = paths.path_deck(config, config.corners[0], DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    instances = [line for line in deck.text.splitlines() if line.startswith("X")]
    print("\n".join(instances))
    assert len(instances) == len(verilog.read_design(DESIGN, DESIGN_TOP).instances)
    assert not any("m=" in line.lower() for line in instances)
    assert "Xstage2 net2 net1 VDD VDD VDD VSS sg13g2_nand3_1" in instances

    # Expect the output low before the input rises, as six inverting stages follow the input
    assert before == {"rise": 0, "fall": 1}


def test_shifted_corner_runs_the_union_netlists(config, tmp_path):
    print("path deck: a shifted corner includes each cell's union netlist, and a missing one raises")
    moved = dataclasses.replace(config, build=tmp_path)
    shifted = moved.corner("aged50_1p20")
    with pytest.raises(DesignError, match="hazewatch netlists") as error:
        paths.path_deck(moved, shifted, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    print(f"  {error.value}")

    # Give the union netlists stand-ins and read the deck's includes
    unions = [moved.cell_netlist(shifted, cell) for cell in ("sg13g2_inv_8", "sg13g2_nand3_1")]
    unions[0].parent.mkdir(parents=True)
    for cell, union in zip(("sg13g2_inv_8", "sg13g2_nand3_1"), unions):
        shutil.copy(config.netlist_path(cell), union)
    deck, _ = paths.path_deck(moved, shifted, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    includes = [line for line in deck.text.splitlines() if line.startswith(".include")]
    print(f"  {includes}")
    assert includes == [f".include '{union.resolve()}'" for union in unions]


def test_spice_stages_add_up_to_the_path(config, tmp_path):
    print("ngspice stages of the seven-cell design: each 50 % to 50 % delay, adding up to the path delay")
    fresh = dataclasses.replace(config, build=tmp_path)
    design = ROOT / "designs" / "seven_cells.v"
    corner = fresh.corners[0]
    totals, stages = paths.spice_stages(fresh, corner, design, "seven_cells", INPUT_SLEW, LOAD)
    count = len(verilog.read_design(design, "seven_cells").instances)
    for edge in paths.EDGES:
        print(f"  input {edge}: path {totals[edge]:.5f} ns, stages {[round(delay, 5) for delay in stages[edge]]}")
        assert len(stages[edge]) == count
        assert all(delay > 0 for delay in stages[edge])

        # Each stage starts where the one before it ended, so the stages add up to the path to the
        # rounding of six printed digits a stage
        assert sum(stages[edge]) == pytest.approx(totals[edge], abs=1e-6 * count)


def test_spice_paths_on_extracted_netlists(config, tmp_path):
    fresh = dataclasses.replace(config, build=tmp_path, corners=[corner for corner in config.corners
                                                                  if not corner.shift_mv])
    for corner in fresh.corners:
        figure = paths.spice_paths(fresh, corner, DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
        print(f"{corner.name}: ngspice rise {figure['rise']:.5f} ns, fall {figure['fall']:.5f} ns")
        assert set(figure) == set(paths.EDGES)
        for delay in figure.values():
            assert 0.1 < delay < 3.0
        assert figure["rise"] != figure["fall"]


# Longest open paths of designs with many inputs

def buf_cell() -> Cell:
    """sg13g2_buf_1 with made-up tables of its own."""
    tables = {name: make_table(NAND_AXES, *gains, 0.8) for name, gains in INV_TABLES.items()}
    return Cell("sg13g2_buf_1", 5.4432, [
        Pin("A", "input", rise_capacitance=0.0021, fall_capacitance=0.0020, max_transition=2.5074),
        Pin("X", "output", function="A", max_capacitance=0.3, timing=[TimingGroup("A", "positive_unate",
                                                                                   tables=tables)]),
    ])


@pytest.fixture(scope="module")
def buffered(tmp_path_factory) -> Path:
    """The made-up library with sg13g2_buf_1 added."""
    return write(tmp_path_factory.mktemp("buffered") / "paths_buffered.lib", [*make_cells(), buf_cell()])


def wide_design(folder: Path, others: int) -> Path:
    """A chain of nand3_1 from in to out on their slowest pin C, whose side pins are all input ports."""
    ports = [f"p{index}" for index in range(others)]
    lines = [f"module wide (in, {', '.join(ports)}, out);", f"  input in, {', '.join(ports)};", "  output out;"]
    stages = (others + 1) // 2
    nets = ["in"] + [f"n{index}" for index in range(1, stages)] + ["out"]
    lines.append(f"  wire {', '.join(nets[1:-1])};")
    for index in range(stages):
        side = [ports[2 * index], ports[2 * index + 1] if 2 * index + 1 < others else "1'b1"]
        lines.append(f"  sg13g2_nand3_1 s{index} (.A({side[0]}), .B({side[1]}), .C({nets[index]}), "
                     f".Y({nets[index + 1]}));")
    lines.append("endmodule")
    path = folder / "wide.v"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_seventeen_other_inputs_are_timed(tmp_path, library):
    print("a chain of nine nand3_1 with 17 other input ports, one past the old search's 16")
    design = wide_design(tmp_path, 17)
    found = paths.longest_paths(library, design, "wide", INPUT_SLEW, LOAD, 5, 100000)
    for edge in paths.EDGES:
        path = found.chosen[edge]
        print(f"  input {edge}: {paths.describe(path)}, held {path.case}")
        assert (path.start, len(path.steps)) == ("in", 9)
        assert path.case == {f"p{index}": 1 for index in range(17)}
    hand = paths.hand_path(library, design, "wide", INPUT_SLEW, LOAD, found.chosen["rise"])
    timed = paths.sta_paths(library, design, "wide", INPUT_SLEW, LOAD, found.chosen["rise"])
    print(f"  OpenSTA {timed}, hand {hand}")
    for edge, error in miss_pct(hand, timed).items():
        assert error <= HAND_PCT


RECONVERGENT_DESIGN = """module reconvergent (in, e, out);
  input in, e;
  output out;
  wire n1, n2, n3;

  sg13g2_buf_1 b1 (.A(in), .X(n1));
  sg13g2_buf_1 b2 (.A(n1), .X(n2));
  sg13g2_buf_1 b3 (.A(n2), .X(n3));
  sg13g2_nand3_1 s1 (.A(n3), .B(in), .C(e), .Y(out));
endmodule
"""


def test_reconvergent_path_is_false_and_the_next_is_timed(tmp_path, buffered):
    print("buf_1 chain and a straight wire from in meet at nand3_1 (design review DR22)")
    design = tmp_path / "reconvergent.v"
    design.write_text(RECONVERGENT_DESIGN)
    found = paths.longest_paths(buffered, design, "reconvergent", INPUT_SLEW, LOAD, 3, 10000)

    # Expect the buffered route longest for a rising input only, as the made-up tables have it
    expected = {"rise": [["b1", "b2", "b3", "s1"]], "fall": []}
    for edge in paths.EDGES:
        chosen = found.chosen[edge]
        passed = found.false[edge]
        print(f"  input {edge}: false {[paths.describe(item.path) for item in passed]}, "
              f"{[item.reason for item in passed]}; timed {paths.describe(chosen)} held {chosen.case}")
        assert [[step.instance.name for step in item.path.steps] for item in passed] == expected[edge]
        assert all("s1.B" in item.reason for item in passed)
        assert (chosen.start, [step.instance.name for step in chosen.steps], chosen.case) == ("e", ["s1"], {"in": 1})


def test_no_open_path_within_the_count_fails(tmp_path, buffered):
    print("the reconvergent design with one path allowed fails on the rising input, with two it times e")
    design = tmp_path / "reconvergent.v"
    design.write_text(RECONVERGENT_DESIGN)
    with pytest.raises(paths.NoOpenPath, match="input rise .at most 1.") as error:
        paths.longest_paths(buffered, design, "reconvergent", INPUT_SLEW, LOAD, 1, 10000)
    print(f"  count 1: {error.value}")
    found = paths.longest_paths(buffered, design, "reconvergent", INPUT_SLEW, LOAD, 2, 10000)
    assert all(found.chosen[edge].start == "e" for edge in paths.EDGES)
    with pytest.raises(DesignError, match="positive"):
        paths.longest_paths(buffered, design, "reconvergent", INPUT_SLEW, LOAD, 0, 10000)


def test_every_path_false_fails(tmp_path, buffered):
    print("in reaches both nand3_1 pins and C is tied low: every path is false")
    design = tmp_path / "blocked.v"
    design.write_text("""module blocked (in, out);
  input in;
  output out;
  wire n1;

  sg13g2_buf_1 b1 (.A(in), .X(n1));
  sg13g2_nand3_1 s1 (.A(n1), .B(in), .C(1'b1), .Y(out));
endmodule
""")
    with pytest.raises(paths.NoOpenPath) as error:
        paths.longest_paths(buffered, design, "blocked", INPUT_SLEW, LOAD, 10, 10000)
    print(f"  {error.value}")


def parity_side_design(folder: Path) -> Path:
    """in to out through one nand3_1 whose pins A and B each take the parity of four ports, made of NAND."""
    lines = ["module parity_side (in, p0, p1, p2, p3, q0, q1, q2, q3, out);",
             "  input in, p0, p1, p2, p3, q0, q1, q2, q3;", "  output out;"]
    wires, cells = [], []

    # Build each two-input XOR from four nand3_1 with C tied high
    def xor(name: str, left: str, right: str) -> str:
        wires.extend(f"{name}_{index}" for index in range(4))
        for index, (a, b) in enumerate([(left, right), (left, f"{name}_0"), (right, f"{name}_0"),
                                        (f"{name}_1", f"{name}_2")]):
            output = f"{name}_{index}"
            cells.append(f"  sg13g2_nand3_1 {name}{index} (.A({a}), .B({b}), .C(1'b1), .Y({output}));")
        return f"{name}_3"

    sides = []
    for group in ("p", "q"):
        low = xor(f"{group}l", f"{group}0", f"{group}1")
        high = xor(f"{group}h", f"{group}2", f"{group}3")
        sides.append(xor(f"{group}x", low, high))
    lines.append(f"  wire {', '.join(wires)};")
    lines += cells
    lines.append(f"  sg13g2_nand3_1 s0 (.A({sides[0]}), .B({sides[1]}), .C(in), .Y(out));")
    lines.append("endmodule")
    path = folder / "parity_side.v"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_search_past_its_bound_fails(tmp_path, library):
    print("nand3_1 from in whose side pins need odd parity of four ports each: the smallest bound that "
          "answers, and one less")
    design_path = parity_side_design(tmp_path)
    design = verilog.read_design(design_path, "parity_side")
    pins = paths.read_liberty_pins(library)
    chain = paths.ranking.Chain("in", "out", ("in", "s0/C", "s0/Y", "out"), 0.0)
    steps = paths.steps_from_chain(design, pins.directions, chain)

    # Bisect the bound
    def answers(bound: int) -> bool:
        try:
            return paths.side_levels(design, pins.directions, pins.functions, "in", steps, bound) is not None
        except sensitize.SearchError:
            return False

    low, high = 1, 1 << 20
    assert answers(high)
    while low < high:
        middle = (low + high) // 2
        low, high = (low, middle) if answers(middle) else (middle + 1, high)
    print(f"  smallest bound that answers: {low} propagations")
    assert low > 1
    with pytest.raises(sensitize.SearchError, match=f"bound of {low - 1} propagations") as error:
        paths.side_levels(design, pins.directions, pins.functions, "in", steps, low - 1)
    print(f"  bound {low - 1}: {error.value}")


@pytest.mark.parametrize("content", [None, "module wide (in, out);\n  input in;\n  output out;\n  sg13g2_nand3_1 s0 (",
                                     "garbage"])
def test_missing_or_garbled_mapped_netlist_fails(tmp_path, library, content):
    design = tmp_path / "wide.v"
    if content is not None:
        design.write_text(content)
    with pytest.raises(DesignError) as error:
        paths.longest_paths(library, design, "wide", INPUT_SLEW, LOAD, 5, 10000)
    print(f"{'missing' if content is None else 'garbled'} netlist: {error.value}")


def test_ranking_that_misses_opensta_fails(tmp_path, library, monkeypatch):
    print("arcs read at three quarters of their delay rank a first chain that OpenSTA does not report")
    design = wide_design(tmp_path, 4)
    read = paths.ranking.read_arcs

    def shrunk(lines, where):
        return {pair: {edges: 0.75 * delay for edges, delay in arcs.items()}
                for pair, arcs in read(lines, where).items()}

    monkeypatch.setattr(paths.ranking, "read_arcs", shrunk)
    with pytest.raises(DesignError, match="OpenSTA reports") as error:
        paths.longest_paths(library, design, "wide", INPUT_SLEW, LOAD, 5, 10000)
    print(f"  {error.value}")


# Edge sequences of non-unate chains

def xor_cell() -> Cell:
    """sg13g2_xor2_1 with a when group for each level of the other pin and a non-unate default group."""
    def tables(scale: float) -> dict[str, Table]:
        return {name: make_table(NAND_AXES, *gains, scale) for name, gains in NAND_TABLES.items()}

    groups = []
    for pin, other in (("A", "B"), ("B", "A")):
        groups += [TimingGroup(pin, "positive_unate", f"!{other}", f"!{other}", tables(1.0)),
                   TimingGroup(pin, "negative_unate", other, other, tables(1.3)),
                   TimingGroup(pin, "non_unate", tables=tables(1.3))]
    return Cell("sg13g2_xor2_1", 12.7008, [
        *(Pin(pin, "input", rise_capacitance=0.0045, fall_capacitance=0.0043, max_transition=2.5074)
          for pin in ("A", "B")),
        Pin("X", "output", function="(A^B)", max_capacitance=0.3, timing=groups),
    ])


XOR_DESIGN = """module xor_held (in, p, out);
  input in, p;
  output out;
  wire n1;

  sg13g2_xor2_1 s1 (.A(in), .B(p), .X(n1));
  sg13g2_nand3_1 s3 (.A(n1), .B(p), .C(1'b1), .Y(out));
endmodule
"""


def test_edge_sequence_that_no_levels_give_is_false_and_the_next_is_timed(tmp_path):
    print("in through xor2_1 and nand3_1: the slower edges, a rising xor output into the slow falling "
          "nand3_1, need p low for a rising input, which nand3_1 B forbids, so the edges with p high are timed")
    library = write(tmp_path / "paths_xor.lib", [*make_cells(), xor_cell()])
    design = tmp_path / "xor_held.v"
    design.write_text(XOR_DESIGN)
    found = paths.longest_paths(library, design, "xor_held", INPUT_SLEW, LOAD, 5, 10000)
    for edge in paths.EDGES:
        chosen = found.chosen[edge]
        passed = found.false[edge]
        print(f"  input {edge}: false {[(paths.describe(item.path), item.reason) for item in passed]}; "
              f"timed {paths.describe(chosen)} held {chosen.case}")
        assert (chosen.start, [step.instance.name for step in chosen.steps], chosen.case) == ("in", ["s1", "s3"],
                                                                                              {"p": 1})

        # Expect the rising xor output the slower for either input edge, so only a rising input loses it
        others = [item.reason for item in passed if item.path.start == "in"]
        assert others == (["other edges of this chain open, but no levels give s1 rise s3 fall"] if edge == "rise"
                          else [])
        pins = paths.read_liberty_pins(library)
        turns = paths.net_edges(verilog.read_design(design, "xor_held"), pins.directions, pins.functions, chosen)
        assert turns["n1"][edge] == ("fall" if edge == "rise" else "rise")


RECONVERGENT_OUTPUT_DESIGN = CASES / "paths_reconvergent_output.v"


def test_timed_path_is_pinned_by_its_entry_pins(buffered):
    print("k to y through s.C with a high: OpenSTA before holding must time that route, not the longer one "
          "from k through i1 and g1 into s on the same output edges")
    found = paths.longest_paths(buffered, RECONVERGENT_OUTPUT_DESIGN, "rcv3", INPUT_SLEW, LOAD, 20, 10000)
    for edge in paths.EDGES:
        chosen = found.chosen[edge]
        print(f"  input {edge}: false {[paths.describe(item.path) for item in found.false[edge]]}; "
              f"timed {paths.describe(chosen)} held {chosen.case}")
        assert (chosen.start, [step.instance.name for step in chosen.steps]) == ("k", ["s"])
        timed = paths.sta_report(buffered, RECONVERGENT_OUTPUT_DESIGN, "rcv3", INPUT_SLEW, LOAD, chosen)
        print(f"    held {[(stage.instance, stage.edge) for stage in timed[edge]]}, "
              f"before holding {[(stage.instance, stage.edge) for stage in timed[f'open {edge}']]}")
        assert [stage.instance for stage in timed[f"open {edge}"]] == ["s"]


# Path decks of one edge and their window

def test_deck_of_one_input_edge(config):
    print("a deck of the falling input alone runs one transient from the input high")
    deck, before = paths.path_deck(config, config.corners[0], DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD, edges=("fall",))
    lines = deck.text.splitlines()
    print("\n".join(line for line in lines if line.startswith(("tran", "Vin", "alter", "echo"))))
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not any(line.startswith(("alter", "reset", "destroy")) for line in lines)
    assert re.search(r"^Vin \S+ 0 PWL\(0 1.2 5.000000000000001e-11 1.2 [0-9.e-]+ 0\)$", deck.text, re.MULTILINE)
    assert all(key.endswith("_fall") for key in deck.keys)
    both, _ = paths.path_deck(config, config.corners[0], DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD)
    assert sum(line.startswith("tran ") for line in both.text.splitlines()) == 2
    for edges in ((), ("rise", "rise"), ("up",)):
        with pytest.raises(DesignError, match="input edges"):
            paths.path_deck(config, config.corners[0], DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD, edges=edges)


def test_window_doubles_the_settling_time(config):
    stops = {}
    for window in (1.0, 2.0):
        deck, _ = paths.path_deck(config, config.corners[0], DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD, window=window)
        stops[window] = [float(line.split()[2].rstrip("n")) for line in deck.text.splitlines()
                         if line.startswith("tran ")]
    print(f"stop times in ns: {stops}")
    settle = paths.SETTLE_NS_PER_STAGE * 6
    assert [late - early for early, late in zip(stops[1.0], stops[2.0])] == pytest.approx([settle, settle])
    with pytest.raises(DesignError, match="window"):
        paths.path_deck(config, config.corners[0], DESIGN, DESIGN_TOP, INPUT_SLEW, LOAD, window=0.5)


def test_short_window_runs_again_and_then_fails(config, tmp_path, monkeypatch):
    print("seven_cells with 12 ps a stage to settle: the first two windows end before the output crosses, the "
          "third at four times passes, and with one retry the run fails")
    monkeypatch.setattr(paths, "SETTLE_NS_PER_STAGE", 0.012)
    design = ROOT / "designs" / "seven_cells.v"
    retried = dataclasses.replace(config, build=tmp_path / "retried")
    delays, _ = paths.spice_stages(retried, retried.corners[0], design, "seven_cells", INPUT_SLEW, LOAD,
                                   edges=("rise",))
    print(f"  retries {retried.retries}: rise {delays['rise']:.5f} ns")
    assert 0.8 < delays["rise"] < 0.9
    once = dataclasses.replace(config, build=tmp_path / "once", retries=1)
    with pytest.raises(DesignError, match="in 2 runs") as error:
        paths.spice_stages(once, once.corners[0], design, "seven_cells", INPUT_SLEW, LOAD, edges=("rise",))
    print(f"  retries 1: {error.value}")


# Load instances on a chain

LOADED_DESIGN = """module loaded (in, out);
  input in;
  output out;
  wire net1, net2, load1_output, load2_output;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_inv_8 load1 (.A(net1), .Y(load1_output));
  sg13g2_nand3_1 stage2 (.A(net1), .B(1'b1), .C(1'b1), .Y(net2));
  sg13g2_nand3_1 load2 (.A(1'b1), .B(net1), .C(net2), .Y(load2_output));
  sg13g2_inv_8 stage3 (.A(net2), .Y(out));
endmodule
"""
INVERTER_PIN = {"rise": 0.024, "fall": 0.022}


def chain_text(side: str = "1'b1", extra: str = "", ports: str = "") -> str:
    """A three-stage chain whose nand3_1 C pin takes side, with extra instance lines and output ports."""
    return f"""module chain (in, out{ports});
  input in;
  output out{ports};
  wire net1, net2, net3, net4;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_nand3_1 stage2 (.A(net1), .B(1'b1), .C({side}), .Y(net2));
  sg13g2_inv_8 stage3 (.A(net2), .Y(out));
{extra}endmodule
"""


def walk_text(folder: Path, library, text: str, top: str = TOP) -> list[paths.Step]:
    design_path = folder / f"{top}.v"
    design_path.write_text(text)
    directions = paths.read_liberty_pins(library).directions
    return paths.chain_path(verilog.read_design(design_path, top), directions).steps


def test_chain_with_load_instances_walks_the_path(tmp_path, library):
    print("inv_8 load1 on net1 and nand3_1 load2 on net1 and net2: the path skips both, and OpenSTA and the "
          "hand walk count their pins")
    steps = walk_text(tmp_path, library, LOADED_DESIGN, "loaded")
    walked = [(step.instance.name, step.input_pin, step.input_net, step.output_net) for step in steps]
    print(f"  steps {walked}")
    assert walked == [("stage1", "A", "in", "net1"), ("stage2", "A", "net1", "net2"), ("stage3", "A", "net2", "out")]

    # Sum the pins on each stage's output net for the edge it takes
    design = tmp_path / "loaded.v"
    timed = paths.sta_stages(library, design, "loaded", INPUT_SLEW, LOAD)
    hand = paths.hand_stages(library, design, "loaded", INPUT_SLEW, LOAD)
    for edge in paths.EDGES:
        first, second = timed[edge][0], timed[edge][1]
        index = 1 if first.edge == "rise" else 2
        expected = [INVERTER_PIN[first.edge] + NAND_PINS["A"][index] + NAND_PINS["B"][index],
                    NAND_PINS["C"][3 - index] + INVERTER_PIN[second.edge]]
        print(f"  input {edge}: OpenSTA loads {first.load:.6f} and {second.load:.6f} pF, "
              f"hand {hand[edge][0].load:.6f} and {hand[edge][1].load:.6f} pF, expected {expected}")
        assert [first.load, second.load] == pytest.approx(expected, rel=1e-6)
        assert [hand[edge][0].load, hand[edge][1].load] == pytest.approx(expected, rel=1e-6)


def test_load_on_the_output_port_is_walked_and_counted(tmp_path, library):
    print("inv_8 load1 on the output port: the path ends on out, and OpenSTA and the hand walk add its pin to "
          "the last stage's load")
    steps = walk_text(tmp_path, library, chain_text(extra="  sg13g2_inv_8 load1 (.A(out), .Y(net3));\n"))
    assert [step.instance.name for step in steps] == ["stage1", "stage2", "stage3"]
    design = tmp_path / f"{TOP}.v"
    timed = paths.sta_stages(library, design, TOP, INPUT_SLEW, LOAD)
    hand = paths.hand_stages(library, design, TOP, INPUT_SLEW, LOAD)
    for edge in paths.EDGES:
        last = timed[edge][-1]
        expected = LOAD + INVERTER_PIN[last.edge]
        print(f"  input {edge}: OpenSTA {last.load:.6f} pF, hand {hand[edge][-1].load:.6f} pF, expected {expected}")
        assert last.load == pytest.approx(expected, rel=1e-6)
        assert hand[edge][-1].load == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, side, extra, reason", [
    ("load feeds an instance", "1'b1",
     "  sg13g2_inv_8 load1 (.A(net1), .Y(net3));\n  sg13g2_inv_8 tail (.A(net3), .Y(net4));\n",
     r"net net1 drives 2 pins that lead on \(stage2.A, load1.A\)"),
    ("load feeds a side pin", "net3", "  sg13g2_inv_8 load1 (.A(net1), .Y(net3));\n",
     r"net net1 drives 2 pins that lead on \(stage2.A, load1.A\)"),
    ("tied instance feeds a side pin", "net3", "  sg13g2_inv_8 tied (.A(1'b0), .Y(net3));\n",
     r"instances \['tied'\] are off the path"),
    ("load takes no path net", "1'b1", "  sg13g2_inv_8 idle (.A(1'b1), .Y(net3));\n",
     r"instances \['idle'\] are off the path"),
    ("load on the output port feeds an instance", "1'b1",
     "  sg13g2_inv_8 load1 (.A(out), .Y(net3));\n  sg13g2_inv_8 tail (.A(net3), .Y(net4));\n",
     r"instances \['load1', 'tail'\] are off the path"),
])
def test_instance_that_is_no_load_is_refused(tmp_path, library, name, side, extra, reason):
    with pytest.raises(DesignError, match=reason) as error:
        walk_text(tmp_path, library, chain_text(side, extra))
    print(f"{name}: {error.value}")


LOOP_DESIGN = """module chain (in, out);
  input in;
  output out;
  wire net1, net2, net3;

  sg13g2_inv_8 stage1 (.A(in), .Y(net1));
  sg13g2_nand3_1 stage2 (.A(net1), .B(1'b1), .C(net3), .Y(net2));
  sg13g2_inv_8 stage3 (.A(net2), .Y(net3));
  sg13g2_inv_8 tied (.A(1'b1), .Y(out));
endmodule
"""


@pytest.mark.parametrize("name, text, reason", [
    ("branch to a second output", chain_text(extra="  sg13g2_inv_8 branch (.A(net1), .Y(tap));\n", ports=", tap"),
     r"net net1 drives 2 pins that lead on \(stage2.A, branch.A\)"),
    ("branch reconverges", chain_text("net3", "  sg13g2_inv_8 branch (.A(net1), .Y(net3));\n"),
     r"net net1 drives 2 pins that lead on \(stage2.A, branch.A\)"),
    ("loop", LOOP_DESIGN, "the path loops through stage2"),
])
def test_two_sinks_that_lead_on_are_refused(tmp_path, library, name, text, reason):
    with pytest.raises(DesignError, match=reason) as error:
        walk_text(tmp_path, library, text)
    print(f"{name}: {error.value}")


def test_big_receivers_deck_runs_with_its_loads(config, tmp_path):
    print("big_receivers at fresh_1p20: the deck holds load2 on net1 and load6 on net5, each input edge gives "
          "eight stage delays, and without the loads stage1 and stage5 run faster")
    fresh = dataclasses.replace(config, build=tmp_path)
    corner = fresh.corner("fresh_1p20")
    design = ROOT / "designs" / "big_receivers.v"
    deck, before = paths.path_deck(fresh, corner, design, "big_receivers", INPUT_SLEW, LOAD)
    instances = [line for line in deck.text.splitlines() if line.startswith("X")]
    print("\n".join(f"  {line}" for line in instances))
    assert len(instances) == 10
    assert "Xload2 load2_output net1 VDD VSS sg13g2_inv_8" in instances
    assert "Xload6 load6_output net5 VDD VSS sg13g2_inv_8" in instances
    assert before == {"rise": 0, "fall": 1}

    # Run both edges in ngspice
    totals, stages = paths.spice_stages(fresh, corner, design, "big_receivers", INPUT_SLEW, LOAD)
    for edge in paths.EDGES:
        print(f"  input {edge}: path {totals[edge]:.5f} ns, stages {[round(delay, 5) for delay in stages[edge]]}")
        assert len(stages[edge]) == 8
        assert all(delay > 0 for delay in stages[edge])
        assert sum(stages[edge]) == pytest.approx(totals[edge], abs=1e-6 * 8)

    # Drop the load instances and run the rising input again
    bare = tmp_path / "big_receivers.v"
    bare.write_text("".join(line for line in design.read_text().splitlines(keepends=True)
                            if not line.lstrip().startswith("sg13g2_inv_8 load")))
    _, unloaded = paths.spice_stages(fresh, corner, bare, "big_receivers", INPUT_SLEW, LOAD, edges=("rise",))
    print(f"  input rise without loads: stages {[round(delay, 5) for delay in unloaded['rise']]}")
    assert unloaded["rise"][0] < stages["rise"][0]
    assert unloaded["rise"][4] < stages["rise"][4]
