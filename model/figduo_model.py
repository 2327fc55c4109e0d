"""FIGDUO linear periodically time-varying mixer model

Every parameter comes from block runs at one corner (model/characterise.py). The LO
period is sampled at N phases theta_n = 2 pi n / N, and a frozen phase holds each quad
gate at its value in the LO-on transient at that instant. For a function x(theta),

    X[k] = (1/N) sum_n x(theta_n) exp(-j k theta_n)                               (1)

and for a function of the bottom phase theta_b and the top phase theta_t,

    X[k, m] = (1/N^2) sum_i sum_j x(theta_i, theta_j) exp(-j (k theta_i + m theta_j))   (2)

Frozen transfer. E(theta_b, theta_t, f) is the differential output current per source volt
at f, from the RF source (open-circuit amplitude v_s, 50 ohm) through the balun, with the
bottom quad frozen at theta_b, the top quad at theta_t and the outputs held at their rest
voltage. It holds the quads' input admittance and both commutations, but its x/y nodes see f
instead of the frequency at which the current really crosses them.

x/y node. Current injected between x and y at f gives the output transfer
T(theta_b, theta_t, f) and the node impedance Z(theta_b, theta_t, f) = v_xy / i_xy. Averaged
over theta_b, they give the top quad's commutation and the node's time constant:

    p(theta_t) = Tbar(theta_t, f_0),   tau(theta_t) = Im(Zbar(f_0) / Zbar(f_1)) / (2 pi f_1)   (3)

with f_0 = 100 MHz and f_1 = 12.1 GHz. The node is the x/y capacitance C in parallel with the
top quad's conductance g(theta_t), so tau = C / g. For w, the current that enters the top quad,

    d(tau w)/dt + w = i_xy,   i_out = p w                                          (4)

This node does not follow the LO quasi-statically: at 12 GHz, tau is a large part of the time
over which g moves, so (4) is solved as a periodically time-varying equation.

Bottom quad. E factors into the bottom stage B and the frozen top stage T. Per theta_b, a
least-squares fit over theta_t gives

    B(theta_b, f) = sum_t E conj(T) / sum_t |T|^2                                  (5)

and its harmonics B[n] are the x/y currents at f_n = f_RF + n f_LO.

Conversion. Written for the harmonics W_n of w at f_n, (4) becomes a conversion matrix:

    W_n + j 2 pi f_n sum_k tau[k] W_(n-k) = B[n],   |n| <= 9                       (6)
    I_IF,SHM = sum_n p[-2-n] W_n                                                   (7)

In FM the bottom quad alone converts, and its x/y current is already at the IF, where the
common-gate pair passes it:

    I_IF,FM = E_FM[-1](f_RF) Tbar_FM[0](f_IF) / Tbar_FM[0](f_RF)                    (8)

with E_FM and T_FM over the LO trajectory alone. Both currents are per source volt (v_s = 1 V).

Output. The buffer transimpedance Z_T(f) is the differential voltage across the two 50 ohm loads per unit
differential current injected at the core outputs, averaged over the frozen phases:

    V_IF = Z_T(f_IF) I_IF                                                          (9)
    G = (|V_IF|^2 / (4 R_L)) / (|v_s|^2 / (8 R_S))                                 (10)

IF bandwidth. G of (10) against f_IF, with f_RF = 2 f_LO + f_IF; the upper frequency at which
it falls 3 dB below its value at 100 MHz.

Nonlinearity. A DC sweep of the differential voltage v on the quad sources gives the output
current i_o(theta, v) and the input current i_i(theta, v) at each frozen phase. The balun
drives the quad from its Thevenin resistance R_th = Re Z_th(f_RF), so the drive is
v_th = v + R_th i_i, and

    i_o(theta, v_th) = sum_n a_n(theta) v_th^n,   n = 1 .. 7                       (11)

For an RF envelope V (peak, complex) the first-zone part of v_th^n is b_n |V|^(n-1) V with
b_n = C(n, (n-1)/2) / 2^(n-1), so that the IF current envelope is

    I_IF(V) = s sum_{n odd} a_n[-2] b_n |V|^(n-1) V                                (12)

where s = I_IF,SHM / (a_1[-2] H_oc v_s) scales the quasi-static sweep to the AC chain of (7)
and H_oc is the balun's open-circuit voltage per source volt. The buffer is swept with a
differential DC current i into its inputs and 50 ohm from each output to a source at the
output's rest voltage:

    v_IF(i) = sum_n z_n i^n,   n = 1 .. 7                                          (13)

scaled by Z_T(f_IF) / z_1 in the same way. Two tones 10 MHz apart go through (12) and (13)
in time, and the IIP3 is the input power at which the extrapolated fundamental and
third-order lines at the IF cross, read at -30 dBm.

Feedthrough. The output currents at the frozen phases (outputs held) carry the LO and 2LO
harmonics I_p[k], I_n[k] of (1); the loads see

    V_load,p = Z_pp(f) 2 I_p[k] + Z_pn(f) 2 I_n[k]                                 (14)

with Z_pp, Z_pn the load voltages per current injected into one core output. The frozen
operating points carry no displacement current, so (14) misses the LO that reaches the IF
through the layout's capacitance. For the same reason, and because the drawn quads are
symmetric at DC, the quads' differential source current is zero at every LO harmonic
without mismatch, and the model gives no LO or 2LO at the RF port. The transistor benches
carry both: lo2_leak with mismatch samples, and the conversion benches.

Noise. ngspice has no periodic noise analysis, so the noise figure is an estimate from
.noise at frozen LO phases. The output noise density S_o(theta) of the differential IF
voltage at 100 MHz is averaged over the phases, and the source's noise reaches the IF from
the signal and image bands with gains G(2 f_LO + f_IF) and G(2 f_LO - f_IF):

    F_DSB = 1 + (<S_o> / (2 R_L)) / (k T_0 (G_sig + G_image))                      (16)
"""

