"""Boundary bench deck with the preamp offset on the X-side input devices of the column's own netlist."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

TEMPLATE = Path(__file__).with_name("boundary.sp")
MARKER = "* X-SIDE DEVICES"
LATCH_MARKER = "* LATCH NODES"
MODEL = "sky130_fd_pr__pfet_01v8_lvt"
BOUNDARIES = (256, 512, 768)
SIGNS = ("plus", "minus")
DECIDED = [f"{side}{boundary}_{sign}" for boundary in (1, 2, 3) for side in ("low", "high") for sign in SIGNS]
PAIRS = [f"{side}{boundary}_{sign}" for boundary in (1, 2, 3) for side in ("below", "above") for sign in SIGNS]
COLUMNS = DECIDED + PAIRS
FIGURES = ("preamp_offset_mv", "wrong_decisions")
LSB = 0.25 / 256  # volts at the pixel


class BenchError(Exception):
    pass


def subcircuits(text):
    """Each subcircuit's ports and instance lines, by lower-case name."""
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = re.sub(r"\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", line).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:]]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current[1].append([word.lower() for word in words])
    return found


def gate_devices(cells, cell, net):
    """Paths of the lvt pfets under cell whose gate is net, through any depth of subcircuits."""
    paths = []
    for words in cells[cell][1]:
        name, nodes, model = words[0], words[1:-1], words[-1]
        if model == MODEL and len(nodes) == 4 and nodes[1] == net:
            paths.append(name)
        elif model in cells and model != cell:
            for port, node in zip(cells[model][0], nodes):
                if node == net:
                    paths += [f"{name}.{path}" for path in gate_devices(cells, model, port)]
    return paths


def internal_node(cells, cell, net):
    """Path of an internal net below cell: hierarchical (x2.latch_x) or flattened by extraction (x2_latch_x)."""
    nodes = {node for words in cells[cell][1] for node in words[1:-1]}
    if net in nodes:
        return net
    for words in cells[cell][1]:
        model = words[-1]
        if model in cells and model != cell:
            try:
                return f"{words[0]}.{internal_node(cells, model, net)}"
            except BenchError:
                pass
    flattened = sorted(node for node in nodes if re.fullmatch(rf"x\w*_{re.escape(net)}", node))
    if len(flattened) != 1:
        raise BenchError(f"net {net} found {len(flattened)} times flattened under {cell}")
    return flattened[0]


def latch_lines(cells):
    return [f"set latch_{side} = {internal_node(cells, 'column', f'latch_{side}')}" for side in ("x", "r")]


def offset_lines(paths):
    lines = []
    for column in COLUMNS:
        sign = "+" if column.endswith("plus") else "-"
        for path in paths:
            device = f"@m.x{column}.{path}.m{MODEL}[delvto]"
            lines += [f"let threshold = {device} {sign} offset", f"alter {device} = threshold"]
    return lines


# THRESHOLDS
def read_samples(log):
    """Reset pixel levels and strobe samples of the pair columns from the deck's log.

    Each sample is (pixel, x, vref, latch difference) by column, phase and count.
    """
    resets, samples = {}, {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("reset", "strobe"):
            continue
        try:
            if words[0] == "reset" and len(words) == 3:
                resets[words[1]] = float(words[2])
                continue
            if words[0] == "strobe" and len(words) == 8:
                values = tuple(float(word) for word in words[4:])
                samples.setdefault(words[1], {}).setdefault(words[3], {})[int(float(words[2]))] = values
                continue
        except ValueError:
            pass
        raise BenchError(f"garbled sample line {line!r}")
    for column in PAIRS:
        if column not in resets or column not in samples:
            raise BenchError(f"no samples of column {column}")
        for phase, wanted in (("coarse", 2), ("start", 1), ("late", 1)):
            if len(samples[column].get(phase, {})) < wanted:
                raise BenchError(f"column {column} has too few {phase} strobes")
        values = [resets[column]] + [value for phase in samples[column].values() for sample in phase.values() for value in sample]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"column {column} has a sample that is not a number")
    return resets, samples


def threshold(below, above, reset):
    """Pixel level in LSB from reset, and X above VREF in volts, at which the latch inputs cross.

    below and above are (pixel, x, vref, latch difference) of two columns with the same offset and
    bus history, the first with the higher pixel. The latch difference is taken as linear in the
    pixel between them, with a slope that is that strobe's own.
    """
    pixel_span = above[0] - below[0]
    latch_span = above[3] - below[3]
    if pixel_span >= 0:
        raise BenchError("the pixel of the lower level must be the higher voltage")
    if latch_span == 0:
        raise BenchError("the latch inputs do not follow the pixel")
    share = -below[3] / latch_span
    pixel = below[0] + share * pixel_span
    x = below[1] + share * (above[1] - below[1]) - below[2]
    return (reset - pixel) / LSB, x


