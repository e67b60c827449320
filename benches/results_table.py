import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

LANE_ROWS = [
    ("bits compared", "bits_compared", "", "{:.0f}"),
    ("bit errors", "bit_errors", "", "{:.0f}"),
    ("eye height at the slicer input", "eye_height_mv", "mV", "{:.1f}"),
    ("eye width at the slicer input", "eye_width_ui", "UI", "{:.3f}"),
    ("energy per bit", "energy_pj_per_bit", "pJ/b", "{:.3f}"),
    ("reference less the steady-level midpoint", "reference_offset_mv", "mV", "{:.1f}"),
    ("model eye height against the lane", "model_eye_height_error_pct", "%", "{:.1f}"),
    ("model eye width against the lane", "model_eye_width_error_pct", "%", "{:.1f}"),
    ("model sampling point against the lane", "model_sampling_error_ps", "ps", "{:.2f}"),
    ("trained deskew code", "deskew_code", "", "{:.0f}"),
    ("BSIM-CMG devices in the deck", "devices", "", "{:.0f}"),
    ("CPU seconds a bit", "cpu_seconds_per_bit", "s", "{:.2f}"),
]
CHANNEL_ROWS = [
    ("short route loss at 8 GHz", "short_loss_db", "dB", "{:.2f}"),
    ("long route loss at 8 GHz", "long_loss_db", "dB", "{:.2f}"),
    ("long route far-end crosstalk at 8 GHz", "long_fext_db", "dB", "{:.2f}"),
    ("pulse against the inverse FFT of S21", "pulse_error_pct", "%", "{:.3f}"),
]
NOT_PRINTED = "not printed"


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# The plain-load run's folder; rows that name split dies or doubled loads at tt add others
PLAIN_RUN = re.compile(r"^tt(_wire_scale_1(\.0)?)?$")


def bench_log(runs, bench):
    """The bench's own output at tt and plain loads, from a `signoff sim --corner tt` folder."""
    logs = sorted(log for log in (runs / "spec" / bench).glob("tt*/command.log") if PLAIN_RUN.match(log.parent.name))
    if len(logs) > 1:
        raise ValueError(f"{runs}: {len(logs)} plain-load tt runs of {bench}; give the folder of one run")
    return logs[0] if logs else None


def cell(values, name, form):
    return form.format(values[name]) if name in values else NOT_PRINTED


def table(runs):
    """Markdown lines of the table, and the list of problems that make the run a failure."""
    problems = []
    lanes = {}
    for route in ("long", "short"):
        log = bench_log(runs, f"lane_{route}")
        lanes[route] = figures(log) if log else {}
        if "bit_errors" not in lanes[route] or "bits_compared" not in lanes[route]:
            where = log if log else f"{runs}/spec/lane_{route}"
            problems.append(f"lane_{route} at tt did not finish (no bit count in {where})")
        elif lanes[route]["bit_errors"] != 0:
            problems.append(f"lane_{route} at tt: {lanes[route]['bit_errors']:.0f} bit errors")
    log = bench_log(runs, "channel")
    channel = figures(log) if log else {}
    if not all(name in channel for _, name, _, _ in CHANNEL_ROWS):
        problems.append(f"channel did not finish (figures missing in {log or runs / 'spec/channel'})")

    lines = ["| figure at tt (schematic) | long route | short route | unit |", "|---|---|---|---|"]
    for label, name, unit, form in LANE_ROWS:
        lines.append(f"| {label} | {cell(lanes['long'], name, form)} | {cell(lanes['short'], name, form)} | {unit} |")
    lines += ["", "| channel (schematic RLGC model) | value | unit |", "|---|---|---|"]
    for label, name, unit, form in CHANNEL_ROWS:
        lines.append(f"| {label} | {cell(channel, name, form)} | {unit} |")
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.results_table")
    parser.add_argument("runs", type=Path, help="the --out folder of `signoff sim ... --corner tt`")
    args = parser.parse_args(argv)

    try:
        lines, problems = table(args.runs)
    except (OSError, ValueError) as error:
        sys.exit(f"results_table: error: {error}")
    print("\n".join(lines))
    if problems:
        print()
        sys.exit("results_table: " + "; ".join(problems))


if __name__ == "__main__":
    main()
