"""Noise figure estimate, referred to the antenna through the gain of the same bench."""

import os
from pathlib import Path

from ..rf import integrate, noise_figure_db
from ..wave import read, report
from .conversion import channels

LOW, HIGH = 10e3, 500e3
SOURCE = 100.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, gains, _ = channels(folder)
    frequency, traces = read(folder / "noise.txt", ["onoise"])
    density = abs(traces["onoise"]) ** 2
    total = integrate(frequency, density, LOW, HIGH)
    report("nf_db", noise_figure_db(total, gains["i"], SOURCE, HIGH - LOW))
    report("output_noise_uv", total ** 0.5 * 1e6)


if __name__ == "__main__":
    main()
