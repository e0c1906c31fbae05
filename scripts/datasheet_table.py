#!/usr/bin/env python3
"""Prints the datasheet's tables of electrical characteristics from the folder that signoff run leaves."""

import argparse
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT))

from kinrx.values import by_corner, read_values, span  # noqa: E402
from kinrx.wave import MeasurementError, logged  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")

# row of values.csv, parameter, conditions, unit, specification, digits
ROWS = [
    ("gain_high", "Conversion gain, high range", "-50 dBm, 10 MHz above the LO", "dB", "12 to 22", 2),
    ("range_step", "Range step, low below high", "same tone", "dB", "9 to 15", 2),
    ("iq_phase", "I/Q phase", "same tone", "deg", "85 to 95", 2),
    ("iq_gain", "I/Q gain difference", "same tone", "dB", "at most 1", 3),
    ("iq_phase_mismatch", "I/Q phase, 6 mismatch samples", "typ", "deg", "85 to 95", 2),
    ("iq_phase_spread", "I minus Q transimpedance phase at 10 MHz, mean +/- 3 sigma of 100 samples", "", "deg", "within +/-3 (project row)", 2),
    ("switch_dc", "DC current in a mixer switch", "LO running", "uA", "at most 1", 3),
    ("switch_dc_mismatch", "DC current in a mixer switch, 6 mismatch samples", "typ", "uA", "at most 1 (project row)", 3),
    ("filter_corner", "Channel-filter corner, both ranges", "baseband fixture", "kHz", "480 to 900", 0),
    ("pm_tia", "TIA loop phase margin, every state", "", "deg", "at least 55", 1),
    ("pm_cm", "Common-mode loop phase margin", "", "deg", "at least 55", 1),
    ("noise_figure", "Noise figure, 10 to 500 kHz, estimate", "high range", "dB", "at most 20 (16 stretch)", 2),
    ("s11", "Differential S11, 2.40 / 2.44 / 2.48 GHz", "high range, typ", "dB", "at most -10 (stretch)", 1),
    ("supply_current", "Supply current, EN high", "LO running", "mA", "at most 1.0 at typ", 3),
    ("standby_current", "Supply current, EN low", "LO stopped", "uA", "at most 1.0 (project row)", 4),
    ("bias_start", "Bias reference current after start-up", "VDD ramps of 10 ns and 10 us", "uA", "at least 2", 2),
    ("start_time", "Start-up time, EN high until the reference is within 5% and every output within 10 mV", "outputs held at VDD until EN", "us", "none (datasheet figure)", 2),
    ("model_gain", "Model against transistors, conversion gain", "", "dB", "at most 1", 3),
    ("p1db_low", "Input P1dB, low range", "lower of tones 250 kHz and 1 MHz above the LO, typ", "dBm", "at least -10", 2),
]
MODEL_ROWS = {"model_gain", "p1db_low"}
FIGURES = ("gain_error_db", "p1db_low_dbm")  # printed by the model bench at every corner


def printed_at_corners(root, bench, log, name):
    """A figure that a bench prints at every corner, where no row or only typ's judges it."""
    return {corner: [logged(Path(root) / "spec" / bench / corner / log, name)] for corner in CORNERS}


def table(root):
    found = by_corner(read_values(root), CORNERS)
    found["supply_current"] = printed_at_corners(root, "supply", "run.log", "idd_ma")
    found["start_time"] = printed_at_corners(root, "startup", "post.log", "start_time_us")
    lines = ["| Parameter | Conditions | " + " | ".join(CORNERS) + " | Unit | Specification | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for row, name, conditions, unit, limit, digits in ROWS:
        if row not in found:
            raise MeasurementError(f"row {row} has no figure in the run")
        cells = [span(found[row][corner], digits) if corner in found[row] else "" for corner in CORNERS]
        source = "model" if row in MODEL_ROWS else "extracted core"
        lines.append(f"| {name} | {conditions} | " + " | ".join(cells) + f" | {unit} | {limit} | {source} |")
    return "\n".join(lines)


def model_cards(root):
    """Each corner's fitted parameters, from the model bench's log."""
    names, cards = [], {}
    for corner in CORNERS:
        path = Path(root) / "spec" / "model" / corner / "command.log"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        card = {}
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 4 and words[0] == "*" and words[2] == "=":
                name, value = words[1], words[3]
            elif len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
                name, value = words[0], words[2]
            else:
                continue
            card[name] = float(value)
            if name not in names:
                names.append(name)
        if not card:
            raise MeasurementError(f"{path} holds no fitted parameter")
        cards[corner] = card
    lines = ["| Parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{cards[c][name]:.4g}" if name in cards[c] else "" for c in CORNERS) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Prints the datasheet's tables from a sign-off run folder.")
    parser.add_argument("--root", default="build/signoff/kinrx")
    arguments = parser.parse_args()
    try:
        print(table(arguments.root))
        print()
        print(model_cards(arguments.root))
    except MeasurementError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
