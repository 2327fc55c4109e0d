"""Coherent tone amplitudes from transient waveforms"""

import numpy as np

# Variation below this share of the full scale is rounding, so the waveform is flat
FLAT = 1e-12


class WindowError(Exception):
    """A window that cannot give a coherent tone."""


def window(time, values, start, stop, samples=None):
    """Resample one waveform onto a uniform grid over [start, stop)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if stop <= start:
        raise WindowError("window stop must follow its start")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise WindowError(
            f"window {start:g}..{stop:g} s lies outside the waveform {time[0]:g}..{time[-1]:g} s"
        )
    if np.any(np.diff(time) < 0):
        raise WindowError("time is not monotonic")
    if samples is None:
        inside = np.count_nonzero((time >= start) & (time < stop))
        samples = max(1024, 2 ** int(np.ceil(np.log2(max(inside, 2)))))
    grid = start + (stop - start) * np.arange(samples) / samples
    return grid, np.interp(grid, time, values)


def periods(frequency, start, stop, tolerance=1e-6):
    """Number of whole periods of frequency in the window, or WindowError."""
    count = frequency * (stop - start)
    whole = round(count)
    if whole < 1 or abs(count - whole) > tolerance * max(1.0, count):
        raise WindowError(
            f"window of {stop - start:g} s holds {count:.6g} periods of {frequency:g} Hz, not a whole number"
        )
    return whole


def tone(time, values, frequency, start, stop, samples=None):
    """Complex amplitude (peak) of the tone at frequency over a whole-period window."""
    bin_index = periods(frequency, start, stop)
    grid, uniform = window(time, values, start, stop, samples)
    if bin_index >= len(grid) // 2:
        raise WindowError(f"{frequency:g} Hz is above half the resampled rate")
    if np.ptp(uniform) <= FLAT * np.max(np.abs(uniform)):
        raise WindowError(f"waveform is flat over {start:g}..{stop:g} s, so it carries no tone")
    phase = np.exp(-2j * np.pi * bin_index * np.arange(len(grid)) / len(grid))
    return 2.0 * np.sum(uniform * phase) / len(grid)


def mean(time, values, start, stop):
    """Time average over a window, by the trapezoid rule on the simulator's own points."""
    grid, uniform = window(time, values, start, stop)
    return float(np.mean(uniform))
