"""Decks and runs of the command benches."""

import pytest

from kinrx.post.model import sweep_levels
from kinrx.spice import deck, run
from kinrx.wave import MeasurementError, read

DIVIDER = """divider
.include parts.sp
v1 in 0 dc 1
xdiv in out half
.control
op
dc v1 0 1 0.25
wrdata out.txt v(out)
.endc
.end
"""
PARTS = """.subckt half a b
r1 a b 1k
r2 b 0 1k
.ends
"""


def test_deck_keeps_the_title_and_makes_includes_absolute(tmp_path):
    source = tmp_path / "src"
    source.mkdir()
    (source / "bench.sp").write_text(DIVIDER)
    (source / "parts.sp").write_text(PARTS)
    (tmp_path / "header.sp").write_text(".param vdd=1.2\n")
    made = deck(source / "bench.sp", tmp_path / "header.sp", None, tmp_path / "src", "run.sp")
    lines = made.read_text().splitlines()
    assert lines[0] == "divider"
    assert lines[1] == f".include {tmp_path / 'header.sp'}"
    assert f".include {source / 'parts.sp'}" in lines


def test_deck_lets_the_header_set_a_default(tmp_path):
    (tmp_path / "bench.sp").write_text("rate bench\n.param rate=0\n.param fif=10e6\nv1 a 0 {rate}\n.end\n")
    (tmp_path / "header.sp").write_text(".temp 27\n.param vdd=1.2\n.param rate=1.0\n")
    lines = deck(tmp_path / "bench.sp", tmp_path / "header.sp", None, tmp_path, "run.sp").read_text().splitlines()
    assert ".param rate=0" not in lines
    assert ".param fif=10e6" in lines
    (tmp_path / "header.sp").write_text(".temp 27\n.param vdd=1.2\n")
    lines = deck(tmp_path / "bench.sp", tmp_path / "header.sp", None, tmp_path, "run.sp").read_text().splitlines()
    assert ".param rate=0" in lines


def test_deck_fails_without_its_header(tmp_path):
    (tmp_path / "bench.sp").write_text("rate bench\n.param rate=0\n.end\n")
    with pytest.raises(FileNotFoundError):
        deck(tmp_path / "bench.sp", tmp_path / "missing.sp", None, tmp_path, "run.sp")


def test_run_gives_the_divider(tmp_path):
    (tmp_path / "bench.sp").write_text(DIVIDER)
    (tmp_path / "parts.sp").write_text(PARTS)
    run(deck(tmp_path / "bench.sp", None, None, tmp_path), ["out.txt"])
    x, traces = read(tmp_path / "out.txt", ["out"])
    assert traces["out"][-1] == pytest.approx(0.5)


def test_run_fails_on_an_unknown_cell(tmp_path):
    (tmp_path / "bench.sp").write_text(DIVIDER.replace("half", "third", 1))
    (tmp_path / "parts.sp").write_text(PARTS)
    with pytest.raises(MeasurementError):
        run(deck(tmp_path / "bench.sp", None, None, tmp_path), ["out.txt"])


def test_run_fails_when_an_output_is_missing(tmp_path):
    (tmp_path / "bench.sp").write_text(DIVIDER)
    (tmp_path / "parts.sp").write_text(PARTS)
    (tmp_path / "extra.txt").write_text("stale\n")
    with pytest.raises(MeasurementError, match="extra.txt"):
        run(deck(tmp_path / "bench.sp", None, None, tmp_path), ["out.txt", "extra.txt"])


def test_sweep_levels_of_the_model_deck():
    levels = sweep_levels()
    assert levels[0] <= -30 and levels[-1] >= 0 and levels == sorted(levels)


@pytest.mark.parametrize("line", ["foreach level -30 -10 x", "foreach level 0 -10 -20", "foreach other 1 2 3"])
def test_sweep_levels_garbled_fail(tmp_path, line):
    path = tmp_path / "sweep.sp"
    path.write_text(f"title\n.control\n{line}\nend\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        sweep_levels(path)