import json
import math

import numpy as np

from figduo import gain

K_BOLTZMANN = 1.380649e-23
T_0 = 290.0
R_SOURCE = 50.0
R_LOAD = 50.0
F_IF = 100e6
TONE_SPACING = 10e6

COMMUTATION = (
    "points", "rf_frequency", "rf_real", "rf_imag", "current_real", "current_imag", "voltage_real",
    "voltage_imag", "xy_frequency", "xy_real", "xy_imag", "node_real", "node_imag", "out_p", "out_n",
    "source_p", "source_n",
)
NODE_HARMONICS = 9
F_NODE = 12.1e9
REQUIRED = {
    "power_dbm": (),
    "phases": (),
    "f_lo": (),
    "shm_drive": ("gates", "vout", "vcm"),
    "fm_drive": ("gates", "vout", "vcm"),
    "shm_commutation": COMMUTATION,
    "fm_commutation": COMMUTATION,
    "shm_buffered": ("frequency", "zt_real", "zt_imag", "zs_real", "zs_imag", "zc_real", "zc_imag", "noise_v2"),
    "fm_buffered": ("frequency", "zt_real", "zt_imag", "zs_real", "zs_imag", "zc_real", "zc_imag"),
    "balun": ("frequency", "open_real", "open_imag", "impedance_real", "impedance_imag", "reverse_real", "reverse_imag"),
    "core_sweep": ("volts", "output", "input"),
    "buffer_sweep": ("current", "output"),
    "resistors": ("rppd", "rsil", "rhigh"),
}


class ModelError(Exception):
    """A parameter set that is missing, incomplete or not usable."""


def load(path):
    """Read a parameter file written by the characterisation."""
    try:
        with open(path) as stream:
            parameters = json.load(stream)
    except FileNotFoundError:
        raise ModelError(f"parameter file {path} is missing") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not complete: {error}") from None
    return Model(parameters)


def _complex(block, name):
    return np.asarray(block[f"{name}_real"], dtype=float) + 1j * np.asarray(block[f"{name}_imag"], dtype=float)


