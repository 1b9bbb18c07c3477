"""hazewatch command line"""

import argparse
import statistics
import sys
import time
from pathlib import Path

from . import (bench, capacitance, characterize, checks, config as configuration, crosscheck, grid, gridfile, kit,
               liberty, montecarlo, netlist, plot, refine, stress, susceptibility, sweep)
from . import moves
from .bench import UNION_STAGE
from .characterize import REFERENCE_STAGE, Stats, resolution_points, resolution_states
from .config import PROFILES, SIDE_STATE_CHOICES, signoff_name
from .library import TABLE_NAMES
from .logic import derive_arcs
from .pool import default_jobs
from .verilog import DesignError


# The pending row that lists the controls slowing their arc past the repeatability floor
CONTROL_ROW = "hazewatch:ageing:unstressed-control"

# Targets of the plan's CI budget, printed beside the measured figures and never a gate
POINTS_TARGET = 230
CPU_TARGET_S = 0.1


def _library_name(corner: str) -> str:
    return f"hazewatch_sg13g2_{corner}"


def _liberty_path(config, corner: str) -> Path:
    return config.build / "liberty" / f"{corner}.lib"


def _write_report(path: Path, lines: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def _report_stages(stats: Stats, path: Path, targets: bool = True) -> None:
    """Print and keep the point count and cost of each stage, and of the bench apart from the reference, union and sweep runs.

    The targets of the plan's budget are for a run on the committed grids, so a grid generation omits them.
    """
    lines = [f"{'stage':36} {'points':>7} {'transients':>10} {'simulated':>10} {'wall s':>8} {'ngspice cpu s':>13}"]
    for stage, points, transients, simulated, seconds, cpu in stats.stages:
        lines.append(f"{stage:36} {points:7d} {transients:10d} {simulated:10d} {seconds:8.1f} {cpu:13.1f}")

    # Sum the bench, the reference runs, the union runs and each sweep stage apart
    apart = (REFERENCE_STAGE, UNION_STAGE, *sweep.STAGES, *montecarlo.STAGES.values())
    for label, rows in (("bench", [row for row in stats.stages if row[0] not in apart]),
                        *((stage, [row for row in stats.stages if row[0] == stage]) for stage in apart)):
        transients = sum(row[2] for row in rows)
        simulated = sum(row[3] for row in rows)
        cpu = sum(row[5] for row in rows)
        if label == "bench" and stats.side_states:
            lines.append(f"points per side state and corner: {transients / stats.side_states:.0f} "
                         f"({transients} transients over {stats.side_states} side states and corners"
                         + (f", target at most {POINTS_TARGET})" if targets else ")"))
        if simulated:
            target = f", target at most {CPU_TARGET_S}" if label == "bench" and targets else ""
            lines.append(f"{label}: ngspice CPU per point (s): {cpu / simulated:.3f} over {simulated} simulated "
                         f"points{target}")
    _write_report(path, lines)
    print("\n".join(lines))


def run(args) -> int:
    """Characterise every cell, drop what misses the unseen points, and write Liberty."""
    start = time.monotonic()
    config = configuration.load(args.config)
    header, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    stats = Stats()

    # Remove the last run's rows, so that a run that stops leaves none for the checks to read
    for path in (config.build / "checks" / "unseen.csv", config.build / "checks" / "resolution.csv",
                 config.build / "checks" / "union.csv", config.build / "reports" / "sweep.csv",
                 config.build / "checks" / "susceptibility.csv", config.build / "checks" / "floor.csv",
                 config.build / "reports" / "capacitance.csv", config.build / "reports" / "sigma.csv",
                 config.build / "montecarlo" / "samples.csv"):
        path.unlink(missing_ok=True)

    stresses = netlist.prepare(config, cells, args.jobs)
    outcome = bench.run_tables(config, header, cells, args.jobs, stats, args.resolution, stresses, args.profile)
    rows = outcome.unseen_rows
    checks.write_unseen(config.build / "checks" / "unseen.csv", rows)
    checks.write_resolution(config.build / "checks" / "resolution.csv", outcome.resolution_rows)
    checks.write_union(config.build / "checks" / "union.csv", outcome.union_rows)
    if outcome.ageing.sweep:
        susceptibility.write_sweep(config.build / "reports" / "sweep.csv", outcome.ageing.sweep)
        susceptibility.write_susceptibility(config.build / "checks" / "susceptibility.csv",
                                            outcome.ageing.susceptibility)
        susceptibility.write_floor(config.build / "checks" / "floor.csv", outcome.ageing.floor)
    capacitance.write_report(config.build / "reports" / "capacitance.csv", outcome.capacitance_rows)
    montecarlo.write_samples(config.build / "montecarlo" / "samples.csv", outcome.sample_rows)
    montecarlo.write_sigma(config.build / "reports" / "sigma.csv", outcome.sigma_rows)
    print("Monte Carlo sigma at the centre anchors, the largest of each cell, corner, section and edge "
          f"(every side state in {config.build / 'reports' / 'sigma.csv'}):")
    print("\n".join(montecarlo.summary_lines(outcome.sigma_rows)))

    # Write each corner, leaving out a cell whose tables miss an unseen point
    left_out = list(outcome.left_out)
    for corner in config.corners:
        path = _liberty_path(config, corner.name)
        kept = list(outcome.cells[corner.name])
        liberty.write_library(path, _library_name(corner.name), corner, header, kept)
        worst, misses, _ = checks.unseen_errors(path, rows, corner.name, config.unseen_pct, config.unseen_ps)
        missed_cells = {miss["cell"] for miss in misses}
        if missed_cells:
            for name in sorted(missed_cells):
                error = max((miss for miss in misses if miss["cell"] == name), key=lambda miss: miss["ratio"])
                left_out.append(f"{signoff_name(corner)}:liberty:{name}/{corner.name}/present   unseen point missed: "
                                f"{error['table']} {error['related_pin']}->{error['output']} at "
                                f"({error['slew']} ns, {error['load']} pF) {error['error_pct']:+.1f} % "
                                f"({error['error_ps']:+.2f} ps)")
            kept = [cell for cell in kept if cell.name not in missed_cells]
            liberty.write_library(path, _library_name(corner.name), corner, header, kept)
        print(f"wrote {path} with {len(kept)} cells")

    _report_shifts(config, cells)

    # Keep the left-out cells where the pending check finds them
    (config.build / "checks" / "left_out").write_text("".join(line + "\n" for line in left_out))
    for line in left_out:
        print(f"left out: {line}")
    _report_stages(stats, config.build / "reports" / "stages.txt")
    print(f"run finished in {time.monotonic() - start:.0f} s")
    return 0


def _report_shifts(config, cells) -> None:
    """Write the aged minus fresh delay at the centre anchor of every default group, for each shifted corner.

    A shifted corner is set beside the fresh corner of the same process, supply and temperature.
    """
    centres = {name: grid.anchors(cell.slews, cell.loads)["centre"] for name, cell in cells.items()}
    lines = [f"{'corner':12} {'arc':24} {'table':10} {'fresh ns':>9} {'aged ns':>9} {'shift ps':>9} {'shift %':>8}"]
    for aged in config.corners:
        fresh = [corner for corner in config.corners if not corner.shift_mv and
                 (corner.process, corner.vdd, corner.temp) == (aged.process, aged.vdd, aged.temp)]
        if not aged.shift_mv or not fresh:
            continue
        rows, one_side = checks.ageing_shifts(_liberty_path(config, fresh[0].name), _liberty_path(config, aged.name),
                                              centres)
        for row in rows:
            lines.append(f"{aged.name:12} {row['cell'] + ' ' + row['related_pin'] + '->' + row['output']:24} "
                         f"{row['table']:10} {row['fresh']:9.5f} {row['aged']:9.5f} {row['shift_ps']:+9.2f} "
                         f"{row['shift_pct']:+8.2f}")
        lines += [f"{aged.name:12} {cell}: written at one of {fresh[0].name} and {aged.name} only"
                  for cell in one_side]
    report = config.build / "reports" / "ageing_shift.txt"
    _write_report(report, lines)
    print(f"wrote {report}")


def make_grids(args) -> int:
    """Refine every side state from its kit grid and write grids/, or regenerate the configured few and compare."""
    start = time.monotonic()
    config = configuration.load(args.config)
    header, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    netlist.prepare(config, cells, args.jobs)
    sets = bench.table_sets(config, cells)
    corners = args.corner or [corner.name for corner in config.corners]
    unknown = sorted(set(corners) - {corner.name for corner in config.corners})
    if unknown:
        print(f"grids: no corner named {', '.join(unknown)}")
        return 1
    if args.corner and args.regenerate:
        print("grids: --corner and --regenerate exclude each other")
        return 1
    sets = [table_set for table_set in sets if table_set.corner.name in corners]

    # Pick the side states that make test regenerates
    if args.regenerate:
        wanted = {(entry["corner"], entry["cell"], entry["related_pin"], entry["output"], entry["when"])
                  for entry in config.regenerate}
        sets = [table_set for table_set in sets if (table_set.corner.name, *bench.set_key(table_set)) in wanted]
        if len(sets) != len(wanted):
            print(f"grids: {len(wanted) - len(sets)} side states of grids.regenerate are not side states of the bench")
            return 1
    stats = Stats()
    stats.side_states = len(sets)
    if not sets:
        print("grids: no side state to generate")
        return 1
    print(f"generating the grids of {len(sets)} side states")
    characterize.run_pilot(sets, config, header, args.jobs, stats)
    entries = refine.generate(sets, config, header, args.jobs, stats)
    _report_stages(stats, config.build / "reports" / "grid_stages.txt", targets=False)

    # Compare the regenerated side states with the committed files
    if args.regenerate:
        differ = False
        for table_set, entry in zip(sets, entries):
            corner = table_set.corner.name
            committed = gridfile.read_grid_file(gridfile.grid_path(config, corner), corner).get(entry.key)
            if committed != entry:
                print(f"FAIL grids {corner} {entry.label}: regenerated {entry}, committed {committed}")
                differ = True
            else:
                print(f"grids {corner} {entry.label}: regenerated {len(entry.slews)} x {len(entry.loads)} "
                      f"as committed, {entry.status}, worst {entry.worst:.3f} of the bound")
        print("grid regeneration: " + ("FAIL" if differ else "PASS"))
        return 1 if differ else 0

    # Write one file a corner
    for corner in config.corners:
        if corner.name not in corners:
            continue
        corner_entries = [entry for table_set, entry in zip(sets, entries) if table_set.corner.name == corner.name]
        path = gridfile.grid_path(config, corner.name)
        gridfile.write_grid_file(path, corner.name, corner_entries)
        failed = [entry for entry in corner_entries if entry.status == "failed"]
        print(f"wrote {path} with {len(corner_entries)} side states, {len(failed)} failed")
        for entry in failed:
            print(f"  failed: {entry.label} worst {entry.worst:.3f} of the bound at {entry.worst_at}")
    print(f"grids finished in {time.monotonic() - start:.0f} s")
    return 0


def check_grids(args) -> int:
    """Gate before any transient: every side state has a committed grid whose hash matches its inputs.

    The aged netlists are written first, from the operating points of the stress analysis, since
    their text is part of the hash.
    """
    config = configuration.load(args.config)
    header, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    netlist.prepare(config, cells, args.jobs)
    sets = bench.table_sets(config, cells)
    entries, stale = bench.read_grids(config, header, sets)
    for key in stale:
        print(f"FAIL grids: the inputs of {sets[key].label} differ from the hash in "
              f"{gridfile.grid_path(config, sets[key].corner.name)}")
    failed = [entries[key] for key in range(len(sets)) if entries[key].status == "failed"]
    for entry in failed:
        print(f"grids: {entry.label} is marked failed, worst {entry.worst:.3f} of the bound at {entry.worst_at}")
    print(f"grids: {len(sets)} side states, {len(stale)} stale, {len(failed)} marked failed")
    if stale:
        print("grids: FAIL, run make grids and commit grids/")
        return 1
    print("grids: PASS")
    return 0


def check_unseen(args) -> int:
    """Gate: every written table within its bound of direct runs at unseen points."""
    config = configuration.load(args.config)
    try:
        pending = {key for key, _ in checks.read_pending(args.pending)}
    except (OSError, checks.CheckError) as error:
        print(f"FAIL unseen: {error}")
        print("unseen points: FAIL")
        return 1
    failed = False
    try:
        rows = checks.read_unseen(config.build / "checks" / "unseen.csv")
    except checks.CheckError as error:
        print(f"FAIL unseen: {error}")
        rows, failed = [], True
    for corner in config.corners:
        path = _liberty_path(config, corner.name)
        try:
            written = sorted({key[0] for key in liberty.read_tables(path)})
        except (OSError, ValueError) as error:
            print(f"FAIL unseen {corner.name}: {error}")
            failed = True
            continue

        # Require a pending row for every configured cell not written
        for cell in config.cells:
            if cell not in written and f"{signoff_name(corner)}:liberty:{cell}/{corner.name}/present" not in pending:
                print(f"FAIL unseen {corner.name}: {cell} is not in {path} and not listed in {args.pending}")
                failed = True

        # Compare each written cell with the direct runs
        for cell in written:
            cell_rows = [row for row in rows if row["corner"] == corner.name and row["cell"] == cell]
            try:
                worst, misses, count = checks.unseen_errors(path, cell_rows, corner.name, config.unseen_pct,
                                                            config.unseen_ps)
            except checks.CheckError as error:
                print(f"FAIL unseen {corner.name} {cell}: {error}")
                failed = True
                continue
            print(f"unseen {corner.name} {cell}: {count} comparisons, worst {worst['table']} "
                  f"{worst['related_pin']}->{worst['output']} at ({worst['slew']} ns, {worst['load']} pF) "
                  f"{worst['error_pct']:+.2f} % ({worst['error_ps']:+.2f} ps), {worst['ratio']:.2f} of its bound")
            for miss in misses:
                print(f"FAIL unseen {corner.name} {cell} {miss['table']} {miss['related_pin']}->{miss['output']} "
                      f"[{miss['when'] or 'default'}] at ({miss['slew']} ns, {miss['load']} pF): table "
                      f"{miss['table_value']:.5f} ns, ngspice {miss['measured']:.5f} ns")
            failed = failed or bool(misses)
    print("unseen points: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


def check_resolution(args) -> int:
    """Gate: the bench within a share of the bound of reference runs at a finer step and tolerance."""
    config = configuration.load(args.config)
    share = config.resolution["share"]
    scope = args.scope or config.resolution["side_states"]
    try:
        rows = checks.read_resolution(config.build / "checks" / "resolution.csv")
        _, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    except (checks.CheckError, kit.KitError) as error:
        print(f"FAIL resolution: {error}")
        print("resolution: FAIL")
        return 1
    failed = False
    for corner in config.corners:
        for name in config.cells:
            cell_rows = [row for row in rows if row["corner"] == corner.name and row["cell"] == name]
            if not characterize.resolution_covers(config, corner, name, scope, args.profile):
                print(f"resolution {corner.name} {name}: not in the scope {scope} of profile {args.profile}, "
                      f"{len(cell_rows)} comparisons")
                continue

            # Require every row that the scope asks for
            held = {(row["related_pin"], row["output"], row["when"], row["table"], row["slew"], row["load"])
                    for row in cell_rows}
            missing = [(arc.related_pin, arc.output, state.when or "", table, *point)
                       for arc, state in resolution_states(cells[name], scope)
                       for point in resolution_points(cells[name]) for table in TABLE_NAMES
                       if (arc.related_pin, arc.output, state.when or "", table, *point) not in held]
            if missing:
                print(f"FAIL resolution {corner.name} {name}: {len(missing)} reference values missing for the "
                      f"scope {scope}, first {missing[0]}")
                failed = True
                continue

            # Compare the bench with the reference
            worst, misses = checks.resolution_errors(cell_rows, config.unseen_pct, config.unseen_ps, share)
            states = len({(row["related_pin"], row["when"]) for row in cell_rows})
            print(f"resolution {corner.name} {name}: {len(cell_rows)} comparisons over {states} side states, worst "
                  f"{worst['table']} {worst['related_pin']}->{worst['output']} at ({worst['slew']} ns, "
                  f"{worst['load']} pF) {worst['difference_ps']:+.3f} ps, {worst['ratio']:.3f} of the bound "
                  f"(limit {share})")
            for miss in misses:
                print(f"FAIL resolution {corner.name} {name} {miss['table']} {miss['related_pin']}->{miss['output']} "
                      f"[{miss['when'] or 'no side pins'}] at ({miss['slew']} ns, {miss['load']} pF): bench "
                      f"{miss['bench']:.5f} ns, reference {miss['reference']:.5f} ns, {miss['ratio']:.3f} of the bound")
            failed = failed or bool(misses)
    print("resolution: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


def netlists(args) -> int:
    """Find the stressed set of every side state and write the aged netlists."""
    config = configuration.load(args.config)
    _, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    stresses = netlist.prepare(config, cells, args.jobs)
    print(f"netlists: {len(stresses)} side states at the shifted corners")
    return 0


def check_union(args) -> int:
    """Report the worst difference between each shifted side state's netlist and its cell's union netlist.

    Sign-off replays the aged corners on the union netlists. The figure is reported, not bounded; the
    check fails when a shifted side state has no comparison.
    """
    config = configuration.load(args.config)
    try:
        rows = checks.read_union(config.build / "checks" / "union.csv")
        _, cells = kit.read_kit(config.liberty, config.lef, config.cells)
        worst = checks.union_worst(rows)
    except (checks.CheckError, kit.KitError) as error:
        print(f"FAIL union: {error}")
        print("union netlists: FAIL")
        return 1

    # Require every shifted side state
    held = {(row["corner"], row["cell"], row["related_pin"], row["output"], row["when"]) for row in rows}
    missing = [(corner.name, name, arc.related_pin, arc.output, state.when or "")
               for corner in config.corners if corner.shift_mv for name in config.cells
               for arc in derive_arcs(cells[name]) for state in arc.states
               if (corner.name, name, arc.related_pin, arc.output, state.when or "") not in held]
    for key in missing:
        print(f"FAIL union: no comparison for {' '.join(key)}")
    lines = [f"union netlists: {len(rows)} comparisons over {len(held)} side states, worst {worst['table']} "
             f"{worst['cell']} {worst['related_pin']}->{worst['output']} [{worst['when'] or 'no side pins'}] "
             f"{worst['corner']} at ({worst['slew']} ns, {worst['load']} pF): side state {worst['arc']:.5f} ns, "
             f"union {worst['union']:.5f} ns, {worst['difference_pct']:+.3f} % ({worst['difference_ps']:+.3f} ps)"]
    print(lines[0])
    _write_report(config.build / "reports" / "union.txt", lines)
    print("union netlists: " + ("FAIL" if missing else "PASS"))
    return 1 if missing else 0


def _floor(config, measurements: tuple[str, ...], name: str, profile: str | None = None) -> susceptibility.Floor:
    """A floor from the named repeats of the run's measurements, printed with its reason.

    Given a profile, each named repeat must hold the fresh twins of the profile's corners and no other corner.
    """
    rows = susceptibility.read_floor(config.build / "checks" / "floor.csv")
    floor = susceptibility.repeatability_floor(rows, config.ageing["floor_margin"], measurements)
    if profile:
        twins = {config.fresh_twin(corner).name for corner in config.susceptibility_corners(profile)}
        for measurement in measurements:
            susceptibility.require_corners([row for row in rows if row["measurement"] == measurement], twins,
                                           f"the floor's {measurement} repeat", profile)
        print(f"{name}: profile {profile}, repeats at {', '.join(sorted(twins))}")
    worst = floor.largest
    print(f"{name}: {floor.pct:.4f} %, {floor.margin:g} x the largest difference {floor.largest_pct:.4f} % of the "
          f"repeats {', '.join(measurements)} ({worst['measurement']}, {worst['table']} {worst['cell']} "
          f"{worst['related_pin']}->{worst['output']} [{worst['when'] or '-'}] {worst['corner']} at "
          f"({worst['slew']} ns, {worst['load']} pF): tables {worst['tables']:.6f} ns, repeat {worst['repeat']:.6f} ns)")
    for cell, pct in sorted(floor.by_cell.items()):
        print(f"  largest repeat difference of {cell}: {pct:.5f} %")
    return floor


def check_susceptibility(args) -> int:
    """Mark each stressed PMOS susceptible past the repeatability floor and bound the unstressed controls by it.

    The check expects the runs at the profile's shifted corners alone, as the run of the same profile measured them.
    """
    config = configuration.load(args.config)
    _, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    stresses = netlist.prepare(config, cells, args.jobs)
    corners = {corner.name for corner in config.susceptibility_corners(args.profile)}

    # Expect each stressed device at every step and summary anchor, and each other PMOS once
    expected = {}
    for entry in stresses:
        if entry.corner not in corners:
            continue
        cell = cells[entry.cell]
        corner = config.corner(entry.corner)
        steps = config.sweep_steps(corner)
        summary = grid.anchors(cell.slews, cell.loads)["summary"]
        centre = grid.anchors(cell.slews, cell.loads)["centre"]
        for device in entry.gates:
            key = (entry.corner, entry.cell, entry.related_pin, entry.output, entry.when, device)
            if device in entry.devices:
                expected[key] = ("stressed", {(step, slew, load) for step in steps for slew in summary["slews"]
                                              for load in summary["loads"]})
            else:
                expected[key] = ("control", {(steps[-1], *centre)})
    names = {cell: {device.name for device in characterize.transistors(config.netlist_path(cell).read_text(), cell)}
             for cell in config.cells}

    # Mark every pair
    try:
        floor = _floor(config, sweep.SUSCEPTIBILITY_FLOOR, "repeatability floor", args.profile)
        rows = susceptibility.read_susceptibility(config.build / "checks" / "susceptibility.csv")
        susceptibility.require_corners(rows, corners, "susceptibility.csv", args.profile)
        marks = susceptibility.study(rows, expected, names, floor.pct)
    except (checks.CheckError, susceptibility.StudyError) as error:
        print(f"FAIL susceptibility: {error}")
        print("susceptibility: FAIL")
        return 1
    lines = susceptibility.report_lines(marks, floor)
    print("\n".join(lines))
    _write_report(config.build / "reports" / "susceptibility.txt", lines)

    # List the controls that slow their arc past the floor
    # Each is a self-made case that misses, so it stands in the pending list and does not fail the
    # check, and the pending row must go once none misses.
    past = [entry for entry in marks if entry.role == "control" and entry.susceptible]
    for entry in past:
        print(f"listed miss: unstressed {entry.key[5]} of {' '.join(entry.key[1:5])} at {entry.key[0]} slows the "
              f"arc by {entry.largest_pct:+.4f} % ({entry.largest_ps:+.3f} ps), past the floor {floor.pct:.4f} %")
    try:
        listed = any(key == CONTROL_ROW for key, _ in checks.read_pending(args.pending))
    except (OSError, checks.CheckError) as error:
        print(f"FAIL susceptibility: the pending list can't be read: {error}")
        listed = None
    pending_wrong = listed is None or listed != bool(past)
    if listed is not None and pending_wrong:
        print(f"FAIL susceptibility: {len(past)} controls pass the floor, and the pending row {CONTROL_ROW} "
              f"{'is missing' if past else 'should go'}")

    # Require the device check's transistor to be susceptible at every corner of the profile
    device = config.device_check
    chosen = [entry for entry in marks if entry.key[1:] == (device["cell"], device["related_pin"], device["output"],
                                                             device["when"], device["device"])]
    unmarked = sorted(corners - {entry.key[0] for entry in chosen if entry.susceptible})
    if unmarked:
        print(f"FAIL susceptibility: the device check's {device['device']} of {device['cell']} is not susceptible "
              f"at {', '.join(unmarked)}")
    failed = pending_wrong or bool(unmarked)
    print("susceptibility: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


def check_sweep(args) -> int:
    """Check the sweep's rows, report arcs whose shift is not monotonic and the largest shift at the full step.

    The sweep holds every shifted corner in every profile, and its floor the fresh twins of the profile's corners.
    """
    config = configuration.load(args.config)
    _, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    shifted = [corner for corner in config.corners if corner.shift_mv]
    expected = {}
    for corner in shifted:
        for name in config.cells:
            sweep_anchors = grid.anchors(cells[name].slews, cells[name].loads)["sweep"]
            for arc in derive_arcs(cells[name]):
                for state in arc.states:
                    expected.update({(corner.name, name, arc.related_pin, arc.output, state.when or "", slew, load):
                                     config.sweep_steps(corner)
                                     for slew in sweep_anchors["slews"] for load in sweep_anchors["loads"]})
    try:
        floor = _floor(config, sweep.SWEEP_FLOOR, "floor of the sweep", args.profile)
        rows = susceptibility.read_sweep(config.build / "reports" / "sweep.csv")
        groups = susceptibility.check_sweep(rows, expected)
    except (checks.CheckError, susceptibility.StudyError) as error:
        print(f"FAIL sweep: {error}")
        print("ageing sweep: FAIL")
        return 1

    # Report the largest shift of each cell and delay at each corner's shift
    lines = [f"# Ageing sweep: {len(groups)} side states and anchors, fresh and at each step", "",
             "largest shift at the corner's shift_mv, by cell, corner and delay:"]
    largest = {}
    for corner in shifted:
        corner_groups = {key: shifts for key, shifts in groups.items() if key[0] == corner.name}
        largest.update(susceptibility.largest_shifts(corner_groups, corner.shift_mv))
    for (cell, corner, table), found in sorted(largest.items()):
        key = found["key"]
        lines.append(f"  {cell:16} {corner:12} {table:10} {found['pct']:+7.2f} % {found['ps']:+9.2f} ps  "
                     f"{key[2]}->{key[3]} [{key[4] or '-'}] at ({key[5]} ns, {key[6]} pF)")

    # Report the arcs whose shift turns back
    turning = susceptibility.non_monotonic(groups, floor.pct)
    lines += ["", f"shifts that are not monotonic over the steps: {len(turning)}, "
                  f"{sum(item['past_floor'] for item in turning)} of them turning back by more than the floor "
                  f"{floor.pct:.4f} %"]
    for item in sorted(turning, key=lambda item: -item["back_pct"]):
        key = item["key"]
        figures = " ".join(f"{step:g}:{value:.6f}" for step, value in zip(item["shifts"], item["values"]))
        lines.append(f"  {key[1]} {key[2]}->{key[3]} [{key[4] or '-'}] {key[0]} {item['table']} at ({key[5]} ns, "
                     f"{key[6]} pF): back {item['back_pct']:.4f} %{' past the floor' if item['past_floor'] else ''}; "
                     f"mV:ns {figures}")
    print("\n".join(lines))
    _write_report(config.build / "reports" / "sweep.txt", lines)

    # Plot the shift at each centre anchor
    centres = {name: grid.anchors(cell.slews, cell.loads)["centre"] for name, cell in cells.items()}
    figure = config.build / "plots" / "ageing_shift.png"
    try:
        steps = {tuple(config.sweep_steps(corner)) for corner in shifted}
        if len(steps) != 1:
            raise plot.PlotError(f"the shifted corners have different steps {sorted(steps)}, which one plot can't hold")
        plot.plot_ageing_shift(rows, centres, figure, (0.0, *steps.pop()))
    except plot.PlotError as error:
        print(f"FAIL sweep: plot not written: {error}")
        print("ageing sweep: FAIL")
        return 1
    print(f"plot {figure}")
    print("ageing sweep: PASS")
    return 0


def check_ageing(args) -> int:
    """Gate: the aged delays of the series gate sources against a PMOS copy shifted through delvto."""
    return 0 if crosscheck.check(configuration.load(args.config), args.jobs) else 1


def _mapped_netlist(config, design_name: str, corner: str) -> Path:
    from .yosys import mapped_netlist

    return mapped_netlist(config.build / "mapped", corner, Path(design_name).stem)


def _time_job(job: tuple[str, str, bool, str, float], library: str | None = None):
    """Time one design at one corner and input slew in a worker, on the written library or the given one;
    a design that cannot be timed gives its reason."""
    from . import paths

    config_path, design_name, mapped, corner_name, slew = job
    config = configuration.load(config_path)
    corner = config.corner(corner_name)
    top = Path(design_name).stem
    design = _mapped_netlist(config, design_name, corner_name) if mapped else config.root / design_name
    liberty_path = Path(library) if library else _liberty_path(config, corner_name)
    try:
        return paths.time_design(config, corner, liberty_path, design, top, mapped, slew), None
    except (DesignError, OSError) as error:
        return None, str(error)


def _timed_designs(config) -> list[tuple[str, bool, float]]:
    """Each design of the timed-path gate with its input slew: every design at [paths] input_slew_ns, and
    the designs of extra_slew_designs again at extra_input_slew_ns."""
    settings = config.paths
    slew = settings["input_slew_ns"]
    return ([(name, False, slew) for name in settings["designs"]]
            + [(name, False, settings["extra_input_slew_ns"]) for name in settings["extra_slew_designs"]]
            + [(name, True, slew) for name in settings["mapped"]])


def _timed_where(config, design_name: str, mapped: bool, corner_name: str, slew: float) -> str:
    at = "" if slew == config.paths["input_slew_ns"] else f" at {slew:g} ns"
    return f"{Path(design_name).stem}{' mapped' if mapped else ''} {corner_name}{at}"


def _path_lines(where: str, timing, error_pct: float, receiver_class: dict) -> tuple[list[str], list[str]]:
    """Report lines and failures of one timed design at one corner, each input edge judged against
    error_pct or the receiver class's bound."""
    from . import paths

    lines, failures = [], []
    totals = {edge: sum(stage.delay for stage in timing.edges[edge].sta) for edge in paths.EDGES}
    spice = {edge: timing.edges[edge].spice for edge in paths.EDGES}
    try:
        bounds = {edge: paths.edge_bound(timing.edges[edge].receivers, error_pct, receiver_class)
                  for edge in paths.EDGES}
    except paths.PathError as error:
        return lines, [f"{where}: {error}"]
    failures += [f"{where}: {miss}" for miss in paths.check_paths(totals, spice,
                                                                  {edge: bounds[edge][0] for edge in paths.EDGES})]
    for edge in paths.EDGES:
        result = timing.edges[edge]

        # Name the path and its side levels, and the false paths passed over
        if result.path.case or timing.false[edge]:
            held = " ".join(f"{port}={level}" for port, level in result.path.case.items()) or "none"
            lines.append(f"{where} input {edge}: path {paths.describe(result.path)}, other inputs held at {held}")
        for passed in timing.false[edge]:
            lines.append(f"  false for input {edge}: {paths.describe(passed.path)}; {passed.reason}")

        error = 100 * (totals[edge] - spice[edge]) / spice[edge]
        bound, reason = bounds[edge]
        lines.append(f"{where} input {edge}: OpenSTA {totals[edge]:.5f} ns, ngspice {spice[edge]:.5f} ns, "
                     f"{error:+.2f} %, bound {bound} % ({reason})")

        # Give the figure before the other inputs are held, which the gate does not judge
        if result.open is not None:
            open_total = sum(stage.delay for stage in result.open)
            lines.append(f"  before the other inputs are held (slowest group): OpenSTA {open_total:.5f} ns, "
                         f"{100 * (open_total - spice[edge]) / spice[edge]:+.2f} % against the same ngspice run")

        # Set each stage beside its ngspice delay
        if len(result.sta) != len(result.spice_stages):
            failures.append(f"{where} input {edge}: OpenSTA has {len(result.sta)} stages, "
                            f"ngspice {len(result.spice_stages)}")
            continue
        for stage, measured in zip(result.sta, result.spice_stages):
            lines.append(f"  {stage.instance:8} {stage.cell:15} {stage.output_pin} {stage.edge:4} "
                         f"load {stage.load:.5f} pF  slew {stage.slew:.5f} ns  "
                         f"OpenSTA {stage.delay * 1000:7.2f} ps  ngspice {measured * 1000:7.2f} ps  "
                         f"{(stage.delay - measured) * 1000:+6.2f} ps")
    return lines, failures


def check_paths(args) -> int:
    """Gate: OpenSTA path delays within the bound of ngspice on the same netlists.

    Each design and corner is timed in its own worker. Each stage's delay from OpenSTA is printed
    beside its 50 % to 50 % delay in the ngspice run, so that a path's error can be traced to a cell.
    """
    from concurrent.futures import ProcessPoolExecutor

    config = configuration.load(args.config)
    settings = config.paths
    jobs = [(str(Path(args.config).resolve()), name, mapped, corner.name, slew)
            for name, mapped, slew in _timed_designs(config) for corner in config.corners]

    # Time every design at every corner and slew, printing each as it finishes
    failures, lines = [], []
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(_time_job, job) for job in jobs]
        for number, (job, future) in enumerate(zip(jobs, futures), 1):
            where = f"paths {_timed_where(config, *job[1:])}"
            timing, reason = future.result()
            print(f"timed {number}/{len(jobs)} {where}", flush=True)
            if timing is None:
                failures.append(f"{where}: {reason}")
                continue
            design_lines, design_failures = _path_lines(where, timing, settings["error_pct"],
                                                        settings["receiver_class"])
            lines += design_lines
            failures += design_failures
    for failure in failures:
        print(f"FAIL {failure}")
    print("\n".join(lines))

    # Keep the breakdown beside the other reports
    _write_report(config.build / "reports" / "paths.txt", lines)
    print("timed paths: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


def check_capacitance(args) -> int:
    """Gate: every written rise_capacitance and fall_capacitance within its bound of a second simulation."""
    from . import capacitance_check

    config = configuration.load(args.config)
    header, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    settings = config.capacitance
    libraries = {corner.name: _liberty_path(config, corner.name) for corner in config.corners}
    try:
        found = capacitance_check.written(libraries)
        simulated = capacitance_check.simulate(config, header, cells, config.corners, args.jobs,
                                               settings["definition"])
    except (capacitance_check.CheckError, capacitance.CapacitanceError) as error:
        print(f"capacitance check: FAIL {error}")
        return 1
    rows, failures = capacitance_check.compare(found, simulated, settings["check_pct"])
    capacitance_check.write_rows(config.build / "checks" / "capacitance.csv", rows)

    # Report the worst pin and every miss
    if rows:
        worst = max(rows, key=lambda row: abs(row["error_pct"]))
        print(f"capacitance check, {settings['definition']} definition: {len(rows)} figures, worst "
              f"{worst['cell']} {worst['pin']} {worst['edge']} at {worst['corner']}, {worst['written'] * 1000:.4f} fF "
              f"written against {worst['simulated'] * 1000:.4f} fF, {worst['error_pct']:+.3f} % "
              f"(bound {settings['check_pct']} %)")
    for failure in failures:
        print(f"FAIL {failure}")
    print("capacitance check: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


def _candidate_job(job: tuple[str, str, bool, str, float], library: str, error_pct: float, receiver_class: dict):
    """Each input edge's path error and bound in per cent, of one design at one corner on a candidate's
    library."""
    from . import paths

    timing, reason = _time_job(job, library)
    if timing is None:
        return None, reason
    found = {}
    try:
        for edge in paths.EDGES:
            result = timing.edges[edge]
            bound, _ = paths.edge_bound(result.receivers, error_pct, receiver_class)
            found[edge] = (100 * (sum(stage.delay for stage in result.sta) - result.spice) / result.spice, bound)
    except paths.PathError as error:
        return None, str(error)
    return found, None


def time_candidates(config, config_path: str, figures: dict[str, dict], jobs: int):
    """Time every design of the timed-path gate at every corner on libraries whose pin capacitances are
    each candidate's figures, written under build/pairs.

    Gives each candidate, its row and each input edge's error and bound in per cent, in order, and the
    first row that could not be timed, or None.
    """
    from concurrent.futures import ProcessPoolExecutor

    from . import pairs

    libraries = {corner.name: _liberty_path(config, corner.name) for corner in config.corners}
    timed_jobs = []
    for name, candidate in figures.items():
        for corner in config.corners:
            library = config.build / "pairs" / name / f"{corner.name}.lib"
            library.parent.mkdir(parents=True, exist_ok=True)
            library.write_text(pairs.candidate_library(
                libraries[corner.name].read_text(),
                {(cell, pin): entry for (corner_name, cell, pin), entry in candidate.items()
                 if corner_name == corner.name}))
            timed_jobs += [((config_path, design, mapped, corner.name, slew), str(library), name)
                           for design, mapped, slew in _timed_designs(config)]
    rows = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(_candidate_job, job, library, config.paths["error_pct"], config.paths["receiver_class"])
                   for job, library, _ in timed_jobs]
        for number, ((job, _, name), future) in enumerate(zip(timed_jobs, futures), 1):
            found, reason = future.result()
            where = f"{name} {_timed_where(config, *job[1:])}"
            if found is None:
                return rows, f"{where}: {reason}"
            rows.append((name, where, found))
            print(f"timed {number}/{len(timed_jobs)} {where}", flush=True)
    return rows, None


def pair_study(args) -> int:
    """Study: each driver into real receiver pins against lumped capacitors of every candidate definition.

    The study fails when a pair cannot be measured, and, over every pair, when the configured definition
    is not the candidate of the least worst error over the pairs and over the designs where they are
    timed.
    """
    from . import pairs

    start = time.monotonic()
    config = configuration.load(args.config)
    if args.designs and args.scope != "all":
        print("pair study: FAIL --designs needs --scope all, since the delay-matched candidate then covers every pin")
        return 1
    header, cells = kit.read_kit(config.liberty, config.lef, config.cells)
    libraries = {corner.name: _liberty_path(config, corner.name) for corner in config.corners}
    try:
        result = pairs.study(config, header, cells, args.scope, args.jobs, libraries)
    except (pairs.PairError, capacitance.CapacitanceError, OSError, ValueError) as error:
        print(f"pair study: FAIL {error}")
        return 1
    pairs.write_rows(config.build / "reports" / "pairs.csv", result.rows)

    # Report each candidate's errors over the pairs, in all and by receiver pin
    lines = [f"pair study, scope {args.scope}: {len(result.rows)} pair edges at {len(config.corners)} corners, "
             f"the driver's delay plus the receiver's table delay against the real pair"]
    receiver_pins = sorted({(row.receiver.cell, row.receiver.pin) for row in result.rows})
    for name in pairs.CANDIDATES:
        worst, median = result.scores[name]
        driver = max(abs(row.candidates[name]["driver_error_pct"]) for row in result.rows)
        lines.append(f"  {name:8} worst {worst:5.2f} %  median {median:5.2f} %  driver's delay alone worst "
                     f"{driver:5.2f} %  ({capacitance.DESCRIPTIONS[name]})")
        for cell, pin in receiver_pins:
            errors = [abs(row.candidates[name]["error_pct"]) for row in result.rows
                      if (row.receiver.cell, row.receiver.pin) == (cell, pin)]
            lines.append(f"    into {cell} {pin}: worst {max(errors):5.2f} %  "
                         f"median {statistics.median(errors):5.2f} %")
    scores = {name: result.scores[name] for name in capacitance.DEFINITIONS}

    # Time the designs on each candidate's libraries
    if args.designs:
        report = capacitance.read_report(config.build / "reports" / "capacitance.csv")
        figures = {name: result.matched if name == "matched" else capacitance.pin_figures(report, name)
                   for name in pairs.CANDIDATES}
        timed, failure = time_candidates(config, str(Path(args.config).resolve()), figures, args.jobs)
        if failure:
            print(f"pair study: FAIL {failure}")
            return 1
        errors: dict[str, list[float]] = {name: [] for name in pairs.CANDIDATES}
        for name, where, found in timed:
            errors[name] += [error for error, _ in found.values()]
            lines.append(f"  paths {where}: rise {found['rise'][0]:+.2f} %, fall {found['fall'][0]:+.2f} %")
        for name in pairs.CANDIDATES:
            worst = max(abs(error) for error in errors[name])
            median = statistics.median(abs(error) for error in errors[name])
            lines.append(f"  {name:8} paths worst {worst:5.2f} %  median {median:5.2f} %")
            if name in scores:
                scores[name] = (max(scores[name][0], worst), scores[name][1])

    # Choose among the definitions the bench can write, by the least worst error over pairs and paths
    # Only every pair decides. The CI subset ranks the candidates on its few pairs, which may rank
    # them otherwise, so there the choice is reported and not judged.
    choice = pairs.choose(scores)
    configured = config.capacitance["definition"]
    lines.append(f"least worst error: {choice}; configured: {configured}; study took {time.monotonic() - start:.0f} s")
    _write_report(config.build / "reports" / "pairs.txt", lines)
    print("\n".join(lines))
    if args.scope != "all":
        print(f"pair study: PASS every pair measured; the {args.scope} subset ranks {choice} first, and only the "
              "study of every pair judges the configured definition")
        return 0
    passed = choice == configured
    print("pair study: " + ("PASS" if passed else f"FAIL the configured definition {configured} is not {choice}, "
                                                   "the candidate of the least worst error"))
    return 0 if passed else 1


def check_mapping(args) -> int:
    """Gate: Yosys maps every mapping design with every written library, and each mapping proves equal."""
    from . import yosys

    config = configuration.load(args.config)
    libraries = {corner.name: _liberty_path(config, corner.name) for corner in config.corners}
    designs = [config.root / name for name in config.mapping["designs"]]
    passed = yosys.check_mapping(designs, libraries, config.build / "mapped",
                                 config.build / "reports" / "mapping.txt")
    return 0 if passed else 1


def check_sdf(args) -> int:
    """Gate: SDF that OpenSTA writes from each written library reads back to the same delays."""
    from . import sdf

    config = configuration.load(args.config)
    libraries = {corner.name: _liberty_path(config, corner.name) for corner in config.corners}
    netlists = [(corner.name, Path(name).stem, _mapped_netlist(config, name, corner.name))
                for name in config.mapping["designs"] for corner in config.corners]
    settings = config.sdf
    passed = sdf.check_sdf(netlists, libraries, config.build / "sdf", config.build / "reports" / "sdf.txt",
                           settings["input_slew_rise_ns"], settings["input_slew_fall_ns"], settings["load_pf"])
    return 0 if passed else 1


def sample(args) -> int:
    """Cut one cell of one corner's written library into a small sample."""
    config = configuration.load(args.config)
    command = f"hazewatch sample {args.cell} {args.corner} {args.output}"
    try:
        liberty.sample_library(_liberty_path(config, args.corner), args.cell, Path(args.output), command)
    except (OSError, ValueError) as error:
        print(f"sample: {error}")
        return 1
    print(f"wrote {args.output}")
    return 0


def pending(args) -> int:
    """Print the pending list; fail when an accuracy gate or a left-out cell is wrongly listed or missing."""
    rows = checks.read_pending(args.pending)
    print(f"signoff/pending holds {len(rows)} rows:")
    for key, reason in rows:
        print(f"  {key:40} {reason}")
    accuracy = checks.accuracy_rows(rows)
    for key in accuracy:
        print(f"FAIL pending: {key} is an accuracy gate and may not stand on the pending list")
    return 1 if accuracy else 0


def _kinds(text: str) -> list[str]:
    """The kinds a comma-separated list names, each once."""
    kinds = list(dict.fromkeys(kind.strip() for kind in text.split(",") if kind.strip()))
    if not kinds or any(kind not in moves.KINDS for kind in kinds):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of {', '.join(moves.KINDS)}")
    return kinds


def compare_moves(args) -> int:
    """Report the largest move of each kind of written value between two folders of libraries.

    The comparison fails when a library is missing or garbled, when the two libraries of a corner differ
    in a cell, group, table or index, and when a move passes the repeatability floor of the last run.
    """
    config = configuration.load(args.config)
    try:
        floor = _floor(config, sweep.SUSCEPTIBILITY_FLOOR, "repeatability floor")
    except (checks.CheckError, susceptibility.StudyError) as error:
        print(f"FAIL moves: {error}")
        print("moves: FAIL")
        return 1

    # Compare each corner's libraries
    failed, overall = False, None
    for corner in config.corners:
        old, new = (Path(folder) / f"{corner.name}.lib" for folder in (args.old, args.new))
        try:
            found = moves.compare(old, new)
        except moves.MoveError as error:
            print(f"FAIL moves {corner.name}: {error}")
            failed = True
            continue
        largest = moves.largest(found)

        # Report each kind's largest move and the moves past the floor
        for kind in args.kinds:
            if kind not in largest:
                print(f"FAIL moves {corner.name} {kind}: no {kind} value in both libraries")
                failed = True
                continue
            move = largest[kind]
            count = sum(entry.kind == kind for entry in found)
            print(f"moves {corner.name} {kind}: {count} values, largest {move.describe()}")
            past = moves.past_floor([entry for entry in found if entry.kind == kind], floor.pct)
            if past:
                print(f"FAIL moves {corner.name} {kind}: {len(past)} of {count} values past the repeatability "
                      f"floor {floor.pct:.4f} %")
                failed = True
            if overall is None or abs(move.pct) > abs(overall[1].pct):
                overall = (corner.name, move)
    if overall is not None:
        print(f"moves overall: largest {overall[1].kind} at {overall[0]}, {overall[1].describe()}")
    print("moves: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="hazewatch", description=__doc__)
    parser.add_argument("--config", default="hazewatch.toml")
    parser.add_argument("--pending", default="signoff/pending")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="characterise and write Liberty")
    run_parser.add_argument("-j", "--jobs", type=int, default=default_jobs())
    run_parser.add_argument("--resolution", choices=SIDE_STATE_CHOICES,
                            help="side states the resolution check covers (default: the configuration's)")
    run_parser.add_argument("--profile", choices=PROFILES, default="ci",
                            help="ci runs the susceptibility study and its floor at the corners of [profile.ci], "
                                 "library at every shifted corner (default: ci)")
    check_parser = commands.add_parser("check", help="run an own check")
    check_parser.add_argument("name", choices=["grids", "unseen", "resolution", "union", "ageing", "sweep",
                                               "susceptibility", "paths", "mapping", "sdf", "capacitance"])
    check_parser.add_argument("-j", "--jobs", type=int, default=default_jobs())
    check_parser.add_argument("--scope", choices=SIDE_STATE_CHOICES,
                              help="side states the resolution check must cover (default: the configuration's)")
    check_parser.add_argument("--profile", choices=PROFILES, default="ci",
                              help="the profile of the run that the susceptibility and sweep checks judge "
                                   "(default: ci)")
    grid_parser = commands.add_parser("grid", help="refine every side state and write grids/")
    grid_parser.add_argument("-j", "--jobs", type=int, default=default_jobs())
    grid_parser.add_argument("--regenerate", action="store_true",
                             help="regenerate the side states of grids.regenerate and compare them with grids/")
    grid_parser.add_argument("--corner", action="append",
                             help="generate only this corner's file; give it once a corner (default: every corner)")
    sample_parser = commands.add_parser("sample", help="cut one cell of a written library into a sample")
    sample_parser.add_argument("cell")
    sample_parser.add_argument("corner")
    sample_parser.add_argument("output")
    commands.add_parser("pending", help="print the pending list")
    netlists_parser = commands.add_parser("netlists", help="find the stressed PMOS and write the aged netlists")
    netlists_parser.add_argument("-j", "--jobs", type=int, default=default_jobs())
    pairs_parser = commands.add_parser("pairs", help="measure driver and receiver pairs against lumped capacitors")
    pairs_parser.add_argument("-j", "--jobs", type=int, default=default_jobs())
    pairs_parser.add_argument("--scope", choices=["ci", "all"], default="ci",
                              help="the configured subset of drivers and receivers, or every cell and pin")
    pairs_parser.add_argument("--designs", action="store_true",
                              help="also time every design on each candidate's libraries")
    moves_parser = commands.add_parser("moves", help="report the largest move of the written values against "
                                                     "another folder of libraries")
    moves_parser.add_argument("old", metavar="OLD_FOLDER", help="folder of the libraries to compare against")
    moves_parser.add_argument("new", metavar="NEW_FOLDER", help="folder of the libraries compared")
    moves_parser.add_argument("--kinds", type=_kinds, default=list(moves.KINDS),
                              help="comma-separated kinds of value to compare (default: delay,slew,capacitance)")
    args = parser.parse_args(argv)
    commands_by_name = {"run": run, "grid": make_grids, "sample": sample, "pending": pending, "netlists": netlists,
                        "pairs": pair_study, "moves": compare_moves}
    checks_by_name = {"grids": check_grids, "unseen": check_unseen, "resolution": check_resolution,
                      "union": check_union, "ageing": check_ageing, "sweep": check_sweep,
                      "susceptibility": check_susceptibility, "paths": check_paths, "mapping": check_mapping,
                      "sdf": check_sdf, "capacitance": check_capacitance}
    command = checks_by_name[args.name] if args.command == "check" else commands_by_name[args.command]

    # Name a bad setting, kit or grid file in one line
    try:
        return command(args)
    except (configuration.ConfigError, gridfile.GridFileError, kit.KitError, stress.StressError,
            netlist.NetlistError) as error:
        print(f"hazewatch {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
