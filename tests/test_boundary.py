from pathlib import Path

import pytest

from benches import boundary

CASES = Path(__file__).with_name("cases")


def devices(name):
    return boundary.gate_devices(boundary.subcircuits((CASES / name).read_text()), "column", "x")


def test_schematic_device_is_found_through_the_comparator():
    assert devices("column_hierarchical.spice") == ["x2.xmi1"]


def test_extracted_halves_are_found_by_their_gate():
    assert devices("column_flat.spice") == ["x0", "x3"]


def test_every_column_gets_its_own_sign():
    lines = boundary.offset_lines(["x0"])
    assert len(lines) == 2 * len(boundary.COLUMNS)
    assert lines[0] == "let threshold = @m.xlow1_plus.x0.msky130_fd_pr__pfet_01v8_lvt[delvto] + offset"
    assert "@m.xlow1_minus.x0.msky130_fd_pr__pfet_01v8_lvt[delvto] - offset" in "\n".join(lines)


def test_latch_inputs_are_found_below_the_comparator():
    cells = boundary.subcircuits((CASES / "column_hierarchical.spice").read_text())
    assert boundary.latch_lines(cells) == ["set latch_x = x2.latch_x", "set latch_r = x2.latch_r"]


def test_latch_inputs_are_found_flattened():
    cells = boundary.subcircuits((CASES / "column_flat.spice").read_text())
    assert boundary.latch_lines(cells) == ["set latch_x = x2_latch_x", "set latch_r = x2_latch_r"]


def test_missing_latch_input_fails():
    cells = boundary.subcircuits((CASES / "column_flat.spice").read_text())
    with pytest.raises(boundary.BenchError, match="latch_q"):
        boundary.internal_node(cells, "column", "latch_q")


# THRESHOLDS

PHASES = {21: "coarse", 27: "coarse", 32: "start", 33: "start", 34: "start", 40: "late", 41: "late", 42: "late"}
ATTENUATION = 0.46
GAIN = -12.0


def synthetic_log(levels=None, gains=None):
    """A log as the deck writes it, every column linear in its pixel.

    levels maps (boundary, sign) to {count: threshold in LSB from the boundary}, 0.3 where not
    given; gains maps a count to the gain from X to the latch inputs at that strobe.
    """
    levels, gains = levels or {}, gains or {}
    lines = ["wrong_decisions = 0"]
    for index, edge in enumerate(boundary.BOUNDARIES, 1):
        for sign in boundary.SIGNS:
            for side, offset in (("below", -0.75), ("above", 0.75)):
                name = f"{side}{index}_{sign}"
                lines.append(f"reset {name} 1.4")
                pixel = 1.4 - (edge + offset) * boundary.LSB
                x = ATTENUATION * (pixel - (1.4 - edge * boundary.LSB))
                for count, phase in PHASES.items():
                    level = levels.get((edge, sign), {}).get(count, 0.3)
                    threshold = -ATTENUATION * level * boundary.LSB
                    latch = gains.get(count, GAIN) * (x - threshold)
                    lines.append(f"strobe {name} {count} {phase} {pixel:.12g} {0.4 + x:.12g} 0.4 {latch:.12g}")
    return "\n".join(lines) + "\n"


def test_thresholds_of_a_linear_column():
    levels = {(512, "plus"): {21: 2.0, 27: -5.0, 32: 1.2, 33: 0.9, 40: 0.5, 41: 0.5, 42: 0.5}}
    figures = boundary.threshold_figures(synthetic_log(levels))
    assert figures["coarse_threshold_512_plus_lsb"] == pytest.approx(2.0)
    assert figures["fine_threshold_512_plus_lsb"] == pytest.approx(0.5)
    assert figures["fine_threshold_512_plus_mv"] == pytest.approx(-1000 * ATTENUATION * 0.5 * boundary.LSB)
    assert figures["coarse_threshold_512_plus_mv"] == pytest.approx(-1000 * ATTENUATION * 2.0 * boundary.LSB)
    assert figures["strobe32_threshold_512_plus_lsb"] == pytest.approx(1.2)
    assert figures["strobe33_threshold_512_plus_lsb"] == pytest.approx(0.9)
    assert figures["coarse_fine_gap_512_plus_lsb"] == pytest.approx(1.5)
    assert figures["first_code_error_512_plus_lsb"] == pytest.approx(0.7)
    assert figures["attenuation_512_plus"] == pytest.approx(ATTENUATION)
    assert figures["latch_gain_512_plus"] == pytest.approx(-GAIN)


