import os

import pytest

from grovedac.runtimes import main, run_minutes


def run(folder, path, start, seconds, text="done\n"):
    command = folder / (path + ".cmd")
    command.parent.mkdir(parents=True, exist_ok=True)
    command.write_text("ngspice -b run.sp\n")
    log = folder / path
    log.write_text(text)
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_minutes_by_bench(tmp_path):
    run(tmp_path, "spec/startup/tt_sample_1/run.log", 1000, 600)
    run(tmp_path, "spec/startup/tt_sample_1/post.log", 1600, 6)
    run(tmp_path, "spec/codes/ss/run.log", 1000, 120)
    run(tmp_path, "lvs/unary_array/netgen.log", 1000, 30)
    groups = run_minutes(tmp_path)
    assert groups["startup"] == [2, pytest.approx(10.1), 0.0, 0]
    assert groups["codes"] == [1, pytest.approx(2.0), 0.0, 0]
    assert groups["lvs/unary_array"] == [1, pytest.approx(0.5), 0.0, 0]


def test_cpu_from_ngspice_and_command_benches(tmp_path):
    run(tmp_path, "spec/startup/tt_sample_1/run.log", 1000, 600,
        "Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 540\n")
    run(tmp_path, "spec/startup/tt_sample_1/post.log", 1600, 6)
    run(tmp_path, "spec/model/tt/command.log", 1000, 40, "model: ngspice and the model took 30.0 CPU seconds\n")
    groups = run_minutes(tmp_path)
    assert groups["startup"] == [2, pytest.approx(10.1), pytest.approx(9.0), 1]
    assert groups["model"] == [1, pytest.approx(40 / 60), pytest.approx(0.5), 1]


def test_fault_runs_count_to_their_fault(tmp_path):
    run(tmp_path, "spec/model/tt_sample_1/command.log", 1000, 20, "model: ngspice and the model took 12.0 CPU seconds\n")
    run(tmp_path, "faults/binary_unit_missing/patch.log", 1000, 6)
    run(tmp_path, "faults/binary_unit_missing/run/spec/model/tt_sample_1/command.log", 1000, 30,
        "model: ngspice and the model took 24.0 CPU seconds\n")
    groups = run_minutes(tmp_path)
    assert groups["model"] == [1, pytest.approx(20 / 60), pytest.approx(0.2), 1]
    assert groups["faults/binary_unit_missing"] == [2, pytest.approx(36 / 60), pytest.approx(0.4), 1]


def test_unfinished_run_fails(tmp_path):
    run(tmp_path, "spec/startup/tt/run.log", 1000, 60)
    (tmp_path / "spec/startup/tt/run.log").unlink()
    with pytest.raises(ValueError):
        run_minutes(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    assert main([str(tmp_path / "absent")]) == 1
    assert main([str(tmp_path)]) == 1
