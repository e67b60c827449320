import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.parameters import Parameters
from model.pda import JITTER_S, NOISE_V, SLICERS, bathtub, contour, sampling_phase

FLOOR = 1e-30  # plotted in place of smaller rates


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.plot_bathtub")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", type=Path, action="append", required=True,
                        help="run folder holding parameters_ROUTE.json and codes.json")
    parser.add_argument("--label", action="append", required=True, help="one for each --run")
    parser.add_argument("--route", choices=("long", "short"), required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    if len(args.label) != len(args.run):
        sys.exit("plot_bathtub: error: give one --label for each --run")

    phases = np.linspace(-0.25, 1.25, 601)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for run, label in zip(args.run, args.label):
        try:
            parameters = Parameters.load(run / f"parameters_{args.route}.json")
            code = json.loads((run / "codes.json").read_text())["deskew"]
            rates = bathtub(parameters, phases)
            edges = contour(parameters)
            trained = [sampling_phase(parameters, slicer, code) for slicer in SLICERS]
        except (OSError, KeyError, ValueError) as error:
            sys.exit(f"plot_bathtub: error: {run}: {error}")
        line, = axes.semilogy(phases, np.maximum(rates, FLOOR), linewidth=1.2,
                              label=f"{label} (1e-15 contour {edges.width_ui:.3f} UI)")
        for phase in trained:
            phase += round(edges.centre_ui - phase)
            axes.axvline(phase, color=line.get_color(), linewidth=0.8, linestyle=":")

    axes.axhline(1e-15, color="black", linewidth=0.8, linestyle="--", label="1e-15")
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("sampling phase after the data crossing (UI); dotted: trained, both slicers")
    axes.set_ylabel("error rate, worst-case pattern")
    axes.set_title(args.title, fontsize=10)
    axes.text(0.01, 0.02, f"model estimate, {NOISE_V * 1e3:g} mV rms noise, {JITTER_S * 1e12:g} ps rms jitter",
              transform=axes.transAxes, fontsize=7)
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
