"""CCS receiver capacitance against OpenSTA's delay calculators on a library with NLDM driver tables only"""

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from hazewatch import config as configuration
from hazewatch import sta, verilog

ROOT = Path(__file__).resolve().parent.parent.parent
SETTINGS = configuration.load(ROOT / "hazewatch.toml")
CORNER = "fresh_1p20"
DESIGN = ROOT / "designs" / "inverter_loads.v"
TOP = "inverter_loads"
RECEIVER_CELL = "sg13g2_inv_8"
RECEIVER_PIN = "A"
OUTPUT_PIN = "Y"
CALCULATORS = ("dmp_ceff_elmore", "ccs_ceff", "prima", "arnoldi")
EDGES = ("rise", "fall")

# Receiver figures in pF, far from the written pin capacitance of sg13g2_inv_8 A, 0.020 to 0.024 pF
FIRST_CAPACITANCE = "0.005"
SECOND_CAPACITANCE = "0.060"

# Control pin capacitances in pF, one per edge of the driving stage
CONTROL = {"rise": "0.060", "fall": "0.005"}

NUMBER = r"-?\d+\.\d+"
STAGE_LINE = re.compile(rf"stage (\S+) (\S+) (\S+) (rise|fall) cap ({NUMBER}) slew ({NUMBER}) "
                        rf"delay ({NUMBER}) time ({NUMBER})")


@dataclass(frozen=True)
class Stage:
    """One instance output of the report, its figures kept as printed."""

    instance: str
    cell: str
    edge: str
    cap: str
    slew: str
    delay: str


@dataclass
class Probe:
    """What one OpenSTA run printed: the calculators it offers, the path's stages and its warnings."""

    calculators: list[str]
    stages: list[Stage]
    arrival: str
    warnings: list[str]


def read_probe(text: str, where: str) -> Probe:
    """Read what sta/receiver_probe.tcl printed; a line outside its form fails the test."""
    calculators: list[str] | None = None
    stages: list[Stage] = []
    arrival = None
    warnings: list[str] = []
    section = None
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"(Warning|Error)\b", stripped):
            warnings.append(stripped)
        elif stripped.startswith("hazewatch calculators "):
            calculators = stripped.split()[2:]
        elif stripped in ("hazewatch report", "hazewatch stages", "hazewatch done"):
            section = stripped.split()[1]
        elif section == "stages" and stripped:
            stage = STAGE_LINE.fullmatch(stripped)
            total = re.fullmatch(rf"arrival ({NUMBER})", stripped)
            if stage:
                instance, _, cell, edge, cap, slew, delay, _ = stage.groups()
                stages.append(Stage(instance, cell, edge, cap, slew, delay))
            elif total and arrival is None:
                arrival = total.group(1)
            else:
                pytest.fail(f"{where}: unexpected line {stripped!r}")
        elif section in (None, "done") and stripped and not stripped.startswith("hazewatch calculator "):
            pytest.fail(f"{where}: unexpected line {stripped!r}")

    # Require every part and check the delays against the arrival
    if section != "done":
        pytest.fail(f"{where}: the output ends before its end marker")
    if calculators is None or not stages or arrival is None:
        pytest.fail(f"{where}: the calculator list, a stage or the arrival time is missing")
    summed = sum(float(stage.delay) for stage in stages)
    if abs(summed - float(arrival)) > 2e-6 * len(stages):
        pytest.fail(f"{where}: the stage delays add up to {summed:.6f} ns, not the arrival {arrival} ns")
    return Probe(calculators, stages, arrival, warnings)


def probe(library: Path, calculator: str, edge: str) -> Probe:
    parameters = {"top": TOP, "calculator": calculator, "edge": edge,
                  "input_slew": repr(SETTINGS.paths["input_slew_ns"]), "load": repr(SETTINGS.paths["load_pf"])}
    text = sta.run("receiver_probe.tcl", parameters, {"liberty": library, "design": DESIGN})
    return read_probe(text, f"{library.name} {calculator} {edge} input")


