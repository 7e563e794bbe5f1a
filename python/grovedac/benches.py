"""Figures of the transistor benches, from the waveforms that their decks write.

Run as `python -m grovedac.benches BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
Prints "name = value" lines and exits non-zero when a figure cannot be measured.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from grovedac import stimulus
from grovedac.spice import SimulationError, read_columns
from grovedac.measure import (HOLD_MARGIN, MeasurementError, boxcar, endpoint_inl, held_average, hold_end,
                              read_waveform, rising_edges, settle_time, sfdr, window_average, worst)

I_LSB = 5e-6
CELLS = 7
TRIM_BITS = 4
DECISIONS = CELLS * TRIM_BITS

# far beyond the StrongARM's offset (latch_offset bench), and under half of one trim step (46 mV at tt)
DECISION_RESOLUTION = 20e-3

MIN_CARRY_STEP = 0.9


def held_levels(wave, vector, codes, hold, first_sample=0, periods=1):
    """Output averaged over whole CLK periods at the end of each hold, by code (a code held twice keeps its last)."""
    levels = {}
    for start in range(0, len(codes), hold):
        edge = stimulus.edge_time(first_sample + start + hold)
        levels[codes[start]] = held_average(wave["time"], wave[vector], edge, periods * stimulus.PERIOD)
    return levels


def next_change(codes, sample):
    """First sample after the given one that takes another code, or the end of the sequence."""
    return next((index for index in range(sample + 1, len(codes)) if codes[index] != codes[sample]), len(codes))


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

    The final value is the mean over the last whole period of the hold, which averages the feedthrough
    of the re-clocking edge. One LSB is 2 I_LSB differentially.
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
        final = held_average(time, output, stimulus.edge_time(next_change(codes, sample)), stimulus.PERIOD)
        before = held_average(time, output, edge, stimulus.PERIOD)
        inside = time <= edge + stimulus.PERIOD
        worst_time = max(worst_time, settle_time(time[inside], output[inside], edge, final, I_LSB))
        steps.append(abs(final - before) / (2 * I_LSB))
    if not steps:
        raise MeasurementError("no 127/128 step in the carry sequence")

    # a step that never leaves its band would read as settled at once
    if min(steps) < MIN_CARRY_STEP:
        raise MeasurementError(f"a 127/128 step moved the output by {min(steps):.3f} LSB, under {MIN_CARRY_STEP} LSB")
    return {"t_settle_ns": worst_time * 1e9, "step_lsb": min(steps)}


def tone_samples(folder):
    """Differential output averaged over each whole CLK period of the 256-sample record.

    A whole-period mean keeps the switching transients in the record, and the clock-to-output
    delay only mixes neighbouring samples, which is linear and adds no spur.
    """
    wave = read_waveform(folder / "tone.dat", ["i(vloadp)", "i(vloadn)"])
    output = wave["i(vloadp)"] - wave["i(vloadn)"]
    first = len(stimulus.long_tone_sequence()) - stimulus.LONG_TONE_SAMPLES
    return np.array([window_average(wave["time"], output, stimulus.edge_time(sample), stimulus.edge_time(sample + 1))
                     for sample in range(first, first + stimulus.LONG_TONE_SAMPLES)])


def tone_figures(folder):
    samples = tone_samples(folder)
    return {"sfdr_dbc": sfdr(samples, stimulus.LONG_TONE_CYCLES),
            "amplitude_ma": (samples.max() - samples.min()) / 2 * 1e3}


def model_tone_figures(folder):
    """SFDR of the model for the record of the tone bench, from its settled sweeps.

    The model's loads settle within a few percent of a sample period, so each sample of the record is
    the settled level of its code.
    """
    from grovedac import model
    output = model.read_model_output(folder / "model.out")
    codes = stimulus.tone_codes(stimulus.LONG_TONE_CYCLES, stimulus.LONG_TONE_SAMPLES)
    return {"sfdr_mid_code_dbc": sfdr([output["raw"][code] for code in codes], stimulus.LONG_TONE_CYCLES),
            "sfdr_calibrated_dbc": sfdr([output["sweep"][code] for code in codes], stimulus.LONG_TONE_CYCLES),
            "sfdr_codes_dbc": sfdr(np.array(codes, dtype=float), stimulus.LONG_TONE_CYCLES)}


def wake_times(wave, ends, mean, start, stop, full_scale, supply):
    """Output settled within 1 LSB of full scale, and RDY risen, both from start and before stop.

    ends and mean are the output averaged over one CLK period, so that clock feedthrough does not
    count as error.
    """
    time = wave["time"]
    span = (ends >= start - stimulus.PERIOD / 10) & (ends <= hold_end(stop))
    if np.count_nonzero(span) < 2:
        raise MeasurementError(f"no output between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    settled = settle_time(ends[span], mean[span], start, full_scale, I_LSB)

    window = (time >= start) & (time <= stop)
    rises, _ = rising_edges(time[window], wave["v(rdy)"][window], supply / 2)
    if wave["v(rdy)"][window][0] >= supply / 2:
        raise MeasurementError(f"RDY is already high at {start * 1e6:.3f} us")
    if len(rises) == 0:
        raise MeasurementError(f"RDY never rose between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return settled, rises[0] - start


PROFILE_WINDOWS = ["bias wait"] + [f"cell {cell} search" for cell in range(1, CELLS + 1)] + ["unary steps"]
COUNTER = re.compile(r"^Transient (timepoints|iterations|analysis time) = ([-+0-9.eE]+)\s*$", re.M)


def solver_profile(log):
    """Time points, Newton iterations and CPU seconds of each window, from the counters that the deck prints
    at the end of the bias wait, of each cell's search and of the run."""
    found = COUNTER.findall(log)
    if len(found) != 3 * len(PROFILE_WINDOWS):
        raise MeasurementError(f"{len(found)} solver counters in the log, {3 * len(PROFILE_WINDOWS)} expected")
    totals = []
    for index in range(0, len(found), 3):
        names = [name for name, _ in found[index:index + 3]]
        if names != ["timepoints", "iterations", "analysis time"]:
            raise MeasurementError(f"solver counters out of order: {names}")
        totals.append([float(value) for _, value in found[index:index + 3]])
    profile, before = [], [0.0, 0.0, 0.0]
    for window, total in zip(PROFILE_WINDOWS, totals):
        points, iterations, seconds = (now - then for now, then in zip(total, before))
        if points <= 0 or iterations < points or seconds < 0:
            raise MeasurementError(f"{window}: {points:.0f} points, {iterations:.0f} iterations, {seconds:.3g} s")
        profile.append({"window": window, "points": int(points), "iterations": int(iterations), "cpu_s": seconds})
        before = total
    return profile


