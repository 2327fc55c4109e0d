"""Bench figures from the raw files that the FIGDUO benches write"""

import argparse
import os
import sys

import numpy as np

from . import gain, iq, loop, mode_change, raw, spectrum, two_tone


def _say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _path(arguments, name):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR") or "."
    return os.path.join(folder, name)


def buffer_offset(plot, start, stop):
    """Larger of the two buffers' output minus input DC over a window, in V."""
    offsets = []
    for side in ("p", "n"):
        output = spectrum.mean(plot["time"], plot[f"v(if_{side})"], start, stop)
        buffer_input = spectrum.mean(plot["time"], plot[f"v(x1.out{side})"], start, stop)
        offsets.append(abs(output - buffer_input))
    return max(offsets)


def conversion(arguments):
    plot = raw.read_one(_path(arguments, arguments.raw))
    time = plot["time"]
    stop = time[-1]
    window = 1.0 / arguments.f_if

    def gain_over(end):
        return gain.window_gain_db(
            time, plot["v(loadp)"], plot["v(loadn)"], arguments.f_if, end - window, end, arguments.rl, arguments.prf_dbm
        )

    last = gain_over(stop)
    before = gain_over(stop - window)

    lo_powers, lo2_powers = [], []
    for side in ("p", "n"):
        # LO and 2LO in each load
        load = plot[f"v(load{side})"]
        lo_powers.append(gain.tone_power(spectrum.tone(time, load, arguments.f_lo, stop - window, stop), arguments.rl))
        lo2_powers.append(gain.tone_power(spectrum.tone(time, load, 2 * arguments.f_lo, stop - window, stop), arguments.rl))

    # Large-signal reflection at the RF carrier and at the LO, from the run's own port voltages
    return_losses = {}
    for port, frequency in (("rf", arguments.f_rf), ("lo", arguments.f_lo)):
        source = spectrum.tone(time, plot[f"v({port}src)"], frequency, stop - window, stop)
        voltage = spectrum.tone(time, plot[f"v({port})"], frequency, stop - window, stop)
        gamma = gain.reflection(source, voltage)
        print(f"  {port}: |Gamma| {abs(gamma):.4f} at {np.degrees(np.angle(gamma)):.1f} deg, {frequency / 1e9:g} GHz", file=sys.stderr)
        return_losses[port] = gain.return_loss_db(gamma)

    # Print only once every figure is computed
    _say("gain_db", last)
    _say("buffer_offset_mv", 1e3 * buffer_offset(plot, stop - window, stop))
    _say("settle_db", abs(last - before))
    _say("lo_at_if_dbm", gain.dbm(max(lo_powers)))
    _say("lo2_at_if_dbm", gain.dbm(max(lo2_powers)))
    _say("rf_return_loss_db", return_losses["rf"])
    _say("lo_return_loss_db", return_losses["lo"])


def two_tones(arguments):
    plot = raw.read_one(_path(arguments, arguments.raw))
    found = two_tone.measure(
        plot["time"], plot["v(loadp)"], plot["v(loadn)"], arguments.tone_dbm, arguments.f_if,
        arguments.f_if + arguments.spacing, arguments.window, arguments.windows, arguments.step, arguments.rl,
    )
    _say("fundamental_dbm", found["fundamental"])
    _say("im3_dbm", found["im3"])
    _say("floor_dbm", found["floor"])
    _say("iip3_dbm", found["iip3"])
    _say("gain_settle_db", found["gain_settle"])
    _say("iip3_settle_db", found["iip3_settle"])


def if_response(arguments):
    plot = raw.read_one(_path(arguments, arguments.raw))
    time = plot["time"]
    stop = time[-1]

    def gain_over(end):
        return gain.window_gain_db(
            time, plot["v(loadp)"], plot["v(loadn)"], arguments.f_if, end - arguments.window, end, arguments.rl, arguments.prf_dbm
        )

    last = gain_over(stop)
    before = gain_over(stop - arguments.shift)
    _say("gain_db", last)
    _say("settle_db", abs(last - before))


