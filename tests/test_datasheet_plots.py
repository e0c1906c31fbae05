import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from kinrx.values import read_values
from kinrx.wave import MeasurementError

PROJECT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"
POINTS = CASES / "compression" / "points.txt"

spec = importlib.util.spec_from_file_location("datasheet_plots", PROJECT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def measured_corner(pole, reference=100e3):
    return pole * np.sqrt(1 + 2 * (reference / pole) ** 2)


def copy_cases(tmp_path):
    root = tmp_path / "run"
    shutil.copytree(CASES, root)
    return root


# READERS

def test_known_curves_give_their_corners_in_either_order():
    forward = plots.baseband_curves(CASES, ["typ", "fast_hot"])
    backward = plots.baseband_curves(CASES, ["fast_hot", "typ"])
    poles = {("typ", "high"): 680e3, ("typ", "low"): 640e3, ("fast_hot", "high"): 820e3, ("fast_hot", "low"): 790e3}
    for key, pole in poles.items():
        assert forward[key][2] == pytest.approx(measured_corner(pole), rel=0.01)
        assert backward[key][2] == pytest.approx(forward[key][2])
    frequency, response, _ = forward["typ", "high"]
    assert 20 * np.log10(abs(response[0])) == pytest.approx(20 * np.log10(19e3), abs=0.05)


def test_noise_density_is_in_nanovolts():
    curves = plots.noise_curves(CASES, ["typ", "fast_hot"])
    frequency, density = curves["typ"]
    assert np.interp(np.log(200e3), np.log(frequency), density) == pytest.approx(20 * np.sqrt(1.1), rel=0.01)
    assert curves["fast_hot"][1][-1] > density[-1] * 1.2


def test_values_give_one_figure_for_each_corner():
    table = read_values(CASES)
    assert plots.figure(table, "noise_figure", "typ") == pytest.approx(18.0)
    assert plots.figure(table, "noise_figure", "fast_hot") == pytest.approx(18.3)
    with pytest.raises(MeasurementError):
        plots.figure(table, "noise_figure", "slow_hot")
    with pytest.raises(MeasurementError):
        plots.figure(table, "filter_corner", "typ")


def test_source_reads_every_cell_header(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench baseband\n* bias, extracted by Magic\n.subckt bias A VSS\nR1 A VSS 1\n.ends\n"
        "* kinrx_core, extracted by the project\n.subckt kinrx_core A VSS\nR1 A VSS 1\n.ends\n* ctrl\n")
    assert plots.source(tmp_path) == "extracted bias, kinrx_core, other blocks schematic"


def test_source_names_the_netlist(tmp_path):
    assert plots.source(CASES / "spec" / "baseband" / "typ") == "extracted kinrx_core, other blocks schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench baseband\n* ctrl\n.subckt ctrl A\n.ends\n")
    assert plots.source(tmp_path) == "schematic"
    with pytest.raises(MeasurementError):
        plots.source(tmp_path / "absent")


def test_compression_reader():
    power, gain = plots.compression_curve(POINTS)
    assert list(power) == [-30.0, -20.0, -10.0]
    assert gain[2] == pytest.approx(5.52)


@pytest.mark.parametrize("text", [
    "# pin_dbm gain_db\n-30 6.0\n-20 6.0 1.0\n",
    "# pin_dbm gain_db\n-30 6.0\n-20 six\n",
    "# pin_dbm gain_db\n-30 6.0\n",
    "# pin_dbm gain_db\n-20 6.0\n-30 6.0\n",
])
def test_garbled_compression_file_fails(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        plots.compression_curve(path)


def test_missing_or_garbled_run_files_fail(tmp_path):
    root = copy_cases(tmp_path)
    with pytest.raises(MeasurementError):
        plots.baseband_curves(root, ["typ", "slow_hot"])
    (root / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnoise_figure,typ,n/a,dB,schematic\n")
    with pytest.raises(MeasurementError):
        read_values(root)
    (root / "spec" / "values.csv").unlink()
    with pytest.raises(MeasurementError):
        read_values(root)
    path = root / "spec" / "baseband" / "typ" / "low.txt"
    path.write_text(path.read_text().replace("e+04", "e+0x", 1))
    with pytest.raises(MeasurementError):
        plots.baseband_curves(root, ["typ"])


# WHOLE SCRIPT

def test_draws_the_plots_and_names_the_runs(tmp_path, capsys):
    out = tmp_path / "doc"
    plots.main(["--root", str(CASES), "--points", str(POINTS.parent), "--plots", "baseband,noise,compression",
                "--corners", "typ,fast_hot", "--out", str(out)])
    printed = capsys.readouterr().out
    for name in ("baseband_response.png", "noise_density.png", "compression.png"):
        image = Image.open(out / name)
        assert image.info["Software"] == plots.SCRIPT
        assert (out / name).stat().st_size < 60_000
    assert "spec/baseband at typ, fast_hot" in printed
    assert "points.txt" in printed


def test_missing_input_is_named_and_nothing_is_drawn(tmp_path):
    out = tmp_path / "doc"
    with pytest.raises(SystemExit) as caught:
        plots.main(["--root", str(CASES), "--points", str(tmp_path / "points.txt"), "--gds", str(tmp_path / "core.gds"),
                    "--corners", "typ,fast_hot", "--out", str(out)])
    assert "points.txt" in str(caught.value) and "core.gds" in str(caught.value)
    assert not out.exists() or not any(out.iterdir())


def test_chosen_plots_need_only_their_own_inputs(tmp_path):
    out = tmp_path / "doc"
    plots.main(["--root", str(CASES), "--points", str(tmp_path / "points.txt"), "--plots", "baseband",
                "--corners", "typ", "--out", str(out)])
    assert [path.name for path in out.iterdir()] == ["baseband_response.png"]


def test_garbled_input_exits_non_zero(tmp_path):
    root = copy_cases(tmp_path)
    path = root / "spec" / "noise" / "typ" / "fixture" / "noise.txt"
    path.write_text(path.read_text().replace("e-08", "e-0?", 3))
    with pytest.raises(SystemExit) as caught:
        plots.main(["--root", str(root), "--plots", "noise", "--corners", "typ", "--out", str(tmp_path / "doc")])
    assert caught.value.code not in (0, None)


def test_unknown_plot_or_corner_fails(tmp_path):
    for option in (["--plots", "bode"], ["--corners", "ss"]):
        with pytest.raises(SystemExit):
            plots.main(["--root", str(CASES), "--out", str(tmp_path), *option])
