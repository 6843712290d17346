"""Codes, errors, currents, bus levels and comparator lags of the judged line of the channel bench."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

COUNTS_PER_LINE = 288
LSB_VOLTS = 0.25 / 256
BITS = 10
BUSES = 4
READ_COUNT = 2  # codes of a line are read this far into the next one
RESET_COUNT = 10  # pixel back at reset, X still clamped
SIGNAL_COUNT = 21  # pixel settled at its signal level
BUS_COUNTS = (21, 27, 32)  # both coarse strobes and the first fine strobe
STROBE_SHARE = 0.25  # bus levels are read a quarter count after a strobe edge
FINE_SELECT = 27.5  # mux to the segment, sampled on the falling edge after the second strobe
WINDOW_START = 32
WINDOW_COUNTS = 256
# The ramp leads the window by 3 counts, one count more than the lag it is set for, so that the
# first and last codes of a segment are one LSB wide.
DESIGN_LAG = 2.0  # counts


def column_count(table, prefix):
    """Columns in the table, by its lines named prefix and a column number from 0 up."""
    numbers = sorted(int(match.group(1)) for match in (re.fullmatch(rf"{prefix}(\d+)", name) for name in table) if match)
    if not numbers or numbers != list(range(len(numbers))):
        raise measure.MeasureError(f"lines {prefix}{numbers} are not numbered from 0 up")
    return len(numbers)


def judged_line(table):
    """Start and count period of the last line whose codes can be read in the table, and the start of the line after it.

    Lines start on the rising edges of the auto-zero signal. The line before the judged one is the
    trim line, so a judged line starts at least one line into the run.
    """
    times = measure.column(table, "time")
    starts = measure.rising_edges(times, measure.column(table, "az_logic"), 0.5)
    for start, following in reversed(list(zip(starts, starts[1:]))):
        period = (following - start) / COUNTS_PER_LINE
        if following + READ_COUNT * period <= times[-1] and start >= COUNTS_PER_LINE * period * 0.99:
            return start, period, following
    raise measure.MeasureError(f"{len(starts)} line starts in the run and no judged line after a trim line with its codes inside it")


def first_strobe_crossed(times, output, supply, start, period):
    """Count of the first fine strobe whose decision reads crossed, or None.

    Each decision is read half a count after its strobe, as the control block samples it.
    """
    for count in range(WINDOW_START, WINDOW_START + WINDOW_COUNTS):
        time = start + (count + 0.5) * period
        share = measure.value_at(times, output, time) / measure.value_at(times, supply, time)
        if 0.2 < share < 0.8:
            raise measure.MeasureError(f"the comparator output sits at {share:.2f} of the supply at count {count}")
        if share >= 0.5:
            return count
    return None


def lag_counts(times, bus, output, supply, level, start, period):
    """Counts from the moment the selected bus reaches level to the first fine strobe that read crossed, or None.

    A bus that is already past the level when it is selected crosses at the selection.
    """
    strobe = first_strobe_crossed(times, output, supply, start, period)
    if strobe is None:
        return None
    crossing = measure.first_crossing(times, bus, level, start + FINE_SELECT * period, start + COUNTS_PER_LINE * period)
    if crossing is None:
        return None
    return (start + strobe * period - crossing) / period


def figures(table):
    times = measure.column(table, "time")
    start, period, following = judged_line(table)
    supply = measure.column(table, "vdd")
    columns = column_count(table, "pix")
    found, levels, codes, lags = {}, [], [], {}

    def at(name, count):
        return measure.value_at(times, measure.column(table, name), start + count * period)

    # CODES AND LEVELS
    for index in range(columns):
        step = at(f"pix{index}", RESET_COUNT) - at(f"pix{index}", SIGNAL_COUNT)
        levels.append(step / LSB_VOLTS)
        bits = [measure.value_at(times, measure.column(table, f"code{index}_{bit}"), following + READ_COUNT * period) for bit in range(BITS)]
        codes.append(measure.decode(bits, 1.0))
        found[f"input_line1_column{index}"] = levels[-1]
        found[f"code_line1_column{index}"] = codes[-1]
    line_errors = measure.endpoint_errors(levels, codes)
    for index, error in enumerate(line_errors):
        found[f"error_line1_column{index}"] = error
    found["max_error_lsb"] = max(abs(error) for error in line_errors)

    # BUSES AT THE COARSE STROBES
    for bus in range(BUSES):
        for count in BUS_COUNTS:
            found[f"bus{bus}_line1_count{count}"] = at(f"ramp{bus}", count + STROBE_SHARE)

    # LAGS
    # The charge on X is fixed when auto-zero opens, with C_R on RAMP0 at its held start, so
    # the comparator crosses when the selected bus has risen the pixel's step above that start.
    held = at("ramp0", RESET_COUNT)
    for index in range(columns):
        segment = codes[index] >> 8
        lag = lag_counts(times, measure.column(table, f"ramp{segment}"), measure.column(table, f"cmp{index}"), supply,
                         held + levels[index] * LSB_VOLTS, start, period)
        if lag is not None:
            lags[index] = lag
            found[f"lag_column{index}"] = lag
    found["lag_missing_columns"] = columns - len(lags)
    if lags:
        found["lag_spread_counts"] = max(abs(lag - DESIGN_LAG) for lag in lags.values())

    # CURRENTS
    currents = [measure.mean_from_charge(times, measure.column(table, f"qcolumn{index}"), start, following) * 1e6 for index in range(columns)]
    for index, current in enumerate(currents):
        found[f"current_column{index}_ua"] = current
    found["column_current_ua"] = max(currents)
    found["ramp_current_ua"] = measure.mean_from_charge(times, measure.column(table, "qramp"), start, following) * 1e6
    if not all(math.isfinite(value) for value in found.values()):
        raise measure.MeasureError("a figure is not finite")
    return found


def falling_edges(times, values, threshold):
    return measure.rising_edges(times, [-value for value in values], -threshold)


def decision_delays(table, start, following, columns):
    """Worst delay in ns from a strobe's rising edge to the comparator output's change, per column and over all.

    Every change of a comparator output between start and following is timed from the last strobe
    edge before it, both at half the supply.
    """
    times = measure.column(table, "time")
    threshold = measure.column(table, "vdd")[-1] / 2
    strobes = measure.rising_edges(times, measure.column(table, "strobe"), threshold)
    found = {}
    for index in range(columns):
        output = measure.column(table, f"cmp{index}")
        changes = measure.rising_edges(times, output, threshold) + falling_edges(times, output, threshold)
        delays = []
        for change in (time for time in changes if start <= time < following):
            before = [edge for edge in strobes if edge <= change]
            if not before:
                raise measure.MeasureError(f"comparator {index} changes at {change:g} s before any strobe")
            delays.append(change - before[-1])
        if delays:
            found[f"decision_delay_column{index}_ns"] = max(delays) * 1e9
    if not found:
        raise measure.MeasureError("no comparator output changes in the judged line")
    found["decision_delay_ns"] = max(found.values())
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "channel.dat")
    found = figures(table)
    start, _, following = judged_line(table)
    found.update(decision_delays(measure.read_table(folder / "strobes.dat"), start, following, column_count(table, "pix")))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
