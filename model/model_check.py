"""FIGDUO model against the transistors"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from figduo import gain, raw, spectrum, two_tone  # noqa: E402
from model import figduo_model  # noqa: E402

CONFIG = "signoff/figduo.toml"
CORNERS = ("typical", "slow_cold", "slow_hot")
TONE_DBM = (-20.0, -15.0)
IF_HZ = (100e6, 250e6, 500e6)
F_LOW = 100e6
SPACING = 10e6
RF_DBM = -40.0
LOAD = 50.0

# Mismatch run of the 2LO at the RF port, and the agreement that makes its prediction a row
MISMATCH_CORNER = "typical"
MISMATCH_SAMPLES = 20
MISMATCH_AGREEMENT_DB = 3.0
SAMPLE_FIGURE = re.compile(r"^rf_dbm = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)$", re.MULTILINE)

# Run lengths and windows, as in bench/two_tone.sp and bench/if_response.sp
TWO_TONE_STOP = 300e-9
TWO_TONE_WINDOW = 100e-9
TWO_TONE_WINDOWS = 10
IF_STOP = 70e-9
IF_WINDOW = 20e-9
SHIFT = 10e-9

# Bounds of a usable reading; a run outside them is recorded, not dropped
SLOPE_TOLERANCE = 0.2
FLOOR_MARGIN_DB = 20.0
GAIN_SETTLE_DB = 0.1
IIP3_SETTLE_DB = 0.2

# ngspice lines that void a run
NGSPICE_ERROR = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE | re.MULTILINE)


class CheckError(Exception):
    """A run that is missing, failed or cannot be read."""


def say(text):
    print(f"model-check: {text}", flush=True)


def runs_folder(bench):
    return os.path.join(ROOT, "build", "signoff", f"figduo.sim.{bench}", "spec", bench)


def sweep_text(values, exponent=0):
    suffix = f"e{exponent}" if exponent else ""
    return ",".join(f"{value / 10 ** exponent:g}{suffix}" for value in values)


def commands(signoff):
    """The three sign-off runs, each in one call because every call empties its bench's folder."""
    corners = ",".join(CORNERS)

    # The model bench runs two ngspice processes of its own, so it goes one corner at a time.
    return [
        ("model", None, (), [signoff, "sim", CONFIG, "model", "--corner", corners, "-j", "1"]),
        ("two_tone", "ptone", TONE_DBM, [signoff, "sim", CONFIG, "two_tone", "--corner", corners, "--at", f"ptone={sweep_text(TONE_DBM)}", "-j", "2"]),
        ("if_response", "fif", IF_HZ, [signoff, "sim", CONFIG, "if_response", "--corner", corners, "--at", f"fif={sweep_text(IF_HZ, 6)}", "-j", "2"]),
        ("lo2_leak", None, (), [signoff, "sim", CONFIG, "lo2_leak", "--corner", MISMATCH_CORNER, "-j", "2"]),
    ]


def command_text(command):
    return " ".join(["signoff"] + command[1:])


