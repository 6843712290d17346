import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
ROUTE_LOG = WORK / "logs" / "sky130hd" / "mrss_control" / "base" / "5_2_route.log"
ANNOTATED_GROUPS = ("register_clock", "register_output", "gate_clock")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def number(word, what):
    try:
        return float(word)
    except ValueError:
        raise FlowError(f"{what}: {word!r} is not a number") from None


def worst_slack(text, kind):
    """The worst of the `worst slack max|min` lines of a report, in ns."""
    values = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", text)
    if not values:
        raise FlowError(f"no worst {kind} slack in the report")
    return min(number(value, f"{kind} slack") for value in values)


def route_violations(text):
    """Violations left by the last pass of the detailed router."""
    if "Complete detail routing" not in text:
        raise FlowError("detailed routing did not complete")
    values = re.findall(r"(?m)Number of violations = (\S+?)\.?\s*$", text)
    if not values:
        raise FlowError("no violation count after detailed routing")
    if not re.fullmatch(r"\d+", values[-1]):
        raise FlowError(f"violation count {values[-1]!r} is not a count")
    return int(values[-1])


def total_power(text):
    """Total power of OpenROAD's report_power, in W."""
    rows = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text)
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} total rows in the power report")
    internal, switching, leakage, total = (number(word, "power") for word in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power total {total} does not add up")
    return total


def annotation(text):
    """Pins of each group, and how many took their activity from the dump or the ungated clock.

    Every clock pin of a register or a clock gate must be one or the other, since
    a defaulted clock pin would hide what the gates save.
    """
    found = {}
    for group in ANNOTATED_GROUPS:
        rows = re.findall(rf"(?m)^{group} pins (\d+) vcd (\d+) clock (\d+)\s*$", text)
        if len(rows) != 1:
            raise FlowError(f"{group}: {len(rows)} annotation lines")
        pins, dumped, clocked = (int(word) for word in rows[0])
        if pins == 0 or dumped + clocked > pins:
            raise FlowError(f"{group}: {dumped} + {clocked} of {pins} pins")
        if group != "register_output" and dumped + clocked != pins:
            raise FlowError(f"{group}: {pins - dumped - clocked} of {pins} pins defaulted")
        found[group] = (pins, dumped, clocked)
    rows = re.findall(r"(?m)^vcd\s+(\d+)\s*$", text)
    if len(rows) != 1:
        raise FlowError("no count of annotated pins")
    found["vcd"] = int(rows[0])
    return found


def columns(text):
    values = re.findall(r"(?m)^columns (\d+)\s*$", text)
    if len(values) != 1 or int(values[0]) == 0:
        raise FlowError("no column count in the power report")
    return int(values[0])


def main():
    start = time.monotonic()
    run = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT)
    if run.returncode != 0:
        raise FlowError(f"{SCRIPT} failed with status {run.returncode}")
    minutes = (time.monotonic() - start) / 60

    setup = worst_slack(read(WORK / "setup.rpt"), "max")
    hold = worst_slack(read(WORK / "hold.rpt"), "min")
    violations = route_violations(read(ROUTE_LOG))
    power_report = read(WORK / "power.rpt")
    annotated = annotation(power_report)
    per_column = total_power(power_report) / columns(power_report) * 1e6

    summary = ", ".join(f"{group} {pins} pins, {dumped} from the dump, {clocked} from the clock"
                        for group, (pins, dumped, clocked) in
                        ((group, annotated[group]) for group in ANNOTATED_GROUPS))
    print(f"flow: {minutes:.1f} minutes; {annotated['vcd']} pins annotated; {summary}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_uw_per_column = {per_column:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
