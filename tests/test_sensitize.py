"""Side level search tests"""

import dataclasses
import itertools
import re

import pytest

from hazewatch import paths, ranking, sensitize, verilog
from hazewatch.sensitize import SearchError

PROPAGATIONS = 1000000

DIRECTIONS = {
    "sg13g2_nand3_1": {"A": "input", "B": "input", "C": "input", "Y": "output"},
    "sg13g2_buf_1": {"A": "input", "X": "output"},
    "sg13g2_inv_8": {"A": "input", "Y": "output"},
    "sg13g2_xor2_1": {"A": "input", "B": "input", "X": "output"},
    "sg13g2_mux2_1": {"A0": "input", "A1": "input", "S": "input", "X": "output"},
    "sg13g2_a21oi_1": {"A1": "input", "A2": "input", "B1": "input", "Y": "output"},
}
FUNCTIONS = {
    "sg13g2_nand3_1": {"Y": "!(A&B&C)"},
    "sg13g2_buf_1": {"X": "A"},
    "sg13g2_inv_8": {"Y": "!A"},
    "sg13g2_xor2_1": {"X": "A^B"},
    "sg13g2_mux2_1": {"X": "(!S&A0)|(S&A1)"},
    "sg13g2_a21oi_1": {"Y": "!((A1&A2)|B1)"},
}

