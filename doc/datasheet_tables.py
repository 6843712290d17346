import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "configured", "extracted", "layout"}

# Benches whose figure is not a transistor simulation, by the script that they run
COMMAND_SOURCES = {
    "benches/model.py": "model",
    "benches/agreement.py": "model against transistors",
    "benches/logic.py": "RTL in Icarus",
    "benches/flow.py": "sky130_fd_sc_hd flow",
}


class TableError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_configuration(name, root=ROOT):
    """Corners, rows, benches and drawn cells of signoff/NAME.toml and the files that it includes."""
    path = root / "signoff" / f"{name}.toml"
    configuration = read_toml(path)
    includes = configuration.get("include", [])
    parts = [read_toml(root / include) for include in ([includes] if isinstance(includes, str) else includes)]

    # locked rows first, then the configuration's own
    corners, rows, benches = [], {}, {}
    for part in parts + [configuration]:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for row in part.get("spec", []):
            if row["name"] in rows:
                raise TableError(f"{path}: row {row['name']} is written twice")
            rows[row["name"]] = dict(row, own=part is configuration and bool(parts))
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
    if not corners:
        raise TableError(f"{path}: no corners")

    library = configuration.get("library", {})
    drawn = set(library.get("cells", [])) if library.get("layout") else set()
    drawn |= {cell["name"] for cell in configuration.get("cell", []) if cell.get("layout")}
    return {"name": name, "corners": corners, "rows": rows, "benches": benches, "drawn": drawn}


def configuration_of(argument, known):
    """NAME=PATH names its configuration; a bare path takes it from build/signoff/NAME/spec/values.csv."""
    if "=" in argument:
        name, path = argument.split("=", 1)
        if name not in known:
            raise TableError(f"no configuration signoff/{name}.toml")
        return name, Path(path)
    path = Path(argument)
    parts = path.resolve().parts
    if len(parts) >= 4 and parts[-4] == "signoff" and parts[-3] in known and parts[-2:] == ("spec", "values.csv"):
        return parts[-3], path
    return "oloramp", path


# VALUES

def parse_where(text, corners, path, number):
    """Corner, sample number (None for a nominal run) and any conditions of a "where" entry."""
    words = text.replace(",", " ").split()
    if not words or words[0] not in corners:
        match = re.fullmatch(r"(.+?)_sample_(\d+)", words[0]) if words else None
        if not match or match.group(1) not in corners:
            raise TableError(f"{path}: line {number}: no corner in {text!r}")
        words = [match.group(1), "sample", match.group(2)] + words[1:]
    corner, sample, conditions = words[0], None, []
    rest = words[1:]
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise TableError(f"{path}: line {number}: no sample number in {text!r}")
        sample, rest = int(rest[1]), rest[2:]
    if re.fullmatch(r"(sigma|mean|3sigma|sigma/mean) of \d+ samples", " ".join(rest)):
        return corner, sample, " ".join(rest)
    for word in rest:
        if not re.fullmatch(r"\w+=[-+\w.]+", word):
            raise TableError(f"{path}: line {number}: {word!r} in {text!r} is not a condition")
        conditions.append(word)
    return corner, sample, " ".join(conditions)


