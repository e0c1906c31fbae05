"""Fit of the behavioural model and its figures, on curves with known answers."""

import cmath
import math

import numpy as np
import pytest

from kinrx import fit
from kinrx.filter import corner
from kinrx.rf import BOLTZMANN, T0
from kinrx.wave import MeasurementError

# A sine of 0.7127 times the limit compresses a tanh by 1 dB (fundamental by FFT, bisection).
TANH_ONE_DB = 0.7127


def tanh_gain_db(level_dbm, gain, limit):
    """Gain of a port tone through gain then limit * tanh(x / limit), by FFT of the output."""
    amplitude = fit.port_amplitude(level_dbm)
    phase = np.arange(4096) * 2 * math.pi / 4096
    wave = limit * np.tanh(gain * amplitude * np.cos(phase) / limit)
    first = 2 * abs(np.fft.rfft(wave)[1]) / len(wave)
    return 20 * math.log10(first / amplitude)


def test_port_amplitude_of_the_conversion_tone():
    assert fit.port_amplitude(-50) == pytest.approx(1.4142e-3, rel=1e-4)
    assert fit.available_dbm(1.4142e-3) == pytest.approx(-50, abs=1e-3)


def test_p1db_of_a_known_tanh():
    gain, limit = 2.0, 0.5
    known = fit.available_dbm(TANH_ONE_DB * limit / gain)  # -8.0 dBm
    levels = list(range(-30, 6, 2))
    measured = fit.p1db(levels, [tanh_gain_db(level, gain, limit) for level in levels])
    assert measured == pytest.approx(known, abs=0.1)
    doubled = fit.p1db(levels, [tanh_gain_db(level, gain, 2 * limit) for level in levels])
    assert doubled - measured == pytest.approx(20 * math.log10(2), abs=0.15)


def test_p1db_never_compressing_fails():
    levels = list(range(-30, 6, 2))
    with pytest.raises(MeasurementError, match="never falls"):
        fit.p1db(levels, [6.0 - 0.01 * k for k in range(len(levels))])


@pytest.mark.parametrize("levels, gains", [
    ([-30, -20], [6.0, 5.0]),
    ([-30, -10, -20], [6.0, 5.5, 4.0]),
    ([-30, -20, -10], [6.0, float("nan"), 4.0]),
    ([-30, -20, -10], [6.0, 5.8]),
])
def test_p1db_garbled_sweep_fails(levels, gains):
    with pytest.raises(MeasurementError):
        fit.p1db(levels, gains)


def test_gain_error_is_the_worst_channel_in_both_orders():
    model, transistors = {"i": 17.0, "q": 17.2}, {"i": 17.5, "q": 17.0}
    assert fit.gain_error_db(model, transistors) == pytest.approx(0.5)
    assert fit.gain_error_db(transistors, model) == pytest.approx(0.5)
    model, transistors = {"i": 17.1, "q": 16.2}, {"i": 17.0, "q": 17.0}
    assert fit.gain_error_db(model, transistors) == pytest.approx(0.8)
    assert fit.gain_error_db(transistors, model) == pytest.approx(0.8)


def test_gain_error_needs_the_same_channels():
    with pytest.raises(MeasurementError):
        fit.gain_error_db({"i": 17.0}, {"i": 17.0, "q": 17.0})


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_limit_of_a_tanh_transfer(sign):
    current = np.linspace(-100e-6, 100e-6, 101)
    voltage = 0.45 + sign * 0.6 * np.tanh(15e3 * current / 0.6)
    assert fit.swing_limit(current, voltage) == pytest.approx(0.6, rel=0.01)


def test_swing_limit_takes_the_harder_clip():
    current = np.linspace(-100e-6, 100e-6, 101)
    soft = 0.6 * np.tanh(15e3 * current / 0.6)
    asymmetric = np.where(current > 0, soft, 0.3 * np.tanh(15e3 * current / 0.3))
    assert fit.swing_limit(current, asymmetric) < 0.6 * 0.8


def test_swing_limit_fails_without_compression():
    current = np.linspace(-10e-6, 10e-6, 21)
    with pytest.raises(MeasurementError, match="compress"):
        fit.swing_limit(current, 15e3 * current)


def test_swing_limit_fails_on_a_sweep_that_misses_zero():
    current = np.linspace(10e-6, 100e-6, 21)
    with pytest.raises(MeasurementError):
        fit.swing_limit(current, 15e3 * current)


