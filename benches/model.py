"""Real-number channel model with its parameters from block simulations of this corner and sample.

With levels as arguments it prints the model's code for each level instead, ideal or with
--parameters FILE (the model_parameters.txt that a bench run leaves in its folder).
"""

import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RAMP_DECK = ROOT / "benches" / "model_ramp.sp"
COLUMN_DECK = ROOT / "benches" / "model_column.sp"
MODEL_SOURCES = [ROOT / "rtl" / "mrss_control.sv", ROOT / "model" / "channel_model.sv",
                 ROOT / "model" / "model_sweep.sv"]

PERIOD = 100e-9
LSB = 0.25 / 256
VREF = 0.4
BOLTZMANN = 1.380649e-23
SWEEP_COLUMNS = 128
SWEEP_STEP = 0.5            # LSB, first pass
SWEEP_RESOLUTION = 0.125    # LSB, every transition placed to this
SWEEP_EXTENSION = 32        # LSB added at each end while an end code is missing
SWEEP_LIMIT = 1400          # LSB, widest sweep
BOUNDARY_SPAN = 8           # codes each side of a boundary that its step covers
SLOPE_SPAN = 64             # codes beside those that set the local code width
FINE_STROBES = 8            # fine strobes after the last EQ with a threshold of their own
READ_BEFORE = 0.03          # counts before a strobe at which X and the latch inputs are read
READ_AFTER = 0.45           # counts after a strobe at which its decision is read

# COLUMN RUNS
# level (LSB), bus of the first decision, bus of the second, last count, and the count at
# which RAMP2 starts to rise with its rate in LSB a count (none for held buses, a rate of none
# for the generator's slope). The pair around 512 sets the thresholds of the first coarse
# strobe and the fine strobes, and the upper one then ramps slowly through the settled
# threshold, so that the latch offset is bracketed to half an LSB of the bus. The pairs around
# 768 and 256 set the second coarse strobe after a first decision that did not cross and one
# that did, and their held buses give the coupling ratio. The approach run comes up from far
# below at the generator's slope, as late codes do, and gives the comparator delay.
BESIDE = 4
DEPTH = 40                  # LSB below the crossing at which the approach run starts its ramp
RAMP_START = 29             # count at which RUN rises in a line
RUNS = {
    "upper": (512 + BESIDE, 3, 2, 57, (40.5, 0.5)),
    "lower": (512 - BESIDE, 3, 2, 41, None),
    "upper3": (768 + BESIDE, 3, 3, 27.6, None),
    "lower3": (768 - BESIDE, 3, 3, 27.6, None),
    "upper1": (256 + BESIDE, 1, 1, 27.6, None),
    "lower1": (256 - BESIDE, 1, 1, 27.6, None),
    "approach": (512 + DEPTH, 3, 2, 32 + DEPTH + 6, (RAMP_START, None)),
}
HELD_BUSES = (0.40, 0.65, 0.90, 1.15)   # V, the column deck's bus sources
STORED = 11.9               # count at which the stored X is read
DROOP_START = 20            # counts of the quiet run over which the droop is fitted
DROOP_END = 60
LEAKAGE_STEP = 0.1          # V below VREF of the second leakage point


class BenchError(Exception):
    pass


# SIMULATION

def ngspice(deck, folder):
    """Runs a deck in batch mode and returns its log, which must show no error."""
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    deck.with_suffix(".log").write_text(log)
    if run.returncode != 0 or re.search(r"(?mi)^\s*error|simulation interrupted|aborted", log):
        raise BenchError(f"ngspice failed on {deck.name}, see {deck.with_suffix('.log')}")
    return log


def echoed(log, name):
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times")
    return number(values[0], name)


