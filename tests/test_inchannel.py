import math
from pathlib import Path

import numpy as np
import pytest

from kinrx import inchannel
from kinrx.inchannel import FLO, START, STOP, TONES, card, first_order, measure, port_amplitudes, table
from kinrx.tone import fit_tones
from kinrx.wave import MeasurementError

CASES = Path(__file__).parent / "cases/inchannel"
GAIN, CORNER, PORT = 11.5, 650e3, 1.4142e-3


def response(frequency, gain=GAIN, corner=CORNER):
    """Amplitude and phase in degrees of a first-order low-pass."""
    return gain / math.hypot(1, frequency / corner), -math.degrees(math.atan(frequency / corner))


def two_tones(amplitudes, phases, tail=0.0, tau=245e-9, offset=0.0, points=8000):
    """Both tones from t = 0 with a decaying tail, on an uneven time grid as ngspice writes."""
    rng = np.random.default_rng(11)
    t = np.sort(np.concatenate([[0, STOP], rng.uniform(0, STOP, points)]))
    y = offset + tail * np.exp(-t / tau)
    for frequency, amplitude, phase in zip(TONES, amplitudes, phases):
        y = y + amplitude * np.cos(2 * math.pi * frequency * t + math.radians(phase))
    return t, y


def write_run(path, q_shift=90.0, q_scale=0.98, emf=(2 * PORT, 2 * PORT), tones=TONES, stop=STOP, corner=CORNER):
    """An out.txt as the channel deck writes it: I, Q and the EMF on a 5 ns grid."""
    t = np.arange(0, stop + 2.5e-9, 5e-9)
    traces = {"i": 0.46 + 0.02 * np.exp(-t / 245e-9), "q": 0.46 - 0.01 * np.exp(-t / 245e-9), "emf": 0 * t}
    for frequency, level in zip(tones, emf):
        amplitude, phase = response(frequency, corner=corner)
        amplitude *= level / 2
        traces["i"] = traces["i"] + amplitude * np.cos(2 * math.pi * frequency * t + math.radians(phase))
        traces["q"] = traces["q"] + q_scale * amplitude * np.cos(2 * math.pi * frequency * t + math.radians(phase + q_shift))
        traces["emf"] = traces["emf"] + level * np.sin(2 * math.pi * (FLO + frequency) * t)
    columns = [column for name in ("i", "q", "emf") for column in (t, traces[name])]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


# TWO-TONE FIT

def test_two_tones_with_a_tail_of_known_amplitudes_and_phases():
    t, y = two_tones([0.018, 0.0071], [-24.8, -57.0], tail=0.03, offset=0.46)
    low, high = fit_tones(t, y, TONES, START, STOP)
    assert low.amplitude == pytest.approx(0.018, rel=2e-3)
    assert high.amplitude == pytest.approx(0.0071, rel=2e-3)
    assert low.phase_deg == pytest.approx(-24.8, abs=0.1)
    assert high.phase_deg == pytest.approx(-57.0, abs=0.1)


def test_tones_come_back_in_the_order_asked():
    t, y = two_tones([0.018, 0.0071], [10.0, 100.0], tail=0.01)
    high, low = fit_tones(t, y, TONES[::-1], START, STOP)
    assert (low.amplitude, high.amplitude) == pytest.approx((0.018, 0.0071), rel=2e-3)
    assert (low.phase_deg, high.phase_deg) == pytest.approx((10.0, 100.0), abs=0.1)


def test_the_tail_would_bias_a_fit_without_decay():
    t, y = two_tones([0.018, 0.0071], [0.0, 0.0], tail=0.05, tau=400e-9)
    plain = fit_tones(t, y, TONES, START, STOP, decay=False)
    assert abs(plain[1].amplitude / 0.0071 - 1) > 0.01
    assert fit_tones(t, y, TONES, START, STOP)[1].amplitude == pytest.approx(0.0071, rel=2e-3)


def test_a_window_shorter_than_a_period_fails():
    t, y = two_tones([0.018, 0.0071], [0.0, 0.0])
    with pytest.raises(MeasurementError, match="less than one period"):
        fit_tones(t, y, TONES, STOP - 0.9 / TONES[0], STOP)


