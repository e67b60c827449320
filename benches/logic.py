import json
import math
import os
import resource
import shutil
import sys
from pathlib import Path

from benches.spice_run import BenchError

REPOSITORY = Path(__file__).resolve().parent.parent
SOURCES = REPOSITORY / "rtl" / "sources.f"
WRAPPER = REPOSITORY / "benches" / "logic_top.sv"
TOPLEVEL = "viepp_logic_top"
CASE_MODULE = "benches.logic_cases"
# Each key names the variable a case reads its set from (LOGIC_PARAMETERS_<KEY>).
PARAMETER_SETS = {
    "long": REPOSITORY / "tests" / "cases" / "parameters_tt_long.json",
    "short": REPOSITORY / "tests" / "cases" / "parameters_tt_short.json",
    "ff_cold_long": REPOSITORY / "tests" / "cases" / "parameters_ff_cold_long.json",
}

CASES = [
    "routes_prbs",
    "calibration_timeout_repair",
    "no_crossing_repair",
    "second_failure",
    "trim_range_ends",
    "even_window",
    "centring_sweep",
    "short_reference",
    "reference_settling",
    "route_change",
    "sideband",
    "random_phases",
    "reset",
    "window_shifts_tt_long",
    "window_shifts_ff_cold_long",
]
# judged by their own row on the bits that missed, not by the count of failed cases
SHIFT_CASES = ("window_shifts_tt_long", "window_shifts_ff_cold_long")
# every case counts the deskew code changes and the divider resets behind them
DIVIDER_FIGURES = {"code_changes", "code_changes_without_reset", "early_window_words"}


# BUILD AND RUN

def rtl_sources(listing=SOURCES):
    """The RTL files that listing names, in its order."""
    if not listing.is_file():
        raise BenchError(f"{listing} is missing")
    files = []
    for line in listing.read_text().splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        path = REPOSITORY / line
        if not path.is_file():
            raise BenchError(f"{listing} lists {line}, which is missing")
        files.append(path)
    if not files:
        raise BenchError(f"{listing} lists no sources")
    return files


def sources(listing=SOURCES):
    return rtl_sources(listing) + [WRAPPER]