NAND_SIDES = """module nand_sides (in, b, c, d, out, z);
  input in, b, c, d;
  output out, z;
  wire n1, n2;

  sg13g2_inv_8 u1 (.A(in), .Y(n1));
  sg13g2_nand3_1 u2 (.A(n1), .B(b), .C(c), .Y(n2));
  sg13g2_buf_1 u3 (.A(n2), .X(out));
  sg13g2_nand3_1 u4 (.A(d), .B(b), .C(in), .Y(z));
endmodule
"""
NAND_PATH = ("in", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/X", "out")

RECONVERGENT = """module reconvergent (in, c, out);
  input in, c;
  output out;
  wire n1, n2, n3;

  sg13g2_buf_1 u1 (.A(in), .X(n1));
  sg13g2_buf_1 u2 (.A(n1), .X(n2));
  sg13g2_buf_1 u3 (.A(n2), .X(n3));
  sg13g2_nand3_1 u4 (.A(n3), .B(in), .C(c), .Y(out));
endmodule
"""

HELD_BY_PORT = """module held_by_port (in, e, f, out);
  input in, e, f;
  output out;
  wire n1, n2, n3;

  sg13g2_buf_1 u1 (.A(in), .X(n1));
  sg13g2_a21oi_1 u2 (.A1(in), .A2(e), .B1(1'b0), .Y(n2));
  sg13g2_inv_8 u3 (.A(n2), .Y(n3));
  sg13g2_a21oi_1 u4 (.A1(n1), .A2(f), .B1(n3), .Y(out));
endmodule
"""

CONFLICT = """module conflict (in, p, q, out);
  input in, p, q;
  output out;
  wire n1;

  sg13g2_nand3_1 u1 (.A(in), .B(p), .C(q), .Y(n1));
  sg13g2_a21oi_1 u2 (.A1(p), .A2(1'b1), .B1(n1), .Y(out));
endmodule
"""

XOR_THEN = """module xor_then (in, b, out);
  input in, b;
  output out;
  wire n1;

  sg13g2_xor2_1 u1 (.A(in), .B(b), .X(n1));
  {second}
endmodule
"""
XOR_SECOND = {
    "buf_1": "sg13g2_buf_1 u2 (.A(n1), .X(out));",
    "nand3_1": "sg13g2_nand3_1 u2 (.A(n1), .B(b), .C(1'b1), .Y(out));",
    "a21oi_1": "sg13g2_a21oi_1 u2 (.B1(n1), .A1(b), .A2(1'b1), .Y(out));",
}
XOR_SECOND_PIN = {"buf_1": ("u2/A", "u2/X"), "nand3_1": ("u2/A", "u2/Y"), "a21oi_1": ("u2/B1", "u2/Y")}

XOR_STEADY = """module xor_steady (in, e, out);
  input in, e;
  output out;
  wire n1;

  sg13g2_a21oi_1 u1 (.A1(in), .A2(e), .B1(1'b0), .Y(n1));
  sg13g2_xor2_1 u2 (.A(in), .B(n1), .X(out));
endmodule
"""

MUX_DATA = """module mux_data (in, a1, s, out);
  input in, a1, s;
  output out;

  sg13g2_mux2_1 u1 (.A0(in), .A1(a1), .S(s), .X(out));
endmodule
"""

MUX_SELECT = """module mux_select (in, p, q, out);
  input in, p, q;
  output out;

  sg13g2_mux2_1 u1 (.A0(p), .A1({data}), .S(in), .X(out));
endmodule
"""

LOOPED = """module looped (in, c, out);
  input in, c;
  output out;
  wire n1, n2;

  sg13g2_nand3_1 u1 (.A(in), .B(n2), .C(c), .Y(n1));
  sg13g2_inv_8 u2 (.A(n1), .Y(n2));
  sg13g2_buf_1 u3 (.A(n1), .X(out));
endmodule
"""


def read(tmp_path, text: str) -> verilog.Design:
    top = re.match(r"module (\w+)", text).group(1)
    path = tmp_path / f"{top}.v"
    path.write_text(text)
    return verilog.read_design(path, top)


def path_pins(design: verilog.Design, pins: tuple[str, ...]) -> sensitize.PathPins:
    """Path pins of a chain of OpenSTA pin names, walked as the bench walks a ranked chain."""
    steps = paths.steps_from_chain(design, DIRECTIONS, ranking.Chain(pins[0], pins[-1], pins, 0.0))
    return sensitize.path_pins(steps, DIRECTIONS, pins[0])


def opens(design: verilog.Design, pins: sensitize.PathPins, case: dict[str, int]) -> bool:
    """Whether the levels open the path in the bench's simulation, the start low, high and unknown."""
    levels = {start: verilog.simulate(design, DIRECTIONS, FUNCTIONS, {**case, pins.start: start})
              for start in (0, 1, None)}
    toggles = all(levels[0][net] is not None and levels[1][net] is not None and levels[0][net] != levels[1][net]
                  for net in pins.nets)
    steady = all(levels[None][net] is not None and levels[0][net] == levels[1][net] == levels[None][net]
                 for _, _, net in pins.side_pins)
    return toggles and steady


def others(design: verilog.Design, pins: sensitize.PathPins) -> list[str]:
    return [port for port in design.inputs if port != pins.start]


def every_case(design: verilog.Design, pins: sensitize.PathPins):
    names = others(design, pins)
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def solve(design: verilog.Design, pins: sensitize.PathPins, bound: int = PROPAGATIONS) -> dict[str, int] | None:
    """Search, then check the answer by simulation, or every case when the search finds none."""
    case = sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, bound)
    if case is None:
        opening = [levels for levels in every_case(design, pins) if opens(design, pins, levels)]
        print(f"  {design.top}: no levels found, and none of the {2 ** len(others(design, pins))} cases opens "
              f"the path in simulation")
        assert opening == []
        return None
    print(f"  {design.top}: found {case}")
    assert set(case) == set(others(design, pins))
    assert set(case.values()) <= {0, 1}
    assert opens(design, pins, case)
    sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, case)
    return case


def many_ports(count: int) -> str:
    """in through nand3_1 stages, each with its own two side ports, and an a21oi_1 held by the last port."""
    ports = [f"p{number}" for number in range(1, count + 1)]
    stages = (count - 1) // 2
    wires = [f"n{number}" for number in range(1, stages + 1)]
    lines = []
    net = "in"
    for number in range(1, stages + 1):
        lines.append(f"  sg13g2_nand3_1 u{number} (.A({net}), .B({ports[2 * number - 2]}), "
                     f".C({ports[2 * number - 1]}), .Y(n{number}));")
        net = f"n{number}"
    lines.append(f"  sg13g2_a21oi_1 u{stages + 1} (.A1({ports[-1]}), .A2(1'b1), .B1({net}), .Y(out));")
    return (f"module many_ports (in, {', '.join(ports)}, out);\n  input in, {', '.join(ports)};\n  output out;\n"
            f"  wire {', '.join(wires)};\n\n" + "\n".join(lines) + "\nendmodule\n")


