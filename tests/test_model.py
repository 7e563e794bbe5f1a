import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from grovedac import model
from grovedac.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
BINARY = Path(__file__).parents[1] / model.MODEL
I_LSB = model.I_LSB
STEP = 0.134


def ideal_values(offsets=None, binary=None, extra=1.0, mirror=1.0):
    """Parameters of an array whose cells balance at trim code 7.2; offsets and binary in LSB."""
    offsets = offsets or {}
    binary = binary or {bit: 2 ** bit for bit in model.BINARY_BITS}
    unary = {cell: [(32 - 7.2 * STEP + STEP * code + offsets.get(cell, 0.0)) * I_LSB for code in range(16)]
             for cell in range(1, 8)}
    return {
        "vdda": 1.8, "level": 1.8 - 250 * 637.5e-6, "load_resistance": 250.0, "load_capacitance": 0.5e-12,
        "mirror_ratio": mirror, "reference": (sum(binary.values()) + extra) * I_LSB,
        "unary_cal": unary, "unary_out": unary,
        "unary_conductance": {cell: 0.0 for cell in range(1, 8)},
        "binary_ref": {bit: weight * I_LSB for bit, weight in binary.items()},
        "binary_out": {bit: weight * I_LSB for bit, weight in binary.items()},
        "binary_conductance": {bit: 0.0 for bit in model.BINARY_BITS},
        "extra_ref": extra * I_LSB,
    }


def expected_levels(values, trims):
    """Differential output of each code, OUTN less OUTP, with no output conductance."""
    levels = {}
    for code in range(256):
        outp = outn = 0.0
        for cell in range(1, 8):
            current = values["unary_out"][cell][trims[cell]]
            if code >> 5 >= cell:
                outp += current
            else:
                outn += current
        for bit in model.BINARY_BITS:
            if code >> bit & 1:
                outp += values["binary_out"][bit]
            else:
                outn += values["binary_out"][bit]
        levels[code] = 250.0 * (outp - outn)
    return levels


def sweep_output(levels):
    tone = {sample: math.sin(2 * math.pi * 389 * sample / 4096) for sample in range(model.TONE_SAMPLES)}
    return {"trim": {cell: 7 for cell in range(1, 8)}, "sweep": dict(levels), "raw": dict(levels), "tone": tone,
            "average": dict(tone), "rdy_cycles": 133}


def write_points(path, values, drop=None):
    """A points file as the DC deck writes it, for the given ideal parameters."""
    names = ["vdda", "v(refen)", "v(code)", "v(cal_cell)", "v(out_cell)", "v(level)", "i(vcal_array)",
             "i(vcal_mirror)", "i(vref)", "v(ref)", "i(voutp)", "v(outp)"]
    rows, reference, level = [], values["reference"], values["level"]
    for code in range(16):
        for cell in range(1, 8):
            neighbour = cell % 7 + 1
            rows.append([1.8, 1.8, code, cell, neighbour, 1, values["unary_cal"][cell][code],
                         reference * values["mirror_ratio"], reference, 1.07, values["unary_out"][neighbour][code],
                         level])
    levels = {1: level, 2: 1.8, 3: 1.07}
    for cell in range(1, 8):
        rows.append([1.8, 0, 8, 0, cell, 2, 0, 0, 0, 1.8, values["unary_out"][cell][8] + 5e-8 * (1.8 - level), 1.8])
    for bit, index in model.BINARY_INDEX.items():
        for level_index, voltage in levels.items():
            current = values["binary_out"][bit] + 1e-8 * (voltage - level)
            rows.append([1.8, 0, 8, 0, index, level_index, 0, 0, 0, 1.8, current, voltage])
    if drop is not None:
        del rows[drop]
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# figures from the model's output

def test_inl_catches_doubled_unit():
    levels = {code: code * 2.5e-3 for code in range(256)}
    for code in range(128, 256):
        levels[code] += 2.5e-3
    figures = model.figures(sweep_output(levels), ideal_values())
    assert figures["inl_lsb"] == pytest.approx(127 / 256, abs=1e-9)
    assert figures["inl_code"] in (127, 128)


def test_inl_refuses_swapped_output():
    levels = {code: -code * 2.5e-3 for code in range(256)}
    with pytest.raises(MeasurementError):
        model.figures(sweep_output(levels), ideal_values())


