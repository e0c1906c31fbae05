"""In-channel IIP3 and blocking of the receiver, on the behavioural model at every corner and on the
transistors at typ at the model's answers.

Tones are fitted on I and on Q and combined into the sidebands of I - jQ, so a tone above the LO and
a product at the same offset below it are told apart.
"""

import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fit import port_amplitude
from .gain import db
from .inchannel import card, environment
from .post.model import compile_model
from .spice import ROOT, command, deck, run
from .timing import deck_span
from .tone import fit_tones
from .wave import MeasurementError, read, report

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
RANGES = {"high": 1, "low": 0}
MODES = {"1m": 0, "2m": 1}  # RATE pin
SCALE = {"1m": 1, "2m": 2}  # the 2 Mbps channel is twice as wide, and so are its tones
MODEL_MODES = tuple(os.environ.get("LINEARITY_MODEL_MODES", "1m 2m").split())  # modes that the model runs
MODEL_RANGES = tuple(os.environ.get("LINEARITY_MODEL_RANGES", "high low").split())

# Two-tone test: f1 and f2 at 1 and 3 times SPACING above the LO, so 2 f1 - f2 falls SPACING below it.
SPACING = 150e3
HARMONICS = (1, 3, 5, 7, 9)  # every product of the pair lies at an odd multiple of SPACING, above or below the LO
WANTED, WANTED_LEVEL = 500e3, -60.0  # desensitisation test's tone and its level in dBm
BLOCKERS = (3e6, 10e6)  # offsets from the LO, the same in both modes
RAMP, START = 0.3e-6, 0.8e-6  # tones rise over the ramp; the fit starts at START, both at 1 Mbps
TAIL = 10e-9  # run past the window's end, so the last sample is inside the trace
NONE = -300.0  # a level that leaves the tone out
# The model's two-tone levels per tone, each about 20 dB under its IIP3; the middle one gives the figure
IM3_LEVELS = {"high": (-34.0, -30.0, -26.0), "low": (-22.0, -18.0, -14.0)}
LINEAR = -60.0  # the pair far below compression, taken off the sweep's runs
# First guesses of the model's blocking level in dBm, each searched from 2 dB either side
BLOCKER_GUESSES = {("high", 3e6): -10.5, ("high", 10e6): 0.5, ("low", 3e6): 0.5, ("low", 10e6): 11.0}
SHIFT = {"1m": 0.0, "2m": -3.0}
SEARCH_STEPS, SEARCH_CLOSE = 5, 0.1  # a search ends once a run's loss is within SEARCH_CLOSE of 1 dB and 1 dB is bracketed
BACKOFF = 20.0  # the transistors' two tones sit this far below the model's IIP3, where the model's IM3 is -40 dBc
MINUTES = 400
WORKERS = int(os.environ.get("LINEARITY_WORKERS", 2))  # transistor points at once


# MEASUREMENT

@dataclass
class Sidebands:
    upper: complex  # phasor of the tone at LO + f in I - jQ, as amplitude in one output
    lower: complex


def sidebands(i_tone, q_tone):
    """The sidebands at + and - f of the I and Q tones that a real fit finds at f.

    A tone above the LO gives Q leading I by 90 degrees, so all of it lands in the upper sideband.
    """
    i_phasor = i_tone.amplitude * np.exp(1j * math.radians(i_tone.phase_deg))
    q_phasor = q_tone.amplitude * np.exp(1j * math.radians(q_tone.phase_deg))
    return Sidebands(complex((i_phasor - 1j * q_phasor) / 2), complex(np.conj(i_phasor + 1j * q_phasor) / 2))


def fit_sidebands(t, i, q, frequencies, start, stop):
    """Sidebands of each frequency, fitted over [start, stop] on both outputs.

    Sidebands at odd multiples of the lowest frequency are orthogonal over half its period, so the
    window may be as short as that; a shorter one fails.
    """
    frequencies = sorted(float(frequency) for frequency in frequencies)
    if (stop - start) * frequencies[0] < 0.5 * (1 - 1e-6):
        raise MeasurementError(f"the window {start:g} to {stop:g} s holds less than half a period of {frequencies[0]:g} Hz")
    i_tones = fit_tones(t, i, frequencies, start, stop, periods=0.5)
    q_tones = fit_tones(t, q, frequencies, start, stop, periods=0.5)
    return {frequency: sidebands(i_tone, q_tone) for frequency, i_tone, q_tone in zip(frequencies, i_tones, q_tones)}


