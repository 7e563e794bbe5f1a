import numpy as np
import pytest

from grovedac import agree, stimulus
from grovedac.measure import MeasurementError


def levels(offset=None, gain=1.0, codes=None):
    """Differential current at the spread codes, one LSB being 10 uA of OUTP less OUTN."""
    result = {code: gain * (2 * code - 255) * 5e-6 for code in (codes or stimulus.spread_codes())}
    for code, shift in (offset or {}).items():
        result[code] += shift
    return result


def test_agreement_picks_the_worst_code_in_both_orders():
    assert agree.compare(levels(), levels())["err_lsb"] == 0
    high_then_low = agree.compare(levels(), levels({8: 2.5e-6, 247: -4e-6}))
    assert high_then_low["err_lsb"] == pytest.approx(0.4) and high_then_low["err_code"] == 247
    low_then_high = agree.compare(levels(), levels({8: -4e-6, 247: 2.5e-6}))
    assert low_then_high["err_lsb"] == pytest.approx(0.4) and low_then_high["err_code"] == 8
    assert low_then_high["err_signed_lsb"] == pytest.approx(-0.4)


def test_gain_and_residual_come_apart():
    # the model 0.2 percent high in gain: 1.275 mA of half span is 2.55 uA, 0.51 LSB
    result = agree.compare(levels(), levels(gain=1.002))
    assert result["gain_err_pct"] == pytest.approx(0.2)
    assert result["gain_err_lsb"] == pytest.approx(0.51)
    assert result["residual_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["err_lsb"] == pytest.approx(0.255)

    # a bow of 3 uA at mid code and no gain error
    bowed = agree.compare(levels(), levels({123: 3e-6}))
    assert bowed["gain_err_pct"] == pytest.approx(0, abs=1e-9)
    assert bowed["residual_lsb"] == pytest.approx(0.3) and bowed["residual_code"] == 123

    # both, with the transistors low in gain
    both = agree.compare(levels(gain=1.001), levels({123: -3e-6}))
    assert both["gain_err_pct"] == pytest.approx(-0.1, rel=1e-3)
    assert both["residual_lsb"] == pytest.approx(0.3, rel=1e-3) and both["residual_code"] == 123


def test_agreement_refuses_swapped_or_missing_outputs():
    swapped = {code: -value for code, value in levels().items()}
    with pytest.raises(MeasurementError):
        agree.compare(swapped, levels())
    with pytest.raises(MeasurementError):
        agree.compare(levels(), swapped)
    short = levels()
    del short[stimulus.spread_codes()[16]]
    with pytest.raises(MeasurementError):
        agree.compare(levels(), short)


def test_model_levels_turn_volts_into_current():
    output = {"raw": {code: (2 * code - 255) * 5e-6 * 250 for code in range(256)},
              "sweep": {code: (2 * code - 255) * 5e-6 * 500 for code in range(256)}}
    assert agree.model_levels(output, [0, 255]) == pytest.approx({0: -1.275e-3, 255: 1.275e-3})
    assert agree.model_levels(output, [0, 255], "sweep") == pytest.approx({0: -2.55e-3, 255: 2.55e-3})


def test_trim_levels_put_each_code_on_its_pins():
    trims = {1: 6, 2: 8, 3: 1, 4: 15, 5: 0, 6: 9, 7: 12}
    bits = agree.trim_levels(trims)
    assert len(bits) == 28
    # TRIM27 first: cell 7 is 1100, and cell 1 is 0110 on TRIM3 to TRIM0
    assert bits[:4] == [1, 1, 0, 0]
    assert bits[-4:] == [0, 1, 1, 0]
    assert bits[12:16] == [1, 1, 1, 1]
    with pytest.raises(MeasurementError):
        agree.trim_levels({**trims, 3: 16})
    with pytest.raises(MeasurementError):
        agree.trim_levels({cell: 8 for cell in range(1, 7)})


def test_windows_hold_no_clock_or_data_edge():
    codes, pulses, switch, starts = agree.sequence()
    assert [code for code, _ in starts["raw"]] == agree.raw_codes()
    assert [code for code, _ in starts["calibrated"]] == stimulus.spread_codes()
    rises = [stimulus.edge_time(sample) for sample in pulses]
    falls = [rise + stimulus.PERIOD / 2 for rise in rises]
    moves = [row[0] for row in stimulus.table(codes)[1:-1]]
    trim_change = stimulus.edge_time(switch) + agree.WINDOW[0]
    for phase in starts.values():
        for code, sample in phase:
            start, stop = (stimulus.edge_time(sample) + offset for offset in agree.WINDOW)
            assert codes[sample] == code and sample in pulses
            assert not any(start - 1.4e-9 <= edge <= stop for edge in rises + falls)
            assert not any(start <= move <= stop + 0.1e-9 for move in moves)
            assert not start - 5e-9 <= trim_change <= stop
    assert agree.stop_time() >= max(stimulus.edge_time(sample) for _, sample in starts["calibrated"]) + agree.WINDOW[1]


def write_wave(path, level_of, glitch):
    """OUTP and OUTN currents whose difference holds level_of(time), with a spike at every clock edge."""
    codes, pulses, _, _ = agree.sequence()
    time = np.arange(0, agree.stop_time(), 0.05e-9)
    difference = np.array([level_of(moment) for moment in time])
    for sample in pulses:
        for edge in (stimulus.edge_time(sample), stimulus.edge_time(sample) + stimulus.PERIOD / 2):
            difference += glitch * np.exp(-((time - edge - 0.3e-9) / 0.2e-9) ** 2)
    total = 1.275e-3
    with open(path, "w") as handle:
        handle.write("time i(vloadp) i(vloadn)\n")
        for moment, value in zip(time, difference):
            handle.write(f"{moment:.9e} {(total + value) / 2:.9e} {(total - value) / 2:.9e}\n")


def test_transistor_levels_read_each_window(tmp_path):
    codes, _, switch, _ = agree.sequence()
    # the calibrated set reads 1 uA higher, and edges kick the output by 40 LSB
    calibrated_from = stimulus.edge_time(switch)

    def level_of(moment):
        sample = min(max(int((moment - stimulus.FIRST_EDGE) // stimulus.PERIOD), 0), len(codes) - 1)
        return (2 * codes[sample] - 255) * 5e-6 + (1e-6 if moment > calibrated_from else 0)

    write_wave(tmp_path / "agree.dat", level_of, 400e-6)
    result = agree.transistor_levels(tmp_path)
    assert result["raw"] == pytest.approx(levels(codes=agree.raw_codes()), abs=1e-9)
    assert result["calibrated"] == pytest.approx(levels({code: 1e-6 for code in stimulus.spread_codes()}), abs=1e-9)


def test_transistor_levels_refuse_missing_or_garbled_waves(tmp_path):
    with pytest.raises(MeasurementError):
        agree.transistor_levels(tmp_path)
    (tmp_path / "agree.dat").write_text("time i(vloadp) i(vloadn)\n0 1e-3 nan\n")
    with pytest.raises(MeasurementError):
        agree.transistor_levels(tmp_path)
    (tmp_path / "agree.dat").write_text("time i(vloadp) i(vloadn)\n0 1e-3 2e-3\n1e-9 1e-3 2e-3\n2e-9 1e-3 2e-3\n")
    with pytest.raises(MeasurementError):
        agree.transistor_levels(tmp_path)


def test_checked_cell_is_the_step_from_code_0_to_32():
    transistors = {0: -1.275e-3, 32: -1.275e-3 + 2 * 160.3e-6}
    values = {"unary_out": {1: [0.0] * 8 + [160.2e-6] + [0.0] * 7}}
    result = agree.checked_cell(transistors, values)
    assert result["cell_dc_ua"] == pytest.approx(160.2)
    assert result["cell_core_ua"] == pytest.approx(160.3)
    assert result["cell_diff_lsb"] == pytest.approx(0.02)
    with pytest.raises(MeasurementError):
        agree.checked_cell({0: -1.275e-3}, values)


def test_deck_keeps_the_run_cells_only():
    text = agree.deck_text("HEADER.spice", "NETLIST.spice")
    includes = [line for line in text.split("\n") if line.lower().startswith(".include")]
    assert includes[:2] == [".include HEADER.spice", ".include NETLIST.spice"]
    assert not any("unary_array.sp" in line or "bias.sp" in line for line in includes)
    assert "$ROOT" not in text and "$STOP" not in text


def test_deck_puts_its_core_first_with_trims_on_their_own_nodes():
    text = agree.deck_text("HEADER.spice", "NETLIST.spice")
    names = [agree.name(statement) for statement in agree.statements(text.split("\n"))]
    assert names.count("xdut") == 1 and "vclock" not in names and "aclock" in names
    instances = [name for name in names if name.startswith("x")]
    assert instances[0] == "xdut"
    core = next(statement for statement in agree.statements(text.split("\n")) if agree.name(statement) == "xdut")
    pins = " ".join(core).replace("+", " ").split()
    assert pins[-30:-2] == [f"trim{bit}" for bit in range(27, -1, -1)]
    assert f"tran 0.1n {agree.stop_time():.6e}" in text
