"""Datasheet plots from the waveforms of a sign-off run.

Run as `python -m grovedac.plots RUN_FOLDER OUT_FOLDER`, where RUN_FOLDER is the spec folder of a
run (build/signoff/grovedac/spec). Writes startup_tt.png and static_error_tt.png.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from grovedac import benches, stimulus  # noqa: E402
from grovedac.measure import MeasurementError, boxcar, endpoint_inl, read_waveform  # noqa: E402


def startup_plot(folder, out):
    wave = read_waveform(folder / "startup.dat", ["i(vloadp)", "v(rdy)"])
    ends, mean = boxcar(wave["time"], wave["i(vloadp)"], stimulus.PERIOD, stimulus.PERIOD / 2)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True, height_ratios=[3, 1])
    axes[0].plot(ends * 1e6, mean * 1e3, linewidth=0.8)
    axes[0].set_ylabel("OUTP current (mA)")
    axes[0].set_title("Cold start, unary steps, power-down and warm wake (tt, mismatch sample 1)")
    axes[1].plot(wave["time"] * 1e6, wave["v(rdy)"], linewidth=0.8, color="tab:orange")
    axes[1].set_ylabel("RDY (V)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        startup_plot(args.run / "startup" / "tt_sample_1", args.out / "startup_tt.png")
        static_error_plot(args.run / "codes" / "tt", args.out / "static_error_tt.png")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