def intercept(level_dbm, fundamental, product):
    """IIP3 in dBm from one level with the 3:1 extrapolation: fundamental and IM3 as output amplitudes."""
    if fundamental <= 0 or product <= 0:
        raise MeasurementError("an intercept needs a fundamental and a product")
    if product >= fundamental:
        raise MeasurementError(f"the IM3 product ({product:g}) is not below the fundamental ({fundamental:g})")
    return level_dbm + (db(fundamental) - db(product)) / 2


def two_tone(t, i, q, spacing, level_dbm, start, stop, linear=None):
    """IIP3 of the pair at LO + spacing and LO + 3 spacing from their product 2 f1 - f2, at LO - spacing.

    The product and f1 lie at the same offset, so they see the same channel filter. The intercept is
    taken against f1's output. linear, (i, q, level) of the same pair at a level far below
    compression, is scaled to this level and taken off before the product is fitted, which removes
    the baseband's slow settling that the window cannot tell from a product 60 dB down.
    """
    harmonics = [number * spacing for number in HARMONICS]
    found = fit_sidebands(t, i, q, harmonics, start, stop)
    first, second, product = found[spacing].upper, found[3 * spacing].upper, found[spacing].lower
    if linear is not None:
        linear_i, linear_q, linear_level = linear
        if len(linear_i) != len(i) or len(linear_q) != len(q):
            raise MeasurementError("the linear run is not on the grid of the two-tone run")
        scale = port_amplitude(level_dbm) / port_amplitude(linear_level)
        product = fit_sidebands(t, i - scale * np.asarray(linear_i), q - scale * np.asarray(linear_q), harmonics, start, stop)[spacing].lower
    return {"iip3_dbm": intercept(level_dbm, abs(first), abs(product)),
            "gain_f1_db": db(abs(first) / port_amplitude(level_dbm)),
            "gain_f2_db": db(abs(second) / port_amplitude(level_dbm)),
            "im3_dbc": db(abs(product) / abs(first))}


def slopes(levels, fundamentals_db, products_db, tolerance=0.15):
    """IIP3 in dBm where the slope-1 line through the fundamentals meets the slope-3 line through the
    products, both taken over a sweep below compression.

    The measured slopes must lie within the tolerance of 1 and 3, or the sweep is not below compression.
    """
    levels = np.asarray(levels, float)
    fundamentals_db, products_db = np.asarray(fundamentals_db, float), np.asarray(products_db, float)
    if len(levels) < 3 or len(levels) != len(fundamentals_db) or len(levels) != len(products_db):
        raise MeasurementError("an intercept from the slopes needs three or more levels with both outputs")
    if np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(fundamentals_db) & np.isfinite(products_db)):
        raise MeasurementError("the levels must rise and every output be finite")
    fundamental_slope = np.polyfit(levels, fundamentals_db, 1)[0]
    product_slope = np.polyfit(levels, products_db, 1)[0]
    if abs(fundamental_slope - 1) > tolerance / 3 or abs(product_slope - 3) > tolerance:
        raise MeasurementError(f"slopes {fundamental_slope:.3f} and {product_slope:.3f} are not 1 and 3")
    gain = np.mean(fundamentals_db - levels)
    offset = np.mean(products_db - 3 * levels)
    return float((gain - offset) / 2)


def swept_intercept(levels, results, tolerance=0.15):
    """IIP3 from the slopes of a two-tone sweep, with results as two_tone gives them."""
    if len(levels) != len(results):
        raise MeasurementError("one two-tone result is needed at each level")
    fundamentals = [20 * math.log10(port_amplitude(level)) + result["gain_f1_db"] for level, result in zip(levels, results)]
    products = [fundamental + result["im3_dbc"] for fundamental, result in zip(fundamentals, results)]
    return slopes(levels, fundamentals, products, tolerance)


