"""Differential S11 from the incident and reflected waves at the antenna port."""

import os
from pathlib import Path

from ..rf import reflection
from ..tone import fit
from ..wave import logged, read, report

# The window holds one whole period of the 10 MHz offset, so the LO's own leakage does not alias into the tone.
START, STOP = 20e-9, 120e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency = logged(folder / "run.log", "frf_hz")
    t, traces = read(folder / "waves.txt", ["port", "emf"])
    port, emf = (fit(t, traces[name], frequency, START, STOP, step=1 / (frequency * 40)) for name in ("port", "emf"))
    report("s11_db", reflection(port, emf))


if __name__ == "__main__":
    main()
