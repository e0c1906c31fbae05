"""Pins of the drawn core and their placement about the mixer axis (y = 0)."""

import json
import sys

# PIN LIST
# Nets of both halves, fed on the axis or from a mirrored pair of pins
SHARED = ("VDD", "VSS", "VCMREF", "IB_TIA", "RF_P", "RF_N", "ATT_ON", "CF_ON", "BIAS_EN")

# I pin and its Q partner, the same pin mirrored about the axis
PARTNERS = {
    "BBI_P": "BBQ_P",
    "BBI_N": "BBQ_N",
    "AI_P": "AQ_P",
    "AI_N": "AQ_N",
    "CMI_O": "CMQ_O",
    "CMI_I": "CMQ_I",
    "IB_CMI": "IB_CMQ",
    "LO_0": "LO_90",
    "LO_180": "LO_270",
}

PIN = 2  # IHP datatypes
TEXT = 25
TOLERANCE = 2  # nm, below the 5 nm grid of the drawing


class PinError(Exception):
    pass


def read(path):
    """Pins of the top cell as [net, layer, x1, y1, x2, y2] in nm, each pin box named by the label inside it."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PinError(f"{path}: {error}") from error
    if len(layout.top_cells()) != 1:
        raise PinError(f"{path}: expected one top cell")
    top = layout.top_cell()
    scale = layout.dbu * 1000.0

    boxes = {}
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if info.datatype == PIN:
                box = shape.bbox()
                boxes.setdefault(info.layer, []).append(box)
            elif info.datatype == TEXT and shape.is_text():
                labels.setdefault(info.layer, []).append(shape.text)

    pins = []
    for layer, texts in labels.items():
        for text in texts:
            point = db.Point(text.x, text.y)
            inside = [box for box in boxes.get(layer, []) if box.contains(point)]
            if len(inside) != 1:
                raise PinError(f"{path}: label {text.string} on layer {layer} lies in {len(inside)} pin boxes")
            box = inside[0]
            pins.append([text.string, layer] + [round(value * scale) for value in (box.left, box.bottom, box.right, box.top)])
    named = sum(len(box) for box in boxes.values())
    if named != len(pins):
        raise PinError(f"{path}: {named} pin boxes but {len(pins)} labels")
    return pins


def write(pins, path):
    """A GDS with one top cell holding the given pins (boxes in um), for the test cases."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kinrx_core")
    for net, layer, *box in pins:
        shape = db.DBox(*box)
        top.shapes(layout.layer(layer, 0)).insert(shape)
        top.shapes(layout.layer(layer, PIN)).insert(shape)
        top.shapes(layout.layer(layer, TEXT)).insert(db.DText(net, shape.center().x, shape.center().y))
    layout.write(str(path))


def mirrored(pin):
    net, layer, x1, y1, x2, y2 = pin
    return layer, x1, -y2, x2, -y1


def matches(pin, others):
    layer, x1, y1, x2, y2 = mirrored(pin)
    return any(
        other[1] == layer and all(abs(a - b) <= TOLERANCE for a, b in zip(other[2:], (x1, y1, x2, y2)))
        for other in others
    )


def faults(pins):
    """(net, reason) for every pin that breaks the I/Q mirror, and for missing or unknown pins."""
    if not pins:
        return [("", "no pins")]
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin[0], []).append(pin)
    known = set(SHARED) | set(PARTNERS) | set(PARTNERS.values())
    found = [(net, "not a pin of the list") for net in sorted(set(by_net) - known)]
    found += [(net, "missing") for net in sorted(known - set(by_net))]

    # A pin on the axis is its own mirror.
    for net in SHARED:
        for pin in by_net.get(net, []):
            if not matches(pin, by_net[net]):
                found.append((net, f"neither on the axis nor mirrored: {pin[1:]}"))

    for first, second in PARTNERS.items():
        for net, partner in ((first, second), (second, first)):
            for pin in by_net.get(net, []):
                if partner in by_net and not matches(pin, by_net[partner]):
                    found.append((net, f"no mirrored {partner}: {pin[1:]}"))
    return found


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--json":
        print(json.dumps(read(sys.argv[2])))
    elif len(sys.argv) == 4 and sys.argv[1] == "--write":
        write(json.loads(open(sys.argv[2]).read()), sys.argv[3])
    elif len(sys.argv) == 2:
        problems = faults(read(sys.argv[1]))
        for net, reason in problems:
            print(f"{net}: {reason}")
        sys.exit(1 if problems else 0)
    else:
        sys.exit("usage: pins.py GDS | --json GDS | --write PINS.json GDS")
