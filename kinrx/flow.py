"""Worst slack and violation counts from the reports of the control decode's OpenROAD flow."""

import math
import re
import xml.etree.ElementTree as ElementTree

from .wave import MeasurementError

CORNERS = ("slow", "fast")
OUTPUTS = ("BIAS_EN", "BIAS_ENB", "ATT_ON", "CF_ON")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")


def corner_slacks(text):
    """{corner: worst setup or hold slack in ns}, from the 'slack CORNER max|min ENDPOINT VALUE' lines.

    Every output must have a setup and a hold path at each corner, so an output that the SDC
    leaves unconstrained fails here instead of dropping out of the worst case.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "slack":
            continue
        if len(words) != 5 or words[1] not in CORNERS or words[2] not in ("max", "min"):
            raise MeasurementError(f"garbled slack line: {line!r}")
        try:
            slack = float(words[4])
        except ValueError:
            raise MeasurementError(f"garbled slack line: {line!r}") from None
        if not math.isfinite(slack):
            raise MeasurementError(f"slack is not finite: {line!r}")
        found[(words[1], words[2], words[3])] = slack
    missing = [key for key in ((c, d, o) for c in CORNERS for d in ("max", "min") for o in OUTPUTS) if key not in found]
    if missing:
        raise MeasurementError(f"no timed path for {', '.join(' '.join(key) for key in missing)}")
    return {corner: min(slack for (c, _, _), slack in found.items() if c == corner) for corner in CORNERS}


def counted(text, pattern, what):
    """The one number that a pattern with one group finds in the text."""
    values = re.findall(pattern, text, flags=re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} lines give the {what}, expected one")
    return int(values[0])


def antenna_violations(text):
    """Nets that break the antenna rule, from OpenROAD's check_antennas."""
    return counted(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")


def electrical_violations(text):
    """{check: count} of the 'electrical CHECK COUNT' lines (slew, capacitance and fanout limits)."""
    return {check: counted(text, rf"^electrical {check} (\d+)$", f"{check} count") for check in ELECTRICAL}


def route_violations(text):
    """Violations listed in the detailed router's DRC report, which is empty when clean."""
    count = sum(line.strip().startswith("violation type:") for line in text.splitlines())
    if text.strip() and count == 0:
        raise MeasurementError("the router's DRC report holds text but no violation entry")
    return count


def drc_violations(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"the KLayout report is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError("the KLayout report has no item list")
    return len(items.findall("item"))