def column_figures(resets, samples, boundary, sign):
    """Thresholds of one column (one offset sign at one boundary) at its deciding coarse strobe,
    the first fine strobes and late in the fine phase, with its gain and attenuation."""
    index = BOUNDARIES.index(boundary) + 1
    below, above = f"below{index}_{sign}", f"above{index}_{sign}"
    reset = (resets[below] + resets[above]) / 2

    late = sorted(samples[below]["late"])
    last_below, last_above = samples[below]["late"][late[-1]], samples[above]["late"][late[-1]]

    def at(phase, count):
        pair = samples[below][phase][count], samples[above][phase][count]
        if (pair[1][3] - pair[0][3]) * (last_above[3] - last_below[3]) <= 0:
            raise BenchError(f"latch inputs of column {boundary}_{sign} turn over at count {count}")
        return threshold(*pair, reset)

    coarse_counts = sorted(samples[below]["coarse"])
    deciding = coarse_counts[0] if boundary == 512 else coarse_counts[1]
    fine = [at("late", count) for count in late]
    fine_lsb = sum(level for level, _ in fine) / len(fine)
    fine_x = sum(x for _, x in fine) / len(fine)
    coarse_lsb, coarse_x = at("coarse", deciding)

    attenuation = (last_below[1] - last_above[1]) / (last_below[0] - last_above[0])
    gain = (last_below[3] - last_above[3]) / (last_below[1] - last_above[1])

    name = f"{boundary}_{sign}"
    figures = {
        f"fine_threshold_{name}_lsb": fine_lsb - boundary,
        f"fine_threshold_{name}_mv": 1000 * fine_x,
        f"fine_drift_{name}_lsb": fine[-1][0] - fine[0][0],
        f"coarse_threshold_{name}_lsb": coarse_lsb - boundary,
        f"coarse_threshold_{name}_mv": 1000 * coarse_x,
        f"coarse_fine_gap_{name}_lsb": abs(coarse_lsb - fine_lsb),
    }
    for number, count in enumerate(sorted(samples[below]["start"])):
        level, x = at("start", count)
        figures[f"strobe{count}_threshold_{name}_lsb"] = level - boundary
        figures[f"strobe{count}_threshold_{name}_mv"] = 1000 * x
        if number == 0:
            figures[f"first_code_error_{name}_lsb"] = abs(level - fine_lsb)
    figures[f"attenuation_{name}"] = attenuation
    figures[f"latch_gain_{name}"] = abs(gain)
    return figures


def threshold_figures(log):
    """Each column's figures and the largest coarse-to-fine gap and first-code error over all."""
    resets, samples = read_samples(log)
    figures, gaps, errors = {}, [], []
    for boundary in BOUNDARIES:
        for sign in SIGNS:
            column = column_figures(resets, samples, boundary, sign)
            gaps.append(column[f"coarse_fine_gap_{boundary}_{sign}_lsb"])
            errors.append(column[f"first_code_error_{boundary}_{sign}_lsb"])
            figures.update(column)
    return {"coarse_fine_gap_lsb": max(gaps), "first_code_error_lsb": max(errors), **figures}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cells = subcircuits(Path(netlist).read_text())
    paths = gate_devices(cells, "column", "x")
    if not paths:
        raise BenchError("no X-side input device of the preamp in the column's netlist")

    template = TEMPLATE.read_text().splitlines()
    for marker in (MARKER, LATCH_MARKER):
        if template.count(marker) != 1:
            raise BenchError(f"{TEMPLATE} must hold the line {marker!r} once")
    inserts = {MARKER: offset_lines(paths), LATCH_MARKER: latch_lines(cells)}
    body = []
    for line in template[1:]:
        body += inserts.get(line, [line])
    deck = folder / "boundary.sp"
    deck.write_text("\n".join([template[0], f".include {header}", f".include {netlist}"] + body) + "\n")

    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "boundary.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise BenchError(f"ngspice failed, see {folder / 'boundary.log'}")
    print(f"offset_devices = {len(paths)}")
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times")
        print(f"{name} = {float(values[0]):g}")
    for name, value in threshold_figures(log).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        sys.exit(f"boundary: {error}")
