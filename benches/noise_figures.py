"""Input-referred noise of the column and ramp path, summed from the parts that the noise bench prints."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

STATES = tuple(f"ramp{bus}_{state}" for state in ("held", "running") for bus in range(4))
STATE_PARTS = ("conversion_gain", "stage1_gain", "x_gain", "conversion_output_v")
SAMPLED_PARTS = (
    "x_sample_v",
    "oos_output_v",
    "oos_latch_v",
    "stage2_output_v",
    "stage2_latch_v",
    "x_sample_share",
)
PARTS = tuple(f"{part}_{state}" for state in STATES for part in STATE_PARTS) + SAMPLED_PARTS
SAMPLED_TABLES = {
    "x_sample": "x_sample_devices.txt",
    "oos_output": "oos_output_devices.txt",
    "oos_latch": "oos_latch_devices.txt",
    "stage2_output": "stage2_output_devices.txt",
    "stage2_latch": "stage2_latch_devices.txt",
}
SOURCES = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
LISTED = 3  # largest devices printed for each part


def parts(log_text):
    found = {}
    for name, word in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log_text):
        if name in PARTS:
            try:
                found[name] = float(word)
            except ValueError:
                raise measure.MeasureError(f"{name} is {word!r}, not a number") from None
            if not math.isfinite(found[name]):
                raise measure.MeasureError(f"{name} is {word}")
    if missing := [name for name in PARTS if name not in found]:
        raise measure.MeasureError(f"the noise bench printed no {', '.join(missing)}")
    gains = [value for name, value in found.items() if "_gain_" in name]
    if min(gains) <= 0:
        raise measure.MeasureError("a gain of zero refers no noise to the pixel")
    return found


def decision_state(part, state):
    """The parts of one decision state, with the sampled parts that its decision carries."""
    found = {name: part[f"{name}_{state}"] for name in STATE_PARTS}
    found.update({name: part[name] for name in SAMPLED_PARTS})
    return found


def devices(table_text):
    """Integrated output noise of each device, in V rms, from a noise plot printed whole."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*onoise_total\.(\S+) = (\S+)\s*$", table_text):
        if name.rsplit(".", 1)[-1] in SOURCES:
            continue
        try:
            value = float(word)
        except ValueError:
            raise measure.MeasureError(f"device {name} has noise {word!r}, not a number") from None
        if not math.isfinite(value) or value < 0:
            raise measure.MeasureError(f"device {name} has noise {word}")
        instance = name.split(".")[1:-1] if name.startswith("m.") else name.split(".")
        found["_".join(instance) or name] = value
    if not found:
        raise measure.MeasureError("the noise plot lists no device")
    return found


def scales(part):
    """Factor from each part's output noise to noise at the pixel, in one decision state."""
    share = abs(part["x_sample_share"])
    return {
        "decision": 1 / part["conversion_gain"],
        "x_sample": share / part["x_gain"],
        "oos_output": 1 / part["stage1_gain"],
        "oos_latch": 1 / part["stage1_gain"],
        "stage2_output": 1 / part["conversion_gain"],
        "stage2_latch": 1 / part["conversion_gain"],
    }


def state_figures(part):
    """Input-referred noise of one decision state and its three parts, in uV."""
    conversion = part["conversion_output_v"] / part["conversion_gain"]
    sampled_x = part["x_sample_v"] / part["x_gain"] * abs(part["x_sample_share"])
    first = math.hypot(part["oos_output_v"], part["oos_latch_v"]) / part["stage1_gain"]
    second = math.hypot(part["stage2_output_v"], part["stage2_latch_v"]) / part["conversion_gain"]
    sampled_storage = math.hypot(first, second)
    return {
        "conversion_noise_uv": conversion * 1e6,
        "sampled_x_noise_uv": sampled_x * 1e6,
        "sampled_storage_noise_uv": sampled_storage * 1e6,
        "input_noise_uv": math.sqrt(conversion ** 2 + sampled_x ** 2 + sampled_storage ** 2) * 1e6,
    }


def figures(log_text, tables=None):
    """The worst decision state's noise and parts, each state's noise, and the worst state's largest devices.

    tables maps "decision_STATE" and each sampled part to its device table.
    """
    part = parts(log_text)
    each = {state: state_figures(decision_state(part, state)) for state in STATES}
    worst = max(STATES, key=lambda state: each[state]["input_noise_uv"])
    found = dict(each[worst])
    bus, state = worst.removeprefix("ramp").split("_")
    found["worst_state_bus"] = int(bus)
    found["worst_state_running"] = int(state == "running")
    for state in STATES:
        found[f"input_noise_{state}_uv"] = each[state]["input_noise_uv"]
    factor = scales(decision_state(part, worst))
    for name, table_text in (tables or {}).items():
        if name.startswith("decision_"):
            if name != f"decision_{worst}":
                continue
            name = "decision"
        largest = sorted(devices(table_text).items(), key=lambda item: -item[1])[:LISTED]
        for device, value in largest:
            found[f"{name}_{device}_uv"] = value * factor[name] * 1e6
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "run.log").read_text(errors="replace")
    files = {f"decision_{state}": f"decision_{state}.txt" for state in STATES} | SAMPLED_TABLES
    tables = {}
    for name, file in files.items():
        try:
            tables[name] = (folder / file).read_text(errors="replace")
        except OSError as error:
            raise measure.MeasureError(f"{file}: {error.strerror}") from None
    for name, value in figures(text, tables).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
