"""Model against transistors at the 32 spread codes of the codes bench, first with every trim at mid code
and then with the trims that the model's search chose.

A command bench: the transistor run is tb/agree.sp around the core fixture, the model is fed from the DC
points of tb/model_dc.sp in the same run folder, and both read the same extracted array.
"""

import resource
import sys
from pathlib import Path

from grovedac import model, stimulus
from grovedac.measure import MeasurementError, read_waveform, window_average, worst
from grovedac.spice import SimulationError, run_ngspice

I_LSB = 5e-6
CELLS = 7
TRIM_BITS = 4
MID_TRIM = 8
ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tb" / "core_fixture.sp"
DECK = ROOT / "tb" / "agree.sp"
LEVELS = [ROOT / "spice" / "grovedac.sp", ROOT / "spice" / "grovedac_core.sp"]

# one CLK pulse a code, held for two periods; the window opens after the falling edge has rung out
# and closes before the data of the next code moves, 2.5 ns ahead of its edge
HOLD = 2
WINDOW = (4.0e-9, 7.25e-9)
PREAMBLE = [0, 0]
SETTLE = 16
SPACER = [0, 0]

# the cell whose current both decks report: code 32 against code 0 moves unary cell 1 alone
CHECKED_CELL = 1
CHECKED_CODE = 32


def raw_codes():
    return sorted(stimulus.spread_codes() + [CHECKED_CODE])


def calibrated_codes():
    return stimulus.spread_codes()


def sequence():
    """Code of every sample, the samples that CLK latches, and the first sample after the trims change.

    Two pulses resolve the latches from the operating point, and VBN then recovers from their kick
    while the clock rests. After that each code gets one pulse and a quiet second period.
    """
    codes = list(PREAMBLE) + [PREAMBLE[-1]] * SETTLE
    pulses = list(range(len(PREAMBLE)))
    starts = {"raw": [], "calibrated": []}

    def hold(code, phase=None):
        if phase:
            starts[phase].append((code, len(codes)))
        pulses.append(len(codes))
        codes.extend([code] * HOLD)

    for code in raw_codes():
        hold(code, "raw")
    switch = len(codes)
    for code in SPACER:
        hold(code)
    for code in calibrated_codes():
        hold(code, "calibrated")
    return codes, pulses, switch, starts


def stop_time():
    codes, _, _, _ = sequence()
    return stimulus.edge_time(len(codes))