def lo_swings(plot, start):
    """Peak differential LO-I and LO-Q swings at the quad gates from start to the end of the run, in V."""
    last = plot["time"] >= start
    swing_i = float(np.max(np.abs(plot["v(x1.loip)"][last] - plot["v(x1.loin)"][last])))
    swing_q = float(np.max(np.abs(plot["v(x1.loqp)"][last] - plot["v(x1.loqn)"][last])))
    return swing_i, swing_q


def pair(arguments):
    plot = raw.read_one(_path(arguments, arguments.raw))
    time = plot["time"]
    stop = time[-1]
    start = stop - 1.0 / arguments.f_if
    sides = {
        channel: [spectrum.tone(time, plot[f"v(load{channel}{side})"], arguments.f_if, start, stop) for side in "pn"]
        for channel in ("i", "q")
    }
    differential = {channel: (tone_p - tone_n) / 2.0 for channel, (tone_p, tone_n) in sides.items()}
    amplitude_db, phase_error = iq.quadrature(differential["i"], differential["q"])

    # LO swing and supply over the same window
    swing_i, swing_q = lo_swings(plot, start)
    supply = spectrum.mean(time, plot["v(vdd)"], start, stop) * spectrum.mean(time, plot["i(vip)"], start, stop)

    gains = {
        channel: gain.conversion_gain_db(tone_p, tone_n, arguments.rl, arguments.prf_dbm)
        for channel, (tone_p, tone_n) in sides.items()
    }

    # Print only once every figure is computed
    for channel, value in gains.items():
        _say(f"gain_{channel}_db", value)
    _say("amplitude_db", amplitude_db)
    _say("phase_error_deg", phase_error)
    _say("lo_swing_i_v", swing_i)
    _say("lo_swing_q_v", swing_q)
    _say("supply_mw", 1e3 * supply)


def leakage(arguments):
    plot = raw.read_one(_path(arguments, arguments.raw))
    time = plot["time"]
    stop = time[-1]
    across = plot["v(rf)"] - plot["v(rfsrc)"]
    amplitude = spectrum.tone(time, across, arguments.f_tone, stop - arguments.window, stop)
    _say("rf_dbm", gain.dbm(gain.tone_power(amplitude, arguments.rs)))


def supply(arguments):
    powers = []
    for name in arguments.raw:
        plot = raw.read_one(_path(arguments, name))
        time = plot["time"]
        stop = time[-1]
        current = -spectrum.mean(time, plot["i(vdd)"], stop - arguments.window, stop)
        supply = spectrum.mean(time, plot["v(vdd)"], stop - arguments.window, stop)
        power = supply * (current - arguments.reference)
        powers.append(power)
        print(f"  {name}: {1e3 * power:.3f} mW", file=sys.stderr)
    _say("supply_mw", 1e3 * max(powers))


def standby(arguments):
    supply_currents, bias_currents = [], []
    for name in arguments.raw:
        plot = raw.read_one(_path(arguments, name))
        time = plot["time"]
        stop = time[-1]
        supply_currents.append(spectrum.mean(time, plot["i(vip)"], stop - arguments.window, stop))
        bias_currents.append(sum(spectrum.mean(time, plot[name], stop - arguments.window, stop) for name in arguments.bias))
        print(f"  {name}: vdd {1e6 * supply_currents[-1]:.3f} uA, ibias {1e6 * bias_currents[-1]:.3f} uA", file=sys.stderr)
    _say("vdd_ua", 1e6 * max(supply_currents))
    _say("ibias_ua", 1e6 * max(bias_currents))


def startup(arguments):
    plot = raw.read_one(_path(arguments, arguments.raw))
    time = plot["time"]
    common = (plot["v(if_p)"] + plot["v(if_n)"]) / 2.0
    settle = gain.settle_time(time, common, arguments.average, arguments.band, arguments.ramp_end)
    offset = buffer_offset(plot, time[-1] - arguments.window, time[-1])
    _say("settle_ns", 1e9 * settle)
    _say("buffer_offset_mv", 1e3 * offset)


