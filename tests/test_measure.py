import cmath
import math
from pathlib import Path

import pytest

from benches import measure

CASES = Path(__file__).parent / "cases"


# TABLES

def test_table_reads_named_columns():
    table = measure.read_table(CASES / "table_good.dat")
    assert list(table) == ["time", "v(out)", "v(in)"]
    assert table["v(out)"] == [0.0, 0.5, 0.75]


@pytest.mark.parametrize("name", ["table_short_row.dat", "table_text.dat", "table_header_only.dat", "table_nan.dat", "missing.dat"])
def test_table_refuses_garbled_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column({"time": [0.0]}, "v(out)")


# WAVEFORMS

def test_mean_of_a_ramp_is_its_midpoint():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.mean(times, times, 0.0, 4.0) == pytest.approx(2.0)
    assert measure.mean(times, times, 1.5, 2.5) == pytest.approx(2.0)


def test_mean_weights_by_time_not_by_sample():
    times = [0.0, 0.1, 0.2, 4.0]
    values = [1.0, 1.0, 3.0, 3.0]
    assert measure.mean(times, values, 0.0, 4.0) == pytest.approx((0.1 * 1 + 0.1 * 2 + 3.8 * 3) / 4)


def test_mean_from_charge_of_a_known_current():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    charge = [0.0, 1e-12, 4e-12, 5e-12]
    assert measure.mean_from_charge(times, charge, 0.0, 3e-6) == pytest.approx(5e-12 / 3e-6)
    assert measure.mean_from_charge(times, charge, 1e-6, 2e-6) == pytest.approx(3e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_from_charge(times, charge, 2e-6, 1e-6)


def test_value_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_rising_edges_skip_falling_ones():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 1, 0, 1, 1, 0]
    assert measure.rising_edges(times, values, 0.5) == pytest.approx([0.5, 2.5])


def test_first_crossing_interpolates_and_starts_inside_the_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.0, 0.0, 0.0, 2.0, 4.0]
    assert measure.first_crossing(times, values, 1.0, 0.5, 4.0) == pytest.approx(2.5)
    assert measure.first_crossing(times, values, 3.0, 0.5, 4.0) == pytest.approx(3.5)
    assert measure.first_crossing(times, values, 0.5, 0.0, 4.0) == 0.0
    assert measure.first_crossing(times, values, 5.0, 0.5, 4.0) is None
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(times, values, 1.0, 3.0, 3.0)


def test_settling_of_a_first_order_step():
    tau = 1e-6
    times = [n * 1e-8 for n in range(3001)]
    values = [1 - math.exp(-t / tau) for t in times]
    assert measure.settling_time(times, values, 0.0, 0.01) == pytest.approx(tau * math.log(100), abs=2e-8)


def test_settling_from_above_and_below_agree():
    times = [n * 1e-8 for n in range(3001)]
    rising = [1 - math.exp(-t / 1e-6) for t in times]
    falling = [1 + math.exp(-t / 1e-6) for t in times]
    assert measure.settling_time(times, rising, 0.0, 0.01) == pytest.approx(measure.settling_time(times, falling, 0.0, 0.01), abs=2e-8)


def test_a_waveform_still_moving_at_the_end_fails():
    times = [n * 0.1 for n in range(101)]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, [1 + time for time in times], 0.0, 0.01)


# LOOP GAIN

def two_pole_loop(unity, second_pole, dc_gain=1e4):
    frequencies = [10 ** (k / 50) for k in range(0, 500)]
    gain, phase = [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        loop = dc_gain / ((1 + s * dc_gain / (2 * math.pi * unity)) * (1 + s / (2 * math.pi * second_pole)))
        gain.append(20 * math.log10(abs(loop)))
        phase.append(math.degrees(cmath.phase(loop)))
    return frequencies, gain, phase


def test_phase_margin_of_a_known_loop():
    # crossover at the second pole gives 45 degrees, at a quarter of it 76 degrees
    assert measure.phase_margin(*two_pole_loop(math.sqrt(2) * 1e6, 1e6)) == pytest.approx(45, abs=0.5)
    crossover = 0.25e6
    unity = crossover * math.sqrt(1 + 0.25 ** 2)
    assert measure.phase_margin(*two_pole_loop(unity, 1e6)) == pytest.approx(90 - math.degrees(math.atan(0.25)), abs=0.5)


def test_phase_margin_sees_a_sign_error():
    frequencies, gain, phase = two_pole_loop(math.sqrt(2) * 1e6, 1e6)
    inverted = [value + 180 for value in phase]
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.phase_margin(frequencies, gain, inverted)


def test_phase_margin_without_crossover_fails():
    frequencies, gain, phase = two_pole_loop(1e12, 1e15)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, gain, phase)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [value - 400 for value in gain], phase)


# CODES

def test_decode_reads_least_significant_bit_first():
    assert measure.decode([1.8, 0, 0, 0], 1.8) == 1
    assert measure.decode([0, 0, 0, 1.8], 1.8) == 8
    assert measure.decode([1.8, 1.8, 0, 0, 0, 0, 0, 0, 0, 1.8], 1.8) == 515


def test_decode_refuses_a_bit_between_levels():
    with pytest.raises(measure.MeasureError):
        measure.decode([0.9, 0, 0], 1.8)


def test_endpoint_errors_have_a_known_answer():
    assert measure.endpoint_errors([0, 5, 10], [0, 6, 10]) == pytest.approx([0, 1, 0])
    assert measure.endpoint_errors([0, 5, 10], [0, 2, 20]) == pytest.approx([0, -8, 0])


def test_endpoint_errors_do_not_depend_on_order():
    assert measure.endpoint_errors([10, 5, 0], [10, 6, 0]) == pytest.approx([0, 1, 0])
    assert measure.endpoint_errors([5, 0, 10], [4, 0, 10]) == pytest.approx([-1, 0, 0])


def test_endpoint_errors_need_a_gain():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_errors([0, 5, 10], [3, 3, 3])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_errors([0, 10], [0, 10])
