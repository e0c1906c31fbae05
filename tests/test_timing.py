import os

import pytest

from kinrx import timing
from kinrx.timing import bench_times, run_time, table
from kinrx.wave import MeasurementError

@pytest.fixture(autouse=True)
def no_creation_times(monkeypatch):
    # Files made here are created now, so their stamped spans come from the decks' own times.
    monkeypatch.setattr(timing, "created", lambda path: None)


def stamp(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (seconds, seconds))

def deck_run(root, bench, corner, start, end):
    folder = root / "spec" / bench / corner
    stamp(folder / "run.sp", start)
    stamp(folder / "run.log", end)
    stamp(folder / "post.log", end + 2)
    return folder

def command_run(root, bench, corner, start, end, decks):
    folder = root / "spec" / bench / corner
    stamp(folder / "command.log.cmd", start)
    stamp(folder / "command.log", end)
    for name, (deck_start, deck_end) in decks.items():
        stamp(folder / name / "run.sp", deck_start)
        stamp(folder / name / "run.log", deck_end)
    return folder

def test_times_of_deck_and_command_benches(tmp_path):
    deck_run(tmp_path, "conversion", "typ", 1000, 1120)
    deck_run(tmp_path, "conversion", "slow_hot", 1000, 1300)
    command_run(tmp_path, "noise", "typ", 1000, 1200, {"fixture": (1001, 1031), "gain": (1001, 1191)})
    times = bench_times(tmp_path)
    assert times["spec/conversion"] == (2, 302, 424, 420)
    assert times["spec/noise"] == (1, 200, 200, 220)
    lines = table(tmp_path).splitlines()
    assert lines[2].startswith("| spec/conversion | 2 | 5.0 | 7.1 | 7.0 |")
    assert lines[-1] == "| all | 3 | | | 11 |"

def test_the_costlier_bench_leads_in_either_order(tmp_path):
    deck_run(tmp_path, "aaa", "typ", 0, 60)
    deck_run(tmp_path, "zzz", "typ", 0, 600)
    assert table(tmp_path).splitlines()[2].startswith("| spec/zzz ")
    deck_run(tmp_path, "aaa", "typ", 0, 1200)
    assert table(tmp_path).splitlines()[2].startswith("| spec/aaa ")

def test_command_bench_without_decks_counts_its_wall(tmp_path):
    folder = command_run(tmp_path, "logic", "typ", 50, 110, {})
    assert run_time(folder) == (60, 60)

def test_unfinished_missing_or_reversed_runs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        bench_times(tmp_path / "none")
    with pytest.raises(MeasurementError):
        bench_times(tmp_path)
    folder = tmp_path / "spec" / "ranges" / "typ"
    stamp(folder / "run.sp", 100)
    with pytest.raises(MeasurementError):
        bench_times(tmp_path)
    stamp(folder / "run.log", 50)
    with pytest.raises(MeasurementError):
        bench_times(tmp_path)


def test_queued_decks_count_from_their_log(tmp_path, monkeypatch):
    folder = command_run(tmp_path, "model", "typ", 0, 300, {"first": (0, 100), "queued": (0, 300)})
    births = {folder / "first" / "run.log": 0, folder / "queued" / "run.log": 200}
    monkeypatch.setattr(timing, "created", lambda path: births.get(path))
    assert run_time(folder) == (300, 200)
    births[folder / "queued" / "run.log"] = 400
    with pytest.raises(MeasurementError):
        run_time(folder)


def test_creation_time_of_a_file_or_none(tmp_path, monkeypatch):
    monkeypatch.undo()
    path = tmp_path / "run.log"
    path.write_text("x\n")
    born = timing.created(path)
    assert born is None or abs(born - path.stat().st_mtime) < 5
    assert timing.created(tmp_path / "none.log") is None
