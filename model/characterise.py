"""FIGDUO block characterisation for the model"""

import json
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
PHASES = 12

# AC grids
IF_GRID = "dec 20 1e6 5e10"
XY_GRID = "dec 20 1e7 1e11"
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


def _surroundings(shm):
    return (
        f".param en_bias=1 en_shm={1 if shm else 0} en_fm={0 if shm else 1}\n"
        f".include {ROOT}/bench/surroundings.inc\n"
        "vdd vdd 0 {vdd}\n"
        "xbias vdd 0 ibias bias_en vg1 vg2 ibcm ibbuf figduo_bias\n"
        "xmode vdd 0 shm_en fm_en vg2 va vb figduo_mode\n"
    )


def _gates(values):
    loip, loin, loqp, loqn = values
    return (
        f"vgip loip 0 dc {loip:.6f}\nvgin loin 0 dc {loin:.6f}\n"
        f"vgqp loqp 0 dc {loqp:.6f}\nvgqn loqn 0 dc {loqn:.6f}\n"
    )


def _alter_gates(values):
    names = ("vgip", "vgin", "vgqp", "vgqn")
    return "".join(f"alter {name} dc = {value:.6f}\n" for name, value in zip(names, values))


# Core outputs held at their rest voltage, so that the sense sources read the drain currents
FORCED_OUTPUTS = (
    "xcore vdd 0 rfp rfn loip loin loqp loqn vb vcm outp outn if_p if_n cms figduo_core\n"
    "vsp outp outpf 0\nvfp outpf 0 dc {vout}\n"
    "vsn outn outnf 0\nvfn outnf 0 dc {vout}\n"
    "vifp if_p 0 dc {vout}\nvifn if_n 0 dc {vout}\n"
    "vcmf vcm 0 dc {vcm}\n"
)

# Buffers, common-mode loop and the IF loads of the product
BUFFERED_OUTPUTS = (
    "xcore vdd 0 rfp rfn loip loin loqp loqn vb vcm outp outn if_p if_n cms figduo_core\n"
    "xrail vdd 0 ibbuf bias_en bias_enb rail figduo_rail\n"
    "xbufp rail 0 outp if_p outp bias_enb figduo_tia\n"
    "xbufn rail 0 outn if_n outn bias_enb figduo_tia\n"
    "xcmfb vdd 0 cms vcm ibcm rail bias_en figduo_cmfb\n"
)

# RF balun from a 50 ohm source, with sense sources into the quad
BALUN_INPUT = (
    "vrf rfsrc 0 dc 0 ac 0\nrrf rfsrc rf 50\n"
    "xrfbalun rf rfbp rfbn 0 figduo_rfbalun\n"
    "vsrp rfbp rfp 0\nvsrn rfbn rfn 0\n"
)


def _whole_mixer(shm, sources, f_lo):
    """The top level with the bench's sources, as the conversion benches build it."""
    return (
        f".param en_bias=1 en_shm={1 if shm else 0} en_fm={0 if shm else 1} {sources}\n"
        f".include {ROOT}/circuit/figduo.spice\n"
        f".include {ROOT}/bench/surroundings.inc\n"
        f".include {ROOT}/bench/testbench.inc\n"
        f".param flo={f_lo:.6g}\n"
        "vdd vdd 0 {vdd}\n"
    )


def lo_drive(runner, shm, power_dbm, f_lo=F_LO):
    """Gate waveforms of both quads over one LO period, the whole mixer with the LO on."""
    tag = "shm" if shm else "fm"
    body = _whole_mixer(shm, f"alo={lo_amplitude(power_dbm):.6f} ramp=0 arf=0 frf=24.1e9", f_lo) + (
        ".control\n"
        "op\n"
        "write lo_rest.raw v(x1.outp) v(x1.outn) v(x1.vcm) v(x1.vg1) v(x1.va)\n"
        "tran 0.5p 3n 2n 0.5p\n"
        "write lo_drive.raw v(x1.loip) v(x1.loin) v(x1.loqp) v(x1.loqn)\n"
        ".endc\n"
    )
    plots = runner.run(f"lo_drive_{tag}", body, ["lo_rest.raw", "lo_drive.raw"])
    rest = plots["lo_rest.raw"][0]
    wave = plots["lo_drive.raw"][0]
    time = np.real(wave["time"])
    period = 1.0 / f_lo
    stop = time[-1]
    grid = stop - period + period * np.arange(PHASES) / PHASES
    gates = np.array([np.interp(grid, time, np.real(wave[f"v(x1.{name})"])) for name in ("loip", "loin", "loqp", "loqn")])
    if time[-1] - time[0] < period:
        raise SimulationError("lo_drive: less than one LO period saved")
    return {
        "gates": gates.T.tolist(),
        "vout": float(np.real(rest["v(x1.outp)"][0] + rest["v(x1.outn)"][0]) / 2),
        "vcm": float(np.real(rest["v(x1.vcm)"][0])),
        "vg1": float(np.real(rest["v(x1.vg1)"][0])),
        "va": float(np.real(rest["v(x1.va)"][0])),
    }