def fourier(values, harmonic):
    """Coefficient X[k] of (1) over the last axis of samples at theta_n = 2 pi n / N."""
    values = np.asarray(values)
    count = values.shape[-1]
    theta = 2 * np.pi * np.arange(count) / count
    return np.mean(values * np.exp(-1j * harmonic * theta), axis=-1)


def fourier_2d(grid, bottom, top):
    """Coefficient X[k, m] of (2) of a grid indexed [theta_b, theta_t]."""
    count = grid.shape[0]
    theta = 2 * np.pi * np.arange(count) / count
    kernel = np.outer(np.exp(-1j * bottom * theta), np.exp(-1j * top * theta))
    return np.mean(grid * kernel)


def interpolate(frequency, values, target):
    """Complex value at target, linear in log frequency, from a swept response."""
    frequency = np.asarray(frequency, dtype=float)
    if target < frequency[0] * (1 - 1e-9) or target > frequency[-1] * (1 + 1e-9):
        raise ModelError(f"{target:g} Hz lies outside the swept {frequency[0]:g}..{frequency[-1]:g} Hz")
    axis = np.log(frequency)
    point = math.log(target)
    return complex(np.interp(point, axis, np.real(values)) + 1j * np.interp(point, axis, np.imag(values)))


def fit_polynomial(x, y, degree):
    """Coefficients c_0 .. c_degree of y = sum c_n x^n, fitted on a scaled axis."""
    scale = float(np.max(np.abs(x)))
    if scale == 0 or len(x) <= degree:
        raise ModelError("too few sweep points for the fit")
    coefficients = np.polynomial.polynomial.polyfit(np.asarray(x) / scale, y, degree)
    return coefficients / scale ** np.arange(degree + 1)


