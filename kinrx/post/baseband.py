"""Channel-filter corner in each range that the bench wrote, and the transimpedance at 100 kHz."""

import os
import sys
from pathlib import Path

from ..filter import corner
from ..wave import at, read, report


def main(ranges=("high", "low")):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    responses = {name: read(folder / f"{name}.txt", ["z"]) for name in ranges}
    # Every range is printed under one name, so the limit judges each.
    for name, (frequency, traces) in responses.items():
        report("f3db_khz", corner(frequency, traces["z"]) / 1e3)
    frequency, traces = responses[ranges[0]]
    report("zt_100k_kohm", abs(at(frequency, traces["z"], 100e3)) / 1e3)


if __name__ == "__main__":
    main(sys.argv[1:] or ("high", "low"))
