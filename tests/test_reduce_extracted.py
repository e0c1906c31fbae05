import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from reduce_extracted import NetlistError, merge, si  # noqa: E402

CASE = (ROOT / "tests/cases/extracted_small.spice").read_text().splitlines()


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def param(words, key):
    return si(next(word.split("=")[1] for word in words if word.startswith(key + "=")))


def test_parallel_fingers_merge_with_junctions_on_their_nodes():
    merged = devices(merge(CASE))
    assert set(merged) == {"X0", "X2"}
    finger = merged["X0"]
    assert finger[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert param(finger, "w") == pytest.approx(20e-6)
    assert param(finger, "ng") == 2
    # X1 is turned round, so its source area sits on A with X0's drain area
    assert param(finger, "ad") == pytest.approx(1e-12 + 5e-12)
    assert param(finger, "as") == pytest.approx(2e-12 + 3e-12)
    assert param(finger, "pd") == pytest.approx(4e-6 + 12e-6)
    assert param(finger, "ps") == pytest.approx(6e-6 + 8e-6)
    assert param(merged["X2"], "w") == pytest.approx(2e-6)


def test_small_wiring_capacitors_are_dropped():
    capacitors = [line.split()[0] for line in merge(CASE) if line.startswith("C")]
    assert capacitors == ["C0", "C2"]


@pytest.mark.parametrize("lines", [
    [line.replace(" w=10u", "") if line.startswith("X0") else line for line in CASE],
    CASE[:-1],
    [line for line in CASE if not line.startswith("X")],
])
def test_garbled_netlists_fail(lines):
    with pytest.raises(NetlistError):
        merge(lines)
