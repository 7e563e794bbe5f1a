"""The model bench: DC points of the extracted array, the real-number model, and its figures."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from grovedac.measure import MeasurementError, endpoint_inl, sfdr, worst
from grovedac.spice import SimulationError, read_columns, run_ngspice

I_LSB = 5e-6
CELLS = 7
TRIM_CODES = 16
BINARY_BITS = (4, 3, 2, 1, 0)
LOAD_RESISTANCE = 250.0
LOAD_CAPACITANCE = 0.5e-12
TONE_SAMPLES = 4096
TONE_CYCLES = 389
TRIM_STEP_LSB = (0.05, 0.3)

DECK = Path("tb/model_dc.sp")
MODEL = Path("build/model/grovedac_model")

# out_cell index of each binary bit in the deck
BINARY_INDEX = {bit: 8 + position for position, bit in enumerate(BINARY_BITS)}


def deck_text(header, netlist, template=DECK):
    """The DC deck with the run's models and cells included after its title line."""
    lines = Path(template).read_text().split("\n")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])


def read_points(path):
    """Rows of the DC deck keyed by (phase, cal cell, out cell, trim code, level)."""
    try:
        columns = read_columns(path)
    except SimulationError as error:
        raise MeasurementError(str(error)) from None
    names = ["v(refen)", "v(code)", "v(cal_cell)", "v(out_cell)", "v(level)", "i(vcal_array)", "i(vcal_mirror)",
             "i(vref)", "v(ref)", "i(voutp)", "v(outp)"]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    points = {}
    for row in zip(*(columns[name] for name in names)):
        values = dict(zip(names, row))
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}: a reading is not finite")
        key = ("cal" if values["v(refen)"] > 0.5 else "out", round(values["v(cal_cell)"]), round(values["v(out_cell)"]),
               round(values["v(code)"]), round(values["v(level)"]))
        if key in points:
            raise MeasurementError(f"{path}: point {key} taken twice")
        points[key] = values
    return points


def point(points, key):
    if key not in points:
        raise MeasurementError(f"DC point {key} is missing")
    return points[key]


def positive(value, what, low, high):
    if not low < value < high:
        raise MeasurementError(f"{what} reads {value:.6g}, outside {low:.3g} to {high:.3g}")
    return value


def check_trim_steps(table, what):
    """Every step of a 16-code trim table, code k+1 less code k, inside TRIM_STEP_LSB."""
    low, high = TRIM_STEP_LSB
    for code in range(TRIM_CODES - 1):
        step = (table[code + 1] - table[code]) / I_LSB
        if not low <= step <= high:
            raise MeasurementError(f"{what}: trim step from code {code} to {code + 1} reads {step:.4g} LSB, "
                                   f"outside {low} to {high} LSB")


