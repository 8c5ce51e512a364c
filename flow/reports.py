"""Flow and sign-off timing reports"""

import math
import re

PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")

CORNER = re.compile(r"^corner (\S+)$", re.M)
TIME_UNIT = re.compile(r"^\s*time 1(\S+)$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
POWER_HEADER = re.compile(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", re.M)
USAGE_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+\.\d+)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.M)
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.M)


class ReportError(RuntimeError):
    pass


def one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one {what}, found {len(found)}")
    return found[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}, so nothing was timed")
    return value


def worst_slack_ps(text, kind):
    """Worst slack of one session's report_worst_slack -max or -min, in ps."""
    found = [value for which, value in WORST_SLACK.findall(text) if which == kind]
    if len(found) != 1:
        raise ReportError(f"expected one worst {kind} slack, found {len(found)}")
    return number(found[0], f"worst {kind} slack")


def total_power_mw(text):
    """Total of report_power's table, checked against its parts, in mW."""
    one(POWER_HEADER, text, "power table header in watts")
    parts = [number(value, "power") for value in one(POWER_TOTAL, text, "power total row")]
    internal, switching, leakage, total = parts
    if not math.isclose(internal + switching + leakage, total, rel_tol=2e-3, abs_tol=1e-12):
        raise ReportError(f"power parts {internal:g} + {switching:g} + {leakage:g} W do not add up to {total:g} W")
    return total * 1e3


def cell_count(text):
    """Cells of report_cell_usage less fill, taps and end caps."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise ReportError(f"expected one cell type report, found {len(starts)}")
    counts = {}
    for line in lines[starts[0] + 1:]:
        match = USAGE_ROW.match(line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    total = counts.pop("Total", None)
    if total is None:
        raise ReportError("the cell type report has no total")
    if not counts or sum(counts.values()) != total:
        raise ReportError(f"cell types add up to {sum(counts.values())}, not to the total {total}")
    return total - sum(counts.get(name, 0) for name in PHYSICAL_ONLY)


def corner_figures(text, corner):
    """Setup and hold slack, power and cells from the sign-off timing session of one corner."""
    named = one(CORNER, text, "corner line")
    if named != corner:
        raise ReportError(f"report is for corner {named}, not {corner}")
    unit = one(TIME_UNIT, text, "time unit")
    if unit != "ps":
        raise ReportError(f"time unit is 1{unit}, not 1ps")
    return {
        "setup_slack_ps": worst_slack_ps(text, "max"),
        "hold_slack_ps": worst_slack_ps(text, "min"),
        "power_mw": total_power_mw(text),
        "cells": cell_count(text),
    }


def worst_of(corners):
    """Least slack, most power and the cell count over the corners' figures."""
    if len(corners) < 2:
        raise ReportError(f"need the slow and fast corners, got {sorted(corners)}")
    counts = {figures["cells"] for figures in corners.values()}
    if len(counts) != 1:
        raise ReportError(f"corners count different cells: {sorted(counts)}")
    return {
        "setup_slack_ps": min(figures["setup_slack_ps"] for figures in corners.values()),
        "hold_slack_ps": min(figures["hold_slack_ps"] for figures in corners.values()),
        "power_mw": max(figures["power_mw"] for figures in corners.values()),
        "cells": counts.pop(),
    }


def route_violations(text):
    """Violations left by the detailed router, and nets that break the antenna rule after it."""
    if not ROUTED.search(text):
        raise ReportError("the route log does not say that detail routing completed")
    drc = VIOLATIONS.findall(text)
    if not drc:
        raise ReportError("the route log gives no violation count")
    antenna = ANTENNA.findall(text)
    if not antenna:
        raise ReportError("the route log gives no antenna check")
    return int(drc[-1]) + int(antenna[-1])