def many_ports_path(count: int) -> tuple[str, ...]:
    stages = (count - 1) // 2
    pins = ["in"]
    for number in range(1, stages + 1):
        pins += [f"u{number}/A", f"u{number}/Y"]
    return (*pins, f"u{stages + 1}/B1", f"u{stages + 1}/Y", "out")


def parity(count: int) -> str:
    """A chain of xor2_1 over count ports into a nand3_1 side pin, which needs their parity odd."""
    ports = [f"p{number}" for number in range(1, count + 1)]
    wires = [f"odd{number}" for number in range(2, count + 1)]
    lines = []
    net = ports[0]
    for number in range(2, count + 1):
        lines.append(f"  sg13g2_xor2_1 x{number} (.A({net}), .B({ports[number - 1]}), .X(odd{number}));")
        net = f"odd{number}"
    lines.append(f"  sg13g2_nand3_1 u1 (.A(in), .B({net}), .C(1'b1), .Y(out));")
    return (f"module parity (in, {', '.join(ports)}, out);\n  input in, {', '.join(ports)};\n  output out;\n"
            f"  wire {', '.join(wires)};\n\n" + "\n".join(lines) + "\nendmodule\n")


# Paths that levels open

def test_nand3_sides_held_high(tmp_path):
    print("inv_8, nand3_1 and buf_1 from in: the nand3_1 sides b and c must be 1, d is free")
    design = read(tmp_path, NAND_SIDES)
    pins = path_pins(design, NAND_PATH)
    case = solve(design, pins)
    assert case is not None
    assert (case["b"], case["c"]) == (1, 1)
    assert pins.side_pins == (("u2", "B", "b"), ("u2", "C", "c"))


def test_side_pin_in_the_fan_out_held_by_another_port(tmp_path):
    print("a21oi_1 B1 reads in AND e, which e at 0 holds low while f holds A2 high")
    design = read(tmp_path, HELD_BY_PORT)
    pins = path_pins(design, ("in", "u1/A", "u1/X", "u4/A1", "u4/Y", "out"))
    reached = sensitize.reconvergent(design, DIRECTIONS, pins)
    print(f"  side pins in the fan-out of in: {reached}")
    assert reached == ["u4.B1"]
    assert solve(design, pins) == {"e": 0, "f": 1}


@pytest.mark.parametrize("second, level", [("nand3_1", 1), ("a21oi_1", 0)])
def test_xor_data_pin_takes_either_level(tmp_path, second, level):
    print(f"xor2_1 B on port b, followed by {second} needing b at {level}")
    design = read(tmp_path, XOR_THEN.format(second=XOR_SECOND[second]))
    pins = path_pins(design, ("in", "u1/A", "u1/X", *XOR_SECOND_PIN[second], "out"))
    assert solve(design, pins) == {"b": level}


def test_xor_data_pin_alone_opens_for_both_levels(tmp_path):
    design = read(tmp_path, XOR_THEN.format(second=XOR_SECOND["buf_1"]))
    pins = path_pins(design, ("in", "u1/A", "u1/X", "u2/A", "u2/X", "out"))
    print("xor2_1 B on port b, then a buf_1: both levels of b open the path")
    assert solve(design, pins) is not None
    for level in (0, 1):
        assert opens(design, pins, {"b": level})
        sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, {"b": level})


def test_xor_data_pin_must_hold_steady(tmp_path):
    print("xor2_1 B reads NAND of in and e, steady only with e at 0")
    design = read(tmp_path, XOR_STEADY)
    pins = path_pins(design, ("in", "u2/A", "u2/X", "out"))
    assert solve(design, pins) == {"e": 0}
    assert not opens(design, pins, {"e": 1})
    with pytest.raises(SearchError) as error:
        sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, {"e": 1})
    print(f"  e at 1: {error.value}")


