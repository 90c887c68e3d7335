"""Driver waveform against the kit header and the written header."""

from dataclasses import replace

import pytest

from quvana.char import measure
from quvana.char.waveform import WaveformError, driver_pwl, scaled_times, waveform_group
from quvana.kit import asap7
from quvana.liberty.header import DriverWaveform, LibertyError, format_header, number_list, parse_text

VDD = 0.7


@pytest.fixture(scope="module")
def header():
    found = asap7.library_header("R", "tt")
    print(f"kit header {found.source.name}")
    return found


def written_waveform(header):
    """The unnamed waveform as the merged header's text holds it, read back."""
    text = format_header(header, "quvana_asap7_R_tt") + "}\n"
    library = parse_text(text, "written header").subgroups("library")[0]
    unnamed = [group for group in library.subgroups("normalized_driver_waveform")
               if group.attribute("driver_waveform_name") is None]
    assert len(unnamed) == 1
    group = unnamed[0]
    index_1 = number_list(group.complex_attribute("index_1")[1][0], "written header", group.line, "index_1")
    index_2 = number_list(group.complex_attribute("index_2")[1][0], "written header", group.line, "index_2")
    rows = [number_list(row, "written header", group.line, "values") for row in group.complex_attribute("values")[1]]
    return index_1, index_2, rows


# Kit and written header

def test_group_is_the_unnamed_one(header):
    waveform = waveform_group(header)
    print(f"unnamed waveform on template {waveform.template}, slews {waveform.index_1}")
    assert waveform.name is None
    assert waveform is header.driver_waveform(None)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pwl_matches_written_header(header, edge):
    index_1, index_2, rows = written_waveform(header)
    for slew, row in zip(index_1, rows):
        print(f"{edge} at {slew} ps: {len(row)} points")
        points = driver_pwl(header, slew, edge, VDD, 0.0)
        levels = index_2 if edge == "rise" else [1 - level for level in index_2]

        # Compare deck points with the written table, then the table with the points
        assert points == [(time * 1e-12, VDD * level) for time, level in zip(row, levels)]
        read_back = [number for time, voltage in points for number in (time / 1e-12, voltage / VDD)]
        assert read_back == pytest.approx([number for pair in zip(row, levels) for number in pair], rel=1e-12, abs=1e-15)


def deck_pwl(deck):
    """(seconds, volts) pairs of the input source's PWL in a rendered arc deck."""
    lines = deck.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("VIN ") and "PWL(" in line)
    points = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            return points
        time, volts = line.lstrip("+ ").split()
        points.append((float(time), float(volts)))
    raise AssertionError("PWL of VIN not closed")


