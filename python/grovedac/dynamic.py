"""The dynamic bench: the model's tone with each cell switched at its own delay from the datapath deck."""

import sys
from pathlib import Path

import numpy as np

from grovedac import model
from grovedac.measure import MeasurementError, read_waveform, sfdr
from grovedac.spice import SimulationError, run_ngspice

DATAPATH = Path("tb/datapath.sp")
SAMPLE_PERIOD = 5e-9

# driver of each cell in the datapath deck, with the cell it steers
SWITCHES = {**{f"t{cell}": ("unary", cell) for cell in range(1, model.CELLS + 1)},
            **{f"b{bit}": ("binary", bit) for bit in model.BINARY_BITS}}

# The deck's clock edges at 6 and 11 ns latch code 255 after 0 and code 0 after 255, so every
# cell rises at the first and falls at the second. The run stops once both are through.
RISING_EDGE = 6e-9
FALLING_EDGE = 11e-9
WINDOW = 2e-9
STOP = "13.5n"


def datapath_text(header, netlist, template=DATAPATH):
    """The datapath deck's circuit and stimulus on the run's models and cells, saving the driver outputs."""
    lines = Path(template).read_text().split("\n")
    if ".control" not in lines:
        raise MeasurementError(f"{template}: no .control line")
    circuit = [line for line in lines[1:lines.index(".control")]
               if not line.lower().startswith((".include", ".param vdd", ".tran"))]
    nodes = " ".join(f"op{name} on{name}" for name in SWITCHES)
    vectors = " ".join(f"v(op{name}) v(on{name})" for name in SWITCHES)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *circuit, f".tran 5p {STOP}",
                      ".control", "set wr_vecnames", "set wr_singlescale", f"save {nodes}", "run",
                      f"wrdata crossings.dat {vectors}", ".endc", ".end", ""])


def crossing(time, difference, start, rising):
    """The one time in [start, start + WINDOW] at which difference passes zero, in the given direction."""
    inside = np.nonzero((time >= start) & (time <= start + WINDOW))[0]
    if len(inside) < 2 or time[-1] < start + WINDOW:
        raise MeasurementError(f"the run does not cover {start * 1e9:.3g} to {(start + WINDOW) * 1e9:.3g} ns")
    values = difference[inside]
    changes = np.nonzero(np.signbit(values[:-1]) != np.signbit(values[1:]))[0]
    if len(changes) != 1:
        raise MeasurementError(f"{len(changes)} crossings after the edge at {start * 1e9:.3g} ns, expected one")
    index = changes[0]
    if (values[index + 1] > values[index]) != rising:
        raise MeasurementError(f"the crossing after {start * 1e9:.3g} ns runs the wrong way")
    first, second = inside[index], inside[index + 1]
    fraction = -difference[first] / (difference[second] - difference[first])
    return float(time[first] + fraction * (time[second] - time[first]))


def switching_delays(path):
    """Delay of each driver's crossing (OP against ON) after the clock edge, rising and falling, in seconds."""
    names = [f"v({side}{name})" for name in SWITCHES for side in ("op", "on")]
    wave = read_waveform(path, names)
    delays = {}
    for name in SWITCHES:
        difference = wave[f"v(op{name})"] - wave[f"v(on{name})"]
        try:
            rise = crossing(wave["time"], difference, RISING_EDGE, True) - RISING_EDGE
            fall = crossing(wave["time"], difference, FALLING_EDGE, False) - FALLING_EDGE
        except MeasurementError as error:
            raise MeasurementError(f"{path}: driver {name}: {error}") from None
        delays[name] = (rise, fall)
    return delays


def is_on(name, code):
    kind, index = SWITCHES[name]
    return code >> 5 >= index if kind == "unary" else bool(code >> index & 1)


