"""FIGDUO two-tone test cases"""

import math
import os

import numpy as np

import make_cases

F_LOW = 100e6
SPACING = 10e6
GAIN_DB = 1.5
IIP3_DBM = 4.0
FLOOR_DBM = -120.0
LOAD = 50.0
START = 99.5e-9
STOP = 300e-9


def amplitude(power_dbm):
    """Peak differential amplitude that delivers power_dbm into the two loads."""
    return math.sqrt(LOAD * 1e-3 * 10 ** (power_dbm / 10))


def levels(tone_dbm, iip3_dbm=IIP3_DBM):
    """Output levels of a mixer of GAIN_DB with an ideal third-order intercept."""
    fundamental = tone_dbm + GAIN_DB
    return {"fundamental": fundamental, "im3": fundamental - 2 * (iip3_dbm - tone_dbm), "floor": FLOOR_DBM}


def vectors(tone_dbm, iip3_dbm=IIP3_DBM, spacing=SPACING, stop=STOP, drift=0.0):
    """IF load voltages on uneven steps, with a decaying common mode and LO ripple as a run shows.

    drift is the relative change of every tone's amplitude per 100 ns, as in a run still settling.
    """
    generator = np.random.default_rng(7)
    steps = generator.uniform(1e-12, 3e-12, int((stop - START) / 1e-12))
    time = START + np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)

    # Both tones, both third-order products and two ninth-order bins
    expected = levels(tone_dbm, iip3_dbm)
    f_high = F_LOW + spacing
    tones = [
        (F_LOW, expected["fundamental"], 0.3),
        (f_high, expected["fundamental"], 1.1),
        (F_LOW - spacing, expected["im3"], 2.0),
        (f_high + spacing, expected["im3"], -0.7),
        (F_LOW - 4 * spacing, FLOOR_DBM, 0.5),
        (f_high + 4 * spacing, FLOOR_DBM, -1.4),
    ]
    envelope = 1.0 + drift * (time - stop) / 100e-9
    differential = envelope * sum(amplitude(level) * np.cos(2 * np.pi * frequency * time + phase) for frequency, level, phase in tones)
    differential = differential + 0.5e-3 * np.sin(2 * np.pi * 12e9 * time)

    common = 0.02 * np.exp(-time / 50e-9) + 1e-3 * np.sin(2 * np.pi * 24e9 * time)
    return {"time": time, "v(loadp)": common + differential, "v(loadn)": common - differential}


def write(folder, name="two_tone.raw", tone_dbm=-20.0, iip3_dbm=IIP3_DBM, spacing=SPACING, stop=STOP, drift=0.0, truncate=0, log="Note: Simulation executed from .control section\n"):
    """One run folder as signoff leaves it: raw file and log."""
    os.makedirs(folder, exist_ok=True)
    make_cases.write_raw(folder, name, vectors(tone_dbm, iip3_dbm, spacing, stop, drift), truncate=truncate)
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(log)
    return folder
