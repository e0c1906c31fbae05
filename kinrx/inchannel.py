"""The running receiver in its channel: gain, channel corner and I/Q balance from two tones.

Each range runs the channel stimulus for 4 us. Both tones, an offset and the settling of the
baseband pole are fitted at once over the last period of the 300 kHz tone, on each output. The
first-order corner and the passband gain follow from the two amplitudes.
"""

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from .fit import card_parameters
from .gain import db
from .post.model import compile_model
from .spice import ROOT, command, deck, header_rate, run_decks
from .tone import fit_tones, quadrature
from .values import by_corner, read_values, span
from .wave import MeasurementError, read, report

FLO = 2.44e9
TONES = (300e3, 1e6)
STOP = 4e-6
START = STOP - 1 / TONES[0]
# Tones inside each mode's channel and the run's stop time, by rate (1 and 2 Mbps). At 2 Mbps the
# upper tone stays below the corner, because beyond it the loop's own roll-off steepens the
# response and a first-order fit through 2 MHz read the fixture's 1.41 MHz corner as 1.08 MHz.
MODES = {0: (TONES, STOP), 1: ((600e3, 1.2e6), 2.5e-6)}
RANGES = {"high": 1, "low": 0}
CARDS = ROOT / "model/cards"
MINUTES = 300


# FIT

def port_amplitudes(t, emf, tones=TONES):
    """Amplitude at the matched port of each tone, half its EMF, from the EMF on a uniform grid.

    The grid is far coarser than the RF, so each tone is fitted at its alias, which the samples
    hold exactly.
    """
    t, emf = np.asarray(t, float), np.asarray(emf, float)
    if len(t) < 8:
        raise MeasurementError("the EMF trace is too short")
    steps = np.diff(t)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasurementError("the EMF is not on a uniform grid")
    aliases = [alias(FLO + tone, step) for tone in tones]
    if min(aliases) <= 0 or abs(aliases[0] - aliases[1]) * (t[-1] - t[0]) < 1:
        raise MeasurementError(f"the tones' aliases on a {step:g} s grid can't be told apart")
    fitted = fit_tones(t, emf, aliases, t[0], t[-1], step=step, decay=False)
    return [tone.amplitude / 2 for tone in fitted]


def alias(frequency, step):
    """Where a tone sampled every step appears, between zero and half the sampling rate."""
    rate = 1 / step
    folded = math.fmod(frequency, rate)
    return min(folded, rate - folded)


def first_order(frequencies, amplitudes):
    """(passband gain, corner in Hz) of G / sqrt(1 + (f / fc)^2) through two points, in either order."""
    (f_a, f_b), (a, b) = frequencies, amplitudes
    if min(f_a, f_b, a, b) <= 0 or f_a == f_b:
        raise MeasurementError("a first-order corner needs two distinct frequencies and two amplitudes")
    ratio = (a / b) ** 2
    square = (f_b ** 2 - ratio * f_a ** 2) / (ratio - 1) if ratio != 1 else -1
    if square <= 0:
        raise MeasurementError(f"amplitudes {a:g} at {f_a:g} Hz and {b:g} at {f_b:g} Hz are not a first-order low-pass")
    corner = math.sqrt(square)
    return a * math.sqrt(1 + (f_a / corner) ** 2), corner


def channel(t, trace, ports, frequencies=TONES, stop=STOP):
    """Both tones of one differential output, and each tone's gain over its port amplitude."""
    tones = fit_tones(t, trace, frequencies, stop - 1 / frequencies[0], stop)
    return tones, [tone.amplitude / port for tone, port in zip(tones, ports)]


