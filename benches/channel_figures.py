"""Codes, errors, currents and bus levels of the last two whole lines of the channel bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

COUNTS_PER_LINE = 288
LSB_VOLTS = 0.25 / 256
COLUMNS = 5
BITS = 10
BUSES = 4
READ_COUNT = 100  # codes of a line are read this far into the next one
RESET_COUNT = 10  # pixel at reset, auto-zero closed
SIGNAL_COUNT = 26  # pixel settled at its signal level
STROBE_SHARE = 0.25  # bus levels are read a quarter count after a strobe edge


def lines(table):
    """Start time and count period of each line whose codes can be read in the table, from the auto-zero edges."""
    times = measure.column(table, "time")
    starts = measure.rising_edges(times, measure.column(table, "az_logic"), 0.5)
    if len(starts) < 3:
        raise measure.MeasureError(f"{len(starts)} line starts in the run; two judged lines need three")
    period = (starts[-1] - starts[-2]) / COUNTS_PER_LINE
    whole = [(start, period) for start, following in zip(starts, starts[1:]) if following + READ_COUNT * period <= times[-1]]
    if len(whole) < 2:
        raise measure.MeasureError("fewer than two lines have their codes inside the run")
    return whole[-2:], starts


def figures(table):
    times = measure.column(table, "time")
    judged, starts = lines(table)
    found, errors, column_current, ramp_current = {}, [], [], []
    for number, (start, period) in enumerate(judged, start=1):
        following = starts[starts.index(start) + 1]
        levels, codes = [], []
        for index in range(COLUMNS):
            pixel = measure.column(table, f"pix{index}")
            step = measure.value_at(times, pixel, start + RESET_COUNT * period) - measure.value_at(times, pixel, start + SIGNAL_COUNT * period)
            levels.append(step / LSB_VOLTS)
            bits = [measure.value_at(times, measure.column(table, f"code{index}_{bit}"), following + READ_COUNT * period) for bit in range(BITS)]
            codes.append(measure.decode(bits, 1.0))
            found[f"input_line{number}_column{index}"] = levels[-1]
            found[f"code_line{number}_column{index}"] = codes[-1]
        line_errors = measure.endpoint_errors(levels, codes)
        for index, error in enumerate(line_errors):
            found[f"error_line{number}_column{index}"] = error
        errors += [abs(error) for error in line_errors]
        for bus in range(BUSES):
            for count in (26, 29):
                found[f"bus{bus}_line{number}_count{count}"] = measure.value_at(times, measure.column(table, f"ramp{bus}"), start + (count + STROBE_SHARE) * period)
        column_current.append(measure.mean_from_charge(times, measure.column(table, "qcolumn"), start, following))
        ramp_current.append(measure.mean_from_charge(times, measure.column(table, "qramp"), start, following))
    found["max_error_lsb"] = max(errors)
    found["column_current_ua"] = max(column_current) * 1e6
    found["ramp_current_ua"] = max(ramp_current) * 1e6
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(measure.read_table(folder / "channel.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
