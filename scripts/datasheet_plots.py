#!/usr/bin/env python3
"""Draws the datasheet's plots in doc/ from the folders that signoff run and signoff sim leave."""

import argparse
import io
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT))

from kinrx.filter import corner  # noqa: E402
from kinrx.values import read_values  # noqa: E402
from kinrx.wave import MeasurementError, read  # noqa: E402

SCRIPT = "scripts/datasheet_plots.py"
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
PLOTS = ("baseband", "noise", "compression", "layout")
COLOURS = {"typ": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:green"}
RANGES = ("high", "low")
NOISE_BAND = (10e3, 500e3)
FIGURE_SIZE = (6.4, 4.2)
DPI = 100

OUTPUTS = {
    "baseband": "baseband_response.png",
    "noise": "noise_density.png",
    "compression": "compression.png",
    "layout": "kinrx_core.png",
}


# READERS

def figure(table, row, where):
    found = table.get((row, where), [])
    if len(found) != 1:
        raise MeasurementError(f"values.csv holds {len(found)} values of {row} at {where}, not one")
    return found[0]


def source(folder):
    """Which netlist a run simulated, from the header of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the run's netlist is unknown")
    # Each cell's netlist opens with its own comment line, so the lines are read through.
    extracted = []
    with path.open(errors="replace") as handle:
        for line in handle:
            if not line.startswith("* "):
                continue
            name, _, how = line[2:].strip().partition(",")
            if how.strip().startswith("extracted") and " " not in name.strip():
                extracted.append(name.strip())
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def run_folders(root, bench, corners):
    folders = {name: Path(root) / "spec" / bench / name for name in corners}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise MeasurementError(f"no {bench} run at {', '.join(missing)}")
    return folders


def run_source(root, bench, corners):
    """The one netlist that every corner's run simulated."""
    found = {source(folder) for folder in run_folders(root, bench, corners).values()}
    if len(found) != 1:
        raise MeasurementError(f"the {bench} runs simulated different netlists: {'; '.join(sorted(found))}")
    return found.pop()


def baseband_curves(root, corners):
    """Transimpedance of each corner and range, with its -3 dB corner in Hz."""
    curves = {}
    for name, folder in run_folders(root, "baseband", corners).items():
        for gain_range in RANGES:
            frequency, traces = read(folder / f"{gain_range}.txt", ["z"])
            if not np.iscomplexobj(traces["z"]):
                raise MeasurementError(f"{folder / gain_range}.txt holds no complex response")
            curves[name, gain_range] = (frequency, traces["z"], corner(frequency, traces["z"]))
    return curves


def noise_curves(root, corners):
    """Output noise density of each corner in nV/rtHz."""
    curves = {}
    for name, folder in run_folders(root, "noise", corners).items():
        path = folder / "fixture" / "noise.txt"
        frequency, traces = read(path, ["onoise"])
        density = np.abs(traces["onoise"])
        if np.any(density <= 0):
            raise MeasurementError(f"{path} holds a density that is not positive")
        curves[name] = (frequency, density * 1e9)
    return curves


def compression_curve(path):
    """Columns pin_dbm and gain_db of a compression file, below its '#' header."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {text[:60]!r}") from None
        if len(row) != 2 or not all(np.isfinite(row)):
            raise MeasurementError(f"{path}:{number}: expected pin_dbm and gain_db, found {text[:60]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: input power does not rise")
    return table[:, 0], table[:, 1]


# PLOTS

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def save(figure_handle, out, run):
    figure_handle.text(0.01, 0.01, f"{SCRIPT}, run {shown(run)}", fontsize=7, color="0.4")
    for axes in figure_handle.axes:
        axes.grid(True, color="0.9")
    figure_handle.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure_handle.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure_handle)

    # A 64-colour palette keeps a plot near 20 kB instead of 70 kB, with no visible loss.
    image = Image.open(buffer).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", SCRIPT)
    info.add_text("Source", shown(run))
    image.save(out, optimize=True, pnginfo=info, dpi=(DPI, DPI))


def plot_baseband(root, corners, out):
    curves = baseband_curves(root, corners)
    figure_handle, panels = plt.subplots(1, 2, figsize=(8.0, 3.8), sharey=True)
    for axes, gain_range in zip(panels, RANGES):
        for name in corners:
            frequency, response, f3db = curves[name, gain_range]
            axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color=COLOURS[name],
                          label=f"{name}, {f3db / 1e3:.0f} kHz")
        axes.set_title(f"{gain_range.capitalize()} range", fontsize=9)
        axes.set_xlabel("Frequency (Hz)")
        axes.legend(fontsize=7, loc="lower left", title="-3 dB corner", title_fontsize=7)
    panels[0].set_ylabel("Transimpedance (dB ohm)")
    figure_handle.suptitle(f"Baseband transimpedance ({run_source(root, 'baseband', corners)})", fontsize=10)
    save(figure_handle, out, Path(root) / "spec" / "baseband")


def plot_noise(root, corners, out):
    curves = noise_curves(root, corners)
    table = read_values(root)
    figure_handle, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.axvspan(*NOISE_BAND, color="0.93", label="10 to 500 kHz")
    for name, (frequency, density) in curves.items():
        noise_figure = figure(table, "noise_figure", name)
        axes.semilogx(frequency, density, color=COLOURS[name], label=f"{name}, NF {noise_figure:.1f} dB")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.set_title(f"Differential I output noise, high range, .noise estimate\n"
                   f"({run_source(root, 'noise', corners)})", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    save(figure_handle, out, Path(root) / "spec" / "noise")


# model sweep in the model bench's folder, transistor points from make compression, colour
TONES = {"250 kHz": ("compression_model.txt", "points.txt", "tab:red"),
         "1 MHz": ("compression_model_1mhz.txt", "points_1mhz.txt", "tab:blue")}


def plot_compression(model_folder, points_folder, out):
    figure_handle, axes = plt.subplots(figsize=FIGURE_SIZE)
    for tone, (model_name, points_name, colour) in TONES.items():
        model_power, model_gain = compression_curve(Path(model_folder) / model_name)
        point_power, point_gain = compression_curve(Path(points_folder) / points_name)
        axes.plot(model_power, model_gain, color=colour, label=f"model, {tone}")
        axes.plot(point_power, point_gain, "o", color=colour, label=f"transistors, {tone}")
        axes.plot(model_power, model_gain[0] - 1 + 0 * model_power, ":", color=colour, linewidth=0.8)
    axes.set_xlabel("Input power (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Low-range compression at typ, tone above the LO (Verilog-A model, transistor points)\n"
                   "dotted: 1 dB below the model at the lowest power", fontsize=9)
    axes.legend(fontsize=8)
    save(figure_handle, out, Path(model_folder))


def plot_layout(gds, out, layout_python):
    # The picture comes from layout/render.py, the same generator as in make layout.
    subprocess.run([layout_python, str(PROJECT / "layout" / "render.py"), str(gds), str(out)], check=True)


# INPUTS

def inputs(plots, root, corners, points, gds):
    """The files each chosen plot reads, so that a missing one is named before anything is drawn."""
    needed = []
    if "baseband" in plots:
        for name in corners:
            folder = Path(root) / "spec" / "baseband" / name
            needed += [folder / "high.txt", folder / "low.txt", folder / "cells.spice"]
    if "noise" in plots:
        for name in corners:
            folder = Path(root) / "spec" / "noise" / name
            needed += [folder / "fixture" / "noise.txt", folder / "cells.spice"]
        needed.append(Path(root) / "spec" / "values.csv")
    if "compression" in plots:
        for model_name, points_name, _ in TONES.values():
            needed += [Path(root) / "spec" / "model" / "typ" / model_name, Path(points) / points_name]
    if "layout" in plots:
        needed.append(Path(gds))
    return needed


def choice(text, allowed, what):
    chosen = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [word for word in chosen if word not in allowed]
    if unknown or not chosen:
        raise SystemExit(f"datasheet_plots: unknown {what} {', '.join(unknown) or '(none given)'}; "
                         f"choose from {', '.join(allowed)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots.")
    parser.add_argument("--root", default="build/signoff/kinrx",
                        help="folder of a signoff run or sim (default build/signoff/kinrx)")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"some of {', '.join(PLOTS)}")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the baseband and noise plots")
    parser.add_argument("--points", default="build/compression",
                        help="folder of the transistor points from make compression")
    parser.add_argument("--gds", default="build/layout/kinrx_core.gds")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--layout-python", default=os.environ.get("PYTHON_EXE") or sys.executable)
    options = parser.parse_args(argv)
    plots = choice(options.plots, PLOTS, "plot")
    corners = choice(options.corners, CORNERS, "corner")

    missing = [path for path in inputs(plots, options.root, corners, options.points, options.gds) if not path.is_file()]
    if missing:
        lines = "\n".join(f"  {shown(path)}" for path in missing)
        raise SystemExit(f"datasheet_plots: missing input for the plots {', '.join(plots)}:\n{lines}\n"
                         f"Run the benches first, or choose plots with --plots.")

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    root = Path(options.root)
    try:
        for plot in plots:
            target = out / OUTPUTS[plot]
            if plot == "baseband":
                plot_baseband(root, corners, target)
                origin = f"{shown(root / 'spec' / 'baseband')} at {', '.join(corners)}"
            elif plot == "noise":
                plot_noise(root, corners, target)
                origin = f"{shown(root / 'spec' / 'noise')} at {', '.join(corners)}"
            elif plot == "compression":
                model = root / "spec" / "model" / "typ"
                plot_compression(model, options.points, target)
                origin = ", ".join(f"{shown(model / model_name)} and {shown(Path(options.points) / points_name)}"
                                   for model_name, points_name, _ in TONES.values())
            else:
                plot_layout(options.gds, target, options.layout_python)
                origin = shown(options.gds)
            print(f"{shown(target)}: from {origin}")
    except (MeasurementError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"datasheet_plots: {error}") from None


if __name__ == "__main__":
    main()
