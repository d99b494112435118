"""Figures read from the reports of the ORFS flow and of flow/timing.tcl."""

import re
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def matched_lines(text, marker, pattern, what):
    """Every line holding the marker, each of which must match the pattern in full."""
    matches = []
    for line in text.splitlines():
        if marker not in line:
            continue
        match = re.fullmatch(pattern, line.strip())
        if match is None:
            raise ReportError(f"unread line in the {what}: {line.strip()!r}")
        matches.append(match)
    return matches


def one_value(text, marker, pattern, what):
    matches = matched_lines(text, marker, pattern, what)
    if len(matches) != 1:
        raise ReportError(f"the {what} gives {len(matches)} lines '{marker}', not one")
    return matches[0].group(1)


# detailed routing

def route_violations(log, drc_report):
    """DRC count after the last pass of the detailed router, checked against its DRC report."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the routing log does not reach the end of detailed routing")
    counts = matched_lines(log, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                           "routing log")
    if not counts:
        raise ReportError("the routing log gives no count of DRC violations")
    count = int(counts[-1].group(1))
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise ReportError(f"the routing log counts {count} DRC violations but its report lists {listed}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule at the last check_antennas of the routing step."""
    nets = matched_lines(log, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                         "routing log")
    if not nets:
        raise ReportError("the routing log gives no antenna check")
    return int(nets[-1].group(1))


# final report

FINISH_CHECKS = ("max slew", "max fanout", "max cap", "setup", "hold")


def finish_violations(report):
    """Violation counts of the flow's final report, by check."""
    counts = {}
    for check in FINISH_CHECKS:
        marker = f"{check} violation count"
        counts[check] = int(one_value(report, marker, rf"{marker} (\d+)", "final report"))
    return counts


def flow_violations(route_log, drc_report, finish_report):
    """Routing DRC, antenna and final-report violations, with their sum."""
    parts = {"routing DRC": route_violations(route_log, drc_report),
             "antenna": antenna_violations(route_log)}
    parts.update(finish_violations(finish_report))
    return sum(parts.values()), parts


# one corner's timing

def worst_slacks(log):
    """Worst setup and hold slack in ns from report_worst_slack, recovery and removal included."""
    setup = float(one_value(log, "worst slack max", rf"worst slack max ({NUMBER})", "timing log"))
    hold = float(one_value(log, "worst slack min", rf"worst slack min ({NUMBER})", "timing log"))
    return setup, hold


def standard_cells(log):
    """Standard-cell count and area in um2, fill cells left out."""
    count = int(one_value(log, "standard cell count", r"standard cell count (\d+)", "timing log"))
    area = float(one_value(log, "standard cell area", rf"standard cell area um2 ({NUMBER})",
                           "timing log"))
    if count <= 0 or area <= 0:
        raise ReportError(f"the timing log gives {count} standard cells of {area} um2")
    return count, area
