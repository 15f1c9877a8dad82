# Flow report readers

import math
import re
from pathlib import Path

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+"),
)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def count(word, where):
    if not re.fullmatch(r"\d+", word):
        raise ReportError(f"{where}: '{word}' is no count")
    return int(word)


def drc_count(text):
    """Violations in a detailed-route DRC report. An empty report holds none."""
    violations = boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        kind = next((index for index, pattern in enumerate(DRC_LINES) if pattern.fullmatch(line)), None)
        if kind is None:
            raise ReportError(f"DRC report line {number} is not in the router's form: {line.strip()[:80]}")
        violations += kind == 0
        boxes += kind == 2
    if boxes != violations:
        raise ReportError(f"DRC report has {violations} violations but {boxes} boxes")
    return violations


def route_log_count(text):
    """The router's own count after its last iteration."""
    found = ROUTE_COUNT.findall(text)
    if not found:
        raise ReportError("route log has no violation count")
    return count(found[-1], "route log")


def antenna_count(text):
    found = ANTENNA_NETS.findall(text)
    if len(found) != 1:
        raise ReportError(f"antenna log has {len(found)} net counts, not one")
    return count(found[0], "antenna log")


def worst_slack(text):
    """Worst setup and hold slack in ns, from report_worst_slack -max and -min."""
    found = {}
    for side, word in WORST_SLACK.findall(text):
        if side in found:
            raise ReportError(f"timing report has two worst {side} slacks")
        try:
            found[side] = float(word)
        except ValueError:
            raise ReportError(f"worst {side} slack '{word}' is no number") from None
        if not math.isfinite(found[side]):
            raise ReportError(f"worst {side} slack is {word}: no path is timed")
    missing = {"max", "min"} - found.keys()
    if missing:
        raise ReportError(f"timing report lacks the worst {' and '.join(sorted(missing))} slack")
    return found["max"], found["min"]


def figures(drc_report, route_log, antenna_log, timing_logs):
    """The bench's figures from the final reports, with timing_logs mapping each corner to its log."""
    routing = drc_count(read_text(drc_report))
    logged = route_log_count(read_text(route_log))
    if routing != logged:
        raise ReportError(f"DRC report lists {routing} violations, the route log counts {logged}")
    result = {"violations": routing + antenna_count(read_text(antenna_log))}
    for corner, log in timing_logs.items():
        result[f"slack_{corner}_ns"] = min(worst_slack(read_text(log)))
    return result
