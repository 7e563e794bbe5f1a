"""Figures from waveforms: window averages, endpoint INL, settling, coherent spectra."""

import math

import numpy as np

from grovedac.spice import SimulationError, read_columns


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# longer than the clock-to-output delay of the switches and of the controller's outputs
HOLD_MARGIN = 1e-9


def read_waveform(path, names):
    """Time and the named vectors of a wrdata file, checked for length, order and span."""
    try:
        columns = read_columns(path)
    except SimulationError as error:
        raise MeasurementError(str(error)) from None
    lowered = {name.lower(): values for name, values in columns.items()}
    time_name = next((name for name in ("time", "v-sweep") if name in lowered), None)
    if time_name is None:
        raise MeasurementError(f"{path}: no time column")
    time = np.array(lowered[time_name])
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not increasing")
    wave = {"time": time}
    for name in names:
        if name.lower() not in lowered:
            raise MeasurementError(f"{path}: no vector {name}")
        wave[name] = np.array(lowered[name.lower()])
    return wave


def window_average(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    time = np.asarray(time)
    values = np.asarray(values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


def hold_end(edge):
    """Last instant at which a value held until a clock edge is read.

    The outputs move 0.3 to 0.5 ns after the edge, and the simulator's last point ahead of an edge can
    lie 0.5 ns early, so a window that ends on the edge takes in part of the ramp to the next value.
    """
    return edge - HOLD_MARGIN


def held_window(edge, length):
    """Window of the given length over a value held until edge."""
    return hold_end(edge) - length, hold_end(edge)


def held_average(time, values, edge, length):
    """Mean over the last stretch of a hold that ends at edge."""
    return window_average(time, values, *held_window(edge, length))


def rising_edges(time, values, threshold):
    """Times at which values rise through threshold, interpolated, and the index of the first point above."""
    time = np.asarray(time)
    values = np.asarray(values)
    above = values >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0] + 1
    fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1]), index


def endpoint_inl(levels):
    """INL of each code in LSB against the line through the first and last code.

    levels maps code to output (any unit). The LSB is the endpoint span over the code span.
    """
    codes = sorted(levels)
    if len(codes) < 3:
        raise MeasurementError("INL needs at least three codes")
    low, high = codes[0], codes[-1]
    lsb = (levels[high] - levels[low]) / (high - low)
    if lsb <= 0 or not math.isfinite(lsb):
        raise MeasurementError(f"output does not rise from code {low} to code {high} (LSB {lsb:.4g})")
    return {code: (levels[code] - levels[low]) / lsb - (code - low) for code in codes}, lsb


def worst(values):
    """The entry of largest magnitude, with its sign, and its key."""
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasurementError("no values to pick from")
    key, value = max(items, key=lambda item: abs(item[1]))
    return key, value


def settle_time(time, values, start, final, band):
    """Time from start until the waveform last leaves final +/- band; 0 if it never does."""
    time = np.asarray(time)
    values = np.asarray(values)
    if start < time[0] or start >= time[-1]:
        raise MeasurementError(f"settling start {start:.4g} s lies outside the run")
    after = time >= start
    outside = np.abs(values[after] - final) > band
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last == len(times) - 1:
        raise MeasurementError("the waveform is still outside its band at the end of the run")
    # interpolate the crossing back into the band
    level, next_level = values[after][last], values[after][last + 1]
    edge = final + band if level > final else final - band
    fraction = (level - edge) / (level - next_level) if level != next_level else 0.0
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def boxcar(time, values, width, step):
    """Average over a sliding window of the given width, sampled every step; returns (window end, mean)."""
    time = np.asarray(time)
    values = np.asarray(values)
    ends = np.arange(time[0] + width, time[-1], step)
    if len(ends) == 0:
        raise MeasurementError("run shorter than one averaging window")
    cumulative = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))

    def integral(at):
        index = np.clip(np.searchsorted(time, at) - 1, 0, len(time) - 2)
        partial = (at - time[index])
        slope = (values[index + 1] - values[index]) / np.maximum(time[index + 1] - time[index], 1e-30)
        return cumulative[index] + partial * (values[index] + slope * partial / 2)

    return ends, (integral(ends) - integral(ends - width)) / width


def sfdr(samples, cycles):
    """SFDR in dBc of a coherent record: fundamental bin against the largest other bin, DC left out."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < cycles < count // 2:
        raise MeasurementError(f"{count} samples cannot hold {cycles} coherent cycles")
    if math.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples repeat codes; choose them coprime")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    fundamental = power[cycles]
    if fundamental <= 0:
        raise MeasurementError("no power at the fundamental")
    others = np.delete(power[1:], cycles - 1)
    spur = np.max(others)
    if spur <= 0:
        return math.inf
    return float(10 * math.log10(fundamental / spur))
