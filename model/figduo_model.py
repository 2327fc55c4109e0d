"""FIGDUO linear periodically time-varying mixer model

Every parameter comes from block runs at one corner (model/characterise.py).

Steady state. A settled LO-only transient of the whole mixer gives, over its last LO period,
the voltage v_q(theta) of every core port q (the thirteen pins and the core's x and y nodes)
and the current into every pin. theta = 2 pi f_LO t.

Frozen core. At N phases theta_n = 2 pi n / N of that period, every port is held at its
steady-state voltage. The op gives the static current into each port, I_p(theta_n), and one AC
run per driven port gives the admittance Y_pq(theta_n, f). The core is quasi-static, so

    Y(theta, f) = G(theta) + j 2 pi f C(theta)                                     (1)

with G from the AC run at 100 MHz and C from the one at 10 GHz. For a function x(theta),

    X[k] = (1/N) sum_n x(theta_n) exp(-j k theta_n)                                (2)

Check of the linearisation. The frozen points reproduce the steady state when, at each phase,

    i_p(theta) = I_p(theta) + sum_q C_pq(theta) dv_q/dt                            (3)

matches the current into pin p in the transient (zero at x and y). The largest difference over
the phases and ports, over the largest port current, is printed as steady_error_pct, and a
row of the sign-off holds it.

Surroundings. Everything outside the core is linear: the RF balun and its source, the LO hybrid
and its source, the routes, the buffers, the common-mode loop, the bias and the IF loads. With
every pin held at its mean voltage, AC runs give S_pq(f), the current that the surroundings push
into pin p per volt on pin q, S_p(f) the same per volt of RF source (open-circuit), and T_q(f),
the differential IF load voltage per volt on pin q.

Conversion. The port voltages V_q,m at f_m = f_RF + m f_LO, |m| <= H, satisfy at every port

    sum_m sum_q (G_pq[n-m] + j 2 pi f_n C_pq[n-m]) V_q,m - sum_q S_pq(f_n) V_q,n = S_p(f_RF) [n = 0]   (4)

(the core's current into p equals what the surroundings push into p; S is zero at x and y).
The capacitive term is written for the charge, i = d(C v)/dt, so it takes the frequency of the
output harmonic n. The IF is the harmonic n_IF = -2 in SHM and -1 in FM:

    V_IF = sum_q T_q(f_IF) V_q,n_IF                                                (5)
    G = (|V_IF|^2 / (4 R_L)) / (|v_s|^2 / (8 R_S))                                 (6)

Harmonics. (4) reads coefficients up to order 2H, and N phases resolve orders up to (N - 1) / 2,
so the model fails unless 2H <= (N - 1) / 2.

IF bandwidth. G against f_IF with f_RF = 2 f_LO + f_IF; the upper frequency at which it falls
3 dB below its value at 100 MHz.

Transimpedance. With the core replaced by its mean admittance Y[0], and the output group
(outp, outn, if_p, if_n, vcm, cms) free while the other ports are held,

    Z_T(f) = V_load,diff / i_d                                                      (7)

for a differential current i_d injected at the core outputs, and Z_pp, Z_pn the single load
voltages per current into one output.

Nonlinearity. A DC sweep of the differential voltage v on the quad sources, with the pins held at
the steady state and x and y carrying their static current from DC current sources (so that they
move with the sweep), gives the output current i_o(theta, v) and the input current i_i(theta, v).
The balun drives the quad from its Thevenin resistance R_th = Re Z_th(f_RF), so the drive is
v_th = v + R_th i_i, and

    i_o(theta, v_th) = sum_n a_n(theta) v_th^n,   n = 1 .. 7                       (8)

For an RF envelope V (peak, complex) the first-zone part of v_th^n is b_n |V|^(n-1) V with
b_n = C(n, (n-1)/2) / 2^(n-1), so that the IF current envelope is

    I_IF(V) = s sum_{n odd} a_n[-2] b_n |V|^(n-1) V                                (9)

where s = (V_IF / Z_T(f_IF)) / (a_1[-2] H_oc v_s) scales the quasi-static sweep to the chain of
(4, 5) and H_oc is the balun's open-circuit voltage per source volt. The buffer is swept with a
differential DC current i into its inputs and 50 ohm from each output to a source at the
output's rest voltage:

    v_IF(i) = sum_n z_n i^n,   n = 1 .. 7                                          (10)

scaled by Z_T(f_IF) / z_1 in the same way. Two tones 10 MHz apart go through (9) and (10)
in time, and the IIP3 is the input power at which the extrapolated fundamental and
third-order lines at the IF cross, read at -30 dBm.

Feedthrough. The core's Norton current at an output pin o or RF pin r, with that group's own
voltages taken out,

    J_p(theta) = I_p(theta) - sum_{q in group} G_pq (v_q - <v_q>) + sum_{q not in group} C_pq dv_q/dt   (11)

carries the LO and 2LO harmonics J_p[k] of (2), including the displacement current through
the core's own capacitance, which the extracted layout makes unequal between the two sides.
The group's pins then see the surroundings and the core's mean admittance at k f_LO, which give
the IF load voltages and the RF port voltage. The steady state that (11) starts from is the
whole-circuit LO-only run, so these figures re-derive that run's own feedthrough (the steady
state re-derived) and predict nothing about it.

Mismatch. The 2LO at the RF port under mismatch is predicted from sensitivities. Each bottom-quad
instance d of the core netlist is held at the steady-state voltages of its terminals, and its
current into the RF pin is read at each phase with the kit's mismatch parameters stepped one at a
time (threshold delvto, mobility factor factuo, length l, width w). With sigma_dp the kit's
spread of parameter p on that instance,

    J_r,dp = 2 (d i_d / d p)[2] sigma_dp   on the instance's RF pin r              (13)

goes through the RF group as in (11) to a port voltage u_dp per sigma. The port voltage of one
mismatch sample is V = V_0 + sum_dp u_dp x_dp, with V_0 the steady-state figure and x_dp
independent standard normal draws (one draw per instance, as the kit draws them). The median
and the median worst of 20 samples are taken over fixed-seed draws. Only the bottom quad enters,
because its sources are the RF pins; the top quad reaches them through the bottom drains.

Noise. ngspice has no periodic noise analysis, so the noise figure is an estimate from
.noise at frozen LO phases, with x and y held at their steady-state voltage through 1 H. The
output noise density S_o(theta) of the differential IF voltage at 100 MHz is averaged over the
phases, and the source's noise reaches the IF from the signal and image bands with gains
G(2 f_LO + f_IF) and G(2 f_LO - f_IF):

    F_DSB = 1 + (<S_o> / (2 R_L)) / (k T_0 (G_sig + G_image))                      (12)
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

NODE_HARMONICS = 7
MISMATCH_SEED = 20261223
MISMATCH_TRIALS = 4000
F_CONDUCTANCE = 1e8
F_CAPACITANCE = 1e10

PINS = ("rfp", "rfn", "loip", "loin", "loqp", "loqn", "vb", "vcm", "outp", "outn", "if_p", "if_n", "cms")
PORTS = PINS + ("x", "y")
OUTPUT_GROUP = ("outp", "outn", "if_p", "if_n", "vcm", "cms")
RF_GROUP = ("rfp", "rfn")
IF_ORDER = {"shm": -2, "fm": -1}

STATE = ("samples", "voltages", "currents", "rf", "loadp", "loadn")
FROZEN = ("frequency", "op", "admittance_real", "admittance_imag")
SHELL = ("frequency", "pins_real", "pins_imag", "source_real", "source_imag", "loadp_real", "loadp_imag",
         "loadn_real", "loadn_imag", "rf_real", "rf_imag")
REQUIRED = {
    "power_dbm": (),
    "phases": (),
    "f_lo": (),
    "ports": (),
    "shm_state": STATE,
    "fm_state": STATE,
    "shm_frozen": FROZEN,
    "fm_frozen": FROZEN,
    "shm_shell": SHELL,
    "fm_shell": SHELL,
    "shm_noise": ("noise_v2",),
    "balun": ("frequency", "open_real", "open_imag", "impedance_real", "impedance_imag"),
    "core_sweep": ("volts", "output", "input"),
    "buffer_sweep": ("current", "output"),
    "resistors": ("rppd", "rsil", "rhigh"),
}


class ModelError(Exception):
    """A parameter set that is missing, incomplete or not usable."""


def load(path, harmonics=NODE_HARMONICS):
    """Read a parameter file written by the characterisation."""
    try:
        with open(path) as stream:
            parameters = json.load(stream)
    except FileNotFoundError:
        raise ModelError(f"parameter file {path} is missing") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not complete: {error}") from None
    return Model(parameters, harmonics)


def _complex(block, name):
    return np.asarray(block[f"{name}_real"], dtype=float) + 1j * np.asarray(block[f"{name}_imag"], dtype=float)


def fourier(values, harmonic):
    """Coefficient X[k] of (2) over the first axis of samples at theta_n = 2 pi n / N."""
    values = np.asarray(values)
    count = values.shape[0]
    theta = 2 * np.pi * np.arange(count) / count
    kernel = np.exp(-1j * harmonic * theta).reshape((count,) + (1,) * (values.ndim - 1))
    return np.mean(values * kernel, axis=0)


def resolved_order(phases):
    """Highest harmonic order that phases samples resolve."""
    return (phases - 1) // 2


def resample(samples, count, derivative=False):
    """Band-limited values (or d/dtheta) at count phases of one period of uniform samples."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples) / len(samples)
    orders = np.arange(len(spectrum))
    theta = 2 * np.pi * np.arange(count) / count
    weights = np.where((orders == 0) | (2 * orders == len(samples)), 1.0, 2.0)
    factor = 1j * orders if derivative else np.ones(len(orders))
    return np.real(np.exp(1j * np.outer(theta, orders)) @ (weights * factor * spectrum))


