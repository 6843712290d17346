import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROL = ROOT / "rtl" / "mrss_control.sv"
MODEL = ROOT / "model" / "channel_model.sv"
BENCH = ROOT / "tb" / "mrss_bench.sv"
RESET = ROOT / "tb" / "mrss_reset.sv"
FLOW_CONFIG = ROOT / "flow" / "config.mk"


class LogicError(Exception):
    pass


def parse_figures(text, names):
    """Whole-number figures printed once each as `name = N`."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (.*?)\s*$", text)
        if len(values) != 1:
            raise LogicError(f"{name} printed {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise LogicError(f"{name} = {values[0]!r} is not a count")
        found[name] = int(values[0])
    return found


def flow_columns(path=FLOW_CONFIG):
    """COLUMNS of the flow's configuration, so that the activity matches its netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicError(f"{path}: {error.strerror}") from None
    values = re.findall(r"(?m)^export COLUMNS\s*\??=\s*(\S+)\s*$", text)
    if len(values) != 1 or not re.fullmatch(r"[1-9]\d*", values[0]):
        raise LogicError(f"{path}: no single whole COLUMNS")
    return int(values[0])


def check_vcd(path):
    """The dump must hold its definitions and more than one instant."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicError(f"{path}: {error.strerror}") from None
    if "$enddefinitions" not in text:
        raise LogicError(f"{path}: no VCD header")
    times = [int(value) for value in re.findall(r"(?m)^#(\d+)\s*$", text)]
    if len(times) < 2 or times[-1] <= times[0]:
        raise LogicError(f"{path}: no activity dumped")
    return times[-1] - times[0]


def flatten_scopes(text, top):
    """The dump with every scope below `top` folded into its names, as synthesis flattens them."""
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise LogicError("no VCD header")
    tokens = header.split()
    kept, variables, stack, index = [], [], [], 0
    while index < len(tokens):
        token = tokens[index]
        end = tokens.index("$end", index)
        words = tokens[index + 1:end]
        if token == "$scope":
            stack.append(words[1])
        elif token == "$upscope":
            stack.pop()
        elif token == "$var":
            if stack[:len(top)] == list(top):
                name = ".".join(stack[len(top):] + [words[3]])
                variables.append(" ".join(["$var", *words[:3], name, *words[4:], "$end"]))
        else:
            kept.append(" ".join([token, *words, "$end"]))
        index = end + 1
    if not variables:
        raise LogicError(f"no signals under {'.'.join(top)}")
    scopes = [f"$scope module {name} $end" for name in top]
    return "\n".join(kept + scopes + variables + ["$upscope $end"] * len(top)) + "\n" + marker + body


def read_dump(text):
    """Single-bit signals of a flat dump by name, and the value changes of each, in order."""
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise LogicError("no VCD header")
    bits, by_id = {}, {}
    for words in re.findall(r"\$var\s+(.*?)\s*\$end", header):
        fields = words.split()
        if len(fields) < 4 or not fields[1].isdigit():
            raise LogicError(f"unreadable variable {words!r}")
        width, code, name = int(fields[1]), fields[2], fields[3]
        if fields[0] not in ("wire", "reg", "logic"):
            continue
        if width == 1:
            names = [name]
        else:
            found = re.fullmatch(r"\[(\d+):(\d+)\]", "".join(fields[4:]))
            if not found:
                raise LogicError(f"bus {name} has no range")
            high, low = int(found.group(1)), int(found.group(2))
            step = -1 if high >= low else 1
            names = [f"{name}[{index}]" for index in range(high, low + step, step)]
        by_id.setdefault(code, []).append(names)
        for name in names:
            bits[name] = []
    time, comment = None, False
    for token in read_dump_vectors(text):
        if comment:
            comment = token != "$end"
        elif token == "$comment":
            comment = True
        elif token.startswith("#"):
            time = int(token[1:])
        elif token.startswith("$"):
            continue
        else:
            if token[0] in "bB":
                value, code = token[1:].split(" ")
            else:
                value, code = token[0], token[1:]
            if code not in by_id:
                continue
            if time is None:
                raise LogicError(f"value {token!r} before the first time")
            for names in by_id.get(code, []):
                padded = value.rjust(len(names), "x" if value[0] in "xXzZ" else "0")
                for name, bit in zip(names, padded[-len(names):]):
                    bits[name].append((time, bit.lower()))
    return bits


def read_dump_vectors(text):
    """As read_dump, with vector changes written `bVALUE ID` taken too."""
    header, marker, body = text.partition("$enddefinitions")
    tokens = body.split()[1:]
    merged, index = [], 0
    while index < len(tokens):
        if tokens[index][0] in "bB" and index + 1 < len(tokens):
            merged.append(tokens[index][0] + tokens[index][1:] + " " + tokens[index + 1])
            index += 2
        else:
            merged.append(tokens[index])
            index += 1
    return merged


def pin_dump(text, pin_map):
    """The dump again, with each bit listed under the netlist pins that carry it."""
    bits = read_dump(text)
    timescale = re.search(r"\$timescale\s+(.*?)\s*\$end", text, re.S)
    if not timescale:
        raise LogicError("no timescale in the dump")
    signals, pins = {}, []
    for number, line in enumerate(pin_map.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[2] not in ("0", "1") or words[1] not in bits:
            raise LogicError(f"pin map line {number}: {line!r}")
        key = (words[1], words[2] == "1")
        signals.setdefault(key, f"s{len(signals)}")
        pins.append((words[0], signals[key]))
    if not pins:
        raise LogicError("the pin map is empty")
    changes = {}
    for (name, inverted), code in signals.items():
        for time, bit in bits[name]:
            if inverted and bit in "01":
                bit = "1" if bit == "0" else "0"
            changes.setdefault(time, []).append(bit + code)
    lines = [f"$timescale {' '.join(timescale.group(1).split())} $end"]
    lines += ["$scope module mrss_bench $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {code} {pin} $end" for pin, code in pins]
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end"]
    for time in sorted(changes):
        lines += [f"#{time}"] + changes[time]
    return "\n".join(lines) + "\n"


def simulate(folder, name, sources, parameters=(), plusargs=()):
    """Compile with Icarus and run, returning the simulation's output."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source}: missing")
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-P{parameter}" for parameter in parameters] + [str(source) for source in sources]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or "$finish called" not in log:
        raise LogicError(f"{name} simulation failed, see {folder / (name + '.log')}")
    return log