def measure(path, rate=0):
    """Figures of one range from the deck's out.txt."""
    frequencies, stop = MODES[rate]
    t, out = read(path, ["i", "q", "emf"])
    ports = port_amplitudes(t, out["emf"], frequencies)
    figures = {"port_mv": [1e3 * port for port in ports], "tones": frequencies}
    tones = {}
    for name in ("i", "q"):
        tones[name], gains = channel(t, out[name], ports, frequencies, stop)
        passband, corner = first_order(frequencies, gains)
        figures[name] = {"gains_db": [db(gain) for gain in gains], "gain_db": db(passband), "corner_khz": corner / 1e3}
    balance = [quadrature(i_tone, q_tone) for i_tone, q_tone in zip(tones["i"], tones["q"])]
    figures["iq_phase_deg"] = [phase for phase, _ in balance]
    figures["iq_gain_db"] = [gain for _, gain in balance]
    return figures


# BENCHES

def ranges_asked():
    """The ranges to run, from INCHANNEL_RANGES (default both), for a run of one range while working."""
    names = os.environ.get("INCHANNEL_RANGES", " ".join(RANGES)).split()
    if not names or any(name not in RANGES for name in names) or len(set(names)) != len(names):
        raise MeasurementError(f"INCHANNEL_RANGES holds {names}; give high, low or both")
    return names


def rate_asked(text=None):
    """The rate of the corner's header, whose tones the run takes."""
    return header_rate(text)


def simulate(source, folder, header, netlist, ranges, setup=None, rate=0):
    """One run of the deck for each range, in a folder of its own, all at once."""
    (first, second), stop = MODES[rate]
    paths = {}
    for name in ranges:
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "range.sp").write_text(f".param range_high={RANGES[name]} ftone1={first:g} ftone2={second:g} tstop={stop:g}\n")
        if setup:
            setup(place)
        paths[name] = deck(source, header, netlist, place)
    run_decks([(path, ["out.txt"]) for path in paths.values()], workers=len(paths), minutes=MINUTES)
    return {name: measure(folder / name / "out.txt", rate) for name in ranges}


def card(corner, cards=CARDS):
    """The committed card of the corner, which must define the model kinrx_fit on the module kinrx."""
    path = Path(cards) / f"{corner}.mod"
    if not path.is_file():
        raise MeasurementError(f"the model has no card for {corner}: {path} is missing")
    if card_parameters(path, "kinrx_fit") is None:
        raise MeasurementError(f"{path} defines no '.model kinrx_fit kinrx'")
    return path


def model_setup(osdi, path):
    def setup(place):
        shutil.copy(osdi, place / "kinrx.osdi")
        shutil.copy(path, place / "kinrx_fit.mod")
    return setup


def print_figures(results):
    for name, figures in results.items():
        print(f"* {name} range: port {figures['port_mv'][0]:.4f} and {figures['port_mv'][1]:.4f} mV")
        for channel_name in ("i", "q"):
            entry = figures[channel_name]
            for tone, gain in zip(figures["tones"], entry["gains_db"]):
                report(f"gain_{name}_{tone_label(tone)}_db", gain)
            report(f"gain_{name}_db", entry["gain_db"])
            report(f"corner_{name}_khz", entry["corner_khz"])
        # Each range's tones go under one name, so a row judges every one.
        for phase, gain in zip(figures["iq_phase_deg"], figures["iq_gain_db"]):
            report("iq_phase_deg", phase)
            report("iq_gain_db", gain)
    if set(results) == set(RANGES):
        for channel_name in ("i", "q"):
            report("range_step_db", results["high"][channel_name]["gain_db"] - results["low"][channel_name]["gain_db"])


def tone_label(frequency):
    """300k, 1m, 1200k: a tone's frequency as a figure's name takes it, with no decimal point."""
    if frequency >= 1e6 and frequency % 1e6 == 0:
        return f"{frequency / 1e6:.0f}m"
    return f"{frequency / 1e3:.0f}k"


def transistors():
    folder, header, netlist = environment()
    if not netlist:
        raise MeasurementError("SIGNOFF_NETLIST must name the corner's cells")
    print_figures(simulate(ROOT / "bench/channel.sp", folder, header, netlist, ranges_asked(), rate=rate_asked()))


