"""Start-up judged on the reference current and on the outputs it leaves behind."""

from dataclasses import dataclass

import numpy as np

from .wave import MeasurementError

# Output common mode after start-up: above VCMREF by the input-sink lift, with room either way.
LIFT_MIN, LIFT_MAX = 0.05, 0.30
PAIR_SPREAD = 0.05  # each output within this of its channel's common mode
SETTLED = 0.005  # change over the last settling interval


@dataclass
class Start:
    name: str
    iref: float  # A, at the end
    vcmref: float
    outputs: dict  # channel: (p, n) at the end
    drift: float  # largest change of any output over the last interval


def good(start):
    """Whether the start left every output common mode in its window and settled."""
    for p, n in start.outputs.values():
        cm = (p + n) / 2
        if not (start.vcmref + LIFT_MIN <= cm <= start.vcmref + LIFT_MAX):
            return False
        if max(abs(p - cm), abs(n - cm)) > PAIR_SPREAD:
            return False
    return start.drift <= SETTLED


def reference_current(starts):
    """The smallest reference current over all starts, counting a start whose outputs did not settle as zero."""
    if not starts:
        raise MeasurementError("no start-up case was simulated")
    for start in starts:
        if not np.isfinite(start.iref) or not all(np.isfinite(value) for pair in start.outputs.values() for value in pair):
            raise MeasurementError(f"start {start.name} has a value that is not finite")
    return min(start.iref if good(start) else 0.0 for start in starts)


def settling_time(t, traces, release, tolerance):
    """Time after release until every trace stays within tolerance of its last value.

    Each trace is (values, tolerance) or values with the common tolerance. A trace that is still
    outside its band at the end of the run cannot be judged, so it fails.
    """
    t = np.asarray(t, float)
    if len(t) < 3 or np.any(np.diff(t) <= 0) or not t[0] <= release < t[-1]:
        raise MeasurementError("the start-up trace does not cover the release")
    settled = release
    for trace in traces:
        values, band = trace if isinstance(trace, tuple) else (trace, tolerance)
        values = np.asarray(values, float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise MeasurementError("a start-up trace is garbled")
        outside = np.nonzero((np.abs(values - values[-1]) > band) & (t >= release))[0]
        if len(outside) and outside[-1] >= len(t) - 2:
            raise MeasurementError("a start-up trace has not settled by the end of the run")
        if len(outside):
            settled = max(settled, t[outside[-1] + 1])
    return settled - release