def product_slope(levels, results):
    """dB of IM3 output per dB of drive over a two-tone sweep, 3 for a cubic below compression."""
    if len(levels) < 2 or len(levels) != len(results):
        raise MeasurementError("a product slope needs two or more levels, each with its result")
    products = [level + result["gain_f1_db"] + result["im3_dbc"] for level, result in zip(levels, results)]
    return float(np.polyfit(levels, products, 1)[0])


def wanted_gain(t, i, q, wanted, blocker, level_dbm, start, stop):
    """Gain in dB of the wanted tone at LO + wanted, with the blocker at LO + blocker in the fit."""
    found = fit_sidebands(t, i, q, (wanted, blocker), start, stop)
    return db(abs(found[wanted].upper) / port_amplitude(level_dbm))


def shares(reference_db, levels, gains_db):
    """(level, log10 of the wanted tone's share that the blocker takes) of each run, by level.

    That share, 1 - g / g0, grows about as the blocker's power, so its logarithm is close to linear in
    the level.
    """
    losses = [reference_db - gain for gain in gains_db]
    if len(levels) < 2 or len(levels) != len(gains_db) or any(loss <= 0 for loss in losses):
        raise MeasurementError(f"a blocking level needs two or more runs with a loss, not {list(zip(levels, losses))}")
    return sorted((level, math.log10(1 - 10 ** (-loss / 20))) for level, loss in zip(levels, losses))


ONE_DB_SHARE = math.log10(1 - 10 ** (-1 / 20))


def between(low, high):
    (low_level, low_share), (high_level, high_share) = low, high
    if high_share <= low_share:
        raise MeasurementError(f"the loss does not grow from {low_level:g} to {high_level:g} dBm")
    return low_level + (ONE_DB_SHARE - low_share) * (high_level - low_level) / (high_share - low_share)


def blocking(reference_db, levels, gains_db):
    """Blocker level in dBm that takes 1 dB off the wanted tone's gain without a blocker, from the first
    two neighbouring runs that bracket it. The levels may come in any order.

    Between runs that both lose gain the log of the share is interpolated. A lower run that gains
    (the model can expand a little before it compresses) is joined by a straight line in dB.
    """
    if len(levels) < 2 or len(levels) != len(gains_db):
        raise MeasurementError("a blocking level needs two or more runs")
    pairs = sorted((level, reference_db - gain) for level, gain in zip(levels, gains_db))
    for (low, low_loss), (high, high_loss) in zip(pairs, pairs[1:]):
        if low_loss < 1 <= high_loss:
            if low_loss > 0:
                return between(*shares(reference_db, [low, high], [reference_db - low_loss, reference_db - high_loss]))
            return low + (1 - low_loss) * (high - low) / (high_loss - low_loss)
    raise MeasurementError(f"no two runs bracket a loss of 1 dB: {pairs}")


def next_level(reference_db, levels, gains_db):
    """The blocker level to run next, between or beyond the two runs whose losses lie nearest 1 dB."""
    found = shares(reference_db, levels, gains_db)
    return between(*sorted(sorted(found, key=lambda pair: abs(pair[1] - ONE_DB_SHARE))[:2]))


# RUNS

@dataclass
class Run:
    name: str
    band: str
    mode: str
    offset_a: float
    level_a: float
    offset_b: float
    level_b: float
    stop: float

    def parameters(self):
        scale = SCALE[self.mode]
        return {"range_high": RANGES[self.band], "rate": MODES[self.mode], "offset_a": self.offset_a, "level_a": self.level_a,
                "offset_b": self.offset_b, "level_b": self.level_b, "ramp": RAMP / scale}


def window(mode, lowest, half=True):
    """Start and stop of the fit for a lowest tone: half its period for a two-tone test, a whole one beside a blocker."""
    start = START / SCALE[mode]
    return start, start + (0.5 if half else 1.0) / lowest


def two_tone_run(band, mode, level):
    spacing = SPACING * SCALE[mode]
    stop = window(mode, spacing)[1] + TAIL
    return Run(f"im3_{band}_{mode}_{level:+.2f}", band, mode, spacing, level, 3 * spacing, level, stop)


def blocker_run(band, mode, blocker, level):
    wanted = WANTED * SCALE[mode]
    stop = window(mode, wanted, half=False)[1] + TAIL
    label = "none" if level <= NONE else f"{level:+.2f}"
    return Run(f"block_{band}_{mode}_{blocker / 1e6:g}m_{label}", band, mode, wanted, WANTED_LEVEL, blocker, level, stop)