def test_inl_of_bent_raw_sweep_only():
    levels = {code: code * 2.5e-3 for code in range(256)}
    output = sweep_output(levels)
    output["raw"][64] += 0.6 * 2.5e-3
    figures = model.figures(output, ideal_values())
    assert figures["inl_lsb"] < 1e-9
    assert figures["inl_raw_lsb"] == pytest.approx(0.6, abs=1e-6)


# the model's output file

def test_model_output_missing_truncated_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError, match="wrote nothing"):
        model.read_model_output(tmp_path / "absent.out")
    (tmp_path / "empty.out").write_text("")
    with pytest.raises(MeasurementError, match="wrote nothing"):
        model.read_model_output(tmp_path / "empty.out")
    with pytest.raises(MeasurementError, match="no end line"):
        model.read_model_output(CASES / "model_truncated.out")
    with pytest.raises(MeasurementError, match="garbled"):
        model.read_model_output(CASES / "model_garbled.out")


def test_model_output_with_a_short_record_or_nan_fails(tmp_path):
    lines = ["rdy_cycles 133"] + [f"trim {cell} 7" for cell in range(1, 8)]
    lines += [f"sweep {code} {code * 2.5e-3:.6e}" for code in range(256)]
    lines += [f"raw {code} {code * 2.5e-3:.6e}" for code in range(256)]
    tone = [f"tone {sample} 0 0.0 0.0" for sample in range(model.TONE_SAMPLES)]
    (tmp_path / "good.out").write_text("\n".join(lines + tone + ["end"]) + "\n")
    assert len(model.read_model_output(tmp_path / "good.out")["tone"]) == model.TONE_SAMPLES
    (tmp_path / "short.out").write_text("\n".join(lines + tone[:-1] + ["end"]) + "\n")
    with pytest.raises(MeasurementError, match="tone holds 4095"):
        model.read_model_output(tmp_path / "short.out")
    (tmp_path / "nan.out").write_text("\n".join(lines + tone[:-1] + ["tone 4095 0 nan 0.0", "end"]) + "\n")
    with pytest.raises(MeasurementError, match="not finite"):
        model.read_model_output(tmp_path / "nan.out")


# DC points to parameters

def test_parameters_from_points(tmp_path):
    values = ideal_values(offsets={3: -0.5}, mirror=1.002)
    write_points(tmp_path / "points.dat", values)
    result = model.parameters(model.read_points(tmp_path / "points.dat"), 1.8)
    assert result["unary_cal"][3] == pytest.approx(values["unary_cal"][3], rel=1e-9)
    assert result["unary_out"][5] == pytest.approx(values["unary_out"][5], rel=1e-9)
    assert result["mirror_ratio"] == pytest.approx(1.002, rel=1e-9)
    assert result["unary_conductance"][4] == pytest.approx(5e-8, rel=1e-6)
    assert result["binary_conductance"][2] == pytest.approx(1e-8, rel=1e-6)
    # the REF-level reading is the middle one less the conductance over 0.57 V
    assert result["binary_ref"][4] == pytest.approx(80e-6 + 1e-8 * (1.07 - values["level"]), rel=1e-9)
    assert result["extra_ref"] == pytest.approx(values["reference"] - sum(result["binary_ref"].values()), rel=1e-9)


def test_parameters_refuse_missing_or_garbled_points(tmp_path):
    write_points(tmp_path / "points.dat", ideal_values(), drop=40)
    with pytest.raises(MeasurementError, match="missing"):
        model.parameters(model.read_points(tmp_path / "points.dat"), 1.8)
    with pytest.raises(MeasurementError, match="garbled"):
        model.read_points(CASES / "model_points_garbled.dat")
    with pytest.raises(MeasurementError, match="no data"):
        model.read_points(tmp_path / "absent.dat")


def test_parameters_refuse_a_cell_far_off(tmp_path):
    write_points(tmp_path / "points.dat", ideal_values(binary={4: 16, 3: 8, 2: 6, 1: 2, 0: 1}))
    with pytest.raises(MeasurementError, match="binary bit 2"):
        model.parameters(model.read_points(tmp_path / "points.dat"), 1.8)


def swap_bits(code, first, second):
    if (code >> first & 1) != (code >> second & 1):
        code ^= 1 << first | 1 << second
    return code


def test_parameters_take_a_sound_trim_table(tmp_path):
    values = ideal_values(offsets={4: 0.2})
    write_points(tmp_path / "points.dat", values)
    result = model.parameters(model.read_points(tmp_path / "points.dat"), 1.8)
    steps = np.diff(result["unary_cal"][4]) / I_LSB
    assert steps == pytest.approx([STEP] * 15, abs=1e-9)


