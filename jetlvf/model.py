from dataclasses import dataclass, field


@dataclass
class Table:
    kind: str                      # cell_rise, fall_transition, rise_constraint, rise_power, ...
    index_1: list[float]           # ns
    index_2: list[float] | None    # pF for delays and power, ns for constraints; None for one-axis tables
    values: list[list[float]]      # values[i][j] over index_1 x index_2, ns, or pJ for power


@dataclass
class Timing:
    related_pin: str
    timing_type: str               # rising_edge, clear, setup_rising, ...
    timing_sense: str | None       # non_unate, positive_unate, ...
    tables: list[Table]
    when: str | None = None


@dataclass
class InternalPower:
    related_pin: str | None        # None on an input pin's own group
    tables: list[Table]            # rise_power, fall_power
    when: str | None = None


@dataclass
class LeakagePower:
    when: str
    value: float                   # leakage_power_unit of the header


@dataclass
class Pin:
    name: str
    direction: str                 # input, output
    clock: bool = False
    function: str | None = None
    state_function: str | None = None        # an output that also reads an input, as a clock gate's
    clock_gate: str | None = None            # clock, enable or out: the pin's clock_gate_*_pin role
    capacitance: float | None = None         # pF
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None      # ns
    max_capacitance: float | None = None     # pF
    timings: list[Timing] = field(default_factory=list)
    internal_power: list[InternalPower] = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str                   # primary_power, primary_ground, nwell, pwell
    voltage_name: str


@dataclass
class Storage:
    group: str                     # ff, latch
    names: tuple[str, str]         # ("IQ", "IQ_N")
    attributes: dict[str, str]     # next_state, clocked_on, clear, preset, ...


@dataclass
class Cell:
    name: str
    area: float                    # um2
    pg_pins: list[PgPin]
    pins: list[Pin]
    storage: Storage | None = None
    clock_gating: str | None = None          # clock_gating_integrated_cell, as latch_posedge
    comments: list[str] = field(default_factory=list)
    leakage_power: list[LeakagePower] = field(default_factory=list)
    cell_leakage_power: float | None = None     # leakage_power_unit


@dataclass
class Library:
    use: str                       # typ, hot125, cold-40
    cells: list[Cell]
    comments: list[str] = field(default_factory=list)
