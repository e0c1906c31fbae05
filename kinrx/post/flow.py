"""Worst slack at each corner and the violation count of the control decode's routed layout."""

import sys
from pathlib import Path

from ..flow import antenna_violations, corner_slacks, drc_violations, electrical_violations, route_violations
from ..logic import bench_run
from ..wave import MeasurementError, report

REPORTS = "orfs/reports/ihp-sg13g2/kinrx_ctrl/base"


def text(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(folder):
    folder = Path(folder)

    # The routed netlist must pass the same bench as the RTL.
    final = bench_run("final", text(folder / "final.log"))
    if final.failures or final.unknowns:
        raise MeasurementError(f"the routed netlist fails the bench: {final.failures} failed checks, {final.unknowns} unknown outputs")

    timing = text(folder / "timing.log")
    slacks = corner_slacks(timing)
    counts = {
        "routing": route_violations(text(folder / REPORTS / "5_route_drc.rpt")),
        "drc": drc_violations(text(folder / "drc.lyrdb")),
        "antenna": antenna_violations(timing),
    }
    counts.update(electrical_violations(timing))
    print("violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()))
    report("slack_slow_ns", slacks["slow"], 4)
    report("slack_fast_ns", slacks["fast"], 4)
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m kinrx.post.flow RUN_FOLDER")
    main(sys.argv[1])