def commutation(runner, shm, drive):
    """Output current per RF source volt through the balun, and per x/y current, at frozen phases.

    In SHM the bottom and top quads take every pair of the sampled phases, in FM the phases of
    the LO trajectory only. The outputs are held at their rest voltage.
    """
    gates = np.array(drive["gates"])
    points = [(i, j) for i in range(PHASES) for j in range(PHASES)] if shm else [(i, i) for i in range(PHASES)]
    tag = "shm" if shm else "fm"
    body = _surroundings(shm) + f".param vout={drive['vout']:.6f} vcm={drive['vcm']:.6f}\n"
    body += _gates(gates[0]) + FORCED_OUTPUTS + BALUN_INPUT
    body += "ixy xcore.y xcore.x dc 0 ac 0\n"
    body += ".control\nset appendwrite\n"
    for i, j in points:
        body += _alter_gates([gates[i][0], gates[i][1], gates[j][2], gates[j][3]])
        body += "op\nwrite commutation_op.raw i(vsp) i(vsn) i(vsrp) i(vsrn) v(xcore.x) v(xcore.y)\n"
        body += f"alter vrf acmag = 1\nalter ixy acmag = 0\nac {RF_GRID}\n"
        body += "write commutation_rf.raw i(vsp) i(vsn) i(vsrp) i(vsrn) v(rfp) v(rfn)\n"
        body += f"alter vrf acmag = 0\nalter ixy acmag = 1\nac {XY_GRID}\nwrite commutation_xy.raw i(vsp) i(vsn) v(xcore.x) v(xcore.y)\n"
    body += ".endc\n"
    raws = ["commutation_op.raw", "commutation_rf.raw", "commutation_xy.raw"]
    plots = runner.run(f"commutation_{tag}", body, raws)
    count = len(points)
    for name, found in plots.items():
        if len(found) != count:
            raise SimulationError(f"commutation_{tag}: {name} holds {len(found)} of {count} points")

    def differential(plot, positive, negative):
        return (plot[positive] - plot[negative]) / 2.0

    rf = plots["commutation_rf.raw"]
    xy = plots["commutation_xy.raw"]
    ops = plots["commutation_op.raw"]
    transfer = np.array([differential(plot, "i(vsp)", "i(vsn)") for plot in rf])
    source = np.array([differential(plot, "i(vsrp)", "i(vsrn)") for plot in rf])
    voltage = np.array([plot["v(rfp)"] - plot["v(rfn)"] for plot in rf])
    share = np.array([differential(plot, "i(vsp)", "i(vsn)") for plot in xy])
    node = np.array([plot["v(xcore.x)"] - plot["v(xcore.y)"] for plot in xy])
    result = {
        "points": points,
        "rf_frequency": np.real(rf[0]["frequency"]).tolist(),
        "xy_frequency": np.real(xy[0]["frequency"]).tolist(),
    }
    result.update(complex_entries(rf=transfer, current=source, voltage=voltage, xy=share, node=node))
    return result | {
        "out_p": [float(np.real(plot["i(vsp)"][0])) for plot in ops],
        "out_n": [float(np.real(plot["i(vsn)"][0])) for plot in ops],
        "source_p": [float(np.real(plot["i(vsrp)"][0])) for plot in ops],
        "source_n": [float(np.real(plot["i(vsrn)"][0])) for plot in ops],
        "x_volts": [float(np.real(plot["v(xcore.x)"][0])) for plot in ops],
        "y_volts": [float(np.real(plot["v(xcore.y)"][0])) for plot in ops],
    }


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


