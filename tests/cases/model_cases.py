"""FIGDUO model test parameters

An ideal mixer written in the layout that model/characterise.py gives. The RF pins are held by
1 S behind a source that puts the source volt across them, the bottom quad drives x and y with
BOTTOM_GAIN times its commutation, x and y have a conductance G_TOP and a time constant tau, the
top quad commutates their current into the outputs, and every other pin is held by 1 S. The
IF loads see TRANSIMPEDANCE per differential output current.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from model.figduo_model import PINS, PORTS  # noqa: E402

PHASES = 32
SAMPLES = 64
F_LO = 12e9
BOTTOM_GAIN = 0.004
G_TOP = 0.02
TRANSIMPEDANCE = 800.0
REST_CURRENT = -1e-3
FROZEN_FREQUENCIES = np.array([1e8, 1e9, 1e10, 1e11])
SHELL_FREQUENCIES = np.geomspace(1e7, 2e11, 201)


def _pack(values):
    values = np.asarray(values, dtype=complex)
    return np.real(values).tolist(), np.imag(values).tolist()


def _entries(name, values):
    real, imag = _pack(values)
    return {f"{name}_real": real, f"{name}_imag": imag}


def _port(name):
    return PORTS.index(name)


def frozen(bottom, top, tau, phases, op_extra):
    """Admittance and static currents of the ideal core at each phase."""
    theta = 2 * np.pi * np.arange(phases) / phases
    capacitance = tau * G_TOP
    admittance = np.zeros((phases, len(FROZEN_FREQUENCIES), len(PORTS), len(PORTS)), dtype=complex)
    for index, angle in enumerate(theta):
        drive, commutation = BOTTOM_GAIN * bottom(angle), G_TOP * top(angle)
        for sign, node in ((1, "x"), (-1, "y")):
            admittance[index, :, _port(node), _port(node)] = G_TOP + 2j * np.pi * FROZEN_FREQUENCIES * capacitance
            admittance[index, :, _port(node), _port("rfp")] = sign * drive
            admittance[index, :, _port(node), _port("rfn")] = -sign * drive
            admittance[index, :, _port("outp"), _port(node)] = sign * commutation / 2
            admittance[index, :, _port("outn"), _port(node)] = -sign * commutation / 2
    op = np.zeros((phases, len(PORTS)))
    op[:, _port("rfp")] = op[:, _port("rfn")] = REST_CURRENT
    for port, function in op_extra.items():
        op[:, _port(port)] += function(theta)
    result = {"frequency": FROZEN_FREQUENCIES.tolist(), "op": op.tolist()}
    result.update(_entries("admittance", admittance))
    return result


def state(op_extra):
    """A steady state whose pins rest, with the pin currents of the frozen core."""
    theta = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    currents = {pin: np.zeros(SAMPLES) for pin in PINS}
    currents["rfp"] = currents["rfp"] + REST_CURRENT
    currents["rfn"] = currents["rfn"] + REST_CURRENT
    for port, function in op_extra.items():
        currents[port] = currents[port] + function(theta)
    return {
        "samples": SAMPLES,
        "settle_v": 0.0,
        "voltages": {port: [0.0] * SAMPLES for port in PORTS},
        "currents": {pin: values.tolist() for pin, values in currents.items()},
        "rf": [0.0] * SAMPLES,
        "loadp": [0.0] * SAMPLES,
        "loadn": [0.0] * SAMPLES,
    }


def shell():
    """Every pin held by 1 S; the source puts half a volt on rfp and minus half on rfn."""
    count = len(SHELL_FREQUENCIES)
    pins = np.zeros((count, len(PINS), len(PINS)), dtype=complex)
    pins[:, range(len(PINS)), range(len(PINS))] = -1.0
    source = np.zeros((count, len(PINS)), dtype=complex)
    source[:, PINS.index("rfp")], source[:, PINS.index("rfn")] = 0.5, -0.5
    loadp = np.zeros((count, len(PINS)), dtype=complex)
    loadn = np.zeros((count, len(PINS)), dtype=complex)
    loadp[:, PINS.index("outp")] = TRANSIMPEDANCE / 2
    loadn[:, PINS.index("outn")] = TRANSIMPEDANCE / 2
    port = np.zeros((count, len(PINS)), dtype=complex)
    port[:, PINS.index("rfp")], port[:, PINS.index("rfn")] = 0.5, -0.5
    result = {"frequency": SHELL_FREQUENCIES.tolist()}
    for name, values in (("pins", pins), ("source", source), ("loadp", loadp), ("loadn", loadn), ("rf", port)):
        result.update(_entries(name, values))
    return result


def ideal(tau=0.0, core_cubic=0.0, buffer_cubic=0.0, span=0.2, phases=PHASES, bottom=np.cos, top=np.cos, op_extra=None):
    """Parameters of an ideal mixer with node time constant tau and the given cubic terms.

    op_extra maps a port to a function of theta added to its static current, in the frozen core
    and in the steady state alike.
    """
    op_extra = op_extra or {}
    theta = 2 * np.pi * np.arange(phases) / phases
    rf_frequency = np.array([8e9, 12.1e9, 24.1e9, 36.1e9, 38e9])

    volts = np.linspace(-2 * span, 2 * span, 81)
    output = [((volts + core_cubic * volts ** 3) * np.cos(2 * t)).tolist() for t in theta]
    current = np.linspace(-1.5e-3, 1.5e-3, 81)

    balun = {"frequency": rf_frequency.tolist()}
    balun.update(_entries("open", np.ones(len(rf_frequency))))
    balun.update(_entries("impedance", np.full(len(rf_frequency), 200.0)))

    return {
        "power_dbm": -3.0,
        "phases": phases,
        "f_lo": F_LO,
        "ports": list(PORTS),
        "temperature_c": 27.0,
        "shm_state": state(op_extra),
        "fm_state": state(op_extra),
        "shm_frozen": frozen(bottom, top, tau, phases, op_extra),
        "fm_frozen": frozen(bottom, lambda angle: 1.0, tau, phases, op_extra),
        "shm_shell": shell(),
        "fm_shell": shell(),
        "shm_noise": {"noise_v2": [1e-16] * phases},
        "balun": balun,
        "core_sweep": {"volts": volts.tolist(), "output": output, "input": [[0.0] * len(volts)] * phases},
        "buffer_sweep": {"current": current.tolist(), "output": (current + buffer_cubic * current ** 3).tolist()},
        "resistors": {kind: {"ohms": 1e3, "noise_v2": 4 * 1.380649e-23 * 300.15 * 1e3} for kind in ("rppd", "rsil", "rhigh")},
    }


def converged_current(bottom, top, tau, f_rf=2 * F_LO + 100e6, orders=200, samples=4096):
    """IF output current of the ideal mixer per source volt, from finely sampled commutations.

    With the RF pins held, the x current at f_m = f_RF + m f_LO is BOTTOM_GAIN b[m] through
    the node's 1 / (1 + j 2 pi f_m tau), and the top quad returns it at the IF with p[-2 - m].
    """
    theta = 2 * np.pi * np.arange(samples) / samples
    b = np.fft.fft(bottom(theta)) / samples
    p = np.fft.fft(top(theta)) / samples
    total = 0j
    for m in range(-orders, orders + 1):
        node = 1.0 / (1.0 + 2j * math.pi * (f_rf + m * F_LO) * tau)
        total += p[(-2 - m) % samples] * BOTTOM_GAIN * b[m % samples] * node
    return total
