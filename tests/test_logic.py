"""Arc derivation tests"""

from pathlib import Path

import pytest

from hazewatch.kit import KitCell, KitPin, read_kit
from hazewatch.logic import LogicError, derive_arcs, evaluate, slowest

KIT = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELLS = [
    "sg13g2_inv_8",
    "sg13g2_nand3_1",
    "sg13g2_a21oi_1",
    "sg13g2_mux2_1",
    "sg13g2_xor2_1",
    "sg13g2_nor2_2",
    "sg13g2_buf_1",
]


@pytest.fixture(scope="module")
def cells():
    _, kit_cells = read_kit(KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", KIT / "lef" / "sg13g2_stdcell.lef", CELLS)
    return kit_cells


def arcs_by_pin(cell):
    return {arc.related_pin: arc for arc in derive_arcs(cell)}


def made_up_cell(function, inputs):
    pins = {name: KitPin(name, "input", None, 2.5, None) for name in inputs}
    pins["Y"] = KitPin("Y", "output", function, None, 0.3)
    return KitCell("nokit_inv_1", 1.0, pins, [0.02, 2.5], [0.001, 0.3], 0.3, 2.5)


def test_evaluate_operators():
    assert evaluate("!(A*B*C)", {"A": 1, "B": 1, "C": 1}) == 0
    assert evaluate("A B", {"A": 1, "B": 1}) == 1
    assert evaluate("A' + B", {"A": 1, "B": 0}) == 0
    assert evaluate("A ^ B", {"A": 1, "B": 0}) == 1
    assert evaluate("A | B & C", {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate("1 & !0", {}) == 1


def test_evaluate_binds_xor_before_and():
    assert evaluate("A & B ^ C", {"A": 0, "B": 1, "C": 1}) == 0
    assert evaluate("A ^ B & C", {"A": 1, "B": 1, "C": 0}) == 0


def test_inv(cells):
    arcs = derive_arcs(cells["sg13g2_inv_8"])
    assert len(arcs) == 1
    arc = arcs[0]
    assert (arc.cell, arc.related_pin, arc.output, arc.timing_sense) == ("sg13g2_inv_8", "A", "Y", "negative_unate")
    assert len(arc.states) == 1
    assert arc.states[0].levels == ()
    assert arc.states[0].when == ""
    assert arc.states[0].sdf_cond == ""


def test_buf_and_nor2(cells):
    assert [arc.timing_sense for arc in derive_arcs(cells["sg13g2_buf_1"])] == ["positive_unate"]
    arcs = arcs_by_pin(cells["sg13g2_nor2_2"])
    assert arcs["A"].timing_sense == "negative_unate"
    assert [state.when for state in arcs["A"].states] == ["!B"]
    assert [state.sdf_cond for state in arcs["B"].states] == ["A == 1'b0"]


def test_nand3(cells):
    arcs = derive_arcs(cells["sg13g2_nand3_1"])
    assert [arc.related_pin for arc in arcs] == ["A", "B", "C"]
    for arc in arcs:
        assert arc.output == "Y"
        assert arc.timing_sense == "negative_unate"
        assert len(arc.states) == 1
    state = arcs[0].states[0]
    assert state.levels == (("B", 1), ("C", 1))
    assert state.when == "B&C"
    assert state.sdf_cond == "B == 1'b1 && C == 1'b1"


def test_a21oi(cells):
    arcs = arcs_by_pin(cells["sg13g2_a21oi_1"])
    assert cells["sg13g2_a21oi_1"].pins["Y"].function == "!((A1*A2)+B1)"
    assert [state.when for state in arcs["A1"].states] == ["A2&!B1"]
    b1 = arcs["B1"]
    assert b1.timing_sense == "negative_unate"
    assert [state.when for state in b1.states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert b1.states[2].sdf_cond == "A1 == 1'b1 && A2 == 1'b0"
    assert {state.sense for state in b1.states} == {"negative_unate"}


def test_mux2_select_is_non_unate(cells):
    arcs = arcs_by_pin(cells["sg13g2_mux2_1"])
    assert arcs["A0"].timing_sense == "positive_unate"
    assert [state.when for state in arcs["A0"].states] == ["!A1&!S", "A1&!S"]
    select = arcs["S"]
    assert select.timing_sense == "non_unate"
    assert [(state.when, state.sense) for state in select.states] == [
        ("!A0&A1", "positive_unate"),
        ("A0&!A1", "negative_unate"),
    ]
    assert select.states[1].sdf_cond == "A0 == 1'b1 && A1 == 1'b0"


def test_xor2(cells):
    arcs = arcs_by_pin(cells["sg13g2_xor2_1"])
    for pin, side in (("A", "B"), ("B", "A")):
        arc = arcs[pin]
        assert arc.timing_sense == "non_unate"
        assert [(state.levels, state.sense) for state in arc.states] == [
            (((side, 0),), "positive_unate"),
            (((side, 1),), "negative_unate"),
        ]
        assert [state.when for state in arc.states] == [f"!{side}", side]
        assert [state.sdf_cond for state in arc.states] == [f"{side} == 1'b0", f"{side} == 1'b1"]


def test_slowest_takes_each_point_from_the_slower_state():
    first = [[0.10, 0.30], [0.50, 0.70]]
    second = [[0.20, 0.25], [0.50, 0.90]]
    assert slowest([first, second]) == [[0.20, 0.30], [0.50, 0.90]]
    assert slowest([second, first]) == [[0.20, 0.30], [0.50, 0.90]]
    assert slowest([first]) == first


def test_slowest_rejects_shape_mismatch():
    with pytest.raises(ValueError):
        slowest([[[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2], [0.3]]])
    with pytest.raises(ValueError):
        slowest([[[0.1, 0.2]], [[0.1, 0.2], [0.3, 0.4]]])
    with pytest.raises(ValueError):
        slowest([])


@pytest.mark.parametrize("function", ["A &", "(A", "A)", "", "!", "A + * B", "A $ B"])
def test_garbled_function(function):
    with pytest.raises(LogicError):
        evaluate(function, {"A": 1, "B": 0})


def test_unknown_pin_in_evaluate():
    with pytest.raises(LogicError, match="C"):
        evaluate("A & C", {"A": 1, "B": 0})


def test_unknown_pin_in_cell():
    with pytest.raises(LogicError, match="nokit_inv_1"):
        derive_arcs(made_up_cell("!(A & C)", ["A", "B"]))


def test_garbled_function_in_cell():
    with pytest.raises(LogicError):
        derive_arcs(made_up_cell("!(A &", ["A"]))
