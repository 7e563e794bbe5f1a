import pytest

from grovedac.gates import POWER_DOWN, READY, convert, kit_ports, state_conditions


def design(cells, ports=None):
    ports = ports or {"clk": {"direction": "input", "bits": [2]}, "trim": {"direction": "output", "bits": [3, 4]}}
    netnames = {"clk": {"bits": [2]}, "trim": {"bits": [3, 4]}, "$auto$x": {"bits": [5], "hide_name": 1}}
    return {"modules": {"top": {"ports": ports, "netnames": netnames, "cells": cells}}}


def flop(q):
    return {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [5], "RESET_B": [2], "Q": [q]}}


def inverter(a, y):
    return {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [a], "Y": [y]}}


@pytest.fixture
def ports_of(request):
    return kit_ports(request.path.parent / "cases" / "gates_kit.spice")


def test_cells_follow_kit_port_order(ports_of):
    lines, flops = convert(design({"a": inverter(3, 5), "b": flop(4)}), ports_of, "top")
    assert lines[0] == ".subckt top clk trim1 trim0 VDDD VSSD"
    assert lines[1] == "x1 trim0 VSSD VSSD VDDD VDDD n5 sky130_fd_sc_hd__inv_1"
    assert lines[2] == "xtrim1 clk n5 clk VSSD VSSD VDDD VDDD trim1 sky130_fd_sc_hd__dfrtp_1"
    assert lines[-1] == ".ends top"
    assert flops == [("xtrim1", "sky130_fd_sc_hd__dfrtp_1", "trim", 1)]


def test_ready_state_sets_slave_latch(ports_of):
    _, flops = convert(design({"b": flop(3)}), ports_of, "top")
    assert state_conditions(flops, "xdut.xctrl") == [
        ".ic v(xdut.xctrl.xtrim0.a_1108_47#)=0 v(xdut.xctrl.xtrim0.a_1283_21#)={vddd}"]


def test_power_down_state_holds_every_trim_high(ports_of):
    _, flops = convert(design({"b": flop(3), "c": flop(4)}), ports_of, "top")
    assert state_conditions(flops, "xdut.xctrl", POWER_DOWN) == [
        ".ic v(xdut.xctrl.xtrim0.a_1108_47#)={vddd} v(xdut.xctrl.xtrim0.a_1283_21#)=0",
        ".ic v(xdut.xctrl.xtrim1.a_1108_47#)={vddd} v(xdut.xctrl.xtrim1.a_1283_21#)=0"]
    assert POWER_DOWN["trim"] == 2**28 - 1
    assert POWER_DOWN["valid"] == 1 and POWER_DOWN["state"] == 0 and POWER_DOWN["en_sync"] == 0
    assert POWER_DOWN.keys() == READY.keys()


def test_register_without_level_fails(ports_of):
    _, flops = convert(design({"b": flop(3)}), ports_of, "top")
    with pytest.raises(ValueError, match="no level given for register trim"):
        state_conditions(flops, "xdut.xctrl", {"valid": 1})


def test_unknown_cell_fails(ports_of):
    with pytest.raises(ValueError, match="not a subcircuit"):
        convert(design({"a": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {}}}), ports_of, "top")


def test_constant_or_shared_port_fails(ports_of):
    with pytest.raises(ValueError, match="constant"):
        convert(design({}, {"q": {"bits": ["0"]}}), ports_of, "top")
    with pytest.raises(ValueError, match="shares a net"):
        convert(design({}, {"a": {"bits": [3]}, "b": {"bits": [3]}}), ports_of, "top")
