"""Parameters of the behavioural model from block benches, and the model's own figures."""

import math
from pathlib import Path

import numpy as np

from .rf import BOLTZMANN, T0
from .wave import MeasurementError

MIXING = math.sqrt(2) / math.pi  # IF share of a port tone through a 25% quadrature mixer
ONE_DB = 10 ** (-1 / 20)
SOURCE = 100.0  # antenna, differential


PHASES = np.linspace(0, 2 * math.pi, 721)[:-1]


def fundamental(transfer, amplitude):
    """Amplitude of the fundamental when a sine of this amplitude drives a static transfer."""
    wave = transfer(amplitude * np.cos(PHASES))
    return float(2 * np.mean(wave * np.cos(PHASES)))


def compression_amplitude(transfer, slope, top):
    """Smallest drive amplitude, up to top, at which the fundamental falls 1 dB below slope times the drive."""
    amplitudes = np.geomspace(top / 200, top, 400)
    ratio = np.array([fundamental(transfer, a) / (slope * a) for a in amplitudes])
    below = np.nonzero(ratio <= ONE_DB)[0]
    if not len(below) or below[0] == 0:
        raise MeasurementError("the transfer does not compress by 1 dB inside its sweep")
    k = below[0]
    share = (ratio[k - 1] - ONE_DB) / (ratio[k - 1] - ratio[k])
    return float(amplitudes[k - 1] + share * (amplitudes[k] - amplitudes[k - 1]))


# A sine of this amplitude, over the limit, drives a tanh into 1 dB of compression.
TANH_KNEE = compression_amplitude(np.tanh, 1.0, 4.0)


def swing_limit(current, voltage):
    """The limit L of a tanh that compresses a sine by 1 dB where the measured DC transfer does.

    The small-signal slope is taken across zero from the nearest points on each side. The sine's fundamental is taken
    through the DC transfer (quasi-static, for tones well inside the channel), so a hard clip and a
    soft one both give the tanh that matches their 1 dB point.
    """
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    if len(current) < 9 or len(current) != len(voltage) or np.any(np.diff(current) <= 0):
        raise MeasurementError("a swing limit needs a rising current sweep through zero")
    if not current[0] < 0 < current[-1]:
        raise MeasurementError("the current sweep does not pass through zero")
    above = int(np.searchsorted(current, 0.0, side="right"))
    below = above - 1 if current[above - 1] < 0 else above - 2
    slope = (voltage[above] - voltage[below]) / (current[above] - current[below])
    if slope == 0:
        raise MeasurementError("the DC transfer has no gain")
    offset = np.interp(0.0, current, voltage)
    top = min(-current[0], current[-1])

    def transfer(drive):
        return np.interp(drive, current, voltage) - offset

    amplitude = compression_amplitude(transfer, slope, top)
    return abs(slope) * amplitude / TANH_KNEE


