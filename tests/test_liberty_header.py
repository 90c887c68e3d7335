"""Liberty header range checks"""

import re
from pathlib import Path

import pytest

from quvana.kit import asap7
from quvana.liberty.header import LibertyError, read_header

VALID = Path(__file__).parent / "cases" / "liberty_header_valid.lib"

# Line of the valid case, its replacement and the fault the reader names
FAULTS = [
    ("  slew_upper_threshold_pct_rise : 90;", "  slew_upper_threshold_pct_rise : 5;",
     "slew_upper_threshold_pct_rise 5 is not above slew_lower_threshold_pct_rise 10"),
    ("  slew_upper_threshold_pct_fall : 90;", "  slew_upper_threshold_pct_fall : 5;",
     "slew_upper_threshold_pct_fall 5 is not above slew_lower_threshold_pct_fall 10"),
    ("  slew_upper_threshold_pct_rise : 90;", "  slew_upper_threshold_pct_rise : 10;",
     "slew_upper_threshold_pct_rise 10 is not above slew_lower_threshold_pct_rise 10"),
    ("  input_threshold_pct_rise : 50;", "  input_threshold_pct_rise : 0;",
     "input_threshold_pct_rise 0 is not between 0 and 100"),
    ("  output_threshold_pct_fall : 50;", "  output_threshold_pct_fall : 100;",
     "output_threshold_pct_fall 100 is not between 0 and 100"),
    ("  slew_derate_from_library : 1;", "  slew_derate_from_library : 0;",
     r"slew_derate_from_library 0 is not in \(0, 1\]"),
    ("  slew_derate_from_library : 1;", "  slew_derate_from_library : 1.001;",
     r"slew_derate_from_library 1.001 is not in \(0, 1\]"),
    ("  nom_temperature : 25;", "  nom_temperature : nan;", "nom_temperature is not a number: 'nan'"),
    ("    temperature : 25;", "    temperature : inf;", "temperature is not a number: 'inf'"),
    ("  input_threshold_pct_fall : 50;", "  input_threshold_pct_fall : 5_0;",
     "input_threshold_pct_fall is not a number: '5_0'"),
    ("  nom_voltage : 0.7;", "  nom_voltage : 1e999;", "nom_voltage is not a finite number: '1e999'"),
    ("  nom_voltage : 0.7;", "  nom_voltage : 0;", "nom_voltage 0 is not positive"),
    ("    voltage : 0.7;", "    voltage : -0.7;", "operating_conditions CASE_0P7V_25C voltage -0.7 is not positive"),
    ('  time_unit : "1ps";', '  time_unit : "1pV";', "time_unit: unit '1pV' is not in s"),
    ('  voltage_unit : "1V";', '  voltage_unit : "1xV";', "voltage_unit: unit '1xV' has an unknown prefix 'x'"),
    ('  current_unit : "1mA";', '  current_unit : "0mA";', "current_unit: unit '0mA' is not a positive size"),
    ('  pulling_resistance_unit : "1kohm";', '  pulling_resistance_unit : "1_0kohm";',
     "pulling_resistance_unit: unit '1_0kohm' is not understood"),
    ("  capacitive_load_unit (1,ff);", "  capacitive_load_unit (-1,ff);",
     "capacitive_load_unit -1 is not a positive size"),
]

# Line of the valid case, a replacement just inside its limit and the value read back
LIMITS = [
    ("  slew_upper_threshold_pct_rise : 90;", "  slew_upper_threshold_pct_rise : 10.001;",
     "slew_upper_threshold_pct_rise", 10.001),
    ("  slew_lower_threshold_pct_fall : 10;", "  slew_lower_threshold_pct_fall : 0.001;",
     "slew_lower_threshold_pct_fall", 0.001),
    ("  output_threshold_pct_fall : 50;", "  output_threshold_pct_fall : 99.999;", "output_threshold_pct_fall", 99.999),
    ("  slew_derate_from_library : 1;", "  slew_derate_from_library : 0.001;", "slew_derate_from_library", 0.001),
    ('  pulling_resistance_unit : "1kohm";', '  pulling_resistance_unit : "1ohm";', "pulling_resistance_unit", 1.0),
    ("  nom_temperature : 25;", "  nom_temperature : -40;", "nom_temperature", -40.0),
    ("  capacitive_load_unit (1,ff);", "  capacitive_load_unit (1,pf);", "capacitive_load_unit", 1e-12),
    ("  nom_voltage : 0.7;", "  nom_voltage : .7;", "nom_voltage", 0.7),
    ("  nom_voltage : 0.7;", "  nom_voltage : 7.e-1;", "nom_voltage", 0.7),
]


def header_value(header, name):
    """A threshold, a unit's size in SI units or a nominal condition of a read header."""
    if name in header.thresholds:
        return header.thresholds[name]
    if name.endswith("_unit"):
        return header.scale(name)
    return getattr(header, name)


def changed_case(tmp_path, old, new):
    """The valid case with line old replaced by new, and that line's number."""
    lines = VALID.read_text().splitlines(keepends=True)
    found = [number for number, line in enumerate(lines, start=1) if line.rstrip("\n") == old]
    assert len(found) == 1, f"{VALID} holds {old!r} {len(found)} times"
    lines[found[0] - 1] = new + "\n"
    path = tmp_path / VALID.name
    path.write_text("".join(lines))
    return path, found[0]


@pytest.mark.parametrize("old, new, message", FAULTS, ids=[new.strip() for _, new, _ in FAULTS])
def test_fault_names_file_and_line(tmp_path, old, new, message):
    path, line = changed_case(tmp_path, old, new)
    print(f"header line {line}: {new.strip()}")
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}: ") + message):
        read_header(path)


@pytest.mark.parametrize("old, new, name, expected", LIMITS, ids=[new.strip() for _, new, _, _ in LIMITS])
def test_value_inside_the_limit_reads(tmp_path, old, new, name, expected):
    path, line = changed_case(tmp_path, old, new)
    found = header_value(read_header(path), name)
    print(f"header line {line}: {new.strip()} reads {name} {found!r}")
    assert found == pytest.approx(expected, rel=1e-12, abs=0.0)


def test_valid_case_reads():
    print("header:", VALID)
    header = read_header(VALID)
    assert header.thresholds["slew_derate_from_library"] == 1
    assert header.scale("time_unit") == 1e-12
    assert header.scale("pulling_resistance_unit") == 1e3


def test_every_kit_header_reads():
    paths = sorted((asap7.platform_root() / "lib" / "NLDM").glob("asap7sc7p5t_*.lib*"))
    print(f"kit headers: {len(paths)}")
    assert paths
    for path in paths:
        header = read_header(path)
        assert header.scale("time_unit") == 1e-12 and header.scale("capacitive_load_unit") == 1e-15
