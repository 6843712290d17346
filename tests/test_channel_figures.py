import math
from pathlib import Path

import pytest

from benches import channel_figures, measure

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-9
FIRST = 4  # count 0 of the trim line, in periods
LEVELS = [3.5, 259.5, 511.25, 512.75, 991.5]
CODES = [3, 259, 511, 512, 991]
RAMP_START = 30  # counts, two ahead of the window


def pixel(count, level):
    """Pixel line of the deck: steps during counts 13 to 15, back to reset during counts 1 to 4 of the next line."""
    signal = 1.4 - level * channel_figures.LSB_VOLTS
    within = count % channel_figures.COUNTS_PER_LINE
    if count < channel_figures.COUNTS_PER_LINE and within < 13:
        return 1.4
    if within < 1:
        return signal
    if within < 4:
        return signal + (1.4 - signal) * (within - 1) / 3
    if within < 13:
        return 1.4
    if within < 15:
        return 1.4 - (1.4 - signal) * (within - 13) / 2
    return signal


def bus(number, within):
    """Held start, a small drift during the coarse strobes so that their counts can be told apart, then 1 LSB a count."""
    start = 0.4 + 0.25 * number
    if 20 <= within < 29.5:
        return start + 1e-5 * (within - 20)
    if within < RAMP_START:
        return start
    return start + (within - RAMP_START) * channel_figures.LSB_VOLTS