def port_reflection(plot, frequency, start, stop, resistance):
    """Reflection coefficient at the LO port from v(lo) and the source voltage behind its resistor."""
    time = plot["time"]
    port = spectrum.tone(time, plot["v(lo)"], frequency, start, stop)
    source = spectrum.tone(time, plot["v(losrc)"], frequency, start, stop)
    current = (source - port) / resistance
    incident = port + resistance * current
    if abs(incident) < gain.RESOLVED_V:
        raise ValueError(f"the LO source carries {abs(source):.3g} V at {frequency:g} Hz, so the port has no incident wave")
    # A reflected wave below what a transient resolves is no figure, not a perfect match
    reflected = port - resistance * current
    if abs(reflected) < gain.RESOLVED_V:
        raise ValueError(f"the reflected wave at the LO port is {abs(reflected):.3g} V, below what a transient resolves")
    return reflected / incident


def return_loss_db(reflection):
    """Return loss of a reflection coefficient; a perfect match has no finite figure and fails."""
    magnitude = abs(reflection)
    if not 0.0 < magnitude <= 1.0:
        raise ValueError(f"a reflection of magnitude {magnitude:g} gives no return loss")
    return -20.0 * np.log10(magnitude)


def cap_change_pct(swing_bcs, swing_wcs):
    """Change of a swing between the cap corners, in percent of the larger."""
    larger = max(swing_bcs, swing_wcs)
    if not larger > 0:
        raise ValueError("both cap corners read no LO-Q swing")
    return 100.0 * abs(swing_bcs - swing_wcs) / larger


def stack_levels(plot, start):
    """Bias and stack levels from start to the end of a subharmonic run, in V."""
    last = plot["time"] >= start
    return {
        "vg1_v": float(np.mean(plot["v(x1.vg1)"][last])),
        "vg2_v": float(np.mean(plot["v(x1.vg2)"][last])),
        "headroom_v": float(np.min(plot["v(vdd)"][last] - plot["v(x1.vg2)"][last])),
        "xy_min_v": float(min(np.min(plot["v(x1.xcore.x)"][last]), np.min(plot["v(x1.xcore.y)"][last]))),
        "gate_peak_v": float(max(np.max(plot["v(x1.loqp)"][last]), np.max(plot["v(x1.loqn)"][last]))),
    }


def operating_point(arguments):
    plot = raw.read_one(_path(arguments, arguments.raw))
    for name, value in stack_levels(plot, plot["time"][-1] - arguments.window).items():
        _say(name, value)


# Frequencies at which each lumped model's winding Q is judged, in GHz
WINDING_BANDS = {"balun": (11.0, 17.0, 25.0), "lohybrid": (12.0,), "rfquad": (12.1, 24.1)}


def _label(gigahertz):
    text = f"{gigahertz:g}"
    return text.replace(".", "g") if "." in text else text + "g"


def winding_q(plots):
    """Q of every winding of each model at its frequencies, from z_MODEL_WINDING = Z / R_series."""
    found = {}
    for plot in plots:
        frequency = np.real(plot["frequency"])
        if len(frequency) != 1:
            raise raw.RawError(f"winding run {plot.name!r} holds {len(frequency)} points where one was expected")
        gigahertz = round(float(frequency[0]) / 1e9, 1)
        for name, vector in plot.vectors.items():
            if not name.startswith("z_"):
                continue
            model, _, winding = name[2:].partition("_")
            ratio = complex(vector[0])
            if not winding or not np.isfinite(ratio) or ratio.real <= 0.0:
                raise raw.RawError(f"winding vector {name} at {gigahertz} GHz not understood: {ratio}")
            found.setdefault(model, {}).setdefault(gigahertz, {})[winding] = ratio.imag / ratio.real

    result = {}
    for model, bands in WINDING_BANDS.items():
        result[model] = {}
        for gigahertz in bands:
            windings = found.get(model, {}).get(gigahertz)
            if not windings:
                raise raw.RawError(f"no {model} windings at {gigahertz} GHz")
            result[model][gigahertz] = windings
        names = [set(windings) for windings in result[model].values()]
        if any(group != names[0] for group in names):
            raise raw.RawError(f"{model} windings differ between frequencies")
    return result


