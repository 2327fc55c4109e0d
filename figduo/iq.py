"""Quadrature of the two channels of the I/Q pair"""

import cmath
import math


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

