"""Boundary bench deck with the preamp offset on the X-side input devices of the column's own netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

TEMPLATE = Path(__file__).with_name("boundary.sp")
MARKER = "* X-SIDE DEVICES"
MODEL = "sky130_fd_pr__pfet_01v8_lvt"
COLUMNS = [f"{side}{boundary}_{sign}" for boundary in (1, 2, 3) for side in ("low", "high") for sign in ("plus", "minus")]
FIGURES = ("preamp_offset_mv", "wrong_decisions")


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


def offset_lines(paths):
    lines = []
    for column in COLUMNS:
        sign = "+" if column.endswith("plus") else "-"
        for path in paths:
            device = f"@m.x{column}.{path}.m{MODEL}[delvto]"
            lines += [f"let threshold = {device} {sign} offset", f"alter {device} = threshold"]
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    paths = gate_devices(subcircuits(Path(netlist).read_text()), "column", "x")
    if not paths:
        raise BenchError("no X-side input device of the preamp in the column's netlist")

    template = TEMPLATE.read_text().splitlines()
    if template.count(MARKER) != 1:
        raise BenchError(f"{TEMPLATE} must hold the line {MARKER!r} once")
    body = []
    for line in template[1:]:
        body += offset_lines(paths) if line == MARKER else [line]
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        sys.exit(f"boundary: {error}")
