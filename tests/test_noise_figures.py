import math

import pytest

from benches import measure, noise_figures

LOG = """ngspice chatter = 3 lines
conversion_gain = 4.0
x_gain = 0.4
conversion_output_v = 0.0008
x_sample_v = 0.00008
oos_output_v = 0.0006
oos_latch_v = 0.0008
"""


def test_parts_are_referred_to_the_pixel_and_summed():
    found = noise_figures.figures(LOG)
    assert found["conversion_noise_uv"] == pytest.approx(200)
    assert found["sampled_x_noise_uv"] == pytest.approx(200)
    assert found["sampled_storage_noise_uv"] == pytest.approx(250)
    assert found["input_noise_uv"] == pytest.approx(math.sqrt(200 ** 2 + 200 ** 2 + 250 ** 2))


def test_a_larger_gain_lowers_the_input_noise():
    louder = noise_figures.figures(LOG.replace("conversion_gain = 4.0", "conversion_gain = 8.0"))
    assert louder["conversion_noise_uv"] == pytest.approx(100)


def test_a_missing_or_garbled_part_fails():
    with pytest.raises(measure.MeasureError, match="oos_latch_v"):
        noise_figures.figures(LOG.replace("oos_latch_v = 0.0008\n", ""))
    with pytest.raises(measure.MeasureError):
        noise_figures.figures(LOG.replace("x_gain = 0.4", "x_gain = nan"))
    with pytest.raises(measure.MeasureError):
        noise_figures.figures(LOG.replace("x_gain = 0.4", "x_gain = 0"))
