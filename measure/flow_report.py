"""Counts and slacks read from the reports of the stock flow and of OpenSTA."""
import re
import xml.etree.ElementTree as ElementTree

from .waves import MeasureError

BOX = re.compile(r"^bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def route_violations(text):
    """Violations in the report of detailed_route -output_drc, which is empty when clean."""
    types = boxes = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            types += 1
        elif line.startswith("srcs:") and types:
            continue
        elif BOX.match(line) and types:
            boxes += 1
        else:
            raise MeasureError(f"routing report line {number} not understood: {line[:60]}")
    if boxes != types:
        raise MeasureError(f"routing report has {types} violations but {boxes} boxes")
    return types


def antenna_violations(text):
    """Nets that break the antenna rule, from the last check_antennas in a log."""
    found = ANTENNA.findall(text)
    if not found:
        raise MeasureError("no antenna check in the log")
    return int(found[-1])


def layout_violations(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"report database not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError("not a KLayout report database")
    return len(items.findall("item"))


def slacks(text):
    """Worst max (setup, recovery) and min (hold, removal) slack in report_checks output."""
    worst = {}
    path_type = None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(("Error", "Warning")) or "No paths found" in line:
            raise MeasureError(f"timing report line {number}: {line.strip()[:80]}")
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        match = SLACK.match(line)
        if not match:
            continue
        if path_type is None:
            raise MeasureError(f"timing report line {number}: slack without a path type")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError(f"timing report line {number}: slack is not a number") from None
        violated = match.group(2) == "VIOLATED"
        if (value < 0 and not violated) or (value > 0 and violated):
            raise MeasureError(f"timing report line {number}: slack {value} marked {match.group(2)}")
        # a miss below the last printed digit shows as 0.0000
        if violated and value == 0:
            value = -1e-4
        worst[path_type] = min(value, worst.get(path_type, value))
        path_type = None
    for path_type in ("max", "min"):
        if path_type not in worst:
            raise MeasureError(f"timing report has no {path_type} path")
    return worst["max"], worst["min"]


def worst_slack(text):
    return min(slacks(text))
