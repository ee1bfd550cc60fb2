"""Figures of the routed control logic from the flow's own reports and the corner timing logs."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2") / "spelf_ctrl" / "base"

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


class ReportError(Exception):
    pass


def parse_timing(text, corner):
    """Worst setup and hold slack, in ns, from one corner's timing log."""
    slack = {}
    seen_corner = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith(("Warning", "Error")):
            raise ReportError(f"line {number}: timing is incomplete: {line}")
        if line.startswith("corner"):
            if line != f"corner {corner}":
                raise ReportError(f"line {number}: expected corner {corner}, found '{line}'")
            seen_corner = True
        elif line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"line {number}: unparsed slack line '{line}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"line {number}: slack is not a number: '{line}'") from None
            if not math.isfinite(value):
                raise ReportError(f"line {number}: slack is not finite, nothing is constrained: '{line}'")
            kind = match.group(1)
            if kind in slack:
                raise ReportError(f"line {number}: second worst {kind} slack")
            slack[kind] = value
    if not seen_corner:
        raise ReportError(f"no corner line for {corner}")
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"no worst {kind} slack at the {corner} corner")
    return slack["max"], slack["min"]


def worst(timings):
    """Worst setup and hold slack over (setup, hold) pairs, each from its own corner."""
    if not timings:
        raise ReportError("no corner was timed")
    return min(setup for setup, _ in timings), min(hold for _, hold in timings)


def parse_route(log_text, drc_text):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    counts = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if "Number of violations" in line:
            match = ROUTE_COUNT.match(line.strip())
            if not match:
                raise ReportError(f"line {number}: unparsed violation count '{line.strip()}'")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError("the detailed router did not complete")
    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if listed == 0 and drc_text.strip():
        raise ReportError("the DRC report holds text but lists no violation")
    if listed != counts[-1]:
        raise ReportError(f"the router's log gives {counts[-1]} violations and its DRC report lists {listed}")
    return counts[-1]


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def figures(work):
    work = Path(work)
    timings = [parse_timing(read(work / f"sta_{corner}.log"), corner) for corner in CORNERS]
    setup, hold = worst(timings)
    violations = parse_route(
        read(work / "logs" / DESIGN / "5_2_route.log"),
        read(work / "reports" / DESIGN / "5_route_drc.rpt"),
    )
    return setup, hold, violations


def main(argv):
    if len(argv) != 2:
        print("usage: report.py BUILD_FLOW_DIR", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(argv[1])
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
