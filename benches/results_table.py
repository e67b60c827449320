import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

ROWS = [
    ("bits compared", "bits_compared", "", "{:.0f}"),
    ("bit errors", "bit_errors", "", "{:.0f}"),
    ("eye height at the slicer input", "eye_height_mv", "mV", "{:.1f}"),
    ("eye width at the slicer input", "eye_width_ui", "UI", "{:.3f}"),
    ("energy per bit", "energy_pj_per_bit", "pJ/b", "{:.3f}"),
    ("reference less the steady-level midpoint", "reference_offset_mv", "mV", "{:.1f}"),
]
CHANNEL = [
    ("short route loss at 8 GHz", "short_loss_db", "dB", "{:.2f}"),
    ("long route loss at 8 GHz", "long_loss_db", "dB", "{:.2f}"),
    ("long route far-end crosstalk at 8 GHz", "long_fext_db", "dB", "{:.2f}"),
    ("pulse against the inverse FFT of S21", "pulse_error_pct", "%", "{:.3f}"),
]


def figures(log):
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no such file; run the bench first")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.results_table")
    parser.add_argument("build", type=Path, help="signoff's build folder, for example build/signoff")
    args = parser.parse_args(argv)

    try:
        long = figures(args.build / "lane.sim.lane_long/spec/lane_long/tt/command.log")
        short = figures(args.build / "lane.sim.lane_short/spec/lane_short/tt/command.log")
        channel = figures(args.build / "lane.sim.channel/spec/channel/tt/command.log")
        print("| figure at tt (schematic) | long route | short route | unit |")
        print("|---|---|---|---|")
        for label, name, unit, form in ROWS:
            print(f"| {label} | {form.format(long[name])} | {form.format(short[name])} | {unit} |")
        print()
        print("| channel (schematic RLGC model) | value | unit |")
        print("|---|---|---|")
        for label, name, unit, form in CHANNEL:
            print(f"| {label} | {form.format(channel[name])} | {unit} |")
    except (FileNotFoundError, KeyError) as error:
        sys.exit(f"results_table: error: {error}")


if __name__ == "__main__":
    main()