def receiver_drivers() -> set[str]:
    """Instances whose output net reaches the receiver pin of an instance of the receiver cell."""
    design = verilog.read_design(DESIGN, TOP)
    nets = {instance.pins[RECEIVER_PIN] for instance in design.instances if instance.cell == RECEIVER_CELL}
    return {instance.name for instance in design.instances if instance.pins.get(OUTPUT_PIN) in nets}


# Library copies

def cell_block(text: str, cell: str) -> tuple[int, int]:
    """Start and end of a cell group, found by brace depth."""
    start = text.find(f"  cell ({cell}) {{")
    if start < 0:
        pytest.fail(f"{CORNER}.lib holds no cell {cell}")
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return start, position + 1
    pytest.fail(f"{CORNER}.lib: cell {cell} is not closed")


def replace_once(text: str, old: str, new: str, what: str) -> str:
    if text.count(old) != 1:
        pytest.fail(f"{CORNER}.lib: {what} is found {text.count(old)} times, not once")
    return text.replace(old, new)


def arc_axes(cell_text: str) -> tuple[str, str, str]:
    """Template and indexes of the cell_rise table of the receiver cell's arc from its receiver pin."""
    table = r'cell_rise \((\S+)\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);'
    found = re.search(rf'related_pin : "{RECEIVER_PIN}";.*?{table}', cell_text, re.S)
    if found is None:
        pytest.fail(f"{CORNER}.lib: the {RECEIVER_CELL} arc from {RECEIVER_PIN} has no cell_rise table")
    return found.group(1), found.group(2), found.group(3)


def receiver_tables(template: str, indexes: list[str], indent: str, short: bool) -> str:
    """The four receiver tables, each value flat over the given indexes, each row one value short if asked."""
    lines = []
    for number, value in (("1", FIRST_CAPACITANCE), ("2", SECOND_CAPACITANCE)):
        for edge in EDGES:
            lines.append(f"{indent}receiver_capacitance{number}_{edge} ({template}) {{")
            for position, index in enumerate(indexes, 1):
                lines.append(f'{indent}  index_{position} ("{index}");')
            columns = len(indexes[-1].split(",")) - (1 if short else 0)
            row = '"' + ", ".join([value] * columns) + '"'
            rows = len(indexes[0].split(",")) if len(indexes) == 2 else 1
            lines.append(f"{indent}  values ({', '.join([row] * rows)});")
            lines.append(f"{indent}}}")
    return "\n".join(lines) + "\n"


def pin_receiver_copy(text: str, short: bool = False) -> str:
    """Copy with a receiver_capacitance group in the receiver pin, indexed by input_net_transition."""
    start, end = cell_block(text, RECEIVER_CELL)
    _, slews, _ = arc_axes(text[start:end])
    template = (f"  lu_table_template (hazewatch_receiver) {{\n    variable_1 : input_net_transition;\n"
                f'    index_1 ("{slews}");\n  }}\n')
    group = ("      receiver_capacitance () {\n" + receiver_tables("hazewatch_receiver", [slews], "        ", short)
             + "      }\n")
    pin = f"    pin ({RECEIVER_PIN}) {{\n      direction : input;\n"
    cell = replace_once(text[start:end], pin, pin + group, f"the {RECEIVER_PIN} pin of {RECEIVER_CELL}")
    first_template = text.index("  lu_table_template (")
    return text[:first_template] + template + text[first_template:start] + cell + text[end:]


def arc_receiver_copy(text: str, short: bool = False) -> str:
    """Copy with receiver tables in the receiver cell's timing group, on that arc's own template."""
    start, end = cell_block(text, RECEIVER_CELL)
    template, slews, loads = arc_axes(text[start:end])
    anchor = f'        related_pin : "{RECEIVER_PIN}";\n'
    tables = receiver_tables(template, [slews, loads], "        ", short)
    cell = replace_once(text[start:end], anchor, anchor + tables, f"the {RECEIVER_CELL} timing group")
    return text[:start] + cell + text[end:]


