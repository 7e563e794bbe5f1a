import shutil
from pathlib import Path

import pytest

from grovedac.flow import STAGE, FlowReportError, main, read_figures, read_slacks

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
