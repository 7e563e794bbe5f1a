import math

import numpy as np
import pytest

from grovedac import benches, stimulus
from grovedac.measure import (MeasurementError, boxcar, endpoint_inl, read_waveform, settle_time, sfdr,
                              window_average, worst)


def ramp(count=256, lsb=5e-6, offset=2e-6):
    return {code: offset + code * lsb for code in range(count)}


def test_inl_of_ideal_ramp_is_zero():
    inl, lsb = endpoint_inl(ramp())
    assert lsb == pytest.approx(5e-6)
    assert max(abs(value) for value in inl.values()) < 1e-9


def test_inl_catches_doubled_unit():
    levels = ramp()
    for code in range(128, 256):
        levels[code] += 5e-6
    inl, _ = endpoint_inl(levels)
    code, value = worst(inl)
    assert code in (127, 128)
    assert abs(value) == pytest.approx(127 / 256)


def test_inl_refuses_swapped_output():
    levels = {code: 1e-3 - value for code, value in ramp().items()}
    with pytest.raises(MeasurementError):
        endpoint_inl(levels)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.4, 0.3]) == (1, -0.4)
    assert worst([0.3, -0.4, 0.1]) == (1, -0.4)
    assert worst({"a": 0.2, "b": 0.5}) == ("b", 0.5)
    assert worst({"b": 0.5, "a": 0.2}) == ("b", 0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst([])


def test_window_average_of_ramp():
    time = np.linspace(0, 1e-9, 11)
    assert window_average(time, 2 * time / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        window_average(time, time, 0.5e-9, 2e-9)


def test_settle_time_of_exponential():
    tau = 100e-12
    time = np.linspace(0, 3e-9, 30001)
    values = 1.0 - np.exp(-time / tau)
    assert settle_time(time, values, 0.0, 1.0, 1e-3) == pytest.approx(tau * math.log(1e3), rel=1e-3)


def test_settle_time_sees_late_glitch_and_falling_steps():
    time = np.linspace(0, 10e-9, 10001)
    values = np.where((time > 4e-9) & (time < 4.5e-9), 0.1, 0.0)
    assert settle_time(time, values, 1e-9, 0.0, 0.01) == pytest.approx(3.5e-9, abs=2e-12)
    falling = np.exp(-time / 1e-9)
    assert settle_time(time, falling, 0.0, 0.0, 0.01) == pytest.approx(1e-9 * math.log(100), rel=1e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError):
        settle_time(time, time, 0.0, 0.0, 1e-12)


def test_boxcar_removes_periodic_ripple():
    time = np.linspace(0, 100e-9, 100001)
    values = 1.0 + 0.1 * np.sin(2 * math.pi * time / 5e-9)
    ends, mean = boxcar(time, values, 5e-9, 0.5e-9)
    assert np.max(np.abs(mean - 1.0)) < 1e-4
    assert ends[0] == pytest.approx(5e-9)


def test_sfdr_of_tone_with_known_spur():
    count, cycles = 4096, 389
    index = np.arange(count)
    tone = np.sin(2 * math.pi * cycles * index / count) + 1e-3 * np.sin(2 * math.pi * 3 * cycles * index / count)
    assert sfdr(tone, cycles) == pytest.approx(60.0, abs=0.01)
    spur = np.sin(2 * math.pi * cycles * index / count) + 10 ** (-52 / 20) * np.cos(2 * math.pi * 7 * index / count)
    assert sfdr(spur, cycles) == pytest.approx(52.0, abs=0.01)


def test_sfdr_takes_the_larger_of_two_spurs_in_either_order():
    count, cycles = 4096, 389
    index = np.arange(count)

    def record(first, second):
        return (0.5 * np.sin(2 * math.pi * cycles * index / count)
                + 0.5 * 10 ** (-first / 20) * np.sin(2 * math.pi * 2 * cycles * index / count + 0.3)
                + 0.5 * 10 ** (-second / 20) * np.sin(2 * math.pi * 1500 * index / count + 1.1))

    assert sfdr(record(58.0, 63.0), cycles) == pytest.approx(58.0, abs=0.01)
    assert sfdr(record(63.0, 58.0), cycles) == pytest.approx(58.0, abs=0.01)
    # halving the fundamental alone costs 6.02 dB
    halved = record(58.0, 63.0) - 0.25 * np.sin(2 * math.pi * cycles * index / count)
    assert sfdr(halved, cycles) == pytest.approx(58.0 - 6.02, abs=0.01)


def test_sfdr_refuses_incoherent_record():
    with pytest.raises(MeasurementError):
        sfdr(np.zeros(64), 6)


def write_wrdata(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def codes_wave(path, levels):
    """Output current of the codes bench, settled at each held code."""
    codes = stimulus.codes_sequence()
    time = np.arange(0, stimulus.edge_time(len(codes)) + 1e-9, 20e-12)
    # the output follows each latching edge after 0.3 ns
    sample = np.clip(np.floor((time - stimulus.FIRST_EDGE - 0.3e-9) / stimulus.PERIOD).astype(int), 0, len(codes) - 1)
    current = np.array([levels[codes[index]] for index in sample])
    write_wrdata(path, ["time", "i(vloadp)"], [time, current])


def test_codes_bench_on_ideal_and_bent_outputs(tmp_path):
    codes_wave(tmp_path / "codes.dat", ramp())
    figures = benches.codes_figures(tmp_path)
    assert figures["err_lsb"] < 1e-6
    assert figures["fs_ma"] == pytest.approx(1.275)

    bent = ramp()
    bent[stimulus.spread_codes()[16]] += 2.5e-6
    codes_wave(tmp_path / "codes.dat", bent)
    assert benches.codes_figures(tmp_path)["err_lsb"] == pytest.approx(0.5, abs=1e-3)


def test_codes_bench_with_swapped_output_fails(tmp_path):
    codes_wave(tmp_path / "codes.dat", {code: 1.3e-3 - value for code, value in ramp().items()})
    with pytest.raises(MeasurementError):
        benches.codes_figures(tmp_path)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_waveform(tmp_path / "absent.dat", ["i(vloadp)"])
    (tmp_path / "garbled.dat").write_text("time i(vloadp)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasurementError):
        read_waveform(tmp_path / "garbled.dat", ["i(vloadp)"])
    (tmp_path / "short.dat").write_text("time v(out)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(MeasurementError):
        read_waveform(tmp_path / "short.dat", ["i(vloadp)"])
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasurementError):
        read_waveform(tmp_path / "empty.dat", ["i(vloadp)"])
    assert benches.main(["codes", str(tmp_path)]) == 1


def test_stimulus_edges_sit_between_clock_edges():
    rows = stimulus.table([0, 0, 255, 1])
    assert rows[0] == (0.0, [0] * 8)
    middle = (rows[1][0] + rows[2][0]) / 2
    assert middle == pytest.approx(stimulus.edge_time(2) - stimulus.PERIOD / 2)
    assert rows[2][1] == [1] * 8
    assert rows[4][1] == [0, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        stimulus.table([256])


def test_startup_sequence_places_steps():
    codes = stimulus.startup_sequence()
    first = stimulus.startup_steps_start()
    assert codes[first - 1] == 255
    assert codes[first:first + 4] == [0] * 4
    assert codes[first + 4 * 8] == 255
    assert stimulus.edge_time(first) >= stimulus.STARTUP_STEPS_AT
    assert stimulus.edge_time(len(codes) - 1) >= stimulus.STARTUP_END


def carry_wave(path, tau, dead=()):
    """Exponential 127/128 steps; the steps at the samples in dead do not move the output."""
    codes = stimulus.carry_sequence()
    time = np.arange(0, stimulus.edge_time(len(codes)) + 1e-9, 5e-12)
    level = np.full_like(time, 127 * 5e-6)
    for sample in range(1, len(codes)):
        if codes[sample] != codes[sample - 1]:
            after = time >= stimulus.edge_time(sample)
            step = 0.0 if sample in dead else (codes[sample] - codes[sample - 1]) * 5e-6
            level[after] += step * (1 - np.exp(-(time[after] - stimulus.edge_time(sample)) / tau))
    write_wrdata(path / "carry.dat", ["time", "i(vloadp)", "i(vloadn)"], [time, level, 1.275e-3 - level])


def test_carry_bench_on_exponential_steps(tmp_path):
    tau = 0.2e-9
    carry_wave(tmp_path, tau)
    figures = benches.carry_figures(tmp_path)
    # a 1 LSB step settles to 0.5 LSB after tau ln 2
    assert figures["t_settle_ns"] == pytest.approx(tau * math.log(2) * 1e9, rel=0.02)
    assert figures["step_lsb"] == pytest.approx(1.0, abs=1e-3)


def test_carry_bench_with_a_missing_step_fails(tmp_path):
    codes = stimulus.carry_sequence()
    steps = [sample for sample in range(len(stimulus.PREAMBLE) + stimulus.CARRY_HOLD + 1, len(codes))
             if codes[sample] != codes[sample - 1]]
    carry_wave(tmp_path, 0.2e-9, dead={steps[1]})
    with pytest.raises(MeasurementError, match="under 0.9 LSB"):
        benches.carry_figures(tmp_path)


def staircase(codes, first_sample, grid):
    """Output of held codes that starts to move 0.25 ns after each CLK edge and arrives 0.3 ns later."""
    edges = [stimulus.edge_time(first_sample + sample) for sample in range(len(codes))]
    points, levels = [grid[0]], [codes[0] * 5e-6]
    for edge, before, after in zip(edges[1:], codes, codes[1:]):
        points += [edge + 0.25e-9, edge + 0.55e-9]
        levels += [before * 5e-6, after * 5e-6]
    points.append(grid[-1])
    levels.append(codes[-1] * 5e-6)
    return np.interp(grid, points, levels)


def test_held_levels_end_before_the_edge(monkeypatch):
    codes = [code for code in stimulus.STARTUP_STEPS for _ in range(stimulus.STARTUP_STEP_HOLD)]
    first = stimulus.startup_steps_start()
    start, stop = stimulus.edge_time(first) - 20e-9, stimulus.edge_time(first + len(codes)) + 5e-9

    # an uneven grid, at most 0.5 ns apart, that steps over each edge from 0.15 ns ahead of it
    time = start + np.cumsum(np.random.default_rng(1).uniform(0.1e-9, 0.5e-9, int((stop - start) / 0.1e-9)))
    time = np.concatenate(([start], time[time < stop]))
    for sample in range(1, len(codes)):
        edge = stimulus.edge_time(first + sample)
        time = np.sort(np.concatenate((time[(time < edge - 0.15e-9) | (time > edge + 0.35e-9)],
                                       [edge - 0.15e-9, edge + 0.35e-9])))
    assert np.max(np.diff(time)) < 0.501e-9
    wave = {"time": time, "i(vloadp)": staircase(codes, first, time)}

    def error():
        levels = benches.held_levels(wave, "i(vloadp)", codes, stimulus.STARTUP_STEP_HOLD, first, periods=2)
        return max(abs(levels[code] - code * 5e-6) for code in stimulus.STARTUP_STEPS) / 5e-6

    assert error() < 1e-6
    monkeypatch.setattr("grovedac.measure.HOLD_MARGIN", 0.0)
    assert error() > 0.01


def search_trace(folder, balance, flip=None, swap=None, strobes=None, drop=None, split=True):
    """Waveforms of a calibration, one decision every four CLK_CAL cycles of 50 ns.

    balance holds each cell's highest code whose midpoint with the code below lies under the reference; one
    trim step integrates to 60 mV, and the second half of each integration runs one code below the trial.
    flip is (cell, bit) whose CMP reads wrong, swap is (cell, bit) whose difference takes that of the next decision.
    """
    period, supply, start = 50e-9, 1.8, 1e-6
    plan = []
    for cell, need in enumerate(balance):
        code = 0
        for bit in range(3, -1, -1):
            trial = code | 1 << bit
            difference = (need + 0.5 - trial) * 60e-3
            plan.append([cell, trial, difference, difference > 0])
            if (cell, bit) == flip:
                plan[-1][3] = not plan[-1][3]
            if plan[-1][3]:
                code = trial
    if swap:
        index = 4 * swap[0] + 3 - swap[1]
        plan[index][2], plan[index + 1][2] = plan[index + 1][2], plan[index][2]
    plan = plan[:strobes]

    # clock and control nets as breakpoints, sampled on a 0.25 ns grid
    end = start + (4 * len(plan) + 4) * period
    edges = np.arange(0, end, period)
    clock = [(edge + offset, level) for edge in edges for offset, level in
             ((-0.05e-9, 0), (0.05e-9, supply), (period / 2 - 0.05e-9, supply), (period / 2 + 0.05e-9, 0))]
    strobe, cmp_b, cal = [(0, 0)], [(0, supply)], [(0, 1.0)]
    search = np.zeros((int(end / 10e-9) + 1, 1 + 7 + 28))
    search[:, 0] = np.arange(len(search)) * 10e-9
    trims = np.zeros(28)
    for index, (cell, trial, difference, high) in enumerate(plan):
        reset = start + 4 * index * period
        strobe_at = reset + 3 * period
        strobe += [(strobe_at + 0.1e-9, 0), (strobe_at + 0.2e-9, supply),
                   (strobe_at + period + 0.1e-9, supply), (strobe_at + period + 0.2e-9, 0)]
        level = 0 if high else supply
        cmp_b += [(strobe_at + 0.4e-9, cmp_b[-1][1]), (strobe_at + 0.5e-9, level)]
        cal += [(reset + 0.5e-9, cal[-1][1]), (reset + 1e-9, 1.0), (reset + period, 1.0),
                (strobe_at, 1.0 + difference), (strobe_at + 0.3e-9, 1.0 + difference), (strobe_at + 1e-9, 1.1)]
        for code, begin in ((trial, reset), (trial - 1 if split else trial, reset + 2 * period)):
            trims[4 * cell:4 * cell + 4] = [(code >> bit) & 1 for bit in range(4)]
            held = search[:, 0] > begin + 0.5e-9
            search[held, 1:] = 0
            search[np.ix_(held, [1 + cell])] = supply
            search[np.ix_(held, list(range(8, 36)))] = trims * supply
    time = np.arange(0, end, 0.25e-9)
    columns = {"v(clk_cal)": clock, "v(xdut.xcore.cal)": cal, "v(xdut.strobe)": strobe, "v(xdut.cmp_b)": cmp_b}
    sampled = {name: np.interp(time, *zip(*points)) for name, points in columns.items()}
    sampled["v(xdut.xcore.intn)"] = np.full_like(time, 1.0)
    names = [name for name in ["v(clk_cal)", "v(xdut.xcore.cal)", "v(xdut.xcore.intn)", "v(xdut.strobe)",
                               "v(xdut.cmp_b)"] if name != drop]
    write_wrdata(folder / "decisions.dat", ["time"] + names, [time] + [sampled[name] for name in names])
    write_wrdata(folder / "search.dat", ["time"] + [f"sel{cell}" for cell in range(7)] +
                 [f"trim{bit}" for bit in range(28)], search.T)


BALANCE = [7, 8, 6, 9, 7, 5, 10]


def test_trace_of_a_clean_search(tmp_path):
    search_trace(tmp_path, BALANCE)
    decisions = benches.decision_trace(tmp_path)
    assert [decision["code"] for decision in decisions[:4]] == [8, 4, 6, 7]
    assert [decision["cell"] for decision in decisions] == [cell for cell in range(1, 8) for _ in range(4)]
    figures = benches.trace_figures(decisions)
    assert figures["decisions"] == 28
    assert figures["decisions_wrong"] == 0
    assert figures["order_breaks"] == 0
    assert figures["decision_min_mv"] == pytest.approx(30.0, abs=0.5)
    assert "decision_wrong_min_mv" not in figures


def test_trace_needs_the_code_below_in_the_second_half(tmp_path):
    search_trace(tmp_path, BALANCE, split=False)
    with pytest.raises(MeasurementError, match="second half"):
        benches.decision_trace(tmp_path)


def test_trace_catches_a_wrong_decision(tmp_path):
    search_trace(tmp_path, BALANCE, flip=(4, 3))
    figures = benches.trace_figures(benches.decision_trace(tmp_path))
    assert figures["decisions_wrong"] == 1
    assert figures["decision_wrong_min_mv"] == pytest.approx(30.0, abs=0.5)
    assert figures["order_breaks"] == 0


def test_trace_catches_a_broken_order(tmp_path):
    search_trace(tmp_path, BALANCE, swap=(2, 2))
    figures = benches.trace_figures(benches.decision_trace(tmp_path))
    assert figures["order_breaks"] == 1


@pytest.mark.parametrize("fault", [{"strobes": 27}, {"drop": "v(xdut.xcore.intn)"}, {"garble": True}])
def test_trace_refuses_short_or_broken_records(tmp_path, fault):
    search_trace(tmp_path, BALANCE, strobes=fault.get("strobes"), drop=fault.get("drop"))
    if fault.get("garble"):
        lines = (tmp_path / "decisions.dat").read_text().split("\n")
        lines[500] = lines[500].replace("e", "x", 1)
        (tmp_path / "decisions.dat").write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        benches.decision_trace(tmp_path)


def tone_wave(path, spur=0.0, delay=0.3e-9):
    """Differential output of the tone bench, each code a delay after its edge, with a spur of 7 cycles added.

    The spur sits away from the harmonics, where the codes' own rounding puts its error.
    """
    codes = stimulus.long_tone_sequence()
    time = np.arange(0, stimulus.edge_time(len(codes)) + 1e-9, 20e-12)
    sample = np.clip(np.floor((time - stimulus.FIRST_EDGE - delay) / stimulus.PERIOD).astype(int), 0, len(codes) - 1)
    code = np.array(codes)[sample]
    phase = 2 * math.pi * 7 * (sample - (len(codes) - stimulus.LONG_TONE_SAMPLES)) / stimulus.LONG_TONE_SAMPLES
    outp = code * 5e-6 + spur * 1.275e-3 * np.cos(phase) / 2
    outn = (255 - code) * 5e-6 - spur * 1.275e-3 * np.cos(phase) / 2
    write_wrdata(path, ["time", "i(vloadp)", "i(vloadn)"], [time, outp, outn])


def test_tone_bench_on_clean_and_distorted_records(tmp_path):
    tone_wave(tmp_path / "tone.dat")
    figures = benches.tone_figures(tmp_path)
    assert figures["amplitude_ma"] == pytest.approx(1.275, rel=0.01)
    assert figures["sfdr_dbc"] > 55

    # without the delay, so the whole-period mean does not filter the spur
    tone_wave(tmp_path / "tone.dat", spur=0.01, delay=0.0)
    assert benches.tone_figures(tmp_path)["sfdr_dbc"] == pytest.approx(40.0, abs=0.3)


def test_tone_bench_with_short_record_fails(tmp_path):
    tone_wave(tmp_path / "tone.dat")
    lines = (tmp_path / "tone.dat").read_text().splitlines()
    (tmp_path / "tone.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        benches.tone_figures(tmp_path)


def write_model_out(path, sweep, raw):
    lines = ["rdy_cycles 133"] + [f"trim {cell} 7" for cell in range(1, 8)]
    lines += [f"sweep {code} {sweep[code]:.12e}" for code in range(256)]
    lines += [f"raw {code} {raw[code]:.12e}" for code in range(256)]
    lines += [f"tone {sample} 0 {math.sin(2 * math.pi * 389 * sample / 4096):.12e} 0" for sample in range(4096)]
    path.write_text("\n".join(lines + ["end"]) + "\n")


def test_model_tone_on_ideal_and_bent_levels(tmp_path):
    ideal = {code: (2 * code - 255) * 1.25e-3 for code in range(256)}
    # the 16 LSB cell 2 LSB short, as when one of its units is left out
    bent = {code: value - (2 * 2 * 1.25e-3 if code & 16 else 0.0) for code, value in ideal.items()}
    write_model_out(tmp_path / "model.out", bent, ideal)
    figures = benches.model_tone_figures(tmp_path)
    assert figures["sfdr_mid_code_dbc"] == pytest.approx(figures["sfdr_codes_dbc"], abs=1e-9)
    assert figures["sfdr_calibrated_dbc"] < figures["sfdr_codes_dbc"] - 6
    (tmp_path / "model.out").write_text("rdy_cycles 133\n")
    with pytest.raises(MeasurementError):
        benches.model_tone_figures(tmp_path)


def solver_log(points, iterations, seconds):
    """An ngspice log with the counters printed at each stop, running totals of the windows given."""
    lines, totals = ["Circuit: startup"], [0, 0, 0.0]
    for window in zip(points, iterations, seconds):
        totals = [total + value for total, value in zip(totals, window)]
        lines += [f"Transient timepoints = {totals[0]}", f"Transient iterations = {totals[1]}",
                  f"Transient analysis time = {totals[2]:.3f}", "Doing analysis at TEMP = 27.000000"]
    return "\n".join(lines) + "\n"


def test_solver_profile_takes_each_window_apart():
    points = [1000, 2000, 2100, 2000, 1900, 2000, 2000, 2000, 500]
    iterations = [3000, 8000, 44000, 8000, 7600, 8000, 8000, 8000, 1500]
    seconds = [10.0, 30.0, 120.0, 30.0, 29.0, 30.0, 30.0, 30.0, 5.0]
    profile = benches.solver_profile(solver_log(points, iterations, seconds))
    assert [row["points"] for row in profile] == points
    assert [row["iterations"] for row in profile] == iterations
    assert [row["cpu_s"] for row in profile] == pytest.approx(seconds, abs=1e-3)
    assert profile[2]["window"] == "cell 2 search"


def test_solver_profile_needs_every_window():
    log = solver_log([1000] * 8, [3000] * 8, [1.0] * 8)
    with pytest.raises(MeasurementError, match="counters"):
        benches.solver_profile(log)
