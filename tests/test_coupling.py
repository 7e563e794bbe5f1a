import pytest

from grovedac.coupling import NetlistError, ground_couplings, main

CASE = "../tests/cases/coupling.spice"


def test_coupling_split_to_ground_in_named_subckt_only():
    text, moved = ground_couplings(open(CASE).read(), "block", ["VB"], "VSS")
    assert moved == 1
    assert "C0_1 A VSS 2e-16" in text and "C0_2 VB VSS 2e-16" in text
    assert "C1 VB VSS 1e-15" in text
    assert "C0 A VB 5e-16" in text


def test_missing_subckt_is_an_error():
    with pytest.raises(NetlistError):
        ground_couplings(open(CASE).read(), "nosuch", ["VB"], "VSS")


def test_nothing_to_move_fails(tmp_path):
    assert main([CASE, str(tmp_path / "out.spice"), "--subckt", "block", "--nets", "VSS", "--ground", "VSS"]) == 1