def parameters(points, vdda):
    """Model parameters from the DC points, checked for range."""
    calibration = [point(points, ("cal", cell, cell % CELLS + 1, code, 1))
                   for cell in range(1, CELLS + 1) for code in range(TRIM_CODES)]
    expected = len(calibration) + CELLS + 3 * len(BINARY_BITS)
    if len(points) != expected:
        raise MeasurementError(f"{len(points)} DC points, expected {expected}")

    reference = np.array([row["i(vref)"] for row in calibration])
    mirror = np.array([row["i(vcal_mirror)"] for row in calibration])
    level = calibration[0]["v(outp)"]
    ref_level = float(np.mean([row["v(ref)"] for row in calibration]))
    # the binary section never moves, so the reference must read the same at every point
    if np.ptp(reference) > 1e-4 * np.mean(reference):
        raise MeasurementError(f"REF current spreads {np.ptp(reference) * 1e9:.3g} nA over the calibration points")

    result = {
        "vdda": vdda,
        "level": level,
        "ref_level": ref_level,
        "load_resistance": LOAD_RESISTANCE,
        "load_capacitance": LOAD_CAPACITANCE,
        "mirror_ratio": positive(float(np.mean(mirror / reference)), "mirror ratio", 0.9, 1.1),
        "reference": positive(float(np.mean(reference)), "REF current", 28 * I_LSB, 36 * I_LSB),
        "unary_cal": {}, "unary_out": {}, "unary_conductance": {},
        "binary_ref": {}, "binary_out": {}, "binary_conductance": {},
    }
    for cell in range(1, CELLS + 1):
        previous = cell - 1 if cell > 1 else CELLS
        cal = [point(points, ("cal", cell, cell % CELLS + 1, code, 1))["i(vcal_array)"] for code in range(TRIM_CODES)]
        out = [point(points, ("cal", previous, cell, code, 1))["i(voutp)"] for code in range(TRIM_CODES)]
        top = point(points, ("out", 0, cell, 8, 2))
        for value in cal + out:
            positive(value, f"unary cell {cell}", 28 * I_LSB, 36 * I_LSB)
        check_trim_steps(cal, f"unary cell {cell} into CAL")
        check_trim_steps(out, f"unary cell {cell} into OUTP")
        result["unary_cal"][cell] = cal
        result["unary_out"][cell] = out
        result["unary_conductance"][cell] = (top["i(voutp)"] - out[8]) / (top["v(outp)"] - level)
    for bit in BINARY_BITS:
        index = BINARY_INDEX[bit]
        middle, top, at_ref = (point(points, ("out", 0, index, 8, level_index)) for level_index in (1, 2, 3))
        weight = 2 ** bit * I_LSB
        result["binary_out"][bit] = positive(middle["i(voutp)"], f"binary bit {bit}", 0.8 * weight, 1.2 * weight)
        result["binary_ref"][bit] = positive(at_ref["i(voutp)"], f"binary bit {bit} at REF", 0.8 * weight, 1.2 * weight)
        result["binary_conductance"][bit] = (top["i(voutp)"] - middle["i(voutp)"]) / (top["v(outp)"] - middle["v(outp)"])
    # the extra LSB reaches REF alone only together with the binary section
    extra = result["reference"] - sum(result["binary_ref"].values())
    result["extra_ref"] = positive(extra, "extra LSB on REF", 0.5 * I_LSB, 1.5 * I_LSB)
    for name in ("unary_conductance", "binary_conductance"):
        for key, value in result[name].items():
            positive(value, f"{name} {key}", -1e-9, 1e-5)
    return result


def parameter_text(values):
    lines = [f"{name} {values[name]:.12e}" for name in ("vdda", "level", "load_resistance", "load_capacitance",
                                                        "mirror_ratio")]
    for cell in range(1, CELLS + 1):
        lines.append(f"unary_cal {cell} " + " ".join(f"{value:.12e}" for value in values["unary_cal"][cell]))
        lines.append(f"unary_out {cell} " + " ".join(f"{value:.12e}" for value in values["unary_out"][cell]))
        lines.append(f"unary_conductance {cell} {values['unary_conductance'][cell]:.12e}")
    for bit in BINARY_BITS:
        for name in ("binary_ref", "binary_out", "binary_conductance"):
            lines.append(f"{name} {bit} {values[name][bit]:.12e}")
    lines += [f"extra_ref {values['extra_ref']:.12e}", "end"]
    return "\n".join(lines) + "\n"


