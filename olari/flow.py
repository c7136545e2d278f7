"""Figures of the controller's run through the stock OpenROAD flow and OpenSTA."""

import math
import re
import sys
from pathlib import Path

from olari.post import run

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")

ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
DRC_RECORD = re.compile(r"^\s*violation type:", re.M)

# OpenSTA reports an unconstrained design with a slack of about 1e30
UNTIMED_NS = 1e6


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text()


def last_count(pattern, log, what):
    counts = pattern.findall(log)
    if not counts:
        raise ValueError(f"the route log has no {what} count")
    return int(counts[-1])


def drc_violations(report, log):
    """Detailed-route violations: the records of the DRC report, which must agree with the router's last count."""
    records = len(DRC_RECORD.findall(report))
    if report.strip() and records == 0:
        raise ValueError("the detailed-route DRC report holds no violation record")
    count = last_count(ROUTE_VIOLATIONS, log, "detailed-route violation")
    if count != records:
        raise ValueError(f"the route log counts {count} DRC violations and the DRC report {records}")
    return count


def antenna_violations(report, log):
    """Nets that break the antenna rule at the last check after routing; the report is empty exactly when none do."""
    count = last_count(ANTENNA_NETS, log, "antenna")
    if (count == 0) != (not report.strip()):
        raise ValueError(f"the route log counts {count} antenna violations, but the antenna report "
                         f"is {'empty' if not report.strip() else 'not empty'}")
    return count


def read_sta(text):
    """One corner's 'key value' report, as flow/sta.tcl writes it."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"timing report line {number} is not 'key value': {line!r}")
        key, value = fields
        if key in values:
            raise ValueError(f"timing report gives {key} twice")
        if key == "corner":
            values[key] = value
            continue
        if key not in SLACKS + ELECTRICAL:
            raise ValueError(f"timing report line {number} has an unknown key {key}")
        try:
            values[key] = float(value)
        except ValueError:
            raise ValueError(f"timing report: {key} is not a number: {value!r}") from None
        if not math.isfinite(values[key]) or abs(values[key]) > UNTIMED_NS:
            raise ValueError(f"timing report: {key} = {value}, so no path was timed")
        if key in ELECTRICAL and (values[key] < 0 or values[key] != int(values[key])):
            raise ValueError(f"timing report: {key} = {value} is not a count")
    missing = [key for key in ("corner",) + SLACKS + ELECTRICAL if key not in values]
    if missing:
        raise ValueError(f"timing report lacks {', '.join(missing)}")
    return values


def summary(drc, antenna, corners):
    """Violations summed over the flow's reports and every corner, and the worst slack of all corners."""
    names = sorted(corner["corner"] for corner in corners)
    if names != sorted(CORNERS):
        raise ValueError(f"timing reports for corners {', '.join(names) or 'none'}, expected {', '.join(CORNERS)}")
    figures = {
        "violations": drc + antenna + sum(int(corner[key]) for corner in corners for key in ELECTRICAL),
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "drc_violations": drc,
        "antenna_violations": antenna,
    }
    for corner in corners:
        figures[f"setup_slack_{corner['corner']}_ns"] = corner["setup_slack_ns"]
        figures[f"hold_slack_{corner['corner']}_ns"] = corner["hold_slack_ns"]
        figures[f"electrical_violations_{corner['corner']}"] = sum(int(corner[key]) for key in ELECTRICAL)
    return figures


def main():
    if len(sys.argv) < 3:
        raise ValueError("usage: python3 -m olari.flow WORK_HOME STA_REPORT...")
    base = Path("ihp-sg13g2", "column_ctrl", "base")
    work = Path(sys.argv[1])
    route_log = read_text(work / "logs" / base / "5_2_route.log")
    drc = drc_violations(read_text(work / "reports" / base / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(read_text(work / "reports" / base / "drt_antennas.log"), route_log)
    corners = [read_sta(read_text(path)) for path in sys.argv[2:]]
    for name, value in summary(drc, antenna, corners).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    run(main)
