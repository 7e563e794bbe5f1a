import math
from pathlib import Path

import numpy as np
import pytest

from grovedac import dynamic, model
from grovedac.measure import MeasurementError, sfdr

DATAPATH = Path(__file__).parents[1] / dynamic.DATAPATH


def write_crossings(path, delays, drop=None, flat=None):
    """Driver outputs as the datapath deck writes them, OP against ON crossing at the given delays."""
    time = np.arange(0, 13.5e-9, 5e-12)
    columns = {"time": time}
    for name in dynamic.SWITCHES:
        rise, fall = delays[name]
        # OP less ON as a 50 ps ramp through zero at each crossing
        difference = np.clip((time - dynamic.RISING_EDGE - rise) / 25e-12, -1, 1)
        difference = np.minimum(difference, np.clip((dynamic.FALLING_EDGE + fall - time) / 25e-12, -1, 1))
        if name == flat:
            difference = -np.ones_like(time)
        columns[f"v(op{name})"] = 0.9 + 0.45 * difference
        columns[f"v(on{name})"] = 0.9 - 0.45 * difference
    if drop:
        del columns[drop]
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    Path(path).write_text("\n".join(lines) + "\n")


def spread_delays():
    return {name: (0.55e-9 + 1e-12 * index, 0.56e-9 - 2e-12 * index) for index, name in enumerate(dynamic.SWITCHES)}


def ideal_codes():
    index = np.arange(model.TONE_SAMPLES)
    return list(np.floor(127.5 + 127.5 * np.sin(2 * math.pi * model.TONE_CYCLES * index / model.TONE_SAMPLES) + 0.5)
                .astype(int))


def ideal_currents():
    currents = {f"t{cell}": 32 * model.I_LSB for cell in range(1, 8)}
    currents.update({f"b{bit}": 2 ** bit * model.I_LSB for bit in model.BINARY_BITS})
    return currents


def levels(codes):
    return np.array([model.LOAD_RESISTANCE * (2 * code - 255) * model.I_LSB for code in codes])


# the deck

def test_datapath_deck_keeps_the_circuit_and_saves_the_drivers():
    text = dynamic.datapath_text("HEADER.spice", "NETLIST.spice", DATAPATH)
    lines = text.split("\n")
    assert lines[1:3] == [".include HEADER.spice", ".include NETLIST.spice"]
    assert not any(line.startswith(".include ../") or line.startswith(".param vdd") for line in lines)
    assert [line for line in lines if line.startswith(".tran")] == [".tran 5p 13.5n"]
    assert "xdrvb0 b0 ckb0 vssa opb0 onb0 vdda vssa switch_driver" in lines
    assert all(f"v(op{name}) v(on{name})" in text for name in dynamic.SWITCHES)


# delays from the driver outputs

def test_switching_delays_from_crossings(tmp_path):
    delays = spread_delays()
    write_crossings(tmp_path / "crossings.dat", delays)
    measured = dynamic.switching_delays(tmp_path / "crossings.dat")
    for name in dynamic.SWITCHES:
        assert measured[name] == pytest.approx(delays[name], abs=1e-15)


def test_switching_delays_refuse_missing_or_dead_drivers(tmp_path):
    write_crossings(tmp_path / "dropped.dat", spread_delays(), drop="v(ont4)")
    with pytest.raises(MeasurementError, match="no vector v\\(ont4\\)"):
        dynamic.switching_delays(tmp_path / "dropped.dat")
    write_crossings(tmp_path / "flat.dat", spread_delays(), flat="b2")
    with pytest.raises(MeasurementError, match="driver b2: 0 crossings"):
        dynamic.switching_delays(tmp_path / "flat.dat")
    with pytest.raises(MeasurementError, match="no data"):
        dynamic.switching_delays(tmp_path / "absent.dat")


def test_crossing_refuses_the_wrong_direction():
    time = np.arange(0, 13.5e-9, 5e-12)
    difference = np.clip((6.5e-9 - time) / 10e-12, -1, 1)
    with pytest.raises(MeasurementError, match="wrong way"):
        dynamic.crossing(time, difference, 6e-9, True)
    assert dynamic.crossing(time, difference, 6e-9, False) == pytest.approx(6.5e-9, abs=1e-15)


# area error and its spur

def test_skew_error_of_one_late_cell():
    delays = {name: (0.5e-9, 0.5e-9) for name in dynamic.SWITCHES}
    delays["t4"] = (0.5e-9 + 24e-12, 0.5e-9)
    currents = ideal_currents()
    reference = 0.5e-9 + 1e-12
    codes = [0, 127, 128, 255, 159, 0]
    error = dynamic.skew_error(codes, currents, delays)

    # 127 to 128 turns t4 on 23 ps late and the five bits off 1 ps early; 255 to 159 turns t5 to t7
    # off 1 ps early
    unit = 2 * model.LOAD_RESISTANCE / dynamic.SAMPLE_PERIOD
    on_late = -unit * currents["t4"] * 23e-12
    bits_off = unit * sum(currents[f"b{bit}"] for bit in range(5)) * -1e-12
    assert error[2] == pytest.approx(on_late + bits_off, rel=1e-9)
    assert error[4] == pytest.approx(unit * 3 * currents["t5"] * -1e-12, rel=1e-9)
    assert error[2] < 0
    assert dynamic.skew_error(codes, currents, {name: (0.5e-9, 0.5e-9) for name in dynamic.SWITCHES}) \
        == pytest.approx(np.zeros(len(codes)), abs=1e-18)


def test_skew_spur_falls_6_db_when_the_skew_halves():
    codes = ideal_codes()
    signal = levels(codes)
    figures = []
    for late in (400e-12, 200e-12):
        delays = {name: (0.5e-9, 0.5e-9) for name in dynamic.SWITCHES}
        delays["t4"] = (0.5e-9 + late, 0.5e-9 + late)
        figures.append(sfdr(signal + dynamic.skew_error(codes, ideal_currents(), delays), model.TONE_CYCLES))
    assert figures[1] - figures[0] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert figures[0] < sfdr(signal, model.TONE_CYCLES) - 10


def test_skew_error_refuses_a_missing_cell():
    currents = ideal_currents()
    del currents["b3"]
    with pytest.raises(MeasurementError, match="b3"):
        dynamic.skew_error([0, 255], currents, spread_delays())