def build(folder):
    """Compile both dies and the wrapper with Icarus into folder/icarus."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus (iverilog, vvp) is not on the path")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = Path(folder) / "icarus"
    build_dir.mkdir(parents=True, exist_ok=True)
    log = build_dir / "build.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_args=["-g2012"],
                     build_dir=build_dir, timescale=("1ps", "1ps"), always=True, log_file=log)
    except (Exception, SystemExit) as error:
        raise BenchError(f"Icarus could not build the logic ({error}); see {log}") from None
    return runner


def parse_result(text, case):
    """The result a case writes: {"case", "passed", "reason", "figures"}."""
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"case {case}: unreadable result ({error})") from None
    if not isinstance(values, dict):
        raise BenchError(f"case {case}: the result is not an object")
    if values.get("case") != case:
        raise BenchError(f"case {case}: the result is for case {values.get('case')!r}")
    if not isinstance(values.get("passed"), bool):
        raise BenchError(f"case {case}: the result has no pass or fail")
    if not isinstance(values.get("reason"), str):
        raise BenchError(f"case {case}: the result has no reason text")
    if not values["passed"] and not values["reason"]:
        raise BenchError(f"case {case}: a failed case must give its reason")
    figures = values.get("figures")
    if not isinstance(figures, dict):
        raise BenchError(f"case {case}: the result has no figures")
    for name, number in figures.items():
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise BenchError(f"case {case}: figure {name} is not a finite number ({number!r})")
    return values


def run_case(runner, case, folder, parameter_sets, environment=None):
    """One case in its own Icarus run; returns its parsed result."""
    from cocotb_tools.runner import get_results

    # The simulator runs in the case's folder, so every path it is given must be absolute.
    folder = Path(folder).resolve()
    case_dir = folder / case
    case_dir.mkdir(parents=True, exist_ok=True)
    result = case_dir / "result.json"
    result.unlink(missing_ok=True)
    # One BLAS thread, because the model's products are small and idle BLAS threads spin.
    settings = {"LOGIC_RESULT": str(result), "OPENBLAS_NUM_THREADS": "1"}
    for route, path in parameter_sets.items():
        settings[f"LOGIC_PARAMETERS_{route.upper()}"] = str(Path(path).resolve())
    settings.update(environment or {})

    # The runner hands the simulator this process's sys.path, not PYTHONPATH.
    if str(REPOSITORY) not in sys.path:
        sys.path.insert(0, str(REPOSITORY))

    log = case_dir / "simulation.log"
    try:
        results_xml = runner.test(test_module=CASE_MODULE, hdl_toplevel=TOPLEVEL, testcase=case,
                                  build_dir=folder / "icarus", test_dir=case_dir,
                                  extra_env=settings, seed=1, log_file=log)
        tests, failed = get_results(Path(results_xml))
    except (Exception, SystemExit) as error:
        raise BenchError(f"case {case}: the simulation did not finish ({error}); see {log}") from None
    if tests != 1 or failed:
        raise BenchError(f"case {case}: the cocotb test crashed; see {log}")
    if not result.is_file():
        raise BenchError(f"case {case}: no result was written; see {log}")
    return parse_result(result.read_text(), case)


# BENCH

def parameter_files():
    missing = [str(path) for path in PARAMETER_SETS.values() if not path.is_file()]
    if missing:
        raise BenchError(f"parameter sets missing: {', '.join(missing)}")
    return dict(PARAMETER_SETS)


def case_line(result):
    if result["passed"]:
        return f"# case {result['case']}: pass"
    return f"# case {result['case']}: FAIL {result['reason']}"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    selected = argv or CASES
    unknown = [case for case in selected if case not in CASES]
    if unknown:
        sys.exit(f"logic: unknown case {', '.join(unknown)}; cases are {', '.join(CASES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or REPOSITORY / "build" / "logic")

    results, errors = [], []
    try:
        parameter_sets = parameter_files()
        runner = build(folder)
    except BenchError as error:
        sys.exit(f"logic: error: {error}")
    for case in selected:
        start = cpu_seconds()
        try:
            result = run_case(runner, case, folder, parameter_sets)
        except BenchError as error:
            errors.append(str(error))
            print(f"# case {case}: did not run")
            continue
        results.append(result)
        print(case_line(result), flush=True)
        for name, number in result["figures"].items():
            print(f"#   {name} = {number:.6g}")
        print(f"#   cpu_seconds = {cpu_seconds() - start:.1f}")

    print(f"# cpu_seconds = {cpu_seconds():.1f} (build and every Icarus run)")
    if errors:
        sys.exit("logic: error: " + "; ".join(errors))

    figures = {result["case"]: result["figures"] for result in results}
    shifted = [case for case in SHIFT_CASES if case in figures]
    unjudged = [case for case in shifted if "misses" not in figures[case]]
    if unjudged:
        sys.exit(f"logic: error: case {', '.join(unjudged)} gave no count of missed bits")
    unwatched = [case for case in figures if not DIVIDER_FIGURES <= figures[case].keys()]
    if unwatched:
        sys.exit(f"logic: error: case {', '.join(unwatched)} gave no count of divider resets")
    print(f"cases = {len(results)}")
    print(f"failures = {sum(not result['passed'] for result in results if result['case'] not in SHIFT_CASES)}")
    if shifted:
        print(f"window_shift_misses = {sum(figures[case]['misses'] for case in shifted):g}")
    if "reset" in figures:
        print(f"reset_unknown_outputs = {figures['reset']['unknown_outputs']:g}")
    print(f"# code_changes = {sum(figures[case]['code_changes'] for case in figures):g}")
    print(f"code_changes_without_reset = {sum(figures[case]['code_changes_without_reset'] for case in figures):g}")
    print(f"# early_window_words = {sum(figures[case]['early_window_words'] for case in figures):g}")
    if "routes_prbs" in figures and "long_training_time_us" in figures["routes_prbs"]:
        print(f"training_time_us = {figures['routes_prbs']['long_training_time_us']:.3f}")
    print("# from the RTL in Icarus with its data path closed around the model,"
          f" on {', '.join(path.name for path in parameter_sets.values())}")


if __name__ == "__main__":
    main()