FIGURE = re.compile(r"^\w+=[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def finished_runs(bench, lines):
    """(corner, swept value) of every run for which signoff printed figures and nothing else."""
    finished = set()
    for line in lines:
        head, separator, tail = line.partition(": ")
        words = head.split()
        if not separator or len(words) < 2 or words[0] != bench:
            continue
        if not all(FIGURE.match(piece) for piece in tail.split(", ")):
            continue
        value = float(words[2].partition("=")[2]) if len(words) > 2 else None
        finished.add((words[1], value))
    return finished


def simulate(signoff):
    for bench, parameter, values, command in commands(signoff):
        say(f"running {command_text(command)}")
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        lines = []
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
        status = process.wait()

        # The mismatch run prints a summary line, and its samples are read from their folders
        if bench == "lo2_leak":
            if status != 0:
                raise CheckError(f"{command_text(command)} exited with {status}")
            continue

        # signoff also exits 1 on a missed row of the model bench, so every run is checked by its own line
        finished = finished_runs(bench, lines)
        for corner in CORNERS:
            for value in values or (None,):
                if not any(found == corner and (value is None or math.isclose(got, value, rel_tol=1e-9)) for found, got in finished):
                    where = corner if value is None else f"{corner} with {parameter} = {value:g}"
                    raise CheckError(f"{command_text(command)} finished no {bench} run at {where} (exit status {status})")
        if status != 0:
            say(f"{command_text(command)} exited with {status} on the rows it judges; every run finished")


def run_folder(bench, corner, parameter, value):
    """Folder of one swept run, matched on the value that signoff wrote into its name."""
    prefix = f"{corner}_{parameter}_"
    for folder in glob.glob(os.path.join(runs_folder(bench), prefix + "*")):
        try:
            found = float(os.path.basename(folder)[len(prefix):])
        except ValueError:
            continue
        if math.isclose(found, value, rel_tol=1e-9):
            return folder
    raise CheckError(f"no {bench} run at {corner} with {parameter} = {value:g} in {runs_folder(bench)}")


def read_run(folder, name, stop):
    """Waveform of one run, after its log and its length are checked."""
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise CheckError(f"{log} is missing")
    with open(log, errors="replace") as stream:
        error = NGSPICE_ERROR.search(stream.read())
    if error:
        raise CheckError(f"ngspice failed in {folder}: {error.group(0).strip()}")
    plot = raw.read_one(os.path.join(folder, name))
    time = plot["time"]

    # A run that stopped early still writes a whole raw file of the points it reached
    if abs(time[-1] - stop) > 1e-12:
        raise CheckError(f"{folder}/{name} ends at {time[-1] * 1e9:.3f} ns, not at {stop * 1e9:g} ns")
    return plot


def two_tone_runs(corner):
    """Two-tone levels at each tone level of one corner."""
    found = {}
    for level in TONE_DBM:
        folder = run_folder("two_tone", corner, "ptone", level)
        plot = read_run(folder, "two_tone.raw", TWO_TONE_STOP)
        found[level] = two_tone.measure(
            plot["time"], plot["v(loadp)"], plot["v(loadn)"], level, F_LOW, F_LOW + SPACING, TWO_TONE_WINDOW, TWO_TONE_WINDOWS, SHIFT, LOAD,
        )
        result = found[level]
        say(
            f"{corner} two tones at {level:g} dBm: fundamental {result['fundamental']:.2f} dBm, "
            f"IM3 {result['im3']:.2f} dBm, floor {result['floor']:.2f} dBm, IIP3 {result['iip3']:.2f} dBm"
        )
    return found


def if_runs(corner):
    """Gain and its settling at each IF of one corner."""
    found = {}
    for f_if in IF_HZ:
        folder = run_folder("if_response", corner, "fif", f_if)
        plot = read_run(folder, "if_response.raw", IF_STOP)
        time = plot["time"]

        def gain_over(end):
            return gain.window_gain_db(time, plot["v(loadp)"], plot["v(loadn)"], f_if, end - IF_WINDOW, end, LOAD, RF_DBM)

        last = gain_over(time[-1])
        found[f_if] = {"gain": last, "settle": abs(last - gain_over(time[-1] - SHIFT))}
        say(f"{corner} IF {f_if / 1e6:g} MHz: gain {last:.2f} dB")
    return found


def linearity(levels):
    """Intercept at the lower level, both slopes, and what makes the reading doubtful."""
    low, high = TONE_DBM
    reading = {
        "iip3": levels[low]["iip3"],
        "im3_slope": two_tone.slope(low, high, levels[low]["im3"], levels[high]["im3"]),
        "fundamental_slope": two_tone.slope(low, high, levels[low]["fundamental"], levels[high]["fundamental"]),
        "floor_margin": levels[low]["im3"] - max(levels[low]["floor"], levels[high]["floor"]),
        "settle": max(result["iip3_settle"] for result in levels.values()),
        "gain_settle": max(result["gain_settle"] for result in levels.values()),
    }
    reading["problems"] = problems(reading)
    return reading


def problems(reading):
    found = []
    if abs(reading["im3_slope"] - 3.0) > SLOPE_TOLERANCE:
        found.append(f"IM3 slope {reading['im3_slope']:.2f}, not 3")
    if reading["floor_margin"] < FLOOR_MARGIN_DB:
        found.append(f"IM3 only {reading['floor_margin']:.1f} dB above the floor")
    if reading["gain_settle"] > GAIN_SETTLE_DB:
        found.append(f"fundamental not settled ({reading['gain_settle']:.2f} dB)")
    if reading["settle"] > IIP3_SETTLE_DB:
        found.append(f"IIP3 not settled ({reading['settle']:.2f} dB)")
    return found


def model_figures(corner):
    path = os.path.join(runs_folder("model"), corner, "parameters.json")
    model = figduo_model.load(path)
    figures = {"iip3": model.iip3_dbm(), "gain": {f_if: model.gain_db("shm", f_if) for f_if in IF_HZ}}
    say(f"{corner} model: IIP3 {figures['iip3']:.2f} dBm, " + ", ".join(
        f"{f_if / 1e6:g} MHz {value:.2f} dB" for f_if, value in figures["gain"].items()
    ))
    return figures


def leakage_samples(corner=MISMATCH_CORNER, count=MISMATCH_SAMPLES):
    """2LO at the RF port of each mismatch sample of lo2_leak, in sample order."""
    values = []
    for sample in range(1, count + 1):
        folder = os.path.join(runs_folder("lo2_leak"), f"{corner}_sample_{sample}")
        log = os.path.join(folder, "post.log")
        if not os.path.isfile(log):
            raise CheckError(f"{log} is missing")
        with open(log, errors="replace") as stream:
            found = SAMPLE_FIGURE.findall(stream.read())
        if len(found) != 1:
            raise CheckError(f"{log} gives {len(found)} rf_dbm figures, not one")
        values.append(float(found[0]))
    say(f"read {len(values)} lo2_leak samples at {corner}")
    return values


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def mismatch_comparison(samples, predicted_median, predicted_worst):
    """Prediction against the samples, and whether it agrees within MISMATCH_AGREEMENT_DB on both."""
    measured = {"median": median(samples), "worst": max(samples)}
    differences = {"median": predicted_median - measured["median"], "worst": predicted_worst - measured["worst"]}
    return {
        "samples": list(samples),
        "measured": measured,
        "predicted": {"median": predicted_median, "worst": predicted_worst},
        "difference": differences,
        "agrees": all(abs(value) <= MISMATCH_AGREEMENT_DB for value in differences.values()),
    }


def mismatch(corner=MISMATCH_CORNER):
    model = figduo_model.load(os.path.join(runs_folder("model"), corner, "parameters.json"))
    predicted_median, predicted_worst = model.mismatch_lo2_at_rf_dbm(samples=MISMATCH_SAMPLES)
    return mismatch_comparison(leakage_samples(corner), predicted_median, predicted_worst)


def collect():
    results = {}
    for corner in CORNERS:
        say(f"reading {corner}")
        levels = two_tone_runs(corner)
        results[corner] = {
            "levels": levels,
            "linearity": linearity(levels),
            "response": if_runs(corner),
            "model": model_figures(corner),
        }
    return results


def print_pairs(results):
    for corner, result in results.items():
        reading = result["linearity"]
        model_iip3 = result["model"]["iip3"]
        say(
            f"{corner} IIP3: transistors {reading['iip3']:.2f} dBm, model {model_iip3:.2f} dBm, "
            f"difference {model_iip3 - reading['iip3']:+.2f} dB (IM3 slope {reading['im3_slope']:.2f})"
        )
        for f_if, measured in result["response"].items():
            model_gain = result["model"]["gain"][f_if]
            say(
                f"{corner} gain at {f_if / 1e6:g} MHz: transistors {measured['gain']:.2f} dB, model {model_gain:.2f} dB, "
                f"difference {model_gain - measured['gain']:+.2f} dB"
            )
        for problem in reading["problems"]:
            say(f"{corner} two-tone run flagged: {problem}")
        for f_if, measured in result["response"].items():
            if measured["settle"] > GAIN_SETTLE_DB:
                say(f"{corner} IF run at {f_if / 1e6:g} MHz flagged: not settled ({measured['settle']:.2f} dB)")


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "an unknown commit"


def document(results, leakage, signoff):
    runs = [command_text(command) for *_, command in commands(signoff)]
    low, high = TONE_DBM
    lines = [
        "# Model check against the transistors",
        "",
        f"This page is generated by `make model-check` (model/model_check.py) at commit {revision()}. "
        "Do not edit it by hand. Run the same command to regenerate it, which takes about 20 minutes. "
        "Its transistor figures come from the whole mixer with the extracted core, "
        f"in `{runs[1]}` and `{runs[2]}`. The model figures come from the parameters that `{runs[0]}` "
        "characterised at the same corners. No row gates on these comparisons.",
        "",
        "Each difference is the model minus the transistors. A figure that could not be read stops the page "
        "from being written, so every number below comes from a run that finished.",
        "",
        "## Two-tone IIP3",
        "",
        "Two equal tones at 24.1 and 24.11 GHz, in series behind the one 50 ohm source, are converted in "
        "subharmonic mode with the LO at -3 dBm and 12 GHz (ramped over 20 ns). The run lasts "
        f"{TWO_TONE_STOP * 1e9:g} ns on the trapezoidal rule at reltol 1e-3 with a 2 ps step. The tones and products "
        f"are read at the IF loads in {TWO_TONE_WINDOWS} windows of {TWO_TONE_WINDOW * 1e9:g} ns, {SHIFT * 1e9:g} ns apart "
        "and ending with the run, and their phasors are averaged. Each window holds whole periods of both tones "
        "(100 and 110 MHz) and of every product 10 MHz apart. The tones still drift by a few thousandths of a dB per 10 ns late in "
        "the run, and a single window lets that drift leak into the neighbouring bins where the third-order "
        "products fall. That leakage turns through whole turns over the windows, so the average cancels it.",
        "",
        f"The transistor IIP3 is read from the fundamental at 100 MHz and the lower third-order product at 90 MHz "
        f"at {low:g} dBm a tone. The model reads its own intercept from its two-tone simulation at its own input level.",
        "",
        "| Corner | Transistors (dBm) | Model (dBm) | Difference (dB) | IM3 slope (dB/dB) | Fundamental slope (dB/dB) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        reading = result["linearity"]
        model_iip3 = result["model"]["iip3"]
        lines.append(
            f"| {corner} | {reading['iip3']:.2f} | {model_iip3:.2f} | {model_iip3 - reading['iip3']:+.2f} "
            f"| {reading['im3_slope']:.2f} | {reading['fundamental_slope']:.2f} |"
        )
    lines += [
        "",
        f"The slopes are taken between {low:g} and {high:g} dBm a tone. The levels of each run are below. "
        "The floor is the larger of the two ninth-order bins (60 and 150 MHz), and the settling figure is the "
        f"change of the IIP3 when every window ends {SHIFT * 1e9:g} ns earlier.",
        "",
        "| Corner | Tone (dBm) | Fundamental (dBm) | IM3 (dBm) | Floor (dBm) | IIP3 (dBm) | IIP3 settling (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        for level, measured in result["levels"].items():
            lines.append(
                f"| {corner} | {level:g} | {measured['fundamental']:.2f} | {measured['im3']:.2f} "
                f"| {measured['floor']:.2f} | {measured['iip3']:.2f} | {measured['iip3_settle']:.3f} |"
            )
    lines += [
        "",
        "## IF response",
        "",
        "One RF tone of -40 dBm at 2 f_LO + f_IF is converted as in the conversion bench, and the gain is read "
        f"over the last {IF_WINDOW * 1e9:g} ns of a 70 ns run, which holds whole periods of each IF. The model's "
        "gain is taken at the same IF with the RF at 2 f_LO + f_IF. The settling figure is the change of the "
        f"transistor gain when the window ends {SHIFT * 1e9:g} ns earlier.",
        "",
        "| Corner | IF (MHz) | Transistors (dB) | Model (dB) | Difference (dB) | Transistors from 100 MHz (dB) | Model from 100 MHz (dB) | Settling (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        reference = result["response"][IF_HZ[0]]["gain"]
        model_reference = result["model"]["gain"][IF_HZ[0]]
        for f_if, measured in result["response"].items():
            model_gain = result["model"]["gain"][f_if]
            lines.append(
                f"| {corner} | {f_if / 1e6:g} | {measured['gain']:.2f} | {model_gain:.2f} "
                f"| {model_gain - measured['gain']:+.2f} | {measured['gain'] - reference:+.2f} | {model_gain - model_reference:+.2f} "
                f"| {measured['settle']:.3f} |"
            )
    measured, predicted, difference = leakage["measured"], leakage["predicted"], leakage["difference"]
    verdict = "agrees" if leakage["agrees"] else "does not agree"
    lines += [
        "",
        "## 2LO at the RF port under mismatch",
        "",
        f"The model predicts the 2LO power that reaches the 50 ohm RF source over a run of {MISMATCH_SAMPLES} mismatch "
        "samples from its own sensitivities. The current of each bottom-quad instance into its RF pin is read at the "
        "frozen phases with the kit's threshold, mobility, length and width mismatch stepped, and each step is weighted "
        "by the kit's spread for that instance. The nominal part is the steady state re-derived. The prediction never "
        f"reads lo2_leak. The transistor samples come from `{runs[3]}`, which simulates the extracted core with its "
        "identical fingers merged, as the model's instances are. The predicted worst is the median of the worst sample "
        f"over many sets of {MISMATCH_SAMPLES}.",
        "",
        "| Figure | Transistors (dBm) | Model (dBm) | Difference (dB) |",
        "|---|---|---|---|",
        f"| Median of {MISMATCH_SAMPLES} | {measured['median']:.2f} | {predicted['median']:.2f} | {difference['median']:+.2f} |",
        f"| Worst of {MISMATCH_SAMPLES} | {measured['worst']:.2f} | {predicted['worst']:.2f} | {difference['worst']:+.2f} |",
        "",
        f"The prediction {verdict} with the samples within {MISMATCH_AGREEMENT_DB:g} dB on both figures. "
        "The samples in order: " + ", ".join(f"{value:.2f}" for value in leakage["samples"]) + " dBm.",
    ]
    lines += ["", "## Runs that need attention", ""]
    flagged = []
    for corner, result in results.items():
        flagged += [f"- {corner}, two tones: {problem}." for problem in result["linearity"]["problems"]]
        flagged += [
            f"- {corner}, IF {f_if / 1e6:g} MHz: not settled, {measured['settle']:.2f} dB between windows {SHIFT * 1e9:g} ns apart."
            for f_if, measured in result["response"].items()
            if measured["settle"] > GAIN_SETTLE_DB
        ]
    if flagged:
        lines.append(
            f"A run is listed here when its IM3 slope is more than {SLOPE_TOLERANCE:g} from 3, its IM3 stands less than "
            f"{FLOOR_MARGIN_DB:g} dB above the floor, or when a fundamental or gain moves more than {GAIN_SETTLE_DB:g} dB or an "
            f"IIP3 more than {IIP3_SETTLE_DB:g} dB between its two readings {SHIFT * 1e9:g} ns apart. Its figures above are kept, "
            "so read them with that caution."
        )
        lines += [""] + flagged
    else:
        lines.append(
            f"No run was flagged. Every IM3 slope is within {SLOPE_TOLERANCE:g} of 3, every IM3 stands at least "
            f"{FLOOR_MARGIN_DB:g} dB above the floor, no fundamental or gain moves more than {GAIN_SETTLE_DB:g} dB and no "
            f"IIP3 more than {IIP3_SETTLE_DB:g} dB between its two readings {SHIFT * 1e9:g} ns apart."
        )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", default="doc/model_check.md")
    parser.add_argument("--no-sim", action="store_true", help="read the runs already in build/signoff")
    arguments = parser.parse_args(argv)

    # Run the benches, then read every run before anything is written
    try:
        if not arguments.no_sim:
            simulate(arguments.signoff)
        results = collect()
        leakage = mismatch()
    except (CheckError, raw.RawError, spectrum.WindowError, figduo_model.ModelError, ValueError, OSError) as error:
        say(f"failed: {error}")
        return 1

    # Print each pair, then write the page
    print_pairs(results)
    say(
        f"2LO at the RF port: transistors median {leakage['measured']['median']:.2f} and worst {leakage['measured']['worst']:.2f} dBm, "
        f"model {leakage['predicted']['median']:.2f} and {leakage['predicted']['worst']:.2f} dBm"
    )
    text = document(results, leakage, arguments.signoff)
    with open(os.path.join(ROOT, arguments.out), "w") as stream:
        stream.write(text)
    say(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
