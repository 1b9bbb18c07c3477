"""Tests of the stress analysis: input vectors, stressed sets, rail checks and operating points"""

import dataclasses
import shutil
from pathlib import Path

import pytest

from hazewatch import config as configuration, spice, stress
from hazewatch.characterize import Transistor, inner_nodes, transistors
from hazewatch.kit import read_kit
from hazewatch.stress import Stress, StressError, analyse, check_rails, input_vectors, operating_point_deck, stressed

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = ("sg13g2_nand3_1", "sg13g2_buf_1")
AGED = "aged50_1p20"
FRESH = "fresh_1p20"
VDD = 1.20
JOBS = 2

# One per cent of 1.20 V is 12 mV
SETTLE_PCT = 1.0
INSIDE = 0.0119
PAST = 0.0121


@pytest.fixture(scope="module")
def shipped():
    shipped = configuration.load(ROOT / "hazewatch.toml")
    _, cells = read_kit(shipped.liberty, shipped.lef, list(CELLS) + ["sg13g2_inv_8"])
    return shipped, cells


def aged_config(shipped, build: Path, cells=CELLS, netlist: str | None = None):
    """The shipped configuration cut to the given cells at the fresh and the shifted 1.20 V corners."""
    config = shipped[0]
    return dataclasses.replace(config, cells=list(cells), corners=[config.corner(FRESH), config.corner(AGED)],
                               netlist=netlist or config.netlist, build=build)


@pytest.fixture(scope="module")
def stresses(shipped, tmp_path_factory):
    config = aged_config(shipped, tmp_path_factory.mktemp("stress") / "build")
    for cell in CELLS:
        if not config.netlist_path(cell).is_file():
            pytest.fail(f"{config.netlist_path(cell)} is missing; run signoff extract first")
    return {(entry.cell, entry.related_pin): entry for entry in analyse(config, shipped[1], JOBS)}


# Hand readings of the extracted netlists

def test_nand3_devices_read_by_hand():
    # build/extracted/sg13g2_nand3_1.spice, lines 3 to 5:
    #   X0 Y C VDD VDD sg13_lv_pmos ...  the PMOS gated by C
    #   X1 VDD B Y VDD sg13_lv_pmos ...  the PMOS gated by B
    #   X2 Y A VDD VDD sg13_lv_pmos ...  the PMOS gated by A
    # Lines 6 to 8 hold the NMOS stack X3 (C), X4 (B) and X5 (A).
    print("transistors: sg13g2_nand3_1 has PMOS X0, X1, X2 gated by C, B, A and NMOS X3, X4, X5")
    text = (ROOT / "build/extracted/sg13g2_nand3_1.spice").read_text()
    assert transistors(text, "sg13g2_nand3_1") == [
        Transistor("X0", "C", "pmos"), Transistor("X1", "B", "pmos"), Transistor("X2", "A", "pmos"),
        Transistor("X3", "C", "nmos"), Transistor("X4", "B", "nmos"), Transistor("X5", "A", "nmos")]
    assert inner_nodes(text, "sg13g2_nand3_1") == []


def test_buf1_devices_read_by_hand():
    # build/extracted/sg13g2_buf_1.spice, lines 3 to 6:
    #   X0 X net1 VSS VSS sg13_lv_nmos ...  second stage NMOS, gated by net1
    #   X1 X net1 VDD VDD sg13_lv_pmos ...  second stage PMOS, gated by net1
    #   X2 VDD A net1 VDD sg13_lv_pmos ...  first stage PMOS, gated by A
    #   X3 VSS A net1 VSS sg13_lv_nmos ...  first stage NMOS, gated by A
    print("transistors: sg13g2_buf_1 has second-stage PMOS X1 on net1 and first-stage PMOS X2 on A")
    text = (ROOT / "build/extracted/sg13g2_buf_1.spice").read_text()
    assert [device for device in transistors(text, "sg13g2_buf_1") if device.kind == "pmos"] == [
        Transistor("X1", "net1", "pmos"), Transistor("X2", "A", "pmos")]
    assert inner_nodes(text, "sg13g2_buf_1") == ["net1"]


def test_nand3_a_stresses_the_pmos_gated_by_a(stresses):
    # The only side state of A->Y holds B and C high, so X0 and X1 rest off in both states and X2's gate
    # follows A: low before the edge, high after it.
    entry = stresses[("sg13g2_nand3_1", "A")]
    print(f"analyse: {entry.label} stresses {entry.devices}, gates {entry.gates}")
    assert (entry.output, entry.when, entry.corner) == ("Y", "B&C", AGED)
    assert entry.devices == ("X2",)
    expected = {"X0": (VDD, VDD), "X1": (VDD, VDD), "X2": (0.0, VDD)}
    assert list(entry.gates) == list(expected)
    for device, levels in expected.items():
        assert entry.gates[device] == pytest.approx(levels, abs=SETTLE_PCT / 100 * VDD)


