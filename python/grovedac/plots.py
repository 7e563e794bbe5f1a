"""Datasheet plots from the waveforms of a sign-off run.

Run as `python -m grovedac.plots RUN_FOLDER TONE_FOLDER OUT_FOLDER`, where RUN_FOLDER is the spec
folder of a sign-off run (build/signoff/grovedac/spec) and TONE_FOLDER the spec folder of make tone.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from grovedac import benches, model, stimulus  # noqa: E402
from grovedac.measure import MeasurementError, boxcar, endpoint_inl, read_waveform  # noqa: E402


def save_output_and_rdy(figure, axes, time_label, out):
    axes[1].set_ylabel("RDY (V)")
    axes[1].set_xlabel(time_label)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def startup_plot(folder, out):
    wave = read_waveform(folder / "startup.dat", ["i(vloadp)", "v(rdy)"])
    ends, mean = boxcar(wave["time"], wave["i(vloadp)"], stimulus.PERIOD, stimulus.PERIOD / 2)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True, height_ratios=[3, 1])
    axes[0].plot(ends * 1e6, mean * 1e3, linewidth=0.8)
    axes[0].set_ylabel("OUTP current (mA)")
    axes[0].set_title("Cold start and unary steps (tt, mismatch sample 1)")
    axes[1].plot(wave["time"] * 1e6, wave["v(rdy)"], linewidth=0.8, color="tab:orange")
    save_output_and_rdy(figure, axes, "time (us)", out)


def warm_plot(folder, out):
    wave = read_waveform(folder / "warm.dat", ["i(vloadp)", "v(rdy)"])
    ends, mean = boxcar(wave["time"], wave["i(vloadp)"], stimulus.PERIOD, stimulus.PERIOD / 10)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True, height_ratios=[3, 1])
    for (name, start, stop), colour in zip(stimulus.WARM_WAKES, ("tab:blue", "tab:green")):
        label = f"EN 1 ns {name} a CLK_CAL edge"
        span = (ends >= start) & (ends <= stop)
        axes[0].plot((ends[span] - start) * 1e9, mean[span] * 1e3, linewidth=0.8, color=colour, label=label)
        span = (wave["time"] >= start) & (wave["time"] <= stop)
        axes[1].plot((wave["time"][span] - start) * 1e9, wave["v(rdy)"][span], linewidth=0.8, color=colour)
    axes[0].set_ylabel("OUTP current (mA)")
    axes[0].set_title("Warm wake-up at code 255 (tt, mismatch sample 1)")
    axes[0].legend(fontsize=8)
    save_output_and_rdy(figure, axes, "time after EN rises (ns)", out)


def static_error_plot(folder, out):
    wave = read_waveform(folder / "codes.dat", ["i(vloadp)"])
    levels = benches.held_levels(wave, "i(vloadp)", stimulus.codes_sequence(), stimulus.CODES_HOLD)
    inl, _ = endpoint_inl(levels)
    codes = sorted(inl)
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(codes, [inl[code] for code in codes], marker="o", markersize=3, linewidth=0.8)
    axis.axhline(0.5, color="tab:red", linewidth=0.6, linestyle="--")
    axis.axhline(-0.5, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("code")
    axis.set_ylabel("error (LSB)")
    axis.set_title("Settled output against the endpoint line, trims at mid code (tt)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def inl_plot(folder, out):
    output = model.read_model_output(folder / "model.out")
    figure, axis = plt.subplots(figsize=(7, 3))
    for kind, label in (("raw", "before calibration (every trim at 8)"), ("sweep", "after calibration")):
        inl, _ = endpoint_inl(output[kind])
        codes = sorted(inl)
        axis.plot(codes, [inl[code] for code in codes], linewidth=0.8, label=label)
    axis.axhline(0.75, color="tab:red", linewidth=0.6, linestyle="--")
    axis.axhline(-0.75, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(f"INL, endpoint fit, model at tt ({folder.name.replace('_', ' ')})")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    return np.arange(len(power)) / len(samples) * 200, 10 * np.log10(power / np.max(power) + 1e-30)


def spectrum_plot(model_folder, tone_folder, out):
    output = model.read_model_output(model_folder / "model.out")
    model_samples = [output["tone"][sample] for sample in range(model.TONE_SAMPLES)]
    transistor_samples = benches.tone_samples(tone_folder)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for axis, samples, title in ((axes[0], model_samples, f"model at tt ({model_folder.name.replace('_', ' ')}), "
                                  "4,096 samples, 18.99 MHz, calibrated"),
                                 (axes[1], transistor_samples, "transistors at tt, extracted array, 256 samples, "
                                  "19.53 MHz, trims at mid code")):
        frequency, level = spectrum(samples)
        axis.plot(frequency, level, linewidth=0.6)
        axis.set_ylim(-110, 5)
        axis.set_ylabel("dBc")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[1].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", type=Path)
    parser.add_argument("tone", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        startup_plot(args.run / "startup" / "tt_sample_1", args.out / "startup_tt.png")
        warm_plot(args.run / "warm" / "tt_sample_1", args.out / "warm_tt.png")
        static_error_plot(args.run / "codes" / "tt", args.out / "static_error_tt.png")
        inl_plot(args.run / "model" / "tt_sample_1", args.out / "inl_model_tt.png")
        spectrum_plot(args.run / "model" / "tt_sample_1", args.tone / "tone" / "tt", args.out / "spectrum_tt.png")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
