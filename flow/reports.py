"""Figures read from the flow's reports and from our own OpenROAD steps."""

import json
import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"report {path} is missing")
    return path.read_text()


def route_violations(text, source="route DRC report"):
    """Violations in a detailed router's DRC report, which is empty when the routing is clean."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type\s*:", text, re.MULTILINE))
    if count == 0:
        raise ReportError(f"{source} holds text but no 'violation type' entry")
    return count


def corner_slacks(text, source="timing report"):
    """Worst setup (max) and hold (min) slack of each corner, from report_worst_slack per corner."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"corner (\S+)", line)
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise ReportError(f"{source}: corner {corner} appears twice")
            slacks[corner] = {}
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
        if match:
            if corner is None:
                raise ReportError(f"{source}: slack before any corner: {line!r}")
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in slacks[corner]:
                raise ReportError(f"{source}: two {kind} slacks at corner {corner}")
            slacks[corner][kind] = float(match.group(2))
            continue
        if line.lower().startswith("worst slack"):
            raise ReportError(f"{source}: cannot parse {line!r}")

    if not slacks:
        raise ReportError(f"{source} names no corner")
    for name, values in slacks.items():
        for kind in ("setup", "hold"):
            if kind not in values:
                raise ReportError(f"{source}: no {kind} slack at corner {name}")
    return slacks


def worst_slacks(slacks, corners):
    """Worst setup and hold slack over the named corners, each of which must be present."""
    missing = [name for name in corners if name not in slacks]
    if missing:
        raise ReportError(f"no slack for corner {', '.join(missing)}")
    setup = min(slacks[name]["setup"] for name in corners)
    hold = min(slacks[name]["hold"] for name in corners)
    return setup, hold


def total_power_uw(text, source="power report"):
    """Total power in uW from the Total row of OpenSTA's report_power (in watts)."""
    rows = [line for line in text.splitlines() if line.strip().startswith("Total")]
    if len(rows) != 1:
        raise ReportError(f"{source}: expected one Total row, found {len(rows)}")
    fields = rows[0].split()
    try:
        internal, switching, leakage, total = (float(value) for value in fields[1:5])
    except ValueError:
        raise ReportError(f"{source}: cannot parse {rows[0].strip()!r}") from None
    values = (internal, switching, leakage, total)
    if not all(math.isfinite(value) for value in values):
        raise ReportError(f"{source}: cannot parse {rows[0].strip()!r}")
    if min(values) < 0:
        raise ReportError(f"{source}: negative power in {rows[0].strip()!r}")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise ReportError(f"{source}: Total row does not add up: {rows[0].strip()!r}")
    return total * 1e6


def conversion_count(text, source="activity run"):
    """COUNT at DONE from the power testbench's one line 'count = N swapped = B time_us = T'."""
    rows = re.findall(r"^count = (\S+) swapped = (\S+) time_us = (\S+)\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"{source}: expected one count line, found {len(rows)}")
    try:
        return int(rows[0][0])
    except ValueError:
        raise ReportError(f"{source}: cannot parse the count {rows[0][0]!r}") from None


def route_metric(text, source="route metrics"):
    """The detailed router's final violation count from its metrics JSON."""
    try:
        metrics = json.loads(text)
        count = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{source} holds no detailedroute__route__drc_errors") from None
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{source}: cannot parse the violation count {count!r}")
    return count
