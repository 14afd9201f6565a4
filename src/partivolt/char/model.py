"""The characterised library as plain data: library -> cells -> pins -> timing arcs -> NLDM tables.

Units as the Liberty writes them: time ns, capacitance pF, area um^2.
"""
from dataclasses import dataclass, field

import numpy as np

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Table:
    """An NLDM table: values[i, j] at input slew index_1[i] (ns) and output load index_2[j] (pF)."""
    index_1: np.ndarray   # input_net_transition, ns
    index_2: np.ndarray   # total_output_net_capacitance, pF
    values: np.ndarray    # ns, shape (len(index_1), len(index_2))


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str                 # positive_unate / negative_unate / non_unate
    tables: dict                      # name in TABLE_NAMES -> Table
    timing_type: str = "combinational"


@dataclass
class Pin:
    name: str
    direction: str                    # input / output
    capacitance: float | None = None  # pF, the larger of rise and fall
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None       # outputs only, Liberty syntax
    max_capacitance: float | None = None  # pF, outputs
    max_transition: float | None = None   # ns, inputs
    timing: list = field(default_factory=list)  # TimingArc, outputs only


@dataclass
class Cell:
    name: str
    area: float                       # um^2
    pins: list                        # Pin, inputs first
    pg_pins: dict = field(default_factory=dict)  # name -> (pg_type, voltage_name)

    def pin(self, name):
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name} has no pin {name}")


@dataclass
class LibraryModel:
    name: str
    cells: list                       # Cell

    def cell(self, name):
        for c in self.cells:
            if c.name == name:
                return c
        raise KeyError(f"library {self.name} has no cell {name}")
