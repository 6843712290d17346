import math

import pytest

from benches import measure, startup_figures, stability_figures
from tests.test_measure import two_pole_loop


def write_loop(folder, name, unity, second_pole):
    frequencies, gain, phase = two_pole_loop(unity, second_pole)
    lines = [" frequency gain_db phase_deg"] + [f" {f:.6e} {g:.6e} {p:.6e}" for f, g, p in zip(frequencies, gain, phase)]
    (folder / f"loop_{name}.dat").write_text("\n".join(lines) + "\n")


def test_each_group_takes_its_own_worst(tmp_path):
    write_loop(tmp_path, "buffer0", math.sqrt(2) * 1e6, 1e6)  # 45 degrees
    write_loop(tmp_path, "buffer1", 0.25e6 * math.sqrt(1.0625), 1e6)  # 76 degrees
    write_loop(tmp_path, "integrator", 0.25e6 * math.sqrt(1.0625), 1e6)
    found = stability_figures.figures(tmp_path, ["buffer1", "buffer0", "integrator"])
    assert found["buffer_pm_deg"] == pytest.approx(45, abs=0.5)
    assert found["loop_pm_deg"] == pytest.approx(76, abs=0.5)
    again = stability_figures.figures(tmp_path, ["integrator", "buffer0", "buffer1"])
    assert again["buffer_pm_deg"] == found["buffer_pm_deg"]


def test_a_missing_loop_fails(tmp_path):
    write_loop(tmp_path, "buffer0", 1e6, 1e7)
    with pytest.raises(measure.MeasureError):
        stability_figures.figures(tmp_path, ["buffer0", "replica"])
    with pytest.raises(measure.MeasureError):
        stability_figures.figures(tmp_path, ["buffer0"])


def startup_table(taus, ramp_end=10e-6, stop=60e-6):
    times = [n * 1e-8 for n in range(int(stop / 1e-8) + 1)]
    table = {"time": times, "vdd": [1.8 * min(1.0, time / ramp_end) for time in times]}
    for name, tau in taus.items():
        table[name] = [0.0 if time < ramp_end else 0.4 * (1 - math.exp(-(time - ramp_end) / tau)) for time in times]
    return table


def test_settle_time_is_the_slowest_node_in_microseconds():
    found = startup_figures.figures(startup_table({"ibias": 1e-6, "vref_int": 2e-6}))
    assert found["settle_us"] == pytest.approx(2 * math.log(100), abs=0.03)
    reversed_order = startup_figures.figures(startup_table({"vref_int": 2e-6, "ibias": 1e-6}))
    assert reversed_order["settle_us"] == pytest.approx(found["settle_us"])
    assert found["settle_ibias_us"] == pytest.approx(math.log(100), abs=0.03)


def test_a_node_that_never_settles_fails():
    table = startup_table({"ibias": 1e-6})
    table["ibias"] = [0.4 + 0.01 * math.sin(time * 2e6) for time in table["time"]]
    with pytest.raises(measure.MeasureError):
        startup_figures.figures(table)


def test_a_table_without_the_supply_fails():
    table = startup_table({"ibias": 1e-6})
    del table["vdd"]
    with pytest.raises(measure.MeasureError):
        startup_figures.figures(table)