def first_zone(order):
    """b_n of (12): the share of v^n that stays at the carrier."""
    return math.comb(order, (order - 1) // 2) / 2 ** (order - 1)


def dbm(power):
    if not power > 0:
        raise ModelError(f"a power of {power:g} W has no level in dBm")
    return 10 * math.log10(power / 1e-3)


def intercept_dbm(input_dbm, fundamental_dbm, third_dbm):
    """Input intercept from one point of the 1:1 and 3:1 lines."""
    return input_dbm + (fundamental_dbm - third_dbm) / 2.0


def cubic_iip3_amplitude(linear, cubic):
    """Input amplitude (peak) at which a1 v and (3/4) a3 v^3 are equal in each tone."""
    if cubic == 0:
        raise ModelError("no third-order term")
    return math.sqrt(4.0 / 3.0 * abs(linear / cubic))


def two_tone(envelope, stage, amplitude, f_if=F_IF, spacing=TONE_SPACING, samples=4096):
    """Fundamental and lower third-order IF amplitudes of two equal tones through both stages.

    envelope maps a complex RF envelope to the IF current envelope (12); stage maps the real
    IF current to the IF voltage (13). The window holds whole periods of every product.
    """
    period = 1.0 / math.gcd(int(round(f_if)), int(round(spacing)))
    time = period * np.arange(samples) / samples
    rf = amplitude * (1 + np.exp(2j * np.pi * spacing * time))
    current = np.real(envelope(rf) * np.exp(2j * np.pi * f_if * time))
    spectrum = np.fft.rfft(stage(current)) * 2 / samples
    frequency = np.fft.rfftfreq(samples, period / samples)

    def bin_of(target):
        index = int(round(target * period))
        if abs(frequency[index] - target) > 1e-3 * spacing:
            raise ModelError(f"{target:g} Hz is not a bin of the two-tone window")
        return spectrum[index]

    return abs(bin_of(f_if)), abs(bin_of(f_if - spacing))


def worst(results, key, lowest=True):
    """Corner and value of the worst figure over a {corner: {key: value}} table."""
    if not results:
        raise ModelError("no corners to compare")
    picked = None
    for corner, figures in results.items():
        if key not in figures:
            raise ModelError(f"corner {corner} has no {key}")
        value = figures[key]
        if picked is None or (value < picked[1] if lowest else value > picked[1]):
            picked = (corner, value)
    return picked


class Model:
    """The mixer at one corner, from its block parameters."""

    def __init__(self, parameters):
        for block, names in REQUIRED.items():
            if block not in parameters:
                raise ModelError(f"parameter {block} is missing")
            for name in names:
                if name not in parameters[block]:
                    raise ModelError(f"parameter {block}.{name} is missing")
        self.p = parameters
        self.f_lo = float(parameters["f_lo"])
        self.phases = int(parameters["phases"])
        self._commutation()
        self._nonlinearity()

    # Frozen transfer and x/y transfer
    def _commutation(self):
        count = self.phases
        self.blocks = {}
        for mode, expected in (("shm", count * count), ("fm", count)):
            block = self.p[f"{mode}_commutation"]
            if len(block["points"]) != expected:
                raise ModelError(f"{mode} commutation holds {len(block['points'])} of {expected} points")
            rows = {}
            for name in ("rf", "current", "voltage", "xy", "node"):
                values = _complex(block, name)
                if values.ndim != 2 or values.shape[0] != expected:
                    raise ModelError(f"{mode} commutation {name} does not hold every point")
                rows[name] = values
            self.blocks[mode] = (block, rows)

    def _at(self, mode, name, frequency):
        """Values of one frozen-phase response at frequency, one a point."""
        block, rows = self.blocks[mode]
        axis = block["xy_frequency"] if name in ("xy", "node") else block["rf_frequency"]
        values = np.array([interpolate(axis, row, abs(frequency)) for row in rows[name]])
        return np.conj(values) if frequency < 0 else values

    def _grid(self, mode, name, frequency):
        values = self._at(mode, name, frequency)
        return values.reshape(self.phases, self.phases) if mode == "shm" else values

    def top_quad(self):
        """p(theta_t) and tau(theta_t) of (3), from the x/y injection averaged over theta_b."""
        commutation = self._grid("shm", "xy", F_IF).mean(axis=0)
        low = self._grid("shm", "node", F_IF).mean(axis=0)
        high = self._grid("shm", "node", F_NODE).mean(axis=0)
        tau = np.imag(low / high) / (2 * np.pi * F_NODE)
        return np.real(commutation), tau

    def bottom_quad(self, f_rf):
        """B(theta_b, f) of (5), one value a bottom phase."""
        transfer = self._grid("shm", "rf", f_rf)
        top = self._grid("shm", "xy", f_rf)
        return np.sum(transfer * np.conj(top), axis=1) / np.sum(np.abs(top) ** 2, axis=1)

    def xy_share(self, frequency):
        """Magnitude of the x/y transfer at frequency over its value at 100 MHz, top fundamental."""
        return float(abs(fourier(self._grid("shm", "xy", frequency).mean(axis=0), 1))
                     / abs(fourier(self._grid("shm", "xy", F_IF).mean(axis=0), 1)))

    def transimpedance(self, mode, frequency, name="zt"):
        """Z_T(f) of (9), averaged over the frozen phases."""
        block = self.p[f"{mode}_buffered"]
        rows = _complex(block, name)
        return np.mean([interpolate(block["frequency"], row, frequency) for row in rows])

    def if_current(self, mode, f_rf):
        """I_IF of (6, 7) or (8) per source volt."""
        if mode == "fm":
            f_if = f_rf - self.f_lo
            transfer = self._at("fm", "xy", f_if).mean() / self._at("fm", "xy", f_rf).mean()
            return fourier(self._grid("fm", "rf", f_rf), -1) * transfer
        commutation, tau = self.top_quad()
        bottom = self.bottom_quad(f_rf)
        orders = np.arange(-NODE_HARMONICS, NODE_HARMONICS + 1)
        frequency = f_rf + orders * self.f_lo
        matrix = np.eye(len(orders), dtype=complex)
        for row, order in enumerate(orders):
            for column, other in enumerate(orders):
                matrix[row, column] += 2j * np.pi * frequency[row] * fourier(tau, order - other)
        currents = np.array([fourier(bottom, order) for order in orders])
        through = np.linalg.solve(matrix, currents)
        return sum(fourier(commutation, -2 - order) * value for order, value in zip(orders, through))

    def gain_db(self, mode, f_if=F_IF, f_rf=None):
        """G of (10)."""
        if f_rf is None:
            f_rf = (2 if mode == "shm" else 1) * self.f_lo + f_if
        voltage = self.transimpedance(mode, abs(f_if)) * self.if_current(mode, f_rf)
        power = abs(voltage) ** 2 / (4 * R_LOAD)
        available = gain.available_power(1.0, R_SOURCE)
        return 10 * math.log10(power / available)

    def if_bandwidth(self, mode="shm", start=F_IF, stop=5e9, points=400):
        """Upper IF frequency at which G falls 3 dB below its value at 100 MHz."""
        reference = self.gain_db(mode, F_IF)
        frequencies = np.geomspace(start, stop, points)
        gains = np.array([self.gain_db(mode, f) for f in frequencies])
        below = np.nonzero(gains < reference - 3.0)[0]
        if len(below) == 0:
            raise ModelError(f"the gain stays within 3 dB up to {stop:g} Hz")
        index = below[0]
        low, high = gains[index - 1], gains[index]
        fraction = (reference - 3.0 - low) / (high - low)
        return float(np.exp(np.log(frequencies[index - 1]) + fraction * np.log(frequencies[index] / frequencies[index - 1])))

    def if_response(self, mode, frequencies):
        return np.array([self.gain_db(mode, f) for f in frequencies])

    # Nonlinearity
    def _nonlinearity(self):
        sweep = self.p["core_sweep"]
        f_rf = 2 * self.f_lo + F_IF
        balun = self.p["balun"]
        self.thevenin = interpolate(balun["frequency"], _complex(balun, "impedance"), f_rf)
        self.open_gain = interpolate(balun["frequency"], _complex(balun, "open"), f_rf)
        volts = np.asarray(sweep["volts"], float)
        outputs = np.asarray(sweep["output"], float)
        inputs = np.asarray(sweep["input"], float)
        if outputs.shape != (self.phases, len(volts)) or inputs.shape != outputs.shape:
            raise ModelError("core sweep does not hold every phase")

        drive = volts[None, :] + self.thevenin.real * inputs
        span = min(np.max(drive, axis=1).min(), -np.min(drive, axis=1).max())
        coefficients = []
        for row, out in zip(drive, outputs):
            inside = np.abs(row) <= span
            coefficients.append(fit_polynomial(row[inside], out[inside], 7))
        self.core_poly = np.array(coefficients)
        self.core_span = float(span)
        self.core_harmonic = np.array([fourier(self.core_poly[:, n], -2) for n in range(8)])

        buffer = self.p["buffer_sweep"]
        current = np.asarray(buffer["current"], float)
        output = np.asarray(buffer["output"], float)
        self.buffer_poly = fit_polynomial(current, output - output[len(output) // 2], 7)
        self.buffer_span = float(np.max(np.abs(current)))

    def core_envelope(self):
        """Map of (12) from the RF source envelope to the IF current envelope."""
        scale = self.if_current("shm", 2 * self.f_lo + F_IF) / (self.core_harmonic[1] * self.open_gain)
        harmonic = self.core_harmonic

        def envelope(source):
            drive = self.open_gain * np.asarray(source)
            total = np.zeros_like(drive, dtype=complex)
            for order in (1, 3, 5, 7):
                total += harmonic[order] * first_zone(order) * np.abs(drive) ** (order - 1) * drive
            return scale * total

        return envelope

    def buffer_stage(self):
        """Map of (13) from the real IF current to the IF voltage."""
        scale = abs(self.transimpedance("shm", F_IF)) / self.buffer_poly[1]
        poly = self.buffer_poly

        def stage(current):
            current = np.asarray(current)
            total = np.zeros_like(current)
            for order in range(1, 8):
                total = total + poly[order] * current ** order
            return scale * total

        return stage

    def output_dbm(self, voltage):
        return dbm(voltage ** 2 / (4 * R_LOAD))

    def two_tone_dbm(self, input_dbm):
        """Output fundamental and third-order powers for two tones of input_dbm each."""
        amplitude = gain.source_amplitude(input_dbm, R_SOURCE)
        fundamental, third = two_tone(self.core_envelope(), self.buffer_stage(), amplitude)
        return self.output_dbm(fundamental), self.output_dbm(third)

    def iip3_dbm(self, input_dbm=-30.0):
        fundamental, third = self.two_tone_dbm(input_dbm)
        return intercept_dbm(input_dbm, fundamental, third)

    def compression(self, inputs_dbm):
        """Single-tone output power against input power."""
        envelope, stage = self.core_envelope(), self.buffer_stage()
        samples = 1024
        time = np.arange(samples) / samples / F_IF
        result = []
        for level in inputs_dbm:
            amplitude = gain.source_amplitude(level, R_SOURCE)
            current = np.real(envelope(np.full(samples, amplitude)) * np.exp(2j * np.pi * F_IF * time))
            tone = np.abs(np.fft.rfft(stage(current))[1]) * 2 / samples
            result.append(self.output_dbm(tone))
        return np.array(result)

    # Feedthrough
    def feedthrough_if_dbm(self, mode, harmonic):
        """LO (1) or 2LO (2) power in the worse IF load, (14)."""
        block = self.p[f"{mode}_commutation"]
        points = block["points"]
        diagonal = [index for index, (i, j) in enumerate(points) if i == j]
        current_p = 2 * fourier(np.asarray(block["out_p"])[diagonal], harmonic)
        current_n = 2 * fourier(np.asarray(block["out_n"])[diagonal], harmonic)
        frequency = harmonic * self.f_lo
        self_z = self.transimpedance(mode, frequency, "zs")
        cross_z = self.transimpedance(mode, frequency, "zc")
        load_p = self_z * current_p + cross_z * current_n
        load_n = cross_z * current_p + self_z * current_n
        return dbm(max(abs(load_p), abs(load_n)) ** 2 / (2 * R_LOAD))

    # Noise
    def resistor_noise_ratio(self, kind):
        """Thermal noise of one resistor kind over 4kTR at the corner temperature."""
        entry = self.p["resistors"][kind]
        temperature = float(self.p.get("temperature_c", 27.0)) + 273.15
        return entry["noise_v2"] / (4 * K_BOLTZMANN * temperature * entry["ohms"])

    def nf_dsb_db(self):
        """F_DSB of (16), an estimate from .noise at frozen LO phases."""
        noise = np.mean(self.p["shm_buffered"]["noise_v2"])
        gains = [10 ** (self.gain_db("shm", F_IF, 2 * self.f_lo + sign * F_IF) / 10) for sign in (1, -1)]
        source = K_BOLTZMANN * T_0 * sum(gains)
        return 10 * math.log10(1 + (noise / (2 * R_LOAD)) / source)

    def figures(self):
        """Every figure that the model bench prints."""
        return {
            "shm_gain_db": self.gain_db("shm"),
            "fm_gain_db": self.gain_db("fm"),
            "xy_share_12g1": self.xy_share(12.1e9),
            "xy_share_36g1": self.xy_share(36.1e9),
            "if_bw_mhz": self.if_bandwidth() / 1e6,
            "shm_iip3_dbm": self.iip3_dbm(),
            "shm_nf_dsb_db": self.nf_dsb_db(),
            "lo_at_if_dbm": max(self.feedthrough_if_dbm(mode, 1) for mode in ("shm", "fm")),
            "lo2_at_if_dbm": max(self.feedthrough_if_dbm(mode, 2) for mode in ("shm", "fm")),
        }