def test_mux_data_pin_needs_its_select(tmp_path):
    print("mux2_1 A0 on the path: S must be 0, A1 may take either level")
    design = read(tmp_path, MUX_DATA)
    pins = path_pins(design, ("in", "u1/A0", "u1/X", "out"))
    case = solve(design, pins)
    assert case is not None and case["s"] == 0
    for other in (0, 1):
        assert opens(design, pins, {"a1": other, "s": 0})
        sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, {"a1": other, "s": 0})
        with pytest.raises(SearchError) as error:
            sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, {"a1": other, "s": 1})
        print(f"  a1 at {other}, s at 1: {error.value}")


def test_mux_select_needs_differing_data(tmp_path):
    print("mux2_1 S on the path: A0 and A1 must differ")
    design = read(tmp_path, MUX_SELECT.format(data="q"))
    pins = path_pins(design, ("in", "u1/S", "u1/X", "out"))
    case = solve(design, pins)
    assert case is not None and case["p"] != case["q"]
    for p, q in itertools.product((0, 1), repeat=2):
        assert opens(design, pins, {"p": p, "q": q}) == (p != q)
        if p == q:
            with pytest.raises(SearchError) as error:
                sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, {"p": p, "q": q})
            print(f"  p and q at {p}: {error.value}")


def test_seventeen_other_ports(tmp_path):
    print("eight nand3_1 stages and an a21oi_1 with 17 other input ports, one past the old limit of 16")
    design = read(tmp_path, many_ports(17))
    pins = path_pins(design, many_ports_path(17))
    assert len(others(design, pins)) == 17
    case = solve(design, pins)
    assert case == {**{f"p{number}": 1 for number in range(1, 17)}, "p17": 0}


# False paths

def test_reconvergent_start_is_false(tmp_path):
    print("three buf_1 from in into nand3_1 A, and in straight into nand3_1 B")
    design = read(tmp_path, RECONVERGENT)
    pins = path_pins(design, ("in", "u1/A", "u1/X", "u2/A", "u2/X", "u3/A", "u3/X", "u4/A", "u4/Y", "out"))
    assert solve(design, pins) is None
    reached = sensitize.reconvergent(design, DIRECTIONS, pins)
    print(f"  side pins in the fan-out of in: {reached}")
    assert reached == ["u4.B"]


def test_conflicting_side_levels_are_false(tmp_path):
    print("nand3_1 needs p at 1, the a21oi_1 after it needs p at 0")
    design = read(tmp_path, CONFLICT)
    pins = path_pins(design, ("in", "u1/A", "u1/Y", "u2/B1", "u2/Y", "out"))
    assert solve(design, pins) is None
    reached = sensitize.reconvergent(design, DIRECTIONS, pins)
    print(f"  side pins in the fan-out of in: {reached}")
    assert reached == []


def test_mux_select_with_equal_data_is_false(tmp_path):
    print("mux2_1 S on the path with A0 and A1 both on port p")
    design = read(tmp_path, MUX_SELECT.format(data="p"))
    pins = path_pins(design, ("in", "u1/S", "u1/X", "out"))
    assert solve(design, pins) is None


# Search bound

def test_bound_just_past_the_search_limit_raises(tmp_path):
    # Search the parity of 16 ports, since the chain of 17 ports answers at a bound of 1 already
    design = read(tmp_path, parity(16))
    pins = path_pins(design, ("in", "u1/A", "u1/Y", "out"))

    def answers(bound: int) -> bool:
        try:
            sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, bound)
        except SearchError as error:
            if "reached its bound" not in str(error):
                raise
            return False
        return True

    # Bisect between a bound that stops and one that answers
    low, high = 1, PROPAGATIONS
    assert not answers(low)
    assert answers(high)
    while high - low > 1:
        middle = (low + high) // 2
        if answers(middle):
            high = middle
        else:
            low = middle
    print(f"parity of 16 ports: the search answers at {high} propagations and stops at {low}")
    assert high > 1

    # Check the answer at the threshold and the bound one below
    case = solve(design, pins, high)
    assert case is not None and sum(case.values()) % 2 == 1
    with pytest.raises(SearchError, match=f"reached its bound of {high - 1} propagations") as error:
        sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, high - 1)
    print(f"  {error.value}")


@pytest.mark.parametrize("bound", [0, -1, 2.5, "1000", None, True])
def test_bound_that_is_no_positive_count_raises(tmp_path, bound):
    design = read(tmp_path, NAND_SIDES)
    pins = path_pins(design, NAND_PATH)
    with pytest.raises(SearchError, match="positive count") as error:
        sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, bound)
    print(f"bound {bound!r}: {error.value}")


