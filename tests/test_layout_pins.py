import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import pins  # noqa: E402

SYMMETRIC = json.loads((ROOT / "tests/cases/core_pins.json").read_text())

# klayout may be missing from the interpreter that runs pytest
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"


def run(*args):
    return subprocess.run([LAYOUT_PYTHON, str(ROOT / "layout/pins.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=300)


def read(gds):
    result = run("--json", gds)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def drawn(tmp_path, case):
    source = tmp_path / "case.json"
    source.write_text(json.dumps(case))
    gds = tmp_path / "case.gds"
    result = run("--write", source, gds)
    assert result.returncode == 0, result.stderr
    return read(gds)


def edited(changes, dropped=()):
    """The symmetric case with some pins moved (net: list of boxes, layer first) or dropped."""
    case = [pin for pin in SYMMETRIC if pin[0] not in changes and pin[0] not in dropped]
    for net, boxes in changes.items():
        case += [[net, *box] for box in boxes]
    return case


def nets(found):
    return sorted({net for net, _ in found})


# PIN LIST

LISTED = sorted(pins.SHARED + tuple(pins.PARTNERS) + tuple(pins.PARTNERS.values()))


def test_pin_list_is_the_port_list_of_the_schematic():
    text = (ROOT / "circuit/core.sp").read_text().replace("\n+", " ")
    ports = re.search(r"^\.subckt kinrx_core (.*)$", text, re.MULTILINE).group(1).split()
    assert LISTED == sorted(ports)


# DRAWN CORE

@pytest.fixture(scope="module")
def core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "gds", f"LAYOUT_DIR={folder}"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return read(folder / "kinrx_core.gds")


def test_drawn_core_has_every_pin_once(core):
    assert sorted(pin[0] for pin in core) == LISTED


def test_drawn_core_is_fed_symmetrically(core):
    assert pins.faults(core) == []


# KNOWN CASES

def test_symmetric_case_passes(tmp_path):
    case = drawn(tmp_path, SYMMETRIC)
    assert len(case) == 28
    assert pins.faults(case) == []


def test_shared_pin_off_the_axis_fails(tmp_path):
    # the former feed, at the outer end of the I spine only
    case = drawn(tmp_path, edited({"VDD": [[50, -43.4, 183.34, -39.4, 184.34]]}))
    assert nets(pins.faults(case)) == ["VDD"]


def test_attenuator_gate_off_the_axis_fails(tmp_path):
    # the gate pin at the top of the switch, where its strap is
    case = drawn(tmp_path, edited({"ATT_ON": [[30, 62.69, 2.52, 63.09, 3.52]]}))
    assert nets(pins.faults(case)) == ["ATT_ON"]


def test_control_pins_off_the_axis_fail(tmp_path):
    # CF_ON at the switch track of the I half only, BIAS_EN on its Q spine short of the axis
    case = drawn(tmp_path, edited({
        "CF_ON": [[50, -53.2, 430.0, -52.8, 431.0]],
        "BIAS_EN": [[50, -46.2, -2.5, -45.8, -1.5]],
    }))
    assert nets(pins.faults(case)) == ["BIAS_EN", "CF_ON"]


def test_drawn_core_has_the_control_pins_on_the_axis(core):
    for net in ("CF_ON", "BIAS_EN"):
        boxes = [pin for pin in core if pin[0] == net]
        assert len(boxes) == 1
        _, _, _, y1, _, y2 = boxes[0]
        assert y1 < 0 < y2


def test_pairs_shifted_along_x_fail(tmp_path):
    case = drawn(tmp_path, edited({
        "VSS": [[50, -9.0, 313.94, -5.0, 314.94], [50, -8.0, -314.94, -4.0, -313.94]],
        "AQ_P": [[50, -27.6, -332.89, -27.2, -331.89]],
        "CMI_I": [[50, 254.925, 188.54, 255.325, 188.84]],
    }))
    assert nets(pins.faults(case)) == ["AI_P", "AQ_P", "CMI_I", "CMQ_I", "VSS"]


def test_pair_shifted_along_y_fails(tmp_path):
    # the former Q labels, one micron short of the mirror image
    case = drawn(tmp_path, edited({"AQ_P": [[50, -28.6, -331.89, -28.2, -330.89]]}))
    assert nets(pins.faults(case)) == ["AI_P", "AQ_P"]


def test_pair_on_different_layers_fails(tmp_path):
    case = drawn(tmp_path, edited({"BBQ_P": [[50, 22.79, -323.94, 23.19, -323.64]]}))
    assert nets(pins.faults(case)) == ["BBI_P", "BBQ_P"]


def test_missing_pins_fail(tmp_path):
    case = drawn(tmp_path, edited({}, dropped=("IB_CMQ", "RF_N")))
    assert pins.faults(case) == [("IB_CMQ", "missing"), ("RF_N", "missing")]


def test_unknown_pin_fails(tmp_path):
    case = drawn(tmp_path, edited({"VBIAS": [[50, -50.0, -0.5, -49.6, 0.5]]}))
    assert pins.faults(case) == [("VBIAS", "not a pin of the list")]


def test_gds_without_pins_fails(tmp_path):
    assert pins.faults(drawn(tmp_path, [])) == [("", "no pins")]


def test_missing_gds_fails(tmp_path):
    assert run("--json", tmp_path / "absent.gds").returncode != 0
    assert run(tmp_path / "absent.gds").returncode != 0
