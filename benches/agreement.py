"""Codes of the transistor channel and of the real-number model on the channel bench's levels."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, model  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.sp"
BITS = 10
TRIM_BITS = 8
PERIOD = 100e-9
FIRST_COUNT = 4  # count 0 of line 0 starts on the first rising edge after reset
LINE_COUNTS = 288
READ_COUNTS = 2  # codes of a line are read this far into the next one


class BenchError(Exception):
    pass


def channel_parts(text):
    """The channel deck's circuit (everything between its title and its control block) and a level for each column.

    The circuit must give its transient's largest step as the constant max_step, so that this line
    runs at the channel deck's own step.
    """
    lines = text.splitlines()
    if ".control" not in lines:
        raise BenchError(f"{CHANNEL} has no control block")
    circuit = lines[1:lines.index(".control")]
    levels = {}
    for line in circuit:
        if line.startswith(".param"):
            levels.update({int(index): float(value) for index, value in re.findall(r"\blevel(\d+)=(\S+)", line)})
    columns = len([line for line in circuit if re.match(r"xcolumn\d+ ", line)])
    if not columns or sorted(levels) != list(range(columns)):
        raise BenchError(f"{CHANNEL} must set level0 to level{columns - 1} as plain numbers, one for each of its {columns} columns")
    if not any(re.match(r"\.csparam max_step=", line) for line in circuit):
        raise BenchError(f"{CHANNEL} must give its largest time step as .csparam max_step")
    return circuit, [levels[index] for index in range(columns)]


def set_trim(circuit, code):
    """The circuit with its trim pins tied to a code, least significant bit on trim0."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise BenchError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    lines, found = [], set()
    for line in circuit:
        match = re.match(r"vtrim(\d) (trim\d_source) 0 ", line)
        if match:
            bit = int(match.group(1))
            found.add(bit)
            line = f"vtrim{bit} {match.group(2)} 0 {{vdd*{(code >> bit) & 1}}}"
        lines.append(line)
    if found != set(range(TRIM_BITS)):
        raise BenchError(f"{CHANNEL} must hold the sources vtrim0 to vtrim{TRIM_BITS - 1}")
    return lines


def line_deck(header, netlist, circuit, code, columns):
    """One line of the channel from reset, at a given trim code, with its codes read two counts into the next."""
    read = (FIRST_COUNT + LINE_COUNTS + READ_COUNTS) * PERIOD
    body = [line.replace("../spice/", f"{ROOT}/spice/").replace("$ROOT", str(ROOT)) for line in set_trim(circuit, code)]
    bits = [f"code{column}_{bit}" for column in range(columns) for bit in range(BITS)]
    control = [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({name})" for name in bits),
        f"tran 20n {read + PERIOD:.4g} 0 $&max_step",
        *[f"meas tran {name}_volts find v({name}) at={read:.4g}" for name in bits],
        *[f'echo "{name}_volts = $&{name}_volts"' for name in bits],
        ".endc",
        ".end",
    ]
    return "\n".join(["Oloramp channel, one line from reset for the model agreement", f".include {header}",
                      f".include {netlist}", *body, *control]) + "\n"


def read_codes(log, columns):
    """The codes of a line's columns from the bit levels that the deck prints."""
    codes = []
    for column in range(columns):
        bits = []
        for bit in range(BITS):
            values = re.findall(rf"(?m)^code{column}_{bit}_volts = (\S+)\s*$", log)
            if len(values) != 1:
                raise BenchError(f"code{column}_{bit}_volts printed {len(values)} times")
            bits.append(float(values[0]))
        codes.append(measure.decode(bits, 1.0))
    return codes


def largest_difference(transistor_codes, model_codes):
    if len(transistor_codes) != len(model_codes) or not transistor_codes:
        raise BenchError("the transistor and model lines must give one code a level each")
    return max(abs(a - b) for a, b in zip(transistor_codes, model_codes))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    circuit, levels = channel_parts(CHANNEL.read_text())

    # MODEL
    # the trim code that the model's own generator run picks is the transistor line's code too
    parameters, details = model.block_parameters(folder)
    model.write_parameters(parameters, folder / "model_parameters.txt")
    model_codes = model.convert(levels, parameters)
    code = details["trim_code"]

    # TRANSISTORS
    deck = folder / "line.sp"
    deck.write_text(line_deck(header, netlist, circuit, code, len(levels)))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "line.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise BenchError(f"ngspice failed, see {folder / 'line.log'}")
    transistor_codes = read_codes(log, len(levels))

    print(f"trim_code = {code}")
    for column, (level, transistor, modelled) in enumerate(zip(levels, transistor_codes, model_codes)):
        print(f"level_column{column} = {level:g}")
        print(f"transistor_code_column{column} = {transistor}")
        print(f"model_code_column{column} = {modelled}")
    print(f"max_difference_lsb = {largest_difference(transistor_codes, model_codes)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.BenchError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"agreement: {error}")
