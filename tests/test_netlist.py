from pathlib import Path

import pytest

from kinrx.netlist import mim_area_um2
from kinrx.wave import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_known_total_through_two_levels():
    total, largest = mim_area_um2([CASES / "mim_small.sp"], "top")
    assert total == pytest.approx(2 * 200 + 3 * 2500 + 5625)
    assert largest == pytest.approx(5625)
    assert mim_area_um2([CASES / "mim_small.sp"], "mid")[0] == pytest.approx(400 + 7500)


def test_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mim_area_um2([tmp_path / "absent.sp"], "top")
    with pytest.raises(MeasurementError):
        mim_area_um2([CASES / "mim_small.sp"], "nothere")


def test_multiplier_is_refused(tmp_path):
    path = tmp_path / "m.sp"
    path.write_text(".subckt top A B\nxc A B cap_cmim w=10u l=10u m=2\n.ends\n")
    with pytest.raises(MeasurementError):
        mim_area_um2([path], "top")
