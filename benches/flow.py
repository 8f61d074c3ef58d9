#!/usr/bin/env python3
"""Routing violations and per-library slacks of the routed band search."""
import re
import sys
from pathlib import Path

SUBDIR = "ihp-sg13g2/oravo/base"
NUMBER = r"(-?\d+(?:\.\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def last_match(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"no {what} found")
    return found[-1]


def violations(work):
    log = read(work / "logs" / SUBDIR / "5_2_route.log")
    drc = read(work / "reports" / SUBDIR / "5_route_drc.rpt")

    # The report is empty when routing is clean, so its count is held
    # against the router's own last count in the log.
    routed = int(last_match(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "router violation count"))
    listed = len(re.findall(r"^violation type:", drc, re.M))
    if listed != routed:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the route log says {routed}")

    antenna = int(last_match(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check"))
    return routed + antenna


def slack(work, library, side):
    text = read(work / "reports" / SUBDIR / f"sta_{library}.rpt")
    if not re.search(rf"^library {library}$", text, re.M):
        raise ReportError(f"sta_{library}.rpt has no 'library {library}' line")
    lines = [line for line in text.splitlines() if line.startswith(f"worst slack {side}")]
    if len(lines) != 1:
        raise ReportError(f"sta_{library}.rpt has {len(lines)} 'worst slack {side}' lines")
    match = re.fullmatch(rf"worst slack {side} {NUMBER}", lines[0].strip())
    if not match:
        raise ReportError(f"sta_{library}.rpt: cannot read '{lines[0]}'")
    return float(match.group(1))


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
    try:
        figures = {
            "violations": violations(work),
            "setup_slack_ns": slack(work, "slow", "max"),
            "hold_slack_ns": slack(work, "fast", "min"),
        }
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