def test_buf1_stresses_both_stages(stresses):
    # A low before the edge puts X2's gate low; net1 then sits high and falls after the edge, which puts
    # X1's gate low. Each PMOS is low in one of the two states, so both are stressed, in netlist order.
    entry = stresses[("sg13g2_buf_1", "A")]
    print(f"analyse: {entry.label} stresses {entry.devices}, gates {entry.gates}")
    assert (entry.output, entry.when) == ("X", "")
    assert entry.devices == ("X1", "X2")
    assert entry.gates["X1"] == pytest.approx((VDD, 0.0), abs=SETTLE_PCT / 100 * VDD)
    assert entry.gates["X2"] == pytest.approx((0.0, VDD), abs=SETTLE_PCT / 100 * VDD)


def test_fresh_corner_is_not_analysed(stresses):
    print(f"analyse: only {AGED} is analysed, not the fresh corner beside it")
    assert {entry.corner for entry in stresses.values()} == {AGED}
    assert sorted(stresses) == [("sg13g2_buf_1", "A"), ("sg13g2_nand3_1", "A"), ("sg13g2_nand3_1", "B"),
                                ("sg13g2_nand3_1", "C")]


# Input vectors and the operating point deck

def test_input_vectors_of_nand3(shipped):
    vectors = input_vectors(shipped[1]["sg13g2_nand3_1"])
    print(f"input_vectors: sg13g2_nand3_1 gives {len(vectors)} vectors, A the most significant")
    assert len(vectors) == 8
    assert vectors[0] == (("A", 0), ("B", 0), ("C", 0))
    assert vectors[1] == (("A", 0), ("B", 0), ("C", 1))
    assert vectors[4] == (("A", 1), ("B", 0), ("C", 0))
    assert vectors[7] == (("A", 1), ("B", 1), ("C", 1))


def test_operating_point_deck_probes_ports_and_inner_nets(shipped, tmp_path):
    print("operating_point_deck: sg13g2_buf_1 probes A at the top and net1 inside the cell, at both vectors")
    config = aged_config(shipped, tmp_path / "build")
    deck = operating_point_deck(config, config.corner(AGED), shipped[1]["sg13g2_buf_1"], ["A", "net1"])
    assert deck.ids == ["v0", "v1"]
    assert deck.keys == ["gate_0", "gate_1"]
    assert "let gate_0 = v(A)" in deck.text and "let gate_1 = v(xdut.net1)" in deck.text
    assert "alter Vin_A dc=0" in deck.text and "alter Vin_A dc=1.2" in deck.text
    assert "Xdut X A VDD VSS sg13g2_buf_1" in deck.text


# Stressed sets

@pytest.mark.parametrize("levels, expected", [
    ((VDD / 2 - 0.001, VDD), ("P",)),
    ((VDD / 2, VDD), ()),
    ((VDD / 2 + 0.001, VDD), ()),
    ((0.0, VDD), ("P",)),
    ((VDD, 0.0), ("P",)),
    ((VDD, VDD), ()),
    ((0.0, 0.0), ("P",)),
], ids=["just under half", "at half", "just over half", "low before only", "low after only", "high in both",
        "low in both"])
def test_stressed_threshold_at_half_the_supply(levels, expected):
    print(f"stressed: gate at {levels[0]:.4f} V before and {levels[1]:.4f} V after gives {expected}")
    assert stressed({"P": levels}, VDD) == expected


def test_stressed_keeps_netlist_order():
    print("stressed: the stressed devices come back in the order of the gates given")
    gates = {"X3": (0.0, VDD), "X1": (VDD, VDD), "X0": (VDD, 0.0)}
    assert stressed(gates, VDD) == ("X3", "X0")


# Rail check of the gate nets

@pytest.mark.parametrize("rail", [0.0, VDD], ids=["near ground", "near the supply"])
@pytest.mark.parametrize("offset, passes", [(INSIDE, True), (PAST, False)], ids=["just inside", "just past"])
def test_check_rails_settle_bound(rail, offset, passes):
    value = rail + offset if rail == 0.0 else rail - offset
    print(f"check_rails: a gate at {value:.4f} V, {offset * 1000:.1f} mV off its rail, "
          f"{'passes' if passes else 'raises'}")
    levels = {"A": 0.0, "net1": value}
    if passes:
        check_rails(levels, VDD, SETTLE_PCT, "test")
    else:
        with pytest.raises(StressError, match="net1"):
            check_rails(levels, VDD, SETTLE_PCT, "test")


# Broken operating points

def fake_run_all(monkeypatch, edit):
    """Stand in for the pool: every gate at 0 V in each vector's result line, edited, then read by parse_log."""
    def run_all(decks, jobs, stage):
        results = []
        for deck in decks:
            lines = {point: f"hazewatch {point} " + " ".join(f"{key}=0" for key in deck.keys) for point in deck.ids}
            edit(lines)
            results.append(spice.parse_log("\n".join(lines.values()), deck.ids, deck.keys))
        return results, 0.0, 0
    monkeypatch.setattr(stress, "run_all", run_all)


