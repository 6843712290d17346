"""Draws doc/channel_tt.png from the table that the channel bench writes (channel.dat)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import channel_figures, measure  # noqa: E402


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_channel.py CHANNEL_DAT OUTPUT_PNG TITLE")
    table = measure.read_table(sys.argv[1])
    columns = channel_figures.column_count(table, "pix")
    times = [time * 1e6 for time in table["time"]]
    figure, (buses, pixels, summing) = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5), dpi=90)

    for bus in range(4):
        buses.plot(times, table[f"ramp{bus}"], label=f"RAMP{bus}", linewidth=1)
    buses.set_ylabel("bus (V)")
    buses.legend(loc="upper left", fontsize=7, ncol=4)
    buses.grid(alpha=0.3)

    for column in range(columns):
        pixels.plot(times, table[f"pix{column}"], label=f"PIX{column}", linewidth=1)
    pixels.set_ylabel("pixel (V)")
    pixels.legend(loc="lower left", fontsize=7, ncol=columns)
    pixels.grid(alpha=0.3)

    for column in range(columns):
        summing.plot(times, table[f"x{column}"], label=f"X{column}", linewidth=1)
    summing.set_ylabel("X (V)")
    summing.set_xlabel("time (us)")
    summing.legend(loc="lower left", fontsize=7, ncol=columns)
    summing.grid(alpha=0.3)

    figure.suptitle(sys.argv[3], fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
