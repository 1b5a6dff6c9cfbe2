"""The sequencer flow's figures from its reports: python3 flow/report.py FOLDER.

FOLDER is the one flow/run.sh worked in. Prints violations (routing DRC, antenna nets and
unrouted nets), and the worst setup and hold slack over the slow and fast corners. A
missing report, a line it cannot read or a missing corner stops it with no figure.
"""
import re
import sys
from pathlib import Path

DESIGN = Path("sky130hd/seq/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"-?\d+(?:\.\d+)?"


class Unreadable(Exception):
    pass


def text(path):
    if not path.is_file():
        raise Unreadable(f"{path}: missing")
    return path.read_text(errors="replace")


# FINAL REPORT
def final(path):
    """{(corner, check): slack in ns} and the unrouted net count, from final.tcl's report."""
    slacks, unrouted = {}, None
    for number, line in enumerate(text(path).split("\n"), 1):
        if not line.strip():
            continue
        slack = re.fullmatch(rf"corner (\w+) (\w+)_slack_ns ({NUMBER})", line.strip())
        nets = re.fullmatch(r"unrouted_nets (\d+)", line.strip())
        if slack and slack[1] in CORNERS and slack[2] in CHECKS and slack.group(1, 2) not in slacks:
            value = float(slack[3])
            # An unconstrained corner gives OpenSTA's infinite slack.
            if abs(value) > 1e6:
                raise Unreadable(f"{path}:{number}: {slack[1]} {slack[2]} has no constrained path")
            slacks[slack.group(1, 2)] = value
        elif nets and unrouted is None:
            unrouted = int(nets[1])
        else:
            raise Unreadable(f"{path}:{number}: unread line {line.strip()!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise Unreadable(f"{path}: no slack for {', '.join(missing)}")
    if unrouted is None:
        raise Unreadable(f"{path}: no unrouted net count")
    return slacks, unrouted


# ROUTING DRC
def drc(report, log):
    """Violations in the detailed router's report, which must agree with its log's last count."""
    entries, part = 0, None
    for number, line in enumerate(text(report).split("\n"), 1):
        if not line.strip():
            continue
        if re.fullmatch(r"violation type: \S.*", line):
            entries, part = entries + 1, "type"
        elif part == "type" and re.fullmatch(r"\s+srcs:.*", line):
            part = "srcs"
        elif part == "srcs" and re.fullmatch(rf"\s+bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+", line):
            part = None
        else:
            raise Unreadable(f"{report}:{number}: unread line {line.strip()!r}")
    if part is not None:
        raise Unreadable(f"{report}: the last violation is cut short")
    routed = text(log)
    if "[INFO DRT-0198] Complete detail routing." not in routed:
        raise Unreadable(f"{log}: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\] +Number of violations = (\d+)\.$", routed, re.M)
    if not counts:
        raise Unreadable(f"{log}: no violation count of the detailed router")
    if int(counts[-1]) != entries:
        raise Unreadable(f"{report} lists {entries} violations, the router's log {counts[-1]}")
    return entries


# ANTENNAS
def antennas(log):
    """Nets that break the antenna rule at the last check after routing."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text(log), re.M)
    if not found:
        raise Unreadable(f"{log}: no antenna check")
    return int(found[-1])


def main(folder):
    reports, logs = folder / "reports" / DESIGN, folder / "logs" / DESIGN
    slacks, unrouted = final(reports / "final.rpt")
    routing = drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antenna = antennas(logs / "5_2_route.log")
    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns")
    print(f"routing DRC {routing}, antenna nets {antenna}, unrouted nets {unrouted}")
    print(f"violations = {routing + antenna + unrouted}")
    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 flow/report.py FOLDER")
    try:
        main(Path(sys.argv[1]))
    except Unreadable as error:
        sys.exit(f"report.py: {error}")
