import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import transitions  # noqa: E402

BOUNDARIES = (256, 512, 768)
FIRST_CODE, LAST_CODE = 0, 1023


class SweepError(Exception):
    pass


# SWEEP

def read_sweep(path):
    """Levels (LSB) and codes of a model_sweep.txt, one "level code" pair a line, levels rising."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    levels, codes = [], []
    for number, words in enumerate(lines, start=1):
        if len(words) != 2:
            raise SweepError(f"{path}: line {number} has {len(words)} fields, not 2")
        try:
            level, code = float(words[0]), int(words[1])
        except ValueError:
            raise SweepError(f"{path}: line {number}: {' '.join(words)!r} is not a level and a code") from None
        if not math.isfinite(level) or not FIRST_CODE <= code <= LAST_CODE:
            raise SweepError(f"{path}: line {number}: level {words[0]} or code {words[1]} out of range")
        if levels and level <= levels[-1]:
            raise SweepError(f"{path}: line {number}: the levels do not rise")
        levels.append(level)
        codes.append(code)
    if len(levels) < 2:
        raise SweepError(f"{path}: a sweep needs two levels or more")
    return levels, codes


# DNL

def dnl(found, first=FIRST_CODE + 1, last=LAST_CODE):
    """DNL of codes first to last - 1 in LSB, against the mean code width between the two end transitions."""
    if missing := [code for code in range(first, last + 1) if code not in found]:
        raise SweepError(f"the sweep never reaches code {missing[0]}")
    width = (found[last] - found[first]) / (last - first)
    if not width > 0:
        raise SweepError("the end transitions do not rise")
    return {code: (found[code + 1] - found[code]) / width - 1 for code in range(first, last)}


def largest(errors):
    """The code whose DNL is furthest from zero, either sign."""
    if not errors:
        raise SweepError("no DNL to rank")
    return max(errors, key=lambda code: abs(errors[code]))


# PLOT

def draw(levels, codes, errors, output, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (transfer, linearity) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=90)

    transfer.step(levels, codes, where="post", linewidth=0.8)
    transfer.set_xlabel("input level below reset (LSB)")
    transfer.set_ylabel("code")
    transfer.grid(alpha=0.3)

    ordered = sorted(errors)
    linearity.plot(ordered, [errors[code] for code in ordered], linewidth=0.8)
    for boundary in BOUNDARIES:
        linearity.axvline(boundary, color="tab:red", linestyle="--", linewidth=0.8)
        label = f"{boundary - 1}, {boundary}: {errors[boundary - 1]:+.2f}, {errors[boundary]:+.2f}"
        linearity.annotate(label, (boundary, 1), xycoords=("data", "axes fraction"), xytext=(3, -12),
                           textcoords="offset points", fontsize=7, color="tab:red")
    linearity.set_xlabel("code (dashed: segment boundaries)")
    linearity.set_ylabel("DNL (LSB)")
    linearity.set_xlim(FIRST_CODE, LAST_CODE)
    linearity.grid(alpha=0.3)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments):
    if len(arguments) != 3:
        raise SweepError("usage: plot_transfer.py MODEL_SWEEP OUTPUT_PNG TITLE")
    levels, codes = read_sweep(arguments[0])
    errors = dnl(transitions(levels, codes))
    draw(levels, codes, errors, arguments[1], arguments[2])
    worst = largest(errors)
    print(f"largest DNL {errors[worst]:+.3f} LSB at code {worst}; at the boundaries "
          + ", ".join(f"{code}: {errors[code]:+.3f}" for boundary in BOUNDARIES for code in (boundary - 1, boundary)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        sys.exit(f"plot_transfer: {error}")
