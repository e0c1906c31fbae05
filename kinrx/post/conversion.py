"""Gain and I/Q balance of the conversion bench."""

import os
from pathlib import Path

from ..gain import conversion_gain, db
from ..tone import fit, quadrature
from ..wave import at, read, report

FLO, FIF = 2.44e9, 10e6
START, STOP = 100e-9, 300e-9


def channels(folder, transient="tran.txt", impedance="zt.txt"):
    """Fitted I and Q tones, each channel's gain, and the transimpedance read."""
    frequency, zt = read(folder / impedance, ["i", "q", "vg"])
    t, out = read(folder / transient, ["i", "q", "emf"])
    # The matched port sees half the source EMF.
    port = fit(t, out["emf"], FLO + FIF, START, STOP, step=1 / ((FLO + FIF) * 20), decay=False).amplitude / 2
    tones = {name: fit(t, out[name], FIF, START, STOP) for name in ("i", "q")}
    gains = {name: conversion_gain(tones[name].amplitude, at(frequency, zt[name], FIF), at(frequency, zt[name], 100e3), port)
             for name in ("i", "q")}
    return tones, gains, (frequency, zt)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tones, gains, (frequency, zt) = channels(folder)
    for name in ("i", "q"):
        report("gain_high_db", db(gains[name]))
    phase, imbalance = quadrature(tones["i"], tones["q"])
    report("iq_phase_deg", phase)
    report("iq_gain_db", imbalance)
    report("zt_100k_kohm", abs(at(frequency, zt["i"], 100e3)) / 1e3)
    report("zt_10meg_kohm", abs(at(frequency, zt["i"], FIF)) / 1e3)


if __name__ == "__main__":
    main()