@pytest.mark.parametrize("natural, quality", [(1.54e6, 0.447), (1.79e6, 0.785)])
def test_transimpedance_fit_recovers_a_known_low_pass(natural, quality):
    frequency = np.geomspace(10e3, 100e6, 121)
    known = {"zt": 15e3, "f_tia": natural, "q_tia": quality}
    response = -fit.transimpedance(known, frequency)
    found = fit.fit_transimpedance(frequency, response, corner(frequency, response))
    assert found["f_tia"] == pytest.approx(natural, rel=1e-3)
    assert found["q_tia"] == pytest.approx(quality, rel=1e-3)
    assert found["zt"] == pytest.approx(15e3, rel=1e-4)


def test_transimpedance_fit_fails_on_a_response_that_it_misses():
    frequency = np.geomspace(10e3, 100e6, 121)
    response = -15e3 / (1 + 1j * frequency / 800e3) ** 4
    with pytest.raises(MeasurementError):
        fit.fit_transimpedance(frequency, response, corner(frequency, response))
    with pytest.raises(MeasurementError):
        fit.fit_transimpedance(frequency[:20], response[:20], 800e3)


TIA = {"zt": 15e3, "f_tia": 1.54e6, "q_tia": 0.447}


def test_noise_densities_recover_white_and_corner():
    frequency = np.geomspace(1e3, 1e6, 61)
    gain, added, corner = 7.5, 3e-17, 8e3
    total = added + 2 * BOLTZMANN * T0 * 100
    shape = np.abs(fit.transimpedance(TIA, frequency) / TIA["zt"])
    onoise = gain * shape * np.sqrt(total + added * corner / frequency)
    white, fitted_corner = fit.noise_densities(frequency, onoise, gain, TIA)
    assert white == pytest.approx(added, rel=0.01)
    assert fitted_corner == pytest.approx(corner, rel=0.02)


def test_noise_below_the_source_fails():
    frequency = np.geomspace(1e3, 1e6, 61)
    onoise = np.full_like(frequency, 1e-9)
    with pytest.raises(MeasurementError, match="source"):
        fit.noise_densities(frequency, onoise, 7.5, TIA)


def test_model_noise_figure_of_a_noiseless_flat_receiver_is_zero():
    assert fit.model_noise_figure_db(0.0, 0.0, 1e12) == pytest.approx(0.0, abs=1e-6)


def test_model_noise_figure_doubles_with_added_noise_equal_to_the_source():
    source = 2 * BOLTZMANN * T0 * 100
    assert fit.model_noise_figure_db(source, 0.0, 1e12) == pytest.approx(10 * math.log10(2), abs=1e-3)


# TIA INPUT NETWORK, MIXER AND OUTPUT STAGE

NETWORK = {"zin_r1": 480.0, "zin_l1": 12e-6, "zin_r2": 260.0, "zin_c1": 12e-12, "zin_r3": 80.0, "zin_l3": 100e-6,
           "zin_r4": 160.0}
SWEEP = np.geomspace(10e3, 100e6, 121)


def test_input_network_at_dc_and_far_above():
    assert abs(fit.input_network(NETWORK, 1.0)) == pytest.approx(480 * 80 / 560, rel=1e-4)
    # The inductors are open there, so r1 + r2 stands across r4 + c1.
    far = fit.input_network(NETWORK, 10e9)
    assert far == pytest.approx(1 / (1 / 740 + 1 / (160 + 1 / (2j * math.pi * 10e9 * 12e-12))), rel=1e-3)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_network_fit_recovers_a_known_network(scale):
    measured = scale * fit.input_network(NETWORK, SWEEP)
    values = fit.fit_input_network(SWEEP, measured)
    fitted = fit.input_network(values, SWEEP)
    band = (SWEEP >= 20e3) & (SWEEP <= 13e6)
    assert np.max(np.abs(fitted[band] / measured[band] - 1)) < 0.01
    assert values["zin_r1"] * values["zin_r3"] / (values["zin_r1"] + values["zin_r3"]) == pytest.approx(scale * 480 * 80 / 560, rel=0.02)


def test_network_fit_fails_on_a_negative_resistance():
    with pytest.raises(MeasurementError, match="misses"):
        fit.fit_input_network(SWEEP, -fit.input_network(NETWORK, SWEEP))