def skew_error(codes, currents, delays, resistance=model.LOAD_RESISTANCE, period=SAMPLE_PERIOD):
    """Error of each sample's average of OUTN less OUTP from the cells' own switching delays, in volts.

    A cell that steers its current onto OUTP late by d, against the mean delay of every cell and edge,
    leaves the differential output short by twice its current times the load for d, and one that
    leaves OUTP late leaves it high. The record is periodic, so the first sample follows the last.
    """
    codes = list(codes)
    if missing := set(SWITCHES) - set(currents) | set(SWITCHES) - set(delays):
        raise MeasurementError(f"no current or delay for {', '.join(sorted(missing))}")
    reference = np.mean([delay for name in SWITCHES for delay in delays[name]])
    error = np.zeros(len(codes))
    for sample, code in enumerate(codes):
        previous = codes[sample - 1]
        for name in SWITCHES:
            now, before = is_on(name, code), is_on(name, previous)
            if now != before:
                rise, fall = delays[name]
                late = (rise if now else fall) - reference
                error[sample] += (-1 if now else 1) * 2 * resistance * currents[name] * late / period
    return error


def cell_currents(values, trims):
    """Current of each cell into OUTP, the unary cells at their calibrated trim codes."""
    currents = {}
    for name, (kind, index) in SWITCHES.items():
        if kind == "unary":
            currents[name] = values["unary_out"][index][trims[index]]
        else:
            currents[name] = values["binary_out"][index]
    return currents


def run(folder, header, netlist, vdda, model_binary=model.MODEL):
    """SFDR of the model's 4096-sample, 389-cycle tone with each cell's switching delay and skew.

    The datapath deck (schematic clock buffer, decoder and twelve latch-and-drivers, each into one
    switch pair with its wire, a 160 uA tail and a drain held at mid-scale) runs at the bench's corner
    to 13.5 ns. Each driver's delay is the time from the clock edge to the crossing of its two outputs,
    once for the edge that turns every cell onto OUTP (0 to 255) and once for the edge that turns every
    cell off (255 to 0). The model's DC deck and the model then run as in the model bench, and the
    tone's sample averages (OUTN less OUTP through the 250 ohm and 0.5 pF loads) take each sample's
    area error: for every cell that switches into that sample, twice its current times the load times
    its delay less the mean of all 24 delays, over the 5 ns period. A delay common to every cell and
    edge only delays the tone, so the mean is taken out.

    The estimate includes the skew between the drivers' crossings along the clock trunk and the
    difference between a cell's rising and falling crossing. It leaves out the shape of each transition
    (both switches partly on near the crossing), charge that the switch gates couple into the outputs
    and the tail nodes (glitch charge), clock feedthrough, the settling of each cell's tail and cascode
    node, any delay that depends on the code or on how many cells switch at once (the delays come from
    the all-switch edges, on ideal supplies, with every driver loaded alike), and the wiring of the
    drawn array between the drivers and the switches. The spectrum is that of the sample averages, so
    the spurs are weighted as a 5 ns boxcar sees them.
    """
    folder = Path(folder)
    if not Path(model_binary).exists():
        raise MeasurementError(f"no model binary at {model_binary}; run make all")
    (folder / "crossings.dat").unlink(missing_ok=True)
    try:
        run_ngspice(datapath_text(header, netlist), folder / "datapath", minutes=10)
    except SimulationError as error:
        raise MeasurementError(str(error)) from None
    delays = switching_delays(folder / "crossings.dat")

    values = model.dc_parameters(folder, header, netlist, vdda)
    output = model.run_model(folder, values, model_binary)
    samples = range(model.TONE_SAMPLES)
    codes = [output["code"][sample] for sample in samples]
    average = np.array([output["average"][sample] for sample in samples])
    error = skew_error(codes, cell_currents(values, output["trim"]), delays)

    rises = [rise for rise, _ in delays.values()]
    falls = [fall for _, fall in delays.values()]
    every = rises + falls
    return {
        "sfdr_dbc": sfdr(average + error, model.TONE_CYCLES),
        "sfdr_average_dbc": sfdr(average, model.TONE_CYCLES),
        "sfdr_static_dbc": sfdr([output["tone"][sample] for sample in samples], model.TONE_CYCLES),
        "delay_ns": float(np.mean(every)) * 1e9,
        "skew_ps": (max(every) - min(every)) * 1e12,
        "rise_fall_ps": float(np.mean(rises) - np.mean(falls)) * 1e12,
        "error_peak_uv": float(np.max(np.abs(error))) * 1e6,
    }


def main():
    return model.command_bench("dynamic", run)


if __name__ == "__main__":
    sys.exit(main())
