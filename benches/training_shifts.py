import argparse
import json
import math
import multiprocessing
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches.logic import REPOSITORY, build, run_case
from benches.spice_run import BenchError
from benches.train import training_tau_s
from model.parameters import Parameters

# Sets that a whole sign-off run or make lane leaves behind: the model bench's and every lane case's
DEFAULT_GLOB = "build/signoff/**/parameters_*.json"
STEP_PS = 0.25
REQUIRED = ("link_up", "failed_bits", "no_window_bits", "trim_out_of_range_bits", "repaired_bits")
LINKED_REQUIRED = ("worst_centre_error_codes", "worst_centre_error_steps", "off_centre_bits", "no_model_window_bits")


class ShiftError(Exception):
    """A training that crashed or gave a result that cannot be read."""


def shifts_s(ui_s, step_s):
    """Clock shifts over one UI, centred on the set's own placement."""
    count = math.ceil(ui_s / step_s - 1e-9)
    first = -(count // 2)
    return [(first + index) * step_s for index in range(count)]


def shifted(parameters, shift_s):
    """The set with both slicers' sampling tables moved by shift_s."""
    values = parameters.to_dict()
    for name in ("sample_even_s", "sample_odd_s"):
        values[name] = [instant + shift_s for instant in values[name]]
    return Parameters.from_dict(values)


# ONE SHIFT

def shift_outcome(result):
    """What one training did, from the train case's result with its details."""
    if not isinstance(result, dict) or not isinstance(result.get("figures"), dict):
        raise ShiftError("the result has no figures")
    figures = result["figures"]
    missing = [name for name in REQUIRED if name not in figures]
    if not missing and figures["link_up"]:
        missing = [name for name in LINKED_REQUIRED if name not in figures]
    if missing:
        raise ShiftError(f"the result gives no {', '.join(missing)}")
    linked = bool(figures["link_up"])
    outcome = {
        "link_down": not linked,
        "slice_failed": linked and not result.get("passed", False),
        "no_window": int(figures["no_window_bits"]),
        "failed": int(figures["failed_bits"]),
        "trim_out_of_range": int(figures["trim_out_of_range_bits"]),
        "repaired": int(figures["repaired_bits"]),
        "off_centre": int(figures.get("off_centre_bits", 0)),
        "no_model_window": int(figures.get("no_model_window_bits", 0)),
        "centre_codes": float(figures["worst_centre_error_codes"]) if linked else None,
        "centre_steps": float(figures["worst_centre_error_steps"]) if linked else None,
        "deskew": int(figures["deskew"]) if "deskew" in figures else None,
        "reason": result.get("reason", ""),
    }
    return outcome


def failures(outcome):
    """Names of what went wrong at one shift; empty when every bit trained near its window centre."""
    names = []
    if outcome["link_down"]:
        names.append("link down")
    if outcome["slice_failed"]:
        names.append("slice failed")
    if outcome["no_window"]:
        names.append(f"no window on {outcome['no_window']} bits")
    other = outcome["failed"] - outcome["no_window"]
    if other > 0:
        names.append(f"{other} bits failed otherwise")
    if outcome["repaired"]:
        names.append("repaired")
    if outcome["off_centre"]:
        names.append(f"off centre on {outcome['off_centre']} bits")
    if outcome["no_model_window"]:
        names.append(f"no model window on {outcome['no_model_window']} bits")
    return names


# WORKERS

_worker = {}


def start_worker(folders):
    folder = folders.get()
    folder.mkdir(parents=True, exist_ok=True)
    _worker["folder"] = folder
    # A build that fails is reported by every training of this worker, since a pool respawns a worker that raises here.
    try:
        _worker["runner"], _worker["error"] = build(folder), None
    except BenchError as error:
        _worker["runner"], _worker["error"] = None, str(error)


def train_at(task):
    """Train one shifted set in this worker's own folder: (key, shift_ps, outcome or None, error)."""
    key, path, shift_s = task
    folder = _worker["folder"]
    if _worker["error"]:
        return key, shift_s * 1e12, None, _worker["error"]
    try:
        parameters = shifted(Parameters.load(path), shift_s)
        shifted_path = folder / f"shifted_{parameters.route}.json"
        parameters.save(shifted_path)
        environment = {"LOGIC_REFERENCE_TAU_S": repr(training_tau_s(parameters)), "LOGIC_TRAIN_DETAILS": "1"}
        result = run_case(_worker["runner"], "train", folder, {parameters.route: shifted_path}, environment)
        return key, shift_s * 1e12, shift_outcome(result), None
    except (BenchError, ShiftError, ValueError, OSError) as error:
        return key, shift_s * 1e12, None, str(error)


# TABLE

@dataclass
class SetSummary:
    label: str
    shifts: int = 0
    failing: list = field(default_factory=list)  # (shift in ps, what failed)
    crashed: list = field(default_factory=list)  # (shift in ps, error)
    worst_codes: float = 0.0
    worst_steps: float = 0.0
    counts: dict = field(default_factory=lambda: {"link down": 0, "no window": 0, "repaired": 0, "off centre": 0})

    def add(self, shift_ps, outcome, error):
        self.shifts += 1
        if error is not None:
            self.crashed.append((shift_ps, error))
            return
        if outcome["centre_steps"] is not None and abs(outcome["centre_steps"]) > abs(self.worst_steps):
            self.worst_steps = outcome["centre_steps"]
        if outcome["centre_codes"] is not None and abs(outcome["centre_codes"]) > abs(self.worst_codes):
            self.worst_codes = outcome["centre_codes"]
        names = failures(outcome)
        if names:
            self.failing.append((shift_ps, ", ".join(names)))
        self.counts["link down"] += outcome["link_down"]
        self.counts["no window"] += outcome["no_window"] > 0
        self.counts["repaired"] += outcome["repaired"] > 0
        self.counts["off centre"] += outcome["off_centre"] > 0


def table(summaries):
    """An RST table of every set, then each set's failing shifts."""
    header = ("Set", "Shifts", "Link down", "No window", "Repaired", "Off centre", "Worst centre (codes)",
              "Worst centre (steps)", "Crashed")
    rows = [header]
    for summary in summaries:
        rows.append((summary.label, str(summary.shifts), str(summary.counts["link down"]),
                     str(summary.counts["no window"]), str(summary.counts["repaired"]),
                     str(summary.counts["off centre"]), f"{summary.worst_codes:+.1f}", f"{summary.worst_steps:+.2f}",
                     str(len(summary.crashed))))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines += [rule, ""]
    for summary in summaries:
        if not summary.failing and not summary.crashed:
            lines.append(f"- {summary.label}: every shift trained")
            continue
        items = [f"{shift:+.2f} ps ({what})" for shift, what in sorted(summary.failing)]
        items += [f"{shift:+.2f} ps (crashed: {error})" for shift, error in sorted(summary.crashed)]
        lines.append(f"- {summary.label}: {'; '.join(items)}")
    return "\n".join(lines) + "\n"


def set_label(path, parameters):
    try:
        source = Path(path).resolve().relative_to(REPOSITORY)
    except ValueError:
        source = Path(path)
    return f"{parameters.corner} {parameters.route} ({source})"


def find_sets(pattern):
    return sorted(path for path in REPOSITORY.glob(pattern) if path.is_file())


def record(out, records, summaries):
    text = table(list(summaries.values()))
    ordered = sorted(records, key=lambda item: (item["set"], item["shift_ps"]))
    (out / "results.json").write_text(json.dumps(ordered, indent=1) + "\n")
    (out / "table.rst").write_text(text)
    return text


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.training_shifts")
    parser.add_argument("sets", nargs="*", help=f"parameter sets (default: {DEFAULT_GLOB})")
    parser.add_argument("--step-ps", type=float, default=STEP_PS)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/training_shifts")
    args = parser.parse_args(argv)
    if args.step_ps <= 0 or args.jobs < 1:
        sys.exit("training_shifts: error: the step and the job count must be positive")

    paths = [Path(path) for path in args.sets] or find_sets(DEFAULT_GLOB)
    if not paths:
        sys.exit(f"training_shifts: error: no parameter set matches {DEFAULT_GLOB}")
    sets = {}
    for path in paths:
        try:
            sets[str(path)] = Parameters.load(path)
        except ValueError as error:
            sys.exit(f"training_shifts: error: {error}")

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    summaries = {key: SetSummary(set_label(key, parameters)) for key, parameters in sets.items()}
    tasks = [(key, key, shift) for key, parameters in sets.items()
             for shift in shifts_s(parameters.ui_s, args.step_ps * 1e-12)]
    print(f"{len(tasks)} trainings on {len(sets)} sets, {args.step_ps:g} ps apart, {args.jobs} jobs", flush=True)

    folders = multiprocessing.Queue()
    for index in range(args.jobs):
        folders.put(out / f"worker_{index}")
    records = []
    text = record(out, records, summaries)
    with multiprocessing.Pool(args.jobs, initializer=start_worker, initargs=(folders,)) as pool:
        for key, shift_ps, outcome, error in pool.imap_unordered(train_at, tasks):
            summaries[key].add(shift_ps, outcome, error)
            records.append({"set": key, "shift_ps": shift_ps, "outcome": outcome, "error": error})
            names = ["crashed: " + error] if error else failures(outcome)
            if names:
                print(f"{summaries[key].label} at {shift_ps:+.2f} ps: {', '.join(names)}", flush=True)
            # Written after every training, so a stopped sweep still leaves what it ran.
            text = record(out, records, summaries)
    print(text, end="")
    crashed = sum(len(summary.crashed) for summary in summaries.values())
    if crashed:
        sys.exit(f"training_shifts: error: {crashed} trainings crashed or gave no readable result")


if __name__ == "__main__":
    main()
