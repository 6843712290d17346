import math

import pytest

from benches import measure, noise_figures

STATE = """conversion_gain_{state} = 4.0
stage1_gain_{state} = 2.0
x_gain_{state} = 0.4
conversion_output_v_{state} = 0.0008
"""
SAMPLED = """x_sample_v = 0.00008
oos_output_v = 0.0003
oos_latch_v = 0.0004
stage2_output_v = 0.0006
stage2_latch_v = 0.0008
x_sample_share = 1.0
"""
LOG = "ngspice chatter = 3 lines\n" + "".join(STATE.format(state=state) for state in noise_figures.STATES) + SAMPLED


def louder(log, state, output):
    """The log with one decision state's output noise raised."""
    return log.replace(f"conversion_output_v_{state} = 0.0008", f"conversion_output_v_{state} = {output}")


def test_parts_are_referred_to_the_pixel_and_summed():
    found = noise_figures.figures(LOG)
    assert found["conversion_noise_uv"] == pytest.approx(200)
    assert found["sampled_x_noise_uv"] == pytest.approx(200)
    assert found["sampled_storage_noise_uv"] == pytest.approx(math.hypot(250, 250))
    assert found["input_noise_uv"] == pytest.approx(math.sqrt(200 ** 2 + 200 ** 2 + 2 * 250 ** 2))


def test_each_stage_sample_is_referred_by_its_own_gain():
    found = noise_figures.figures(LOG.replace("stage1_gain_ramp1_held = 2.0", "stage1_gain_ramp1_held = 1.0"))
    assert found["sampled_storage_noise_uv"] == pytest.approx(math.hypot(500, 250))
    assert found["conversion_noise_uv"] == pytest.approx(200)


def test_a_larger_gain_lowers_the_input_noise():
    quieter = noise_figures.figures(
        LOG.replace("conversion_gain_ramp2_running = 4.0", "conversion_gain_ramp2_running = 8.0")
    )
    assert quieter["input_noise_ramp2_running_uv"] < quieter["input_noise_ramp2_held_uv"]
    assert quieter["input_noise_uv"] == pytest.approx(quieter["input_noise_ramp2_held_uv"])


def test_a_missing_or_garbled_part_fails():
    with pytest.raises(measure.MeasureError, match="stage2_latch_v"):
        noise_figures.figures(LOG.replace("stage2_latch_v = 0.0008\n", ""))
    with pytest.raises(measure.MeasureError, match="conversion_output_v_ramp3_running"):
        noise_figures.figures(LOG.replace("conversion_output_v_ramp3_running = 0.0008\n", ""))
    with pytest.raises(measure.MeasureError):
        noise_figures.figures(LOG.replace("stage1_gain_ramp0_held = 2.0", "stage1_gain_ramp0_held = 0"))
    with pytest.raises(measure.MeasureError):
        noise_figures.figures(LOG.replace("x_gain_ramp2_held = 0.4", "x_gain_ramp2_held = nan"))
    with pytest.raises(measure.MeasureError):
        noise_figures.figures(LOG.replace("x_gain_ramp3_running = 0.4", "x_gain_ramp3_running = 0"))


def test_the_worst_decision_state_is_judged_in_either_order():
    for first, second in (("ramp0_running", "ramp3_held"), ("ramp3_held", "ramp0_running")):
        found = noise_figures.figures(louder(louder(LOG, first, "0.0016"), second, "0.0012"))
        assert found["input_noise_uv"] == pytest.approx(math.sqrt(400 ** 2 + 200 ** 2 + 2 * 250 ** 2))
        assert found["conversion_noise_uv"] == pytest.approx(400)
        assert found[f"input_noise_{second}_uv"] == pytest.approx(math.sqrt(300 ** 2 + 200 ** 2 + 2 * 250 ** 2))
        assert found["worst_state_bus"] == int(first[4])
        assert found["worst_state_running"] == int(first.endswith("running"))


