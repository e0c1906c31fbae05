"""MIM area of a SPICE hierarchy, counted through every instance."""

import re
from pathlib import Path

from .wave import MeasurementError

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munp]?)", text.lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a plain number")
    return float(match[1]) * SCALE[match[2]]


def cards(path):
    """(subcircuit or None, words) of each line of a SPICE file, continuations joined, comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    current = None
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
        yield current, words
        if head == ".ends":
            current = None


def subcircuits(paths):
    """{name: [(instance model, parameters)]} of every .subckt in the files, with their .include files."""
    found, seen = {}, set()

    def read(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        for current, words in cards(path):
            head = words[0].lower()
            if head.startswith(".inc"):
                read(path.parent / words[1].strip("'\""))
            elif head == ".subckt":
                found[current] = []
            elif current and head.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                found[current].append((nodes[-1].lower(), parameters))

    for path in paths:
        read(path)
    return found


def mim_area_um2(paths, top):
    """(total cap_cmim area in um2, largest single device in um2) below the named subcircuit."""
    cells = subcircuits(paths)
    largest = 0.0

    def area(name):
        nonlocal largest
        if name not in cells:
            raise MeasurementError(f"subcircuit {name} is not defined")
        total = 0.0
        for model, parameters in cells[name]:
            if model == "cap_cmim":
                if "m" in parameters:
                    raise MeasurementError(f"a cap_cmim in {name} has m=, which this count does not take")
                one = value(parameters["w"]) * value(parameters["l"]) * 1e12
                largest = max(largest, one)
                total += one
            elif model in cells:
                total += area(model)
        return total

    return area(top.lower()), largest