@pytest.mark.parametrize("table, where", [("unary_cal", "into CAL"), ("unary_out", "into OUTP")])
def test_parameters_refuse_two_trim_bits_swapped(tmp_path, table, where):
    values = ideal_values()
    values["unary_out"] = {cell: list(codes) for cell, codes in values["unary_cal"].items()}
    sound = values[table][4]
    values[table][4] = [sound[swap_bits(code, 1, 2)] for code in range(16)]
    write_points(tmp_path / "points.dat", values)
    # codes 1 and 2 read codes 1 and 4, a step of three
    with pytest.raises(MeasurementError, match=f"unary cell 4 {where}: trim step from code 1 to 2 reads 0.402 LSB"):
        model.parameters(model.read_points(tmp_path / "points.dat"), 1.8)


@pytest.mark.parametrize("factor", [0.3, 2.5])
def test_parameters_refuse_a_trim_step_too_small_or_large(tmp_path, factor):
    values = ideal_values()
    values["unary_cal"] = {cell: list(codes) for cell, codes in values["unary_cal"].items()}
    # one step scaled, the codes above it moved with it
    table = values["unary_cal"][6]
    shift = (factor - 1) * STEP * I_LSB
    values["unary_cal"][6] = table[:8] + [value + shift for value in table[8:]]
    write_points(tmp_path / "points.dat", values)
    with pytest.raises(MeasurementError, match="unary cell 6 into CAL: trim step from code 7 to 8"):
        model.parameters(model.read_points(tmp_path / "points.dat"), 1.8)


# the SystemVerilog model against closed-form answers

def run_binary(tmp_path, values, arguments=()):
    if not BINARY.exists():
        pytest.fail(f"no model binary at {BINARY}; run make all")
    return model.run_model(tmp_path, values, BINARY, arguments)


def test_model_trims_and_sweeps_an_ideal_array(tmp_path):
    values = ideal_values(offsets={3: -0.5, 6: 0.3})
    output = run_binary(tmp_path, values)

    # a cell is left at the code nearest the reference; 0.5 LSB weak is 3.7 steps up
    trims = {cell: 7 for cell in range(1, 8)}
    trims[3] = 11
    trims[6] = 5
    assert output["trim"] == trims

    expected = expected_levels(values, trims)
    raw = expected_levels(values, {cell: 8 for cell in range(1, 8)})
    for code in range(256):
        assert output["sweep"][code] == pytest.approx(expected[code], abs=1e-12)
        assert output["raw"][code] == pytest.approx(raw[code], abs=1e-12)


def test_model_plays_the_tone_through_the_loads(tmp_path):
    values = ideal_values(offsets={2: 0.2})
    output = run_binary(tmp_path, values)
    lines = [line.split() for line in (tmp_path / "model.out").read_text().split("\n") if line.startswith("tone ")]
    codes = [int(words[2]) for words in lines]
    index = np.arange(model.TONE_SAMPLES)
    assert codes == list(np.floor(127.5 + 127.5 * np.sin(2 * math.pi * 389 * index / 4096) + 0.5).astype(int))

    # settled at each sampling instant; the average trails by tau / T = 125 ps / 5 ns of the step
    for sample in (0, 1, 1000, 4095):
        assert output["tone"][sample] == pytest.approx(output["sweep"][codes[sample]], abs=1e-12)
        step = output["tone"][(sample - 1) % model.TONE_SAMPLES] - output["tone"][sample]
        assert output["average"][sample] == pytest.approx(output["tone"][sample] + 0.025 * step, abs=1e-9)


def test_model_stops_without_rdy_or_with_bad_parameters(tmp_path):
    with pytest.raises(MeasurementError, match="model failed"):
        run_binary(tmp_path, ideal_values(), ["+rdy_cycles=100"])
    assert not (tmp_path / "model.out").exists() or "end" not in (tmp_path / "model.out").read_text()
    (tmp_path / "garbled.params").write_text(model.parameter_text(ideal_values()).replace("mirror_ratio 1", "mirror_ratio x"))
    done = subprocess.run([str(BINARY), f"+params={tmp_path / 'garbled.params'}", f"+out={tmp_path / 'garbled.out'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run([str(BINARY), f"+params={tmp_path / 'absent.params'}", f"+out={tmp_path / 'absent.out'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
