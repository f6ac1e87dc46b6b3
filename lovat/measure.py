"""Measurements on simulated tank waveforms: frequency, amplitude, start-up, band range, overlap and stress."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The waveform cannot give the figure asked for."""


# reading

def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames. Returns {name: values} with "time"."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    wanted = ["time", *names]
    if [word.lower() for word in header] != [word.lower() for word in wanted]:
        raise MeasureError(f"{path}: columns {' '.join(header)[:200]}, expected {' '.join(wanted)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a numeric table ({error})") from None
    if table.shape[0] < 3 or table.shape[1] != len(wanted):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {len(wanted)} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: holds a non-number or a time that does not rise")
    # ngspice cuts its step far below the printed 11 digits at a hard edge, so a time may repeat in print;
    # the last row of each repeat stands
    table = table[np.append(np.diff(table[:, 0]) > 0, True)]
    return {name: table[:, index] for index, name in enumerate(wanted)}


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal one-dimensional arrays of three or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform holds a non-number or a time that does not rise")
    return time, value


# crossings

def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, by linear interpolation between samples."""
    time, value = _checked(time, value)
    below, above = value[:-1] < level, value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def settled_window(time, settle_from, cycles_needed, crossings):
    usable = crossings[crossings >= settle_from]
    if usable.size < cycles_needed + 1:
        raise MeasureError(f"only {max(usable.size - 1, 0)} whole cycles after {settle_from:.3e} s, "
                           f"{cycles_needed} needed: the waveform is too short or does not oscillate")
    return usable


def frequency(time, value, settle_from=0.0, cycles_needed=8):
    """Mean frequency over the whole cycles after settle_from, from interpolated rising zero crossings."""
    usable = settled_window(time, settle_from, cycles_needed, rising_crossings(time, value))
    return (usable.size - 1) / (usable[-1] - usable[0])


def cycle_peaks(time, value, settle_from=0.0, cycles_needed=8):
    """Peak-to-peak of each whole cycle after settle_from."""
    time, value = _checked(time, value)
    usable = settled_window(time, settle_from, cycles_needed, rising_crossings(time, value))
    spans = []
    for start, stop in zip(usable[:-1], usable[1:]):
        inside = value[(time >= start) & (time <= stop)]
        if inside.size < 4:
            raise MeasureError("fewer than four samples in a cycle: the time step is too coarse to take a peak")
        spans.append(inside.max() - inside.min())
    return np.array(spans)


def amplitude(time, value, settle_from=0.0, cycles_needed=8):
    """Differential peak-to-peak amplitude: the mean of the whole cycles after settle_from."""
    return float(np.mean(cycle_peaks(time, value, settle_from, cycles_needed)))


def startup_time(time, value, enable_time, final, share=0.9):
    """Time from enable_time until the cycle peak-to-peak first reaches share of final, and stays there."""
    time, value = _checked(time, value)
    if not final > 0:
        raise MeasureError("the final amplitude must be positive")
    crossings = rising_crossings(time, value)
    crossings = crossings[crossings >= enable_time]
    if crossings.size < 3:
        raise MeasureError("the waveform never oscillates after enable")
    reached = None
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = value[(time >= start) & (time <= stop)]
        span = inside.max() - inside.min() if inside.size else 0.0
        if span >= share * final:
            reached = start if reached is None else reached
        else:
            reached = None
    if reached is None:
        raise MeasureError(f"the amplitude never stays above {share:.0%} of {final:.4g}")
    return reached - enable_time


# band figures

def band_range(frequencies):
    """Least and greatest frequency of a band over its control range (never its two end values alone)."""
    values = [float(f) for f in frequencies]
    if len(values) < 2 or not all(math.isfinite(f) and f > 0 for f in values):
        raise MeasureError("a band's range needs two or more positive frequencies")
    return min(values), max(values)


def overlap_pct(band_a, band_b):
    """Overlap of two bands' ranges as a share of the larger of their two control ranges, in percent."""
    (low_a, high_a), (low_b, high_b) = band_range(band_a), band_range(band_b)
    larger = max(high_a - low_a, high_b - low_b)
    if larger <= 0:
        raise MeasureError("neither band moves with the control voltage")
    return 100.0 * max(0.0, min(high_a, high_b) - max(low_a, low_b)) / larger


def extremes(values):
    """Least and greatest of several figures, such as the amplitudes at three control voltages."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no figures, or a figure that is not a number")
    return min(values), max(values)


def stress(terminals):
    """Largest voltage across any two terminals of any listed device.

    terminals maps a device to a list of its terminal waveforms, each sampled at the same times."""
    if not terminals:
        raise MeasureError("no device listed")
    worst = 0.0
    for device, waves in terminals.items():
        waves = [np.asarray(w, float) for w in waves]
        if len(waves) < 2 or len({w.shape for w in waves}) != 1 or waves[0].size == 0:
            raise MeasureError(f"device {device}: needs two or more terminal waveforms of equal length")
        if not all(np.all(np.isfinite(w)) for w in waves):
            raise MeasureError(f"device {device}: a terminal waveform holds a non-number")
        stack = np.vstack(waves)
        worst = max(worst, float(np.max(stack.max(axis=0) - stack.min(axis=0))))
    return worst


# a test-pin reading after an edge

def value_at(time, value, at):
    """value at the instant at, interpolated linearly between samples; an instant outside the run is an error."""
    time, value = _checked(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4e} s lies outside the run, {time[0]:.4e} to {time[-1]:.4e} s")
    return float(np.interp(at, time, value))


def settle_time(time, value, start, final, tolerance):
    """Time from start to the last sample at or after start that lies more than tolerance from final: 0 when none
    does, and the rest of the run when the last sample still lies outside."""
    time, value = _checked(time, value)
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:.4e} s lies outside the run, {time[0]:.4e} to {time[-1]:.4e} s")
    after = time >= start
    outside = after & (np.abs(value - final) > tolerance)
    if not outside.any():
        return 0.0
    return float(time[np.nonzero(outside)[0][-1]] - start)