def synthetic_run(codes=CODES, levels=LEVELS, delays=(1.2,) * 5, lines=2, read_counts=3, column_amps=(2e-6,) * 5, ramp_amps=500e-6, supply=1.8):
    """A table as the channel deck writes it: a trim line, a judged line, the judged codes shown from the next line on.

    Column i's comparator reads crossed from the first strobe delays[i] counts or more after its
    bus reaches the pixel's step above RAMP0's start at auto-zero; None never reads crossed.
    """
    line = channel_figures.COUNTS_PER_LINE
    total = FIRST + lines * line + read_counts
    times = [n * PERIOD / 4 for n in range(4 * total + 1)]
    table = {"time": times, "vdd": [], "az_logic": [], "qramp": []}
    for index in range(len(levels)):
        table[f"pix{index}"], table[f"cmp{index}"], table[f"qcolumn{index}"] = [], [], []
        for bit in range(10):
            table[f"code{index}_{bit}"] = []
    for number in range(4):
        table[f"ramp{number}"] = []

    crossings = [RAMP_START + level - 256 * (code >> 8) for level, code in zip(levels, codes)]

    charges = [0.0] * len(levels)
    for time in times:
        count = round(time / PERIOD, 6) - FIRST
        number, within = int(count // line), count % line
        table["vdd"].append(supply)
        table["az_logic"].append(0.5 if within == 0 else 1.0 if 0 < within < 11 and count >= 0 else 0.0)
        for index in range(len(levels)):
            table[f"qcolumn{index}"].append(charges[index])
            charges[index] += column_amps[index] * (1.5 if within < 144 else 0.5) * PERIOD / 4
        table["qramp"].append(ramp_amps * time)
        for ramp in range(4):
            table[f"ramp{ramp}"].append(bus(ramp, within))
        for index in range(len(levels)):
            table[f"pix{index}"].append(pixel(max(count, 0), levels[index]))
            shown = codes[index] if number >= 2 else 0
            for bit in range(10):
                table[f"code{index}_{bit}"].append(float(shown >> bit & 1))
            strobe = None if delays[index] is None else max(math.ceil(crossings[index] + delays[index] - 1e-9), channel_figures.WINDOW_START)
            crossed = strobe is not None and strobe <= within
            table[f"cmp{index}"].append(supply if crossed and within >= strobe else 0.0)
    return table


def test_exact_codes_give_half_an_lsb_at_most():
    found = channel_figures.figures(synthetic_run())
    assert found["code_line1_column2"] == 511
    assert found["input_line1_column4"] == pytest.approx(991.5, abs=1e-6)
    assert found["input_line1_column0"] == pytest.approx(3.5, abs=1e-6)
    assert found["max_error_lsb"] == pytest.approx(max(abs(error) for error in measure.endpoint_errors(LEVELS, CODES)))
    assert found["max_error_lsb"] < 0.5


def test_a_wrong_code_is_the_worst_wherever_it_sits():
    early = channel_figures.figures(synthetic_run(codes=[3, 262, 511, 512, 991]))
    late = channel_figures.figures(synthetic_run(codes=[3, 259, 511, 516, 991]))
    assert early["code_line1_column1"] == 262 and late["code_line1_column3"] == 516
    assert early["max_error_lsb"] == pytest.approx(3.0, abs=0.02)
    assert late["max_error_lsb"] == pytest.approx(3.75, abs=0.02)


def test_current_is_the_mean_over_the_judged_line_in_microamps():
    found = channel_figures.figures(synthetic_run())
    assert found["column_current_ua"] == pytest.approx(2.0, rel=0.01)
    assert found["current_column3_ua"] == pytest.approx(2.0, rel=0.01)
    assert found["ramp_current_ua"] == pytest.approx(500.0, rel=1e-6)


def test_column_current_is_the_largest_column_wherever_it_sits():
    first = channel_figures.figures(synthetic_run(column_amps=(3.1e-6, 2e-6, 2e-6, 2e-6, 1.5e-6)))
    last = channel_figures.figures(synthetic_run(column_amps=(1.5e-6, 2e-6, 2e-6, 2e-6, 3.1e-6)))
    assert first["column_current_ua"] == pytest.approx(3.1, rel=0.01)
    assert last["column_current_ua"] == pytest.approx(3.1, rel=0.01)
    assert first["current_column4_ua"] == pytest.approx(1.5, rel=0.01)


def test_bus_levels_are_read_at_the_coarse_strobes_and_the_first_fine_strobe():
    found = channel_figures.figures(synthetic_run())
    assert found["bus2_line1_count21"] == pytest.approx(0.9 + 1e-5 * 1.25)
    assert found["bus0_line1_count27"] == pytest.approx(0.4 + 1e-5 * 7.25)
    assert found["bus1_line1_count32"] == pytest.approx(0.65 + 2.25 * channel_figures.LSB_VOLTS)
    assert "bus0_line1_count23" not in found


def test_lag_runs_from_the_bus_crossing_to_the_first_strobe_that_read_it():
    # crossings at counts 33.5, 33.5, 285.25, 30.75 and 253.5, each read 1.2 counts later or more
    found = channel_figures.figures(synthetic_run())
    expected = [1.5, 1.5, 1.75, 1.25, 1.5]
    for index, lag in enumerate(expected):
        assert found[f"lag_column{index}"] == pytest.approx(lag, abs=1e-6)
    assert found["lag_spread_counts"] == pytest.approx(0.75, abs=1e-6)
    assert found["lag_missing_columns"] == 0
    assert channel_figures.figures(synthetic_run(supply=1.62))["lag_column2"] == pytest.approx(1.75, abs=1e-6)


def test_lag_spread_is_the_largest_deviation_in_either_direction():
    late_first = channel_figures.figures(synthetic_run(delays=(3.4, 1.2, 1.2, 1.2, 1.2)))
    late_last = channel_figures.figures(synthetic_run(delays=(1.2, 1.2, 1.2, 1.2, 3.4)))
    assert late_first["lag_column0"] == pytest.approx(3.5, abs=1e-6)
    assert late_last["lag_column4"] == pytest.approx(3.5, abs=1e-6)
    assert late_first["lag_spread_counts"] == pytest.approx(1.5, abs=1e-6)
    assert late_last["lag_spread_counts"] == pytest.approx(1.5, abs=1e-6)

    # a comparator that reads crossed before the bus gets there lags by less than nothing
    early = channel_figures.figures(synthetic_run(delays=(-2.0, 1.2, 1.2, 1.2, 1.2)))
    assert early["lag_column0"] == pytest.approx(-1.5, abs=1e-6)
    assert early["lag_spread_counts"] == pytest.approx(3.5, abs=1e-6)


def test_a_crossing_that_no_strobe_read_has_no_lag_and_is_counted():
    found = channel_figures.figures(synthetic_run(delays=(1.2, 1.2, None, 1.2, 1.2)))
    assert "lag_column2" not in found
    assert found["lag_missing_columns"] == 1
    assert found["lag_spread_counts"] == pytest.approx(0.75, abs=1e-6)


def test_a_comparator_output_between_the_rails_fails():
    table = synthetic_run()
    table["cmp3"] = [0.9 for _ in table["cmp3"]]
    with pytest.raises(measure.MeasureError, match="comparator output"):
        channel_figures.figures(table)


def test_a_run_that_ends_before_the_codes_fails():
    table = synthetic_run(read_counts=1)
    with pytest.raises(measure.MeasureError, match="no judged line"):
        channel_figures.figures(table)


def test_a_run_with_no_trim_line_fails():
    table = measure.read_table(CASES / "channel_no_trim_line.dat")
    with pytest.raises(measure.MeasureError, match="no judged line"):
        channel_figures.figures(table)


def test_a_missing_column_fails():
    for name in ("code3_9", "cmp1", "vdd"):
        table = synthetic_run()
        del table[name]
        with pytest.raises(measure.MeasureError, match="no column"):
            channel_figures.figures(table)


def strobe_table(delays, strobe_counts=(21, 27, 40), step=0.5e-9, supply=1.8, late=None):
    """Strobes at the given counts of one line and each comparator flipping at the strobe of counts[i % 3] plus delays[i] ns.

    late adds a change of comparator 0 at that time in s, outside any pairing with a strobe.
    """
    times = [n * step for n in range(int(60 * PERIOD / step) + 1)]
    table = {"time": times, "vdd": [supply] * len(times), "strobe": []}
    for time in times:
        within = (time % PERIOD) / PERIOD
        count = int(time // PERIOD)
        table["strobe"].append(supply if count in strobe_counts and 0.01 <= within < 0.5 else 0.0)
    edges = [(count + 0.01) * PERIOD for count in strobe_counts]
    for index, delay in enumerate(delays):
        flip = edges[index % len(edges)] + delay * 1e-9
        table[f"cmp{index}"] = [supply if time >= flip and (late is None or index or time < late) else 0.0 for time in times]
    return table


def test_decision_delay_is_timed_from_the_last_strobe_edge():
    found = channel_figures.decision_delays(strobe_table([12, 40, 5, 7, 9]), 0, 60 * PERIOD, 5)
    assert found["decision_delay_column0_ns"] == pytest.approx(12, abs=0.6)
    assert found["decision_delay_column1_ns"] == pytest.approx(40, abs=0.6)
    assert found["decision_delay_ns"] == pytest.approx(40, abs=0.6)


def test_the_worst_decision_delay_wins_in_either_order():
    for delays in ([43, 6, 6, 6, 6], [6, 6, 6, 6, 43]):
        assert channel_figures.decision_delays(strobe_table(delays), 0, 60 * PERIOD, 5)["decision_delay_ns"] == pytest.approx(43, abs=0.6)


def test_a_falling_output_is_timed_too():
    table = strobe_table([5, 5, 5, 5, 5], late=45.3 * PERIOD)
    found = channel_figures.decision_delays(table, 0, 60 * PERIOD, 5)
    assert found["decision_delay_column0_ns"] == pytest.approx((45.3 - 40.01) * 100, abs=0.6)


def test_changes_outside_the_judged_line_are_left_out():
    found = channel_figures.decision_delays(strobe_table([12, 40, 5, 7, 9]), 25 * PERIOD, 60 * PERIOD, 5)
    assert "decision_delay_column0_ns" not in found
    assert found["decision_delay_ns"] == pytest.approx(40, abs=0.6)


def test_a_change_before_any_strobe_or_no_change_fails():
    table = strobe_table([5, 5, 5, 5, 5])
    table["cmp2"] = [1.8 if time >= 3 * PERIOD else 0.0 for time in table["time"]]
    with pytest.raises(measure.MeasureError, match="before any strobe"):
        channel_figures.decision_delays(table, 0, 60 * PERIOD, 5)
    with pytest.raises(measure.MeasureError, match="no comparator output"):
        channel_figures.decision_delays(strobe_table([5, 5, 5, 5, 5]), 50 * PERIOD, 60 * PERIOD, 5)
    table = strobe_table([5, 5, 5, 5, 5])
    del table["cmp4"]
    with pytest.raises(measure.MeasureError, match="cmp4"):
        channel_figures.decision_delays(table, 0, 60 * PERIOD, 5)


def test_columns_are_counted_from_their_pixel_lines():
    assert channel_figures.column_count({"time": [], "pix0": [], "pix1": [], "pix2": [], "pix10": []} | {f"pix{n}": [] for n in range(3, 10)}, "pix") == 11
    assert channel_figures.column_count(synthetic_run(lines=2, read_counts=3), "pix") == 5


def test_a_gap_in_the_column_numbers_or_no_column_fails():
    with pytest.raises(measure.MeasureError, match="pix"):
        channel_figures.column_count({"time": [], "pix0": [], "pix2": []}, "pix")
    with pytest.raises(measure.MeasureError, match="pix"):
        channel_figures.column_count({"time": [], "ramp0": []}, "pix")


def test_seven_columns_give_seven_codes():
    levels, codes = LEVELS + [513.0, 514.5], CODES + [512, 513]
    table = synthetic_run(codes=codes, levels=levels, delays=(1.2,) * 7, column_amps=(2e-6,) * 7)
    found = channel_figures.figures(table)
    assert found["code_line1_column6"] == 513 and found["input_line1_column5"] == pytest.approx(513.0, abs=1e-6)
    assert found["lag_missing_columns"] == 0
