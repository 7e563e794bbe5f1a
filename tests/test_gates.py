import re
from pathlib import Path

import pytest

from grovedac.gates import (POWER_DOWN, READY, NetlistError, check_cells, find_flops, main, read_netlist,
                            state_conditions, subcircuits)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
STATE = {"trim": 0b10, "valid": 1}


@pytest.fixture
def instances():
    return read_netlist(CASES / "gates_routed.cdl", "top")[1]


def kit():
    return subcircuits(CASES / "gates_kit.cdl"), subcircuits(CASES / "gates_kit.spice")


def test_reads_continued_lines(instances):
    ports, _ = read_netlist(CASES / "gates_routed.cdl", "top")
    assert ports == ["clk", "en", "trim[0]", "trim[1]", "VSS", "VDD"]
    assert len(instances) == 7
    assert instances[0] == ("Xgate.integrated_gate", ["clk", "en", "VSS", "VSS", "VDD", "VDD", "clk_gated"],
                            "sky130_fd_sc_hd__dlclkp_1")
    assert subcircuits(CASES / "gates_kit.cdl")["sky130_fd_sc_hd__dlclkp_1"][-2:] == ["VPWR", "GCLK"]


def test_flops_named_by_register_and_bit(instances):
    check_cells(instances, *kit())
    assert find_flops(instances) == [
        (r"Xtrim\[0\]$_DFFE_PN0P_", "sky130_fd_sc_hd__dfrtp_1", "trim", 0),
        (r"Xtrim\[1\]$_DFFE_PN0P_", "sky130_fd_sc_hd__dfrtp_1", "trim", 1),
        ("Xvalid$_DFF_PN1_", "sky130_fd_sc_hd__dfstp_1", "valid", 0)]


def test_state_sets_slave_latch(instances):
    lines = state_conditions(find_flops(instances), "xdut.xctrl", STATE)
    assert lines == [
        r".ic v(xdut.xctrl.Xtrim\[0\]$_DFFE_PN0P_.a_1108_47#)=0 v(xdut.xctrl.Xtrim\[0\]$_DFFE_PN0P_.a_1283_21#)={vddd}",
        r".ic v(xdut.xctrl.Xtrim\[1\]$_DFFE_PN0P_.a_1108_47#)={vddd} v(xdut.xctrl.Xtrim\[1\]$_DFFE_PN0P_.a_1283_21#)=0",
        ".ic v(xdut.xctrl.Xvalid$_DFF_PN1_.a_1032_413#)={vddd} v(xdut.xctrl.Xvalid$_DFF_PN1_.a_1182_261#)=0"]


def test_missing_register_or_bit_fails(instances):
    flops = find_flops(instances)
    with pytest.raises(NetlistError, match="no flop of register count"):
        state_conditions(flops, "x", {**STATE, "count": 3})
    with pytest.raises(NetlistError, match="misses bits"):
        state_conditions(flops[1:], "x", STATE)
    with pytest.raises(NetlistError, match="too few"):
        state_conditions(flops, "x", {"trim": 4, "valid": 1})
    with pytest.raises(NetlistError, match="no level given for register valid"):
        state_conditions(flops, "x", {"trim": 1})


def test_unknown_flop_or_cell_fails(instances):
    name, nodes, _ = instances[1]
    with pytest.raises(NetlistError, match="no storage nodes"):
        find_flops([(name, nodes[:2] + nodes[3:], "sky130_fd_sc_hd__dfxtp_1")])
    with pytest.raises(NetlistError, match="no register name"):
        find_flops([("X_123_", nodes, "sky130_fd_sc_hd__dfrtp_1")])
    with pytest.raises(NetlistError, match="not a subcircuit"):
        check_cells([("X1", ["a", "y"], "sky130_fd_sc_hd__nand2_1")], *kit())
    with pytest.raises(NetlistError, match="2 nodes"):
        check_cells([("X1", ["a", "y"], "sky130_fd_sc_hd__inv_1")], *kit())
    cdl, spice = kit()
    cdl["sky130_fd_sc_hd__inv_1"] = ["Y", "VGND", "VNB", "VPB", "VPWR", "A"]
    with pytest.raises(NetlistError, match="different orders"):
        check_cells(instances, cdl, spice)


def test_states_of_the_benches_hold_the_same_registers():
    assert POWER_DOWN.keys() == READY.keys()
    assert POWER_DOWN["trim"] == 2**28 - 1 and READY["trim"] == 0x8888888
    assert POWER_DOWN["valid"] == 1 and POWER_DOWN["state"] == 0 and POWER_DOWN["en_sync"] == 0


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "routed.cdl"
    garbled.write_text((CASES / "gates_routed.cdl").read_text().replace(".ENDS top", ""))
    arguments = [str(CASES / "gates_kit.cdl"), str(CASES / "gates_kit.spice"), "--top", "top"]
    assert main([str(garbled)] + arguments) == 1
    assert main([str(tmp_path / "absent.cdl")] + arguments) == 1


def test_committed_netlist_matches_the_macro():
    """spice/grovedac_cells.sp connects the routed controller by position, so its pins must follow the netlist's."""
    ports, instances = read_netlist(ROOT / "spice" / "grovedac_ctrl.cdl", "grovedac_ctrl")
    text = (ROOT / "spice" / "grovedac_cells.sp").read_text().replace("\n+", " ")
    nodes = re.search(r"(?m)^xctrl\s+(.*)\sgrovedac_ctrl$", text)[1].split()
    renamed = {"VSS": "VSSD", "VDD": "VDDD", "int_rst": "intrst_d", "ref_en": "refen_d"}
    names = [renamed.get(port) or re.sub(r"\[(\d+)\]", r"\1", port) + "_d" for port in ports]
    assert nodes == names
    assert len(find_flops(instances)) == 60