def control_copy(text: str) -> str:
    """Copy with the receiver pin's own rise and fall capacitances moved to the control figures."""
    start, end = cell_block(text, RECEIVER_CELL)
    cell = text[start:end]
    for edge in EDGES:
        written = re.search(rf"      {edge}_capacitance : ({NUMBER});\n", cell)
        if written is None:
            pytest.fail(f"{CORNER}.lib: {RECEIVER_CELL} {RECEIVER_PIN} has no {edge}_capacitance")
        cell = replace_once(cell, written.group(0), f"      {edge}_capacitance : {CONTROL[edge]};\n",
                            f"{RECEIVER_CELL} {edge}_capacitance")
    return text[:start] + cell + text[end:]


@pytest.fixture
def copies(written_libraries, tmp_path) -> dict[str, Path]:
    text = written_libraries[CORNER].read_text()
    written = {"unchanged": text, "pin receiver": pin_receiver_copy(text), "arc receiver": arc_receiver_copy(text),
               "control": control_copy(text)}
    paths = {}
    for name, copy in written.items():
        paths[name] = tmp_path / f"{CORNER}_{name.replace(' ', '_')}.lib"
        paths[name].write_text(copy)
    assert len(set(written.values())) == len(written), "a copy equals another"
    print(f"library copies of {CORNER} in {tmp_path}")
    return paths


@pytest.mark.parametrize("calculator", CALCULATORS)
def test_receiver_tables_leave_every_stage_unchanged(copies, calculator):
    drivers = receiver_drivers()
    assert drivers, f"no instance of {TOP} drives {RECEIVER_CELL} {RECEIVER_PIN}"
    for edge in EDGES:
        runs = {name: probe(path, calculator, edge) for name, path in copies.items()}
        unchanged = runs["unchanged"]
        missing = set(CALCULATORS) - set(unchanged.calculators)
        assert not missing, f"this OpenSTA lacks {sorted(missing)}; it offers {unchanged.calculators}"
        for name, run in runs.items():
            shown = ", ".join(f"{stage.instance} {stage.edge} {stage.delay} ns slew {stage.slew} ns"
                              for stage in run.stages if stage.instance in drivers)
            print(f"{calculator} {edge} input, {name}: arrival {run.arrival} ns, into {RECEIVER_CELL} "
                  f"{RECEIVER_PIN}: {shown}")

        # Require no warning from any copy
        for name, run in runs.items():
            assert not run.warnings, (name, run.warnings)

        # Require the receiver copies to match the unchanged library at every printed digit
        for name in ("pin receiver", "arc receiver"):
            assert runs[name].stages == unchanged.stages, (name, calculator, edge)
            assert runs[name].arrival == unchanged.arrival, (name, calculator, edge)

        # Require the control to move each stage that drives the receiver pin
        assert any(stage.instance in drivers for stage in unchanged.stages), (calculator, edge)
        control = {stage.instance: stage for stage in runs["control"].stages}
        for stage in unchanged.stages:
            if stage.instance in drivers:
                moved = control[stage.instance]
                assert moved.cap == f"{float(CONTROL[stage.edge]):.6f}", (calculator, edge, moved)
                assert moved.delay != stage.delay and moved.slew != stage.slew, (calculator, edge, stage, moved)


def test_reader_visits_receiver_tables_only_in_timing_groups(written_libraries, tmp_path):
    """Rows one value short are the probe, since OpenSTA warns about a short row only in a table it reads."""
    # Probe with short rows, not a misspelled template name. OpenSTA 3.1.0 prints Warning 1253 and then
    # crashes with a segmentation fault on a timing-group receiver table whose template it cannot find.
    text = written_libraries[CORNER].read_text()
    cases = {"pin": pin_receiver_copy(text, short=True), "arc": arc_receiver_copy(text, short=True)}
    warned = {}
    for place, copy in cases.items():
        path = tmp_path / f"{CORNER}_{place}_short_rows.lib"
        path.write_text(copy)
        warned[place] = probe(path, "ccs_ceff", "rise").warnings
        print(f"short rows in the {place} receiver tables: {len(warned[place])} warnings, first "
              f"{warned[place][:1]}")
    assert warned["pin"] == []
    assert warned["arc"] and all(warning.startswith("Warning 1259") and "receiver_capacitance" in warning
                                 for warning in warned["arc"])
