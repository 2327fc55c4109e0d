"""Quadrature of the two channels of the I/Q pair"""

import cmath
import math

from . import gain, spectrum


def differential_tone(time, load_p, load_n, frequency, start, stop):
    """Complex amplitude of the differential IF tone across two loads, over a whole-period window."""
    tone_p = spectrum.tone(time, load_p, frequency, start, stop)
    tone_n = spectrum.tone(time, load_n, frequency, start, stop)
    return (tone_p - tone_n) / 2.0


def quadrature(tone_i, tone_q):
    """Amplitude of Q against I in dB, and the phase error in deg from Q lagging I by exactly 90 deg."""
    if tone_i == 0 or tone_q == 0:
        raise ValueError("a channel carries no IF tone")
    ratio = tone_q / tone_i
    amplitude_db = 20.0 * math.log10(abs(ratio))

    # Wrap into -180..180 so that a channel turned by half a turn reads as a large error
    error = math.degrees(cmath.phase(ratio)) + 90.0
    error = (error + 180.0) % 360.0 - 180.0
    return amplitude_db, error


def channel_gain_db(tone, load_resistance, power_dbm):
    """Gain of one channel from its differential IF tone, over the available RF power."""
    return gain.conversion_gain_db(tone, -tone, load_resistance, power_dbm)
