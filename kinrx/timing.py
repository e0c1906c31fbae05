"""Wall and CPU time of each bench in a sign-off run folder, from the times its files were written.

signoff writes a run's deck (run.sp, or command.log.cmd for a command bench) when the run starts
and its log when it ends. Every ngspice run is one thread, so a deck's CPU time is taken as its
own span, and a command bench's as the sum of the spans of the decks it ran in its folder. A
command bench may write its decks long before a worker runs them, so each of those spans starts
when ngspice's log was created, where the file system keeps that time.
"""

import subprocess
import sys
from pathlib import Path

from .wave import MeasurementError

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("run.log", "post.log", "command.log")


def span(start, end):
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise MeasurementError(f"{end} is older than {start}")
    return seconds


def created(path):
    """When a file was created, or None where the file system does not say."""
    try:
        result = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True, check=True)
        seconds = int(result.stdout.strip())
    except (subprocess.CalledProcessError, ValueError, FileNotFoundError):
        return None
    return seconds or None


def deck_span(deck, log):
    """Seconds that ngspice ran a deck of a command bench."""
    born = created(log)
    if born is None:
        return span(deck, log)
    seconds = log.stat().st_mtime - born
    if seconds < 0:
        raise MeasurementError(f"{log} was last written before it was created")
    return seconds


def run_time(folder):
    """(wall, cpu) seconds of one run folder."""
    folder = Path(folder)
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if start is None or not ends:
        raise MeasurementError(f"{folder} holds no deck and log of a finished run")
    wall = max(span(start, end) for end in ends)
    if start.name == "run.sp":
        return wall, span(start, folder / "run.log") if (folder / "run.log").is_file() else wall
    decks = [deck for deck in folder.rglob("*.sp") if deck.parent != folder and deck.with_suffix(".log").is_file()]
    return wall, sum(deck_span(deck, deck.with_suffix(".log")) for deck in decks) if decks else wall


def bench_times(root):
    """{bench folder relative to root: (runs, wall of the longest run, summed wall, summed cpu)}."""
    root = Path(root)
    if not root.is_dir():
        raise MeasurementError(f"{root} is not a run folder")
    runs = {}
    for start in sorted(root.rglob("*")):
        if start.name in STARTS and start.parent.parent.parent.name == "spec":
            folder = start.parent
            runs.setdefault(str(folder.parent.relative_to(root)), []).append(run_time(folder))
    if not runs:
        raise MeasurementError(f"{root} holds no bench runs")
    return {bench: (len(times), max(w for w, _ in times), sum(w for w, _ in times), sum(c for _, c in times))
            for bench, times in runs.items()}


def table(root):
    lines = ["| Bench | Runs | Longest run (min) | Wall, summed (min) | CPU (min) |", "|---|---|---|---|---|"]
    times = bench_times(root)
    for bench, (count, longest, wall, cpu) in sorted(times.items(), key=lambda item: -item[1][3]):
        lines.append(f"| {bench} | {count} | {longest / 60:.1f} | {wall / 60:.1f} | {cpu / 60:.1f} |")
    total = sum(cpu for *_, cpu in times.values())
    lines.append(f"| all | {sum(t[0] for t in times.values())} | | | {total / 60:.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        for root in sys.argv[1:] or ["build/signoff/kinrx"]:
            print(f"{root}\n\n{table(root)}\n")
    except MeasurementError as error:
        sys.exit(f"timing: {error}")
