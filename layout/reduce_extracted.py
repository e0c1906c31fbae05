"""Reduce Magic's netlist of the core for the receiver's transients.

Magic writes every finger as its own device, which turns the core's 178 devices into more than
2,300, and it writes about 1,400 wiring capacitors, most of them under a femtofarad. Together they
made a transient of the receiver about ten times slower than the schematic. Fingers with the same
model, gate, bulk, length and drain-source pair become one device with the summed width and a
finger count, and junction areas and perimeters are summed on the node they sit on. Wiring
capacitors below 0.5 fF are dropped; on the core they hold under 1% of the wiring capacitance.
"""

import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("ad", "as", "pd", "ps")
SMALLEST_F = 0.5e-15


class NetlistError(ValueError):
    pass


def si(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scales[suffix]
    return float(lowered)


def parse_mos(words):
    """(name, drain, gate, source, bulk, model, params) of one device line, or None for another element."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[-1] not in MOS:
        return None
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{words[0]}: no {key}")
    return (words[0], *nodes, params)


def merge(lines):
    """The lines of a netlist with its parallel MOS fingers merged, each group where its first finger stood."""
    out, groups, inside = [], OrderedDict(), False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
        if inside and head.startswith("c") and len(words) == 4 and si(words[3]) < SMALLEST_F:
            continue
        device = parse_mos(words) if inside and head.startswith("x") else None
        if device is None:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, params = device
        key = (model, gate, bulk, params["l"], tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0, "at": {},
                           "rest": {k: v for k, v in params.items() if k not in ("w", "l", "ng", *SUMMED)}}
            out.append(key)
        group = groups[key]
        group["w"] += si(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        # areas and perimeters belong to the node they sit on, whichever way a finger is turned
        for quantity in SUMMED:
            node = drain if quantity[1] == "d" else source
            slot = (quantity[0], node)
            group["at"][slot] = group["at"].get(slot, 0.0) + si(params.get(quantity, "0"))
    if inside:
        raise NetlistError("netlist ends inside a subcircuit")
    if not groups:
        raise NetlistError("no MOS device found")
    return [device_line(item, groups[item]) if isinstance(item, tuple) else item for item in out]


def device_line(key, group):
    model, gate, bulk, length, _ = key
    drain, source = group["drain"], group["source"]
    junctions = " ".join(f"{quantity}={group['at'].get((quantity[0], drain if quantity[1] == 'd' else source), 0.0):.6g}"
                         for quantity in SUMMED)
    rest = " ".join(f"{name}={value}" for name, value in group["rest"].items())
    return (f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length} "
            f"ng={group['ng']} {junctions} {rest}").rstrip()


def wiring_f(lines):
    return sum(si(line.split()[3]) for line in lines if line[:1].lower() == "c" and len(line.split()) == 4)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: reduce_extracted.py EXTRACTED REDUCED")
    source = Path(argv[1])
    lines = source.read_text().splitlines()
    reduced = merge(lines)
    Path(argv[2]).write_text("\n".join(reduced) + "\n")
    count = sum(1 for line in reduced if line[:1].lower() == "x" and parse_mos(line.split()))
    print(f"{source}: {count} MOS devices, {wiring_f(reduced) * 1e15:.0f} of {wiring_f(lines) * 1e15:.0f} fF of wiring kept")


if __name__ == "__main__":
    main(sys.argv)