def passive_models(arguments):
    available = 1.0 / (8.0 * 50.0)
    losses = []
    for plot in raw.read(_path(arguments, arguments.balun)):
        frequency = float(np.real(plot["frequency"][0]))
        across = plot["v(balp)"][0] - plot["v(baln)"][0]
        load = float(np.real(plot["rquad_ohm"][0]))
        delivered = abs(across) ** 2 / (2.0 * load)
        losses.append((frequency, -10.0 * np.log10(delivered / available)))
    expected = [11e9, 12.1e9, 24.1e9, 25e9]
    if [round(frequency / 1e8) for frequency, _ in losses] != [round(value / 1e8) for value in expected]:
        raise raw.RawError(f"balun runs at {[f for f, _ in losses]} Hz, expected {expected}")

    quality = winding_q(raw.read(_path(arguments, arguments.windings)))

    swing = raw.read_one(_path(arguments, arguments.swing))
    stop = swing["time"][-1]
    swing_i, swing_q = lo_swings(swing, stop - arguments.window)
    reflection_shm = port_reflection(swing, arguments.f_lo, stop - arguments.window, stop, arguments.rs)

    # LO port in FM, and LO-Q at both cap corners with the corner's own devices
    port_fm = raw.read_one(_path(arguments, arguments.port_fm))
    reflection_fm = port_reflection(port_fm, arguments.f_lo, port_fm["time"][-1] - arguments.window, port_fm["time"][-1], arguments.rs)
    cap_swings = {}
    for corner in ("bcs", "wcs"):
        plot = raw.read_one(_path(arguments, getattr(arguments, f"swing_{corner}")))
        cap_swings[corner] = lo_swings(plot, plot["time"][-1] - arguments.window)[1]

    # Every winding to the log, lowest and highest as figures
    for model, bands in quality.items():
        for gigahertz, windings in bands.items():
            line = ", ".join(f"{name} {value:.3f}" for name, value in sorted(windings.items()))
            print(f"  {model} Q at {gigahertz:g} GHz: {line}", file=sys.stderr)

    for (frequency, loss), label in zip(losses, ("11g", "12g1", "24g1", "25g")):
        _say(f"balun_loss_{label}_db", loss)
    for model, bands in quality.items():
        if len(bands) > 1:
            for gigahertz, windings in bands.items():
                _say(f"{model}_q_{_label(gigahertz)}", min(windings.values()))
        values = [value for windings in bands.values() for value in windings.values()]
        _say(f"{model}_q_min", min(values))
        _say(f"{model}_q_max", max(values))
    _say("lo_swing_i_v", swing_i)
    _say("lo_swing_q_v", swing_q)
    _say("lo_swing_q_bcs_v", cap_swings["bcs"])
    _say("lo_swing_q_wcs_v", cap_swings["wcs"])
    _say("lo_swing_q_cap_pct", cap_change_pct(cap_swings["bcs"], cap_swings["wcs"]))
    _say("lo_return_loss_shm_db", return_loss_db(reflection_shm))
    _say("lo_return_loss_fm_db", return_loss_db(reflection_fm))


def mode_changes(arguments):
    plot = raw.read_one(_path(arguments, arguments.raw))
    wake = (arguments.band, arguments.step) if arguments.wake_up else None
    figures, sequence, starts = mode_change.measure(
        plot, arguments.f_if, arguments.delay, arguments.margin, arguments.rl, arguments.prf_dbm, arguments.loads, wake
    )
    print("  enables: " + ", ".join(f"{name} {1e9 * at:.2f} ns" for name, at in sequence.items()), file=sys.stderr)
    print("  windows: " + ", ".join(f"{name} from {1e9 * at:.2f} ns" for name, at in starts.items()), file=sys.stderr)

    # Bias levels at the edges, where the vectors were saved
    if "v(x1.va)" in plot:
        va_break = mode_change.level_at(plot, "v(x1.va)", sequence["fm_off"])
        va_steady = mode_change.level_at(plot, "v(x1.va)", sequence["fm_on"])
        print(f"  va {1e3 * va_break:.1f} mV as fm_en falls, {1e3 * va_steady:.1f} mV before fm_en rises", file=sys.stderr)
    if "v(x1.vg1)" in plot:
        vg1_change = mode_change.level_at(plot, "v(x1.vg1)", sequence["shm_on"])
        vg1_late = mode_change.level_at(plot, "v(x1.vg1)", sequence["fm_on"])
        print(f"  vg1 {1e3 * vg1_change:.1f} mV as shm_en rises, {1e3 * vg1_late:.1f} mV before fm_en rises", file=sys.stderr)

    for name, value in figures.items():
        _say(arguments.prefix + name, value)


