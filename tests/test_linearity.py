import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kinrx import linearity
from kinrx.fit import port_amplitude
from kinrx.linearity import (NONE, SPACING, WANTED, blocker_run, blocking, fit_sidebands, intercept, measure, next_level,
                             point, point_of, sidebands, slopes, swept_intercept, table, two_tone, two_tone_run, write_deck)
from kinrx.tone import Tone
from kinrx.wave import MeasurementError

CASES = Path(__file__).parent / "cases/linearity"
STEP = 5e-9
GAIN = 10.0


def grid(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def outputs(t, sidebands_at, offset=0.46, tail=0.02, tau=260e-9):
    """I and Q of a sum of sidebands {frequency in I - jQ, negative below the LO: phasor}, with an offset and a tail."""
    z = sum(phasor * np.exp(2j * math.pi * frequency * t) for frequency, phasor in sidebands_at.items())
    return offset + tail * np.exp(-t / tau) + z.real, offset - tail * np.exp(-t / tau) - z.imag


def cubic_pair(level, intercept_dbm, stop, spacing=SPACING, below=False, tail=0.01, phase=1.9):
    """I and Q of the pair at LO + spacing and LO + 3 spacing (LO + and - spacing if below), each output
    through g (x - c x^3) with a tail, on a 5 ns grid. A real cubic c gives an IIP3 of sqrt(4 / 3c) in
    port amplitude."""
    t = grid(stop)
    amplitude = port_amplitude(level)
    c = 4 / (3 * port_amplitude(intercept_dbm) ** 2)
    offsets = np.array([spacing, -spacing if below else 3 * spacing])
    phases = 2 * math.pi * np.outer(offsets, t) + np.array([[0.4], [phase]])
    i = amplitude * np.cos(phases).sum(axis=0)
    q = -amplitude * np.sin(phases).sum(axis=0)
    decay = tail * np.exp(-t / 260e-9)
    return t, GAIN * (i - c * i ** 3) + 0.46 + decay, GAIN * (q - c * q ** 3) + 0.46 - decay


# SIDEBANDS

def test_a_tone_above_the_lo_lands_in_the_upper_sideband():
    i_tone, q_tone = Tone(0.2, 30.0, 0, 0, 1), Tone(0.2, 120.0, 0, 0, 1)
    found = sidebands(i_tone, q_tone)
    assert abs(found.upper) == pytest.approx(0.2, rel=1e-9)
    assert abs(found.lower) == pytest.approx(0.0, abs=1e-12)


def test_a_tone_below_the_lo_lands_in_the_lower_sideband():
    found = sidebands(Tone(0.2, 30.0, 0, 0, 1), Tone(0.2, -60.0, 0, 0, 1))
    assert abs(found.lower) == pytest.approx(0.2, rel=1e-9)
    assert abs(found.upper) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("upper, lower", [(0.03, 0.01), (0.01, 0.03)])
def test_unequal_sidebands_in_a_half_period_window(upper, lower):
    stop = linearity.START + 0.5 / SPACING
    t = grid(stop)
    i, q = outputs(t, {SPACING: upper * np.exp(0.4j), -SPACING: lower * np.exp(-1.1j)})
    found = fit_sidebands(t, i, q, [SPACING], linearity.START, stop)[SPACING]
    assert abs(found.upper) == pytest.approx(upper, rel=1e-3)
    assert abs(found.lower) == pytest.approx(lower, rel=1e-3)


def test_a_window_under_half_a_period_fails():
    t = grid(4e-6)
    i, q = outputs(t, {SPACING: 0.03})
    with pytest.raises(MeasurementError, match="half a period"):
        fit_sidebands(t, i, q, [SPACING], 1e-6, 1e-6 + 0.4 / SPACING)


# INTERCEPT

@pytest.mark.parametrize("known", [-5.0, 4.0])
def test_one_level_of_a_known_cubic(known):
    level = known - 25
    stop = linearity.START + 0.5 / SPACING
    t, i, q = cubic_pair(level, known, stop)
    found = two_tone(t, i, q, SPACING, level, linearity.START, stop)
    # f1 loses (3/4) c (A^2 + 2 A^2) of its gain to the cubic, which the one-level intercept carries
    compression = 10 * math.log10(1 - 3 * (port_amplitude(level) / port_amplitude(known)) ** 2)
    assert found["iip3_dbm"] == pytest.approx(known + compression, abs=0.02)
    assert found["gain_f1_db"] == pytest.approx(20 + 2 * compression, abs=0.01)
    assert found["im3_dbc"] == pytest.approx(2 * (level - known) - 2 * compression, abs=0.05)


def test_a_pair_about_the_lo_would_read_its_phase():
    # Tones at LO + and - f fold onto one baseband tone in each output, so their third "product" is that
    # tone's harmonic and swings with the tones' phases. The pair therefore sits on one side of the LO.
    level, known = -30.0, -5.0
    stop = linearity.START + 0.5 / SPACING
    about, beside = [], []
    for phase in np.linspace(0, math.pi, 7):
        t, i, q = cubic_pair(level, known, stop, below=True, phase=phase)
        found = linearity.fit_sidebands(t, i, q, [SPACING, 3 * SPACING], linearity.START, stop)
        about.append(20 * math.log10(abs(found[3 * SPACING].upper) / abs(found[SPACING].upper)))
        t, i, q = cubic_pair(level, known, stop, phase=phase)
        beside.append(two_tone(t, i, q, SPACING, level, linearity.START, stop)["im3_dbc"])
    assert max(about) - min(about) > 3
    assert max(beside) - min(beside) < 0.02


def test_an_intercept_needs_a_product_below_the_fundamental():
    assert intercept(-20.0, 1.0, 0.01) == pytest.approx(0.0, abs=1e-9)
    for fundamental, product in ((1.0, 0.0), (0.0, 0.1), (0.1, 0.2)):
        with pytest.raises(MeasurementError):
            intercept(-20.0, fundamental, product)


def test_slopes_of_a_known_cubic():
    levels = [-40.0, -35.0, -30.0]
    known = -6.0
    fundamentals = [level + 20 for level in levels]
    products = [3 * level - 2 * known + 20 for level in levels]
    assert slopes(levels, fundamentals, products) == pytest.approx(known, abs=1e-9)


def test_slopes_that_are_not_one_and_three_fail():
    levels = [-40.0, -35.0, -30.0]
    with pytest.raises(MeasurementError, match="not 1 and 3"):
        slopes(levels, [level + 20 for level in levels], [2 * level for level in levels])
    with pytest.raises(MeasurementError, match="not 1 and 3"):
        slopes(levels, [0.8 * level + 20 for level in levels], [3 * level for level in levels])
    with pytest.raises(MeasurementError):
        slopes(levels[::-1], [level + 20 for level in levels], [3 * level for level in levels])


def test_the_sweep_of_a_known_intercept():
    levels = [-40.0, -35.0, -30.0]
    results = [{"gain_f1_db": 20.0, "gain_f2_db": 18.0, "im3_dbc": 2 * (level + 6.5)} for level in levels]
    assert swept_intercept(levels, results) == pytest.approx(-6.5, abs=1e-9)
    with pytest.raises(MeasurementError):
        swept_intercept(levels[:2], results)


# BLOCKING

def loss_law(level, knee=-12.0):
    """Gain in dB of a wanted tone that a blocker at level dBm desensitises by 1 dB at the knee."""
    share = (1 - 10 ** (-1 / 20)) * 10 ** ((level - knee) / 10)
    return 18.0 + 20 * math.log10(1 - share)


@pytest.mark.parametrize("levels", [[-14.0, -13.0, -11.5, -10.0], [-10.0, -11.5, -14.0, -13.0]])
def test_blocking_level_of_a_known_curve_in_any_order(levels):
    assert blocking(18.0, levels, [loss_law(level) for level in levels]) == pytest.approx(-12.0, abs=0.03)


def test_blocking_needs_a_run_past_one_db():
    levels = [-30.0, -25.0, -20.0]
    with pytest.raises(MeasurementError):
        blocking(18.0, levels, [loss_law(level) for level in levels])


@pytest.mark.parametrize("levels", [(-18.0, -15.0), (-9.0, -6.0), (-15.0, -9.0)])
def test_the_search_lands_on_a_power_law_knee(levels):
    assert next_level(18.0, levels, [loss_law(level, -12.7) for level in levels]) == pytest.approx(-12.7, abs=1e-6)


def test_a_search_without_loss_fails():
    with pytest.raises(MeasurementError):
        next_level(18.0, [-20.0, -10.0], [18.0, 17.0])
    with pytest.raises(MeasurementError):
        next_level(18.0, [-20.0, -10.0], [17.0, 17.5])


def test_a_blocker_of_known_loss_from_its_trace():
    run = blocker_run("high", "1m", 3e6, -12.0)
    start, stop = linearity.window("1m", WANTED, half=False)
    t = grid(run.stop)
    wanted = GAIN * port_amplitude(-60.0) * 10 ** (-1 / 20)
    i, q = outputs(t, {WANTED: wanted * np.exp(0.3j), 3e6: 0.4 * np.exp(1.0j), -WANTED: 1e-3 * wanted})
    gain = linearity.wanted_gain(t, i, q, WANTED, 3e6, -60.0, start, stop)
    assert gain == pytest.approx(19.0, abs=0.005)


# RUNS AND DECKS

def test_runs_of_the_two_modes():
    narrow, wide = two_tone_run("high", "1m", -24.4), two_tone_run("low", "2m", -14.0)
    assert (narrow.offset_a, narrow.offset_b) == (SPACING, 3 * SPACING)
    assert (wide.offset_a, wide.offset_b) == (2 * SPACING, 6 * SPACING)
    assert narrow.stop == pytest.approx(linearity.START + 0.5 / SPACING + linearity.TAIL)
    assert wide.stop == pytest.approx(linearity.START / 2 + 0.25 / SPACING + linearity.TAIL)
    assert narrow.parameters()["range_high"] == 1 and wide.parameters()["range_high"] == 0
    assert narrow.parameters()["rate"] == 0 and wide.parameters()["rate"] == 1
    assert blocker_run("high", "1m", 10e6, NONE).name == "block_high_1m_10m_none"


@pytest.mark.parametrize("text", ["im3:high:1m:-24.4", "block:low:1m:3000000:-2.5", "block:high:2m:1e7:none"])
def test_points_read_back_from_their_names(text):
    run = point(text)
    assert point_of(run.name) == run


@pytest.mark.parametrize("text", ["im3:mid:1m:-20", "im3:high:3m:-20", "block:high:1m:5e6:-10", "block:high:1m:3e6",
                                  "im3:high:1m:loud", "", "block_high_1m"])
def test_a_garbled_point_fails(text):
    with pytest.raises(MeasurementError):
        point(text)


def test_a_deck_gets_its_tones_and_runs(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("title\n.include tones.sp\n.control\n* RUNS\n.endc\n.end\n")
    runs = [two_tone_run("high", "1m", -30.0), blocker_run("low", "1m", 3e6, NONE)]
    path = write_deck(source, tmp_path / "run", None, None, runs)
    text = path.read_text()
    assert "alterparam level_b=-300" in text and "alterparam offset_b=450000" in text
    assert text.count("\nreset\n") == 2 and f"wrdata {runs[1].name}.txt" in text
    assert "level_a=-30" in (tmp_path / "run/tones.sp").read_text()


def test_a_deck_without_its_runs_line_fails(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("title\n.control\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="RUNS"):
        write_deck(source, tmp_path / "run", None, None, [two_tone_run("high", "1m", -30.0)])


def test_a_missing_or_garbled_trace_fails(tmp_path):
    run = two_tone_run("high", "1m", -30.0)
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path, run)
    (tmp_path / f"{run.name}.txt").write_text("0 0.1 0 0.2\n1e-9 0.1 x 0.2\n" * 3)
    with pytest.raises(MeasurementError):
        measure(tmp_path, run)


# TABLE

def test_the_table_of_a_run():
    text = table([CASES / "model", CASES / "transistors"])
    lines = text.splitlines()
    assert "| typ | high | 1 Mbps | -4.41 | 3.02 | -12.95 | -13.20 | 18.39 |" in lines
    assert "| fast_hot | low | 2 Mbps | not run | not run | not run | not run | not run |" in lines
    assert "| IIP3 from one level (dBm) | high | 1 Mbps | -24.40 | -4.50 | -7.50 | -3.00 | schematic | 30 |" in lines
    assert "| Loss, blocker at 3 MHz (dB), transistors' blocker not taken off | high | 1 Mbps | -12.95 | 1.00 | 2.50 | | schematic | 20 |" in lines


def test_a_table_of_missing_or_garbled_results_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a run"):
        table([tmp_path])
    (tmp_path / "empty/spec/linearity_model").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no model figures"):
        table([tmp_path / "empty"])
    shutil.copytree(CASES / "model", tmp_path / "model")
    (tmp_path / "model/spec/linearity_model/typ/results.json").write_text("{\"high_1m\": ")
    with pytest.raises(MeasurementError):
        table([tmp_path / "model"])
    (tmp_path / "model/spec/linearity_model/typ/results.json").write_text(json.dumps({"high_1m": {"iip3_dbm": -4.0}}))
    with pytest.raises(MeasurementError, match="has no"):
        table([tmp_path / "model"])
    (tmp_path / "transistors/spec/linearity/typ").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="missing"):
        table([CASES / "model", tmp_path / "transistors"])


def test_a_search_ends_close_and_bracketed():
    levels = [-12.7, -12.0]
    assert linearity.search_step(18.0, levels, [loss_law(level, -12.05) for level in levels]) is None
    levels = [-12.2, -15.0]
    assert linearity.search_step(18.0, levels, [loss_law(level, -12.1) for level in levels]) == pytest.approx(-11.7)
    levels = [-11.9, -9.0]
    assert linearity.search_step(18.0, levels, [loss_law(level, -12.0) for level in levels]) == pytest.approx(-12.4)
    levels = [-18.0, -15.0]
    assert linearity.search_step(18.0, levels, [loss_law(level, -12.0) for level in levels]) == pytest.approx(-12.0)


def test_the_command_writes_the_table_and_refuses_a_garbled_call(tmp_path, capsys):
    out = tmp_path / "table.md"
    linearity.main(["table", str(out), "schematic", str(CASES / "model"), str(CASES / "transistors")])
    assert "| slow_hot | high | 1 Mbps | -5.10 | 3.02 | -13.50 | -14.00 | 17.60 |" in out.read_text()
    assert out.read_text().startswith("<!-- Generated by")
    assert "| typ | low | 1 Mbps |" in capsys.readouterr().out
    for arguments in (["table", str(out), "drawn", str(CASES / "model")], ["table", str(out)], ["sweep"], []):
        with pytest.raises(MeasurementError, match="usage"):
            linearity.main(arguments)


def test_figures_from_two_model_runs_come_from_the_first_that_holds_each(tmp_path):
    place = tmp_path / "typ_alone/spec/linearity_model/typ"
    place.mkdir(parents=True)
    (place / "results.json").write_text(json.dumps({"high_1m": {"iip3_dbm": -3.0, "im3_slope": 2.9, "block_3m_dbm": -12.0,
                                                                 "block_10m_dbm": -12.5, "reference_db": 18.0}}))
    lines = table([tmp_path / "typ_alone", CASES / "model"]).splitlines()
    assert "| typ | high | 1 Mbps | -3.00 | 2.90 | -12.00 | -12.50 | 18.00 |" in lines
    assert "| typ | low | 1 Mbps | 6.20 | 3.02 | -1.90 | -2.30 | 7.10 |" in lines
    assert "| slow_hot | high | 1 Mbps | -5.10 | 3.02 | -13.50 | -14.00 | 17.60 |" in lines


def test_the_linear_run_takes_off_a_settling_that_the_fit_cannot_follow():
    level, known = -40.0, -5.0
    stop = linearity.START + 0.5 / SPACING
    t, i, q = cubic_pair(level, known, stop)
    scale = port_amplitude(level) / port_amplitude(-80.0)
    t, linear_i, linear_q = cubic_pair(-80.0, known, stop, tail=0)
    # two slow modes in proportion to the drive, which one decay term does not fit
    settling = 1e-5 * (np.exp(-t / 1.6e-6) - np.exp(-t / 0.5e-6))
    i, linear_i = i + settling * scale, linear_i + settling
    plain = two_tone(t, i, q, SPACING, level, linearity.START, stop)
    clean = two_tone(t, i, q, SPACING, level, linearity.START, stop, (linear_i, linear_q, -80.0))
    expected = 2 * (level - known)
    assert abs(plain["im3_dbc"] - expected) > 1
    assert clean["im3_dbc"] == pytest.approx(expected, abs=0.05)
    with pytest.raises(MeasurementError, match="grid"):
        two_tone(t, i, q, SPACING, level, linearity.START, stop, (linear_i[:-1], linear_q, -80.0))


def test_the_product_slope_of_a_cubic_and_of_a_floor():
    levels = [-34.0, -30.0, -26.0]
    cubic = [{"gain_f1_db": 20.0, "im3_dbc": 2 * (level + 6.0)} for level in levels]
    floor = [{"gain_f1_db": 20.0, "im3_dbc": -60.0} for _ in levels]
    assert linearity.product_slope(levels, cubic) == pytest.approx(3.0, abs=1e-9)
    assert linearity.product_slope(levels, floor) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        linearity.product_slope(levels[:1], cubic[:1])


def test_a_blocker_takes_its_reference_from_another_run(tmp_path):
    place = tmp_path / "ten/spec/linearity/typ"
    place.mkdir(parents=True)
    (place / "points.json").write_text(json.dumps({"block_high_1m_10m_+0.40": {"gain_db": 16.3, "wall_minutes": 29.0}}))
    (place / "comparison.json").write_text(json.dumps({"block_high_1m_10m_+0.40": {"gain_db": 17.0},
                                                        "block_high_1m_3m_none": {"gain_db": 18.0}}))
    lines = table([CASES / "model", CASES / "transistors", tmp_path / "ten"]).splitlines()
    assert "| Loss, blocker at 10 MHz (dB), transistors' blocker not taken off | high | 1 Mbps | 0.40 | 1.00 | 3.10 | | schematic | 29 |" in lines
    lines = table([CASES / "model", tmp_path / "ten"]).splitlines()
    assert "| Loss, blocker at 10 MHz (dB) | high | 1 Mbps | 0.40 | not run | not run | | schematic | 29 |" in lines


def write_trace(path, t, i, q):
    np.savetxt(path, np.column_stack([t, i, t, q]), fmt="%.12e")


def test_the_blocker_alone_takes_off_its_settling(tmp_path):
    item = blocker_run("high", "1m", 3e6, -10.0)
    t = grid(item.stop)
    wanted = GAIN * port_amplitude(-60.0) * 10 ** (-1 / 20)
    blocker_i, blocker_q = outputs(t, {3e6: 0.5 * np.exp(0.2j)}, tail=0)
    settling = 0.05 * (np.exp(-t / 1.6e-6) - np.exp(-t / 0.3e-6))
    i, q = outputs(t, {WANTED: wanted * np.exp(0.3j), 3e6: 0.5 * np.exp(0.2j)}, tail=0)
    write_trace(tmp_path / "run.txt", t, i + settling, q - settling)
    write_trace(tmp_path / "alone.txt", t, blocker_i + settling, blocker_q - settling)
    start, stop = linearity.window("1m", WANTED, half=False)
    plain = linearity.wanted_gain(t, i + settling, q - settling, WANTED, 3e6, -60.0, start, stop)
    assert abs(plain - 19.0) > 0.5
    assert linearity.blocked_gain(tmp_path / "run.txt", tmp_path / "alone.txt", item) == pytest.approx(19.0, abs=0.005)
    write_trace(tmp_path / "short.txt", t[:-3], blocker_i[:-3], blocker_q[:-3])
    with pytest.raises(MeasurementError, match="grid"):
        linearity.blocked_gain(tmp_path / "run.txt", tmp_path / "short.txt", item)
    with pytest.raises(MeasurementError, match="missing"):
        linearity.blocked_gain(tmp_path / "run.txt", tmp_path / "none.txt", item)


def test_an_alone_point_needs_a_blocker():
    assert point("alone:high:1m:3e6:-12.95").level_a == NONE
    with pytest.raises(MeasurementError):
        point("alone:high:1m:3e6:none")


def test_a_search_steps_up_past_runs_that_gain():
    assert linearity.search_step(18.0, [9.0, 13.0], [18.56, 16.73]) == pytest.approx(round(9.0 + 4.0 * 1.56 / 1.83, 2))
    assert linearity.search_step(18.0, [-20.0, -18.0], [18.0, 17.99]) == pytest.approx(-15.0)
    assert linearity.search_step(18.0, [-2.0, 0.0], [15.0, 14.0]) == pytest.approx(-8.0)


def test_blocking_past_a_run_that_gains():
    assert blocking(18.0, [9.0, 13.0], [18.5, 16.5]) == pytest.approx(9.0 + 4.0 * 1.5 / 2.0)
    with pytest.raises(MeasurementError, match="bracket"):
        blocking(18.0, [9.0, 13.0], [18.5, 17.5])
