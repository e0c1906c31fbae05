import numpy as np
import pytest

from kinrx.post.baseband import main
from kinrx.wave import MeasurementError


def write_pole(path, f3db, gain):
    frequency = np.geomspace(10e3, 100e6, 201)
    z = gain / (1 + 1j * frequency / f3db)
    path.write_text("".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n" for f, v in zip(frequency, z)))


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def test_one_range(tmp_path, monkeypatch, capsys):
    write_pole(tmp_path / "high.txt", 680e3, 19e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["high"])
    values = figures(capsys.readouterr().out)
    assert len(values["f3db_khz"]) == 1
    assert values["f3db_khz"][0] == pytest.approx(680 * np.sqrt(1 + 2 * (100 / 680) ** 2), rel=0.005)
    assert values["zt_100k_kohm"][0] == pytest.approx(19 / abs(1 + 1j * 100 / 680), rel=0.005)


def test_both_ranges_in_either_order(tmp_path, monkeypatch, capsys):
    write_pole(tmp_path / "high.txt", 680e3, 19e3)
    write_pole(tmp_path / "low.txt", 560e3, 19e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["high", "low"])
    forward = figures(capsys.readouterr().out)
    main(["low", "high"])
    backward = figures(capsys.readouterr().out)
    assert sorted(forward["f3db_khz"]) == pytest.approx(sorted(backward["f3db_khz"]))
    assert min(forward["f3db_khz"]) < 600 < max(forward["f3db_khz"])


def test_missing_range_fails(tmp_path, monkeypatch):
    write_pole(tmp_path / "high.txt", 680e3, 19e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main(["high", "low"])
