"""Failed checks and unknown outputs of the control decode's testbench, over its simulations."""

import sys
from pathlib import Path

from ..logic import bench_run, totals
from ..wave import MeasurementError


def main(paths):
    runs = []
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        runs.append(bench_run(path.stem, path.read_text(errors="replace")))
    failures, unknowns = totals(runs)
    for run in runs:
        print(f"{run.name}: {run.checks} checks, {run.failures} failed, {run.samples} samples, {run.unknowns} unknown")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main(sys.argv[1:])
