"""Failed checks and unknown outputs from the control decode's testbench logs."""

import re
from dataclasses import dataclass

from .wave import MeasurementError

SUMMARY = re.compile(r"kinrx_ctrl_tb: checks (\d+) failures (\d+) samples (\d+) unknown_outputs (\d+)")


@dataclass
class BenchRun:
    name: str
    checks: int
    failures: int
    samples: int
    unknowns: int


def bench_run(name, text):
    """The summary of one simulation, checked against the FAIL and UNKNOWN lines above it."""
    lines = text.splitlines()
    summaries = [match for match in map(SUMMARY.fullmatch, lines) if match]
    if len(summaries) != 1:
        raise MeasurementError(f"{name}: {len(summaries)} summary lines, expected one")
    checks, failures, samples, unknowns = (int(group) for group in summaries[0].groups())
    if checks == 0 or samples == 0:
        raise MeasurementError(f"{name}: the bench made {checks} checks and {samples} samples")
    listed_failures = sum(line.startswith("FAIL ") for line in lines)
    listed_unknowns = sum(line.startswith("UNKNOWN ") for line in lines)
    if (listed_failures, listed_unknowns) != (failures, unknowns):
        raise MeasurementError(
            f"{name}: the summary gives {failures} failures and {unknowns} unknowns, "
            f"the log lists {listed_failures} and {listed_unknowns}")
    return BenchRun(name, checks, failures, samples, unknowns)


def totals(runs):
    """Failed checks and unknown outputs summed over the simulations."""
    if not runs:
        raise MeasurementError("no simulation of the bench was read")
    return sum(run.failures for run in runs), sum(run.unknowns for run in runs)