def model():
    folder, header, _ = environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER must name the corner, whose card the model takes")
    path = card(corner)
    osdi = compile_model(folder)
    print(f"* card {path.relative_to(ROOT)}")
    print_figures(simulate(ROOT / "bench/channel_model.sp", folder, header, None, ranges_asked(), model_setup(osdi, path),
                           rate_asked()))


def environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise MeasurementError("SIGNOFF_HEADER must name the corner's header")
    return folder, header, os.environ.get("SIGNOFF_NETLIST")


# TABLE

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
# run, row of its values.csv, heading, digits; "signoff" is a run of signoff/kinrx.toml
COLUMNS = [
    ("inchannel", "gain_high", "Gain, high range, in channel (dB)", 2),
    ("inchannel", "model_gain_high", "Gain, high range, model in channel (dB)", 2),
    ("signoff", "gain_high", "Gain, high range, 10 MHz offset method (dB)", 2),
    ("inchannel", "range_step", "Range step, in channel (dB)", 2),
    ("inchannel", "model_range_step", "Range step, model in channel (dB)", 2),
    ("signoff", "range_step", "Range step, 10 MHz offset method (dB)", 2),
    ("inchannel", "corner_high", "Corner, high range, in channel (kHz)", 0),
    ("inchannel", "corner_low", "Corner, low range, in channel (kHz)", 0),
    ("inchannel", "model_corner_high", "Corner, high range, model in channel (kHz)", 0),
    ("inchannel", "model_corner_low", "Corner, low range, model in channel (kHz)", 0),
    ("signoff", "filter_corner", "Corner, both ranges, fixture with the I switches on (kHz)", 0),
    ("inchannel", "iq_phase", "I/Q phase, in channel (deg)", 2),
    ("inchannel", "iq_gain", "I/Q gain difference, in channel (dB)", 3),
    ("inchannel", "gain_high_2m", "Gain, high range, 2 Mbps, in channel (dB)", 2),
    ("inchannel", "range_step_2m", "Range step, 2 Mbps, in channel (dB)", 2),
    ("inchannel", "corner_high_2m", "Corner, high range, 2 Mbps, in channel (kHz)", 0),
    ("inchannel", "corner_low_2m", "Corner, low range, 2 Mbps, in channel (kHz)", 0),
    ("signoff", "corner_2m", "Corner, both ranges, 2 Mbps, fixture (kHz)", 0),
    ("inchannel", "iq_phase_2m", "I/Q phase, 2 Mbps, in channel (deg)", 2),
    ("inchannel", "iq_gain_2m", "I/Q gain difference, 2 Mbps, in channel (dB)", 3),
]


def table(run, signoff_run=None):
    """Markdown table of the in-channel figures at each corner, beside those of the specification's
    methods from a run of signoff/kinrx.toml where one is given."""
    runs = {"inchannel": by_corner(read_values(run), CORNERS)}
    if signoff_run:
        runs["signoff"] = by_corner(read_values(signoff_run), CORNERS)
    columns = [(runs[source][row], heading, digits) for source, row, heading, digits in COLUMNS
               if source in runs and row in runs[source]]
    for source, folder in (("inchannel", run), ("signoff", signoff_run)):
        if source in runs and not any(row in runs[source] for name, row, *_ in COLUMNS if name == source):
            raise MeasurementError(f"{folder} holds none of the rows that the table shows")
    lines = ["| Corner | " + " | ".join(heading for _, heading, _ in columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for corner in CORNERS:
        cells = [span(found[corner], digits) if corner in found else "not run" for found, _, digits in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments):
    modes = {"transistors": transistors, "model": model}
    mode = arguments[0] if arguments else "transistors"
    if mode == "table" and 2 <= len(arguments) <= 3:
        print(table(*arguments[1:]))
        return
    if mode not in modes or len(arguments) > 1:
        raise MeasurementError("usage: python3 -m kinrx.inchannel [transistors | model | table RUN [SIGNOFF_RUN]]")
    modes[mode]()


if __name__ == "__main__":
    command("inchannel", lambda: main(sys.argv[1:]))
