"""Low-range compression of the transistors against the model, at typ, outside CI (make compression).

The model bench runs first through signoff, and gives the model's P1dB, its card and the corner's
header and cells. The transistors then run at a small-signal level, at -10 dBm and at that P1dB,
with the same in-channel tone, and so does the model.
"""

import csv
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import fit
from .gain import db
from .post.model import SWEEP_START, SWEEP_STOP, SWEEP_TONE
from .spice import ROOT, deck, run
from .tone import fit as tone_fit
from .wave import MeasurementError, read

MODEL_RUN = ROOT / "build/signoff/kinrx.sim.model"
OUT = ROOT / "build/compression"
REFERENCE, SPECIFIED = -30.0, -10.0


def model_p1db(values):
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "p1db_low" and row["where"] == "typ":
                return float(row["value"])
    raise MeasurementError(f"{values} holds no p1db_low at typ")


def gain_db(path, level):
    t, out = read(path, ["i"])
    return db(tone_fit(t, out["i"], SWEEP_TONE, SWEEP_START, SWEEP_STOP).amplitude / fit.port_amplitude(level))


def transistors(level, header, netlist):
    folder = OUT / f"transistors_{level:+.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.sp").write_text(f".param level={level:.4f}\n")
    run(deck(ROOT / "bench/compression.sp", header, netlist, folder), ["out.txt"], minutes=300)
    return gain_db(folder / "out.txt", level)


def model(levels, source, header):
    folder = OUT / "model"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("kinrx.osdi", "kinrx_fit.mod"):
        shutil.copy(source / name, folder / name)
    path = deck(ROOT / "bench/model/compression.sp", header, None, folder)
    text = path.read_text().splitlines()
    loop = " ".join(f"{level:.4f}" for level in levels)
    path.write_text("\n".join(f"foreach level {loop}" if line.startswith("foreach level") else line for line in text) + "\n")
    run(path, [f"sweep_{level:.4f}.txt" for level in levels])
    return [gain_db(folder / f"sweep_{level:.4f}.txt", level) for level in levels]


def main():
    result = subprocess.run(["signoff", "sim", "signoff/kinrx.toml", "model", "--corner", "typ"], cwd=ROOT)
    if result.returncode:
        raise MeasurementError("the model bench failed at typ")
    source = MODEL_RUN / "spec/model/typ"
    # The kit's device models load from signoff's start-up file, as in the model bench.
    os.environ["SPICE_USERINIT_DIR"] = str(MODEL_RUN / "spice")
    p1db = model_p1db(MODEL_RUN / "spec/values.csv")
    levels = [REFERENCE, SPECIFIED, round(p1db, 2)]
    OUT.mkdir(parents=True, exist_ok=True)
    header, netlist = source / "header.spice", source / "cells.spice"
    with ThreadPoolExecutor(max_workers=3) as pool:
        measured = list(pool.map(lambda level: transistors(level, header, netlist), levels))
    modelled = model(levels, source, header)

    with open(OUT / "points.txt", "w") as handle:
        handle.write("# pin_dbm gain_db: transistors (extracted core), low range, typ, tone 250 kHz above the LO\n")
        for level, gain in zip(levels, measured):
            handle.write(f"{level:g} {gain:.4f}\n")
    print(f"model P1dB {p1db:.2f} dBm (low range, typ)")
    print("level_dbm  transistors_db  model_db  compression_transistors_db  compression_model_db")
    for level, gain, other in zip(levels, measured, modelled):
        print(f"{level:9.2f}  {gain:14.3f}  {other:8.3f}  {gain - measured[0]:26.3f}  {other - modelled[0]:20.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"compression: {error}", file=sys.stderr)
        sys.exit(1)