# Unusable designs and answers

@pytest.mark.parametrize("start", ["n1", "out", "nokit"])
def test_start_that_is_no_input_port_raises(tmp_path, start):
    design = read(tmp_path, NAND_SIDES)
    pins = dataclasses.replace(path_pins(design, NAND_PATH), start=start)
    with pytest.raises(SearchError, match="no input port") as error:
        sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, PROPAGATIONS)
    print(f"start {start}: {error.value}")


def test_loop_in_the_design_raises(tmp_path):
    design = read(tmp_path, LOOPED)
    pins = path_pins(design, ("in", "u1/A", "u1/Y", "u3/A", "u3/X", "out"))
    with pytest.raises(SearchError, match="loop") as error:
        sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, PROPAGATIONS)
    print(f"search: {error.value}")
    with pytest.raises(SearchError, match="loop") as error:
        sensitize.reconvergent(design, DIRECTIONS, pins)
    print(f"reconvergent: {error.value}")


def test_confirm_refuses_a_planted_wrong_answer(tmp_path):
    design = read(tmp_path, many_ports(17))
    pins = path_pins(design, many_ports_path(17))
    case = solve(design, pins)
    assert case is not None
    for port in ("p5", "p17"):
        planted = {**case, port: 1 - case[port]}
        assert not opens(design, pins, planted)
        with pytest.raises(SearchError, match="leave") as error:
            sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, planted)
        print(f"{port} flipped: {error.value}")


def test_confirm_refuses_a_case_without_every_port(tmp_path):
    design = read(tmp_path, NAND_SIDES)
    pins = path_pins(design, NAND_PATH)
    case = solve(design, pins)
    assert case is not None
    for wrong in ({port: level for port, level in case.items() if port != "d"}, {**case, "in": 0}):
        with pytest.raises(SearchError, match="every other input port") as error:
            sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, wrong)
        print(f"ports {sorted(wrong)}: {error.value}")


# Edges asked of the path nets

@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("follows, level", [(True, 0), (False, 1)])
def test_edges_of_the_path_nets_choose_the_levels(tmp_path, input_edge, follows, level):
    design = read(tmp_path, XOR_THEN.format(second=XOR_SECOND["buf_1"]))
    pins = path_pins(design, ("in", "u1/A", "u1/X", "u2/A", "u2/X", "out"))
    wanted = input_edge if follows else {"rise": "fall", "fall": "rise"}[input_edge]
    edges = {"in": input_edge, "n1": wanted, "out": wanted}
    case = sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, PROPAGATIONS, edges, input_edge)
    print(f"input {input_edge}, xor2_1 output {wanted}: {case}")
    assert case == {"b": level}
    sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, case, edges, input_edge)

    # Refuse the other level for these edges
    with pytest.raises(SearchError, match="where it should"):
        sensitize.confirm(design, DIRECTIONS, FUNCTIONS, pins, {"b": 1 - level}, edges, input_edge)


def test_edges_that_no_levels_give_are_none(tmp_path):
    print("every path net rising after a rising input cannot be, since inv_8 follows in")
    design = read(tmp_path, NAND_SIDES)
    pins = path_pins(design, NAND_PATH)
    edges = {net: "rise" for net in pins.nets}
    assert sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, PROPAGATIONS, edges, "rise") is None
    print(f"  {edges}: none")


@pytest.mark.parametrize("edges, input_edge", [({"in": "rise", "nokit": "rise"}, "rise"),
                                               ({"in": "fall"}, "rise"), ({"in": "up"}, "up"),
                                               ({"in": "rise", "n1": "up"}, "rise")])
def test_edges_that_do_not_fit_the_path_raise(tmp_path, edges, input_edge):
    design = read(tmp_path, NAND_SIDES)
    pins = path_pins(design, NAND_PATH)
    with pytest.raises(SearchError) as error:
        sensitize.search(design, DIRECTIONS, FUNCTIONS, pins, PROPAGATIONS, edges, input_edge)
    print(f"{edges} from a {input_edge} input: {error.value}")