def test_equal_or_missing_frequencies_fail():
    t, y = two_tones([0.018, 0.0071], [0.0, 0.0])
    for frequencies in ([], [300e3, 300e3], [300e3, -1e6]):
        with pytest.raises(MeasurementError):
            fit_tones(t, y, frequencies, START, STOP)


# PORT AMPLITUDE

@pytest.mark.parametrize("emf", [(2.0e-3, 3.0e-3), (3.0e-3, 2.0e-3)])
def test_port_amplitudes_of_unequal_tones_in_both_orders(emf):
    t = np.arange(0, STOP + 2.5e-9, 5e-9)
    trace = sum(level * np.sin(2 * math.pi * (FLO + tone) * t) for tone, level in zip(TONES, emf))
    assert port_amplitudes(t, trace) == pytest.approx([emf[0] / 2, emf[1] / 2], rel=1e-4)


def test_port_amplitudes_need_a_uniform_grid():
    t = np.sort(np.random.default_rng(3).uniform(0, STOP, 800))
    with pytest.raises(MeasurementError, match="uniform"):
        port_amplitudes(t, np.sin(2 * math.pi * FLO * t))


# CORNER

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_first_order_corner_and_passband_in_both_orders(order):
    frequencies = np.array([300e3, 1e6])[order]
    amplitudes = [response(frequency, 7.0, 640e3)[0] for frequency in frequencies]
    gain, corner = first_order(frequencies, amplitudes)
    assert gain == pytest.approx(7.0, rel=1e-9)
    assert corner == pytest.approx(640e3, rel=1e-9)


def test_a_corner_from_another_response():
    amplitudes = [response(frequency, 2.9, 820e3)[0] for frequency in (250e3, 1.5e6)]
    assert first_order((250e3, 1.5e6), amplitudes) == pytest.approx((2.9, 820e3), rel=1e-9)


@pytest.mark.parametrize("amplitudes", [(1.0, 1.0), (1.0, 2.0), (1.0, 0.2), (0.0, 1.0)])
def test_a_response_that_is_not_first_order_fails(amplitudes):
    # flat, rising, and falling faster than first order
    with pytest.raises(MeasurementError):
        first_order(TONES, amplitudes)


# ONE RANGE

