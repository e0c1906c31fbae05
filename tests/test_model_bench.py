"""The model bench's own steps: the mixer's wiring from the netlist and the mixer's Norton source from two runs."""

import cmath
import math

import numpy as np
import pytest

from kinrx import fit
from kinrx.post import model
from kinrx.wave import MeasurementError

CASES = model.ROOT / "tests/cases/model"


def test_wiring_keeps_the_core_capacitors_between_mixer_nets():
    lines = model.mixer_wiring(CASES / "cells_small.spice").split("\n")
    assert [line for line in lines if line] == [
        "Cw323 rf_n rf_p 2.65947e-15",
        "Cw328 rf_p 0 6.94562e-15",
        "Cw426 0 legp 9.17858e-15",
        "Cw648 ifi_p legp 1.65974e-14",
    ]


def test_a_schematic_core_has_no_wiring_and_may_hold_the_mixer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mixer RF_P RF_N LO_0 LO_90 LO_180 LO_270 IFI_P IFI_N IFQ_P IFQ_N LEGP LEGN VSS\n.ends\n")
    assert model.mixer_wiring(netlist).strip() == ""
    assert model.defines(netlist, "mixer")
    assert not model.defines(CASES / "cells_small.spice", "mixer")


@pytest.mark.parametrize("cells, kept", [
    ("", ["atten.sp", "mixer.sp"]),
    (".subckt atten RF_P RF_N ATT_ON VSS\n.ends\n", ["mixer.sp"]),
    (".subckt mixer A B\n.ends\n.subckt atten RF_P RF_N ATT_ON VSS\n.ends\n", []),
])
def test_mixer_deck_includes_the_schematic_blocks_that_the_netlist_lacks(tmp_path, cells, kept):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    path = model.mixer_deck(model.BENCH / "model/mixer.sp", tmp_path / "run", None, netlist, "")
    included = [line.split("/")[-1] for line in path.read_text().splitlines() if line.startswith(".include") and "/circuit/" in line]
    assert sorted(included) == sorted(["xfmr.sp"] + kept)


NETWORK = dict(zip(fit.NETWORK, fit.NETWORK_START))


def write_run(folder, voltage, port, decay=0.0, antenna=100.0, lo_load=100e-15):
    """A mixer run's tran.txt: the EMF and port voltage at the RF tone, the I channel's IF phasor with Q in quadrature,
    and an LO pin through 50 ohm with a capacitor on it. port is the port voltage of a matched antenna, half the EMF."""
    folder.mkdir()
    t = np.arange(0, 300e-9 + 1e-12, 2e-12)
    rf = 2 * math.pi * (model.FLO + model.FIF) * t
    emf = 2 * port * np.cos(rf)
    divided = 2 * port * antenna / (antenna + 100)
    at_port = abs(divided) * np.cos(rf + cmath.phase(divided))
    i = abs(voltage) * np.cos(2 * math.pi * model.FIF * t + cmath.phase(voltage)) + decay * np.exp(-t / 40e-9)
    q = abs(voltage) * np.sin(2 * math.pi * model.FIF * t + cmath.phase(voltage))
    omega = 2 * math.pi * model.FLO
    pin = 0.6 / (1 + 1j * omega * 50 * lo_load)
    lo = 0.6 + abs(pin) * np.cos(omega * t + cmath.phase(pin))
    drive = 0.6 + 0.6 * np.cos(omega * t)
    rows = np.column_stack([t, i, t, q, t, emf, t, at_port, t, lo, t, drive])
    np.savetxt(folder / "tran.txt", rows)
    return folder


@pytest.mark.parametrize("gm, resistance, capacitance, antenna", [(0.76e-3, 1400.0, 9e-12, complex(66.8, 20.0)),
                                                                  (0.21e-3, 2800.0, 4e-12, complex(16.1, 11.1))])
def test_mixer_figures_recover_a_known_norton_source(tmp_path, gm, resistance, capacitance, antenna):
    port = 1.4142e-3
    at_port = abs(2 * port * antenna / (antenna + 100))
    source = gm * cmath.exp(0.7j)
    impedance = 1 / (1 / resistance + 2j * math.pi * model.FIF * capacitance)
    load = complex(fit.input_network(NETWORK, model.FIF))
    both = load * model.SHUNT / (load + model.SHUNT)
    voltages = [at_port * source * impedance * z / (impedance + z) for z in (load, both)]
    loaded = write_run(tmp_path / "loaded", voltages[0], port, decay=1e-4, antenna=antenna)
    shunted = write_run(tmp_path / "shunted", voltages[1], port, antenna=antenna, lo_load=200e-15)
    found = model.mixer_figures(loaded, shunted, NETWORK)
    assert found["gm"] == pytest.approx(gm, rel=2e-3)
    assert found["r_mix"] == pytest.approx(resistance, rel=5e-3)
    assert found["c_mix"] == pytest.approx(capacitance, rel=2e-2)
    assert found["offset_current"] == pytest.approx(abs(voltages[0] / load) / port, rel=2e-3)
    assert found["antenna"] == pytest.approx(antenna, rel=2e-3)
    assert found["lo_load"] == pytest.approx(100e-15, rel=2e-2)