def test_stand_in_operating_points_pass(shipped, tmp_path, monkeypatch):
    print("analyse: with every gate at 0 V the stand-in pool gives the nand3 arcs, all PMOS stressed")
    fake_run_all(monkeypatch, lambda lines: None)
    config = aged_config(shipped, tmp_path / "build", cells=["sg13g2_nand3_1"])
    result = analyse(config, shipped[1], JOBS)
    assert [entry.devices for entry in result] == [("X0", "X1", "X2")] * 3


def drop(lines):
    del lines["v5"]


def garble(lines):
    lines["v5"] = lines["v5"].replace("gate_0=0", "gate_0=0.0.1")


def not_finite(lines):
    lines["v5"] = lines["v5"].replace("gate_0=0", "gate_0=nan")


def twice(lines):
    lines["v5"] = lines["v5"] + "\n" + lines["v5"]


@pytest.mark.parametrize("edit", [drop, garble, not_finite, twice],
                         ids=["no result line", "garbled value", "value not finite", "result line twice"])
def test_broken_operating_point_raises(shipped, tmp_path, monkeypatch, edit):
    print(f"analyse: vector v5 of sg13g2_nand3_1 with {edit.__name__} raises")
    fake_run_all(monkeypatch, edit)
    config = aged_config(shipped, tmp_path / "build", cells=["sg13g2_nand3_1"])
    with pytest.raises(StressError, match="no operating point"):
        analyse(config, shipped[1], JOBS)


def test_gate_between_rails_raises(shipped, tmp_path, monkeypatch):
    print("analyse: a gate resting at half the supply in vector v2 raises")

    def half(lines):
        lines["v2"] = lines["v2"].replace("gate_0=0", f"gate_0={VDD / 2}")

    fake_run_all(monkeypatch, half)
    config = aged_config(shipped, tmp_path / "build", cells=["sg13g2_nand3_1"])
    with pytest.raises(StressError, match="rests at 0.6 V"):
        analyse(config, shipped[1], JOBS)


# Broken netlists

def test_cell_without_pmos_raises(shipped, tmp_path):
    print("analyse: an sg13g2_inv_8 netlist with no PMOS raises")
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(CASES / "stress_nmos_only.spice", folder / "sg13g2_inv_8.spice")
    config = aged_config(shipped, tmp_path / "build", cells=["sg13g2_inv_8"], netlist=str(folder / "{cell}.spice"))
    with pytest.raises(StressError, match="no pmos transistor"):
        analyse(config, shipped[1], JOBS)


def test_missing_netlist_raises(shipped, tmp_path):
    print("analyse and operating_point_deck: a missing netlist raises")
    config = aged_config(shipped, tmp_path / "build", netlist=str(tmp_path / "{cell}.spice"))
    with pytest.raises(StressError, match="missing"):
        analyse(config, shipped[1], JOBS)
    with pytest.raises(StressError, match="missing"):
        operating_point_deck(config, config.corner(AGED), shipped[1]["sg13g2_buf_1"], ["A"])


# Union of the stressed sets

def entry(corner: str, cell: str, pin: str, devices: tuple[str, ...]) -> Stress:
    return Stress(corner, cell, pin, "Y", "", devices, {device: (0.0, VDD) for device in devices})


def test_union_in_order_of_first_appearance():
    print("union: devices in the order they first appear, each once")
    stresses = [entry(AGED, "sg13g2_nand3_1", "A", ("X2",)), entry(AGED, "sg13g2_nand3_1", "B", ("X1", "X2")),
                entry(AGED, "sg13g2_nand3_1", "C", ("X0", "X1"))]
    assert stress.union(stresses, AGED, "sg13g2_nand3_1") == ("X2", "X1", "X0")


def test_union_keeps_corners_and_cells_apart():
    print("union: another corner's or another cell's devices are left out")
    stresses = [entry("aged50_1p08", "sg13g2_nand3_1", "A", ("X0",)), entry(AGED, "sg13g2_buf_1", "A", ("X1",)),
                entry(AGED, "sg13g2_nand3_1", "B", ("X1",))]
    assert stress.union(stresses, AGED, "sg13g2_nand3_1") == ("X1",)
    assert stress.union(stresses, "aged50_1p08", "sg13g2_nand3_1") == ("X0",)
    assert stress.union(stresses, "aged50_1p08", "sg13g2_buf_1") == ()


# Report

def test_write_report(tmp_path):
    print("write_report: one line of stressed devices and one of gate volts per side state")
    path = tmp_path / "reports" / "stress.txt"
    stress.write_report(path, [Stress(AGED, "sg13g2_nand3_1", "A", "Y", "B&C", ("X2",),
                                      {"X1": (VDD, VDD), "X2": (0.0, VDD)}),
                               Stress(AGED, "sg13g2_nand3_1", "B", "Y", "A&C", (), {"X1": (VDD, VDD)})])
    lines = path.read_text().splitlines()
    assert lines[2:] == ["sg13g2_nand3_1 A->Y [B&C] aged50_1p20: stressed X2",
                         "  gate volts before/after: X1=1.20/1.20 X2=0.00/1.20",
                         "sg13g2_nand3_1 B->Y [A&C] aged50_1p20: stressed none",
                         "  gate volts before/after: X1=1.20/1.20"]
