"""The behavioural model against the transistors in the states that the model bench does not visit."""

import math

import pytest

from kinrx.post.model import compile_model
from kinrx.spice import ROOT, deck, run
from kinrx.wave import logged

CASE = ROOT / "tests/cases/model_states.sp"
FIGURES = ["vcm_v", "idd_on_ua", "idd_dead_ua", "zin_re_ohm", "zin_im_ohm", "zin_low_re_ohm", "zin_low_im_ohm",
           "zin_off_re_ohm", "zin_off_im_ohm", "path_held", "path_low", "zout_on_ohm", "zout_off_ohm", "noise_high_nv",
           "noise_low_nv"]

# TRANSISTORS AT TYP
# Extracted core, schematic atten, bias and ctrl, from short runs on the model bench's header and cells
# (operating point and .ac with the LO stopped, .noise on the noise fixture, 120 ns transients with the LO running).
TRANSISTOR_VCM_V = 0.4646
TRANSISTOR_IDD_UA = 729.5
TRANSISTOR_ZIN_OHM = complex(66.76, 20.01)  # high range, LO running, 2.44 GHz
TRANSISTOR_ZIN_LOW_OHM = complex(16.08, 11.10)  # low range, LO running, 2.45 GHz tone 10 MHz above it
# EN low, LO low, 2.44 GHz, either range, as the model is fitted. With the LO running it is 65.04 + 14.34j ohm (S11 -12.8 dB).
TRANSISTOR_ZIN_OFF_OHM = complex(69.43, 6.31)
TRANSISTOR_PATH_HELD = 2.25e-4  # BBI over the source EMF at 100 kHz with LO_0 held high
TRANSISTOR_ZOUT_ON_OHM = 620.6  # differential, LO_0 held high, 100 kHz
TRANSISTOR_ZOUT_OFF_OHM = 59.8e3  # each output, EN low, 1 kHz
TRANSISTOR_NOISE_HIGH_NV = 58.35  # noise fixture, 100 kHz
TRANSISTOR_NOISE_LOW_NV = 70.09


def s11_db(impedance, reference=100.0):
    return 20 * math.log10(max(abs((impedance - reference) / (impedance + reference)), 1e-15))


def within(value, reference, factor):
    return reference / factor <= value <= reference * factor


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_states")
    compile_model(folder)
    log = run(deck(CASE, None, None, folder), [])
    return {name: logged(log, name) for name in FIGURES}


def test_within_and_s11_reject_a_factor_of_two():
    assert within(58.0, 58.35, 10 ** (1 / 20))
    assert not within(2 * 58.35, 58.35, 10 ** (1 / 20))
    assert not within(58.35 / 2, 58.35, 10 ** (1 / 20))
    assert s11_db(complex(100, 0)) == pytest.approx(-300)
    assert s11_db(complex(66.76, 20.01)) == pytest.approx(-12.73, abs=0.05)
    assert s11_db(complex(20.01, 66.76)) > -3


def test_enabled_levels_and_current(figures):
    assert figures["vcm_v"] == pytest.approx(TRANSISTOR_VCM_V, rel=0.01)
    assert figures["idd_on_ua"] == pytest.approx(TRANSISTOR_IDD_UA, rel=0.01)


def test_high_range_noise(figures):
    assert within(figures["noise_high_nv"], TRANSISTOR_NOISE_HIGH_NV, 10 ** (1 / 20))


def test_low_range_noise(figures):
    assert within(figures["noise_low_nv"], TRANSISTOR_NOISE_LOW_NV, 2)


@pytest.mark.parametrize("state, transistors", [("", TRANSISTOR_ZIN_OHM), ("_low", TRANSISTOR_ZIN_LOW_OHM),
                                                 ("_off", TRANSISTOR_ZIN_OFF_OHM)])
def test_antenna_match(figures, state, transistors):
    model = s11_db(complex(figures[f"zin{state}_re_ohm"], figures[f"zin{state}_im_ohm"]))
    assert abs(model - s11_db(transistors)) < 3


def test_baseband_path_with_lo_0_held(figures):
    assert within(figures["path_held"], TRANSISTOR_PATH_HELD, 2)


def test_no_baseband_path_with_every_phase_low(figures):
    assert figures["path_low"] < TRANSISTOR_PATH_HELD / 100


def test_output_impedance_enabled(figures):
    assert within(figures["zout_on_ohm"], TRANSISTOR_ZOUT_ON_OHM, 2)


def test_outputs_float_when_disabled(figures):
    assert within(figures["zout_off_ohm"], TRANSISTOR_ZOUT_OFF_OHM, 2)


def test_no_current_without_supply(figures):
    assert figures["idd_dead_ua"] < 1