def write_profile(path, profile):
    with open(path, "w") as handle:
        handle.write("window points iterations iterations_per_point cpu_s\n")
        for row in profile:
            handle.write(f"{row['window'].replace(' ', '_')} {row['points']} {row['iterations']} "
                         f"{row['iterations'] / row['points']:.2f} {row['cpu_s']:.1f}\n")


def startup_figures(folder):
    wave = read_waveform(folder / "startup.dat", ["i(vloadp)", "v(rdy)", "v(vdda)"])
    time, current = wave["time"], wave["i(vloadp)"]
    supply = float(np.median(wave["v(vdda)"]))

    # settled full scale, taken just before the steps
    steps_at = stimulus.edge_time(stimulus.startup_steps_start())
    full_scale = held_average(time, current, steps_at, 20 * stimulus.PERIOD)
    ends, mean = boxcar(time, current, stimulus.PERIOD, stimulus.PERIOD / 10)
    cold_settled, cold_ready = wake_times(wave, ends, mean, stimulus.STARTUP_EN, steps_at, full_scale, supply)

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
        "t_cold_us": max(cold_settled, cold_ready) * 1e6,
        "cold_rdy_margin_ns": (cold_ready - cold_settled) * 1e9,
        "spread_lsb": max(cells) - min(cells),
        "inl_steps_lsb": abs(inl_worst),
        "fs_ua": full_scale * 1e6,
    }
    for cell in range(CELLS):
        figures[f"code{cell + 1}"] = sum(bits[TRIM_BITS * cell + bit] << bit for bit in range(TRIM_BITS))
        figures[f"cell{cell + 1}_lsb"] = cells[cell]
    decisions = decision_trace(folder)
    write_trace(folder / "decisions.txt", decisions)
    figures.update(trace_figures(decisions))

    log = folder / "run.log"
    if not log.exists():
        raise MeasurementError(f"no ngspice log at {log}")
    profile = solver_profile(log.read_text(errors="replace"))
    write_profile(folder / "profile.txt", profile)
    figures["solver_cpu_min"] = sum(row["cpu_s"] for row in profile) / 60
    figures["solver_points"] = sum(row["points"] for row in profile)
    figures["search_iterations_per_point"] = max(row["iterations"] / row["points"] for row in profile[1:-1])
    return figures


