"""Gain across the mode changes"""

import numpy as np

from . import gain, spectrum


class SequenceError(Exception):
    """Enable edges that are missing or too close for the windows."""


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _first_after(times, after, name):
    later = times[times > after]
    if len(later) == 0:
        raise SequenceError(f"no {name} after {after * 1e9:.1f} ns")
    return float(later[0])


def edges(plot):
    """Enable edges of one FM to SHM to FM sequence, at half the supply."""
    time = plot["time"]
    level = 0.5 * float(np.max(plot["v(vdd)"]))
    shm_up = crossings(time, plot["v(shm_en)"], level, True)
    shm_down = crossings(time, plot["v(shm_en)"], level, False)
    fm_up = crossings(time, plot["v(fm_en)"], level, True)
    fm_down = crossings(time, plot["v(fm_en)"], level, False)

    sequence = {"shm_on": _first_after(shm_up, time[0], "shm_en rise")}
    sequence["fm_off"] = _first_after(fm_down, sequence["shm_on"], "fm_en fall")
    sequence["fm_on"] = _first_after(fm_up, sequence["fm_off"], "fm_en rise")
    sequence["shm_off"] = _first_after(shm_down, sequence["fm_on"], "shm_en fall")
    return sequence


def windows(sequence, end, length, delay, margin):
    """Start of each gain window, in s."""
    starts = {
        "fm_first": sequence["shm_on"] - margin - length,
        "shm_after": sequence["fm_off"] + delay,
        "shm_check": sequence["fm_on"] - margin - 2 * length,
        "shm_steady": sequence["fm_on"] - margin - length,
        "fm_after": sequence["shm_off"] + delay,
        "fm_check": end - margin - 2 * length,
        "fm_steady": end - margin - length,
    }

    # Each mode's steady windows must follow its after-change window
    if starts["shm_check"] < starts["shm_after"] + length:
        raise SequenceError(
            f"SHM runs alone for {(sequence['fm_on'] - sequence['fm_off']) * 1e9:.1f} ns, "
            f"too short for its after-change and two steady windows"
        )
    if starts["fm_check"] < starts["fm_after"] + length:
        raise SequenceError(
            f"the run ends {(end - sequence['shm_off']) * 1e9:.1f} ns after the return to FM, "
            f"too short for its after-change and two steady windows"
        )
    return starts


def measure(plot, f_if, delay, margin, load_resistance, power_dbm, loads=("v(loadp)", "v(loadn)")):
    """Gains of every window and the steps between them, in dB."""
    length = 1.0 / f_if
    sequence = edges(plot)
    starts = windows(sequence, float(plot["time"][-1]), length, delay, margin)
    gains = {
        name: gain.window_gain_db(
            plot["time"], plot[loads[0]], plot[loads[1]], f_if, start, start + length, load_resistance, power_dbm
        )
        for name, start in starts.items()
    }

    figures = {
        "fm_first_db": gains["fm_first"],
        "fm_after_db": gains["fm_after"],
        "fm_steady_db": gains["fm_steady"],
        "fm_step_db": abs(gains["fm_after"] - gains["fm_steady"]),
        "fm_settle_db": abs(gains["fm_steady"] - gains["fm_check"]),
        "shm_after_db": gains["shm_after"],
        "shm_steady_db": gains["shm_steady"],
        "shm_step_db": abs(gains["shm_after"] - gains["shm_steady"]),
        "shm_settle_db": abs(gains["shm_steady"] - gains["shm_check"]),
    }
    figures["step_db"] = max(figures["fm_step_db"], figures["shm_step_db"])
    return figures, sequence, starts


def level_at(plot, name, at, span=1e-9):
    """Mean of one vector over span ending at a time, in its own unit."""
    return spectrum.mean(plot["time"], plot[name], at - span, at)
