"""Phase margin and crossover of the TIA and common-mode loops from Tian's probe runs."""

import os
import sys
from pathlib import Path

from ..loop import margins, tian
from ..wave import read, report

DIFFERENTIAL = ["ipp", "ipn", "vp", "vn", "iqp", "iqn", "vqp", "vqn"]
COMMON = ["ii", "vi", "iq", "vq"]


def differential(folder, state):
    """Loop gains of the I and Q differential loops; each probe pair was driven in antiphase."""
    frequency, driven_v = read(folder / f"tia_{state}_v.txt", DIFFERENTIAL)
    _, driven_i = read(folder / f"tia_{state}_i.txt", DIFFERENTIAL)
    gains = {}
    for channel, (ip, in_, vp, vn) in {"i": ("ipp", "ipn", "vp", "vn"), "q": ("iqp", "iqn", "vqp", "vqn")}.items():
        half = {run: ((data[ip] - data[in_]) / 2, (data[vp] - data[vn]) / 2) for run, data in (("v", driven_v), ("i", driven_i))}
        gains[channel] = tian(*half["v"], *half["i"])
    return frequency, gains


def common(folder, state):
    frequency, driven_v = read(folder / f"cm_{state}_v.txt", COMMON)
    _, driven_i = read(folder / f"cm_{state}_i.txt", COMMON)
    return frequency, {channel: tian(driven_v[f"i{channel}"], driven_v[f"v{channel}"], driven_i[f"i{channel}"], driven_i[f"v{channel}"])
                       for channel in ("i", "q")}


def main(which):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    states = ("on_high", "on_low", "off") if which == "tia" else ("high", "low")
    measure = differential if which == "tia" else common
    # Every loop and state is printed under one name, so the limit judges each.
    for state in states:
        frequency, gains = measure(folder, state)
        for gain in gains.values():
            margin, crossover = margins(frequency, gain)
            report("pm_deg", margin)
            report("ugf_mhz", crossover / 1e6)


if __name__ == "__main__":
    main(sys.argv[1])