def write_activity(folder, vcd, columns):
    """One line of random levels across `columns` columns, dumped for the flow's power."""
    dump = folder / "activity_hierarchical.vcd"
    simulate(folder, "activity", [CONTROL, MODEL, BENCH], [f"mrss_bench.COLUMNS={columns}"],
             [f"+activity={dump}"])
    Path(vcd).write_text(flatten_scopes(dump.read_text(), ("mrss_bench", "dut")))
    return check_vcd(vcd)


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # activity for the flow, and its names on the routed netlist
    if arguments[:1] == ["activity"] and len(arguments) == 3:
        write_activity(folder, Path(arguments[1]).resolve(), int(arguments[2]))
        return
    if arguments[:1] == ["names"] and len(arguments) == 2:
        print("\n".join(read_dump(Path(arguments[1]).read_text())))
        return
    if arguments[:1] == ["pins"] and len(arguments) == 4:
        dump = pin_dump(Path(arguments[1]).read_text(), Path(arguments[2]).read_text())
        Path(arguments[3]).write_text(dump)
        return
    if arguments:
        raise LogicError("usage: logic.py [activity FILE.vcd COLUMNS | names FILE.vcd | pins FILE.vcd MAP OUT.vcd]")

    bench = simulate(folder, "bench", [CONTROL, MODEL, BENCH])
    for line in bench.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    bench_figures = parse_figures(bench, ["checks", "failures"])
    if bench_figures["checks"] == 0:
        raise LogicError("the bench checked nothing")

    reset = simulate(folder, "reset", [CONTROL, RESET])
    reset_figures = parse_figures(reset, ["samples", "unknown_outputs"])
    if reset_figures["samples"] == 0:
        raise LogicError("the reset test sampled nothing")

    write_activity(folder, folder / "activity.vcd", flow_columns())

    print(f"failures = {bench_figures['failures']}")
    print(f"unknown_outputs = {reset_figures['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LogicError, OSError, ValueError) as error:
        sys.exit(f"logic: {error}")
