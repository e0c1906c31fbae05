"""Reference current and output common mode after each start."""

import os
from pathlib import Path

import numpy as np

from ..start import Start, reference_current, settling_time
from ..wave import read, report

CASES = "abcd"
ENABLED = {"c": 1.01e-6, "d": 11.01e-6}  # EN and the output release, cases with EN after the supply
OUTPUT_BAND, IREF_SHARE = 0.01, 0.05


def waves(folder):
    names = [f"i{case}" for case in CASES] + [f"vcm{case}" for case in CASES]
    names += [f"o{case}{node}" for case in CASES for node in ("ip", "in", "qp", "qn")]
    return read(folder / "startup.txt", names)


def start_time(t, traces):
    """Longest time from EN high until the reference current and every output have settled."""
    times = []
    for case, release in ENABLED.items():
        iref = traces[f"i{case}"]
        outputs = [traces[f"o{case}{node}"] for node in ("ip", "in", "qp", "qn")]
        times.append(settling_time(t, [(iref, IREF_SHARE * abs(iref[-1]))] + outputs, release, OUTPUT_BAND))
    return max(times)


def starts(t, traces):
    end, before = len(t) - 1, int(np.searchsorted(t, t[-1] - 1e-6))
    found = []
    for case in CASES:
        outputs = {channel: (traces[f"o{case}{channel}p"][end], traces[f"o{case}{channel}n"][end]) for channel in ("i", "q")}
        drift = max(abs(traces[f"o{case}{node}"][end] - traces[f"o{case}{node}"][before]) for node in ("ip", "in", "qp", "qn"))
        found.append(Start(case, traces[f"i{case}"][end], traces[f"vcm{case}"][end], outputs, drift))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, traces = waves(folder)
    found = starts(t, traces)
    for start in found:
        for channel, (p, n) in start.outputs.items():
            report(f"ocm_{channel}_{start.name}_v", (p + n) / 2)
        report(f"iref_{start.name}_ua", start.iref * 1e6)
    report("iref_ua", reference_current(found) * 1e6)
    report("start_time_us", start_time(t, traces) * 1e6)


if __name__ == "__main__":
    main()
