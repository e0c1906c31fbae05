"""Gain in both ranges and the range step."""

import os
from pathlib import Path

from ..gain import db
from ..wave import report
from .conversion import channels


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, high, _ = channels(folder, "high.txt")
    _, low, _ = channels(folder, "low.txt")
    for name in ("i", "q"):
        report("gain_high_db", db(high[name]))
        report("gain_low_db", db(low[name]))
        report("range_step_db", db(high[name]) - db(low[name]))


if __name__ == "__main__":
    main()
