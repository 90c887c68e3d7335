"""Input driver waveform."""

import math

from quvana.liberty.header import DriverWaveform

EDGES = ("rise", "fall")
PICOSECOND = 1e-12


class WaveformError(ValueError):
    pass


def increasing(values):
    return all(upper > lower for lower, upper in zip(values, values[1:]))


def waveform_group(header) -> DriverWaveform:
    """The unnamed normalized_driver_waveform that drives the inputs and goes into the merged header."""
    waveform = header.driver_waveform(None)
    where = f"{header.source}: unnamed normalized_driver_waveform ({waveform.template})"

    # Check the slews and normalized voltages
    if not waveform.index_1 or waveform.index_1[0] <= 0 or not increasing(waveform.index_1):
        raise WaveformError(f"{where}: index_1 slews {waveform.index_1} are not positive and increasing")
    if not increasing(waveform.index_2) or waveform.index_2[0] != 0 or waveform.index_2[-1] != 1:
        raise WaveformError(f"{where}: index_2 {waveform.index_2} does not rise from 0 to 1")

    # Check each row's times
    if len(waveform.values) != len(waveform.index_1):
        raise WaveformError(f"{where}: {len(waveform.values)} rows of values for {len(waveform.index_1)} slews")
    for slew, row in zip(waveform.index_1, waveform.values):
        if len(row) != len(waveform.index_2):
            raise WaveformError(f"{where}: row of slew {slew} has {len(row)} times for {len(waveform.index_2)} voltages")
        if not all(math.isfinite(time) for time in row) or row[0] < 0 or not increasing(row):
            raise WaveformError(f"{where}: times of slew {slew} are not finite, non-negative and increasing: {row}")
    return waveform


def scaled_times(waveform, slew_ps):
    """Times of the waveform points in ps for any slew.

    Between two index slews the times are interpolated linearly between the two
    rows, as a table lookup reads them. Beyond the index the nearest end row is
    scaled by the ratio of the slews, which keeps its shape; a linear
    extrapolation of two unlike rows could give negative or crossing times.
    The kit's rows are one shape scaled by their slew, so both rules give
    that shape scaled to slew_ps.
    """
    slews = waveform.index_1
    rows = waveform.values

    # Scale an end row
    if slew_ps <= slews[0]:
        return [time * (slew_ps / slews[0]) for time in rows[0]]
    if slew_ps >= slews[-1]:
        return [time * (slew_ps / slews[-1]) for time in rows[-1]]

    # Interpolate between the two rows around the slew
    upper = next(position for position, slew in enumerate(slews) if slew > slew_ps)
    lower = upper - 1
    fraction = (slew_ps - slews[lower]) / (slews[upper] - slews[lower])
    return [(1 - fraction) * early + fraction * late for early, late in zip(rows[lower], rows[upper])]


def driver_pwl(header, slew_ps, edge, vdd, start_ps) -> list[tuple[float, float]]:
    """PWL points (seconds, volts) of one input edge starting at start_ps."""
    if edge not in EDGES:
        raise WaveformError(f"edge {edge!r} is neither 'rise' nor 'fall'")
    if not (isinstance(slew_ps, (int, float)) and math.isfinite(slew_ps) and slew_ps > 0):
        raise WaveformError(f"slew {slew_ps!r} ps is not a positive number")
    if not (math.isfinite(vdd) and vdd > 0):
        raise WaveformError(f"supply {vdd!r} V is not a positive number")
    waveform = waveform_group(header)

    # Map normalized voltage onto the edge
    # The kit's ":fall" group holds the same rising numbers as ":rise", so a normalized
    # voltage counts the part of the swing traversed and a falling edge runs vdd * (1 - v).
    times = scaled_times(waveform, slew_ps)
    if edge == "rise":
        voltages = [vdd * level for level in waveform.index_2]
    else:
        voltages = [vdd * (1 - level) for level in waveform.index_2]
    return [((start_ps + time) * PICOSECOND, voltage) for time, voltage in zip(times, voltages)]
