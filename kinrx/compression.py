"""Low-range compression of the transistors against the model, at typ, outside CI (make compression).

The model bench runs first through signoff, and gives the model's card, its level sweep at both
in-channel tones (250 kHz and 1 MHz above the LO) and the corner's header and cells. At each tone
the transistors then run at a small-signal level, at -10 dBm and at the model's P1dB there, and so
does the model. POINTS=tone:level,... runs only those transistor points, for example 250e3:-3.4.
"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

from . import fit
from .gain import db
from .post.model import SWEEP_FILES, SWEEP_START, SWEEP_STOPS, SWEEP_TONES
from .spice import ROOT, command, deck, run
from .tone import fit as tone_fit
from .wave import MeasurementError, read

MODEL_RUN = ROOT / "build/signoff/kinrx.sim.model"
OUT = ROOT / "build/compression"
REFERENCE, SPECIFIED = -30.0, -10.0
POINT_FILES = {250e3: "points.txt", 1e6: "points_1mhz.txt"}  # pin_dbm gain_db of the transistors, as the datasheet plots read them
WORKERS = int(os.environ.get("WORKERS", 2))  # transistor points at once


def model_sweep(folder):
    """The model bench's sweep at each tone: (levels, gains)."""
    sweeps = {}
    for tone, name in SWEEP_FILES.items():
        path = folder / name
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        rows = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip() or line.startswith("#"):
                continue
            try:
                level, gain = (float(word) for word in line.split())
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not 'level gain': {line!r}") from None
            rows.append((level, gain))
        if len(rows) < 3:
            raise MeasurementError(f"{path} holds {len(rows)} levels")
        sweeps[tone] = ([level for level, _ in rows], [gain for _, gain in rows])
    return sweeps


def points(text):
    """POINTS as (tone, level) pairs: 'tone:level' with commas between them."""
    pairs = []
    for item in filter(None, (word.strip() for word in text.split(","))):
        try:
            tone, level = (float(word) for word in item.split(":"))
        except ValueError:
            raise MeasurementError(f"POINTS: {item!r} is not tone:level") from None
        if tone not in SWEEP_TONES:
            raise MeasurementError(f"POINTS: {tone:g} Hz is not one of the tones {list(SWEEP_TONES)}")
        pairs.append((tone, level))
    return pairs


def gain_db(path, tone, level):
    t, out = read(path, ["i"])
    return db(tone_fit(t, out["i"], tone, SWEEP_START, SWEEP_STOPS[tone]).amplitude / fit.port_amplitude(level))


def transistors(tone, level, header, netlist):
    folder = OUT / f"transistors_{tone:g}_{level:+.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.sp").write_text(f".param level={level:.4f} fin={tone:g}\n")
    run(deck(ROOT / "bench/compression.sp", header, netlist, folder), ["out.txt"], minutes=300)
    return gain_db(folder / "out.txt", tone, level)


def model(tone, levels, source, header):
    folder = OUT / f"model_{tone:g}"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("kinrx.osdi", "kinrx_fit.mod"):
        shutil.copy(source / name, folder / name)
    path = deck(ROOT / "bench/model/compression.sp", header, None, folder)
    text = re.sub(r"^(\s*)foreach tone .*$", rf"\1foreach tone {tone:g}", path.read_text(), flags=re.M)
    text = re.sub(r"^(\s*)foreach level .*$", r"\1foreach level " + " ".join(f"{level:.4f}" for level in levels), text, flags=re.M)
    path.write_text(text)
    run(path, [f"sweep_{tone:g}_{level:.4f}.txt" for level in levels])
    return [gain_db(folder / f"sweep_{tone:g}_{level:.4f}.txt", tone, level) for level in levels]


def main():
    result = subprocess.run(["signoff", "sim", "signoff/kinrx.toml", "model", "--corner", "typ"], cwd=ROOT)
    if result.returncode:
        raise MeasurementError("the model bench failed at typ")
    source = MODEL_RUN / "spec/model/typ"
    # The kit's device models load from signoff's start-up file, as in the model bench.
    os.environ["SPICE_USERINIT_DIR"] = str(MODEL_RUN / "spice")
    sweeps = model_sweep(source)
    found = {tone: fit.p1db(*sweeps[tone]) for tone in SWEEP_TONES}
    chosen = points(os.environ.get("POINTS", ""))
    if not chosen:
        chosen = [(tone, level) for tone in SWEEP_TONES for level in (REFERENCE, SPECIFIED, round(found[tone], 2))]
    OUT.mkdir(parents=True, exist_ok=True)
    header, netlist = source / "header.spice", source / "cells.spice"
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        measured = list(pool.map(lambda pair: transistors(*pair, header, netlist), chosen))

    print("tone_khz  level_dbm  transistors_db  model_db  model_p1db_dbm")
    for tone in SWEEP_TONES:
        pairs = [(level, gain) for (at_tone, level), gain in zip(chosen, measured) if at_tone == tone]
        if not pairs:
            continue
        modelled = model(tone, [level for level, _ in pairs], source, header)
        with open(OUT / POINT_FILES[tone], "w") as handle:
            handle.write(f"# pin_dbm gain_db: transistors (extracted core), low range, typ, tone {tone / 1e3:g} kHz above the LO\n")
            for level, gain in pairs:
                handle.write(f"{level:g} {gain:.4f}\n")
        for (level, gain), other in zip(pairs, modelled):
            print(f"{tone / 1e3:8g}  {level:9.2f}  {gain:14.3f}  {other:8.3f}  {found[tone]:14.2f}")
        print(f"model at {tone / 1e3:g} kHz: small-signal gain {sweeps[tone][1][0]:.3f} dB, P1dB {found[tone]:.2f} dBm")

if __name__ == "__main__":
    command("compression", main)