def test_lo_ratio_of_two_runs_in_both_orders(tmp_path):
    nominal = write_run(tmp_path / "nominal", 1e-4, 1.4142e-3)
    reduced = write_run(tmp_path / "reduced", 0.9e-4 * cmath.exp(0.1j), 1.4142e-3)
    assert model.lo_ratio(nominal, reduced) == pytest.approx(0.9, rel=2e-3)
    assert model.lo_ratio(reduced, nominal) == pytest.approx(1 / 0.9, rel=2e-3)


def test_mixer_figures_fail_on_a_missing_run(tmp_path):
    loaded = write_run(tmp_path / "loaded", 1e-4, 1.4e-3)
    with pytest.raises(MeasurementError):
        model.mixer_figures(loaded, tmp_path / "none", NETWORK)


def test_sweep_levels_must_rise(tmp_path):
    deck = tmp_path / "sweep.sp"
    deck.write_text("title\n.control\nforeach level -30 -10 -20\n.endc\n")
    with pytest.raises(MeasurementError):
        model.sweep_levels(deck)
    deck.write_text("title\n.control\nforeach level -30 low 0\n.endc\n")
    with pytest.raises(MeasurementError):
        model.sweep_levels(deck)
    deck.write_text("title\n.end\n")
    with pytest.raises(MeasurementError):
        model.sweep_levels(deck)
    assert model.LEVELS[0] == -30 and model.LEVELS == sorted(model.LEVELS)


def test_compression_points_from_the_environment():
    from kinrx import compression

    assert compression.points("250e3:-3.4, 1e6:-0.7") == [(250e3, -3.4), (1e6, -0.7)]
    assert compression.points("") == []
    for text in ("250e3", "300e3:-3", "250e3:loud"):
        with pytest.raises(MeasurementError):
            compression.points(text)


def test_compression_reads_the_model_sweep_at_both_tones(tmp_path):
    from kinrx import compression

    (tmp_path / "compression_model.txt").write_text("# pin_dbm gain_db\n-30 8.84\n-4 7.97\n-2 7.52\n")
    (tmp_path / "compression_model_1mhz.txt").write_text("# pin_dbm gain_db\n-30 3.94\n0 2.80\n2 2.24\n")
    sweeps = compression.model_sweep(tmp_path)
    assert sweeps[250e3] == ([-30, -4, -2], [8.84, 7.97, 7.52])
    assert sweeps[1e6][1][0] == 3.94
    (tmp_path / "compression_model_1mhz.txt").write_text("-30 3.94 extra\n")
    with pytest.raises(MeasurementError):
        compression.model_sweep(tmp_path)
    (tmp_path / "compression_model_1mhz.txt").unlink()
    with pytest.raises(MeasurementError):
        compression.model_sweep(tmp_path)


def write_tia_run(folder, limit=1.18, zt=15e3, missing=None):
    """A TIA bench folder: .ac of a one-pole TIA, a tanh DC transfer and tanh-limited tones at both frequencies."""
    folder.mkdir()
    frequency = np.geomspace(10e3, 100e6, 121)
    response = -zt / (1 + 1j * frequency / 800e3)
    impedance = fit.input_network(NETWORK, frequency)
    np.savetxt(folder / "ac.txt", np.column_stack([frequency, response.real, response.imag,
                                                    frequency, impedance.real, impedance.imag]))
    fast = -zt / (1 + 1j * frequency / 1.6e6)
    np.savetxt(folder / "ac_fast.txt", np.column_stack([frequency, fast.real, fast.imag]))
    current = np.arange(-100e-6, 100.1e-6, 2e-6)
    np.savetxt(folder / "dc.txt", np.column_stack([current, -limit * np.tanh(zt * current / limit)]))
    for name, (tone, _, stop) in model.TIA_TONES.items():
        t = np.arange(0, stop + 1e-9, 5e-9)
        for level in model.TIA_LEVELS:
            drive = zt * level * 1e-6 * np.sin(2 * math.pi * tone * t)
            np.savetxt(folder / f"tone_{name}_{level:g}.txt", np.column_stack([t, limit * np.tanh(drive / limit)]))
    (folder / "run.log").write_text("vcm_out = 4.646e-01\nidd_out = 7.296e-04\nvground = 3.142e-01\nsupply = 1.2\n")
    if missing:
        (folder / missing).unlink()
    return folder


def test_tia_figures_read_a_known_tia(tmp_path):
    # A 1.18 V limit on 15 kohm compresses by 1 dB near 56 uA, inside the bench's finer levels.
    figures = model.tia_figures(write_tia_run(tmp_path / "tia"))
    assert figures["swing"] == pytest.approx(1.18, rel=0.01)
    for output in figures["tones"].values():
        assert output == pytest.approx(1.18 * fit.TANH_KNEE * fit.ONE_DB, rel=0.02)
    assert figures["vground"] == pytest.approx(0.3142)
    halved = model.tia_figures(write_tia_run(tmp_path / "halved", limit=0.59, zt=7.5e3))
    assert halved["swing"] == pytest.approx(figures["swing"] / 2, rel=0.01)
    assert halved["tones"][1e6] == pytest.approx(figures["tones"][1e6] / 2, rel=0.02)


@pytest.mark.parametrize("missing", ["dc.txt", "ac_fast.txt", "tone_1e6_60.txt", "run.log"])
def test_tia_figures_fail_on_a_missing_file(tmp_path, missing):
    with pytest.raises(MeasurementError):
        model.tia_figures(write_tia_run(tmp_path / "tia", missing=missing))
