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


def edges(plot, wake_up=False):
    """Enable edges of one FM to SHM to FM sequence, at half the supply, from the bias_en rise on for a wake-up."""
    time = plot["time"]
    level = 0.5 * float(np.max(plot["v(vdd)"]))
    shm_up = crossings(time, plot["v(shm_en)"], level, True)
    shm_down = crossings(time, plot["v(shm_en)"], level, False)
    fm_up = crossings(time, plot["v(fm_en)"], level, True)
    fm_down = crossings(time, plot["v(fm_en)"], level, False)

    sequence = {}
    after = time[0]
    if wake_up:
        bias_up = crossings(time, plot["v(bias_en)"], level, True)
        sequence["bias_on"] = after = _first_after(bias_up, time[0], "bias_en rise")
    sequence["shm_on"] = _first_after(shm_up, after, "shm_en rise")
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


def window_gains(plot, f_if, first, last, step, load_resistance, power_dbm, loads):
    """End times and gains of whole-period windows started every step from first to last, in s and dB.

    A window whose IF tone is too small to resolve reads minus infinity.
    """
    length = 1.0 / f_if
    starts = np.append(np.arange(first, last, step), last)
    gains = []
    for start in starts:
        tone_p = spectrum.tone(plot["time"], plot[loads[0]], f_if, start, start + length)
        tone_n = spectrum.tone(plot["time"], plot[loads[1]], f_if, start, start + length)
        try:
            gains.append(gain.conversion_gain_db(tone_p, tone_n, load_resistance, power_dbm))
        except ValueError:
            gains.append(-np.inf)
    return starts + length, np.array(gains)


def settled_from(ends, gains, settled, band, name):
    """End of the earliest window from which every later window lies within band of settled, in s."""
    inside = np.abs(np.asarray(gains) - settled) <= band
    if not inside[-1]:
        raise SequenceError(f"{name} gain is {gains[-1] - settled:+.2f} dB from its settled value in its last window")
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if len(outside) else 0
    return float(ends[first])


def wake_up(plot, sequence, settled, f_if, margin, band, step, load_resistance, power_dbm, loads):
    """Times from the bias_en rise to FM and to SHM gain within band of their settled gains, in s."""
    length = 1.0 / f_if

    # FM from bias_en until the controller leaves it
    ends, gains = window_gains(
        plot, f_if, sequence["bias_on"], sequence["shm_on"] - margin - length, step, load_resistance, power_dbm, loads
    )
    fm_time = settled_from(ends, gains, settled["fm"], band, "FM") - sequence["bias_on"]

    # SHM alone, from fm_en falling until fm_en rises again
    ends, gains = window_gains(
        plot, f_if, sequence["fm_off"], sequence["fm_on"] - margin - length, step, load_resistance, power_dbm, loads
    )
    shm_time = settled_from(ends, gains, settled["shm"], band, "SHM") - sequence["bias_on"]
    return fm_time, shm_time


def measure(plot, f_if, delay, margin, load_resistance, power_dbm, loads=("v(loadp)", "v(loadn)"), wake=None):
    """Gains of every window and the steps between them, in dB, and the wake-up times in s if wake holds (band, step)."""
    length = 1.0 / f_if
    sequence = edges(plot, wake_up=wake is not None)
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

    # Wake-up against the gains settled later in the same run
    if wake is not None:
        band, step = wake
        settled = {"fm": gains["fm_steady"], "shm": gains["shm_steady"]}
        fm_time, shm_time = wake_up(plot, sequence, settled, f_if, margin, band, step, load_resistance, power_dbm, loads)
        figures["fm_first_error_db"] = abs(gains["fm_first"] - gains["fm_steady"])
        figures["fm_wake_ns"] = 1e9 * fm_time
        figures["shm_wake_ns"] = 1e9 * shm_time
    return figures, sequence, starts


def level_at(plot, name, at, span=1e-9):
    """Mean of one vector over span ending at a time, in its own unit."""
    return spectrum.mean(plot["time"], plot[name], at - span, at)
