import math

import pytest

from benches import measure, noise_figures

LOG = """ngspice chatter = 3 lines
conversion_gain = 4.0
stage1_gain = 2.0
x_gain = 0.4
conversion_output_v = 0.0008
x_sample_v = 0.00008
oos_output_v = 0.0003
oos_latch_v = 0.0004
stage2_output_v = 0.0006
stage2_latch_v = 0.0008
x_sample_share = 1.0
"""


def test_parts_are_referred_to_the_pixel_and_summed():
    found = noise_figures.figures(LOG)
    assert found["conversion_noise_uv"] == pytest.approx(200)
    assert found["sampled_x_noise_uv"] == pytest.approx(200)
    assert found["sampled_storage_noise_uv"] == pytest.approx(math.hypot(250, 250))
    assert found["input_noise_uv"] == pytest.approx(math.sqrt(200 ** 2 + 200 ** 2 + 2 * 250 ** 2))


def test_each_stage_sample_is_referred_by_its_own_gain():
    found = noise_figures.figures(LOG.replace("stage1_gain = 2.0", "stage1_gain = 1.0"))
    assert found["sampled_storage_noise_uv"] == pytest.approx(math.hypot(500, 250))
    assert found["conversion_noise_uv"] == pytest.approx(200)


def test_a_larger_gain_lowers_the_input_noise():
    louder = noise_figures.figures(LOG.replace("conversion_gain = 4.0", "conversion_gain = 8.0"))
    assert louder["conversion_noise_uv"] == pytest.approx(100)


def test_a_missing_or_garbled_part_fails():
    with pytest.raises(measure.MeasureError, match="stage2_latch_v"):
        noise_figures.figures(LOG.replace("stage2_latch_v = 0.0008\n", ""))
    with pytest.raises(measure.MeasureError):
        noise_figures.figures(LOG.replace("stage1_gain = 2.0", "stage1_gain = 0"))
    with pytest.raises(measure.MeasureError):
        noise_figures.figures(LOG.replace("x_gain = 0.4", "x_gain = nan"))
    with pytest.raises(measure.MeasureError):
        noise_figures.figures(LOG.replace("x_gain = 0.4", "x_gain = 0"))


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
        found = noise_figures.figures(LOG, {"decision": table})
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