def test_second_strobe_decides_the_outer_boundaries():
    levels = {(768, "minus"): {21: 9.0, 27: -1.7}, (256, "plus"): {21: -9.0, 27: 1.1}}
    figures = boundary.threshold_figures(synthetic_log(levels))
    assert figures["coarse_threshold_768_minus_lsb"] == pytest.approx(-1.7)
    assert figures["coarse_fine_gap_768_minus_lsb"] == pytest.approx(2.0)
    assert figures["coarse_fine_gap_256_plus_lsb"] == pytest.approx(0.8)
    assert figures["coarse_fine_gap_lsb"] == pytest.approx(2.0)


def test_each_strobe_uses_its_own_gain():
    levels = {(256, "minus"): {21: 1.8, 32: -0.6}}
    figures = boundary.threshold_figures(synthetic_log(levels, gains={27: -4.0, 32: -7.5}))
    assert figures["coarse_threshold_256_minus_lsb"] == pytest.approx(0.3)
    assert figures["strobe32_threshold_256_minus_lsb"] == pytest.approx(-0.6)
    assert figures["first_code_error_256_minus_lsb"] == pytest.approx(0.9)


@pytest.mark.parametrize("order", [("plus", "minus"), ("minus", "plus")])
def test_largest_gap_and_first_code_error_are_picked(order):
    larger, smaller = order
    levels = {(512, larger): {21: -1.9, 32: 2.1}, (512, smaller): {21: 1.2, 32: -1.4}}
    figures = boundary.threshold_figures(synthetic_log(levels))
    assert figures["coarse_fine_gap_lsb"] == pytest.approx(2.2)
    assert figures["first_code_error_lsb"] == pytest.approx(1.8)


def test_gaps_are_magnitudes():
    figures = boundary.threshold_figures(synthetic_log({(768, "plus"): {27: -2.7, 32: -1.0}}))
    assert figures["coarse_fine_gap_lsb"] == pytest.approx(3.0)
    assert figures["first_code_error_lsb"] == pytest.approx(1.3)


@pytest.mark.parametrize("change", [
    lambda log: log.replace("reset above2_minus 1.4\n", ""),
    lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("strobe below3_plus 27 ")),
    lambda log: "\n".join(line for line in log.splitlines() if " late " not in line or "below1_plus" not in line),
    lambda log: log.replace("strobe above1_plus 40 late", "strobe above1_plus 40 late nan", 1),
    lambda log: log.replace("strobe above1_plus 40 late ", "strobe above1_plus 40 late x", 1),
    lambda log: log.replace("0.4 ", "nan ", 1),
])
def test_missing_or_garbled_samples_fail(change):
    with pytest.raises(boundary.BenchError):
        boundary.threshold_figures(change(synthetic_log()))


@pytest.mark.parametrize("gain", [0.0, -GAIN])
def test_latch_that_ignores_or_reverses_the_pixel_fails(gain):
    with pytest.raises(boundary.BenchError, match="turn over at count 27"):
        boundary.threshold_figures(synthetic_log(gains={27: gain}))


def test_equal_latch_inputs_fail():
    with pytest.raises(boundary.BenchError, match="follow"):
        boundary.threshold((0.91, 0.40, 0.4, 1e-3), (0.90, 0.39, 0.4, 1e-3), 1.4)


def test_pixels_in_the_wrong_order_fail():
    below = (0.9, 0.40, 0.4, 1e-3)
    above = (0.91, 0.39, 0.4, -1e-3)
    with pytest.raises(boundary.BenchError, match="higher voltage"):
        boundary.threshold(below, above, 1.4)
