"""Model bench: fit the behavioural model from block benches at the corner, then compare it with the transistors.

The TIA bench gives the transimpedance, the input impedance, the levels and the output stage's limit;
the mixer bench gives each range's IF current and the mixer's output admittance; the noise fixture
gives the added noise. The one transistor transient is the receiver in the conversion stimulus, for
the comparison, and it runs beside the block benches.
"""

import cmath
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import fit
from ..filter import corner
from ..gain import db
from ..spice import ROOT, bench_files, command, deck, run
from ..tone import fit as tone_fit
from ..wave import MeasurementError, at, logged, read, report
from .conversion import channels

BENCH = ROOT / "bench"
FLO, FIF = 2.44e9, 10e6
RANGES = {"high": "{vdd}", "low": "0"}
SHUNT = 600.0  # second load of the mixer bench, across the network, for the mixer's output admittance
INCHANNEL = 300e3  # tone of the in-channel gain that the bench prints
SWEEP_TONES = (250e3, 1e6)
SWEEP_FILES = {250e3: "compression_model.txt", 1e6: "compression_model_1mhz.txt"}  # pin_dbm gain_db, as the datasheet plots read them
SWEEP_START = 1e-6
SWEEP_STOPS = {250e3: 5e-6, 1e6: 3e-6}  # a period at 250 kHz, two at 1 MHz, after the filter settles
TIA_TONES = {"1e6": (1e6, 1e-6, 3e-6), "250e3": (250e3, 2e-6, 10e-6)}  # the TIA bench's tones: name, Hz, fit window
MIXER_NETS = {"rf_p", "rf_n", "legp", "legn", "ifi_p", "ifi_n", "ifq_p", "ifq_n",
              "lo_0", "lo_90", "lo_180", "lo_270", "vss"}
WORKERS = 2


def foreach_values(path, name):
    """The numbers of the deck's 'foreach NAME' loop, in order."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == ["foreach", name]:
            try:
                return [float(word) for word in words[2:]]
            except ValueError:
                raise MeasurementError(f"{path}: the {name} values are not numbers: {line.strip()}") from None
    raise MeasurementError(f"{path} has no 'foreach {name}' loop")


def sweep_levels(path=BENCH / "model/compression.sp"):
    """The levels in dBm that the sweep deck runs, lowest first."""
    levels = foreach_values(path, "level")
    if len(levels) < 3 or levels != sorted(levels):
        raise MeasurementError(f"{path}: the sweep needs three or more rising levels")
    return levels


LEVELS = sweep_levels()
TIA_LEVELS = foreach_values(BENCH / "model/tia.sp", "level")


def compile_model(folder):
    target = folder / "kinrx.osdi"
    try:
        result = subprocess.run(["openvaf", str(ROOT / "model/kinrx.va"), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("openvaf is not installed") from None
    if result.returncode or not target.is_file():
        raise MeasurementError(f"openvaf failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return target


# BLOCK BENCHES

def mixer_wiring(netlist):
    """The extracted core's wiring capacitors between the mixer's own nets, as deck lines ('' for a schematic core)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    inside, lines = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "kinrx_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "c" and len(words) >= 4:
            nets = [word.lower() for word in words[1:3]]
            if all(net in MIXER_NETS for net in nets):
                nets = ["0" if net == "vss" else net for net in nets]
                lines.append(f"{words[0]} {nets[0]} {nets[1]} {words[3]}")
    return "\n".join(lines) + "\n"


def defines(netlist, cell):
    return re.search(rf"^\s*\.subckt\s+{cell}\s", Path(netlist).read_text(), re.I | re.M) is not None


def fixture(folder, band, vground, network=None, shunt=None):
    """The fixture file of one mixer run: range, level of the virtual grounds, network and shunt."""
    values = dict(zip(fit.NETWORK, fit.NETWORK_START)) if network is None else network
    lines = [f".param range={RANGES[band]} vground={vground:.6g} shunt={shunt or 1e12:.6g}"]
    lines += [f".param {name}={values[name]:.6g}" for name in fit.NETWORK]
    (folder / "fixture.sp").write_text("\n".join(lines) + "\n")


def mixer_deck(source, folder, header, netlist, wiring):
    """A mixer deck in its folder; the schematic mixer and attenuator are included unless the netlist already holds them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wiring.sp").write_text(wiring)
    path = deck(source, header, netlist, folder)
    held = tuple(f"circuit/{cell}.sp" for cell in ("mixer", "atten") if defines(netlist, cell))
    if held:
        path.write_text("\n".join(line for line in path.read_text().splitlines()
                                  if not line.rstrip().endswith(held)) + "\n")
    return path


class Bench:
    """The bench's ngspice runs, at most WORKERS at a time, each in a folder of its own."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.pool = ThreadPoolExecutor(max_workers=WORKERS)
        self.wiring = mixer_wiring(netlist)

    def submit(self, name, source, outputs, mixer=False, prepare=None):
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        if prepare:
            prepare(place)
        if mixer:
            path = mixer_deck(source, place, self.header, self.netlist, self.wiring)
        else:
            path = deck(source, self.header, self.netlist, place)
        return self.pool.submit(run, path, outputs), place