def number(word, name):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{name} is {word!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {word}")
    return value


def deck_text(template, header, netlist, body=None):
    lines = template.read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    text = text.replace(".include ../spice/", f".include {ROOT}/spice/")
    if body is not None:
        if text.count("* RUNS\n") != 1:
            raise BenchError(f"{template} must hold the line '* RUNS' once")
        text = text.replace("* RUNS\n", body)
    return text


# RAMP GENERATOR

def ramp_parameters(folder, header, netlist):
    deck = folder / "model_ramp.sp"
    deck.write_text(deck_text(RAMP_DECK, header, netlist))
    log = ngspice(deck, folder)
    runs = {int(echoed(log, "check_code")): folder / "ramp_check.dat"}
    if re.search(r"(?m)^second_code = ", log):
        runs[int(echoed(log, "second_code"))] = folder / "ramp_second.dat"
    measured = {code: bus_figures(measure.read_table(path)) for code, path in runs.items()}
    code = min(measured, key=lambda code: abs(measured[code]["span_error"]))
    return code, measured[code]


def bus_figures(table, start=3e-6):
    """Held start, slope a count and lag of each bus, from a run that starts at start."""
    times = measure.column(table, "time")
    rise = start + 1e-9
    figures = {}
    for bus in range(4):
        values = measure.column(table, f"v(ramp{bus})")
        held = measure.value_at(times, values, start - 0.1e-6)
        first = measure.value_at(times, values, rise + PERIOD)
        last = measure.value_at(times, values, rise + 257 * PERIOD)
        slope = (last - first) / 256
        if not slope > 0:
            raise BenchError(f"RAMP{bus} does not rise")
        figures[f"bus_start{bus}"] = held
        figures[f"bus_slope{bus}"] = slope
        figures[f"bus_lag{bus}"] = (PERIOD - (first - held) / slope * PERIOD) * 1e9
    step = trim_target([figures[f"bus_start{bus}"] for bus in range(4)])
    span = 256 * figures["bus_slope0"]
    figures["span_error"] = (span - step) / (step / 256)
    return figures


def trim_target(starts):
    """Step that the span is trimmed to: the middle of the largest and smallest held step.

    The three boundaries then carry equal and opposite errors at most, where a trim to the first
    step would leave the middle bus's offset twice on the boundary at 512.
    """
    if len(starts) != 4:
        raise BenchError(f"the trim needs the four held starts, not {len(starts)}")
    steps = [high - low for low, high in zip(starts, starts[1:])]
    if not all(step > 0 for step in steps):
        raise BenchError("the held starts do not rise from RAMP0 to RAMP3")
    return (max(steps) + min(steps)) / 2


# COLUMN

def inner_nets(netlist_text):
    """The column's latch inputs and output latch node, as the deck must name them."""
    if re.search(r"(?i)\bx2_latch_x\b", netlist_text):
        return "xcolumn.x2_latch_x", "xcolumn.x2_latch_r", "xcolumn.x2_hold_b"
    if re.search(r"(?im)^\.subckt\s+comparator\b", netlist_text):
        return "xcolumn.x2.latch_x", "xcolumn.x2.latch_r", "xcolumn.x2.hold_b"
    raise BenchError("the netlist holds neither an extracted column nor the comparator subcircuit")


def pwl(points):
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def select_points(bus, first, fine, supply, edge=2e-9):
    """Select line of one bus: RAMP0 to 12.5, RAMP2 to 21.5, then the two decisions' buses."""
    held = [(0, bus == 0), (12.5, bus == 2), (21.5, bus == first), (27.5, bus == fine)]
    points = [(0.0, supply * held[0][1])]
    for count, on in held[1:]:
        points += [(count * PERIOD, points[-1][1]), (count * PERIOD + edge, supply * on)]
    return points


def column_runs(supply, slope):
    lines = []
    for name, (level, first, fine, last, ramp) in RUNS.items():
        pixel = [(0, 1.4), (13 * PERIOD, 1.4), (15 * PERIOD, 1.4 - level * LSB)]
        start, rate = ramp if ramp is not None else (1000, 0)
        rate = slope if rate is None else rate * LSB
        held = HELD_BUSES[2]
        bus2 = [(0, held), (start * PERIOD, held), ((start + 300) * PERIOD, held + 300 * rate)]
        lines += [f"alter @vpixel[pwl] = {pwl(pixel)}", f"alter @vbus2[pwl] = {pwl(bus2)}"]
        lines += [f"alter @vsel{bus}[pwl] = {pwl(select_points(bus, first, fine, supply))}"
                  for bus in range(4)]
        lines += [f"tran 1n {last * PERIOD:g} 0 10n",
                  "let d = v(LATCH_X) - v(LATCH_R)",
                  f"wrdata column_{name}.dat v(x) d v(cmp) v(pix) v(ramp0) v(ramp1) v(ramp2) v(ramp3)",
                  "destroy all"]

    # X droops by ngspice's gmin (1 pS on every junction), which every transistor bench shares.
    # With gmin at 1e-15 the held lower run keeps X within about 1 uV over 75 strobes, so the strobes'
    # kickback adds no droop, and a quiet run with no strobes and no switching after AZO gives it.
    quiet = [(0, 0), (1, 0)]
    lines += [f"alter @vpixel[pwl] = {pwl([(0, 1.4), (1, 1.4)])}",
              f"alter @vbus2[pwl] = {pwl([(0, HELD_BUSES[2]), (1, HELD_BUSES[2])])}",
              f"alter @vsel0[pwl] = {pwl([(0, supply), (1, supply)])}",
              f"alter @veq[pwl] = {pwl([(0, supply), (4.5 * PERIOD, supply), (4.5 * PERIOD + 2e-9, 0)])}",
              f"alter @vcoarse[pwl] = {pwl(quiet)}",
              f"alter @vfine[pulse] = [ 0 0 {32 * PERIOD:g} 2e-09 2e-09 {PERIOD / 2 - 2e-9:g} {PERIOD:g} 256 ]"]
    lines += [f"alter @vsel{bus}[pwl] = {pwl(quiet)}" for bus in (1, 2, 3)]
    lines += [f"tran 10n {DROOP_END * PERIOD:g} 0 100n", "wrdata column_quiet.dat v(x)", "destroy all"]

    # X held by the probe with the input switch open, at the transient's gmin
    lines += [f"alter @vaz[pwl] = {pwl([(0, 0), (1, 0)])}", "alter rforce = 1"]
    for name, level in (("x_leakage", VREF), ("x_leakage_low", VREF - LEAKAGE_STEP)):
        lines += [f"alter vforce dc = {level:g}", "op", "let leakage = -i(vforce)",
                  f'echo "{name} = $&leakage"', "destroy all"]
    lines += [f"alter @vaz[pwl] = {pwl([(0, supply), (1, supply)])}", "alter rforce = 1e15"]

    # X held at VREF by the input switch, so each coupling capacitor's current returns through
    # the reference
    for name, source in (("c_pixel", "vpixel"), ("c_ramp", "vbus0")):
        lines += [f"alter @{source}[acmag] = 1", "ac lin 1 10k 10k",
                  "let coupling = mag(i(vreference)) / (2 * pi * 1e4)",
                  f'echo "{name} = $&coupling"', "destroy all", f"alter @{source}[acmag] = 0"]
    return "\n".join(lines) + "\n"


def column_parameters(folder, header, netlist, slope):
    latch_x, latch_r, hold_b = inner_nets(Path(netlist).read_text())
    text = deck_text(COLUMN_DECK, header, netlist, column_runs(supply(), slope))
    text = text.replace("v(LATCH_X)", f"v({latch_x})").replace("v(LATCH_R)", f"v({latch_r})")
    text = text.replace("v(HOLD_B)", f"v({hold_b})")
    deck = folder / "model_column.sp"
    deck.write_text(text)
    log = ngspice(deck, folder)
    tables = {name: measure.read_table(folder / f"column_{name}.dat") for name in RUNS}
    tables["quiet"] = measure.read_table(folder / "column_quiet.dat")
    found = {name: echoed(log, name) for name in ("x_leakage", "x_leakage_low", "c_pixel", "c_ramp")}
    return comparator_figures(tables, found)


def strobe_reading(table, strobe):
    """X, latch input difference and decision at one strobe of a run."""
    times = measure.column(table, "time")
    before = (strobe - READ_BEFORE) * PERIOD
    x = measure.value_at(times, measure.column(table, "v(x)"), before)
    difference = measure.value_at(times, measure.column(table, "d"), before)
    output = measure.value_at(times, measure.column(table, "v(cmp)"), (strobe + READ_AFTER) * PERIOD)
    return x, difference, output


def latch_offset(readings, supply):
    """Latch input difference at which the decision turns, from every strobe read.

    A strobe reads crossed (output high) when the difference is below the latch's own offset,
    so the offset lies above every crossed difference and at or below every other one.
    """
    crossed = [difference for difference, output in readings if output > supply / 2]
    uncrossed = [difference for difference, output in readings if output <= supply / 2]
    if not crossed or not uncrossed:
        raise BenchError("every strobe read the same, so the latch offset is not bracketed")
    low, high = max(crossed), min(uncrossed)
    return (low + high) / 2, high - low


def threshold(upper, lower, offset):
    """X at which one strobe turns, by linear interpolation between two runs near it."""
    (x_upper, d_upper), (x_lower, d_lower) = upper, lower
    if d_upper == d_lower:
        raise BenchError("two runs gave the same latch input, so the strobe's gain is unknown")
    return x_upper + (offset - d_upper) * (x_upper - x_lower) / (d_upper - d_lower)


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def selected_bus(name, count):
    """Bus that a column run has selected at a count, as select_points switches them."""
    first, fine = RUNS[name][1:3]
    for edge, bus in ((27.5, fine), (21.5, first), (12.5, 2)):
        if count >= edge:
            return bus
    return 0


def coupling_ratio(low, high, pixel_share):
    """C_R / C_P from held runs on two buses, each run as (X, pixel, bus) before one strobe.

    With X near VREF in every run, the bus step between the two groups and the pixel step that
    X does not follow give the ratio that a crossing sees, and the constant offsets of X cancel.
    """
    if not low or not high:
        raise BenchError("the coupling ratio needs held runs on both buses")

    def mean(group, index):
        return statistics.fmean(reading[index] for reading in group)

    bus_step = mean(high, 2) - mean(low, 2)
    if not bus_step > 0:
        raise BenchError("the held runs of the coupling ratio are not on two rising buses")
    x_step, pixel_step = mean(high, 0) - mean(low, 0), mean(high, 1) - mean(low, 1)
    return (x_step / pixel_share - pixel_step) / bus_step


def droop_rate(times, values, start, end):
    """Least-squares slope of X over a quiet stretch, in V/s, negative for a droop."""
    points = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(points) < 3:
        raise BenchError("the quiet run holds too few points for the droop")
    return statistics.linear_regression([t for t, _ in points], [v for _, v in points]).slope


def crossing_delay(times, x_values, readings, offset, threshold_value):
    """Counts from X reaching its threshold to the latch input reaching its offset.

    readings are (strobe, latch input difference) in strobe order. The latch input is read
    just before each strobe and interpolated between strobes, since the model's decision turns
    once the strobe count passes that point.
    """
    crossing = None
    for (t0, x0), (t1, x1) in zip(zip(times, x_values), zip(times[1:], x_values[1:])):
        if x0 <= threshold_value < x1:
            crossing = (t0 + (threshold_value - x0) * (t1 - t0) / (x1 - x0)) / PERIOD
            break
    if crossing is None:
        raise BenchError("the approach run never reaches the settled threshold")
    for (s0, d0), (s1, d1) in zip(readings, readings[1:]):
        if s0 > crossing - 1 and d0 > offset >= d1:
            return s0 + (d0 - offset) * (s1 - s0) / (d0 - d1) - crossing
    raise BenchError("the latch input of the approach run never reaches its offset")


def comparator_figures(tables, found, vdd=None):
    vdd = vdd or supply()
    strobes = {name: [21, 27] + [s for s in range(32, 300) if s + READ_AFTER < RUNS[name][3]]
               for name in RUNS}
    readings = {name: {s: strobe_reading(tables[name], s) for s in strobes[name]} for name in RUNS}
    offset, bracket = latch_offset([(d, out) for name in RUNS for x, d, out in readings[name].values()],
                                   vdd)

    def value(name, node, count):
        table = tables[name]
        return measure.value_at(measure.column(table, "time"), measure.column(table, node),
                                count * PERIOD)

    # COUPLING
    held = 21 - READ_BEFORE
    pixel_share = ((value("upper", "v(x)", held) - value("lower", "v(x)", held))
                   / (value("upper", "v(pix)", held) - value("lower", "v(pix)", held)))
    if not 0 < pixel_share < 1:
        raise BenchError(f"X takes {pixel_share:g} of the pixel")
    coarse = 27 - READ_BEFORE

    def held_reading(name):
        bus = selected_bus(name, coarse)
        return (value(name, "v(x)", coarse), value(name, "v(pix)", coarse),
                value(name, f"v(ramp{bus})", coarse))

    ratio = coupling_ratio([held_reading("upper1"), held_reading("lower1")],
                           [held_reading("upper3"), held_reading("lower3")], pixel_share)
    total = found["c_pixel"] / pixel_share
    figures = {"c_pixel": found["c_pixel"], "c_ramp": ratio * found["c_pixel"]}
    figures["c_x"] = total - figures["c_pixel"] - figures["c_ramp"]
    figures["c_ramp_ac"] = found["c_ramp"]
    if not 0 < figures["c_ramp"] < total:
        raise BenchError(f"the coupling ratio {ratio:g} leaves no room on X")

    # DROOP
    quiet = tables["quiet"]
    rate = droop_rate(measure.column(quiet, "time"), measure.column(quiet, "v(x)"),
                      DROOP_START * PERIOD, DROOP_END * PERIOD)
    figures["leakage"] = -rate * total
    figures["leakage_conductance"] = (found["x_leakage"] - found["x_leakage_low"]) / LEAKAGE_STEP

    # THRESHOLDS
    def turning(pair, strobe):
        upper, lower = (readings[name][strobe][:2] for name in pair)
        return threshold(upper, lower, offset) - value(pair[0], "v(x)", STORED)

    pair = ("upper", "lower")
    figures.update({"threshold_coarse1": turning(pair, 21),
                    "threshold_coarse2_uncrossed": turning(("upper3", "lower3"), 27),
                    "threshold_coarse2_crossed": turning(("upper1", "lower1"), 27)})
    for j in range(FINE_STROBES):
        figures[f"threshold_fine{j}"] = turning(pair, 32 + j)
    settled = 32 + FINE_STROBES
    figures["threshold_settled"] = turning(pair, settled)

    # DELAY
    # X is read just before each strobe, because each strobe kicks X for part of its count
    stored = value("approach", "v(x)", STORED)
    late = [s for s in strobes["approach"] if s >= settled]
    times = [(s - READ_BEFORE) * PERIOD for s in late]
    x_values = [readings["approach"][s][0] - stored for s in late]
    strobe_d = [(s, readings["approach"][s][1]) for s in late]
    figures["comparator_delay"] = crossing_delay(times, x_values, strobe_d, offset,
                                                 figures["threshold_settled"]) * PERIOD * 1e9
    figures["latch_offset"] = offset
    figures["latch_bracket"] = bracket
    return figures


# MODEL

def block_parameters(folder=None):
    """Model parameters of the blocks at the corner and sample that signoff gives."""
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code, ramp = ramp_parameters(folder, header, netlist)
    column = column_parameters(folder, header, netlist, ramp["bus_slope2"])
    parameters = {key: value for key, value in ramp.items() if key.startswith("bus_")}
    parameters.update({key: value for key, value in column.items()
                       if key not in ("c_ramp_ac", "latch_offset", "latch_bracket")})
    # The sweep places its transitions with the noiseless comparator. The kT/C of X is printed
    # beside the figures as the noise of one decision, and the noise bench gives the whole.
    parameters["noise"] = 0.0
    parameters["seed"] = int(os.environ.get("SIGNOFF_SEED") or 1)
    details = {"trim_code": code, "trim_span_error_lsb": abs(ramp["span_error"]),
               "c_ramp_ac": column["c_ramp_ac"], "latch_offset": column["latch_offset"],
               "latch_bracket": column["latch_bracket"]}
    return parameters, details


def write_parameters(parameters, path):
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in parameters.items()))