def read_model_output(path):
    """Trims, both sweeps and the tone record of one model run, every line checked."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise MeasurementError(f"{path}: the model wrote nothing")
    result = {"trim": {}, "sweep": {}, "raw": {}, "code": {}, "tone": {}, "average": {}, "rdy_cycles": None}
    ended = False
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise MeasurementError(f"{path}:{number}: text after the end line")
        try:
            kind = words[0]
            if kind == "end" and len(words) == 1:
                ended = True
            elif kind == "rdy_cycles" and len(words) == 2:
                result["rdy_cycles"] = int(words[1])
            elif kind == "trim" and len(words) == 3:
                result["trim"][int(words[1])] = int(words[2])
            elif kind in ("sweep", "raw") and len(words) == 3:
                result[kind][int(words[1])] = float(words[2])
            elif kind == "tone" and len(words) == 5:
                sample = int(words[1])
                result["code"][sample] = int(words[2])
                result["tone"][sample] = float(words[3])
                result["average"][sample] = float(words[4])
            else:
                raise ValueError(kind)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled line {line[:60]!r}") from None
    if not ended:
        raise MeasurementError(f"{path}: no end line, the model stopped early")
    checks = [("trim", range(1, CELLS + 1)), ("sweep", range(256)), ("raw", range(256)), ("tone", range(TONE_SAMPLES))]
    for kind, keys in checks:
        if sorted(result[kind]) != list(keys):
            raise MeasurementError(f"{path}: {kind} holds {len(result[kind])} entries, expected {len(keys)}")
    values = [value for kind in ("sweep", "raw", "tone", "average") for value in result[kind].values()]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: an output is not finite")
    if any(not 0 <= code < TRIM_CODES for code in result["trim"].values()):
        raise MeasurementError(f"{path}: a trim code lies outside 0 to 15")
    if any(not 0 <= code < 256 for code in result["code"].values()):
        raise MeasurementError(f"{path}: a tone code lies outside 0 to 255")
    if result["rdy_cycles"] is None:
        raise MeasurementError(f"{path}: no RDY cycle count")
    return result


def figures(output, values):
    inl, lsb = endpoint_inl(output["sweep"])
    inl_code, inl_error = worst(inl)
    raw_inl, _ = endpoint_inl(output["raw"])
    _, raw_error = worst(raw_inl)
    tone = [output["tone"][sample] for sample in range(TONE_SAMPLES)]
    average = [output["average"][sample] for sample in range(TONE_SAMPLES)]
    steps = [(cal[-1] - cal[0]) / (TRIM_CODES - 1) for cal in values["unary_cal"].values()]
    result = {
        "inl_lsb": abs(inl_error),
        "inl_code": inl_code,
        "inl_raw_lsb": abs(raw_error),
        "sfdr_dbc": sfdr(tone, TONE_CYCLES),
        "sfdr_average_dbc": sfdr(average, TONE_CYCLES),
        "lsb_mv": lsb * 1e3,
        "ref_lsb": values["reference"] * values["mirror_ratio"] / I_LSB,
        "mirror_err_pct": (values["mirror_ratio"] - 1) * 100,
        "step_lsb": float(np.mean(steps)) / I_LSB,
        "rdy_us": output["rdy_cycles"] * 0.05,
    }
    for cell in range(1, CELLS + 1):
        result[f"trim{cell}"] = output["trim"][cell]
    return result


def run_model(folder, values, model=MODEL, arguments=()):
    """Runs the model on the given parameters in folder and returns what it wrote."""
    folder = Path(folder)
    if not Path(model).exists():
        raise MeasurementError(f"no model binary at {model}; run make all")
    (folder / "model.params").write_text(parameter_text(values))
    (folder / "model.out").unlink(missing_ok=True)
    done = subprocess.run([str(Path(model).resolve()), f"+params={folder / 'model.params'}",
                           f"+out={folder / 'model.out'}", *arguments], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"the model failed (exit code {done.returncode}); see {folder / 'model.log'}")
    return read_model_output(folder / "model.out")


def dc_parameters(folder, header, netlist, vdda):
    """Runs the DC deck in folder and returns the model parameters from its points."""
    folder = Path(folder)
    (folder / "points.dat").unlink(missing_ok=True)
    try:
        run_ngspice(deck_text(header, netlist), folder / "model_dc", minutes=10)
    except SimulationError as error:
        raise MeasurementError(str(error)) from None
    return parameters(read_points(folder / "points.dat"), vdda)


def run(folder, header, netlist, vdda, model=MODEL):
    if not Path(model).exists():
        raise MeasurementError(f"no model binary at {model}; run make all")
    values = dc_parameters(folder, header, netlist, vdda)
    return figures(run_model(folder, values, model), values)


def command_bench(name, run_bench):
    """Runs a command bench in $SIGNOFF_DIR and prints its figures as "name = value" lines."""
    try:
        environment = {key: os.environ[f"SIGNOFF_{key}"] for key in ("DIR", "HEADER", "NETLIST", "VDD")}
    except KeyError as error:
        print(f"error: {name}: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        result = run_bench(environment["DIR"], environment["HEADER"], environment["NETLIST"], float(environment["VDD"]))
    except MeasurementError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{name}: ngspice and the model took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", file=sys.stderr)
    return 0


def main():
    return command_bench("model", run)


if __name__ == "__main__":
    sys.exit(main())
