"""The characterised model of one cell at one corner, as liberty.py writes it.

Units follow the library header Orsac writes (kit units): time ns, capacitance pF,
energy pJ (pF x V^2), leakage nW.  Tables are indexed (input slew, output load):
index_1 = input_net_transition (ns), index_2 = total_output_net_capacitance (pF).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Table:
    index_1: list[float]          # input transition, ns
    index_2: list[float]          # output load, pF
    values: np.ndarray            # shape (len(index_1), len(index_2))

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(f"table shape {self.values.shape} does not match its indices "
                             f"({len(self.index_1)}, {len(self.index_2)})")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table holds a value that is not finite")


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str                      # positive_unate | negative_unate
    when: str | None = None                # Liberty boolean, e.g. "B&!CIN"; None: default arc
    sdf_cond: str | None = None            # e.g. "B == 1'b1 && CIN == 1'b0"
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None


@dataclass
class PowerArc:
    related_pin: str
    when: str | None = None
    rise_power: Table | None = None        # energy per output-rising event, pJ
    fall_power: Table | None = None


@dataclass
class InputPin:
    name: str
    capacitance: float                     # pF
    rise_capacitance: float
    fall_capacitance: float
    max_transition: float                  # ns


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float                 # pF
    max_transition: float                  # ns
    timing: list[TimingArc] = field(default_factory=list)
    internal_power: list[PowerArc] = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str                           # primary_power | primary_ground | nwell | pwell
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass
class CellModel:
    name: str                              # full name, sky130_fd_sc_hd__fa_1
    area: float
    footprint: str | None
    pg_pins: list[PgPin]
    inputs: list[InputPin]
    outputs: list[OutputPin]
    leakage: list[tuple[str, float]]       # (when, nW), one per input state
    comments: list[str] = field(default_factory=list)   # written as /* */ lines in the cell

    @property
    def cell_leakage_power(self) -> float:
        return float(np.mean([v for _, v in self.leakage])) if self.leakage else 0.0


@dataclass
class LibraryHeader:
    """What a written library takes from the nearest shipped corner, at its own corner's values.

    kit.py fills the fields read from the shipped header; corner-specific fields
    (name, process letter, voltage, temperature) are the new corner's own.
    """
    library_name: str                      # e.g. orsac_hd__tt_025C_1v20
    corner: str                            # tt_025C_1v20
    process: str                           # tt | ss | ff
    voltage: float                         # V
    temperature: float                     # C
    nom_process: float                     # the shipped header's nom_process
    time_unit: str                         # "1ns"
    voltage_unit: str                      # "1V"
    current_unit: str                      # "1mA"
    leakage_power_unit: str                # "1nW"
    pulling_resistance_unit: str           # "1kohm"
    capacitive_load_unit: tuple[float, str]        # (1.0, "pf")
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    voltage_map: list[tuple[str, float]]   # at the new corner: supplies at voltage, grounds at 0
    source_corner: str                     # the shipped corner the header was matched from
    comments: list[str] = field(default_factory=list)   # e.g. the extrapolation flag