@pytest.mark.parametrize("damage", ["nan", "short", "no offset"])
def test_network_fit_fails_on_a_garbled_sweep(damage):
    frequency, measured = SWEEP.copy(), fit.input_network(NETWORK, SWEEP)
    if damage == "nan":
        measured[40] = complex("nan")
    elif damage == "short":
        frequency, measured = frequency[:5], measured[:5]
    else:
        frequency, measured = frequency[frequency < 5e6], measured[frequency < 5e6]
    with pytest.raises(MeasurementError):
        fit.fit_input_network(frequency, measured)


def test_without_takes_a_parallel_part_out():
    part, rest = 1 / (2j * math.pi * 10e6 * 1.7e-12), complex(580, -280)
    total = rest * part / (rest + part)
    assert fit.without(total, part) == pytest.approx(rest)


def norton_runs(source, impedance, loads):
    return [(source * impedance / (impedance + load), load) for load in loads]


def test_norton_from_two_loads_in_both_orders():
    source, impedance = 0.76e-3 * np.exp(0.4j), complex(850, -690)
    first, second = norton_runs(source, impedance, [complex(590, -284), complex(300, -60)])
    for pair in ((first, second), (second, first)):
        found, found_impedance = fit.norton(*pair)
        assert found == pytest.approx(source)
        assert found_impedance == pytest.approx(impedance)


def test_norton_fails_when_the_loads_draw_the_same_current():
    first, second = norton_runs(1e-3, complex(850, -690), [complex(590, -284), complex(590.5, -284)])
    with pytest.raises(MeasurementError, match="same current"):
        fit.norton(first, second)


def test_mixer_output_resistance_and_capacitance():
    resistance, capacitance = 1400.0, 9e-12
    impedance = 1 / (1 / resistance + 2j * math.pi * 10e6 * capacitance)
    assert fit.mixer_output(impedance, 10e6) == pytest.approx((resistance, capacitance))
    assert fit.mixer_output(impedance, 5e6)[1] == pytest.approx(2 * capacitance)


@pytest.mark.parametrize("impedance", [complex(-1400, -300), complex(1400, 300)])
def test_mixer_output_fails_unless_a_conductance_with_a_capacitor(impedance):
    with pytest.raises(MeasurementError):
        fit.mixer_output(impedance, 10e6)


MATCHED = fit.rf_branch(100.0, 2.45e9)  # the RF branch that makes the port 100 ohm


def model_values(**changes):
    values = dict(NETWORK, gm_high=0.76e-3, gm_low=0.21e-3, r_mix_high=1400.0, r_mix_low=1340.0,
                  c_mix_high=9e-12, c_mix_low=8.5e-12, zt=15e3, f_tia=810e3, q_tia=0.5, f_ant=2.45e9, tau_xfmr=1.0,
                  r_ant_high=MATCHED[0], x_ant_high=MATCHED[1], r_ant_low=MATCHED[0], x_ant_low=MATCHED[1])
    values.update(changes)
    return values


def test_inchannel_gain_is_the_product_of_mixer_division_and_tia():
    values = model_values()
    share = 1400 / (1400 + 480 * 80 / 560)
    assert fit.dc_gain(values, "high") == pytest.approx(0.76e-3 * share * 15e3, rel=1e-4)
    # At f_tia a second-order low-pass is down by its quality factor
    at_natural = fit.inchannel_gain(values, "high", 810e3) / abs(fit.division(values, "high", 810e3))
    assert at_natural == pytest.approx(0.76e-3 * 15e3 * 0.5, rel=1e-4)
    doubled = fit.inchannel_gain(model_values(gm_low=0.42e-3), "low", 300e3)
    assert 20 * math.log10(doubled / fit.inchannel_gain(values, "low", 300e3)) == pytest.approx(6.0206, abs=1e-3)


def test_port_share_of_a_match_and_of_the_low_range():
    assert fit.port_share(model_values(), "high") == pytest.approx(1.0, rel=1e-9)
    low = fit.rf_branch(complex(16.08, 11.10), 2.45e9)
    values = model_values(r_ant_low=low[0], x_ant_low=low[1], tau_xfmr=0.45e-9)
    expected = 2 * abs(complex(16.08, 11.10)) / abs(complex(116.08, 11.10)) * fit.high_pass(0.45e-9, 2.45e9)
    assert fit.port_share(values, "low") == pytest.approx(expected, rel=1e-9)
    assert 0.3 < expected < 0.35


def test_division_falls_towards_the_offset():
    values = model_values()
    assert abs(fit.division(values, "high", 10e6)) < abs(fit.division(values, "high", 300e3)) < abs(fit.division(values, "high", 1.0))