def warm_figures(folder):
    """Both warm wake-ups of the warm bench, each judged against the full scale held before the first power-down.

    t_warm_ns and warm_rdy_margin_ns are the worse of the two wakes; the peak is the highest output
    averaged over one CLK period through either wake.
    """
    wave = read_waveform(folder / "warm.dat", ["i(vloadp)", "v(rdy)", "v(vdda)"])
    time, current = wave["time"], wave["i(vloadp)"]
    supply = float(np.median(wave["v(vdda)"]))
    full_scale = held_average(time, current, stimulus.WARM_HELD_UNTIL, stimulus.WARM_HELD)
    if full_scale < 255 * I_LSB / 2:
        raise MeasurementError(f"full scale before the power-down is {full_scale * 1e3:.4f} mA, not near 1.275 mA")
    ends, mean = boxcar(time, current, stimulus.PERIOD, stimulus.PERIOD / 10)

    figures = {}
    totals, margins, peaks = [], [], []
    for name, start, stop in stimulus.WARM_WAKES:
        settled, ready = wake_times(wave, ends, mean, start, stop, full_scale, supply)
        inside = (ends >= start) & (ends <= hold_end(stop))
        peak = float(np.max(mean[inside]))
        figures[f"t_warm_{name}_ns"] = max(settled, ready) * 1e9
        figures[f"warm_settled_{name}_ns"] = settled * 1e9
        figures[f"warm_rdy_{name}_ns"] = ready * 1e9
        totals.append(max(settled, ready))
        margins.append(ready - settled)
        peaks.append(peak)
    figures.update({
        "t_warm_ns": max(totals) * 1e9,
        "warm_rdy_margin_ns": min(margins) * 1e9,
        "warm_peak_ma": max(peaks) * 1e3,
        "warm_overshoot_pct": (max(peaks) / full_scale - 1) * 100,
        "fs_ua": full_scale * 1e6,
    })
    return figures