def tia_figures(folder):
    """Levels, transimpedance, input impedance, swing and the 1 dB output at each tone, from the TIA bench."""
    frequency, ac = read(folder / "ac.txt", ["zt", "zin"])
    current, dc = read(folder / "dc.txt", ["v"])
    tones = {}
    for name, (tone, start, stop) in TIA_TONES.items():
        drives, outputs = [], []
        for level in TIA_LEVELS:
            t, out = read(folder / f"tone_{name}_{level:g}.txt", ["v"])
            drives.append(level * 1e-6)
            outputs.append(tone_fit(t, out["v"], tone, start, stop).amplitude)
        tones[tone] = fit.one_db_output(drives, outputs)
    return {
        "frequency": frequency, "zt": ac["zt"], "zin": ac["zin"],
        "swing": fit.swing_limit(current, dc["v"]), "tones": tones,
        "vcm": logged(folder / "run.log", "vcm_out"), "idd": logged(folder / "run.log", "idd_out"),
        "vground": logged(folder / "run.log", "vground"),
    }


def if_phasor(folder):
    """The I channel's IF voltage at the offset as a phasor, and the port amplitude (half the EMF)."""
    t, out = read(folder / "tran.txt", ["i", "q", "emf"])
    port = tone_fit(t, out["emf"], FLO + FIF, 100e-9, 300e-9, step=1 / ((FLO + FIF) * 20), decay=False).amplitude / 2
    tone = tone_fit(t, out["i"], FIF, 100e-9, 300e-9)
    return tone.amplitude * cmath.exp(1j * math.radians(tone.phase_deg)), port


def mixer_figures(loaded, shunted, network):
    """Each range's Norton current per port volt and the mixer's output resistance and capacitance at the offset."""
    load = complex(fit.input_network(network, FIF))
    both = load * SHUNT / (load + SHUNT)
    voltage, port = if_phasor(loaded)
    voltage_shunted, port_shunted = if_phasor(shunted)
    first = (voltage / load / port, load)
    source, impedance = fit.norton(first, (voltage_shunted / both / port_shunted, both))
    r_mix, c_mix = fit.mixer_output(impedance, FIF)
    return {"gm": abs(source), "r_mix": r_mix, "c_mix": c_mix, "offset_current": abs(first[0])}


def model_values(tia, network, mixers, noise_folder):
    """The card's parameters from the block benches."""
    frequency, zt = tia["frequency"], tia["zt"]
    pole = fit.pole_from_corner(corner(frequency, zt))
    # The model's transimpedance meets the measured one at 100 kHz, where the specification reads it.
    values = {"zt": abs(at(frequency, zt, 100e3)) * abs(1 + 1j * 100e3 / pole), "pole": pole}
    values.update(network)
    for band, mixer in mixers.items():
        for name in ("gm", "r_mix", "c_mix"):
            values[f"{name}_{band}"] = mixer[name]
    values["swing"] = tia["swing"]
    values["load_tau"] = fit.load_tau(tia["swing"], tia["tones"])
    values["vcm"], values["idd"] = tia["vcm"], tia["idd"]
    for suffix, name, band in (("", "noise.txt", "high"), ("_low", "noise_low.txt", "low")):
        noise_frequency, noise = read(noise_folder / name, ["onoise"])
        values[f"noise_white{suffix}"], values[f"noise_corner{suffix}"] = fit.noise_densities(
            noise_frequency, noise["onoise"], fit.dc_gain(values, band), pole)
    return values


def fit_blocks(bench):
    """Runs the block benches and the transistor transient, two at a time, and fits the model."""
    conversion, transistors = bench.submit("transistors", BENCH / "conversion.sp", ["tran.txt", "zt.txt"])
    tia_run, tia_folder = bench.submit("tia", BENCH / "model/tia.sp",
                                       ["ac.txt", "dc.txt"] + [f"tone_{t}_{l:g}.txt" for t in TIA_TONES for l in TIA_LEVELS])
    noise_run, noise_folder = bench.submit("noise", BENCH / "model/noise.sp", ["noise.txt", "noise_low.txt"])
    tia_run.result()
    tia = tia_figures(tia_folder)
    off_run, off_folder = bench.submit("mixer_off", BENCH / "model/mixer_off.sp", ["ac.txt"], mixer=True,
                                       prepare=lambda place: fixture(place, "high", tia["vground"]))
    off_run.result()
    off_frequency, off = read(off_folder / "ac.txt", ["z"])
    if len(off_frequency) != len(tia["frequency"]) or np.any(abs(off_frequency / tia["frequency"] - 1) > 1e-6):
        raise MeasurementError("the TIA and mixer benches sweep different frequencies")
    network = fit.fit_input_network(tia["frequency"], fit.without(tia["zin"], off["z"]))

    runs = {}
    for band in RANGES:
        for shunt in (None, SHUNT):
            name = f"mixer_{band}" + ("_shunted" if shunt else "")
            runs[band, bool(shunt)] = bench.submit(
                name, BENCH / "model/mixer.sp", ["tran.txt"], mixer=True,
                prepare=lambda place, band=band, shunt=shunt: fixture(place, band, tia["vground"], network, shunt))
    for future, _ in runs.values():
        future.result()
    mixers = {band: mixer_figures(runs[band, False][1], runs[band, True][1], network) for band in RANGES}
    noise_run.result()
    values = model_values(tia, network, mixers, noise_folder)
    return values, tia, mixers, (conversion, transistors)


