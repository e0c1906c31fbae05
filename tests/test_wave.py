import pytest

from kinrx.wave import MeasurementError, read


def test_reads_real_and_complex(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("".join(f" {k}e-9 {k * 0.1} {k}e-9 {-k * 0.2}\n" for k in range(6)))
    t, traces = read(path, ["a", "b"])
    assert t[-1] == pytest.approx(5e-9)
    assert traces["b"][2] == pytest.approx(-0.4)
    path = tmp_path / "ac.txt"
    path.write_text("".join(f" {k + 1}e3 {k} {-k}\n" for k in range(6)))
    f, traces = read(path, ["z"])
    assert traces["z"][3] == pytest.approx(3 - 3j)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read(tmp_path / "absent.txt", ["a"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0 1 0 2\n 1e-9 1 1e-9 2\n 2e-9 nan 2e-9 3\n 3e-9 1 3e-9 2\n")
    with pytest.raises(MeasurementError):
        read(path, ["a", "b"])
    path.write_text(" 0 1 0 2\n 1e-9 x 1e-9 2\n 2e-9 1 2e-9 3\n 3e-9 1 3e-9 2\n")
    with pytest.raises(MeasurementError):
        read(path, ["a", "b"])
    path.write_text(" 0 1 0 2\n 1e-9 1 1e-9\n 2e-9 1 2e-9 3\n 3e-9 1 3e-9 2\n")
    with pytest.raises(MeasurementError):
        read(path, ["a", "b"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("".join(f" {k} 1 {k} 2\n" for k in range(6)))
    with pytest.raises(MeasurementError):
        read(path, ["a", "b", "c"])