def interpolate(frequency, values, target):
    """Value at |target| along the first axis, linear in log frequency; conjugate for a negative target."""
    frequency = np.asarray(frequency, dtype=float)
    point = abs(target)
    if point < frequency[0] * (1 - 1e-9) or point > frequency[-1] * (1 + 1e-9):
        raise ModelError(f"{point:g} Hz lies outside the swept {frequency[0]:g}..{frequency[-1]:g} Hz")
    axis = np.log(frequency)
    index = int(np.clip(np.searchsorted(axis, math.log(point)), 1, len(axis) - 1))
    fraction = (math.log(point) - axis[index - 1]) / (axis[index] - axis[index - 1])
    value = values[index - 1] + fraction * (values[index] - values[index - 1])
    return np.conj(value) if target < 0 else value


def fit_polynomial(x, y, degree):
    """Coefficients c_0 .. c_degree of y = sum c_n x^n, fitted on a scaled axis."""
    scale = float(np.max(np.abs(x)))
    if scale == 0 or len(x) <= degree:
        raise ModelError("too few sweep points for the fit")
    coefficients = np.polynomial.polynomial.polyfit(np.asarray(x) / scale, y, degree)
    return coefficients / scale ** np.arange(degree + 1)


def first_zone(order):
    """b_n of (9): the share of v^n that stays at the carrier."""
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

    envelope maps a complex RF envelope to the IF current envelope (9); stage maps the real
    IF current to the IF voltage (10). The window holds whole periods of every product.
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


