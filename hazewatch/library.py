"""Cell and table records"""

from dataclasses import dataclass, field

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Table:
    """Delay or slew in ns, values[i][j] at slews[i] (index_1, ns) and loads[j] (index_2, pF)."""

    slews: list[float]
    loads: list[float]
    values: list[list[float]]


@dataclass
class TimingGroup:
    """One Liberty timing group of an output pin."""

    related_pin: str
    timing_sense: str
    when: str | None = None
    sdf_cond: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Pin:
    """A pin as written to Liberty; capacitances in pF."""

    name: str
    direction: str
    function: str | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    timing: list[TimingGroup] = field(default_factory=list)

    @property
    def capacitance(self) -> float | None:
        if self.rise_capacitance is None or self.fall_capacitance is None:
            return None
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class Cell:
    """A characterised cell at one corner."""

    name: str
    area: float
    pins: list[Pin] = field(default_factory=list)


@dataclass
class Corner:
    """One corner of the bench."""

    name: str
    process: str
    vdd: float
    temp: float
    shift_mv: float = 0.0