def decision_trace(folder):
    """Every search decision of the run: cell, trial code, V(CAL) - V(INTN) at the strobe and CMP as read.

    The trial code is held through the reset and the first half of the integration, and the code below it
    through the second half, so that the trial is judged half a step low.

    CMP is 1 when the mirrored reference has charged CAL above INTN, that is, when the cell is weaker than
    the reference. The controller sees CMP through its input inverter (cmp_b) and takes it at the CLK_CAL
    edge after the strobe.
    """
    wave = read_waveform(folder / "decisions.dat", ["v(clk_cal)", "v(xdut.xcore.cal)", "v(xdut.xcore.intn)",
                                                     "v(xdut.strobe)", "v(xdut.cmp_b)"])
    search = read_waveform(folder / "search.dat", [f"sel{cell}" for cell in range(CELLS)] +
                           [f"trim{bit}" for bit in range(DECISIONS)])
    time, strobe = wave["time"], wave["v(xdut.strobe)"]
    difference = wave["v(xdut.xcore.cal)"] - wave["v(xdut.xcore.intn)"]
    high = float(np.max(wave["v(clk_cal)"]))
    edges, _ = rising_edges(time, wave["v(clk_cal)"], high / 2)
    strobes, firsts = rising_edges(time, strobe, high / 2)
    if len(strobes) != DECISIONS:
        raise MeasurementError(f"{len(strobes)} strobes in the run, {DECISIONS} expected")

    decisions = []
    for at, first in zip(strobes, firsts):
        before, after = edges[edges <= at], edges[edges > at]
        if len(before) < 3 or len(after) == 0:
            raise MeasurementError(f"strobe at {at * 1e6:.4f} us lacks a CLK_CAL cycle before it or an edge after it")

        # last point before STROBE leaves ground, ahead of the latch's kickback
        low = np.nonzero(strobe[:first] < 0.1 * high)[0]
        if len(low) == 0:
            raise MeasurementError(f"STROBE never low before {at * 1e6:.4f} us")
        cmp = np.interp(hold_end(after[0]), time, wave["v(xdut.cmp_b)"]) < high / 2
        cell, code = trial(search, before[-3] + HOLD_MARGIN, hold_end(before[-2]), high)
        second = trial(search, before[-2] + HOLD_MARGIN, hold_end(before[-1]), high)
        if second != (cell, code - 1):
            raise MeasurementError(f"strobe at {at * 1e6:.4f} us: cell {second[0]} code {second[1]} in the second half, "
                                   f"expected cell {cell} code {code - 1}")
        decisions.append({"time": at, "cell": cell, "code": code, "difference": float(difference[low[-1]]),
                          "cmp": bool(cmp)})

    for cell in range(1, CELLS + 1):
        count = sum(decision["cell"] == cell for decision in decisions)
        if count != TRIM_BITS:
            raise MeasurementError(f"cell {cell} has {count} decisions, {TRIM_BITS} expected")
    return decisions


def trial(search, start, stop, high):
    """Selected cell (from 1) and its trim code, held between start and stop."""
    inside = (search["time"] >= start) & (search["time"] <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no select or trim sample between {start * 1e6:.4f} and {stop * 1e6:.4f} us")

    def level(name):
        values = search[name][inside]
        if np.all(values > 0.75 * high):
            return 1
        if np.all(values < 0.25 * high):
            return 0
        raise MeasurementError(f"{name} is not held at a logic level between {start * 1e6:.4f} and {stop * 1e6:.4f} us")

    selected = [cell for cell in range(CELLS) if level(f"sel{cell}")]
    if len(selected) != 1:
        raise MeasurementError(f"{len(selected)} cells selected between {start * 1e6:.4f} and {stop * 1e6:.4f} us")
    cell = selected[0]
    code = sum(level(f"trim{TRIM_BITS * cell + bit}") << bit for bit in range(TRIM_BITS))
    return cell + 1, code


def trace_figures(decisions):
    """Decisions that disagree with their own integrated difference, and cells whose differences are out of order.

    A higher trial code makes the cell stronger, so V(CAL) - V(INTN) must fall as the code rises.
    """
    wrong = [abs(decision["difference"]) for decision in decisions
             if abs(decision["difference"]) > DECISION_RESOLUTION and decision["cmp"] != (decision["difference"] > 0)]
    breaks = 0
    for cell in {decision["cell"] for decision in decisions}:
        ordered = sorted((decision["code"], decision["difference"]) for decision in decisions if decision["cell"] == cell)
        codes = [code for code, _ in ordered]
        differences = [difference for _, difference in ordered]
        if len(set(codes)) < len(codes) or np.any(np.diff(differences) >= 0):
            breaks += 1
    figures = {
        "decisions": len(decisions),
        "decisions_wrong": len(wrong),
        "decision_min_mv": min(abs(decision["difference"]) for decision in decisions) * 1e3,
    }
    if wrong:
        figures["decision_wrong_min_mv"] = min(wrong) * 1e3
    figures["order_breaks"] = breaks
    return figures


def write_trace(path, decisions):
    with open(path, "w") as handle:
        handle.write("time_us cell code cal_minus_intn_mv cmp\n")
        for decision in decisions:
            handle.write(f"{decision['time'] * 1e6:.4f} {decision['cell']} {decision['code']} "
                         f"{decision['difference'] * 1e3:+.2f} {int(decision['cmp'])}\n")


BENCHES = {"codes": codes_figures, "carry": carry_figures, "startup": startup_figures, "warm": warm_figures,
           "tone": tone_figures, "model_tone": model_tone_figures}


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
