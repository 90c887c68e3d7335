"""Characterised cell data."""

from dataclasses import dataclass, field

# Table kinds in the order Liberty writes them
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    timing_type: str = "combinational"
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class InternalPower:
    related_pin: str
    rise_power: Table
    fall_power: Table
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    driver_waveform_rise: str | None = None
    driver_waveform_fall: str | None = None
    timing: list[TimingArc] = field(default_factory=list)
    internal_power: list[InternalPower] = field(default_factory=list)


@dataclass
class Leakage:
    value: float
    when: str | None = None


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    leakage: list[Leakage]
    cell_leakage_power: float | None = None