def test_deck_pwl_matches_written_header(header):
    bench = measure.Bench("INVx8_ASAP7_75t_R", "tt", "bsimcmg")
    index_1, index_2, rows = written_waveform(header)
    window = 500.0
    for slew, row in zip(index_1, rows):
        deck, _ = measure.arc_deck(bench, "A", "Y", {}, (slew, 46.08), window, 1.0, "fall")
        points = deck_pwl(deck)
        print(f"arc deck at {slew} ps: {len(points)} PWL points")

        # Compare the rising then the falling half with the written table
        expected = [(time * 1e-12, VDD * level) for time, level in zip(row, index_2)]
        expected += [((window + time) * 1e-12, VDD * (1 - level)) for time, level in zip(row, index_2)]
        assert len(points) == len(expected)
        for (time, volts), (written_time, written_volts) in zip(points, expected):
            assert time == pytest.approx(written_time, rel=1e-9, abs=1e-21)
            assert volts == pytest.approx(written_volts, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("slew", [5, 10, 20, 40, 80, 160, 320, 7.5, 60, 2.5, 640])
def test_ten_to_ninety_is_the_slew(header, slew):
    points = driver_pwl(header, slew, "rise", VDD, 0.0)
    times = {round(voltage / VDD, 9): time for time, voltage in points}
    measured = (times[0.9] - times[0.1]) / 1e-12
    print(f"slew {slew} ps: 10% to 90% in {measured:.6f} ps")
    assert header.threshold("slew_lower_threshold_pct_rise") == 10
    assert header.threshold("slew_upper_threshold_pct_rise") == 90
    assert measured == pytest.approx(slew, rel=1e-12)


# Slews between and beyond the index

@pytest.mark.parametrize("slew, row, factor", [(7.5, 0, 1.5), (7.5, 1, 0.75), (60, 4, 0.75), (2.5, 0, 0.5), (640, 6, 2.0)])
def test_kit_shape_scales(header, slew, row, factor):
    waveform = waveform_group(header)
    print(f"slew {slew} ps against row {waveform.index_1[row]} ps times {factor}")
    assert scaled_times(waveform, slew) == pytest.approx([time * factor for time in waveform.values[row]], rel=1e-12)


UNLIKE = DriverWaveform(None, "waveform_template_name", [10, 20], [0, 0.5, 1], [[0, 4, 12], [0, 10, 20]])


def test_unlike_rows_between():
    print("slew 15 ps between unlike rows of 10 and 20 ps")
    assert scaled_times(UNLIKE, 15) == pytest.approx([0, 7, 16])


def test_unlike_rows_beyond():
    print("slews 5 and 40 ps scale the end rows")
    assert scaled_times(UNLIKE, 5) == pytest.approx([0, 2, 6])
    assert scaled_times(UNLIKE, 40) == pytest.approx([0, 20, 40])


# Edges and start time

def test_fall_mirrors_rise(header):
    rise = driver_pwl(header, 80, "rise", VDD, 25.0)
    fall = driver_pwl(header, 80, "fall", VDD, 25.0)
    print(f"rise and fall at 80 ps from 25 ps: {len(rise)} points each")
    assert [time for time, _ in rise] == [time for time, _ in fall]
    assert [voltage for _, voltage in fall] == pytest.approx([VDD - voltage for _, voltage in rise], abs=1e-15)
    assert fall[0] == (25e-12, VDD)
    assert fall[-1][1] == pytest.approx(0.0, abs=1e-15)


def test_start_shifts_times(header):
    early = driver_pwl(header, 40, "rise", VDD, 0.0)
    late = driver_pwl(header, 40, "rise", VDD, 300.0)
    print("start at 0 and at 300 ps")
    assert [time + 300e-12 for time, _ in early] == pytest.approx([time for time, _ in late], rel=1e-12)


# Bad input

@pytest.mark.parametrize("slew, edge, message", [
    (80, "up", "edge 'up'"),
    (0, "rise", "slew 0 ps"),
    (-5, "fall", "slew -5 ps"),
    (float("nan"), "rise", "slew nan ps"),
])
def test_bad_request_fails(header, slew, edge, message):
    print(f"request: {message}")
    with pytest.raises(WaveformError, match=message):
        driver_pwl(header, slew, edge, VDD, 0.0)


def test_header_without_unnamed_waveform_fails(header):
    named = [waveform for waveform in header.driver_waveforms if waveform.name is not None]
    print("header with the named waveforms only")
    with pytest.raises(LibertyError, match="asap7sc7p5t_INVBUF_RVT_TT.*no unnamed normalized_driver_waveform"):
        driver_pwl(replace(header, driver_waveforms=named), 80, "rise", VDD, 0.0)


@pytest.mark.parametrize("waveform, message", [
    (replace(UNLIKE, values=[[0, 4, 12], [0, 10, 9]]), "times of slew 20 are not"),
    (replace(UNLIKE, values=[[0, 4, 12]]), "1 rows of values for 2 slews"),
    (replace(UNLIKE, values=[[0, 4], [0, 10, 20]]), "row of slew 10 has 2 times"),
    (replace(UNLIKE, index_2=[0, 0.5, 0.9]), "does not rise from 0 to 1"),
    (replace(UNLIKE, index_1=[20, 10]), "not positive and increasing"),
])
def test_garbled_waveform_fails(header, waveform, message):
    print(f"garbled waveform: {message}")
    with pytest.raises(WaveformError, match=f"asap7sc7p5t_INVBUF_RVT_TT.*{message}"):
        driver_pwl(replace(header, driver_waveforms=[waveform]), 80, "rise", VDD, 0.0)
