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
from ..start import settling_time
from ..tone import fit as tone_fit
from ..wave import MeasurementError, at, logged, read, report
from .conversion import channels

BENCH = ROOT / "bench"
FLO, FIF = 2.44e9, 10e6
RANGES = {"high": "{vdd}", "low": "0"}
SHUNT = 600.0  # second load of the mixer bench, across the network, for the mixer's output admittance
LO_DROP = 0.2  # the reduced LO of the mixer bench sits this far below the supply, V
LO_SOURCE = 50.0
HELD = 100e3  # the path with LO_0 held is read here
START_BAND = 0.01  # every output within this of its final value, V
CHANNEL_DELAY = ((100e3, 1e6), (1e6, 3e6))  # spans of the group delay that the bench prints
FAST_DELAY = (100e3, 2e6)
INCHANNEL = 300e3  # tone of the in-channel gain that the bench prints
SWEEP_TONES = (250e3, 1e6)
SWEEP_FILES = {250e3: "compression_model.txt", 1e6: "compression_model_1mhz.txt"}  # pin_dbm gain_db, as the datasheet plots read them
SWEEP_START = 1e-6
SWEEP_STOPS = {250e3: 5e-6, 1e6: 2e-6}  # a period of each tone after the filter settles
TIA_TONES = {"1e6": (1e6, 1e-6, 3e-6), "250e3": (250e3, 2e-6, 10e-6)}  # the TIA bench's tones: name, Hz, fit window
MIXER_NETS = {"rf_p", "rf_n", "legp", "legn", "ifi_p", "ifi_n", "ifq_p", "ifq_n",
              "lo_0", "lo_90", "lo_180", "lo_270", "vss"}
WORKERS = int(os.environ.get("MODEL_WORKERS", 2))  # ngspice runs at once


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


def fixture(folder, band, vground, network=None, shunt=None, drop=0.0):
    """The fixture file of one mixer run: range, LO level below the supply, level of the virtual grounds, network and shunt."""
    values = dict(zip(fit.NETWORK, fit.NETWORK_START)) if network is None else network
    lines = [f".param range={RANGES[band]} lo={{vdd-{drop:g}}} vground={vground:.6g} shunt={shunt or 1e12:.6g}"]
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
    fast_frequency, fast = read(folder / "ac_fast.txt", ["zt"])
    if len(fast_frequency) != len(frequency) or np.any(abs(fast_frequency / frequency - 1) > 1e-6):
        raise MeasurementError("the TIA bench sweeps the two rates at different frequencies")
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
        "frequency": frequency, "zt": ac["zt"], "zin": ac["zin"], "zt_fast": fast["zt"],
        "swing": fit.swing_limit(current, dc["v"]), "tones": tones,
        "vcm": logged(folder / "run.log", "vcm_out"), "idd": logged(folder / "run.log", "idd_out"),
        "vground": logged(folder / "run.log", "vground"), "supply": logged(folder / "run.log", "supply"),
    }


def phasor(t, trace, frequency, decay=True):
    step = 1 / (frequency * 20) if frequency > 1e9 else None
    tone = tone_fit(t, trace, frequency, 100e-9, 300e-9, step=step, decay=decay)
    return tone.amplitude * cmath.exp(1j * math.radians(tone.phase_deg))


def mixer_run(folder):
    """Phasors of one mixer run: the I channel's IF voltage at the offset, and the source EMF and port voltage at the RF tone."""
    t, out = read(folder / "tran.txt", ["i", "q", "emf", "port", "lo", "drive"])
    return {"if": phasor(t, out["i"], FIF), "emf": phasor(t, out["emf"], FLO + FIF, decay=False),
            "port": phasor(t, out["port"], FLO + FIF, decay=False),
            "lo": phasor(t, out["lo"], FLO, decay=False), "drive": phasor(t, out["drive"], FLO, decay=False)}


def mixer_figures(loaded, shunted, network):
    """Each range's Norton current per port volt, the mixer's output resistance and capacitance at the offset, and the antenna.

    gm is per volt at the port, which the model's own antenna impedance then sets; offset_current
    is per half EMF, as the specification's method reads the port.
    """
    load = complex(fit.input_network(network, FIF))
    both = load * SHUNT / (load + SHUNT)
    runs = [mixer_run(folder) for folder in (loaded, shunted)]
    first = (runs[0]["if"] / load / runs[0]["port"], load)
    source, impedance = fit.norton(first, (runs[1]["if"] / both / runs[1]["port"], both))
    r_mix, c_mix = fit.mixer_output(impedance, FIF)
    antenna = fit.port_impedance(runs[0]["port"], runs[0]["emf"])
    lo_current = (runs[0]["drive"] - runs[0]["lo"]) / LO_SOURCE
    return {"gm": abs(source), "r_mix": r_mix, "c_mix": c_mix, "antenna": antenna,
            "offset_current": abs(runs[0]["if"] / load) / (abs(runs[0]["emf"]) / 2),
            "lo_load": fit.lo_load(runs[0]["lo"], lo_current, FLO)}


