"""The figures of a sign-off run folder, as spec/values.csv gives them."""

import csv
import math
from pathlib import Path

from .wave import MeasurementError


def read_values(root):
    """Every figure of ROOT/spec/values.csv, keyed by row and where (the corner, with any sweep point)."""
    path = Path(root) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    with path.open(newline="") as handle:
        table = csv.DictReader(handle)
        if table.fieldnames is None or not {"row", "where", "value", "unit"} <= set(table.fieldnames):
            raise MeasurementError(f"{path} has no row, where, value and unit columns")
        for number, entry in enumerate(table, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: value is not finite")
            found.setdefault((entry["row"], entry["where"]), []).append(value)
    return found


def by_corner(found, corners):
    """The same figures keyed by row, then by corner, where a sweep point after the corner is dropped."""
    rows = {}
    for (row, where), numbers in found.items():
        corner = where.split()[0].rstrip(",")
        if corner not in corners:
            raise MeasurementError(f"values.csv: unknown corner in {where!r}")
        rows.setdefault(row, {}).setdefault(corner, []).extend(numbers)
    return rows


def span(numbers, digits):
    """The range of some figures as text, or one figure where they agree to the digits shown."""
    low, high = min(numbers), max(numbers)
    text = f"{low:.{digits}f}"
    return text if f"{high:.{digits}f}" == text else f"{text} to {high:.{digits}f}"