def alone_run(band, mode, blocker, level):
    """The blocker of blocker_run without the wanted tone, taken off it before the wanted tone is fitted."""
    item = blocker_run(band, mode, blocker, level)
    return Run(item.name.replace("block_", "alone_", 1), band, mode, item.offset_a, NONE, blocker, level, item.stop)


def control(runs):
    """The deck's control lines for a list of runs, each writing NAME.txt."""
    lines = []
    for item in runs:
        lines += [f"alterparam {name}={value:.8g}" for name, value in item.parameters().items()]
        lines += ["reset", f"tran 5n {item.stop:.6g} 0 10p", f"wrdata {item.name}.txt v(bbi_p,bbi_n) v(bbq_p,bbq_n)"]
    return "\n".join(lines)


def write_deck(source, folder, header, netlist, runs, name="run.sp"):
    """The deck with its tones.sp and its runs in place of the '* RUNS' line."""
    folder.mkdir(parents=True, exist_ok=True)
    first = runs[0].parameters()
    (folder / "tones.sp").write_text(".param " + " ".join(f"{key}={value:.8g}" for key, value in first.items()) + "\n")
    path = deck(source, header, netlist, folder, name)
    text = path.read_text()
    if "* RUNS\n" not in text:
        raise MeasurementError(f"{source} has no '* RUNS' line")
    path.write_text(text.replace("* RUNS\n", control(runs) + "\n"))
    return path


def measure_two_tone(folder, item, linear):
    """Figures of a two-tone run with the linear run taken off for the product."""
    t, out = read(folder / f"{item.name}.txt", ["i", "q"])
    linear_t, linear_out = read(folder / f"{linear.name}.txt", ["i", "q"])
    if len(linear_t) != len(t) or np.max(np.abs(linear_t - t)) > 1e-12:
        raise MeasurementError(f"{linear.name} and {item.name} are not on one time grid")
    start, stop = window(item.mode, SPACING * SCALE[item.mode])
    return two_tone(t, out["i"], out["q"], SPACING * SCALE[item.mode], item.level_a, start, stop,
                    (linear_out["i"], linear_out["q"], linear.level_a))


def blocked_gain(run_file, alone_file, item):
    """Gain in dB of the wanted tone beside a blocker, with the blocker's own run taken off first.

    The blocker's settling and its own products are 50 dB and more above the wanted tone, and the
    window cannot tell them from it, so the run of the blocker alone is subtracted.
    """
    t, out = read(run_file, ["i", "q"])
    alone_t, alone = read(alone_file, ["i", "q"])
    if len(alone_t) != len(t) or np.max(np.abs(alone_t - t)) > 1e-12:
        raise MeasurementError(f"{Path(alone_file).name} and {Path(run_file).name} are not on one time grid")
    start, stop = window(item.mode, WANTED * SCALE[item.mode], half=False)
    return wanted_gain(t, out["i"] - alone["i"], out["q"] - alone["q"], WANTED * SCALE[item.mode], item.offset_b, WANTED_LEVEL, start, stop)


def measure(folder, item):
    if item.name.startswith("alone_"):
        return {}
    t, out = read(folder / f"{item.name}.txt", ["i", "q"])
    scale = SCALE[item.mode]
    if item.name.startswith("im3_"):
        start, stop = window(item.mode, SPACING * scale)
        return two_tone(t, out["i"], out["q"], SPACING * scale, item.level_a, start, stop)
    start, stop = window(item.mode, WANTED * scale, half=False)
    return {"gain_db": wanted_gain(t, out["i"], out["q"], WANTED * scale, item.offset_b, WANTED_LEVEL, start, stop)}


# POINTS

