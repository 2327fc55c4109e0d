"""FIGDUO datasheet plots"""

import argparse
import csv
import datetime
import os
import shlex
import sys

# Keep numpy to one thread; the machine is shared with ngspice runs
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import PIL.Image  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from figduo import gain  # noqa: E402
from model import figduo_model  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
DETAIL_CORNERS = ("typical", "slow_hot")
SHM_LIMIT_DB = -8.0
FM_LIMIT_DB = -4.0
NF_STRETCH_DB = 20.0
IIP3_READ_DBM = -30.0
DPI = 120
SIZE = (6.4, 3.0)
DEFAULT_SCHEMATIC = ["build/signoff/figduo.sim.conv_shm/spec/values.csv",
                     "build/signoff/figduo.sim.conv_fm/spec/values.csv"]
DEFAULT_EXTRACTED = ["build/signoff/figduo/spec/values.csv"]
DEFAULT_MODEL_RUNS = "build/signoff/figduo/spec/model"
VIEW_COLOURS = {"schematic": "#4c72b0", "extracted": "#dd8452", "model": "#55a868"}
CORNER_COLOURS = {"typical": "#4c72b0", "slow_hot": "#c44e52"}


class PlotError(Exception):
    """An input of the plots that is missing or incomplete."""


def say(text):
    print(f"plots: {text}", flush=True)


def read_gains(paths):
    """SHM and FM gain per corner from signoff's values.csv files, {mode: {corner: dB}}."""
    gains = {"shm": {}, "fm": {}}
    for path in paths:
        if not os.path.isfile(path):
            raise PlotError(f"missing {path}")
        with open(path, newline="") as stream:
            for row in csv.DictReader(stream):
                for mode in gains:
                    if row["row"] == f"{mode}_gain":
                        gains[mode][row["where"]] = float(row["value"])
    for mode, table in gains.items():
        missing = [corner for corner in CORNERS if corner not in table]
        if missing:
            raise PlotError(f"no {mode}_gain for {', '.join(missing)} in {' '.join(paths)}")
    return gains


def load_models(runs):
    models = {}
    for corner in CORNERS:
        path = os.path.join(runs, corner, "parameters.json")
        try:
            models[corner] = figduo_model.load(path)
        except figduo_model.ModelError as error:
            raise PlotError(str(error)) from None
    return models


def drive_limit_dbm(model, tones):
    """Highest power per tone at which the core drive stays inside the model's fitted sweep."""
    amplitude = model.core_span / (tones * abs(model.open_gain))
    return gain.dbm(gain.available_power(amplitude, figduo_model.R_SOURCE))


def compression_point(inputs, outputs):
    """Input power at 1 dB compression, or None inside the given range."""
    gains = outputs - inputs
    below = np.nonzero(gains < gains[0] - 1.0)[0]
    if len(below) == 0:
        return None
    index = below[0]
    fraction = (gains[0] - 1.0 - gains[index - 1]) / (gains[index] - gains[index - 1])
    return float(inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1]))


def file_date(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path)).strftime("%Y-%m-%d %H:%M")


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # Store with a 64-colour palette to keep each figure small
    with PIL.Image.open(path) as image:
        palette = image.convert("RGB").quantize(colors=64)
    palette.save(path, optimize=True)
    say(f"wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")


