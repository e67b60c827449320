import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.lane import RX_VALID, UI
from model.waveform import WaveformError, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.plot_eye")
    parser.add_argument("waveform", type=Path, help="lane_long.txt or lane_short.txt from a lane run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)

    try:
        wave = load(args.waveform, ["v(rx_pad)", "v(xlane.xrx.vref)", "v(xlane.xrx.ckd)"])
    except WaveformError as error:
        sys.exit(f"plot_eye: error: {error}")
    time = wave["time"]
    volts = wave["v(rx_pad)"]
    clock = wave["v(xlane.xrx.ckd)"]
    threshold = float(np.mean(wave["v(xlane.xrx.vref)"][time > RX_VALID]))

    # FOLD ON THE SAMPLING CLOCK
    # Traces are two UI long and centred on the rising edges of the even slicer's clock.
    half = clock.max() / 2
    above = clock > half
    edges = time[1:][~above[:-1] & above[1:]]
    edges = edges[(edges > RX_VALID + UI) & (edges < time[-1] - UI)]
    if len(edges) < 8:
        sys.exit("plot_eye: error: too few sampling-clock edges after start-up")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    grid = np.linspace(-UI, UI, 201)
    for edge in edges:
        axes.plot(grid * 1e12, np.interp(edge + grid, time, volts) * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axhline(threshold * 1e3, color="tab:red", linewidth=0.8, label="slicer reference")
    axes.axvline(0, color="black", linewidth=0.8, linestyle=":", label="even slicer clock edge")
    axes.set_xlabel("time from the sampling clock edge (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(args.title, fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
