import os
import subprocess
import sys
from pathlib import Path

import pytest

from kinrx.gates import cells, read_netlist, subcircuit
from kinrx.wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "ctrl_final.v").read_text()
KIT = (CASES / "kit_cells_small.spice").read_text()
PORTS = ["A_IN", "Y_OUT", "Z_OUT"]


def small(netlist=NETLIST, ports=PORTS):
    return subcircuit(netlist, KIT, "small", ports, "made from ctrl_final.v")


def test_logic_cells_in_kit_pin_order():
    assert small() == [
        "* made from ctrl_final.v",
        ".subckt small A_IN Y_OUT Z_OUT VDD VSS",
        "x_0_ Y_OUT net1 VDD VSS sg13g2_inv_1",
        "x_1_ Z_OUT net1 A_IN VDD VSS sg13g2_nor2b_2",
        "xinput1 net1 A_IN VDD VSS sg13g2_buf_1",
        ".ends",
    ]
    assert cells(small()) == {"sg13g2_inv_1": 1, "sg13g2_nor2b_2": 1, "sg13g2_buf_1": 1}


def test_port_order_follows_the_caller():
    assert small(ports=["Z_OUT", "A_IN", "Y_OUT"])[1] == ".subckt small Z_OUT A_IN Y_OUT VDD VSS"


def test_swapped_pins_follow_the_netlist():
    swapped = NETLIST.replace(".A(net1),\n    .B_N(A_IN)", ".A(A_IN),\n    .B_N(net1)")
    assert "x_1_ Z_OUT A_IN net1 VDD VSS sg13g2_nor2b_2" in small(swapped)


@pytest.mark.parametrize("broken", [
    NETLIST.replace("wire net1;", "wire net1;\n assign Y_OUT = A_IN;"),
    NETLIST.replace("sg13g2_inv_1", "sg13g2_inv_9"),
    NETLIST.replace(".A(net1));\n sg13g2_fill", ");\n sg13g2_fill"),
    NETLIST.replace(".Y(Y_OUT),", "Y_OUT,"),
    NETLIST.replace("endmodule", ""),
    NETLIST + NETLIST,
    "",
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(MeasurementError):
        small(broken)


def test_other_ports_fail():
    with pytest.raises(MeasurementError):
        small(ports=["A_IN", "Y_OUT"])
    with pytest.raises(MeasurementError):
        subcircuit(NETLIST, "* no cells\n", "small", PORTS, "")


def test_read_netlist_names_module_and_ports():
    name, ports, instances = read_netlist(NETLIST)
    assert (name, ports) == ("ctrl_small", PORTS)
    assert len(instances) == 5


def test_check_fails_on_other_cells_and_on_a_missing_netlist(tmp_path):
    kit = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_stdcell.spice").write_text(KIT)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    script = ROOT / "circuit/make_ctrl.py"
    hand_drawn = tmp_path / "hand_drawn.v"
    hand_drawn.write_text(
        "module kinrx_ctrl (ATT_ON, BIAS_EN, BIAS_ENB, CF_ON, EN, RANGE, RATE);\n"
        " input EN; input RANGE; input RATE; output ATT_ON; output BIAS_EN; output BIAS_ENB; output CF_ON;\n"
        " sg13g2_buf_1 xbuf (.A(EN), .X(BIAS_EN));\n"
        " sg13g2_inv_1 xinv (.A(EN), .Y(BIAS_ENB));\n"
        " sg13g2_nor2b_2 xatt (.A(RANGE), .B_N(EN), .Y(ATT_ON));\n"
        " sg13g2_nor2b_2 xcf (.A(RATE), .B_N(EN), .Y(CF_ON));\n"
        "endmodule\n")
    result = subprocess.run([sys.executable, str(script), "--check", str(hand_drawn)], env=environment, capture_output=True, text=True)
    assert result.returncode == 1 and "differs" in result.stderr
    result = subprocess.run([sys.executable, str(script), "--check", str(tmp_path / "absent.v")], env=environment, capture_output=True)
    assert result.returncode != 0


def test_committed_decode_has_the_port_order_of_the_receiver():
    lines = (ROOT / "circuit/ctrl.sp").read_text().splitlines()
    headers = [line.split()[1:] for line in lines if line.lower().startswith(".subckt")]
    assert headers == [["ctrl", "EN", "RANGE", "RATE", "BIAS_EN", "BIAS_ENB", "ATT_ON", "CF_ON", "VDD", "VSS"]]