def read_values(path, configuration):
    """Every figure of one values.csv, checked against its configuration's rows and corners."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except csv.Error as error:
        raise TableError(f"{path}: {error}") from None
    if not lines or [word.strip() for word in lines[0]] != HEADER:
        raise TableError(f"{path}: the first line is not {','.join(HEADER)}")

    figures, seen = [], set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, word, unit, netlist = (field.strip() for field in fields)
        name = name.rsplit(":", 1)[-1]
        row = configuration["rows"].get(name)
        if row is None:
            raise TableError(f"{path}: line {number}: {configuration['name']} has no row {name!r}")
        if not word:
            raise TableError(f"{path}: line {number}: row {name} has no value")
        try:
            value = float(word)
        except ValueError:
            raise TableError(f"{path}: line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number}: row {name} is {word}")
        if unit != row.get("unit", ""):
            raise TableError(f"{path}: line {number}: row {name} in {unit!r}, its limit in {row.get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{path}: line {number}: netlist {netlist!r} is none of {', '.join(sorted(NETLISTS))}")
        corner, sample, conditions = parse_where(where, configuration["corners"], path, number)
        key = (name, corner, sample, conditions)
        if key in seen:
            raise TableError(f"{path}: line {number}: row {name} at {where} a second time")
        seen.add(key)
        figures.append({"configuration": configuration["name"], "row": name, "corner": corner,
                        "sample": sample, "conditions": conditions, "value": value, "netlist": netlist})
    return figures


def drawn_in_run(path, configuration):
    """Cells simulated from their layout: those of the run's netlists/ folder with no schematic netlist."""
    names = {file.name for file in (Path(path).parent.parent / "netlists").glob("*.spice")}
    if not names:
        return configuration["drawn"]
    return {name[:-len(".spice")] for name in names
            if not name.endswith(".schematic.spice") and name.replace(".spice", ".schematic.spice") not in names}


# SOURCE OF EACH FIGURE

def row_cell(row, configuration):
    """The row's own cell, or that of another row judging the same figure."""
    if row.get("cell"):
        return row["cell"]
    for other in configuration["rows"].values():
        if other["figure"] == row["figure"] and other.get("cell"):
            return other["cell"]
    return None


def source(row, netlists, configuration, drawn):
    bench = configuration["benches"].get(row["figure"].split(".")[0], {})
    command = bench.get("command", "").split()
    for script, name in COMMAND_SOURCES.items():
        if script in command:
            return name

    # signoff writes "schematic" when any block of the run is a schematic, so a drawn cell
    # among them is still named as extracted
    cell = row_cell(row, configuration)
    if cell in drawn and netlists <= {"configured", "extracted", "layout"}:
        return f"extracted {cell}"
    if cell in drawn and netlists == {"schematic"}:
        return f"extracted {cell}, other blocks schematic"
    if netlists == {"schematic"} or (netlists == {"configured"} and not drawn):
        return "schematic"
    if netlists <= {"extracted", "layout"}:
        return "extracted layout"
    raise TableError(f"row {row['name']}: cannot tell its netlist from {', '.join(sorted(netlists))}")


# FORMAT

def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        text = f"at least {number(row['min'])}{unit}"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    for key, levels in row.get("at", {}).items():
        levels = levels if isinstance(levels, list) else [levels]
        text += f", at {key} {' and '.join(str(level) for level in levels)}"
    return text


def parameter_text(row):
    about = row.get("about", row["name"])
    about = re.sub(r"^stretch:\s*", "", about)
    about = re.sub(r"\s*\([^()]*\)$", "", about)
    return about[:1].upper() + about[1:]


def row_text(row, configuration, several):
    text = f"`{row['name']}`"
    if several:
        text = f"{configuration['name']}: {text}"
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("own"):
        text += " (project row)"
    return text


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    """The sample nearest to failing: the largest under a max, the smallest over a min, and the
    largest magnitude where the row judges a statistic."""
    if row.get("statistic"):
        return max(values, key=abs)
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return min(values, key=lambda value: min(value - row["min"], row["max"] - value))


def judged(row, values):
    """The statistic that the row names, over its samples."""
    name = row["statistic"]
    if name == "mean":
        return statistics.fmean(values)
    if len(values) < 2:
        raise TableError(f"row {row['name']}: a {name} needs two samples or more")
    sigma = statistics.stdev(values)
    if name == "sigma":
        return sigma
    if name == "3sigma":
        return 3 * sigma
    if name == "sigma/mean" and statistics.fmean(values):
        return sigma / statistics.fmean(values)
    raise TableError(f"row {row['name']}: no {name} of its samples")


# TABLES

