"""Phase margins of the loops that the stability bench opened, one wrdata table a loop."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402


def margins(folder, loops):
    found = {}
    for loop in loops:
        table = measure.read_table(Path(folder) / f"loop_{loop}.dat")
        found[loop] = measure.phase_margin(measure.column(table, "frequency"), measure.column(table, "gain_db"), measure.column(table, "phase_deg"))
    return found


def figures(folder, loops):
    found = margins(folder, loops)
    buffers = [value for loop, value in found.items() if loop.startswith("buffer")]
    others = [value for loop, value in found.items() if not loop.startswith("buffer")]
    if not buffers or not others:
        raise measure.MeasureError("the bench needs at least one buffer loop and one other loop")
    figures = {f"pm_{loop}_deg": value for loop, value in found.items()}
    figures["buffer_pm_deg"] = min(buffers)
    figures["loop_pm_deg"] = min(others)
    return figures


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: stability_figures.py LOOP LOOP ...")
    for name, value in figures(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1:]).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