LOOP_STATES = [(mode, phase) for mode in ("shm", "fm") for phase in ("0", "45", "90", "off")]


def loop_gain(arguments):
    margins, impedances, if_gains, currents = [], [], [], {}
    for mode, phase in LOOP_STATES:
        name = f"{arguments.prefix}_{mode}_{phase}.raw"
        plots = raw.read(_path(arguments, name))
        expected = 4 if arguments.zt else 3
        if len(plots) != expected:
            raise raw.RawError(f"{name} holds {len(plots)} plots where {expected} were expected")
        operating, voltage_run, current_run = plots[:3]

        frequency = np.real(voltage_run["frequency"])
        voltage_ratio = -voltage_run[f"v({arguments.driver})"] / voltage_run[f"v({arguments.load})"]
        load_current = -current_run["i(vinj)"]
        current_ratio = -(load_current - 1.0) / load_current
        loop_gain_values = loop.middlebrook(voltage_ratio, current_ratio)
        unity, _ = loop.crossover(frequency, loop_gain_values)
        margin = loop.phase_margin(frequency, loop_gain_values)
        margins.append(margin)
        if_gains.append(loop.magnitude_at(frequency, loop_gain_values, arguments.f_if))
        currents[(mode, phase)] = 1e3 * float(np.real(operating["i(vcore)"][0]))
        line = (
            f"  {mode} {phase}: margin {margin:.1f} deg at {unity / 1e6:.1f} MHz, "
            f"gain {if_gains[-1]:.2f} at {arguments.f_if / 1e6:.0f} MHz, core {currents[(mode, phase)]:.3f} mA"
        )

        if arguments.zt:
            transfer = plots[3]
            at_if = np.interp(arguments.f_if, np.real(transfer["frequency"]), np.abs(transfer["v(loadp)"]))
            impedances.append(at_if)
            line += f", transimpedance {at_if:.1f} ohm"
        print(line, file=sys.stderr)

    _say("pm_deg", min(margins))
    if arguments.zt:
        _say("zt_ohm", min(impedances))
        _say("loop_gain_if", min(if_gains))
    _say("core_ma", currents[("shm", "45")])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m figduo.post")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("conversion")
    command.add_argument("--raw", required=True)
    command.add_argument("--f-if", type=float, default=100e6)
    command.add_argument("--prf-dbm", type=float, default=-40.0)
    command.add_argument("--rl", type=float, default=50.0)
    command.add_argument("--f-lo", type=float, default=12e9)
    command.add_argument("--f-rf", type=float, required=True)
    command.set_defaults(run=conversion)

    command = commands.add_parser("two_tone")
    command.add_argument("--raw", required=True)
    command.add_argument("--tone-dbm", type=float, required=True, help="available power of each RF tone")
    command.add_argument("--f-if", type=float, default=100e6, help="IF of the lower tone")
    command.add_argument("--spacing", type=float, default=10e6)
    command.add_argument("--window", type=float, default=100e-9)
    command.add_argument("--windows", type=int, default=10, help="windows averaged, step apart")
    command.add_argument("--step", type=float, default=10e-9, help="spacing of the windows, and the shift that judges settling")
    command.add_argument("--rl", type=float, default=50.0)
    command.set_defaults(run=two_tones)

    command = commands.add_parser("if_response")
    command.add_argument("--raw", required=True)
    command.add_argument("--f-if", type=float, required=True)
    command.add_argument("--prf-dbm", type=float, default=-40.0)
    command.add_argument("--window", type=float, default=20e-9)
    command.add_argument("--shift", type=float, default=10e-9, help="offset of the earlier window that judges settling")
    command.add_argument("--rl", type=float, default=50.0)
    command.set_defaults(run=if_response)

    command = commands.add_parser("iq")
    command.add_argument("--raw", required=True)
    command.add_argument("--f-if", type=float, default=100e6)
    command.add_argument("--prf-dbm", type=float, default=-40.0)
    command.add_argument("--rl", type=float, default=50.0)
    command.set_defaults(run=pair)

    command = commands.add_parser("mode_change")
    command.add_argument("--raw", required=True)
    command.add_argument("--f-if", type=float, default=100e6)
    command.add_argument("--prf-dbm", type=float, default=-40.0, help="available power of each RF tone")
    command.add_argument("--rl", type=float, default=50.0)
    command.add_argument("--delay", type=float, default=5e-9, help="after-change window start behind the old enable's fall, s")
    command.add_argument("--margin", type=float, default=1e-9, help="steady window end ahead of the next enable edge, s")
    command.add_argument("--loads", nargs=2, default=["v(loadp)", "v(loadn)"], help="the two IF load vectors")
    command.add_argument("--prefix", default="", help="put before every figure's name")
    command.add_argument("--wake-up", action="store_true", help="also time FM and SHM from the bias_en rise")
    command.add_argument("--band", type=float, default=0.5, help="wake-up band around the settled gain, dB")
    command.add_argument("--step", type=float, default=1e-9, help="start spacing of the wake-up windows, s")
    command.set_defaults(run=mode_changes)

    command = commands.add_parser("leakage")
    command.add_argument("--raw", required=True)
    command.add_argument("--f-tone", type=float, default=24e9)
    command.add_argument("--window", type=float, default=2e-9)
    command.add_argument("--rs", type=float, default=50.0)
    command.set_defaults(run=leakage)

    command = commands.add_parser("supply")
    command.add_argument("--raw", nargs="+", required=True)
    command.add_argument("--reference", type=float, default=50e-6, help="bench mirror reference branch, A")
    command.add_argument("--window", type=float, default=10e-9)
    command.set_defaults(run=supply)

    command = commands.add_parser("standby")
    command.add_argument("--raw", nargs="+", required=True)
    command.add_argument("--bias", nargs="+", default=["i(vibias)"], help="reference pin currents, summed")
    command.add_argument("--window", type=float, default=8e-9)
    command.set_defaults(run=standby)

    command = commands.add_parser("startup")
    command.add_argument("--raw", required=True)
    command.add_argument("--ramp-end", type=float, default=100e-9)
    command.add_argument("--average", type=float, default=1e-9)
    command.add_argument("--band", type=float, default=10e-3)
    command.add_argument("--window", type=float, default=10e-9, help="offset window at the end of the run")
    command.set_defaults(run=startup)

    command = commands.add_parser("op")
    command.add_argument("--raw", required=True)
    command.add_argument("--window", type=float, default=1e-9)
    command.set_defaults(run=operating_point)

    command = commands.add_parser("passives")
    command.add_argument("--balun", required=True)
    command.add_argument("--windings", required=True)
    command.add_argument("--swing", required=True, help="LO run in SHM at the corner: gate voltages, v(lo) and v(losrc)")
    command.add_argument("--port-fm", required=True, help="LO run in FM: v(lo) and v(losrc)")
    command.add_argument("--swing-bcs", required=True, help="LO run in SHM with bcs caps")
    command.add_argument("--swing-wcs", required=True, help="LO run in SHM with wcs caps")
    command.add_argument("--window", type=float, default=1e-9)
    command.add_argument("--f-lo", type=float, default=12e9)
    command.add_argument("--rs", type=float, default=50.0, help="LO source resistor, ohm")
    command.set_defaults(run=passive_models)

    command = commands.add_parser("loop")
    command.add_argument("--prefix", required=True)
    command.add_argument("--driver", required=True, help="node on the driving side of the break")
    command.add_argument("--load", required=True, help="node on the loaded side of the break")
    command.add_argument("--zt", action="store_true", help="also read the transimpedance run")
    command.add_argument("--f-if", type=float, default=100e6)
    command.set_defaults(run=loop_gain)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (raw.RawError, spectrum.WindowError, loop.LoopError, mode_change.SequenceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
