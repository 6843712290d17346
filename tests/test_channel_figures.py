import pytest

from benches import channel_figures, measure

PERIOD = 100e-9
LEVELS = [3.5, 259.5, 511.25, 512.75, 991.5]


def synthetic_run(codes_by_line, levels=LEVELS, lines=4, column_amps=2e-6, ramp_amps=500e-6):
    """A table as the channel deck writes it: line k's codes are shown during line k + 1."""
    line = channel_figures.COUNTS_PER_LINE
    times = [n * PERIOD / 2 for n in range(2 * line * lines + 2 * 150)]
    table = {"time": times, "az_logic": [], "qcolumn": [], "qramp": []}
    charge = 0.0
    for index in range(5):
        table[f"pix{index}"] = []
        for bit in range(10):
            table[f"code{index}_{bit}"] = []
    for bus in range(4):
        table[f"ramp{bus}"] = []
    for time in times:
        count = round(time / PERIOD, 6)
        number, within = int(count // line), count % line
        table["az_logic"].append(1.0 if within < 12 else 0.0)
        table["qcolumn"].append(charge)
        charge += column_amps * (1.5 if within < 144 else 0.5) * PERIOD / 2
        table["qramp"].append(ramp_amps * time)
        shown = codes_by_line[min(max(number - 1, 0), len(codes_by_line) - 1)]
        for index in range(5):
            step = levels[index] * channel_figures.LSB_VOLTS if 20 <= within else 0.0
            table[f"pix{index}"].append(1.4 - step)
            for bit in range(10):
                table[f"code{index}_{bit}"].append(float(shown[index] >> bit & 1))
        for bus in range(4):
            table[f"ramp{bus}"].append(0.4 + 0.25 * bus + (0.001 * (within - 30) if within > 30 else 0.0))
    return table


def test_exact_codes_give_half_an_lsb_at_most():
    codes = [4, 260, 512, 513, 992]
    found = channel_figures.figures(synthetic_run([codes] * 4))
    assert found["code_line1_column2"] == 512
    assert found["input_line2_column4"] == pytest.approx(991.5, abs=1e-6)
    assert found["max_error_lsb"] == pytest.approx(max(abs(error) for error in measure.endpoint_errors(LEVELS, codes)))
    assert found["max_error_lsb"] < 0.5


def test_a_wrong_code_in_either_line_is_the_worst():
    good, bad = [4, 260, 512, 513, 992], [4, 263, 512, 513, 992]
    first = channel_figures.figures(synthetic_run([good, good, bad, good]))
    second = channel_figures.figures(synthetic_run([good, good, good, bad]))
    assert first["max_error_lsb"] == pytest.approx(second["max_error_lsb"])
    assert first["max_error_lsb"] == pytest.approx(3.0, abs=0.02)
    assert first["code_line1_column1"] == 263 and second["code_line2_column1"] == 263


def test_current_is_the_mean_over_a_line_in_microamps():
    found = channel_figures.figures(synthetic_run([[4, 260, 512, 513, 992]] * 4))
    assert found["column_current_ua"] == pytest.approx(2.0, rel=0.01)
    assert found["ramp_current_ua"] == pytest.approx(500.0, rel=1e-6)


def test_bus_levels_are_read_at_the_strobes():
    found = channel_figures.figures(synthetic_run([[4, 260, 512, 513, 992]] * 4))
    assert found["bus2_line1_count26"] == pytest.approx(0.9)
    assert found["bus0_line2_count29"] == pytest.approx(0.4)


def test_too_short_a_run_fails():
    table = synthetic_run([[4, 260, 512, 513, 992]] * 4, lines=2)
    with pytest.raises(measure.MeasureError):
        channel_figures.figures(table)


def test_a_missing_bit_fails():
    table = synthetic_run([[4, 260, 512, 513, 992]] * 4)
    del table["code3_9"]
    with pytest.raises(measure.MeasureError, match="no column"):
        channel_figures.figures(table)