def lo_ratio(nominal, reduced):
    """Gain kept with the reduced LO, IF voltage over EMF against the nominal run's."""
    first, second = mixer_run(nominal), mixer_run(reduced)
    return abs(second["if"] / second["emf"]) / abs(first["if"] / first["emf"])


def start_time(folder):
    """Time after EN rises until every output stays within START_BAND of its final value."""
    t, out = read(folder / "enable.txt", ["ip", "in", "qp", "qn"])
    release = logged(folder / "run.log", "release_s")
    return settling_time(t, [out[name] for name in ("ip", "in", "qp", "qn")], release, START_BAND)


def model_values(tia, network, mixers, noise_folder, static):
    """The card's parameters from the block benches."""
    frequency, zt = tia["frequency"], tia["zt"]
    # The model's transimpedance meets the measured one at 100 kHz, where the specification reads it.
    values = fit.fit_transimpedance(frequency, zt, corner(frequency, zt))
    fast = fit.fit_transimpedance(frequency, tia["zt_fast"], corner(frequency, tia["zt_fast"]))
    values.update({f"{name}_fast": value for name, value in fast.items()})
    values.update(network)
    for band, mixer in mixers.items():
        for name in ("gm", "r_mix", "c_mix"):
            values[f"{name}_{band}"] = mixer[name]
        values[f"r_ant_{band}"], values[f"x_ant_{band}"] = fit.rf_branch(mixer["antenna"], FLO + FIF)
    values["r_ant_off"], values["x_ant_off"] = fit.rf_branch(static["antenna"], FLO + FIF)
    values["f_ant"] = FLO + FIF
    values["c_lo"] = mixers["high"]["lo_load"]
    values["lo_level"] = level = static["lo_level"]
    values["lo_knee"] = fit.lo_knee(static["lo_ratio"], level - LO_DROP, level, values["c_lo"])
    # The IF share of the model's own LO wave, which its switches' law widens, and gm makes up for the
    # small loss of the transformer's high-pass at the LO.
    values["mixing"] = fit.MIXING * fit.lo_share(level, values["lo_knee"], values["c_lo"], level)
    ratio = static["held"] * values["mixing"] / values["gm_high"]
    values["tau_xfmr"] = fit.coupling_tau(ratio, HELD, FLO + FIF)
    for band in mixers:
        values[f"gm_{band}"] /= fit.high_pass(values["tau_xfmr"], FLO + FIF)
    values["t_start"] = static["start"]
    values["swing"] = tia["swing"]
    values["load_tau"] = fit.load_tau(tia["swing"], tia["tones"])
    values["vcm"], values["idd"] = tia["vcm"], tia["idd"]
    for suffix, name, band in (("", "noise.txt", "high"), ("_low", "noise_low.txt", "low")):
        noise_frequency, noise = read(noise_folder / name, ["onoise"])
        values[f"noise_white{suffix}"], values[f"noise_corner{suffix}"] = fit.noise_densities(
            noise_frequency, noise["onoise"], fit.dc_gain(values, band), values)
    return values


def fit_blocks(bench):
    """Runs the block benches and the transistor transient, two at a time, and fits the model."""
    conversion, transistors = bench.submit("transistors", BENCH / "conversion.sp", ["tran.txt", "zt.txt"])
    tia_run, tia_folder = bench.submit("tia", BENCH / "model/tia.sp",
                                       ["ac.txt", "ac_fast.txt", "dc.txt"] + [f"tone_{t}_{l:g}.txt" for t in TIA_TONES for l in TIA_LEVELS])
    noise_run, noise_folder = bench.submit("noise", BENCH / "model/noise.sp", ["noise.txt", "noise_low.txt"])
    enable_run, enable_folder = bench.submit("enable", BENCH / "model/enable.sp", ["enable.txt"])
    tia_run.result()
    tia = tia_figures(tia_folder)
    off_run, off_folder = bench.submit("mixer_off", BENCH / "model/mixer_off.sp", ["ac.txt"], mixer=True,
                                       prepare=lambda place: fixture(place, "high", tia["vground"]))
    off_run.result()
    off_frequency, off = read(off_folder / "ac.txt", ["z"])
    if len(off_frequency) != len(tia["frequency"]) or np.any(abs(off_frequency / tia["frequency"] - 1) > 1e-6):
        raise MeasurementError("the TIA and mixer benches sweep different frequencies")
    tia["zin_tia"] = fit.without(tia["zin"], off["z"])
    network = fit.fit_input_network(tia["frequency"], tia["zin_tia"])

    runs = {}
    for band, shunt, drop in (("high", None, 0.0), ("high", SHUNT, 0.0), ("low", None, 0.0), ("low", SHUNT, 0.0),
                              ("high", None, LO_DROP)):
        name = f"mixer_{band}" + ("_shunted" if shunt else "") + ("_lo" if drop else "")
        runs[band, bool(shunt), bool(drop)] = bench.submit(
            name, BENCH / "model/mixer.sp", ["tran.txt"], mixer=True,
            prepare=lambda place, band=band, shunt=shunt, drop=drop: fixture(place, band, tia["vground"], network, shunt, drop))
    for future, _ in runs.values():
        future.result()
    mixers = {band: mixer_figures(runs[band, False, False][1], runs[band, True, False][1], network) for band in RANGES}
    noise_run.result()
    enable_run.result()
    log = off_folder / "run.log"
    static = {
        "antenna": complex(logged(log, "zant_re"), logged(log, "zant_im")), "held": logged(log, "held"),
        "lo_level": tia["supply"], "lo_ratio": lo_ratio(runs["high", False, False][1], runs["high", False, True][1]),
        "start": start_time(enable_folder),
    }
    values = model_values(tia, network, mixers, noise_folder, static)
    return values, tia, mixers, static, (conversion, transistors)


