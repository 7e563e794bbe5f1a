"""Model against transistors at the 32 spread codes of the codes bench, trims at mid code.

A command bench: the transistor run is tb/agree.sp around the core fixture, the model is fed from
the DC points of tb/model_dc.sp in the same run folder, and both read the same extracted array.
"""

import sys
from pathlib import Path

from grovedac import model, stimulus
from grovedac.benches import held_levels
from grovedac.measure import MeasurementError, read_waveform, worst
from grovedac.spice import SimulationError, run_ngspice

I_LSB = 5e-6
ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tb" / "core_fixture.sp"
DECK = ROOT / "tb" / "agree.sp"
LEVELS = [ROOT / "spice" / "grovedac.sp", ROOT / "spice" / "grovedac_core.sp"]


def deck_text(header, netlist):
    """agree.sp with the run's models and cells, the levels above the cells and the fixture's sources.

    The fixture's own includes of the cells are dropped, because the run's netlist holds them.
    """
    title, *body = DECK.read_text().split("\n")
    fixture = [line for line in FIXTURE.read_text().split("\n") if not line.lower().startswith(".include")]
    levels = [f".include {path}" for path in LEVELS]
    text = "\n".join([title, f".include {header}", f".include {netlist}", *levels, *fixture, *body])
    return text.replace("$ROOT", str(ROOT))


def transistor_levels(folder):
    """Differential output current (OUTP less OUTN) at each spread code, over the end of its hold."""
    wave = read_waveform(folder / "agree.dat", ["i(vloadp)", "i(vloadn)"])
    wave["difference"] = wave["i(vloadp)"] - wave["i(vloadn)"]
    return held_levels(wave, "difference", stimulus.codes_measured(), stimulus.CODES_HOLD, len(stimulus.PREAMBLE))


def model_levels(output, codes):
    """Differential output current of the model's sweep with every trim at code 8.

    The model writes OUTN less OUTP in volts across 250 ohm loads, which is the current of OUTP less OUTN
    times 250 ohm.
    """
    return {code: output["raw"][code] / model.LOAD_RESISTANCE for code in codes}


def compare(transistors, modelled):
    """Worst difference in LSB (two I_LSB of differential current) and its code."""
    if sorted(transistors) != sorted(modelled):
        raise MeasurementError("the model and the transistors hold different codes")
    span = transistors[255] - transistors[0]
    if span <= 0:
        raise MeasurementError("the transistor output does not rise from code 0 to code 255")
    if modelled[255] - modelled[0] <= 0:
        raise MeasurementError("the model output does not rise from code 0 to code 255")
    errors = {code: (modelled[code] - transistors[code]) / (2 * I_LSB) for code in transistors}
    code, error = worst(errors)
    return {"err_lsb": abs(error), "err_code": code, "err_signed_lsb": error,
            "fs_transistor_ma": span / 2 * 1e3, "fs_model_ma": (modelled[255] - modelled[0]) / 2 * 1e3}


def run(folder, header, netlist, vdda):
    folder = Path(folder)
    try:
        run_ngspice(deck_text(header, netlist), folder / "agree", minutes=30)
    except SimulationError as error:
        raise MeasurementError(str(error)) from None
    transistors = transistor_levels(folder)

    (folder / "points.dat").unlink(missing_ok=True)
    try:
        run_ngspice(model.deck_text(header, netlist), folder / "model_dc", minutes=10)
    except SimulationError as error:
        raise MeasurementError(str(error)) from None
    values = model.parameters(model.read_points(folder / "points.dat"), vdda)
    output = model.run_model(folder, values)
    return compare(transistors, model_levels(output, transistors))


def main():
    return model.command_bench("agree", run)


if __name__ == "__main__":
    sys.exit(main())
