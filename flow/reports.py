"""Figures of the OpenROAD flow's final reports for the flow bench."""

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "power_w")

# OpenSTA reports an unconstrained worst slack as about 1e30.
NO_PATH = 1e6

DRC_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
CORNER_LINE = re.compile(r"^corner (\S+) (\S+) (\S+)$")
COUNT_LINE = re.compile(r"^(unrouted_nets|antenna_nets) (\S+)$")


class ReportError(Exception):
    pass


def report_folder(work_home, design="adapt", platform="ihp-sg13g2", variant="base"):
    return Path(work_home) / "reports" / platform / design / variant


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report not found")
    return path.read_text()


def drc_violations(text):
    """Markers left by the detailed router; it writes an empty report when clean."""
    if not text.strip():
        return 0
    count = len(DRC_MARKER.findall(text))
    if count == 0:
        raise ReportError("DRC report holds text but no 'violation type:' marker")
    return count


def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{name}: {text} is not finite")
    return value


def _count(text, name):
    value = _number(text, name)
    if value < 0 or value != int(value):
        raise ReportError(f"{name}: {text} is not a count")
    return int(value)


def corner_figures(text, corners=CORNERS):
    """Per-corner slack and power, and the final counts, from 6_corners.rpt."""
    figures = {corner: {} for corner in corners}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if match:
            corner, name, value = match.groups()
            if corner not in figures:
                raise ReportError(f"line {number}: unknown corner '{corner}'")
            if name not in CORNER_FIGURES:
                raise ReportError(f"line {number}: unknown figure '{name}'")
            if name in figures[corner]:
                raise ReportError(f"line {number}: {corner} {name} given twice")
            figures[corner][name] = _number(value, f"{corner} {name}")
            continue
        match = COUNT_LINE.match(line)
        if match:
            name, value = match.groups()
            if name in counts:
                raise ReportError(f"line {number}: {name} given twice")
            counts[name] = _count(value, name)
            continue
        raise ReportError(f"line {number}: cannot read '{line}'")

    for corner in corners:
        for name in CORNER_FIGURES:
            if name not in figures[corner]:
                raise ReportError(f"{corner} {name} is missing")
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if abs(figures[corner][name]) >= NO_PATH:
                raise ReportError(f"{corner} {name}: no constrained path")
    for name in ("unrouted_nets", "antenna_nets"):
        if name not in counts:
            raise ReportError(f"{name} is missing")
    return figures, counts


def figures(folder, corners=CORNERS):
    """Every figure that the flow bench prints, from the flow's report folder."""
    folder = Path(folder)
    drc = drc_violations(read(folder / "5_route_drc.rpt"))
    per_corner, counts = corner_figures(read(folder / "6_corners.rpt"), corners)

    result = {
        "drc_violations": drc,
        "antenna_violations": counts["antenna_nets"],
        "unrouted_nets": counts["unrouted_nets"],
    }
    result["violations"] = drc + counts["antenna_nets"] + counts["unrouted_nets"]
    for corner in corners:
        result[f"setup_slack_{corner}_ns"] = per_corner[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = per_corner[corner]["hold_slack_ns"]
        result[f"power_{corner}_uw"] = per_corner[corner]["power_w"] * 1e6
    result["setup_slack_ns"] = min(per_corner[c]["setup_slack_ns"] for c in corners)
    result["hold_slack_ns"] = min(per_corner[c]["hold_slack_ns"] for c in corners)
    result["power_uw"] = max(per_corner[c]["power_w"] for c in corners) * 1e6
    return result