def tables(arguments, root=ROOT):
    known = {path.stem for path in (root / "signoff").glob("*.toml") if not path.stem.endswith(".limits")}
    configurations, figures, drawn, keys = {}, [], {}, set()
    sources = []
    for argument in arguments:
        name, path = configuration_of(argument, known)
        if name not in configurations:
            configurations[name] = read_configuration(name, root)
        read = read_values(path, configurations[name])
        if not read:
            raise TableError(f"{path}: no figures")
        drawn[name] = drawn.get(name, set()) | drawn_in_run(path, configurations[name])
        for figure in read:
            key = tuple(figure[field] for field in ("configuration", "row", "corner", "sample", "conditions"))
            if key in keys:
                raise TableError(f"{path}: row {figure['row']} at {figure['corner']} is in an earlier file too")
            keys.add(key)
        figures += read
        sources.append(f"{path} ({name})")

    corners = []
    for configuration in configurations.values():
        corners += [corner for corner in configuration["corners"] if corner not in corners]
    several = len(configurations) > 1

    groups = {}
    for figure in figures:
        groups.setdefault((figure["configuration"], figure["row"]), []).append(figure)
    order = [(name, row) for name, configuration in configurations.items() for row in configuration["rows"]]

    lines = [f"Figures from {', '.join(sources)}.", "",
             "| Row | Parameter | Limit | Figure from | " + " | ".join(corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    sampled = []
    for key in order:
        if key not in groups:
            continue
        configuration, row = configurations[key[0]], configurations[key[0]]["rows"][key[1]]
        group = groups[key]
        origin = source(row, {figure["netlist"] for figure in group}, configuration, drawn[key[0]])
        cells = []
        for corner in corners:
            here = [figure for figure in group if figure["corner"] == corner]
            nominal = [figure for figure in here if figure["sample"] is None]
            samples = [figure["value"] for figure in here if figure["sample"] is not None]
            words = [number(figure["value"]) + (f" ({figure['conditions']})" if figure["conditions"] else "")
                     for figure in nominal]
            if samples:
                if row.get("statistic"):
                    words.append(f"{number(judged(row, samples))} ({row['statistic']} of {len(samples)})")
                else:
                    words.append(f"{number(worst(row, samples))} (worst of {len(samples)})")
                sampled.append((key, corner, samples))
            if not words:
                words = ["no figure" if corner in row.get("corners", configuration["corners"]) else "n/a"]
            cells.append(", ".join(words))
        lines.append(f"| {row_text(row, configuration, several)} | {parameter_text(row)} | {limit_text(row)} "
                     f"| {origin} | " + " | ".join(cells) + " |")

    if sampled:
        lines += ["", "| Row | Corner | Samples | Worst | Mean | Sigma (n-1) | Samples within the limit |",
                  "|---|---|---|---|---|---|---|"]
        for key, corner, samples in sampled:
            configuration, row = configurations[key[0]], configurations[key[0]]["rows"][key[1]]
            counted = f"{len(samples)} of {row['samples']}" if "samples" in row else str(len(samples))
            sigma = number(statistics.stdev(samples)) if len(samples) > 1 else "one sample"
            if row.get("statistic"):
                inside = f"judged on the {row['statistic']}"
            else:
                inside = f"{sum(within(row, value) for value in samples)} of {len(samples)}"
            lines.append(f"| {row_text(row, configuration, several)} | {corner} | {counted} "
                         f"| {number(worst(row, samples))} | {number(statistics.fmean(samples))} | {sigma} "
                         f"| {inside} |")

    missing = [key for key in order if key not in groups]
    return lines, missing, configurations, several


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py",
                                     description="Results tables of the datasheet from signoff's spec/values.csv.")
    parser.add_argument("values", nargs="+", help="values.csv, or NAME=values.csv for signoff/NAME.toml")
    parser.add_argument("--every-row", action="store_true",
                        help="fail when a row of a configuration has no figure in the files")
    options = parser.parse_args(argv)

    lines, missing, configurations, several = tables(options.values)
    if missing and options.every_row:
        names = ", ".join(f"{name}:{row}" for name, row in missing)
        raise TableError(f"no figure for {names}")
    if missing:
        lines += ["", "Rows with no figure in these files:", ""]
        for name, row in missing:
            configuration = configurations[name]
            lines.append(f"- {row_text(configuration['rows'][row], configuration, several)}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        sys.exit(f"datasheet_tables: {error}")
