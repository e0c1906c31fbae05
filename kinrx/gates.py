"""A flat gate netlist from OpenROAD as a SPICE subcircuit of kit cells."""

import re
from collections import Counter
from pathlib import Path

from .wave import MeasurementError

# Cells with no logic, which the SPICE view leaves out
PHYSICAL = re.compile(r"sg13g2_(fill|decap|antenna)\w*")
SUPPLIES = ("VDD", "VSS")

NAME = r"[A-Za-z_][\w$]*"
MODULE = re.compile(rf"module\s+({NAME})\s*\(([^)]*)\)\s*;(.*?)endmodule", re.S)
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*?)\)\s*;", re.S)
PIN = re.compile(rf"\.({NAME})\s*\(\s*({NAME})?\s*\)")
DECLARATION = re.compile(rf"(input|output|wire)\s+({NAME}(?:\s*,\s*{NAME})*)\s*;")


def kit_pins(spice_text):
    """{cell: [pins in SPICE order]} of a kit's .subckt lines."""
    pins = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise MeasurementError("the kit's SPICE file holds no .subckt")
    return pins


def read_netlist(text):
    """(module name, ports, [(cell, instance, {pin: net})]) of a flat netlist with one module."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", " ", text, flags=re.S)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise MeasurementError(f"the netlist holds {len(modules)} modules, expected one")
    name, header, body = modules[0]
    ports = [port.strip() for port in header.split(",") if port.strip()]
    if re.search(r"\bassign\b", body):
        raise MeasurementError("the netlist joins nets with assign, which a SPICE subcircuit can't hold")
    body = DECLARATION.sub(" ", body)
    instances = []
    for cell, instance, connections in INSTANCE.findall(body):
        pins = dict(PIN.findall(connections))
        if PIN.sub("", connections).replace(",", "").strip():
            raise MeasurementError(f"instance {instance} has connections that are not by name")
        instances.append((cell, instance, pins))
    rest = INSTANCE.sub(" ", body)
    if rest.strip():
        raise MeasurementError(f"the netlist holds text that is neither a declaration nor an instance: {rest.strip()[:60]!r}")
    return name, ports, instances


def subcircuit(netlist_text, kit_spice_text, name, ports, comment):
    """The lines of a .subckt with the netlist's logic cells, pins in the kit's SPICE order."""
    _, netlist_ports, instances = read_netlist(netlist_text)
    if sorted(netlist_ports) != sorted(ports):
        raise MeasurementError(f"the netlist's ports {netlist_ports} are not {ports}")
    kit = kit_pins(kit_spice_text)
    lines = [f"* {comment}", f".subckt {name} {' '.join(ports + list(SUPPLIES))}"]
    for cell, instance, pins in sorted(instances, key=lambda entry: entry[1]):
        if PHYSICAL.fullmatch(cell):
            continue
        if cell not in kit:
            raise MeasurementError(f"{instance} is {cell}, which the kit's SPICE does not hold")
        order = kit[cell]
        signal_pins = [pin for pin in order if pin not in SUPPLIES]
        if sorted(signal_pins) != sorted(pins):
            raise MeasurementError(f"{instance} connects {sorted(pins)}, {cell} has {signal_pins}")
        nets = [pin if pin in SUPPLIES else pins[pin] for pin in order]
        if any(net is None or net == "" for net in nets):
            raise MeasurementError(f"{instance} has an open pin")
        lines.append(f"x{instance} {' '.join(nets)} {cell}")
    lines.append(".ends")
    return lines


def cells(lines):
    """Counter of the kit cells instantiated in SPICE lines."""
    return Counter(line.split()[-1] for line in lines if line.lower().startswith("x"))


def kit_spice(pdk_root):
    path = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()