def read_parameters(path):
    parameters = {}
    for line_number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"[a-z][a-z0-9_]*", words[0]):
            raise BenchError(f"{path}: line {line_number} is not 'name value'")
        parameters[words[0]] = number(words[1], words[0])
    return parameters


def compile_model(folder, columns=SWEEP_COLUMNS):
    program = Path(folder) / "model_sweep.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_sweep", f"-Pmodel_sweep.COLUMNS={columns}",
                            "-o", str(program)] + [str(path) for path in MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    return program


def run_model(program, levels, parameters, folder):
    folder = Path(folder)
    (folder / "levels.txt").write_text("".join(f"{level!r}\n" for level in levels))
    arguments = ["vvp", "-n", str(program), f"+levels={folder / 'levels.txt'}",
                 f"+codes={folder / 'codes.txt'}"]
    if parameters is not None:
        write_parameters(parameters, folder / "parameters.txt")
        arguments.append(f"+model_parameters={folder / 'parameters.txt'}")
    run = subprocess.run(arguments, capture_output=True, text=True)
    if run.returncode != 0 or re.search(r"(?i)fatal|error", run.stdout + run.stderr):
        raise BenchError(f"vvp failed: {(run.stdout + run.stderr).strip()}")
    words = (folder / "codes.txt").read_text().split()
    if len(words) != len(levels):
        raise BenchError(f"the model gave {len(words)} codes for {len(levels)} levels")
    return [int(word) for word in words]


def convert(levels, parameters=None):
    """Model codes of the levels (LSB below reset), ideal when parameters is None."""
    if not levels:
        return []
    with tempfile.TemporaryDirectory() as scratch:
        program = compile_model(scratch, min(SWEEP_COLUMNS, len(levels)))
        return run_model(program, levels, parameters, scratch)


def sweep(parameters, folder, low=-16.0, high=1040.0):
    """Codes over the whole input range, every code transition placed to SWEEP_RESOLUTION.

    The range is converted every SWEEP_STEP, and each interval whose ends read different codes
    is halved until it is SWEEP_RESOLUTION wide. It reaches 16 LSB past each end of the 1024,
    so that both end codes have a transition inside it on a sample with buses several
    millivolts off, and is widened at both ends while code 0 or 1023 is still missing.
    """
    program = compile_model(folder)
    count = int(round((high - low) / SWEEP_STEP))
    levels = [low + SWEEP_STEP * index for index in range(count + 1)]
    codes = dict(zip(levels, run_model(program, levels, parameters, folder)))

    # a channel whose full scale lies past the pixel's swing is swept on until its end codes
    while (min(codes.values()) > 0 or max(codes.values()) < 1023) and high - low < SWEEP_LIMIT:
        low, high = low - SWEEP_EXTENSION, high + SWEEP_EXTENSION
        steps = int(round(SWEEP_EXTENSION / SWEEP_STEP))
        more = [low + SWEEP_STEP * index for index in range(steps)]
        more += [high - SWEEP_STEP * index for index in range(steps)]
        codes.update(zip(more, run_model(program, more, parameters, folder)))
    width = SWEEP_STEP
    while width > SWEEP_RESOLUTION:
        ordered = sorted(codes)
        middles = [(a + b) / 2 for a, b in zip(ordered, ordered[1:])
                   if b - a >= width and codes[a] != codes[b]]
        codes.update(zip(middles, run_model(program, middles, parameters, folder)))
        width /= 2
    ordered = sorted(codes)
    return ordered, [codes[level] for level in ordered]


# FIGURES

def is_monotonic(codes):
    return int(all(b >= a for a, b in zip(codes, codes[1:])))


def transitions(levels, codes):
    """Level at which each code is first reached, midway between the two levels around it.

    Codes up to the first one read have no transition inside the sweep and are left out.
    """
    if len(levels) != len(codes) or len(levels) < 2:
        raise measure.MeasureError("a sweep needs at least two levels, each with its code")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise measure.MeasureError("the levels of a sweep must rise")
    found, top = {}, codes[0]
    for index in range(1, len(levels)):
        for code in range(top + 1, codes[index] + 1):
            found[code] = (levels[index - 1] + levels[index]) / 2
        top = max(top, codes[index])
    return found


def boundary_steps(found, boundaries=(256, 512, 768)):
    """Step at each boundary: the distance between the codes BOUNDARY_SPAN either side of it,
    less what the local code width of each segment gives for them, in LSB."""
    steps = []
    for boundary in boundaries:
        below, above = boundary - BOUNDARY_SPAN, boundary + BOUNDARY_SPAN
        needed = (below - SLOPE_SPAN, below, above, above + SLOPE_SPAN)
        if missing := [code for code in needed if code not in found]:
            raise measure.MeasureError(f"the sweep reached no code {missing[0]}")
        width_below = (found[below] - found[below - SLOPE_SPAN]) / SLOPE_SPAN
        width_above = (found[above + SLOPE_SPAN] - found[above]) / SLOPE_SPAN
        steps.append(found[above] - found[below] - BOUNDARY_SPAN * (width_below + width_above))
    return steps


def endpoint_inl(found, first=1, last=1023):
    """Largest distance of a transition from the line through the first and last, in code widths."""
    if first not in found or last not in found:
        raise measure.MeasureError(f"the sweep does not reach both codes {first} and {last}")
    width = (found[last] - found[first]) / (last - first)
    if not width > 0:
        raise measure.MeasureError("the end transitions do not rise")
    return max(abs(found[code] - found[first] - width * (code - first)) / width
               for code in range(first, last + 1) if code in found)


def figures(parameters, details, levels, codes):
    found = transitions(levels, codes)
    steps = boundary_steps(found)
    pixel_lsb = parameters["c_pixel"] / (parameters["c_pixel"] + parameters["c_ramp"]
                                         + parameters["c_x"]) * LSB
    settled = parameters["threshold_settled"]
    gaps = [parameters["threshold_coarse2_crossed"] - settled,
            parameters["threshold_coarse1"] - settled,
            parameters["threshold_coarse2_uncrossed"] - settled]
    total = parameters["c_pixel"] + parameters["c_ramp"] + parameters["c_x"]
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    result = {
        "boundary_dnl_lsb": max(abs(step) for step in steps),
        "boundary_step1_lsb": steps[0],
        "boundary_step2_lsb": steps[1],
        "boundary_step3_lsb": steps[2],
        "monotonic": is_monotonic(codes),
        "inl_uncorrected_lsb": endpoint_inl(found),
        "coarse_fine_gap1_lsb": gaps[0] / pixel_lsb,
        "coarse_fine_gap2_lsb": gaps[1] / pixel_lsb,
        "coarse_fine_gap3_lsb": gaps[2] / pixel_lsb,
        "trim_code": details["trim_code"],
        "trim_span_error_lsb": details["trim_span_error_lsb"],
        "settled_threshold_lsb": settled / pixel_lsb,
        "first_fine_threshold_lsb": parameters["threshold_fine0"] / pixel_lsb,
        "comparator_delay_counts": parameters["comparator_delay"] * 1e-9 / PERIOD,
        "c_pixel_ff": parameters["c_pixel"] * 1e15,
        "c_ramp_ff": parameters["c_ramp"] * 1e15,
        "c_x_ff": parameters["c_x"] * 1e15,
        "x_leakage_fa": parameters["leakage"] * 1e15,
        "x_ktc_noise_uv": math.sqrt(BOLTZMANN * temperature / total) * 1e6,
        "latch_bracket_uv": details["latch_bracket"] * 1e6,
    }
    for bus in range(4):
        result[f"bus{bus}_start_offset_mv"] = (parameters[f"bus_start{bus}"] - VREF - 0.25 * bus) * 1e3
        result[f"bus{bus}_lag_counts"] = parameters[f"bus_lag{bus}"] * 1e-9 / PERIOD
    return result


def main(arguments):
    if arguments:
        parameters = None
        if arguments[0] == "--parameters":
            if len(arguments) < 2:
                raise BenchError("--parameters needs a file")
            parameters, arguments = read_parameters(arguments[1]), arguments[2:]
        levels = [number(word, "level") for word in arguments]
        for level, code in zip(levels, convert(levels, parameters)):
            print(f"model_code = {code}  # level {level:g} LSB")
        return

    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, details = block_parameters(folder)
    write_parameters(parameters, folder / "model_parameters.txt")
    levels, codes = sweep(parameters, folder)
    (folder / "model_sweep.txt").write_text("".join(f"{level:g} {code}\n"
                                                    for level, code in zip(levels, codes)))
    for name, value in figures(parameters, details, levels, codes).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
