"""The behavioural model's LO law, LO pin load and start-up against the transistors' block benches at typ."""

import math
import shutil

import pytest

from kinrx.post.model import compile_model, start_time
from kinrx.spice import ROOT, deck, run
from kinrx.tone import fit as tone_fit
from kinrx.wave import logged, read

CASE = ROOT / "tests/cases/model_lo.sp"
CARD = ROOT / "model/cards/typ.mod"

# TRANSISTORS AT TYP
# Model bench's block benches on its header and cells: the mixer bench with the LO at the supply and, in a
# run of its own, 0.2 V below it, the LO pin's current at the LO, and the start-up bench (LO low, EN rising).
TRANSISTOR_LO_LOSS_DB = -0.437  # LO at 1.0 V against 1.2 V
TRANSISTOR_LO_LOAD_FF = 114.9
TRANSISTOR_START_US = 1.843  # every output within 10 mV


@pytest.fixture(scope="module")
def lo_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_lo")
    compile_model(folder)
    log = run(deck(CASE, None, None, folder), ["lo.txt"])
    t, out = read(folder / "lo.txt", ["full", "reduced"])
    full, reduced = (tone_fit(t, out[name], 10e6, 100e-9, 300e-9).amplitude for name in ("full", "reduced"))
    return {"loss_db": 20 * math.log10(reduced / full), "lo_load_ff": logged(log, "lo_load_ff")}


@pytest.fixture(scope="module")
def started(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_enable")
    compile_model(folder)
    shutil.copy(CARD, folder / "kinrx_fit.mod")
    header = folder / "header.spice"
    header.write_text("* typ\n.param vdd=1.2\n")
    run(deck(ROOT / "bench/model/enable_model.sp", header, None, folder), ["enable.txt"])
    return start_time(folder)


# The model still scales its mixing by the supply, so it loses 1.6 dB where the transistors lose 0.4 dB.
# This case is an expected failure until the model is mended, and must then lose its mark.
@pytest.mark.xfail(strict=True, raises=AssertionError)
def test_mixing_follows_the_lo_amplitude(lo_run):
    assert lo_run["loss_db"] == pytest.approx(TRANSISTOR_LO_LOSS_DB, abs=0.1)


def test_lo_pin_load(lo_run):
    assert lo_run["lo_load_ff"] == pytest.approx(TRANSISTOR_LO_LOAD_FF, rel=0.05)


def test_start_up_time(started):
    assert started * 1e6 == pytest.approx(TRANSISTOR_START_US, rel=0.05)