def core_sweep(runner, drive, span):
    """Output current against a differential DC voltage on the quad sources, at frozen phases."""
    gates = np.array(drive["gates"])
    body = _surroundings(True) + f".param vout={drive['vout']:.6f} vcm={drive['vcm']:.6f}\n"
    body += _gates(gates[0]) + FORCED_OUTPUTS
    body += "vdp rfp 0 dc 0\nedn rfn 0 rfp 0 -1\n"
    body += ".control\nset appendwrite\n"
    for index in range(PHASES):
        body += _alter_gates(gates[index])
        body += f"dc vdp {-span:g} {span:g} {span / 40:g}\nwrite core_sweep.raw i(vsp) i(vsn) i(vdp) i(edn)\n"
    body += ".endc\n"
    plots = runner.run("core_sweep", body, ["core_sweep.raw"])["core_sweep.raw"]
    if len(plots) != PHASES:
        raise SimulationError("core_sweep: phases missing")
    volts = np.real(plots[0]["v(v-sweep)"])
    return {
        "volts": (2.0 * volts).tolist(),
        "output": [np.real((plot["i(vsp)"] - plot["i(vsn)"]) / 2.0).tolist() for plot in plots],
        "input": [np.real((plot["i(edn)"] - plot["i(vdp)"]) / 2.0).tolist() for plot in plots],
    }


def buffered(runner, shm, drive, noise):
    """Buffer transimpedance into the IF loads and the output noise, at frozen phases."""
    gates = np.array(drive["gates"])
    tag = "shm" if shm else "fm"
    body = _surroundings(shm) + _gates(gates[0]) + BUFFERED_OUTPUTS + BALUN_INPUT
    body += "iifd outn outp dc 0 ac 0\niifs 0 outp dc 0 ac 0\n"
    body += ".control\nset appendwrite\n"
    raws = ["buffered_ac.raw", "buffered_single.raw"]
    for index in range(PHASES):
        body += _alter_gates(gates[index])
        body += "op\n"
        body += f"alter iifs acmag = 0\nalter iifd acmag = 1\nac {IF_GRID}\nwrite buffered_ac.raw v(loadp) v(loadn)\n"
        body += f"alter iifd acmag = 0\nalter iifs acmag = 1\nac {IF_GRID}\nwrite buffered_single.raw v(loadp) v(loadn)\n"
        body += "alter iifs acmag = 0\n"
        if noise:
            body += f"noise v(loadp,loadn) vrf lin 1 {F_IF:g} {F_IF:g}\nwrite buffered_noise.raw onoise_spectrum\n"
    if noise:
        raws.append("buffered_noise.raw")
    body += ".endc\n"
    plots = runner.run(f"buffered_{tag}", body, raws)
    differential = [plot["v(loadp)"] - plot["v(loadn)"] for plot in plots["buffered_ac.raw"]]
    single = [plot["v(loadp)"] for plot in plots["buffered_single.raw"]]
    cross = [plot["v(loadn)"] for plot in plots["buffered_single.raw"]]
    if len(differential) != PHASES or len(single) != PHASES:
        raise SimulationError(f"buffered_{tag}: phases missing")
    result = {"frequency": np.real(plots["buffered_ac.raw"][0]["frequency"]).tolist()}
    result.update(complex_entries(zt=differential, zs=single, zc=cross))
    if noise:
        spectra = [plot for plot in plots["buffered_noise.raw"] if "onoise_spectrum" in plot]
        if len(spectra) != PHASES:
            raise SimulationError(f"buffered_{tag}: {len(spectra)} of {PHASES} noise runs")
        result["noise_v2"] = [float(np.real(plot["onoise_spectrum"][0]) ** 2) for plot in spectra]
    return result


def buffer_sweep(runner, drive, span):
    """Differential IF voltage against a differential DC current into the buffer inputs.

    Each output is loaded by 50 ohm to a source at the output's rest voltage, so that the
    signal's load current is in the sweep.
    """
    gates = np.array(drive["gates"])
    body = _surroundings(True) + _gates(gates[PHASES // 8]) + BUFFERED_OUTPUTS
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


def characterise(runner, power_dbm=-3.0, f_lo=F_LO):
    """Every block run that the model needs, at the corner of the runner's header."""
    parameters = {"power_dbm": power_dbm, "phases": PHASES, "f_lo": f_lo}
    for shm in (True, False):
        tag = "shm" if shm else "fm"
        drive = lo_drive(runner, shm, power_dbm, f_lo)
        parameters[f"{tag}_drive"] = drive
        parameters[f"{tag}_commutation"] = commutation(runner, shm, drive)
        parameters[f"{tag}_buffered"] = buffered(runner, shm, drive, noise=shm)
    parameters["balun"] = balun(runner)
    parameters["core_sweep"] = core_sweep(runner, parameters["shm_drive"], 0.2)
    parameters["buffer_sweep"] = buffer_sweep(runner, parameters["shm_drive"], 1.5e-3)
    parameters["resistors"] = resistor_noise(runner)
    return parameters


def save(parameters, path):
    with open(path, "w") as stream:
        json.dump(parameters, stream)
