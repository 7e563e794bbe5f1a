"""Figures of the transistor benches, from the waveforms that their decks write.

Run as `python -m grovedac.benches BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
Prints "name = value" lines and exits non-zero when a figure cannot be measured.
"""

import os
import sys
from pathlib import Path

import numpy as np

from grovedac import stimulus
from grovedac.spice import SimulationError, read_columns
from grovedac.measure import MeasurementError, boxcar, endpoint_inl, read_waveform, settle_time, window_average, worst

I_LSB = 5e-6


def held_levels(wave, vector, codes, hold, first_sample=0, periods=1):
    """Output averaged over the last whole CLK periods of each hold, by code (a code held twice keeps its last)."""
    levels = {}
    for start in range(0, len(codes), hold):
        sample = first_sample + start
        stop = stimulus.edge_time(sample + hold)
        levels[codes[start]] = window_average(wave["time"], wave[vector], stop - periods * stimulus.PERIOD, stop)
    return levels


def codes_figures(folder):
    wave = read_waveform(folder / "codes.dat", ["i(vloadp)"])
    levels = held_levels(wave, "i(vloadp)", stimulus.codes_measured(), stimulus.CODES_HOLD, len(stimulus.PREAMBLE))
    inl, lsb = endpoint_inl(levels)
    code, error = worst(inl)
    return {
        "err_lsb": abs(error),
        "err_code": code,
        "fs_ma": (levels[255] - levels[0]) * 1e3,
        "lsb_ua": lsb * 1e6,
    }


def carry_figures(folder):
    """Differential output after each 127/128 step, within the clock period that follows the edge.

    The final value is the mean over the next whole period, which averages the feedthrough of the
    re-clocking edge. One LSB is 2 I_LSB differentially.
    """
    wave = read_waveform(folder / "carry.dat", ["i(vloadp)", "i(vloadn)"])
    time, output = wave["time"], wave["i(vloadp)"] - wave["i(vloadn)"]
    codes = stimulus.carry_sequence()
    start = len(stimulus.PREAMBLE) + stimulus.CARRY_HOLD
    worst_time, steps = 0.0, []
    for sample in range(start, len(codes)):
        if codes[sample] == codes[sample - 1]:
            continue
        edge = stimulus.edge_time(sample)
        final = window_average(time, output, edge + stimulus.PERIOD, edge + 2 * stimulus.PERIOD)
        before = window_average(time, output, edge - stimulus.PERIOD, edge)
        inside = time <= edge + stimulus.PERIOD
        worst_time = max(worst_time, settle_time(time[inside], output[inside], edge, final, I_LSB))
        steps.append(abs(final - before) / (2 * I_LSB))
    if not steps:
        raise MeasurementError("no 127/128 step in the carry sequence")
    return {"t_settle_ns": worst_time * 1e9, "step_lsb": min(steps)}


def startup_figures(folder):
    wave = read_waveform(folder / "startup.dat", ["i(vloadp)", "v(rdy)", "v(vdda)"])
    time, current = wave["time"], wave["i(vloadp)"]
    supply = float(np.median(wave["v(vdda)"]))

    # settled full scale, taken just before the steps
    steps_at = stimulus.edge_time(stimulus.startup_steps_start())
    full_scale = window_average(time, current, steps_at - 20 * stimulus.PERIOD, steps_at)

    # output averaged over one CLK period, so that clock feedthrough does not count as error
    ends, mean = boxcar(time, current, stimulus.PERIOD, stimulus.PERIOD / 10)

    def ready_time(after, before):
        window = (time >= after) & (time <= before)
        high = np.nonzero(wave["v(rdy)"][window] > supply / 2)[0]
        if len(high) == 0:
            raise MeasurementError(f"RDY never rose between {after * 1e6:.3f} and {before * 1e6:.3f} us")
        return time[window][high[0]]

    def enabled_time(start, stop):
        cold = (ends >= start - stimulus.PERIOD / 10) & (ends <= stop)
        settled = settle_time(ends[cold], mean[cold], start, full_scale, I_LSB)
        return max(settled, ready_time(start, stop) - start)

    cold = enabled_time(stimulus.STARTUP_EN, steps_at)
    warm = enabled_time(stimulus.STARTUP_WAKE_AT, stimulus.STARTUP_END)

    # unary cells from the steps of 32 codes
    first = stimulus.startup_steps_start()
    levels = held_levels(wave, "i(vloadp)", [code for code in stimulus.STARTUP_STEPS
                                             for _ in range(stimulus.STARTUP_STEP_HOLD)],
                         stimulus.STARTUP_STEP_HOLD, first, periods=2)
    inl, lsb = endpoint_inl(levels)
    cells = [(levels[32 * cell] - levels[32 * (cell - 1)]) / lsb for cell in range(1, 8)]
    _, inl_worst = worst(inl)

    # trim codes, read by the deck after the steps
    try:
        trims = read_columns(folder / "trims.dat")
        bits = [trims[f"trim{bit}"][0] > supply / 2 for bit in range(28)]
    except (SimulationError, KeyError) as error:
        raise MeasurementError(f"trim codes: {error}") from None
    figures = {
        "t_cold_us": cold * 1e6,
        "t_warm_ns": warm * 1e9,
        "spread_lsb": max(cells) - min(cells),
        "inl_steps_lsb": abs(inl_worst),
        "fs_ua": full_scale * 1e6,
    }
    for cell in range(7):
        figures[f"code{cell + 1}"] = sum(bits[4 * cell + bit] << bit for bit in range(4))
        figures[f"cell{cell + 1}_lsb"] = cells[cell]
    return figures


BENCHES = {"codes": codes_figures, "carry": carry_figures, "startup": startup_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python -m grovedac.benches {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
