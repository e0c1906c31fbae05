"""The circuit files keep to the project's rules: kit devices only, no ideal parts, no m= on our own cells."""

import re
import tomllib
from pathlib import Path

import pytest

from kinrx.netlist import cards, mim_area_um2

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit"
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
KIT_CELLS = re.compile(r"sg13g2_\w+_\d+$")
BLOCKS = ["atten.sp", "mixer.sp", "tia.sp", "cmfb.sp", "bias.sp", "ctrl.sp", "core.sp", "kinrx.sp"]


def elements(path):
    """(subcircuit, words) of every element line in a file."""
    return [(cell, words) for cell, words in cards(path) if not words[0].startswith(".")]


def own_cells():
    return {cell for name in BLOCKS + ["xfmr.sp"] for cell, words in cards(CIRCUIT / name) if words[0].lower() == ".subckt"}


@pytest.mark.parametrize("name", BLOCKS)
def test_blocks_hold_kit_devices_only(name):
    own = own_cells()
    for cell, words in elements(CIRCUIT / name):
        head = words[0].lower()
        assert cell, f"{name}: element outside a subcircuit: {words}"
        if head.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            assert model in KIT or model in own or KIT_CELLS.match(model), f"{name}: {words[0]} is {model}"
            if model in own:
                assert not any(word.lower().startswith("m=") for word in words), f"{name}: m= on {words[0]}"
        else:
            # only the core's estimated wire loads may be plain capacitors
            assert name == "core.sp" and head.startswith("cw_"), f"{name}: ideal element {words[0]}"


def test_mim_units_within_the_kit_rule():
    total, largest = mim_area_um2([CIRCUIT / "core.sp", CIRCUIT / "atten.sp", CIRCUIT / "bias.sp", CIRCUIT / "kinrx.sp"], "kinrx_core")
    assert largest <= 5625
    assert total <= 150000


def test_configuration_keeps_four_corners_and_the_leaf_cells():
    limits = tomllib.loads((ROOT / "signoff/kinrx.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/kinrx.toml").read_text())
    assert config["include"] == ["signoff/kinrx.limits.toml", "bench/cells_extracted.toml", "bench/receiver.toml", "bench/blocks.toml",
                                 "bench/match.toml", "bench/model.toml", "bench/logic.toml"]
    assert "cell" not in config
    assert {corner["name"] for corner in limits["corner"]} == {"typ", "slow_cold", "slow_hot", "fast_hot"}
    cells = {cell["name"]: cell for cell in tomllib.loads((ROOT / "bench/cells_extracted.toml").read_text())["cell"]}
    assert set(cells) == {"kinrx_core", "bias", "ctrl"}
    assert cells["kinrx_core"]["parasitics"] == "c"
    for cell in cells.values():
        assert (ROOT / cell["schematic"]).is_file()
    assert cells["bias"]["layout"] == "build/layout/bias.gds" and cells["bias"]["parasitics"] == "c"


def test_bias_configuration_takes_its_lock_and_the_drawn_block():
    limits = tomllib.loads((ROOT / "signoff/bias.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/bias.toml").read_text())
    assert config["include"] == "signoff/bias.limits.toml"
    assert {corner["name"] for corner in limits["corner"]} == {"typ", "slow_cold", "slow_hot", "fast_hot"}
    assert [cell["name"] for cell in config["cell"]] == ["bias"]
    cell = config["cell"][0]
    assert (cell["layout"], cell["schematic"], cell["parasitics"]) == ("build/layout/bias.gds", "circuit/bias.sp", "c")


def test_in_channel_run_takes_the_locked_corners_and_the_extracted_cells():
    limits = tomllib.loads((ROOT / "signoff/kinrx.limits.toml").read_text())
    config = tomllib.loads((ROOT / "bench/inchannel.toml").read_text())
    assert config["include"] == ["bench/cells_extracted.toml"]
    assert "cell" not in config
    assert config["corner"] == limits["corner"]