# ANTENNA PORT AND LO

@pytest.mark.parametrize("impedance", [complex(66.8, 20.0), complex(20.0, -12.0)])
def test_port_impedance_from_the_port_and_emf(impedance):
    emf = 2.8e-3 * cmath.exp(0.4j)
    port = emf * impedance / (impedance + 100)
    assert fit.port_impedance(port, emf) == pytest.approx(impedance, rel=1e-9)
    assert fit.port_impedance(emf / 2, emf) == pytest.approx(100)


def test_port_impedance_fails_without_a_port_voltage():
    with pytest.raises(MeasurementError):
        fit.port_impedance(0, 1e-3)
    with pytest.raises(MeasurementError):
        fit.port_impedance(1e-3, 1e-3)


def test_s11_of_a_match_and_of_the_high_range():
    assert fit.s11_db(100) == pytest.approx(-300)
    assert fit.s11_db(complex(66.76, 20.01)) == pytest.approx(-12.73, abs=0.05)
    assert fit.s11_db(complex(20.01, 66.76)) > -3


def test_rf_branch_takes_the_primary_out():
    frequency = 2.45e9
    primary = fit.R_PRIMARY + 2j * math.pi * frequency * fit.L_PRIMARY
    branch = complex(60.0, -15.0)
    total = 1 / (1 / branch + 1 / primary)
    r, x = fit.rf_branch(total, frequency)
    assert (r, x) == (pytest.approx(60.0), pytest.approx(-15.0))
    assert abs(total - branch) > 0.1
    with pytest.raises(MeasurementError):
        fit.rf_branch(complex(-5, 10), frequency)


@pytest.mark.parametrize("tau", [0.2e-9, 0.5e-9, 2e-9])
def test_coupling_tau_recovers_a_known_high_pass(tau):
    ratio = fit.high_pass(tau, 100e3) / fit.high_pass(tau, 2.45e9)
    assert fit.coupling_tau(ratio, 100e3, 2.45e9) == pytest.approx(tau, rel=1e-6)
    assert fit.high_pass(tau, 100e3) == pytest.approx(2 * math.pi * 100e3 * tau, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.0, 1.0, 1.5, -0.1])
def test_coupling_tau_fails_unless_a_high_pass(ratio):
    with pytest.raises(MeasurementError):
        fit.coupling_tau(ratio, 100e3, 2.45e9)


def test_lo_share_of_a_nearly_ideal_wave_and_of_a_soft_switch():
    # A linear switch on 20 ps edges keeps 99.6% of the ideal 25% wave's fundamental.
    assert fit.lo_share(1.2, 50.0, 0.0, 1.2) == pytest.approx(0.996, abs=0.002)
    assert fit.lo_share(0.6, 50.0, 0.0, 1.2) == pytest.approx(0.5 * fit.lo_share(1.2, 50.0, 0.0, 1.2), rel=1e-3)
    # A tanh switch conducts longer than a quarter, so it gives more
    assert fit.lo_share(1.2, 0.6, 0.0, 1.2) > 1.02
    # The load slows the edges, and the soft switch then conducts longer still
    assert fit.lo_share(1.2, 0.6, 200e-15, 1.2) > fit.lo_share(1.2, 0.6, 0.0, 1.2) + 0.01


@pytest.mark.parametrize("knee", [0.3, 0.6, 1.2])
def test_lo_knee_recovers_a_known_knee(knee):
    ratio = fit.lo_share(1.0, knee, 100e-15, 1.2) / fit.lo_share(1.2, knee, 100e-15, 1.2)
    assert fit.lo_knee(ratio, 1.0, 1.2, 100e-15) == pytest.approx(knee, rel=1e-4)


def test_lo_knee_fails_outside_its_range():
    for ratio in (1.01, 1.0 / 1.25, 0.5):
        with pytest.raises(MeasurementError):
            fit.lo_knee(ratio, 1.0, 1.2, 100e-15)
    with pytest.raises(MeasurementError):
        fit.lo_knee(0.97, 1.2, 1.0, 100e-15)


def test_lo_load_of_a_capacitor():
    frequency, capacitance = 2.44e9, 100e-15
    voltage = 0.6 * cmath.exp(0.3j)
    current = 2j * math.pi * frequency * capacitance * voltage + voltage / 20e3
    assert fit.lo_load(voltage, current, frequency) == pytest.approx(capacitance, rel=1e-9)
    assert fit.lo_load(voltage, 2 * current, frequency) == pytest.approx(2 * capacitance, rel=1e-9)
    with pytest.raises(MeasurementError):
        fit.lo_load(voltage, -current, frequency)
    with pytest.raises(MeasurementError):
        fit.lo_load(0, current, frequency)


