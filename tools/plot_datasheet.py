# ----------------------------------------------------------------------
# plot_datasheet.py
# Datasheet plots from a whole sign-off run
# ----------------------------------------------------------------------
"""Draws the datasheet's curves from the run folders of one sign-off run."""

import argparse
import csv
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402
import model_bench  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE    = (6.4, 3.6)
DPI     = 90


class PlotError(Exception):
    pass


def corner_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"the run has no folder {folder}")
    return folder


def printed(path):
    try:
        return {name: float(value) for name, value in
                re.findall(r"(?m)^(\w+) = (\S+)$", model_bench.read_text(path))}
    except (ValueError, model_bench.ModelError) as error:
        raise PlotError(str(error)) from None


def save(figure, path, title):
    figure.suptitle("\n".join(textwrap.wrap(title, 80)), fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"{path} written")


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------
def band(run, label, output, limit=100, centre=94, core="core"):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(corner_folder(run, "model", corner), "band.csv")
        try:
            with open(path, newline="") as handle:
                records = list(csv.DictReader(handle))
            points = [(float(record["frequency_ghz"]), float(record["resp_kvw"])) for record in records]
        except (OSError, KeyError, ValueError) as error:
            raise PlotError(f"{path}: {error}") from None
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(limit, color="grey", linestyle="--", linewidth=1, label=f"row limit, at {centre} GHz only")
    axes.axvline(centre, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("detector responsivity (kV/W)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=3, loc="lower center")
    save(figure, output, f"Detector responsivity, extracted {core}, -40 dBm (model bench, {label})")


def s11(run, label, output, core="core"):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        try:
            table = figures.read_table(os.path.join(corner_folder(run, "s11", corner), "s11.txt"), "frequency")
            axes.plot([value / 1e9 for value in table["frequency"]], figures.column(table, "s11_db"), label=corner)
        except figures.FigureError as error:
            raise PlotError(f"s11 at {corner}: {error}") from None
    axes.axhline(-8, color="grey", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, output, f"Input reflection, extracted {core} (s11 bench, {label})")


def noise(run, label, output):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(corner_folder(run, "model", corner), "noise", "noise.txt")
        try:
            table = figures.read_table(path, "frequency")
            axes.loglog(table["frequency"], [value * 1e6 for value in figures.column(table, "onoise_spectrum")],
                        label=corner)
        except figures.FigureError as error:
            raise PlotError(f"noise at {corner}: {error}") from None
    axes.axvline(1e3, color="grey", linestyle=":", linewidth=1)
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (uV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, output, f"Output noise of the trimmed channel, extracted core (model bench, {label})")


def wake(run, label, output):
    path = os.path.join(corner_folder(run, "wake", "tt"), "wake.txt")
    try:
        table = figures.read_table(path)
    except figures.FigureError as error:
        raise PlotError(str(error)) from None
    time_us = [moment * 1e6 for moment in table["time"]]
    figure, (logic, analog) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.2),
                                              gridspec_kw={"height_ratios": [1, 3]})
    for name in ("enable", "precharge", "ready"):
        logic.plot(time_us, table[name], label=name)
    logic.set_ylabel("V")
    logic.legend(loc="right", fontsize=8)
    analog.plot(time_us, table["out"], label="out")
    analog.plot(time_us, table["vref"], label="vref")
    analog.set_xlabel("time (us)")
    analog.set_ylabel("V")
    analog.set_ylim(0, 3.3)
    analog.legend(loc="lower right", fontsize=8)
    analog.grid(alpha=0.3)
    save(figure, output, f"Wake at tt on the pins, replica one code low, extracted core (wake bench, {label})")


def agreement(run, label, output):
    model, transistors = [], []
    for corner in CORNERS:
        values = printed(os.path.join(corner_folder(run, "model", corner), "command.log"))
        try:
            model.append(values["model_resp_mvw"])
            transistors.append(values["chan_resp_mvw"])
        except KeyError as error:
            raise PlotError(f"the model bench at {corner} printed no {error}") from None
    positions = range(len(CORNERS))
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.bar([position - 0.2 for position in positions], transistors, width=0.4, label="transistors, extracted core")
    axes.bar([position + 0.2 for position in positions], model, width=0.4, label="model")
    axes.set_xticks(list(positions), CORNERS)
    axes.set_ylabel("channel responsivity (MV/W)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8)
    save(figure, output, f"Model against transistors at 94 GHz (model bench, {label})")


# Each plot reads the W-band channel's run or the D-band channel's.
PLOTS = {
    "band":       (band,      "doc/responsivity_band.png",       "run",       {}),
    "s11":        (s11,       "doc/s11_band.png",                "run",       {}),
    "noise":      (noise,     "doc/output_noise.png",            "run",       {}),
    "wake":       (wake,      "doc/wake_tt.png",                 "run",       {}),
    "agreement":  (agreement, "doc/model_agreement.png",         "run",       {}),
    "dband_band": (band,      "doc/dband_responsivity_band.png", "dband_run", {"limit": 132, "centre": 140, "core": "D-band core"}),
    "dband_s11":  (s11,       "doc/dband_s11_band.png",          "dband_run", {"core": "D-band core"}),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="folder of the W-band channel's whole sign-off run")
    parser.add_argument("--dband-run", help="folder of the D-band channel's whole sign-off run")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append")
    options = parser.parse_args(arguments)
    try:
        for name in options.only or PLOTS:
            function, output, which, settings = PLOTS[name]
            run = getattr(options, which)
            if not run:
                raise PlotError(f"the {name} plot needs --{which.replace('_', '-')}")
            function(run, options.label, output, **settings)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
