"""Input-referred noise of the column and ramp path, summed from the parts that the noise bench prints."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

PARTS = ("conversion_gain", "x_gain", "conversion_output_v", "x_sample_v", "oos_output_v", "oos_latch_v")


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
    if found["conversion_gain"] <= 0 or found["x_gain"] <= 0:
        raise measure.MeasureError("a gain of zero refers no noise to the pixel")
    return found


def figures(log_text):
    part = parts(log_text)
    conversion = part["conversion_output_v"] / part["conversion_gain"]
    sampled_x = part["x_sample_v"] / part["x_gain"]
    sampled_storage = math.hypot(part["oos_output_v"], part["oos_latch_v"]) / part["conversion_gain"]
    return {
        "conversion_noise_uv": conversion * 1e6,
        "sampled_x_noise_uv": sampled_x * 1e6,
        "sampled_storage_noise_uv": sampled_storage * 1e6,
        "input_noise_uv": math.sqrt(conversion ** 2 + sampled_x ** 2 + sampled_storage ** 2) * 1e6,
    }


def main():
    text = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text(errors="replace")
    for name, value in figures(text).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
