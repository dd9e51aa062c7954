"""Figures of the sequencer's OpenROAD flow: worst slacks over the corners and the router's DRC count."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RESULTS = Path("results/ihp-sg13g2/sar_logic/base")
REPORTS = Path("reports/ihp-sg13g2/sar_logic/base")
LOGS = Path("logs/ihp-sg13g2/sar_logic/base")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(ValueError):
    pass


def corner_slacks(text, corner):
    """Setup and hold slack in ns from one corner's OpenSTA log (report_worst_slack -max, then -min)."""
    loaded = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if loaded != [corner]:
        raise FlowError(f"the {corner} timing log names corners {loaded}, not exactly {corner}")
    slacks = {}
    for side in ("max", "min"):
        lines = re.findall(rf"^worst slack {side}\s+(.*?)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"the {corner} timing log has {len(lines)} 'worst slack {side}' lines, not one")
        if not re.fullmatch(NUMBER, lines[0]):
            raise FlowError(f"the {corner} corner's worst {side} slack reads '{lines[0]}', not a number")
        slacks[side] = float(lines[0])
    return slacks["max"], slacks["min"]


def worst_slacks(by_corner):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in by_corner.values()), min(hold for _, hold in by_corner.values())


def route_violations(report, log):
    """Violations in the router's final DRC report, which must agree with the last count in its log."""
    entries = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line and not line.startswith((" ", "\t")):
            raise FlowError(f"the DRC report has an unknown line: {line!r}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed router's log has no final violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the DRC report lists {entries} violations, the router's log {counts[-1]}")
    return entries


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path} can't be read: {error.strerror}") from error


def figures(work):
    """The three figures of a finished run under the work folder."""
    work = Path(work)
    by_corner = {corner: corner_slacks(read(work / f"sta_{corner}.log"), corner) for corner in CORNERS}
    setup, hold = worst_slacks(by_corner)
    violations = route_violations(read(work / REPORTS / "5_route_drc.rpt"), read(work / LOGS / "5_2_route.log"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m livtri.flow WORK_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
