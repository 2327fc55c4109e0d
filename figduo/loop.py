"""Loop gain by double injection, and phase margin"""

import numpy as np


class LoopError(Exception):
    """A loop gain with no unity crossing or a sweep that cannot show one."""


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios.

    voltage_ratio is -v(driver)/v(load) with the series source driven,
    current_ratio is -i(driver)/i(load) with the shunt source driven.
    """
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def crossover(frequency, loop_gain):
    """Frequency and unwrapped phase (degrees) where the loop gain last falls through 1.

    A loop held back at low frequency by a slower loop around it can sit below 1
    there and rise above it later, so the last downward crossing is the one that
    decides stability.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if not np.any(magnitude > 1.0):
        raise LoopError(f"loop gain stays below 1 (at most {magnitude.max():.3g}): no crossover")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    falling = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if len(falling) == 0:
        raise LoopError("loop gain stays above 1 to the end of the sweep")
    lower = falling[-1]
    upper = lower + 1

    # Interpolate in log frequency and dB
    x0, x1 = np.log10(frequency[lower]), np.log10(frequency[upper])
    y0, y1 = 20 * np.log10(magnitude[lower]), 20 * np.log10(magnitude[upper])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    angle = phase[lower] + share * (phase[upper] - phase[lower])
    return unity, angle


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a negative-feedback loop gain (positive at DC)."""
    _, angle = crossover(frequency, loop_gain)
    if abs(np.angle(loop_gain[0], deg=True)) > 90.0:
        raise LoopError("loop gain is not positive at the first point: the break is inverted")
    return 180.0 + angle


def magnitude_at(frequency, loop_gain, target):
    """Loop gain magnitude at one frequency, interpolated in log frequency and dB."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise LoopError(f"{target:.3g} Hz lies outside the sweep")
    level = 20 * np.log10(np.abs(np.asarray(loop_gain, dtype=complex)))
    return float(10 ** (np.interp(np.log10(target), np.log10(frequency), level) / 20))
