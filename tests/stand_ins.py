"""Stand-ins shared by several test files"""

import shutil
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent

THRESHOLDS = {
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
}


def kit_header() -> SimpleNamespace:
    """Stand-in for the kit's Liberty header."""
    return SimpleNamespace(
        time_unit="1ns",
        voltage_unit="1V",
        current_unit="1uA",
        pulling_resistance_unit="1kohm",
        leakage_power_unit="1pW",
        capacitive_load_unit=(1.0, "pf"),
        thresholds=dict(THRESHOLDS),
        slew_derate_from_library=1.0,
        template_name="TIMING_DELAY_7x7ds1",
        template_slews=[0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
        template_loads=[0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3],
        default_max_transition=2.5074,
    )


def shipped_copy(tmp_path: Path) -> Path:
    """The shipped configuration and designs in tmp_path, building into tmp_path/build."""
    config = tmp_path / "hazewatch.toml"
    text = (ROOT / "hazewatch.toml").read_text().replace('build = "build"', f'build = "{tmp_path / "build"}"')
    config.write_text(text)
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    return config
