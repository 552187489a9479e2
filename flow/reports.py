# Flow report readers

import json
import math
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# A slack this large means the check found no constrained path
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def parse_slack(text):
    slacks = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "slack":
            continue
        if len(words) != 4 or words[1] not in CORNERS or words[2] not in CHECKS:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise FlowError(f"unreadable slack value: {line.strip()!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"no constrained path: {line.strip()!r}")
        key = (words[1], words[2])
        if key in slacks:
            raise FlowError(f"slack given twice for {key[0]} {key[1]}")
        slacks[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def router_violations(path):
    text = read_text(path, "detailed route metrics")
    try:
        metrics = json.loads(text)
    except ValueError:
        raise FlowError(f"detailed route metrics {path} do not parse") from None

    # Add the nets that break the antenna rule after the last repair
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if value is None:
            raise FlowError(f"no {key} in {path}")
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"bad count {value!r} for {key} in {path}")
        total += value
    return total


def layout_violations(path):
    text = read_text(path, "DRC report")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report {path} does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"DRC report {path} has no item list")

    # Count merged markers once each
    count = 0
    for item in items.findall("item"):
        text = item.findtext("multiplicity", default="1").strip()
        if not text.isdigit() or int(text) < 1:
            raise FlowError(f"bad multiplicity {text!r} in DRC report {path}")
        count += int(text)
    return count
