import shutil
from pathlib import Path

import pytest

from grovedac.flow import STAGE, FlowReportError, main, netlist_differences, read_figures, read_slacks

CASES = Path(__file__).parent / "cases" / "flow"


def work_folder(root, corners="6_finish_corners.rpt"):
    reports = root / "reports" / STAGE
    logs = root / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "6_finish_corners.rpt")
    shutil.copy(CASES / "5_route_drc.rpt", reports)
    shutil.copy(CASES / "5_2_route.json", logs)
    shutil.copy(CASES / "6_report.json", logs)
    return root


def test_known_run(tmp_path, capsys):
    figures = read_figures(work_folder(tmp_path))
    assert figures == {
        "setup_slack_slow_ns": 27.5441,
        "hold_slack_slow_ns": 0.4383,
        "setup_slack_fast_ns": 29.0647,
        "hold_slack_fast_ns": 0.1005,
        "violations": 3,
        "cells": 469,
        "die_area_um2": 10183.8,
    }
    assert main([str(tmp_path)]) == 0
    assert "hold_slack_fast_ns = 0.1005" in capsys.readouterr().out


def test_missing_report_fails(tmp_path):
    work_folder(tmp_path)
    (tmp_path / "reports" / STAGE / "6_finish_corners.rpt").unlink()
    assert main([str(tmp_path)]) == 1
    assert main([str(tmp_path / "absent")]) == 1


def test_garbled_slack_fails(tmp_path):
    work_folder(tmp_path, "6_finish_corners_garbled.rpt")
    assert main([str(tmp_path)]) == 1


def test_untimed_corner_fails():
    with pytest.raises(FlowReportError, match="no timed path"):
        read_slacks(CASES / "6_finish_corners_untimed.rpt")


def test_missing_corner_fails(tmp_path):
    report = tmp_path / "corners.rpt"
    report.write_text("slow setup 27.5441\nslow hold 0.4383\nfast setup 29.0647\n")
    with pytest.raises(FlowReportError, match="hold_slack_fast_ns"):
        read_slacks(report)


def test_drc_count_disagreeing_fails(tmp_path):
    work_folder(tmp_path)
    (tmp_path / "reports" / STAGE / "5_route_drc.rpt").write_text("")
    with pytest.raises(FlowReportError, match="DRC"):
        read_figures(tmp_path)


def test_netlist_differences(tmp_path):
    committed = tmp_path / "committed.cdl"
    fresh = tmp_path / "grovedac_ctrl.cdl"
    lines = ["* generated", ".SUBCKT grovedac_ctrl a y VSS VDD", "X1 a VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1",
             "X2 n1 VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1", ".ENDS grovedac_ctrl"]
    committed.write_text("\n".join(lines) + "\n")
    fresh.write_text("\n".join(lines) + "\n")
    assert netlist_differences(fresh, committed) == 0

    fresh.write_text("\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n")
    assert netlist_differences(fresh, committed) == 2
    fresh.write_text("\n".join(lines[:3] + [lines[3].replace("inv_1", "inv_2")] + lines[4:]) + "\n")
    assert netlist_differences(fresh, committed) == 1
    fresh.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    assert netlist_differences(fresh, committed) == 1


def test_netlist_garbled_or_missing_fails(tmp_path):
    committed = tmp_path / "committed.cdl"
    committed.write_text(".SUBCKT grovedac_ctrl a y\n.ENDS\n")
    (tmp_path / "grovedac_ctrl.cdl").write_text("* OpenROAD stopped here\n")
    with pytest.raises(FlowReportError, match="fresh netlist holds no subcircuit"):
        netlist_differences(tmp_path / "grovedac_ctrl.cdl", committed)
    with pytest.raises(FlowReportError, match="absent"):
        netlist_differences(committed, tmp_path / "absent.cdl")


def test_known_run_with_netlist(tmp_path, capsys):
    work_folder(tmp_path)
    committed = tmp_path / "committed.cdl"
    committed.write_text(".SUBCKT grovedac_ctrl a y\nX1 a y inv\n.ENDS\n")
    (tmp_path / "grovedac_ctrl.cdl").write_text(".SUBCKT grovedac_ctrl a y\nX1 y a inv\n.ENDS\n")
    assert main([str(tmp_path), "--netlist", str(committed)]) == 0
    assert "netlist_differences = 1" in capsys.readouterr().out
    (tmp_path / "grovedac_ctrl.cdl").unlink()
    assert main([str(tmp_path), "--netlist", str(committed)]) == 1