def point(text):
    """A transistor point: 'im3:RANGE:MODE:LEVEL', 'block:RANGE:MODE:OFFSET:LEVEL' (LEVEL 'none' for no blocker)
    or 'alone:RANGE:MODE:OFFSET:LEVEL', the blocker without the wanted tone."""
    words = text.strip().split(":")
    try:
        if words[0] == "im3" and len(words) == 4:
            band, mode, level = words[1], words[2], float(words[3])
            found = two_tone_run(band, mode, level) if band in RANGES and mode in MODES else None
        elif words[0] in ("block", "alone") and len(words) == 5:
            band, mode, blocker = words[1], words[2], float(words[3])
            level = NONE if words[4] == "none" else float(words[4])
            make = blocker_run if words[0] == "block" else alone_run
            found = make(band, mode, blocker, level) if band in RANGES and mode in MODES and blocker in BLOCKERS else None
            if found is not None and words[0] == "alone" and level <= NONE:
                found = None
        else:
            found = None
    except ValueError:
        found = None
    if found is None:
        raise MeasurementError(f"point {text!r} is not im3:RANGE:MODE:LEVEL or block:RANGE:MODE:OFFSET:LEVEL")
    return found


def save(path, results):
    path.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")


def timed(path, outputs):
    """Run a deck and give its wall time in minutes."""
    begin = time.monotonic()
    run(path, outputs, minutes=MINUTES)
    return (time.monotonic() - begin) / 60


def transistor_points(folder, header, netlist, runs, workers=WORKERS):
    """Each run in a folder of its own, a few at a time; points.json gains each result as it ends."""
    results, jobs = {}, []
    for item in runs:
        place = folder / item.name
        jobs.append((item, write_deck(ROOT / "bench/linearity.sp", place, header, netlist, [item])))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(timed, path, [f"{item.name}.txt"]): item for item, path in jobs}
        failures = []
        for future in as_completed(futures):
            item = futures[future]
            try:
                minutes = future.result()
                results[item.name] = {"run": item.parameters(), "wall_minutes": minutes, **measure(folder / item.name, item)}
            except MeasurementError as error:
                failures.append(f"{item.name}: {error}")
                continue
            save(folder / "points.json", results)
            for key, value in results[item.name].items():
                if isinstance(value, float):
                    report(re.sub(r"[^a-z0-9]+", "_", f"{item.name}_{key}"), value)
    if failures:
        raise MeasurementError("; ".join(failures))
    return results


def model_setup(folder, corner):
    """The compiled model and the corner's card in the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(card(corner), folder / "kinrx_fit.mod")
    return compile_model(folder)


def model_runs(folder, header, runs, name):
    """Runs of the model in one deck, one after another, and each one's figures."""
    path = write_deck(ROOT / "bench/linearity_model.sp", folder, header, None, runs, f"{name}.sp")
    run(path, [f"{item.name}.txt" for item in runs], minutes=MINUTES)
    return {item.name: measure(folder, item) for item in runs}


def search_step(reference_db, levels, gains_db):
    """The next blocker level of a search, or None once one run lies close to 1 dB and two bracket it.

    Runs that lose no gain give no share to interpolate, so the search then steps 3 dB up, and a
    step is held within 6 dB of the runs made.
    """
    losses = [reference_db - gain for gain in gains_db]
    nearest = min(range(len(losses)), key=lambda index: abs(losses[index] - 1))
    close = abs(losses[nearest] - 1) <= SEARCH_CLOSE
    if close and min(losses) < 1 <= max(losses):
        return None
    if close:
        # The nearest run is close but alone on its side, so the other side gets a run half a dB away.
        return round(levels[nearest] + (0.5 if losses[nearest] < 1 else -0.5), 2)
    losing = [(level, gain) for level, gain, loss in zip(levels, gains_db, losses) if loss > 0]
    if len(losing) < 2 and min(losses) < 1 <= max(losses):
        return round(blocking(reference_db, levels, gains_db), 2)
    if len(losing) < 2:
        return round(max(levels) + 3 if max(losses) < 1 else min(levels) - 3, 2)
    level = next_level(reference_db, [level for level, _ in losing], [gain for _, gain in losing])
    return round(min(max(level, min(levels) - 6), max(levels) + 6), 2)


