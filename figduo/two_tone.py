"""Two-tone intercept from the IF load voltages"""

import numpy as np

from . import gain, spectrum

# Ninth-order products, four spacings beyond each tone, stand for the numerical floor
FLOOR_SPACINGS = 4


def products(f_low, f_high):
    """IF frequencies of both tones, both third-order products and the floor bins."""
    spacing = f_high - f_low
    if spacing <= 0:
        raise ValueError("the upper tone must lie above the lower one")
    return {
        "fundamental": f_low,
        "upper": f_high,
        "im3": f_low - spacing,
        "im3_upper": f_high + spacing,
        "floor_low": f_low - FLOOR_SPACINGS * spacing,
        "floor_high": f_high + FLOOR_SPACINGS * spacing,
    }


def starts(stop, window, count, step):
    """Start of each of count windows, step apart, the last ending at stop."""
    return [stop - window - index * step for index in range(count)]


def averaged_tone(time, values, frequency, stop, window, count, step):
    """Complex amplitude at frequency, averaged over count whole-period windows step apart.

    Each window's phasor is turned back to time zero before the average. A coherent tone then
    adds, while the leakage of a slowly drifting tone one spacing away turns by step times the
    spacing from window to window and cancels over whole turns.
    """
    total = 0j
    for start in starts(stop, window, count, step):
        amplitude = spectrum.tone(time, values, frequency, start, start + window)
        total += amplitude * np.exp(-2j * np.pi * frequency * start)
    return total / count


def levels(time, load_p, load_n, f_low, f_high, stop, window, count, step, load_resistance):
    """Differential power in dBm at each frequency of products, averaged over the windows that end by stop."""
    frequencies = products(f_low, f_high)
    first = min(starts(stop, window, count, step))

    # Check every frequency, and the turn of the leakage over the average, before any tone is read
    for frequency in frequencies.values():
        spectrum.periods(frequency, first, first + window)
    if count > 1:
        spectrum.periods(f_high - f_low, 0.0, count * step)

    found = {}
    for name, frequency in frequencies.items():
        tone_p = averaged_tone(time, load_p, frequency, stop, window, count, step)
        tone_n = averaged_tone(time, load_n, frequency, stop, window, count, step)
        found[name] = gain.dbm(gain.differential_power(tone_p, tone_n, load_resistance))
    found["floor"] = max(found.pop("floor_low"), found.pop("floor_high"))
    return found


def intercept_dbm(input_dbm, fundamental_dbm, third_dbm):
    """Input intercept from one point of the 1:1 and 3:1 lines."""
    return input_dbm + (fundamental_dbm - third_dbm) / 2.0


def slope(low_dbm, high_dbm, low_output_dbm, high_output_dbm):
    """Output change per dB of input between two levels."""
    if high_dbm == low_dbm:
        raise ValueError("a slope needs two different input levels")
    return (high_output_dbm - low_output_dbm) / (high_dbm - low_dbm)


def measure(time, load_p, load_n, input_dbm, f_low, f_high, window, count, step, load_resistance):
    """Levels and intercept over the windows that end the run, and their change one step earlier."""
    stop = time[-1]
    last = levels(time, load_p, load_n, f_low, f_high, stop, window, count, step, load_resistance)
    before = levels(time, load_p, load_n, f_low, f_high, stop - step, window, count, step, load_resistance)
    intercept = intercept_dbm(input_dbm, last["fundamental"], last["im3"])
    result = dict(last)
    result["iip3"] = intercept
    result["gain_settle"] = abs(last["fundamental"] - before["fundamental"])
    result["iip3_settle"] = abs(intercept - intercept_dbm(input_dbm, before["fundamental"], before["im3"]))
    return result
