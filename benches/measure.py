"""Figures from the tables that the Oloramp benches write with ngspice's wrdata."""

import bisect
import math


class MeasureError(ValueError):
    """A table or waveform that cannot give the figure asked of it."""


# TABLES

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names, columns = lines[0], {name: [] for name in lines[0]}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: a column name appears twice")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, the header {len(names)}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}: line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {name} is {word}")
            columns[name].append(value)
    return columns


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"the table has no column {name}; it has {', '.join(table)}") from None


# WAVEFORMS

def value_at(times, values, time):
    """Linear interpolation of a waveform at one time inside it."""
    if not times or time < times[0] or time > times[-1]:
        raise MeasureError(f"time {time:g} s lies outside the waveform")
    index = bisect.bisect_left(times, time)
    if times[index] == time or index == 0:
        return values[index]
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def mean(times, values, start, stop):
    """Time average between start and stop, by the trapezoid rule on the samples and the two ends."""
    if not stop > start:
        raise MeasureError("the averaging window is empty")
    inner = [(t, v) for t, v in zip(times, values) if start < t < stop]
    points = [(start, value_at(times, values, start)), *inner, (stop, value_at(times, values, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def mean_from_charge(times, charge, start, stop):
    """Mean current between start and stop from a running integral of the current."""
    if not stop > start:
        raise MeasureError("the averaging window is empty")
    return (value_at(times, charge, stop) - value_at(times, charge, start)) / (stop - start)


def rising_edges(times, values, threshold):
    """Times at which the waveform crosses the threshold upward, interpolated."""
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def first_crossing(times, values, level, start, stop):
    """First time in [start, stop] at which the waveform is at or above level, interpolated, or None.

    A waveform already at or above level at start gives start.
    """
    if not stop > start:
        raise MeasureError("the search window is empty")
    if value_at(times, values, start) >= level:
        return start
    index = bisect.bisect_right(times, start)
    previous = (start, value_at(times, values, start))
    while index < len(times) and times[index] <= stop:
        if values[index] >= level:
            t0, v0 = previous
            return t0 + (level - v0) * (times[index] - t0) / (values[index] - v0)
        previous = (times[index], values[index])
        index += 1
    if value_at(times, values, stop) >= level:
        t0, v0 = previous
        return t0 + (level - v0) * (stop - t0) / (value_at(times, values, stop) - v0)
    return None


def settling_time(times, values, start, tolerance):
    """Time after start until the waveform stays within tolerance (a fraction) of its last value.

    The last sample is taken as the final value, so the run must end in the settled state: the last
    tenth of the run after start must lie inside the band.
    """
    final = values[-1]
    band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("a final value of zero has no relative band")
    last_outside = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last_outside = time
    if last_outside is None:
        return 0.0
    if last_outside > start + 0.9 * (times[-1] - start):
        raise MeasureError("the waveform is still moving in the last tenth of the run")
    later = times[bisect.bisect_right(times, last_outside)]
    return later - start


# LOOP GAIN

def phase_margin(frequencies, gain_db, phase_deg):
    """Phase margin in degrees of a loop gain T (not -T), from its first crossing of 0 dB.

    The phase is unwrapped from its low-frequency value, which a negative feedback loop has near 0.
    """
    if len(frequencies) != len(gain_db) or len(frequencies) != len(phase_deg) or len(frequencies) < 2:
        raise MeasureError("the loop gain needs matching frequency, gain and phase columns")
    if gain_db[0] <= 0:
        raise MeasureError(f"the loop gain starts at {gain_db[0]:.1f} dB, below unity")
    unwrapped = [phase_deg[0] - 360 * round(phase_deg[0] / 360)]
    for previous, phase in zip(phase_deg, phase_deg[1:]):
        step = phase - previous
        unwrapped.append(unwrapped[-1] + step - 360 * round(step / 360))
    if abs(unwrapped[0]) > 90:
        raise MeasureError(f"the loop gain starts at {unwrapped[0]:.0f} degrees: positive feedback, or T and -T swapped")
    for index in range(1, len(frequencies)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            phase = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            return 180 + phase
    raise MeasureError("the loop gain never falls to 0 dB in the swept range")


# CODES

def decode(bit_volts, high):
    """A code from its bits (least significant first), each read against half the logic high."""
    code = 0
    for weight, volts in enumerate(bit_volts):
        share = volts / high
        if 0.2 < share < 0.8:
            raise MeasureError(f"bit {weight} sits at {volts:.3f} V, neither low nor high")
        code += (share >= 0.5) << weight
    return code


def endpoint_errors(inputs, codes):
    """Code errors after the gain and offset correction that runs the line through the lowest and highest inputs."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasureError("endpoint correction needs at least three inputs, each with its code")
    low = min(range(len(inputs)), key=inputs.__getitem__)
    high = max(range(len(inputs)), key=inputs.__getitem__)
    if inputs[high] == inputs[low] or codes[high] == codes[low]:
        raise MeasureError("the end points give no gain")
    gain = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    return [code - (codes[low] + gain * (level - inputs[low])) for level, code in zip(inputs, codes)]
