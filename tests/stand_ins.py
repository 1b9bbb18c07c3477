"""Stand-in for the kit's Liberty header, shared by the writer and path tests"""

from types import SimpleNamespace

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
