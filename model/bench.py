"""FIGDUO model bench: block runs, model figures and the transistor reference"""

import argparse
import os
import sys
import traceback

# Keep numpy to one thread; the bench shares the machine with other ngspice runs
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from figduo import gain, spectrum  # noqa: E402
from model import characterise, figduo_model  # noqa: E402

F_IF = 100e6
RF_DBM = -40.0


def transistor_gain_db(waveform):
    """Subharmonic gain over the last 10 ns window of the transistor run."""
    stop = waveform["time"][-1]
    return gain.window_gain_db(
        waveform["time"], waveform["loadp"], waveform["loadn"], F_IF, stop - 1 / F_IF, stop, 50.0, RF_DBM
    )


def gain_error_db(model_db, transistor_db):
    """Model minus transistor gain, as a magnitude."""
    return abs(model_db - transistor_db)


def transistor_load_dbm(waveform, frequency):
    """Power of one tone in the worse IF load over the last 10 ns window, as the conversion post reads it."""
    stop = waveform["time"][-1]
    powers = [
        gain.tone_power(spectrum.tone(waveform["time"], waveform[name], frequency, stop - 1 / F_IF, stop), 50.0)
        for name in ("loadp", "loadn")
    ]
    return gain.dbm(max(powers))


def transistor_feedthrough(model, waveform, f_lo):
    """LO and 2LO of the transistor runs, printed beside the model's steady-state figures without a comparison."""
    figures = {}
    for harmonic, name in ((1, "lo"), (2, "lo2")):
        figures[f"transistor_{name}_at_if_dbm"] = transistor_load_dbm(waveform, harmonic * f_lo)
        figures[f"transistor_{name}_at_rf_dbm"] = model.steady_tone_dbm("shm", "rf", harmonic, 50.0)
    return figures


def mismatch_figures(model):
    """2LO at the RF port over a 20-sample mismatch run, predicted from the model's sensitivities."""
    median, worst = model.mismatch_lo2_at_rf_dbm(samples=20)
    return {"lo2_at_rf_mismatch_median_dbm": median, "lo2_at_rf_mismatch_worst_dbm": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temperature", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--lo-dbm", type=float, default=-3.0)
    parser.add_argument("--lo-ghz", type=float, default=12.0, help="LO frequency; the RF follows at 2 f_LO + 100 MHz")
    parser.add_argument("--no-transistor", action="store_true", help="skip the transistor reference run")
    arguments = parser.parse_args(argv)

    reference = None
    try:
        if not arguments.header or not arguments.netlist:
            raise characterise.SimulationError("no simulation header or netlist given")
        runner = characterise.Runner(arguments.dir, arguments.header, arguments.netlist)

        # Start the transistor reference beside the block runs
        # It is the longest run, and a second ngspice of one thread halves the bench's wall time.
        f_lo = arguments.lo_ghz * 1e9
        if not arguments.no_transistor:
            reference = characterise.start_transient(runner, arguments.lo_dbm, f_lo)

        # Characterise the blocks
        parameters = characterise.characterise(runner, arguments.lo_dbm, f_lo)
        parameters["temperature_c"] = arguments.temperature
        characterise.save(parameters, os.path.join(runner.folder, "parameters.json"))

        # Evaluate the model
        model = figduo_model.Model(parameters)
        figures = model.figures()
        figures.update(mismatch_figures(model))
        for kind in ("rppd", "rsil", "rhigh"):
            ratio = model.resistor_noise_ratio(kind)
            figures[f"{kind}_noise_ratio"] = ratio
            if not 0.5 < ratio < 2.0:
                raise figduo_model.ModelError(f"{kind} makes {ratio:.3g} times 4kTR of noise, so .noise cannot be trusted")

        # Run the transistor reference
        if reference is not None:
            waveform = characterise.finish_transient(runner, reference)
            reference = None
            figures["transistor_shm_gain_db"] = transistor_gain_db(waveform)
            figures["shm_gain_error_db"] = gain_error_db(figures["shm_gain_db"], figures["transistor_shm_gain_db"])
            figures.update(transistor_feedthrough(model, waveform, f_lo))
    except (characterise.SimulationError, figduo_model.ModelError, spectrum.WindowError, ValueError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        return 1
    except Exception:
        traceback.print_exc()
        return 1
    finally:
        # Stop a reference run left behind by a failure
        if reference is not None:
            reference[3].kill()

    # The noise figure is an estimate from .noise at frozen LO phases
    print("model: shm_nf_dsb_db is an estimate from .noise at frozen LO phases", flush=True)
    print("model: the *_steady_dbm figures re-derive the LO-only transistor run and predict nothing", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