def trim_levels(trims):
    """Trim pin levels (0 or 1), TRIM27 first, from the code of each cell 1 to 7."""
    if sorted(trims) != list(range(1, CELLS + 1)):
        raise MeasurementError(f"trim codes for cells {sorted(trims)}, expected 1 to {CELLS}")
    bits = []
    for pin in range(CELLS * TRIM_BITS - 1, -1, -1):
        code = trims[pin // TRIM_BITS + 1]
        if not 0 <= code < 2 ** TRIM_BITS:
            raise MeasurementError(f"trim code {code} of cell {pin // TRIM_BITS + 1} lies outside 0 to 15")
        bits.append((code >> (pin % TRIM_BITS)) & 1)
    return bits


def write_tables(folder, trims):
    """Data, clock and trim tables of the transistor run, in folder."""
    codes, pulses, switch, _ = sequence()
    end = stimulus.edge_time(len(codes))
    stimulus.write_table(folder / "agree_data.txt", codes)
    gaps = [(stimulus.edge_time(sample), stimulus.edge_time(sample) + stimulus.PERIOD / 2)
            for sample in range(len(codes)) if sample not in pulses]
    stimulus.write_rows(folder / "agree_clock.txt", stimulus.clock_table(end, gaps))

    # the trims change after the falling edge of the spacer's first pulse
    at = stimulus.edge_time(switch) + WINDOW[0]
    mid, calibrated = trim_levels({cell: MID_TRIM for cell in range(1, CELLS + 1)}), trim_levels(trims)
    rows = [(0.0, mid), (at - stimulus.EDGE / 2, mid), (at + stimulus.EDGE / 2, calibrated), (end, calibrated)]
    stimulus.write_rows(folder / "agree_trims.txt", rows)


def statements(lines):
    """Lines grouped into SPICE statements, each with its continuation lines."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def name(statement):
    words = statement[0].split()
    return words[0].lower() if words else ""


def deck_text(header, netlist):
    """agree.sp with the run's models and cells, the levels above the cells and the fixture's sources.

    The fixture's own includes of the cells are dropped, because the run's netlist holds them. Its
    instance of the core is replaced in place by the deck's, whose trims have their own nodes, so the
    core still comes ahead of every other device, and its running clock gives way to the deck's pulses.
    """
    title, *body = DECK.read_text().split("\n")
    body = statements(body)
    instance = [statement for statement in body if name(statement) == "xdut"]
    fixture = statements(FIXTURE.read_text().split("\n"))
    if len(instance) != 1 or sum(name(statement) == "xdut" for statement in fixture) != 1:
        raise MeasurementError("the deck and the fixture must each hold one instance xdut")
    if not any(name(statement) == "vclock" for statement in fixture):
        raise MeasurementError("the fixture has no clock source vclock to replace")
    merged = []
    for statement in fixture:
        if name(statement) == "xdut":
            merged += instance[0]
        elif name(statement) != "vclock" and name(statement) != ".include":
            merged += statement
    rest = [line for statement in body if name(statement) != "xdut" for line in statement]
    levels = [f".include {path}" for path in LEVELS]
    text = "\n".join([title, f".include {header}", f".include {netlist}", *levels, *merged, *rest])
    return text.replace("$ROOT", str(ROOT)).replace("$STOP", f"{stop_time():.6e}")


def transistor_levels(folder):
    """Differential output current (OUTP less OUTN) of each held code, by trim set and code."""
    wave = read_waveform(folder / "agree.dat", ["i(vloadp)", "i(vloadn)"])
    difference = wave["i(vloadp)"] - wave["i(vloadn)"]
    _, _, _, starts = sequence()
    levels = {}
    for phase, held in starts.items():
        levels[phase] = {}
        for code, sample in held:
            edge = stimulus.edge_time(sample)
            levels[phase][code] = window_average(wave["time"], difference, edge + WINDOW[0], edge + WINDOW[1])
    return levels


def model_levels(output, codes, sweep="raw"):
    """Differential output current of one of the model's sweeps (raw has every trim at code 8).

    The model writes OUTN less OUTP in volts across 250 ohm loads, which is the current of OUTP less OUTN
    times 250 ohm.
    """
    return {code: output[sweep][code] / model.LOAD_RESISTANCE for code in codes}


def compare(transistors, modelled):
    """Worst difference in LSB (two I_LSB of differential current) and its code, the gain error and the
    residual once the model's endpoints are moved onto the transistors'."""
    if sorted(transistors) != sorted(modelled):
        raise MeasurementError("the model and the transistors hold different codes")
    low, high = min(transistors), max(transistors)
    span = transistors[high] - transistors[low]
    if span <= 0:
        raise MeasurementError(f"the transistor output does not rise from code {low} to code {high}")
    modelled_span = modelled[high] - modelled[low]
    if modelled_span <= 0:
        raise MeasurementError(f"the model output does not rise from code {low} to code {high}")
    errors = {code: (modelled[code] - transistors[code]) / (2 * I_LSB) for code in transistors}
    code, error = worst(errors)

    scale = span / modelled_span
    matched = {code: transistors[low] + (modelled[code] - modelled[low]) * scale for code in transistors}
    residuals = {code: (matched[code] - transistors[code]) / (2 * I_LSB) for code in transistors}
    residual_code, residual = worst(residuals)
    return {"err_lsb": abs(error), "err_code": code, "err_signed_lsb": error,
            "gain_err_pct": (modelled_span / span - 1) * 100, "gain_err_lsb": (modelled_span - span) / (2 * I_LSB),
            "residual_lsb": abs(residual), "residual_code": residual_code,
            "fs_transistor_ma": span / 2 * 1e3, "fs_model_ma": modelled_span / 2 * 1e3}


def checked_cell(transistors, values):
    """Unary cell 1 at trim code 8 as the DC deck read it, and as the transistor run gives it from the
    step of code 0 to code 32, which moves that cell alone from OUTN to OUTP."""
    for code in (0, CHECKED_CODE):
        if code not in transistors:
            raise MeasurementError(f"code {code} is not held at mid code")
    direct = values["unary_out"][CHECKED_CELL][MID_TRIM]
    stepped = (transistors[CHECKED_CODE] - transistors[0]) / 2
    return {"cell_dc_ua": direct * 1e6, "cell_core_ua": stepped * 1e6, "cell_diff_lsb": abs(stepped - direct) / I_LSB}


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, header, netlist, vdda):
    folder = Path(folder)
    started = child_seconds()
    (folder / "points.dat").unlink(missing_ok=True)
    try:
        run_ngspice(model.deck_text(header, netlist), folder / "model_dc", minutes=10)
    except SimulationError as error:
        raise MeasurementError(str(error)) from None
    values = model.parameters(model.read_points(folder / "points.dat"), vdda)
    output = model.run_model(folder, values)
    modelled = child_seconds()

    write_tables(folder, output["trim"])
    (folder / "agree.dat").unlink(missing_ok=True)
    try:
        run_ngspice(deck_text(header, netlist), folder / "agree", minutes=30)
    except SimulationError as error:
        raise MeasurementError(str(error)) from None
    levels = transistor_levels(folder)
    print(f"agree: DC deck and model {modelled - started:.1f} CPU seconds, transient {child_seconds() - modelled:.1f}",
          file=sys.stderr)

    raw = {code: level for code, level in levels["raw"].items() if code in calibrated_codes()}
    result = compare(raw, model_levels(output, raw))
    calibrated = compare(levels["calibrated"], model_levels(output, levels["calibrated"], "sweep"))
    result.update({f"cal_{key}": value for key, value in calibrated.items()})
    result.update(checked_cell(levels["raw"], values))
    for cell in range(1, CELLS + 1):
        result[f"trim{cell}"] = output["trim"][cell]
    return result


def main():
    return model.command_bench("agree", run)


if __name__ == "__main__":
    sys.exit(main())