# MODEL RUNS

def model_card(values, path, title="* Fitted by kinrx.post.model"):
    words = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    path.write_text(f"{title}\n.model kinrx_fit kinrx {words}\n")


def model_runs(bench, osdi, card):
    """The model in the conversion stimulus, and its level sweep in the low range at each tone.

    Each tone's levels are split over two decks, so that the two workers share the sweep.
    """
    jobs = [("model_conversion", BENCH / "model/conversion.sp", None, None)]
    for tone in SWEEP_TONES:
        for half in (0, 1):
            jobs.append((f"model_sweep_{tone:g}_{half}", BENCH / "model/compression.sp", tone, LEVELS[half::2]))
    futures, sweeps = [], {tone: {} for tone in SWEEP_TONES}
    for name, source, tone, levels in jobs:
        place = bench.folder / name
        place.mkdir(exist_ok=True)
        shutil.copy(osdi, place / "kinrx.osdi")
        shutil.copy(card, place / "kinrx_fit.mod")
        path = deck(source, bench.header, None, place)
        outputs = ["tran.txt", "zt.txt"]
        if tone:
            text = re.sub(r"^(\s*)foreach tone .*$", rf"\1foreach tone {tone:g}", path.read_text(), flags=re.M)
            text = re.sub(r"^(\s*)foreach level .*$", r"\1foreach level " + " ".join(f"{level:g}" for level in levels), text, flags=re.M)
            text = re.sub(r"^(\s*)tran 5n \S+ ", rf"\1tran 5n {SWEEP_STOPS[tone]:g} ", text, flags=re.M)
            path.write_text(text)
            outputs = [f"sweep_{tone:g}_{level:g}.txt" for level in levels]
            sweeps[tone].update({level: place for level in levels})
        futures.append(bench.pool.submit(run, path, outputs))
    for future in futures:
        future.result()
    return bench.folder / "model_conversion", sweeps


def sweep_gains(folders, tone, levels=LEVELS):
    """Low-range gain in dB at each level, from the tone at the output over the port amplitude.

    folders maps each level to the run folder that holds its trace.
    """
    gains = []
    for level in levels:
        t, out = read(folders[level] / f"sweep_{tone:g}_{level:g}.txt", ["i"])
        amplitude = tone_fit(t, out["i"], tone, SWEEP_START, SWEEP_STOPS[tone]).amplitude
        gains.append(db(amplitude / fit.port_amplitude(level)))
    return gains


def main():
    folder, header, netlist = bench_files()
    osdi = compile_model(folder)
    bench = Bench(folder, header, netlist)
    try:
        values, tia, mixers, (conversion, transistors) = fit_blocks(bench)
        card = folder / "kinrx_fit.mod"
        model_card(values, card, f"* Fitted by kinrx.post.model at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
        for name, value in values.items():
            print(f"* {name} = {value:.6g}")
        for band, mixer in mixers.items():
            print(f"* mixer bench, {band} range: {db(mixer['offset_current'] * abs(at(tia['frequency'], tia['zt'], 100e3))):.3f} dB "
                  "at the offset by the specification's method")
        for tone, output in tia["tones"].items():
            print(f"* TIA bench: 1 dB output {output:.3f} V at {tone / 1e3:g} kHz")
        converted, swept = model_runs(bench, osdi, card)
        conversion.result()
    finally:
        bench.pool.shutdown(cancel_futures=True)

    _, model_gains, _ = channels(converted)
    _, transistor_gains, _ = channels(transistors)
    model_db = {name: db(value) for name, value in model_gains.items()}
    transistor_db = {name: db(value) for name, value in transistor_gains.items()}
    for name in ("i", "q"):
        print(f"* {name}: model {model_db[name]:.3f} dB, transistors {transistor_db[name]:.3f} dB")
    report("gain_error_db", fit.gain_error_db(model_db, transistor_db))
    for band in RANGES:
        report(f"inchannel_{band}_db", db(float(fit.inchannel_gain(values, band, INCHANNEL))))

    found = {}
    for tone in SWEEP_TONES:
        gains = sweep_gains(swept[tone], tone)
        with open(folder / SWEEP_FILES[tone], "w") as handle:
            handle.write(f"# pin_dbm gain_db: the model in the low range, tone {tone / 1e3:g} kHz above the LO\n")
            for level, gain in zip(LEVELS, gains):
                handle.write(f"{level:g} {gain:.4f}\n")
        found[tone] = fit.p1db(LEVELS, gains)
        print(f"* model at {tone / 1e3:g} kHz: {gains[0]:.3f} dB at {LEVELS[0]:g} dBm, P1dB {found[tone]:.2f} dBm")
    report("p1db_low_dbm", min(found.values()))


if __name__ == "__main__":
    command("model bench", main)
