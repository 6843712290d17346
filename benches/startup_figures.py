"""Settling time of every bias and reference node after the supply ramp of the start-up bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

SUPPLY = "vdd"
TOLERANCE = 0.01


def figures(table):
    times, supply = measure.column(table, "time"), measure.column(table, SUPPLY)
    ramp_end = next((time for time, volts in zip(times, supply) if volts >= supply[-1] * (1 - 1e-3)), None)
    if ramp_end is None or supply[-1] <= 0:
        raise measure.MeasureError("the supply never reaches its final value")
    nodes = [name for name in table if name not in ("time", SUPPLY)]
    if not nodes:
        raise measure.MeasureError("the table holds no node besides the supply")
    found = {f"settle_{name.replace('.', '_')}_us": measure.settling_time(times, table[name], ramp_end, TOLERANCE) * 1e6 for name in nodes}
    found["settle_us"] = max(found.values())
    return found


def main():
    for name, value in figures(measure.read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.dat")).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
