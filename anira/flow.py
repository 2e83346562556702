import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (\S+)$")
LARGEST_SLACK_NS = 1e4    # OpenSTA gives about 1e30 where no path is constrained
STOCK_TOLERANCE_NS = 1e-3


class FlowReportError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path} gives {key} as {value!r}")
    return value


def route_violations(path):
    """Violations left by the detailed router, from its metrics file (5_2_route.json)."""
    count = metric(read_metrics(path), "detailedroute__route__drc_errors", path)
    if count != int(count) or count < 0:
        raise FlowReportError(f"{path} gives {count} routing violations")
    return int(count)


def corner_slacks(path):
    """Worst setup and hold slack of each corner, in ns, from the flow's 6_corner_slack.rpt."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        found = SLACK_LINE.match(line.strip())
        if not found:
            raise FlowReportError(f"{path}:{number}: unread line {line!r}")
        corner, check, word = found.groups()
        try:
            slack = float(word)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: slack {word!r} is no number") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FlowReportError(f"{path}:{number}: {corner} {check} has no constrained path ({word})")
        if (corner, check) in slacks:
            raise FlowReportError(f"{path}:{number}: {corner} {check} is given twice")
        slacks[corner, check] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"{path} lacks {', '.join(missing)}")
    extra = sorted(f"{corner} {check}" for corner, check in slacks if corner not in CORNERS)
    if extra:
        raise FlowReportError(f"{path} has unknown corners: {', '.join(extra)}")
    return slacks


def agree_with_stock(slacks, path):
    """The worst corner of each check must be the stock final report's worst slack (6_report.json)."""
    metrics = read_metrics(path)
    for check in CHECKS:
        stock = metric(metrics, f"finish__timing__{check}__ws", path)
        worst = min(slacks[corner, check] for corner in CORNERS)
        if abs(worst - stock) > STOCK_TOLERANCE_NS:
            raise FlowReportError(f"worst {check} slack {worst} ns differs from {path}'s {stock} ns")


def figures(logs, reports):
    """Figures of one finished flow run, given its log and report folders."""
    logs, reports = Path(logs), Path(reports)
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    agree_with_stock(slacks, logs / "6_report.json")
    values = {"route_violations": route_violations(logs / "5_2_route.json")}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return values