@pytest.mark.parametrize("delay", [100e-9, 250e-9])
def test_group_delay_of_a_pure_delay_and_a_pole(delay):
    frequency = np.geomspace(10e3, 10e6, 121)
    assert fit.group_delay(frequency, np.exp(-2j * math.pi * frequency * delay), 100e3, 1e6) == pytest.approx(delay, rel=1e-3)
    pole = 1 / (2 * math.pi * delay)
    response = -1 / (1 + 1j * frequency / pole)
    expected = -(math.atan(-1e6 / pole) - math.atan(-100e3 / pole)) / (2 * math.pi * 900e3)
    assert fit.group_delay(frequency, response, 100e3, 1e6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasurementError):
        fit.group_delay(frequency, response, 1e3, 1e6)


def test_delay_response_uses_the_given_parts():
    values = model_values()
    frequency = np.geomspace(10e3, 10e6, 61)
    modelled = fit.delay_response(values, "high", frequency)
    assert np.allclose(np.abs(modelled), fit.inchannel_gain(values, "high", frequency) / values["gm_high"])
    doubled = fit.delay_response(values, "high", frequency, zt=2 * fit.transimpedance(values, frequency))
    assert np.allclose(doubled, 2 * modelled)


def tanh_sweep(limit, drives, slope=15e3):
    return [fit.fundamental(lambda x: limit * np.tanh(slope * x / limit), drive) for drive in drives]


def test_one_db_output_of_a_tanh():
    drives = np.geomspace(5e-6, 120e-6, 15)
    known = TANH_ONE_DB * 0.6 * fit.ONE_DB
    assert fit.one_db_output(drives, tanh_sweep(0.6, drives)) == pytest.approx(known, rel=0.01)
    assert fit.one_db_output(drives, tanh_sweep(1.2, 2 * drives)) == pytest.approx(2 * known, rel=0.01)


@pytest.mark.parametrize("drives, outputs", [
    ([10e-6, 20e-6], [0.15, 0.3]),
    ([10e-6, 20e-6, 0.0], [0.15, 0.3, 0.4]),
    ([10e-6, 20e-6, 30e-6], [0.15, 0.3, 0.45]),
])
def test_one_db_output_fails_on_a_short_or_uncompressed_sweep(drives, outputs):
    with pytest.raises(MeasurementError):
        fit.one_db_output(drives, outputs)


@pytest.mark.parametrize("tau", [0.0, 0.12e-6, 0.24e-6])
def test_load_tau_recovers_a_known_time_constant(tau):
    swing = 1.18
    at_dc = swing * fit.TANH_KNEE * fit.ONE_DB
    tones = {f: at_dc / abs(1 + 2j * math.pi * f * tau) for f in (1e6, 250e3)}
    assert fit.load_tau(swing, tones) == pytest.approx(tau, abs=2e-10)
    assert fit.load_tau(swing, dict(reversed(list(tones.items())))) == pytest.approx(tau, abs=2e-10)


def test_load_tau_fails_without_tones():
    with pytest.raises(MeasurementError):
        fit.load_tau(1.18, {})
    with pytest.raises(MeasurementError):
        fit.load_tau(1.18, {1e6: -0.5})


def test_card_parameters(tmp_path):
    card = tmp_path / "card.mod"
    card.write_text("* generated\n.model kinrx_fit kinrx zt=14973.1 gm_high=0.000764516\n+ swing=1.17796\n")
    assert fit.card_parameters(card) == {"zt": 14973.1, "gm_high": 0.000764516, "swing": 1.17796}


@pytest.mark.parametrize("text", ["* nothing\n", ".model kinrx_fit kinrx zt=fast\n", ".model kinrx_fit kinrx\n",
                                  ".model other nmos vth0=0.4\n"])
def test_card_parameters_fail_on_a_garbled_card(tmp_path, text):
    card = tmp_path / "card.mod"
    card.write_text(text)
    with pytest.raises(MeasurementError):
        fit.card_parameters(card)


def test_card_parameters_fail_on_a_missing_card(tmp_path):
    with pytest.raises(MeasurementError):
        fit.card_parameters(tmp_path / "none.mod")