def characterise(folder, header, band, mode):
    """The model's IIP3 at the middle of its two-tone sweep and its blocking level at each blocker, in one
    range and mode."""
    reference = blocker_run(band, mode, BLOCKERS[0], NONE)
    linear = two_tone_run(band, mode, LINEAR)
    two_tones = [linear] + [two_tone_run(band, mode, level) for level in IM3_LEVELS[band]]
    levels = {blocker: [BLOCKER_GUESSES[band, blocker] + SHIFT[mode] + step for step in (-2, 2)] for blocker in BLOCKERS}
    pairs = [make(band, mode, blocker, level) for blocker in BLOCKERS for level in levels[blocker] for make in (blocker_run, alone_run)]
    model_runs(folder, header, [reference, *two_tones, *pairs], f"{band}_{mode}_0")
    reference_db = measure(folder, reference)["gain_db"]
    gains = {blocker: [blocked(folder, band, mode, blocker, level) for level in levels[blocker]] for blocker in BLOCKERS}

    for step in range(1, SEARCH_STEPS + 1):
        pending = {blocker: search_step(reference_db, levels[blocker], gains[blocker]) for blocker in BLOCKERS}
        pending = {blocker: level for blocker, level in pending.items() if level is not None}
        if not pending:
            break
        model_runs(folder, header, [make(band, mode, blocker, level) for blocker, level in pending.items()
                                    for make in (blocker_run, alone_run)], f"{band}_{mode}_{step}")
        for blocker, level in pending.items():
            levels[blocker].append(level)
            gains[blocker].append(blocked(folder, band, mode, blocker, level))

    swept = [measure_two_tone(folder, item, linear) for item in two_tones[1:]]
    figures = {"reference_db": reference_db, "two_tones": dict(zip(IM3_LEVELS[band], swept)),
               "iip3_dbm": swept[len(swept) // 2]["iip3_dbm"], "im3_slope": product_slope(IM3_LEVELS[band], swept)}
    for blocker in BLOCKERS:
        figures[f"block_{blocker / 1e6:g}m_runs"] = dict(zip(levels[blocker], gains[blocker]))
        figures[f"block_{blocker / 1e6:g}m_dbm"] = blocking(reference_db, levels[blocker], gains[blocker])
    return figures


def blocked(folder, band, mode, blocker, level):
    item = blocker_run(band, mode, blocker, level)
    return blocked_gain(folder / f"{item.name}.txt", folder / f"{alone_run(band, mode, blocker, level).name}.txt", item)


def model():
    folder, header, _ = environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER must name the corner, whose card the model takes")
    model_setup(folder, corner)
    results = {}
    for mode in MODEL_MODES:
        for band in MODEL_RANGES:
            figures = characterise(folder, header, band, mode)
            results[f"{band}_{mode}"] = figures
            save(folder / "results.json", results)
            report(f"iip3_{band}_{mode}_dbm", figures["iip3_dbm"])
            for blocker in BLOCKERS:
                report(f"block_{blocker / 1e6:g}m_{band}_{mode}_dbm", figures[f"block_{blocker / 1e6:g}m_dbm"])


def compare(folder, header):
    """The model at typ at the transistors' points in points.json, into comparison.json."""
    path = folder / "points.json"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    points = json.loads(path.read_text())
    runs = [point_of(name) for name in points]
    references = {(item.band, item.mode) for item in runs if item.name.startswith("block_")}
    runs += [blocker_run(band, mode, BLOCKERS[0], NONE) for band, mode in sorted(references)
             if blocker_run(band, mode, BLOCKERS[0], NONE).name not in points]
    runs = [item for item in runs if item.mode in MODEL_MODES]
    if not runs:
        raise MeasurementError("no transistor point is in a mode that the model runs")
    linear = {(item.band, item.mode): two_tone_run(item.band, item.mode, LINEAR) for item in runs if item.name.startswith("im3_")}
    blockers = [item for item in runs if item.name.startswith("block_") and item.level_b > NONE]
    alone = [alone_run(item.band, item.mode, item.offset_b, item.level_b) for item in blockers]
    place = folder / "model"
    model_setup(place, "typ")
    found = model_runs(place, header, list({item.name: item for item in [*runs, *linear.values(), *alone]}.values()), "points")
    for item, single in zip(blockers, alone):
        found[item.name]["gain_db"] = blocked_gain(place / f"{item.name}.txt", place / f"{single.name}.txt", item)
    # The model's product again with its linear run taken off, beside the one-run figure that the transistors get
    for item in runs:
        if item.name.startswith("im3_"):
            found[item.name]["iip3_linear_off_dbm"] = measure_two_tone(place, item, linear[item.band, item.mode])["iip3_dbm"]
    save(folder / "comparison.json", found)
    return found


def point_of(name):
    """The run of a point from its folder name, as two_tone_run and blocker_run make them."""
    words = name.split("_")
    if words[0] == "im3" and len(words) == 4:
        return point(f"im3:{words[1]}:{words[2]}:{words[3]}")
    if words[0] in ("block", "alone") and len(words) == 5 and words[3].endswith("m"):
        return point(f"{words[0]}:{words[1]}:{words[2]}:{float(words[3][:-1]) * 1e6:g}:{words[4]}")
    raise MeasurementError(f"{name!r} is not the name of a point")


def transistors():
    folder, header, netlist = environment()
    if not netlist:
        raise MeasurementError("SIGNOFF_NETLIST must name the corner's cells")
    text = os.environ.get("LINEARITY_POINTS", "")
    runs = [point(item) for item in text.split(",") if item.strip()] if text.strip() else chosen_points(folder, header)
    transistor_points(folder, header, netlist, runs)
    compare(folder, header)


def chosen_points(folder, header):
    """The model's answers at typ as transistor points, in order of priority: the high range, then the
    low range, at 1 Mbps and then at 2 Mbps."""
    runs = []
    for mode in ("1m", "2m"):
        if mode not in MODEL_MODES:
            continue
        for band in RANGES:
            place = folder / "model" / f"{band}_{mode}"
            model_setup(place, "typ")
            figures = characterise(place, header, band, mode)
            runs.append(two_tone_run(band, mode, round(figures["iip3_dbm"] - BACKOFF, 2)))
            for blocker in BLOCKERS:
                level = round(figures[f"block_{blocker / 1e6:g}m_dbm"], 2)
                runs += [blocker_run(band, mode, blocker, level), alone_run(band, mode, blocker, level)]
                if blocker == BLOCKERS[0]:
                    runs.append(blocker_run(band, mode, blocker, NONE))
    if not runs:
        raise MeasurementError(f"the model runs none of the modes {MODEL_MODES}")
    return runs


# TABLE

def load(path):
    if not Path(path).is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def wall_minutes(folder):
    """Minutes that ngspice ran the folder's deck, from its log's creation where the file system
    keeps it, or None where the run left no deck and log."""
    deck_path, log = Path(folder) / "run.sp", Path(folder) / "run.log"
    if not deck_path.is_file() or not log.is_file():
        return None
    return deck_span(deck_path, log) / 60


def model_table(model_runs):
    """Rows of the model's figures at every corner, range and mode that ran, each from the first run that holds it."""
    lines = ["| Corner | Range | Mode | IIP3 (dBm) | IM3 slope (dB/dB) | Blocking at 3 MHz (dBm) | Blocking at 10 MHz (dBm) | Gain at the wanted tone, no blocker (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    found = 0
    for corner in CORNERS:
        results, path = {}, None
        for candidate in reversed([Path(folder) / "spec/linearity_model" / corner / "results.json" for folder in model_runs]):
            if candidate.is_file():
                results.update(load(candidate))
                path = candidate
        for mode in MODES:
            for band in RANGES:
                figures = results.get(f"{band}_{mode}")
                if figures is None:
                    lines.append(f"| {corner} | {band} | {mode[0]} Mbps | not run | not run | not run | not run | not run |")
                    continue
                try:
                    cells = [figures["iip3_dbm"], figures["im3_slope"], figures["block_3m_dbm"], figures["block_10m_dbm"], figures["reference_db"]]
                except KeyError as error:
                    raise MeasurementError(f"{path}: {band}_{mode} has no {error}") from None
                lines.append(f"| {corner} | {band} | {mode[0]} Mbps | " + " | ".join(f"{cell:.2f}" for cell in cells) + " |")
                found += 1
    if not found:
        raise MeasurementError(f"{', '.join(map(str, model_runs))} hold no model figures")
    return lines


def check_table(transistor_runs, source):
    """Rows of the transistor points at typ beside the model at the same levels. A blocker's loss
    takes the run without a blocker from whichever run holds it."""
    points, modelled, places = {}, {}, {}
    for run_folder in transistor_runs:
        folder = Path(run_folder) / "spec/linearity/typ"
        found, model_found = load(folder / "points.json"), load(folder / "comparison.json")
        points.update(found)
        modelled.update(model_found)
        places.update({name: folder / name for name in found})
    lines = ["| Figure | Range | Mode | Level (dBm) | Model | Transistors | Transistors less model | Source | Wall time (min) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, result in points.items():
        if name.startswith("alone_"):
            continue
        item = point_of(name)
        minutes = result.get("wall_minutes", wall_minutes(places[name]))
        wall = f"{minutes:.0f}" if minutes is not None else "unknown"
        label = f"{item.band} | {item.mode[0]} Mbps"
        if name not in modelled:
            raise MeasurementError(f"the model has no run at the point {name}")
        if name.startswith("im3_"):
            ours, theirs = result["iip3_dbm"], modelled[name]["iip3_dbm"]
            lines.append(f"| IIP3 from one level (dBm) | {label} | {item.level_a:.2f} | {theirs:.2f} | {ours:.2f} | {ours - theirs:+.2f} | {source} | {wall} |")
            continue
        if item.level_b <= NONE:
            ours, theirs = result["gain_db"], modelled[name]["gain_db"]
            lines.append(f"| Gain at the wanted tone, no blocker (dB) | {label} | none | {theirs:.2f} | {ours:.2f} | {ours - theirs:+.2f} | {source} | {wall} |")
            continue
        reference = blocker_run(item.band, item.mode, BLOCKERS[0], NONE).name
        heading = f"Loss, blocker at {item.offset_b / 1e6:g} MHz (dB)"
        if reference not in points or reference not in modelled:
            lines.append(f"| {heading} | {label} | {item.level_b:.2f} | not run | not run | | {source} | {wall} |")
            continue
        single = alone_run(item.band, item.mode, item.offset_b, item.level_b).name
        theirs = modelled[reference]["gain_db"] - modelled[name]["gain_db"]
        if single not in places:
            lines.append(f"| {heading}, transistors' blocker not taken off | {label} | {item.level_b:.2f} | {theirs:.2f} | "
                         f"{points[reference]['gain_db'] - result['gain_db']:.2f} | | {source} | {wall} |")
            continue
        gain = blocked_gain(places[name] / f"{name}.txt", places[single] / f"{single}.txt", item)
        ours = points[reference]["gain_db"] - gain
        spent = points[single].get("wall_minutes", wall_minutes(places[single]))
        wall = f"{wall} + {spent:.0f}" if spent is not None else wall
        lines.append(f"| {heading} | {label} | {item.level_b:.2f} | {theirs:.2f} | {ours:.2f} | {ours - theirs:+.2f} | {source} | {wall} |")
    return lines


def table(runs, source="schematic"):
    """The Markdown record: the model at every corner, and the transistor points of each run beside it.

    A run folder of the model bench holds spec/linearity_model, one of the transistor bench spec/linearity.
    """
    runs = [Path(folder) for folder in runs]
    unknown = [str(folder) for folder in runs if not (folder / "spec/linearity_model").is_dir() and not (folder / "spec/linearity").is_dir()]
    if unknown:
        raise MeasurementError(f"not a run of bench/linearity.toml: {', '.join(unknown)}")
    transistor_runs = [folder for folder in runs if (folder / "spec/linearity").is_dir()]
    lines = model_table([folder for folder in runs if (folder / "spec/linearity_model").is_dir()])
    if transistor_runs:
        lines += [""] + check_table(transistor_runs, source)
    return "\n".join(lines) + "\n"


def main(arguments):
    if arguments and arguments[0] == "table" and len(arguments) >= 4 and arguments[2] in ("schematic", "extracted"):
        text = table(arguments[3:], arguments[2])
        Path(arguments[1]).parent.mkdir(parents=True, exist_ok=True)
        runs = ", ".join(arguments[3:])
        Path(arguments[1]).write_text(f"<!-- Generated by python3 -m kinrx.linearity table from {runs}; do not edit -->\n\n{text}")
        print(text, end="")
        return
    modes = {"model": model, "transistors": transistors}
    if len(arguments) != 1 or arguments[0] not in modes:
        raise MeasurementError("usage: python3 -m kinrx.linearity model | transistors | table OUT schematic|extracted RUN...")
    modes[arguments[0]]()


if __name__ == "__main__":
    command("linearity", lambda: main(sys.argv[1:]))