class Model:
    """The mixer at one corner, from its block parameters."""

    def __init__(self, parameters, harmonics=NODE_HARMONICS):
        for block, names in REQUIRED.items():
            if block not in parameters:
                raise ModelError(f"parameter {block} is missing")
            for name in names:
                if name not in parameters[block]:
                    raise ModelError(f"parameter {block}.{name} is missing")
        if list(parameters["ports"]) != list(PORTS):
            raise ModelError(f"ports {parameters['ports']} are not the model's {list(PORTS)}")
        self.p = parameters
        self.f_lo = float(parameters["f_lo"])
        self.phases = int(parameters["phases"])
        self.harmonics = int(harmonics)
        if 2 * self.harmonics > resolved_order(self.phases):
            raise ModelError(
                f"{self.harmonics} node harmonics read orders up to {2 * self.harmonics}, "
                f"and {self.phases} phases resolve orders up to {resolved_order(self.phases)}"
            )
        self.modes = {mode: self._mode(mode) for mode in ("shm", "fm")}
        self._nonlinearity()

    # Frozen core, surroundings and the steady-state check
    def _mode(self, mode):
        frozen = self.p[f"{mode}_frozen"]
        shell = self.p[f"{mode}_shell"]
        state = self.p[f"{mode}_state"]
        count, ports = self.phases, len(PORTS)

        frequency = np.asarray(frozen["frequency"], dtype=float)
        admittance = _complex(frozen, "admittance")
        op = np.asarray(frozen["op"], dtype=float)
        if admittance.shape != (count, len(frequency), ports, ports) or op.shape != (count, ports):
            raise ModelError(f"{mode} frozen core does not hold {count} phases of {ports} ports")
        for target in (F_CONDUCTANCE, F_CAPACITANCE):
            if not np.any(np.isclose(frequency, target, rtol=1e-6)):
                raise ModelError(f"{mode} frozen core has no AC point at {target:g} Hz")
        low = int(np.argmin(abs(frequency - F_CONDUCTANCE)))
        high = int(np.argmin(abs(frequency - F_CAPACITANCE)))
        conductance = np.real(admittance[:, low])
        capacitance = np.imag(admittance[:, high]) / (2 * np.pi * F_CAPACITANCE)

        # Departure from (1) at the other AC points
        predicted = conductance[:, None] + 2j * np.pi * frequency[None, :, None, None] * capacitance[:, None]
        scale = np.max(np.abs(admittance), axis=(2, 3), keepdims=True)
        quasi_static = float(np.max(np.abs(admittance - predicted) / scale))

        orders = np.arange(-2 * self.harmonics, 2 * self.harmonics + 1)
        data = {
            "op": op,
            "g": conductance,
            "c": capacitance,
            "g_k": np.array([fourier(conductance, k) for k in orders]),
            "c_k": np.array([fourier(capacitance, k) for k in orders]),
            "quasi_static": quasi_static,
            "shell_frequency": np.asarray(shell["frequency"], dtype=float),
            "pins": _complex(shell, "pins"),
            "source": _complex(shell, "source"),
            "loadp": _complex(shell, "loadp"),
            "loadn": _complex(shell, "loadn"),
            "rf": _complex(shell, "rf"),
        }
        pins = len(PINS)
        grid = len(data["shell_frequency"])
        for name, shape in (("pins", (grid, pins, pins)), ("source", (grid, pins)), ("loadp", (grid, pins)), ("loadn", (grid, pins)), ("rf", (grid, pins))):
            if data[name].shape != shape:
                raise ModelError(f"{mode} surroundings {name} hold {data[name].shape}, not {shape}")

        # Port voltages, their slopes and the pin currents at the frozen phases
        samples = int(state["samples"])
        for port in PORTS:
            if len(state["voltages"].get(port, [])) != samples:
                raise ModelError(f"{mode} steady state has no full period of {port}")
        omega = 2 * np.pi * self.f_lo
        data["v"] = np.array([resample(state["voltages"][port], count) for port in PORTS]).T
        data["dv"] = omega * np.array([resample(state["voltages"][port], count, True) for port in PORTS]).T
        data["mean_v"] = np.array([np.mean(state["voltages"][port]) for port in PORTS])
        currents = np.zeros((count, ports))
        for index, pin in enumerate(PINS):
            if len(state["currents"].get(pin, [])) != samples:
                raise ModelError(f"{mode} steady state has no full period of the current into {pin}")
            currents[:, index] = resample(state["currents"][pin], count)
        data["i"] = currents

        # Check (3)
        rebuilt = op + np.einsum("npq,nq->np", capacitance, data["dv"])
        reference = np.max(np.abs(currents))
        if not reference > 0:
            raise ModelError(f"{mode} steady state carries no pin current")
        data["steady_error"] = float(np.max(np.abs(rebuilt - currents)) / reference)
        return data

    def _core(self, data, order, frequency):
        """G[order] + j 2 pi f C[order] of (4)."""
        index = order + 2 * self.harmonics
        return data["g_k"][index] + 2j * np.pi * frequency * data["c_k"][index]

    def _surroundings(self, data, frequency):
        """S(f) over every port (zero at x and y) and the source vector."""
        pins = len(PINS)
        matrix = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
        matrix[:pins, :pins] = interpolate(data["shell_frequency"], data["pins"], frequency)
        source = np.zeros(len(PORTS), dtype=complex)
        source[:pins] = interpolate(data["shell_frequency"], data["source"], frequency)
        return matrix, source

    def port_voltages(self, mode, f_rf):
        """V_q,m of (4) per source volt, indexed [m + H, q]."""
        data = self.modes[mode]
        harmonic = self.harmonics
        orders = np.arange(-harmonic, harmonic + 1)
        ports = len(PORTS)
        size = len(orders) * ports
        matrix = np.zeros((size, size), dtype=complex)
        vector = np.zeros(size, dtype=complex)
        for row, n in enumerate(orders):
            frequency = f_rf + n * self.f_lo
            surroundings, source = self._surroundings(data, frequency)
            for column, m in enumerate(orders):
                block = self._core(data, n - m, frequency)
                if n == m:
                    block = block - surroundings
                matrix[row * ports:(row + 1) * ports, column * ports:(column + 1) * ports] = block
            if n == 0:
                vector[row * ports:(row + 1) * ports] = source
        return np.linalg.solve(matrix, vector).reshape(len(orders), ports)

    def if_voltage(self, mode, f_rf):
        """V_IF of (5) per source volt."""
        order = IF_ORDER[mode]
        voltages = self.port_voltages(mode, f_rf)[order + self.harmonics]
        load_p, load_n = self._loads(mode, f_rf + order * self.f_lo, voltages[:len(PINS)], PINS)
        return load_p - load_n

    def gain_db(self, mode, f_if=F_IF, f_rf=None):
        """G of (6)."""
        if f_rf is None:
            f_rf = -IF_ORDER[mode] * self.f_lo + f_if
        power = abs(self.if_voltage(mode, f_rf)) ** 2 / (4 * R_LOAD)
        return 10 * math.log10(power / gain.available_power(1.0, R_SOURCE))

    def if_bandwidth(self, mode="shm", start=F_IF, stop=5e9, points=200):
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

    # Output group with the core at its mean admittance
    def _group_response(self, mode, frequency, group, injected):
        """Pin voltages of a group per injected current, the other ports held, core at Y[0]."""
        data = self.modes[mode]
        index = [PORTS.index(port) for port in group]
        surroundings, _ = self._surroundings(data, frequency)
        network = (self._core(data, 0, frequency) - surroundings)[np.ix_(index, index)]
        return np.linalg.solve(network, injected)

    def _loads(self, mode, frequency, voltages, group):
        """Load voltages (p, n) from the voltages of a group's pins."""
        data = self.modes[mode]
        index = [PINS.index(port) for port in group]
        return tuple(
            complex(np.dot(interpolate(data["shell_frequency"], data[name], frequency)[index], voltages))
            for name in ("loadp", "loadn")
        )

    def transimpedance(self, mode, frequency):
        """Z_T of (7)."""
        group = OUTPUT_GROUP
        injected = np.zeros(len(group), dtype=complex)
        injected[group.index("outp")], injected[group.index("outn")] = 1.0, -1.0
        voltages = self._group_response(mode, frequency, group, injected)
        load_p, load_n = self._loads(mode, frequency, voltages, group)
        return complex(load_p - load_n)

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
        """Map of (9) from the RF source envelope to the IF current envelope."""
        f_rf = 2 * self.f_lo + F_IF
        current = self.if_voltage("shm", f_rf) / self.transimpedance("shm", F_IF)
        scale = current / (self.core_harmonic[1] * self.open_gain)
        harmonic = self.core_harmonic

        def envelope(source):
            drive = self.open_gain * np.asarray(source)
            total = np.zeros_like(drive, dtype=complex)
            for order in (1, 3, 5, 7):
                total += harmonic[order] * first_zone(order) * np.abs(drive) ** (order - 1) * drive
            return scale * total

        return envelope

    def buffer_stage(self):
        """Map of (10) from the real IF current to the IF voltage."""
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

    # Steady-state figures
    def steady_error(self, mode):
        """Largest miss of (3) over the largest port current."""
        return self.modes[mode]["steady_error"]

    def norton(self, mode, group, harmonic):
        """J[k] of (11) out of the core into each pin of a group."""
        data = self.modes[mode]
        index = [PORTS.index(port) for port in group]
        outside = [position for position in range(len(PORTS)) if position not in index]
        current = data["op"][:, index].copy()
        moved = data["v"][:, index] - data["mean_v"][index]
        current -= np.einsum("npq,nq->np", data["g"][:, index][:, :, index], moved)
        current += np.einsum("npq,nq->np", data["c"][:, index][:, :, outside], data["dv"][:, outside])
        return -2 * fourier(current, harmonic)

    def feedthrough_if_dbm(self, mode, harmonic):
        """LO (1) or 2LO (2) power in the worse IF load."""
        group = OUTPUT_GROUP
        frequency = harmonic * self.f_lo
        voltages = self._group_response(mode, frequency, group, self.norton(mode, group, harmonic))
        load_p, load_n = self._loads(mode, frequency, voltages, group)
        return dbm(max(abs(load_p), abs(load_n)) ** 2 / (2 * R_LOAD))

    def rf_port_tone(self, mode, harmonic, injected):
        """RF port voltage (complex peak) for currents out of the core into the RF pins."""
        data = self.modes[mode]
        frequency = harmonic * self.f_lo
        voltages = self._group_response(mode, frequency, RF_GROUP, injected)
        transfer = interpolate(data["shell_frequency"], data["rf"], frequency)
        return complex(np.dot(transfer[[PINS.index(pin) for pin in RF_GROUP]], voltages))

    def feedthrough_rf_dbm(self, mode, harmonic):
        """LO (1) or 2LO (2) power delivered to the 50 ohm RF source."""
        port = self.rf_port_tone(mode, harmonic, self.norton(mode, RF_GROUP, harmonic))
        return dbm(abs(port) ** 2 / (2 * R_SOURCE))

    def mismatch_sensitivities(self):
        """u_dp of (13): RF port 2LO voltage per sigma of each instance's parameters, SHM."""
        entry = self.p.get("bottom_mismatch")
        if not entry:
            raise ModelError("parameter bottom_mismatch is missing")
        base = np.asarray(entry["base"], dtype=float)
        if base.shape != (self.phases, len(entry["devices"])):
            raise ModelError(f"bottom_mismatch holds {base.shape} currents, not {self.phases} phases of {len(entry['devices'])} instances")
        columns = []
        for parameter, step in entry["steps"].items():
            stepped = np.asarray(entry["stepped"][parameter], dtype=float)
            if stepped.shape != base.shape:
                raise ModelError(f"bottom_mismatch {parameter} holds {stepped.shape} currents, not {base.shape}")
            for index, device in enumerate(entry["devices"]):
                slope = (stepped[:, index] - base[:, index]) / step
                injected = np.zeros(len(RF_GROUP), dtype=complex)
                injected[RF_GROUP.index(device["pin"])] = 2 * fourier(slope, 2) * device["sigma"][parameter]
                columns.append(self.rf_port_tone("shm", 2, injected))
        return np.array(columns)

    def mismatch_lo2_at_rf_dbm(self, samples=20, trials=MISMATCH_TRIALS, seed=MISMATCH_SEED):
        """Median and median worst of `samples` predicted 2LO powers at the RF port, in dBm."""
        nominal = self.rf_port_tone("shm", 2, self.norton("shm", RF_GROUP, 2))
        sensitivities = self.mismatch_sensitivities()
        draws = np.random.default_rng(seed).standard_normal((trials, samples, len(sensitivities)))
        power = np.abs(nominal + draws @ sensitivities) ** 2 / (2 * R_SOURCE)
        median = float(np.median(power))
        worst = float(np.median(np.max(power, axis=1)))
        return dbm(median), dbm(worst)

    def steady_tone_dbm(self, mode, name, harmonic, resistance):
        """Power of one harmonic of a steady-state waveform (rf, loadp or loadn) in a resistance."""
        samples = np.asarray(self.p[f"{mode}_state"][name], dtype=float)
        amplitude = 2 * abs(np.fft.rfft(samples)[harmonic]) / len(samples)
        return dbm(amplitude ** 2 / (2 * resistance))

    # Noise
    def resistor_noise_ratio(self, kind):
        """Thermal noise of one resistor kind over 4kTR at the corner temperature."""
        entry = self.p["resistors"][kind]
        temperature = float(self.p.get("temperature_c", 27.0)) + 273.15
        return entry["noise_v2"] / (4 * K_BOLTZMANN * temperature * entry["ohms"])

    def nf_dsb_db(self):
        """F_DSB of (12), an estimate from .noise at frozen LO phases."""
        noise = np.mean(self.p["shm_noise"]["noise_v2"])
        gains = [10 ** (self.gain_db("shm", F_IF, 2 * self.f_lo + sign * F_IF) / 10) for sign in (1, -1)]
        source = K_BOLTZMANN * T_0 * sum(gains)
        return 10 * math.log10(1 + (noise / (2 * R_LOAD)) / source)

    def figures(self):
        """Every figure that the model bench prints."""
        return {
            "shm_gain_db": self.gain_db("shm"),
            "fm_gain_db": self.gain_db("fm"),
            "if_bw_mhz": self.if_bandwidth() / 1e6,
            "shm_iip3_dbm": self.iip3_dbm(),
            "shm_nf_dsb_db": self.nf_dsb_db(),
            "steady_error_pct": 100 * max(self.steady_error(mode) for mode in ("shm", "fm")),
            "quasi_static_error_pct": 100 * max(self.modes[mode]["quasi_static"] for mode in ("shm", "fm")),
            "lo_at_if_steady_dbm": self.feedthrough_if_dbm("shm", 1),
            "lo2_at_if_steady_dbm": self.feedthrough_if_dbm("shm", 2),
            "lo_at_rf_steady_dbm": self.feedthrough_rf_dbm("shm", 1),
            "lo2_at_rf_steady_dbm": self.feedthrough_rf_dbm("shm", 2),
        }
