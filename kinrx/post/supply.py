"""DC current in each of the eight mixer switches."""

import os
from pathlib import Path

from ..switch import largest, switch_dc
from ..wave import logged, read, report

START = 20e-9
# Each leg's resistor feeds one switch in each quarter: LO_0 and LO_180 the I pair, LO_90 and LO_270 the Q pair.
PHASES = ("lo_0", "lo_90", "lo_180", "lo_270")


def currents(folder):
    t, traces = read(folder / "switches.txt", ["p", "n", *PHASES])
    period = logged(folder / "run.log", "lo_period")
    found = []
    for leg in ("p", "n"):
        resistance = logged(folder / "run.log", f"r_series_{leg}_ohm")
        for phase in PHASES:
            threshold = traces[phase].max() / 2
            found.append(switch_dc(t, traces[leg], traces[phase], resistance, START, period, threshold))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report("switch_dc_ua", largest(currents(folder)) * 1e6)


if __name__ == "__main__":
    main()
