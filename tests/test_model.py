import math
from pathlib import Path

import pytest

from benches import measure, model

CASES = Path(__file__).parent / "cases"
STEP = 0.125


def synthetic_sweep(steps=(0.0, 0.0, 0.0), bows=None):
    """Codes every STEP LSB of a transfer whose code c first appears at c - 1 + STEP / 2, shifted
    by each boundary's step from its segment on and by bows[c] at single codes."""
    bows = bows or {}
    transition = {}
    for code in range(1, 1024):
        shift = sum(steps[:code // 256])
        transition[code] = code - 1 + STEP / 2 + shift + bows.get(code, 0.0)
    levels = [index * STEP for index in range(int(1030 / STEP))]
    codes = [max([code for code, level in transition.items() if level <= point], default=0)
             for point in levels]
    return levels, codes


SIMPLE = synthetic_sweep()


# TRANSITIONS

def test_transitions_sit_midway_between_the_levels_around_them():
    found = model.transitions([0.0, 0.5, 1.0, 1.5], [0, 0, 2, 3])
    assert found == {1: 0.75, 2: 0.75, 3: 1.25}


def test_ideal_transfer_has_its_transitions_one_lsb_apart():
    found = model.transitions(*SIMPLE)
    assert found[1] == pytest.approx(0.0625)
    assert found[1023] == pytest.approx(1022.0625)


@pytest.mark.parametrize("levels, codes", [([0.0, 1.0], [1]), ([0.0], [0]), ([1.0, 0.5], [0, 1]), ([0.0, 0.0], [0, 1])])
def test_transitions_refuse_a_garbled_sweep(levels, codes):
    with pytest.raises(measure.MeasureError):
        model.transitions(levels, codes)


# BOUNDARY STEPS

def test_boundary_steps_are_read_with_their_sign():
    found = model.transitions(*synthetic_sweep((0.75, -1.25, 2.0)))
    assert model.boundary_steps(found) == pytest.approx([0.75, -1.25, 2.0])


def test_boundary_steps_follow_the_local_code_width():
    levels, codes = synthetic_sweep((0.5, 0.0, 0.0))
    found = {code: 1.02 * level for code, level in model.transitions(levels, codes).items()}
    assert model.boundary_steps(found) == pytest.approx([0.51, 0.0, 0.0], abs=1e-9)


def test_boundary_steps_need_codes_on_both_sides():
    found = model.transitions(*SIMPLE)
    del found[512 + model.BOUNDARY_SPAN]
    with pytest.raises(measure.MeasureError, match="520"):
        model.boundary_steps(found)


# MONOTONIC

@pytest.mark.parametrize("codes, expected", [([1, 2, 2, 3], 1), ([1, 3, 2, 4], 0), ([2, 1], 0), ([5], 1)])
def test_monotonic(codes, expected):
    assert model.is_monotonic(codes) == expected


def test_a_swept_transfer_that_steps_back_is_not_monotonic():
    levels, codes = SIMPLE
    codes = list(codes)
    codes[4000] = codes[3999] - 1
    assert model.is_monotonic(codes) == 0
    assert model.is_monotonic(SIMPLE[1]) == 1


# ENDPOINT INL

@pytest.mark.parametrize("bows", [{300: 0.5, 700: -0.75}, {300: -0.75, 700: 0.5}])
def test_inl_takes_the_largest_magnitude_in_either_order(bows):
    found = model.transitions(*synthetic_sweep(bows=bows))
    assert model.endpoint_inl(found) == pytest.approx(0.75)


def test_inl_keeps_the_boundary_steps():
    found = model.transitions(*synthetic_sweep((0.0, 1.5, 0.0)))
    # the line through the ends takes up 1.5 LSB over 1022 codes, so code 512 sits 0.75 LSB off
    width = (1022 + 1.5) / 1022
    assert model.endpoint_inl(found) == pytest.approx(0.75 / width, rel=1e-6)


def test_inl_needs_both_end_codes():
    found = model.transitions(*SIMPLE)
    del found[1023]
    with pytest.raises(measure.MeasureError):
        model.endpoint_inl(found)


# FIGURES

def parameters(coarse1=0.0, crossed=0.0, uncrossed=0.0, settled=0.0):
    values = {"c_pixel": 200e-15, "c_ramp": 200e-15, "c_x": 0.0, "threshold_coarse1": coarse1,
              "threshold_coarse2_crossed": crossed, "threshold_coarse2_uncrossed": uncrossed,
              "threshold_settled": settled, "threshold_fine0": settled, "comparator_delay": 100.0,
              "leakage": 1e-15}
    for bus in range(4):
        values[f"bus_start{bus}"] = 0.4 + 0.25 * bus
        values[f"bus_lag{bus}"] = 20.0
    return values


DETAILS = {"trim_code": 111, "trim_span_error_lsb": 0.25, "latch_bracket": 1e-3}


@pytest.mark.parametrize("steps", [(1.0, 0.0, -1.5), (-1.5, 0.0, 1.0), (1.5, 0.0, -1.0)])
def test_boundary_dnl_is_the_largest_step_magnitude(steps):
    result = model.figures(parameters(), DETAILS, *synthetic_sweep(steps))
    assert result["boundary_dnl_lsb"] == pytest.approx(1.5)
    assert [result[f"boundary_step{k}_lsb"] for k in (1, 2, 3)] == pytest.approx(list(steps))
    assert result["monotonic"] == 1


def test_gaps_are_coarse_less_settled_in_pixel_lsb():
    # C_P = C_R and no C_X put half the pixel on X, so one LSB at the pixel is half an LSB at X
    half = 0.5 * model.LSB
    result = model.figures(parameters(coarse1=2 * half, crossed=-half, uncrossed=0.5 * half),
                           DETAILS, *SIMPLE)
    assert result["coarse_fine_gap1_lsb"] == pytest.approx(-1.0)
    assert result["coarse_fine_gap2_lsb"] == pytest.approx(2.0)
    assert result["coarse_fine_gap3_lsb"] == pytest.approx(0.5)
    assert result["comparator_delay_counts"] == pytest.approx(1.0)
    assert result["bus2_lag_counts"] == pytest.approx(0.2)


# COMPARATOR

@pytest.mark.parametrize("readings", [
    [(-0.004, 1.8), (0.002, 0.0), (-0.001, 1.8), (0.006, 0.0)],
    [(0.006, 0.0), (-0.001, 1.8), (0.002, 0.0), (-0.004, 1.8)],
])
def test_latch_offset_lies_between_the_nearest_decisions(readings):
    offset, bracket = model.latch_offset(readings, 1.8)
    assert offset == pytest.approx(0.0005)
    assert bracket == pytest.approx(0.003)


def test_latch_offset_needs_both_decisions():
    with pytest.raises(model.BenchError):
        model.latch_offset([(-0.004, 1.8), (0.002, 1.7)], 1.8)


def test_threshold_interpolates_between_the_runs_in_either_order():
    upper, lower = (0.401, -0.01), (0.399, 0.02)
    assert model.threshold(upper, lower, 0.005) == pytest.approx(0.400)
    assert model.threshold(lower, upper, 0.005) == pytest.approx(0.400)
    with pytest.raises(model.BenchError):
        model.threshold(upper, (0.399, -0.01), 0.005)


# RAMP

def ramp_table(starts, slopes, lags, start=3e-6):
    times = [index * 10e-9 for index in range(3001)]
    table = {"time": times}
    for bus, (held, slope, lag) in enumerate(zip(starts, slopes, lags)):
        running = [max(0.0, time - start - 1e-9 - lag) for time in times]
        table[f"v(ramp{bus})"] = [held + slope * value / model.PERIOD for value in running]
    return table


def test_bus_figures_recover_start_slope_and_lag():
    starts, slopes, lags = (0.399, 0.648, 0.897, 1.146), (0.9e-3, 1.0e-3, 0.95e-3, 0.97e-3), (60e-9, 50e-9, 30e-9, 10e-9)
    figures = model.bus_figures(ramp_table(starts, slopes, lags))
    for bus in range(4):
        assert figures[f"bus_start{bus}"] == pytest.approx(starts[bus])
        assert figures[f"bus_slope{bus}"] == pytest.approx(slopes[bus])
        assert figures[f"bus_lag{bus}"] == pytest.approx(lags[bus] * 1e9)
    step = starts[1] - starts[0]
    assert figures["span_error"] == pytest.approx((256 * slopes[0] - step) / (step / 256))


def test_a_bus_that_does_not_rise_fails():
    table = ramp_table((0.4, 0.65, 0.9, 1.15), (1e-3, 0.0, 1e-3, 1e-3), (0, 0, 0, 0))
    with pytest.raises(model.BenchError, match="RAMP1"):
        model.bus_figures(table)


# PARAMETERS AND NETLISTS

def test_parameters_are_read_by_name():
    parameters = model.read_parameters(CASES / "model_parameters_good.txt")
    assert parameters["c_pixel"] == pytest.approx(2.19e-13)
    assert parameters["threshold_fine0"] == pytest.approx(-1.2e-4)
    assert len(parameters) == 5


@pytest.mark.parametrize("name", ["model_parameters_short.txt", "model_parameters_extra.txt",
                                  "model_parameters_nan.txt", "model_parameters_name.txt"])
def test_garbled_parameters_fail(name):
    with pytest.raises(model.BenchError):
        model.read_parameters(CASES / name)


def test_missing_parameters_file_fails():
    with pytest.raises(OSError):
        model.read_parameters(CASES / "model_parameters_missing.txt")


def test_parameters_survive_a_round_trip(tmp_path):
    values = parameters(coarse1=-2.3e-4)
    model.write_parameters(values, tmp_path / "parameters.txt")
    back = model.read_parameters(tmp_path / "parameters.txt")
    assert back == pytest.approx(values)


@pytest.mark.parametrize("text, expected", [
    ("X1 xcolumn x2_latch_x VSS sky130_fd_pr__nfet_01v8\n", "xcolumn.x2_latch_x"),
    (".subckt comparator VDD VSS X\n.ends\n", "xcolumn.x2.latch_x"),
])
def test_inner_nets_follow_the_netlist(text, expected):
    assert model.inner_nets(text)[0] == expected


def test_inner_nets_need_a_column():
    with pytest.raises(model.BenchError):
        model.inner_nets(".subckt ramp_source VDD VSS\n.ends\n")


# MODEL

def test_ideal_model_reads_the_whole_part_of_the_level():
    # the ramp leads the window by one count more than the ideal comparator's delay
    codes = model.convert([0.3, 254.5, 255.5, 512.3, 767.9, 991.5])
    assert codes == [0, 254, 255, 512, 767, 991]
    assert not math.isnan(sum(codes))


def test_trim_target_is_the_middle_of_the_held_steps():
    starts = [0.4, 0.65, 0.9015, 1.1505]
    assert model.trim_target(starts) == pytest.approx((0.2515 + 0.2490) / 2, abs=1e-9)


def test_trim_target_is_the_same_for_the_steps_in_either_order():
    forward = [0.4, 0.6500, 0.9015, 1.1505]
    backward = [0.4, 0.6490, 0.8980, 1.1495]
    assert model.trim_target(forward) == pytest.approx((0.2515 + 0.2490) / 2, abs=1e-9)
    assert model.trim_target(backward) == pytest.approx((0.2515 + 0.2490) / 2, abs=1e-9)


def test_trim_target_is_not_the_first_step():
    starts = [0.4, 0.6490, 0.9005, 1.1495]
    assert model.trim_target(starts) == pytest.approx(0.25025, abs=1e-9)


def test_trim_target_needs_four_rising_starts():
    with pytest.raises(model.BenchError):
        model.trim_target([0.4, 0.65, 0.9])
    with pytest.raises(model.BenchError):
        model.trim_target([0.4, 0.65, 0.64, 1.15])


# COLUMN MEASUREMENTS

def test_selected_bus_follows_the_select_line():
    assert [model.selected_bus("upper", count) for count in (5, 20.97, 26.97, 40)] == [0, 2, 3, 2]
    assert model.selected_bus("upper1", 26.97) == 1


def held_run(ratio, share, bus, pixel, offset=-1.3e-4):
    """X of a held run whose stored X is 0.4, with the bus 0.4 and the pixel 1.4 at the store."""
    return (0.4 + share * (ratio * (bus - 0.4) + pixel - 1.4) + offset, pixel, bus)


@pytest.mark.parametrize("ratio", [1.00076, 0.9985])
def test_coupling_ratio_is_recovered_and_the_offset_cancels(ratio):
    share = 0.452
    low = [held_run(ratio, share, 0.65, 1.4 - 260 * model.LSB), held_run(ratio, share, 0.65, 1.4 - 252 * model.LSB)]
    high = [held_run(ratio, share, 1.15, 1.4 - 772 * model.LSB), held_run(ratio, share, 1.15, 1.4 - 764 * model.LSB)]
    assert model.coupling_ratio(low, high, share) == pytest.approx(ratio, abs=1e-9)
    with pytest.raises(model.BenchError):
        model.coupling_ratio(high, low, share)


def test_coupling_ratio_needs_two_rising_buses():
    run = held_run(1.0, 0.45, 0.65, 1.15)
    with pytest.raises(model.BenchError):
        model.coupling_ratio([run], [run], 0.45)
    with pytest.raises(model.BenchError):
        model.coupling_ratio([], [run], 0.45)


def test_droop_rate_is_the_fitted_slope_with_its_sign():
    times = [index * 10e-9 for index in range(1001)]
    values = [0.4 - 2.6e-6 / 1e-7 * time for time in times]
    assert model.droop_rate(times, values, 2e-6, 6e-6) == pytest.approx(-26.0)
    assert model.droop_rate(times, values[::-1], 2e-6, 6e-6) == pytest.approx(26.0)
    with pytest.raises(model.BenchError):
        model.droop_rate(times, values, 6e-6, 6.001e-6)


def approach(delay_counts, slope=0.44e-3, gain=-13.0, offset=2.4e-3, threshold=-8e-6):
    """Strobe readings of a run whose latch input follows X delay_counts later."""
    strobes = list(range(40, 70))
    times = [(s - model.READ_BEFORE) * model.PERIOD for s in strobes]
    x_values = [slope * (s - model.READ_BEFORE - 55.3) for s in strobes]
    readings = [(s, offset + gain * (slope * (s - 55.3 - delay_counts) - threshold)) for s in strobes]
    return times, x_values, readings, offset, threshold


@pytest.mark.parametrize("delay", [0.9, 2.1])
def test_crossing_delay_is_recovered(delay):
    assert model.crossing_delay(*approach(delay)) == pytest.approx(delay, abs=1e-6)


def test_crossing_delay_needs_both_crossings():
    times, x_values, readings, offset, threshold = approach(1.0)
    with pytest.raises(model.BenchError, match="threshold"):
        model.crossing_delay(times, [x - 1.0 for x in x_values], readings, offset, threshold)
    with pytest.raises(model.BenchError, match="offset"):
        model.crossing_delay(times, x_values, [(s, d + 1.0) for s, d in readings], offset, threshold)
