"""Conversion gain from the IF voltages across the two load resistors"""

import math

import numpy as np

from . import spectrum

# ngspice's default vntol, below which a transient does not resolve a voltage
RESOLVED_V = 1e-6


def available_power(source_amplitude, source_resistance):
    """Available power of a sine source of peak open-circuit amplitude."""
    return source_amplitude ** 2 / (8.0 * source_resistance)


def source_amplitude(power_dbm, source_resistance):
    """Peak open-circuit amplitude that makes power_dbm available."""
    return math.sqrt(8.0 * source_resistance * 1e-3 * 10 ** (power_dbm / 10.0))


def differential_power(tone_p, tone_n, load_resistance):
    """IF power of the differential part of two side tones in two equal loads."""
    differential = (tone_p - tone_n) / 2.0
    return 2.0 * abs(differential) ** 2 / (2.0 * load_resistance)


def common_power(tone_p, tone_n, load_resistance):
    """IF power of the common-mode part of two side tones in two equal loads."""
    common = (tone_p + tone_n) / 2.0
    return 2.0 * abs(common) ** 2 / (2.0 * load_resistance)


def tone_power(amplitude, load_resistance):
    """Power of a tone of complex peak amplitude in one load."""
    return abs(amplitude) ** 2 / (2.0 * load_resistance)


def dbm(power):
    """Power in dBm; a power of zero has no level and fails."""
    if not power > 0:
        raise ValueError(f"a power of {power:g} W has no level in dBm")
    return 10.0 * math.log10(power / 1e-3)


def db(ratio):
    """Power ratio in dB; a ratio of zero fails."""
    if not ratio > 0:
        raise ValueError(f"a power ratio of {ratio:g} has no level in dB")
    return 10.0 * math.log10(ratio)


def reflection(source_tone, port_tone):
    """Reflection at a port fed from a source of the reference impedance, from the tones of the
    source's open-circuit voltage and of the port voltage."""
    if abs(source_tone) == 0:
        raise ValueError("the source carries no tone, so the port has no reflection")
    # The port voltage is the incident wave (half the open-circuit source) plus the reflected one
    return (2.0 * port_tone - source_tone) / source_tone


def return_loss_db(gamma):
    """Return loss of a reflection coefficient, in dB; a perfect match has no finite figure and fails."""
    return -db(abs(gamma) ** 2)


def conversion_gain_db(tone_p, tone_n, load_resistance, power_dbm):
    """Differential IF power over available RF power, in dB."""
    # A differential tone below what the transient resolves is a dead IF, not a low gain
    differential = abs(tone_p - tone_n) / 2.0
    if differential < RESOLVED_V:
        raise ValueError(f"the differential IF tone is {differential:.3g} V, below the {RESOLVED_V:g} V that a transient resolves")
    available = 1e-3 * 10 ** (power_dbm / 10.0)
    return db(differential_power(tone_p, tone_n, load_resistance) / available)


def window_gain_db(time, load_p, load_n, f_if, start, stop, load_resistance, power_dbm):
    """Conversion gain over one whole-period window of the two IF load voltages, in dB."""
    tone_p = spectrum.tone(time, load_p, f_if, start, stop)
    tone_n = spectrum.tone(time, load_n, f_if, start, stop)
    return conversion_gain_db(tone_p, tone_n, load_resistance, power_dbm)


def settle_time(time, values, average, band, start):
    """Time after start from which the running average over one window stays within band of its final value."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[-1] - start < 3 * average:
        raise ValueError("waveform is shorter than three averaging windows after the start")

    # Integrate exactly so the average sees no aliasing of the LO ripple
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    step = average / 50.0
    grid = np.arange(max(start, time[0] + average), time[-1] + step / 2, step)
    grid = grid[grid <= time[-1]]
    smooth = (np.interp(grid, time, integral) - np.interp(grid - average, time, integral)) / average

    final = smooth[-1]
    outside = np.nonzero(np.abs(smooth - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = grid[outside[-1]]
    if time[-1] - last < 2 * average:
        raise ValueError("the average does not stay inside the band for two windows at the end")
    return last + step - start
