"""Timed paths on each capacitance definition's libraries"""

import argparse
import sys
from pathlib import Path

from hazewatch import capacitance, cli, config as configuration


def class_rows(timed: list, class_bound: float) -> list[tuple[str, str, float, bool]]:
    """Each timed edge as its definition, row, error in per cent and whether it is in the receiver class,
    which is so when its bound is the class's."""
    return [(name, f"{where} input {edge}", error, bound == class_bound)
            for name, where, found in timed for edge, (error, bound) in found.items()]


def worst_rows(rows: list[tuple[str, str, float, bool]]) -> dict[str, dict[bool, tuple[float, str]]]:
    """Each definition's worst error and its row, on the receiver class (True) and off it (False)."""
    worst: dict[str, dict[bool, tuple[float, str]]] = {}
    for name, row, error, in_class in rows:
        best = worst.setdefault(name, {})
        if in_class not in best or abs(error) > best[in_class][0]:
            best[in_class] = (abs(error), row)
    return worst


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Time every design of [paths] at every corner on libraries "
                                                 "whose pin capacitances are each definition's figures, and give "
                                                 "each definition's worst error on the receiver class and off it.")
    parser.add_argument("--config", default="hazewatch.toml")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    config_path = Path(args.config).resolve()
    config = configuration.load(config_path)
    receiver_class = config.paths["receiver_class"]

    # Read each definition's figures from the finished run
    try:
        report = capacitance.read_report(config.build / "reports" / "capacitance.csv")
        figures = {name: capacitance.pin_figures(report, name) for name in capacitance.DEFINITIONS}
    except capacitance.CapacitanceError as error:
        print(f"definition paths: FAIL {error}")
        return 1

    # Time every row on each definition's libraries
    timed, failure = cli.time_candidates(config, str(config_path), figures, args.jobs)
    if failure:
        print(f"definition paths: FAIL {failure}")
        return 1

    # List each row, then each definition's worst on the class and off it
    rows = class_rows(timed, receiver_class["error_pct"])
    lines = [f"{row}: {error:+.2f} %{', receiver class' if in_class else ''}" for _, row, error, in_class in rows]
    lines.append(f"worst error by definition, the receiver class being the paths on which a stage drives a net with "
                 f"at least {receiver_class['inputs']} {receiver_class['cell']} {receiver_class['pin']} inputs")
    worst = worst_rows(rows)
    for name in figures:
        for in_class, label in ((True, "receiver class"), (False, "other paths")):
            if in_class in worst.get(name, {}):
                error, row = worst[name][in_class]
                lines.append(f"  {name:8} {label:14} worst {error:6.2f} % at {row}")
            else:
                lines.append(f"  {name:8} {label:14} no row")
    report_path = config.build / "reports" / "definition_paths.txt"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"definition paths: wrote {report_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
