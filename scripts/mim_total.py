#!/usr/bin/env python3
"""Prints the MIM area of the receiver's drawn core and of the whole receiver, from the schematic netlists."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kinrx.netlist import mim_area_um2  # noqa: E402

CIRCUIT = Path(__file__).resolve().parents[1] / "circuit"
FILES = [CIRCUIT / name for name in ("core.sp", "atten.sp", "bias.sp", "ctrl.sp", "kinrx.sp", "xfmr.sp")]

core, core_largest = mim_area_um2(FILES, "kinrx_core")
whole, largest = mim_area_um2(FILES, "kinrx")
print(f"mim_core_um2 = {core:.0f}")
print(f"mim_total_um2 = {whole:.0f}")
print(f"mim_largest_um2 = {largest:.0f}")
