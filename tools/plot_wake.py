# ----------------------------------------------------------------------
# plot_wake.py
# Wake waveform plot for the datasheet
# ----------------------------------------------------------------------
"""Draws doc/wake_tt.png from the wake bench's table at tt."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

TABLE = "build/signoff/babyradiometer.sim.wake/spec/wake/tt/wake.txt"
OUTPUT = "doc/wake_tt.png"


def main():
    try:
        table = figures.read_table(TABLE)
    except figures.FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time_us = [moment * 1e6 for moment in table["time"]]
    figure, (logic, analog) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.2),
                                              gridspec_kw={"height_ratios": [1, 3]})
    logic.plot(time_us, table["enable"], label="enable")
    logic.plot(time_us, table["precharge"], label="precharge")
    logic.plot(time_us, table["ready"], label="ready")
    logic.set_ylabel("V")
    logic.legend(loc="right", fontsize=8)
    analog.plot(time_us, table["out"], label="out")
    analog.plot(time_us, table["vref"], label="vref")
    analog.set_xlabel("time (us)")
    analog.set_ylabel("V")
    analog.set_ylim(0, 2.0)
    analog.legend(loc="lower right", fontsize=8)
    analog.grid(alpha=0.3)
    figure.suptitle("Wake at tt, replica one code low (wake bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)
    print(f"{OUTPUT} written from {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