def test_sampled_parts_are_referred_by_the_decision_state_gains():
    found = noise_figures.figures(LOG.replace("x_gain_ramp1_running = 0.4", "x_gain_ramp1_running = 0.2"))
    assert found["input_noise_ramp1_running_uv"] == pytest.approx(math.sqrt(200 ** 2 + 400 ** 2 + 2 * 250 ** 2))
    assert found["input_noise_uv"] == pytest.approx(found["input_noise_ramp1_running_uv"])


def test_only_the_surviving_share_of_the_sample_on_x_counts():
    half = noise_figures.figures(LOG.replace("x_sample_share = 1.0", "x_sample_share = 0.25"))
    assert half["sampled_x_noise_uv"] == pytest.approx(50)
    turned = noise_figures.figures(LOG.replace("x_sample_share = 1.0", "x_sample_share = -0.25"))
    assert turned["sampled_x_noise_uv"] == pytest.approx(50)


def test_a_missing_share_fails():
    with pytest.raises(measure.MeasureError, match="x_sample_share"):
        noise_figures.figures(LOG.replace("x_sample_share = 1.0\n", ""))


TABLE = """  onoise_total = 1.0e-03
  onoise_total.m.xcolumn.x2.xmi1.msky130_fd_pr__pfet_01v8_lvt = 6.0e-04
  onoise_total.m.xcolumn.x2.xmi1.msky130_fd_pr__pfet_01v8_lvt.id = 5.9e-04
  onoise_total.m.xcolumn.x2.xmi1.msky130_fd_pr__pfet_01v8_lvt.1overf = 1.0e-04
  onoise_total.m.xcolumn.x2.xmi2.msky130_fd_pr__pfet_01v8_lvt = 8.0e-04
  onoise_total.m.xcolumn.x2.xms3.msky130_fd_pr__nfet_01v8 = 2.0e-04
  onoise_total.m.xcolumn.x2.xms4.msky130_fd_pr__nfet_01v8 = 1.0e-04
  inoise_total = 3.0e-01
"""


def test_devices_are_named_by_instance_and_their_sources_left_out():
    found = noise_figures.devices(TABLE)
    assert found == {
        "xcolumn_x2_xmi1": pytest.approx(6.0e-4),
        "xcolumn_x2_xmi2": pytest.approx(8.0e-4),
        "xcolumn_x2_xms3": pytest.approx(2.0e-4),
        "xcolumn_x2_xms4": pytest.approx(1.0e-4),
    }


def test_the_largest_devices_are_listed_in_either_order_and_referred_to_the_pixel():
    swapped = TABLE.replace("xmi1", "xmi9").replace("xmi2", "xmi1").replace("xmi9", "xmi2")
    for table in (TABLE, swapped):
        tables = {"decision_ramp2_held": table, "decision_ramp1_held": TABLE.replace("xmi", "xmq")}
        found = noise_figures.figures(louder(LOG, "ramp2_held", "0.0009"), tables)
        listed = {name: value for name, value in found.items() if name.startswith("decision_")}
        assert len(listed) == noise_figures.LISTED
        assert max(listed.values()) == pytest.approx(200)
        assert min(listed.values()) == pytest.approx(50)


def test_sampled_devices_carry_the_share():
    found = noise_figures.figures(LOG.replace("x_sample_share = 1.0", "x_sample_share = 0.5"), {"x_sample": TABLE})
    assert found["x_sample_xcolumn_x2_xmi2_uv"] == pytest.approx(8.0e-4 * 0.5 / 0.4 * 1e6)


def test_a_garbled_or_empty_device_table_fails():
    with pytest.raises(measure.MeasureError):
        noise_figures.devices(TABLE.replace("= 2.0e-04", "= nan"))
    with pytest.raises(measure.MeasureError):
        noise_figures.devices("  onoise_total = 1.0e-03\n")
