"""Model bench: fit the behavioural model from block benches, then compare it with the transistors.

The fit takes each range's gain from the ranges bench, each range's pole from the baseband
bench, the output common mode, supply current and swing limit from the TIA bench, and the noise
from the noise fixture. The model and the transistors then
run in the conversion stimulus, and the model alone is swept in level in the low range.
"""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import fit
from ..filter import corner
from ..gain import db
from ..spice import ROOT, deck, run
from ..tone import fit as tone_fit
from ..wave import MeasurementError, logged, read, report
from .conversion import channels

BENCH = ROOT / "bench"
SWEEP_TONE = 250e3
SWEEP_START, SWEEP_STOP = 1e-6, 5e-6


def sweep_levels(path=BENCH / "model/compression.sp"):
    """The levels in dBm that the sweep deck's foreach loop runs, lowest first."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == ["foreach", "level"]:
            try:
                levels = [float(word) for word in words[2:]]
            except ValueError:
                raise MeasurementError(f"{path}: the sweep levels are not numbers: {line.strip()}") from None
            if len(levels) < 3 or levels != sorted(levels):
                raise MeasurementError(f"{path}: the sweep needs three or more rising levels")
            return levels
    raise MeasurementError(f"{path} has no 'foreach level' loop")


LEVELS = sweep_levels()


def compile_model(folder):
    target = folder / "kinrx.osdi"
    try:
        result = subprocess.run(["openvaf", str(ROOT / "model/kinrx.va"), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("openvaf is not installed") from None
    if result.returncode or not target.is_file():
        raise MeasurementError(f"openvaf failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return target


def transistor_runs(folder, header, netlist):
    """The block benches and the transistors in the conversion stimulus, two at a time."""
    jobs = {
        "ranges": (BENCH / "ranges.sp", ["high.txt", "low.txt"]),
        "transistors": (BENCH / "conversion.sp", ["tran.txt", "zt.txt"]),
        "baseband": (BENCH / "baseband.sp", ["high.txt", "low.txt"]),
        "tia": (BENCH / "model/tia.sp", ["dc.txt"]),
        "noise": (BENCH / "model/noise.sp", ["noise.txt", "noise_low.txt"]),
    }
    paths = {}
    for name, (source, _) in jobs.items():
        (folder / name).mkdir(exist_ok=True)
        paths[name] = deck(source, header, netlist, folder / name)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run, paths[name], outputs) for name, (_, outputs) in jobs.items()]
        for future in futures:
            future.result()
    return {name: folder / name for name in jobs}


def parameters(runs):
    """The model's parameters from the block benches."""
    _, high, _ = channels(runs["ranges"], "high.txt")
    _, low, _ = channels(runs["ranges"], "low.txt")
    poles = {}
    for name in ("high", "low"):
        frequency, response = read(runs["baseband"] / f"{name}.txt", ["z"])
        poles[name] = fit.pole_from_corner(corner(frequency, response["z"]))
    current, voltage = read(runs["tia"] / "dc.txt", ["v"])
    swing = fit.swing_limit(current, voltage["v"])
    vcm = logged(runs["tia"] / "run.log", "vcm_out")
    idd = logged(runs["tia"] / "run.log", "idd_out")
    # The ranges bench refers its gain to 100 kHz; the model's gain is at DC, ahead of the pole.
    gain_high = np.mean([high[name] for name in ("i", "q")]) / droop(poles["high"])
    gain_low = np.mean([low[name] for name in ("i", "q")]) / droop(poles["low"])
    values = {"gain_high": gain_high, "gain_low": gain_low, "pole_high": poles["high"], "pole_low": poles["low"],
              "swing": swing, "vcm": vcm, "idd": idd}
    for suffix, name, gain in (("", "noise.txt", gain_high), ("_low", "noise_low.txt", gain_low)):
        frequency, noise = read(runs["noise"] / name, ["onoise"])
        pole = poles["low" if suffix else "high"]
        values[f"noise_white{suffix}"], values[f"noise_corner{suffix}"] = fit.noise_densities(frequency, noise["onoise"], gain, pole)
    return values


def droop(pole, reference=100e3):
    """The pole's response at the reference, to which the ranges bench refers its gain."""
    return abs(1 / (1 + 1j * reference / pole))


def model_card(values, path):
    words = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    path.write_text(f"* Fitted by kinrx.post.model\n.model kinrx_fit kinrx {words}\n")


def model_runs(folder, osdi, card, header):
    """The model in the conversion stimulus, and its level sweep in the low range."""
    for name in ("conversion", "sweep"):
        place = folder / f"model_{name}"
        place.mkdir(exist_ok=True)
        shutil.copy(osdi, place / "kinrx.osdi")
        shutil.copy(card, place / "kinrx_fit.mod")
    run(deck(BENCH / "model/conversion.sp", header, None, folder / "model_conversion"), ["tran.txt", "zt.txt"])
    run(deck(BENCH / "model/compression.sp", header, None, folder / "model_sweep"),
        [f"sweep_{level:g}.txt" for level in LEVELS])
    return folder / "model_conversion", folder / "model_sweep"


def sweep_gains(folder, levels=LEVELS):
    """Low-range gain in dB at each level, from the tone at the output over the port amplitude."""
    gains = []
    for level in levels:
        t, out = read(folder / f"sweep_{level:g}.txt", ["i"])
        tone = tone_fit(t, out["i"], SWEEP_TONE, SWEEP_START, SWEEP_STOP)
        gains.append(db(tone.amplitude / fit.port_amplitude(level)))
    return gains


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    osdi = compile_model(folder)
    runs = transistor_runs(folder, header, netlist)
    values = parameters(runs)
    card = folder / "kinrx_fit.mod"
    model_card(values, card)
    for name, value in values.items():
        print(f"* {name} = {value:.6g}")
    noise_figure = fit.model_noise_figure_db(values["noise_white"], values["noise_corner"], values["pole_high"])
    print(f"* noise figure of the model, high range = {noise_figure:.2f} dB")

    converted, swept = model_runs(folder, osdi, card, header)
    _, model_gains, _ = channels(converted)
    _, transistor_gains, _ = channels(runs["transistors"])
    model_db = {name: db(value) for name, value in model_gains.items()}
    transistor_db = {name: db(value) for name, value in transistor_gains.items()}
    for name in ("i", "q"):
        print(f"* {name}: model {model_db[name]:.3f} dB, transistors {transistor_db[name]:.3f} dB")
    report("gain_error_db", fit.gain_error_db(model_db, transistor_db))

    gains = sweep_gains(swept)
    with open(folder / "compression_model.txt", "w") as handle:
        handle.write("# pin_dbm gain_db: the model in the low range, tone 250 kHz above the LO\n")
        for level, gain in zip(LEVELS, gains):
            handle.write(f"{level:g} {gain:.4f}\n")
    report("p1db_low_dbm", fit.p1db(LEVELS, gains))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
