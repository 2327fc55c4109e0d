"""FIGDUO model test parameters

An ideal mixer written in the layout that model/characterise.py gives: cosine commutation in
both quads, a flat balun and buffer, and a chosen x/y node time constant and nonlinearity.
"""

import numpy as np

PHASES = 12
F_LO = 12e9
BOTTOM_GAIN = 0.004
TRANSIMPEDANCE = 800.0


def _pack(values):
    values = np.asarray(values, dtype=complex)
    return np.real(values).tolist(), np.imag(values).tolist()


def _block(frequency, name, values):
    real, imag = _pack(values)
    return {f"{name}_real": real, f"{name}_imag": imag}


def ideal(tau=0.0, core_cubic=0.0, buffer_cubic=0.0, span=0.2):
    """Parameters of an ideal mixer with node time constant tau and the given cubic terms."""
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    rf_frequency = np.array([8e9, 12.1e9, 24.1e9, 36.1e9, 38e9])
    xy_frequency = np.geomspace(1e7, 1e11, 41)
    if_frequency = np.geomspace(1e6, 5e10, 41)

    def node(frequency):
        return 1.0 / (1.0 + 2j * np.pi * frequency * tau)

    def commutation(points, bottom_of, top_of):
        top = np.array([[top_of(theta[j]) * node(f) for f in xy_frequency] for _, j in points])
        rf = np.array([
            [BOTTOM_GAIN * bottom_of(theta[i]) * top_of(theta[j]) * node(f) for f in rf_frequency]
            for i, j in points
        ])
        block = {
            "points": points,
            "rf_frequency": rf_frequency.tolist(),
            "xy_frequency": xy_frequency.tolist(),
            "out_p": [0.0] * len(points),
            "out_n": [0.0] * len(points),
            "source_p": [0.0] * len(points),
            "source_n": [0.0] * len(points),
        }
        block.update(_block(rf_frequency, "rf", rf))
        block.update(_block(rf_frequency, "current", np.ones_like(rf)))
        block.update(_block(rf_frequency, "voltage", np.full_like(rf, 50.0)))
        block.update(_block(xy_frequency, "xy", top))
        block.update(_block(xy_frequency, "node", np.array([[node(f) for f in xy_frequency] for _ in points])))
        return block

    grid = [(i, j) for i in range(PHASES) for j in range(PHASES)]
    diagonal = [(i, i) for i in range(PHASES)]
    buffered = {"frequency": if_frequency.tolist(), "noise_v2": [1e-16] * PHASES}
    for name in ("zt", "zs", "zc"):
        buffered.update(_block(if_frequency, name, np.full((PHASES, len(if_frequency)), TRANSIMPEDANCE)))

    volts = np.linspace(-2 * span, 2 * span, 81)
    output = [((volts + core_cubic * volts ** 3) * np.cos(2 * t)).tolist() for t in theta]
    current = np.linspace(-1.5e-3, 1.5e-3, 81)

    balun = {"frequency": rf_frequency.tolist()}
    balun.update(_block(rf_frequency, "open", np.ones(len(rf_frequency))))
    balun.update(_block(rf_frequency, "impedance", np.full(len(rf_frequency), 200.0)))
    balun.update(_block(rf_frequency, "reverse", np.ones(len(rf_frequency))))

    drive = {"gates": [[0.5, 0.5, 0.9, 0.9]] * PHASES, "vout": 0.5, "vcm": 0.4}
    return {
        "power_dbm": -3.0,
        "phases": PHASES,
        "f_lo": F_LO,
        "temperature_c": 27.0,
        "shm_drive": drive,
        "fm_drive": drive,
        "shm_commutation": commutation(grid, np.cos, np.cos),
        "fm_commutation": commutation(diagonal, np.cos, lambda angle: 1.0),
        "shm_buffered": buffered,
        "fm_buffered": buffered,
        "balun": balun,
        "core_sweep": {"volts": volts.tolist(), "output": output, "input": [[0.0] * len(volts)] * PHASES},
        "buffer_sweep": {"current": current.tolist(), "output": (current + buffer_cubic * current ** 3).tolist()},
        "resistors": {kind: {"ohms": 1e3, "noise_v2": 4 * 1.380649e-23 * 300.15 * 1e3} for kind in ("rppd", "rsil", "rhigh")},
    }