def test_a_range_of_known_gain_corner_and_balance(tmp_path):
    figures = measure(write_run(tmp_path / "out.txt"))
    assert figures["port_mv"] == pytest.approx([1e3 * PORT] * 2, rel=1e-4)
    assert figures["i"]["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["q"]["gain_db"] == pytest.approx(20 * math.log10(0.98 * GAIN), abs=0.01)
    assert figures["i"]["corner_khz"] == pytest.approx(650, abs=1)
    assert figures["i"]["gains_db"] == pytest.approx([20 * math.log10(response(f)[0]) for f in TONES], abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx([90, 90], abs=0.05)
    assert figures["iq_gain_db"] == pytest.approx([-20 * math.log10(0.98)] * 2, abs=0.005)


def test_the_2_mbps_mode_reads_its_own_tones(tmp_path):
    tones, stop = inchannel.MODES[1]
    figures = measure(write_run(tmp_path / "out.txt", tones=tones, stop=stop, corner=1.3e6), rate=1)
    assert figures["tones"] == tones
    assert figures["i"]["corner_khz"] == pytest.approx(1300, abs=2)
    assert figures["i"]["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    # the 1 Mbps window lies beyond the end of a 2 Mbps run
    with pytest.raises(MeasurementError):
        measure(tmp_path / "out.txt", rate=0)


def test_rate_asked():
    assert inchannel.rate_asked("0") == 0
    assert inchannel.rate_asked("1.0") == 1
    for text in ("", "two", "0.5", "2"):
        with pytest.raises(MeasurementError):
            inchannel.rate_asked(text)


def test_tone_labels():
    assert [inchannel.tone_label(f) for f in (300e3, 1e6, 600e3, 2e6)] == ["300k", "1m", "600k", "2m"]


def test_a_lagging_q_reads_minus_90(tmp_path):
    figures = measure(write_run(tmp_path / "out.txt", q_shift=-90.0, q_scale=1.0))
    assert figures["iq_phase_deg"] == pytest.approx([-90, -90], abs=0.05)


def test_a_weaker_source_reads_the_same_gain(tmp_path):
    figures = measure(write_run(tmp_path / "out.txt", emf=(PORT, PORT)))
    assert figures["port_mv"] == pytest.approx([0.5e3 * PORT] * 2, rel=1e-4)
    assert figures["i"]["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path / "out.txt")
    path = write_run(tmp_path / "out.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["1e-7 0.4 garbled"] + lines[101:]) + "\n")
    with pytest.raises(MeasurementError):
        measure(path)
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        measure(path)


def test_ranges_asked(monkeypatch):
    monkeypatch.delenv("INCHANNEL_RANGES", raising=False)
    assert inchannel.ranges_asked() == ["high", "low"]
    monkeypatch.setenv("INCHANNEL_RANGES", "high")
    assert inchannel.ranges_asked() == ["high"]
    for wrong in ("", "mid", "high high"):
        monkeypatch.setenv("INCHANNEL_RANGES", wrong)
        with pytest.raises(MeasurementError):
            inchannel.ranges_asked()


# MODEL CARD

def test_the_card_of_the_corner(tmp_path):
    (tmp_path / "typ.mod").write_text("* card\n.MODEL kinrx_fit kinrx gain_high=7.7\n")
    assert card("typ", tmp_path) == tmp_path / "typ.mod"
    with pytest.raises(MeasurementError, match="slow_hot.mod is missing"):
        card("slow_hot", tmp_path)
    (tmp_path / "fast_hot.mod").write_text(".model other kinrx gain_high=7.7\n")
    with pytest.raises(MeasurementError, match="kinrx_fit"):
        card("fast_hot", tmp_path)
    (tmp_path / "slow_cold.mod").write_text(".model kinrx_fit kinrx gain_high=seven\n")
    with pytest.raises(MeasurementError, match="name=number"):
        card("slow_cold", tmp_path)


# TABLE

def test_table_beside_the_specification_methods():
    text = table(CASES / "run", CASES / "signoff")
    lines = text.splitlines()
    headings = [cell.strip() for cell in lines[0].strip("|").split("|")]
    assert headings[:4] == ["Corner", "Gain, high range, in channel (dB)", "Gain, high range, 10 MHz offset method (dB)",
                            "Range step, in channel (dB)"]
    assert "Corner, both ranges, fixture with the I switches on (kHz)" in headings
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")[1:]] for line in lines[2:]}
    assert list(rows) == ["typ", "slow_cold", "slow_hot", "fast_hot"]
    typ = dict(zip(headings[1:], rows["typ"]))
    assert typ["Gain, high range, in channel (dB)"] == "21.19 to 21.21"
    assert typ["Gain, high range, 10 MHz offset method (dB)"] == "17.65 to 17.66"
    assert typ["Corner, high range, in channel (kHz)"] == "646 to 649"
    assert typ["Corner, both ranges, fixture with the I switches on (kHz)"] == "643 to 683"
    assert typ["I/Q gain difference, in channel (dB)"] == "0.004"
    assert dict(zip(headings[1:], rows["slow_cold"]))["Gain, high range, in channel (dB)"] == "not run"
    assert dict(zip(headings[1:], rows["fast_hot"]))["Gain, high range, 10 MHz offset method (dB)"] == "not run"


def test_table_of_the_in_channel_run_alone():
    assert "offset method" not in table(CASES / "run")


def test_table_inputs_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        table(tmp_path)
    with pytest.raises(MeasurementError, match="not a number"):
        table(CASES / "garbled")
    with pytest.raises(MeasurementError, match="missing"):
        table(CASES / "run", tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit\nnoise_figure,typ,18.0,dB\n")
    with pytest.raises(MeasurementError, match="none of the rows"):
        table(tmp_path)
    (tmp_path / "spec/values.csv").write_text("name,value\ngain_high,21\n")
    with pytest.raises(MeasurementError, match="columns"):
        table(tmp_path)
