"""Output currents of the bias block after each start."""

import os
from pathlib import Path

import numpy as np

from ..wave import MeasurementError, read, report

CASES = "abcd"
OUTPUTS = ("i", "q", "cmi", "cmq")
WINDOW = 1e-6  # the last stretch of the run, over which every output must hold
SETTLED = 0.02  # relative change allowed over that stretch


def waves(folder):
    names = [f"i{case}_{output}" for case in CASES for output in OUTPUTS] + [f"vcm{case}" for case in CASES]
    return read(folder / "bias_alone.txt", names)


def case_current(t, outputs):
    """The smallest output current at the end of a start, or zero if an output still moves."""
    t = np.asarray(t, float)
    if len(t) < 3 or np.any(np.diff(t) <= 0) or t[-1] - t[0] <= WINDOW:
        raise MeasurementError("the start-up trace is shorter than the settling window")
    before = int(np.searchsorted(t, t[-1] - WINDOW))
    smallest = np.inf
    for values in outputs:
        values = np.asarray(values, float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise MeasurementError("an output current is garbled")
        end = values[-1]
        if end <= 0 or abs(end - values[before]) > SETTLED * end:
            return 0.0
        smallest = min(smallest, end)
    if not np.isfinite(smallest):
        raise MeasurementError("a start has no output current")
    return smallest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, traces = waves(folder)
    currents = []
    for case in CASES:
        current = case_current(t, [traces[f"i{case}_{output}"] for output in OUTPUTS])
        report(f"iref_{case}_ua", current * 1e6)
        report(f"vcmref_{case}_v", traces[f"vcm{case}"][-1])
        currents.append(current)
    report("iref_ua", min(currents) * 1e6)


if __name__ == "__main__":
    main()
