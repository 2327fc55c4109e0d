"""FIGDUO block characterisation for the model"""

import json
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from figduo import gain, raw  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
F_LO = 12e9
F_IF = 100e6
R_SOURCE = 50.0

# Frozen phases on the LO trajectory, and samples of the last steady-state period
PHASES = 32
PERIOD_SAMPLES = 256

# Core pins as the top level names them, and the core's own x/y nodes
PINS = ("rfp", "rfn", "loip", "loin", "loqp", "loqn", "vb", "vcm", "outp", "outn", "if_p", "if_n", "cms")
NODES = ("x", "y")
PORTS = PINS + NODES
RF_PINS = ("rfp", "rfn")

# Steady state: LO ramp, run length and the tolerance on its last period
RAMP = 5e-9
STOP = 36e-9
SETTLED_V = 1e-3

# Kit mismatch parameters of the thin-oxide NMOS, and the steps of the sensitivity runs
MISMATCH_LIB = ("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
MISMATCH_STEPS = {"delvto": 1e-3, "factuo": 1e-2, "l": 1e-9, "w": 4e-9}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# AC grids
SHELL_GRID = "dec 100 1e7 2e11"
FROZEN_GRID = "dec 1 1e8 1e11"
IF_GRID = "dec 20 1e6 5e10"
RF_GRID = "lin 61 8e9 38e9"


def complex_entries(**arrays):
    """Real and imaginary lists of each complex array, under NAME_real and NAME_imag."""
    entries = {}
    for name, values in arrays.items():
        entries[f"{name}_real"] = np.real(values).tolist()
        entries[f"{name}_imag"] = np.imag(values).tolist()
    return entries


class SimulationError(Exception):
    """A block run that failed or left no usable result."""


def say(text):
    print(f"model: {text}", flush=True)


def lo_amplitude(power_dbm):
    """Open-circuit amplitude of a 50 ohm source that makes power_dbm available."""
    return gain.source_amplitude(power_dbm, R_SOURCE)


def read_results(folder, names):
    """Every plot of each named raw file, or SimulationError for a missing or cut one."""
    results = {}
    for name in names:
        try:
            results[name] = raw.read(os.path.join(folder, name))
        except raw.RawError as error:
            raise SimulationError(f"{name}: {error}") from None
    return results


class Runner:
    """Writes decks into one run folder and runs ngspice on each, one thread."""

    def __init__(self, folder, header, netlist):
        self.folder = os.path.abspath(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"missing {path}")
        os.makedirs(self.folder, exist_ok=True)
        self._spiceinit()

    def _spiceinit(self):
        # Load the kit's compact models, as the kit's own start-up file does
        osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            path = os.path.join(osdi, name)
            if not os.path.isfile(path):
                raise SimulationError(f"missing compact model {path}")
            lines.append(f"osdi {path}")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as stream:
            stream.write("\n".join(lines) + "\n")

    def start(self, name, body, raws):
        """Write one deck and start ngspice on it; finish() waits for it."""
        deck = os.path.join(self.folder, f"{name}.sp")
        for raw_name in raws:
            path = os.path.join(self.folder, raw_name)
            if os.path.exists(path):
                os.remove(path)
        with open(deck, "w") as stream:
            stream.write(f"FIGDUO model block run {name}\n")
            stream.write(f".include {self.header}\n.include {self.netlist}\n")
            stream.write(body)
            stream.write("\n.end\n")
        say(f"running {name}")
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as stream:
            process = subprocess.Popen(
                ["ngspice", "-b", deck], cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT
            )
        return name, raws, log, process

    def finish(self, started):
        """Wait for a started run; return the plots of each raw file it writes."""
        name, raws, log, process = started
        returncode = process.wait()
        with open(log, errors="replace") as stream:
            text = stream.read()
        failed = [
            line for line in text.splitlines()
            if line.lower().startswith("error") or "simulation interrupted" in line.lower()
            or "doanalyses" in line.lower() or "timestep too small" in line.lower()
        ]
        if returncode != 0 or failed:
            raise SimulationError(f"{name}: ngspice failed ({returncode}): {' | '.join(failed[:3])}")
        return read_results(self.folder, raws)

    def run(self, name, body, raws):
        """Run one deck; return the plots of each raw file it writes."""
        return self.finish(self.start(name, body, raws))


def _modes(shm):
    return f".param en_bias=1 en_shm={1 if shm else 0} en_fm={0 if shm else 1}\n"


def top_level(folder, name, core_lines):
    """The product's top level with its core instance replaced by core_lines(instance tokens).

    Returns the path of the written copy. The copy keeps the subcircuit name, so that the
    bench's testbench.inc instantiates it as it does the product.
    """
    with open(os.path.join(ROOT, "circuit", "figduo.spice")) as stream:
        lines = stream.read().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xcore"]]
    if len(found) != 1 or lines[found[0]].split()[-1] != "figduo_core":
        raise SimulationError("circuit/figduo.spice has no single xcore instance of figduo_core")
    tokens = lines[found[0]].split()
    pins = tokens[1:-1]
    if [pin for pin in pins if pin not in ("vdd", "vss")] != list(PINS):
        raise SimulationError(f"figduo_core pins {pins} are not the model's {PINS}")
    lines[found[0]:found[0] + 1] = core_lines(tokens)
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def _sensed_core(tokens):
    """Core instance with a 0 V source into each pin."""
    pins = [pin if pin in ("vdd", "vss") else f"{pin}_core" for pin in tokens[1:-1]]
    lines = [" ".join([tokens[0]] + pins + [tokens[-1]])]
    lines += [f"vsense_{pin} {pin} {pin}_core 0" for pin in PINS]
    return lines


def _held_pins(levels):
    """No core; each pin held at its steady-state mean by a source that AC runs drive."""
    def lines(tokens):
        return [f"vhold_{pin} {pin} vss dc {levels[pin]:.6f} ac 0" for pin in PINS]
    return lines


def _whole_mixer(shm, sources, f_lo, top=None):
    """The top level with the bench's sources, as the conversion benches build it."""
    return (
        _modes(shm).rstrip("\n") + f" {sources}\n"
        f".include {top or os.path.join(ROOT, 'circuit', 'figduo.spice')}\n"
        f".include {ROOT}/bench/surroundings.inc\n"
        f".include {ROOT}/bench/testbench.inc\n"
        f".param flo={f_lo:.6g}\n"
        "vdd vdd 0 {vdd}\n"
    )


def fourier_resample(samples, count, derivative=False):
    """Band-limited values (or d/dtheta) of one period of uniform samples at count phases."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples) / len(samples)
    orders = np.arange(len(spectrum))
    theta = 2 * np.pi * np.arange(count) / count
    weights = np.where((orders == 0) | (2 * orders == len(samples)), 1.0, 2.0)
    factor = 1j * orders if derivative else np.ones(len(orders))
    return np.real(np.exp(1j * np.outer(theta, orders)) @ (weights * factor * spectrum))


def steady_state(runner, shm, power_dbm, f_lo=F_LO):
    """Settled LO-only run of the whole mixer: core pin voltages and currents over one period."""
    tag = "shm" if shm else "fm"
    top = top_level(runner.folder, f"figduo_sensed_{tag}", _sensed_core)
    sources = f"alo={lo_amplitude(power_dbm):.6f} ramp={RAMP:g} arf=0 frf={2 * f_lo + F_IF:.6g}"
    # A pin that is also a top-level port takes the testbench's net of the same name
    with open(top) as stream:
        ports = next(line.split()[2:] for line in stream if line.lower().startswith(".subckt figduo "))
    voltages = [f"v({pin})" if pin in ports else f"v(x1.{pin})" for pin in PINS]
    voltages += [f"v(x1.xcore.{node})" for node in NODES]
    currents = [f"i(v.x1.vsense_{pin})" for pin in PINS]
    saved = voltages + currents + ["v(rf)", "v(loadp)", "v(loadn)"]
    body = _whole_mixer(shm, sources, f_lo, top) + (
        ".options method=trap reltol=1e-3\n"
        ".control\n"
        f"save {' '.join(saved)}\n"
        f"tran 1p {STOP:g} {STOP - 2e-9:g} 1p\n"
        f"write steady_{tag}.raw\n"
        ".endc\n"
    )
    plot = runner.run(f"steady_{tag}", body, [f"steady_{tag}.raw"])[f"steady_{tag}.raw"][0]
    time = np.real(plot["time"])
    period = 1.0 / f_lo
    stop = time[-1]
    if stop < STOP * (1 - 1e-6):
        raise SimulationError(f"steady_{tag}: the run stops at {stop:g} s")
    grid = stop - period + period * np.arange(PERIOD_SAMPLES) / PERIOD_SAMPLES
    earlier = grid - round(1e-9 * f_lo) * period

    def last_period(name):
        return np.interp(grid, time, np.real(plot[name]))

    drift = max(
        float(np.max(np.abs(last_period(name) - np.interp(earlier, time, np.real(plot[name])))))
        for name in voltages
    )
    if drift > SETTLED_V:
        raise SimulationError(f"steady_{tag}: the core pins still move {1e3 * drift:.3g} mV in 1 ns")
    result = {
        "samples": PERIOD_SAMPLES,
        "settle_v": drift,
        "voltages": {port: last_period(name).tolist() for port, name in zip(PORTS, voltages)},
        "currents": {pin: last_period(name).tolist() for pin, name in zip(PINS, currents)},
    }
    for name in ("rf", "loadp", "loadn"):
        result[name] = last_period(f"v({name})").tolist()
    return result


def phase_levels(state, count):
    """Port voltages and their time derivatives at count phases of the steady state."""
    levels = {port: fourier_resample(state["voltages"][port], count) for port in PORTS}
    slopes = {port: fourier_resample(state["voltages"][port], count, derivative=True) for port in PORTS}
    return levels, slopes


def _hold_sources(prefix, values, kind="v"):
    lines = []
    for port in PORTS:
        node = f"xcore.{port}" if port in NODES else port
        lines.append(f"{kind}{prefix}_{port} {node} 0 dc {values[port]:.6f}" + (" ac 0" if kind == "v" else ""))
    return "\n".join(lines) + "\n"


def frozen_core(runner, shm, state):
    """Core admittance at each frozen phase, every port held at its steady-state voltage.

    At each phase the op gives the static current into every port, and one AC run per driven
    port gives a column of the admittance (current into the core per volt).
    """
    tag = "shm" if shm else "fm"
    levels, _ = phase_levels(state, PHASES)
    first = {port: levels[port][0] for port in PORTS}
    body = "vdd vdd 0 {vdd}\n"
    body += "xcore vdd 0 " + " ".join(PINS) + " figduo_core\n"
    body += _hold_sources("h", first)
    currents = " ".join(f"i(vh_{port})" for port in PORTS)
    body += ".control\nset appendwrite\n"
    for index in range(PHASES):
        body += "".join(f"alter vh_{port} dc = {levels[port][index]:.6f}\n" for port in PORTS)
        body += f"op\nwrite frozen_op.raw {currents}\n"
        for driven in PORTS:
            body += f"alter vh_{driven} acmag = 1\nac {FROZEN_GRID}\nwrite frozen_ac.raw {currents}\nalter vh_{driven} acmag = 0\n"
    body += ".endc\n"
    plots = runner.run(f"frozen_{tag}", body, ["frozen_op.raw", "frozen_ac.raw"])
    ops, acs = plots["frozen_op.raw"], plots["frozen_ac.raw"]
    if len(ops) != PHASES or len(acs) != PHASES * len(PORTS):
        raise SimulationError(f"frozen_{tag}: {len(ops)} of {PHASES} op points, {len(acs)} of {PHASES * len(PORTS)} AC runs")

    # A hold source's current leaves the core, so the core takes its negative
    op = np.array([[-float(np.real(plot[f"i(vh_{port})"][0])) for port in PORTS] for plot in ops])
    admittance = np.zeros((PHASES, len(acs[0]["frequency"]), len(PORTS), len(PORTS)), dtype=complex)
    for index in range(PHASES):
        for column in range(len(PORTS)):
            plot = acs[index * len(PORTS) + column]
            for row, port in enumerate(PORTS):
                admittance[index, :, row, column] = -plot[f"i(vh_{port})"]
    result = {"frequency": np.real(acs[0]["frequency"]).tolist(), "op": op.tolist()}
    result.update(complex_entries(admittance=admittance))
    return result


def shell(runner, shm, state, f_lo=F_LO):
    """Everything around the core, as seen from its pins: each pin held at its mean.

    One AC run per driven pin gives the current that the surroundings push into each pin and
    each IF load voltage and the RF port voltage per pin volt; one run with the RF source gives
    the currents that it pushes into the pins.
    """
    tag = "shm" if shm else "fm"
    means = {pin: float(np.mean(state["voltages"][pin])) for pin in PINS}
    top = top_level(runner.folder, f"figduo_shell_{tag}", _held_pins(means))
    body = _whole_mixer(shm, f"alo=0 ramp=0 arf=0 frf={2 * f_lo + F_IF:.6g}", f_lo, top)
    saved = " ".join(f"i(v.x1.vhold_{pin})" for pin in PINS) + " v(loadp) v(loadn) v(rf)"
    body += ".control\nset appendwrite\nop\n"
    for pin in PINS:
        body += f"alter v.x1.vhold_{pin} acmag = 1\nac {SHELL_GRID}\nwrite shell.raw {saved}\nalter v.x1.vhold_{pin} acmag = 0\n"
    body += f"alter vrf acmag = 1\nac {SHELL_GRID}\nwrite shell.raw {saved}\n.endc\n"
    plots = runner.run(f"shell_{tag}", body, ["shell.raw"])["shell.raw"]
    if len(plots) != len(PINS) + 1:
        raise SimulationError(f"shell_{tag}: {len(plots)} of {len(PINS) + 1} AC runs")

    def column(plot):
        return np.array([plot[f"i(v.x1.vhold_{pin})"] for pin in PINS])

    pins = np.array([column(plot) for plot in plots[:-1]]).transpose(2, 1, 0)
    source = column(plots[-1]).T
    loadp, loadn, port = (np.array([plot[name] for plot in plots[:-1]]).T for name in ("v(loadp)", "v(loadn)", "v(rf)"))
    result = {"frequency": np.real(plots[0]["frequency"]).tolist(), "means": means}
    result.update(complex_entries(pins=pins, source=source, loadp=loadp, loadn=loadn, rf=port))
    return result


def balun(runner):
    """Open-circuit voltage, source impedance and reverse transfer of the RF balun with 50 ohm."""
    body = (
        "vrf rfsrc 0 dc 0 ac 0\nrrf rfsrc rf 50\n"
        "xrfbalun rf rfp rfn 0 figduo_rfbalun\n"
        "isec rfn rfp dc 0 ac 0\n"
        ".control\nset appendwrite\n"
        f"alter vrf acmag = 1\nac {RF_GRID}\nwrite balun.raw v(rfp) v(rfn) v(rf)\n"
        f"alter vrf acmag = 0\nalter isec acmag = 1\nac {RF_GRID}\nwrite balun.raw v(rfp) v(rfn) v(rf)\n"
        ".endc\n"
    )
    forward, reverse = runner.run("balun", body, ["balun.raw"])["balun.raw"]
    open_voltage = forward["v(rfp)"] - forward["v(rfn)"]
    impedance = reverse["v(rfp)"] - reverse["v(rfn)"]
    result = {"frequency": np.real(forward["frequency"]).tolist()}
    result.update(complex_entries(open=open_voltage, impedance=impedance, reverse=reverse["v(rf)"] / impedance))
    return result


def hold_currents(frozen):
    """Static current out of the core at x and y at each phase, which a DC current source can carry."""
    op = np.asarray(frozen["op"])
    return {node: (-op[:, PORTS.index(node)]).tolist() for node in NODES}


def core_sweep(runner, state, frozen, span):
    """Output current against a differential DC voltage on the quad sources, at frozen phases.

    The pins are held at the steady state, and x and y carry their static current from a DC
    source, so that they are free to move with the sweep.
    """
    levels, _ = phase_levels(state, PHASES)
    holds = hold_currents(frozen)
    first = {port: levels[port][0] for port in PORTS}
    body = "vdd vdd 0 {vdd}\n"
    body += "xcore vdd 0 " + " ".join(PINS) + " figduo_core\n"
    held = [pin for pin in PINS if pin not in ("rfp", "rfn")]
    body += "".join(f"vs_{pin} {pin} 0 dc {first[pin]:.6f}\n" for pin in held)
    body += "".join(f"is_{node} xcore.{node} 0 dc {holds[node][0]:.6e}\n" for node in NODES)
    body += "vdp rfp rfc 0\nedn rfn rfc rfp rfc -1\nvrc rfc 0 dc 0\n"
    body += ".control\nset appendwrite\n"
    for index in range(PHASES):
        body += "".join(f"alter vs_{pin} dc = {levels[pin][index]:.6f}\n" for pin in held)
        body += "".join(f"alter is_{node} dc = {holds[node][index]:.6e}\n" for node in NODES)
        centre = (levels["rfp"][index] + levels["rfn"][index]) / 2
        offset = (levels["rfp"][index] - levels["rfn"][index]) / 2
        body += f"alter vrc dc = {centre:.6f}\n"
        body += f"dc vdp {offset - span / 2:g} {offset + span / 2:g} {span / 80:g}\n"
        body += "write core_sweep.raw i(vs_outp) i(vs_outn) i(vdp) i(edn) v(xcore.x) v(xcore.y)\n"
    body += ".endc\n"
    plots = runner.run("core_sweep", body, ["core_sweep.raw"])["core_sweep.raw"]
    if len(plots) != PHASES:
        raise SimulationError(f"core_sweep: {len(plots)} of {PHASES} phases")
    offsets = [(levels["rfp"][index] - levels["rfn"][index]) / 2 for index in range(PHASES)]
    volts = 2.0 * (np.real(plots[0]["v(v-sweep)"]) - offsets[0])
    return {
        "volts": volts.tolist(),
        "output": [np.real((plot["i(vs_outp)"] - plot["i(vs_outn)"]) / 2.0).tolist() for plot in plots],
        "input": [np.real((plot["i(edn)"] - plot["i(vdp)"]) / 2.0).tolist() for plot in plots],
    }


# Buffers, common-mode loop and the IF loads of the product
BUFFERED_OUTPUTS = (
    "xcore vdd 0 rfp rfn loip loin loqp loqn vb vcm outp outn if_p if_n cms figduo_core\n"
    "xrail vdd 0 ibbuf bias_en bias_enb rail figduo_rail\n"
    "xbufp rail 0 outp if_p outp bias_enb figduo_tia\n"
    "xbufn rail 0 outn if_n outn bias_enb figduo_tia\n"
    "xcmfb vdd 0 cms vcm ibcm rail bias_en figduo_cmfb\n"
)


def _surroundings(shm):
    return (
        _modes(shm)
        + f".include {ROOT}/bench/surroundings.inc\n"
        "vdd vdd 0 {vdd}\n"
        "xbias vdd 0 ibias bias_en vg1 vg2 ibcm ibbuf figduo_bias\n"
        "xmode vdd 0 shm_en fm_en vg2 va vb figduo_mode\n"
    )


def _frozen_drive(levels, index):
    """Gate sources, RF source and x/y holds of one frozen phase for the buffered runs.

    x and y are held through 1 H, which holds the DC level and is open at every frequency of
    the runs. A source in series with each balun output sets the quad sources' level.
    """
    gates = "".join(f"alter vg_{pin} dc = {levels[pin][index]:.6f}\n" for pin in ("loip", "loin", "loqp", "loqn"))
    nodes = "".join(f"alter vn_{node} dc = {levels[node][index]:.6f}\n" for node in NODES)
    sources = "".join(f"alter vsr_{pin} dc = {levels[pin][index]:.6f}\n" for pin in ("rfp", "rfn"))
    return gates + nodes + sources


def _buffered_circuit(levels):
    body = "".join(f"vg_{pin} {pin} 0 dc {levels[pin][0]:.6f}\n" for pin in ("loip", "loin", "loqp", "loqn"))
    body += "".join(f"vn_{node} hold_{node} 0 dc {levels[node][0]:.6f}\nln_{node} hold_{node} xcore.{node} 1\n" for node in NODES)
    body += "vrf rfsrc 0 dc 0 ac 0\nrrf rfsrc rf 50\nxrfbalun rf rfbp rfbn 0 figduo_rfbalun\n"
    body += "".join(f"vsr_{pin} {pin} rfb{pin[-1]} dc {levels[pin][0]:.6f}\n" for pin in ("rfp", "rfn"))
    return body + BUFFERED_OUTPUTS


def output_noise(runner, state):
    """Differential IF noise at 100 MHz in the product's loads, at frozen phases of the steady state."""
    levels, _ = phase_levels(state, PHASES)
    body = _surroundings(True) + _buffered_circuit(levels)
    body += ".control\nset appendwrite\n"
    for index in range(PHASES):
        body += _frozen_drive(levels, index)
        body += f"op\nnoise v(loadp,loadn) vrf lin 1 {F_IF:g} {F_IF:g}\nwrite output_noise.raw onoise_spectrum\n"
    body += ".endc\n"
    plots = runner.run("output_noise", body, ["output_noise.raw"])["output_noise.raw"]
    spectra = [plot for plot in plots if "onoise_spectrum" in plot]
    if len(spectra) != PHASES:
        raise SimulationError(f"output_noise: {len(spectra)} of {PHASES} noise runs")
    return {"noise_v2": [float(np.real(plot["onoise_spectrum"][0]) ** 2) for plot in spectra]}


def buffer_sweep(runner, state, span):
    """Differential IF voltage against a differential DC current into the buffer inputs.

    Each output is loaded by 50 ohm to a source at the output's rest voltage, so that the
    signal's load current is in the sweep. The core sits at the first frozen phase.
    """
    levels, _ = phase_levels(state, PHASES)
    body = _surroundings(True) + _buffered_circuit(levels)
    body += "rrp if_p restp 50\nvrestp restp 0 dc 0.5\nrrn if_n restn 50\nvrestn restn 0 dc 0.5\n"
    body += "iifd outn outp dc 0\n"
    # Move each source to the output's rest voltage; the buffer output barely moves with its load
    settle = "op\nlet restp = v(if_p)\nlet restn = v(if_n)\nalter vrestp dc = restp\nalter vrestn dc = restn\n"
    body += (
        ".control\n"
        + settle * 3
        + f"dc iifd {-span:g} {span:g} {span / 40:g}\n"
        "write buffer_sweep.raw v(if_p) v(if_n)\n"
        ".endc\n"
    )
    plot = runner.run("buffer_sweep", body, ["buffer_sweep.raw"])["buffer_sweep.raw"][0]
    current = np.real(plot["i(i-sweep)"])
    return {"current": current.tolist(), "output": np.real(plot["v(if_p)"] - plot["v(if_n)"]).tolist()}


def resistor_noise(runner):
    """Thermal noise of each resistor kind in the design against 4kTR at the corner."""
    kinds = {"rppd": "w=1u l=57u b=0", "rsil": "w=0.5u l=50.5u", "rhigh": "w=8u l=0.5u"}
    body = ""
    for name, size in kinds.items():
        body += f"i{name} 0 n{name} dc 0 ac 1\nx{name} n{name} 0 0 {name} {size}\n"
    body += ".control\nset appendwrite\n"
    for name in kinds:
        for other in kinds:
            body += f"alter i{other} acmag = {1 if other == name else 0}\n"
        body += f"ac lin 1 {F_IF:g} {F_IF:g}\nwrite resistor_ac.raw v(n{name})\n"
        body += f"noise v(n{name}) i{name} lin 1 {F_IF:g} {F_IF:g}\nwrite resistor_noise.raw onoise_spectrum\n"
    body += ".endc\n"
    plots = runner.run("resistor_noise", body, ["resistor_ac.raw", "resistor_noise.raw"])
    spectra = [plot for plot in plots["resistor_noise.raw"] if "onoise_spectrum" in plot]
    if len(spectra) != len(kinds) or len(plots["resistor_ac.raw"]) != len(kinds):
        raise SimulationError("resistor_noise: runs missing")
    result = {}
    for (name, _), ac, spectrum in zip(kinds.items(), plots["resistor_ac.raw"], spectra):
        resistance = float(np.abs(ac[f"v(n{name})"][0]))
        result[name] = {"ohms": resistance, "noise_v2": float(np.real(spectrum["onoise_spectrum"][0]) ** 2)}
    return result


def start_transient(runner, power_dbm, f_lo=F_LO):
    """Start the transistor subharmonic conversion, as the conversion bench runs it."""
    sources = f"alo={lo_amplitude(power_dbm):.6f} ramp=20n arf=6.325m frf={2 * f_lo + F_IF:.6g}"
    body = _whole_mixer(True, sources, f_lo) + (
        ".options method=trap reltol=1e-3\n"
        ".control\n"
        "tran 2p 70n 49.5n 2p\n"
        "write transient.raw v(loadp) v(loadn)\n"
        ".endc\n"
    )
    return runner.start("transient", body, ["transient.raw"])


def finish_transient(runner, started):
    """Load waveforms of the transistor run."""
    plot = runner.finish(started)["transient.raw"][0]
    return {"time": np.real(plot["time"]).tolist(), "loadp": np.real(plot["v(loadp)"]).tolist(),
            "loadn": np.real(plot["v(loadn)"]).tolist()}


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5u, 0.38p, 3)."""
    text = text.strip().lower()
    for suffix, scale in SUFFIXES.items():
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale
    return float(text)


def kit_mismatch(pdk_root=None):
    """sigma scales of the kit's NMOS mismatch: delvto and factuo per sqrt(um2), dw and dl in m."""
    path = os.path.join(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"), *MISMATCH_LIB)
    values = {}
    with open(path) as stream:
        for line in stream:
            tokens = line.replace("=", " = ").split()
            if len(tokens) == 4 and tokens[0].lower() == ".param" and tokens[2] == "=":
                values[tokens[1].lower()] = spice_number(tokens[3])
    scales = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        name = f"sg13g2_lv_nmos_{key}_mm"
        if name not in values:
            raise SimulationError(f"{path} gives no {name}")
        scales[key] = values[name]
    return scales


def bottom_instances(netlist):
    """sg13_lv_nmos instances of figduo_core with a terminal on rfp or rfn, as the netlist gives them."""
    with open(netlist) as stream:
        text = stream.read().replace("\n+", " ")
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "figduo_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.lstrip("+ ")
        elif inside:
            lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = words[1:4]
        pins = [node for node in (drain, source) if node in RF_PINS]
        if not pins:
            continue
        if len(pins) != 1:
            raise SimulationError(f"{words[0]} joins both RF pins")
        settings = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for key in ("w", "l"):
            if key not in settings:
                raise SimulationError(f"{words[0]} gives no {key}")
        devices.append({
            "name": words[0],
            "pin": pins[0],
            "drain": drain, "gate": gate, "source": source,
            "settings": settings,
            "w": spice_number(settings["w"]),
            "l": spice_number(settings["l"]),
            "m": spice_number(settings.get("m", "1")),
        })
    if not any(device["pin"] == "rfp" for device in devices) or not any(device["pin"] == "rfn" for device in devices):
        raise SimulationError(f"{netlist} has no bottom-quad instance on each RF pin")
    return devices


def bottom_mismatch(runner, state, scales=None):
    """Current of each bottom-quad instance into its RF pin at each phase, nominal and stepped.

    Every terminal is held at its steady-state voltage, so an instance's step moves only its own
    current, and all instances are stepped together.
    """
    scales = scales or kit_mismatch()
    devices = bottom_instances(runner.netlist)
    levels, _ = phase_levels(state, PHASES)
    held = sorted({node for device in devices for node in (device["drain"], device["gate"], device["source"]) if node not in RF_PINS})
    for node in held:
        if node not in PORTS:
            raise SimulationError(f"bottom-quad node {node} is not a port of the steady state")

    body = "".join(f"vn_{node} n_{node} 0 dc {levels[node][0]:.6f}\n" for node in held)
    for index, device in enumerate(devices):
        terminals = [f"rf{index}" if node in RF_PINS else f"n_{node}" for node in (device["drain"], device["gate"], device["source"])]
        settings = " ".join(f"{key}={value}" for key, value in device["settings"].items())
        body += f"x{index} {' '.join(terminals)} 0 sg13_lv_nmos {settings}\n"
        body += f"vs{index} rf{index} 0 dc {levels[device['pin']][0]:.6f}\n"
    currents = " ".join(f"i(vs{index})" for index in range(len(devices)))

    def alter(parameter, offset):
        lines = ""
        for index, device in enumerate(devices):
            nominal = {"delvto": 0.0, "factuo": 1.0, "l": device["l"], "w": device["w"]}[parameter]
            lines += f"alter @n.x{index}.nsg13_lv_nmos[{parameter}] = {nominal + offset:.9g}\n"
        return lines

    body += ".control\nset appendwrite\n"
    for phase in range(PHASES):
        body += "".join(f"alter vn_{node} dc = {levels[node][phase]:.6f}\n" for node in held)
        body += "".join(f"alter vs{index} dc = {levels[device['pin']][phase]:.6f}\n" for index, device in enumerate(devices))
        body += f"op\nwrite mismatch_op.raw {currents}\n"
        for parameter, step in MISMATCH_STEPS.items():
            body += alter(parameter, step) + f"op\nwrite mismatch_op.raw {currents}\n" + alter(parameter, 0.0)
    body += ".endc\n"
    plots = runner.run("bottom_mismatch", body, ["mismatch_op.raw"])["mismatch_op.raw"]
    runs = 1 + len(MISMATCH_STEPS)
    if len(plots) != PHASES * runs:
        raise SimulationError(f"bottom_mismatch: {len(plots)} of {PHASES * runs} op points")

    def column(offset):
        return [[float(np.real(plots[phase * runs + offset][f"i(vs{index})"][0])) for index in range(len(devices))] for phase in range(PHASES)]

    # Spread of each parameter on each instance, as the kit's mismatch section draws it
    entries = []
    for device in devices:
        area = device["m"] * device["w"] * device["l"] * 1e12
        sigma = {
            "delvto": scales["delvto"] / math.sqrt(area),
            "factuo": scales["factuo"] / math.sqrt(area),
            "l": scales["dl"],
            "w": scales["dw"],
        }
        entries.append({"name": device["name"], "pin": device["pin"], "sigma": sigma})
    return {
        "devices": entries,
        "steps": dict(MISMATCH_STEPS),
        "base": column(0),
        "stepped": {parameter: column(1 + offset) for offset, parameter in enumerate(MISMATCH_STEPS)},
    }


def characterise(runner, power_dbm=-3.0, f_lo=F_LO):
    """Every block run that the model needs, at the corner of the runner's header."""
    parameters = {"power_dbm": power_dbm, "phases": PHASES, "f_lo": f_lo, "ports": list(PORTS)}
    for shm in (True, False):
        tag = "shm" if shm else "fm"
        state = steady_state(runner, shm, power_dbm, f_lo)
        parameters[f"{tag}_state"] = state
        parameters[f"{tag}_frozen"] = frozen_core(runner, shm, state)
        parameters[f"{tag}_shell"] = shell(runner, shm, state, f_lo)
    parameters["shm_noise"] = output_noise(runner, parameters["shm_state"])
    parameters["bottom_mismatch"] = bottom_mismatch(runner, parameters["shm_state"])
    parameters["balun"] = balun(runner)
    parameters["core_sweep"] = core_sweep(runner, parameters["shm_state"], parameters["shm_frozen"], 0.4)
    parameters["buffer_sweep"] = buffer_sweep(runner, parameters["shm_state"], 1.5e-3)
    parameters["resistors"] = resistor_noise(runner)
    return parameters


def save(parameters, path):
    with open(path, "w") as stream:
        json.dump(parameters, stream)
