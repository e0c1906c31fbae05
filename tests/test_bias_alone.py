import math

import numpy as np
import pytest

from kinrx.post.bias_alone import CASES, OUTPUTS, case_current, main
from kinrx.wave import MeasurementError

T = np.linspace(0, 16e-6, 1601)


def rising(final, start=1e-6, tau=0.3e-6):
    return final * (1 - np.exp(-np.clip(T - start, 0, None) / tau))


def write(path, finals, vcmref=0.3):
    """A wrdata file with each case's four outputs settling on the given currents."""
    columns = [rising(final) for case in CASES for final in finals[case]]
    columns += [np.full_like(T, vcmref) for _ in CASES]
    path.write_text("".join(" ".join(f"{t:.9e} {column[k]:.9e}" for column in columns) + "\n"
                            for k, t in enumerate(T)))


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_smallest_output_of_a_start_in_both_orders():
    outputs = [rising(10e-6), rising(4e-6), rising(10e-6), rising(5e-6)]
    assert case_current(T, outputs) == pytest.approx(4e-6, rel=1e-6)
    assert case_current(T, outputs[::-1]) == pytest.approx(4e-6, rel=1e-6)


def test_output_still_rising_or_reversed_gives_zero():
    late = rising(10e-6, start=15.5e-6)
    assert case_current(T, [rising(10e-6), late]) == 0.0
    assert case_current(T, [late, rising(10e-6)]) == 0.0
    assert case_current(T, [rising(10e-6), -rising(10e-6)]) == 0.0
    assert case_current(T, [np.zeros_like(T)]) == 0.0


def test_garbled_or_short_traces_fail():
    with pytest.raises(MeasurementError):
        case_current(T, [np.full_like(T, math.nan)])
    with pytest.raises(MeasurementError):
        case_current(T, [np.ones(5)])
    with pytest.raises(MeasurementError):
        case_current(T[:50], [rising(10e-6)[:50]])
    with pytest.raises(MeasurementError):
        case_current(T, [])


def test_reference_is_the_smallest_over_the_starts(tmp_path, monkeypatch, capsys):
    finals = {case: [10e-6, 10e-6, 9e-6, 9e-6] for case in CASES}
    finals["c"] = [10e-6, 4.5e-6, 9e-6, 9e-6]
    write(tmp_path / "bias_alone.txt", finals)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    values = figures(capsys.readouterr().out)
    assert values["iref_ua"] == pytest.approx(4.5, rel=1e-4)
    assert values["iref_a_ua"] == pytest.approx(9.0, rel=1e-4)
    assert values["vcmref_d_v"] == pytest.approx(0.3)


def test_a_start_that_stays_off_gives_zero(tmp_path, monkeypatch, capsys):
    finals = {case: [10e-6] * len(OUTPUTS) for case in CASES}
    finals["d"] = [0.0] * len(OUTPUTS)
    write(tmp_path / "bias_alone.txt", finals)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    assert figures(capsys.readouterr().out)["iref_ua"] == 0.0


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main()
    (tmp_path / "bias_alone.txt").write_text(" 0 1\n 1e-9 x\n 2e-9 1\n 3e-9 1\n")
    with pytest.raises(MeasurementError):
        main()