def plot_gain(views, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    width = 0.26
    positions = np.arange(len(CORNERS))
    for axis, mode, limit, title in ((axes[0], "shm", SHM_LIMIT_DB, "SHM, RF 24.1 GHz"),
                                     (axes[1], "fm", FM_LIMIT_DB, "FM, RF 12.1 GHz")):
        for offset, (view, gains) in zip((-width, 0, width), views.items()):
            values = [gains[mode][corner] for corner in CORNERS]
            axis.bar(positions + offset, values, width, label=view, color=VIEW_COLOURS[view])
        axis.axhline(limit, color="black", linestyle="--", linewidth=1)
        axis.text(len(CORNERS) - 0.5, limit + 0.3, f"limit {limit:.0f} dB", ha="right", va="bottom", fontsize=7)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_xticks(positions, [corner.replace("_", "\n") for corner in CORNERS], fontsize=7)
        axis.set_title(title, fontsize=9)
        axis.tick_params(axis="y", labelsize=7)
        axis.grid(axis="y", linewidth=0.3)
    axes[0].set_ylabel("Conversion gain (dB)", fontsize=8)
    axes[1].legend(fontsize=7, loc="lower right")
    finish(figure, path)


def plot_if_response(models, path):
    # Start at 100 MHz because the x/y runs of the model start there
    frequencies = np.geomspace(100e6, 3e9, 50)
    figure, axis = plt.subplots(figsize=SIZE)
    bandwidths = {}
    for corner in DETAIL_CORNERS:
        model = models[corner]
        for mode, style in (("shm", "-"), ("fm", "--")):
            gains = model.if_response(mode, frequencies)
            bandwidth = model.if_bandwidth(mode)
            bandwidths[(corner, mode)] = bandwidth
            colour = CORNER_COLOURS[corner]
            axis.semilogx(frequencies / 1e6, gains, style, color=colour, linewidth=1.2,
                          label=f"{mode.upper()} {corner}, 3 dB at {bandwidth / 1e6:.0f} MHz")
            level = model.gain_db(mode, figduo_model.F_IF) - 3.0
            axis.plot(bandwidth / 1e6, level, "o", color=colour, markersize=4)
    axis.axvline(figduo_model.F_IF / 1e6, color="grey", linewidth=0.5)
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xticks([100, 200, 500, 1000, 2000, 3000])
    axis.set_xlabel("IF frequency (MHz)", fontsize=8)
    axis.set_ylabel("Conversion gain (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower left")
    finish(figure, path)
    return bandwidths


def plot_linearity(models, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    points = {}
    for corner in DETAIL_CORNERS:
        model = models[corner]
        colour = CORNER_COLOURS[corner]

        # Two tones inside the fitted sweep, lines through the -30 dBm reading
        top = drive_limit_dbm(model, 2)
        inputs = np.arange(-50.0, top, 1.0)
        readings = np.array([model.two_tone_dbm(level) for level in inputs])
        fundamental, third = model.two_tone_dbm(IIP3_READ_DBM)
        iip3 = model.iip3_dbm(IIP3_READ_DBM)
        oip3 = fundamental + iip3 - IIP3_READ_DBM
        line = np.array([-50.0, iip3])
        axes[0].plot(inputs, readings[:, 0], color=colour, linewidth=1.2, label=f"{corner}, IIP3 {iip3:.1f} dBm")
        axes[0].plot(inputs, readings[:, 1], color=colour, linewidth=1.2, linestyle="-.")
        axes[0].plot(line, fundamental + (line - IIP3_READ_DBM), color=colour, linewidth=0.6, linestyle=":")
        axes[0].plot(line, third + 3 * (line - IIP3_READ_DBM), color=colour, linewidth=0.6, linestyle=":")
        axes[0].plot(iip3, oip3, "o", color=colour, markersize=4)

        # One tone up to the edge of the fitted sweep
        top = drive_limit_dbm(model, 1)
        inputs = np.append(np.arange(-40.0, top, 0.5), top)
        outputs = model.compression(inputs)
        p1db = compression_point(inputs, outputs)
        label = f"above {top:.1f} dBm" if p1db is None else f"{p1db:.1f} dBm"
        axes[1].plot(inputs, outputs, color=colour, linewidth=1.2, label=f"{corner}, P1dB {label}")
        axes[1].plot(inputs, outputs[0] + inputs - inputs[0], color=colour, linewidth=0.6, linestyle=":")
        if p1db is not None:
            axes[1].plot(p1db, float(np.interp(p1db, inputs, outputs)), "o", color=colour, markersize=4)
        points[corner] = {"iip3_dbm": iip3, "oip3_dbm": oip3, "p1db_dbm": p1db, "fit_limit_dbm": top}
    axes[0].set_title("Two tones 10 MHz apart, SHM", fontsize=9)
    axes[0].set_xlabel("Input power per tone (dBm)", fontsize=8)
    axes[0].set_ylabel("Output power per tone (dBm)", fontsize=8)
    axes[0].set_ylim(-130, 30)
    axes[1].set_title("One tone, SHM", fontsize=9)
    axes[1].set_xlabel("Input power (dBm)", fontsize=8)
    axes[1].set_ylabel("Output power (dBm)", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7, loc="upper left")
    finish(figure, path)
    return points


def plot_noise(models, path):
    figures = {corner: models[corner].nf_dsb_db() for corner in CORNERS}
    figure, axis = plt.subplots(figsize=SIZE)
    positions = np.arange(len(CORNERS))
    axis.bar(positions, [figures[corner] for corner in CORNERS], 0.5, color=VIEW_COLOURS["model"])
    for position, corner in zip(positions, CORNERS):
        axis.text(position, figures[corner] - 1.5, f"{figures[corner]:.1f}", ha="center", fontsize=7, color="white")
    axis.axhline(NF_STRETCH_DB, color="black", linestyle="--", linewidth=1,
                 label=f"{NF_STRETCH_DB:.0f} dB stretch goal")
    axis.legend(fontsize=7, loc="lower right")
    axis.set_xticks(positions, CORNERS, fontsize=7)
    axis.set_ylabel("SHM DSB noise figure (dB)", fontsize=8)
    axis.set_title("Estimate from .noise at frozen LO phases (model)", fontsize=9)
    axis.set_ylim(0, max(max(figures.values()), NF_STRETCH_DB) + 4)
    axis.tick_params(labelsize=7)
    axis.grid(axis="y", linewidth=0.3)
    finish(figure, path)
    return figures


def write_readme(path, command, inputs, captions):
    lines = [
        "# Datasheet figures",
        "",
        "This page and the figures beside it are generated by model/plots.py (`make datasheet-plots`),",
        f"so do not edit them. They were made on {datetime.date.today():%Y-%m-%d} by the command given",
        "under each caption, from these runs:",
        "",
        "| View | File | Written |",
        "|---|---|---|",
    ]
    lines += [f"| {view} | {name} | {date} |" for view, name, date in inputs]
    lines += [
        "",
        "The schematic gains come from `signoff sim signoff/figduo.toml conv_shm conv_fm --schematic",
        f"--corner {','.join(CORNERS)}` and the extracted gains from the same command without",
        "`--schematic`, which simulates the core extracted from the drawn layout (`--out` names the",
        "folder of each file). The model figures come from each corner's parameters of `signoff sim",
        f"signoff/figduo.toml model --corner {','.join(CORNERS)}`. signoff labels a row of values.csv",
        "\"schematic\" whenever the run's netlist holds a block that is not extracted, which is true of every",
        "whole-circuit run here, so the view is taken from the run and not from that column.",
        "",
    ]
    for name, caption in captions:
        lines += [f"## {name}", "", caption, "", f"Command: `{command}`", ""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))
    say(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", nargs="+", default=DEFAULT_SCHEMATIC,
                        help="values.csv of the schematic conversion runs")
    parser.add_argument("--extracted", nargs="+", default=DEFAULT_EXTRACTED,
                        help="values.csv of a whole sign-off run or of the extracted conversion runs")
    parser.add_argument("--model-runs", default=DEFAULT_MODEL_RUNS, help="folder of the model runs, one a corner")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)

    # Read every input before drawing anything
    try:
        views = {"schematic": read_gains(arguments.schematic), "extracted": read_gains(arguments.extracted)}
        models = load_models(arguments.model_runs)
    except PlotError as error:
        say(f"failed: {error}")
        return 1
    views["model"] = {mode: {corner: models[corner].gain_db(mode) for corner in CORNERS} for mode in ("shm", "fm")}
    say("gain per corner (dB), schematic / extracted / model")
    for corner in CORNERS:
        say(f"  {corner:9s} SHM " + " / ".join(f"{views[view]['shm'][corner]:6.2f}" for view in views)
            + "   FM " + " / ".join(f"{views[view]['fm'][corner]:6.2f}" for view in views))

    os.makedirs(arguments.out, exist_ok=True)
    gain_path = os.path.join(arguments.out, "gain_corners.png")
    if_path = os.path.join(arguments.out, "if_response.png")
    linearity_path = os.path.join(arguments.out, "linearity.png")
    noise_path = os.path.join(arguments.out, "noise_figure.png")

    # Draw each figure
    try:
        plot_gain(views, gain_path)
        bandwidths = plot_if_response(models, if_path)
        points = plot_linearity(models, linearity_path)
        noise = plot_noise(models, noise_path)
        say("model figures per corner")
        for corner in CORNERS:
            model = models[corner]
            say(f"  {corner:9s} IIP3 {model.iip3_dbm():6.2f} dBm  NF {noise[corner]:5.2f} dB (estimate)  "
                f"IF bandwidth {model.if_bandwidth('shm') / 1e6:4.0f} MHz SHM, {model.if_bandwidth('fm') / 1e6:4.0f} MHz FM")
    except figduo_model.ModelError as error:
        say(f"failed: {error}")
        return 1

    # Caption each figure and name its inputs
    lowest = {mode: min((gains[mode][corner], view, corner) for view, gains in views.items() for corner in CORNERS)
              for mode in ("shm", "fm")}
    captions = [
        ("gain_corners.png", (
            "Conversion gain at each corner on the schematic, with the core extracted from the layout, and "
            "from the model, in SHM (RF 24.1 GHz) and FM (RF 12.1 GHz), with the LO at -3 dBm and 12 GHz and "
            "the IF at 100 MHz into 50 ohm per side. The dashed lines are the -8 dB (SHM) and -4 dB (FM) limits. "
            "The lowest SHM gain of any view is {:.2f} dB ({}, {}) and the lowest FM gain is {:.2f} dB ({}, {})."
            .format(*lowest["shm"], *lowest["fm"]))),
        ("if_response.png", (
            "Model conversion gain against IF frequency with the LO at -3 dBm and 12 GHz, in SHM (solid) and "
            "FM (dashed), at typical and slow_hot. The dots mark the 3 dB bandwidth, which is "
            + " and ".join(", ".join(f"{bandwidths[(corner, mode)] / 1e6:.0f} MHz ({mode.upper()})"
                                     for mode in ("shm", "fm")) + f" at {corner}" for corner in DETAIL_CORNERS)
            + ".")),
        ("linearity.png", (
            "Model SHM linearity at typical and slow_hot. The left panel holds two tones 10 MHz apart near "
            "24.1 GHz, with the fundamental (solid) and third-order (dash-dot) output per tone and their 1:1 and "
            f"3:1 lines (dotted) extrapolated from {IIP3_READ_DBM:.0f} dBm to the IIP3, which is "
            + " and ".join(f"{points[corner]['iip3_dbm']:.1f} dBm at {corner}" for corner in DETAIL_CORNERS)
            + ". The right panel holds one tone, and its input 1 dB compression point is "
            + " and ".join((f"above {points[corner]['fit_limit_dbm']:.1f} dBm" if points[corner]["p1db_dbm"] is None
                            else f"{points[corner]['p1db_dbm']:.1f} dBm") + f" at {corner}"
                           for corner in DETAIL_CORNERS)
            + ". Each curve stops where the RF drive leaves the DC sweep of the quads to which the model is fitted.")),
        ("noise_figure.png", (
            "SHM DSB noise figure of the model at each corner, an estimate from .noise at frozen LO phases, "
            "since ngspice has no periodic noise analysis. It runs from {:.1f} dB ({}) to {:.1f} dB ({}), and the "
            "dashed line is the 20 dB stretch goal.".format(
                min(noise.values()), min(noise, key=noise.get), max(noise.values()), max(noise, key=noise.get)))),
    ]
    inputs = [("schematic", name, file_date(name)) for name in arguments.schematic]
    inputs += [("extracted", name, file_date(name)) for name in arguments.extracted]
    inputs += [("model", os.path.join(arguments.model_runs, corner, "parameters.json"),
                file_date(os.path.join(arguments.model_runs, corner, "parameters.json"))) for corner in CORNERS]
    command = "python3 model/plots.py " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    write_readme(os.path.join(arguments.out, "README.md"), command.strip(), inputs, captions)
    return 0


if __name__ == "__main__":
    sys.exit(main())