def noise_densities(frequency, output_density, gain, tia, low=5e3, high=500e3):
    """Added noise referred to the antenna port, white (V^2/Hz) and its 1/f corner (Hz).

    The output density (V/rtHz) is divided by the gain and the TIA's response (zt, f_tia and
    q_tia in tia), and a + b / f is fitted in relative terms. The source's own noise at the
    matched port, kT Rs from each sideband, is taken off the white part.
    """
    frequency = np.asarray(frequency, float)
    density = np.abs(np.asarray(output_density))
    if gain <= 0 or tia["zt"] <= 0:
        raise MeasurementError("noise densities need a gain and a transimpedance")
    pick = (frequency >= low) & (frequency <= high)
    if pick.sum() < 4:
        raise MeasurementError(f"the noise sweep holds too few points from {low:g} to {high:g} Hz")
    f = frequency[pick]
    shape = np.abs(transimpedance(tia, f) / tia["zt"]) ** 2
    referred = density[pick] ** 2 / shape / gain ** 2
    basis = np.column_stack([np.ones_like(f), 1 / f]) / referred[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    added = white - 2 * BOLTZMANN * T0 * SOURCE
    if added <= 0 or flicker < 0:
        raise MeasurementError(f"the fitted noise ({white:.3g} V^2/Hz white, {flicker:.3g} flicker) is below the source's own")
    return float(added), float(flicker / added)


def model_noise_figure_db(white, corner_hz, pole, low=10e3, high=500e3):
    """Noise figure of the model as the noise bench defines it: the output noise over low to high,
    shaped by the pole, against the source's own unshaped, both referred through the same gain."""
    frequency = np.geomspace(low, high, 2000)
    source = 2 * BOLTZMANN * T0 * SOURCE
    density = (source + white * (1 + corner_hz / frequency)) / (1 + (frequency / pole) ** 2)
    return 10 * math.log10(float(np.trapezoid(density, frequency)) / (source * (high - low)))


def available_dbm(port_amplitude):
    """Available power of a matched 100 ohm source whose port amplitude is half its EMF."""
    if port_amplitude <= 0:
        raise MeasurementError("a power needs a positive amplitude")
    return 10 * math.log10(port_amplitude ** 2 / (2 * SOURCE) / 1e-3)


def port_amplitude(dbm):
    return math.sqrt(2 * SOURCE * 1e-3 * 10 ** (dbm / 10))


def p1db(levels, gains_db):
    """Input level at which the gain falls 1 dB below its value at the lowest level.

    Levels must rise. The first crossing is interpolated linearly in dB. A sweep that never
    compresses by 1 dB fails rather than report its end.
    """
    levels, gains_db = np.asarray(levels, float), np.asarray(gains_db, float)
    if len(levels) < 3 or len(levels) != len(gains_db) or not np.all(np.isfinite(gains_db)):
        raise MeasurementError("a compression sweep needs three or more levels with finite gains")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the levels of a compression sweep must rise")
    target = gains_db[0] - 1
    below = np.nonzero(gains_db <= target)[0]
    if not len(below):
        raise MeasurementError(f"the gain never falls 1 dB up to {levels[-1]:g} dBm")
    k = below[0]
    if k == 0:
        raise MeasurementError("the sweep starts compressed")
    share = (gains_db[k - 1] - target) / (gains_db[k - 1] - gains_db[k])
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


def gain_error_db(model_db, transistor_db):
    """The largest absolute difference between model and transistor gains, channel by channel."""
    if set(model_db) != set(transistor_db) or not model_db:
        raise MeasurementError("model and transistors must give the same channels")
    return max(abs(model_db[name] - transistor_db[name]) for name in model_db)


# TIA INPUT NETWORK
# Differential: r3 + l3 across r4 + c1 and r1 + (l1 || r2). The model carries it and the mixer bench loads the mixer with it.

NETWORK = ("zin_r1", "zin_l1", "zin_r2", "zin_c1", "zin_r3", "zin_l3", "zin_r4")
# Near the typical fit, from which every fit starts
NETWORK_START = (515.0, 9.7e-6, 185.0, 55e-12, 73.0, 119e-6, 149.0)
OFFSET = 10e6


def input_network(values, frequency):
    """Differential impedance of the TIA input network."""
    r1, l1, r2, c1, r3, l3, r4 = (values[name] for name in NETWORK)
    s = 2j * math.pi * np.asarray(frequency, float)
    damped = r1 + s * l1 * r2 / (r2 + s * l1)
    return 1 / (1 / damped + 1 / (r4 + 1 / (s * c1)) + 1 / (r3 + s * l3))


def levenberg_marquardt(residual, start, iterations=300):
    """Least squares of residual(p) from start, with a numerical Jacobian; returns p and the sum of squares."""
    p = np.asarray(start, float)
    r = residual(p)
    cost, damping = float(r @ r), 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for k in range(len(p)):
            step = np.zeros_like(p)
            step[k] = 1e-6
            jacobian[:, k] = (residual(p + step) - r) / 1e-6
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ r
        while True:
            trial = p - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                converged = cost - cost_trial < 1e-12 * cost
                p, r, cost, damping = trial, r_trial, cost_trial, max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return p, cost
        if converged:
            break
    return p, cost


def fit_input_network(frequency, impedance, low=20e3, high=13e6, starts=12, seed=1):
    """The network that fits the measured differential input impedance from low to high.

    The fit weighs the 10 MHz offset five times, because the specification's gain is read there.
    It starts from the typical fit and from scattered copies of it (fixed seed) and keeps the best.
    A fit off by more than 10% anywhere in the band, or 3% at the offset, fails.
    """
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    pick = (frequency >= low) & (frequency <= high)
    if pick.sum() < 10 or not low < OFFSET <= high or not np.all(np.isfinite(impedance[pick])):
        raise MeasurementError(f"the input impedance needs a finite sweep from {low:g} to {high:g} Hz")
    f, z = frequency[pick], impedance[pick]
    weight = np.ones_like(f)
    weight[np.argmin(abs(f - OFFSET))] = 5

    def residual(logs):
        error = input_network(dict(zip(NETWORK, np.exp(logs))), f) / z - 1
        return np.concatenate([weight * error.real, weight * error.imag])

    generator = np.random.default_rng(seed)
    best = None
    for k in range(starts):
        start = np.log(NETWORK_START) + (generator.normal(0, 0.7, len(NETWORK)) if k else 0)
        with np.errstate(all="ignore"):
            logs, cost = levenberg_marquardt(residual, start)
        if np.isfinite(cost) and (best is None or cost < best[1]):
            best = (logs, cost)
    values = dict(zip(NETWORK, (float(v) for v in np.exp(best[0]))))
    error = np.abs(input_network(values, f) / z - 1)
    at_offset = abs(input_network(values, OFFSET) / complex_at(frequency, impedance, OFFSET) - 1)
    if error.max() > 0.10 or at_offset > 0.03:
        raise MeasurementError(f"the input network misses the measured impedance by {100 * error.max():.1f}% "
                               f"({100 * at_offset:.1f}% at the offset)")
    return values


def complex_at(frequency, trace, where):
    """A complex trace at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasurementError(f"{where:g} Hz lies outside the sweep")
    trace = np.asarray(trace, complex)
    x = np.log(frequency)
    return complex(np.interp(np.log(where), x, trace.real), np.interp(np.log(where), x, trace.imag))


def without(total, part):
    """The impedance left when a parallel part is taken out of a measured total."""
    total, part = np.asarray(total, complex), np.asarray(part, complex)
    return 1 / (1 / total - 1 / part)


# MIXER

def norton(first, second):
    """Source current and impedance from two runs, each a (current into the load, load impedance) pair at one frequency."""
    (i1, z1), (i2, z2) = first, second
    if abs(i1 - i2) < 0.01 * max(abs(i1), abs(i2)) or not abs(i1) or not abs(i2):
        raise MeasurementError("the two loads draw the same current, so the mixer's output impedance is unknown")
    source = (i2 * z2 - i1 * z1) / (i1 - i2)
    return i1 * (source + z1) / source, source


def mixer_output(impedance, frequency):
    """The resistance and capacitance in parallel that make the mixer's output impedance at one frequency."""
    admittance = 1 / complex(impedance)
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if admittance.real <= 0 or capacitance < 0:
        raise MeasurementError(f"the mixer's output admittance {admittance:.3g} S is not a conductance with a capacitor")
    return 1 / admittance.real, capacitance


def division(values, band, frequency):
    """Share of the mixer's IF current that enters the TIA, in one range."""
    s = 2j * math.pi * np.asarray(frequency, float)
    mixer = 1 / (1 / values[f"r_mix_{band}"] + s * values[f"c_mix_{band}"])
    return mixer / (mixer + input_network(values, frequency))


def transimpedance(values, frequency, suffix=""):
    """The TIA's transimpedance, a second-order low-pass of natural frequency f_tia and quality factor q_tia."""
    x = np.asarray(frequency, float) / values[f"f_tia{suffix}"]
    return values[f"zt{suffix}"] / (1 + 1j * x / values[f"q_tia{suffix}"] - x * x)


def fit_transimpedance(frequency, response, corner_hz, reference=100e3, low=10e3):
    """zt, f_tia and q_tia of a second-order low-pass fitted to a measured transimpedance from low to twice its corner.

    The fit takes magnitude and phase, so the model keeps the TIA's group delay in the channel. zt
    is then set so that the model meets the measured magnitude at the reference. A fit off by more
    than 3% below the corner, or 10% up to twice it, fails.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    high = 2 * corner_hz
    pick = (frequency >= low) & (frequency <= high)
    if pick.sum() < 10 or not low < reference < corner_hz or not np.all(np.isfinite(response[pick])):
        raise MeasurementError(f"the transimpedance needs a finite sweep from {low:g} to {high:g} Hz")
    f, z = frequency[pick], response[pick]
    sign = -1.0 if z[0].real < 0 else 1.0

    def shape(logs):
        gain, natural, quality = np.exp(logs)
        return sign * transimpedance({"zt": gain, "f_tia": natural, "q_tia": quality}, f)

    def residual(logs):
        error = shape(logs) / z - 1
        return np.concatenate([error.real, error.imag])

    best = None
    for quality in (0.45, 0.7, 1.0):
        start = np.log([abs(z[0]), 1.5 * corner_hz, quality])
        with np.errstate(all="ignore"):
            logs, cost = levenberg_marquardt(residual, start)
        if np.isfinite(cost) and (best is None or cost < best[1]):
            best = (logs, cost)
    if best is None:
        raise MeasurementError("the transimpedance fit did not converge")
    error = np.abs(shape(best[0]) / z - 1)
    inside = f <= corner_hz
    if error[inside].max() > 0.03 or error.max() > 0.10:
        raise MeasurementError(f"a second-order low-pass misses the transimpedance by {100 * error[inside].max():.1f}% "
                               f"below the corner and {100 * error.max():.1f}% up to twice it")
    _, natural, quality = (float(value) for value in np.exp(best[0]))
    values = {"zt": 1.0, "f_tia": natural, "q_tia": quality}
    values["zt"] = float(abs(complex_at(frequency, response, reference)) / abs(transimpedance(values, reference)))
    return values


def port_share(values, band):
    """Port voltage over half the EMF at the LO, times the transformer's coupling there, in one range."""
    frequency = values["f_ant"]
    primary = R_PRIMARY + 2j * math.pi * frequency * L_PRIMARY
    port = 1 / (1 / complex(values[f"r_ant_{band}"], values[f"x_ant_{band}"]) + 1 / primary)
    return abs(2 * port / (port + SOURCE)) * high_pass(values["tau_xfmr"], frequency)


def inchannel_gain(values, band, frequency):
    """The model's gain for a port tone this far from the LO, over half the EMF, in one range: port, mixer, division and TIA."""
    return np.abs(port_share(values, band) * values[f"gm_{band}"] * division(values, band, frequency)
                  * transimpedance(values, frequency))


def delay_response(values, band, frequency, zt=None, zin=None):
    """The in-channel response from IF current to output: the division and the transimpedance, each the model's unless given."""
    s = 2j * math.pi * np.asarray(frequency, float)
    mixer = 1 / (1 / values[f"r_mix_{band}"] + s * values[f"c_mix_{band}"])
    zin = input_network(values, frequency) if zin is None else np.asarray(zin, complex)
    zt = transimpedance(values, frequency) if zt is None else np.asarray(zt, complex)
    return zt * mixer / (mixer + zin)


def dc_gain(values, band):
    return float(inchannel_gain(values, band, 1.0))


# ANTENNA PORT AND LO

R_PRIMARY, L_PRIMARY = 3.2, 1e-6  # the model's port below 100 kHz, beside the RF branch


def port_impedance(port, emf, source=SOURCE):
    """Differential impedance at the antenna from the port and source EMF phasors."""
    port, emf = complex(port), complex(emf)
    if not abs(port) or abs(emf - port) < 1e-6 * abs(emf):
        raise MeasurementError("the port voltage gives no antenna impedance")
    return source * port / (emf - port)


def s11_db(impedance, reference=SOURCE):
    return 20 * math.log10(max(abs((complex(impedance) - reference) / (complex(impedance) + reference)), 1e-15))


def rf_branch(impedance, frequency):
    """Resistance and reactance of the model's RF branch, which sits beside its primary branch at the port."""
    primary = R_PRIMARY + 2j * math.pi * frequency * L_PRIMARY
    branch = 1 / (1 / complex(impedance) - 1 / primary)
    if branch.real <= 0:
        raise MeasurementError(f"the antenna impedance {complex(impedance):.4g} ohm has no positive resistance")
    return branch.real, branch.imag


def high_pass(tau, frequency):
    """Magnitude of the transformer's coupling in the model, a first-order high-pass."""
    x = 2 * math.pi * frequency * tau
    return x / math.sqrt(1 + x * x)


def coupling_tau(ratio, low, high):
    """The high-pass time constant whose response at low over that at high is ratio."""
    if not 0 < ratio < 1 or not 0 < low < high:
        raise MeasurementError(f"a coupling ratio of {ratio:.3g} from {low:g} to {high:g} Hz is not a high-pass")
    bottom, top = math.log(1e-15), math.log(1e-3)
    for _ in range(200):
        middle = (bottom + top) / 2
        tau = math.exp(middle)
        if high_pass(tau, low) / high_pass(tau, high) < ratio:
            bottom = middle
        else:
            top = middle
    return math.exp((bottom + top) / 2)


LO_EDGE = 20e-12  # the benches' LO edges, 10 to 90% free, through LO_SOURCE
LO_SOURCE = 50.0
LO_POINTS = 2048


def lo_share(level, knee, load, reference, frequency=2.44e9):
    """Fundamental of one LO pair's wave in the model, over that of an ideal 25% wave.

    Each phase is the benches' trapezoid to level, through the LO source into the pin's load,
    and each switch conducts tanh(V / knee), scaled to one at the reference level.
    """
    period = 1 / frequency
    t = np.arange(LO_POINTS) * period / LO_POINTS
    width = period / 4 - LO_EDGE
    spectrum_frequency = np.fft.fftfreq(LO_POINTS, period / LO_POINTS)

    def phase(delay):
        x = (t - delay) % period
        ramp = np.clip(np.minimum(x / LO_EDGE, (2 * LO_EDGE + width - x) / LO_EDGE), 0, 1)
        return np.real(np.fft.ifft(np.fft.fft(level * ramp) / (1 + 2j * math.pi * spectrum_frequency * LO_SOURCE * load)))

    wave = (np.tanh(phase(0) / knee) - np.tanh(phase(period / 2) / knee)) / math.tanh(reference / knee)
    return float(2 * abs(np.mean(wave * np.exp(-2j * math.pi * t / period)))) / (4 / math.pi * math.sin(math.pi / 4))


def lo_knee(ratio, reduced, level, load):
    """The knee for which the model's mixing with the reduced LO keeps ratio of its gain at the nominal level."""
    if not 0 < reduced < level:
        raise MeasurementError("the reduced LO level must lie between zero and the nominal level")

    def kept(knee):
        return lo_share(reduced, knee, load, level) / lo_share(level, knee, load, level)

    bottom, top = math.log(0.02), math.log(50.0)
    if not kept(math.exp(top)) < ratio < min(1.0, kept(math.exp(bottom))):
        raise MeasurementError(f"a gain ratio of {ratio:.4g} for an LO of {reduced:g} against {level:g} V has no tanh knee")
    for _ in range(50):
        middle = (bottom + top) / 2
        if kept(math.exp(middle)) > ratio:
            bottom = middle
        else:
            top = middle
    return math.exp((bottom + top) / 2)


def lo_load(voltage, current, frequency):
    """Capacitance of an LO pin from its voltage and the current into it at the LO fundamental."""
    voltage, current = complex(voltage), complex(current)
    if not abs(voltage):
        raise MeasurementError("the LO pin carries no fundamental")
    capacitance = (current / voltage).imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasurementError(f"the LO pin's admittance {current / voltage:.3g} S is not capacitive")
    return capacitance


def group_delay(frequency, response, low, high):
    """Mean group delay of a response from low to high: the phase change over the angular span."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"{low:g} to {high:g} Hz lies outside the sweep")
    pick = (frequency >= low) & (frequency <= high)
    x = np.concatenate([[low], frequency[pick], [high]])
    phase = np.unwrap(np.angle(np.concatenate([[complex_at(frequency, response, low)], response[pick],
                                               [complex_at(frequency, response, high)]])))
    return float(-(phase[-1] - phase[0]) / (2 * math.pi * (x[-1] - x[0])))


# OUTPUT STAGE

def one_db_output(drive, output):
    """Output amplitude at which a drive sweep's gain falls 1 dB below its gain at the lowest drive."""
    drive, output = np.asarray(drive, float), np.asarray(output, float)
    if len(drive) < 3 or len(drive) != len(output) or np.any(drive <= 0) or np.any(output <= 0):
        raise MeasurementError("a compression sweep needs three or more positive drives and outputs")
    levels = 20 * np.log10(drive)
    gains = 20 * np.log10(output / drive)
    knee = p1db(levels, gains)
    return float(10 ** (knee / 20) * output[0] / drive[0] * ONE_DB)


def load_tau(swing, tones):
    """Time constant of the output stage's load, from the 1 dB output at each tone (Hz to V).

    The model's output at 1 dB compression is the tanh's at DC over |1 + j w tau|; tau is the least
    squares fit in dB over the tones, searched from zero to ten times the slowest tone's period.
    """
    if not tones or swing <= 0:
        raise MeasurementError("a load time constant needs a swing and at least one tone")
    frequency = np.array(sorted(tones), float)
    measured = np.array([tones[f] for f in sorted(tones)], float)
    if np.any(measured <= 0) or np.any(frequency <= 0):
        raise MeasurementError("the tones' 1 dB outputs must be positive")
    at_dc = swing * TANH_KNEE * ONE_DB

    def cost(tau):
        model = at_dc / np.abs(1 + 2j * math.pi * frequency * tau)
        return float(np.sum(np.log(model / measured) ** 2))

    grid = np.linspace(0, 10 / (2 * math.pi * frequency[0]), 2001)
    costs = [cost(tau) for tau in grid]
    k = int(np.argmin(costs))
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    for _ in range(60):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if cost(a) < cost(b):
            high = b
        else:
            low = a
    return float((low + high) / 2)


# CARDS

def card_parameters(path, name=None):
    """The model's parameters in a card written by the model bench: name to value.

    With a model name given, a card that defines no model of that name gives None.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[2].lower() == "kinrx":
            if name and words[1].lower() != name.lower():
                continue
            values = {}
            for word in words[3:]:
                name, _, value = word.partition("=")
                try:
                    values[name] = float(value)
                except ValueError:
                    raise MeasurementError(f"{path}: {word!r} is not name=number") from None
            if not values:
                raise MeasurementError(f"{path}: the card sets no parameter")
            return values
    if name:
        return None
    raise MeasurementError(f"{path} holds no .model of kinrx")
