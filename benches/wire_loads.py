import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lane.toml"
LIMITS = REPOSITORY / "signoff" / "lane.limits.toml"

CORNERS = ["tt", "ss_hot", "ss_cold"]
ROUTES = ["long", "short"]
SCALES = {"plain": 1, "doubled": 2}
MIN_BITS = 127

# CPU minutes of one lane run (block benches, training and 149 bits) on the slower of the
# machines in the design notes: 7.7 to 9.8 in the whole run on 6e4a5a9 pinned to two cores,
# against 3.4 to 4.6 in the 8-core run on 913969f on a faster machine.
LANE_MINUTES = 9.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
REQUIRED = ["bits_compared", "bit_errors", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit"]

# label, figure, unit, format of a value, format of a change
RESULT_ROWS = [
    ("eye height", "eye_height_mv", "mV", "{:.1f}", "{:+.1f}"),
    ("eye width", "eye_width_ui", "UI", "{:.3f}", "{:+.3f}"),
    ("energy", "energy_pj_per_bit", "pJ/b", "{:.4f}", "{:+.4f}"),
]


# CORNERS AND CASES

def corner_table(limits=LIMITS):
    corners = {}
    for corner in tomllib.loads(Path(limits).read_text())["corner"]:
        values = {"vdd": float(corner["vdd"])}
        values.update({name: float(value) for name, value in corner.get("params", {}).items()})
        corners[corner["name"]] = values
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise ValueError(f"{limits} has no corner {', '.join(missing)}")
    return corners


def folder_case(name, corners):
    """Corner and parameter values of a signoff run folder such as ss_cold_vdd_0.665_wire_scale_2.0."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, {}
        if name.startswith(corner + "_"):
            rest = name[len(corner) + 1:]
            if not re.fullmatch(r"[a-z][a-z_]*?_-?[0-9.]+(_[a-z][a-z_]*?_-?[0-9.]+)*", rest):
                return None
            pairs = re.findall(r"([a-z][a-z_]*?)_(-?[0-9.]+)(?=_|$)", rest)
            return corner, {key: float(value) for key, value in pairs}
    return None


def is_plain_case(name, corner, wire_scale, corners):
    """True for the run of this corner at this wire scale with both dies on the corner's own values."""
    case = folder_case(name, corners)
    if case is None or case[0] != corner:
        return False
    own = dict(corners[corner])
    own["wire_scale"] = wire_scale
    own["tx_vdd"] = own["vdd"]
    own["tx_rscale"] = own["rscale"]
    values = dict(case[1])
    values.setdefault("wire_scale", corners[corner].get("wire_scale", 1.0))
    return all(math.isclose(value, own.get(key, math.nan), rel_tol=1e-9) for key, value in values.items())


def case_arguments(corner, wire_scale, corners):
    # --corner alone also runs the split-die cases that rows name at tt, at whatever
    # corner it gives. Setting both dies to the corner's own supply and resistor scale
    # folds those cases into the plain one, so each call makes one run a bench.
    own = corners[corner]
    return ["--corner", corner, "--at", f"wire_scale={wire_scale}",
            "--at", f"vdd={own['vdd']:g}", "--at", f"rscale={own['rscale']:g}",
            "--at", f"tx_vdd={own['vdd']:g}", "--at", f"tx_rscale={own['rscale']:g}"]


# READING A RUN

@dataclass
class Run:
    route: str
    corner: str
    scale: str
    source: str = ""  # the signoff call, empty for a run read from a whole sign-off run
    folder: Path | None = None
    figures: dict = field(default_factory=dict)
    problem: str = ""

    @property
    def finished(self):
        return not self.problem


def read_figures(log):
    """The figures that the table needs from a bench log, and what is wrong with it."""
    figures, problems = {}, []
    for line in log.read_text(errors="replace").splitlines():
        if ": error:" in line:
            problems.append(line.strip())
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name not in REQUIRED:
            continue
        if not NUMBER.match(text):
            problems.append(f"{name} reads '{text}'")
            continue
        value = float(text)
        if name in figures and figures[name] != value:
            problems.append(f"{name} printed twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    if any(": error:" in problem for problem in problems):
        return figures, problems
    for name in REQUIRED:
        if name not in figures and not any(problem.startswith(f"{name} ") for problem in problems):
            problems.append(f"no {name}")
    if not problems and figures["bits_compared"] < MIN_BITS:
        problems.append(f"only {figures['bits_compared']:.0f} bits compared")
    return figures, problems


def find_run(runs, route, corner, scale, corners):
    """The run of one route, corner and wire scale in a signoff output folder."""
    run = Run(route, corner, scale)
    bench = Path(runs) / "spec" / f"lane_{route}"
    folders = sorted(path for path in bench.glob(f"{corner}*")
                     if path.is_dir() and is_plain_case(path.name, corner, SCALES[scale], corners))
    if len(folders) != 1:
        run.problem = f"{len(folders)} run folders in {bench} for {corner} at wire_scale {SCALES[scale]}"
        return run
    run.folder = folders[0]
    log = run.folder / "command.log"
    if not log.is_file():
        run.problem = f"no {log}"
        return run
    run.figures, problems = read_figures(log)
    run.problem = "; ".join(problems)
    return run


# PLAN

def wall_minutes(lane_runs, jobs, per_call=2):
    """About how long lane runs take when calls of per_call runs share jobs cores."""
    cores_a_call = min(per_call, max(jobs, 1))
    calls = math.ceil(lane_runs / per_call)
    at_once = max(1, min(calls, max(jobs, 1) // cores_a_call))
    return math.ceil(calls / at_once) * math.ceil(per_call / cores_a_call) * LANE_MINUTES


def lane_plan(jobs):
    at_once = min(jobs, 7)
    minutes = math.ceil(6 / min(at_once, 6)) * LANE_MINUTES
    return (f"make lane runs lane_long and lane_short at tt with plain wire loads, their four split-die cases"
            f" and the channel bench, 7 runs, {at_once} at a time on {jobs} cores. A lane run costs about"
            f" {LANE_MINUTES:g} CPU minutes on the slower machines of the design notes, so the table follows in about"
            f" {minutes:.0f} minutes. signoff prints nothing until then.")


def sweep_plan(jobs, plain):
    runs = len(ROUTES) * len(CORNERS) * (1 if plain else 2)
    read = f"with the plain-load runs read from {plain}" if plain else "and the same six at plain loads"
    corners = ", ".join(CORNERS[:-1]) + f" and {CORNERS[-1]}"
    return (f"make wire-loads runs lane_long and lane_short at {corners} with every wire load doubled,"
            f" {read}. That is {runs} lane runs on {jobs} cores, two to a signoff call. A lane run costs about"
            f" {LANE_MINUTES:g} CPU minutes on the slower machines of the design notes, so the table follows in about"
            f" {wall_minutes(runs, jobs):.0f} minutes.")


# RUNNING

def simulate(signoff, out, corner, scale, jobs, corners):
    folder = Path(out) / f"{scale}_{corner}"
    command = [signoff, "sim", CONFIG, "lane_long", "lane_short", *case_arguments(corner, SCALES[scale], corners),
               "-j", str(min(jobs, 2)), "--out", str(folder)]
    log = Path(out) / f"{scale}_{corner}.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=REPOSITORY, stdout=handle, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - started) / 60
    print(f"{scale} {corner}: signoff sim exit {result.returncode} after {minutes:.1f} minutes", flush=True)
    return " ".join(command), folder


def sweep(signoff, out, jobs, plain, corners):
    Path(out).mkdir(parents=True, exist_ok=True)
    calls = [(corner, "doubled") for corner in CORNERS]
    if not plain:
        calls += [(corner, "plain") for corner in CORNERS]
    at_once = max(1, min(len(calls), jobs // min(jobs, 2)))
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        done = list(pool.map(lambda call: simulate(signoff, out, *call, jobs, corners), calls))

    runs = []
    for (corner, scale), (command, folder) in zip(calls, done):
        for route in ROUTES:
            run = find_run(folder, route, corner, scale, corners)
            run.source = command
            runs.append(run)
    if plain:
        for corner in CORNERS:
            for route in ROUTES:
                runs.append(find_run(plain, route, corner, "plain", corners))
    return runs


# TABLE AND RECORD

def result_rows(runs):
    found = {(run.route, run.corner, run.scale): run for run in runs}
    rows = []
    for route in ROUTES:
        for corner in CORNERS:
            plain, doubled = found.get((route, corner, "plain")), found.get((route, corner, "doubled"))
            for label, name, unit, form, change in RESULT_ROWS:
                values = [run.figures[name] if run and run.finished else None for run in (plain, doubled)]
                cells = [form.format(value) if value is not None else "no figure" for value in values]
                moved = change.format(values[1] - values[0]) if None not in values else ""
                rows.append([route, corner, f"{label} ({unit})", *cells, moved])
            cells = [f"{run.figures['bit_errors']:.0f} of {run.figures['bits_compared']:.0f}"
                     if run and run.finished else "no figure" for run in (plain, doubled)]
            rows.append([route, corner, "bit errors", *cells, ""])
    return ["route", "corner", "figure", "plain loads", "doubled loads", "change"], rows


def shown(path):
    """A run folder as the command named it, relative to the repository where it lies inside it.

    Links are not followed, so a build folder linked to another clone keeps its name here.
    """
    if path is None:
        return "none"
    path = Path(os.path.abspath(path))
    return str(path.relative_to(REPOSITORY)) if path.is_relative_to(REPOSITORY) else str(path)


def run_rows(runs):
    rows = []
    for run in sorted(runs, key=lambda run: (run.scale != "plain", ROUTES.index(run.route),
                                             CORNERS.index(run.corner))):
        result = "finished" if run.finished else f"failed: {run.problem}"
        rows.append([f"lane_{run.route}", run.corner, run.scale, shown(run.folder), result])
    return ["bench", "corner", "loads", "folder", "result"], rows


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=REPOSITORY, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPOSITORY,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if dirty else "")


def record_text(runs, command, date, revision, jobs, plain=None):
    calls = list(dict.fromkeys(run.source for run in runs if run.source))
    failed = [run for run in runs if not run.finished]
    lines = [
        "Doubled wire loads",
        "==================",
        "",
        "Both lanes run at tt, ss_hot and ss_cold with every wire load doubled (``wire_scale = 2``), each",
        "trained from its own block benches at those loads, beside the same lanes at plain loads. Runs are",
        "bounded by the lane bench's bits (schematic). This file is written by ``make wire-loads``",
        "(``benches/wire_loads.py``) and every run replaces it.",
        "",
        "Run",
        "---",
        "",
        f"- Command: ``{command}``",
        f"- Date: {date}",
        f"- Commit: {revision}",
        f"- Cores: {jobs}",
        f"- Runs that did not finish: {len(failed)} of {len(runs)}",
        "",
        "The runs came from these calls:",
        "",
        *(f"- ``{call}``" for call in calls),
        *([f"- the plain-load runs of the whole sign-off run in ``{plain}``"] if plain else []),
        "",
        *simple_table(*run_rows(runs)),
        "",
        "Results",
        "-------",
        "",
        "The change is the doubled-load figure less the plain-load figure. A run that did not finish",
        "gives no figure.",
        "",
        *simple_table(*result_rows(runs)),
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.wire_loads")
    commands = parser.add_subparsers(dest="action", required=True)
    plan = commands.add_parser("lane-plan", help="print what make lane runs and about how long it takes")
    plan.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    run = commands.add_parser("sweep", help="run the doubled wire loads and write the record")
    run.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    run.add_argument("--plain", type=Path, help="folder of a whole sign-off run to take the plain-load runs from")
    run.add_argument("--out", type=Path, default=Path("build/wire_loads"))
    run.add_argument("--record", type=Path, default=Path("doc/wire_loads.rst"))
    run.add_argument("--signoff", default="signoff")
    run.add_argument("--command", default="make wire-loads", help="the command line written into the record")
    args = parser.parse_args(argv)

    if args.action == "lane-plan":
        print(lane_plan(args.jobs), flush=True)
        return

    try:
        corners = corner_table()
        if args.plain and not (args.plain / "spec").is_dir():
            raise ValueError(f"{args.plain} holds no spec folder of a sign-off run")
        print(sweep_plan(args.jobs, args.plain), flush=True)
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        runs = sweep(args.signoff, args.out, args.jobs, args.plain, corners)
        text = record_text(runs, args.command, date, commit(), args.jobs, args.plain)
        args.record.write_text(text)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"wire_loads: error: {error}")

    print("\n".join(simple_table(*result_rows(runs))))
    print(f"\nrecorded in {args.record}")
    failed = [run for run in runs if not run.finished]
    if failed:
        sys.exit("wire_loads: " + "; ".join(f"lane_{run.route} at {run.corner}, {run.scale} loads: {run.problem}"
                                            for run in failed))


if __name__ == "__main__":
    main()
