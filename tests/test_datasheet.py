import pytest

from grovedac import datasheet


def test_summary_over_corners_and_samples(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "warm_wake,tt sample 1,350.2,ns,schematic\n"
                                         "warm_wake,tt sample 2,349.0,ns,schematic\n"
                                         "warm_wake,ss sample 1,361.5,ns,schematic\n"
                                         "warm_wake,ff sample 2,340.1,ns,schematic\n")
    values = datasheet.read_values(tmp_path / "values.csv")
    assert datasheet.summary(values["warm_wake"]) == (340.1, 350.2, 361.5, "ns")
    text = datasheet.table(values, "a test run")
    assert "4 runs" in text and "(not measured in this run)" in text


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit\nwarm_wake,tt,fast,ns\n")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "other.csv")