# MODEL RUNS

def model_card(values, path, title="* Fitted by kinrx.post.model"):
    words = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    path.write_text(f"{title}\n.model kinrx_fit kinrx {words}\n")


def model_runs(bench, osdi, card):
    """The model in the conversion stimulus, and its level sweep in the low range at each tone.

    Each tone's levels are split over two decks, so that the two workers share the sweep.
    """
    jobs = [("model_conversion", BENCH / "model/conversion.sp", None, None),
            ("model_enable", BENCH / "model/enable_model.sp", None, None)]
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
        outputs = ["enable.txt"] if name == "model_enable" else ["tran.txt", "zt.txt"]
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
    return bench.folder / "model_conversion", bench.folder / "model_enable", sweeps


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
        values, tia, mixers, static, (conversion, transistors) = fit_blocks(bench)
        card = folder / "kinrx_fit.mod"
        model_card(values, card, f"* Fitted by kinrx.post.model at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
        for name, value in values.items():
            print(f"* {name} = {value:.6g}")
        for band, mixer in mixers.items():
            print(f"* mixer bench, {band} range: {db(mixer['offset_current'] * abs(at(tia['frequency'], tia['zt'], 100e3))):.3f} dB "
                  "at the offset by the specification's method")
            print(f"* mixer bench, {band} range: antenna {mixer['antenna'].real:.2f} {mixer['antenna'].imag:+.2f}j ohm, "
                  f"S11 {fit.s11_db(mixer['antenna']):.2f} dB")
        print(f"* mixer bench, EN low: antenna {static['antenna'].real:.2f} {static['antenna'].imag:+.2f}j ohm, "
              f"S11 {fit.s11_db(static['antenna']):.2f} dB")
        print(f"* mixer bench: LO load {values['c_lo'] * 1e15:.1f} fF, gain kept with the LO {LO_DROP:g} V low "
              f"{db(static['lo_ratio']):.3f} dB")
        for tone, output in tia["tones"].items():
            print(f"* TIA bench: 1 dB output {output:.3f} V at {tone / 1e3:g} kHz")
        converted, enabled, swept = model_runs(bench, osdi, card)
        conversion.result()
    finally:
        bench.pool.shutdown(cancel_futures=True)

    print(f"* start-up after EN: transistors {static['start'] * 1e6:.3f} us, model {start_time(enabled) * 1e6:.3f} us")
    frequency = tia["frequency"]
    for suffix, name in (("", "RATE low"), ("_fast", "RATE high")):
        measured = tia[f"zt{suffix}"]
        print(f"* TIA bench, {name}: corner {corner(frequency, measured) / 1e3:.1f} kHz, "
              f"model {corner(frequency, fit.transimpedance(values, frequency, suffix)) / 1e3:.1f} kHz")
    low, high = FAST_DELAY
    modelled = fit.transimpedance(values, frequency, "_fast")
    print(f"* group delay of the TIA, RATE high, {low / 1e3:g} kHz to {high / 1e3:g} kHz: "
          f"transistors {fit.group_delay(frequency, -tia['zt_fast'], low, high) * 1e9:.1f} ns, "
          f"model {fit.group_delay(frequency, modelled, low, high) * 1e9:.1f} ns")
    for band, mixer in mixers.items():
        model_only = fit.delay_response(values, band, tia["frequency"])
        transistor = fit.delay_response(values, band, tia["frequency"], tia["zt"], tia["zin_tia"])
        for low, high in CHANNEL_DELAY:
            print(f"* group delay, {band} range, {low / 1e3:g} kHz to {high / 1e3:g} kHz: "
                  f"transistors {fit.group_delay(tia['frequency'], transistor, low, high) * 1e9:.1f} ns, "
                  f"model {fit.group_delay(tia['frequency'], model_only, low, high) * 1e9:.1f} ns")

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
