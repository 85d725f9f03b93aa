"""Figures from the final reports of the sequencer's OpenROAD flow"""

import json
import math
import re
from pathlib import Path

from .measure import MeasurementError

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} reads {text!r}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"{what} reads {text!r}, not a count")
    return int(text)


def sections(text):
    """The sections of a report_metrics report as {title: body}, each title given once."""
    found = {}
    for block in re.split(r"^=+\s*$", text, flags=re.M)[1:]:
        parts = re.split(r"^-+\s*$", block, maxsplit=1, flags=re.M)
        if len(parts) != 2:
            raise MeasurementError(f"a section has no title rule: {block.strip()[:60]!r}")
        title = parts[0].strip()
        if title in found:
            raise MeasurementError(f"section {title!r} appears twice")
        found[title] = parts[1]
    return found


def section(found, title):
    if title not in found:
        raise MeasurementError(f"no section {title!r}")
    return found[title]


def setup_slack(found, stage="finish"):
    """Worst setup slack in ns over every corner, from report_worst_slack."""
    body = section(found, f"{stage} report_worst_slack")
    lines = re.findall(r"^worst slack max (\S+)\s*$", body, re.M)
    if len(lines) != 1:
        raise MeasurementError(f"{stage} report_worst_slack has {len(lines)} lines of worst slack max")
    return number(lines[0], "worst slack max")


def hold_slack(found, stage="finish"):
    """Worst hold slack in ns: the least slack of the worst path of each group in report_checks -path_delay min."""
    body = section(found, f"{stage} report_checks -path_delay min")
    slacks = []
    for text, verdict in SLACK_LINE.findall(body):
        value = number(text, "a hold slack")
        if (value < 0 and verdict == "MET") or (value > 0 and verdict == "VIOLATED"):
            raise MeasurementError(f"hold slack {text} is marked {verdict}")
        slacks.append(value)
    if not slacks:
        raise MeasurementError(f"{stage} report_checks -path_delay min lists no path")
    return min(slacks)


def drv_violations(found, stage="finish"):
    """Slew, capacitance and fanout violations as {kind: count}."""
    result = {}
    for kind, title in (("slew", "max_slew_violation_count"), ("cap", "max_cap_violation_count"),
                        ("fanout", "max_fanout_violation_count")):
        body = section(found, f"{stage} {title}")
        lines = re.findall(rf"^max {kind} violation count (\S+)\s*$", body, re.M)
        if len(lines) != 1:
            raise MeasurementError(f"{stage} {title} has {len(lines)} count lines")
        result[kind] = count(lines[0], f"max {kind} violation count")
    return result


def route_drc_violations(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    found = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not found:
        raise MeasurementError(f"the routing DRC report has text but no violation: {text.strip()[:60]!r}")
    return found


def antenna_violations(metrics):
    """Nets that break the antenna rule after detailed routing, from the route stage's metrics."""
    key = "detailedroute__antenna__violating__nets"
    if key not in metrics:
        raise MeasurementError(f"the route metrics have no {key}")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasurementError(f"{key} reads {value!r}, not a count")
    return value


def klayout_violations(text):
    """The count that the flow's make drc writes from KLayout's report."""
    return count(text.strip(), "the KLayout DRC count")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def figures(reports, logs):
    """setup_slack_ns, hold_slack_ns and violations of a finished run, with the parts of the count."""
    found = sections(read(Path(reports) / "6_finish.rpt"))
    try:
        metrics = json.loads(read(Path(logs) / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"5_2_route.json is not JSON: {error}") from None
    parts = {"route_drc": route_drc_violations(read(Path(reports) / "5_route_drc.rpt")),
             "antenna": antenna_violations(metrics),
             "klayout_drc": klayout_violations(read(Path(reports) / "6_drc_count.rpt"))}
    parts.update(drv_violations(found))
    return {"setup_slack_ns": setup_slack(found), "hold_slack_ns": hold_slack(found),
            "violations": sum(parts.values())}, parts
