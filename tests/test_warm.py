import math

import numpy as np
import pytest

from grovedac import benches, stimulus
from grovedac.measure import MeasurementError

FULL_SCALE = 255 * 5e-6
SUPPLY = 1.8


def rising(delay, tau):
    """Output that leaves zero at delay and approaches full scale with time constant tau."""
    return lambda after: np.where(after < delay, 0.0, FULL_SCALE * (1 - np.exp(-(after - delay) / tau)))


def overshooting(level, hold, tau):
    """Output that jumps to level times full scale within 10 ns, holds, then falls back with time constant tau."""
    def shape(after):
        top = level * FULL_SCALE
        decay = FULL_SCALE + (top - FULL_SCALE) * np.exp(-(after - hold) / tau)
        return np.where(after < 10e-9, top * after / 10e-9, np.where(after < hold, top, decay))
    return shape


def warm_wave(path, shapes, ready, ripple=30e-6, columns=("time", "i(vloadp)", "v(rdy)", "v(vdda)")):
    """Waveforms of the warm bench: full scale with CLK feedthrough, then each wake's shape and RDY after its EN rise."""
    time = np.arange(0, stimulus.WARM_WAKES[-1][2] + 1e-12, 50e-12)
    current = np.zeros_like(time)
    rdy = np.zeros_like(time)
    current[time < 61e-9] = FULL_SCALE
    rdy[time < 61e-9] = SUPPLY
    for (_, start, stop), shape, delay in zip(stimulus.WARM_WAKES, shapes, ready):
        inside = (time >= start) & (time < stop)
        current[inside] = shape(time[inside] - start)
        rdy[inside] = np.clip((time[inside] - start - delay) / 0.1e-9, 0, 1) * SUPPLY
    current += ripple * np.sin(2 * math.pi * time / stimulus.PERIOD)
    values = {"time": time, "i(vloadp)": current, "v(rdy)": rdy, "v(vdda)": np.full_like(time, SUPPLY)}
    with open(path / "warm.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(values[name] for name in columns)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def settling(delay, tau):
    """Known settling of rising(), read through the one-period average, which lags half a period."""
    return delay + tau * math.log(FULL_SCALE / 5e-6) + stimulus.PERIOD / 2


@pytest.mark.parametrize("order", [0, 1])
def test_warm_wake_takes_the_later_wake_and_the_smaller_margin(tmp_path, order):
    # the slow wake sets t_warm by its output, the fast one the margin, with RDY 13 ns early
    slow, fast = (rising(40e-9, 40e-9), 262e-9), (rising(20e-9, 20e-9), 120e-9)
    wakes = [slow, fast] if order == 0 else [fast, slow]
    warm_wave(tmp_path, [shape for shape, _ in wakes], [ready for _, ready in wakes])
    figures = benches.warm_figures(tmp_path)

    expected_slow, expected_fast = settling(40e-9, 40e-9), settling(20e-9, 20e-9)
    assert figures["t_warm_ns"] == pytest.approx(expected_slow * 1e9, abs=1)
    assert figures["warm_rdy_margin_ns"] == pytest.approx((120e-9 - expected_fast) * 1e9, abs=1)
    name = stimulus.WARM_WAKES[order][0]
    assert figures[f"warm_settled_{name}_ns"] == pytest.approx(expected_slow * 1e9, abs=1)
    assert figures[f"warm_rdy_{name}_ns"] == pytest.approx(262, abs=0.1)
    assert figures["fs_ua"] == pytest.approx(FULL_SCALE * 1e6, rel=1e-4)


def test_warm_wake_is_set_by_rdy_when_rdy_is_late(tmp_path):
    warm_wave(tmp_path, [rising(20e-9, 20e-9)] * 2, [420e-9, 360e-9])
    figures = benches.warm_figures(tmp_path)
    assert figures["t_warm_ns"] == pytest.approx(420, abs=0.1)
    assert figures["warm_rdy_margin_ns"] == pytest.approx((360e-9 - settling(20e-9, 20e-9)) * 1e9, abs=1)


def test_rdy_ahead_of_the_output_gives_a_negative_margin(tmp_path):
    warm_wave(tmp_path, [rising(40e-9, 40e-9), rising(20e-9, 20e-9)], [200e-9, 300e-9])
    figures = benches.warm_figures(tmp_path)
    assert figures["warm_rdy_margin_ns"] == pytest.approx((200e-9 - settling(40e-9, 40e-9)) * 1e9, abs=1)
    assert figures["warm_rdy_margin_ns"] < -30
    assert figures["t_warm_ns"] == pytest.approx(300, abs=0.1)


def test_warm_peak_and_overshoot(tmp_path):
    tau = 20e-9
    warm_wave(tmp_path, [rising(20e-9, 20e-9), overshooting(1.17, 150e-9, tau)], [350e-9, 300e-9])
    figures = benches.warm_figures(tmp_path)
    assert figures["warm_peak_ma"] == pytest.approx(1.17 * FULL_SCALE * 1e3, rel=2e-3)
    assert figures["warm_overshoot_pct"] == pytest.approx(17, abs=0.2)
    decay = 150e-9 + tau * math.log(0.17 * FULL_SCALE / 5e-6) + stimulus.PERIOD / 2
    assert figures["warm_settled_before_ns"] == pytest.approx(decay * 1e9, abs=1)


def test_warm_wake_without_rdy_fails(tmp_path):
    warm_wave(tmp_path, [rising(20e-9, 20e-9)] * 2, [300e-9, 1e-6])
    with pytest.raises(MeasurementError, match="RDY never rose"):
        benches.warm_figures(tmp_path)


def test_warm_wake_with_rdy_stuck_high_fails(tmp_path):
    warm_wave(tmp_path, [rising(20e-9, 20e-9)] * 2, [-1e-9, 300e-9])
    with pytest.raises(MeasurementError, match="already high"):
        benches.warm_figures(tmp_path)


def test_warm_wake_that_never_settles_fails(tmp_path):
    warm_wave(tmp_path, [rising(20e-9, 20e-9), rising(20e-9, 200e-9)], [300e-9, 300e-9])
    with pytest.raises(MeasurementError, match="outside its band"):
        benches.warm_figures(tmp_path)


def test_warm_bench_with_a_missing_or_garbled_waveform_fails(tmp_path):
    assert benches.main(["warm", str(tmp_path)]) == 1

    warm_wave(tmp_path, [rising(20e-9, 20e-9)] * 2, [300e-9, 300e-9], columns=("time", "i(vloadp)", "v(vdda)", "v(rdy)"))
    lines = (tmp_path / "warm.dat").read_text().splitlines()
    (tmp_path / "warm.dat").write_text("\n".join(lines[:len(lines) // 2] + ["nan garbled 1.8"]) + "\n")
    assert benches.main(["warm", str(tmp_path)]) == 1

    (tmp_path / "warm.dat").write_text("time v(rdy) v(vdda)\n0 0 1.8\n1e-9 0 1.8\n2e-9 0 1.8\n")
    with pytest.raises(MeasurementError, match="no vector"):
        benches.warm_figures(tmp_path)


def test_warm_bench_without_output_before_the_power_down_fails(tmp_path):
    warm_wave(tmp_path, [rising(20e-9, 20e-9)] * 2, [300e-9, 300e-9], ripple=0.0)
    text = (tmp_path / "warm.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[1] = "0"
    (tmp_path / "warm.dat").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="full scale"):
        benches.warm_figures(tmp_path)
