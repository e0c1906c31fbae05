"""ngspice runs of a command bench: decks made from the project's files and run in a folder of their own."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*no such (vector|device))", re.I)


def header_rate(text=None):
    """The rate of the corner's header (SIGNOFF_RATE, default 0): 0 for 1 Mbps, 1 for 2 Mbps."""
    text = os.environ.get("SIGNOFF_RATE", "0") if text is None else text
    try:
        rate = float(text)
    except ValueError:
        raise MeasurementError(f"rate {text!r} is not a number") from None
    if rate not in (0, 1):
        raise MeasurementError(f"rate {text!r} is neither 0 nor 1")
    return int(rate)


def header_parameters(header):
    """Names that the corner's header sets with .param."""
    names = set()
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            names.update(word.split("=")[0].lower() for word in words[1:] if "=" in word)
    return names


def deck(source, header, netlist, folder, name="run.sp"):
    """Write a runnable deck: the source's title, the corner header and cells, then its body.

    Includes in the source are relative to its own folder and are made absolute, so the deck runs
    in any folder.
    """
    source = Path(source)
    lines = source.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{source} is empty")
    given = header_parameters(header) if header else set()
    body = []
    for line in lines[1:]:
        words = line.split()
        # A default that the corner's header sets (a row's rate, say) must not override it.
        if words and words[0].lower() == ".param" and len(words) == 2 and words[1].split("=")[0].lower() in given:
            continue
        if words and words[0].lower() == ".include" and len(words) == 2 and not os.path.isabs(words[1]):
            target = (source.parent / words[1]).resolve()
            if target.is_file():
                line = f".include {target}"
        body.append(line)
    text = [lines[0]]
    text += [f".include {Path(path).resolve()}" for path in (header, netlist) if path]
    path = Path(folder) / name
    path.write_text("\n".join(text + body) + "\n")
    return path


def run(path, outputs, minutes=30):
    """Run ngspice on a deck in its folder; fail unless it ends cleanly and writes every output."""
    path = Path(path)
    folder = path.parent
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = path.with_suffix(".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{path.name} ran longer than {minutes} minutes") from None
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    if result.returncode:
        raise MeasurementError(f"{path.name}: ngspice exited with {result.returncode}; see {log}")
    bad = [line for line in log.read_text(errors="replace").splitlines() if FAILURE.match(line)]
    if bad:
        raise MeasurementError(f"{path.name}: {bad[0].strip()}; see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasurementError(f"{path.name} wrote no {', '.join(missing)}; see {log}")
    return log


def bench_files():
    """The run folder, corner header and cells that signoff hands a command bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist


def run_decks(jobs, workers=2, minutes=30):
    """Run several (deck, outputs) pairs, a few at a time; the first failure is raised once all have ended."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, path, outputs, minutes) for path, outputs in jobs]
        return [future.result() for future in futures]


def command(name, main):
    """Entry of a command bench: a measurement that cannot be made ends the run with exit 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
